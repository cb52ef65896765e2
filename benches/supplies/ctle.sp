supplies_ctle: CTLE boost over the codes, term in front and comparators behind
* ------------------------------------------------------------------
* ctle.sp: CTLE steering over the boost codes, supplies apart
* ------------------------------------------------------------------

.options method=trap reltol=1e-3 abstol=1e-10 chgtol=1e-15

* ---------------------------------------------------------------- supplies and bias
vvcc   vcc   0  {vcc}
vvdd   vdd   0  {vdd}
vvtt   vtt   0  {vcc}
vcal   cal   0  0
iref   vdd   iref  100u
xbias  iref  nbias  vcc vdd 0 bias

* ---------------------------------------------------------------- boost code
vb0    b0    0  0
vb1    b1    0  0
vb2    b2    0  0
vb3    b3    0  0

* ---------------------------------------------------------------- source
* 50 ohm a side; the Thevenin common mode sits 0.2 V under the pad's
* so that the pad rests at vcc - 0.2 V against vtt = vcc.
vcm    cm    0   {vcc-0.4}
vdp    sp    cm  dc 0 ac 0.5
edn    sn    cm  sp cm -1
rsp    sp    rx_p  50
rsn    sn    rx_n  50

* ---------------------------------------------------------------- term, ctle and comparators
* Four comparators, clocks held in track, on 100 um of wire.
xterm     rx_p rx_n cal vtt vcc vdd 0 term
xctle     rx_p rx_n b0 b1 b2 b3 out_p out_n nbias vcc vdd 0 ctle
cw_out_p  out_p 0 20f
cw_out_n  out_n 0 20f
vck_p     ck_p  0 {vcc-0.975}
vck_n     ck_n  0 {vcc-1.175}
xcompare1 out_p out_n ck_p ck_n inj1_p inj1_n q1_p q1_n nbias vcc 0 comparator
xcompare2 out_p out_n ck_p ck_n inj2_p inj2_n q2_p q2_n nbias vcc 0 comparator
xcompare3 out_p out_n ck_n ck_p inj3_p inj3_n q3_p q3_n nbias vcc 0 comparator
xcompare4 out_p out_n ck_n ck_p inj4_p inj4_n q4_p q4_n nbias vcc 0 comparator

* ---------------------------------------------------------------- HBT start-up
.nodeset v(xctle.xqcas.t)=0 v(xctle.xqfp0.t)=0 v(xctle.xqfn0.t)=0 v(xctle.xqpp0.t)=0
.nodeset v(xctle.xqpn0.t)=0 v(xctle.xqfp1.t)=0 v(xctle.xqfn1.t)=0 v(xctle.xqpp1.t)=0
.nodeset v(xctle.xqpn1.t)=0 v(xctle.xqfp2.t)=0 v(xctle.xqfn2.t)=0 v(xctle.xqpp2.t)=0
.nodeset v(xctle.xqpn2.t)=0 v(xctle.xqfp3.t)=0 v(xctle.xqfn3.t)=0 v(xctle.xqpp3.t)=0
.nodeset v(xctle.xqpn3.t)=0 v(xcompare1.xq1.t)=0 v(xcompare1.xq2.t)=0 v(xcompare1.xq3.t)=0
.nodeset v(xcompare1.xq4.t)=0 v(xcompare1.xq5.t)=0 v(xcompare1.xq6.t)=0 v(xcompare1.xq7.t)=0
.nodeset v(xcompare1.xq8.t)=0 v(xcompare2.xq1.t)=0 v(xcompare2.xq2.t)=0 v(xcompare2.xq3.t)=0
.nodeset v(xcompare2.xq4.t)=0 v(xcompare2.xq5.t)=0 v(xcompare2.xq6.t)=0 v(xcompare2.xq7.t)=0
.nodeset v(xcompare2.xq8.t)=0 v(xcompare3.xq1.t)=0 v(xcompare3.xq2.t)=0 v(xcompare3.xq3.t)=0
.nodeset v(xcompare3.xq4.t)=0 v(xcompare3.xq5.t)=0 v(xcompare3.xq6.t)=0 v(xcompare3.xq7.t)=0
.nodeset v(xcompare3.xq8.t)=0 v(xcompare4.xq1.t)=0 v(xcompare4.xq2.t)=0 v(xcompare4.xq3.t)=0
.nodeset v(xcompare4.xq4.t)=0 v(xcompare4.xq5.t)=0 v(xcompare4.xq6.t)=0 v(xcompare4.xq7.t)=0
.nodeset v(xcompare4.xq8.t)=0

.control
set num_threads=1
let high = 0
let gain_low = 0
let gain_high = 0
let dc_db    = vector(16)
let boost_db = vector(16)
op
let const.high = v(vdd)
setplot const

* ---------------------------------------------------------------- boost table
let code = 0
while code lt 16
  let b0 = high * (code % 2)
  let b1 = high * (floor(code / 2) % 2)
  let b2 = high * (floor(code / 4) % 2)
  let b3 = high * (floor(code / 8) % 2)
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  alter vb3 dc = $&b3
  ac lin 1 1e6 1e6
  let const.gain_low = db((v(out_p) - v(out_n)) / (v(rx_p) - v(rx_n)))
  ac lin 1 5e9 5e9
  let const.gain_high = db((v(out_p) - v(out_n)) / (v(rx_p) - v(rx_n)))
  setplot const
  let dc_db[code]    = gain_low
  let boost_db[code] = gain_high - gain_low
  let code = code + 1
end

* A code whose slices do not steer gives no more boost than the code below it.
let rises        = boost_db[1,15] - boost_db[0,14]
let reversals    = mean(rises le 0) * length(rises)
let boost_min_db = boost_db[0]
let boost_max_db = boost_db[15]
let dc_spread_db = vecmax(dc_db) - vecmin(dc_db)
echo "boost_min_db = $&boost_min_db"
echo "boost_max_db = $&boost_max_db"
echo "dc_spread_db = $&dc_spread_db"
echo "reversals = $&reversals"
.endc
.end
