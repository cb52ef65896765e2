.. ------------------------------------------------------------------
.. datasheet.rst: gunsight-unrolled-rx receiver lane datasheet
.. ------------------------------------------------------------------

==========================================
gunsight-unrolled-rx 10 Gb/s receiver lane
==========================================

1 Description
=============

gunsight-unrolled-rx is a 10 Gb/s NRZ receiver lane in IHP SG13G2. The pad
is terminated in 50 Ohm per side and followed by one CTLE stage and a
half-rate, one-tap, loop-unrolled DFE. Each half of the DFE holds an HBT
latch comparator at +h1 and one at -h1, each with its own 6-bit threshold
DAC and 6-bit trim DAC, a CML mux selected by the other half's last
decision, and a CML latch after the mux that holds that decision for the
other half. CML demultiplexers take the two 5 Gb/s streams to eight at
1.25 Gb/s, CML-to-CMOS converters follow, and TSPC demultiplexers give 32
streams at 312.5 Mb/s with their clock, clk312. HBT CML runs from vcc
(2.5 V), CMOS from vdd (1.2 V).

The four comparators carry four offsets, and the one in use changes with
every previous bit, so each comparator is trimmed alone and the eye is
measured at the selected comparator's input against its own threshold.

The levels above the leaf cells are hand-written SPICE in ``spice/``. The
lane and the bench decks instantiate the same levels, so a deck of part of
the lane has the lane's wiring and wire loads. The table lists each level
and the decks that use it.

.. list-table::
   :header-rows: 1

   * - Level
     - Holds
     - Instantiated by
   * - slicer_plus, slicer_minus
     - a comparator with its threshold and trim DACs
     - dfe_half; bench threshold; design decks comparator_threshold.sp and
       comparator_sampling.sp
   * - dfe_half
     - two slicers, the mux and the latch of one half
     - front_end; bench loop
   * - input_stage
     - bias, pad termination, CTLE and its wire load
     - front_end; the offset bench's CTLE deck
   * - front_end
     - input stage, clock receiver and wire load, both DFE halves
     - lane; the pulse sweeps of the model bench; the offset bench's
       held-clock and clocked decks; the step deck of the lane bench
   * - first_demux
     - 2.5 GHz divider and wire load, the even half's clock latches, the
       first CML demux level
     - lane; the step deck of the lane bench, as the load of the clock
       and the DFE latches
   * - lane
     - front_end, first_demux, the second CML level, cml2cmos, TSPC
       dividers and demuxes
     - the lane deck

2 Ports
=======

The lane's ports are listed below. Codes are static 1.2 V CMOS levels.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - rx_p, rx_n
     - in
     - pad, CM vcc - 0.2 V
     - data from the channel
   * - ck_p, ck_n
     - in
     - 800 mVppd, 50 Ohm source, DC coupled, CM vcc - 0.2 V. The receiver
       does not bias its inputs, so an AC-coupled clock fails.
     - 5 GHz clock; the even half samples on its falling crossing, the odd
       half on its rising one
   * - iref
     - in
     - 100 uA into the pin
     - reference current
   * - boost0 to boost3
     - in
     - CMOS
     - CTLE boost code, boost0 the least significant bit
   * - h0 to h5
     - in
     - CMOS
     - speculative threshold code
   * - t0_0 to t3_5
     - in
     - CMOS
     - trims of the even +h1, even -h1, odd +h1 and odd -h1 comparators;
       code 32 is no offset, and a higher code lowers the threshold
   * - cal
     - in
     - CMOS
     - shorts rx_p to rx_n behind the termination
   * - force, force_sel0, force_sel1
     - in
     - CMOS
     - force the even (force_sel0) and odd (force_sel1) mux to its +h1
       comparator when 1, to its -h1 comparator when 0
   * - div_reset
     - in
     - CMOS
     - holds every CML and TSPC divider while high; clk312 rests high and
       the data stop. The logic's sequencer releases it before its clock
       state
   * - data0 to data31, clk312
     - out
     - CMOS
     - data[k] is serial bit k of a word, up to a rotation; stable around
       the rising edge of clk312
   * - vcc, vdd, vtt, vss
     - supply
     - 2.5, 1.2, 2.5, 0 V
     - vtt feeds the termination alone, so its current is counted apart

3 Results
=========

The lane's figures come from the lane bench (``benches/lane.py lane``)
with the extracted comparator and mux, the other leaf cells' schematics
with estimated wire loads, and no mismatch. At each corner the bench
first measures the blocks, trains the logic on the link model (section 6)
and then runs the whole transistor lane with the boost, h1, trims and
clock phase that the logic found there. The runs named are the bench's
runs in the clean-clone CI run of ``signoff run signoff/lane.toml`` on
commit 36d8bf7, one corner a run. The table lists the figures with the
specification's limits.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
     - Limit
   * - Trained boost code, h1 code
     - 14, 18
     - 9, 18
     - 9, 18
     - 15, 15
     -
   * - Trained trims (even +h1, even -h1, odd +h1, odd -h1)
     - 32, 32, 32, 32
     - 32, 32, 32, 32
     - 32, 32, 32, 32
     - 32, 32, 32, 32
     -
   * - Trained clock phase, ck_p rising after a transmitter bit edge (ps)
     - 46.7
     - 52.3
     - 52.6
     - 45.7
     -
   * - PRBS7 errors, pads and channel, of 128 bits
     - 0
     - 0
     - 0
     - 0
     - 0, 127 bits or more
   * - Eye height at the selected comparator's input (mVppd)
     - 226.0
     - 202.6
     - 223.1
     - 226.6
     - 60 at slow, extracted
   * - Agreement eye of the model (mVppd)
     - 229.9
     - 206.3
     - 226.6
     - 230.5
     -
   * - Model against transistors (%)
     - 1.71
     - 1.85
     - 1.58
     - 1.74
     - 20
   * - Energy, vcc and vdd (pJ/bit)
     - 17.91
     - 15.49
     - 15.57
     - 20.65
     - 20 at typical
   * - Termination power, vtt (mW)
     - 19.0
     - 17.2
     - 17.3
     - 20.9
     -
   * - Shift from the trained phase to the transistor eye's centre (ps)
     - 0
     - -1
     - 2
     - 4
     -
   * - CPU seconds of the lane deck's operating points and 232 bits
     - 731
     - 726
     - 850
     - 864
     -

The table below is generated by ``doc/results.py`` from the values of
the clean-clone CI run of commit 1b483d4, which gave every figure of the
run of 36d8bf7 again (the two generated tables differ only by the rows
added and removed between them), and gives every row of
``signoff/lane.toml`` that it measured.
signoff marks a row "on the schematic" wherever any leaf cell of its
bench is a schematic; the comparator and the mux in those benches are
the extracted ones.

.. include:: results.rst

The eye is measured against each comparator's threshold at the trained
h1 code and trim, taken from the threshold bench's table (DC points with
the clock held, moved by the clocked shift at codes 0 and 63) and the
offset bench's trim steps, all measured in the same run. The sampling
instants, of the even +h1, even -h1, odd +h1 and odd -h1 comparators, are
-9.9, -5.3, -5.7 and -6.4 ps at typical and -8.7, -4.0, -6.7 and
-7.5 ps at slow (same runs); a negative instant means that the data step must reach the
comparator input that long before the clock crosses at the lane's pins.
With the fixed codes of the first lane (boost 10, h1 code 16, trims 32,
phase 60 ps) the eyes were 180.8, 193.1, 214.8 and 166.9 mVppd in the same
order (schematic, CI run of commit b5810a3). The eye's 128 bits compared
prove no low error rate, and ngspice's devices are silent in transient.

Clocked, the comparators had 1 to 3 mV of offset with nominal devices
(hand runs of bench threshold and bench offset), while their held-clock
thresholds lie within 0.06 mV of zero. Its source
is the threshold DAC's output cascode, which loads only one of the
preamp's two load nodes, so the latch's common-mode kick moved the two
apart. Each slicer now loads the other node with a cascode of the same
size, held off, and the clocked thresholds at h1 code 0 lie between
-0.99 and -0.09 mV at the four corners (bench threshold, nominal devices,
schematic, CI run of commit fe7ea64; Design failures, section 14). Thresholds read
from 6 ns ramps, which the first lane bench used, were up to 5 mV off
through the comparators' self-heating (Design failures, section 9); no
bench uses them.

4 Blocks
========

The leaf cells are xschem schematics, simulated at schematic level with
estimated wire loads. The figures below come from the block decks in
``benches/blocks/`` run with ngspice at the corner named, on the schematic;
none is from an extracted layout.

4.1 Termination and CTLE
------------------------

The CTLE is four binary-weighted slices that share one pair of 50 Ohm rppd
loads. Each slice has a flat HBT pair and a peaked pair whose emitter legs
are shunted by a MIM capacitor, both degenerated in inverse proportion to
the slice's current, and a boost bit steers the slice's whole tail to one
pair or the other through a PMOS switch pair feeding diode mirrors. Every
leg of both pairs is 420 Ohm of rppd at the emitter and 420 Ohm of rsil
towards the tail, so the flat and peaked pairs track over temperature and
corner (rsil has a TC1 of 3100 ppm/K, rppd 170 ppm/K). The table gives
the figures of bench ctle (``ctle_ac.sp``, pad to CTLE output, 80 fF per
side, ``signoff sim signoff/lane.toml ctle --corner C``) on the present
schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - Boost, code 0 (dB)
     - Boost, code 15 (dB)
     - DC spread (dB)
     - Compression at 750 mVppd (dB)
   * - typical
     - -3.49
     - 0.01
     - 7.40
     - < 0.001
     - 0.37
   * - slow
     - -4.76
     - -0.06
     - 8.81
     - < 0.001
     - 0.29
   * - slow_cold
     - -3.16
     - -0.02
     - 7.89
     - < 0.001
     - 0.41
   * - fast
     - -2.48
     - 0.08
     - 5.93
     - < 0.001
     - 0.50

The boost rows bind at slow only. With bcs passives against ss MOS and
hbt_wcs at 27 C, a crossing outside the locked corners, the boost at code
15 is 5.90 dB.

The cal switch is a 32 um hv PMOS. The table gives the figures of
``term_cal.sp`` at each corner, including the corners of
``signoff/supplies.toml`` with the supplies set apart.

