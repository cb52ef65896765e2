.. ------------------------------------------------------------------
.. design_review.rst: review findings of the plan and their cover
.. ------------------------------------------------------------------

==============================
Design review of the lane plan
==============================

1 Findings
==========

The plan was reviewed before design work by breaking it on concrete cases.
The table gives each finding with its failing case, its severity, the fix
that the design carries and the test or run that covers it. A cover marked
pending is a part of the lane not built yet, and its row stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - A comparator holds its decision for one UI, while the other half's
       mux needs it for two. On 1, 0, 0 with the middle bit between the
       thresholds the select follows the third bit.
     - serious
     - A CML latch after each mux (``dfe_half``), transparent while its own
       comparators hold, drives the other half's select and the demux.
     - bench lane at every corner (prbs_typical, prbs_corners); bench loop
       (dfe_pattern), the decisions on that pattern, at every corner.
   * - R2
     - The clock phase was set at the eye centre on the CTLE output and
       left out the 25 to 45 ps of the clock path.
     - serious
     - The ``lane`` bench measures each comparator's sampling instant
       against ck_p/ck_n at the pins, by the data-step arrival at which its
       decision flips, and samples the eye there.
     - bench model measures each comparator's sampling instant and puts
       the phase at the model's eye centre less that delay; bench lane runs
       the transistor lane at that phase at every corner (prbs_corners) and
       prints eye_centre_offset, the shift from the trained phase to the
       transistor eye's centre.
   * - R3
     - A peak-distortion eye and a 127-bit PRBS7 eye differ by 52 % with no
       design fault.
     - serious
     - The agreement eye superposes pulses over the lane's own bits, codes
       and sampling instant, with nominal comparators and no noise.
     - bench lane, row model_agreement at every corner;
       ``tests/test_model_link.py`` on hand-worked pulses.
   * - R4
     - A binary demux tree sends serial bit i to bitrev5(i + s).
     - serious
     - The demux outputs are wired so that data[k] carries serial bit k of a
       word (``lane.spice``), up to a rotation.
     - ``lane`` bench compares bits in natural order only (prbs_typical)
   * - R5
     - An h1 range that clips at code 0 scores the boost with more
       residual h1 higher.
     - minor
     - Boosts are scored by a vertical margin with both edges inside the
       range, for example a common shift of the four trims.
     - ``tests/test_training.py::test_clipped_range_follows_common_shift``
       (case ``tests/cases/training_clipped.json``).
   * - R6
     - With clk312 stopped no register, time-out or status is reachable.
     - serious
     - Registers, sequencer, time-outs and the lane-clock check run on pclk.
     - bench logic, cases clk312_stopped and clk312_fast (row
       logic_bench); ``tests/test_logic_bench.py::test_clock_check``.
   * - R7
     - Data leaking through cal stops the offset walk short or runs it to a
       rail.
     - serious
     - The far end idles during map and offset, and cal shorts rx_p to rx_n
       behind the termination (``term``).
     - bench offset at every corner with 8 mismatch samples (rows
       offset_residual, trim_range): cal on and the far end idle, as the
       logic calibrates.
   * - R8
     - The locked corners never set vcc and vdd apart, so a level shifter
       sized there may not flip.
     - serious
     - Cells that cross supplies also run with the supplies set apart.
     - ``signoff/supplies.toml``: cml2cmos, both DACs, the CTLE's
       steering, the cal driver and both reset cells at ss with vcc high
       and vdd low and the reverse, at -20 and 105 C.
   * - R9
     - A rail or a closed eye still ends the sequence as done with error 0.
     - serious
     - A rail ends the sequence in an error before training, and training
       fails under 3 error-free codes.
     - bench logic, cases untrimmable_even, untrimmable_odd (row
       logic_untrimmable) and closed_eye (error 8);
       ``tests/test_training.py::test_closed_eye_fails``.
   * - R10
     - The CI budget counted only the lane, and no model bench saw mismatch.
     - serious
     - A CPU table, AC pulse responses and 8 fixed-seed model samples.
     - bench model: AC pulse responses at every corner and 8 fixed-seed
       mismatch samples at typical (rows timing_margin, budget_eye); the
       CPU seconds of every bench in the datasheet's section 7.
   * - R11
     - A 1.5 mV trim step leaves 35.7 to 40.2 mV of range against 40 mV.
     - serious
     - A 2 mV trim step, made like the threshold current so that it tracks
       the comparator's load (``trim_dac``).
     - bench offset, row trim_range at every corner with 8 mismatch
       samples.
   * - R12
     - The CTLE's offset and the threshold DAC's gain mismatch go
       untrimmed.
     - minor
     - The input short sits behind the termination, so the trims take the
       CTLE's offset too. The DAC's gain mismatch is a term of the budget.
     - bench offset (the CTLE's offset at every boost code enters each
       walk); bench threshold prints gain_mismatch_mv, which the budget
       eye carries.

