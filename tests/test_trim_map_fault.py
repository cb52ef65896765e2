# ------------------------------------------------------------------
# test_trim_map_fault.py: the model's trim map under the trim fault
# ------------------------------------------------------------------
"""The trim steps that the link model takes, measured on a copy of the
levels with the reversed trim sense planted, at typical on the schematic
cells (one CTLE deck and one held-clock map deck, about two CPU minutes).

On the product each trim DAC raises its comparator's threshold at code 0
and lowers it at code 63, about 60 mV each way at typical, so the step
that code 0 adds is negative and that of code 63 positive."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT  = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "trim_sense_reversed.patch"
CELLS = ["term", "ctle", "bias", "comparator", "threshold_dac", "trim_dac", "mux", "cml_latch", "clock_rx",
         "cml_reset"]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blockrun  # noqa: E402
import decks  # noqa: E402
import offset  # noqa: E402


def typical_settings(folder):
    """Nominal typical header and the schematic leaf cells, as signoff
    hands them to a bench."""
    entry = blockrun.lane_corner("typical")
    folder.mkdir(parents=True)
    blockrun.write_spiceinit(folder)
    (folder / "header.spice").write_text(blockrun.sample_header(entry))
    (folder / "cells.spice").write_text("\n".join(blockrun.leaf_texts(CELLS)))
    return {"header": folder / "header.spice", "netlist": folder / "cells.spice", "folder": folder,
            "vdd": float(entry["vdd"]), "vcc": float(entry["params"]["vcc"]), "name": "typical"}


def test_reversed_trim_sense_reverses_the_models_trim_steps(tmp_path, monkeypatch):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "spice", copy / "spice")
    subprocess.run(["git", "apply", "-p1", str(FAULT)], cwd=copy, check=True)
    assert (copy / "spice" / "slicer.spice").read_text() != (ROOT / "spice" / "slicer.spice").read_text()
    monkeypatch.setattr(decks, "ROOT", copy)

    steps, ctle_offsets = offset.trim_table(typical_settings(tmp_path / "run"))

    assert steps.shape == (4, offset.TRIM_CODES) and ctle_offsets.shape == (offset.BOOST_CODES,)
    assert np.all(steps[:, offset.TRIM_START] == 0)
    assert np.all((steps[:, 0] > 40e-3) & (steps[:, 0] < 100e-3))
    assert np.all((steps[:, offset.TRIM_TOP] < -40e-3) & (steps[:, offset.TRIM_TOP] > -100e-3))
