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

RESULTS_TABLE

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
