* ------------------------------------------------------------------
* tspc_demux: CMOS 1:2 demultiplexer with aligned outputs
* ------------------------------------------------------------------
* a is the bit sampled at the rising edge of ck, b the bit sampled at
* the following falling edge; both change after that falling edge, so
* they are stable around the rising edge of ck. All stages are
* tspc_latch (ports d ck_nmos ck_pmos q qb vdd vss).
.subckt tspc_demux d ck a b vdd vss

* earlier bit
xa1  d     vdd  ck   a1  a1_b  vdd vss tspc_latch  $ P latch, open while ck low
xa2  a1_b  ck   vss  a2  a2_b  vdd vss tspc_latch  $ N latch, open while ck high
xa3  a2    vdd  ck   a3  a     vdd vss tspc_latch  $ P latch, open while ck low

* later bit
xb1  d     ck   vss  b1  b1_b  vdd vss tspc_latch  $ N latch, open while ck high
xb2  b1_b  vdd  ck   b2  b     vdd vss tspc_latch  $ P latch, open while ck low

* wire loads
cd      d   vss 1f  $ 10 um Metal1 to both paths, estimated
cclock  ck  vss 3f  $ 30 um Metal1 to five latches, estimated

.ends tspc_demux
