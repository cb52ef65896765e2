# ------------------------------------------------------------------
# threshold.py: speculative threshold of the four comparators
# ------------------------------------------------------------------
"""Threshold bench: every h1 code of the four comparators.

The four slicers of dfe_half, each a comparator with its threshold and
trim DACs, sit behind inputs of their own, 50 ohm a side at the CTLE
output level, so that each can be held at its own threshold. Static
thresholds come from DC points with the clock held in track. Clocked
through clock_rx, each comparator's decisions then flip at codes 0 and
63 somewhat away from its static threshold, and that shift is carried
linearly over the codes between.

A memory window ends the clocked run. Each comparator decides
alternately with calibration probes after a 0 and after a 1, then a run
of LANE_RUN equal decisions with probes after the first and the last.
The probes' regeneration times give the threshold after each history,
and so the half-gap that the comparator's own decisions open in the
lane: the last decision's share and the run's.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockrun  # noqa: E402
from blockrun import BenchError  # noqa: E402
import comparators  # noqa: E402
import lanemeasure  # noqa: E402

# ------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------

CODES           = 64
TOP             = CODES - 1

COARSE_SPAN     = 0.3         # input each way, V
COARSE_STEP     = 0.01
WINDOW          = 1e-3        # static points either side of the expected threshold
WINDOW_REACH    = 4e-3        # crossing accepted this far from its points' centre
STEP_POINTS     = 24          # points that carry the bits from one code to the next
REFINES         = 2

RAMP_STEP       = 3e-3        # ramp between two decisions of one comparator
RAMP_MARGIN     = 12e-3       # each way beyond the ramp's centre
RAMP_MOVE       = 12e-3       # centre moved where a ramp sees no flip: to the ramp's end
RAMP_ROUNDS     = 3
SETTLE          = 1e-9
RAMP_SETTLE     = 0.5e-9      # between windows, after a code or select change
CODE_EDGE       = 50e-12
INPUT_EDGE      = 100e-12
H1_BUDGET       = 40e-3       # h1 at which the DAC's gain mismatch is given
LANE_RUN        = 7           # PRBS7's longest run, and so a comparator's own longest

# A few code steps still fail Newton; these options make the gmin stepping
# that follows about twice as cheap.
NEWTON          = ".options noopiter gminfactor=1000"

# ------------------------------------------------------------------
# Static thresholds
# ------------------------------------------------------------------


def table(values):
    return ", ".join(f"{index}, {value:.9g}" for index, value in enumerate(values))


def code_bits(codes):
    """Level of each threshold code bit, as a share of vdd, at each point."""
    codes = np.asarray(codes, dtype=int)
    return np.array([(codes >> bit) & 1 for bit in range(6)], dtype=float).T


def sweep_deck(settings, name, bits, levels, options="", trim_bits=None):
    """One DC sweep over points, each with its code bits and every comparator's input.

    bits[k] holds the six code bits at point k as shares of vdd, and
    levels[name][k] that comparator's input; trim_bits, where given, the
    six trim bits of every comparator in the same way, else the trims
    hold code 32. Consecutive points must lie close: a far jump sends the
    solver into gmin stepping, which costs seconds each time.
    """
    vdd = settings["vdd"]
    bits = np.asarray(bits, dtype=float)
    sources = ["Vsweep sweep 0 0", "Rsweep sweep 0 1meg", options] + comparators.held_clock(settings)
    sources += [f"Bh{bit} h{bit} 0 V = pwl(v(sweep), {table(vdd * bits[:, bit])})" for bit in range(6)]
    if trim_bits is not None:
        trim_bits = np.asarray(trim_bits, dtype=float)
        sources += [f"Bt{bit} t{bit} 0 V = pwl(v(sweep), {table(vdd * trim_bits[:, bit])})" for bit in range(6)]
    sources += [f"Bemf_{comparator_name} emf_{comparator_name} 0 V = pwl(v(sweep), {table(values)})"
                for comparator_name, values in levels.items()]
    vectors = comparators.INPUT_VECTORS + comparators.OUTPUT_VECTORS
    control = "\n".join([f"dc vsweep 0 {len(bits) - 1} 1", f"wrdata {name}.dat {' '.join(vectors)}"])
    return (comparators.deck(settings, name, False, "\n".join(sources), control, trims=trim_bits is None),
            vectors)


def sweep_crossing(inputs, output):
    """Input at which output crosses zero, rising, along one sweep.

    Exactly one crossing must lie inside the sweep; it is interpolated
    linearly between the two points about it.
    """
    inputs = np.asarray(inputs, dtype=float)
    output = np.asarray(output, dtype=float)
    if inputs.size != output.size or inputs.size < 2:
        raise BenchError("a crossing needs two or more points of input and output")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(output)):
        raise BenchError("a sweep holds NaN or infinity")
    if np.any(np.diff(inputs) <= 0):
        raise BenchError("the sweep's input does not rise")
    above = output > 0
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size != 1:
        raise BenchError(f"{changes.size} crossings in a sweep where one was expected")
    k = changes[0]
    if not above[k + 1]:
        raise BenchError("the output falls through zero where it should rise")
    return float(inputs[k] - output[k] * (inputs[k + 1] - inputs[k]) / (output[k + 1] - output[k]))


def window_crossing(inputs, output, reach):
    """Crossing of a straight line through a window's points, and whether it is trusted.

    A tracking comparator's output is linear well beyond the window, so the
    line's crossing is exact near it; one farther than reach from the
    window's centre only places the next window.
    """
    inputs = np.asarray(inputs, dtype=float)
    output = np.asarray(output, dtype=float)
    if inputs.size != output.size or inputs.size < 2:
        raise BenchError("a window needs two or more points")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(output)):
        raise BenchError("a window holds NaN or infinity")
    if np.ptp(inputs) <= 0:
        raise BenchError("a window's points share one input")
    slope, intercept = np.polyfit(inputs, output, 1)
    if slope <= 0:
        raise BenchError("a comparator's output does not rise with its input")
    crossing = -intercept / slope
    return float(crossing), bool(abs(crossing - inputs.mean()) <= reach)


def static_ends(settings):
    """Static thresholds at codes 0 and 63.

    The sweep starts with every input at zero, where the operating point
    converges at every corner; from a saturated input it did not at
    slow_cold under mismatch. It runs down, up through the code-0
    thresholds, and back down at code 63.
    """
    ramp = np.arange(-COARSE_SPAN, COARSE_SPAN + COARSE_STEP / 2, COARSE_STEP)
    lead = ramp[ramp.size // 2::-1]
    codes = [0] * (lead.size + ramp.size) + [TOP] * ramp.size
    levels = {name: np.concatenate([lead, ramp, ramp[::-1]]) for name in comparators.COMPARATORS}
    text, vectors = sweep_deck(settings, "coarse", code_bits(codes), levels)
    blockrun.run_ngspice(settings["folder"], "coarse", text)
    columns = blockrun.read_table(settings["folder"] / "coarse.dat", vectors)
    if columns["scale"].size != len(codes):
        raise BenchError(f"coarse sweep: {columns['scale'].size} points, {len(codes)} expected")
    ends = {}
    up = slice(lead.size, lead.size + ramp.size)
    down = slice(lead.size + ramp.size, None)
    for name in comparators.COMPARATORS:
        inputs, output = comparators.inputs_of(columns, name), comparators.output_of(columns, name)
        ends[name] = {0: sweep_crossing(inputs[up], output[up]),
                      TOP: sweep_crossing(inputs[down][::-1], output[down][::-1])}
    return ends


def trim_reach(settings, ends):
    """Static threshold shift of every comparator at h1 code 0 when all
    trims go from code 32 to code 0 (raise, positive for a DAC of the
    right sense) and to code 63 (lower, positive likewise), V.

    ends[name][0] is the threshold at trim code 32. The sweep runs as
    static_ends' does: down from zero, up at trim code 0, and back down
    at trim code 63.
    """
    ramp = np.arange(-COARSE_SPAN, COARSE_SPAN + COARSE_STEP / 2, COARSE_STEP)
    lead = ramp[ramp.size // 2::-1]
    trims = [0] * (lead.size + ramp.size) + [TOP] * ramp.size
    levels = {name: np.concatenate([lead, ramp, ramp[::-1]]) for name in comparators.COMPARATORS}
    text, vectors = sweep_deck(settings, "trims", code_bits([0] * len(trims)), levels, trim_bits=code_bits(trims))
    blockrun.run_ngspice(settings["folder"], "trims", text)
    columns = blockrun.read_table(settings["folder"] / "trims.dat", vectors)
    if columns["scale"].size != len(trims):
        raise BenchError(f"trim sweep: {columns['scale'].size} points, {len(trims)} expected")
    up = slice(lead.size, lead.size + ramp.size)
    down = slice(lead.size + ramp.size, None)
    reach = {}
    for name in comparators.COMPARATORS:
        inputs, output = comparators.inputs_of(columns, name), comparators.output_of(columns, name)
        raised = sweep_crossing(inputs[up], output[up])
        lowered = sweep_crossing(inputs[down][::-1], output[down][::-1])
        reach[name] = (raised - ends[name][0], ends[name][0] - lowered)
    return reach


def static_points(expected):
    """Code bits and inputs of the static sweep, and where each code's two points lie.

    Each code gets a point WINDOW below and one WINDOW above its expected
    threshold. Between codes, STEP_POINTS more points move the changing
    bits and the inputs across in small steps: with each bit thrown in one
    step, Newton failed at about one code in three, and the gmin stepping
    after each failure cost some seconds.
    """
    codes = np.arange(CODES)
    bits, levels, measured = [], {name: [] for name in expected}, []
    for code in codes:
        if code:
            start, stop = code_bits([code - 1])[0], code_bits([code])[0]
            for k in range(1, STEP_POINTS + 1):
                share = k / (STEP_POINTS + 1)
                bits.append(start + share * (stop - start))
                for name, values in expected.items():
                    begin, end = values[code - 1] + WINDOW, values[code] - WINDOW
                    levels[name].append(begin + share * (end - begin))
        measured.append(len(bits))
        for offset in (-WINDOW, WINDOW):
            bits.append(code_bits([code])[0])
            for name, values in expected.items():
                levels[name].append(values[code] + offset)
    return np.array(bits), {name: np.array(values) for name, values in levels.items()}, np.array(measured)


def static_thresholds(settings, ends):
    """Static threshold of every comparator at every code, from two points about each.

    The points sit on the straight line between codes 0 and 63 at first
    and then on the last crossings found, until every crossing lies within
    WINDOW_REACH of its points.
    """
    codes = np.arange(CODES)
    expected = {name: ends[name][0] + codes / TOP * (ends[name][TOP] - ends[name][0])
                for name in comparators.COMPARATORS}
    for attempt in range(REFINES + 1):
        name = f"static{attempt}"
        bits, levels, measured = static_points(expected)
        text, vectors = sweep_deck(settings, name, bits, levels, NEWTON)
        blockrun.run_ngspice(settings["folder"], name, text)
        columns = blockrun.read_table(settings["folder"] / f"{name}.dat", vectors)
        if columns["scale"].size != len(bits):
            raise BenchError(f"{name}: {columns['scale'].size} points, {len(bits)} expected")
        trusted = True
        for comparator_name in comparators.COMPARATORS:
            inputs = comparators.inputs_of(columns, comparator_name)
            output = comparators.output_of(columns, comparator_name)
            found = np.empty(CODES)
            for code in codes:
                rows = slice(measured[code], measured[code] + 2)
                found[code], near = window_crossing(inputs[rows], output[rows], WINDOW_REACH)
                trusted &= near
            expected[comparator_name] = found
        if trusted:
            return expected
    raise BenchError(f"static thresholds not within {WINDOW_REACH * 1e3:g} mV of their points "
                     f"after {REFINES} refinements")


# ------------------------------------------------------------------
# Clocked decisions at codes 0 and 63
# ------------------------------------------------------------------


# Windows of the clocked run: the code, and the comparators that their muxes select.
WINDOWS = [
    (0, ("even_plus", "odd_minus")),
    (0, ("even_minus", "odd_plus")),
    (TOP, ("even_plus", "odd_minus")),
    (TOP, ("even_minus", "odd_plus")),
]


def ramp_plan(static, memory=True):
    """Times of the clocked run: ramps about every comparator's centre.

    static gives each comparator's centre at codes 0 and 63, its static
    threshold in the first round. Each window holds its code and mux
    selects while every comparator's input runs from RAMP_MARGIN above
    its own centre down to RAMP_MARGIN below, up and down again, one
    RAMP_STEP between its decisions. The first ramp settles the
    comparators' history and the last two are measured, for the two
    comparators that the muxes select then: a mux passes on only the
    decision of the comparator that it selects. Returns each
    comparator's input PWL points, each window's start, per window the
    measured ramps as (start, stop, rising), and the stop time. The
    memory window follows the last ramp window, and its start ends the
    list of starts; without memory the run stops after the last ramp.
    """
    ramp = max(np.ceil(2 * RAMP_MARGIN / RAMP_STEP), 4) * comparators.CLOCK_PERIOD
    length = 3 * ramp
    starts = [SETTLE + number * (length + RAMP_SETTLE) for number in range(len(WINDOWS))]
    points = {name: [] for name in comparators.COMPARATORS}
    ramps = []
    for (code, _), start in zip(WINDOWS, starts):
        for name in comparators.COMPARATORS:
            low, high = static[name][code] - RAMP_MARGIN, static[name][code] + RAMP_MARGIN
            moved = start - RAMP_SETTLE + CODE_EDGE + INPUT_EDGE if start > SETTLE else 0.0
            points[name] += [(moved, high), (start, high), (start + ramp, low),
                             (start + 2 * ramp, high), (start + 3 * ramp, low)]
        ramps.append([(start + ramp, start + 2 * ramp, True), (start + 2 * ramp, start + 3 * ramp, False)])
    if not memory:
        return points, starts, ramps, starts[-1] + length
    window = memory_window(static, starts[-1] + length + RAMP_SETTLE)
    for name, (first, levels, _) in window.items():
        points[name] += comparators.memory_points(name, levels, static[name][MEMORY_WINDOW[0]], first)
    stop = max(comparators.sample_time(name, first + len(levels)) for name, (first, levels, _) in window.items())
    return points, starts + [starts[-1] + length + RAMP_SETTLE], ramps, stop


def window_levels(starts, levels, edge):
    """PWL points of a level that each window sets, changing in edge before the window's settling."""
    points = [(0.0, levels[0])]
    for number in range(1, len(starts)):
        if levels[number] != levels[number - 1]:
            change = starts[number] - RAMP_SETTLE + edge
            points += [(change - edge, levels[number - 1]), (change, levels[number])]
    points.append((starts[-1] + RAMP_SETTLE, levels[-1]))
    return points


