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
import lanemeasure  # noqa: E402

# ------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------

CODES           = 64
TOP             = CODES - 1
TRIM            = 32
INPUT_COMMON    = 0.155       # comparator input common mode below vcc (CTLE output)
SELECT_HIGH     = 0.9         # select high below vcc, a follower under the latch output
CLOCK_PERIOD    = 200e-12
CLOCK_SWING     = 0.8         # Vpp per side behind 50 ohm
CLOCK_EDGE      = 25e-12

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
LOW_LEVEL       = 10e-3       # regeneration levels, comparator output
HIGH_LEVEL      = 40e-3
LEVEL_LIMIT     = 150e-3
LEVEL_RATIO     = 2.5         # least ratio of the two levels under LEVEL_LIMIT
HOLD_SPAN       = 90e-12      # decision read this long after its clock edge
H1_BUDGET       = 40e-3       # h1 at which the DAC's gain mismatch is given

MEMORY_LEVEL    = 20e-3       # input each way from the centre in the memory window, V
PROBE_NEAR      = 2e-3        # probe levels from the centre, V
PROBE_FAR       = 8e-3
PROBE_SPACING   = 14          # decisions from one calibration group to the next
LANE_RUN        = 7           # PRBS7's longest run, and so a comparator's own longest
INPUT_CHANGE    = 40e-12      # input edge between two decisions
SAMPLE_DELAY    = 11e-12      # clock_rx, EMF crossing to clk_p - clk_n crossing

LEVELS          = ["slicer"]


# Comparator: its half and the sign of its threshold.
COMPARATORS = {
    "even_plus":  ("even", 1),
    "even_minus": ("even", -1),
    "odd_plus":   ("odd", 1),
    "odd_minus":  ("odd", -1),
}


def outputs(name):
    return f"v({name}_p)", f"v({name}_n)"


OUTPUT_VECTORS = [node for name in COMPARATORS for node in outputs(name)]

# ------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------


def comparator(name, clock_p, clock_n):
    """One comparator with its threshold and trim DACs: the slicer of dfe_half."""
    h = " ".join(f"h{bit}" for bit in range(6))
    trim = " ".join(f"t{bit}" for bit in range(6))
    slicer = "slicer_plus" if COMPARATORS[name][1] > 0 else "slicer_minus"
    return "\n".join([
        f"X{name}      in_{name}_p in_{name}_n {clock_p} {clock_n} {h} {trim}"
        f" {name}_p {name}_n nbias vcc vdd 0 {slicer}",
        f"Cw_{name}_p  in_{name}_p 0 10f",
        f"Cw_{name}_n  in_{name}_n 0 10f",
    ])


def circuit(clocked):
    """Bias, clock receiver and the four comparators with their DACs.

    Held in track for the static thresholds, all four take clk_p as their
    ck_p. Clocked, the odd ones take clk_n as in the lane, and the muxes
    follow as loads, their selects set by the bench. The muxes come last,
    so that a mismatch sample draws the devices before them alike in both
    decks.
    """
    lines = [
        "Xbias     iref nbias vcc vdd 0 bias",
        "Xclock    ck_p ck_n clk_p clk_n nbias vcc 0 clock_rx",
        "Cw_clk_p  clk_p 0 50f",
        "Cw_clk_n  clk_n 0 50f",
    ]
    for name, (half_name, _) in COMPARATORS.items():
        odd = clocked and half_name == "odd"
        lines.append(comparator(name, "clk_n" if odd else "clk_p", "clk_p" if odd else "clk_n"))
    if clocked:
        lines += [
            "Xeven_mux even_plus_p even_plus_n even_minus_p even_minus_n even_select_p even_select_n 0 0"
            " even_y_p even_y_n nbias vcc vdd 0 mux",
            "Xodd_mux  odd_plus_p odd_plus_n odd_minus_p odd_minus_n odd_select_p odd_select_n 0 0"
            " odd_y_p odd_y_n nbias vcc vdd 0 mux",
        ]
    return "\n".join(lines)


