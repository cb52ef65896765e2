.. ------------------------------------------------------------------
.. failures.rst: design failures met, their causes and fixes
.. ------------------------------------------------------------------

===============
Design failures
===============

Each failure met while the lane was designed is kept here with its cause
and its fix. Figures are from the schematic at the corner named.

1 Front end
===========

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - An idle CTLE tail saw about 1.9 V across its lv NMOS at fast.
     - With its slice steered away, a pair's emitters float near one Vbe
       below its base, high above the tail.
     - An hv NMOS cascode, its gate at 0.6 vcc from an rppd divider, sits
       over every lv tail. The idle tail now sees 1.02 V at most (fast).
   * - hv NMOS tails left no room for the steering PMOS at vdd = 1.14 V.
     - An hv NMOS needs 0.93 to 0.99 V of gate drive at 5 uA/um.
     - lv tails under the hv cascode.
   * - The CTLE tails ran 12 % high, with the output common mode at
       vcc - 0.169 V.
     - The tails sit at a higher Vds than their mirror diodes.
     - The steering reference was cut to 9/20 of nbias's copy, for
       vcc - 0.155 V.
   * - The first CTLE sizing gave -7.4 dB of DC gain.
     - 1.5 kOhm emitter legs over-degenerated the pairs for 0.06 dB of
       compression.
     - 845 Ohm legs (weight 1) give -3.5 dB of DC gain and 0.39 dB of
       compression at 750 mVppd (typical).
   * - The CTLE's cascode line took tens of ns to settle from a step.
     - A 12 kOhm divider fed about 1.5 pF of hv cascode gates.
     - An npn follower drives the line from a 0.94 vcc divider; it settles
       in 0.3 ns.

   * - rsil peaked legs against rppd flat legs spread the CTLE's DC gain
       by 1.62 dB at slow (scratch netlist, ctle bench).
     - rsil runs 41 % high at slow against 10 % for rppd.
     - Every leg, flat and peaked, is 420 Ohm of rppd at the emitter and
       420 Ohm of rsil towards the tail: spread under 1e-5 dB at every
       corner.
   * - All-rsil legs moved the DC gain from -5.53 dB (slow) to -1.77 dB
       (fast), with 0.76 dB of compression at fast.
     - The degeneration follows rsil while the loads follow rppd.
     - Half rsil, half rppd: -4.76 to -2.48 dB and 0.50 dB.
   * - With rsil at the emitter end the flat pair's boost rose to
       0.116 dB at fast.
     - rsil's 4 fF at each end sat on the emitter.
     - The rppd half sits at the emitter: 0.073 dB.
   * - The cal switch added 76 fF to each pad (275 fF against 198 fF).
     - It was sized for 41 Ohm, while the far end idles during
       calibration.
     - A 32 um hv PMOS: 147 to 294 Ohm over corners, 211 to 217 fF per
       side.
   * - The term_cal deck ran every corner at typical supplies and 27 C.
     - Its own .param vdd/vcc and .temp lines overrode the corner.
     - It takes its models, corner and cell from signoff.

2 Clocking and CML demultiplexers
=================================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first clock receiver's tails drew 1.9 and 2.7 mA, and the
       second tail's Vds fell to 0.30 V at slow_cold.
     - The tails ran at 12.5 uA/um at their Vds, not the 10 uA/um of the
       bias diode.
     - Tails of 110 and 150 um.
   * - A CML latch with a 0.5 mA tail had 16.5 ps of setup and 18.5 ps
       from clock to output.
     - Too little current for the latch's load at 5 GHz.
     - A 0.6 mA tail; only the followers dropped, from 0.25 to 0.2 mA.
   * - Clocking both first-level demuxes from one divider phase left the
       even half 17 % of its UI as margin (typical).
     - The two halves' data change 100 ps apart, and one clock phase
       cannot sit in the middle of both.
     - The even half's demux is clocked a quarter period later, through a
       phase latch and a delay latch on the 5 GHz clock: 30.6 % at
       typical, 27.0 % at fast.

3 CMOS back end
===============

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - cml2cmos's duty cycle fell to 37 % at ss with vcc 2.625 V, vdd
       1.14 V and 105 C.
     - The mirrored side rose through its mirror but fell directly, and the
       pair ran in triode with its gates at up to 1.12 V.
     - A divider ratio of 0.56 in place of 0.60, and a minimum-size
       cross-coupled keeper between the middle inverters: 48.9 to 54.2 %
       over corners and split supplies.
   * - 9 of 120 bits wrong through the TSPC chain at typical.
     - A local clock buffer in each demux and a buffer chain in the divider
       put the demux clock about 730 ps after ck125, so the first level
       sampled 130 ps after its data changed.
     - The demux latches are clocked directly, and the divider drives its
       output from parallel latches: ck125 to ck625 is 207 ps.
   * - The lane had no DC operating point.
     - The dividers have no reset, so their outputs float at DC, and the
       demuxes clocked from them cannot settle.
     - A weak keeper (0.15/1 um) on q in tspc_latch; the operating point
       converges with dynamic gmin stepping.
   * - The second TSPC divider divided by four at the slow corner.
     - One master had to charge six slave inputs, so its output rose in
       1.49 ns.
     - Six master-slave pairs in parallel with every node shared: 0.28 ns.

4 DFE slice
===========

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The DAC unit current ran 13 % high, with its sinks in triode.
     - The hv mirror PMOS (4/1 um) needed Vsg = 1.25 V, which left the
       cascode sources at 0.19 to 0.34 V.
     - A 16/0.5 um mirror PMOS and a resized reference resistor.
   * - The loop bench stopped at its first time step.
     - The load latch's clock base was tied to vcc and saturated its clock
       transistor.
     - The clock at L2 levels.
   * - The loop delay could not be read on the real mux output.
     - The select arrived before the tracking comparators had swung the
       output, so the output never crossed on a select change.
     - The loop bench drives one half with short excursions around its
       own clock edges and rests the input at zero otherwise, so the other
       half's comparators sit either side of zero and its mux output moves
       only through the select.
   * - The threshold bench's DC sweep failed Newton on about a third of
       the codes, and took 347 s at slow.
     - A whole code bit changed in one step.
     - The code bits move in 24 small steps between codes.
   * - A comparator's threshold moved by 2.5 mV after it held +50 mV for
       20 ns, and decayed over about 10 ns.
     - npn13G2 heats itself; the thresholds keep a thermal memory.
     - None in the circuit; the benches measure from DC points or after a
       settled clocked run, and the lane bench's ramp thresholds carry it
       (section 9).
   * - A forcing pair of the mux floated while force was off.
     - Nothing held its bases.
     - NOR gating holds both forcing bases low when force is off, with a
       pull-down on their emitter node.

5 Lane testbench
================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The threshold deck, a DC sweep at the pad, stalled in gmin stepping
       at every step.
     - The dividers' and demuxes' latches make the operating point hard to
       find again at each step.
     - Slow ramps in a transient, one rising and one falling for each
       half, averaged so that the path delay cancels.
   * - A transient started from zero (uic) left the CTLE without current
       for tens of ns.
     - The PSP models do not take their gate charge from .ic, so nbias and
       the CTLE's cascode line collapsed onto the tail gates at the first
       step and recharged through their filters.
     - Every deck starts from an operating point, which converges once the
       TSPC latches hold their outputs with a keeper.
   * - 29 of 256 bits wrong at typical, all on data[0:7] and data[16:23],
       each one the bit eight places earlier.
     - The first TSPC level sampled its inputs at their transitions: its
       clock came from the same 1.25 GHz edge that launches the CML demux.
     - The CMOS clock is taken from the opposite crossing of the 1.25 GHz
       clock, half a bit later.
   * - The lane's operating point does not converge at slow and fast
       (timestep too small at the initial point of the transient operating
       point), the front-end decks fail at fast too, and at slow_cold the
       threshold deck stops with a too small timestep while its held clock
       changes over. ngspice names the CTLE's cascode follower, and with
       the earlier resistive cascode line a clock_rx follower or a CTLE
       input transistor.
     - Three causes, found apart (section 6).
     - Fixed by the three fixes of section 6.
   * - The behavioural stand-in of the lane test gave 9 errors on odd
       positions of its first compared word.
     - Its word register loaded on the same event time as the odd stages
       shifted, so the order of the two events decided which sample it
       took.
     - The load waits 50 ps after that edge.

6 Corners
=========

The lane and its decks now find an operating point and run at typical,
slow, slow_cold and fast. The failures met on the way are below; the
runs named are schematic runs of the lane bench's decks.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - At fast the front-end deck printed "The temperature limiting
       function received NaN" at its first iteration, then gmin stepping,
       source stepping and the transient operating point failed. A deck of
       five devices (the CTLE's cascode follower, one input transistor, its
       leg, its cascode and its tail) repeats it at -20 C, with hbt_typ too.
     - At the junction-initialisation iteration every HBT starts at its
       critical Vbe while the MOS tails and cascodes under it are still
       off, so the emitter node sees little more than gmin. The first
       linear solve puts a power far beyond any real one into the input
       transistor's thermal node, which overflows at -20 C and poisons the
       later steps. A nodeset on that thermal node alone, or on the
       cascode line or the emitter node, removes it.
     - Every deck holds each HBT thermal node at zero rise by a nodeset
       (``benches/netlist.py`` walks the hierarchy). The nodesets act only
       during the nodeset iterations; the operating point is then solved
       free. The front-end deck at fast converges and its thresholds run.
   * - With the nodesets, the fast front-end deck stopped at 177 ps on a
       too small timestep at a clock_rx follower.
     - Gear integration at reltol 1e-3 (seen also at slow_cold and at
       typical with vcc 2.325 V).
     - Trapezoidal integration in every deck, chosen once: the fast and
       slow_cold front-end decks run through with it.
   * - With the nodesets and trap, the whole lane still had no operating
       point at slow (gmin stepping ran and did not finish).
     - The CML and TSPC dividers have no defined state at DC: every
       divider and the demuxes behind it have two solutions.
     - A div_reset port holds every divider: a sink (cml_reset) holds the
       slave output of each CML divider low with its clock running, which
       leaves the 1.25 GHz clock and so the CMOS clocks at rest high, and a
       pull-down (tspc_reset) holds each TSPC divider's master node low.
       The whole lane's operating point converges at all four corners.
   * - The first reset sink (4 um hv switch) did not hold the divider at
       slow or typical; the divider kept toggling at 2.5 GHz.
     - With a 1.14 V gate the 4 um hv switch sinks less than the latch's
       0.6 mA tail.
     - A 40 um switch. It holds the slave output at -0.18 V differential or
       lower at slow with the 5 GHz clock running.
   * - With a one-square resistor in the sink, the front-end deck with its
       clock held still had no transient operating point at typical
       (xdivide1.xslave.xq4).
     - The strong switch pulled the held latch's output far below the
       hold pair's base, deep into saturation.
     - Three squares limit the pull, and the front-end decks, whose
       divider is only a load, keep div_reset low. The lane deck releases
       it 0.1 ns after its start, as the sequencer would.

7 Simulation cost
=================

