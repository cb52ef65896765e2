clocking_clock_rx: clock receiver levels and delay from the pins
* ------------------------------------------------------------------
* clocking_clock_rx: clock_rx into ten latch clock pairs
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
* supplies and bias
* ------------------------------------------------------------------
vcc_rx   vcc_rx 0 {vcc}
vcc_load vcc    0 {vcc}
iref     vcc    nbias 100u
xbias    nbias  nbias 0 0 sg13_lv_nmos w=10u l=1u ng=2

* ------------------------------------------------------------------
* source: 1.6 Vppd behind 50 ohm a side, common mode vcc - 0.2 V
* ------------------------------------------------------------------
vsrc_p src_p 0 pulse({vcc-0.6} {vcc+0.2} 0 {edge} {edge} {period/2-edge} {period})
vsrc_n src_n 0 pulse({vcc+0.2} {vcc-0.6} 0 {edge} {edge} {period/2-edge} {period})
rsrc_p   src_p  ck_p 50
rsrc_n   src_n  ck_n 50

* ------------------------------------------------------------------
* clock receiver and its ten latch clock pairs: four comparators, two
* DFE latches, the first divider's two latches, the phase and delay
* latches of the even demux clock
* ------------------------------------------------------------------
xrx ck_p ck_n clk_p clk_n nbias vcc_rx 0 clock_rx

cwire_p clk_p 0 50f
cwire_n clk_n 0 50f
vdata_n data_n 0 {vcc-0.25}
xload1 vcc data_n clk_p clk_n o1p o1n s1p s1n nbias vcc 0 cml_latch
xload2 vcc data_n clk_p clk_n o2p o2n s2p s2n nbias vcc 0 cml_latch
xload3 vcc data_n clk_n clk_p o3p o3n s3p s3n nbias vcc 0 cml_latch
xload4 vcc data_n clk_n clk_p o4p o4n s4p s4n nbias vcc 0 cml_latch
xload5 vcc data_n clk_p clk_n o5p o5n s5p s5n nbias vcc 0 cml_latch
xload6 vcc data_n clk_n clk_p o6p o6n s6p s6n nbias vcc 0 cml_latch
xload7 vcc data_n clk_n clk_p o7p o7n s7p s7n nbias vcc 0 cml_latch
xload8 vcc data_n clk_p clk_n o8p o8n s8p s8n nbias vcc 0 cml_latch
xload9 vcc data_n clk_p clk_n o9p o9n s9p s9n nbias vcc 0 cml_latch
xload10 vcc data_n clk_p clk_n o10p o10n s10p s10n nbias vcc 0 cml_latch

.control
set num_threads=1
tran 0.5p 3n
let pin = v(ck_p) - v(ck_n)
let clk = v(clk_p) - v(clk_n)

* levels at the pins and at the loads
meas tran pin_max    max pin   from=2n to=3n
meas tran pin_min    min pin   from=2n to=3n
meas tran pin_cm     avg v(ck_p)        from=2n to=3n
meas tran clk_max    max clk from=2n to=3n
meas tran clk_min    min clk from=2n to=3n
meas tran clk_cm     avg v(clk_p)       from=2n to=3n
meas tran clk_p_low  min v(clk_p)       from=2n to=3n
meas tran supply     avg i(vcc_rx)      from=2n to=3n

* delay from the pin crossing to the clk crossing
meas tran pin_rise   when pin=0   rise=11
meas tran clk_rise   when clk=0 rise=11
meas tran pin_fall   when pin=0   fall=11
meas tran clk_fall   when clk=0 fall=11

let clk_ppd    = clk_max - clk_min
let pin_ppd    = pin_max - pin_min
let delay_rise = clk_rise - pin_rise
let delay_fall = clk_fall - pin_fall
let current_ma = -supply * 1000
print pin_ppd pin_cm clk_ppd clk_cm clk_p_low delay_rise delay_fall current_ma
.endc
.end
