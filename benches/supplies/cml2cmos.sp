supplies_cml2cmos: clock converter behind a cml_div2, loaded by a tspc_div2
* ------------------------------------------------------------------
* cml2cmos.sp: converter duty cycle and levels, supplies apart
* ------------------------------------------------------------------
.include spice/cml_div2.spice
.include spice/tspc_div2.spice

.options method=trap reltol=1e-3 abstol=1e-10 chgtol=1e-15
.param period=400p edge=25p

* ---------------------------------------------------------------- supplies and bias
vvcc   vcc   0  {vcc}
vvdd   vdd   0  {vdd}
iref   vdd   iref  100u
xbias  iref  nbias  vcc vdd 0 bias

* ---------------------------------------------------------------- div_reset from the logic
* Held for the operating point, which then has one solution, and
* released at 0.5 ns; 100 ps edges behind 1 kohm.
vreset  reset_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
rreset  reset_src div_reset 1k
cw_rst  div_reset 0 20f

* ---------------------------------------------------------------- 2.5 GHz clock
* L2 levels behind 50 ohm a side, as the first divider's followers give.
vck_p  src_p  0  pulse({vcc-1.15} {vcc-0.9} 0 {edge} {edge} {period/2-edge} {period})
vck_n  src_n  0  pulse({vcc-0.9} {vcc-1.15} 0 {edge} {edge} {period/2-edge} {period})
rck_p  src_p  c25_p  50
rck_n  src_n  c25_n  50

* ---------------------------------------------------------------- divider, converter and load
* Wired as the lane's clock converter, from the second divider's q.
xdivide   c25_p c25_n div_reset c12_p c12_n c12s_p c12s_n nbias vcc 0 cml_div2
cw_c12_p  c12s_p 0 40f
cw_c12_n  c12s_n 0 40f
xconvert  c12_n c12_p ck125 ck125b nbias vcc vdd 0 cml2cmos
xload     ck125 div_reset ck625 ck625b vdd 0 tspc_div2
cw_ck625  ck625 0 30f

* ---------------------------------------------------------------- HBT start-up
.nodeset v(xdivide.xmaster.xq1.t)=0 v(xdivide.xmaster.xq2.t)=0 v(xdivide.xmaster.xq3.t)=0 v(xdivide.xmaster.xq4.t)=0
.nodeset v(xdivide.xmaster.xq5.t)=0 v(xdivide.xmaster.xq6.t)=0 v(xdivide.xmaster.xq7.t)=0 v(xdivide.xmaster.xq8.t)=0
.nodeset v(xdivide.xslave.xq1.t)=0 v(xdivide.xslave.xq2.t)=0 v(xdivide.xslave.xq3.t)=0 v(xdivide.xslave.xq4.t)=0
.nodeset v(xdivide.xslave.xq5.t)=0 v(xdivide.xslave.xq6.t)=0 v(xdivide.xslave.xq7.t)=0 v(xdivide.xslave.xq8.t)=0
.nodeset v(xconvert.xq1.t)=0 v(xconvert.xq2.t)=0

.control
set num_threads=1
tran 1p 8.4n
let supply = v(vdd)[0]
let level  = v(ck125) / supply

* ---------------------------------------------------------------- duty cycle and levels
* Four periods of 1.25 GHz after 3 ns; the levels are read a quarter
* period after each crossing, the worst of the four.
meas tran rise_first when level=0.5 rise=1 from=3n
meas tran rise_last  when level=0.5 rise=5 from=3n
let period_mean = (rise_last - rise_first) / 4
let high_total  = 0
let high_worst  = 2
let low_worst   = -2
let k = 1
while k le 4
  meas tran rise_at when level=0.5 rise=$&k from=3n
  meas tran fall_at when level=0.5 fall=1 from=$&rise_at
  let high_total = high_total + fall_at - rise_at
  let high_time  = rise_at + period_mean / 4
  let low_time   = fall_at + period_mean / 4
  meas tran high_value find level at=$&high_time
  meas tran low_value  find level at=$&low_time
  if high_value lt high_worst
    let high_worst = high_value
  end
  if low_value gt low_worst
    let low_worst = low_value
  end
  let k = k + 1
end
let duty_percent     = 100 * high_total / 4 / period_mean
let high_gap_percent = 100 * abs(1 - high_worst)
let low_gap_percent  = 100 * abs(low_worst)
echo "duty_percent = $&duty_percent"
echo "high_gap_percent = $&high_gap_percent"
echo "low_gap_percent = $&low_gap_percent"
.endc
.end
