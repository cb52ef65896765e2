supplies_threshold_dac: threshold DAC into a comparator, every code
* ------------------------------------------------------------------
* threshold_dac.sp: threshold DAC range, steps and order, supplies apart
* ------------------------------------------------------------------
* The DAC sinks from inj_p of a +h1 comparator held in track, as in
* dfe_half. The threshold is the input at which inj_p and inj_n balance.

.options method=trap reltol=1e-3 abstol=1e-10 chgtol=1e-15

* ---------------------------------------------------------------- supplies and bias
vvcc   vcc   0  {vcc}
vvdd   vdd   0  {vdd}
iref   vdd   iref  100u
xbias  iref  nbias  vcc vdd 0 bias

* ---------------------------------------------------------------- code
vc0    c0    0  0
vc1    c1    0  0
vc2    c2    0  0
vc3    c3    0  0
vc4    c4    0  0
vc5    c5    0  0

* ---------------------------------------------------------------- input and clock
* CTLE output common mode behind 50 ohm a side, in_p - in_n twice vdp;
* the clock is held in track at the clock tree's levels.
vcm    cm     0   {vcc-0.155}
vdp    dp     cm  0
edn    dn     cm  dp cm -1
rin_p  dp     in_p  50
rin_n  dn     in_n  50
vck_p  ck_p   0   {vcc-0.975}
vck_n  ck_n   0   {vcc-1.175}

* ---------------------------------------------------------------- DAC and comparator
xdac      c0 c1 c2 c3 c4 c5 dac_p vcc nbias vcc vdd 0 threshold_dac
vsense    inj_p dac_p 0
xcompare  in_p in_n ck_p ck_n inj_p inj_n q_p q_n nbias vcc 0 comparator
cw_in_p   in_p 0 5f
cw_in_n   in_n 0 5f

* ---------------------------------------------------------------- HBT start-up
.nodeset v(xdac.xq1.t)=0 v(xdac.xq2.t)=0 v(xcompare.xq1.t)=0 v(xcompare.xq2.t)=0
.nodeset v(xcompare.xq3.t)=0 v(xcompare.xq4.t)=0 v(xcompare.xq5.t)=0 v(xcompare.xq6.t)=0
.nodeset v(xcompare.xq7.t)=0 v(xcompare.xq8.t)=0

.control
set num_threads=1
let high = 0
let sunk = 0
let threshold_0 = 0
let threshold_1 = 0
let current = vector(64)
op
let const.high = v(vdd)
setplot const

* ---------------------------------------------------------------- current at every code
let code = 0
while code lt 64
  let b0 = high * (code % 2)
  let b1 = high * (floor(code / 2) % 2)
  let b2 = high * (floor(code / 4) % 2)
  let b3 = high * (floor(code / 8) % 2)
  let b4 = high * (floor(code / 16) % 2)
  let b5 = high * (floor(code / 32) % 2)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vc4 dc = $&b4
  alter vc5 dc = $&b5
  op
  let const.sunk = i(vsense)
  setplot const
  let current[code] = sunk
  let code = code + 1
end

* ---------------------------------------------------------------- threshold at codes 0 and 63
foreach level 0 1
  let bit = high * $level
  alter vc0 dc = $&bit
  alter vc1 dc = $&bit
  alter vc2 dc = $&bit
  alter vc3 dc = $&bit
  alter vc4 dc = $&bit
  alter vc5 dc = $&bit
  dc vdp -0.02 0.2 0.25m
  let balance = v(inj_p) - v(inj_n)
  meas dc threshold when balance=0 cross=1
  let const.threshold_$level = threshold
  setplot const
end

let steps     = current[1,63] - current[0,62]
let span      = current[63] - current[0]
let reversals = mean(steps lt 0) * length(steps)
let fullscale_mv = 2000 * (threshold_1 - threshold_0)
let step_max_mv  = fullscale_mv * vecmax(steps) / span
let fullscale_ua = 1e6 * current[63]
echo "fullscale_ua = $&fullscale_ua"
echo "fullscale_mv = $&fullscale_mv"
echo "step_max_mv = $&step_max_mv"
echo "reversals = $&reversals"
.endc
.end
