# ------------------------------------------------------------------
# mismatch_shares.py: each device group's share of the offset
# ------------------------------------------------------------------
"""Offset sigma of each device group, with mismatch on that group alone.

Every kit device takes mm_ok as an instance parameter, so a copy of the
leaf cells with mm_ok=0 on every device outside one group draws mismatch
for that group only. Four slicers with their DACs sit behind 50 ohm a side
at the CTLE output level and are swept together in DC with the clock held
in track; a clocked run then ramps each through a window about its
held-clock threshold, clocked through clock_rx as in the lane. The CTLE's
offset comes from DC points of term and CTLE, cal on, at every boost code.

Offsets are input-referred at the comparator inputs (the CTLE output),
positive towards ones, as the offset bench gives its raw offset. Runs are
counted, not timed: each group costs one run a seed, a clocked group one
more.

    python3 benches/mismatch_shares.py --corner slow --seeds 24 -j 3 --out DIR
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
import decks  # noqa: E402
import netlist  # noqa: E402

ROOT = blockrun.ROOT

# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------

COMPARATORS     = ("a_plus", "a_minus", "b_plus", "b_minus")
TRIM            = 32
INPUT_COMMON    = 0.155       # comparator input common mode below vcc (CTLE output)
CLOCK_SWING     = 0.8         # Vpp per side behind 50 ohm
CLOCK_EDGE      = 25e-12
CLOCK_PERIOD    = 200e-12
TX_COMMON       = 0.4         # far end's common mode below vcc
SELECT_HIGH     = 0.9         # mux select high below vcc, as a latch follower holds it

SWEEP_SPAN      = 0.1         # held sweep each way, V
SWEEP_STEP      = 2e-3
WINDOW_SPAN     = 16e-3       # clocked ramp each way about the held threshold, V
WINDOW_STEP     = 1e-3        # ramp between two decisions
SETTLE          = 1.0e-9      # before the ramp, from the operating point
READ_DELAY      = 90e-12      # decision read after the sampling edge
WINDOW_TRIES    = 4           # a window without a flip moves by its width
LATCH_SHIFT     = 0.5e-3      # clocked less held threshold of nominal devices (slow), V
BOOST_CODES     = 16
BOOST_STEPS     = 4           # sweep points from one boost code to the next

KIT_DEVICES     = ("npn13g2", "npn13g2l", "npn13g2v", "rppd", "rsil", "rhigh",
                   "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
                   "cap_cmim")
CELLS           = ("bias", "comparator", "threshold_dac", "trim_dac", "clock_rx", "mux",
                   "term", "ctle")

# ------------------------------------------------------------------
# Device groups: (cell, instance prefixes); "*" takes the whole cell
# ------------------------------------------------------------------

COMPARATOR_GROUPS = {
    "none":              [],
    "input_pair":        [("comparator", ("xq1", "xq2"))],
    "degeneration":      [("comparator", ("xr1", "xr2", "xr3"))],
    "preamp_loads":      [("comparator", ("xr4", "xr5"))],
    "tails":             [("comparator", ("xm1", "xm2"))],
    "track_pair":        [("comparator", ("xq3", "xq4"))],
    "regeneration_pair": [("comparator", ("xq5", "xq6"))],
    "clock_pair":        [("comparator", ("xq7", "xq8"))],
    "latch_loads":       [("comparator", ("xr6", "xr7"))],
    "threshold_dac":     [("threshold_dac", ("*",)), ("slicer", ("xmbalance",))],
    "trim_dac":          [("trim_dac", ("*",))],
    "all":               [("comparator", ("*",)), ("threshold_dac", ("*",)),
                          ("trim_dac", ("*",)), ("slicer", ("*",)), ("bias", ("*",))],
}

CTLE_GROUPS = {
    "ctle_pairs":        [("ctle", ("xqf", "xqp"))],
    "ctle_degeneration": [("ctle", ("xrf", "xrsf", "xrp", "xrsp", "xcp"))],
    "ctle_loads":        [("ctle", ("xrlp", "xrln"))],
    "ctle_tails":        [("ctle", ("xmt", "xmc", "xmd", "xms", "xmo", "xmi", "xmref", "xmpref",
                                    "xqcas", "xrc"))],
    "ctle_all":          [("ctle", ("*",)), ("term", ("*",)), ("bias", ("*",))],
}

# Groups run clocked as well as held: their held shares and the clocked
# part (the latch shift) of the whole.
CLOCKED_GROUPS  = ("none", "regeneration_pair", "clock_pair", "all")


# ------------------------------------------------------------------
# Cells with mismatch by group
# ------------------------------------------------------------------


def in_group(group, cell, instance):
    for group_cell, prefixes in group:
        if group_cell == cell and any(prefix == "*" or instance.startswith(prefix) for prefix in prefixes):
            return True
    return False


def with_mismatch(text, group):
    """Cell text with mm_ok set on every kit device: 1 inside the group, 0
    outside. Continuation lines are joined."""
    lines, cell = [], None
    for line in netlist.logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1].lower()
        elif keyword == ".ends":
            cell = None
        elif cell is not None and keyword.startswith("x") and netlist.instance_model(line) in KIT_DEVICES:
            if any(word.lower().startswith("mm_ok=") for word in words):
                raise BenchError(f"{cell}: {words[0]} sets mm_ok itself")
            line += f" mm_ok={int(in_group(group, cell, keyword))}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_cells(folder, group):
    """Leaf cells and the slicer level, with mismatch on the group alone."""
    cells = folder / "cells.spice"
    cells.write_text(with_mismatch("\n".join(blockrun.leaf_texts(CELLS)), group))
    slicer = folder / "slicer.spice"
    slicer.write_text(with_mismatch((ROOT / "spice" / "slicer.spice").read_text(), group))
    return [cells, slicer, ROOT / "spice" / "input_stage.spice"]


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------


def includes(folder, files):
    lines = [f'.include "{folder / "header.spice"}"'] + [f'.include "{path}"' for path in files]
    return "\n".join(lines)


def supplies(entry):
    return decks.supplies({"vcc": entry["params"]["vcc"], "vdd": entry["vdd"]})


def slicers(clocked):
    """Bias, clock receiver, four slicers at h1 code 0 and trim 32, and
    in the clocked deck the muxes after them as loads."""
    lines = ["Xbias iref nbias vcc vdd 0 bias",
             "Xclock ck_p ck_n clk_p clk_n nbias vcc 0 clock_rx",
             "Cw_clk_p clk_p 0 50f",
             "Cw_clk_n clk_n 0 50f"]
    h = " ".join(["0"] * 6)
    t = " ".join(f"t{bit}" for bit in range(6))
    for name in COMPARATORS:
        kind = "slicer_plus" if name.endswith("plus") else "slicer_minus"
        lines += [f"X{name} in_{name}_p in_{name}_n clk_p clk_n {h} {t} {name}_p {name}_n nbias vcc vdd 0 {kind}",
                  f"Cw_{name}_p in_{name}_p 0 10f",
                  f"Cw_{name}_n in_{name}_n 0 10f"]
    if clocked:
        for pair in (("a_plus", "a_minus"), ("b_plus", "b_minus")):
            first, second = pair
            lines.append(f"X{first[0]}_mux {first}_p {first}_n {second}_p {second}_n select_p select_n 0 0"
                         f" {first[0]}_y_p {first[0]}_y_n nbias vcc vdd 0 mux")
    return "\n".join(lines)


def inputs(entry, sources):
    """Each comparator's input behind 50 ohm a side about the CTLE output level."""
    vcc = entry["params"]["vcc"]
    lines = [f"Vcommon common 0 {vcc - INPUT_COMMON:g}"]
    lines += [f"V{name} {name} 0 {level:g}" for name, level in
              decks.code_levels("t", TRIM, 6, entry["vdd"]).items()]
    for name in COMPARATORS:
        lines += [sources[name],
                  f"E{name}_p src_{name}_p common emf_{name} 0 0.5",
                  f"E{name}_n src_{name}_n common emf_{name} 0 -0.5",
                  f"R{name}_p src_{name}_p in_{name}_p 50",
                  f"R{name}_n src_{name}_n in_{name}_n 50"]
    return "\n".join(lines)


