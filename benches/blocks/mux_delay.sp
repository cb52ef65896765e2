mux_delay: mux select-to-output delay into its output wires
* ----------------------------------------------------------------
* mux_delay.sp: mux select-to-output delay, both select edges
* ----------------------------------------------------------------

* Models, corner, supplies' values and the cell mux come from signoff
* (bench mux_delay).

.options method=trap reltol=1e-3 abstol=1e-10 chgtol=1e-15

* ---------------------------------------------------------------- supplies and bias
* nbias from a diode of the bias cell's mirror size at its 100 uA: sign-off
* of this row simulates only drawn cells, and the bias cell has no layout.
vvcc      vcc   0     {vcc}
vvdd      vdd   0     {vdd}
iref      vdd   nbias 100u
xmirror   nbias nbias 0 0 sg13_lv_nmos w=10u l=1u ng=2

* ---------------------------------------------------------------- held levels
* Comparator decisions at L1: a high, b low; force and force_sel low.
va_p      a_p        0  {vcc}
va_n      a_n        0  {vcc-0.25}
vb_p      b_p        0  {vcc-0.25}
vb_n      b_n        0  {vcc}
vforce    force      0  {vdd*0}
vpick     force_sel  0  {vdd*0}

* ---------------------------------------------------------------- select
* At the latch followers' levels, 250 mV apart about vcc - 0.975 V, with
* 30 ps ramps (18 ps from 20 to 80 %). sel rises at 0.4 ns and picks a,
* falls at 0.9 ns and picks b.
vsel_p    sel_p  0  pwl(0 {vcc-1.1}  400p {vcc-1.1}  430p {vcc-0.85} 900p {vcc-0.85} 930p {vcc-1.1})
vsel_n    sel_n  0  pwl(0 {vcc-0.85} 400p {vcc-0.85} 430p {vcc-1.1}  900p {vcc-1.1}  930p {vcc-0.85})

* ---------------------------------------------------------------- mux and output wires
* The latch after the mux stays a schematic, so only its wires load y.
xmux      a_p a_n b_p b_n sel_p sel_n force force_sel y_p y_n nbias vcc vdd 0 mux
Cw_y_p    y_p    0  5f     $ mux output to the latch, 30 um Metal2, estimated
Cw_y_n    y_n    0  5f

.control
set num_threads=1

tran 0.25p 1.4n
let sel = v(sel_p) - v(sel_n)
let y   = v(y_p) - v(y_n)

* select and output crossings
meas tran sel_rise  when sel=0 rise=1
meas tran sel_fall  when sel=0 fall=1
meas tran y_rise    when y=0 rise=1 from=0.3n
meas tran y_fall    when y=0 fall=1 from=0.8n

* settled output swing
meas tran y_high    find y at=0.8n
meas tran y_low     find y at=1.3n

let rise_ps  = (y_rise - sel_rise) * 1e12
let fall_ps  = (y_fall - sel_fall) * 1e12
let worst_ps = (rise_ps + fall_ps + abs(rise_ps - fall_ps)) / 2
let y_swing_mv = 500 * (y_high - y_low)
echo "delay_rise_ps = $&rise_ps"
echo "delay_fall_ps = $&fall_ps"
echo "mux_delay_ps = $&worst_ps"
echo "y_swing_mv = $&y_swing_mv"
.endc
.end
