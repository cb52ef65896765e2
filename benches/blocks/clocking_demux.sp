clocking_demux: first CML demux level, both DFE halves, PRBS7 data
* ------------------------------------------------------------------
* clocking_demux: first demux level timing margin at 5 Gb/s a half
* ------------------------------------------------------------------
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vcc=2.5 vdd=1.2
.param period=200p edge=25p

* Data leave each comparator-and-mux stand-in this long after the pin
* crossing that clocks it: clock_rx 12 ps, comparator 40 ps, mux 15 ps.
.param decision=67p skew=0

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
* PRBS7 at L1 from each mux stand-in, through the real DFE latches
* ------------------------------------------------------------------
* serial bits: 1000111100100010110011101010011111010000111000100100
vodd_p mux_odd_p 0 pwl(
+ 0 {vcc} {212.5p+decision+skew-10p} {vcc} {212.5p+decision+skew+10p} {vcc-0.25} {412.5p+decision+skew-10p} {vcc-0.25}
+ {412.5p+decision+skew+10p} {vcc} {812.5p+decision+skew-10p} {vcc} {812.5p+decision+skew+10p} {vcc-0.25} {1012.5p+decision+skew-10p} {vcc-0.25}
+ {1012.5p+decision+skew+10p} {vcc} {1212.5p+decision+skew-10p} {vcc} {1212.5p+decision+skew+10p} {vcc-0.25} {1412.5p+decision+skew-10p} {vcc-0.25}
+ {1412.5p+decision+skew+10p} {vcc} {1812.5p+decision+skew-10p} {vcc} {1812.5p+decision+skew+10p} {vcc-0.25} {2012.5p+decision+skew-10p} {vcc-0.25}
+ {2012.5p+decision+skew+10p} {vcc} {2812.5p+decision+skew-10p} {vcc} {2812.5p+decision+skew+10p} {vcc-0.25} {3012.5p+decision+skew-10p} {vcc-0.25}
+ {3012.5p+decision+skew+10p} {vcc} {3412.5p+decision+skew-10p} {vcc} {3412.5p+decision+skew+10p} {vcc-0.25} {4012.5p+decision+skew-10p} {vcc-0.25}
+ {4012.5p+decision+skew+10p} {vcc} {4412.5p+decision+skew-10p} {vcc} {4412.5p+decision+skew+10p} {vcc-0.25} {4612.5p+decision+skew-10p} {vcc-0.25}
+ {4612.5p+decision+skew+10p} {vcc} {4812.5p+decision+skew-10p} {vcc} {4812.5p+decision+skew+10p} {vcc-0.25}
+ )
vodd_n mux_odd_n 0 pwl(
+ 0 {vcc-0.25} {212.5p+decision+skew-10p} {vcc-0.25} {212.5p+decision+skew+10p} {vcc} {412.5p+decision+skew-10p} {vcc}
+ {412.5p+decision+skew+10p} {vcc-0.25} {812.5p+decision+skew-10p} {vcc-0.25} {812.5p+decision+skew+10p} {vcc} {1012.5p+decision+skew-10p} {vcc}
+ {1012.5p+decision+skew+10p} {vcc-0.25} {1212.5p+decision+skew-10p} {vcc-0.25} {1212.5p+decision+skew+10p} {vcc} {1412.5p+decision+skew-10p} {vcc}
+ {1412.5p+decision+skew+10p} {vcc-0.25} {1812.5p+decision+skew-10p} {vcc-0.25} {1812.5p+decision+skew+10p} {vcc} {2012.5p+decision+skew-10p} {vcc}
+ {2012.5p+decision+skew+10p} {vcc-0.25} {2812.5p+decision+skew-10p} {vcc-0.25} {2812.5p+decision+skew+10p} {vcc} {3012.5p+decision+skew-10p} {vcc}
+ {3012.5p+decision+skew+10p} {vcc-0.25} {3412.5p+decision+skew-10p} {vcc-0.25} {3412.5p+decision+skew+10p} {vcc} {4012.5p+decision+skew-10p} {vcc}
+ {4012.5p+decision+skew+10p} {vcc-0.25} {4412.5p+decision+skew-10p} {vcc-0.25} {4412.5p+decision+skew+10p} {vcc} {4612.5p+decision+skew-10p} {vcc}
+ {4612.5p+decision+skew+10p} {vcc-0.25} {4812.5p+decision+skew-10p} {vcc-0.25} {4812.5p+decision+skew+10p} {vcc}
+ )
veven_p mux_even_p 0 pwl(
+ 0 {vcc-0.25} {512.5p+decision+skew-10p} {vcc-0.25} {512.5p+decision+skew+10p} {vcc} {912.5p+decision+skew-10p} {vcc}
+ {912.5p+decision+skew+10p} {vcc-0.25} {1712.5p+decision+skew-10p} {vcc-0.25} {1712.5p+decision+skew+10p} {vcc} {1912.5p+decision+skew-10p} {vcc}
+ {1912.5p+decision+skew+10p} {vcc-0.25} {2112.5p+decision+skew-10p} {vcc-0.25} {2112.5p+decision+skew+10p} {vcc} {2312.5p+decision+skew-10p} {vcc}
+ {2312.5p+decision+skew+10p} {vcc-0.25} {2912.5p+decision+skew-10p} {vcc-0.25} {2912.5p+decision+skew+10p} {vcc} {3712.5p+decision+skew-10p} {vcc}
+ {3712.5p+decision+skew+10p} {vcc-0.25} {4112.5p+decision+skew-10p} {vcc-0.25} {4112.5p+decision+skew+10p} {vcc} {4312.5p+decision+skew-10p} {vcc}
+ {4312.5p+decision+skew+10p} {vcc-0.25} {4912.5p+decision+skew-10p} {vcc-0.25} {4912.5p+decision+skew+10p} {vcc} {5112.5p+decision+skew-10p} {vcc}
+ {5112.5p+decision+skew+10p} {vcc-0.25}
+ )
veven_n mux_even_n 0 pwl(
+ 0 {vcc} {512.5p+decision+skew-10p} {vcc} {512.5p+decision+skew+10p} {vcc-0.25} {912.5p+decision+skew-10p} {vcc-0.25}
+ {912.5p+decision+skew+10p} {vcc} {1712.5p+decision+skew-10p} {vcc} {1712.5p+decision+skew+10p} {vcc-0.25} {1912.5p+decision+skew-10p} {vcc-0.25}
+ {1912.5p+decision+skew+10p} {vcc} {2112.5p+decision+skew-10p} {vcc} {2112.5p+decision+skew+10p} {vcc-0.25} {2312.5p+decision+skew-10p} {vcc-0.25}
+ {2312.5p+decision+skew+10p} {vcc} {2912.5p+decision+skew-10p} {vcc} {2912.5p+decision+skew+10p} {vcc-0.25} {3712.5p+decision+skew-10p} {vcc-0.25}
+ {3712.5p+decision+skew+10p} {vcc} {4112.5p+decision+skew-10p} {vcc} {4112.5p+decision+skew+10p} {vcc-0.25} {4312.5p+decision+skew-10p} {vcc-0.25}
+ {4312.5p+decision+skew+10p} {vcc} {4912.5p+decision+skew-10p} {vcc} {4912.5p+decision+skew+10p} {vcc-0.25} {5112.5p+decision+skew-10p} {vcc-0.25}
+ {5112.5p+decision+skew+10p} {vcc}
+ )

