# ------------------------------------------------------------------
# test_levels.py: hand-written SPICE levels and the decks' instances
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import comparators  # noqa: E402
import decks  # noqa: E402
import lane  # noqa: E402
import netlist  # noqa: E402

LEVELS = sorted((ROOT / "spice").glob("*.spice"))


def ports():
    """Port count of every hand-written subcircuit."""
    table = {}
    for path in LEVELS:
        for line in netlist.logical_lines(path.read_text()):
            words = line.split()
            if words[0].lower() == ".subckt":
                table[words[1].lower()] = len(words) - 2
    return table


def check(lines, table):
    """Every instance of a hand-written level has one node a port."""
    checked = 0
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        model = netlist.instance_model(line)
        if model in table:
            assert len(words) - 2 == table[model], line
            checked += 1
    return checked


def test_levels_instantiate_with_their_ports():
    table = ports()
    assert {"slicer_plus", "slicer_minus", "dfe_half", "input_stage", "front_end",
            "first_demux", "lane"} <= set(table)
    lines = [line for path in LEVELS for line in netlist.logical_lines(path.read_text())]
    assert check(lines, table) >= 10


def test_bench_decks_instantiate_the_levels():
    table = ports()
    bodies = [decks.front_end(), decks.input_stage(), lane.lane_instance(),
              comparators.circuit(True), comparators.circuit(False)]
    lines = [line for text in bodies for line in netlist.logical_lines(text)]
    assert check(lines, table) == 2 + 1 + 1 + 4 + 4


def test_front_end_draws_its_input_stage_first():
    table = netlist.subcircuits([path.read_text() for path in LEVELS])
    assert netlist.instance_model(table["front_end"][0]) == "input_stage"
    assert [netlist.instance_model(line) for line in table["dfe_half"][:2]] == ["slicer_plus", "slicer_minus"]


def test_a_wrong_port_count_is_found():
    with pytest.raises(AssertionError):
        check(["Xfront a b front_end"], ports())
