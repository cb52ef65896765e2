# ------------------------------------------------------------------
# test_lane_codes.py: code sources of the lane bench
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import decks  # noqa: E402
import lane  # noqa: E402

SETTINGS = {"vdd": 1.2}


def sources(text):
    return {line.split()[0][1:]: line.split(None, 3)[3] for line in text.splitlines()}


def test_static_codes_bit_by_bit():
    lines = sources(decks.code_sources(SETTINGS, 5, 33, (32, 1, 62, 63)))
    assert [lines[f"boost{bit}"] for bit in range(4)] == ["1.2", "0", "1.2", "0"]
    assert [lines[f"h{bit}"] for bit in range(6)] == ["1.2", "0", "0", "0", "0", "1.2"]
    assert [lines[f"t1_{bit}"] for bit in range(6)] == ["1.2"] + ["0"] * 5
    assert lines["t2_0"] == "0" and lines["t2_5"] == "1.2"
    assert lines["div_reset"] == "0"


def test_start_codes_step_only_the_bits_that_differ():
    lines = sources(decks.code_sources(SETTINGS, 14, 16, (33, 32, 32, 32), start=(10, 16, (32, 32, 32, 32))))
    assert lines["boost3"] == "1.2" and lines["boost1"] == "1.2"
    assert lines["boost2"].startswith("PWL(0 0 ") and lines["boost2"].endswith(" 1.2)")
    assert lines["t0_0"].startswith("PWL(0 0 ")
    assert lines["t0_5"] == "1.2" and lines["h4"] == "1.2"
    times = [float(word) for word in lines["boost2"][4:-1].split()[0::2]]
    assert times == pytest.approx([0, decks.CODE_STEP, decks.CODE_STEP + decks.CODE_EDGE])
    assert decks.CODE_STEP + decks.CODE_EDGE < decks.RELEASE


def test_start_codes_falling_bit():
    lines = sources(decks.code_sources(SETTINGS, 2, 16, (32,) * 4, start=(10, 16, (32,) * 4)))
    assert lines["boost3"].startswith("PWL(0 1.2 ") and lines["boost3"].endswith(" 0)")


def test_thresholds_in_use_take_in_offset_and_trained_trim():
    import numpy as np
    from model.blocks import Blocks
    thresholds = np.array([sign * 2.5e-3 * np.arange(64) for sign in (1, -1, 1, -1)])
    steps = np.tile(2e-3 * (np.arange(64) - 32), (4, 1))
    blocks = Blocks(ui=100e-12, dt=1e-12, pulses={code: np.ones(4) for code in range(16)},
                    thresholds=thresholds, trim_steps=steps, offsets=np.array([1e-3, -2e-3, 0.0, 3e-3]),
                    ctle_offsets=np.zeros(16), instants=np.zeros(4), clock_phase=0.0)
    codes = {"boost": 3, "h1": 10, "trims": (33, 30, 32, 40)}
    found = lane.trained_thresholds(blocks, codes)
    assert found["even_plus"] == pytest.approx(25e-3 - 1e-3 - 2e-3)
    assert found["even_minus"] == pytest.approx(-25e-3 + 2e-3 + 4e-3)
    assert found["odd_plus"] == pytest.approx(25e-3)
    assert found["odd_minus"] == pytest.approx(-25e-3 - 3e-3 - 16e-3)
    table = lane.lane_blocks(blocks, codes, 40e-12).thresholds
    assert [table[k, 10] for k in range(4)] == pytest.approx(list(found.values()))
