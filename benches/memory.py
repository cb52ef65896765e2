# ------------------------------------------------------------------
# memory.py: comparator threshold after runs of equal decisions
# ------------------------------------------------------------------
"""Threshold of the nominal comparator after held runs of equal decisions.

The four slicers of the threshold bench, clocked through clock_rx with
their muxes as loads and h1 at code 0, first decide alternately long
enough for their pairs' temperatures to settle. Each then decides a run
of 300 equal decisions, two of them ones and two zeros, and a second
deck swaps the signs. Probe decisions near the threshold, at their
regeneration times, give the threshold after one decision of either
sign (calibration pairs in the last alternating decisions) and after
N equal decisions of the run (run probes on the run's side, which the
run goes on through). Half the gap between the thresholds after N zeros
and after N ones is the memory at that run length. The same decks run
once more, shorter, on a copy of the leaf cells with every HBT's
self-heating off.

    python3 benches/memory.py --corner slow --out build/memory
"""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockrun  # noqa: E402
from blockrun import BenchError  # noqa: E402
import comparators  # noqa: E402
import lanemeasure  # noqa: E402
import netlist  # noqa: E402

ROOT = blockrun.ROOT

# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------

SETTLE_DECISIONS = 150          # alternating, 30 ns, before the run
RUN_PROBES       = (1, 3, 5, 7, 10, 15, 20, 30, 50, 70, 100, 150, 200, 250, 300)
CAL_GROUPS       = 3            # each two calibration pairs, one after either sign
CELLS            = ("bias", "clock_rx", "comparator", "threshold_dac", "trim_dac", "mux")

HALF_PERIOD = comparators.CLOCK_PERIOD / 2


# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------


def without_self_heating(text):
    """Cell text with selft=0 on every HBT instance; continuation lines are joined."""
    lines, count = [], 0
    for line in netlist.logical_lines(text):
        words = line.split()
        if words[0].lower().startswith("x") and netlist.instance_model(line) in netlist.HBT_MODELS:
            if any(word.lower().startswith("selft=") for word in words):
                raise BenchError(f"{words[0]} sets selft itself")
            line += " selft=0"
            count += 1
        lines.append(line)
    if count == 0:
        raise BenchError("no HBT instance to turn self-heating off on")
    return "\n".join(lines) + "\n"