2 Second review
===============

A second reading of the plan against the specification gave three more
cases. Each is entered below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - The trims are found at one boost code, but the two CTLE pairs carry
       their own offsets. With +6 mV at boost 0 and -6 mV at a high boost,
       training leaves all four comparators 12 mV off against the 8 mV
       limit, and no bench with one boost code or no mismatch sees it.
     - serious
     - Offsets are calibrated at every boost code before training, a trim
       set is stored for each code and loaded when boost changes, and the
       offset bench reports the worst residual over the boost codes.
     - bench offset: the walk at all sixteen boost codes, the worst
       residual over them, and the clocked check at the worst code; the
       logic's trim table, ``tests/test_training.py::test_codes_write_loads_trims``.
   * - S2
     - Steering one tail between a flat and a degenerated pair cannot hold
       DC gain flat and stay linear. At 105 C the DC gain rises 4.6 dB at
       mid code, and a 375 mV input compresses the stage by over 4 dB.
     - serious
     - The CTLE is four binary-weighted slices sharing one load. Each slice
       steers its whole tail to its flat or its peaked pair, and its
       degeneration scales inversely with its current, so every slice has
       the same linear range and the DC gain is the same at every code.
     - bench ctle (``ctle_ac.sp``): rows ctle_dc_spread and the project's
       own ctle_compression, the worst compression at 750 mVppd over all
       sixteen boost codes (0.41 dB at slow, schematic). The compression is
       a DC sweep, so it does not see the peaked pairs' capacitors.
   * - S3
     - h1 is set at the centre of an error-free range that clips at code 0.
       With 5 mV of residual h1 and 40 mV of margin a side, training picks
       about 22 mV and the margin falls to 23 mV a side.
     - minor
     - Where code 0 is error-free, h1 is chosen by the widest error-free
       common trim shift instead of the centre of the clipped range.
     - ``tests/test_training.py::test_clipped_range_follows_common_shift``.

3 Review after the first lane
=============================

The review of the changes after the first lane gave four cases that bear
on this lane. Each is entered below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - L1
     - rsil peaked legs against rppd flat legs spread the CTLE's DC gain
       by about 2 dB at slow.
     - serious
     - Every leg of both pairs is 420 ohm of rppd and 420 ohm of rsil.
     - bench ctle at slow, row ctle_dc_spread.
   * - L2
     - RTL that never releases div_reset, or drives it inverted, passes
       the logic, reset and lane benches.
     - serious
     - The sequencer alone drives div_reset; the model holds clk312 and
       data while it is high; the reset switches cross supplies.
     - bench logic (row logic_bench); fault div_reset_held;
       ``tests/test_logic_bench.py::test_div_reset_after_start``;
       ``signoff/supplies.toml`` (cml_reset, tspc_reset).
   * - L3
     - The common trim shift reaches a rail before the eye's edge, and a
       first-found tie picks a poor h1.
     - serious
     - Training scores only edges that did not reach a trim rail and
       takes the centre of a tied plateau.
     - ``tests/test_training.py::test_wide_eye_takes_plateau_centre``
       (case ``tests/cases/training_wide.json``, a half eye wider than the
       trim reach).
   * - L4
     - Calibration at every boost code by ramps would take about 850 CPU
       minutes in the offset bench.
     - serious
     - Comparator thresholds and trim steps are measured once, the CTLE's
       offset at every boost code from DC points, the walk runs on those
       figures and one clocked ramp checks the worst code.
     - bench offset at every corner with 8 samples (CI run of commit
       fe7ea64: residual 7.7 mV at most). The held-clock thresholds left
       out up to 15 mV of what the clocked comparator adds, so one clocked
       run a comparator now measures its threshold at code 32; the bench
       took 105 CPU minutes for its 32 runs, against the plan's 32
       (offset-cost in the pending list).
   * - L5
     - A flow moved out of CI when CI runs long would leave its six
       binding rows pending, and a slow flow is not out of reach, so no
       release could be cut.
     - serious
     - The flow stays bench flow in CI, a command bench with no corners.
       Its cost is cut inside the flow: the global router is steered to
       the upper metals, the core is filled to 50 %, and its routing runs
       on four threads, so that it ends with the lane's other benches.
     - bench flow in the clean-clone CI run of commit 36d8bf7: the six
       flow rows met (setup slack 0.306 ns at slow, hold slack 0.029 ns
       at fast, no routing violation, 5 % derate), the flow's run ending
       before the model bench's last; that CI run took 3725 s, so both
       analog faults now aim at rows of the threshold bench at typical
       and the model bench reads the lane bench's block measurement of
       the same inputs, and the flow stays in CI. The clean-clone CI run
       of commit 1b483d4 held the flow with the same figures and took
       2607 s.

