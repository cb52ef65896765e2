# ------------------------------------------------------------------
# test_training_phase.py: training with each boost code at its own phase
# ------------------------------------------------------------------
"""Bring-up and training of the Verilated logic on the link model, whose
clock moves to each boost code's eye centre. The cases' pulses are the
model's synthetic ones (no circuit simulated) for the channel loss each
case names, with the blocks' clock phase moved as it says. Eyes are
budget estimates assuming 1 mVrms noise and 1 ps rms jitter.
"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lanemodel  # noqa: E402
from model import link  # noqa: E402
from model.blocks import synthetic_blocks  # noqa: E402

CLOSED_EYE_ERROR = 8


def case_blocks(name):
    case = json.loads((CASES / f"training_phase_{name}.json").read_text())
    blocks = synthetic_blocks(loss_db=case["loss_db"])
    blocks.clock_phase += case["phase_moved_ps"] * 1e-12
    return blocks, case["expect"]


@pytest.mark.parametrize("name", ["early", "late", "lossy", "closed", "short"])
def test_training_ends_on_an_open_eye_at_its_own_phase_or_in_the_closed_eye_error(name):
    blocks, expect = case_blocks(name)
    if expect == "closed":
        with pytest.raises(lanemodel.TrainingError) as error:
            lanemodel.train_on_model(blocks)
        assert error.value.error == CLOSED_EYE_ERROR
        return
    codes = lanemodel.train_on_model(blocks)
    shift = link.eye_centre_phase(blocks, codes["boost"], codes["trims"]) - blocks.clock_phase
    assert link.budget_eye(blocks, codes["boost"], codes["trims"], shift) > 0


@pytest.mark.parametrize("name, side", [("early", -1), ("late", 1)])
def test_cases_put_the_centre_far_from_the_block_decks_phase(name, side):
    blocks, _ = case_blocks(name)
    shifts = link.boost_phases(blocks) - blocks.clock_phase
    assert all(abs(shifts) > 20e-12)
    assert side * shifts[8] > 30e-12


def test_short_case_has_an_eye_open_at_an_end_of_the_scan():
    blocks, _ = case_blocks("short")
    edges = [link.open_phases(blocks, boost) for boost in range(16)]
    assert any(found is not None and found.ends_open for found in edges)
