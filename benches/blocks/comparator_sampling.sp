comparator_sampling: sampling instant and clock-to-output delay of one comparator
* ------------------------------------------------------------------
* comparator_sampling.sp: sampling instant and clock-to-output of a comparator
* ------------------------------------------------------------------
* A 120 mV data step (20 ps ramp) is moved across one sampling edge. The
* sampling instant is the step arrival, at the comparator's in pins, at
* which the decision flips, less the falling clock crossing at its ck pins;
* it is found by bisection to 0.25 ps. Clock-to-output runs from that
* clock crossing to q_p - q_n reaching +250 mV (half its settled level)
* for a step arriving 10 ps ahead of the flip.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/xschem/bias.spice
.include ../../build/xschem/comparator.spice
.include ../../build/xschem/threshold_dac.spice
.include ../../build/xschem/trim_dac.spice
.include ../../spice/slicer.spice
.include ../../build/xschem/mux.spice

.param vdd=1.2 vcc=2.5
.param arrival=600p ramp=20p

* ---------------------------------------------------------------- supplies and bias
Vvcc      vcc      0  {vcc}
Vvdd      vdd      0  {vdd}
Iref      vcc      iref  100u
Xbias     iref nbias vcc vdd 0 bias

* ---------------------------------------------------------------- clock
* 1.6 Vppd behind 50 ohm a side into a 100 ohm termination and a one-stage
* CML buffer with followers, standing in for clock_rx. The sources start
* at their common mode, and the buffer's tail sits below a 0.5 V drop:
* without either the slow-corner operating point does not converge.
Vck_p     src_p    0  pwl(0 {vcc-0.2} 200p {vcc-0.2} 212.5p {vcc+0.2} 300p {vcc+0.2} 325p {vcc-0.6}
+                        400p {vcc-0.6} 425p {vcc+0.2} 500p {vcc+0.2}) r=300p
Vck_n     src_n    0  pwl(0 {vcc-0.2} 200p {vcc-0.2} 212.5p {vcc-0.6} 300p {vcc-0.6} 325p {vcc+0.2}
+                        400p {vcc+0.2} 425p {vcc-0.6} 500p {vcc-0.6}) r=300p
Rck_p     src_p    pin_p  50
Rck_n     src_n    pin_n  50
Xterm_p   pin_p    pin_cm 0 rppd w=10u l=1.9u m=1 b=0
Xterm_n   pin_cm   pin_n  0 rppd w=10u l=1.9u m=1 b=0
Xbuf_p    buf_n    pin_p  buf_e 0 npn13G2 Nx=2
Xbuf_n    buf_p    pin_n  buf_e 0 npn13G2 Nx=2
Xbuf_drop buf_e    buf_sink 0 rppd w=4u l=2.94u m=1 b=0
Xbuf_tail buf_sink nbias  0 0 sg13_lv_nmos w=176u l=1u ng=16 m=1 as=54.6p ad=54.6p ps=362u pd=362u
Xbuf_rp   vcc      buf_p  0 rppd w=4u l=1.85u m=1 b=0
Xbuf_rn   vcc      buf_n  0 rppd w=4u l=1.85u m=1 b=0
Xfol_p    vcc      buf_p  ck_p 0 npn13G2 Nx=2
Xfol_n    vcc      buf_n  ck_n 0 npn13G2 Nx=2
Xfol_rp   ck_p     0      0 rppd w=2u l=11.9u m=1 b=0
Xfol_rn   ck_n     0      0 rppd w=2u l=11.9u m=1 b=0
Cck_p     ck_p     0      60f   $ clock tree to seven loads, estimated
Cck_n     ck_n     0      60f

* ---------------------------------------------------------------- data
* Differential step from -60 mV to +60 mV through 50 ohm a side, centred
* on the CTLE output level; the step's midpoint is at arrival.
Vd_p      dsrc_p   0  pwl(0 {vcc-0.18} {arrival-ramp/2} {vcc-0.18} {arrival+ramp/2} {vcc-0.12})
Vd_n      dsrc_n   0  pwl(0 {vcc-0.12} {arrival-ramp/2} {vcc-0.12} {arrival+ramp/2} {vcc-0.18})
Rd_p      dsrc_p   in_p  50
Rd_n      dsrc_n   in_n  50
Cin_p     in_p     0  40f   $ three more comparators and 100 um Metal2, estimated
Cin_n     in_n     0  40f

* ---------------------------------------------------------------- comparator, DACs, load
Xslicer   in_p in_n ck_p ck_n 0 0 0 0 0 0 0 0 0 0 0 vdd q_p q_n nbias vcc vdd 0 slicer_plus   $ trim at 32
Xload     q_p q_n vcc vcc sel_p sel_n 0 0 y_p y_n nbias vcc vdd 0 mux
Vsel_p    sel_p    0  {vcc-1.0}
Vsel_n    sel_n    0  {vcc-1.25}

.control
set num_threads=1

* clock crossing at the ck pins: the falling edge after 500 ps
tran 0.25p 800p 0 0.25p
let clock = v(ck_p) - v(ck_n)
meas tran clock_edge when clock=0 fall=1 from=500p
setplot const
let edge_time = tran1.clock_edge
let early = edge_time - 40p
let late = edge_time + 40p
let flip_time = 0
let runs = 1
let finished = tran1.time[length(tran1.time) - 1] gt 799p

* bisection of the step arrival
while late - early > 0.25p
  let middle = (early + late)/2
  alterparam arrival = $&middle
  reset
  destroy all
  tran 0.25p 800p 0 0.25p
  let decision_time = const.edge_time + 60p
  let q_difference = v(q_p) - v(q_n)
  let finished = finished + (time[length(time) - 1] gt 799p)
  let runs = runs + 1
  meas tran decided find q_difference at=$&decision_time
  if decided > 0
    let early = middle
  else
    let late = middle
  end
end
let flip_time = (early + late)/2

* clock to output for a step 10 ps ahead of the flip
let ahead = flip_time - 10p
alterparam arrival = $&ahead
reset
destroy all
tran 0.25p 800p 0 0.25p
let finished = finished + (time[length(time) - 1] gt 799p)
let runs = runs + 1
let q_difference = v(q_p) - v(q_n)
meas tran output_time when q_difference=0.25 rise=1 from=$&early

let sampling_ps = 1e12*(flip_time - edge_time)
let clock_to_q_ps = 1e12*(output_time - edge_time)
* A transient that stops short leaves the figures unprinted.
if finished lt runs
  echo "error: a transient did not finish"
else
  print sampling_ps clock_to_q_ps
end
.endc
.end