4 Repairs after the first lane
==============================

The same review asked for four repairs of the first lane. Each is entered
below with its fix and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Repair
     - Fix
     - Cover
   * - The CTLE's peaked and flat legs of different resistors.
     - Every leg of both pairs is 420 ohm of rppd and 420 ohm of rsil.
     - case L1 above.
   * - The cal switch added 76 fF to each pad.
     - A 32 um hv PMOS, sized for the idle far end: 211 to 217 fF a side
       with it, 198 fF without.
     - ``term_cal.sp`` at every corner and at the crossed supplies; the
       datasheet, section 4.1.
   * - The lane bench's block decks kept their own copy of the lane's
       front-end wiring, without its 2.5 GHz wire load.
     - The levels slicer_plus, slicer_minus, input_stage, front_end and
       first_demux, which the lane and every bench deck instantiate.
     - ``tests/test_levels.py`` (every instance of a level has its ports;
       the front end draws its input stage first); benches lane, model,
       offset, threshold and loop at every corner.
   * - With nominal devices the thresholds at h1 code 16 were 3.4 and
       0.7 mV off centre.
     - Of the 6 ns ramps' error, self-heating; of the clocked offset left
       after it, the threshold DAC's cascode on one of the preamp's load
       nodes, now balanced by a dummy cascode on the other.
     - bench threshold at every corner, row threshold_floor; the
       datasheet, section 3.


5 Review after the trained lane
===============================

