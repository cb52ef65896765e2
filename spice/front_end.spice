* ------------------------------------------------------------------
* front_end.spice: pad to the first demux level
* ------------------------------------------------------------------
.subckt front_end rx_p rx_n ck_p ck_n iref cal force force_sel0 force_sel1 boost0 boost1 boost2
+ boost3 h0 h1 h2 h3 h4 h5 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t2_0 t2_1
+ t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 ctle_p ctle_n c25s_p c25s_n s4_0_p s4_0_n
+ s4_1_p s4_1_n s4_2_p s4_2_n s4_3_p s4_3_n nbias vcc vdd vtt vss

* ---------------------------------------------------------------- front end
Xbias     iref nbias vcc vdd vss bias
Xterm     rx_p rx_n cal vtt vcc vdd vss term
Xctle     rx_p rx_n boost0 boost1 boost2 boost3 ctle_p ctle_n nbias vcc vdd vss ctle
Cw_ctle_p ctle_p vss 20f   $ four comparator inputs, 100 um, estimated
Cw_ctle_n ctle_n vss 20f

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

* ---------------------------------------------------------------- dividers
Xdivide1  clk_p clk_n c25_p c25_n c25s_p c25s_n nbias vcc vss cml_div2
Cw_c25_p  c25s_p vss 30f   $ 2.5 GHz to two demuxes and a divider, estimated
Cw_c25_n  c25s_n vss 30f

* ---------------------------------------------------------------- CML demux
* The even half's data change 100 ps after the odd half's, so its demux is
* clocked a quarter period later, through a phase latch and a delay latch.
Xphase    c25_p c25_n clk_p clk_n phase_p phase_n phase_s_p phase_s_n nbias vcc vss cml_latch
Xdelay    phase_p phase_n clk_p clk_n delay_p delay_n ck_even_p ck_even_n nbias vcc vss cml_latch

* Stream sN carries serial bits N, N + stride, ... so that data[k] is serial bit k of a word.
* The odd half's bit precedes the even half's within each pair of the first level.
Xdemux1o  odd_p odd_n c25s_p c25s_n s4_0_p s4_0_n s4_2_p s4_2_n nbias vcc vss cml_demux
Xdemux1e  even_p even_n ck_even_p ck_even_n s4_1_p s4_1_n s4_3_p s4_3_n nbias vcc vss cml_demux

.ends front_end
