clocking_demux_window: sampling instants of the first CML demux level
* ------------------------------------------------------------------
* clocking_demux_window: demux sampling instants against the pins
* ------------------------------------------------------------------
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vcc=2.5 vdd=1.2
.param period=200p edge=25p

* Each demux input gets one pulse: up near a falling clock crossing (taken
* by a), down near the next rising one (taken by b). Bisection on each step
* time finds the instant at which that edge samples.
.param odd_up=10n odd_down=10.5n even_up=10n even_down=10.5n

.include ../../build/xschem/clock_rx.spice
.include ../../build/xschem/cml_latch.spice
.include ../../build/xschem/cml_reset.spice
.include ../../spice/cml_div2.spice
.include ../../spice/cml_demux.spice

* ------------------------------------------------------------------
* supplies, bias and the 5 GHz source
* ------------------------------------------------------------------
vcc      vcc      0 {vcc}
iref     vcc      nbias 100u
xbias    nbias    nbias 0 0 sg13_lv_nmos w=10u l=1u ng=2

vsrc_p src_p 0 pulse({vcc-0.6} {vcc+0.2} 0 {edge} {edge} {period/2-edge} {period})
vsrc_n src_n 0 pulse({vcc+0.2} {vcc-0.6} 0 {edge} {edge} {period/2-edge} {period})
rsrc_p   src_p  ck_p 50
rsrc_n   src_n  ck_n 50

* ------------------------------------------------------------------
* clock receiver with four comparator clock pairs
* ------------------------------------------------------------------
xrx ck_p ck_n clk_p clk_n nbias vcc 0 clock_rx
cwire_p clk_p 0 50f
cwire_n clk_n 0 50f
vtie_n tie_n 0 {vcc-0.25}
xcomp1 vcc tie_n clk_p clk_n o1p o1n s1p s1n nbias vcc 0 cml_latch
xcomp2 vcc tie_n clk_p clk_n o2p o2n s2p s2n nbias vcc 0 cml_latch
xcomp3 vcc tie_n clk_n clk_p o3p o3n s3p s3n nbias vcc 0 cml_latch
xcomp4 vcc tie_n clk_n clk_p o4p o4n s4p s4n nbias vcc 0 cml_latch

* ------------------------------------------------------------------
* DFE latches as clock loads, data steps at L1 into the demuxes
* ------------------------------------------------------------------
xlatch_even vcc tie_n clk_n clk_p even_q_p even_q_n sel_odd_p sel_odd_n nbias vcc 0 cml_latch
xlatch_odd  vcc tie_n clk_p clk_n odd_q_p  odd_q_n  sel_even_p sel_even_n nbias vcc 0 cml_latch
csel_odd_p  sel_odd_p  0 20f
csel_odd_n  sel_odd_n  0 20f
csel_even_p sel_even_p 0 20f
csel_even_n sel_even_n 0 20f

vodd_p  odd_p  0 pwl(0 {vcc-0.25} {odd_up-10p} {vcc-0.25} {odd_up+10p} {vcc} {odd_down-10p} {vcc} {odd_down+10p} {vcc-0.25})
vodd_n  odd_n  0 pwl(0 {vcc} {odd_up-10p} {vcc} {odd_up+10p} {vcc-0.25} {odd_down-10p} {vcc-0.25} {odd_down+10p} {vcc})
veven_p even_p 0 pwl(0 {vcc-0.25} {even_up-10p} {vcc-0.25} {even_up+10p} {vcc} {even_down-10p} {vcc} {even_down+10p} {vcc-0.25})
veven_n even_n 0 pwl(0 {vcc} {even_up-10p} {vcc} {even_up+10p} {vcc-0.25} {even_down-10p} {vcc-0.25} {even_down+10p} {vcc})

* ------------------------------------------------------------------
* divided clocks: the divider toggles after clk falls and clocks the
* odd demux; the phase latch copies it after clk rises and the delay
* latch, transparent in the same half cycle, holds the even demux clock
* back by one more latch delay
* ------------------------------------------------------------------
xdiv1  clk_p clk_n 0 half_p half_n ck_odd_p ck_odd_n nbias vcc 0 cml_div2
xphase half_p half_n clk_p clk_n phase_p phase_n phase_s_p phase_s_n nbias vcc 0 cml_latch
xdelay phase_p phase_n clk_p clk_n delay_p delay_n ck_even_p ck_even_n nbias vcc 0 cml_latch
xdiv2  ck_odd_p ck_odd_n 0 quarter_p quarter_n quarters_p quarters_n nbias vcc 0 cml_div2
cphase_p   phase_p   0 5f
cphase_n   phase_n   0 5f
cck_odd_p  ck_odd_p  0 30f
cck_odd_n  ck_odd_n  0 30f
cck_even_p ck_even_p 0 30f
cck_even_n ck_even_n 0 30f
chalf_p    half_p    0 10f
chalf_n    half_n    0 10f

