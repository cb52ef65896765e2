backend_chain: CMOS back end, 1.25 Gb/s PRBS7 to four 312.5 Mb/s streams
* ------------------------------------------------------------------
* backend_chain: converters, dividers and one demux level of each rate
* ------------------------------------------------------------------
* A 1.25 GHz CML clock and a 1.25 Gb/s PRBS7 stream at L1 (250 mV per
* side behind 50 ohm, 30 ps edges) stand in for the CML demux tree.
* The clock runs through cml2cmos and two tspc_div2 to clk312, the data
* through cml2cmos, one tspc_demux at 625 MHz and two at 312.5 MHz.
* The clock nets carry the clock inputs of the other lane demuxes.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vcc=2.5 vdd=1.2
.param phase=200p
.csparam vdd_value={vdd}

.include ../../build/xschem/cml2cmos.spice
.include ../../build/xschem/tspc_latch.spice
.include ../../build/xschem/tspc_reset.spice
.include ../../spice/tspc_div2.spice
.include ../../spice/tspc_demux.spice

* ------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------
vcc    vcc    0  {vcc}
vdd    vdd    0  {vdd}
iref   vcc    nbias  100u
xbias  nbias  nbias  0  0  sg13_lv_nmos w=10u l=1u ng=2

* ------------------------------------------------------------------
* CML stand-ins
* ------------------------------------------------------------------
* The clock rises at 0.4 ns + k 0.8 ns; data edges come phase later.
vclock_p  clock_src_p  vcc  pulse(-0.25 0 400p 30p 30p 370p 800p)
vclock_n  clock_src_n  vcc  pulse(0 -0.25 400p 30p 30p 370p 800p)
rclock_p  clock_src_p  clock_p  50
rclock_n  clock_src_n  clock_n  50
vdata_p   data_src_p   vcc  pwl(
+ 0 0  5600p 0  5630p -0.25  10400p -0.25  10430p 0  11200p 0  11230p -0.25  15200p -0.25
+ 15230p 0  16800p 0  16830p -0.25  20000p -0.25  20030p 0  20800p 0  20830p -0.25  21600p -0.25
+ 21630p 0  22400p 0  22430p -0.25  24800p -0.25  24830p 0  28000p 0  28030p -0.25  29600p -0.25
+ 29630p 0  30400p 0  30430p -0.25  32800p -0.25  32830p 0  33600p 0  33630p -0.25  34400p -0.25
+ 34430p 0  36000p 0  36030p -0.25  37600p -0.25  37630p 0  40000p 0  40030p -0.25  40800p -0.25
+ 40830p 0  41600p 0  41630p -0.25  42400p -0.25  42430p 0  43200p 0  43230p -0.25  44800p -0.25
+ 44830p 0  48800p 0  48830p -0.25  49600p -0.25  49630p 0  50400p 0  50430p -0.25  53600p -0.25
+ 53630p 0  56000p 0  56030p -0.25  58400p -0.25  58430p 0  59200p 0  59230p -0.25  60800p -0.25
+ 60830p 0  61600p 0  61630p -0.25  63200p -0.25  63230p 0  64800p 0  64830p -0.25  65600p -0.25
+ 65630p 0  67200p 0  67230p -0.25  68000p -0.25  68030p 0  68800p 0  68830p -0.25  69600p -0.25
+ 69630p 0  71200p 0  71230p -0.25  72000p -0.25  72030p 0  75200p 0  75230p -0.25  76000p -0.25
+ 76030p 0  77600p 0  77630p -0.25  80000p -0.25  80030p 0  81600p 0  81630p -0.25  82400p -0.25
+ 82430p 0  83200p 0  83230p -0.25  84800p -0.25  84830p 0  85600p 0  85630p -0.25  86400p -0.25
+ 86430p 0  88800p 0  88830p -0.25  89600p -0.25  89630p 0  92000p 0  92030p -0.25  93600p -0.25
+ 93630p 0  95200p 0  95230p -0.25  96800p -0.25  96830p 0  97600p 0  97630p -0.25  98400p -0.25
+ 98430p 0  99200p 0  99230p -0.25  100000p -0.25  100030p 0  100800p 0  100830p -0.25  101600p -0.25
+ 101630p 0  107200p 0  107230p -0.25  112000p -0.25  112030p 0  112800p 0  112830p -0.25  116800p -0.25
+ 116830p 0  118400p 0  118430p -0.25
+ ) td={phase}
vdata_n   data_src_n   vcc  pwl(
+ 0 -0.25  5600p -0.25  5630p 0  10400p 0  10430p -0.25  11200p -0.25  11230p 0  15200p 0
+ 15230p -0.25  16800p -0.25  16830p 0  20000p 0  20030p -0.25  20800p -0.25  20830p 0  21600p 0
+ 21630p -0.25  22400p -0.25  22430p 0  24800p 0  24830p -0.25  28000p -0.25  28030p 0  29600p 0
+ 29630p -0.25  30400p -0.25  30430p 0  32800p 0  32830p -0.25  33600p -0.25  33630p 0  34400p 0
+ 34430p -0.25  36000p -0.25  36030p 0  37600p 0  37630p -0.25  40000p -0.25  40030p 0  40800p 0
+ 40830p -0.25  41600p -0.25  41630p 0  42400p 0  42430p -0.25  43200p -0.25  43230p 0  44800p 0
+ 44830p -0.25  48800p -0.25  48830p 0  49600p 0  49630p -0.25  50400p -0.25  50430p 0  53600p 0
+ 53630p -0.25  56000p -0.25  56030p 0  58400p 0  58430p -0.25  59200p -0.25  59230p 0  60800p 0
+ 60830p -0.25  61600p -0.25  61630p 0  63200p 0  63230p -0.25  64800p -0.25  64830p 0  65600p 0
+ 65630p -0.25  67200p -0.25  67230p 0  68000p 0  68030p -0.25  68800p -0.25  68830p 0  69600p 0
+ 69630p -0.25  71200p -0.25  71230p 0  72000p 0  72030p -0.25  75200p -0.25  75230p 0  76000p 0
+ 76030p -0.25  77600p -0.25  77630p 0  80000p 0  80030p -0.25  81600p -0.25  81630p 0  82400p 0
+ 82430p -0.25  83200p -0.25  83230p 0  84800p 0  84830p -0.25  85600p -0.25  85630p 0  86400p 0
+ 86430p -0.25  88800p -0.25  88830p 0  89600p 0  89630p -0.25  92000p -0.25  92030p 0  93600p 0
+ 93630p -0.25  95200p -0.25  95230p 0  96800p 0  96830p -0.25  97600p -0.25  97630p 0  98400p 0
+ 98430p -0.25  99200p -0.25  99230p 0  100000p 0  100030p -0.25  100800p -0.25  100830p 0  101600p 0
+ 101630p -0.25  107200p -0.25  107230p 0  112000p 0  112030p -0.25  112800p -0.25  112830p 0  116800p 0
+ 116830p -0.25  118400p -0.25  118430p 0
+ ) td={phase}
rdata_p   data_src_p   data_p  50
rdata_n   data_src_n   data_n  50

