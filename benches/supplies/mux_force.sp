supplies_mux_force: mux forced to each comparator, supplies apart
* ------------------------------------------------------------------
* mux_force.sp: forced select and forcing transistors' Vce
* ------------------------------------------------------------------
* Two comparators held in track drive the mux with opposite decisions,
* as in dfe_half. The select inputs pick the side that is not forced, so
* a forced comparator reaches the output only through the forcing tail.

.options method=trap reltol=1e-3 abstol=1e-10 chgtol=1e-15

* ---------------------------------------------------------------- supplies and bias
vvcc   vcc   0  {vcc}
vvdd   vdd   0  {vdd}
iref   vdd   iref  100u
xbias  iref  nbias  vcc vdd 0 bias

* ---------------------------------------------------------------- comparators in track
* CTLE output common mode behind 50 ohm a side, 100 mV apart; the clock
* is held in track at the clock tree's levels.
vcm    cm     0   {vcc-0.155}
vin_p  dp     cm  0.05
vin_n  dn     cm  -0.05
rin_p  dp     in_p  50
rin_n  dn     in_n  50
vck_p  ck_p   0   {vcc-0.975}
vck_n  ck_n   0   {vcc-1.175}
xplus   in_p in_n ck_p ck_n inj1_p inj1_n plus_p plus_n nbias vcc 0 comparator
xminus  in_n in_p ck_p ck_n inj2_p inj2_n minus_p minus_n nbias vcc 0 comparator
cw_plus_p   plus_p  0 5f
cw_plus_n   plus_n  0 5f
cw_minus_p  minus_p 0 5f
cw_minus_n  minus_n 0 5f

* ---------------------------------------------------------------- select and force
* sel at the latch followers' levels, 250 mV apart; force and force_sel
* are 1.2 V CMOS levels from the logic.
vsel_p  sel_p     0  {vcc-1.1}
vsel_n  sel_n     0  {vcc-0.85}
vforce  force     0  {vdd}
vpick   force_sel 0  {vdd}

* ---------------------------------------------------------------- mux and latch
xmux    plus_p plus_n minus_p minus_n sel_p sel_n force force_sel y_p y_n nbias vcc vdd 0 mux
xlatch  y_p y_n ck_n ck_p q_p q_n qs_p qs_n nbias vcc 0 cml_latch
cw_y_p  y_p 0 5f
cw_y_n  y_n 0 5f

* ---------------------------------------------------------------- HBT start-up
.nodeset v(xplus.xq1.t)=0 v(xplus.xq2.t)=0 v(xplus.xq3.t)=0 v(xplus.xq4.t)=0
.nodeset v(xplus.xq5.t)=0 v(xplus.xq6.t)=0 v(xplus.xq7.t)=0 v(xplus.xq8.t)=0
.nodeset v(xminus.xq1.t)=0 v(xminus.xq2.t)=0 v(xminus.xq3.t)=0 v(xminus.xq4.t)=0
.nodeset v(xminus.xq5.t)=0 v(xminus.xq6.t)=0 v(xminus.xq7.t)=0 v(xminus.xq8.t)=0
.nodeset v(xmux.xq1.t)=0 v(xmux.xq2.t)=0 v(xmux.xq3.t)=0 v(xmux.xq4.t)=0
.nodeset v(xmux.xq5.t)=0 v(xmux.xq6.t)=0 v(xmux.xq7.t)=0 v(xmux.xq8.t)=0
.nodeset v(xlatch.xq1.t)=0 v(xlatch.xq2.t)=0 v(xlatch.xq3.t)=0 v(xlatch.xq4.t)=0
.nodeset v(xlatch.xq5.t)=0 v(xlatch.xq6.t)=0 v(xlatch.xq7.t)=0 v(xlatch.xq8.t)=0

.control
set num_threads=1
let plus_mv = 0
let minus_mv = 0
let vce_plus = 0
let vce_minus = 0
let vbe_plus = 0
let vbe_minus = 0
let sel_high = 0
let sel_low = 0

* ---------------------------------------------------------------- forced to the plus comparator
* force_sel high picks a (plus); sel picks b.
op
let const.plus_mv  = 1000 * (v(y_p) - v(y_n))
let const.vce_plus = v(xmux.emit_a) - v(xmux.forced)
let const.vbe_plus = v(xmux.pick_a) - v(xmux.forced)
let const.sel_high = v(vcc) - 0.85
let const.sel_low  = v(vcc) - 1.1
setplot const

* ---------------------------------------------------------------- forced to the minus comparator
alter vpick dc = 0
alter vsel_p dc = $&sel_high
alter vsel_n dc = $&sel_low
op
let const.minus_mv  = 1000 * (v(y_n) - v(y_p))
let const.vce_minus = v(xmux.emit_b) - v(xmux.forced)
let const.vbe_minus = v(xmux.pick_b) - v(xmux.forced)
setplot const

let forced_level_mv = (plus_mv + minus_mv - abs(plus_mv - minus_mv)) / 2
let vce_max_v = (vce_plus + vce_minus + abs(vce_plus - vce_minus)) / 2
let vbe_min_v = (vbe_plus + vbe_minus - abs(vbe_plus - vbe_minus)) / 2
echo "plus_level_mv = $&plus_mv"
echo "minus_level_mv = $&minus_mv"
echo "forced_level_mv = $&forced_level_mv"
echo "vce_plus_v = $&vce_plus"
echo "vce_minus_v = $&vce_minus"
echo "vce_max_v = $&vce_max_v"
echo "vbe_min_v = $&vbe_min_v"
.endc
.end