* ------------------------------------------------------------------
* first demux level and its loads: two second-level data pairs each
* ------------------------------------------------------------------
xdemux_odd  odd_p  odd_n  ck_odd_p  ck_odd_n  odd_a_p  odd_a_n  odd_b_p  odd_b_n  nbias vcc 0 cml_demux
xdemux_even even_p even_n ck_even_p ck_even_n even_a_p even_a_n even_b_p even_b_n nbias vcc 0 cml_demux
xload_odd_a odd_a_p odd_a_n quarters_p quarters_n l_odd_a_1 l_odd_a_2 l_odd_a_3 l_odd_a_4 nbias vcc 0 cml_latch
xload_odd_b odd_b_p odd_b_n quarters_p quarters_n l_odd_b_1 l_odd_b_2 l_odd_b_3 l_odd_b_4 nbias vcc 0 cml_latch
xload_even_a even_a_p even_a_n quarters_p quarters_n l_even_a_1 l_even_a_2 l_even_a_3 l_even_a_4 nbias vcc 0 cml_latch
xload_even_b even_b_p even_b_n quarters_p quarters_n l_even_b_1 l_even_b_2 l_even_b_3 l_even_b_4 nbias vcc 0 cml_latch
codd_a_p odd_a_p 0 20f
codd_a_n odd_a_n 0 20f
codd_b_p odd_b_p 0 20f
codd_b_n odd_b_n 0 20f
ceven_a_p even_a_p 0 20f
ceven_a_n even_a_n 0 20f
ceven_b_p even_b_p 0 20f
ceven_b_n even_b_n 0 20f

.control
set num_threads=1

* clock crossings with the steps out of the run
setplot const
let ui = 200e-12
let low  = vector(4)
let high = vector(4)
let centre = vector(4)
let taken = vector(4)
let taken_odd_a = 0
let taken_odd_b = 0
let taken_even_a = 0
let taken_even_b = 0
let pin_fall_now = 0
let odd_fall_now = 0
let even_fall_now = 0
tran 0.5p 2.9n
let pin     = v(ck_p) - v(ck_n)
let ck_odd  = v(ck_odd_p) - v(ck_odd_n)
let ck_even = v(ck_even_p) - v(ck_even_n)
meas tran pin_fall  when pin=0 fall=1 from=2.0n
meas tran odd_fall  when ck_odd=0 fall=1 from=2.0n
meas tran even_fall when ck_even=0 fall=1 from=2.0n
let const.pin_fall_now  = pin_fall
let const.odd_fall_now  = odd_fall
let const.even_fall_now = even_fall
setplot const

* bisect odd up, odd down, even up, even down between -80 ps and +40 ps
let low  = vector(4) * 0 - 80e-12
let high = vector(4) * 0 + 40e-12
let count = 0
while count lt 7
  let centre = (low + high) / 2
  let odd_up_now     = odd_fall_now + centre[0]
  let odd_down_now   = odd_fall_now + ui + centre[1]
  let even_up_now    = even_fall_now + centre[2]
  let even_down_now  = even_fall_now + ui + centre[3]
  alterparam odd_up=$&odd_up_now
  alterparam odd_down=$&odd_down_now
  alterparam even_up=$&even_up_now
  alterparam even_down=$&even_down_now
  reset
  tran 0.5p 2.9n
  let odd_a  = v(odd_a_p) - v(odd_a_n)
  let odd_b  = v(odd_b_p) - v(odd_b_n)
  let even_a = v(even_a_p) - v(even_a_n)
  let even_b = v(even_b_p) - v(even_b_n)
  let odd_word  = odd_fall_now + 2 * ui + 100e-12
  let even_word = even_fall_now + 2 * ui + 100e-12
  meas tran odd_a_value  find odd_a  at=$&odd_word
  meas tran odd_b_value  find odd_b  at=$&odd_word
  meas tran even_a_value find even_a at=$&even_word
  meas tran even_b_value find even_b at=$&even_word
  let const.taken_odd_a  = odd_a_value gt 0
  let const.taken_odd_b  = odd_b_value lt 0
  let const.taken_even_a = even_a_value gt 0
  let const.taken_even_b = even_b_value lt 0
  setplot const
  let taken[0] = taken_odd_a
  let taken[1] = taken_odd_b
  let taken[2] = taken_even_a
  let taken[3] = taken_even_b
  let low  = taken * centre + (1 - taken) * low
  let high = taken * high + (1 - taken) * centre
  let count = count + 1
end

* a step never taken or always taken leaves no sampling instant
let found = (low gt -79e-12) * (high lt 39e-12)
if vecmin(found) lt 1
  echo window search FAILED: a sampling instant lies outside -80 to +40 ps
end

* sampling instants after the pin falling crossing, mod 200 ps
let instant = (low + high) / 2 + vector(4) * 0
let instant[0] = instant[0] + odd_fall_now - pin_fall_now
let instant[1] = instant[1] + odd_fall_now + ui - pin_fall_now
let instant[2] = instant[2] + even_fall_now - pin_fall_now
let instant[3] = instant[3] + even_fall_now + ui - pin_fall_now
let instant = instant - ui * floor(instant / ui)
let odd_a_instant  = instant[0]
let odd_b_instant  = instant[1]
let even_a_instant = instant[2]
let even_b_instant = instant[3]
print odd_a_instant odd_b_instant even_a_instant even_b_instant
.endc
.end