.. list-table::
   :header-rows: 1

   * - Corner
     - On-resistance (Ohm)
     - Pad load per side (fF)
     - Isolation at 1 GHz, off (dB)
   * - typical
     - 203
     - 213.6
     - 81.2
   * - slow
     - 294
     - 217.0
     - 79.5
   * - slow_cold
     - 239
     - 212.5
     - 80.5
   * - fast
     - 147
     - 211.0
     - 83.0
   * - vcc high, cold and hot
     - 162, 204
     - 211.2, 215.5
     - 81.9, 80.5
   * - vcc low, cold and hot
     - 239, 294
     - 212.5, 217.0
     - 80.5, 79.5

Without the switch the pad node is 198 fF per side. With cal on, a signal
from the far end is attenuated by only 1.4 to 2.4 dB, so calibration
relies on the far end being idle.

4.2 DFE slice
-------------

Each comparator is a degenerated HBT preamp whose load nodes take the
threshold and trim currents, followed by a clocked HBT latch. The preamp
runs at 0.8 mA with 375 Ohm of degeneration and 300 Ohm loads a side, and
its input pair has three npn13G2 a side, the latch's track and
regeneration pairs two a side. The latch runs at 1.2 mA into 208 Ohm
loads a side, and two npn13G2 a side with base and emitter tied to a
load node neutralise the track pair's base-collector capacitance, so
that the comparator's memory of its last decision stays within 2 mV
(section 4.7). The kit draws each npn13G2's emitter area
with a 10 % sigma per instance whatever its Nx, so parallel instances, not
a wider Nx, average the pairs' offsets (section 4.7). The DAC unit
current is a Vbe across an rppd resistor that copies the preamp's
degeneration, so the input-referred step tracks the resistor corner; the
Vbe transistor is an npn13G2v, because its collector sits two Vbe up
(section 4.8). The
table gives the figures of bench threshold (``benches/threshold.py``,
``signoff sim signoff/lane.toml threshold --corner C``, nominal devices;
schematic, CI run of commit fe7ea64), worst of the four comparators. Static thresholds at all 64 codes come from
DC points with the clock held in track; a clocked run at codes 0 and 63
finds where the decisions really flip, and that shift is carried over the
codes between. The bench instantiates the slicers of dfe_half, each
behind an input of its own. Where a clocked ramp sees no flip, its
centre moves to its end, 12 mV towards the threshold, and the run is
repeated, up to three rounds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range at code 63 (mV)
     - Floor at code 0 (mV)
     - Largest / least step (mV)
     - Reversals
     - Clocked shift (mV)
   * - typical
     - 155.1
     - 0.72
     - 2.54 / 2.37
     - 0
     - 1.20
   * - slow
     - 134.3
     - 0.52
     - 2.24 / 2.02
     - 0
     - 0.85
   * - slow_cold
     - 146.1
     - 0.70
     - 2.48 / 2.17
     - 0
     - 0.98
   * - fast
     - 174.0
     - 0.99
     - 2.80 / 2.73
     - 0
     - 1.62
   * - Limit
     - 120
     - 2
     - 4
     - 0
     -

Hand runs with mismatch samples (``--samples``; 4 at typical, 2 at slow
and at fast), made on the slicers before their balance cascodes and not
repeated since, put the DAC's gain mismatch between comparators at 1.6
to 2.8 mV at h1 = 40 mV, more than the 1 mV sigma the budget assumed;
one slow sample reached 116 mV at code 63 with its untrimmed offset
included, and the samples at slow_cold found no operating point. The
model bench's 8 samples at typical carry each sample's own threshold
tables (section 6).

Bench loop (``benches/loop.py``) wires two dfe_half instances as in the
lane, with the clock through clock_rx. A step deck first measures each
comparator's sampling instant against its clock crossing at the dfe_half
pins, and every bit of the data is centred on its half's instant, as the
trained lane samples it. The delay is read on the real mux output while
the other half's comparators sit either side of zero, so the output moves
only through the select; the decisions are counted on a pattern of 80
bits whose bit after each transition lies 20 mV past the threshold. The
table gives its figures (schematic, CI run of commit fe7ea64).

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock to the other half's mux output, worst / least (ps)
     - Wrong decisions of 80
     - Sampling instant, even / odd half (ps)
   * - typical
     - 31.4 / 29.9
     - 0
     - -23.2 / -19.5
   * - slow
     - 43.2 / 40.5
     - 0
     - -26.8 / -23.1
   * - slow_cold
     - 34.6 / 33.1
     - 0
     - -25.2 / -23.6
   * - fast
     - 24.7 / 22.9
     - 0
     - -20.7 / -17.1

With bits centred on the clock crossing at the dfe_half pins, as the bench
first placed them, six odd bits after a 78 mV step were decided wrongly at
slow_cold (CI run of commit b5810a3), and the delays were 35.2 to 49.4 ps:
the comparators sample some 20 to 27 ps before that crossing.

4.3 Clocking and CML demultiplexers
-----------------------------------

The clock receiver terminates ck_p/ck_n in 100 Ohm and drives ten latch
clock pairs through two CML stages and followers. The CML latch has a
0.6 mA tail and 0.2 mA followers and serves the DFE, the dividers and the
demultiplexers alike. The even half's first demux is clocked a quarter
period after the odd half's, through a phase latch and a delay latch on
the 5 GHz clock, because the two halves' data change 100 ps apart. The
table gives figures of ``clocking_clock_rx.sp`` and
``clocking_demux_window.sp``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock at the latches (mVppd)
     - Pins to clk (ps)
     - First demux margin, odd / even (% of UI)
   * - typical
     - 598
     - 12
     - 31.8 / 30.6
   * - slow
     - 597
     - 16
     - 37.5 / 36.6
   * - slow_cold
     - 625
     - 14
     - 34.4 / 33.2
   * - fast
     - 591
     - 9
     - 28.2 / 27.0

4.4 CMOS back end
-----------------

cml2cmos shifts the CML level down through HBT followers into an lv NMOS
pair with PMOS loads and inverters. The TSPC latch takes its polarity from
its wiring (ck_nmos and ck_pmos), and a weak keeper on its output gives
the dividers a DC operating point. ``backend_cml2cmos.sp`` gives a duty
cycle of 48.9 to 54.2 % over the four corners and the split supplies, and
``backend_chain.sp`` carries 120 bits with no error at typical and slow.

4.5 Divider reset
-----------------

A sink (cml_reset: 3 squares of rppd and a 40 um hv NMOS) holds the slave
output of each CML divider low while div_reset is high, and a 1 um NMOS
(tspc_reset) holds each TSPC divider's master node low. The first CML
divider's master follows its held slave on the running 5 GHz clock, so
that divider rests in one state. The second CML divider's clock rests
while the first is held, so its master keeps the state it powered up in.
The held 1.25 GHz clock leaves ck125 and ck625 at rest high, which the
TSPC reset needs. The held lane therefore has two stable states, and the
word's alignment after a given release time depends on which of them it
powered up in, a rotation that the ports table allows.

4.6 Supplies set apart
----------------------

The cells that cross between vcc and vdd run in ``signoff/supplies.toml``
at ss with vcc 2.625 V and vdd 1.14 V, and with vcc 2.375 V and vdd
1.26 V, each at -20 C and 105 C. The table gives the least margin of each
cell over those four corners (``signoff sim signoff/supplies.toml BENCH
--corner C``, schematic; the DAC and mux rows from hand runs on the
resized comparator). The threshold
DAC sinks 261 to 332 uA at code 63 against the cell's 0.3 mA budget,
because the resized preamp needs 2.16 times the unit current for the same
step; that row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Figure, worst corner
     - Limit
   * - cml2cmos
     - duty cycle 49.9 to 51.3 %, within 1.13 % of the rails
     - 40 to 60 %, 10 %
   * - threshold_dac
     - full scale 134.0 mV, step 2.56 mV at most, monotonic
     - 120 mV, 4 mV
   * - trim_dac
     - range +/- 53.9 mV at least, step 2.00 mV at most, monotonic
     - 40 mV, 4 mV
   * - ctle steering
     - boost 8.00 dB or more at code 15, 0.06 dB or less at code 0
     - 6.5 dB, 2 dB
   * - term cal driver
     - 293.7 Ohm on (vcc low, hot), 3.4 ns to turn on
     - 300 Ohm, 10 ns
   * - cml_reset
     - holds the divider at -105.7 mV (vcc high, hot)
     - -100 mV
   * - tspc_reset
     - master node within 0.9 % of vss
     - 10 %
   * - mux with force on
     - forced output toward the forced comparator and the forcing
       transistor's Vce (an npn13G2v), figures in section 4.8
     - 200 mV, 2.2 V

4.7 Offsets and calibration
---------------------------

Bench offset (``benches/offset.py``) runs term, CTLE and both DFE halves
with cal on, h1 at code 0 and the far end idle, as the logic calibrates,
with 8 fixed-seed mismatch samples at every corner. It measures the
CTLE's offset and pad gain at all sixteen boost codes from DC points, and
maps each comparator's trim DAC at all 64 codes from one held-clock run of
the same front end. The four DACs step through code 40 and the six codes
one bit from it, so each bit's weight is read at the slicer's load nodes,
and every code's load-node difference is their sum. That difference is
taken back to the input through the comparator's own preamp curve,
measured in the same run at code 32. On the 64-code maps of 8 typical
samples the sum stood within 0.21 mV of every code, input-referred.

The comparator remembers its decisions (below, Comparator memory), so every clocked
figure is read where the comparator operates. One settling deck a run
clocks the front end for 6 ns with the decisions of every comparator
alternating, and the thermal nodes of the clock receiver and both DFE
halves that move by 0.2 K or more are extrapolated from three reads to
their settled rise. Every later clocked deck holds those nodes there
through its operating point and alternates for 1 ns before its first
window. A window ramps up through the expected thresholds and down again,
and each comparator's rising flip (after a run of 0s) and falling flip
(after a run of 1s) are read. Their centre is the threshold, and half
their distance the comparator's half-gap. Both comparators forced through
one mux select share a window, from 16 mV below the lower expected
threshold to 16 mV above the higher, at 2 mV a decision of a half, with
0.4 ns of alternating between two windows.

