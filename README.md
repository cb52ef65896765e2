<!-- ------------------------------------------------------------------
     README.md: gunsight-unrolled-rx receiver lane
     ------------------------------------------------------------------ -->

# gunsight-unrolled-rx

gunsight-unrolled-rx is a 10 Gb/s NRZ receiver lane in IHP SG13G2 for
accelerator-to-accelerator links across a board or a short cable. It takes
the signal from the pad to 32 streams at 312.5 Mb/s. HBT current-mode logic
carries the data path from vcc = 2.5 V, and 1.2 V CMOS (vdd) handles the
last demultiplexing. The equaliser is one CTLE stage and a half-rate,
one-tap, loop-unrolled DFE with four HBT latch comparators, each with its
own threshold and trim DAC.

## 1 Block diagram

```
 rx_p/n ─ term ─ ctle ─┬─ comparator +h1, −h1 (even, clk) ─ mux ─ latch ─┐ each latch selects
   (pad, ESD, 50 Ω)    └─ comparator +h1, −h1 (odd, clkb) ─ mux ─ latch ─┘ the other half's mux
 latches 5 Gb/s ─ cml_demux 1:2 ×2 ─ cml_demux 1:2 ×4 ─ cml2cmos ×8 ─ tspc_demux ×8 ─ ×16 ─ data[31:0]
 ck_p/n 5 GHz ─ clock_rx ─ cml_div2 ─ cml_div2 ─ cml2cmos ─ tspc_div2 ─ tspc_div2 ─ clk312
```

## 2 Results

The figures below come from the clean-clone `.ci/run` of commit 36d8bf7.
The comparator and the mux are extracted from their drawn layouts
(capacitance only); every other leaf cell is the schematic (netlisted
from xschem, estimated wire loads), and the link model is fed by those
block measurements, as marked. At each corner the lane bench measures the
blocks, trains the logic on the link model and runs the transistor lane
at the boost, h1, trims and clock phase that the logic found there. The
datasheet (`doc/datasheet.rst`, section 3) gives every row's least,
typical and greatest figure over the corners and mismatch samples of the
same run.

