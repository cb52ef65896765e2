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
schematic (leaf cells netlisted from xschem, estimated wire loads, no
mismatch); none is from an extracted layout or from the link model, which
is not built yet. The lane ran with fixed codes (boost 10, h1 code 16,
trims 32) and a fixed clock phase (60 ps after a transmitter bit edge).

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| PRBS7 errors at 10 Gb/s through pads and channel | 0 | 0 | schematic, bench lane at typical (`signoff sim signoff/lane.toml lane --corner typical`) |
| Bits compared, natural order | 256 | 127 or more | same run |
| Eye height at the selected comparator's input | 174.8 mVppd | 60 (slow corner, extracted) | same run, typical |
| Energy from vcc and vdd | 16.30 pJ/bit | 20 | same run, typical |
| Termination power from vtt, apart | 19.0 mW | | same run, typical |
| Sampling instants against the clock pins | -3.6 to -5.3 ps | | same run, typical |
| Shift from the bench's phase to the eye centre | -14 ps | | same run, typical |
| CTLE boost at 5 GHz, code 0 to 15 | -0.06 to 7.82 dB | 2 or less, 6.5 or more | schematic, bench ctle at slow |
| CTLE DC gain spread over codes | < 0.001 dB | 1.5 | same run |
| CTLE compression at 750 mVppd | 0.41 dB | 1 (own row) | same run |
| Channel SDD21 at 5 GHz | -14.0 dB | 14 dB down | channel model and its netlist, `tests/test_channel.py` |

A 256-bit run proves no low error rate, and ngspice's devices are silent in
transient. The lane has not been run at slow, slow_cold or fast with
trained codes, and its operating point does not yet converge at slow and
fast; those rows, and every row whose part is not built yet, stand in
`signoff/pending`. The lane bench takes about 20 minutes of one core at
typical, and `bash .ci/run` took 1227 s on 8 cores, ending SIGNOFF OPEN
with 7 of 29 items met (prbs_typical, prbs_typical_bits, energy and the
four CTLE rows).

![Eye at the comparator inputs, typical](doc/plots/lane_eye_typical.png)

## 3 Sign-off

`signoff` is the project's sign-off command, and the project needs it: it
judges every row of the specification from the configuration
`signoff/lane.toml`, which includes the locked limits
`signoff/lane.limits.toml`. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the pending
list, `signoff/pending`, which names each unmet row and each part not built
yet with its reason; `make check` prints it.

## 4 Use

The project needs the tools of its machine image: ngspice, xschem, the
IHP SG13G2 PDK under `$PDK_ROOT` and `signoff`. `bash .ci/run` installs the
Python packages (numpy, scipy, scikit-rf, matplotlib, pytest) and runs the
test command, `make check`.

Two commands do the work on a fresh machine:

| Command | What it does |
|---|---|
| `make lane` | netlists the schematics and runs the whole transistor lane at typical, printing its figures |
| `make check` | the test command: netlists, tests, `signoff run signoff/lane.toml`, the pending list and the wall time |

## 5 Contents

The sources are laid out as below.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (term, ctle, bias, comparator, threshold_dac, trim_dac, mux, cml_latch, clock_rx, cml2cmos, tspc_latch) |
| `spice/` | levels above the leaf cells (dfe_half, cml_div2, cml_demux, tspc_div2, tspc_demux, lane) |
| `channel/` | board trace generator and its generated netlist |
| `benches/` | the lane testbench, its measurements and block decks |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | tests of the measurements, the channel and the testbench |
| `doc/` | datasheet, design review, design failures and plots |

The datasheet is `doc/datasheet.rst`, the review of the plan
`doc/design_review.rst`, and the design failures met on the way
`doc/failures.rst`.
