* ------------------------------------------------------------------
* cml_div2: CML divide-by-two, master-slave latch pair
* ------------------------------------------------------------------
* Master transparent while ck_p > ck_n, slave while ck_p < ck_n, so q and
* qs change after each falling crossing of (ck_p - ck_n). While reset is
* high the master's master_p is held low, the slave copies it to q_p, and
* the divider rests in one state with its clock running.
*
* The reset pulls on the master, whose q drives only the slave's data pair.
* The pulled node drops about 0.9 V at fast, which would put more than
* 1.4 V across any follower or converter input whose base sat on it, so the
* master has no followers, and q and qs keep their normal levels.
.subckt cml_div2 ck_p ck_n reset q_p q_n qs_p qs_n nbias vcc vss

* master, fed back inverted from the slave
xmaster q_n q_p ck_p ck_n master_p master_n nbias vcc vss cml_div_master

* slave
xslave master_p master_n ck_n ck_p q_p q_n qs_p qs_n nbias vcc vss cml_latch

* reset
xreset  master_p reset vss cml_reset

* wire loads
cmaster_p master_p vss 3f  $ 20 um Metal2 master to slave, estimated
cmaster_n master_n vss 3f  $ 20 um Metal2 master to slave, estimated
cback_p   q_p      vss 4f  $ 30 um Metal2 feedback to the master, estimated
cback_n   q_n      vss 4f  $ 30 um Metal2 feedback to the master, estimated

.ends cml_div2