| Figure | Value | Limit | Source |
|---|---|---|---|
| PRBS7 errors at 10 Gb/s through pads and channel, trained codes | 0 of 128 bits at each of typical, slow, slow_cold and fast (232 simulated) | 0, 127 bits or more | extracted comparator and mux, bench lane |
| Eye height at the selected comparator's input | 226.0 (typical), 202.6 (slow), 223.1 (slow_cold), 226.6 (fast) mVppd | 60 (slow, extracted) | extracted comparator and mux, bench lane |
| Model agreement eye against the transistor eye | 1.71, 1.85, 1.58, 1.74 % (same order) | 20 % | model and extracted comparator and mux, bench lane |
| Training on the model; boost, h1 code | 93,100 (14, 18) typical; 96,520 (9, 18) slow; 103,056 (9, 18) slow_cold; 120,308 (15, 15) fast | 200,000 | model, bench lane |
| Budget eye at the trained code's own eye centre less the half-gap, timing margin, at an estimated 1e-12 (1 mVrms, 1 ps rms assumed) | 162.7 mVppd, 0.73 UI typical; 129.5, 0.70 slow; 131.4, 0.64 slow_cold; 139.4, 0.63 fast | 0.3 UI (stretch) | model, bench lane |
| Energy from vcc and vdd | 17.91 pJ/bit at typical (15.49 slow, 15.57 slow_cold, 20.65 fast) | 20 at typical | extracted comparator and mux, bench lane |
| Comparator memory, half-gap after 7 of its own equal decisions | 0.73 typical, 1.49 slow, 0.91 slow_cold, 0.23 fast mV | 2 (own row) | extracted comparator and mux, bench threshold |
| Speculative threshold at code 63, largest step, reversals; floor at code 0 (worst corners) | 133.2 mV, 2.77 mV, 0; 1.30 mV | 120, 4, 0; 2 | extracted comparator, bench threshold |
| Comparator delay, clock to half the latched output | 13.4 typical, 21.6 slow, 13.9 slow_cold, 9.9 fast ps | 40 | extracted comparator, `signoff/comparator.toml` |
| DFE loop, clock to the other half's mux output | 53.41 ps at slow (40.13 typical, 42.67 slow_cold, 32.97 fast) | 100 ps | extracted comparator and mux, bench loop |
| Wrong decisions on the between-thresholds pattern | 0 at every corner | 0 | bench loop |
| CTLE boost at 5 GHz, code 0 to 15 | -0.07 to 8.80 dB at slow | 2 or less, 6.5 or more | schematic, bench ctle |
| CTLE DC gain spread over codes, compression at 750 mVppd | < 0.001 dB at slow, 0.50 dB worst corner | 1.5, 1 (own row) | schematic, bench ctle |
| Residual offset after trim, at the centre of two flips, worst of four clocked checks, at the temperature of the walk | 0.43 to 4.38 mV over 32 runs (8 samples at each corner), read to 1.2 mV or finer | 8 (4 stretch, missed at slow sample 6) | extracted comparator and mux, bench offset |
| Trim range, least of the four comparators | 52.0 mV at least (slow); 56.5 slow_cold, 59.9 typical, 66.6 fast | 40 | bench offset |
| Trim cover, least range less the CTLE's movement | 46.0 mV at least (slow); 50.8 slow_cold, 54.1 typical, 61.1 fast | 40.5 (own row) | bench offset |
| Stored trims' distance from their rails | 34.3 mV at least (slow) | 8 (own row) | bench offset |
| Raw offset sigma of each comparator over 8 samples | 3.95 to 9.93 mV typical; 5.41 to 11.64 mV slow; 3.86 to 8.93 mV slow_cold; 3.46 to 8.45 mV fast, the odd -h1 comparator highest | 9 (own rows; odd -h1 at typical and slow pending) | bench offset |
| Greatest Vce of a conducting npn13G2, div_reset held | 1.682 V fast, 1.463 V typical, 1.342 V slow_cold, 1.184 V slow (divider followers) | 1.4 V (own row, pending) | extracted comparator and mux, lane operating points |
| Logic bench failures, untrimmable cases reported | 0, 3 | 0, 1 or more | RTL with the model, bench logic |
| Outputs unknown after reset | 0 | 0 | RTL in Icarus, bench reset |
| Routed logic: setup and hold slack at the slow and fast Liberty corners, 5 % derate | setup 0.306 slow, 1.033 fast; hold 0.230 slow, 0.029 fast ns; 0 routing violations; 9,551 cells, 173,542 um2 | 0 or more; 0 | RTL through the stock OpenROAD flow, bench flow |
| Channel SDD21 at 5 GHz | -14.0 dB | 14 dB down | channel model and its netlist, `tests/test_channel.py` |

