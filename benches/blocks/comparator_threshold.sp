comparator_threshold: input-referred threshold against DAC codes
* ------------------------------------------------------------------
* comparator_threshold.sp: speculative threshold and trim of one comparator
* ------------------------------------------------------------------
* The comparator is held transparent (ck_p above ck_n) and in_p is swept
* in DC against in_n at the CTLE output level, so the input common mode
* moves by half the threshold. A controlled source that held the common
* mode still kept the slow_cold operating point from converging.
*
* The threshold is the input at which q_p crosses q_n, the level the
* latch resolves when it samples. The transparent latch is monotonic, so
* the crossing lies after the last point below zero. The slicer is the
* +h1 one of dfe_half: a positive threshold code raises the threshold,
* and a higher trim code lowers it. Codes 0 to 63 are swept with the trim at 32, then the
* trim at 0, 32 and 63 with the threshold at 0.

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

.param vdd=1.2 vcc=2.5

* ---------------------------------------------------------------- supplies and bias
Vvcc      vcc      0  {vcc}
Vvdd      vdd      0  {vdd}
Iref      vcc      iref  100u
Xbias     iref nbias vcc vdd 0 bias

* ---------------------------------------------------------------- input and clock
Vcm       in_n     0     {vcc-0.15}
Vinput    in_p     in_n  0
Vck_p     ck_p     0     {vcc-0.95}
Vck_n     ck_n     0     {vcc-1.20}

* ---------------------------------------------------------------- comparator and DACs
Xslicer   in_p in_n ck_p ck_n h0 h1 h2 h3 h4 h5 t0 t1 t2 t3 t4 t5 q_p q_n nbias vcc vdd 0 slicer_plus
Cq_p      q_p      0     20f   $ mux input and 30 um Metal2, estimated
Cq_n      q_n      0     20f

* ---------------------------------------------------------------- codes
Vh0       h0       0     0
Vh1       h1       0     0
Vh2       h2       0     0
Vh3       h3       0     0
Vh4       h4       0     0
Vh5       h5       0     0
Vt0       t0       0     0
Vt1       t1       0     0
Vt2       t2       0     0
Vt3       t3       0     0
Vt4       t4       0     0
Vt5       t5       0     {vdd}

.control
set num_threads=1
op
let vdd_now = v(vdd)
setplot const
let vdd_level = op1.vdd_now
let code = 0
let index = 0
let sweeps_failed = 0
let threshold = vector(64)
let trim = vector(3)
let trim_codes = vector(3)
let trim_codes[1] = 32
let trim_codes[2] = 63

* threshold codes 0 to 63
while code < 64
  let bit = floor(code/1) - 2*floor(code/2)
  let level = bit*vdd_level
  alter vh0 $&level
  let bit = floor(code/2) - 2*floor(code/4)
  let level = bit*vdd_level
  alter vh1 $&level
  let bit = floor(code/4) - 2*floor(code/8)
  let level = bit*vdd_level
  alter vh2 $&level
  let bit = floor(code/8) - 2*floor(code/16)
  let level = bit*vdd_level
  alter vh3 $&level
  let bit = floor(code/16) - 2*floor(code/32)
  let level = bit*vdd_level
  alter vh4 $&level
  let bit = floor(code/32) - 2*floor(code/64)
  let level = bit*vdd_level
  alter vh5 $&level
  dc vinput -0.12 0.32 0.002
  let q_difference = v(q_p) - v(q_n)
  let input = v(in_p) - v(in_n)
  let below = length(q_difference)*mean(q_difference lt 0)
  if below < 1 or below > length(q_difference) - 1
    let sweeps_failed = sweeps_failed + 1
    let below = 1
  end
  let crossing = input[below-1] - q_difference[below-1]*(input[below] - input[below-1])/(q_difference[below] - q_difference[below-1])
  let threshold[code] = 1000*crossing
  let code = code + 1
end

* trim codes 0, 32, 63 at threshold code 0
alter vh0 0
alter vh1 0
alter vh2 0
alter vh3 0
alter vh4 0
alter vh5 0
while index < 3
  let code = trim_codes[index]
  let bit = floor(code/1) - 2*floor(code/2)
  let level = bit*vdd_level
  alter vt0 $&level
  let bit = floor(code/2) - 2*floor(code/4)
  let level = bit*vdd_level
  alter vt1 $&level
  let bit = floor(code/4) - 2*floor(code/8)
  let level = bit*vdd_level
  alter vt2 $&level
  let bit = floor(code/8) - 2*floor(code/16)
  let level = bit*vdd_level
  alter vt3 $&level
  let bit = floor(code/16) - 2*floor(code/32)
  let level = bit*vdd_level
  alter vt4 $&level
  let bit = floor(code/32) - 2*floor(code/64)
  let level = bit*vdd_level
  alter vt5 $&level
  dc vinput -0.12 0.32 0.002
  let q_difference = v(q_p) - v(q_n)
  let input = v(in_p) - v(in_n)
  let below = length(q_difference)*mean(q_difference lt 0)
  if below < 1 or below > length(q_difference) - 1
    let sweeps_failed = sweeps_failed + 1
    let below = 1
  end
  let crossing = input[below-1] - q_difference[below-1]*(input[below] - input[below-1])/(q_difference[below] - q_difference[below-1])
  let trim[index] = 1000*crossing
  let index = index + 1
end

* figures
setplot const
let steps = threshold[1,63] - threshold[0,62]
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
let step_mean_mv = (threshold[63] - threshold[0])/63
let reversals = 63*mean(steps lt 0)
let floor_mv = abs(threshold[0])
let range_mv = threshold[63]
let code1_mv = threshold[1]
let code16_mv = threshold[16]
let code32_mv = threshold[32]
let trim_zero_mv = trim[1]
let trim_low_mv = trim[0]
let trim_high_mv = trim[2]
let trim_step_mv = (trim[2] - trim[0])/63
* A crossing outside the sweep leaves every figure unprinted, so the
* rows fail rather than read a clipped value.
if sweeps_failed > 0
  echo "error: $&sweeps_failed threshold sweeps found no crossing"
else
  print floor_mv code1_mv code16_mv code32_mv range_mv
  print step_min_mv step_mean_mv step_max_mv reversals
  print trim_low_mv trim_zero_mv trim_high_mv trim_step_mv
end
.endc
.end
