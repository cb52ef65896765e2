# ------------------------------------------------------------------
# test_bench_floors.py: bench modules import only from floors below
# ------------------------------------------------------------------
import ast
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Floors of benches/, lowest first. The bottom holds helpers, deck parts
# and what two block measurements share; the middle the block
# measurements; the top the training on the model, and above it the lane
# and model benches' entry and the scripts that read their runs.
FLOORS = [
    ("helpers",              {"netlist", "lanemeasure", "cpu_report"}),
    ("deck parts",           {"blockrun", "decks", "devices"}),
    ("shared block parts",   {"comparators"}),
    ("block measurements",   {"pulses", "instants", "threshold", "offset", "loop", "memory", "mismatch_shares"}),
    ("training on the model", {"lanemodel"}),
    ("benches and plots",    {"lane", "plot_eye", "plot_model", "sensitivity", "offset_sweep"}),
]


def imported(path, local):
    """Modules of local that a file imports anywhere in it, with their lines."""
    found = []
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            names = [node.module]
        else:
            continue
        found += [(name.split(".")[0], node.lineno) for name in names if name.split(".")[0] in local]
    return found


def violations(folder, floors):
    """Each import of a module on its own floor or higher, and each
    module without a floor, as text."""
    level = {name: number for number, (_, names) in enumerate(floors) for name in names}
    local = {path.stem for path in folder.glob("*.py")}
    found = []
    for path in sorted(folder.glob("*.py")):
        if path.stem not in level:
            found.append(f"{path.name}: no floor")
            continue
        for name, line in imported(path, local):
            if name not in level:
                continue
            if level[name] >= level[path.stem]:
                found.append(f"{path.name}:{line}: {path.stem} ({floors[level[path.stem]][0]}) imports "
                             f"{name} ({floors[level[name]][0]})")
    return found


def test_benches_import_only_from_floors_below():
    assert violations(ROOT / "benches", FLOORS) == []


def test_bad_case_fails_on_each_import_across_or_up():
    floors = [("helpers", {"helpers"}), ("deck parts", {"parts", "sweeps"}), ("benches", {"bench"})]
    assert violations(CASES / "bench_floors", floors) == [
        "helpers.py:8: helpers (helpers) imports bench (benches)",
        "parts.py:9: parts (deck parts) imports sweeps (deck parts)",
        "unplaced.py: no floor",
    ]


def test_garbled_module_fails():
    with pytest.raises(SyntaxError):
        violations(CASES / "bench_floors_garbled", [("helpers", {"broken"})])
