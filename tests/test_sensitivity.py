# ------------------------------------------------------------------
# test_sensitivity.py: swing, channel re-scale and bisection
# ------------------------------------------------------------------
import csv
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sensitivity"
sys.path.insert(0, str(ROOT / "benches"))
import sensitivity  # noqa: E402
from model.blocks import CHANNEL_DELAY, pulse_from_ac, synthetic_blocks, synthetic_transfer  # noqa: E402

UI              = 100e-12
DT              = 1e-12
SWEEP           = np.arange(20e6, 40e9 + 1, 20e6)   # the lane bench's top, 40 GHz
BOOST_DB        = 4.0
TOLERANCE       = 1e-3        # of the pulse's peak


@pytest.fixture(scope="module")
def blocks():
    return synthetic_blocks()


def front_end_pulse(loss_db):
    """Pulse through the model trace of loss_db at 5 GHz and the stand-in CTLE."""
    length = sensitivity.trace_length(loss_db)
    transfer = (synthetic_transfer(SWEEP, 0.0, BOOST_DB, UI) * np.exp(2j * np.pi * SWEEP * CHANNEL_DELAY)
                * sensitivity.model_sdd21(SWEEP, length))
    return pulse_from_ac(SWEEP, transfer, UI, DT, 0.8, 25e-12)


@pytest.fixture(scope="module")
def measured():
    return front_end_pulse(sensitivity.SPEC_LOSS_DB)


def aligned(pulse, loss_db, size):
    """A directly computed pulse moved by the delay the re-scale takes out."""
    grid_size = 1 << int(np.ceil(np.log2(4 * (int(np.ceil(sensitivity.LEAD * UI / DT)) + size))))
    _, delay = sensitivity.ratio_on_grid(grid_size, DT, loss_db)
    shift = int(round(delay / DT))
    moved = pulse[shift:] if shift >= 0 else np.concatenate((np.zeros(-shift), pulse))
    return np.pad(moved, (0, max(size - moved.size, 0)))[:size]


# ------------------------------------------------------------------
# Swing
# ------------------------------------------------------------------

def test_half_swing_halves_every_pulse_exactly(blocks):
    half = sensitivity.with_swing(blocks, 0.4)
    for code, pulse in blocks.pulses.items():
        assert np.array_equal(half.pulses[code], 0.5 * pulse)
    assert np.array_equal(half.thresholds, blocks.thresholds)
    assert np.array_equal(half.offsets, blocks.offsets)
    assert half.clock_phase == blocks.clock_phase


def test_swing_scales_up_too_and_refuses_zero(blocks):
    double = sensitivity.with_swing(blocks, 1.6)
    assert np.array_equal(double.pulses[3], 2 * blocks.pulses[3])
    with pytest.raises(ValueError, match="swing"):
        sensitivity.with_swing(blocks, 0.0)


# ------------------------------------------------------------------
# Channel re-scale
# ------------------------------------------------------------------

def test_trace_lengths_give_their_loss():
    assert sensitivity.trace_length(14.0) == pytest.approx(0.5111, abs=0.05e-3)
    for loss_db in (0.5, 30.0):
        at_5ghz = sensitivity.model_sdd21([5e9], sensitivity.trace_length(loss_db))[0]
        assert 20 * np.log10(abs(at_5ghz)) == pytest.approx(-loss_db, abs=1e-3)


def test_same_loss_returns_the_pulse(measured):
    again = sensitivity.with_loss(measured, DT, UI, sensitivity.SPEC_LOSS_DB)
    assert again.size == measured.size
    assert np.abs(again - measured).max() < TOLERANCE * measured.max()


def test_measured_loss_leaves_the_blocks_alone(blocks):
    assert sensitivity.with_channel(blocks, sensitivity.SPEC_LOSS_DB) is blocks


@pytest.mark.parametrize("loss_db", [0.5, 3.0, 20.0, 30.0])
def test_rescale_matches_the_trace_computed_directly(measured, loss_db):
    # The stand-in front end has no reflections, so here the re-scale is exact
    got = sensitivity.with_loss(measured, DT, UI, loss_db)
    wanted = aligned(front_end_pulse(loss_db), loss_db, got.size)
    assert np.abs(got - wanted).max() < TOLERANCE * wanted.max()


def test_more_loss_lowers_the_main_cursor_monotonically(measured):
    losses = [0.5, 6.0, 14.0, 18.0, 22.0, 26.0, 30.0]
    peaks = [sensitivity.with_loss(measured, DT, UI, loss).max() for loss in losses]
    assert np.all(np.diff(peaks) < 0)
    assert peaks[-1] < 0.5 * peaks[2] < peaks[0]


def test_rescale_of_blocks_changes_pulses_only(blocks):
    longer = sensitivity.with_channel(blocks, 20.0)
    assert set(longer.pulses) == set(blocks.pulses)
    assert longer.pulses[8].max() < blocks.pulses[8].max()
    assert np.array_equal(longer.thresholds, blocks.thresholds)
    assert np.array_equal(longer.instants, blocks.instants)