The map is anchored on each comparator's rising and falling flips at
code 32 and boost 0, so the walk runs on both maps, turning at its first
crossing and storing the middle of the two (section 5.1), at every boost
code. Every comparator is then checked clocked at its own worst boost code
with the four trims stored there: its window steps 1 mV a decision within
3 mV of each expected one-sided flip and 4 mV elsewhere, so a check's
centre is read to 0.5 mV, and the anchors' to 1 mV. The neutralised
comparator's memory is small and at fast negative, so its rising flip may
lie below its falling one, and near its threshold it may toggle from one
decision to the next. A ramp whose decisions mix is read at the middle of
the band between its first 1 and its last 0, to the span from the level
below the band to the level above it, which the bench prints as the
check's resolution; a band wider than 4 mV stops the bench. A check that lies
further from zero than one step of the map moves that map at that boost
by what it found, the walk runs again, and a second check at the new code
is the figure. The residual row takes the worst of the four last checks,
read at the centre, and the bench prints each one-sided residual beside
it. The raw offset is the centre threshold at code 32, the trim range the
smaller of the DAC's two sides from code 32 on the centre map, the trim
cover the least range less the CTLE offset's movement across boost codes,
and the trim headroom each stored trim's distance from its rails, the
least of the four comparators and sixteen boost codes (own row
trim_rail_distance, at least 8 mV in every sample). The bench also prints
each DAC's largest step and its reversals, and each comparator's first
check, map residual and last check.

Until the centres were read, every clocked figure came from a rising ramp
that started at an operating point with the clock held, so it read the
threshold after a run of 0s, before the thermal state had settled. Over a
corner's 32 comparators those raw offsets had a mean of -5.35 mV at
typical, -8.55 mV at slow and -7.10 mV at slow_cold (clean-clone CI run of
commit 884d458), against +0.45 to +0.79 mV for the nominal comparator, and
the stored trims zeroed that one-sided threshold. The table gives the
figures of a hand run on the extracted comparator and mux (``signoff sim
signoff/lane.toml offset --corner slow --samples 2`` on commit 61b7f75),
in the order even +h1, even -h1, odd +h1, odd -h1; the CPU column is
ngspice's time a run.

.. list-table::
   :header-rows: 1

   * - Run
     - Raw offset at the centre (mV)
     - Half-gap at code 32 (mV)
     - Residual at the centre, worst last check (mV)
     - One-sided residuals of that check, rising / falling (mV)
     - CPU s
   * - slow, sample 1
     - -0.13, 7.91, 3.87, 3.91
     - 6.69 to 7.82
     - 1.61
     - -4.85 / 8.07
     - 615
   * - slow, sample 2
     - -1.95, 1.04, -17.95, 8.04
     - 7.27 to 7.82
     - 1.47
     - -5.58 / 8.52
     - 730
   * - Limit
     -
     -
     - 8 (4 as a stretch)
     -
     -

The one-sided residuals show what the memory leaves where the comparator
operates: after a run of 1s the checked comparator's residual reaches
8.5 mV at slow, past the 8 mV limit, while its centre lies within 1.6 mV.
The residual row takes the centre, and the memory row (below) holds the
half-gap, which stands in ``signoff/pending``.

The DACs' largest steps were 1.86 to 3.25 mV with no reversal in the
hand runs on the comparator before its resize (two samples at each
corner). With all four comparators checked but no re-walk, that bench
missed the residual row at slow sample 1: 9.03 mV for the even +h1
comparator at boost 15, where the map anchored at boost 0 gave 1.76 mV.
The clocked threshold moves with the boost code by a few millivolts; the
re-walk takes that in. Before the centres were read, the bench took 613 to
956 CPU s a run in the hand runs, against the plan's 225.

The comparator was resized against its offset. Over a corner's 32
comparators the raw offset had a sigma of 16.7 mV at slow (CI run of
commit fe7ea64), against a least trim reach of 52.2 mV less up to
11.3 mV of CTLE movement. Each device group's share was found with
mismatch on that group alone (``make shares``, ``benches/mismatch_shares.py``:
four slicers behind a 50 Ohm source with the clock held for the held
part, and clocked at 5 GHz through clock_rx for the clocked part; slow,
8 seeds before and 4 after, 4 comparators a seed). The table gives the
sigma of each group, input-referred at the comparator inputs, and the
arithmetic from the kit's mismatch parameters (npn13G2 area 10 % a
device, rppd about 1.8 %/sqrt(W L in um^2), lv MOS 3.9 mV um).

.. list-table::
   :header-rows: 1

   * - Group
     - Arithmetic, before (mV)
     - Before, held (mV)
     - After, held (mV)
   * - input pair
     - 4.7
     - 5.58
     - 2.66 (three devices a side)
   * - degeneration
     - 2.6
     - 2.39
     - 1.29
   * - preamp loads
     - 3.2
     - 3.40
     - 1.61
   * - latch track pair
     - 7.0
     - 9.53
     - 4.98 (two devices a side)
   * - latch loads
     - 0.7
     - 0.57
     - 0.51
   * - trim DAC at code 32
     - 0.35
     - 0.26
     - 0.25
   * - latch regeneration pair, clocked part only
     -
     - 6.61
     - 2.12
   * - whole comparator, held / clocked
     -
     - 12.1 / 14.3
     - 6.5 to 7.9 / 8.5
   * - CTLE at boost 0, and its greatest movement over codes
     -
     - 4.38, 11.3
     - 3.20, 6.8

The tails, the clock pair and the threshold DAC at code 0 carry no
offset. The whole's clocked sigma after the resize lies above the root
sum of its parts' (6.4 mV), so about 40 % of it is not assigned to a
group. In the offset bench at slow, samples 1 to 3 (12 comparators), the
raw offset has a sigma of 9.9 mV about a mean of -10.0 mV; the least
reach is 51.7 mV and the CTLE moves 4.5 to 4.8 mV, a cover of 47 mV or
4.7 sigma about the mean, 3.7 sigma on the side of the mean (hand runs on
the comparator before its DAC references' npn13G2v). The own rows
offset_raw_sigma (each comparator's sigma over 8 samples at most 9 mV) and
trim_cover (at least 40.5 mV, 4.5 times that) hold the coverage at every
corner; the sigma rows stand in ``signoff/pending``. The mean offset is
not explained.

Raw offset over 64 samples
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make offset-sweep-64`` runs the offset bench's raw part alone (CTLE
offsets, the trim map and the clocked windows at code 32, no walk and no
check, ``OFFSET_MODE=raw``) over 64 fixed-seed mismatch samples at slow
and at typical, and ``benches/offset_sweep.py`` gives each comparator's
mean, its sigma with the sigma's 90 % interval (chi-square, 63 degrees of
freedom), its worst sample and its coverage. The coverage is judged on
the side of the mean: the least trim reach on that side over the samples,
less the CTLE offset's greatest movement over boost codes, must hold the
mean's magnitude and 4.5 sigma, and the greatest half-gap as well while
it is above the memory row's 2 mV (it was at most 1.94 mV, so no term was
added). A comparator is covered where 4.5 sigma holds at the interval's
upper sigma, covered at the estimate where it holds only at the sigma
itself. The tables give the results in mV at the CTLE output (extracted
comparator and mux, hand run on commit 0c4a4ca, 128 runs, 421 CPU
minutes of ngspice, 71 minutes on eight cores, no sample failed). Its
first 8 samples at slow gave the CI run of commit 36d8bf7's raw offsets
exactly.

The table gives the sweep at slow.

.. list-table::
   :header-rows: 1

   * - Comparator
     - Mean
     - Sigma
     - Sigma, 90 %
     - Worst
     - Side
     - Cover
     - Sigmas
     - At upper sigma
     - Verdict
   * - even +h1
     - -0.81
     - 7.25
     - 6.33 to 8.51
     - -21.89
     - code 63
     - 42.1
     - 5.69
     - 4.85
     - covered
   * - even -h1
     - 1.25
     - 9.23
     - 8.06 to 10.83
     - 23.64
     - code 0
     - 43.8
     - 4.61
     - 3.93
     - at the estimate only
   * - odd +h1
     - 1.08
     - 9.56
     - 8.35 to 11.22
     - 22.34
     - code 0
     - 43.9
     - 4.48
     - 3.81
     - not covered
   * - odd -h1
     - 1.71
     - 8.65
     - 7.56 to 10.16
     - 22.37
     - code 0
     - 44.2
     - 4.90
     - 4.18
     - at the estimate only

The table gives the sweep at typical.

.. list-table::
   :header-rows: 1

   * - Comparator
     - Mean
     - Sigma
     - Sigma, 90 %
     - Worst
     - Side
     - Cover
     - Sigmas
     - At upper sigma
     - Verdict
   * - even +h1
     - -0.41
     - 5.63
     - 4.92 to 6.61
     - -17.82
     - code 63
     - 50.0
     - 8.80
     - 7.50
     - covered
   * - even -h1
     - 1.02
     - 7.19
     - 6.28 to 8.43
     - 17.70
     - code 0
     - 51.9
     - 7.08
     - 6.03
     - covered
   * - odd +h1
     - 1.12
     - 7.36
     - 6.43 to 8.64
     - 17.38
     - code 0
     - 52.1
     - 6.92
     - 5.90
     - covered
   * - odd -h1
     - 1.47
     - 6.95
     - 6.07 to 8.15
     - 18.98
     - code 0
     - 52.5
     - 7.35
     - 6.27
     - covered

At typical every comparator is covered by 5.9 sigma or more. At slow
the sigma of two comparators lies above the 9 mV of the own sigma rows
(even -h1 9.23, odd +h1 9.56 mV), while the odd -h1 comparator, whose 8
CI samples gave 11.64 mV, has 8.65 mV over 64. With the cover of 42 to
44 mV at slow, odd +h1 holds 4.48 sigma, short of 4.5, and even -h1 and
odd -h1 hold 4.5 only at the sigma itself. The sigma rows over 8 samples
and trim_cover pass in CI, but the sweep shows the coverage at slow short
by a few tenths of a sigma; it stands in ``signoff/pending`` as
offset-cover-slow.

.. image:: plots/offset_histogram.png