The lane deck is held to 1 CPU second a simulated bit. The attempts
below were run at typical on the schematic, with the machine loaded by
about eight single-thread runs on eight cores; none meets the figure, and
the item stands in ``signoff/pending`` with the best one.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Result
     - Cause of the remaining cost
   * - 1. The divider reset lets the deck start clean, and the deck is cut
       from 400 to 256 bits (3 words skipped for the 3.2 ns channel flight
       and pipeline fill, 128 bits compared).
     - 951 CPU s for 256 bits, 3.72 s a bit; the bench as a whole took
       1117 CPU s (lane bench at typical, fixed codes). The same deck at
       slow took 954 s.
     - About 3400 devices are evaluated at every time step, and 60 % of
       them are the TSPC back end (24 demultiplexers and two dividers of
       twelve-transistor latches), which switches at 625 and 312 MHz but
       is evaluated at the 5 GHz steps.
   * - 2. KLU in place of Sparse 1.3 (op and 3 ns of the lane deck).
     - About 9 % faster; the operating point converged at typical.
     - Not taken: an HBT operating point can fail under KLU, and 9 %
       does not change the verdict.
   * - 3. Gear in place of trapezoidal integration (op and 2 ns).
     - 266 s against 251 s: no gain.
     - Both take steps of about a picosecond on the 5 GHz clock edges.

With the model's block measurements and training before its deck, and
the operating point solved apart, the lane bench took 25 to 31 CPU
minutes a corner in the CI run of commit b5fd811 (lane decks 4.7 to 5.7
CPU s a simulated bit), and that CI run as a whole far more than 30
minutes on 8 cores. In the CI run of commit fe7ea64 the lane bench took
27 to 37 CPU minutes a corner (lane decks 4.3 to 5.3 CPU s a simulated
bit).

The offset bench is held by the plan to 32 CPU minutes for its 32 runs.
The attempts below ran at every corner with 8 samples; the item stands
in ``signoff/pending`` as offset-cost.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Result
     - Why it was left
   * - 1. The plan's method: held-clock thresholds, the walk on them, one
       clocked check at the worst code.
     - 39 to 111 CPU s a run (32 hand runs, with the trim sense still
       reversed).
     - The check read 9.9 mV of residual at slow against the walk's
       1.7 mV: the held clock leaves out what the clocked comparator adds.
   * - 2. One clocked run through a window about each comparator's
       held-clock threshold, in turn.
     - 155 to 242 CPU s a run at slow (8 hand runs).
     - The later windows read up to 6 mV off through the pairs'
       self-heating history.
   * - 3. One clocked run a comparator, each from its own window's
       operating point.
     - 149 to 363 CPU s a run, 108 CPU minutes in all (CI run of commit
       b5fd811); residual 6.9 mV at most, met.
     - Taken; the cost stays pending.

8 Supplies apart and crossed corners
====================================

The cells that cross between the supplies run in
``signoff/supplies.toml``. Each block's shortest deck was also run once,
outside CI, at the crossings the specification's ranges allow: ss with
wcs passives at -20 C and both supplies low (the locked slow_cold corner),
ff with bcs passives at 105 C with both supplies low, wcs passives with
ff MOS and hbt_bcs at 27 C, and bcs passives with ss MOS and hbt_wcs at
27 C. The clock receiver and dividers, cml2cmos, the TSPC chain (120 bits,
no error) and term met their needs at every crossing. The first CML
demultiplexer's deck found every sampling instant, but its margin was not
computed there. The CTLE, the first DFE loop deck and, on the balanced
slicers, the threshold bench failed as below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The supplies deck of cml2cmos had no operating point at fs, vcc
       2.375 V, vdd 1.26 V and 105 C.
     - Its cml_div2 and tspc_div2 load had div_reset tied low, so the
       operating point had no single solution.
     - The deck holds div_reset for the operating point and releases it
       at 0.5 ns, as the lane does.
   * - The CTLE's boost at code 15 is 5.90 dB with bcs passives, ss MOS
       and hbt_wcs at 27 C (ctle_ac.sp).
     - The bcs passives move the peaked pairs' zero up: with only the
       resistors back at typical the boost is 6.65 dB, with only the
       capacitors 6.39 dB, with only the HBTs 6.06 dB.
     - Open. A larger peaking capacitor moves every code and the slow
       corner's rows; the boost row binds at slow, where it is met. The
       case is listed in ``signoff/pending``.
   * - Bench threshold on the balanced slicers, run by hand at the
       crossings, met its rows at ff with bcs passives, 105 C and both
       supplies low (floor 0.70 mV) and with wcs passives, ff MOS and
       hbt_bcs at 27 C (0.72 mV), but with bcs passives, ss MOS and hbt_wcs
       at 27 C the floor at h1 code 0 is 2.34 mV against 2 mV: the even
       +h1 comparator flips at +3.6 mV rising and +1.1 mV falling.
     - Not found. There the even half's comparators sit at +2.34 and
       -1.92 mV and the odd half's at -0.51 and -0.76 mV; at the locked
       corners all four lie within 1 mV (CI run of commit fe7ea64).
     - Open, listed in ``signoff/pending`` (crossed-threshold-floor).
   * - dfe_loop.sp has no operating point at ff with bcs passives, 105 C
       and both supplies low.
     - It depends on the rppd sheet at bcs and on the clock's start; no
       change of the deck's start worked at every corner. The deck stood
       in for clock_rx with a buffer of its own and had no thermal
       nodesets.
     - The deck is removed: bench loop wires the DFE halves behind
       clock_rx with the thermal nodesets of every deck. Run by hand at
       that crossing it found an operating point, a loop delay of
       32.85 ps and 0 wrong decisions of 80 on the loop pattern.

9 Thresholds by ramps
=====================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The lane bench's thresholds at h1 code 16 with nominal devices,
       +45.2/-38.5 mV (even) and +42.0/-40.6 mV (odd) at typical, are off
       centre by 3.4 and 0.7 mV.
     - The comparators' track and input pairs heat themselves, with a
       thermal time constant of about 11 ns in ngspice, and the 6 ns
       ramps read that lag. A reversed ramp flips the sign, 24 ns ramps
       give 0.9 and 0.04 mV, self-heating off gives -0.04 mV, and DC
       points with the clock held give -0.03 mV in both halves.
     - The lane bench no longer reads ramps: its eye is measured against
       the threshold bench's tables (section 12). Clocked, the thresholds
       still held 1 to 3 mV of offset with nominal devices, whose source
       section 14 gives.
   * - The lane bench's threshold deck stopped at 120 ps at fast on a too
       small timestep at the CTLE's cascode follower, with the rsil legs.
     - Its 10 ps step ceiling.
     - The 5 ps ceiling of the other decks.

10 Trim and select senses
=========================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every offset walk ran to a rail in 32 hand runs of the offset bench
       (four corners, eight mismatch samples): residual 74 to 107 mV, trim
       range 0 mV.
     - The trim DAC steers each set bit's current to out_p, which
       dfe_half wired to inj_p, so a higher code raised the comparator's
       threshold; the logic walks up for more ones, and the register model
       and the link model take the same sense.
     - dfe_half wires each trim DAC's out_p to inj_n. The offset bench at
       typical then gave 2.0 to 6.7 mV of residual and 60.5 to 63.0 mV of
       trim range over its eight samples, no rail. The slip is kept as the
       fault trim_sense_reversed.
   * - The mux selected its +h1 comparator with force_sel = 1, while the
       logic, the register model and the link model drove 0 for +h1.
     - Two conventions: the mux follows the previous decision, where a 1
       selects +h1; the model took force_sel as "use -h1".
     - The logic (map: even half 1, odd half 0; offset: the inverse of the
       comparator's low bit), the register model, the link model and the
       offset bench's clocked check now drive 1 for +h1.
   * - The threshold bench keeps its own copy of the comparator's wiring,
       which still runs each trim DAC's out_p to inj_p. Swapped to the
       lane's wiring, it stopped at slow: a clocked decision did not
       regenerate past 55.7 mV; the floor at slow_cold rose from 1.22 to
       1.92 mV (hand runs at the four corners).
     - The held-clock thresholds moved by under 0.1 mV, but the clocked
       ones of the even half by up to 2.1 mV (section 14), and at slow a
       decision near the threshold had not regenerated at its read.
     - The bench now instantiates the slicers of dfe_half (section 14),
       and a decision that has not regenerated at its read is taken as
       lying at the threshold.

11 Offset bench
===============

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The clocked check at the worst boost code read up to 9.9 mV of
       residual at slow (sample 2) where the walk on held-clock thresholds
       left 1.7 mV; at typical the two differed by up to 5.9 mV.
     - With the clock held in track, the threshold leaves out the latch's
       own offset, which a clocked comparator carries and the logic's
       clocked walk trims: the clocked thresholds at code 32 lie -12 to
       +15 mV from the held ones at slow (CI run of commit 8b9ea64).
     - One clocked run a comparator ramps through a 24 mV window about its
       held-clock threshold at code 32 and reads where its decisions flip,
       to 2 mV; the trim curve is moved to that threshold before the walk.
       A window that does not flip is followed by the next one, and the
       two bracket the flip. Worst residual after the fix: 4.9 mV at slow
       against 9.9 mV. A first version put the four windows in one run;
       its later windows read up to 6 mV off, because the pairs'
       self-heating keeps the history of inputs far from their threshold,
       so each comparator now starts from its own window.
   * - After that fix the clocked check still reads up to 4.6 mV more
       residual than the walk predicts for some samples (fast, sample 4:
       6.9 against 2.2 mV, at boost 11 with the trim near 32), and up to
       5.6 mV more with the shared levels' draws (slow_cold, sample 7: 7.5
       against 1.9 mV; CI run of commit fe7ea64).
     - Not found. The check runs at the worst boost code, the windows at
       boost 0, and both start from an operating point with the clock
       held; the comparators' thermal state differs from a calibration
       that runs for microseconds.
     - Open; the row offset_residual is met at every corner with the
       check's figure, the stretch row of 4 mV is not.
   * - With the shared levels and the balance cascodes, whose devices
       take mismatch draws of their own, the clocked check read 9.87 and
       9.98 mV at slow (samples 2 and 5) where the walk predicted 1.7 and
       1.8 mV, and 9.88 and 9.89 mV in two other draws of the netlist:
       offset_residual missed (hand runs of bench offset at slow).
     - The check's first ramp decided 1 from its first decision and the
       moved ramp 0 all along, up to the first one's start: each run's
       first decisions hold the comparator's state at its operating point,
       and the two runs bracketed a flip that lies in neither. One run from
       24 mV lower found the flip 4.8 mV below the prediction, and its
       reverse ramp 3.8 mV lower again.
     - A ramp that does not flip is followed by one run that starts 16 mV
       lower (or ends 16 mV higher) and crosses the first ramp's range at
       the same step; no two runs are combined.
   * - One draw's held-clock decks stopped on a too small timestep at
       slow: at 35 ps in the clock receiver, and at 20 ns at the CTLE's
       cascode follower, there also at reltol 1e-4.
     - The step control of the gear integrator at its 5 ns step ceiling.
     - The held-clock decks try reltol 1e-4 after a failure, and then a
       1 ns step ceiling besides, which ran that deck through (hand runs).
   * - With the shared levels' draws, the clocked window runs of three
       samples (typical 7, slow_cold 2 and 6) found no operating point with
       any of the three tries: gmin and source stepping and the transient
       operating point failed at the CTLE's cascode follower (CI run of
       commit c689575).
     - Not found beyond the starting state: at the operating point ck_p
       is low, which latches the even half's comparators and tracks the
       odd half's, and the same decks converge with those roles swapped.
     - A fourth try starts the clock inverted, which moves every edge by
       half a period and holds the other half; all three decks then ran
       through (hand runs).
   * - The clocked check of typical sample 1 found no operating point: a
       NaN in an HBT's thermal limiter during gmin stepping.
     - Gmin stepping from the start, which the other decks need, led the
       solve there; direct Newton converged.
     - A clocked deck that finds no operating point by gmin stepping runs
       again with direct Newton first, and both logs are kept.
   * - The clocked window run of typical sample 2 stopped at 0.6 to 1.0 ns
       on a too small timestep at the CTLE's cascode follower, with gmin
       stepping first and with direct Newton first.
     - The trapezoidal step control at reltol 1e-3 there.
     - A third try at reltol 1e-4 runs through (120 CPU s against about
       80); gear with trtol 1 ran through too.