def vectors_of(names):
    return [f"v({name}_{side})" for name in names for side in "pn"] + \
           [f"v(in_{name}_{side})" for name in names for side in "pn"]


def held_deck(entry, folder, files):
    """DC sweep of every comparator's input with the clock held in track."""
    common = entry["params"]["vcc"] - 0.2
    sources = {name: f"Bemf_{name} emf_{name} 0 V = v(sweep)" for name in COMPARATORS}
    body = slicers(False)
    vectors = vectors_of(COMPARATORS)
    return "\n".join([
        "* mismatch shares: comparators held in track",
        includes(folder, files),
        supplies(entry),
        f"Vck_p ck_emf_p 0 {common + CLOCK_SWING / 4:g}",
        f"Vck_n ck_emf_n 0 {common - CLOCK_SWING / 4:g}",
        "Rck_p ck_emf_p ck_p 50",
        "Rck_n ck_emf_n ck_n 50",
        "Vsweep sweep 0 0",
        inputs(entry, sources),
        body,
        netlist.thermal_nodesets(body, [path.read_text() for path in files]),
        blockrun.OPTIONS,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vsweep {-SWEEP_SPAN:g} {SWEEP_SPAN + SWEEP_STEP / 4:g} {SWEEP_STEP:g}",
        f"wrdata held.dat {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ]), vectors


def ramp_length():
    return 2 * WINDOW_SPAN / WINDOW_STEP * CLOCK_PERIOD


def clocked_deck(entry, folder, files, centres, table):
    """5 GHz clock through clock_rx; each comparator's input held at its
    window's start, then ramped one WINDOW_STEP a clock period."""
    vcc = entry["params"]["vcc"]
    common, half = vcc - 0.2, CLOCK_SWING / 2
    width = CLOCK_PERIOD / 2 - CLOCK_EDGE
    stop = SETTLE + ramp_length()
    sources = {}
    for name in COMPARATORS:
        low, high = centres[name] - WINDOW_SPAN, centres[name] + WINDOW_SPAN
        sources[name] = f"Vemf_{name} emf_{name} 0 PWL(0 {low:.6g} {SETTLE:g} {low:.6g} {stop:g} {high:.6g})"
    body = slicers(True)
    vectors = ["v(clk_p)", "v(clk_n)"] + vectors_of(COMPARATORS)
    return "\n".join([
        "* mismatch shares: comparators clocked",
        includes(folder, files),
        supplies(entry),
        f"Vck_p ck_emf_p 0 PULSE({common - half:g} {common + half:g} 50p {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
        f"{width:g} {CLOCK_PERIOD:g})",
        f"Vck_n ck_emf_n 0 PULSE({common + half:g} {common - half:g} 50p {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
        f"{width:g} {CLOCK_PERIOD:g})",
        "Rck_p ck_emf_p ck_p 50",
        "Rck_n ck_emf_n ck_n 50",
        f"Vselect_p select_p 0 {vcc - SELECT_HIGH:g}",
        f"Vselect_n select_n 0 {vcc - SELECT_HIGH - 0.25:g}",
        inputs(entry, sources),
        body,
        netlist.thermal_nodesets(body, [path.read_text() for path in files]),
        blockrun.OPTIONS,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop + READ_DELAY:g} 0 5p",
        f"linearize {' '.join(vectors)}",
        f"wrdata {table}.dat {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ]), vectors


def ctle_deck(entry, folder, files):
    """term and CTLE with cal on and the far end idle, DC points through
    every boost code with BOOST_STEPS points between codes."""
    vcc, vdd = entry["params"]["vcc"], entry["vdd"]
    points = np.arange((BOOST_CODES - 1) * BOOST_STEPS + 1) / BOOST_STEPS
    bits = []
    for bit in range(4):
        levels = [vdd * ((int(np.floor(x)) >> bit) & 1) * (1 - (x % 1))
                  + vdd * ((int(np.ceil(x)) >> bit) & 1) * (x % 1) for x in points]
        table = ", ".join(f"{x:g}, {level:.6g}" for x, level in zip(points, levels))
        bits.append(f"Bboost{bit} boost{bit} 0 V = pwl(v(sweep), {table})")
    body = ("Xinput rx_p rx_n iref cal boost0 boost1 boost2 boost3 ctle_p ctle_n"
            " nbias vcc vdd vtt 0 input_stage")
    return "\n".join([
        "* mismatch shares: CTLE offset at every boost code, cal on",
        includes(folder, files),
        supplies(entry),
        f"Vcal cal 0 {vdd:g}",
        f"Vtx_p tx_p 0 {vcc - TX_COMMON:g}",
        f"Vtx_n tx_n 0 {vcc - TX_COMMON:g}",
        "Rtx_p tx_p rx_p 50",
        "Rtx_n tx_n rx_n 50",
        "Vsweep sweep 0 0",
        *bits,
        body,
        netlist.thermal_nodesets(body, [path.read_text() for path in files]),
        blockrun.OPTIONS,
        ".options noopiter",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vsweep 0 {BOOST_CODES - 1 + 0.5 / BOOST_STEPS:g} {1 / BOOST_STEPS:g}",
        "wrdata ctle.dat v(ctle_p) v(ctle_n)",
        ".endc",
        ".end",
        "",
    ]), ["v(ctle_p)", "v(ctle_n)"]


# ------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------


def ramp_flip(levels, decisions):
    """Flip of a rising ramp's decisions: its start plus the count of 0s
    in steps, which a single step from 0 to 1 gives exactly and which one
    stray decision near the flip moves by one step only. A ramp all 0
    gives (None, +1), all 1 (None, -1): the side its window must move to."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if levels.size != decisions.size or levels.size < 3:
        raise BenchError("a ramp needs three or more decisions")
    steps = np.diff(levels)
    if np.any(steps <= 0):
        raise BenchError("ramp levels must rise")
    if not decisions.any():
        return None, 1
    if decisions.all():
        return None, -1
    zeros = int(np.count_nonzero(~decisions))
    step = float(np.mean(steps))
    return float(levels[0] + (zeros - 0.5) * step), 0


def falling_edges(time, clock):
    below = clock < 0
    k = np.nonzero(~below[:-1] & below[1:])[0]
    return time[k] - clock[k] * (time[k + 1] - time[k]) / (clock[k + 1] - clock[k])


def held_thresholds(folder, vectors):
    columns = blockrun.read_table(folder / "held.dat", vectors)
    found = {}
    for name in COMPARATORS:
        difference = columns[f"v(in_{name}_p)"] - columns[f"v(in_{name}_n)"]
        found[name] = comparators.rising_crossing(difference, columns[f"v({name}_p)"] - columns[f"v({name}_n)"])
    return found


def clocked_thresholds(folder, name, vectors):
    """Flip of each comparator's ramp, or the side its window must move
    to. The comparators track while clk_p is high and decide at its
    falling edge; each decision is read READ_DELAY later."""
    columns = blockrun.read_table(folder / f"{name}.dat", vectors)
    time = columns["scale"]
    edges = falling_edges(time, columns["v(clk_p)"] - columns["v(clk_n)"])
    edges = edges[(edges > SETTLE) & (edges + READ_DELAY <= time[-1])]
    found = {}
    for comparator in COMPARATORS:
        difference = columns[f"v(in_{comparator}_p)"] - columns[f"v(in_{comparator}_n)"]
        levels = np.interp(edges, time, difference)
        output = columns[f"v({comparator}_p)"] - columns[f"v({comparator}_n)"]
        found[comparator] = ramp_flip(levels, np.interp(edges + READ_DELAY, time, output) > 0)
    return found


def clocked_search(entry, folder, files, held):
    """Clocked threshold of every comparator, from ramps about its held
    one. A ramp without a flip moves by its width; two ramps that decided
    0 and 1 on either side of a gap bracket the flip."""
    centres = {name: held[name] + LATCH_SHIFT for name in COMPARATORS}
    zero = {name: -np.inf for name in COMPARATORS}
    one = {name: np.inf for name in COMPARATORS}
    found = {}
    for attempt in range(WINDOW_TRIES):
        table = f"clocked{attempt}"
        deck, vectors = clocked_deck(entry, folder, files, centres, table)
        blockrun.run_ngspice(folder, table, deck)
        for name, (flip, side) in clocked_thresholds(folder, table, vectors).items():
            if name in found:
                continue
            if flip is not None:
                found[name] = flip
                continue
            if side > 0:
                zero[name] = max(zero[name], centres[name] + WINDOW_SPAN)
            else:
                one[name] = min(one[name], centres[name] - WINDOW_SPAN)
            if np.isfinite(zero[name]) and np.isfinite(one[name]):
                if one[name] < zero[name]:
                    raise BenchError(f"{folder}: {name} decided 1 at {one[name]:.4g} V and 0 at "
                                     f"{zero[name]:.4g} V")
                found[name] = 0.5 * (zero[name] + one[name])
            else:
                centres[name] += 2 * side * WINDOW_SPAN
        if len(found) == len(COMPARATORS):
            return [-found[name] for name in COMPARATORS]
    raise BenchError(f"{folder}: no flip within {WINDOW_TRIES} windows for "
                     + " ".join(name for name in COMPARATORS if name not in found))


def run_comparators(task):
    """Held thresholds of one seed and group, and clocked ones where asked;
    a run that fails gives its error in place of figures."""
    try:
        return measure_comparators(*task)
    except BenchError as error:
        return task[1], task[2], {"error": str(error)}


def measure_comparators(entry, group_name, seed, folder, clocked):
    folder.mkdir(parents=True, exist_ok=True)
    blockrun.write_spiceinit(folder)
    (folder / "header.spice").write_text(blockrun.sample_header(entry, seed))
    files = write_cells(folder, COMPARATOR_GROUPS[group_name])
    deck, vectors = held_deck(entry, folder, files)
    blockrun.run_ngspice(folder, "held", deck)
    held = held_thresholds(folder, vectors)
    result = {"held": [-held[name] for name in COMPARATORS]}
    if clocked:
        result["clocked"] = clocked_search(entry, folder, files, held)
    return group_name, seed, result


def run_ctle(task):
    """CTLE offset at every boost code for one seed and group; a run that
    fails gives its error in place of figures."""
    try:
        return measure_ctle(*task)
    except BenchError as error:
        return task[1], task[2], {"error": str(error)}


def measure_ctle(entry, group_name, seed, folder):
    folder.mkdir(parents=True, exist_ok=True)
    blockrun.write_spiceinit(folder)
    (folder / "header.spice").write_text(blockrun.sample_header(entry, seed))
    files = write_cells(folder, CTLE_GROUPS[group_name])
    deck, vectors = ctle_deck(entry, folder, files)
    blockrun.run_ngspice(folder, "ctle", deck)
    columns = blockrun.read_table(folder / "ctle.dat", vectors)
    picked = np.arange(BOOST_CODES) * BOOST_STEPS
    if columns["scale"].size != (BOOST_CODES - 1) * BOOST_STEPS + 1:
        raise BenchError(f"{folder}: {columns['scale'].size} CTLE points")
    offsets = (columns["v(ctle_p)"] - columns["v(ctle_n)"])[picked]
    return group_name, seed, {"ctle": offsets.tolist()}


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------


def sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise BenchError("a sigma needs two or more values")
    return float(np.std(values, ddof=1))


def report(results, corner_name, seeds):
    """Table of each group's sigma and the root sum of squares of the parts.
    Seeds whose run failed are left out of their group and listed."""
    lines = [f"corner {corner_name}, seeds {seeds[0]} to {seeds[-1]} ({len(seeds)} a group, "
             f"{len(COMPARATORS)} comparators a seed)", ""]
    failed = [(group, seed, result["error"]) for (group, seed), result in sorted(results.items())
              if "error" in result]
    good = {key: result for key, result in results.items() if "error" not in result}

    def values(group, part):
        rows = [good[(group, seed)][part] for seed in seeds if (group, seed) in good]
        return np.ravel(rows)

    lines.append(f"{'group':<24} {'n':>4} {'mean mV':>9} {'sigma mV':>9} {'share %':>8}")
    held = {group: values(group, "held") for group in COMPARATOR_GROUPS
            if any((group, seed) in good for seed in seeds)}
    whole = sigma(held["all"]) if "all" in held and held["all"].size > 1 else None
    parts = 0.0
    for group, found in held.items():
        if found.size < 2:
            continue
        value = sigma(found)
        if group not in ("all", "none"):
            parts += value ** 2
        share = f"{100 * value ** 2 / whole ** 2:8.1f}" if whole else f"{'':>8}"
        lines.append(f"{group + ' held':<24} {found.size:>4} {1e3 * found.mean():9.2f} "
                     f"{1e3 * value:9.2f} {share}")
    lines.append(f"{'parts held, rss':<24} {'':>4} {'':>9} {1e3 * np.sqrt(parts):9.2f}")
    for group in CLOCKED_GROUPS:
        keys = [(group, seed) for seed in seeds if (group, seed) in good and "clocked" in good[(group, seed)]]
        if len(keys) < 1:
            continue
        clocked = np.ravel([good[key]["clocked"] for key in keys])
        shift = clocked - np.ravel([good[key]["held"] for key in keys])
        if clocked.size < 2:
            continue
        lines.append(f"{group + ' clocked':<24} {clocked.size:>4} {1e3 * clocked.mean():9.2f} "
                     f"{1e3 * sigma(clocked):9.2f}")
        lines.append(f"{group + ' latch shift':<24} {shift.size:>4} {1e3 * shift.mean():9.2f} "
                     f"{1e3 * sigma(shift):9.2f}")
    for group in CTLE_GROUPS:
        keys = [(group, seed) for seed in seeds if (group, seed) in good]
        if len(keys) < 2:
            continue
        offsets = np.array([good[key]["ctle"] for key in keys])
        movement = offsets.max(axis=1) - offsets.min(axis=1)
        lines.append(f"{group + ' boost 0':<24} {len(keys):>4} {1e3 * offsets[:, 0].mean():9.2f} "
                     f"{1e3 * sigma(offsets[:, 0]):9.2f}")
        lines.append(f"{group + ' all codes':<24} {offsets.size:>4} {1e3 * offsets.mean():9.2f} "
                     f"{1e3 * sigma(offsets.ravel()):9.2f}")
        lines.append(f"{group + ' movement':<24} {len(keys):>4} {1e3 * movement.mean():9.2f} "
                     f"{1e3 * movement.max():9.2f}  (mean, greatest)")
    if failed:
        lines += ["", "failed runs, left out:"]
        lines += [f"  {group} seed {seed}: {error}" for group, seed, error in failed]
    return "\n".join(lines), len(failed)


def main():
    parser = argparse.ArgumentParser(description="offset sigma of each device group")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--seeds", type=int, default=24)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "shares")
    parser.add_argument("--groups", nargs="*", default=None,
                        help="groups to run, every group by default")
    parser.add_argument("--held-only", action="store_true", help="no clocked runs")
    options = parser.parse_args()

    entry = blockrun.lane_corner(options.corner)
    seeds = list(range(options.first_seed, options.first_seed + options.seeds))
    groups = options.groups or list(COMPARATOR_GROUPS) + list(CTLE_GROUPS)
    unknown = [group for group in groups if group not in COMPARATOR_GROUPS and group not in CTLE_GROUPS]
    if unknown:
        raise BenchError(f"unknown groups {unknown}")
    folder = options.out / options.corner

    tasks, ctle_tasks = [], []
    for group in groups:
        for seed in seeds:
            place = folder / group / f"seed{seed}"
            if group in COMPARATOR_GROUPS:
                clocked = group in CLOCKED_GROUPS and not options.held_only
                tasks.append((entry, group, seed, place, clocked))
            else:
                ctle_tasks.append((entry, group, seed, place))
    runs = sum(1 + task[4] for task in tasks) + len(ctle_tasks)
    print(f"shares: {runs} ngspice runs at {options.corner}", file=sys.stderr)

    # Held groups first, then the CTLE's, then the clocked ones, so that
    # the cheap figures come early.
    order = ([task for task in tasks if not task[4]], ctle_tasks, [task for task in tasks if task[4]])
    results = {}
    with ProcessPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(run_comparators, task) for task in order[0]]
        futures += [pool.submit(run_ctle, task) for task in order[1]]
        futures += [pool.submit(run_comparators, task) for task in order[2]]
        for future in futures:
            group, seed, result = future.result()
            results[(group, seed)] = result
            if "error" in result:
                print(f"shares: {group} seed {seed} failed: {result['error']}", file=sys.stderr)
    text, failures = report(results, options.corner, seeds)
    (folder / "shares.txt").write_text(text + "\n")
    print(text)
    if failures:
        raise SystemExit(f"shares: {failures} runs failed")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        raise SystemExit(f"shares: {error}") from None
