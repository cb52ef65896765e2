backend_cml2cmos: cml2cmos delay, duty cycle and levels on a 1.25 GHz clock
* ------------------------------------------------------------------
* backend_cml2cmos: cml2cmos on a CML clock stand-in
* ------------------------------------------------------------------
* The stand-in is an L1 clock (vcc to vcc - 0.25 V per side, 30 ps
* edges) behind 50 ohm per side. out and outb each drive one tspc_div2
* clock input's worth of gates and wire (20 fF).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vcc=2.5 vdd=1.2
.csparam vdd_value={vdd}
.csparam vcc_value={vcc}

.include ../../build/xschem/cml2cmos.spice

* ------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------
vcc    vcc    0  {vcc}
vdd    vdd    0  {vdd}
iref   vcc    nbias  100u
xbias  nbias  nbias  0  0  sg13_lv_nmos w=10u l=1u ng=2

* ------------------------------------------------------------------
* CML stand-in and converter
* ------------------------------------------------------------------
vclock_p  clock_src_p  vcc  pulse(-0.25 0 400p 30p 30p 370p 800p)
vclock_n  clock_src_n  vcc  pulse(0 -0.25 400p 30p 30p 370p 800p)
rclock_p  clock_src_p  in_p  50
rclock_n  clock_src_n  in_n  50
xconvert  in_p in_n out outb nbias vcc vdd 0 cml2cmos
cload     out   0  20f
cloadb    outb  0  20f

.control
set num_threads=1
option method=gear

* ---------------------------------------------------------------- levels
op
let gate_cm      = (v(xconvert.gate_p) + v(xconvert.gate_n))/2
let tail_a       = v(xconvert.tail_a)
let follower_vce = vcc_value - v(xconvert.emitter_p)
echo "gate_cm = $&gate_cm"
echo "tail_a = $&tail_a"
echo "follower_vce = $&follower_vce"

* ---------------------------------------------------------------- clock
tran 2p 8.4n
let out_level  = v(out)/vdd_value
let outb_level = v(outb)/vdd_value
let input      = v(in_p) - v(in_n)
meas tran in_rise   when input=0 rise=6
meas tran in_fall   when input=0 fall=6
meas tran out_rise  when out_level=0.5 rise=6
meas tran out_fall  when out_level=0.5 fall=6
meas tran out_next  when out_level=0.5 rise=7
meas tran outb_fall when outb_level=0.5 fall=6
meas tran edge_rise trig out_level val=0.1 rise=6 targ out_level val=0.9 rise=6
meas tran edge_fall trig out_level val=0.9 fall=6 targ out_level val=0.1 fall=6
meas tran ivdd avg i(vdd) from=4n to=8n
meas tran ivcc avg i(vcc) from=4n to=8n
let delay_rise = out_rise - in_rise
let delay_fall = out_fall - in_fall
let duty       = 100*(out_fall - out_rise)/(out_next - out_rise)
let skew       = outb_fall - out_rise
let gate_max   = vecmax(v(xconvert.gate_p))
let tail_min   = vecmin(v(xconvert.tail_a))
let vdd_ma     = -1000*ivdd
let vcc_ma     = -1000*ivcc - 0.1
echo "delay_rise = $&delay_rise"
echo "delay_fall = $&delay_fall"
echo "duty_percent = $&duty"
echo "out_outb_skew = $&skew"
echo "edge_rise = $&edge_rise"
echo "edge_fall = $&edge_fall"
echo "gate_max = $&gate_max"
echo "tail_min = $&tail_min"
echo "vdd_ma = $&vdd_ma"
echo "vcc_ma_without_iref = $&vcc_ma"
.endc
.end