12 Trained lane
===============

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The whole lane found no operating point at slow with the codes
       trained there (boost 14, h1 code 17), after 16 minutes of gmin and
       source stepping. With boost 10, h1 code 16 and trims 32 at the
       operating point it failed the same way, where it had converged
       before the trim DACs' outputs were swapped.
     - Dynamic and true gmin stepping and source stepping all failed at
       reltol 1e-3; at reltol 1e-4 direct Newton converges in about
       90 CPU s, but the whole transient there costs about 1.7 times as
       much (3 ns at typical: 248 against 172 CPU s).
     - The lane bench solves the operating point alone at reltol 1e-4 and
       hands every node voltage to the lane deck as a nodeset; from there
       the deck's own solve converges at 1e-3 (slow, hand run). The
       operating point is also solved at boost 10, h1 code 16 and trims
       32, and the trained codes step in at 20 ps, before div_reset
       releases at 0.1 ns and three words before any bit is compared.
   * - With the shared levels and the balance cascodes, the lane deck at
       slow failed its operating point after 30 minutes of gmin and source
       stepping, from the nodesets of an operating point that had
       converged at reltol 1e-4 (CI run of commit c689575).
     - The nodesets held every HBT's thermal node at its operating-point
       rise. With those nodes at zero rise, as every other deck starts
       them, the same deck converged at reltol 1e-3 by gmin stepping
       (hand run, 0.5 ns of it).
     - The nodesets leave the thermal nodes to the start-up's zero rise,
       and a lane deck that still fails runs again at reltol 1e-4
       throughout.
   * - The fault trim_sense_reversed was not counted in the CI run of
       commit fe7ea64: at slow_cold the model bench's pulse sweeps under
       the fault found no operating point with any of their three tries,
       though at typical, slow and fast the bench ended in
       training_done = 0 (error 6). Without the fault the same sweeps ran
       only at their third try there.
     - Not found beyond the starting state: the held clock puts the even
       half's comparators in track and the odd half's in hold.
     - A fourth try holds the clock the other way round, which swaps the
       halves' loads on the CTLE; all three failing decks then ran through,
       and the model bench under the fault at slow_cold ended in
       training_done = 0, error 6 (hand runs).
   * - The lane bench stopped after its 23-minute deck, building the
       agreement eye's blocks with trim steps of zero.
     - The model's blocks refuse trim steps that do not rise from code 0
       to code 63.
     - The agreement eye's blocks carry the measured trim steps, which it
       does not read. The blocks now take a trim DAC of either sense, so
       that a reversed one reaches the logic, whose calibration reports it
       (fault trim_sense_reversed: error 6).
   * - Five of the model bench's eight mismatch samples at typical
       stopped in the step deck that measures the sampling instants, on a
       too small timestep at the CTLE's cascode follower, 4.3 ns in (CI
       run of commit 8b9ea64), so the stretch rows timing_margin and
       budget_eye had three samples.
     - The trapezoidal step control at reltol 1e-3 there, as in the
       offset bench's clocked decks.
     - A step deck that does not run through runs again at reltol 1e-4:
       sample 3's ran through (190 CPU s, hand run).
   * - The fault trim_sense_reversed was not caught at fast in the CI run
       of commit 8b9ea64: the model bench stopped in its pulse sweeps,
       where an operating point failed gmin stepping, source stepping and
       the transient operating point, before the logic could report the
       rail.
     - The pulse sweeps skip direct Newton (below), and with the trim
       DACs reversed the operating point at boost 8 at fast had no other
       way in.
     - The pulse sweeps, the step deck and the offset bench's clocked
       decks share one set of solver tries; the sweeps try reltol 1e-4
       after gmin stepping. The failing deck ran through at reltol 1e-4
       (58 CPU s) and with direct Newton first (99 CPU s), hand runs.
   * - Two of the model bench's eight mismatch samples at typical (5 and
       8) stopped in the threshold table (CI run of commit b5fd811).
     - The threshold bench's clocked ramp runs 12 mV each way about the
       held-clock threshold at h1 codes 0 and 63, and those samples'
       clocked thresholds lie beyond it, as the offset bench found up to
       15 mV between the two.
     - A ramp that sees no flip moves its centre to its end, 12 mV
       towards the threshold, and the clocked run is repeated, up to three
       rounds. Sample 5's -h1 even comparator decided 1 all along its
       ramp at code 63, down to -180.3 mV. A first move of 18 mV
       overshot: the comparator flips about 2 mV above its threshold on a
       rising ramp and 2 mV below on a falling one, and the moved ramp,
       up to -176.6 mV, saw no flip either (hand run of bench model at
       typical, 8 samples).
   * - The model bench took 7 CPU minutes, 170 s of it in the pulse
       sweeps.
     - Every AC sweep and the operating point before it went to gmin
       stepping after a failed direct Newton solve.
     - The sweeps skip direct Newton and the separate operating points;
       the CTLE's offsets come from the offset bench's DC points with cal
       on, as calibration sees them. In hand runs of the typical deck, 131
       CPU s fell to 86 s without direct Newton and to 72 s without the
       operating points, each alone; both together were not timed apart.

