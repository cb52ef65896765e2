# ------------------------------------------------------------------
# comparators.py: four slicers' deck and their regenerating decisions
# ------------------------------------------------------------------
"""The four slicers of dfe_half behind inputs of their own, and the
reading of their decisions.

Each slicer, a comparator with its threshold and trim DACs, sits behind
50 ohm a side at the CTLE output level, so that each can be held at its
own threshold. A latch regenerates each input exponentially, so the time
a decision takes to grow through two levels gives the input it resolved.
"""

import numpy as np

import blockrun
from blockrun import BenchError
import decks

# ------------------------------------------------------------------
# Deck settings
# ------------------------------------------------------------------

TRIM            = 32
INPUT_COMMON    = 0.155       # comparator input common mode below vcc (CTLE output)
SELECT_HIGH     = 0.9         # select high below vcc, a follower under the latch output
CLOCK_PERIOD    = 200e-12
CLOCK_SWING     = 0.8         # Vpp per side behind 50 ohm
CLOCK_EDGE      = 25e-12
LOW_LEVEL       = 10e-3       # regeneration levels, comparator output
HIGH_LEVEL      = 40e-3
LEVEL_LIMIT     = 150e-3
LEVEL_RATIO     = 2.5         # least ratio of the two levels under LEVEL_LIMIT
HOLD_SPAN       = 90e-12      # decision read this long after its clock edge

MEMORY_LEVEL    = 20e-3       # input each way from the centre in a memory run, V
PROBE_NEAR      = 2e-3        # probe levels from the centre, V
PROBE_FAR       = 8e-3
PROBE_SPACING   = 14          # decisions from one calibration group to the next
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
INPUT_VECTORS = [f"v(in_{name}_{side})" for name in COMPARATORS for side in "pn"]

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


def fixed_sources(settings, trims=True):
    """Supplies, bias current, trims at code 32 unless the deck sets its
    own, and the inputs behind 50 ohm a side."""
    vdd, vcc = settings["vdd"], settings["vcc"]
    lines = decks.supplies(settings, termination=False).splitlines()
    lines += [f"Vcommon common 0 {vcc - INPUT_COMMON:g}",
              "Rck_p ck_emf_p ck_p 50",
              "Rck_n ck_emf_n ck_n 50"]
    if trims:
        lines += [f"V{name} {name} 0 {level:g}" for name, level in decks.code_levels("t", TRIM, 6, vdd).items()]
    for name in COMPARATORS:
        lines += [f"E{name}_p src_{name}_p common emf_{name} 0 0.5",
                  f"E{name}_n src_{name}_n common emf_{name} 0 -0.5",
                  f"R{name}_p src_{name}_p in_{name}_p 50",
                  f"R{name}_n src_{name}_n in_{name}_n 50"]
    return "\n".join(lines)


def deck(settings, name, clocked, sources, control, options="", trims=True):
    body = circuit(clocked)
    return "\n".join([
        f"* {name}: speculative threshold of the four comparators",
        decks.includes(settings, LEVELS),
        fixed_sources(settings, trims),
        sources,
        body,
        decks.start_up(settings, body, LEVELS),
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
    width = CLOCK_PERIOD / 2 - CLOCK_EDGE
    return decks.clock_pulses(settings["vcc"] - 0.2, CLOCK_SWING / 2, CLOCK_PERIOD / 2, CLOCK_EDGE, width,
                              CLOCK_PERIOD)


def inputs_of(columns, name):
    return columns[f"v(in_{name}_p)"] - columns[f"v(in_{name}_n)"]


def output_of(columns, name):
    plus, minus = outputs(name)
    return columns[plus] - columns[minus]


# ------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------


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


# ------------------------------------------------------------------
# Held-clock sweeps
# ------------------------------------------------------------------


def rising_crossing(inputs, output):
    """Input at which output rises through zero, once, along a sweep."""
    inputs = np.asarray(inputs, dtype=float)
    output = np.asarray(output, dtype=float)
    if inputs.size != output.size or inputs.size < 2 or not np.all(np.isfinite(output)):
        raise BenchError("a sweep needs two or more finite points")
    if np.any(np.diff(inputs) <= 0):
        raise BenchError("the sweep's input does not rise")
    above = output > 0
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size != 1 or not above[changes[0] + 1]:
        raise BenchError(f"{changes.size} crossings in a held-clock sweep where one rising was expected")
    k = changes[0]
    return float(inputs[k] - output[k] * (inputs[k + 1] - inputs[k]) / (output[k + 1] - output[k]))
