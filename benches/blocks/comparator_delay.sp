comparator_delay: clock-to-output delay of the comparator in its lane loads
* ------------------------------------------------------------------
* comparator_delay.sp: comparator clock-to-output delay, both directions
* ------------------------------------------------------------------

* Models, corner, supplies' values and the cell comparator come from
* signoff (bench comparator_delay). Sign-off of this row simulates only
* drawn cells, so bench sources and kit devices stand in for the bias,
* clock receiver and mux cells around the comparator.
*
* A +20 mV bit between -20 mV bits reaches the comparator, each bit
* centred 25 ps ahead of the crossing that latches it, where the DFE
* slice's comparators sample (datasheet, section 4.2). The delay runs from
* that crossing at the ck pins (ck_n rising above ck_p) to q_p - q_n
* reaching half its latched level in the new direction. The zero crossing
* cannot serve: the latch is transparent while it tracks, and with the
* bit centred there q_p - q_n crosses zero some 35 ps before the crossing
* that latches it, so the regeneration lies after the zero crossing.

.options method=trap reltol=1e-3 abstol=1e-10 chgtol=1e-15

* ---------------------------------------------------------------- settings
.param common=0.155 half_input=10m data_edge=30p
.param rise_at=850p fall_at=1050p

* ---------------------------------------------------------------- supplies and bias
* nbias from a diode of the bias cell's mirror size at its 100 uA.
vvcc       vcc        0  {vcc}
vvdd       vdd        0  {vdd}
iref       vdd        nbias  100u
xmirror    nbias      nbias  0  0  sg13_lv_nmos w=10u l=1u ng=2

* ---------------------------------------------------------------- clock
* 5 GHz at the clock receiver's output as it drove ten latch clock pairs
* at the slow corner: common mode vcc - 0.947 V, 598 mVppd (0.3 V a side
* here), 15.7 ps from 20 to 80 %, hence 26 ps linear edges. The levels
* follow vcc at every corner; over the four corners the receiver gave 591
* to 626 mVppd and 9.2 to 15.7 ps, so the slow edge is the longest.
.param ck_high={vcc-0.797} ck_low={vcc-1.097} ck_edge=26p
vck_p      ck_p       0  pulse({ck_low} {ck_high} 200p {ck_edge} {ck_edge} {100p-ck_edge} 200p)
vck_n      ck_n       0  pulse({ck_high} {ck_low} 200p {ck_edge} {ck_edge} {100p-ck_edge} 200p)

* ---------------------------------------------------------------- data
* 50 ohm a side at the CTLE output level, as the loop bench drives it.
vd_p       d_p        0  pwl(0 {vcc-common-half_input}
+                            {rise_at-data_edge/2} {vcc-common-half_input}
+                            {rise_at+data_edge/2} {vcc-common+half_input}
+                            {fall_at-data_edge/2} {vcc-common+half_input}
+                            {fall_at+data_edge/2} {vcc-common-half_input})
vd_n       d_n        0  pwl(0 {vcc-common+half_input}
+                            {rise_at-data_edge/2} {vcc-common+half_input}
+                            {rise_at+data_edge/2} {vcc-common-half_input}
+                            {fall_at-data_edge/2} {vcc-common-half_input}
+                            {fall_at+data_edge/2} {vcc-common+half_input})
rd_p       d_p        in_p  50
rd_n       d_n        in_n  50
cw_in_p    in_p       0  20f     $ CTLE output wire, estimated
cw_in_n    in_n       0  20f

* ---------------------------------------------------------------- comparator and loads
xdut       in_p in_n ck_p ck_n inj_p inj_n q_p q_n nbias vcc 0 comparator
cw_q_p     q_p        0  5f      $ output to the mux, 30 um Metal2, estimated
cw_q_n     q_n        0  5f
cw_inj_p   inj_p      0  3f      $ load node to the DACs, 20 um Metal2, estimated
cw_inj_n   inj_n      0  3f

* The mux's selected a pair with its loads and a tail of its size.
xmux_a_p   mux_n      q_p  mux_emit  0  npn13G2 Nx=1
xmux_a_n   mux_p      q_n  mux_emit  0  npn13G2 Nx=1
xmux_rp    vcc        mux_p  0  rppd w=4u l=3.58u b=0
xmux_rn    vcc        mux_n  0  rppd w=4u l=3.58u b=0
xmux_tail  mux_emit   nbias  0  0  sg13_lv_nmos w=88u l=1u ng=8

.control
set num_threads=1

* latching crossings at the ck pins: the fourth and fifth
tran 0.5p 1.25n
let clock = v(ck_p) - v(ck_n)
meas tran first_latch  when clock=0 fall=4
meas tran second_latch when clock=0 fall=5
meas tran clock_high max clock from=600p to=1200p
meas tran clock_low  min clock from=600p to=1200p
setplot const
let first_edge  = tran1.first_latch
let second_edge = tran1.second_latch
let clock_swing_mvppd = 1000*(tran1.clock_high - tran1.clock_low)

* each bit centred 25 ps ahead of its latching crossing
let rise_time = first_edge - 75p
let fall_time = second_edge - 75p
alterparam rise_at = $&rise_time
alterparam fall_at = $&fall_time
reset
tran 0.5p 1.25n
let clock = v(ck_p) - v(ck_n)
let q = v(q_p) - v(q_n)
let first_track  = const.first_edge - 100p
let second_track = const.second_edge - 100p
let first_end    = const.first_edge + 90p
let second_end   = const.second_edge + 90p
meas tran latch_rise when clock=0 fall=1 from=$&first_track
meas tran latch_fall when clock=0 fall=1 from=$&second_track
meas tran q_high max q from=$&latch_rise to=$&first_end
meas tran q_low  min q from=$&latch_fall to=$&second_end
meas tran q_at_rise find q at=$&latch_rise
meas tran q_at_fall find q at=$&latch_fall
let rise_level = q_high/2
let fall_level = q_low/2
meas tran out_rise when q=$&rise_level rise=1 from=$&first_track
meas tran out_fall when q=$&fall_level fall=1 from=$&second_track

let comparator_delay_rise_ps = 1e12*(out_rise - latch_rise)
let comparator_delay_fall_ps = 1e12*(out_fall - latch_fall)
let comparator_delay_ps = comparator_delay_rise_ps
if comparator_delay_fall_ps gt comparator_delay_ps
  let comparator_delay_ps = comparator_delay_fall_ps
end
let latched_mvppd = 1000*(q_high - q_low)
let tracked_rise_mv = 1000*q_at_rise
let tracked_fall_mv = -1000*q_at_fall
let clock_swing_mvppd = const.clock_swing_mvppd
print comparator_delay_ps comparator_delay_rise_ps comparator_delay_fall_ps
print latched_mvppd tracked_rise_mv tracked_fall_mv clock_swing_mvppd
.endc
.end
