# ------------------------------------------------------------------
# test_lane_operating_point.py: operating point handed to the lane deck
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_voltages_by_node_name():
    voltages = lane.read_operating_point(CASES / "operating_point.txt")
    assert voltages == {"in": 2.0, "x1.m": 1.0, "x1.q1#base": 0.75}


@pytest.mark.parametrize("case", ["nan", "truncated", "sweep"])
def test_garbled_operating_point_fails(case):
    with pytest.raises(SystemExit):
        lane.read_operating_point(CASES / f"operating_point_{case}.txt")


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lane.read_operating_point(tmp_path / "lane_op.raw")