def fixed_sources(settings):
    """Supplies, bias current, trims and the inputs behind 50 ohm a side."""
    vdd, vcc = settings["vdd"], settings["vcc"]
    lines = [f"Vvcc vcc 0 {vcc:g}", f"Vvdd vdd 0 {vdd:g}",
             f"Vref_supply iref_supply 0 {vcc:g}", "Iref iref_supply iref 100u",
             f"Vcommon common 0 {vcc - INPUT_COMMON:g}",
             "Rck_p ck_emf_p ck_p 50",
             "Rck_n ck_emf_n ck_n 50"]
    lines += [f"V{name} {name} 0 {level:g}" for name, level in blockrun.code_levels("t", TRIM, 6, vdd).items()]
    for name in COMPARATORS:
        lines += [f"E{name}_p src_{name}_p common emf_{name} 0 0.5",
                  f"E{name}_n src_{name}_n common emf_{name} 0 -0.5",
                  f"R{name}_p src_{name}_p in_{name}_p 50",
                  f"R{name}_n src_{name}_n in_{name}_n 50"]
    return "\n".join(lines)


def deck(settings, name, clocked, sources, control, options=""):
    body = circuit(clocked)
    return "\n".join([
        f"* {name}: speculative threshold of the four comparators",
        blockrun.includes(settings, LEVELS),
        fixed_sources(settings),
        sources,
        body,
        blockrun.start_up(settings, body, LEVELS),
        blockrun.OPTIONS,
        options,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        control,
        "rusage totiter time",
        ".endc",
        ".end",
        "",
    ])


def held_clock(settings):
    """Clock EMFs held with ck_p high, which puts every comparator in track.

    Half the running swing still switches clock_rx fully; with the whole
    swing its input pair sat in saturation, and under mismatch at
    slow_cold an operating point of the static sweep did not converge.
    """
    common = settings["vcc"] - 0.2
    return [f"Vck_p ck_emf_p 0 {common + CLOCK_SWING / 4:g}",
            f"Vck_n ck_emf_n 0 {common - CLOCK_SWING / 4:g}"]


def running_clock(settings):
    """Clock EMFs at 5 GHz; ck_p first rises half a period in."""
    common = settings["vcc"] - 0.2
    half_swing = CLOCK_SWING / 2
    width = CLOCK_PERIOD / 2 - CLOCK_EDGE
    begin = CLOCK_PERIOD / 2
    return [f"Vck_p ck_emf_p 0 PULSE({common - half_swing:g} {common + half_swing:g} {begin:g} "
            f"{CLOCK_EDGE:g} {CLOCK_EDGE:g} {width:g} {CLOCK_PERIOD:g})",
            f"Vck_n ck_emf_n 0 PULSE({common + half_swing:g} {common - half_swing:g} {begin:g} "
            f"{CLOCK_EDGE:g} {CLOCK_EDGE:g} {width:g} {CLOCK_PERIOD:g})"]


def table(values):
    return ", ".join(f"{index}, {value:.9g}" for index, value in enumerate(values))


INPUT_VECTORS = [f"v(in_{name}_{side})" for name in COMPARATORS for side in "pn"]

# A few code steps still fail Newton; these options make the gmin stepping
# that follows about twice as cheap.
NEWTON = ".options noopiter gminfactor=1000"


def inputs_of(columns, name):
    return columns[f"v(in_{name}_p)"] - columns[f"v(in_{name}_n)"]


def output_of(columns, name):
    plus, minus = outputs(name)
    return columns[plus] - columns[minus]


# ------------------------------------------------------------------
# Static thresholds
# ------------------------------------------------------------------


def code_bits(codes):
    """Level of each threshold code bit, as a share of vdd, at each point."""
    codes = np.asarray(codes, dtype=int)
    return np.array([(codes >> bit) & 1 for bit in range(6)], dtype=float).T