Raw offsets at code 32 over 64 samples at slow and at typical (extracted
comparator and mux, hand run of ``make offset-sweep-64`` on commit
0c4a4ca).

Comparator memory
~~~~~~~~~~~~~~~~~

A comparator's threshold moves with its own decisions. After a 1 it lies
lower and after a 0 higher, by the half-gap m, so a comparator holds on to
its last state. Two mechanisms add up. The latch's output nodes keep part
of the last decision through the next track phase: at slow the selected
comparator's q_p - q_n still held 10.5 mV of the latched 265 mV at the
next sampling instant (the make memory run below), against about 1.9
times the input from the preamp (gain 0.65) and the track pair. This share acts after a single
decision and sets m at the lane's run lengths. The pairs' self-heating
adds a share over runs of equal decisions that settles with a time
constant of about 12 ns, so it is small within PRBS7's longest run of 7
bits and reaches about 1 mV after 60 ns.

The shares were found with ``make memory`` (``benches/memory.py``) on
nominal devices, the schematic comparator and mux
(``build/xschem/comparator.spice``, not the extracted cells), h1 code 0,
trims at 32 and an input of 20 mV either way about the centre. The four
slicers decide alternately for 30 ns, then 300 equal decisions, and
probe decisions near the threshold are read by their regeneration times:
pairs in the alternating decisions give the threshold after one
decision of either sign, and single probes inside the run give it after
N equal decisions. A second deck swaps each comparator's run sign. The
decks ran once with self-heating and once on a copy of the cells with
selft=0 on every npn13G2. The table gives the mean half-gap of the four
comparators (hand run of ``make memory`` on commit 68c534e, analysed on
commit 421b578, 85 CPU minutes).

.. list-table::
   :header-rows: 1

   * - Equal decisions before the probe
     - slow (mV)
     - slow, self-heating off (mV)
     - typical (mV)
     - typical, self-heating off (mV)
   * - 1
     - 4.54
     - 4.32
     - 2.45
     - 2.23
   * - 7
     - 4.63
     - 4.34
     - 2.54
     - 2.24
   * - 100
     - 5.26
     - 4.36
     - 3.27
     - 2.25
   * - 300
     - 5.42
     -
     - 3.46
     -
   * - After one decision, calibration pairs
     - 4.16
     - 4.14
     - 1.94
     - 1.94
   * - Fit: last decision, self-heating, time constant
     - 4.53, 0.90, 11.9 ns
     -
     - 2.43, 1.04, 12.3 ns
     -

With self-heating off the half-gap stays within 0.04 mV from 1 to 100
decisions, and the calibration pairs read the same share with it on, so
the last decision's share is electrical. The comparators that their
muxes select (even +h1 and odd -h1) carry 1.6 to 1.8 times the half-gap
of the unselected ones, 5.15 against 3.16 mV from the calibration pairs
at slow, because the mux's input pair loads the latch's output nodes. Single
probes read 0.3 to 0.6 mV more than the calibration pairs after the same
history, which bounds the method's error on absolute figures; the growth
along a run comes from single probes alone and is read much finer.

The own row memory_half_gap holds m after 7 equal decisions at 2 mV at
every corner. Bench threshold reads it in a memory window after its
ramps, at h1 code 0: the last decision's share from calibration pairs
and the run's share from single probes after 1 and 7 equal decisions.
Its decks start from an operating point with the clock held, and the
window follows 22 ns of ramps. The comparator now carries half the latch
load at twice the latch tail and a neutralised track pair (section 4.2,
Design failures, section 22). The table gives the worst of the four
comparators and its two shares on the extracted comparator and mux,
before that change (hand runs of ``signoff sim signoff/lane.toml
threshold --corner C`` on commit 421b578; slow_cold and fast from the
clean-clone CI run of commit b62e934) and after it (hand runs of the
same bench on commit 86500ed, whose comparator equals that of commit
ecc857e).

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - m after 7 decisions (mV)
     - Last decision (mV)
     - Run of 7 (mV)
     - Unselected, worst (mV)
     - Limit (mV)
   * - typical
     - before
     - 4.66
     - 4.58
     - 0.10
     - 3.05
     - 2
   * - slow
     - before
     - 8.57
     - 8.43
     - 0.17
     - 5.82
     - 2
   * - slow_cold
     - before
     - 6.31
     - not read
     - not read
     - not read
     - 2
   * - fast
     - before
     - 2.68
     - not read
     - not read
     - not read
     - 2
   * - typical
     - neutralised
     - 0.73
     - 0.56
     - 0.22
     - 0.32
     - 2
   * - slow
     - neutralised
     - 1.49
     - 1.30
     - 0.22
     - 0.91
     - 2
   * - slow_cold
     - neutralised
     - 0.91
     - 0.74
     - 0.21
     - 0.29
     - 2
   * - fast
     - neutralised
     - 0.23
     - 0.34
     - 0.24
     - 0.17
     - 2

Before the change the extracted cells carried 1.6 to 1.8 times the
schematic's last-decision share (8.43 against 5.15 mV at slow, 4.58
against 2.49 mV at typical), as their output nodes carry more
capacitance (section 4.9). The neutralised cell meets the row at every
corner. At fast the last decision's share is negative on the even -h1
and odd +h1 comparators (-0.34 and -0.32 mV), where the drawn wiring
over-neutralises the load nodes by about 0.5 fF. The memory window adds
6.2 ns to the threshold bench's clocked deck, and the bench took 294 CPU
s at typical against 235 s before (hand runs); the lane and model
benches' threshold table leaves the window out.

Three changes to the comparator were tried on scratch copies of the
schematic before the third was drawn (Design failures, section 22). The
table below gives the row's figure at slow for each, beside the
unchanged schematic, with nominal devices (hand runs of bench threshold
on top of commit efccd8a), and the drawn third on the extracted cell.

.. list-table::
   :header-rows: 1

   * - Schematic
     - Memory at slow (mV)
     - Floor, worst corner run (mV)
     - Comparator delay at slow (ps)
     - Current, four comparators
   * - unchanged
     - 5.43
     - 0.82 (slow)
     - 26.3
     - as drawn before
   * - half the latch load at twice the latch tail
     - 1.91
     - 1.95 (slow)
     - 15.8
     - 2.4 mA more
   * - PMOS equaliser across the latch outputs in track
     - 2.79
     - 1.80 (typical)
     - 32.1
     - 1.84 mA more
   * - the first change with a neutralised track pair
     - 0.95
     - 1.93 (typical)
     - 16.5
     - 2.48 mA more
   * - the same, drawn and extracted
     - 1.49
     - 1.30 (fast)
     - 21.6
     - about 2.6 mA more

On the schematic the floor of the neutralised comparator came close to
its 2 mV on the even comparators for a cause not found. On the extracted
cell the floor reads 1.14, 1.00, 1.06 and 1.30 mV at typical, slow,
slow_cold and fast, each time on the odd -h1 comparator, whose
thresholds at code 0 lie between -0.42 and -1.30 mV (hand runs of bench
threshold on commit 86500ed). The drawn comparator's delay is 13.4,
21.6, 13.9 and 9.9 ps at the four corners (the comparator's sign-off run
on commit 86500ed). Its extra current is 0.63 to 0.72 mA a comparator,
read from the delay deck's operating point with its stand-in mux pair.

4.8 Device voltages
-------------------

No npn13G2 may conduct at a Vce above 1.4 V, its least BVceo, and no
sg13_lv device may see more than vdd between its terminals. The lane
bench reads its operating point (div_reset held, force off) through
``benches/devices.py``, which flattens
the deck's hierarchy and prints the greatest Vce of a conducting npn13G2
(Vbe of 0.6 V or more), the greatest reverse base-emitter voltage and the
greatest difference between an lv MOS device's terminals, each with its
device. npn13G2v devices are left out of the Vce figure. A point with
div_reset released is not solved: as a deck of its own it took 4.4 CPU
minutes at fast and was stopped after 15 at typical, and the released
dividers swing at their normal CML levels in the lane deck.