A 128-bit run proves no low error rate, and ngspice's devices are silent
in transient. Every deck takes tolerances of 1 nA and 10 uV, and the lane
deck runs at reltol 1e-3 with 10 nA, falling back to 1e-4. The run built
both layouts, passed `signoff/comparator.toml` and `signoff/mux.toml`
(DRC, LVS, extraction, the delay row, the mux's layout fault), ended
`signoff/lane.toml` in SIGNOFF OPEN with every open row on the pending
list, caught its 3 faults and passed its 604 tests. It took 3725 s (62
minutes, against the 60 asked) and 426.9 CPU minutes on 8 cores, against
the 250 CPU minutes asked (pending as ci-cost); its offset bench took
183.0 CPU minutes against the plan's 120 (offset-cost). Each bench now
measures what its figures need in its own run folder, and none reads
another's files. The lane bench trains at every corner, the model bench
runs its 8 mismatch samples and one nominal run at typical, and the trim
fault fails that nominal run's training. The clean-clone run of commit
eecdc03 took 6797 s and 784.8 CPU minutes on a machine of about half the
core speed, by bench offset 303.9, lane 188.8 and model 108.0, which
`make check` prints. It stopped on one offset run at fast, whose check
ramp began inside a toggling band (Design failures, section 31). That
reading is fixed, and the whole CI was not run again. Every row still open stands in `signoff/pending`, which
`make check` prints.

![Eye at the comparator inputs, slow, transistors against the model](doc/plots/lane_eye_slow.png)

## 3 Sign-off

`signoff` is the project's sign-off command, and the project needs it: it
judges every row of the specification from the configuration
`signoff/lane.toml`, which includes the locked limits
`signoff/lane.limits.toml`, judges the cells that cross between the
supplies from `signoff/supplies.toml`, whose rows are the project's own,
and the drawn comparator and mux (DRC, LVS, extraction and one delay row
each) from `signoff/comparator.toml` and `signoff/mux.toml`.
Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the pending
list, `signoff/pending`, which names each unmet row and each part not built
yet with its reason; `make check` prints it.

## 4 Use

The project needs the tools of its machine image: ngspice, xschem,
Verilator, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts
under `$FLOW_HOME`, Magic, netgen, KLayout with its Python module
(`$PYTHON_EXE`), the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff`. `bash .ci/run` installs make, gcc, g++ and the Python packages
(numpy, scipy, scikit-rf, matplotlib, pytest) and runs the test command,
`make check`.

Two commands, in this order, set up and check a fresh clone:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages of `requirements.txt`, netlists the schematics, draws the comparator and the mux, builds the logic and training libraries, trains the logic on the model at typical and runs the whole transistor lane there, printing its figures and rows (about 30 minutes); it exits non-zero while a row at typical is missed, today lane_vce_held of the pending list |
| `make check` | the test command: the same builds, the tests, `signoff run` on `signoff/supplies.toml`, `signoff/comparator.toml`, `signoff/mux.toml` and `signoff/lane.toml`, the pending list, the wall time and the CPU time |

Longer runs stay outside CI as make targets; the datasheet records their
results.

| Command | What it does |
|---|---|
| `make plots` | after `make check`, draws the eyes at typical and slow (transistors against the model), the model's bathtub and the training trace at typical from the lane bench's runs, both drawn cells and the routed logic, into `doc/plots/` |
| `make flow` | places, routes and times the logic by the stock OpenROAD flow, as bench flow does, in `build/flow` |
| `make offset-sweep-64` | the raw offset alone over 64 mismatch samples at slow and at typical, each comparator's mean, sigma, interval and trim coverage, and the offset histogram |
| `make sensitivity` | after `make check`, the least far-end swing and the most channel loss at which the logic trains the model to an error-free lane at each corner, and the lane on a 0.5 dB channel, on the model |
| `make -j3 lane-sensitivity` | the transistor lane at typical just inside both of those limits and on the 0.5 dB channel |
| `make -j2 lane-loss`, `make lane-swing-N` | the transistor lane at typical on channels of 11 and 17 dB, or with a far-end swing of N mVppd |
| `make shares`, `make memory` | each device group's share of the offset sigma, and the comparator's memory after runs of 1 to 300 equal decisions |

## 5 Contents

The sources are laid out as below.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (term, ctle, bias, comparator, threshold_dac, trim_dac, mux, cml_latch, clock_rx, cml2cmos, tspc_latch, cml_reset, tspc_reset) |
| `spice/` | levels above the leaf cells (slicer, dfe_half, input_stage, front_end, first_demux, cml_div2, cml_demux, tspc_div2, tspc_demux, lane); the lane and every bench deck of its front end instantiate the same levels |
| `layout/` | Magic Tcl scripts of the comparator and the mux, their make rules, the EXTBlock step and the layout plot script |
| `tests/faults/` | deliberate test bugs that `signoff` plants in a copy |
| `channel/` | board trace generator and its generated netlist |
| `benches/` | the lane, model, offset, threshold and loop benches, their measurements, block decks, the supplies decks and the plot scripts |
| `rtl/`, `tb/` | logic (SystemVerilog), its Verilator harness, logic bench and Icarus reset test |
| `flow/` | the stock OpenROAD flow's settings and constraints for the logic, its script and the reader of its reports |
| `sw/` | C training of boost and h1 against a register HAL, built by `make sw` |
| `model/` | link model, the lane word by word, the register model and the training library's ctypes front |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | tests of the measurements, the channel and the testbench |
| `doc/` | datasheet, design review, design failures and plots |

The datasheet is `doc/datasheet.rst`, the review of the plan
`doc/design_review.rst`, and the design failures met on the way
`doc/failures.rst`.