* even latch transparent while clk is low, odd while clk is high
xlatch_even mux_even_p mux_even_n clk_n clk_p even_p even_n sel_odd_p sel_odd_n nbias vcc 0 cml_latch
xlatch_odd  mux_odd_p  mux_odd_n  clk_p clk_n odd_p  odd_n  sel_even_p sel_even_n nbias vcc 0 cml_latch
xsel_odd  vcc tie_n sel_odd_p  sel_odd_n  m1p m1n m1sp m1sn nbias vcc 0 cml_latch
xsel_even vcc tie_n sel_even_p sel_even_n m2p m2n m2sp m2sn nbias vcc 0 cml_latch
csel_odd_p  sel_odd_p  0 20f
csel_odd_n  sel_odd_n  0 20f
csel_even_p sel_even_p 0 20f
csel_even_n sel_even_n 0 20f
ceven_p even_p 0 20f
ceven_n even_n 0 20f
codd_p  odd_p  0 20f
codd_n  odd_n  0 20f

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

* expected bits of each half, in serial order
compose odd_bits  values 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0
compose even_bits values 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0
let pairs  = 8
let shifts = 11

tran 0.5p 5.4n

* DFE latch outputs and demux clocks against the pin crossings, mod 200 ps
let pin      = v(ck_p) - v(ck_n)
let even     = v(even_p) - v(even_n)
let odd      = v(odd_p) - v(odd_n)
let ck_odd   = v(ck_odd_p) - v(ck_odd_n)
let ck_even  = v(ck_even_p) - v(ck_even_n)
meas tran pin_fall     when pin=0 fall=1 from=2.0n
meas tran pin_rise     when pin=0 rise=1 from=2.0n
meas tran even_edge    when even=0 cross=1 from=$&pin_fall
meas tran odd_edge     when odd=0 cross=1 from=$&pin_rise
meas tran ck_odd_edge  when ck_odd=0 cross=1 from=$&pin_fall
meas tran ck_even_edge when ck_even=0 cross=1 from=$&pin_fall
let ui = 200e-12
let even_after_fall    = (even_edge - pin_fall) - ui * floor((even_edge - pin_fall) / ui)
let odd_after_rise     = (odd_edge - pin_rise) - ui * floor((odd_edge - pin_rise) / ui)
let ck_odd_after_fall  = (ck_odd_edge - pin_fall) - ui * floor((ck_odd_edge - pin_fall) / ui)
let ck_even_after_fall = (ck_even_edge - pin_fall) - ui * floor((ck_even_edge - pin_fall) / ui)
print even_after_fall odd_after_rise ck_odd_after_fall ck_even_after_fall