def sweep_deck(settings, name, bits, levels, options=""):
    """One DC sweep over points, each with its code bits and every comparator's input.

    bits[k] holds the six code bits at point k as shares of vdd, and
    levels[name][k] that comparator's input. Consecutive points must lie
    close: a far jump sends the solver into gmin stepping, which costs
    seconds each time.
    """
    vdd = settings["vdd"]
    bits = np.asarray(bits, dtype=float)
    sources = ["Vsweep sweep 0 0", "Rsweep sweep 0 1meg", options] + held_clock(settings)
    sources += [f"Bh{bit} h{bit} 0 V = pwl(v(sweep), {table(vdd * bits[:, bit])})" for bit in range(6)]
    sources += [f"Bemf_{comparator_name} emf_{comparator_name} 0 V = pwl(v(sweep), {table(values)})"
                for comparator_name, values in levels.items()]
    vectors = INPUT_VECTORS + OUTPUT_VECTORS
    control = "\n".join([f"dc vsweep 0 {len(bits) - 1} 1", f"wrdata {name}.dat {' '.join(vectors)}"])
    return deck(settings, name, False, "\n".join(sources), control), vectors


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
    levels = {name: np.concatenate([lead, ramp, ramp[::-1]]) for name in COMPARATORS}
    text, vectors = sweep_deck(settings, "coarse", code_bits(codes), levels)
    blockrun.run_ngspice(settings, "coarse", text)
    columns = blockrun.read_table(settings["folder"] / "coarse.dat", vectors)
    if columns["scale"].size != len(codes):
        raise BenchError(f"coarse sweep: {columns['scale'].size} points, {len(codes)} expected")
    ends = {}
    up = slice(lead.size, lead.size + ramp.size)
    down = slice(lead.size + ramp.size, None)
    for name in COMPARATORS:
        inputs, output = inputs_of(columns, name), output_of(columns, name)
        ends[name] = {0: sweep_crossing(inputs[up], output[up]),
                      TOP: sweep_crossing(inputs[down][::-1], output[down][::-1])}
    return ends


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
    expected = {name: ends[name][0] + codes / TOP * (ends[name][TOP] - ends[name][0]) for name in COMPARATORS}
    for attempt in range(REFINES + 1):
        name = f"static{attempt}"
        bits, levels, measured = static_points(expected)
        text, vectors = sweep_deck(settings, name, bits, levels, NEWTON)
        blockrun.run_ngspice(settings, name, text)
        columns = blockrun.read_table(settings["folder"] / f"{name}.dat", vectors)
        if columns["scale"].size != len(bits):
            raise BenchError(f"{name}: {columns['scale'].size} points, {len(bits)} expected")
        trusted = True
        for comparator_name in COMPARATORS:
            inputs, output = inputs_of(columns, comparator_name), output_of(columns, comparator_name)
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
    ramp = max(np.ceil(2 * RAMP_MARGIN / RAMP_STEP), 4) * CLOCK_PERIOD
    length = 3 * ramp
    starts = [SETTLE + number * (length + RAMP_SETTLE) for number in range(len(WINDOWS))]
    points = {name: [] for name in COMPARATORS}
    ramps = []
    for (code, _), start in zip(WINDOWS, starts):
        for name in COMPARATORS:
            low, high = static[name][code] - RAMP_MARGIN, static[name][code] + RAMP_MARGIN
            moved = start - RAMP_SETTLE + CODE_EDGE + INPUT_EDGE if start > SETTLE else 0.0
            points[name] += [(moved, high), (start, high), (start + ramp, low),
                             (start + 2 * ramp, high), (start + 3 * ramp, low)]
        ramps.append([(start + ramp, start + 2 * ramp, True), (start + 2 * ramp, start + 3 * ramp, False)])
    if not memory:
        return points, starts, ramps, starts[-1] + length
    window = memory_window(static, starts[-1] + length + RAMP_SETTLE)
    for name, (first, levels, _) in window.items():
        points[name] += memory_points(name, levels, static[name][MEMORY_WINDOW[0]], first)
    stop = max(sample_time(name, first + len(levels)) for name, (first, levels, _) in window.items())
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
    high, low = vcc - SELECT_HIGH, vcc - SELECT_HIGH - 0.25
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
    sources += running_clock(settings)
    vectors = ["v(clk_p)", "v(clk_n)"] + INPUT_VECTORS + OUTPUT_VECTORS
    control = "\n".join([
        f"save {' '.join(vectors)}",
        f"tran 0.5p {stop:g} 0 4p",
        f"linearize {' '.join(vectors)}",
        f"wrdata {name}.dat {' '.join(vectors)}",
    ])
    return deck(settings, name, True, "\n".join(sources), control, options), vectors


