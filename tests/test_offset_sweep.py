# ------------------------------------------------------------------
# test_offset_sweep.py: raw offset statistics and coverage
# ------------------------------------------------------------------
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import offset_sweep as sweep  # noqa: E402

CASES = ROOT / "tests" / "cases" / "offset_sweep"


def figures(raw, shift_0=-60.0, shift_63=55.0, gap=1.0, low=-2.0, high=3.0):
    values = {"ctle_offset_low_mv": low, "ctle_offset_high_mv": high}
    for name in sweep.NAMES:
        values.update({f"raw_{name}_mv": raw, f"half_gap_{name}_mv": gap,
                       f"trim_shift_0_{name}_mv": shift_0, f"trim_shift_63_{name}_mv": shift_63})
    return values


def write_runs(folder, corner, samples):
    for number, values in enumerate(samples, start=1):
        run = folder / "spec" / "offset" / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        lines = ["offset: ngspice took 1.0 CPU s in all"] + [f"{name} = {value:.3f}" for name, value in values.items()]
        (run / "command.log").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------

def test_sigma_interval_of_eight_samples():
    low, high = sweep.sigma_interval(1.0, 8)
    assert low == pytest.approx(0.70, abs=0.01)
    assert high == pytest.approx(1.80, abs=0.01)


def test_mean_sigma_and_side_for_a_positive_mean():
    samples = [figures(value) for value in (2.0, 4.0, 6.0, 8.0)]
    item = sweep.comparator_summary(samples, "even_plus")
    assert item["mean"] == pytest.approx(5.0)
    assert item["sigma"] == pytest.approx(math.sqrt(20 / 3))
    assert item["side"] == "code 0"
    assert item["reach"] == pytest.approx(60.0)
    assert item["movement"] == pytest.approx(5.0)
    assert item["cover"] == pytest.approx(55.0)
    assert item["sigmas"] == pytest.approx((55.0 - 5.0) / math.sqrt(20 / 3))


def test_negative_mean_takes_code_63_side():
    samples = [figures(value) for value in (-2.0, -4.0, -6.0, -8.0)]
    item = sweep.comparator_summary(samples, "odd_minus")
    assert item["side"] == "code 63"
    assert item["reach"] == pytest.approx(55.0)
    assert item["mean"] == pytest.approx(-5.0)


def test_least_reach_and_worst_in_both_orders():
    first = [figures(1.0, shift_0=-40.0), figures(-9.0, shift_0=-70.0), figures(3.0)]
    for samples in (first, first[::-1]):
        item = sweep.comparator_summary(samples, "even_minus")
        assert item["worst"] == pytest.approx(-9.0)
        assert item["reach"] == pytest.approx(55.0)


def test_memory_counts_only_above_its_aim():
    calm = sweep.comparator_summary([figures(1.0, gap=1.9), figures(3.0, gap=0.5)], "even_plus")
    held = sweep.comparator_summary([figures(1.0, gap=0.5), figures(3.0, gap=4.0)], "even_plus")
    assert calm["memory"] == 0.0
    assert held["memory"] == pytest.approx(4.0)
    assert held["sigmas"] < calm["sigmas"]


def test_verdict_against_the_interval():
    assert sweep.verdict({"sigmas": 6.0, "sigmas_low": 5.0}) == "covered"
    assert sweep.verdict({"sigmas": 5.0, "sigmas_low": 4.0}).startswith("covered at the estimate")
    assert sweep.verdict({"sigmas": 4.0, "sigmas_low": 3.0}) == "not covered"


# ------------------------------------------------------------------
# Reading runs
# ------------------------------------------------------------------

def test_runs_are_read_by_corner(tmp_path):
    write_runs(tmp_path / "slow", "slow", [figures(value) for value in (1.0, 2.0, 3.0)])
    corners = sweep.read_runs([tmp_path / "slow"])
    assert list(corners) == ["slow"]
    assert sorted(corners["slow"]["samples"]) == [1, 2, 3]
    assert corners["slow"]["failed"] == []


def test_garbled_or_missing_log_is_a_failed_sample(tmp_path):
    write_runs(tmp_path, "typical", [figures(1.0), figures(2.0), figures(3.0)])
    shutil.copy(CASES / "garbled.log", tmp_path / "spec" / "offset" / "typical_sample_2" / "command.log")
    (tmp_path / "spec" / "offset" / "typical_sample_3" / "command.log").unlink()
    corners = sweep.read_runs([tmp_path])
    assert sorted(corners["typical"]["samples"]) == [1]
    assert corners["typical"]["failed"] == [2, 3]
    with pytest.raises(SystemExit):
        sweep.main([str(tmp_path / "summary.txt"), str(tmp_path)])
    assert "2 failed" in (tmp_path / "summary.txt").read_text()


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.read_runs([tmp_path])
