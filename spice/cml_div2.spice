* ------------------------------------------------------------------
* cml_div2: CML divide-by-two, master-slave latch pair
* ------------------------------------------------------------------
* Master transparent while ck_p > ck_n, slave while ck_p < ck_n, so q and
* qs change after each falling crossing of (ck_p - ck_n). While reset is
* high the slave's q_p is held low, the master follows the slave, and the
* divider rests in one state with its clock running.
.subckt cml_div2 ck_p ck_n reset q_p q_n qs_p qs_n nbias vcc vss

* master, fed back inverted from the slave
xmaster q_n q_p ck_p ck_n master_p master_n master_s_p master_s_n nbias vcc vss cml_latch

* slave
xslave master_p master_n ck_n ck_p q_p q_n qs_p qs_n nbias vcc vss cml_latch

* reset
xreset  q_p reset vss cml_reset

* wire loads
cmaster_p master_p vss 3f  $ 20 um Metal2 master to slave, estimated
cmaster_n master_n vss 3f  $ 20 um Metal2 master to slave, estimated
cback_p   q_p      vss 4f  $ 30 um Metal2 feedback to the master, estimated
cback_n   q_n      vss 4f  $ 30 um Metal2 feedback to the master, estimated

.ends cml_div2
