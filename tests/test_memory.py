# ------------------------------------------------------------------
# test_memory.py: known answers for the comparator memory runs
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import comparators  # noqa: E402
import memory  # noqa: E402
from blockrun import BenchError  # noqa: E402

PERIOD = comparators.CLOCK_PERIOD

# ------------------------------------------------------------------
# Cells without self-heating
# ------------------------------------------------------------------

CELL = """\
.subckt comparator in_p in_n q_p q_n vss
XQ1 q_n in_p e vss npn13G2 Nx=1
XQ2 q_p in_n e vss npn13G2v Nx=1
+ le=1e-06
XR1 e vss vss rppd w=3u l=4u m=1 b=0
.ends
"""


def test_self_heating_off_on_every_hbt_alone():
    text = memory.without_self_heating(CELL)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert lines["XQ1"].endswith("Nx=1 selft=0")
    assert lines["XQ2"].endswith("le=1e-06 selft=0")
    assert "selft" not in lines["XR1"]


def test_self_heating_set_in_the_cell_or_no_hbt_is_refused():
    with pytest.raises(BenchError):
        memory.without_self_heating(CELL.replace("npn13G2 Nx=1", "npn13G2 Nx=1 selft=1"))
    with pytest.raises(BenchError):
        memory.without_self_heating(".subckt r a b\nXR1 a b b rppd w=1u l=1u\n.ends\n")


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def test_each_comparator_runs_both_signs_over_the_two_decks():
    first, second = memory.run_signs(0), memory.run_signs(1)
    assert set(first) == set(comparators.COMPARATORS)
    assert all(first[name] == -second[name] for name in first)
    assert sorted(first.values()) == [-1, -1, 1, 1]
    for half in ("even", "odd"):
        assert first[f"{half}_plus"] == -first[f"{half}_minus"]


def test_input_starts_at_the_first_level_and_holds_every_probe():
    levels, found = memory.plan(60, (1, 3, 10), -1)
    points = memory.input_points("odd_plus", levels, 0.5e-3)
    times = np.array([t for t, _ in points])
    values = np.array([v for _, v in points])
    assert times[0] == 0.0 and np.all(np.diff(times) > 0)
    for index, _, _, level in found:
        at = comparators.sample_time("odd_plus", index)
        assert np.interp(at, times, values) == pytest.approx(0.5e-3 + level, abs=1e-12)


def test_unheated_decks_run_shorter():
    settle, probes = memory.deck_plan(False)
    assert max(probes) == memory.UNHEATED_LONGEST and settle < memory.SETTLE_DECISIONS
    assert memory.deck_plan(True) == (memory.SETTLE_DECISIONS, memory.RUN_PROBES)


# ------------------------------------------------------------------
# Fit of the shares
# ------------------------------------------------------------------

def test_fit_known_answer_and_a_halved_time_constant():
    lengths = np.array([1, 3, 10, 30, 100, 300])
    gaps = 1e-3 + 4e-3 * (1 - np.exp(-lengths * PERIOD / 11e-9))
    electric, thermal, tau, error = memory.fit_memory(lengths, gaps, PERIOD)
    assert (electric, thermal, tau) == pytest.approx((1e-3, 4e-3, 11e-9), rel=1e-4)
    assert error < 1e-8
    faster = 1e-3 + 4e-3 * (1 - np.exp(-lengths * PERIOD / 5.5e-9))
    assert memory.fit_memory(lengths, faster, PERIOD)[2] == pytest.approx(5.5e-9, rel=1e-4)


def test_fit_of_an_opposite_heating():
    lengths = np.array([1, 5, 20, 70, 300])
    gaps = 3e-3 - 2e-3 * (1 - np.exp(-lengths * PERIOD / 4e-9))
    electric, thermal, tau, _ = memory.fit_memory(lengths, gaps, PERIOD)
    assert (electric, thermal, tau) == pytest.approx((3e-3, -2e-3, 4e-9), rel=1e-4)


@pytest.mark.parametrize("lengths, gaps", [
    ([1, 10, 100], [1e-3, 2e-3, 3e-3]),                  # too few
    ([1, 10, 100, 300], [1e-3, np.nan, 3e-3, 3e-3]),     # garbled
    ([1, 10, 10, 300], [1e-3, 2e-3, 2e-3, 3e-3]),        # repeated
    ([0, 10, 100, 300], [1e-3, 2e-3, 3e-3, 3e-3]),       # no run
])
def test_fit_refuses_bad_input(lengths, gaps):
    with pytest.raises(BenchError):
        memory.fit_memory(lengths, gaps, PERIOD)