The review of the trained lane read its netlists, benches and first
clean-clone CI run, and gave seven cases. Four of them (T1, T2, T4, T5)
had to be settled before the comparator and the mux are drawn, because
drawing fixes their sizes. T6 and T7 followed, and T3 last. All seven
are entered below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - T1
     - The residual row rested on one clocked check and a straight-line
       trim map through codes 0, 32 and 63; the check read 7.72 mV where
       the map gave 2.09 mV, and three comparators of each sample were
       never measured.
     - serious
     - Each trim DAC is mapped at all 64 codes in a held-clock run, the
       walk and the model take that map, every comparator is checked
       clocked at its own worst boost code with the stored trims, and
       the row takes the worst check. The gap came from the self-heating
       drift at each clocked run's start, read at different moments by
       the anchor and the check; both now ramp alike. A check more than
       a step off its map moves the map at that boost and the walk runs
       again (Design failures, section 15).
     - bench offset at every corner with 8 samples (offset_residual,
       trim_range); ``tests/test_offset.py`` (a DAC with a carry error,
       the worst pick in both orders, garbled maps and checks).
   * - T2
     - Raw offset sigma of 16.7 mV at slow against a least trim reach of
       52.2 mV less 11.3 mV of CTLE movement: about 2.4 sigma.
     - serious
     - The groups' shares were measured and the comparator resized
       (preamp at twice the current, half the degeneration and load,
       parallel input, track and latch devices); the CTLE's largest slice
       has two devices a side.
     - ``make shares`` (``benches/mismatch_shares.py``); own rows
       offset_raw_sigma_* (sigma of each comparator's signed raw offset
       over 8 samples, 9 mV at most) and trim_cover (least reach less the
       CTLE's movement, 40.5 mV at least) at every corner; the datasheet,
       section 4.7.
   * - T3
     - The CPU table could not close: about 380 CPU minutes against a
       45-minute ceiling on 8 cores, with no cut named for the model
       bench.
     - serious
     - Each bench's CPU minutes stand in the datasheet, section 7, beside
       the plan's budget. Every deck takes tolerances of 1 nA and 10 uV,
       at which the slow lane finds its operating point at reltol 1e-3,
       and the lane's decks run at 1e-3 with 10 nA, falling back to 1e-4;
       the offset bench's clocked decks solve their operating point at
       1e-4 and run the transient at 1e-3 after a pause. A start without
       gmin stepping, DAC maps from DC points and four other solver starts
       were tried and did not hold (Design failures, sections 15, 18 and
       20). CI took 48 minutes; the offset bench, 138.6 CPU minutes
       against 120, stays in ``signoff/pending`` as offset-cost.
     - the clean-clone CI run of commit 2fbfa17 (2880 s, SIGNOFF OPEN) and
       the CPU table of the datasheet, section 7, from it and the run of
       024145f; ``tests/test_offset.py`` (the paused deck),
       ``tests/test_threshold.py`` (the clocked deck's second try).
   * - T4
     - With force on the mux's forcing transistors sit at a Vce of up to
       1.485 V with the supplies apart; the dividers' slave followers
       conduct at 1.61 V with div_reset held at fast.
     - serious
     - npn13G2v for the mux's forcing pair and for the DAC references'
       Vbe transistor, which the new measurement found. The divider
       followers are not fixed.
     - bench mux_force in ``signoff/supplies.toml``; own row
       lane_vce_held (``benches/devices.py``, its tests in
       ``tests/test_devices.py``), pending for the dividers; with force
       on the offset bench prints no device voltages, whose operating
       point failed at three samples (pending as offset-forced-devices);
       the datasheet, section 4.8.
   * - T5
     - Dropping a drawn cell's capacitors would drop its wires to other
       cells, about 2 and 1.3 ps of the loop.
     - minor
     - The comparator's outputs and DAC wires live in
       ``spice/slicer.spice``, the mux's outputs in
       ``spice/dfe_half.spice``; only wires inside a cell stay in its
       schematic.
     - bench loop at every corner (dfe_loop); ``tests/test_levels.py``.
   * - T6
     - Training scored every boost code at the block decks' fixed phase;
       on a lossier channel the higher codes' eye centres lay far from it,
       training chose boost 0, closed at every phase, and the bench
       stopped in an exception looking for its centre.
     - serious
     - The model's clock moves to each boost code's own eye centre
       (``link.boost_phases``), so training scores each code there; a
       closed eye everywhere ends in the logic's closed-eye error, and a
       trained code that never opens is printed as eye_centre_found = 0.
     - ``tests/test_training_phase.py`` on the cases
       ``tests/cases/training_phase_*.json`` (centre 54 ps early and 36 ps
       late at code 8, a 20 dB channel, a closed eye);
       ``tests/test_model_lane.py`` (a code sampled at its own phase,
       both signs); ``tests/test_model_link.py`` (phases that follow moved
       pulses, a closed code); ``tests/test_lane_training.py`` (the
       bench's figures); the lane at typical on 11 and 17 dB channels
       (datasheet, section 6).
   * - T7
     - The model's symbol was its own constant, apart from the bench
       transmitter's swing, so a weaker far end trained and compared the
       model for the wrong signal.
     - moderate
     - The model's symbol is half the bench transmitter's swing
       (lane.TX_SWING), read where the pulses are made.
     - ``tests/test_lanemodel.py`` (a changed swing moves the
       transmitter's levels and the model's pulse by the same 0.75).

6 Review after the drawn cells
==============================

The review of the lane on the drawn comparator and mux read a clean-clone
CI run of commit 884d458 and gave nine cases. V1 to V4 came from that
run's outputs, and V5 to V9 from a reading of the plan's changes against
the requirements. They are entered below with the test or run that covers
each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - V1
     - Every offset figure was read on a rising ramp from a held-clock
       operating point, at the threshold after a run of 0s; the raw
       offsets' mean lay the half-gap and about 1.2 mV below the nominal
       comparator's, and the trims zeroed that one-sided threshold.
     - serious
     - The mechanism was found first (mostly the last decision, kept on
       the latch's output nodes; self-heating about 1 mV with a 12 ns time
       constant). Every offset figure is read at the centre of a rising
       and a falling flip from the settled thermal state, with each
       one-sided figure printed beside it. The memory has an own row in
       the threshold bench, aimed at 2 mV. It read 4.66 mV at typical
       and 8.57 mV at slow on the extracted cell; of three recorded
       attempts the third, half the latch load at twice the latch tail
       with a neutralised track pair, is drawn, and the row reads 0.73,
       1.49, 0.91 and 0.23 mV at typical, slow, slow_cold and fast
       (extracted, hand runs of bench threshold on commit 86500ed, and
       the same in the clean-clone CI run of commit d2bee11).
     - ``make memory`` (datasheet, section 4.7, Comparator memory); bench
       offset at every corner (offset_residual, offset_raw, the sigma
       rows, at the centre); bench threshold (memory_half_gap);
       ``tests/test_offset.py`` (flips both ways, centre and half-gap,
       one-sided figures), ``tests/test_memory.py``,
       ``tests/test_threshold.py``; signoff/comparator.toml
       (comparator_delay, DRC and LVS of the redrawn cell); Design
       failures, sections 22 and 25.
   * - V2
     - The sigma rows rest on 8 samples, whose sigma has a 90 % interval of
       0.70 to 1.80 times its figure; one comparator at slow is covered
       to 4.2 sigma on the mean's side.
     - moderate
     - A 64-sample sweep of the raw offset outside CI gives the mean, the
       sigma and its interval; in CI the sigma rows stay and the own row
       trim_rail_distance (each stored trim at least 8 mV from either
       rail) must hold in every sample.
     - bench offset (trim_rail_distance); ``make offset-sweep-64``, hand
       run on commit 0c4a4ca: covered at typical by 5.9 sigma or more,
       short at slow (odd +h1 4.48 sigma), pending as offset-cover-slow
       (datasheet, section 4.7).
   * - V3
     - The README's eye plot at slow came from the schematic run of
       commit fe7ea64, beside a table of the extracted run.
     - minor
     - Each plot is redrawn by its committed script from the run that the
       results table names, and the datasheet names that run under it.
     - ``make plots``, run on the clean-clone CI run of commit 36d8bf7:
       the eyes at typical and slow, the bathtub, the training trace and
       the routed logic were redrawn from it; the datasheet names that
       run under each plot, and the README's and the datasheet's result
       tables name the same run.
   * - V4
     - The windows and checks stepped 2 mV, so every offset figure was
       read to +-1 mV, a quarter of the 4 mV stretch row.
     - minor
     - The checks step 1 mV a decision within 4 mV of each expected
       one-sided flip, so the residual's centre is read to 0.5 mV and the
       anchors' to 1 mV; the bench prints each check's resolution.
     - bench offset (residual_resolution_mv, check_resolution_*);
       ``tests/test_offset.py`` (the check's path, the resolution);
       datasheet, section 4.7.
   * - V5
     - With a half-gap above the noise the walk stops on a flip, a
       half-gap less three noise sigmas past the centre, and neighbouring
       boost codes' trims alternate by up to two half-gaps.
     - serious
     - The walk turns at its first crossing, walks back to the second and
       stores the middle; the bench's walk does the same on the rising
       and falling maps.
     - bench logic, cases band and untrimmable_band (logic_bench,
       logic_untrimmable); ``tests/test_logic_bench.py``,
       ``tests/test_offset.py`` (a band from either state, a band at a
       rail); Design failures, section 23.
   * - V6
     - Both-ways ramps from a held-clock start would read the deck's
       start-up drift into the gap, and ramps of a few nanoseconds could
       not tell one-clock memory from self-heating.
     - moderate
     - The mechanism is read from probe decisions after 1 to 300 equal
       decisions, self-heating on and off; every offset deck holds the
       settled thermal state through its operating point.
     - ``make memory``; bench offset (the settling deck, 62 to 64 of 118
       thermal nodes held at typical and slow); ``tests/test_offset.py``
       (the extrapolated rise), ``tests/test_netlist.py``.
   * - V7
     - The plan had no place for the cost of both-ways ramps and settled
       starts; the offset bench was over its budget and CI near 60
       minutes.
     - serious
     - One settling deck a run, both comparators of a mux select in one
       window, the checks in one deck, 232 lane bits, and ``make check``
       prints its CPU time beside the wall time.
     - the datasheet's CPU table, section 7; offset-cost and ci-cost in
       ``signoff/pending``, the latter after three recorded attempts
       (Design failures, sections 26 and 27).
   * - V8
     - A model shift keyed on the lane's previous bit is a constant on
       each comparator; the real key is the comparator's own sample 2 UI
       before, selected or not.
     - serious
     - Each comparator in the model lane and the walk is a two-state chain
       on its own last decision; the budget eye loses the half-gap, and
       the agreement eye stays free of it.
     - ``tests/test_model_lane.py`` (the +h1 comparator's own decision
       differs from bit n-2), ``tests/test_model_link.py`` (the budget eye
       loses the half-gap), ``tests/test_lane_half_gaps.py``; bench model
       (budget_eye, timing_margin).
   * - V9
     - A 3-sigma row over 8 samples holds a 4.5-sigma cover only at a
       sigma of 9 mV and fails a good comparator with a probability of
       0.2.
     - moderate
     - No such row; the coverage is judged on the 64-sample sweep, and CI
       holds trim_rail_distance in every sample.
     - bench offset (trim_rail_distance); ``make offset-sweep-64``, hand
       run on commit 0c4a4ca, judges the coverage (datasheet, section
       4.7).

7 Review before the release
===========================

The review before the release read a clean-clone CI run of commit 6f1c106
on a machine of about half the core speed of the one before, and the
plan's section on the changes before the release. Cases W1, W2, W3, W7
and W8 are entered below with the test or run that covers each; W3 is
not met. W9, from a later reading of the held lane, follows them. Cases
W4 (offset cover at slow), W5 (held dividers over breakdown) and W6 (the
datasheet) stand open, with their rows on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - W1
     - The model bench at the four nominal corners read the block
       measurements that the lane bench had stored under a hash of its
       inputs, so a figure's source hung on the order in which signoff
       started the benches, and the hash missed the kit's model files.
     - serious
     - No store: every bench measures its own blocks in its own run
       folder. The lane bench trains at every corner and gives
       training_words and training_done; the model bench runs its 8
       mismatch samples and one nominal run at typical.
     - ``signoff/lane.toml`` (training_done on bench lane,
       training_done_typical on bench model); ``tests/test_lane_training.py``
       (the bench measures its blocks through measure_blocks alone).
   * - W2
     - No circuit fault moved a row of the model bench: both failed rows
       of the threshold bench.
     - serious
     - The reversed trim sense fails training_done_typical, the model
       bench's nominal run at typical, where training ends in the
       calibration error.
     - the fault trim_sense_reversed in ``signoff/lane.toml``, run by
       every ``signoff run``.
   * - W3
     - CI took 6161 s and 756.5 CPU minutes on a machine of half the core
       speed, 17 minutes inside its 120, with the model bench's nominal
       corners costing nothing through W1.
     - serious
     - Trim maps from bit weights, the pulse deck's operating points by
       gmin stepping at reltol 1e-4, and ``make check`` prints CPU
       minutes by bench. Not met: the clean-clone CI run of commit
       eecdc03 took 6797 s and 784.8 CPU minutes on a machine of the same
       speed, and failed on one offset run, since fixed.
     - ``make check`` (CPU by bench, ``tests/test_cpu_report.py``);
       ci-cost and offset-cost in ``signoff/pending`` (Design failures,
       section 31).
   * - W7
     - A training error raised SystemExit in the lane bench, which voided
       training_done and the logic's error with the run.
     - serious
     - After a training error the lane bench prints the training figures
       and the error, runs no transistor deck and ends normally, so the
       training rows fail on their figures and the lane's rows on their
       missing ones.
     - ``tests/test_lane_training.py`` (a closed eye ends training in
       error 8 with no transistor deck run).
   * - W8
     - Trim maps read at a DAC's own pins would not see the trim fault,
       which swaps the DAC's outputs in the slicer.
     - serious
     - The model's trim steps are read signed at the slicer's load nodes
       inside the front end, from bit weights about code 40.
     - ``tests/test_trim_map_fault.py`` (the fault planted in a copy of
       the levels reverses the sign of every comparator's trim steps,
       about +64 mV at code 0 and -62 mV at code 63 at typical).
   * - W9
     - The datasheet, section 4.5, claimed one held operating point and a
       fixed alignment; the second divider's master keeps its power-up
       state.
     - minor
     - Section 4.5 states both held states.
     - The model's rotation of 0 to 31 bits a release
       (``tests/test_model_lane.py``).
