comparator_delay: clock-to-output delay of the comparator in its lane loads
* ------------------------------------------------------------------
* comparator_delay.sp: comparator clock-to-output delay, both directions
* ------------------------------------------------------------------

* Models, corner, supplies' values and the cells bias, clock_rx,
* cml_latch, comparator and mux come from signoff (bench comparator_delay).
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
vvcc       vcc        0  {vcc}
vvdd       vdd        0  {vdd}
iref       vdd        iref  100u
xbias      iref nbias vcc vdd 0 bias

* ---------------------------------------------------------------- clock
* 5 GHz, 1.6 Vppd behind 50 ohm a side into clock_rx, as the lane drives
* it. clock_rx drives ten latch clock pairs in the lane: this comparator,
* and nine cml_latch loads stand for the other nine.
vck_p      ck_emf_p   0  pulse({vcc-0.6} {vcc+0.2} 200p 25p 25p 75p 200p)
vck_n      ck_emf_n   0  pulse({vcc+0.2} {vcc-0.6} 200p 25p 25p 75p 200p)
rck_p      ck_emf_p   pin_p  50
rck_n      ck_emf_n   pin_n  50
xclock     pin_p pin_n ck_p ck_n nbias vcc 0 clock_rx
cw_ck_p    ck_p       0  50f     $ clock wire to the ten pairs, estimated
cw_ck_n    ck_n       0  50f

vload_high load_high  0  {vcc}
vload_low  load_low   0  {vcc-0.25}
xload1     load_high load_low ck_p ck_n l1_p l1_n s1_p s1_n nbias vcc 0 cml_latch
xload2     load_high load_low ck_p ck_n l2_p l2_n s2_p s2_n nbias vcc 0 cml_latch
xload3     load_high load_low ck_p ck_n l3_p l3_n s3_p s3_n nbias vcc 0 cml_latch
xload4     load_high load_low ck_p ck_n l4_p l4_n s4_p s4_n nbias vcc 0 cml_latch
xload5     load_high load_low ck_n ck_p l5_p l5_n s5_p s5_n nbias vcc 0 cml_latch
xload6     load_high load_low ck_n ck_p l6_p l6_n s6_p s6_n nbias vcc 0 cml_latch
xload7     load_high load_low ck_n ck_p l7_p l7_n s7_p s7_n nbias vcc 0 cml_latch
xload8     load_high load_low ck_n ck_p l8_p l8_n s8_p s8_n nbias vcc 0 cml_latch
xload9     load_high load_low ck_n ck_p l9_p l9_n s9_p s9_n nbias vcc 0 cml_latch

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
* Wire estimates of the slicer; the mux's a pair is selected.
xdut       in_p in_n ck_p ck_n inj_p inj_n q_p q_n nbias vcc 0 comparator
cw_q_p     q_p        0  5f      $ output to the mux, 30 um Metal2, estimated
cw_q_n     q_n        0  5f
cw_inj_p   inj_p      0  3f      $ load node to the DACs, 20 um Metal2, estimated
cw_inj_n   inj_n      0  3f

xmux       q_p q_n load_high load_low sel_p sel_n 0 0 y_p y_n nbias vcc vdd 0 mux
vsel_p     sel_p      0  {vcc-1.0}
vsel_n     sel_n      0  {vcc-1.25}
cw_y_p     y_p        0  5f      $ mux output to the latch, estimated
cw_y_n     y_n        0  5f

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
