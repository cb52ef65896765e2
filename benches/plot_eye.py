# ------------------------------------------------------------------
# plot_eye.py: eye plot of a lane bench run
# ------------------------------------------------------------------
"""Folds the CTLE output of a lane run over one clock period.

Usage: python3 benches/plot_eye.py RUN_FOLDER OUTPUT.png [TITLE]
RUN_FOLDER is the lane bench's run folder, holding lane.dat and the
figures it printed in command.log. Where it also holds agreement.json,
the link model's noiseless waveform over the same bits, codes and phase
is drawn over the transistor lane's, folded on the odd +h1 comparator's
sampling instant.
"""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import lanemeasure as measure  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import link  # noqa: E402
from model.blocks import Blocks  # noqa: E402

MODEL_SHIFTS    = np.arange(-100e-12, 101e-12, 4e-12)
ODD_PLUS        = decks.ORDER.index("odd_plus")


def printed_figures(log):
    figures = {}
    for line in log.read_text().splitlines():
        found = re.fullmatch(r"\s*(\w+) = ([-+0-9.eE]+)\s*", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def model_traces(axes, folder, figures):
    """The model's waveform at each bit, about the odd +h1 instant."""
    needed = ["boost", "sampling_delay_odd_plus_ps"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SystemExit(f"plot_eye: {folder / 'command.log'} lacks {' '.join(missing)}")
    blocks = Blocks.from_json((folder / "agreement.json").read_text())
    boost = int(figures["boost"])
    bits = measure.prbs7(decks.BITS_SENT, decks.PRBS_SEED)
    delay = link.latency(blocks, boost)
    waves = np.array([link.superpose(blocks, boost, bits, shift=shift, delay=delay)[ODD_PLUS]
                      for shift in MODEL_SHIFTS])
    x = (blocks.instants[ODD_PLUS] + MODEL_SHIFTS) * 1e12
    for n in range(decks.SKIP_WORDS * 32, bits.size - 2):
        axes.plot(x, waves[:, n] * 1e3, color="tab:orange", alpha=0.15, linewidth=0.8,
                  label="link model" if n == decks.SKIP_WORDS * 32 else None)


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    title = sys.argv[3] if len(sys.argv) == 4 else "CTLE output at the comparators"
    figures = printed_figures(folder / "command.log")
    needed = [f"sampling_delay_{name}_ps" for name in decks.COMPARATORS] + ["eye_height_mv"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SystemExit(f"plot_eye: {folder / 'command.log'} lacks {' '.join(missing)}")

    time, waves = measure.read_wrdata(folder / "lane.dat", decks.LANE_VECTORS)
    ctle = waves["v(xlane.ctle_p)"] - waves["v(xlane.ctle_n)"]
    pins = waves["v(ck_p)"] - waves["v(ck_n)"]
    edges = decks.crossings(time, pins, 0.0, True)
    clock312 = measure.rising_edges(time, waves["v(clk312)"], 0.5 * float(np.max(waves["v(clk312)"])))
    start = clock312[decks.SKIP_WORDS - 1]
    period = 2 * decks.UNIT_INTERVAL

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=80)
    for number, edge in enumerate(edges[(edges > start) & (edges < time[-1] - period)]):
        window = (time >= edge - 0.5 * period) & (time <= edge + 0.5 * period)
        axes.plot((time[window] - edge) * 1e12, ctle[window] * 1e3, color="tab:blue", alpha=0.15,
                  linewidth=0.8, label="transistor lane" if number == 0 else None)
    odd = np.mean([figures[f"sampling_delay_odd_{sign}_ps"] for sign in ("plus", "minus")])
    even = np.mean([figures[f"sampling_delay_even_{sign}_ps"] for sign in ("plus", "minus")])
    if (folder / "agreement.json").is_file():
        model_traces(axes, folder, figures)
    axes.axvline(odd, color="tab:red", linestyle="--", linewidth=1, label="odd sampling instant")
    axes.axvline(even - 100.0, color="tab:green", linestyle="--", linewidth=1, label="even sampling instant")
    axes.axvline(even + 100.0, color="tab:green", linestyle="--", linewidth=1)
    for name in ("threshold_even_plus_mv", "threshold_even_minus_mv"):
        if name in figures:
            axes.axhline(figures[name], color="gray", linewidth=0.8)
    axes.set_xlabel("time from the rising clock crossing at the pins (ps)")
    axes.set_ylabel("differential (mV)")
    axes.set_title(f"{title}, eye {figures['eye_height_mv']:.0f} mVppd", fontsize=10)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
