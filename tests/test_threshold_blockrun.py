# ------------------------------------------------------------------
# test_threshold_blockrun.py: tables, logs and codes of block benches
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import blockrun  # noqa: E402
import decks  # noqa: E402
from blockrun import BenchError  # noqa: E402


def test_read_table_columns():
    columns = blockrun.read_table(CASES / "threshold_table_plain.txt", ["v(a)", "v(b)"])
    assert columns["scale"].tolist() == [0.0, 1.0]
    assert columns["v(a)"].tolist() == [1.0, 1.5]
    assert columns["v(b)"].tolist() == [2.0, -0.25]


@pytest.mark.parametrize("case", ["header", "nan", "garbled", "short", "empty"])
def test_read_table_rejects_bad_files(case):
    with pytest.raises(BenchError):
        blockrun.read_table(CASES / f"threshold_table_{case}.txt", ["v(a)", "v(b)"])


def test_read_table_missing_file():
    with pytest.raises(OSError):
        blockrun.read_table(CASES / "threshold_table_absent.txt", ["v(a)", "v(b)"])


def test_fatal_lines_of_a_log():
    log = "\n".join([
        "Note: Starting dynamic gmin stepping",
        "doAnalyses: TRAN:  Timestep too small; initial timepoint",
        "Error: no such vector clk_p",
        "Warning: redefinition of .subckt diodevdd_2kv, ignored",
        "Total iterations = 2757",
    ])
    assert blockrun.fatal_lines(log) == ["doAnalyses: TRAN:  Timestep too small; initial timepoint",
                                         "Error: no such vector clk_p"]
    assert blockrun.fatal_lines("Total iterations = 12\nNote: Dynamic gmin stepping completed") == []


def test_code_levels_bit_order_and_range():
    levels = decks.code_levels("h", 37, 6, 1.2)
    assert [levels[f"h{bit}"] for bit in range(6)] == [1.2, 0.0, 1.2, 0.0, 0.0, 1.2]
    for bad in (-1, 64, 2.5):
        with pytest.raises(ValueError):
            decks.code_levels("h", bad, 6, 1.2)


def test_corner_needs_signoff(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC"]:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError):
        blockrun.corner()
