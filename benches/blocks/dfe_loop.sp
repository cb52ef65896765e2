dfe_loop: two DFE halves on a pattern that needs the loop
* ------------------------------------------------------------------
* dfe_loop.sp: decision errors and loop delay of the DFE slice
* ------------------------------------------------------------------
* Bit k lies at 20 mV*s(k) + 40 mV*s(k-1) (s = +/-1), so each bit after a
* transition sits at -/+20 mV, between the thresholds at +/-40 mV (code
* 16), and only the previous decision gets it right. Bit k is centred on
* the sampling instant after clock edge k at the dfe_half ck pins (even
* bits on falling edges of clk_p - clk_n, odd bits on rising edges).
*
* decision_errors counts latch outputs that differ from the bit, read in
* the middle of each latch's hold phase. The select of each half also
* drives a probe mux whose data inputs are held apart, so its output
* crosses when, and only when, that select does. delay_ps is the worst
* time from the clock edge of one half to the crossing of the probe mux
* on that half's select, over every bit that changes the select. The
* probe adds a second mux to each select net, as a margin.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/xschem/bias.spice
.include ../../build/xschem/comparator.spice
.include ../../build/xschem/threshold_dac.spice
.include ../../build/xschem/trim_dac.spice
.include ../../build/xschem/mux.spice
.include ../../build/xschem/cml_latch.spice
.include ../../spice/dfe_half.spice

.param vdd=1.2 vcc=2.5
.param first_edge=520p sampling=-25p

* ---------------------------------------------------------------- supplies and bias
Vvcc      vcc      0  {vcc}
Vvdd      vdd      0  {vdd}
Iref      vcc      iref  100u
Xbias     iref nbias vcc vdd 0 bias

* ---------------------------------------------------------------- clock
* 1.6 Vppd behind 50 ohm a side into a 100 ohm termination and a one-stage
* CML buffer with followers, standing in for clock_rx. The sources start
* at their common mode, and the buffer's tail sits below a 0.5 V drop:
* without either the slow-corner operating point does not converge.
Vck_p     src_p    0  pwl(0 {vcc-0.2} 200p {vcc-0.2} 212.5p {vcc+0.2} 300p {vcc+0.2} 325p {vcc-0.6}
+                        400p {vcc-0.6} 425p {vcc+0.2} 500p {vcc+0.2}) r=300p
Vck_n     src_n    0  pwl(0 {vcc-0.2} 200p {vcc-0.2} 212.5p {vcc-0.6} 300p {vcc-0.6} 325p {vcc+0.2}
+                        400p {vcc+0.2} 425p {vcc-0.6} 500p {vcc-0.6}) r=300p
Rck_p     src_p    pin_p  50
Rck_n     src_n    pin_n  50
Xterm_p   pin_p    pin_cm 0 rppd w=10u l=1.9u m=1 b=0
Xterm_n   pin_cm   pin_n  0 rppd w=10u l=1.9u m=1 b=0
Xbuf_p    buf_n    pin_p  buf_e 0 npn13G2 Nx=2
Xbuf_n    buf_p    pin_n  buf_e 0 npn13G2 Nx=2
Xbuf_drop buf_e    buf_sink 0 rppd w=4u l=2.94u m=1 b=0
Xbuf_tail buf_sink nbias  0 0 sg13_lv_nmos w=176u l=1u ng=16 m=1 as=54.6p ad=54.6p ps=362u pd=362u
Xbuf_rp   vcc      buf_p  0 rppd w=4u l=1.85u m=1 b=0
Xbuf_rn   vcc      buf_n  0 rppd w=4u l=1.85u m=1 b=0
Xfol_p    vcc      buf_p  clk_p 0 npn13G2 Nx=2
Xfol_n    vcc      buf_n  clk_n 0 npn13G2 Nx=2
Xfol_rp   clk_p    0      0 rppd w=2u l=11.9u m=1 b=0
Xfol_rn   clk_n    0      0 rppd w=2u l=11.9u m=1 b=0
Cclk_p    clk_p    0      50f   $ clock tree, 250 um, estimated
Cclk_n    clk_n    0      50f

