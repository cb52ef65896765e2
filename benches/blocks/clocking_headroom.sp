clocking_headroom: HBT Vce, reverse Vbe and tail Vds in clock_rx and cml_div2
* ------------------------------------------------------------------
* clocking_headroom: junction and tail limits over a 5 GHz run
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

vcc      vcc      0 {vcc}
iref     vcc      nbias 100u
xbias    nbias    nbias 0 0 sg13_lv_nmos w=10u l=1u ng=2

* pins at 800 mVppd, common mode vcc - 0.2 V
vsrc_p src_p 0 pulse({vcc-0.6} {vcc+0.2} 0 {edge} {edge} {period/2-edge} {period})
vsrc_n src_n 0 pulse({vcc+0.2} {vcc-0.6} 0 {edge} {edge} {period/2-edge} {period})
rsrc_p   src_p  ck_p 50
rsrc_n   src_n  ck_n 50

xrx ck_p ck_n clk_p clk_n nbias vcc 0 clock_rx
cwire_p clk_p 0 50f
cwire_n clk_n 0 50f
xdiv clk_p clk_n 0 half_p half_n halfs_p halfs_n nbias vcc 0 cml_div2
chalfs_p halfs_p 0 100f
chalfs_n halfs_n 0 100f

.control
set num_threads=1
tran 0.5p 2n 1n

* latch: data pair, hold pair, clock pair, followers (the divider's master)
let vce_data1  = v(xdiv.master_n) - v(xdiv.xmaster.track)
let vce_data2  = v(xdiv.master_p) - v(xdiv.xmaster.track)
let vce_hold1  = v(xdiv.master_n) - v(xdiv.xmaster.hold)
let vce_hold2  = v(xdiv.master_p) - v(xdiv.xmaster.hold)
let vce_clock1 = v(xdiv.xmaster.track) - v(xdiv.xmaster.tail)
let vce_clock2 = v(xdiv.xmaster.hold) - v(xdiv.xmaster.tail)
let vce_follow = v(vcc) - v(xdiv.master_s_n)
let vbe_data   = v(half_n) - v(xdiv.xmaster.track)
let vbe_clock  = v(clk_p) - v(xdiv.xmaster.tail)
let vbe_hold   = v(xdiv.master_p) - v(xdiv.xmaster.hold)
meas tran data1_vce_max   max vce_data1
meas tran data2_vce_max   max vce_data2
meas tran hold1_vce_max   max vce_hold1
meas tran hold2_vce_max   max vce_hold2
meas tran clock_vce_max   max vce_clock1
meas tran clock2_vce_max  max vce_clock2
meas tran follow_vce_max  max vce_follow
meas tran data_vbe_min    min vbe_data
meas tran clock_vbe_min   min vbe_clock
meas tran hold_vbe_min    min vbe_hold
meas tran tail_vds_min    min v(xdiv.xmaster.tail)
meas tran tail_vds_max    max v(xdiv.xmaster.tail)

* clock_rx: both pairs and the output followers
let rx_vce1   = v(xrx.first_n) - v(xrx.first_emitter)
let rx_vce2   = v(xrx.second_n) - v(xrx.second_emitter)
let rx_vce3   = v(vcc) - v(clk_n)
let rx_vbe1   = v(ck_n) - v(xrx.first_emitter)
let rx_vbe2   = v(xrx.first_n) - v(xrx.second_emitter)
meas tran rx_first_vce_max   max rx_vce1
meas tran rx_second_vce_max  max rx_vce2
meas tran rx_follow_vce_max  max rx_vce3
meas tran rx_first_vbe_min   min rx_vbe1
meas tran rx_second_vbe_min  min rx_vbe2
meas tran rx_first_vds_min   min v(xrx.first_sink)
meas tran rx_first_vds_max   max v(xrx.first_sink)
meas tran rx_second_vds_min  min v(xrx.second_sink)
meas tran rx_second_vds_max  max v(xrx.second_sink)
.endc
.end
