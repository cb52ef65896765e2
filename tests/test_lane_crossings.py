# ------------------------------------------------------------------
# test_lane_crossings.py: edge finding of the lane bench
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import decks  # noqa: E402


def test_crossings_direction_and_time():
    time = np.arange(0, 1e-9, 1e-12)
    clock = np.sin(2 * np.pi * 5e9 * (time - 30e-12))
    rising = decks.crossings(time, clock, 0.0, True)
    falling = decks.crossings(time, clock, 0.0, False)
    assert rising[0] == pytest.approx(30e-12, abs=0.01e-12)
    assert falling[0] == pytest.approx(130e-12, abs=0.01e-12)
    assert np.allclose(np.diff(rising), 200e-12, atol=0.01e-12)