13 DFE pattern
==============

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Bench loop made 6 wrong decisions of 80 at slow_cold on the pattern
       whose bit after each transition lies 20 mV past the threshold: odd
       bits after a 78 mV step.
     - The bench centred each bit on the clock crossing at the dfe_half
       pins, while the comparators sample about 24 ps before that
       crossing (their preamp's delay): the lane, whose phase is trained
       at the eye centre less each comparator's measured sampling delay,
       gives them 24 ps more to track.
     - The bench measures each half's sampling instant with a step deck
       (the mean of its two comparators') and centres every bit there:
       0 wrong decisions at slow_cold, leads -25.2 ps (even) and -23.6 ps
       (odd) (schematic, CI run of commit b5fd811).

14 Shared levels and comparator balance
=======================================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The lane bench's step deck, the model bench's pulse sweeps and the
       offset bench's decks each built the front end from their own copy
       of its wiring, which lacked the 2.5 GHz divider's wire load, and
       the threshold bench its own copy of the comparator with its DACs.
     - The levels of the lane were one netlist, lane.spice, which no bench
       deck could take in part.
     - The levels slicer_plus and slicer_minus, input_stage, front_end and
       first_demux, which the lane and every bench deck instantiate.
   * - On the lane's own slicer wiring, the threshold bench's floor at
       slow was 2.26 mV against 2 mV: clocked thresholds at code 0 of
       -1.67, -2.26, +0.27 and -1.11 mV with nominal devices (hand run of
       bench threshold at slow). The offset bench read 0.8 to 2.8 mV at
       trim code 32, nominal, at typical.
     - The threshold DAC's output cascode loads one of the preamp's two
       load nodes (inj_p of the +h1 comparator, inj_n of the -h1 one),
       the trim DAC's cascodes load both. The latch's common-mode kick
       then moves the two nodes apart. The held-clock thresholds, which
       see no kick, lie within 0.06 mV of zero.
     - A cascode of the same size, held off, loads the other node. The
       floor fell to 0.72, 0.52, 0.70 and 0.99 mV at typical, slow,
       slow_cold and fast, and no code-0 threshold lies beyond 1 mV (hand
       runs of bench threshold, nominal devices).

15 Trim map and the four checks
===============================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The residual row rested on one clocked check and a trim curve drawn
       straight through codes 0, 32 and 63. The check read 7.72 mV at
       typical sample 7 against the curve's 2.09 mV, and the other three
       comparators of each sample were never measured.
     - The straight line leaves out the DAC's steps under mismatch, and
       one check covers one comparator.
     - Each trim DAC is mapped at all 64 codes, and every comparator is
       checked clocked at its own worst boost code with the stored trims.
       The row takes the worst of the four checks.
   * - A DC sweep through the 64 trim codes fell back to gmin stepping at
       most codes, about 9 s each, and DC sweeps of the input at code 32
       went on to transient operating points that ran for minutes
       (typical samples 1 and 2, hand runs).
     - Newton from the last point does not converge where a code's
       switches change over; not found further.
     - The map is one held-clock transient that steps all four trim DACs
       a code a level, then holds code 32 at four inputs for the
       preamps' curves, and reads the load-node difference at each
       level's end.
   * - With 3 ns a code the map still drifted by 195 uV input-referred at
       code 1 (typical sample 1).
     - Near either rail one side of the DAC carries a few units, and its
       cascode settles slowly.
     - A code whose smaller side carries n units (n of 8 or fewer) holds
       8/n times as long; the drift is then 22 to 84 uV against the
       bench's 100 uV limit.
   * - The check read up to 5.6 mV more than the walk predicted, and
       4.6 mV more at code 32, the map's own anchor (CI run of commit
       fe7ea64). At typical sample 7 the even +h1 comparator read 7.72 mV
       with a ramp from 8 mV below the expected flip, and 2.73 mV with
       the same ramp from 24 mV below.
     - Neither the boost code nor the other comparators' trims: at the
       stored boost and trims a window ramp read 1.83 mV, and the other
       three trims moved nothing that a 2 mV ramp resolves. Every clocked
       run starts from an operating point with the clock held, where one
       half is latched, and the pairs' self-heating (about 11 ns in
       ngspice) moves the threshold by some 5 mV over the first
       nanoseconds. The anchor and the check read different moments of
       that drift.
     - The check ramps exactly as the anchor windows do, from the same
       distance below the expected flip at the same rate, so both read
       the same moment. Neither reading is settled; that would take about
       30 ns of clocking a run.
   * - With all four comparators checked, the residual row missed at slow
       sample 1: 9.03 mV for the even +h1 comparator at boost 15, where
       the map, anchored at boost 0, gave 1.76 mV (hand run of bench
       offset on commit 9e0cf4e).
     - The clocked threshold moves with the boost code by a dynamic
       effect of a few millivolts; the CTLE's held-clock offset inside
       the front end equals the input stage's alone within 2 uV at boost
       0 to 13, so it is not DC loading.
     - A check that lies further from zero than one step of its map moves
       that comparator's map at that boost by what it found, the walk runs
       again there, and a second check at the new code is the figure, as
       the logic's walk on the clocked comparator would store it.
   * - On the resized comparator the map failed at fast, samples 1 and
       2: its preamp-curve levels still drifted by 102 uV against the
       bench's 100 uV limit (hand runs of bench offset).
     - The resized preamp's pairs settle more slowly at the +45 and
       -90 mV inputs.
     - Each preamp-curve level holds 50 ns instead of 40 ns; 53 uV in
       the one fast map run after the change.
   * - At typical sample 2 on the resized comparator the first window of
       the even +h1 comparator, started at its held-clock threshold, found
       no operating point with any of the four solver tries (trouble at
       the CTLE's cascode).
     - Not found beyond the starting level of the input.
     - A window whose every try fails starts half a span lower once and
       ramps as far, so the flip stays inside it or is bracketed as
       before. Not yet seen to run through.
   * - Each trim map and clocked check needs one run a comparator, and
       most first checks needed a re-walk: 613 to 956 CPU s a run against
       the plan's 225 (hand runs).
     - About half of each clocked run is its operating point, solved by
       gmin stepping from the start; the map is 500 ns of transient.
     - Open, as offset-cost in ``signoff/pending``.

16 Comparator offset against the trim reach
===========================================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Over a corner's 32 comparators the raw offset had a sigma of
       16.7 mV at slow against a least trim reach of 52.2 mV, less the
       CTLE's movement of up to 11.3 mV across boost codes: about 2.4
       sigma, and slow sample 5 stored code 61 of 63 (CI run of commit
       fe7ea64).
     - The kit draws each npn13G2's emitter area with a 10 % sigma per
       instance whatever its Nx, so every single-device pair carries about
       4.7 mV at 105 C. The latch's track pair, behind a preamp gain of
       0.67, carried 62 % of the held-clock sigma, and the latch pair most
       of the clocked part (shares in the datasheet). In the CTLE the
       largest slice's two pairs, one device a side, carried the movement.
     - The preamp runs at twice the current with half the degeneration
       and half the load (same linear range, a faster load node), with
       three input devices, two track devices and two latch devices a
       side, and wider matched resistors; the DAC units double to keep
       their steps, and the CTLE's largest slice has two devices a side.
   * - A first resize with 900 ohm loads moved the sampling instants about
       20 ps earlier, past the loop bench's step sweep, and the loop bench
       failed (hand run at slow).
     - A higher load resistance raises the gain to the load node but
       slows it.
     - Half the load at twice the current instead.
   * - At twice the unit current the threshold range compressed to
       105 mV with 4 um DAC cascodes (hand run of bench threshold at
       slow).
     - The cascode pulled its source onto the sinks at full scale.
     - 10 um cascodes in both DACs and in the slicers' balance devices;
       range 134.9 mV at slow.
   * - Three track devices a side moved the even +h1 comparator's
       sampling instant outside the loop bench's sweep (hand run at slow).
     - Each device adds to the load node's capacitance.
     - Two track devices a side.
   * - On the resized comparator the loop bench at slow_cold and fast did
       not finish within its 10 minutes on a loaded machine; its held
       deck's DC sweep took 389 s at slow_cold, where dynamic gmin
       stepping failed and source stepping followed (hand runs).
     - The sweep's continuation through the slicers' larger netlist.
     - The bench is given 30 minutes; it then ran through at slow_cold
       with 34.3 ps and no wrong decision.

The attempts at the coverage, at slow on the schematic (hand runs of the
threshold, loop and offset benches and ``make shares``), are listed below;
the sigma rows stand pending with the last.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Try
     - Change
     - Result
   * - 1
     - loads 900 Ohm, degeneration doubled in area, three input and two
       track devices a side
     - sampling instants 20 ps earlier, loop bench failed; CTLE rows met
   * - 2
     - preamp at 0.8 mA with 375 and 470 Ohm, one track device a side,
       DAC units x1.95
     - threshold range 103.8 mV against 120
   * - 3
     - DAC units x2.6
     - range 105.7 mV: the DAC's cascode, not the preamp, compressed
   * - 4
     - loads 300 Ohm, three track devices a side, DAC units x2.16
     - range 105.3 mV; held sigma 6.45 mV over 32 comparators
   * - 5
     - DAC cascodes 16 um
     - threshold rows met, loop bench failed on a sampling instant
   * - 6
     - two track devices a side, DAC cascodes 10 um (the design)
     - threshold 134.9 mV, loop 44.0 ps; raw offset sigma 9.9 mV about a
       mean of -10.0 mV over 12 comparators, against 9 mV

17 Device voltages
==================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With force on, each mux's forcing transistor conducted 1 mA at a
       Vce of 1.448 V with vcc at 2.625 V and vdd at 1.14 V, -20 C,
       against the 1.4 V least BVceo (bench mux_force of the supplies
       configuration).
     - Its base sits at vdd and its collector a Vbe below a comparator
       output that rests at vcc.
     - The forcing pair is npn13G2v (2.2 V BVceo); it only conducts while
       the logic forces the mux, so its lower fT costs nothing. The select
       pair is untouched, so the loop gains no element. A first fix, 200 ohm
       of rppd in each forcing collector, held the Vce to 1.259 V at
       worst, but the lane's operating point at slow then failed dynamic
       gmin stepping at reltol 1e-4 and ran on in true gmin stepping for
       over 30 minutes, at the block decks' codes and at trained codes; the
       same deck with the resistors taken out converged (hand runs), and
       the offset bench's clocked decks needed their second and third
       solver tries far more often (up to 1168 CPU s a run at typical,
       clean-clone run of commit a31a2c8, stopped after the typical
       samples).
   * - The Vbe transistor of every threshold and trim DAC reference
       conducted at 1.476 V at typical, 1.582 V at slow_cold and 1.580 V
       at fast (lane operating points, hand runs).
     - Its collector carries the stack of two Vbe that feeds the mirror.
     - The transistor is an npn13G2v (2.2 V BVceo), with R2 3.5 % shorter
       for its 24 to 29 mV lower Vbe, so the unit current stays within
       1 % of the npn13G2's at the four corners (hand runs of the trim
       DAC alone). A first fix, 30 kohm of rhigh in its collector, held
       the Vce to 1.21 V at fast, but the lane's operating point at slow
       then failed dynamic gmin stepping and ran on in true gmin stepping
       for over 25 minutes, where the same deck without the resistor
       converged (hand runs of the lane's operating-point deck).
   * - With div_reset held, the CML dividers' slave followers conduct at
       1.608 V at fast and 1.463 V at typical, and the 1.25 GHz clock's
       cml2cmos input follower, on the same pulled node, at 1.607 V at
       fast (lane operating points, hand runs).
     - The sink must beat the latch's tail to set its state, so the held
       node sits at least twice the CML swing below vcc, and the
       follower's Vce is that drop plus a Vbe.
     - Open. The pull moved to a master latch without followers cleared
       every divider device, but the cml2cmos supplies deck then stopped
       on a too small timestep at its first point with vcc at 2.375 V,
       vdd at 1.26 V and -20 C, and with the clock started inverted the
       held slave would have two DC solutions, so that change was taken
       back. A slave whose tail div_reset turns off, so that a small sink
       sets the state with no fight, is the next try. Listed in
       ``signoff/pending`` and in the datasheet.

18 Trained lane on the resized comparator
=========================================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - At slow, with the codes trained on the model (boost 9, h1 code 17,
       trims 32) and the operating point of its own deck as nodesets, the
       lane deck's dynamic gmin stepping met a NaN in the thermal limiter
       and failed, and true gmin stepping then ran for over 25 minutes
       (hand run of bench lane at slow on the resized comparator). Its
       operating-point deck had converged at reltol 1e-4 from the same
       circuit. The same deck's operating point alone, from the same
       nodesets, went to gmin stepping after 9 minutes of Newton
       iterations at reltol 1e-3 and at 1e-4 alike (hand runs, stopped).
     - The deck solves its operating point a second time, at reltol
       1e-3, although the separate operating-point deck has just found it
       at 1e-4. At 1e-3 the whole lane at slow has no way in, whatever
       the start; at 1e-4 dynamic gmin stepping converges from the
       thermal nodesets alone.
     - The lane deck runs at reltol 1e-4 throughout, from the thermal
       nodesets as the operating-point deck does; its dynamic gmin
       stepping then converged (slow, hand run). The plan's cut, a
       transient that starts from the operating-point deck's solution,
       was tried and failed (next row).
   * - Handed the operating-point deck's 3000 named node voltages as
       initial conditions (held during the operating point, freed at the
       transient's start), the lane deck at slow still failed direct
       Newton, dynamic and true gmin stepping and source stepping, at
       reltol 1e-3 and at 1e-4 alike, and ran on into the transient
       operating point (hand runs, stopped after 10 and 4 CPU minutes).
       On an offset bench clocked deck at typical the same start ran
       through and matched the plain start within 9 uV.
     - Not found. With uic, which would skip the solve, ngspice sets each
       HBT's junctions and thermal state from the instance's own initial
       conditions, zero here, and not from the node voltages, so the
       transient would start from unbiased junctions and cold devices.
     - Not used. The lane deck starts as the operating-point deck does
       (row above), and the pending row lane-cost carries its cost.

   * - In the CI run of commit 1f7ae25 the offset bench stopped at fast
       sample 6: the first check deck's op analysis, which wrote the
       forced device voltages, failed dynamic and true gmin stepping,
       source stepping and the transient operating point with every solver
       try, and its timestep ran too small at the CTLE's cascode follower.
     - Not found. The same deck's transient, run after the failed op
       analysis, ran through, and so did every window at that sample.
       Holding the codes at boost 0 and trims 32 for the operating point
       did not help (hand run, 5 CPU minutes).
     - The checks carry no op analysis. A deck of its own at the first
       check's codes failed its op analysis at typical sample 4 and
       slow_cold sample 3 (CI run of commit 024145f), and run as a
       one-picosecond transient it failed there too (hand run). Open: the
       offset bench prints no forced device voltages, listed in
       ``signoff/pending`` as offset-forced-devices.
   * - In the same run the model bench at typical sample 8 stopped in its
       step deck (sampling instants) at both tries, reltol 1e-3 and 1e-4,
       on a too small timestep at the CTLE's cascode follower at the
       initial timepoint; its pulse sweeps had taken 15 minutes of gmin
       stepping. The stretch rows timing_margin and budget_eye had seven
       samples. The CI run of commit 024145f stopped there the same way.
     - Not found.
     - Open.

19 Training phase and the far end's swing
=========================================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - On synthetic blocks of a 14 dB channel whose clock phase lies 45 ps
       after the eye centres, training at the fixed phase chose boost 15,
       h1 code 34, with a budget eye of 44.6 mVppd there; at 45 ps before
       them, boost 11 with 32.7 mVppd (model, hand runs of the case
       ``tests/cases/training_phase_early.json`` and its mirror).
     - Every boost code was scored at the block decks' phase, wherever
       its own eye centre lay.
     - The model's clock moves to each code's own centre during training.
       The same two cases then train to boost 8, h1 code 20, with a budget
       eye of 112.1 mVppd at that code's centre (model, hand runs; the
       cases stand in ``tests/test_training_phase.py``).


20 Verification cost
====================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The lane deck ran its whole transient at reltol 1e-4, 7.8 to 9.1
       CPU s a simulated bit with its operating points (CI run of commit
       024145f), because only there does the slow lane find an operating
       point (section 18).
     - ngspice solves a transient's operating point with the transient's
       own tolerances.
     - Not used in the lane. The deck was made to solve its operating
       point at 1e-4, pause at its first picosecond and resume at 1e-3:
       ngspice takes an option given while paused into a run started by
       a .tran line, and ignores it in one started by the tran command
       (hand runs on an offset check deck: 1503 timepoints with tran, 831
       with .tran and run, against 827 for a deck at 1e-3 throughout,
       whose outputs it matched within 4.5 uV). At typical the lane's
       transient at 1e-3 then stopped on a too small timestep at the
       CTLE's cascode follower 24.68 ns in (hand run of bench lane), and
       the lane deck runs at 1e-4 throughout again; lane-cost stays in
       ``signoff/pending``.
   * - The offset bench's clocked decks spend about half their time in an
       operating point found by gmin stepping (15 of 45 CPU s at slow
       sample 1, op-only deck against the whole deck, hand runs).
     - Direct Newton fails from the thermal nodesets, and dynamic gmin
       stepping mostly meets a NaN in an HBT's thermal limiter before
       true gmin stepping converges.
     - Not found. Four starts were tried on the decks of the CI run of
       commit 024145f (hand runs): every named node of the deck's own
       solution as nodesets, which still fell to gmin stepping and took
       23 s against 15 s; spice3 gmin stepping with 5, 10 and 20 steps and
       source stepping alone, which all failed; gminfactor 3 and 30 over
       20 decks (two samples a corner), 2.6 % and 4.7 % less CPU in all,
       faster on some decks and slower on others; and the KLU solver,
       22 % less CPU where it ran but 5 of 20 decks found no operating
       point or stopped in the transient where Sparse ran through, and a
       lane pulse deck lost its operating point. None is used.
   * - Of the same 20 clocked decks, the operating point at 1e-4 with the
       transient at 1e-3 after the pause ran 17 through with 25 % less CPU
       than at 1e-4 throughout; the other three stopped on a too small
       timestep at the clock's first edge, as at 1e-3 throughout.
     - The transient at 1e-3 meets the clock's first edge unevenly.
     - That try comes first, and 1e-4 throughout follows it. The bench
       then took 281.4 CPU minutes for its 32 runs against 287.6 before
       (CI runs of commits fa4d7a9, on a machine shared with hand runs, and
       024145f). Two typical samples read the same raw offsets and stored
       codes as before, and residuals within one 2 mV ramp step (hand run
       of bench offset).
   * - The whole lane at slow found no operating point at reltol 1e-3,
       and a transient at 1e-3 after an operating point at 1e-4 stopped on
       a too small timestep at the CTLE's cascode follower, 24.68 ns in at
       typical, while that follower carried a steady 103.9 uA (hand run
       of a clocked offset deck that stopped the same way, its follower
       probed).
     - The deck's tolerances were 0.1 nA and 1 uV. A self-heated
       npn13G2's base current of about 0.1 uA moves by a few nA between
       Newton iterations at reltol 1e-3, above 0.1 nA, and its thermal
       node near zero rise is held to 1 uV; the device test of ngspice's
       VBIC does not follow the thermal node, so Newton stalls in a quiet
       device and in gmin stepping alike.
     - Every deck takes 1 nA and 10 uV. The lane's operating point at
       slow converged at 1e-3 by dynamic gmin stepping in 78 CPU s at 1 nA
       with the voltage tolerance still at 1 uV, its
       node voltages within 0.32 mV of the run at 1e-4 outside the
       channel's internal nodes. The typical lane at 1 nA still stopped
       10.4 ns in at a CTLE input transistor; at 10 nA it ran through at
       all four corners in 620 to 740 CPU s, against 1921 to 2363 s at
       1e-4 (CI run of commit fa4d7a9, on a shared machine), with no bit
       error of 128 and the CTLE's output within 0.64 mV and the vcc
       current within 0.01 % of those runs (hand runs on their decks).
       The lane's decks start at 1e-3 with 10 nA, and fall back to 1e-4.
       Bench lane at typical then read an eye of 223.22 mVppd against
       223.27, an agreement of 1.63 % against 1.61, and 712.7 CPU s for
       the lane's two decks, 2.78 CPU s a bit against 7.50 (hand run).
   * - With 1 nA and 10 uV, clocked offset decks with the operating point
       also at 1e-3 ran 23 of 24 decks through at 381 CPU s against 613
       (three decks a run, samples 1 and 2 of every corner, from the CI run
       of commit fa4d7a9), but at slow sample 1 the even +h1 comparator's
       check decided 1 at every level of its ramp, where that run's
       decisions stepped from 0 to 1.
     - That operating point holds the comparator latched the other way,
       with its latch pair 1.6 to 2 K apart in temperature, and the check
       starts 0.8 ns after it.
     - Not used: the clocked decks keep their operating point at 1e-4 and
       the transient at 1e-3 after the pause. With 1 nA and 10 uV those
       24 decks ran 23 through at 334 CPU s against 611, every decision
       but one (slow sample 2, 1.97 ns) equal to that run's. Bench offset
       at typical then took 233 to 420 CPU s of ngspice a run against 483
       to 858, with residuals of 0.52 to 1.92 mV against 1.05 to 2.50 and
       one raw offset one 2 mV step apart (sample 7, 7.22 against 5.22 mV)
       (hand run).
   * - Bench model at typical with 1 nA and 10 uV: the threshold table's
       clocked deck of sample 7 stopped on a too small timestep at the
       clock receiver 0.13 ns in, with no other try.
     - The threshold bench's clocked deck ran at reltol 1e-3 alone.
     - It runs again at 1e-4 where it stops. Sample 7 then ran through,
       its raw offsets within 0.71 mV and its budget eye 152.46 against
       152.91 mVppd of the CI run of commit fa4d7a9. Samples 1 to 6 and
       the plain run took 216 to 334 CPU s against 388 to 590, with the
       same codes and figures within 0.1 ps and 0.03 mV, except sample 5,
       whose odd -h1 sampling delay moved one 4 ps step (-13.36 against
       -9.36 ps) and whose training chose boost 14 against 15. Sample 8,
       whose step deck had stopped in both earlier CI runs, ran through in
       571.9 CPU s, its pulse sweep at 1e-4 (hand runs).


21 Comparator and mux layout
============================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The kit's MOS procedure put the gate via of small single-finger
       devices 0.055 to 0.105 um from their source and drain Metal2 (M2.b,
       V1.b), and its Metal1 pads on the 0.3 um NMOS broke M1.b and M1.d
       (mux, first DRC run).
     - The procedure's gate contact sits too close on short devices.
     - Those devices get no kit gate contact; each has its own poly
       contact 0.38 um beyond the active area, with the via further out.
   * - The NMOS tails' guard ring came too close to the gate end (pSD.j),
       and the gate's Metal2 bar within 0.105 um of the drain strips (M2.b)
       (comparator).
     - The procedure's ring and via defaults at one gate contact.
     - Gate contacts at both ends and 90 % via coverage on source and
       drain.
   * - The load resistors' EXTBlock lay 0.31 um from the HBT rings' pSD
       (EXTB.c), and a wide vss rail merged into a guard ring 0.185 um
       from a gate bar (M1.e) (comparator).
     - Placement.
     - The load row moved up 0.4 um; the rail stands apart and is joined
       by short straps.
   * - Port stubs stopped short of their lines: in_p, in_n, inj_p, q_p and
       q_n opened in LVS (comparator), and force_sel's stub missed its
       track (mux).
     - Stubs drawn to a fixed length.
     - Port tracks run from the cell's edge onto the line they label.
   * - On the first drawing the comparator's clock-to-output delay at slow
       read 44.9 ps extracted against 27.1 ps on the schematic, and
       44.0 ps with the latch lines spaced (hand runs of the row).
     - 2.7 fF between the q_p and q_n collector lines, and hold coupled
       2.03 fF to q_n against 0.82 fF to q_p, so the falling decision was
       slower; zeroing groups of the extracted capacitors in scratch runs
       found both.
     - The q_p line runs on Metal4 over the q_n channel, the load risers on
       Metal3, and each latch base rises on its own Metal4 line beside its
       device: q_p to q_n 0.87 fF, hold 0.85 and 1.10 fF to q_p and q_n,
       36.7 ps at slow.
   * - The first delay benches loaded the cells with the bias cell, the
       clock receiver, the mux and a CML latch, and signoff failed the rows
       because those cells have no layout.
     - A row of kind analog must hold on drawn cells alone.
     - Bench sources at the clock receiver's and the latch's measured
       levels and edges, nbias from one kit MOS at the bias mirror's size,
       and the next stage's input pair as kit devices. With the clock
       receiver driving, the comparator read 43.96 ps at slow on the first
       drawing against 44.07 ps from the sources.
   * - The mux's select line loaded sel_n with 7.48 fF against 5.08 fF on
       sel_p.
     - The forced bus ran 0.6 um beside sel_n.
     - The bus moved 1.6 um away: 5.25 against 5.08 fF.
   * - With the drawn cells in the lane, bench lane at slow and slow_cold
       stopped in its sampling-instant measurement ("the decision never
       flips over the sweep"), and bench loop at typical and slow the same
       way (clean-clone CI run of the layout branch, commit 3ba48a6).
     - The drawn comparator needs its data step earlier than the schematic
       did: at slow the lane's odd -h1 comparator flipped between -32 and
       -28 ps at the pad, and at typical the loop's even +h1 comparator
       before -37 ps, the sweeps' first steps.
     - The lane's sweep starts at -52 ps and the loop's at -72 ps. Bench
       model at slow then trained to boost 9 with sampling delays of -11.1
       to -17.2 ps, and bench loop at typical read 37.54 ps with no wrong
       decision (hand runs).
   * - With the drawn cells, the whole lane's operating point at slow
       failed at reltol 1e-4: dynamic and true gmin stepping, source
       stepping and then the transient operating point, on a too small
       timestep at the CTLE's cascode follower, after 36 minutes (hand run
       of bench lane at slow, operating-point deck).
     - The tolerances of 0.1 nA and 1 uV (section 20).
     - At 1 nA and 10 uV the same deck converged at reltol 1e-3 in 85 CPU
       s (hand run), and the lane on the drawn cells ran at every corner
       with no bit error of 128 and eyes of 226.2, 203.1, 219.5 and 232.4
       mVppd at typical, slow, slow_cold and fast (CI run of the layout
       branch on commit a4ea981).
   * - With the drawn cells, the model bench at typical sample 8 ran past
       its 30 minutes in its pulse sweeps' gmin stepping (CI run of the
       layout branch on commit 3ba48a6, on a machine shared with hand
       runs); on the schematic the same sample took 15 minutes there and
       then lost its step deck (section 18). At 1 nA and 10 uV, gmin
       stepping from the start still failed one of the seven operating
       points after 12 CPU minutes (CI run of commit 914bcfe of the layout
       branch, stopped), and the run's tail held CI past 60 minutes.
     - Gmin stepping from the start misses this sample's operating point;
       direct Newton, with gmin stepping behind it, found all seven in
       81 CPU s (hand run on that deck).
     - The pulse sweeps try direct Newton first. It costs 15 to 28 CPU s
       more a deck where gmin stepping alone converges, with responses
       within 1e-5 of its own (the plain typical run and sample 1), and it
       ran sample 5, whose gmin stepping failed too, in 62 CPU s (hand
       runs on the decks of that run). In the CI run of
       commit a4ea981 sample 8 took 299.6 CPU s, and CI 3279 s.
   * - The right-hand end of the mux's forcing tail M2 lay 21.84 um
       from the nearest substrate tie, past the kit's 20 um for every
       part of N+ active (latch-up rule LU.b), in the layout of commit
       1db2d77. The kit's deck, as signoff runs it, passed the cell.
     - The mux's only ties were the HBTs' rings and the strip below the
       logic. The kit's deck flags only an N+ active shape with no part
       within 20 um of a tie.
     - A pSD tie under the vss rail, joined to it through the tail
       sources' via stacks: the farthest N+ active part lies 14.45 um
       from a tie (both distances from a KLayout script run by hand, not
       part of the project, on commit 2729fbc and its parent).

