ctle_ac: boost and DC gain of term and ctle over the boost codes
* ----------------------------------------------------------------
* ctle_ac.sp: CTLE boost table, compression and cal isolation
* ----------------------------------------------------------------

* Models, corner, supplies' values and the cells bias, term and ctle come
* from signoff (bench ctle).

.options method=trap reltol=1e-3 abstol=1e-10 chgtol=1e-15

* ---------------------------------------------------------------- supplies
.param bit0=0 bit1=0 bit2=0 bit3=0 calbit=0
vvcc   vcc   0  {vcc}
vvdd   vdd   0  {vdd}
vvtt   vtt   0  {vcc}
vcal   cal   0  {vdd*calbit}
iref   vdd   iref  100u
vb0    b0    0  {vdd*bit0}
vb1    b1    0  {vdd*bit1}
vb2    b2    0  {vdd*bit2}
vb3    b3    0  {vdd*bit3}

* ---------------------------------------------------------------- source
* 50 ohm a side; the Thevenin common mode sits 0.2 V under the pad's
* so that the pad rests at vcc - 0.2 V against vtt = vcc.
vcm    cm    0   {vcc-0.4}
vdp    sp    cm  dc 0 ac 0.5
edn    sn    cm  sp cm -1
rsp    sp    rx_p  50
rsn    sn    rx_n  50

* ---------------------------------------------------------------- lane blocks
xbias  iref nbias vcc vdd 0 bias
xterm  rx_p rx_n cal vtt vcc vdd 0 term
xctle  rx_p rx_n b0 b1 b2 b3 out_p out_n nbias vcc vdd 0 ctle

* comparator load: 4 inputs of 15 fF and 20 fF of wire a side, estimated
clp    out_p 0  80f
cln    out_n 0  80f

* HBT thermal nodes held at zero rise for the first iterations; written
* by benches/netlist.py thermal_nodesets from this deck and its cells
.nodeset v(xctle.xqcas.t)=0 v(xctle.xqfp0.t)=0 v(xctle.xqfn0.t)=0 v(xctle.xqpp0.t)=0 v(xctle.xqpn0.t)=0 v(xctle.xqfp1.t)=0
.nodeset v(xctle.xqfn1.t)=0 v(xctle.xqpp1.t)=0 v(xctle.xqpn1.t)=0 v(xctle.xqfp2.t)=0 v(xctle.xqfn2.t)=0 v(xctle.xqpp2.t)=0
.nodeset v(xctle.xqpn2.t)=0 v(xctle.xqfp3.t)=0 v(xctle.xqfn3.t)=0 v(xctle.xqpp3.t)=0 v(xctle.xqpn3.t)=0

.control
set num_threads=1
set wr_singlescale

* boost table; 1e9 marks a code whose analysis did not finish
let dc_db    = vector(16) * 0 + 1e9
let boost_db = vector(16) * 0 + 1e9
let code = 0
while code lt 16
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4) % 2
  let b3 = floor(code / 8) % 2
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  reset
  ac lin 1 1e6 1e6
  let gain_dc = db((v(out_p) - v(out_n)) / (v(rx_p) - v(rx_n)))
  set low = $curplot
  ac lin 1 5e9 5e9
  let gain_5g = db((v(out_p) - v(out_n)) / (v(rx_p) - v(rx_n)))
  set high = $curplot
  setplot const
  let dc_db[code]    = {$low}.gain_dc
  let boost_db[code] = {$high}.gain_5g - {$low}.gain_dc
  let this_dc    = dc_db[code]
  let this_boost = boost_db[code]
  echo "code $&code  dc_gain_db $&this_dc  boost_db $&this_boost"
  let code = code + 1
end
let unfinished = maximum(dc_db) + maximum(boost_db)
if unfinished gt 1e8
  echo "error: the boost table is incomplete"
else
  let spread    = maximum(dc_db) - minimum(dc_db)
  let boost_min = boost_db[0]
  let boost_max = boost_db[15]
  echo "boost_min_db = $&boost_min"
  echo "boost_max_db = $&boost_max"
  echo "dc_spread_db = $&spread"
end

