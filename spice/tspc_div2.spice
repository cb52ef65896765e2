* ------------------------------------------------------------------
* tspc_div2: CMOS divide-by-two with reset
* ------------------------------------------------------------------
* q and qb change after each rising edge of ck. All stages are
* tspc_latch (ports d ck_nmos ck_pmos q qb vdd vss). reset holds the
* master node low; it needs ck to rest high meanwhile, which the held CML
* dividers give, so that the masters are opaque and the slaves pass the
* low state to q.
.subckt tspc_div2 ck reset q qb vdd vss

* master and slaves
* Six master-slave pairs in parallel, with every node shared, act as
* one divider of six times the width: q then clocks sixteen demuxes and
* 60 fF of wire three stage delays after ck, with no buffer chain, and
* each master still drives the load of one slave.
xmaster1  q       vdd  ck   master  master_b  vdd vss tspc_latch  $ P latch, open while ck low
xmaster2  q       vdd  ck   master  master_b  vdd vss tspc_latch
xmaster3  q       vdd  ck   master  master_b  vdd vss tspc_latch
xmaster4  q       vdd  ck   master  master_b  vdd vss tspc_latch
xmaster5  q       vdd  ck   master  master_b  vdd vss tspc_latch
xmaster6  q       vdd  ck   master  master_b  vdd vss tspc_latch
xslave1   master  ck   vss  state   q         vdd vss tspc_latch  $ N latch, open while ck high
xslave2   master  ck   vss  state   q         vdd vss tspc_latch
xslave3   master  ck   vss  state   q         vdd vss tspc_latch
xslave4   master  ck   vss  state   q         vdd vss tspc_latch
xslave5   master  ck   vss  state   q         vdd vss tspc_latch
xslave6   master  ck   vss  state   q         vdd vss tspc_latch

* reset
xreset    master  reset vss  tspc_reset

* complement
xinvert  q  vdd  vss  invert_q  qb  vdd vss tspc_latch  $ buffer, qb follows q by three stages

* wire loads
cmaster  master  vss 2f  $ 20 um Metal1 joining six masters and six slaves, estimated
cq       q       vss 3f  $ 30 um Metal2 joining the six slaves, estimated

.ends tspc_div2