* ---------------------------------------------------------------- data
* Half the differential level on each side, through 50 ohm, about the
* CTLE output level; 30 ps ramps.
Vcm       cm       0  {vcc-0.15}
Vd_p      dsrc_p   cm pwl(
+ 15p -0.03  85p -0.03  115p -0.03  185p -0.03  215p -0.03  285p -0.03
+ 315p -0.03  385p -0.03  415p -0.01  485p -0.01  515p 0.03  585p 0.03
+ 615p 0.03  685p 0.03  715p 0.03  785p 0.03  815p 0.03  885p 0.03
+ 915p 0.01  985p 0.01  1015p -0.01  1085p -0.01  1115p 0.01  1185p 0.01
+ 1215p -0.01  1285p -0.01  1315p 0.01  1385p 0.01  1415p -0.01  1485p -0.01
+ 1515p 0.01  1585p 0.01  1615p -0.01  1685p -0.01  1715p 0.01  1785p 0.01
+ 1815p -0.01  1885p -0.01  1915p 0.01  1985p 0.01  2015p -0.03  2085p -0.03
+ 2115p -0.03  2185p -0.03  2215p -0.01  2285p -0.01  2315p 0.03  2385p 0.03
+ 2415p 0.01  2485p 0.01  2515p -0.01  2585p -0.01  2615p 0.03  2685p 0.03
+ 2715p 0.03  2785p 0.03  2815p 0.01  2885p 0.01  2915p -0.03  2985p -0.03
+ 3015p -0.03  3085p -0.03  3115p -0.01  3185p -0.01  3215p 0.01  3285p 0.01
+ 3315p -0.03  3385p -0.03  3415p -0.01  3485p -0.01  3515p 0.01  3585p 0.01
+ 3615p -0.01  3685p -0.01  3715p 0.03  3785p 0.03  3815p 0.01  3885p 0.01
+ 3915p -0.03  3985p -0.03  4015p -0.01  4085p -0.01  4115p 0.03  4185p 0.03
+ 4215p 0.03  4285p 0.03  4315p 0.01  4385p 0.01  4415p -0.01  4485p -0.01
+ 4515p 0.01  4585p 0.01  4615p -0.01  4685p -0.01  4715p 0.01  4785p 0.01
+ 4815p -0.01  4885p -0.01  4915p 0.01  4985p 0.01  5015p -0.01  5085p -0.01
+ 5115p 0.01  5185p 0.01  5215p -0.03  5285p -0.03  5315p -0.01  5385p -0.01
+ 5415p 0.03  5485p 0.03  5515p 0.01  5585p 0.01  5615p -0.01  5685p -0.01
+ 5715p 0.01  5785p 0.01  5815p -0.03  5885p -0.03  5915p -0.01  5985p -0.01
+ 6015p 0.03  6085p 0.03  6115p 0.01  6185p 0.01  6215p -0.03  6285p -0.03
+ 6315p -0.03  6385p -0.03
+ ) td={first_edge+sampling-50p}
Vd_n      dsrc_n   cm pwl(
+ 15p 0.03  85p 0.03  115p 0.03  185p 0.03  215p 0.03  285p 0.03
+ 315p 0.03  385p 0.03  415p 0.01  485p 0.01  515p -0.03  585p -0.03
+ 615p -0.03  685p -0.03  715p -0.03  785p -0.03  815p -0.03  885p -0.03
+ 915p -0.01  985p -0.01  1015p 0.01  1085p 0.01  1115p -0.01  1185p -0.01
+ 1215p 0.01  1285p 0.01  1315p -0.01  1385p -0.01  1415p 0.01  1485p 0.01
+ 1515p -0.01  1585p -0.01  1615p 0.01  1685p 0.01  1715p -0.01  1785p -0.01
+ 1815p 0.01  1885p 0.01  1915p -0.01  1985p -0.01  2015p 0.03  2085p 0.03
+ 2115p 0.03  2185p 0.03  2215p 0.01  2285p 0.01  2315p -0.03  2385p -0.03
+ 2415p -0.01  2485p -0.01  2515p 0.01  2585p 0.01  2615p -0.03  2685p -0.03
+ 2715p -0.03  2785p -0.03  2815p -0.01  2885p -0.01  2915p 0.03  2985p 0.03
+ 3015p 0.03  3085p 0.03  3115p 0.01  3185p 0.01  3215p -0.01  3285p -0.01
+ 3315p 0.03  3385p 0.03  3415p 0.01  3485p 0.01  3515p -0.01  3585p -0.01
+ 3615p 0.01  3685p 0.01  3715p -0.03  3785p -0.03  3815p -0.01  3885p -0.01
+ 3915p 0.03  3985p 0.03  4015p 0.01  4085p 0.01  4115p -0.03  4185p -0.03
+ 4215p -0.03  4285p -0.03  4315p -0.01  4385p -0.01  4415p 0.01  4485p 0.01
+ 4515p -0.01  4585p -0.01  4615p 0.01  4685p 0.01  4715p -0.01  4785p -0.01
+ 4815p 0.01  4885p 0.01  4915p -0.01  4985p -0.01  5015p 0.01  5085p 0.01
+ 5115p -0.01  5185p -0.01  5215p 0.03  5285p 0.03  5315p 0.01  5385p 0.01
+ 5415p -0.03  5485p -0.03  5515p -0.01  5585p -0.01  5615p 0.01  5685p 0.01
+ 5715p -0.01  5785p -0.01  5815p 0.03  5885p 0.03  5915p 0.01  5985p 0.01
+ 6015p -0.03  6085p -0.03  6115p -0.01  6185p -0.01  6215p 0.03  6285p 0.03
+ 6315p 0.03  6385p 0.03
+ ) td={first_edge+sampling-50p}
Rd_p      dsrc_p   in_p  50
Rd_n      dsrc_n   in_n  50
Cin_p     in_p     0  20f   $ CTLE output net, 100 um, estimated
Cin_n     in_n     0  20f