def crossings(time, clock, falling):
    """Clock crossings through zero in one direction, interpolated."""
    if falling:
        index = np.nonzero((clock[:-1] > 0) & (clock[1:] <= 0))[0]
    else:
        index = np.nonzero((clock[:-1] < 0) & (clock[1:] >= 0))[0]
    return time[index] - clock[index] * (time[index + 1] - time[index]) / (clock[index + 1] - clock[index])


def regeneration(time, output, edge, low, high, span):
    """Sign of one decision and the times after its edge at which it grows through low and high.

    The decision is the output's sign at edge + span; the times are those
    of the last rise of the output, in that sign, through each level.
    Returns None for a decision that has not grown past high at edge +
    span: its input lay nearer the threshold than the pair's other one.
    """
    delays = np.arange(0.0, span, 0.1e-12)
    wave = np.interp(edge + delays, time, output)
    sign = np.sign(wave[-1])
    if sign == 0 or abs(wave[-1]) < high:
        return None
    signed = sign * wave
    found = []
    for level in (low, high):
        below = np.nonzero(signed < level)[0]
        if below.size == 0:
            raise BenchError(f"a decision at {edge:.4e} s starts above {level * 1e3:g} mV")
        k = below[-1]
        found.append(delays[k] + (level - signed[k]) * (delays[k + 1] - delays[k]) / (signed[k + 1] - signed[k]))
    return int(sign), found[0], found[1]


def growth_constant(first, second, low, high):
    """Regeneration time constant of two decisions (input, sign, time to
    low, time to high) from their times between the levels."""
    rates = [first[3] - first[2], second[3] - second[2]]
    if min(rates) <= 0:
        raise BenchError("a decision does not grow between the two levels")
    return np.mean(rates) / np.log(high / low)


def pair_threshold(first, second, low, high):
    """Input at which two decisions of opposite sign would balance.

    first and second are (input, sign, time to low, time to high). A latch
    regenerates each input exponentially at one rate, so the time that a
    decision takes to grow from low to high gives the rate, and the time to
    reach high gives the size of the input that it resolved, up to a factor
    common to both. The result lies between the two inputs.
    """
    (x_one, s_one, _, high_one), (x_two, s_two, _, high_two) = first, second
    if s_one == s_two:
        raise BenchError("a decision pair does not straddle the threshold")
    if (x_two - x_one) * (s_two - s_one) <= 0:
        raise BenchError("a decision pair straddles the threshold the wrong way round")
    constant = growth_constant(first, second, low, high)
    ratio = np.exp(np.clip((high_one - high_two) / constant, -50, 50))
    share = 1.0 / (1.0 + ratio)
    return float(x_one + share * (x_two - x_one))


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
    decisions = np.interp(edges + HOLD_SPAN, time, output) > 0
    changes = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if changes.size == 0:
        raise NoFlip(-1 if decisions[0] else 1)
    if changes.size != 1:
        raise BenchError(f"decisions change {changes.size} times along a ramp, once expected")
    k = changes[0]
    if decisions[k + 1] != rising:
        raise BenchError("decisions flip against the ramp")
    low, high = pair_levels(time, output, edges[k:k + 2])
    pair = [regeneration(time, output, edges[index], low, high, HOLD_SPAN) for index in (k, k + 1)]
    if pair[0] is None and pair[1] is None:
        raise BenchError(f"neither decision about a flip at {edges[k]:.4e} s regenerates past {high * 1e3:g} mV")
    if pair[0] is None or pair[1] is None:
        return float(inputs[k] if pair[0] is None else inputs[k + 1])
    return pair_threshold((inputs[k], *pair[0]), (inputs[k + 1], *pair[1]), low, high)