* odd demux: a and b sampled mid-word, 200 ps after each rising clock
let ck = v(ck_odd_p) - v(ck_odd_n)
let out_a = v(odd_a_p) - v(odd_a_n)
let out_b = v(odd_b_p) - v(odd_b_n)
let word = vector(16)
let k = 0
while k lt pairs
  let edge_number = k + 1
  meas tran rise_time when ck=0 rise=$&edge_number from=1.8n
  let sample_time = rise_time + 200e-12
  meas tran a_value find out_a at=$&sample_time
  meas tran b_value find out_b at=$&sample_time
  let word[2*k] = a_value gt 0
  let word[2*k+1] = b_value gt 0
  let k = k + 1
end
let best = 16
let best_shift = -1
let shift = 0
while shift lt shifts
  let wrong = 0
  let k = 0
  while k lt 16
    let wrong = wrong + (word[k] ne odd_bits[k+shift])
    let k = k + 1
  end
  if wrong lt best
    let best = wrong
    let best_shift = shift
  end
  let shift = shift + 1
end
meas tran first_word when ck=0 rise=1 from=1.8n
echo odd demux: $&best wrong of 16 bits, word at $&first_word s starts at bit $&best_shift of the half

* even demux: a and b sampled mid-word, 200 ps after each rising clock
let ck = v(ck_even_p) - v(ck_even_n)
let out_a = v(even_a_p) - v(even_a_n)
let out_b = v(even_b_p) - v(even_b_n)
let word = vector(16)
let k = 0
while k lt pairs
  let edge_number = k + 1
  meas tran rise_time when ck=0 rise=$&edge_number from=1.8n
  let sample_time = rise_time + 200e-12
  meas tran a_value find out_a at=$&sample_time
  meas tran b_value find out_b at=$&sample_time
  let word[2*k] = a_value gt 0
  let word[2*k+1] = b_value gt 0
  let k = k + 1
end
let best = 16
let best_shift = -1
let shift = 0
while shift lt shifts
  let wrong = 0
  let k = 0
  while k lt 16
    let wrong = wrong + (word[k] ne even_bits[k+shift])
    let k = k + 1
  end
  if wrong lt best
    let best = wrong
    let best_shift = shift
  end
  let shift = shift + 1
end
meas tran first_word when ck=0 rise=1 from=1.8n
echo even demux: $&best wrong of 16 bits, word at $&first_word s starts at bit $&best_shift of the half
.endc
.end