Two cases broke the limit before this lane and are fixed with npn13G2v,
which stands 2.2 V: each mux's forcing pair (1.448 V with vcc at 2.625 V
and vdd at 1.14 V, -20 C, before), and the Vbe transistor of each DAC
reference (1.476 V at typical and 1.58 V at fast and slow_cold before).
Collector resistors held both under 1.4 V as well, but slowed the lane's
operating point at slow past its bench's time (Design failures, section
17). With force on and the supplies apart, bench mux_force gives a forced
output of 249.6 to 259.8 mV toward the forced comparator and a forcing
Vce of 1.108 to 1.476 V (``signoff sim signoff/supplies.toml mux_force``,
schematic, hand run). The exceptions that remain are listed below
with their reasons (schematic, hand runs of the lane's and the offset
bench's operating points).

.. list-table::
   :header-rows: 1

   * - Device
     - Figure
     - Reason
   * - slave followers of both CML dividers (cml_latch Q7), and the
       1.25 GHz clock's cml2cmos input follower on the same node
     - Vce 1.608 V at fast and 1.463 V at typical, conducting, while
       div_reset is held; 1.184 V at slow and 1.342 V at slow_cold
     - the reset's sink must beat the latch's tail, so the held node sits
       at least twice the CML swing below vcc; a pull on a follower-free
       master cleared it but broke the cml2cmos supplies deck and was
       taken back (Design failures, section 17). Open, in
       ``signoff/pending`` as lane_vce_held.
   * - threshold DAC switch M10 (sg13_lv_nmos)
     - 1.151 to 1.154 V between its terminals at slow with force on,
       against vdd at 1.14 V
     - its drain follows the output cascode's source, a little above vdd
       at the slow corner. Open, in ``signoff/pending`` as
       lv-threshold-dac-switch.

The table holds operating points. In operation the clock kicks the TSPC
latches' stacked nodes past the rails, and their lv devices then see more
than vdd between their terminals, which fails the rule. It stands in
``signoff/pending`` as lv-tspc-operation.

The greatest reverse base-emitter voltage is 0.36 V, against 1.0 V. In
the CI run of commit 024145f the lane's figures above held at every
corner (1.608, 1.463, 1.342 and 1.184 V). With force and cal on, an
operating point at the first check's codes gave a greatest conducting
Vce of 1.098 to 1.226 V over 30 of the offset bench's 32 runs in that
CI run; at typical sample 4 and slow_cold sample 3 it was not solved,
and the offset bench no longer prints those figures (Design failures,
section 18; pending as offset-forced-devices).

4.9 Comparator and mux layout
-----------------------------

The comparator and the mux are drawn by one Magic Tcl script each,
``layout/comparator.tcl`` and ``layout/mux.tcl``, which place the kit's
npn13G2 and npn13G2V cells (read from sg13g2_pr.gds), the resistors,
MIM capacitors and MOS of the kit's Magic device procedures, and draw
their wires. ``layout/gds_fixes.py`` then adds the EXTBlock layer that
Magic leaves off rppd. ``make layouts`` builds both. The comparator's six
input devices sit in one row, interleaved as Q1 Q2 Q2B Q1B Q1C Q2C; its
track and latch pairs are placed ABBA in one row, its load and
degeneration resistors are matched neighbours, and ck_p and ck_n run the
same length with the same neighbours to both sides. The mux's data pairs
share one orientation in one row, its loads sit side by side, and sel_p
and sel_n run the same length to both bases. A substrate tie under the
mux's vss rail keeps every part of its tails' N+ active within the kit's
20 um of a tie (latch-up rule LU.b). Every port is labelled on metal at
the cell's edge.

Each cell has a configuration of kind analog (``signoff/comparator.toml``
and ``signoff/mux.toml``) with the lane's four corners and one row from
the loop budget of section 4.2, measured on that cell alone with its
output wires: the comparator's clock-to-output delay, from the latching
clock crossing to half the latched output, with a 20 mV input that flips
the decision, and the mux's select-to-output delay. Their benches
(``benches/blocks/comparator_delay.sp`` and
``benches/blocks/mux_delay.sp``) drive the cell from bench sources at the
clock receiver's and the latch's levels, with nbias from one kit MOS at
the bias cell's mirror size. The comparator's outputs carry 5 fF of wire
and the mux's a pair as kit devices; the mux's outputs carry their 5 fF of
wire. In ``signoff/lane.toml`` both cells carry their layout, so every
lane, offset, threshold, loop and model bench simulates their extracted
netlists (capacitance only). The table gives each cell's figures: the
extracted ones from ``signoff run`` of each configuration in the
clean-clone CI run of the layout branch on commit a4ea981, which equal the
hand runs on commit 6bf3e50, the mux's wiring capacitance from ``signoff
run signoff/mux.toml`` in the clean-clone CI run of commit 480c60d, whose
extracted mux delays equal the table's, and the schematic ones from
``signoff sim --schematic`` of its bench at each corner (hand runs on
commit 6bf3e50).
The comparator's figures marked now are those of the cell with its
neutralised track pair, from ``signoff run signoff/comparator.toml`` in
the clean-clone CI run of commit d2bee11, and its schematic delay at
slow from a hand run on a scratch copy of the schematic (Design failures,
section 22).

.. list-table::
   :header-rows: 1

   * - Figure
     - comparator
     - mux
     - Limit
   * - Area (um2)
     - 2599.9 with the neutralised track pair (1767.5 before)
     - 2819.9 (50.6 x 55.7 um)
     -
   * - Drawn wiring capacitance (fF)
     - 176.8 (135.0 before)
     - 168.9
     -
   * - Delay at typical, schematic and extracted (ps)
     - 14.1, 18.0 before; 13.4 extracted now
     - 6.4, 9.8
     -
   * - Delay at slow, schematic and extracted (ps)
     - 26.3, 36.7 before; 16.5, 21.6 now
     - 7.8, 11.7
     - 40, 25
   * - Delay at slow_cold and fast, extracted (ps)
     - 20.8, 11.9 before; 13.9, 9.9 now
     - 10.7, 8.3
     -

The wires that the schematics estimated inside the cells were light.
The comparator's track, hold and tail nets extract at 4.6, 4.7 and
12.8 fF against the 2, 2 and 3 fF estimated, and the mux's emit_a,
emit_b and select at 4.7, 4.7 and 13.4 fF against 2, 2 and 3 fF. The
comparator's first drawing read 44.9 ps at slow against 27 ps on the
schematic, mostly from 2.7 fF between q_p and q_n and an uneven coupling
of hold to the two outputs; moving the q_p line to Metal4 and giving
each latch base its own riser brought it to 36.7 ps (Design failures,
section 21). The estimates of wires between cells stay in
``spice/slicer.spice`` and ``spice/dfe_half.spice``. The layout fault
``mux_b_pair_crossed`` crosses the b pair's collectors onto the output
buses in the script, and LVS catches it.

With both cells drawn, the lane's rows were run again on their extracted
netlists at every corner. The table below sets the schematic figures of
the clean-clone CI run of commit 2fbfa17 beside the extracted ones of the
CI run of the layout branch on commit a4ea981, of the clean-clone CI
run of commit b62e934, whose offset figures are read at the centre of a
rising and a falling flip from a settled clocked start (section 4.7), and
of the clean-clone CI run of commit d2bee11 on the comparator with its
neutralised track pair;
each corner trains its own codes on the model, so the columns may train
differently.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, 2fbfa17
     - Extracted, a4ea981
     - Extracted, b62e934
     - Extracted, d2bee11
     - Limit
   * - PRBS7 bit errors, typical, slow, slow_cold, fast
     - 0, 0, 0, 0 of 128
     - 0, 0, 0, 0 of 128
     - 0, 0, 0, 0 of 128
     - 0, 0, 0, 0 of 128
     - 0
   * - Eye height (mVppd), same order
     - 223.2, 196.6, 226.6, 232.8
     - 226.2, 203.1, 219.5, 232.4
     - 228.2, 213.7, 229.2, 232.4
     - 226.0, 198.2, 218.3, 220.5
     - 60 at slow, extracted
   * - Model agreement (%), worst corner
     - 1.67
     - 1.92
     - 2.07
     - 1.89
     - 20
   * - Energy at typical (pJ/bit)
     - 17.26
     - 17.25
     - 17.25
     - 17.91
     - 20
   * - Residual offset after trim (mV), worst of 32 runs
     - 2.47
     - 2.54
     - 2.44
     - 4.38
     - 8
   * - Trim cover (mV), least of 32 runs
     - 45.1
     - 45.4
     - 45.4
     - 46.0
     - 40.5
   * - Raw offset sigma at slow (mV), worst comparator
     - 10.37
     - 8.54
     - 9.22
     - 11.64
     - 9
   * - Threshold floor at code 0 (mV), worst corner
     - 0.83
     - 1.24
     - 1.24
     - 1.30
     - 2
   * - DFE loop delay (ps), worst corner
     - 44.85
     - 65.04
     - 65.04
     - 53.41
     - 100

The raw offset sigma of the even -h1 comparator at slow, 9.22 mV, misses
its 9 mV: sample 7 reads -18.66 mV, 15.26 mV of it from the latch beyond
its preamp balance, and the seven other samples give 6.96 mV. Eight
samples place a sigma of 9.22 mV only within 6.5 to 16.6 mV (90 %
interval), so the row stands in ``signoff/pending`` until the 64-sample
sweep judges it. The residual of a4ea981 was read on a one-sided flip,
that of b62e934 at the centre.

On the neutralised comparator the same seeds give the even -h1
comparator 7.65 mV at slow, and the odd -h1 comparator 11.64 mV at slow
and 9.93 mV at typical, about means of +6.6 and +5.4 mV; over all four
comparators the raw offset's sigma is 8.33 mV at slow and 6.84 mV at
typical (extracted, clean-clone CI run of commit 8913ef8, whose bench
offset stopped at six runs; typical sample 6 from a hand run on commit
530cb22). Samples 1, 5 and 7 carry 11.1 to 15.0 mV of latch shift on
that comparator at slow. Eight samples place 11.64 mV only within 8.2 to
20.9 mV (90 % interval); the odd -h1 row stands in ``signoff/pending``
in place of the even -h1 one, for the 64-sample sweep to judge. The CI
run of commit d2bee11, with every run through, gives the same odd -h1
figures (8.93 mV at slow_cold, 8.45 mV at fast). Its worst residual after
trim is 4.38 mV at slow sample 6, within the 8 mV row and past the 4 mV
stretch, and its checks are read to 1.19 mV at worst where decisions
toggle (section 4.7).

.. image:: plots/comparator_layout.png

.. image:: plots/mux_layout.png

5 Logic
=======

The logic (``rtl/``) holds an APB register block, a bring-up sequencer
with a time-out and its own error code in each state, and a lane-clock
check, all on pclk, and the 2:1 gearbox to a 64-bit word, the PRBS7/PRBS31
generator and checker and the calibration counters on clk312. Counts and
status cross to pclk through synchronisers. Reset is active low and
asserted asynchronously; the clk312 domain's reset is released on clk312.
The registers are listed below.

.. list-table::
   :header-rows: 1

   * - Offset
     - Register
     - Fields
   * - 0x00
     - id
     - 0x47550100
   * - 0x04
     - control
     - [0] start, [1] prbs31, [2] checker enable, [3] force, [5:4]
       force_sel, [6] clear, [7] train_done, [8] train_fail
   * - 0x08
     - status
     - [2:0] state, [3] done, [7:4] error code, [11:8] rail flags, [12]
       checker locked, [13] div_reset
   * - 0x0C
     - codes
     - [3:0] boost, [9:4] h1; a write loads the trims of that boost
   * - 0x10
     - trim
     - the four 6-bit trims in use, one a byte
   * - 0x14
     - errors
     - PRBS bit errors, saturating
   * - 0x18
     - words
     - 64-bit words checked
   * - 0x1C
     - timeout
     - pclk cycles allowed in each state
   * - 0x20
     - cal_samples
     - words counted at each trim step
   * - 0x40 to 0x7C
     - trim_table
     - the four trims of each boost code

The sequencer releases div_reset and then checks clk312 over 1024 pclk
cycles (error 1 when absent, error 2 above 1.25 times its rate), maps the
word's parity to the two halves with one half forced to +h1 and the other
to -h1 (error 4 on an unclean split), and walks every comparator's trim
from 32 across its 50 % point and back at every boost code with cal on
and h1 at 0, storing a trim set for each code (section 5.1; error 6 on a
rail, before training).
Training is software's (section 6); a failure there ends in error 8. The
checker seeds itself from the received bits, so it locks at any rotation,
and counts one error for every wrong bit.

The mux's force_sel selects the +h1 comparator when 1, as a previous 1
selects it in the loop; the logic, the register model and the link model
drive it in the same sense.

5.1 Offset walk
---------------

Each walk starts at code 32, where the first measurement sets its
direction: up without a majority of ones, down with one. It steps one
code a measurement until the share of ones crosses 50 %, and the crossing
is named by the lowest code with a majority on that leg. The walk then
turns, steps back from the code next to the crossing until the share
crosses again, and stores the mean of the two crossing codes, rounded
down. A comparator without memory crosses at the same code both ways and
stores that code, as a walk with one crossing would. A comparator that
remembers its decisions holds its state over a band of codes about its
centre (section 6.1). Its two crossings then lie at the band's edges,
whichever way the walk starts, and the stored code at the band's middle.
A leg that reaches code 0 or 63 without a crossing ends the walk at that
rail with the comparator's rail flag, and bring-up ends in error 6 after
the last boost code. The register model (``model/registers.py``) and the
offset bench's walk on its maps follow the same steps.

The walk sets each trim at the junction temperature of bring-up, and
nothing follows temperature after it. The residual offset is specified at
that temperature. Trims walked at 105 C and held while the junction cools
to -20 C fail the residual limit at the slow corner, so bring-up is run
again after the junction temperature moves. This stands in
``signoff/pending`` as offset-held-over-temperature.

The offset state is the longest before training. Its length is given
below, with a measurement's length read from the Verilated logic over
one bring-up on the model (697 measurements in 14,886 pclk cycles, hand
run on commit 6dc08b4).

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Walks
     - 64 (16 boost codes, 4 comparators)
   * - Measurements a walk, at most
     - 96 (code 32, 32 out, 63 back)
   * - One measurement at cal_samples 16
     - about 21 pclk cycles (8 words settling, 16 counted, two crossings)
   * - Offset state, at most
     - 0.13 M pclk cycles (1.3 ms)
   * - Reset time-out
     - 4,194,304 pclk cycles, which holds up to about 1000 cal_samples

5.2 Layout
----------

The logic is synthesised, placed and routed by the kit's stock OpenROAD
flow (``flow/flow.sh`` with ``flow/config.mk``), which sets the flow's
variables and the constraints (``flow/constraint.sdc``) and nothing
more. Yosys maps the logic with the typical Liberty. Placement, the clock
tree, timing repair and the final timing use the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty corners in one session, with a derate
of 5 % early and late and 0.1 ns of clock uncertainty. pclk (100 MHz)
and clk312 (312.5 MHz) are timed as asynchronous. data[31:0] change 1.7
to 2.2 ns after clk312 rises, which holds the 1.83 to 2.11 ns that the
extracted lane gives over its four corners (lane bench, CI run of commit
735af70) with 0.1 ns either side. The APB signals and the lane's
settings have 3 ns of pclk's period outside the block.

At 1.08 V and 125 C a register's clock to output takes 0.5 to 0.9 ns and
a gate 0.15 to 0.35 ns, so a clk312 cycle holds about ten gates. The
word's ones and errors are therefore counted in groups of eight, summed
and added one step a clock, and each count keeps its carry a clock
behind its low byte (Design failures, section 28). The checker's lock
decision comes four clocks after a word's compare, so a re-seed loads
from the word after next.

The table gives the routed logic's figures from bench flow in the
clean-clone CI run of commit 36d8bf7; a hand run of the bench on the same
commit gave the same figures.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Standard cells, without fill
     - 9,551 (1,479 registers, 363 clock buffers, 1,355 timing repair
       buffers)
   * - Cell area
     - 173,542 um2
   * - Core area, set to 50 % utilisation
     - 317,926 um2 (54.6 % after timing repair)
   * - Setup slack, slow and fast
     - 0.306 and 1.033 ns
   * - Hold slack, slow and fast
     - 0.230 and 0.029 ns
   * - Detailed-routing violations
     - 0
   * - Derate, early and late
     - 5 %
   * - Flow run time
     - 17.9 CPU minutes and 6.3 minutes on four threads alone (hand run);
       7.5 minutes beside the model bench's runs in CI

The plot shows the routed logic of the same CI run, drawn by
``layout/plot_layout.py`` from the flow's GDS.

.. image:: plots/logic_layout.png

6 Link model and training
=========================

The link model (``model/``) superposes the pulse response of term,
channel and CTLE at each comparator's sampling instant. The pulses come
from AC sweeps in the bench's own run: a fine sweep at boost 8 and coarse
sweeps of codes 0, 1, 2, 4 and 8, composed for every code because each
CTLE slice adds its own transfer into the shared loads; code 15 is swept
as a check. The model takes each comparator's threshold at every h1 code
from the threshold bench's method, its offset as the threshold at code 0,
its half-gap (section 6.1), its trim steps and the CTLE's offset at every boost code (cal on) from the
offset bench's method, and the sampling instants from a step deck, all at
the bench's corner. The agreement eye uses the lane's own bits, codes,
trims and instants with nominal comparators and no noise. The budget eye
is the peak-distortion eye less each comparator's residual offset, half a
threshold step, the threshold DAC's gain mismatch, twice its half-gap and
14 mV for noise; it and the timing margin are estimates that assume 1 mVrms input noise and
1 ps rms jitter.

The C training code (``sw/``) trains boost and h1 by PRBS error counts in
64-word windows through a register HAL, within 200,000 words. Where the
error-free h1 range clips at code 0 it scores a boost by the widest
error-free common shift of the four trims, counting only edges that did
not reach a trim rail, and takes the centre of a tied plateau. A boost
with fewer than 3 error-free codes does not count, and training with none
ends in an error. It runs through ctypes against a register model of the
link model and against the Verilator-built logic with the model answering
for the analog.

The model's clock moves with the boost code during training: each code
is sampled at the centre of its own open budget eye with its calibrated
trims, as a scan of the error-free phase range at that code would find,
and a code whose eye is closed at every phase keeps the block decks'
phase. Training so scores every code at its own centre. Where no code
opens at any phase, training ends in its closed-eye error (error 8), and
the bench prints training_done = 0 and logic_error as figures; a trained
code whose eye never opens gives eye_centre_found = 0. The model's symbol
is half the bench transmitter's swing (1.6 Vppd of emf), one setting for
the model and the transistor lane.

The phase scan steps the sampling phase by 0.5 ps over one UI either way
of the block decks' phase, with the latency held, and takes the widest
run of phases with an open budget eye, each edge interpolated to a zero
eye. On a short channel a code's eye can still be open at an end of the
scan (one UI early the unrolled thresholds can take the main cursor as
h1 while the precursor decides), and its edge beyond that end is not
measured. That end of the scan then stands as the edge. The centre is
the middle of the run inside the scan, the phase farthest from both
edges the scan has found, so an eye open over the whole scan is centred
on the block decks' phase. The timing margin of such a run is its width
inside the scan, held to at most one UI, and is therefore a lower bound.
The bench prints phase_scan_ends_open (0, 1 or 2) beside
timing_margin_ui.

Bench model (``benches/lane.py model``) measures the blocks, brings the
Verilated logic up on the model (clock check, map, calibration at all
sixteen boost codes) and trains it, and puts the clock phase at the
trained code's eye centre less each comparator's sampling delay; it
prints that centre's distance from the block decks' phase
(eye_centre_shift_ps) and the budget eye there. The table gives
its figures at each corner, which the lane bench reproduces before its
deck (model, from block measurements with the extracted comparator and
mux; CI run of commit 36d8bf7).

.. list-table::
   :header-rows: 1

   * - Corner
     - Training words
     - Boost, h1 code
     - Centre from the decks' phase (ps)
     - Budget eye (mVppd)
     - Timing margin (UI)
     - Code 15 composition error (%)
   * - typical
     - 93,100
     - 14, 18
     - -13.33
     - 162.7
     - 0.729
     - 0.63
   * - slow
     - 96,520
     - 9, 18
     - -7.66
     - 129.5
     - 0.701
     - 0.91
   * - slow_cold
     - 103,056
     - 9, 18
     - -7.39
     - 131.4
     - 0.641
     - 0.76
   * - fast
     - 120,308
     - 15, 15
     - -14.29
     - 139.4
     - 0.632
     - 0.43
   * - Limit
     - 200,000
     -
     -
     -
     - 0.3 (stretch)
     -

With 8 fixed-seed mismatch samples at typical, which the stretch rows
timing_margin and budget_eye take, every sample trained: budget eye 139.5
to 175.1 mVppd at each trained code's own centre, timing margin 0.665 to
0.751 UI, training 85,120 to 111,644 words, boost codes 12 to 15 and h1
codes 17 to 21 (model, CI run of commit 36d8bf7). The composed code-15
pulse differs from the simulated one by 0.43 to 0.91 % over the four
corners.

The lane was also run at typical on channels of 11 and 17 dB at 5 GHz,
3 dB either side of the specification's, with nothing else changed
(``make -j2 lane-loss``, hand runs on commit dadf638, outside CI;
training on the model, then the transistor lane on the schematic with
256 bits simulated and 128 compared). The table gives what each trained
to and what the lane then did.

.. list-table::
   :header-rows: 1

   * - Channel
     - Boost, h1 code
     - Centre from the decks' phase (ps)
     - Budget eye (mVppd)
     - Timing margin (UI)
     - Errors, bits compared
     - Lane eye (mVppd)
     - Model agreement (%)
   * - 11 dB
     - 5, 18
     - -11.62
     - 149.55
     - 0.699
     - 0, 128
     - 220.04
     - 1.23
   * - 17 dB
     - 15, 15
     - -4.17
     - 101.23
     - 0.584
     - 0, 128
     - 186.11
     - 0.05

Both trained to a code whose eye centre lies within 12 ps of the block
decks' phase, so these runs do not exercise the moved clock; the cases
of ``tests/test_training_phase.py`` do. Energy was 17.26 pJ/bit in both.

6.1 Comparator memory
---------------------

A comparator remembers its own decision of one half-rate clock (2 UI)
before, whether or not the mux selected it. After its own 1 its threshold
lies a half-gap below the centre of its rising and falling flips, and
after its own 0 a half-gap above, so an input within the half-gap of the
centre keeps the comparator's state and an input beyond it decides by
its side. Each comparator of the model lane is such a two-state chain,
with data and with cal on, so the offset walk on the model meets the
band of section 5.1. The own decision is not the lane's bit n-2. After a
0, a 1 clears the +h1 comparator's threshold by a few millivolts only, so
that comparator can decide 0 at n-2 where the lane's bit is 1, and then
keep 0 at n where its input lies inside the half-gap. A shift keyed on
the lane's previous bit would be a constant for each comparator, which
training absorbs.

The half-gap of each comparator is half the distance between its rising
and falling flips in the threshold bench's clocked ramps, the larger of
h1 codes 0 and 63, and the thresholds are the centres of the flips. The
budget eye takes the half-gap off each side of each comparator's eye, so
twice the half-gap off its height, since a 1 can meet the threshold after
the comparator's own 0 and a 0 after its own 1. The agreement eye leaves
the memory out, because the transistor eye that it is held against is
read against the threshold bench's table of centres. The error-rate
estimate behind the bathtub plot does not carry the memory either.

The table gives bench model at typical with the memory, and the budget
eye and timing margin of the same blocks and codes with the half-gaps set
to zero (model, from block measurements on the extracted comparator and
mux and the other cells' schematics; bench model at typical without
mismatch samples on commit 9f17522, 779 CPU s, the second column a hand
calculation on its blocks). Training ended in run at boost 13, h1 code
16 and all four trims at 32, in 93,936 words.

.. list-table::
   :header-rows: 1

   * - Figure
     - With the half-gaps
     - Half-gaps at zero
   * - Half-gap of even +h1, even -h1, odd +h1, odd -h1 (mV)
     - 4.23, 4.14, 4.10, 4.03
     - 0
   * - Budget eye at the eye's centre (mVppd)
     - 145.35
     - 152.66
   * - Timing margin (UI)
     - 0.679
     - 0.705

On the same blocks the stored trims of all sixteen boost codes leave
-1.55 to +0.79 mV about each comparator's centre, where the walk with one
crossing left -1.54 to +2.66 mV (model, 1 mVrms noise, hand runs of the
logic on commit 371b828 and on commit 884d458).

On a short board trace of 3 dB at 5 GHz the lane was run at typical the
same way (``make lane-short``, hand run on commit efaf7ae, outside CI;
training on the model, then the transistor lane with the extracted
comparator and mux and the other cells' schematics, 256 bits simulated
and 128 compared). It trained to boost 0, h1 code 31, in 52,516 words.
The eye centre lay 10.90 ps after the block decks' phase (clock phase
70.90 ps), with a budget eye of 347.20 mVppd and a timing margin of
0.891 UI, both edges inside the scan. The transistor lane made no error
in 128 bits, with an eye of 306.38 mVppd against an agreement eye of
317.84 mVppd (3.74 %), 17.256 pJ/bit and 19.746 mW in vtt. The make
target exits non-zero, because the run's row lane_vce_held reads
1.4634 V, the held dividers' Vce that the pending list already carries. The
run preceded the 232-bit lane deck and the comparators' memory in the
model.

