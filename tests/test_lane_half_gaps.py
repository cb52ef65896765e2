# ------------------------------------------------------------------
# test_lane_half_gaps.py: the model's half-gaps from the threshold runs
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import decks  # noqa: E402
import lane  # noqa: E402


def clocked(gaps_low, gaps_high):
    """Clocked thresholds {(name, code): (centre, half-gap)} at codes 0 and 63."""
    found = {}
    for index, name in enumerate(decks.ORDER):
        found[(name, 0)] = (0.5e-3 * index, gaps_low[index])
        found[(name, 63)] = (0.1 * (-1) ** index, gaps_high[index])
    return found


def test_half_gap_is_the_larger_of_the_two_codes_in_either_order():
    low = (4.1e-3, 2.0e-3, 7.3e-3, 0.0)
    high = (3.9e-3, 2.6e-3, 5.9e-3, 1.1e-3)
    assert lane.half_gaps(clocked(low, high)) == pytest.approx([4.1e-3, 2.6e-3, 7.3e-3, 1.1e-3])
    assert lane.half_gaps(clocked(high, low)) == pytest.approx([4.1e-3, 2.6e-3, 7.3e-3, 1.1e-3])


def test_half_gap_below_zero_at_one_code_takes_the_other():
    gaps = lane.half_gaps(clocked((-0.5e-3, 1e-3, 1e-3, 1e-3), (2e-3, 1e-3, 1e-3, 1e-3)))
    assert gaps[0] == pytest.approx(2e-3)


@pytest.mark.parametrize("change", [
    lambda found: found.pop(("odd_plus", 63)),
    lambda found: found.pop(("even_minus", 0)),
    lambda found: found.__setitem__(("odd_minus", 0), (0.0, np.nan)),
    lambda found: found.__setitem__(("odd_minus", 63), (0.1, np.nan)),
    lambda found: found.update({("even_plus", 0): (0.0, -1e-3), ("even_plus", 63): (0.1, -2e-3)}),
])
def test_missing_or_garbled_half_gap_is_refused(change):
    found = clocked((1e-3,) * 4, (1e-3,) * 4)
    change(found)
    with pytest.raises(SystemExit):
        lane.half_gaps(found)


def test_threshold_table_takes_the_thresholds_apart_from_the_memory(monkeypatch):
    import threshold

    static = {name: np.linspace(0.0, 0.063 * (1 if "plus" in name else -1), 64) for name in decks.ORDER}
    found = clocked((4e-3, 3e-3, 2e-3, 1e-3), (1e-3, 2e-3, 3e-3, 5e-3))
    remembered = {name: (4.5e-3, 0.1e-3, 4.6e-3) for name in decks.ORDER}
    monkeypatch.setattr(threshold, "static_ends", lambda settings: None)
    monkeypatch.setattr(threshold, "static_thresholds", lambda settings, ends: static)
    asked = []

    def clocked_thresholds(settings, levels, memory=True):
        asked.append(memory)
        return found, remembered if memory else {}

    monkeypatch.setattr(threshold, "clocked_thresholds", clocked_thresholds)
    table, gaps = lane.threshold_table({})
    assert asked == [False]
    assert table.shape == (4, 64)
    assert table[1][0] == pytest.approx(0.5e-3)
    assert gaps == pytest.approx([4e-3, 3e-3, 3e-3, 5e-3])
