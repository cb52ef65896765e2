# ------------------------------------------------------------------
# offset_sweep.py: raw offset statistics and trim coverage
# ------------------------------------------------------------------
"""Summary of the raw offset sweep over many mismatch samples.

Usage: python3 benches/offset_sweep.py SUMMARY.txt [--plot PNG] FOLDER...
Each FOLDER is a `signoff sim` output of bench offset in its raw mode
(OFFSET_MODE=raw), one corner, any number of samples. A sample whose run
printed no complete set of figures is listed as failed, and the command
then exits non-zero after writing the summary.

Coverage, on the side of each comparator's mean: the least trim reach on
that side over the samples, less the CTLE offset's greatest movement
across boost codes, must hold the mean's magnitude, 4.5 sigma and, while
the comparator's memory is above its 2 mV aim, its greatest half-gap.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import stats

NAMES           = ("even_plus", "even_minus", "odd_plus", "odd_minus")
COVER_SIGMAS    = 4.5
MEMORY_AIM      = 2.0         # half-gap aim of the memory row, mV
INTERVAL        = 0.90        # confidence of the sigma's interval
FIGURE_LINE     = re.compile(r"^([a-z0-9_]+) = (\S+)$")
SAMPLE_FOLDER   = re.compile(r"^(\w+?)_sample_(\d+)$")


class SweepError(Exception):
    pass


# ------------------------------------------------------------------
# Reading runs
# ------------------------------------------------------------------

def wanted():
    names = ["ctle_offset_low_mv", "ctle_offset_high_mv"]
    for name in NAMES:
        names += [f"raw_{name}_mv", f"half_gap_{name}_mv", f"trim_shift_0_{name}_mv",
                  f"trim_shift_63_{name}_mv"]
    return names


def read_log(path):
    """Figures printed as 'name = value' in one run's command.log; None
    where the run left any wanted figure out or printed it garbled."""
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                return None
    found = {name: figures.get(name) for name in wanted()}
    if any(value is None or not math.isfinite(value) for value in found.values()):
        return None
    return found


def read_runs(folders):
    """{corner: {"samples": {n: figures}, "failed": [n, ...]}} from the
    sample folders under each output folder."""
    corners = {}
    for folder in folders:
        runs = sorted(Path(folder).glob("**/offset/*_sample_*"))
        if not runs:
            raise SweepError(f"no offset sample folders under {folder}")
        for run in runs:
            match = SAMPLE_FOLDER.match(run.name)
            if not match:
                raise SweepError(f"unexpected run folder {run}")
            corner, sample = match.group(1), int(match.group(2))
            entry = corners.setdefault(corner, {"samples": {}, "failed": []})
            log = run / "command.log"
            figures = read_log(log) if log.is_file() else None
            if figures is None:
                entry["failed"].append(sample)
            else:
                entry["samples"][sample] = figures
    return corners


# ------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------

def sigma_interval(sigma, count, confidence=INTERVAL):
    """Two-sided interval of a sample sigma from count samples (chi-square)."""
    if count < 2:
        raise SweepError(f"a sigma needs two samples or more, not {count}")
    tail = (1 - confidence) / 2
    degrees = count - 1
    low = sigma * math.sqrt(degrees / stats.chi2.ppf(1 - tail, degrees))
    high = sigma * math.sqrt(degrees / stats.chi2.ppf(tail, degrees))
    return low, high


def comparator_summary(samples, name):
    """Mean, sigma, interval, worst and cover of one comparator, mV.

    The raw offset is positive towards ones, the negative of the
    threshold at code 32. A positive mean needs the threshold raised,
    code 0's side; a negative one lowered, code 63's side.
    """
    offsets = np.array([figures[f"raw_{name}_mv"] for figures in samples])
    mean = float(offsets.mean())
    sigma = float(offsets.std(ddof=1))
    low, high = sigma_interval(sigma, offsets.size)
    worst = float(offsets[np.argmax(np.abs(offsets))])
    if mean >= 0:
        reach = np.array([-figures[f"trim_shift_0_{name}_mv"] for figures in samples])
    else:
        reach = np.array([figures[f"trim_shift_63_{name}_mv"] for figures in samples])
    movement = max(figures["ctle_offset_high_mv"] - figures["ctle_offset_low_mv"] for figures in samples)
    half_gap = max(figures[f"half_gap_{name}_mv"] for figures in samples)
    memory = half_gap if half_gap > MEMORY_AIM else 0.0
    cover = float(reach.min() - movement)
    spare = cover - abs(mean) - memory

    def sigmas(value):
        return spare / value if value > 0 else math.inf

    return {"count": int(offsets.size), "mean": mean, "sigma": sigma, "sigma_low": low, "sigma_high": high,
            "worst": worst, "side": "code 0" if mean >= 0 else "code 63", "reach": float(reach.min()),
            "movement": float(movement), "half_gap": float(half_gap), "memory": memory, "cover": cover,
            "sigmas": sigmas(sigma), "sigmas_low": sigmas(high), "sigmas_high": sigmas(low),
            "offsets": offsets}


def verdict(summary):
    if summary["sigmas_low"] >= COVER_SIGMAS:
        return "covered"
    if summary["sigmas"] >= COVER_SIGMAS:
        return "covered at the estimate, not over its interval"
    return "not covered"


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def report(corners):
    lines = []
    for corner in sorted(corners):
        entry = corners[corner]
        samples = [entry["samples"][n] for n in sorted(entry["samples"])]
        lines.append(f"corner {corner}: {len(samples)} samples read, "
                     f"{len(entry['failed'])} failed {sorted(entry['failed'])}")
        if len(samples) < 2:
            lines.append("  too few samples for a sigma")
            continue
        lines.append(f"  {'comparator':<11} {'mean':>7} {'sigma':>6} {'90 % interval':>15} {'worst':>7} "
                     f"{'side':>8} {'reach':>6} {'ctle':>5} {'gap':>5} {'cover':>6} {'sigmas':>6} "
                     f"{'low':>5}  verdict")
        for name in NAMES:
            item = comparator_summary(samples, name)
            lines.append(f"  {name:<11} {item['mean']:7.2f} {item['sigma']:6.2f} "
                         f"{item['sigma_low']:6.2f} to {item['sigma_high']:5.2f} {item['worst']:7.2f} "
                         f"{item['side']:>8} {item['reach']:6.1f} {item['movement']:5.1f} {item['half_gap']:5.2f} "
                         f"{item['cover']:6.1f} {item['sigmas']:6.2f} {item['sigmas_low']:5.2f}  {verdict(item)}")
    lines.append("mV at the CTLE output; cover is the least reach on the mean's side less the CTLE's movement; "
                 f"sigmas is (cover - |mean| - memory) / sigma, low at the interval's upper sigma; memory counts "
                 f"the greatest half-gap where it is above {MEMORY_AIM:g} mV")
    return "\n".join(lines) + "\n"


def plot(corners, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = sorted(corners)
    figure, axes = plt.subplots(len(shown), 1, figsize=(6, 2.4 * len(shown)), dpi=80, squeeze=False)
    for row, corner in zip(axes[:, 0], shown):
        samples = [corners[corner]["samples"][n] for n in sorted(corners[corner]["samples"])]
        values = [[figures[f"raw_{name}_mv"] for figures in samples] for name in NAMES]
        row.hist(values, bins=16, label=[name.replace("_", " ") for name in NAMES], stacked=False)
        row.set_title(f"{corner}: raw offset at code 32, {len(samples)} samples", fontsize=9)
        row.set_xlabel("offset at the CTLE output (mV)")
        row.set_ylabel("samples")
        row.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("summary")
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--plot")
    options = parser.parse_args(arguments)
    try:
        corners = read_runs(options.folders)
        text = report(corners)
    except SweepError as error:
        raise SystemExit(f"offset sweep: {error}") from None
    Path(options.summary).write_text(text)
    print(text, end="")
    if options.plot:
        plot(corners, options.plot)
    failed = sum(len(entry["failed"]) for entry in corners.values())
    if failed:
        raise SystemExit(f"offset sweep: {failed} samples failed")


if __name__ == "__main__":
    main()
