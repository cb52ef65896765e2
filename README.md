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
at the boost, h1, trims and clock phase that the logic found there. "CI
run" means the clean-clone run of `bash .ci/run` on commit fe7ea64, whose
`signoff run signoff/lane.toml` ran every bench at every corner.

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| PRBS7 errors at 10 Gb/s through pads and channel, trained codes | 0 of 128 bits at each of typical, slow, slow_cold and fast | 0, 127 bits or more | schematic, bench lane, CI run |
| Eye height at the selected comparator's input | 240.7 (typical), 262.9 (slow), 275.2 (slow_cold), 211.9 (fast) mVppd | 60 (slow, extracted) | schematic, same runs |
| Model agreement eye against the transistor eye | 0.13, 2.15, 2.07, 0.83 % (same order) | 20 % | model and schematic, same runs |
| Training on the model | 112,100, 98,192, 101,536, 126,464 words (same order) | 200,000 | model, bench model, CI run |
| Budget eye, timing margin at an estimated 1e-12 (1 mVrms, 1 ps rms assumed) | 96.1 to 173.8 mVppd, 0.68 to 0.89 UI over the corners; 91.2 to 139.4 mVppd, 0.59 to 0.75 UI over 8 mismatch samples at typical | 0.3 UI (stretch) | model, bench model, CI run |
| Energy from vcc and vdd | 16.47 pJ/bit | 20 | schematic, bench lane at typical, CI run |
| Termination power from vtt, apart | 19.0 mW | | same run |
| Residual offset after trim, worst of 8 samples | 7.7, 7.4, 7.5, 6.8 mV (same order) | 8 (4 stretch) | schematic, bench offset, CI run |
| Trim range, least of 8 samples | 59.7, 52.2, 55.4, 66.1 mV | 40 | same runs |
| CTLE boost at 5 GHz, code 0 to 15 | -0.06 to 8.81 dB | 2 or less, 6.5 or more | schematic, bench ctle at slow, CI run |
| CTLE DC gain spread over codes | < 0.001 dB | 1.5 | same run |
| CTLE compression at 750 mVppd | 0.29 dB | 1 (own row) | same run |
| Speculative threshold at code 63, largest step, reversals; floor at code 0 | 134.3 to 174.0 mV, 2.80 mV, 0; 0.52 to 0.99 mV | 120, 4, 0; 2 | schematic, bench threshold at each corner, CI run |
| DFE loop, clock to the other half's mux output | 43.2 ps worst (slow) | 100 ps | schematic, bench loop at each corner, CI run |
| Wrong decisions on the between-thresholds pattern | 0 of 80 at every corner | 0 | same runs |
| Logic bench failures, untrimmable cases reported | 0 of 9 cases, 2 | 0, 1 or more | RTL with the model, bench logic, CI run |
| Outputs unknown after reset | 0 | 0 | RTL in Icarus, bench reset, CI run |
| Channel SDD21 at 5 GHz | -14.0 dB | 14 dB down | channel model and its netlist, `tests/test_channel.py` |

A 128-bit run proves no low error rate, and ngspice's devices are silent
in transient. The lane deck costs 4.3 to 5.3 CPU seconds a simulated bit
with its operating point, against the 1 s the plan aims at, and the lane
bench 27 to 37 CPU minutes a corner against 10. The CI run took 4544 s
of `make check` on 8 cores (76 minutes for `bash .ci/run`), far over the
30 minutes aimed at, with 401 tests passed. It ended in SIGNOFF PASS for
`signoff/supplies.toml` (25 of 25 items) and in SIGNOFF FAIL for
`signoff/lane.toml`, with exit 2: its spec items stood OPEN (24 of 30
met, the six flow rows open), but the fault trim_sense_reversed was not
counted. Under it the model bench ended in training_done = 0 (error 6)
at typical, slow and fast, and at slow_cold its pulse sweeps found no
operating point. The sweeps now have a fourth try with the held clock
the other way round, with which a hand run under the fault at slow_cold
ended in training_done = 0 as well; the full CI run was not repeated
after that change.
Every row still open stands in `signoff/pending`, which `make check`
prints.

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
