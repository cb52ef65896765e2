supplies_cml_reset: CML dividers held and released with the 5 GHz clock running
* ------------------------------------------------------------------
* cml_reset.sp: divider reset hold and release, supplies apart
* ------------------------------------------------------------------
.include spice/cml_div2.spice
.include spice/cml_demux.spice

.options method=trap reltol=1e-3 abstol=1e-10 chgtol=1e-15
.param period=200p edge=25p

* ---------------------------------------------------------------- supplies and bias
vvcc   vcc   0  {vcc}
vvdd   vdd   0  {vdd}
iref   vdd   iref  100u
xbias  iref  nbias  vcc vdd 0 bias

* ---------------------------------------------------------------- div_reset from the logic
* A 1.2 V CMOS level with 100 ps edges behind 1 kohm and the wire to
* both dividers; released at 3 ns.
vreset  reset_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
rreset  reset_src div_reset 1k
cw_rst  div_reset 0 20f

* ---------------------------------------------------------------- 5 GHz clock
* 1.6 Vppd behind 50 ohm a side into clock_rx, 25 ps edges.
vck_p  src_p  0  pulse({vcc-0.6} {vcc+0.2} 0 {edge} {edge} {period/2-edge} {period})
vck_n  src_n  0  pulse({vcc+0.2} {vcc-0.6} 0 {edge} {edge} {period/2-edge} {period})
rck_p  src_p  ck_p  50
rck_n  src_n  ck_n  50
xclock ck_p ck_n clk_p clk_n nbias vcc 0 clock_rx
cw_clk_p clk_p 0 50f
cw_clk_n clk_n 0 50f

* ---------------------------------------------------------------- other 5 GHz loads
* Four comparators and the two DFE latches, their data held.
vdata_p  data_p 0 {vcc}
vdata_n  data_n 0 {vcc-0.25}
vin      in_cm  0 {vcc-0.155}
xcompare1 in_cm in_cm clk_p clk_n inj1_p inj1_n k1_p k1_n nbias vcc 0 comparator
xcompare2 in_cm in_cm clk_p clk_n inj2_p inj2_n k2_p k2_n nbias vcc 0 comparator
xcompare3 in_cm in_cm clk_n clk_p inj3_p inj3_n k3_p k3_n nbias vcc 0 comparator
xcompare4 in_cm in_cm clk_n clk_p inj4_p inj4_n k4_p k4_n nbias vcc 0 comparator
xlatch1   data_p data_n clk_n clk_p l1_p l1_n l1s_p l1s_n nbias vcc 0 cml_latch
xlatch2   data_p data_n clk_p clk_n l2_p l2_n l2s_p l2s_n nbias vcc 0 cml_latch

* ---------------------------------------------------------------- dividers as in the lane
xdivide1  clk_p clk_n div_reset c25_p c25_n c25s_p c25s_n nbias vcc 0 cml_div2
xdivide2  c25s_p c25s_n div_reset c12_p c12_n c12s_p c12s_n nbias vcc 0 cml_div2
cw_c25_p  c25s_p 0 30f
cw_c25_n  c25s_n 0 30f
cw_c12_p  c12s_p 0 40f
cw_c12_n  c12s_n 0 40f
xphase    c25_p c25_n clk_p clk_n phase_p phase_n phase_s_p phase_s_n nbias vcc 0 cml_latch
xdelay    phase_p phase_n clk_p clk_n delay_p delay_n even_p even_n nbias vcc 0 cml_latch
xdemux    data_p data_n c25s_p c25s_n a_p a_n b_p b_n nbias vcc 0 cml_demux
xconvert  c12_n c12_p ck125 ck125b nbias vcc vdd 0 cml2cmos
cw_ck125  ck125 0 10f

