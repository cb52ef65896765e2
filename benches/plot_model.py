# ------------------------------------------------------------------
# plot_model.py: bathtub and training trace of a lane bench run
# ------------------------------------------------------------------
"""Plots from the run record of a lane or model bench run.

Usage: python3 benches/plot_model.py RUN_FOLDER BATHTUB.png TRACE.png
RUN_FOLDER holds blocks.json and training.json, which the bench writes.
The bathtub is the model's estimate over one PRBS7 period about the
trained phase, assuming 1 mVrms input noise and 1 ps rms jitter.
"""

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import lanemeasure as measure  # noqa: E402
from model import link  # noqa: E402
from model.blocks import Blocks  # noqa: E402

SHIFTS          = np.arange(-60e-12, 61e-12, 2e-12)
FLOOR           = 1e-30       # least rate drawn


def bathtub(blocks, codes, output):
    bits = measure.prbs7(127)
    centre = codes["phase"] + 12.5e-12 - blocks.clock_phase
    rates = [max(link.ber_estimate(blocks, codes["boost"], codes["h1"], bits, codes["trims"],
                                   shift=centre + shift), FLOOR) for shift in SHIFTS]
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=80)
    axes.semilogy(SHIFTS * 1e12, rates, color="tab:blue")
    axes.axhline(1e-12, color="gray", linestyle="--", linewidth=0.8, label="1e-12")
    axes.set_xlabel("sampling phase from the trained phase (ps)")
    axes.set_ylabel("estimated bit error rate")
    axes.set_title(f"Model bathtub, boost {codes['boost']}, h1 code {codes['h1']} "
                   "(1 mVrms, 1 ps rms assumed)", fontsize=9)
    axes.set_ylim(FLOOR, 1)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def trace(codes, output):
    """Each boost's error-free h1 range, and where a common trim shift was
    searched, the h1 codes of its widest error-free shift (the second row
    of that boost in the C library's trace)."""
    rows = [row for row in codes["trace"] if row[1] >= 0]
    if not rows:
        raise SystemExit("plot_model: the training trace has no searched row")
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=80)
    seen, labelled = set(), set()
    for boost, low, high, score in rows:
        second = boost in seen
        seen.add(boost)
        label = "h1 codes of the widest trim shift" if second else "error-free h1 codes"
        axes.plot([boost, boost], [low, high], linewidth=6 if second else 4,
                  color="tab:orange" if second else "tab:blue", alpha=0.9 if second else 0.5,
                  label=None if label in labelled else label)
        labelled.add(label)
    axes.plot([codes["boost"]], [codes["h1"]], marker="*", color="tab:red", markersize=12,
              linestyle="none", label=f"chosen: boost {codes['boost']}, h1 {codes['h1']}")
    axes.set_xlabel("boost code")
    axes.set_ylabel("h1 code")
    axes.set_title(f"Training on the model, {codes['words']} words", fontsize=10)
    axes.set_xlim(-0.5, 15.5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(output)


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    folder = Path(sys.argv[1])
    blocks = Blocks.from_json((folder / "blocks.json").read_text())
    codes = json.loads((folder / "training.json").read_text())
    bathtub(blocks, codes, sys.argv[2])
    trace(codes, sys.argv[3])


if __name__ == "__main__":
    main()
