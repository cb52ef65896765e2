* ------------------------------------------------------------------
* dfe_half.spice: one half of the loop-unrolled DFE
* ------------------------------------------------------------------
.subckt dfe_half in_p in_n ck_p ck_n h0 h1 h2 h3 h4 h5 tp0 tp1 tp2 tp3 tp4 tp5
+ tn0 tn1 tn2 tn3 tn4 tn5 force force_sel sel_p sel_n q_p q_n qs_p qs_n nbias vcc vdd vss

* ---------------------------------------------------------------- slicers
Xplus        in_p in_n ck_p ck_n h0 h1 h2 h3 h4 h5 tp0 tp1 tp2 tp3 tp4 tp5 plus_p plus_n
+            nbias vcc vdd vss slicer_plus
Xminus       in_p in_n ck_p ck_n h0 h1 h2 h3 h4 h5 tn0 tn1 tn2 tn3 tn4 tn5 minus_p minus_n
+            nbias vcc vdd vss slicer_minus

* ---------------------------------------------------------------- mux and latch
* The latch runs on the swapped clock: transparent while the comparators hold.
Xmux         plus_p plus_n minus_p minus_n sel_p sel_n force force_sel y_p y_n nbias vcc vdd vss mux
Xlatch       y_p y_n ck_n ck_p q_p q_n qs_p qs_n nbias vcc vss cml_latch

* ---------------------------------------------------------------- wire loads
Cw_sel_p     sel_p vss 20f    $ select crossing from the other half, 120 um Metal3, estimated
Cw_sel_n     sel_n vss 20f
Cw_ck_p      ck_p  vss 10f    $ clock to two comparators and the latch, 60 um Metal3, estimated
Cw_ck_n      ck_n  vss 10f
Cw_in_p      in_p  vss 5f     $ input to two comparators, 30 um Metal2, estimated
Cw_in_n      in_n  vss 5f
Cw_y_p       y_p   vss 5f     $ mux output to the latch, 30 um Metal2, estimated
Cw_y_n       y_n   vss 5f
.ends dfe_half
