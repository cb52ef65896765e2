supplies_term: cal switch and its level shifter, CTLE behind the pads
* ------------------------------------------------------------------
* term.sp: cal switch resistance, leakage and switching, supplies apart
* ------------------------------------------------------------------

.options method=trap reltol=1e-3 abstol=1e-10 chgtol=1e-15

* ---------------------------------------------------------------- supplies and bias
vvcc   vcc   0  {vcc}
vvdd   vdd   0  {vdd}
vvtt   vtt   0  {vcc}
iref   vdd   iref  100u
xbias  iref  nbias  vcc vdd 0 bias
vb     boost 0  0

* ---------------------------------------------------------------- cal from the logic
* A 1.2 V CMOS level with 100 ps edges behind 1 kohm and 100 um of wire;
* in time it turns the switch on at 20 ns and off at 60 ns.
vcal   cal_src  0  dc 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
rcal   cal_src  cal  1k
cw_cal cal      0    20f

* ---------------------------------------------------------------- far end, idle
* 50 ohm a side; the Thevenin common mode sits 0.2 V under the pad's
* so that the pad rests at vcc - 0.2 V against vtt = vcc.
vcm    cm    0   {vcc-0.4}
vdp    sp    cm  0
edn    sn    cm  sp cm -1
rsp    sp    rx_p  50
rsn    sn    rx_n  50

* ---------------------------------------------------------------- term and ctle
xterm     rx_p rx_n cal vtt vcc vdd 0 term
xctle     rx_p rx_n boost boost boost boost out_p out_n nbias vcc vdd 0 ctle
cw_out_p  out_p 0 80f
cw_out_n  out_n 0 80f

* ---------------------------------------------------------------- HBT start-up
.nodeset v(xctle.xqcas.t)=0 v(xctle.xqfp0.t)=0 v(xctle.xqfn0.t)=0 v(xctle.xqpp0.t)=0
.nodeset v(xctle.xqpn0.t)=0 v(xctle.xqfp1.t)=0 v(xctle.xqfn1.t)=0 v(xctle.xqpp1.t)=0
.nodeset v(xctle.xqpn1.t)=0 v(xctle.xqfp2.t)=0 v(xctle.xqfn2.t)=0 v(xctle.xqpp2.t)=0
.nodeset v(xctle.xqpn2.t)=0 v(xctle.xqfp3.t)=0 v(xctle.xqfn3.t)=0 v(xctle.xqpp3.t)=0
.nodeset v(xctle.xqpn3.t)=0

.control
set num_threads=1
let high = 0
let zoff = 0
let zon  = 0
let leak = 0
op
let const.high = v(vdd)
setplot const

* ---------------------------------------------------------------- differential resistance, cal off and on
* 100 mV differential at the source, its differential current taken
* apart from the common mode's; the switch is what cal adds in parallel
* with the termination.
alter vdp dc = 0.05
op
let const.zoff = (v(rx_p) - v(rx_n)) / ((v(sp) - v(rx_p) - v(sn) + v(rx_n)) / 100)
setplot const
alter vcal dc = $&high
op
let const.zon = (v(rx_p) - v(rx_n)) / ((v(sp) - v(rx_p) - v(sn) + v(rx_n)) / 100)
setplot const
let on_resistance_ohm = 1 / (1 / zon - 1 / zoff)

* ---------------------------------------------------------------- leakage, cal off
* 400 mV across the open switch, the peak of 800 mVppd at the pads.
alter vcal dc = 0
alter vdp dc = 0.2
op
let const.leak = abs(@n.xterm.xmsw.nsg13_hv_pmos[ids])
setplot const
let off_leakage_na = 1e9 * leak

* ---------------------------------------------------------------- switching in time
alter vdp dc = 0
tran 20p 100n
let vdd_half = high / 2
let gate_half = v(vcc)[0] / 2
meas tran turn_on  trig v(cal) val=$&vdd_half rise=1 targ v(xterm.calg) val=$&gate_half fall=1
meas tran turn_off trig v(cal) val=$&vdd_half fall=1 targ v(xterm.calg) val=$&gate_half rise=1
let turn_on_ns  = 1e9 * turn_on
let turn_off_ns = 1e9 * turn_off

echo "on_resistance_ohm = $&on_resistance_ohm"
echo "off_leakage_na = $&off_leakage_na"
echo "turn_on_ns = $&turn_on_ns"
echo "turn_off_ns = $&turn_off_ns"
.endc
.end