At this loss every boost code's error-free h1 range covers the whole
DAC (codes 0 to 63) and every common trim shift reaches its rail clean,
so all sixteen codes tie in training. The first, boost 0, is taken, and
h1 sits at the middle of the DAC (about 77.6 mV), well above the first
post-cursor of about 30 mV at the eye centre. The lane stays error-free
with that setting, but its eye is smaller than an h1 at the post-cursor
would give.

The model bench alone ran at typical on three more losses (hand runs
outside CI, 0.5 dB on commit 9b4d15a, the others on commit efaf7ae).
The table gives what each trained to. In all of them and at 3 dB, every
code's budget eye closed inside the phase scan at both ends, also with
the 1.5 and 3 dB blocks' clock phase moved in 5 ps steps over ±50 ps (model,
hand scans of those runs' blocks).

.. list-table::
   :header-rows: 1

   * - Channel
     - Boost, h1 code
     - Training words
     - Centre from the decks' phase (ps)
     - Budget eye (mVppd)
     - Timing margin (UI)
   * - 0.5 dB
     - 0, 31
     - 52,516
     - 22.31
     - 458.53
     - 0.892
   * - 1.5 dB
     - 0, 31
     - 52,516
     - -42.47
     - 414.13
     - 0.883
   * - 6 dB
     - 0, 27
     - 64,296
     - 19.94
     - 236.56
     - 0.848

