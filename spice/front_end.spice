* ------------------------------------------------------------------
* front_end.spice: input stage, clock receiver and both DFE halves
* ------------------------------------------------------------------
* The lane and every bench deck that needs the comparators behind the
* CTLE instantiate this level, so that they share its wiring and loads.
* Mismatch is drawn device by device in the order of the netlist, so the
* input stage comes first: a deck of the input stage alone draws its
* devices as this level does.
.subckt front_end rx_p rx_n ck_p ck_n iref cal force force_sel0 force_sel1 boost0 boost1 boost2 boost3
+ h0 h1 h2 h3 h4 h5 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t2_0 t2_1 t2_2 t2_3
+ t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 ctle_p ctle_n clk_p clk_n even_p even_n odd_p odd_n
+ nbias vcc vdd vtt vss

* ---------------------------------------------------------------- input stage
Xinput    rx_p rx_n iref cal boost0 boost1 boost2 boost3 ctle_p ctle_n nbias vcc vdd vtt vss input_stage

* ---------------------------------------------------------------- clock
Xclock    ck_p ck_n clk_p clk_n nbias vcc vss clock_rx
Cw_clk_p  clk_p vss 50f    $ 5 GHz tree to ten latch clock pairs, 250 um, estimated
Cw_clk_n  clk_n vss 50f

* ---------------------------------------------------------------- DFE
* The even half samples on the falling edge of clk, the odd half on its rising edge.
Xeven     ctle_p ctle_n clk_p clk_n h0 h1 h2 h3 h4 h5
+         t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5
+         force force_sel0 odd_s_p odd_s_n even_p even_n even_s_p even_s_n nbias vcc vdd vss dfe_half
Xodd      ctle_p ctle_n clk_n clk_p h0 h1 h2 h3 h4 h5
+         t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5
+         force force_sel1 even_s_p even_s_n odd_p odd_n odd_s_p odd_s_n nbias vcc vdd vss dfe_half
.ends front_end
