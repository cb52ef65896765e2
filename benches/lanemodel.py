# ------------------------------------------------------------------
# lanemodel.py: training of the logic on the link model
# ------------------------------------------------------------------
"""Bring-up and training of the Verilated logic with the link model as
the analog lane, for the lane and model benches. The logic trained on the
model gives the codes.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

import harness  # noqa: E402
import logic  # noqa: E402
from model import link  # noqa: E402

BOOST_CODES     = 16


# ------------------------------------------------------------------
# Training through the logic on the model
# ------------------------------------------------------------------

class TrainingError(Exception):
    """Bring-up or training on the model did not end in run; error holds
    the logic's error code."""

    def __init__(self, message, error):
        super().__init__(message)
        self.error = error


def train_on_model(blocks, seed=1):
    """Bring-up and training of the Verilated logic with the model as analog.

    The model's clock moves to each boost code's own eye centre
    (link.boost_phases), so that training scores every code at its
    centre. Returns the codes the logic holds in run: boost, h1, the four
    trims in use, the words that training took, and the C library's trace.
    """
    record = logic.Record("lane")
    lane = logic.model_lane(blocks, seed, phases=link.boost_phases(blocks))
    system, status, seen = logic.bring_up(blocks, record, lane=lane)
    try:
        if status.state != harness.STATE_TRAIN:
            raise TrainingError(f"bring-up ended in {status.state_name}, error {status.error}, "
                                f"states {' '.join(seen)}", status.error)
        returned, result = harness.Training().run(system)
        status = system.status()
        if returned != 0 or status.state != harness.STATE_RUN:
            raise TrainingError(f"training returned {returned}, state {status.state_name}, "
                                f"error {status.error}", status.error)
        codes = system.read(harness.CODES)
        trims = harness.trims_of(system.read(harness.TRIM))
        table = [harness.trims_of(system.read(harness.TRIM_TABLE + 4 * code)) for code in range(BOOST_CODES)]
    finally:
        system.close()
    trace = [tuple(result.trace[row]) for row in range(result.trace_length)]
    return {"boost": codes & 0xF, "h1": (codes >> 4) & 0x3F, "trims": tuple(trims),
            "trim_table": table, "words": int(result.words), "trace": trace}