* compression at 750 mVppd on the pad, DC sweep
let compression_max = 0
let compression_done = 0
foreach pick 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c0 = $pick % 2
  let c1 = floor($pick / 2) % 2
  let c2 = floor($pick / 4) % 2
  let c3 = floor($pick / 8) % 2
  alterparam bit0 = $&c0
  alterparam bit1 = $&c1
  alterparam bit2 = $&c2
  alterparam bit3 = $&c3
  reset
  dc vdp -0.6 0.6 0.005
  let pad = v(rx_p) - v(rx_n)
  let out = v(out_p) - v(out_n)
  let out_hi = 1e9
  let out_lo = 1e9
  let out_up = 1e9
  let out_dn = 1e9
  meas dc out_hi  find out when pad =  0.375
  meas dc out_lo  find out when pad = -0.375
  meas dc out_up  find out when pad =  0.01
  meas dc out_dn  find out when pad = -0.01
  let missing = (out_hi eq 1e9) + (out_lo eq 1e9) + (out_up eq 1e9) + (out_dn eq 1e9)
  if missing gt 0
    echo "error: compression measure failed at code $pick"
  else
    let small = (out_up - out_dn) / 0.02
    let large = (out_hi - out_lo) / 0.75
    let compression = db(small) - db(large)
    echo "code $pick  compression_db_750mvppd $&compression  gain_750mvppd $&large"
    let compression_done = compression_done + 1
    if compression gt compression_max
      let compression_max = compression
    end
  end

* stress and headroom over the same sweep
  let vce_max = 0
  foreach emitter efp0 efp1 efp2 efp3 epp0 epp1 epp2 epp3
    let vce = maximum(v(out_n) - v(xctle.$emitter))
    if vce gt vce_max
      let vce_max = vce
    end
  end
  foreach emitter efn0 efn1 efn2 efn3 epn0 epn1 epn2 epn3
    let vce = maximum(v(out_p) - v(xctle.$emitter))
    if vce gt vce_max
      let vce_max = vce
    end
  end
  let tail_vds_min = 9
  let tail_vds_max = 0
  foreach k 0 1 2 3
    let flat_on = v(xctle.gf$k)[0] gt 0.2
    let drain = flat_on * minimum(v(xctle.tf$k)) + (1 - flat_on) * minimum(v(xctle.tp$k))
    if drain lt tail_vds_min
      let tail_vds_min = drain
    end
    let high = maximum(v(xctle.tf$k))
    if high gt tail_vds_max
      let tail_vds_max = high
    end
    let high = maximum(v(xctle.tp$k))
    if high gt tail_vds_max
      let tail_vds_max = high
    end
  end
  echo "code $pick  hbt_vce_max_v $&vce_max  tail_vds_min_v $&tail_vds_min  lv_tail_vds_max_v $&tail_vds_max"
end
if compression_done eq 16
  echo "compression_db_max = $&compression_max"
end

* cal isolation for the link model: the far end driving, cal on against
* cal off, from the source to the CTLE output, least over 100 MHz to
* 10 GHz. cal acts at the pad ahead of the CTLE, so the lowest and the
* highest boost code stand for all of them.
setplot const
let isolation_min = 1e9
let isolation_done = 0
foreach pick 0 15
  let c0 = $pick % 2
  let c1 = floor($pick / 2) % 2
  let c2 = floor($pick / 4) % 2
  let c3 = floor($pick / 8) % 2
  alterparam bit0 = $&c0
  alterparam bit1 = $&c1
  alterparam bit2 = $&c2
  alterparam bit3 = $&c3
  foreach state 0 1
    alterparam calbit = $state
    reset
    ac dec 10 1e8 1e10
    let through = db((v(out_p) - v(out_n)) / (v(sp) - v(sn)))
    set calplot_$state = $curplot
  end
  setplot const
  let isolation = 1e9
  let isolation = {$calplot_0}.through - {$calplot_1}.through
  let least = minimum(isolation)
  echo "code $pick  cal_isolation_least_db $&least"
  if least lt 1e8
    let isolation_done = isolation_done + 1
    if least lt isolation_min
      let isolation_min = least
    end
  end
end
alterparam calbit = 0
if isolation_done eq 2
  echo "cal_isolation_db = $&isolation_min"
end
.endc
.end