def pair_levels(time, output, edges):
    """Regeneration levels for a pair of decisions, above where either starts.

    With mismatch a comparator can decide against its tracked output, so a
    decision may start well away from zero in its final sign, and after a
    run of equal decisions the latch keeps part of the last one; both
    levels then rise together, the upper one four times the lower but not
    above LEVEL_LIMIT, where the growth is still exponential, and at least
    LEVEL_RATIO times the lower.
    """
    starts = []
    for edge in edges:
        final = np.sign(np.interp(edge + HOLD_SPAN, time, output))
        starts.append(max(0.0, final * np.interp(edge, time, output)))
    low = max(LOW_LEVEL, 1.5 * max(starts))
    high = min(HIGH_LEVEL / LOW_LEVEL * low, LEVEL_LIMIT)
    if high < LEVEL_RATIO * low:
        raise BenchError(f"a decision starts at {max(starts) * 1e3:.1f} mV, too near its final level")
    return low, high


# ------------------------------------------------------------------
# Memory
# ------------------------------------------------------------------

# The memory window after the ramps: its code and mux selects, the run
# sign of each comparator, and its alternating decisions before the run.
MEMORY_WINDOW   = (0, ("even_plus", "odd_minus"))
MEMORY_SIGNS    = {"even_plus": 1, "even_minus": -1, "odd_plus": 1, "odd_minus": -1}
MEMORY_SETTLE   = PROBE_SPACING + 4


def memory_plan(settle, groups, probes, sign):
    """Input of each decision of one comparator, about its centre, and its probes.

    Decisions alternate for settle decisions, the last of them against
    the run's sign, and the run of the sign follows. Calibration probes
    sit in the last alternating decisions, in pairs at PROBE_NEAR and
    PROBE_FAR on the side that keeps the alternation, both after the
    same history; the second pair of a group follows the other sign. A
    run probe after N equal decisions sits PROBE_NEAR on the run's side,
    so the run goes on through it. Every probe follows a full-level
    decision. Two alternating decisions end the plan. Returns the levels
    in volts, and the probes as (decision, kind, N, level).
    """
    if groups < 1 or settle < PROBE_SPACING * groups + 4:
        raise BenchError(f"{settle} settling decisions leave no room for {groups} calibration groups")
    if not probes or min(probes) < 1 or list(probes) != sorted(set(probes)):
        raise BenchError("run probes must be distinct, rising and one decision or more into the run")
    if any(later - earlier < 2 for earlier, later in zip(probes, probes[1:])):
        raise BenchError("run probes must lie two decisions apart or more")
    levels = [-sign * MEMORY_LEVEL * (1 if (settle - 1 - k) % 2 == 0 else -1) for k in range(settle)]
    found = []
    for group in range(groups):
        first = settle - PROBE_SPACING * (groups - group) - 2
        for start in (first, first + 7):
            expected = float(np.sign(levels[start]))
            for offset, level in ((0, PROBE_NEAR), (4, PROBE_FAR)):
                levels[start + offset] = expected * level
                found.append((start + offset, "calibration", 1, expected * level))
    levels += [sign * MEMORY_LEVEL] * (max(probes) + 1)
    for n in probes:
        levels[settle + n] = sign * PROBE_NEAR
        found.append((settle + n, "run", n, sign * PROBE_NEAR))
    levels += [-sign * MEMORY_LEVEL, sign * MEMORY_LEVEL]
    return levels, found


