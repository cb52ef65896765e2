# ------------------------------------------------------------------
# test_mismatch_shares.py: known answers for the mismatch shares
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import blockrun  # noqa: E402
import comparators  # noqa: E402
import mismatch_shares as shares  # noqa: E402
from blockrun import BenchError  # noqa: E402

CELL = """.subckt comparator in_p in_n q vss
XQ1 q in_p e vss npn13G2 Nx=1
XQ1B q in_p e vss npn13G2 Nx=1
XR4 q vss vss rppd w=3u
+ l=10.2u m=1 b=0
XM1 e vss vss vss sg13_lv_nmos w=1u l=1u
Xinner q vss other
.ends
"""


# ------------------------------------------------------------------
# Mismatch by group
# ------------------------------------------------------------------

def test_mismatch_on_the_group_alone():
    text = shares.with_mismatch(CELL, [("comparator", ("xq1",))])
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert lines["XQ1"].endswith("mm_ok=1")
    assert lines["XQ1B"].endswith("mm_ok=1")
    assert lines["XR4"].endswith("l=10.2u m=1 b=0 mm_ok=0")
    assert lines["XM1"].endswith("mm_ok=0")
    assert "mm_ok" not in lines["Xinner"]


def test_whole_cell_and_other_cells():
    text = shares.with_mismatch(CELL, [("comparator", ("*",))])
    assert text.count("mm_ok=1") == 4 and "mm_ok=0" not in text
    text = shares.with_mismatch(CELL, [("trim_dac", ("*",))])
    assert text.count("mm_ok=0") == 4 and "mm_ok=1" not in text


def test_mm_ok_set_in_the_cell_is_refused():
    with pytest.raises(BenchError):
        shares.with_mismatch(CELL.replace("Nx=1\nXQ1B", "Nx=1 mm_ok=1\nXQ1B"), [])


def test_header_takes_the_mismatch_libraries():
    text = blockrun.sample_header(blockrun.lane_corner("slow"), 5)
    assert "hbt_wcs_mismatch" in text and "mos_ss_mismatch" in text and "res_wcs_mismatch" in text
    assert ".option seed=5" in text and ".temp 105" in text and ".param vcc=2.375" in text
    with pytest.raises(BenchError):
        blockrun.lane_corner("nokit_corner")


# ------------------------------------------------------------------
# Crossings and ramps
# ------------------------------------------------------------------

def test_crossing_known_answer():
    inputs = np.linspace(-0.1, 0.1, 101)
    assert comparators.rising_crossing(inputs, 1.9 * (inputs + 0.0137)) == pytest.approx(-0.0137, abs=1e-12)


@pytest.mark.parametrize("output", [
    lambda x: -1.9 * (x - 0.01),          # falls through zero
    lambda x: x + 1.0,                    # never crosses
    lambda x: np.sin(300 * x),            # crosses many times
])
def test_crossing_rejects_wrong_sweeps(output):
    inputs = np.linspace(-0.1, 0.1, 101)
    with pytest.raises(BenchError):
        comparators.rising_crossing(inputs, output(inputs))


def test_ramp_flip_known_answer():
    levels = -0.010 + 1e-3 * np.arange(20)
    flip, side = shares.ramp_flip(levels, levels > 0.0032)
    assert side == 0
    assert flip == pytest.approx(0.0035, abs=1e-9)


def test_ramp_flip_sides():
    levels = 1e-3 * np.arange(10)
    assert shares.ramp_flip(levels, np.zeros(10, dtype=bool)) == (None, 1)
    assert shares.ramp_flip(levels, np.ones(10, dtype=bool)) == (None, -1)
    with pytest.raises(BenchError):
        shares.ramp_flip(levels[::-1], levels > 0.004)


def test_falling_edges():
    time = np.linspace(0, 1e-9, 2001)
    clock = np.cos(2 * np.pi * 5e9 * time)
    edges = shares.falling_edges(time, clock)
    assert edges == pytest.approx(50e-12 + 200e-12 * np.arange(5), abs=1e-14)


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def test_report_sigma_and_failures():
    seeds = [1, 2, 3]
    results = {("input_pair", 1): {"held": [0.001, -0.001, 0.002, -0.002]},
               ("input_pair", 2): {"held": [0.003, -0.003, 0.0, 0.0]},
               ("input_pair", 3): {"error": "no operating point"}}
    text, failures = shares.report(results, "slow", seeds)
    expected = np.std([0.001, -0.001, 0.002, -0.002, 0.003, -0.003, 0.0, 0.0], ddof=1)
    row = next(line for line in text.splitlines() if line.startswith("input_pair held"))
    assert float(row.split()[4]) == pytest.approx(1e3 * expected, abs=0.01)
    assert failures == 1 and "input_pair seed 3: no operating point" in text


def test_crossing_rejects_an_input_that_does_not_rise():
    inputs = np.linspace(0.1, -0.1, 101)
    with pytest.raises(BenchError):
        comparators.rising_crossing(inputs, 1.9 * (inputs + 0.0137))
