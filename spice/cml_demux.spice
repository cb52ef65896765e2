* ------------------------------------------------------------------
* cml_demux: CML 1:2 demultiplexer with aligned outputs
* ------------------------------------------------------------------
* The early path samples d at the falling crossing of (ck_p - ck_n) and
* the late path at the next rising crossing; both outputs change together
* after that rising crossing, a with the earlier bit, b with the later.
.subckt cml_demux d_p d_n ck_p ck_n a_p a_n b_p b_n nbias vcc vss

* early bit: master, slave, master
xearly1 d_p      d_n      ck_p ck_n early1_p early1_n early1_s_p early1_s_n nbias vcc vss cml_latch
xearly2 early1_p early1_n ck_n ck_p early2_p early2_n early2_s_p early2_s_n nbias vcc vss cml_latch
xearly3 early2_p early2_n ck_p ck_n a_p      a_n      early3_s_p early3_s_n nbias vcc vss cml_latch

* late bit: slave, master
xlate1  d_p      d_n      ck_n ck_p late1_p  late1_n  late1_s_p  late1_s_n  nbias vcc vss cml_latch
xlate2  late1_p  late1_n  ck_p ck_n b_p      b_n      late2_s_p  late2_s_n  nbias vcc vss cml_latch

* wire loads
cd_p      d_p      vss 5f   $ 30 um Metal2 input fork, estimated
cd_n      d_n      vss 5f   $ 30 um Metal2 input fork, estimated
cck_p     ck_p     vss 15f  $ 100 um Metal3 clock spine to five latches, estimated
cck_n     ck_n     vss 15f  $ 100 um Metal3 clock spine to five latches, estimated
cearly1_p early1_p vss 3f   $ 20 um Metal2, estimated
cearly1_n early1_n vss 3f   $ 20 um Metal2, estimated
cearly2_p early2_p vss 3f   $ 20 um Metal2, estimated
cearly2_n early2_n vss 3f   $ 20 um Metal2, estimated
clate1_p  late1_p  vss 3f   $ 20 um Metal2, estimated
clate1_n  late1_n  vss 3f   $ 20 um Metal2, estimated
ca_p      a_p      vss 5f   $ 30 um Metal2 to the output edge, estimated
ca_n      a_n      vss 5f   $ 30 um Metal2 to the output edge, estimated
cb_p      b_p      vss 5f   $ 30 um Metal2 to the output edge, estimated
cb_n      b_n      vss 5f   $ 30 um Metal2 to the output edge, estimated

.ends cml_demux
