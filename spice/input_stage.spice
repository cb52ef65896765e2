* ------------------------------------------------------------------
* input_stage.spice: bias, pad termination and CTLE of the lane
* ------------------------------------------------------------------
.subckt input_stage rx_p rx_n iref cal boost0 boost1 boost2 boost3 ctle_p ctle_n nbias vcc vdd vtt vss
Xbias     iref nbias vcc vdd vss bias
Xterm     rx_p rx_n cal vtt vcc vdd vss term
Xctle     rx_p rx_n boost0 boost1 boost2 boost3 ctle_p ctle_n nbias vcc vdd vss ctle
Cw_ctle_p ctle_p vss 20f   $ four comparator inputs, 100 um, estimated
Cw_ctle_n ctle_n vss 20f
.ends input_stage