def clocked_deck(settings, static, name="clocked", options="", memory=True):
    points, starts, _, stop = ramp_plan(static, memory)
    vdd, vcc = settings["vdd"], settings["vcc"]
    high, low = vcc - comparators.SELECT_HIGH, vcc - comparators.SELECT_HIGH - 0.25
    sources = [f"Vemf_{name} emf_{name} 0 {lanemeasure.pwl_text(line)}" for name, line in points.items()]
    windows = WINDOWS + ([MEMORY_WINDOW] if memory else [])
    for bit in range(6):
        levels = [vdd * ((code >> bit) & 1) for code, _ in windows]
        sources.append(f"Vh{bit} h{bit} 0 {lanemeasure.pwl_text(window_levels(starts, levels, CODE_EDGE))}")
    for half_name in ("even", "odd"):
        plus = [f"{half_name}_plus" in chosen for _, chosen in windows]
        for side, picked in (("p", plus), ("n", [not value for value in plus])):
            levels = [high if value else low for value in picked]
            sources.append(f"V{half_name}_select_{side} {half_name}_select_{side} 0 "
                           f"{lanemeasure.pwl_text(window_levels(starts, levels, CODE_EDGE))}")
    sources += comparators.running_clock(settings)
    vectors = ["v(clk_p)", "v(clk_n)"] + comparators.INPUT_VECTORS + comparators.OUTPUT_VECTORS
    control = "\n".join([
        f"save {' '.join(vectors)}",
        f"tran 0.5p {stop:g} 0 4p",
        f"linearize {' '.join(vectors)}",
        f"wrdata {name}.dat {' '.join(vectors)}",
    ])
    return comparators.deck(settings, name, True, "\n".join(sources), control, options), vectors