def write_settings(entry, folder, heating):
    """Corner settings as the threshold bench takes them from signoff: a
    nominal header and the schematic leaf cells, self-heated or not."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    blockrun.write_spiceinit(folder)
    header = folder / "header.spice"
    header.write_text(blockrun.sample_header(entry))
    text = "\n".join(blockrun.leaf_texts(CELLS))
    cells = folder / "cells.spice"
    cells.write_text(text if heating else without_self_heating(text))
    return {"header": header, "netlist": cells, "folder": folder,
            "vdd": float(entry["vdd"]), "vcc": float(entry["params"]["vcc"])}


# ------------------------------------------------------------------
# Decisions and decks
# ------------------------------------------------------------------


def plan(settle, probes, sign):
    """Decisions of one comparator: CAL_GROUPS calibration groups as
    comparators.memory_plan() places them, and the run with its probes."""
    return comparators.memory_plan(settle, CAL_GROUPS, probes, sign)


def input_points(name, levels, centre):
    """PWL of one comparator's input from the deck's start."""
    points = comparators.memory_points(name, levels, centre, 0)
    return [(0.0, centre + levels[0])] + points[1:] if points[0][0] > 0 else points


def run_signs(deck_number):
    """Run sign of each comparator in one of the two decks: each half runs
    ones in one slicer and zeros in the other, and the second deck swaps."""
    signs = {"even_plus": 1, "even_minus": -1, "odd_plus": -1, "odd_minus": 1}
    return {name: sign if deck_number == 0 else -sign for name, sign in signs.items()}


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------


def probe_deck(settings, name_of_run, signs, settle, probes, centre=0.0, options=blockrun.TIGHT):
    """One deck: every comparator settles, runs its sign and meets its probes.

    The decks run at reltol 1e-4 from the start: at 1e-3 the first one
    stopped 0.13 ns in on a too small timestep at a mux's forcing HBT.
    """
    sources, length, first_probe = [], 0, None
    for name, sign in signs.items():
        levels, found = plan(settle, probes, sign)
        length = len(levels)
        first_probe = min(decision for decision, *_ in found)
        sources.append(f"Vemf_{name} emf_{name} 0 {lanemeasure.pwl_text(input_points(name, levels, centre))}")
    sources += [f"Vh{bit} h{bit} 0 0" for bit in range(6)]
    high, low = settings["vcc"] - comparators.SELECT_HIGH, settings["vcc"] - comparators.SELECT_HIGH - 0.25
    sources += [f"Veven_select_p even_select_p 0 {high:g}", f"Veven_select_n even_select_n 0 {low:g}",
                f"Vodd_select_p odd_select_p 0 {low:g}", f"Vodd_select_n odd_select_n 0 {high:g}"]
    sources += comparators.running_clock(settings)
    stop = max(comparators.sample_time(name, length - 1) for name in signs) + HALF_PERIOD
    start = max(0.0, min(comparators.sample_time(name, first_probe) for name in signs) - 2 * comparators.CLOCK_PERIOD)
    vectors = ["v(clk_p)", "v(clk_n)"] + comparators.INPUT_VECTORS + comparators.OUTPUT_VECTORS
    control = "\n".join([
        f"save {' '.join(vectors)}",
        f"tran 0.5p {stop:g} {start:g} 4p",
        f"linearize {' '.join(vectors)}",
        f"wrdata {name_of_run}.dat {' '.join(vectors)}",
    ])
    return comparators.deck(settings, name_of_run, True, "\n".join(sources), control, options), vectors


# ------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------


def fit_memory(lengths, gaps, period):
    """Last-decision and self-heating shares of the half-gap, and the time constant.

    Fits gap(N) = electric + thermal * (1 - exp(-N period / tau)) by least
    squares, linear in the two shares for each tau, over tau from 0.05 to
    500 ns. Returns (electric, thermal, tau, rms residual).
    """
    lengths = np.asarray(lengths, dtype=float)
    gaps = np.asarray(gaps, dtype=float)
    if lengths.size != gaps.size or lengths.size < 4:
        raise BenchError("a memory fit needs four run lengths or more, each with its half-gap")
    if not np.all(np.isfinite(lengths)) or not np.all(np.isfinite(gaps)) or np.any(lengths < 1):
        raise BenchError("a memory fit's input holds NaN, infinity or a run shorter than one")
    if np.unique(lengths).size != lengths.size:
        raise BenchError("a memory fit's run lengths repeat")

    def solve(tau):
        matrix = np.column_stack([np.ones_like(lengths), 1 - np.exp(-lengths * period / tau)])
        shares, *_ = np.linalg.lstsq(matrix, gaps, rcond=None)
        return shares, float(np.sqrt(np.mean((matrix @ shares - gaps) ** 2)))

    taus = np.geomspace(0.05e-9, 500e-9, 801)
    errors = [solve(tau)[1] for tau in taus]
    best = int(np.argmin(errors))
    low, high = taus[max(best - 1, 0)], taus[min(best + 1, taus.size - 1)]
    for _ in range(60):
        one, two = low + (high - low) / 3, high - (high - low) / 3
        if solve(one)[1] < solve(two)[1]:
            high = two
        else:
            low = one
    tau = 0.5 * (low + high)
    (electric, thermal), error = solve(tau)
    return float(electric), float(thermal), float(tau), error


# ------------------------------------------------------------------
# Runs and report
# ------------------------------------------------------------------

# Without self-heating nothing settles slower than a few decisions, so
# those decks settle and run shorter.
UNHEATED_SETTLE = 56
UNHEATED_LONGEST = 100


def deck_plan(heating):
    if heating:
        return SETTLE_DECISIONS, RUN_PROBES
    return UNHEATED_SETTLE, tuple(n for n in RUN_PROBES if n <= UNHEATED_LONGEST)


def run_deck(task):
    """One deck of one corner; its table's path, or its error."""
    entry, folder, heating, deck_number = task
    try:
        settings = write_settings(entry, folder / f"deck{deck_number}", heating)
        settle, probes = deck_plan(heating)
        name = f"deck{deck_number}"
        text, vectors = probe_deck(settings, name, run_signs(deck_number), settle, probes)
        blockrun.run_ngspice(settings["folder"], name, text)
        return task, None
    except BenchError as error:
        return task, str(error)


def analyse(folder, heating):
    """Every comparator's memory in one corner and heating, from its two decks."""
    settle, probes = deck_plan(heating)
    vectors = ["v(clk_p)", "v(clk_n)"] + comparators.INPUT_VECTORS + comparators.OUTPUT_VECTORS
    tables = [blockrun.read_table(folder / f"deck{number}" / f"deck{number}.dat", vectors) for number in (0, 1)]
    results = {}
    for name in comparators.COMPARATORS:
        plans = []
        for number, columns in enumerate(tables):
            sign = run_signs(number)[name]
            _, found = plan(settle, probes, sign)
            plans.append((sign, found, columns))
        levels = [comparators.probe_decisions(columns, name, found)[1] for _, found, columns in plans]
        low = max(level[0] for level in levels)
        high = comparators.HIGH_LEVEL / comparators.LOW_LEVEL * low
        runs = [(sign, found, comparators.probe_decisions(columns, name, found, low, high)[0])
                for sign, found, columns in plans]
        result = comparators.comparator_memory(runs, low, high)
        result["gaps"] = comparators.half_gaps(result)
        result["alternating_gap"] = 0.5 * (result["after"][-1] - result["after"][1])
        result["centre"] = 0.5 * (result["after"][-1] + result["after"][1])
        results[name] = result
    return results