* ---------------------------------------------------------------- DFE halves
* Threshold code 16 (+/-40 mV), trims at 32, forcing off.
Vh_high   h_high   0  {vdd}
Xeven     in_p in_n clk_p clk_n 0 0 0 0 h_high 0
+         0 0 0 0 0 h_high 0 0 0 0 0 h_high
+         0 0 odd_s_p odd_s_n even_p even_n even_s_p even_s_n nbias vcc vdd 0 dfe_half
Xodd      in_p in_n clk_n clk_p 0 0 0 0 h_high 0
+         0 0 0 0 0 h_high 0 0 0 0 0 h_high
+         0 0 even_s_p even_s_n odd_p odd_n odd_s_p odd_s_n nbias vcc vdd 0 dfe_half

* ---------------------------------------------------------------- demux inputs as loads
* Held transparent, so their input pairs load q as they will in the demux.
Xload_even even_p even_n load_ck_p load_ck_n le_p le_n les_p les_n nbias vcc 0 cml_latch
Xload_odd  odd_p odd_n load_ck_p load_ck_n lo_p lo_n los_p los_n nbias vcc 0 cml_latch
Vload_ck_p load_ck_p 0 {vcc-0.95}
Vload_ck_n load_ck_n 0 {vcc-1.2}
Cq_even_p even_p   0  15f   $ to the demux, 80 um, estimated
Cq_even_n even_n   0  15f
Cq_odd_p  odd_p    0  15f
Cq_odd_n  odd_n    0  15f

* ---------------------------------------------------------------- probe muxes
Va_high   a_high   0  {vcc}
Va_low    a_low    0  {vcc-0.25}
Xprobe_even a_high a_low a_low a_high even_s_p even_s_n 0 0 pe_p pe_n nbias vcc vdd 0 mux
Xprobe_odd  a_high a_low a_low a_high odd_s_p odd_s_n 0 0 po_p po_n nbias vcc vdd 0 mux
Xprobe_load_even pe_p pe_n load_ck_p load_ck_n pel_p pel_n pels_p pels_n nbias vcc 0 cml_latch
Xprobe_load_odd  po_p po_n load_ck_p load_ck_n pol_p pol_n pols_p pols_n nbias vcc 0 cml_latch

.control
set num_threads=1
let finished = 0
tran 0.5p 7.2n 0 0.5p
let finished = length(time) gt 10000

* first falling clock crossing at the dfe_half pins
let clock = v(clk_p) - v(clk_n)
meas tran clock_edge when clock=0 fall=1 from=400p

compose bits values 0 0 0 0 1 1 1 1 1 0 1 0 1 0 1 0 1 0 1 0 0 0 1 1 0 1 1 1 0 0 0 1 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 1 0 1 0 0 1 1 0 1 0 0 1 1 0 0 0
let bit_count = length(bits)
let points = length(time)
let index = vector(points)
let q_even = v(even_p) - v(even_n)
let q_odd = v(odd_p) - v(odd_n)
let probe_even = v(pe_p) - v(pe_n)
let probe_odd = v(po_p) - v(po_n)
let cross_even = probe_even[0,points-2]*probe_even[1,points-1] lt 0
let cross_odd = probe_odd[0,points-2]*probe_odd[1,points-1] lt 0
let decision_errors = 0
let loop_events = 0
let missing_crossings = 0
let delay_ps = 0
let delay_min_ps = 1000

let k = 0
while k < bit_count
  let edge = clock_edge + k*100p
  let odd_bit = k - 2*floor(k/2)

  * decision, read 150 ps after its clock edge
  let at = edge + 150p
  let i = points*mean(time lt at)
  let q = (1 - odd_bit)*q_even[i] + odd_bit*q_odd[i]
  if (q gt 0) ne (bits[k] gt 0)
    let decision_errors = decision_errors + 1
  end

  * select change seen at the probe mux
  if k ge 2
    if bits[k] ne bits[k-2]
      let start = points*mean(time lt edge)
      let stop = points*mean(time lt edge + 200p)
      let window = (index[0,points-2] ge start)*(index[0,points-2] lt stop)
      let own = (1 - odd_bit)*cross_even + odd_bit*cross_odd
      let last = vecmax(index[0,points-2]*window*own)
      if last eq 0
        let missing_crossings = missing_crossings + 1
      else
        let probe = (1 - odd_bit)*probe_even + odd_bit*probe_odd
        let crossing = time[last] - probe[last]*(time[last+1] - time[last])/(probe[last+1] - probe[last])
        let delay = 1e12*(crossing - edge)
        if delay gt delay_ps
          let delay_ps = delay
        end
        if delay lt delay_min_ps
          let delay_min_ps = delay
        end
        let loop_events = loop_events + 1
      end
    end
  end
  let k = k + 1
end

* A failed transient or a missing crossing leaves the figures unprinted,
* so their rows fail.
if finished eq 0
  echo "error: the transient did not finish"
else
  print bit_count decision_errors
  if missing_crossings gt 0
    echo "error: $&missing_crossings select changes without a probe crossing"
  else
    print loop_events delay_min_ps delay_ps
  end
end
.endc
.end
