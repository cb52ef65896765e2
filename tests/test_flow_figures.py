# ------------------------------------------------------------------
# test_flow_figures.py: figures read from the flow's reports
# ------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def run_tree(tmp_path, corners="corners.rpt", route="route.json", sdc="final.sdc",
             report="report.json"):
    """A work folder as the flow leaves it, from the cases."""
    places = {"reports": (corners, "6_corners.rpt"), "logs": (route, "5_2_route.json"),
              "results": (sdc, "6_final.sdc")}
    for kind, (source, target) in places.items():
        folder = tmp_path / kind / figures.STAGE
        folder.mkdir(parents=True, exist_ok=True)
        if source is not None:
            shutil.copy(CASES / source, folder / target)
    if report is not None:
        shutil.copy(CASES / report, tmp_path / "logs" / figures.STAGE / "6_report.json")
    return tmp_path


# ---------------------------------------------------------------- slack
def test_least_slack_of_each_check_and_corner():
    slacks = figures.corner_slacks(text("corners.rpt"))
    assert slacks["slow"] == pytest.approx((0.0487, 0.2561))
    assert slacks["fast"] == pytest.approx((1.1058, 0.0509))


def test_negative_slack_is_read_with_its_sign():
    slacks = figures.corner_slacks(text("corners_violation.rpt"))
    assert slacks["slow"] == pytest.approx((-0.2140, 0.2561))
    assert slacks["fast"] == pytest.approx((1.1058, -0.0123))


def test_setup_and_hold_are_not_swapped():
    swapped = text("corners.rpt").replace("setup", "SWAP").replace("hold", "setup").replace("SWAP", "hold")
    slacks = figures.corner_slacks(swapped)
    assert slacks["slow"] == pytest.approx((0.2561, 0.0487))


def test_garbled_slack_fails():
    with pytest.raises(figures.FlowError, match="unread line 21"):
        figures.corner_slacks(text("corners_garbled.rpt"))


def test_missing_corner_fails():
    with pytest.raises(figures.FlowError, match="fast"):
        figures.corner_slacks(text("corners_one_corner.rpt"))


def test_empty_report_fails():
    with pytest.raises(figures.FlowError):
        figures.corner_slacks("")


# ---------------------------------------------------------------- derate
def test_derate_is_the_lesser_side_in_either_order():
    assert figures.derate_pct(text("final.sdc")) == pytest.approx(3.0)
    assert figures.derate_pct(text("final_late_smaller.sdc")) == pytest.approx(2.0)


def test_derate_missing_a_side_fails():
    with pytest.raises(figures.FlowError, match="early and late"):
        figures.derate_pct(text("final_no_late.sdc"))


def test_garbled_derate_fails():
    with pytest.raises(figures.FlowError, match="unread derate"):
        figures.derate_pct(text("final_garbled.sdc"))


# ---------------------------------------------------------------- whole run
def test_figures_of_a_clean_run(tmp_path):
    found = figures.figures(run_tree(tmp_path))
    assert found["setup_slack_slow_ns"] == pytest.approx(0.0487)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.0509)
    assert found["route_violations"] == 0
    assert found["derate_pct"] == pytest.approx(3.0)
    assert found["cells"] == 9402


def test_route_violations_are_counted(tmp_path):
    found = figures.figures(run_tree(tmp_path, route="route_violations.json"))
    assert found["route_violations"] == 12


@pytest.mark.parametrize("missing", ["corners", "route", "sdc", "report"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(figures.FlowError, match="missing"):
        figures.figures(run_tree(tmp_path, **{missing: None}))


def test_truncated_metrics_fail(tmp_path):
    with pytest.raises(figures.FlowError, match="5_2_route.json"):
        figures.figures(run_tree(tmp_path, route="route_truncated.json"))


def test_metrics_without_the_key_fail(tmp_path):
    with pytest.raises(figures.FlowError, match="no detailedroute__route__drc_errors"):
        figures.figures(run_tree(tmp_path, route="report.json"))