22 Comparator memory
====================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Bench threshold read half the gap between each comparator's rising
       and falling flips as 4.1 mV at typical, 7.3 mV at slow, 5.9 mV at
       slow_cold and 2.3 mV at fast, and bench offset, which ramps upward
       only, read raw offsets whose mean over a corner's 32 comparators
       lay the half-gap and about 1.2 mV below the nominal comparator's
       (clean-clone CI run of commit 884d458).
     - The latch keeps part of its last decision. On the schematic at
       slow the selected comparator's q_p - q_n still held 10.5 mV of the
       latched 265 mV at the next sampling instant, against about 1.9
       times the input from the preamp (gain 0.65) and the track pair, so
       one decision moves the threshold by 5.15 mV (make memory, hand run
       on commit 68c534e, nominal devices, h1 code 0). With self-heating
       off the same share reads 5.14 mV and stays flat to 100 decisions.
       The pairs' self-heating adds 0.90 mV over long runs at slow and
       1.04 mV at typical, with a time constant of 11.9 and 12.3 ns, and
       0.08 to 0.10 mV within 7 decisions. A mux that selects the
       comparator loads its output nodes: unselected, the last decision
       moves it by 3.16 mV at slow. On the extracted cells the share is
       1.6 to 1.8 times the schematic's: 8.43 against 5.15 mV at slow and
       4.58 against 2.49 mV at typical in bench threshold.
     - Open. The memory has its own row, memory_half_gap, 2 mV after 7
       equal decisions, read in a memory window of bench threshold;
       4.66 mV at typical and 8.57 mV at slow on the extracted cells (hand
       runs of bench threshold on commit 421b578), so it stands in
       ``signoff/pending``. A settled clocked start does not remove a
       one-decision memory, so the offset figures must be read at the
       centre of a rising and a falling flip, and the model's two-state
       chain keys on the comparator's own last decision, which carries
       all but 0.1 mV of it at the lane's run lengths. Of the three
       attempts below, the third met the row at every corner on a
       scratch schematic, 0.95 mV at slow, and drawn it meets the row at
       every corner on the extracted cell, 1.49 mV at slow (the rows
       after it).
   * - Attempt 1: half the latch load, 208 instead of 417 Ohm (rppd 4 um
       wide instead of 2 um), and twice the latch tail, 1.2 mA (M2 with
       m=2), keep the 250 mV swing and halve the output nodes' time
       constant.
     - Less of the last decision is left at the next sampling instant
       when the output nodes track faster.
     - At slow with self-heating off the last decision's share fell from
       5.14 to 1.36 mV selected and from 3.14 to 0.89 mV unselected
       (scratch run of the memory decks, alternating decisions with
       calibration pairs). In bench threshold at slow on
       the scratch schematic the row read 1.91 mV (last decision 1.65 mV,
       run of 7 0.29 mV, as the doubled tail heats more), the floor at h1
       code 0 rose to 1.95 mV against its 2 mV (1.24 mV extracted before),
       and the comparator's delay fell from 26.3 to 15.8 ps (schematic,
       hand runs). Not drawn: the drawn cell would carry about 1.6 times
       the schematic's share and miss 2 mV again at about 3 mV, the floor
       would reach its row, and the four comparators would draw 2.4 mA
       more.
   * - Attempt 2: an equaliser across the latch outputs in track, an lv
       PMOS of 4 um by 0.13 um (M3) from q_p to q_n, about 0.9 kOhm on.
       The clock's levels, about vcc - 0.8 V and vcc - 1.1 V, cannot
       switch a PMOS whose source sits near vcc, so a clock pair of its
       own (Q9 on ck_p, Q10 on ck_n, Nx=1) with a 0.4 mA tail (M4, 36 um)
       and 2.2 kOhm loads (rppd 1 um by 8.4 um) swings the gate from vcc
       to about vcc - 0.9 V, 1.1 V at slow. Q10's load keeps its Vce
       under BVceo. The gate carries 3 fF of estimated wire load.
     - In track the equaliser halves the resistance across the output
       nodes. The latched level then decays with half the time constant,
       while the tracked input only halves.
     - The row read 2.79 mV at slow (last decision 2.60 mV, run of 7
       0.21 mV) and 1.29 mV at typical, against 5.43 and 2.77 mV on the
       unchanged schematic. The floor rose from 0.82 to 1.52 mV at slow
       and from 0.40 to 1.80 mV at typical, both on the even +h1
       comparator. The range stayed at 133.8 and 154.9 mV. The
       comparator's delay rose from 26.3 to 32.1 ps at slow, because the
       gate rises through its 2.2 kOhm after the latching edge and the
       tracked level at that edge fell from 18.3 to 14.3 mV. Each
       comparator draws 0.46 mA more at slow, 1.84 mA for four, and its
       clock load doubles (schematic, hand runs of bench threshold at slow
       and typical and of bench comparator_delay at slow on a scratch
       copy of the schematic on top of commit efccd8a, the unchanged
       schematic on efccd8a; supply current from the delay deck, hand
       run). Not drawn. Not run: slow_cold,
       fast, mismatch samples, and the offset, loop and lane benches. With
       the tracked level lower, the latch pair's offset weighs more at the
       input, which was not measured. About a quarter of the memory sits
       on the preamp's load node, where the equaliser does not reach.
   * - Attempt 3: attempt 1's output nodes, 208 instead of 417 Ohm (rppd
       4 um wide) at a latch tail of 1.2 mA (M2 with m=2), and a
       neutralised track pair. Two npn13G2 Nx=1 a side have base and
       emitter tied (QN1 and QN1B from q_p to inj_p, QN2 and QN2B from q_n
       to inj_n), and their base-collector capacitance matches that of
       Q3 and Q3B (q_n to inj_p) and of Q4 and Q4B. There is no
       equaliser.
     - Part of the memory sits on the preamp's load node. When track
       begins, the outputs recover from the latched level and kick the
       load node by about 5 mV towards the last decision through the
       track pair's base-collector capacitance. The load node's 300 Ohm
       with the DACs' capacitance has not cleared the kick by the
       sampling instant: after a 0 and after a 1 the node differed by
       1.96 mV for one input, about 1.4 mV either way at the input
       (scratch deck of the four slicers with DACs, clock_rx and muxes,
       slow, nominal devices, hand run). The neutralisers cancel that kick
       and the track pair's Miller capacitance on the load node. The
       halved output time constant removes most of what is left on the
       outputs.
     - The row read 0.95 mV at slow (last decision 0.74 mV, run of 7
       0.23 mV), 0.39 mV at typical, 0.28 mV at slow_cold and 0.61 mV at
       fast. At fast and slow_cold the last decision's share turned
       negative on some comparators, down to -0.79 mV, so the
       neutralisers over-cancel there. The floor read 0.55 mV at slow,
       1.93 mV at typical, 1.56 mV at slow_cold and 1.57 mV at fast,
       each time on an even comparator, against its 2 mV. The range read
       133.7, 154.8, 146.5 and 172.6 mV. The delay fell to 16.5 ps at
       slow, with a tracked level of 28.2 mV. Each comparator draws
       0.62 mA more at slow, 2.48 mA for four (schematic, hand runs of
       bench threshold at the four corners and of bench comparator_delay
       at slow on a scratch copy of the schematic on top of commit
       efccd8a; supply current from the delay deck, hand run). The cause
       of the floor's rise is open. In the same typical
       run, the calibration pairs of the memory window put all four
       thresholds at code 0 within 0.43 mV of zero. A copy of the clocked
       deck with 13 ns of settling before the first window still read
       -1.48 and -1.12 mV for the even comparators (hand run). Not drawn.
       The drawn cell carried 1.6 to 1.8 times the schematic's share
       before, and its wiring between outputs and load nodes would not be
       neutralised. Not run: mismatch samples, the offset, loop, supplies
       and lane benches, and the delay at the other corners.
   * - Attempt 3 drawn. The four neutralisers sit in the comparator's
       upper row between the track and latch pairs, in the track
       devices' orientation, each on a track device's collector and base
       stubs to the same q and load lines, its emitter tied to its base
       on Metal1 inside the kit cell. The latch loads are 4 um wide and
       the latch tail has eight fingers of 13 um. The upper row has 12
       columns instead of 8, and the cell 2599.9 instead of 1767.5 um2.
     - Tied to the base, the kit cell's emitter pad adds its coupling to
       its own collector to the neutraliser's base-collector
       capacitance. In the extracted wiring q_n couples 0.52 fF and q_p
       0.49 fF to inj_p, and q_p 0.13 fF and q_n 0.63 fF to inj_n, so
       the wiring over-neutralises the load nodes by 0.47 fF in sum, on
       the inj_n side, against about 1.1 fF of base-collector
       capacitance in each track device (model card). The longer row
       loads q_p with 11.8 fF of wiring against 8.4 fF, and inj_p with
       12.5 fF against 9.4 fF (extraction of commit 86500ed against that
       of commit 5f14897).
     - Met. The row read 0.73 mV at typical, 1.49 mV at slow, 0.91 mV
       at slow_cold and 0.23 mV at fast, against 4.66, 8.57, 6.31 and
       2.68 mV on the cell before; at slow the even +h1 comparator's
       last decision gave 1.30 mV and its run of 7 0.19 mV. At fast
       the last decision's share read -0.34 and -0.32 mV on the even
       -h1 and odd +h1 comparators. The floor read 1.14, 1.00, 1.06 and
       1.30 mV, each time on the odd -h1 comparator, with every
       comparator's threshold at code 0 between -0.42 and -1.30 mV. The
       range read 154.5, 133.2, 146.3 and 172.1 mV (extracted comparator
       and mux, hand runs of bench threshold at the four corners on
       commit 86500ed, nominal devices). The delay read 13.4, 21.6, 13.9
       and 9.9 ps, against 18.0, 36.7, 20.8 and 11.9 ps before
       (extracted, the comparator's sign-off run on commit 86500ed and
       the CI run of commit 5f14897). With the stand-in mux pair the
       delay deck draws 0.63 to 0.72 mA more from vcc at its operating
       point than on the cell before. Commit 86500ed carries the same
       schematic and layout as commit ecc857e.
   * - With the neutralisers at the upper row's ends the load lines ran
       69 um and inj_p carried 15.2 fF of wiring, 6.8 fF of it to inj_n,
       and beyond the lower row's end ck_p coupled 0.19 fF to inj_n
       across open field (extraction of a scratch drawing).
     - Placement.
     - The neutralisers moved between the track and latch pairs, over
       the input collectors: inj_p 12.5 fF, 5.2 fF of it to inj_n. A vss
       line on either side between the clock and load lines brought ck_p
       to inj_n to 0.02 fF (extraction of commit 86500ed).
   * - Bench loop at slow stopped in the operating point of its data
       deck on the drawn neutralised comparator: dynamic and true gmin
       stepping and source stepping failed, then the transient operating
       point on a too small timestep at the clock receiver's Q1
       (extracted comparator and mux, hand run of bench loop on commit
       86500ed).
     - Direct Newton, tried first, left the iteration where every
       stepping that followed failed. The same deck with the schematic
       comparator found its operating point through true gmin stepping
       in 15 s, and on the cell before the deck already needed true gmin
       stepping at slow and source stepping at slow_cold and fast (CI run
       of commit 5f14897).
     - The data deck runs again with gmin stepping from the start
       (``.options noopiter``) where the first try stops, as the held
       deck always has. Bench loop then read 53.41 ps at slow, 40.13 ps
       at typical, 42.67 ps at slow_cold and 32.97 ps at fast, with no
       wrong decision of 80 and none on the loop pattern (extracted
       comparator and mux, hand runs on commit 46b02e4; only slow took
       the second try).
   * - The clean-clone CI run of commit 8913ef8, the first on the
       neutralised comparator, stopped bench offset at fast samples 3, 4,
       5 and 7 and slow_cold sample 8 with "the rising flip must lie at
       or above the falling one", and at typical sample 6 with "decisions
       [0, 1, 0, 1, 1, 1, 1] do not step from 0 to 1 once".
     - With the memory near zero or negative, as at fast where the drawn
       wiring over-neutralises, a comparator's rising flip can lie below
       its falling one, and the check path refused that order. Near its
       threshold such a comparator can also toggle from one decision to
       the next, which the ramp reading refused.
     - The check path runs up through the expected rising flip and down
       through the falling one in either order. A ramp whose 0s and 1s
       mix is read at the middle of the band between its first 1 and its
       last 0, to the span from the level below the band to the level
       above it, which the bench prints as the check's resolution; a band
       wider than 4 mV, twice the memory row's 2 mV, is still refused
       (``tests/test_offset.py``, commit 530cb22).
   * - On the neutralised comparator the odd -h1 comparator's raw
       offset sigma over 8 samples read 11.64 mV at slow and 9.93 mV at
       typical against 9 mV, about means of +6.6 and +5.4 mV, while the
       even -h1 one, 9.22 mV at slow before, read 7.65 mV (extracted,
       clean-clone CI run of commit d2bee11).
     - Not found. Samples 1, 5 and 7 carry 11.1 to 15.0 mV of latch
       shift beyond the preamp balance at slow; over all four
       comparators the sigma is 8.33 mV at slow (CI run of commit
       8913ef8), near the whole comparator's 8.5 mV from ``make shares``
       before the change, so the eight draws may place the miss on
       another comparator than before. Eight samples place 11.64 mV
       within 8.2 to 20.9 mV (90 % interval).
     - Open. The row stands in ``signoff/pending`` for the 64-sample
       sweep; no attempt on the latch pair's size is recorded.
   * - With div_reset held, the dividers' slave followers conduct at a
       Vce of 1.682 V at fast against 1.608 V on the cell before (lane
       operating points, extracted, CI run of commit 8913ef8; row
       lane_vce_held, pending since section 17).
     - Not looked into. The divider is not part of the comparator.
     - Open, in ``signoff/pending`` with the new figure.

