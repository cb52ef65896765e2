* ------------------------------------------------------------------
* lane.spice: receiver lane from pad to data[31:0]
* ------------------------------------------------------------------
.subckt lane rx_p rx_n ck_p ck_n iref cal force force_sel0 force_sel1 boost0 boost1 boost2
+ boost3 div_reset h0 h1 h2 h3 h4 h5 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t2_0 t2_1
+ t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 data0 data1 data2 data3 data4 data5 data6
+ data7 data8 data9 data10 data11 data12 data13 data14 data15 data16 data17 data18 data19 data20
+ data21 data22 data23 data24 data25 data26 data27 data28 data29 data30 data31 clk312 vcc vdd
+ vtt vss

* ---------------------------------------------------------------- front end
Xfront    rx_p rx_n ck_p ck_n iref cal force force_sel0 force_sel1 boost0 boost1 boost2 boost3
+         h0 h1 h2 h3 h4 h5 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5
+         t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5
+         ctle_p ctle_n clk_p clk_n even_p even_n odd_p odd_n nbias vcc vdd vtt vss front_end

* ---------------------------------------------------------------- first demux
Xfirst    clk_p clk_n div_reset even_p even_n odd_p odd_n s4_0_p s4_0_n s4_1_p s4_1_n
+         s4_2_p s4_2_n s4_3_p s4_3_n c25s_p c25s_n nbias vcc vss first_demux

* ---------------------------------------------------------------- second demux
* div_reset holds c12_p low, so ck125 and then ck625 rest high, as the
* TSPC dividers' reset needs. Stream sN carries serial bits N, N + stride,
* ... so that data[k] is serial bit k of a word.
Xdivide2  c25s_p c25s_n div_reset c12_p c12_n c12s_p c12s_n nbias vcc vss cml_div2
Cw_c12_p  c12s_p vss 40f   $ 1.25 GHz to four demuxes, estimated
Cw_c12_n  c12s_n vss 40f
Xdemux2_0  s4_0_p s4_0_n c12s_p c12s_n s8_0_p s8_0_n s8_4_p s8_4_n nbias vcc vss cml_demux
Xdemux2_1  s4_1_p s4_1_n c12s_p c12s_n s8_1_p s8_1_n s8_5_p s8_5_n nbias vcc vss cml_demux
Xdemux2_2  s4_2_p s4_2_n c12s_p c12s_n s8_2_p s8_2_n s8_6_p s8_6_n nbias vcc vss cml_demux
Xdemux2_3  s4_3_p s4_3_n c12s_p c12s_n s8_3_p s8_3_n s8_7_p s8_7_n nbias vcc vss cml_demux

* ---------------------------------------------------------------- to CMOS
Xlevel0   s8_0_p s8_0_n c8_0 c8b_0 nbias vcc vdd vss cml2cmos
Xlevel1   s8_1_p s8_1_n c8_1 c8b_1 nbias vcc vdd vss cml2cmos
Xlevel2   s8_2_p s8_2_n c8_2 c8b_2 nbias vcc vdd vss cml2cmos
Xlevel3   s8_3_p s8_3_n c8_3 c8b_3 nbias vcc vdd vss cml2cmos
Xlevel4   s8_4_p s8_4_n c8_4 c8b_4 nbias vcc vdd vss cml2cmos
Xlevel5   s8_5_p s8_5_n c8_5 c8b_5 nbias vcc vdd vss cml2cmos
Xlevel6   s8_6_p s8_6_n c8_6 c8b_6 nbias vcc vdd vss cml2cmos
Xlevel7   s8_7_p s8_7_n c8_7 c8b_7 nbias vcc vdd vss cml2cmos
* The CMOS clock is taken from the falling crossing of the 1.25 GHz clock,
* half a CMOS bit after the CML demux launches, so that the first TSPC
* level samples in mid-bit.
Xlevelck  c12_n c12_p ck125 ck125b nbias vcc vdd vss cml2cmos

* ---------------------------------------------------------------- CMOS dividers
Xdivide3  ck125 div_reset ck625 ck625b vdd vss tspc_div2
Xdivide4  ck625 div_reset clk312 clk312b vdd vss tspc_div2
Cw_ck625  ck625 vss 30f    $ to eight demuxes, estimated
Cw_clk312 clk312 vss 60f   $ to sixteen demuxes, estimated

* ---------------------------------------------------------------- TSPC demux
Xdemux3_0  c8_0 ck625 s16_0 s16_8 vdd vss tspc_demux
Xdemux3_1  c8_1 ck625 s16_1 s16_9 vdd vss tspc_demux
Xdemux3_2  c8_2 ck625 s16_2 s16_10 vdd vss tspc_demux
Xdemux3_3  c8_3 ck625 s16_3 s16_11 vdd vss tspc_demux
Xdemux3_4  c8_4 ck625 s16_4 s16_12 vdd vss tspc_demux
Xdemux3_5  c8_5 ck625 s16_5 s16_13 vdd vss tspc_demux
Xdemux3_6  c8_6 ck625 s16_6 s16_14 vdd vss tspc_demux
Xdemux3_7  c8_7 ck625 s16_7 s16_15 vdd vss tspc_demux
Xdemux4_0  s16_0 clk312 data0 data16 vdd vss tspc_demux
Xdemux4_1  s16_1 clk312 data1 data17 vdd vss tspc_demux
Xdemux4_2  s16_2 clk312 data2 data18 vdd vss tspc_demux
Xdemux4_3  s16_3 clk312 data3 data19 vdd vss tspc_demux
Xdemux4_4  s16_4 clk312 data4 data20 vdd vss tspc_demux
Xdemux4_5  s16_5 clk312 data5 data21 vdd vss tspc_demux
Xdemux4_6  s16_6 clk312 data6 data22 vdd vss tspc_demux
Xdemux4_7  s16_7 clk312 data7 data23 vdd vss tspc_demux
Xdemux4_8  s16_8 clk312 data8 data24 vdd vss tspc_demux
Xdemux4_9  s16_9 clk312 data9 data25 vdd vss tspc_demux
Xdemux4_10 s16_10 clk312 data10 data26 vdd vss tspc_demux
Xdemux4_11 s16_11 clk312 data11 data27 vdd vss tspc_demux
Xdemux4_12 s16_12 clk312 data12 data28 vdd vss tspc_demux
Xdemux4_13 s16_13 clk312 data13 data29 vdd vss tspc_demux
Xdemux4_14 s16_14 clk312 data14 data30 vdd vss tspc_demux
Xdemux4_15 s16_15 clk312 data15 data31 vdd vss tspc_demux

.ends lane