6.2 Input sensitivity
---------------------

The receiver's sensitivity is given as the least far-end swing into
100 Ohm, on the specification's 14 dB channel, and the most channel loss
at 5 GHz, with the specification's 800 mVppd far end, at which the logic
still trains the link model to an error-free lane, together with the
lane on a channel of 0.5 dB. A point passes where bring-up and training
on the model end in run and the budget eye at the trained codes opens at
some phase (1 mVrms noise and 1 ps rms jitter assumed), the model
bench's own test. ``make sensitivity`` (``benches/sensitivity.py``)
scales the pulses that the lane bench measured at each corner by the
swing, and re-scales the channel in them by its length through the
channel model's SDD21; the front end's reflections stay those of the
measured 14 dB channel, an approximation. It bisects each limit six
times after both ends, so each limit is found to 11.7 mVppd and 0.25 dB,
and lies within one such step beyond the figure given. The table gives
the results (model, on the blocks of the lane bench in the clean-clone CI
run of commit 36d8bf7; 76 points in 575 CPU s on four processes).

.. list-table::
   :header-rows: 1

   * - Corner
     - Least far-end swing at 14 dB (mVppd)
     - Most loss at 800 mVppd (dB)
     - At 0.5 dB: boost, h1 code
     - At 0.5 dB: budget eye (mVppd), timing margin (UI)
   * - typical
     - 85.2
     - 21.0
     - 0, 31
     - 466.8, 0.898
   * - slow
     - 73.4
     - 23.0
     - 0, 31
     - 412.3, 0.897
   * - slow_cold
     - 73.4
     - 21.8
     - 0, 31
     - 501.8, 0.889
   * - fast
     - 108.6
     - 19.2
     - 0, 31
     - 505.8, 0.872

Every point from 0.5 to 10 dB at 800 mVppd trained to an error-free
lane at every corner. At 50 mVppd the logic trained but the budget eye
was closed at every phase, and at 30 dB training ended in its closed-eye
error (error 8) at every corner. The pulses are small-signal responses,
so the sweep does not see the CTLE's compression at large swings.

