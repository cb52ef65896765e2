* ------------------------------------------------------------------
* slicer.spice: one speculative comparator with its threshold and trim DACs
* ------------------------------------------------------------------
* slicer_plus decides 1 when in_p - in_n lies above +h1, slicer_minus
* when it lies above -h1. In both, a trim DAC's out_p carries each set
* bit's current into inj_n, so a higher trim code lowers the threshold
* and gives more ones, the direction of the calibration walk. out_n of a
* threshold DAC carries the unused share of its current and is returned
* to vcc.
*
* The threshold DAC's output cascode loads one of the preamp's load nodes
* only. That imbalance turned the latch's common-mode kick into 1 to 3 mV
* of offset with nominal devices, so a cascode of the same size, held
* off, loads the other node.

.subckt slicer_plus in_p in_n ck_p ck_n h0 h1 h2 h3 h4 h5 t0 t1 t2 t3 t4 t5 q_p q_n nbias vcc vdd vss
Xcomparator  in_p in_n ck_p ck_n inj_p inj_n q_p q_n nbias vcc vss comparator
Xthreshold   h0 h1 h2 h3 h4 h5 inj_p vcc nbias vcc vdd vss threshold_dac   $ sinks from inj_p: raises
Xtrim        t0 t1 t2 t3 t4 t5 inj_n inj_p nbias vcc vdd vss trim_dac
XMbalance    inj_n vss vss vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1 as=3.1p ad=3.1p ps=20.62u pd=20.62u   $ DAC cascode's drain

* wire loads
Cw_q_p       q_p   vss 5f     $ output to the mux, 30 um Metal2, estimated
Cw_q_n       q_n   vss 5f
Cw_inj_p     inj_p vss 3f     $ load node to the DACs, 20 um Metal2, estimated
Cw_inj_n     inj_n vss 3f
.ends slicer_plus

.subckt slicer_minus in_p in_n ck_p ck_n h0 h1 h2 h3 h4 h5 t0 t1 t2 t3 t4 t5 q_p q_n nbias vcc vdd vss
Xcomparator  in_p in_n ck_p ck_n inj_p inj_n q_p q_n nbias vcc vss comparator
Xthreshold   h0 h1 h2 h3 h4 h5 inj_n vcc nbias vcc vdd vss threshold_dac   $ sinks from inj_n: lowers
Xtrim        t0 t1 t2 t3 t4 t5 inj_n inj_p nbias vcc vdd vss trim_dac
XMbalance    inj_p vss vss vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1 as=3.1p ad=3.1p ps=20.62u pd=20.62u   $ DAC cascode's drain

* wire loads
Cw_q_p       q_p   vss 5f     $ output to the mux, 30 um Metal2, estimated
Cw_q_n       q_n   vss 5f
Cw_inj_p     inj_p vss 3f     $ load node to the DACs, 20 um Metal2, estimated
Cw_inj_n     inj_n vss 3f
.ends slicer_minus
