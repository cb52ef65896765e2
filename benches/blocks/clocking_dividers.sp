clocking_dividers: clock_rx and two cml_div2 down to 1.25 GHz
* ------------------------------------------------------------------
* clocking_dividers: divider chain from the clock pins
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
.include ../../build/xschem/cml_reset.spice
.include ../../spice/cml_div2.spice
.include ../../spice/cml_demux.spice

* ------------------------------------------------------------------
* supplies, bias and the 5 GHz source
* ------------------------------------------------------------------
vcc      vcc      0 {vcc}
vcc_div  vcc_div  0 {vcc}
iref     vcc      nbias 100u
xbias    nbias    nbias 0 0 sg13_lv_nmos w=10u l=1u ng=2

vsrc_p src_p 0 pulse({vcc-0.6} {vcc+0.2} 0 {edge} {edge} {period/2-edge} {period})
vsrc_n src_n 0 pulse({vcc+0.2} {vcc-0.6} 0 {edge} {edge} {period/2-edge} {period})
rsrc_p   src_p  ck_p 50
rsrc_n   src_n  ck_n 50

* ------------------------------------------------------------------
* clock receiver with four comparator and two DFE latch clock pairs
* ------------------------------------------------------------------
xrx ck_p ck_n clk_p clk_n nbias vcc 0 clock_rx
cwire_p clk_p 0 50f
cwire_n clk_n 0 50f
vdata_n data_n 0 {vcc-0.25}
xload1 vcc data_n clk_p clk_n o1p o1n s1p s1n nbias vcc 0 cml_latch
xload2 vcc data_n clk_p clk_n o2p o2n s2p s2n nbias vcc 0 cml_latch
xload3 vcc data_n clk_n clk_p o3p o3n s3p s3n nbias vcc 0 cml_latch
xload4 vcc data_n clk_n clk_p o4p o4n s4p s4n nbias vcc 0 cml_latch
xload5 vcc data_n clk_n clk_p o5p o5n s5p s5n nbias vcc 0 cml_latch
xload6 vcc data_n clk_p clk_n o6p o6n s6p s6n nbias vcc 0 cml_latch

* ------------------------------------------------------------------
* dividers, each loaded as in the lane
* ------------------------------------------------------------------
xdiv1 clk_p clk_n 0 half_p half_n halfs_p halfs_n nbias vcc_div 0 cml_div2
xdiv2 halfs_p halfs_n 0 quarter_p quarter_n quarters_p quarters_n nbias vcc_div 0 cml_div2

* 2.5 GHz: the odd half's demux on the divider, the even half's on the
* phase and delay latches, a quarter period later
chalfs_p halfs_p 0 30f
chalfs_n halfs_n 0 30f
xdemux1 vcc data_n halfs_p halfs_n a1p a1n b1p b1n nbias vcc 0 cml_demux
xphase half_p half_n clk_p clk_n phase_p phase_n phase_s_p phase_s_n nbias vcc 0 cml_latch
xdelay phase_p phase_n clk_p clk_n delay_p delay_n even_p even_n nbias vcc 0 cml_latch
ceven_p even_p 0 30f
ceven_n even_n 0 30f
xdemux2 vcc data_n even_p even_n a2p a2n b2p b2n nbias vcc 0 cml_demux

* 1.25 GHz: four second-level demuxes and the cml2cmos input
cquarters_p quarters_p 0 50f
cquarters_n quarters_n 0 50f
xdemux3 vcc data_n quarters_p quarters_n a3p a3n b3p b3n nbias vcc 0 cml_demux
xdemux4 vcc data_n quarters_p quarters_n a4p a4n b4p b4n nbias vcc 0 cml_demux
xdemux5 vcc data_n quarters_p quarters_n a5p a5n b5p b5n nbias vcc 0 cml_demux
xdemux6 vcc data_n quarters_p quarters_n a6p a6n b6p b6n nbias vcc 0 cml_demux
xcmos quarter_p quarter_n clk_p clk_n c1p c1n c1sp c1sn nbias vcc 0 cml_latch
cquarter_p quarter_p 0 20f
cquarter_n quarter_n 0 20f

.control
set num_threads=1
tran 0.5p 6n
let pin      = v(ck_p) - v(ck_n)
let clk      = v(clk_p) - v(clk_n)
let half     = v(half_p) - v(half_n)
let halfs    = v(halfs_p) - v(halfs_n)
let quarter  = v(quarter_p) - v(quarter_n)
let quarters = v(quarters_p) - v(quarters_n)

* toggling: crossings in the last 3.2 ns (16 and 8 expected at 2.5 and 1.25 GHz)
meas tran half_first    when halfs=0 cross=1 from=2.8n
meas tran half_last     when halfs=0 cross=16 from=2.8n
meas tran quarter_first when quarters=0 cross=1 from=2.8n
meas tran quarter_last  when quarters=0 cross=8 from=2.8n
let half_period    = 2 * (half_last - half_first) / 15
let quarter_period = 2 * (quarter_last - quarter_first) / 7

* levels
meas tran halfs_max    max halfs    from=3n to=6n
meas tran halfs_min    min halfs    from=3n to=6n
meas tran half_max     max half     from=3n to=6n
meas tran half_min     min half     from=3n to=6n
meas tran quarters_max max quarters from=3n to=6n
meas tran quarters_min min quarters from=3n to=6n
meas tran quarter_max  max quarter  from=3n to=6n
meas tran quarter_min  min quarter  from=3n to=6n
let halfs_ppd    = halfs_max - halfs_min
let half_ppd     = half_max - half_min
let quarters_ppd = quarters_max - quarters_min
let quarter_ppd  = quarter_max - quarter_min

* delays: pin crossing to clk and to the first divider's outputs (after
* the falling crossing), to the even demux clock (after the rising one),
* and the first divider's falling crossing to the second divider's output
meas tran pin_edge     when pin=0      fall=1 from=3.7n
meas tran clk_edge     when clk=0      fall=1 from=$&pin_edge
meas tran half_edge    when halfs=0    cross=1 from=$&pin_edge
meas tran half_q_edge  when half=0     cross=1 from=$&pin_edge
meas tran halfs_fall   when halfs=0    fall=1 from=3.7n
meas tran quarter_edge when quarters=0 cross=1 from=$&halfs_fall
let even = v(even_p) - v(even_n)
meas tran pin_rise_edge when pin=0 rise=1 from=3.7n
meas tran even_edge    when even=0 cross=1 from=$&pin_rise_edge
meas tran supply avg i(vcc_div) from=3n to=6n
let clk_delay      = clk_edge - pin_edge
let half_delay     = half_edge - pin_edge
let half_q_delay   = half_q_edge - pin_edge
let quarter_delay  = quarter_edge - halfs_fall
let even_delay     = even_edge - pin_rise_edge
let pins_to_quarter = half_delay + quarter_delay
let current_ma     = -supply * 1000
print half_period quarter_period halfs_ppd half_ppd quarters_ppd quarter_ppd
print clk_delay half_delay half_q_delay even_delay quarter_delay pins_to_quarter current_ma
.endc
.end
