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
     - 800 mVppd, 50 Ohm source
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
       code 32 is no offset
   * - cal
     - in
     - CMOS
     - shorts rx_p to rx_n behind the termination
   * - force, force_sel0, force_sel1
     - in
     - CMOS
     - force the even (force_sel0) and odd (force_sel1) mux to its +h1
       comparator when 1, to its -h1 comparator when 0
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

The lane's figures come from bench lane at typical (``signoff sim
signoff/lane.toml lane --corner typical``), on the schematic with
estimated wire loads and no mismatch, with boost 10, h1 code 16, every trim
at 32 and the clock's rising edge 60 ps after a transmitter bit edge. The
table lists them with the limits of the specification.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source
   * - PRBS7 errors, pads and channel
     - 0 of 256 bits
     - 0, 127 bits or more
     - schematic, typical
   * - Eye height at the selected comparator's input
     - 174.8 mVppd
     - 60 at slow, extracted
     - schematic, typical
   * - Energy, vcc and vdd
     - 16.30 pJ/bit
     - 20 at typical
     - schematic, typical
   * - Termination power, vtt
     - 19.0 mW
     -
     - schematic, typical
   * - Thresholds at h1 code 16 (even +, even -, odd +, odd -)
     - 45.2, -38.5, 42.0, -40.6 mV
     -
     - schematic, typical
   * - Sampling instants after the pin crossing
     - -4.7, -3.6, -3.9, -5.3 ps
     -
     - schematic, typical
   * - Shift from the bench's phase to the eye centre
     - -14 ps
     -
     - schematic, typical

A negative sampling instant means that the data step must reach the
comparator input that long before the clock crosses at the pins: the
clock path is shorter than the comparator's preamp. The eye is plotted in
``doc/plots/lane_eye_typical.png``, made by ``benches/plot_eye.py`` from
the same run.

4 Blocks
========

The leaf cells are xschem schematics, simulated at schematic level with
estimated wire loads. The figures below come from the block decks in
``benches/blocks/`` run with ngspice at the corner named, on the schematic;
none is from an extracted layout.

4.1 Termination and CTLE
------------------------

The CTLE is four binary-weighted slices that share one pair of 50 Ohm rppd
loads. Each slice has a flat HBT pair and a peaked pair whose emitter
resistors are shunted by a MIM capacitor, both degenerated in inverse
proportion to the slice's current, and a boost bit steers the slice's
whole tail to one pair or the other through a PMOS switch pair feeding
diode mirrors. Every slice therefore has the same linear range, and the
DC gain is the same at every code. The table gives the figures of
``ctle_ac.sp`` (pad to CTLE output, 80 fF per side) on the present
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
     - 0.00
     - 7.32
     - < 0.001
     - 0.37
   * - slow
     - -3.91
     - -0.06
     - 7.82
     - < 0.001
     - 0.41

slow_cold and fast were run only before an npn follower was added to
drive the cascode gate line: 8.21 and 6.48 dB of boost at code 15, with
no DC spread. The deck is a block deck and not yet a bench of the
sign-off configuration, so the CTLE rows stay pending.
The cal switch (``term_cal.sp``) is 41 Ohm on at typical and isolates the
two pads by 60.6 dB at 1 GHz when off. The pad node is about 275 fF per
side with the switch, more than the 200 fF of pad and ESD alone.

4.2 DFE slice
-------------

Each comparator is a degenerated HBT preamp whose load nodes take the
threshold and trim currents, followed by a clocked HBT latch. The DAC unit
current is a Vbe across an rppd resistor that copies the preamp's
degeneration, so the input-referred step tracks the resistor corner. The
table gives the figures of ``comparator_threshold.sp`` as it was run with
a symmetric input (the committed deck sweeps one input and has not been
run since).

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold step min / mean / max (mV)
     - Range at code 63 (mV)
     - Trim step (mV)
     - Trim at codes 0 and 63 (mV)
   * - typical
     - 2.37 / 2.46 / 2.52
     - 154.9
     - 2.04
     - -65.3, +63.1
   * - slow
     - 2.02 / 2.13 / 2.23
     - 134.2
     - 1.78
     - -56.8, +55.0
   * - fast
     - 2.72 / 2.76 / 2.77
     - 173.6
     - 2.27
     - -72.7, +70.3

``dfe_loop.sp`` runs both halves on a pattern whose bit after each
transition lies between the thresholds (h1 of 40 mV): 0 wrong decisions of
64 at typical and slow, with a worst loop delay of 33.5 ps (typical) and
44.2 ps (slow) from the clock edge to the other half's select. Its
operating point does not converge at slow_cold or fast, so those corners
were not run.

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

5 Verification
==============

The lane bench (``benches/lane.py``, run by ``signoff`` as bench lane) first
measures, on the same cells and at the same corner, the threshold of each
comparator at the lane's codes (slow ramps at the pad with the clock held)
and each comparator's sampling instant (data steps swept across the clock
edges). It then runs the whole transistor lane with PRBS7 from the bench
transmitter through the channel, captures data[31:0] on clk312 and
compares the bits in natural order only. The eye is sampled on the CTLE
output at each comparator's sampling instant, against the selected
comparator's threshold. Energy is the mean power of vcc and vdd over the
compared words divided by the bit rate; vtt is printed apart.

ngspice's devices are silent in transient, so the lane shows no random
error rate, and its bit count proves no low error rate.

The rows of the specification that are not met or not built yet are
listed in ``signoff/pending`` with their reasons, and every run of
``make check`` prints that list.
