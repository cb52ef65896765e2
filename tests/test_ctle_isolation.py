# ------------------------------------------------------------------
# test_ctle_isolation.py: the ctle deck's cal isolation on stand-ins
# ------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK  = ROOT / "benches" / "blocks" / "ctle_ac.sp"

RSWITCH = 100.0
LSWITCH = 2e-9
RLOAD   = 200.0

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def isolation_deck(loaded, output="out_p"):
    """The deck's circuit and its cal isolation block, around passive stand-ins."""
    text = DECK.read_text()
    circuit = text[text.index("\n") + 1:text.index(".control")]
    circuit = "\n".join(line for line in circuit.splitlines() if not line.startswith(".nodeset"))
    block = text[text.index("* cal isolation for the link model"):text.index(".endc")]
    standin = (CASES / "ctle_isolation_standin.sp").read_text()
    standin = (standin.replace("RSWITCH", f"{RSWITCH:g}").replace("LSWITCH", f"{LSWITCH:g}")
               .replace("RLOAD", f"{RLOAD:g}").replace("LOADED", loaded).replace("OUTPUT", output))
    return "\n".join(["ctle cal isolation on stand-ins", ".param vdd=1.2 vcc=2.5", standin, circuit,
                      ".control", "set num_threads=1", block, ".endc", ".end", ""])


def run(tmp_path, deck):
    path = tmp_path / "isolation.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def expected(load_at_code):
    """Least over the deck's frequencies of the pad's transfer, cal off over cal on."""
    frequencies = np.logspace(8, 10, 21)
    least = []
    for load in load_at_code:
        source = 100.0
        shunt = np.full(frequencies.size, np.inf) if load is None else np.full(frequencies.size, load)
        switch = RSWITCH + 2j * np.pi * frequencies * LSWITCH
        off = 1 / (1 / 100.0 + 1 / shunt)
        on = 1 / (1 / 100.0 + 1 / shunt + 1 / switch)
        ratio = np.abs(off / (source + off)) / np.abs(on / (source + on))
        least.append(np.min(20 * np.log10(ratio)))
    return min(least)


def figure(text):
    found = re.findall(r"^cal_isolation_db = (\S+)", text, re.M)
    return float(found[-1]) if found else None


@pytest.mark.parametrize("loaded, loads", [
    ("v(b3)", (None, RLOAD)),                  # code 15 loads the pad
    ("(1.2 - v(b3))", (RLOAD, None)),          # code 0 loads the pad
])
def test_cal_isolation_least_over_frequency_and_codes(tmp_path, loaded, loads):
    text = run(tmp_path, isolation_deck(loaded))
    found = figure(text)
    assert found is not None, text[-2000:]
    assert found == pytest.approx(expected(loads), abs=0.01)
    assert abs(expected([loads[0]]) - expected([loads[1]])) > 0.1


def test_cal_isolation_not_printed_without_the_output(tmp_path):
    text = run(tmp_path, isolation_deck("v(b3)", output="elsewhere"))
    assert figure(text) is None
    assert re.search(r"(?im)^\s*error", text)
