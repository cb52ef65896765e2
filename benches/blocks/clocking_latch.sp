clocking_latch: cml_latch setup and delays at 5 GHz
* ------------------------------------------------------------------
* clocking_latch: cml_latch setup, clock-to-q and data-to-q
* ------------------------------------------------------------------
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vcc=2.5 vdd=1.2
.param period=200p edge=25p

.include ../../build/xschem/clock_rx.spice
.include ../../build/xschem/cml_latch.spice

* ------------------------------------------------------------------
* supplies, bias and clock
* ------------------------------------------------------------------
vcc      vcc    0 {vcc}
iref     vcc    nbias 100u
xbias    nbias  nbias 0 0 sg13_lv_nmos w=10u l=1u ng=2

vsrc_p src_p 0 pulse({vcc-0.6} {vcc+0.2} 0 {edge} {edge} {period/2-edge} {period})
vsrc_n src_n 0 pulse({vcc+0.2} {vcc-0.6} 0 {edge} {edge} {period/2-edge} {period})
rsrc_p   src_p  ck_p 50
rsrc_n   src_n  ck_n 50
xrx ck_p ck_n clk_p clk_n nbias vcc 0 clock_rx
cwire_p clk_p 0 50f
cwire_n clk_n 0 50f

* six other clock loads
vdata_n data_n 0 {vcc-0.25}
xload1 vcc data_n clk_p clk_n o1p o1n s1p s1n nbias vcc 0 cml_latch
xload2 vcc data_n clk_n clk_p o2p o2n s2p s2n nbias vcc 0 cml_latch
xload3 vcc data_n clk_p clk_n o3p o3n s3p s3n nbias vcc 0 cml_latch
xload4 vcc data_n clk_n clk_p o4p o4n s4p s4n nbias vcc 0 cml_latch
xload5 vcc data_n clk_p clk_n o5p o5n s5p s5n nbias vcc 0 cml_latch
xload6 vcc data_n clk_n clk_p o6p o6n s6p s6n nbias vcc 0 cml_latch

* ------------------------------------------------------------------
* latch under test: transparent while clk_p > clk_n, closes at the
* falling crossing near 1.1 ns; data rises at 1.1 ns + skew
* ------------------------------------------------------------------
.param skew=-50p
vd_p d_p 0 pwl(0 {vcc-0.25} {1.1n+skew-10p} {vcc-0.25} {1.1n+skew+10p} {vcc})
vd_n d_n 0 pwl(0 {vcc}      {1.1n+skew-10p} {vcc}      {1.1n+skew+10p} {vcc-0.25})
xdut d_p d_n clk_p clk_n q_p q_n qs_p qs_n nbias vcc 0 cml_latch

* q into a first demux (two data pairs), qs into a mux select pair
xdemux_a q_p q_n clk_p clk_n a1p a1n a2p a2n nbias vcc 0 cml_latch
xdemux_b q_p q_n clk_n clk_p b1p b1n b2p b2n nbias vcc 0 cml_latch
xselect  vcc data_n qs_p qs_n c1p c1n c2p c2n nbias vcc 0 cml_latch
cwire_q_p  q_p  0 20f
cwire_q_n  q_n  0 20f
cwire_qs_p qs_p 0 20f
cwire_qs_n qs_n 0 20f

.control
set num_threads=1

* clock edges and data-to-q, data well inside the transparent phase
alterparam skew=-60p
reset
tran 0.5p 1.6n
let clk = v(clk_p) - v(clk_n)
let q   = v(q_p) - v(q_n)
let qs  = v(qs_p) - v(qs_n)
meas tran close   when clk=0 fall=1 from=1.0n
meas tran d_cross when v(d_p)=v(d_n) cross=1
meas tran q_cross when q=0 rise=1 from=1.0n
meas tran qs_cross when qs=0 rise=1 from=1.0n
let d_to_q  = q_cross - d_cross
let d_to_qs = qs_cross - d_cross
print close d_to_q d_to_qs

* clock-to-q: data changes while the latch holds, q follows at opening
alterparam skew=20p
reset
tran 0.5p 1.6n
let clk = v(clk_p) - v(clk_n)
let q   = v(q_p) - v(q_n)
let qs  = v(qs_p) - v(qs_n)
meas tran open_edge when clk=0 rise=1 from=1.15n
meas tran q_open    when q=0 rise=1 from=1.15n
meas tran qs_open   when qs=0 rise=1 from=1.15n
let ck_to_q  = q_open - open_edge
let ck_to_qs = qs_open - open_edge
print ck_to_q ck_to_qs

* setup: bisect the data skew between held and missed
setplot const
let early = -40e-12
let late  = 40e-12
let count = 0
let held_now = 0
let closed_now = 0
while count < 8
  let middle = (early + late) / 2
  alterparam skew=$&middle
  reset
  tran 0.5p 1.21n
  let q = v(q_p) - v(q_n)
  meas tran held find q at=1.2n
  let clk = v(clk_p) - v(clk_n)
  meas tran closed when clk=0 fall=1 from=1.0n
  let const.held_now = held
  let const.closed_now = closed
  setplot const
  if held_now gt 0.1
    let early = middle
  else
    let late = middle
  end
  let count = count + 1
end
if (early lt -39e-12) or (late gt 39e-12)
  echo setup search FAILED: the boundary lies outside -40 to +40 ps
end
let setup = closed_now - (1.1e-9 + early)
print setup
.endc
.end
