# ------------------------------------------------------------------
# test_lane_eye.py: eye at the selected comparator, known answers
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402
import lanemeasure as measure  # noqa: E402

UNIT     = 100e-12
STEP     = 1e-12
MAIN     = 0.20      # cursor at the comparator input, volts
POST     = 0.05      # first postcursor left for the DFE
THRESHOLD = 0.04     # +h1 and -h1 comparators


def waveforms(bits, delay, skew=0.0, sign=1.0):
    """Clock pins and CTLE output, bit k peaking at crossing k + skew.

    The output moves linearly between bit centres, so a sample away from
    the centre sees part of its neighbour.
    """
    count = bits.size - delay - 4
    time = np.arange(0, (count + 2) * UNIT, STEP)
    crossing = np.arange(1, count + 1) * UNIT
    pins = 0.4 * np.sin(np.pi * time / UNIT)
    index = np.arange(count) + delay
    level = MAIN * (2.0 * bits[index] - 1.0) + POST * (2.0 * bits[index - 1] - 1.0)
    ctle = sign * np.interp(time, crossing + skew, level)
    waves = {"v(xlane.ctle_p)": ctle / 2, "v(xlane.ctle_n)": -ctle / 2,
             "v(ck_p)": pins / 2, "v(ck_n)": -pins / 2}
    return time, waves, crossing


THRESHOLDS = {"even_plus": THRESHOLD, "even_minus": -THRESHOLD,
              "odd_plus": THRESHOLD, "odd_minus": -THRESHOLD}
ZERO = {name: 0.0 for name in THRESHOLDS}


def test_eye_known_answer():
    bits = measure.prbs7(300)
    time, waves, crossing = waveforms(bits, delay=17)
    eye = lane.lane_eye(time, waves, bits, THRESHOLDS, ZERO, crossing[10], crossing[-10])
    # ones: MAIN + POST - h1 or MAIN - POST + h1; zeros likewise, so 2 (MAIN - POST + h1)
    assert eye == pytest.approx(2 * (MAIN - POST + THRESHOLD), abs=1e-9)


def test_eye_uses_sampling_instant():
    bits = measure.prbs7(300)
    time, waves, crossing = waveforms(bits, delay=17, skew=40e-12)
    late = {name: 40e-12 for name in THRESHOLDS}
    eye = lane.lane_eye(time, waves, bits, THRESHOLDS, late, crossing[10], crossing[-10])
    assert eye == pytest.approx(2 * (MAIN - POST + THRESHOLD), abs=1e-9)
    early = lane.lane_eye(time, waves, bits, THRESHOLDS, {n: -40e-12 for n in THRESHOLDS},
                          crossing[10], crossing[-10])
    assert early < eye - 0.05


def test_eye_swapped_comparators_differ():
    bits = measure.prbs7(300)
    time, waves, crossing = waveforms(bits, delay=17)
    swapped = {name: -value for name, value in THRESHOLDS.items()}
    eye = lane.lane_eye(time, waves, bits, swapped, ZERO, crossing[10], crossing[-10])
    # the wrong comparator adds its threshold to the postcursor
    assert eye == pytest.approx(2 * (MAIN - POST - THRESHOLD), abs=1e-9)


def test_eye_takes_worst_half():
    bits = measure.prbs7(300)
    time, waves, crossing = waveforms(bits, delay=17)
    # The -h1 comparator bounds the ones and the +h1 one the zeros.
    for worse in ("even_minus", "odd_plus"):
        shifted = dict(THRESHOLDS)
        shifted[worse] += 0.01 if worse.endswith("minus") else -0.01
        eye = lane.lane_eye(time, waves, bits, shifted, ZERO, crossing[10], crossing[-10])
        assert eye == pytest.approx(2 * (MAIN - POST + THRESHOLD) - 0.01, abs=1e-9)


def test_eye_inverted_input_is_closed():
    bits = measure.prbs7(300)
    time, waves, crossing = waveforms(bits, delay=17, sign=-1.0)
    eye = lane.lane_eye(time, waves, bits, THRESHOLDS, ZERO, crossing[10], crossing[-10])
    assert eye < 0


def test_eye_without_samples_fails():
    bits = measure.prbs7(300)
    time, waves, crossing = waveforms(bits, delay=17)
    with pytest.raises(SystemExit):
        lane.lane_eye(time, waves, bits, THRESHOLDS, ZERO, crossing[10], crossing[12])


def test_eye_centre_finds_skew():
    bits = measure.prbs7(300)
    for skew in (-20e-12, 30e-12):
        time, waves, crossing = waveforms(bits, delay=17, skew=skew)
        centre = lane.eye_centre(time, waves, bits, THRESHOLDS, ZERO, crossing[10], crossing[-10])
        assert centre == pytest.approx(skew, abs=1.1e-12)