def sample_time(name, index):
    """Expected sampling instant of a comparator's decision: even ones on
    ck_p's fall, odd ones on its rise."""
    first = CLOCK_PERIOD / 2 + CLOCK_EDGE / 2 + SAMPLE_DELAY
    if COMPARATORS[name][0] == "even":
        first += CLOCK_PERIOD / 2
    return first + index * CLOCK_PERIOD


def memory_points(name, levels, centre, first):
    """PWL of one comparator's input from its decision first on: each
    level reached half a period before its decision's sampling instant."""
    change = sample_time(name, first) - CLOCK_PERIOD / 2
    points = [(change + INPUT_CHANGE / 2, centre + levels[0])]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        change = sample_time(name, first + index) - CLOCK_PERIOD / 2
        points += [(change - INPUT_CHANGE / 2, centre + levels[index - 1]),
                   (change + INPUT_CHANGE / 2, centre + levels[index])]
    return points


def memory_window(centres, start):
    """Each comparator's first decision, levels and probes in the memory
    window that starts at start, about its centre at the window's code."""
    window = {}
    for name, sign in MEMORY_SIGNS.items():
        first = int(np.ceil((start + CLOCK_PERIOD / 2 + INPUT_CHANGE - sample_time(name, 0)) / CLOCK_PERIOD))
        levels, probes = memory_plan(MEMORY_SETTLE, 1, (1, LANE_RUN), sign)
        window[name] = (first, levels, [(first + decision, *rest) for decision, *rest in probes])
    return window


def decision_edges(name, time, clock):
    """Sampling edges of a comparator in a waveform, keyed by decision index."""
    edges = crossings(time, clock, falling=COMPARATORS[name][0] == "even")
    keyed = {}
    for edge in edges:
        index = int(round((edge - sample_time(name, 0)) / CLOCK_PERIOD))
        if index < 0 or abs(edge - sample_time(name, index)) > 0.25 * CLOCK_PERIOD:
            raise BenchError(f"{name}: a clock edge at {edge:.4e} s lies away from every decision")
        keyed[index] = float(edge)
    return keyed


def probe_decisions(columns, name, found, low=None, high=None):
    """(input, sign, time to low, time to high) of every probe of one
    comparator, and the regeneration levels: pair_levels() over all the
    probes unless given. A probe that did not regenerate within the hold
    has sign 0 and no times."""
    time = columns["scale"]
    clock = columns["v(clk_p)"] - columns["v(clk_n)"]
    output = output_of(columns, name)
    inputs = inputs_of(columns, name)
    keyed = decision_edges(name, time, clock)
    missing = [decision for decision, *_ in found if decision not in keyed]
    if missing:
        raise BenchError(f"{name}: no clock edge for decisions {missing[:3]}")
    edges = [keyed[decision] for decision, *_ in found]
    if low is None:
        low, high = pair_levels(time, output, edges)
    decisions = []
    for edge in edges:
        grown = regeneration(time, output, edge, low, high, HOLD_SPAN)
        x = float(np.interp(edge, time, inputs))
        decisions.append((x, 0, np.nan, np.nan) if grown is None else (x, *grown))
    return decisions, (low, high)


def side_threshold(first, second, low, high):
    """Threshold from two decisions after the same history, on either side.

    first and second are (input, sign, time to low, time to high). As in
    pair_threshold, a decision's time to high falls by the regeneration
    constant for each factor e of its input's distance from the
    threshold; two decisions of one sign give the threshold outside their
    inputs, two of opposite signs between them.
    """
    if not np.all(np.isfinite([*first, *second])):
        raise BenchError("a decision holds NaN or infinity")
    (x_one, s_one, _, high_one), (x_two, s_two, _, high_two) = first, second
    if s_one != s_two:
        return pair_threshold(first, second, low, high)
    if x_one == x_two:
        raise BenchError("two decisions of one sign at one input give no threshold")
    constant = growth_constant(first, second, low, high)
    ratio = np.exp(np.clip((high_two - high_one) / constant, -50, 50))
    if abs(ratio - 1) < 1e-6:
        raise BenchError("two decisions of one sign regenerate alike")
    found = (x_one - ratio * x_two) / (1 - ratio)
    if s_one * (x_one - found) <= 0 or s_two * (x_two - found) <= 0:
        raise BenchError("two decisions of one sign regenerate against their inputs' order")
    return float(found)