* ------------------------------------------------------------------
* back end
* ------------------------------------------------------------------
xconvert_ck  clock_p clock_n ck125 ck125b nbias vcc vdd 0 cml2cmos
xconvert_d   data_p  data_n  d125  d125b  nbias vcc vdd 0 cml2cmos
xdivide1     ck125  0 ck625   ck625b   vdd 0 tspc_div2
xdivide2     ck625  0 clk312  clk312b  vdd 0 tspc_div2
xdemux1      d125   ck625   s_a  s_b  vdd 0 tspc_demux
xdemux2a     s_a    clk312  out0 out2 vdd 0 tspc_demux
xdemux2b     s_b    clk312  out1 out3 vdd 0 tspc_demux

* other lane loads
* Seven more demuxes on ck625 and fourteen on clk312, each its five
* latch clocks (three P, two N), with the lane's estimated wires.
xload625_1  0 ck625 load625_a1 load625_b1 vdd 0 tspc_demux
xload625_2  0 ck625 load625_a2 load625_b2 vdd 0 tspc_demux
xload625_3  0 ck625 load625_a3 load625_b3 vdd 0 tspc_demux
xload625_4  0 ck625 load625_a4 load625_b4 vdd 0 tspc_demux
xload625_5  0 ck625 load625_a5 load625_b5 vdd 0 tspc_demux
xload625_6  0 ck625 load625_a6 load625_b6 vdd 0 tspc_demux
xload625_7  0 ck625 load625_a7 load625_b7 vdd 0 tspc_demux
xload312_1  0 clk312 load312_a1 load312_b1 vdd 0 tspc_demux
xload312_2  0 clk312 load312_a2 load312_b2 vdd 0 tspc_demux
xload312_3  0 clk312 load312_a3 load312_b3 vdd 0 tspc_demux
xload312_4  0 clk312 load312_a4 load312_b4 vdd 0 tspc_demux
xload312_5  0 clk312 load312_a5 load312_b5 vdd 0 tspc_demux
xload312_6  0 clk312 load312_a6 load312_b6 vdd 0 tspc_demux
xload312_7  0 clk312 load312_a7 load312_b7 vdd 0 tspc_demux
xload312_8  0 clk312 load312_a8 load312_b8 vdd 0 tspc_demux
xload312_9  0 clk312 load312_a9 load312_b9 vdd 0 tspc_demux
xload312_10  0 clk312 load312_a10 load312_b10 vdd 0 tspc_demux
xload312_11  0 clk312 load312_a11 load312_b11 vdd 0 tspc_demux
xload312_12  0 clk312 load312_a12 load312_b12 vdd 0 tspc_demux
xload312_13  0 clk312 load312_a13 load312_b13 vdd 0 tspc_demux
xload312_14  0 clk312 load312_a14 load312_b14 vdd 0 tspc_demux
cwire625   ck625   0  30f
cwire312   clk312  0  60f
cload0     out0    0  10f
cload1     out1    0  10f
cload2     out2    0  10f
cload3     out3    0  10f

