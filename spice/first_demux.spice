* ------------------------------------------------------------------
* first_demux.spice: 2.5 GHz divider and the first CML demux level
* ------------------------------------------------------------------
* These load the 5 GHz clock and the DFE latches' outputs; bench decks of
* the front end take them along as its loads.
.subckt first_demux clk_p clk_n div_reset even_p even_n odd_p odd_n s4_0_p s4_0_n s4_1_p s4_1_n
+ s4_2_p s4_2_n s4_3_p s4_3_n c25s_p c25s_n nbias vcc vss

* ---------------------------------------------------------------- divider
Xdivide1  clk_p clk_n div_reset c25_p c25_n c25s_p c25s_n nbias vcc vss cml_div2
Cw_c25_p  c25s_p vss 30f   $ 2.5 GHz to two demuxes and a divider, estimated
Cw_c25_n  c25s_n vss 30f

* ---------------------------------------------------------------- even clock
* The even half's data change 100 ps after the odd half's, so its demux is
* clocked a quarter period later, through a phase latch and a delay latch.
Xphase    c25_p c25_n clk_p clk_n phase_p phase_n phase_s_p phase_s_n nbias vcc vss cml_latch
Xdelay    phase_p phase_n clk_p clk_n delay_p delay_n ck_even_p ck_even_n nbias vcc vss cml_latch

* ---------------------------------------------------------------- demux
* Stream sN carries serial bits N, N + stride, ... The odd half's bit
* precedes the even half's within each pair.
Xdemux1o  odd_p odd_n c25s_p c25s_n s4_0_p s4_0_n s4_2_p s4_2_n nbias vcc vss cml_demux
Xdemux1e  even_p even_n ck_even_p ck_even_n s4_1_p s4_1_n s4_3_p s4_3_n nbias vcc vss cml_demux
.ends first_demux
