term_cal: termination and cal short, on and off
* ----------------------------------------------------------------
* term_cal.sp: cal switch resistance, pad load and gate drive
* ----------------------------------------------------------------

* Models, corner, supplies' values and the cell term come from signoff.

.options method=trap reltol=1e-3 abstol=1e-10 chgtol=1e-15

* ---------------------------------------------------------------- supplies
.param calbit=0 drive_n=1
vvcc   vcc   0  {vcc}
vvdd   vdd   0  {vdd}
vvtt   vtt   0  {vcc}
vcal   cal   0  dc {vdd*calbit} pulse(0 {vdd} 20n 100p 100p 40n 200n)

* ---------------------------------------------------------------- source
* 50 ohm a side, pad common mode at vcc - 0.2 V; drive_n = 0 drives
* rx_p alone so that rx_n shows only what crosses the switch.
vcm    cm    0   {vcc-0.4}
vdp    sp    cm  dc 0 ac 0.5
edn    sn    cm  sp cm {-drive_n}
rsp    sp    rx_p  50
rsn    sn    rx_n  50

xterm  rx_p rx_n cal vtt vcc vdd 0 term

.control
set num_threads=1

* gate drive and DC resistance
foreach bit 0 1
  alterparam calbit = $bit
  reset
  dc vdp 0.05 0.05 0.05
  let gate  = v(xterm.calg)
  let pad   = v(rx_p) - v(rx_n)
  let drive = (v(sp) - v(rx_p)) / 50 + (v(rx_n) - v(sn)) / 50
  let zdiff = pad / (drive / 2)
  echo "cal $bit  switch_gate_v $&gate  diff_resistance_ohm $&zdiff"
  set dcplot_$bit = $curplot
end
setplot const
let zoff = {$dcplot_0}.zdiff
let zon  = {$dcplot_1}.zdiff
let ron  = 1 / (1 / zon - 1 / zoff)
echo "switch_on_resistance_ohm = $&ron"

* 1 GHz leakage from rx_p to rx_n, rx_p driven alone
alterparam drive_n = 0
foreach bit 0 1
  alterparam calbit = $bit
  reset
  ac lin 1 1e9 1e9
  let crossing = db(v(rx_n) / v(rx_p))
  echo "cal $bit  crossing_db_1ghz $&crossing"
  set acplot_$bit = $curplot
end
setplot const
let isolation = -{$acplot_0}.crossing
echo "isolation_db_1ghz = $&isolation"

* pad load a side at 1 GHz, driven differentially, cal off and on
alterparam drive_n = 1
alterparam calbit = 0
reset
ac lin 1 1e9 1e9
let open_pad = mag(v(rx_p) - v(rx_n))
let pad_farad = imag((v(sp) - v(rx_p)) / 50 / v(rx_p)) / (2 * pi * 1e9)
let pad_ff = pad_farad * 1e15
echo "pad_capacitance_ff = $&pad_ff"
set open_plot = $curplot
alterparam calbit = 1
reset
ac lin 1 1e9 1e9
let shorted_pad = mag(v(rx_p) - v(rx_n))
let cal_suppression = db({$open_plot}.open_pad) - db(shorted_pad)
echo "cal_suppression_db_1ghz = $&cal_suppression"

* cal toggled in time: the shifter must flip both ways
alterparam calbit = 0
reset
tran 100p 120n
let gate_on  = 1e9
let gate_off = 1e9
let turn_on  = 1e9
let turn_off = 1e9
let vdd_half = v(vdd)[0] / 2
let vcc_half = v(vcc)[0] / 2
meas tran gate_on  find v(xterm.calg) at=55n
meas tran gate_off find v(xterm.calg) at=110n
meas tran turn_on  trig v(cal) val=$&vdd_half rise=1 targ v(xterm.calg) val=$&vcc_half fall=1
meas tran turn_off trig v(cal) val=$&vdd_half fall=1 targ v(xterm.calg) val=$&vcc_half rise=1
let missing = (gate_on eq 1e9) + (gate_off eq 1e9) + (turn_on eq 1e9) + (turn_off eq 1e9)
if missing gt 0
  echo "error: the switch gate did not follow cal"
else
  let turn_on_ns  = turn_on * 1e9
  let turn_off_ns = turn_off * 1e9
  let gate_on_mag = abs(gate_on)
  echo "switch_gate_on_v = $&gate_on_mag"
  echo "switch_gate_off_v = $&gate_off"
  echo "turn_on_ns = $&turn_on_ns"
  echo "turn_off_ns = $&turn_off_ns"
end
.endc
.end