.control
set num_threads=1
save v(ck125) v(ck625) v(clk312) v(d125) v(s_a) v(s_b) v(out0) v(out1) v(out2) v(out3) v(vdd) i(vdd) i(vcc)
tran 10p 120n
let supply = vdd_value
let clock = v(clk312)/supply
let clock625 = v(ck625)/supply
let clock125 = v(ck125)/supply

* ---------------------------------------------------------------- sampling
* out0..out3 hold serial bits 4m .. 4m+3; read them at clk312 rising.
* A failed measure reads as 2, which no expected bit matches.
let first = 4
let words = 30
let received = vector(4*words)
let failed = 0
let word = 0
while word < words
  let edge = word + first
  let sample = -1
  let bit0 = -1
  let bit1 = -1
  let bit2 = -1
  let bit3 = -1
  meas tran sample when clock=0.5 rise=$&edge
  if sample gt 0
    meas tran bit0 find v(out0) at=$&sample
    meas tran bit1 find v(out1) at=$&sample
    meas tran bit2 find v(out2) at=$&sample
    meas tran bit3 find v(out3) at=$&sample
  end
  let received[4*word]   = (bit0 gt supply/2) + 2*(bit0 lt 0)
  let received[4*word+1] = (bit1 gt supply/2) + 2*(bit1 lt 0)
  let received[4*word+2] = (bit2 gt supply/2) + 2*(bit2 lt 0)
  let received[4*word+3] = (bit3 gt supply/2) + 2*(bit3 lt 0)
  let failed = failed + (sample lt 0) + (bit0 lt 0) + (bit1 lt 0) + (bit2 lt 0) + (bit3 lt 0)
  let word = word + 1
end
echo "failed_measures = $&failed"

* ---------------------------------------------------------------- errors
* Without a reset the word position is unknown; take the best rotation.
compose prbs values
+ 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
+ 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1
+ 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0
+ 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
let count = 4*words
let best_errors = count
let best_offset = -1
let offset = 0
while offset < 127
  let expected = prbs[offset,offset+count-1]
  let errors = mean(abs(received - expected))*count
  if errors < best_errors
    let best_errors = errors
    let best_offset = offset
  end
  let offset = offset + 1
end
echo "bits_checked = $&count"
echo "bit_errors = $&best_errors"
echo "rotation = $&best_offset"

* ---------------------------------------------------------------- timing
let out0_level = v(out0)/supply
let out1_level = v(out1)/supply
meas tran ck_rise      when clock125=0.5 rise=40
meas tran div_rise     when clock625=0.5 cross=1 from=$&ck_rise
let data125 = v(d125)/supply
meas tran data_edge    when data125=0.5 cross=1 from=$&ck_rise
meas tran sample_edge  when clock625=0.5 cross=1 from=$&data_edge
meas tran clk312_fall  when clock=0.5 fall=10
meas tran clk312_rise  when clock=0.5 rise=1 from=$&clk312_fall
meas tran clk312_next  when clock=0.5 fall=1 from=$&clk312_rise
meas tran change0      when out0_level=0.5 cross=1 from=$&clk312_fall
meas tran change1      when out1_level=0.5 cross=1 from=$&clk312_fall
meas tran ivdd avg i(vdd) from=20n to=100n
meas tran ivcc avg i(vcc) from=20n to=100n
let divider_delay = div_rise - ck_rise
let sample_after_data = sample_edge - data_edge
let clk312_high = clk312_next - clk312_rise
let clk312_period = clk312_next - clk312_fall
let launch0 = change0 - clk312_fall
let launch1 = change1 - clk312_fall
echo "divider_delay = $&divider_delay"
echo "sample_after_data = $&sample_after_data"
echo "clk312_high = $&clk312_high"
echo "clk312_period = $&clk312_period"
echo "launch0 = $&launch0"
echo "launch1 = $&launch1"
let vdd_ma = -1000*ivdd
let vcc_ma = -1000*ivcc - 0.1
echo "vdd_ma = $&vdd_ma"
echo "vcc_ma_without_iref = $&vcc_ma"

.endc
.end
