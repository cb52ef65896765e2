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
     - ``lane`` bench at typical (prbs_typical). The pattern bench
       (dfe_pattern) is pending.
   * - R2
     - The clock phase was set at the eye centre on the CTLE output and
       left out the 25 to 45 ps of the clock path.
     - serious
     - The ``lane`` bench measures each comparator's sampling instant
       against ck_p/ck_n at the pins, by the data-step arrival at which its
       decision flips, and samples the eye there.
     - ``lane`` bench prints each comparator's sampling_delay and the
       eye_centre_offset, the shift from the bench's phase to the eye
       centre. The phase itself still comes from the bench, not from the
       model (pending).
   * - R3
     - A peak-distortion eye and a 127-bit PRBS7 eye differ by 52 % with no
       design fault.
     - serious
     - The agreement eye superposes pulses over the lane's own bits, codes
       and sampling instant, with nominal comparators and no noise.
     - pending (model_agreement, link model not built)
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
     - pending (training code not built)
   * - R6
     - With clk312 stopped no register, time-out or status is reachable.
     - serious
     - Registers, sequencer, time-outs and the lane-clock check run on pclk.
     - pending (logic not built)
   * - R7
     - Data leaking through cal stops the offset walk short or runs it to a
       rail.
     - serious
     - The far end idles during map and offset, and cal shorts rx_p to rx_n
       behind the termination (``term``).
     - pending (offset bench not built)
   * - R8
     - The locked corners never set vcc and vdd apart, so a level shifter
       sized there may not flip.
     - serious
     - Cells that cross supplies also run with the supplies set apart.
     - pending (``signoff/supplies.toml`` not built)
   * - R9
     - A rail or a closed eye still ends the sequence as done with error 0.
     - serious
     - A rail ends the sequence in an error before training, and training
       fails under 3 error-free codes.
     - pending (logic not built)
   * - R10
     - The CI budget counted only the lane, and no model bench saw mismatch.
     - serious
     - A CPU table, AC pulse responses and 8 fixed-seed model samples.
     - pending (model not built)
   * - R11
     - A 1.5 mV trim step leaves 35.7 to 40.2 mV of range against 40 mV.
     - serious
     - A 2 mV trim step, made like the threshold current so that it tracks
       the comparator's load (``trim_dac``).
     - pending (offset bench not built)
   * - R12
     - The CTLE's offset and the threshold DAC's gain mismatch go
       untrimmed.
     - minor
     - The input short sits behind the termination, so the trims take the
       CTLE's offset too. The DAC's gain mismatch is a term of the budget.
     - pending (offset and threshold benches not built)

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
     - pending (calibration logic and offset bench not built)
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
     - pending (training code not built)