* ---------------------------------------------------------------- HBT start-up
.nodeset v(xclock.xq1.t)=0 v(xclock.xq2.t)=0 v(xclock.xq3.t)=0 v(xclock.xq4.t)=0
.nodeset v(xclock.xq5.t)=0 v(xclock.xq6.t)=0 v(xcompare1.xq1.t)=0 v(xcompare1.xq2.t)=0
.nodeset v(xcompare1.xq3.t)=0 v(xcompare1.xq4.t)=0 v(xcompare1.xq5.t)=0 v(xcompare1.xq6.t)=0
.nodeset v(xcompare1.xq7.t)=0 v(xcompare1.xq8.t)=0 v(xcompare2.xq1.t)=0 v(xcompare2.xq2.t)=0
.nodeset v(xcompare2.xq3.t)=0 v(xcompare2.xq4.t)=0 v(xcompare2.xq5.t)=0 v(xcompare2.xq6.t)=0
.nodeset v(xcompare2.xq7.t)=0 v(xcompare2.xq8.t)=0 v(xcompare3.xq1.t)=0 v(xcompare3.xq2.t)=0
.nodeset v(xcompare3.xq3.t)=0 v(xcompare3.xq4.t)=0 v(xcompare3.xq5.t)=0 v(xcompare3.xq6.t)=0
.nodeset v(xcompare3.xq7.t)=0 v(xcompare3.xq8.t)=0 v(xcompare4.xq1.t)=0 v(xcompare4.xq2.t)=0
.nodeset v(xcompare4.xq3.t)=0 v(xcompare4.xq4.t)=0 v(xcompare4.xq5.t)=0 v(xcompare4.xq6.t)=0
.nodeset v(xcompare4.xq7.t)=0 v(xcompare4.xq8.t)=0 v(xlatch1.xq1.t)=0 v(xlatch1.xq2.t)=0
.nodeset v(xlatch1.xq3.t)=0 v(xlatch1.xq4.t)=0 v(xlatch1.xq5.t)=0 v(xlatch1.xq6.t)=0
.nodeset v(xlatch1.xq7.t)=0 v(xlatch1.xq8.t)=0 v(xlatch2.xq1.t)=0 v(xlatch2.xq2.t)=0
.nodeset v(xlatch2.xq3.t)=0 v(xlatch2.xq4.t)=0 v(xlatch2.xq5.t)=0 v(xlatch2.xq6.t)=0
.nodeset v(xlatch2.xq7.t)=0 v(xlatch2.xq8.t)=0 v(xdivide1.xmaster.xq1.t)=0 v(xdivide1.xmaster.xq2.t)=0
.nodeset v(xdivide1.xmaster.xq3.t)=0 v(xdivide1.xmaster.xq4.t)=0 v(xdivide1.xmaster.xq5.t)=0 v(xdivide1.xmaster.xq6.t)=0
.nodeset v(xdivide1.xmaster.xq7.t)=0 v(xdivide1.xmaster.xq8.t)=0 v(xdivide1.xslave.xq1.t)=0 v(xdivide1.xslave.xq2.t)=0
.nodeset v(xdivide1.xslave.xq3.t)=0 v(xdivide1.xslave.xq4.t)=0 v(xdivide1.xslave.xq5.t)=0 v(xdivide1.xslave.xq6.t)=0
.nodeset v(xdivide1.xslave.xq7.t)=0 v(xdivide1.xslave.xq8.t)=0 v(xdivide2.xmaster.xq1.t)=0 v(xdivide2.xmaster.xq2.t)=0
.nodeset v(xdivide2.xmaster.xq3.t)=0 v(xdivide2.xmaster.xq4.t)=0 v(xdivide2.xmaster.xq5.t)=0 v(xdivide2.xmaster.xq6.t)=0
.nodeset v(xdivide2.xmaster.xq7.t)=0 v(xdivide2.xmaster.xq8.t)=0 v(xdivide2.xslave.xq1.t)=0 v(xdivide2.xslave.xq2.t)=0
.nodeset v(xdivide2.xslave.xq3.t)=0 v(xdivide2.xslave.xq4.t)=0 v(xdivide2.xslave.xq5.t)=0 v(xdivide2.xslave.xq6.t)=0
.nodeset v(xdivide2.xslave.xq7.t)=0 v(xdivide2.xslave.xq8.t)=0 v(xphase.xq1.t)=0 v(xphase.xq2.t)=0
.nodeset v(xphase.xq3.t)=0 v(xphase.xq4.t)=0 v(xphase.xq5.t)=0 v(xphase.xq6.t)=0
.nodeset v(xphase.xq7.t)=0 v(xphase.xq8.t)=0 v(xdelay.xq1.t)=0 v(xdelay.xq2.t)=0
.nodeset v(xdelay.xq3.t)=0 v(xdelay.xq4.t)=0 v(xdelay.xq5.t)=0 v(xdelay.xq6.t)=0
.nodeset v(xdelay.xq7.t)=0 v(xdelay.xq8.t)=0 v(xdemux.xearly1.xq1.t)=0 v(xdemux.xearly1.xq2.t)=0
.nodeset v(xdemux.xearly1.xq3.t)=0 v(xdemux.xearly1.xq4.t)=0 v(xdemux.xearly1.xq5.t)=0 v(xdemux.xearly1.xq6.t)=0
.nodeset v(xdemux.xearly1.xq7.t)=0 v(xdemux.xearly1.xq8.t)=0 v(xdemux.xearly2.xq1.t)=0 v(xdemux.xearly2.xq2.t)=0
.nodeset v(xdemux.xearly2.xq3.t)=0 v(xdemux.xearly2.xq4.t)=0 v(xdemux.xearly2.xq5.t)=0 v(xdemux.xearly2.xq6.t)=0
.nodeset v(xdemux.xearly2.xq7.t)=0 v(xdemux.xearly2.xq8.t)=0 v(xdemux.xearly3.xq1.t)=0 v(xdemux.xearly3.xq2.t)=0
.nodeset v(xdemux.xearly3.xq3.t)=0 v(xdemux.xearly3.xq4.t)=0 v(xdemux.xearly3.xq5.t)=0 v(xdemux.xearly3.xq6.t)=0
.nodeset v(xdemux.xearly3.xq7.t)=0 v(xdemux.xearly3.xq8.t)=0 v(xdemux.xlate1.xq1.t)=0 v(xdemux.xlate1.xq2.t)=0
.nodeset v(xdemux.xlate1.xq3.t)=0 v(xdemux.xlate1.xq4.t)=0 v(xdemux.xlate1.xq5.t)=0 v(xdemux.xlate1.xq6.t)=0
.nodeset v(xdemux.xlate1.xq7.t)=0 v(xdemux.xlate1.xq8.t)=0 v(xdemux.xlate2.xq1.t)=0 v(xdemux.xlate2.xq2.t)=0
.nodeset v(xdemux.xlate2.xq3.t)=0 v(xdemux.xlate2.xq4.t)=0 v(xdemux.xlate2.xq5.t)=0 v(xdemux.xlate2.xq6.t)=0
.nodeset v(xdemux.xlate2.xq7.t)=0 v(xdemux.xlate2.xq8.t)=0 v(xconvert.xq1.t)=0 v(xconvert.xq2.t)=0

.control
set num_threads=1
tran 2p 6n
let held1 = v(c25_p) - v(c25_n)
let held2 = v(c12_p) - v(c12_n)
let toggle = v(c12s_p) - v(c12s_n)

* ---------------------------------------------------------------- hold
* Both slaves' q_p must sit below q_n while div_reset is high.
meas tran held1_max max held1 from=1n to=3n
meas tran held2_max max held2 from=1n to=3n
let hold_margin_mv = -1000 * (held1_max + held2_max + abs(held1_max - held2_max)) / 2

* ---------------------------------------------------------------- release
meas tran first when toggle=0 cross=1 from=4n
meas tran last  when toggle=0 cross=3 from=4n
let period_ps = 1e12 * (last - first)

echo "hold_margin_mv = $&hold_margin_mv"
echo "released_period_ps = $&period_ps"
.endc
.end