def report(corner_name, heating, results):
    """Text table of one corner and heating, and its summary figures."""
    period = comparators.CLOCK_PERIOD
    label = "self-heating on" if heating else "self-heating off"
    lengths = sorted(next(iter(results.values()))["gaps"])
    lines = [f"{corner_name}, {label}: half-gap in mV after a run of N equal decisions",
             "N      " + " ".join(f"{name:>11}" for name in results) + "       mean"]
    for n in lengths:
        values = [result["gaps"][n] * 1e3 for result in results.values()]
        lines.append(f"{n:<6} " + " ".join(f"{value:11.3f}" for value in values) + f" {np.mean(values):10.3f}")
    figures = {}
    mean_gaps = [np.mean([result["gaps"][n] for result in results.values()]) for n in lengths]
    lines.append("alt.   " + " ".join(f"{result['alternating_gap'] * 1e3:11.3f}" for result in results.values())
                 + "   (calibration pairs in the alternating decisions)")
    lines.append("centre " + " ".join(f"{result['centre'] * 1e3:11.3f}" for result in results.values()))
    lines.append("spread " + " ".join(f"{max(result['after_spread'].values()) * 1e3:11.3f}"
                                      for result in results.values())
                 + "   (of the calibration thresholds, mV)")
    lines.append("rate   " + " ".join(f"{result['rate'] * 1e12:11.3f}" for result in results.values())
                 + "   (regeneration constant, ps)")
    lines.append("selected by their muxes: even_plus and odd_minus")
    key = f"{corner_name}_{'heated' if heating else 'unheated'}"
    figures[f"{key}_calibration_gap_mv"] = np.mean([result["alternating_gap"] for result in results.values()]) * 1e3
    figures[f"{key}_gap1_mv"] = mean_gaps[0] * 1e3
    figures[f"{key}_gap{lengths[-1]}_mv"] = mean_gaps[-1] * 1e3
    if heating:
        electric, thermal, tau, error = fit_memory(lengths, mean_gaps, period)
        lines.append(f"fit of the mean: last decision {electric * 1e3:.3f} mV, self-heating "
                     f"{thermal * 1e3:.3f} mV, time constant {tau * 1e9:.2f} ns, rms residual {error * 1e3:.3f} mV")
        figures[f"{key}_electric_mv"] = electric * 1e3
        figures[f"{key}_thermal_mv"] = thermal * 1e3
        figures[f"{key}_tau_ns"] = tau * 1e9
    return "\n".join(lines), figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--corner", action="append", help="corner of the lane (repeatable), default slow and typical")
    parser.add_argument("--heating", choices=("on", "off", "both"), default="both")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "memory")
    parser.add_argument("--analyse", action="store_true", help="read the decks already in --out, run none")
    options = parser.parse_args()
    corners = options.corner or ["slow", "typical"]
    heatings = {"on": [True], "off": [False], "both": [True, False]}[options.heating]
    try:
        entries = {name: blockrun.lane_corner(name) for name in corners}
    except BenchError as error:
        raise SystemExit(f"memory: {error}")
    tasks = [(entries[name], options.out / name / ("heated" if heating else "unheated"), heating, number)
             for name in corners for heating in heatings for number in (0, 1)]
    if not options.analyse:
        print(f"memory: {len(tasks)} ngspice runs", file=sys.stderr)
        with ProcessPoolExecutor(max_workers=options.jobs) as pool:
            failures = [f"{task[1]} deck{task[3]}: {error}" for task, error in pool.map(run_deck, tasks) if error]
        if failures:
            raise SystemExit("memory: " + "; ".join(failures))
    texts = []
    try:
        for name in corners:
            for heating in heatings:
                results = analyse(options.out / name / ("heated" if heating else "unheated"), heating)
                text, figures = report(name, heating, results)
                texts.append(text)
                for key, value in figures.items():
                    print(f"{key} = {value:.4f}")
    except BenchError as error:
        raise SystemExit(f"memory: {error}")
    (options.out / "memory.txt").write_text("\n\n".join(texts) + "\n")
    print("\n\n".join(texts))


if __name__ == "__main__":
    main()
