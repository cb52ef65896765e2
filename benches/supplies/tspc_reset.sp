supplies_tspc_reset: TSPC dividers held behind a held CML divider and cml2cmos
* ------------------------------------------------------------------
* tspc_reset.sp: TSPC divider reset hold and release, supplies apart
* ------------------------------------------------------------------
.include spice/cml_div2.spice
.include spice/tspc_div2.spice
.include spice/tspc_demux.spice

.options method=trap reltol=1e-3 abstol=1e-10 chgtol=1e-15
.param period=400p edge=25p

* ---------------------------------------------------------------- supplies and bias
vvcc   vcc   0  {vcc}
vvdd   vdd   0  {vdd}
iref   vdd   iref  100u
xbias  iref  nbias  vcc vdd 0 bias

* ---------------------------------------------------------------- div_reset from the logic
* A 1.2 V CMOS level with 100 ps edges behind 1 kohm and the wire to
* the dividers; released at 1.5 ns.
vreset  reset_src 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
rreset  reset_src div_reset 1k
cw_rst  div_reset 0 20f

* ---------------------------------------------------------------- 2.5 GHz clock
* L2 levels behind 50 ohm a side, as the first divider's followers give.
vck_p  src_p  0  pulse({vcc-1.15} {vcc-0.9} 0 {edge} {edge} {period/2-edge} {period})
vck_n  src_n  0  pulse({vcc-0.9} {vcc-1.15} 0 {edge} {edge} {period/2-edge} {period})
rck_p  src_p  c25_p  50
rck_n  src_n  c25_n  50

* ---------------------------------------------------------------- clock chain as in the lane
xdivide2  c25_p c25_n div_reset c12_p c12_n c12s_p c12s_n nbias vcc 0 cml_div2
cw_c12_p  c12s_p 0 40f
cw_c12_n  c12s_n 0 40f
xconvert  c12_n c12_p ck125 ck125b nbias vcc vdd 0 cml2cmos
xdivide3  ck125 div_reset ck625 ck625b vdd 0 tspc_div2
xdivide4  ck625 div_reset clk312 clk312b vdd 0 tspc_div2
cw_ck625  ck625  0 30f
cw_clk312 clk312 0 60f

* ---------------------------------------------------------------- demux clock loads
* One demux on each clock, and the clock inputs of the lane's other
* demuxes as 12.5 fF each, their charge over a clock edge at typical.
xload625  0 ck625  l625_a l625_b vdd 0 tspc_demux
xload312  0 clk312 l312_a l312_b vdd 0 tspc_demux
cload625  ck625  0 87.5f
cload312  clk312 0 187.5f

* ---------------------------------------------------------------- HBT start-up
.nodeset v(xdivide2.xmaster.xq1.t)=0 v(xdivide2.xmaster.xq2.t)=0 v(xdivide2.xmaster.xq3.t)=0 v(xdivide2.xmaster.xq4.t)=0
.nodeset v(xdivide2.xmaster.xq5.t)=0 v(xdivide2.xmaster.xq6.t)=0 v(xdivide2.xmaster.xq7.t)=0 v(xdivide2.xmaster.xq8.t)=0
.nodeset v(xdivide2.xslave.xq1.t)=0 v(xdivide2.xslave.xq2.t)=0 v(xdivide2.xslave.xq3.t)=0 v(xdivide2.xslave.xq4.t)=0
.nodeset v(xdivide2.xslave.xq5.t)=0 v(xdivide2.xslave.xq6.t)=0 v(xdivide2.xslave.xq7.t)=0 v(xdivide2.xslave.xq8.t)=0
.nodeset v(xconvert.xq1.t)=0 v(xconvert.xq2.t)=0

.control
set num_threads=1
tran 2p 9n
let supply = v(vdd)[0]

* ---------------------------------------------------------------- hold
* Both masters low, and the converter's clock resting high, while
* div_reset is high.
meas tran master3_max max v(xdivide3.master) from=0.5n to=1.5n
meas tran master4_max max v(xdivide4.master) from=0.5n to=1.5n
meas tran ck125_min   min v(ck125)           from=0.5n to=1.5n
let master_worst = (master3_max + master4_max + abs(master3_max - master4_max)) / 2
let master_high_percent = 100 * abs(master_worst) / supply
let clock_gap_percent   = 100 * abs(supply - ck125_min) / supply

* ---------------------------------------------------------------- release
let level = v(clk312) / supply
meas tran first when level=0.5 rise=1 from=2n
meas tran last  when level=0.5 rise=2 from=2n
let period_ps = 1e12 * (last - first)

echo "master_high_percent = $&master_high_percent"
echo "clock_gap_percent = $&clock_gap_percent"
echo "released_period_ps = $&period_ps"
.endc
.end