23 Centre walk and memory in the model
======================================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With a half-gap of 7.3 mV on one comparator of the model, the
       figure at slow, the offset walk stored trims that left -4.49 to
       +5.81 mV on it and lay up to 3 codes from the middle of its band,
       on either side by the walk's direction (model, 1 mVrms noise, hand
       run of the logic bench's case band on the logic of commit
       884d458). On the typical blocks the same walk left up to 2.66 mV.
     - Within its half-gap of the centre a comparator keeps its state, so
       a walk from code 32 crosses only where the noise lets it leave
       that state, about 4.3 mV past the centre at slow, and stops there.
     - The walk turns at its first crossing and stores the middle of the
       two (datasheet, section 5.1). The same case leaves -0.69 to +1.82
       mV and every stored trim within a code of the band's middle, and
       the typical blocks -1.55 to +0.79 mV (hand runs on commit 371b828).
   * - The model's comparators had one threshold each, so neither the walk
       on the model nor the budget eye saw the half-gap, and the budget
       eye at typical read 152.66 mVppd and 0.705 UI.
     - The model took the centre of the flips as a fixed threshold.
     - Each comparator is a two-state chain on its own last decision, and
       the budget eye loses twice the half-gap: 145.35 mVppd and 0.679 UI
       at typical (datasheet, section 6.1).