def test_pulse_that_has_not_decayed_is_refused(measured):
    cut = measured[:int(np.argmax(measured)) + 300]
    with pytest.raises(ValueError, match="not decayed"):
        sensitivity.with_loss(cut, DT, UI, 20.0)


def test_pulse_spread_past_its_record_is_refused(measured):
    # the shortest record whose last ui is under 1 % of the peak holds 14 and 20 dB, not 30 dB
    peak = measured.max()
    end = next(end for end in range(int(np.argmax(measured)) + 100, measured.size, 20)
               if np.abs(measured[end - 100:end]).max() < 0.01 * peak)
    short = measured[:end]
    assert sensitivity.with_loss(short, DT, UI, 20.0).max() < peak
    with pytest.raises(ValueError, match="outside its record"):
        sensitivity.with_loss(short, DT, UI, 30.0)


# ------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------

def counted(threshold, passing_below):
    calls = []

    def passes(value):
        calls.append(value)
        return value <= threshold if passing_below else value >= threshold
    return passes, calls


def test_bisection_finds_a_least_swing():
    passes, calls = counted(0.3137, passing_below=False)
    limit = sensitivity.bisect(passes, 0.8, 0.05, steps=6)
    assert limit.state == "found"
    assert limit.step == pytest.approx(0.75 / 64)
    assert limit.value >= 0.3137 > limit.value - limit.step
    assert calls[:2] == [0.8, 0.05] and len(calls) == 8


def test_bisection_finds_a_most_loss():
    passes, calls = counted(21.3, passing_below=True)
    limit = sensitivity.bisect(passes, 14.0, 30.0, steps=6)
    assert limit.state == "found"
    assert limit.step == pytest.approx(0.25)
    assert limit.value <= 21.3 < limit.value + limit.step
    assert len(calls) == 8


def test_bisection_reports_both_ends():
    passes, calls = counted(40.0, passing_below=True)
    beyond = sensitivity.bisect(passes, 14.0, 30.0)
    assert beyond.state == "beyond" and beyond.value == 30.0 and len(calls) == 2
    passes, calls = counted(10.0, passing_below=True)
    none = sensitivity.bisect(passes, 14.0, 30.0)
    assert none.state == "none" and none.value is None and len(calls) == 1


# ------------------------------------------------------------------
# Corner run with a stand-in judgement
# ------------------------------------------------------------------

def test_corner_records_every_point_failures_too(tmp_path, monkeypatch, blocks):
    # stand-in for training: the lane passes while code 8's peak exceeds 30 mV
    folder = tmp_path / "runs" / "typical"
    folder.mkdir(parents=True)
    (folder / "blocks.json").write_text(blocks.to_json())
    peak = blocks.pulses[8].max()

    def judge(trial):
        passed = int(trial.pulses[8].max() > 0.030)
        return {"trained": passed, "passed": passed, "words": 1, "boost": 8, "h1": 10,
                "budget_eye_mvppd": "1.00", "timing_margin_ui": "0.5000",
                "error": "" if passed else "logic error 8: stand-in"}

    monkeypatch.setattr(sensitivity, "judge", judge)
    assert sensitivity.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "out"),
                             "--corner", "typical"]) == 0
    rows = list(csv.DictReader((tmp_path / "out" / "points.csv").open()))
    assert list(rows[0]) == sensitivity.COLUMNS
    swings = [float(row["swing_mvppd"]) for row in rows if row["search"] == "swing"]
    assert len(swings) == 2 + sensitivity.BISECTIONS
    least = min(float(row["swing_mvppd"]) for row in rows if row["search"] == "swing" and row["passed"] == "1")
    assert least * 1e-3 / 0.8 * peak > 0.030 > (least - 750 / 64) * 1e-3 / 0.8 * peak
    assert any(row["passed"] == "0" and row["error"] for row in rows)
    assert [float(row["loss_db"]) for row in rows if row["search"] == "low"] == list(sensitivity.LOW_LOSSES)
    assert "typical" in (tmp_path / "out" / "table.txt").read_text()


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def test_missing_blocks_fail(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        sensitivity.load_blocks(tmp_path / "typical" / "blocks.json")
    with pytest.raises(SystemExit, match="no such file"):
        sensitivity.main(["--runs", str(tmp_path), "--out", str(tmp_path / "out")])


@pytest.mark.parametrize("name", ["blocks_truncated.json", "blocks_no_thresholds.json",
                                  "blocks_not_object.json"])
def test_garbled_blocks_fail(tmp_path, name):
    with pytest.raises(ValueError, match=name):
        sensitivity.load_blocks(CASES / name)
    folder = tmp_path / "slow"
    folder.mkdir()
    (folder / "blocks.json").write_text((CASES / name).read_text())
    with pytest.raises(SystemExit, match="blocks.json"):
        sensitivity.main(["--runs", str(tmp_path), "--out", str(tmp_path / "out"), "--corner", "slow"])
