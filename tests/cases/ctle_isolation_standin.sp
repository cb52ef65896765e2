* ------------------------------------------------------------------
* ctle_isolation_standin.sp: passive bias, term and ctle for the deck
* ------------------------------------------------------------------
* The cal switch is a conductance of 1/RSWITCH set by cal, in series
* with LSWITCH; the CTLE passes the pad through and loads it with RLOAD
* when LOADED is high.
.subckt bias iref nbias vcc vdd vss
rref  iref  vss 1k
rbias nbias vss 1k
.ends bias

.subckt term rx_p rx_n cal vtt vcc vdd vss
rtp   rx_p vtt 50
rtn   rx_n vtt 50
bsw   rx_p mid I = v(rx_p, mid) * v(cal) / (1.2 * RSWITCH)
lsw   mid  rx_n LSWITCH
.ends term

.subckt ctle in_p in_n b0 b1 b2 b3 out_p out_n nbias vcc vdd vss
bload in_p in_n I = v(in_p, in_n) * LOADED / (1.2 * RLOAD)
eout  OUTPUT vss in_p in_n 1
rout  out_n vss 1
.ends ctle