def start_time(decision, rate, threshold_level):
    """A comparator's regeneration start: the time to high that a decision
    would take one volt from the threshold, from a decision whose
    threshold is known."""
    x, sign, _, high_time = decision
    distance = sign * (x - threshold_level)
    if distance <= 0:
        raise BenchError("a calibration decision lies on the wrong side of its threshold")
    return high_time + rate * np.log(distance)


def single_threshold(decision, rate, start):
    """Threshold from one decision, given the comparator's start time and rate."""
    if not np.all(np.isfinite([*decision, rate, start])) or rate <= 0:
        raise BenchError("a decision, its rate or its start is garbled")
    x, sign, _, high_time = decision
    return float(x - sign * np.exp((start - high_time) / rate))


def comparator_memory(runs, low, high):
    """Thresholds of one comparator after its histories, from one run or more.

    runs holds (run sign, probes, decisions) for each run, probes as
    memory_plan() gives them and decisions as probe_decisions() gives
    them, with one set of levels. Calibration pairs give the thresholds
    after one decision of either sign and the comparator's regeneration
    start; each run probe then gives its threshold alone. Returns the
    rate, the start and its spread, the thresholds after one decision by
    that decision's sign with their spreads, and the run thresholds by
    (run sign, N).
    """
    grown = [decision for _, _, decisions in runs for decision in decisions if decision[1] != 0]
    if len(grown) < 4:
        raise BenchError(f"{len(grown)} probes regenerated, four or more expected")
    rate = float(np.mean([decision[3] - decision[2] for decision in grown]) / np.log(high / low))
    if not rate > 0:
        raise BenchError("decisions do not grow between the two levels")
    after, starts = {1: [], -1: []}, []
    for _, probes, decisions in runs:
        if len(probes) != len(decisions):
            raise BenchError(f"{len(decisions)} decisions for {len(probes)} probes")
        pairs = [(probe, decision) for probe, decision in zip(probes, decisions) if probe[1] == "calibration"]
        if len(pairs) % 2 or not pairs:
            raise BenchError("calibration probes come in pairs")
        for (near, first), (far, second) in zip(pairs[0::2], pairs[1::2]):
            if np.sign(near[3]) != np.sign(far[3]) or far[0] - near[0] != 4:
                raise BenchError("a calibration pair does not share its history")
            last = -int(np.sign(near[3]))
            if first[1] == 0 and second[1] == 0:
                raise BenchError("neither probe of a calibration pair regenerated")
            if first[1] == 0 or second[1] == 0:
                # A probe that did not regenerate lay at the threshold.
                after[last].append(first[0] if first[1] == 0 else second[0])
                continue
            found = side_threshold(first, second, low, high)
            after[last].append(found)
            starts += [start_time(first, rate, found), start_time(second, rate, found)]
    if not starts or not after[1] or not after[-1]:
        raise BenchError("no calibration pair after each sign of decision")
    start = float(np.mean(starts))
    run_thresholds = {}
    for sign, probes, decisions in runs:
        for probe, decision in zip(probes, decisions):
            if probe[1] != "run":
                continue
            if decision[1] == 0:
                run_thresholds[(sign, probe[2])] = decision[0]
            else:
                run_thresholds[(sign, probe[2])] = single_threshold(decision, rate, start)
    return {"rate": rate, "start": start, "start_spread": float(np.std(starts)),
            "after": {sign: float(np.mean(values)) for sign, values in after.items()},
            "after_spread": {sign: float(np.ptp(values)) for sign, values in after.items()},
            "runs": run_thresholds}