The transistor lane was run at typical just inside both limits and on
the 0.5 dB channel (``make -j3 lane-sensitivity``, hand runs, the two
channels on commit 6b87fe1 and the weak far end on a18a529, with the
extracted comparator and mux and the other cells' schematics, 232 bits simulated and 128 compared, outside CI). Each run
measures its own blocks on its own far end and channel, trains the logic
on the model and runs the lane deck. The table gives the results.

.. list-table::
   :header-rows: 1

   * - Run
     - Boost, h1 code, words
     - Budget eye (mVppd), timing margin (UI)
     - Errors of 128 bits
     - Lane eye, agreement eye (mVppd)
     - Energy (pJ/bit)
   * - 100 mVppd far end, 14 dB
     - 12, 1, 61,180
     - 1.8, 0.123
     - 0
     - 26.6, 26.4
     - 17.91
   * - 800 mVppd, 20 dB
     - 15, 18, 52,060
     - 27.1, 0.271
     - 0
     - 120.0, 120.7
     - 17.91
   * - 800 mVppd, 0.5 dB
     - 0, 31, 52,516
     - 456.5, 0.899
     - 0
     - 353.4, 373.0
     - 17.91

Every deck of the three ran on its first solver try. Each run ends its
make target in an error, because its rows eye_height_slow (at 100 mVppd,
26.6 mVppd against the 60 that the specification asks at 800 mVppd) and
lane_vce_held (1.4634 V, the held dividers' Vce that the pending list
already carries) are judged against the specification's limits. The
first try at 100 mVppd stopped in its sampling-instant deck (Design
failures, section 30). On the 0.5 dB channel the model's agreement eye
lies 5.5 % above the lane's, against 1.6 to 1.9 % on the 14 dB channel.

7 Verification
==============

The lane bench (``benches/lane.py lane``, run by ``signoff`` as bench
lane) first does all that bench model does at its corner, then runs the
whole transistor lane with PRBS7 from the bench transmitter through the
channel at the trained codes and phase, captures data[31:0] on clk312 and
compares the bits in natural order only. The lane deck runs at reltol
1e-3 with a current tolerance of 10 nA from the thermal nodesets, at
boost 10, h1 code 16 and trims 32, as the separate operating-point deck
does, and a deck that does not run through runs again at reltol 1e-4
(Design failures, section 20). The device voltages are read from the
operating-point deck (section 4.8). The trained codes step in at 20 ps,
before div_reset releases at 0.1 ns. The eye is sampled on the CTLE output at
each comparator's sampling instant, against the selected comparator's
threshold at the trained codes. Energy is the mean power of vcc and vdd
over the compared words divided by the bit rate; vtt is printed apart.
The bench prints the model's agreement eye over the compared bits beside
the transistor eye. Every deck holds the HBT thermal nodes at zero rise
for its nodeset iterations and integrates by the trapezoidal rule.

The logic bench (``tb/logic.py``) closes the logic's loops around the
model and the C training; its cases are a nominal bring-up with training,
an untrimmable comparator on each side, one just inside the trim range, a
comparator with a half-gap of 7.3 mV whose stored trims must lie within
a code of its band's middle, one whose band reaches code 0 at one boost
code and must end in error 6, a closed eye, clk312 stopped and at 1.5
times its rate, and PRBS7 and PRBS31 errors injected with exact counts. It checks that div_reset is asserted
before start and released before the clock state. The Icarus reset test
(``tb/reset_test.sv``) finds no unknown output after reset, with clk312
running and held.

Four faults, each a patch that ``signoff`` applies to a copy, stand in
``signoff/lane.toml`` and ``signoff/mux.toml``; each first line says that
it is a deliberate test bug. They are listed below with the check that
catches each.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - div_reset_held
     - the sequencer leaves div_reset asserted
     - logic_bench
   * - threshold_bit4_short
     - bit 4 of the threshold DAC gets the eight units of bit 3
     - threshold_monotonic_typical, the threshold bench's reversals at
       typical alone (2 reversals in the CI run of commit 36d8bf7, then
       aimed at threshold_monotonic at all four corners)
   * - trim_sense_reversed
     - each slicer's trim DAC drives inj_p with out_p
     - training_done_typical, the model bench's nominal run at typical,
       whose trim maps are read at the slicer's load nodes: every
       comparator's trim step at code 0 reads +64.0 mV with the fault
       against -63.9 mV without (``tests/test_trim_map_fault.py`` and a
       hand run of its measurement on commit eecdc03), so the walk on the
       model runs to a rail and training ends in error 6
   * - mux_b_pair_crossed
     - the mux script crosses the b pair's collectors onto the output
       buses
     - LVS of ``signoff/mux.toml``

Each fault reruns its row's bench, so the threshold fault aims at an own
row of the threshold bench at typical alone, which runs in about 2.3
minutes, and the trim fault at the model bench's one nominal run, while
threshold_monotonic, trim_range and training_done hold every corner.
trim_sense stays as a static check of each DAC's sense at typical. Aimed at the
model bench and at the threshold bench's four corners they took 5.5 and
6.1 minutes after the rows (CI run of commit 36d8bf7). The layout fault ``mux_b_pair_crossed`` stands in
``signoff/mux.toml`` (section 4.9).

The table below gives each bench's CPU minutes in all beside the plan's
budget, one ngspice thread a run, from the wall time of each run folder
with eight runs on eight cores. The clean-clone CI runs of commits
024145f and 2fbfa17 simulated the schematic, that of b62e934 the
extracted comparator and mux, with the offset figures read at the centre
of two flips (section 4.7), and that of d2bee11 the extracted comparator
with its neutralised track pair. The run of d2bee11 took 3565 s in all
(59 minutes) and 395.9 CPU minutes, as ``make check`` prints them, with
the cells' configurations running beside the lane's. The run of 36d8bf7,
the first with the flow in CI, took 3725 s (62 minutes) and 426.9 CPU
minutes: its rows ended 3348 s after the lane's sign-off began, the
flow's run the last but one to end, and its three faults took 368 s more,
two of them on the model bench and on the threshold bench's four
corners. Both faults now aim at rows of the threshold bench at typical
alone, and the model bench at each nominal corner read the lane bench's
block measurement where every input of it was the same. No bench reads
another's files now, and the trim fault aims at the model bench again. The
run of 1b483d4, with those changes, took 2607 s (43 minutes) and 312.0
CPU minutes: its rows ended 2470 s after the lane's sign-off began and
its faults 129 s later, with the same figures. The run of 2b4b419, whose
change since was documents alone, took 3032 s and 366.3 CPU minutes
(offset bench 171.4, lane 85.1, model 53.8), so the same code's cost
varies by about a sixth from run to run. That of b62e934
took 3293 s and 388.6 CPU minutes, that of 2fbfa17 2880 s, that of
024145f 5582 s, against the plan's 60 minutes. With eight runs on eight
cores each run costs about 1.4 times its CPU time alone (Design failures,
section 27).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes, budget
     - CI run of 024145f
     - CI run of 2fbfa17
     - CI run of b62e934
     - CI run of d2bee11
     - CI run of 36d8bf7
     - CI run of 1b483d4
     - CI run of eecdc03, a machine of half the core speed, bench_cpu_s of each run
   * - lane (blocks, training, lane deck)
     - 4
     - 100
     - 167.5
     - 66.4
     - 87.6
     - 87.4
     - 97.1
     - 77.1
     - 188.8
   * - model, plain and 8 mismatch samples
     - 12
     - 65
     - 85.1
     - 58.6
     - 74.8
     - 87.9
     - 90.0
     - 48.2, the four nominal corners reading the lane bench's blocks
     - 108.0, 8 samples and one nominal run at typical
   * - offset, 8 samples
     - 32
     - 120
     - 287.6
     - 138.6
     - 180.0
     - 172.7
     - 183.0
     - 139.1
     - 303.9
   * - threshold, ctle, loop and logic (the earlier runs: threshold,
       ctle, loop and supplies)
     - 13 (44)
     - 30
     - 45.3
     - 28.3
     - 31.3
     - 31.9
     - 32.4
     - 27.1
     - 66.2 (threshold 21.0, loop 44.1, logic 1.1; the ctle deck not measured)
   * - faults
     - 3
     - 20
     - not read; 352 s of wall time
     - not read; 214 s of wall time
     - not read; 273 s of wall time
     - not read; 304 s of wall time
     - not read; 368 s of wall time
     - not read; 129 s of wall time
     - 18.2; 812 s of wall time
   * - flow (the stock OpenROAD flow on the logic)
     - 1
     - 15, with logic, reset, build and tests
     - not run
     - not run
     - not run
     - not run
     - 7.5 minutes of wall time on four threads; 17.9 CPU minutes in a
       hand run on the same commit
     - 6.5 minutes of wall time on four threads
     - 40.6

In the run of b62e934 the lane deck simulated 232 bits to compare 128,
and its four corners took 78.6 CPU minutes in ngspice (1148 to 1245 CPU s
a corner, blocks, training and lane deck). The offset bench's ngspice took
171.0 CPU minutes, 220 to 530 s a run, against 526 to 1000 s a run in a
clean-clone run of commit ebcf4e2 before its settling deck was shortened
and its decks relaxed past the clock's first edges (Design failures,
section 26). In the run of d2bee11 the offset bench's ngspice took 162.8
CPU minutes, and the lane and model benches' threshold table no longer
runs the memory window (section 27). Both the offset bench and CI as a
whole stay over their budgets of 120 and 250 CPU minutes, as offset-cost
and ci-cost in ``signoff/pending``, after three recorded attempts on the
latter.

Every deck takes a current tolerance of 1 nA and a voltage tolerance of
10 uV; at 0.1 nA and 1 uV a self-heated npn13G2's base current and
thermal node stalled Newton, so the slow lane found no operating point at
reltol 1e-3 and half of each clocked offset deck went to gmin stepping
(Design failures, section 20). The lane's operating-point deck and lane
deck run at reltol 1e-3 with 10 nA, falling back to 1e-4. The offset
bench's clocked decks solve their operating point and first nanosecond
at 1e-4 and run on at 1e-3, falling back to 3e-4 and then to 1e-4
throughout where that stops. The plan's DAC maps from DC points failed
as DC sweeps (section 15), so the maps stay held-clock transients.

ngspice's devices are silent in transient, so the lane shows no random
error rate, and its bit count proves no low error rate.

The rows of the specification that are not met or not built yet are
listed in ``signoff/pending`` with their reasons, and every run of
``make check`` prints that list.

8 Plots
=======

The plots below are drawn by committed scripts from the runs named; each
is a small PNG in ``doc/plots/``. ``make plots`` redraws all but the
channel's from the last ``signoff run signoff/lane.toml``. The table lists
them with their scripts and runs.

.. list-table::
   :header-rows: 1

   * - Plot
     - Drawn by
     - From
   * - ``channel_loss.png``: SDD21 of the board channel
     - ``channel/generate.py --plot``
     - the channel model and its netlist in ngspice
   * - ``lane_eye_typical.png`` and ``lane_eye_slow.png``: CTLE output at
       the comparators folded on the clock, transistor lane against the
       link model's noiseless waveform, trained codes
     - ``make plots`` (``benches/plot_eye.py``)
     - bench lane at typical and at slow, clean-clone CI run of commit
       36d8bf7 (extracted comparator and mux, and model)
   * - ``bathtub_typical.png``: the model's estimated error rate against
       the sampling phase about the trained phase, 1 mVrms noise and 1 ps
       rms jitter assumed
     - ``make plots`` (``benches/plot_model.py``)
     - bench lane at typical, clean-clone CI run of commit 36d8bf7 (model)
   * - ``training_typical.png``: each boost's error-free h1 range and the
       h1 codes of its widest error-free trim shift, and the codes chosen
     - ``make plots`` (``benches/plot_model.py``)
     - bench lane at typical, clean-clone CI run of commit 36d8bf7 (model)
   * - ``offset_histogram.png``: raw offsets at code 32 over 64 samples
       at slow and at typical
     - ``make offset-sweep-64`` (``benches/offset_sweep.py``)
     - hand run on commit 0c4a4ca (extracted comparator and mux)
   * - ``comparator_layout.png`` and ``mux_layout.png``: the drawn cells
     - ``make plots`` (``layout/plot_layout.py``)
     - ``make layouts`` of commit 36d8bf7 in its clean-clone CI run
   * - ``logic_layout.png``: the routed logic
     - ``make plots`` (``layout/plot_layout.py``)
     - bench flow, clean-clone CI run of commit 36d8bf7

.. image:: plots/channel_loss.png

SDD21 of the channel model and of its netlist in ngspice, 14.0 dB down at
5 GHz.

.. image:: plots/lane_eye_typical.png

Eye at typical, 226.0 mVppd at the selected comparator's input
(schematic leaf cells with the extracted comparator and mux, bench lane,
clean-clone CI run of commit 36d8bf7).

.. image:: plots/lane_eye_slow.png

Eye at slow, 202.6 mVppd (same cells, bench lane at slow, clean-clone CI
run of commit 36d8bf7).

.. image:: plots/bathtub_typical.png

The model's estimated error rate against the sampling phase at typical,
1 mVrms noise and 1 ps rms jitter assumed (model, bench lane at typical,
clean-clone CI run of commit 36d8bf7).

.. image:: plots/training_typical.png

The training at typical (model and RTL, bench lane at typical, clean-clone
CI run of commit 36d8bf7).

.. image:: plots/comparator_layout.png

The drawn comparator (``make layouts``, clean-clone CI run of commit
36d8bf7).

.. image:: plots/mux_layout.png

The drawn mux (same run).

.. image:: plots/logic_layout.png

The routed logic (bench flow, clean-clone CI run of commit 36d8bf7).