class NoFlip(BenchError):
    """Decisions along a ramp that do not change: the threshold lies
    beyond its end, below it for all ones and above it for all zeros."""

    def __init__(self, direction):
        super().__init__("decisions change 0 times along a ramp, once expected")
        self.direction = direction


def ramp_flip(time, output, edges, inputs, rising):
    """Input at which the decisions along one ramp flip, from the pair about the flip.

    edges are the comparator's clock edges along the ramp and inputs its
    input at each. The decisions must change exactly once, from 0 to 1 on
    a rising ramp and from 1 to 0 on a falling one. A decision that does
    not regenerate within its hold lay so near the threshold that the
    threshold is taken at its input.
    """
    edges = np.asarray(edges, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    if edges.size < 3 or edges.size != inputs.size:
        raise BenchError("a ramp needs three or more decisions, each with its input")
    decisions = np.interp(edges + comparators.HOLD_SPAN, time, output) > 0
    changes = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if changes.size == 0:
        raise NoFlip(-1 if decisions[0] else 1)
    if changes.size != 1:
        raise BenchError(f"decisions change {changes.size} times along a ramp, once expected")
    k = changes[0]
    if decisions[k + 1] != rising:
        raise BenchError("decisions flip against the ramp")
    low, high = comparators.pair_levels(time, output, edges[k:k + 2])
    pair = [comparators.regeneration(time, output, edges[index], low, high, comparators.HOLD_SPAN)
            for index in (k, k + 1)]
    if pair[0] is None and pair[1] is None:
        raise BenchError(f"neither decision about a flip at {edges[k]:.4e} s regenerates past {high * 1e3:g} mV")
    if pair[0] is None or pair[1] is None:
        return float(inputs[k] if pair[0] is None else inputs[k + 1])
    return comparators.pair_threshold((inputs[k], *pair[0]), (inputs[k + 1], *pair[1]), low, high)


# ------------------------------------------------------------------
# Memory
# ------------------------------------------------------------------

# The memory window after the ramps: its code and mux selects, the run
# sign of each comparator, and its alternating decisions before the run.
MEMORY_WINDOW   = (0, ("even_plus", "odd_minus"))
MEMORY_SIGNS    = {"even_plus": 1, "even_minus": -1, "odd_plus": 1, "odd_minus": -1}
MEMORY_SETTLE   = comparators.PROBE_SPACING + 4


def memory_window(centres, start):
    """Each comparator's first decision, levels and probes in the memory
    window that starts at start, about its centre at the window's code."""
    window = {}
    for name, sign in MEMORY_SIGNS.items():
        first = int(np.ceil((start + comparators.CLOCK_PERIOD / 2 + comparators.INPUT_CHANGE
                             - comparators.sample_time(name, 0)) / comparators.CLOCK_PERIOD))
        levels, probes = comparators.memory_plan(MEMORY_SETTLE, 1, (1, LANE_RUN), sign)
        window[name] = (first, levels, [(first + decision, *rest) for decision, *rest in probes])
    return window


def lane_memory(result, sign, run=LANE_RUN):
    """Half-gap after a run of run equal decisions, from one run of one sign.

    The last decision's share is half the gap between the calibration
    thresholds after a 0 and after a 1. The run's own share is how far the
    threshold moves, against the run's sign, from one equal decision to
    run of them, which a settled comparator does alike for either sign.
    Returns (last decision's share, run's share, their sum), signed as
    comparators.half_gaps() signs them.
    """
    runs = result["runs"]
    if (sign, 1) not in runs or (sign, run) not in runs:
        raise BenchError(f"no run probe after 1 and {run} decisions of sign {sign}")
    last = 0.5 * (result["after"][-1] - result["after"][1])
    heating = sign * (runs[(sign, 1)] - runs[(sign, run)])
    return float(last), float(heating), float(last + heating)


def clocked_thresholds(settings, static, memory=True):
    """Decision threshold of each comparator, selected, at codes 0 and 63.

    The first round ramps about the static thresholds. Where a ramp sees
    no flip, the comparator's centre at that code moves RAMP_MOVE towards
    its threshold and the next round runs, up to RAMP_ROUNDS rounds.
    Returns {(name, code): (mean of the flips up and down, half their
    gap)}, and each comparator's memory from the last round's memory
    window as lane_memory() gives it, or {} without memory.
    """
    centres = {name: {0: levels[0], TOP: levels[TOP]} for name, levels in static.items()}
    for round_number in range(RAMP_ROUNDS):
        name_of_run = "clocked" if round_number == 0 else f"clocked{round_number}"
        found, moves, remembered = clocked_round(settings, centres, name_of_run, memory)
        if not moves:
            return found, remembered
        for (name, code), direction in moves.items():
            centres[name][code] += direction * RAMP_MOVE
            print(f"threshold: {name_of_run}: {name} at code {code} sees no flip; centre moved to "
                  f"{centres[name][code] * 1e3:.1f} mV", file=sys.stderr)
    raise BenchError(f"clocked ramps see no flip after {RAMP_ROUNDS} rounds: "
                     + ", ".join(f"{name} at code {code}" for name, code in moves))


# Solver options of a clocked run, tried in turn: again at reltol 1e-4
# where it stops. With the tolerances of 1 nA and 10 uV one mismatch
# sample's clock receiver stopped 0.13 ns in at reltol 1e-3 (typical,
# sample 7).
CLOCKED_SOLVERS = (("plain", ""), ("tight", blockrun.TIGHT))


def clocked_round(settings, centres, name_of_run, memory=True):
    """One clocked run about the centres: the thresholds found, the
    direction to move each centre whose ramps saw no flip, and the
    comparators' memory, {} without the memory window."""
    _, vectors = clocked_deck(settings, centres, name_of_run, memory=memory)
    blockrun.run_tries(settings["folder"], name_of_run,
                       lambda options: clocked_deck(settings, centres, name_of_run, options, memory)[0],
                       CLOCKED_SOLVERS, blockrun.run_ngspice)
    columns = blockrun.read_table(settings["folder"] / f"{name_of_run}.dat", vectors)
    time = columns["scale"]
    clock = columns["v(clk_p)"] - columns["v(clk_n)"]
    _, starts, ramps, _ = ramp_plan(centres, memory)
    found, moves = {}, {}
    for (code, chosen), measured in zip(WINDOWS, ramps):
        for name in chosen:
            output, inputs = comparators.output_of(columns, name), comparators.inputs_of(columns, name)
            edges = comparators.crossings(time, clock, falling=comparators.COMPARATORS[name][0] == "even")
            flips = []
            for start, stop, rising in measured:
                inside = edges[(edges > start) & (edges < stop)]
                try:
                    flips.append(ramp_flip(time, output, inside, np.interp(inside, time, inputs), rising))
                except NoFlip as missed:
                    moves[(name, code)] = missed.direction
                    break
            if len(flips) == 2:
                up, down = flips
                found[(name, code)] = (0.5 * (up + down), 0.5 * (up - down))
    if not moves and len(found) != 2 * len(comparators.COMPARATORS):
        raise BenchError(f"{len(found)} clocked thresholds, {2 * len(comparators.COMPARATORS)} expected")
    remembered = {}
    if memory:
        for name, (_, _, probes) in memory_window(centres, starts[-1]).items():
            decisions, (low, high) = comparators.probe_decisions(columns, name, probes)
            result = comparators.comparator_memory([(MEMORY_SIGNS[name], probes, decisions)], low, high)
            remembered[name] = lane_memory(result, MEMORY_SIGNS[name])
    return found, moves, remembered


def carried_shift(static, clocked):
    """Static thresholds moved by the clocked shift, taken linearly from code 0 to code 63."""
    codes = np.arange(CODES)
    moved = {}
    for name, levels in static.items():
        levels = np.asarray(levels, dtype=float)
        low = clocked[(name, 0)][0] - levels[0]
        high = clocked[(name, TOP)][0] - levels[TOP]
        moved[name] = levels + low + (high - low) * codes / TOP
    return moved


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------


def threshold_figures(thresholds):
    """Range, floor, steps and reversals, worst of the comparators.

    A plus comparator's threshold rises with the code and a minus one's
    falls, so steps and range are taken along each one's own direction.
    """
    if set(thresholds) != set(comparators.COMPARATORS):
        raise BenchError(f"thresholds of {sorted(thresholds)}, expected {sorted(comparators.COMPARATORS)}")
    ranges, floors, steps, reversals = [], [], [], []
    for name, levels in thresholds.items():
        levels = np.asarray(levels, dtype=float)
        if levels.shape != (CODES,) or not np.all(np.isfinite(levels)):
            raise BenchError(f"{name}: {levels.size} thresholds, {CODES} finite ones expected")
        sign = comparators.COMPARATORS[name][1]
        own = sign * np.diff(levels)
        ranges.append(sign * levels[TOP])
        floors.append(abs(levels[0]))
        steps.append(own)
        reversals.append(int(np.count_nonzero(own < 0)))
    steps = np.concatenate(steps)
    return {"range": min(ranges), "floor": max(floors), "step_max": float(steps.max()),
            "step_min": float(steps.min()), "reversals": max(reversals)}


def gain_mismatch(thresholds, h1):
    """The DAC's gain mismatch between the comparators, scaled to h1.

    Each comparator's gain is its threshold at one code less its threshold
    at code 0, so offsets drop out. The code is the one whose mean gain is
    nearest h1. Returns the largest deviation of a comparator from the
    mean, the spread between the largest and the smallest, and the code.
    """
    if h1 <= 0:
        raise BenchError("h1 must be positive")
    gains = []
    for name, levels in thresholds.items():
        levels = np.asarray(levels, dtype=float)
        if levels.shape != (CODES,) or not np.all(np.isfinite(levels)):
            raise BenchError(f"{name}: {levels.size} thresholds, {CODES} finite ones expected")
        gains.append(comparators.COMPARATORS[name][1] * (levels - levels[0]))
    gains = np.array(gains)
    if gains.shape[0] < 2:
        raise BenchError("a mismatch between comparators needs two or more")
    mean = gains.mean(axis=0)
    code = int(np.argmin(np.abs(mean - h1)))
    if code == 0 or mean[code] <= 0:
        raise BenchError("no code reaches a threshold near h1")
    relative = (gains[:, code] - mean[code]) / mean[code]
    return float(np.max(np.abs(relative)) * h1), float(np.ptp(relative) * h1), code


def main():
    try:
        settings = blockrun.corner()
        settings["folder"].mkdir(parents=True, exist_ok=True)
        blockrun.write_spiceinit(settings["folder"])
        ends = static_ends(settings)
        reach = trim_reach(settings, ends)
        static = static_thresholds(settings, ends)
        clocked, memory = clocked_thresholds(settings, static)
        decided = carried_shift(static, clocked)
        figures = threshold_figures(decided)
        still = threshold_figures(static)
        worst, spread, code = gain_mismatch(decided, H1_BUDGET)
    except BenchError as error:
        raise SystemExit(f"threshold: {error}")

    shifts = [abs(centre - static[name][code]) for (name, code), (centre, _) in clocked.items()]
    gaps = [gap for _, gap in clocked.values()]
    print(f"range_mv = {figures['range'] * 1e3:.3f}")
    print(f"floor_mv = {figures['floor'] * 1e3:.3f}")
    print(f"step_max_mv = {figures['step_max'] * 1e3:.4f}")
    print(f"step_min_mv = {figures['step_min'] * 1e3:.4f}")
    print(f"reversals = {figures['reversals']}")
    print(f"gain_mismatch_mv = {worst * 1e3:.4f}")
    print(f"gain_spread_mv = {spread * 1e3:.4f}")
    print(f"gain_code = {code}")
    print(f"static_range_mv = {still['range'] * 1e3:.3f}")
    print(f"static_floor_mv = {still['floor'] * 1e3:.4f}")
    print(f"static_step_max_mv = {still['step_max'] * 1e3:.4f}")
    print(f"static_reversals = {still['reversals']}")
    print(f"clocked_shift_mv = {max(shifts) * 1e3:.3f}")
    print(f"hysteresis_mv = {max(gaps) * 1e3:.3f}")
    print(f"memory_mv = {max(abs(total) for _, _, total in memory.values()) * 1e3:.3f}")
    print(f"memory_last_mv = {max(abs(last) for last, _, _ in memory.values()) * 1e3:.3f}")
    print(f"memory_run_mv = {max(abs(run) for _, run, _ in memory.values()) * 1e3:.3f}")
    print(f"trim_sense_mv = {min(min(sides) for sides in reach.values()) * 1e3:.3f}")
    for name in comparators.COMPARATORS:
        sign = comparators.COMPARATORS[name][1]
        levels = decided[name]
        print(f"{name}_code0_mv = {levels[0] * 1e3:.3f}")
        print(f"{name}_code{TOP}_mv = {levels[TOP] * 1e3:.3f}")
        print(f"{name}_step_mean_mv = {sign * (levels[TOP] - levels[0]) / TOP * 1e3:.4f}")
        for end in (0, TOP):
            centre, gap = clocked[(name, end)]
            print(f"{name}_static{end}_mv = {static[name][end] * 1e3:.3f}")
            print(f"{name}_hysteresis{end}_mv = {gap * 1e3:.3f}")
        last, run, total = memory[name]
        print(f"{name}_memory_mv = {abs(total) * 1e3:.3f}")
        print(f"{name}_memory_last_mv = {last * 1e3:.3f}")
        print(f"{name}_memory_run_mv = {run * 1e3:.3f}")
        print(f"{name}_trim_raise_mv = {reach[name][0] * 1e3:.3f}")
        print(f"{name}_trim_lower_mv = {reach[name][1] * 1e3:.3f}")
    np.savetxt(settings["folder"] / "thresholds.txt",
               np.column_stack([np.arange(CODES)] + [decided[name] * 1e3 for name in comparators.COMPARATORS]
                               + [static[name] * 1e3 for name in comparators.COMPARATORS]),
               header="code, decided then static thresholds in mV of " + " ".join(comparators.COMPARATORS), fmt="%.5f")


if __name__ == "__main__":
    main()
