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

The figures below come from the runs named. Every one is from the
schematic (leaf cells netlisted from xschem, estimated wire loads) or from
the link model fed by schematic block measurements, as marked; none is
from an extracted layout. At each corner the lane bench measures the
blocks, trains the logic on the link model and runs the transistor lane
at the boost, h1, trims and clock phase that the logic found there.

The comparator was resized against its offset after the last full CI run
(commit fe7ea64): three input, two track and two latch devices a side,
the preamp at twice the current with half the degeneration and load, DAC
units doubled, and the CTLE's largest slice split into two devices a
side. The mux's forcing pair and the DAC references' Vbe transistor are
now npn13G2v. No full clean-clone CI run has been made of this design:
one was stopped after its typical offset samples (commit a31a2c8, which
still had collector resistors on the forcing pair), and the rest are hand
runs of single benches. Each row says which.

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| PRBS7 errors at 10 Gb/s through pads and channel, trained codes | 0 of 128 bits at each of typical, slow, slow_cold and fast | 0, 127 bits or more | schematic, bench lane, CI run of fe7ea64, before the resize |
| Eye height at the selected comparator's input | 240.7 (typical), 262.9 (slow), 275.2 (slow_cold), 211.9 (fast) mVppd | 60 (slow, extracted) | schematic, same runs, before the resize |
| Model agreement eye against the transistor eye | 0.13, 2.15, 2.07, 0.83 % (same order) | 20 % | model and schematic, same runs, before the resize |
| Training on the model | 95,304 words at slow | 200,000 | model, bench lane at slow, hand run on the resized comparator before the npn13G2v changes |
| Budget eye, timing margin at an estimated 1e-12 (1 mVrms, 1 ps rms assumed) | 159.6 mVppd, 0.77 UI at slow | 0.3 UI (stretch) | model, same hand run |
| Energy from vcc and vdd | 16.47 pJ/bit; about 17.3 by arithmetic after the resize | 20 | schematic, bench lane at typical, CI run of fe7ea64 |
| Residual offset after trim, worst of four clocked checks | 1.05 to 2.41 mV over 8 samples at typical; 0.52 to 2.57 mV over slow samples 1 to 3 | 8 (4 stretch) | schematic, bench offset, stopped CI run of a31a2c8 and hand runs |
| Trim range, least of the four comparators | 58.2 mV at typical, 52.4 mV at slow | 40 | same runs |
| Trim cover, least range less the CTLE's movement | 53.4 mV at least at typical | 40.5 (own row) | same runs |
| Raw offset sigma at slow | about 9.9 mV (12 comparators), 16.7 mV before the resize | 9 (own row, pending) | schematic, hand runs of bench offset |
| CTLE boost at 5 GHz, code 0 to 15 | -0.07 to 8.80 dB | 2 or less, 6.5 or more | schematic, bench ctle at slow, hand run on the resized comparator |
| CTLE DC gain spread over codes, compression at 750 mVppd | < 0.001 dB, 0.29 dB | 1.5, 1 (own row) | same run |
| Speculative threshold at code 63, largest step, reversals; floor at code 0 | 134.9 to 172.1 mV, 2.76 mV, 0; 0.41 to 0.83 mV (slow, typical, fast) | 120, 4, 0; 2 | schematic, bench threshold, hand runs on the resized comparator |
| DFE loop, clock to the other half's mux output | 44.0 ps (slow), 34.4 ps (slow_cold), 30.5 ps (typical) | 100 ps | schematic, bench loop, hand runs on the resized comparator |
| Wrong decisions on the between-thresholds pattern | 0 of 80 at those corners | 0 | same runs |
| Greatest Vce of a conducting npn13G2 | 1.608 V at fast (divider followers with div_reset held); mux forcing pair now npn13G2v, 1.476 V against its 2.2 V | 1.4 V (own row, pending) | schematic, operating points, hand runs |
| Logic bench failures, untrimmable cases reported | 0 of 9 cases, 2 | 0, 1 or more | RTL with the model, bench logic, CI run of fe7ea64 |
| Outputs unknown after reset | 0 | 0 | RTL in Icarus, bench reset, CI run of fe7ea64 |
| Channel SDD21 at 5 GHz | -14.0 dB | 14 dB down | channel model and its netlist, `tests/test_channel.py` |

A 128-bit run proves no low error rate, and ngspice's devices are silent
in transient. The lane deck cost 4.3 to 5.3 CPU seconds a simulated bit
with its operating point in the CI run of fe7ea64, against the 1 s the
plan aims at. The offset bench now maps every trim DAC at all 64 codes and
checks all four comparators, and costs 540 to 1170 CPU s a run against the
plan's 225, so a full CI run is expected to last well over the 76 minutes
of the run of fe7ea64. Every row still open stands in `signoff/pending`,
which `make check` prints.

![Eye at the comparator inputs, slow, transistors against the model](doc/plots/lane_eye_slow.png)

## 3 Sign-off

`signoff` is the project's sign-off command, and the project needs it: it
judges every row of the specification from the configuration
`signoff/lane.toml`, which includes the locked limits
`signoff/lane.limits.toml`, and judges the cells that cross between the
supplies from `signoff/supplies.toml`, whose rows are the project's own.
Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the pending
list, `signoff/pending`, which names each unmet row and each part not built
yet with its reason; `make check` prints it.

## 4 Use

The project needs the tools of its machine image: ngspice, xschem,
Verilator, Icarus Verilog, Yosys, the IHP SG13G2 PDK under `$PDK_ROOT` and
`signoff`. `bash .ci/run` installs make, gcc, g++ and the Python packages
(numpy, scipy, scikit-rf, matplotlib, pytest) and runs the test command,
`make check`.

Three commands do the work on a fresh machine:

| Command | What it does |
|---|---|
| `make lane` | netlists the schematics, trains the logic on the model at typical and runs the whole transistor lane there, printing its figures |
| `make check` | the test command: netlists, the logic and training libraries, tests, `signoff run` on `signoff/supplies.toml` and `signoff/lane.toml`, the pending list and the wall time |
| `make plots` | after `make check`, draws the eye at slow (transistors against the model), the model's bathtub and the training trace at typical from the lane bench's runs into `doc/plots/` |

## 5 Contents

The sources are laid out as below.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (term, ctle, bias, comparator, threshold_dac, trim_dac, mux, cml_latch, clock_rx, cml2cmos, tspc_latch, cml_reset, tspc_reset) |
| `spice/` | levels above the leaf cells (slicer, dfe_half, input_stage, front_end, first_demux, cml_div2, cml_demux, tspc_div2, tspc_demux, lane); the lane and every bench deck of its front end instantiate the same levels |
| `tests/faults/` | deliberate test bugs that `signoff` plants in a copy |
| `channel/` | board trace generator and its generated netlist |
| `benches/` | the lane, model, offset, threshold and loop benches, their measurements, block decks, the supplies decks and the plot scripts |
| `rtl/`, `tb/` | logic (SystemVerilog), its Verilator harness, logic bench and Icarus reset test |
| `sw/` | C training of boost and h1 against a register HAL, built by `make sw` |
| `model/` | link model, the lane word by word, the register model and the training library's ctypes front |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | tests of the measurements, the channel and the testbench |
| `doc/` | datasheet, design review, design failures and plots |

The datasheet is `doc/datasheet.rst`, the review of the plan
`doc/design_review.rst`, and the design failures met on the way
`doc/failures.rst`.