24 Short channel
================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - On synthetic blocks of a 3 dB channel whose clock phase was moved
       40 ps early, the model stopped before bring-up on "eye open at an
       end of the phase scan" (model, hand run of the case
       ``tests/cases/training_phase_short.json`` on commit 884d458).
     - Boost code 4's budget eye was still open one UI early, where the
       unrolled thresholds take the main cursor as h1 and the precursor
       decides. The scan found no edge there and refused the code, so no
       code got its phase and training never started.
     - A run that reaches an end of the scan is taken up to that end and
       centred at the middle of its part inside the scan, and its timing
       margin is held to at most one UI, a lower bound (section 6 of the
       datasheet). The case then trained to boost 0, h1 code 31, in
       52,516 words, with a budget eye of 371.1 mVppd at that code's
       centre, 49.5 ps early, and code 4 centred 54.7 ps early (model,
       hand run on commit efaf7ae).

25 Offsets at the operating threshold
=====================================

The offset bench reads every offset at the centre of a rising and a
falling flip, from decks that start at the settled thermal state
(datasheet, section 4.7). The attempts below were hand runs of bench
offset at typical, samples 1 and 2, on the extracted comparator and mux,
with the machine loaded by seven other single-thread runs.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Eight nanoseconds of alternating decisions at the start of each
       clocked deck, then one window a comparator with 4 ns of
       alternating between two, made the anchor deck alone 433.6 CPU s
       (sample 2), against 613 CPU s for the whole of the earlier bench
       at sample 1.
     - The clocked front end costs about 8.7 CPU s a simulated
       nanosecond on that machine (2194 time points in 8 ns under the
       5 ps step ceiling), and its operating point only about 12 s, so
       the length of the decks, not their count, sets the cost.
     - One settling deck a run, 12 ns of alternating decisions, whose
       thermal nodes are extrapolated to their settled rise and held
       there by .ic through the operating point of every later deck; one
       window for both comparators of a mux select, from 16 mV below the
       lower expected threshold to 16 mV above the higher; 1 ns of
       alternating between windows. The anchor deck took 123.0 CPU s and
       the whole clocked part 532.2 CPU s (sample 2). The two designs'
       centres agreed within 0.26 mV on all four comparators.
   * - A step ceiling of 10 ps in place of 5 ps stopped the transient at
       0.69 ns on a too small timestep at a CTLE input transistor.
     - The clock's first edges.
     - The 5 ps ceiling stays.
   * - Holding all 118 thermal nodes of the clocked blocks by .ic made the
       operating point 96 CPU s against 38 s from the zero-rise nodesets
       (hand runs of one deck's operating point), although it took fewer
       iterations.
     - ngspice's load of a held node costs more, the more nodes are held.
     - Only nodes that move by 0.2 K or more between the operating point
       and the settled state are held (62 of 118 at sample 2, typical);
       50 such nodes took 32 CPU s.
   * - An operating point with the clock pins at their crossing, meant as
       a settled start for free, left each comparator's clock pair 5.0 K
       apart, as the held clock does.
     - The clock receiver's offset saturates its output at a zero input.
     - Not used; the settling deck gives the start.

26 Continuous integration of the memory work
=============================================

The clean-clone CI run of commit ebcf4e2 failed with exit code 2 after
4777 s and 529.4 CPU minutes. The table below gives its three causes and
the one row that the next run, of commit b62e934, missed.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The lane and model benches stopped at every corner and every
       mismatch sample on a TypeError in the threshold table, so 23 of
       the lane's 39 rows gave no value.
     - The threshold bench's clocked thresholds now come with each
       comparator's memory, and the lane bench's threshold table still
       took them as one value.
     - The threshold table takes the thresholds apart from the memory.
       The model bench at typical ran through (hand run on commit
       6ef51d0).
   * - Bench threshold stopped at slow_cold: a decision started at
       25.3 mV, too near its final level.
     - In the memory window, the run probe after 7 equal decisions
       starts 25.1 to 25.3 mV into its own decision at the sampling
       edge, as the latch keeps part of the run. The regeneration levels,
       the lower 1.5 times the largest start and the upper four times the
       lower, would have put the upper at 152 mV, above the 150 mV up to
       which the growth is still exponential.
     - The upper level is four times the lower but not above 150 mV, and
       a pair of levels is refused only where the upper is less than 2.5
       times the lower. On the decks of that run the memory window then
       read 6.31 mV at slow_cold (even +h1 comparator; hand rerun of the
       bench's analysis on commit efccd8a).
   * - The offset bench took 526 to 1000 CPU s a sample (a clean-clone
       run of commit ebcf4e2 on this machine, eight runs on eight cores),
       against 182.8 CPU minutes for its 32 runs before the centre
       readings.
     - Four to five clocked decks a sample, about 58 ns of clocked
       transient at 5 to 7 CPU s a nanosecond unloaded, and at typical
       half of the decks stopped at reltol 1e-3 on a too small timestep
       (0.49, 2.59 or 15.6 ns in) and ran again at 1e-4, which costs
       about 1.6 times as much.
     - A 6 ns settling deck in place of 12 ns, whose Aitken extrapolation
       moved no thermal node by more than 0.09 K against the 12 ns one
       (typical, sample 2); 0.4 ns of alternating between two windows in
       place of 1 ns; 1 mV steps within 3 mV of an expected flip in place
       of 4 mV; the first try relaxes to 1e-3 at 1 ns, past the clock's
       first edges, and a try at 3e-4 comes before 1e-4. The bench still
       takes about 6.5 CPU minutes a sample at typical unloaded (hand runs
       of two samples on commit 8fbb4c3). In the clean-clone CI run of
       commit b62e934 it took 180.0 CPU minutes, 220 to 530 s a run, and
       CI as a whole 388.6 CPU minutes and 3293 s, with the cells'
       configurations running beside the lane's; offset-cost and ci-cost
       stay in ``signoff/pending``.
   * - The clean-clone CI run of commit b62e934 ended the lane's
       configuration in SIGNOFF FAIL on offset_raw_sigma_even_minus,
       9.22 mV at slow against 9 mV, a row not on the pending list. The
       CI run of commit ebcf4e2 had printed the same least and greatest
       raw offsets, 3.931 and 18.664 mV.
     - Sample 7 at slow reads -18.66 mV, 15.26 mV of it from the latch
       beyond its preamp balance; the other seven samples give 6.96 mV,
       and the one-sided rising flips of the same samples 9.32 mV. The
       centre reading does not cause the miss.
     - Open. The row stands in ``signoff/pending``: eight samples place
       a sigma of 9.22 mV only within 6.5 to 16.6 mV (90 % interval), so
       the 64-sample sweep must judge it before the latch pair is sized
       against it.

27 Verification cost after the memory work
==========================================

The table gives the second and third attempts on the CI cost of at most
250 CPU minutes, after the first in section 26. The hand runs were made
on this machine with the other cores idle or lightly loaded.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The lane and model benches' threshold table took 115 to 145 CPU s
       a run for its clocked deck in the clean-clone CI run of commit
       b62e934, 28.1 ns of clocked transient at typical.
     - The deck ran the threshold bench's memory window, 6.4 ns after the
       ramps, and the two benches threw its result away.
     - Attempt 2: the threshold table's clocked run stops after its
       ramps, 21.7 ns at typical, 67.8 CPU s (hand run of bench model at
       typical on commit 917d44d, extracted comparator and mux as drawn
       before the memory fix). Every other figure of that run equals the CI run
       of commit b62e934 line for line. This saves about a fifth of the
       deck, some 5 to 8 CPU minutes over the 16 runs.
   * - The lane deck costs 3.76 CPU s a simulated bit (CI run of commit
       b62e934), with its time points 3.6 ps apart on average under the
       5 ps step ceiling.
     - The ceiling binds on most time points.
     - Attempt 3: a ceiling of 8 ps and one of 12 ps. The lane deck of
       the typical corner stopped on a too small timestep at 0.50 ns and
       at 0.18 ns, at the clock's first edges, as the offset decks did at
       10 ps (section 25). The 5 ps ceiling stays (hand runs of the lane
       deck of the CI run of commit 5f14897).
   * - The same lane deck took 630.5 CPU s alone and 873.1 CPU s in the
       CI run of commit 5f14897.
     - With eight runs on eight cores the runs share the memory bus and
       caches, so each costs about 1.4 times its CPU time alone. The CPU
       minutes that ``make check`` prints carry that factor.
     - None: the wall time needs the eight runs side by side. The CI
       cost stays pending as ci-cost. A cut to 250 CPU minutes needs the
       benches themselves redrawn rather than trimmed: the trim maps from
       the DACs' bit weights instead of 64 levels, the pulse sweeps of
       the channel apart from those of the front end, and one block
       measurement shared by the lane and model benches at each corner,
       none of which is made yet.
   * - The clean-clone CI run of commit 8913ef8 took 3816 s, past the
       60 minutes asked, with 376.3 CPU minutes.
     - The model bench's runs start last, and at typical sample 8 its
       pulse sweeps found no operating point by direct Newton (214 s)
       or by gmin stepping at reltol 1e-3 (434 s) before gmin stepping
       at 1e-4 ran through in 50 s; that one run went on alone for 16
       minutes at the end.
     - Gmin stepping at 1e-4 comes second, before gmin stepping at 1e-3,
       as in both recorded cases where gmin stepping at 1e-3 failed it
       ran through (section 12 and this run).

28 Logic timing at the slow corner
==================================

The first run of the stock OpenROAD flow on the logic (hand run, typical
Liberty for synthesis, slow and fast Liberty for timing, 5 % derate) left
the clk312 domain 2.56 ns short of its 3.2 ns period at the slow corner
after clock-tree synthesis and repair. The table gives the failures and
their fixes. The figures are from the flow's own timing reports and
logs, hand runs on this machine.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The calibration counts (ones on even and odd positions) missed by
       2.56 ns, the PRBS checker's error count of a word by 2.1 ns.
     - Each counted 32 or 64 bits and added the result to a 21-bit or
       32-bit sum in one clk312 cycle. At 1.08 V and 125 C a gate of the
       kit's library takes 0.15 to 0.35 ns and a register's clock to
       output 0.5 to 0.9 ns, so a cycle holds about ten gates.
     - The ones are counted in groups of eight, the groups summed, and
       the sum added, one step a clock. A sum is held as a low byte and a
       high part that takes the byte's carry a clock later
       (``rtl/rx_accumulator.sv``); its output follows only while no
       carry is on its way, so a reader never sees a byte wrapped
       without its carry.
   * - The checker's pattern missed by 1.7 ns.
     - The pattern generator chose between PRBS7 and PRBS31 at each of
       its 64 steps, so synthesis built a chain of 64 multiplexers.
     - Each pattern is a flat XOR of the history bits, and the choice
       is made once, at the end.
   * - With the count three clocks long, the count of a word arrives
       after the next word has been compared against the old seed.
     - The checker's lock decision needs a word's count before the next
       word is taken, as it did with a one-clock count.
     - The decision is made four clocks after the compare, on the clock
       that takes the word after next. A re-seed loads from that word
       and drops the word between, so a lost lock costs one word more
       than before. The register model (``model/registers.py``) drops
       the same word, and its test gives the new count.
   * - The clock check's Gray count of clk312 edges missed by 0.16 ns.
     - The Gray code was taken from the incremented count.
     - It is taken from the registered count, one clock later.
   * - The flow took 29 CPU minutes, 22 of them in the detailed router,
       which needed seven passes from 3,599 violations to none (hand run,
       40 % utilisation, one thread).
     - The global router's layer adjustment of 0.3 on every layer left
       Metal4 at 2 % and Metal5 at 1 % of their tracks, while Metal2
       carries every pin's via from Metal1 as well as its share of the
       vertical wires.
     - Adjustments of 0.8 on Metal2 and 0.5 on Metal3 move wires up: the
       detailed router starts from 1,884 violations and takes 9 CPU
       minutes, the flow 16 (hand run). At 50 % utilisation the core
       shrinks from 394,861 to 314,719 um2 at the same cost, and on four
       threads the flow takes 7 minutes (hand run).

29 CI time with the flow
========================

The first clean-clone CI run with the flow in it, of commit 36d8bf7,
passed and took 3725 s against the 60 minutes asked. The table gives
what ran long, its cause and its fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The lane's rows ended 3348 s after its sign-off began; the model
       bench's last mismatch sample ended at 3349 s and the flow at 3311
       s.
     - The rows are run in the locked file's order, so the model bench's
       twelve runs and the flow start last. The model bench at each
       nominal corner measured the same blocks as the lane bench there,
       6.3 minutes of its 6.5 at typical, and its blocks matched the lane
       bench's byte for byte.
     - The lane and the model bench store their block measurement under
       a hash of every input that it reads (the corner's header, its
       cells, signoff's corner settings, the channel and the transmitter
       swing in use, and the sources of the benches, levels and model),
       and a run with the same hash reads it back and says so. At typical
       the second model run took 30 s and gave the same blocks and
       figures as the CI run (hand runs on commit 5b5c357).
   * - The three faults took 368 s after the rows.
     - The trim fault reran the model bench at typical (330 s), and the
       threshold fault the threshold bench at four corners on two of the
       cores that signoff gives each fault (367 s).
     - A held-clock DC sweep of each comparator at trim codes 0 and 63
       gives the trim DAC's sense and reach (trim_sense, 61.8 mV at
       typical against -63.9 mV with the fault, hand runs), and both
       faults aim at rows of the threshold bench at typical alone, which
       runs in 2.3 minutes.

With both fixes the clean-clone CI run of commit 1b483d4 gave the same
figures, its rows ended 2470 s after the lane's sign-off began and its
faults 129 s later, and it took 2607 s and 312.0 CPU minutes in all.

30 Sensitivity runs on transistors
==================================

The lane bench was first run at typical with the far end lowered to
100 mVppd (``make lane-swing-100``, hand run on commit 6b87fe1). The
table gives what failed, its cause and its fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The bench stopped in its block measurements: no step of the
       sampling-instant deck reached the even -h1 comparator.
     - The step deck drives the pad with the bench transmitter's swing,
       which the run had lowered with the rest. At 100 mVppd the step at
       the CTLE output no longer crosses the -h1 threshold at the
       bench's h1 code, so no instant can be read.
     - The sampling instant is the receiver's, and the step deck keeps
       the bench transmitter's own 800 mVppd; the far-end swing of a
       sensitivity run reaches the pulses and the lane deck only.

31 CI cost without shared results
=================================

The block store of section 29 broke the rule that benches share no
results: the model bench's figures at the nominal corners hung on the
order in which signoff started the benches. It was removed. The lane
bench measures its own blocks and trains at every corner, and the model
bench runs its 8 mismatch samples and one nominal run at typical, which
adds that run and the trim fault's model run (about 9 CPU minutes each
at typical) to CI. The table gives what was tried to pay for them and
what it gave.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Each trim map took 105 to 129 CPU s of a bench offset sample at
       typical, and ran in 45 runs of CI (offset, model and lane).
     - The held-clock map deck stepped all 64 codes, with long levels
       where one side of the DAC carries few units.
     - The DAC steers each bit's current to one load node or the other,
       so each code's load-node difference is the sum of its bits'
       weights. The deck steps through code 40 and the six codes one bit
       from it. On the 64-code maps of the 8 typical samples of a run of
       bench offset on commit 6f1c106 the sum stood within 0.21 mV of
       every code (0.35 mV about code 24), input-referred. The map now
       takes 23 to 48 CPU s a sample (typical, eight runs on eight
       cores, hand run on commit 89736b2).
   * - The first map by bit weights failed its drift check at typical:
       178 uV over the last quarter of a level.
     - With 3 ns a level, the level after a jump of 48 codes (56 to 8)
       had not settled, and the one after 24 codes drifted 87 uV.
     - A level lasts 3 ns for every 4 codes of the jump that reaches it;
       the worst level then drifts 41 uV.
   * - The pulse deck took 294 CPU s at typical.
     - Its seven operating points came from direct Newton, which fell
       back to gmin stepping at every boost code.
     - Gmin stepping at reltol 1e-4 first: 108 CPU s with responses
       within 3e-7 (hand runs on the deck of bench model, typical,
       nominal, both decks beside the same load).
   * - Reading all four comparators in one window at code 32 would halve
       the raw windows.
     - A comparator's flips move with its mux's select: unselected, they
       lay up to 1.4 mV from the selected reading in the 8 typical
       samples of the run above, read from the same windows.
     - Not done: each window still reads the two comparators of one
       select.
   * - The clean-clone CI run of commit eecdc03 failed: bench offset
       stopped at fast sample 6 on a check ramp that read
       1, 1, 0, 1, 1, 1, 1.
     - The check's window began inside the comparator's toggling band,
       so its rising ramp started at 1 and the reader refused it. With
       the trim maps by bit weights and the windows at code 32 centred on
       the preamp balances, the expected flips lay a little higher there
       than before.
     - A ramp that starts and ends at 1 (or at 0) has its flip at the
       window's end: the window is moved and read again in a deck of the
       misses, as one that stayed at 1 was. A ramp that starts at 1 and
       ends at 0 is still refused. Run again by hand at fast, samples 1
       to 6, on commit a7dffc2: every sample gave its figures, and sample
       6 read that check in its third deck of misses (moved down, then
       back), 103 CPU s more.

The clean-clone CI run of commit eecdc03 took 6797 s and 784.8 CPU
minutes on an eight-core machine of about half the core speed of the one
that ran commit 1b483d4, against the review's 6161 s and 756.5 CPU
minutes for commit 6f1c106 on a machine of this speed, whose model bench
read four nominal corners from the lane bench's files. By bench it took
offset 303.9, lane 188.8, model 108.0, loop 44.1, flow 40.6, threshold
21.0 and the faults 18.2 CPU minutes, the faults 812 s after the rows. The
250 CPU minutes and 45 minutes asked stay unmet.