def half_gaps(result):
    """Half the gap between the thresholds after runs of zeros and of ones, by run length.

    A run of zeros leaves the threshold higher than a run of ones where the
    comparator holds on to its decisions, so a positive half-gap is such a
    memory and a negative one its opposite.
    """
    runs = result["runs"]
    lengths = sorted({n for _, n in runs})
    missing = [n for n in lengths if (1, n) not in runs or (-1, n) not in runs]
    if not lengths or missing:
        raise BenchError(f"runs of {missing or 'no length'} lack a sign")
    return {n: 0.5 * (runs[(-1, n)] - runs[(1, n)]) for n in lengths}


def lane_memory(result, sign, run=LANE_RUN):
    """Half-gap after a run of run equal decisions, from one run of one sign.

    The last decision's share is half the gap between the calibration
    thresholds after a 0 and after a 1. The run's own share is how far the
    threshold moves, against the run's sign, from one equal decision to
    run of them, which a settled comparator does alike for either sign.
    Returns (last decision's share, run's share, their sum), signed as
    half_gaps() signs them.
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


def clocked_round(settings, centres, name_of_run, memory=True):
    """One clocked run about the centres: the thresholds found, the
    direction to move each centre whose ramps saw no flip, and the
    comparators' memory, {} without the memory window."""
    text, vectors = clocked_deck(settings, centres, name_of_run, memory=memory)
    # Again at reltol 1e-4 where it stops: with the tolerances of 1 nA and
    # 10 uV one mismatch sample's clock receiver stopped 0.13 ns in at
    # reltol 1e-3 (typical, sample 7).
    try:
        blockrun.run_ngspice(settings, name_of_run, text)
    except BenchError:
        print(f"threshold: {name_of_run} did not run through; {name_of_run}.log holds why; "
              "next at reltol 1e-4", file=sys.stderr)
        text, vectors = clocked_deck(settings, centres, name_of_run, blockrun.TIGHT, memory)
        blockrun.run_ngspice(settings, f"{name_of_run}_tight", text)
    columns = blockrun.read_table(settings["folder"] / f"{name_of_run}.dat", vectors)
    time = columns["scale"]
    clock = columns["v(clk_p)"] - columns["v(clk_n)"]
    _, starts, ramps, _ = ramp_plan(centres, memory)
    found, moves = {}, {}
    for (code, chosen), measured in zip(WINDOWS, ramps):
        for name in chosen:
            output, inputs = output_of(columns, name), inputs_of(columns, name)
            edges = crossings(time, clock, falling=COMPARATORS[name][0] == "even")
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
    if not moves and len(found) != 2 * len(COMPARATORS):
        raise BenchError(f"{len(found)} clocked thresholds, {2 * len(COMPARATORS)} expected")
    remembered = {}
    if memory:
        for name, (_, _, probes) in memory_window(centres, starts[-1]).items():
            decisions, (low, high) = probe_decisions(columns, name, probes)
            result = comparator_memory([(MEMORY_SIGNS[name], probes, decisions)], low, high)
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
    if set(thresholds) != set(COMPARATORS):
        raise BenchError(f"thresholds of {sorted(thresholds)}, expected {sorted(COMPARATORS)}")
    ranges, floors, steps, reversals = [], [], [], []
    for name, levels in thresholds.items():
        levels = np.asarray(levels, dtype=float)
        if levels.shape != (CODES,) or not np.all(np.isfinite(levels)):
            raise BenchError(f"{name}: {levels.size} thresholds, {CODES} finite ones expected")
        sign = COMPARATORS[name][1]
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
        gains.append(COMPARATORS[name][1] * (levels - levels[0]))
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
    for name in COMPARATORS:
        sign = COMPARATORS[name][1]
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
    np.savetxt(settings["folder"] / "thresholds.txt",
               np.column_stack([np.arange(CODES)] + [decided[name] * 1e3 for name in COMPARATORS]
                               + [static[name] * 1e3 for name in COMPARATORS]),
               header="code, decided then static thresholds in mV of " + " ".join(COMPARATORS), fmt="%.5f")


if __name__ == "__main__":
    main()
