# ------------------------------------------------------------------
# offset.py: comparator offsets, trim walk and trim range
# ------------------------------------------------------------------
"""Offset bench: term, CTLE and both DFE halves with cal on.

Voltages are input-referred at the comparator inputs, the CTLE output, as
the link model takes them. Every deck keeps the front end's instance
order, so each block keeps its mismatch draw from deck to deck.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockrun  # noqa: E402
from blockrun import BenchError  # noqa: E402
import decks  # noqa: E402
import lanemeasure as measure  # noqa: E402
import netlist  # noqa: E402

# ------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------

BOOST_CODES     = 16
TRIM_CODES      = 64
TRIM_START      = 32          # the offset state starts every walk here
TRIM_TOP        = TRIM_CODES - 1
MEASURE_BOOST   = 0           # boost code of the comparator decks

NAMES           = list(decks.COMPARATORS)     # comparator k = 0..3
HALVES          = {"even": (0, 1), "odd": (2, 3)}

GAIN_STEP       = 0.02        # transmitter difference for the CTLE's pad gain, V
CLOCK_HIGH      = 0.2         # held clock emf vcc - 0.2 +- 0.2 V, per side
SEGMENT_STEP    = 5e-9        # transient step ceiling while levels hold

MAP_START       = 5e-9        # code 32 from the operating point on
MAP_BASE        = 40          # bit weights are read about this code
MAP_LEVEL       = 3e-9        # a weight code, for each 4 codes of its jump
MAP_EDGE        = 0.5e-9      # code pins step in this time
MAP_INPUTS      = (-90e-3, -45e-3, 45e-3, 90e-3)    # preamp curve at code 32, CTLE output about its offset, V
MAP_SETTLE      = 50e-9       # each of them, for the pairs' self-heating
MAP_DRIFT       = 100e-6      # input-referred drift over a level's last quarter, V

# The held-level transient stopped on a too small timestep at HBTs of the
# clock receiver, the CTLE and the comparators where a trim code changed
# with the input: with trap, and with gear at reltol 1e-3 for most samples
# at slow_cold and fast. Gear with a tighter truncation-error tolerance ran
# through 125 of 126 decks of all corners' samples; reltol 1e-4 did about
# as well but lost some operating points. Only the settled end of each
# level is read, so neither changes a figure.
HELD_METHOD     = ".options method=gear trtol=1"
DRAW_TOLERANCE  = 5e-5        # CTLE offset of the CTLE and comparator decks

CHECK_READ      = 0.7         # decision read this share of a UI after its edge

# Every clocked deck starts from an operating point with the clock held,
# whose thermal state lies about 4 K from the running clock's in the clock
# pairs and muxes, and settles with a time constant of about 12 ns. One
# deck a run therefore clocks the front end with alternating
# decisions, and the later decks hold each thermal node that moved at its
# settled rise through their operating point. Every window ramps up
# through its thresholds and down again: the centre of the two flips is
# the threshold with the comparator's memory balanced.
SETTLE_RUN      = 6e-9        # alternating decisions in the settling deck
SETTLE_READS    = 3           # thermal nodes read at equal steps to its end
SETTLE_MOVE     = 0.2         # a thermal node that moved less, K, is left to the operating point
SETTLE_TIME     = 1e-9        # alternating before a deck's first window
REBALANCE       = 0.4e-9      # alternating between two windows
ALTERNATE_SWING = 50e-3       # CTLE output each way of zero while alternating, V
ALTERNATE_LEVEL = 0.4e-9      # each level: two decisions of each half

WINDOW_SPAN     = 16e-3       # window at code 32 each way of its expected threshold, CTLE output, V
WINDOW_STEP     = 2e-3        # its CTLE output change between two decisions of a half, V
WINDOW_GAP      = 0.4e-9      # hold at a window's start after the jump from alternating
WINDOW_EDGE     = 20e-12      # the jump
WINDOW_ROUNDS   = 3
COARSE_STEP     = 4e-3        # check ramp away from its expected flips, V a decision
FINE_STEP       = 1e-3        # within FINE_SPAN of them
FINE_SPAN       = 3e-3
TOGGLE_SPAN     = 4e-3        # widest band of mixed decisions, twice the memory row's 2 mV

# The first demux level loads only the clock and the DFE latches'
# outputs. The offset bench's decks leave it out: its latches made
# operating points fail or take twice as long, and the clocked check's
# decisions were the same without them (typical, sample 3).
FIRST_DEMUX     = False

# Operating points go straight to gmin stepping: the direct Newton attempt
# failed on every deck here, took half of the time, and for some mismatch
# samples of the clocked check left gmin stepping to fail after it.
SOLVER          = ".options noopiter"
CTLE_VECTORS    = ["v(ctle_p)", "v(ctle_n)"]


# ------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------


def simulate(folder, name, deck):
    """One ngspice run; its CPU time goes to the log."""
    before = blockrun.child_seconds()
    blockrun.run_resumable(folder, name, deck)
    print(f"offset: {name} took {blockrun.child_seconds() - before:.1f} CPU s", file=sys.stderr)


def transmitter(settings, difference):
    """Far end as a difference about vcc - 0.4 V, 50 ohm a side."""
    return "\n".join([
        f"Vcommon common 0 {settings['vcc'] - 0.4:g}",
        difference,
        "Etx_p tx_emf_p common difference 0 0.5",
        "Etx_n tx_emf_n common difference 0 -0.5",
        "Rtx_p tx_emf_p rx_p 50",
        "Rtx_n tx_emf_n rx_n 50",
    ])


def held_clock(settings, half):
    """Clock emf levels that hold a half tracking: the even half tracks
    while ck_p is high."""
    vcc = settings["vcc"]
    high, low = vcc, vcc - 2 * CLOCK_HIGH
    return (high, low) if half == "even" else (low, high)


def bit_levels(settings, prefix, code, bits):
    """Source name and level of each pin of a code, as code_sources names them."""
    return {f"v{prefix}{bit}": settings["vdd"] * ((code >> bit) & 1) for bit in range(bits)}


# ------------------------------------------------------------------
# CTLE offset and pad gain at every boost code
# ------------------------------------------------------------------


def sweep_points(start, step, points):
    """dc arguments that give exactly these points: the stop lies a quarter
    step past the last, so rounding neither drops nor adds one."""
    if points < 2 or step <= 0:
        raise ValueError("a sweep needs two points or more and a positive step")
    return f"{start:.9g} {start + (points - 0.75) * step:.9g} {step:.9g}"


def ctle_deck(title, settings, body, sources, sweeps, vectors):
    """One ngspice run of DC sweeps of the transmitter difference.

    Each sweep sets its sources by alter, sweeps from a fresh operating
    point and writes its own table.
    """
    control = ["set num_threads=1", f"save {' '.join(vectors)}"]
    for sweep in sweeps:
        control += [f"alter {name} dc = {value:.9g}" for name, value in sweep["alter"].items()]
        control.append(f"dc vdifference {sweep_points(sweep['start'], sweep['step'], sweep['points'])}")
        control.append(f"wrdata {sweep['data']} {' '.join(vectors)}")
    return "\n".join([
        f"* {title}",
        decks.includes(settings, decks.FRONT_LEVELS),
        decks.supplies(settings),
        transmitter(settings, "Vdifference difference 0 0"),
        sources,
        body,
        decks.start_up(settings, body, decks.FRONT_LEVELS),
        blockrun.OPTIONS,
        SOLVER,
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def read_sweep(path, names, sweep):
    """Columns of one DC sweep; every point must be there, in order."""
    index, columns = measure.read_wrdata(path, names)
    expected = sweep["start"] + sweep["step"] * np.arange(sweep["points"])
    if index.size != expected.size or not np.allclose(index, expected, rtol=0, atol=1e-3 * sweep["step"]):
        raise ValueError(f"{path}: {index.size} sweep points, expected {expected.size} "
                         f"from {expected[0]:.4g} V in steps of {sweep['step']:.4g} V")
    return columns


def ctle_sweeps(settings):
    return [{"alter": bit_levels(settings, "boost", boost, 4), "start": -GAIN_STEP, "step": GAIN_STEP,
             "points": 3, "data": f"ctle{boost}.dat"} for boost in range(BOOST_CODES)]


def ctle_figures(tables):
    """CTLE output offset (V) and pad-to-output gain (V/V) at each boost
    code, from the outputs at -GAIN_STEP, 0 and +GAIN_STEP."""
    tables = np.asarray(tables, dtype=float)
    if tables.shape != (BOOST_CODES, 3) or not np.all(np.isfinite(tables)):
        raise ValueError(f"CTLE tables: shape {tables.shape}, expected ({BOOST_CODES}, 3) finite")
    offsets = tables[:, 1]
    gains = (tables[:, 2] - tables[:, 0]) / (2 * GAIN_STEP)
    if np.any(gains <= 0):
        raise ValueError(f"CTLE gain not positive at boost codes {np.nonzero(gains <= 0)[0].tolist()}")
    return offsets, gains


def measure_ctle(settings):
    folder = settings["folder"]
    sweeps = ctle_sweeps(settings)
    sources = decks.code_sources(settings, 0, 0, (TRIM_START,) * 4, cal=1)
    deck = ctle_deck("offset: CTLE offset and pad gain at every boost code, cal on", settings,
                      decks.input_stage(), sources, sweeps, CTLE_VECTORS)
    simulate(folder, "ctle", deck)
    tables = []
    for sweep in sweeps:
        columns = read_sweep(folder / sweep["data"], CTLE_VECTORS, sweep)
        tables.append(columns["v(ctle_p)"] - columns["v(ctle_n)"])
    return ctle_figures(tables)


# ------------------------------------------------------------------
# Trim DAC map, clock held
# ------------------------------------------------------------------


def weight_codes():
    """The codes whose levels give the bit weights: the base, then the
    base with each bit in turn inverted. Every one keeps 8 units or more
    on each side of the DAC, whose cascodes settle within a level then
    (the drift over its last quarter at codes 1 and 63 was 195 and 56 uV
    input-referred with 3 ns a code, against 27 uV at code 3; typical,
    sample 1)."""
    return [MAP_BASE] + [MAP_BASE ^ (1 << bit) for bit in range(6)]


def map_level(jump):
    """Length of a level reached by a jump of this many codes: MAP_LEVEL
    for every 4 codes or part of them. With 3 ns alone, the level after a
    jump of 24 codes drifted 87 uV and one after 48 codes 178 uV over its
    last quarter, input-referred (typical, nominal)."""
    return MAP_LEVEL * max(1, int(np.ceil(abs(jump) / 4)))


def map_rows():
    """Levels of the map transient in turn, each a code and an input (CTLE
    output less its offset, V): code 32 at the operating point, the
    weight codes, then code 32 at each of MAP_INPUTS."""
    plan, previous = [(TRIM_START, 0.0, MAP_START)], TRIM_START
    for code in weight_codes():
        plan.append((code, 0.0, map_level(code - previous)))
        previous = code
    plan += [(TRIM_START, move, MAP_SETTLE) for move in MAP_INPUTS]
    rows, start = [], 0.0
    for code, move, length in plan:
        rows.append({"code": code, "input": move, "start": start, "end": start + length, "length": length})
        start += length
    return rows


def weighted_codes(levels):
    """Load-node difference at every trim code, (64,), from those at the
    weight codes in their order: each bit adds what inverting it in the
    base added, with the sign of the base's bit.

    The DAC steers each bit's current to one load node or the other, so
    the difference is a sum of the bits' shares. On the full 64-code maps
    of 8 typical samples that sum stood within 0.21 mV of every code,
    input-referred (base 40).
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (7,) or not np.all(np.isfinite(levels)):
        raise ValueError("weighted codes: finite levels at the base and its six neighbours are needed")
    base = levels[0]
    weights = np.array([(levels[1 + bit] - base) * (-1 if MAP_BASE >> bit & 1 else 1) for bit in range(6)])
    codes = np.arange(TRIM_CODES)
    bits = np.array([((codes >> bit) & 1) - ((MAP_BASE >> bit) & 1) for bit in range(6)])
    return base + weights @ bits


def stepped(rows, value_of):
    """PWL points that hold value_of(row) through each row and step in
    MAP_EDGE at its start."""
    points, value = [], None
    for row in rows:
        level = value_of(row)
        if value is None:
            points.append((0.0, level))
        else:
            points += [(row["start"], value), (row["start"] + MAP_EDGE, level)]
        value = level
    points.append((rows[-1]["end"], value))
    return points


def code_waves(settings, rows):
    """PWL points of every trim pin, all four DACs at the rows' codes."""
    return {f"vt{k}_{bit}": stepped(rows, lambda row, bit=bit: settings["vdd"] * ((row["code"] >> bit) & 1))
            for k in range(len(NAMES)) for bit in range(6)}


def steered_vectors():
    return [f"v(xfront.x{half}.x{sign}.inj_{side})" for half, sign in (name.split("_") for name in NAMES)
            for side in ("p", "n")]


def map_deck(settings, rows, gain, solver=SOLVER, step=SEGMENT_STEP):
    """Front end with the clock held, the even half tracking, through the
    map's levels; gain is the CTLE's pad gain at boost code 0."""
    body = decks.front_end(loads=FIRST_DEMUX)
    high, low = held_clock(settings, "even")
    waves = code_waves(settings, rows)
    difference = stepped(rows, lambda row: row["input"] / gain)
    codes = [line for line in decks.code_sources(settings, MEASURE_BOOST, 0, (TRIM_START,) * 4,
                                                 cal=1, force=1).splitlines()
             if line.split()[0].lower() not in waves]
    vectors = " ".join(CTLE_VECTORS + steered_vectors())
    return "\n".join([
        "* offset: trim DAC bit weights and preamp curve, clock held, cal on",
        decks.includes(settings, decks.FRONT_LEVELS),
        decks.supplies(settings),
        transmitter(settings, f"Vdifference difference 0 {measure.pwl_text(difference)}"),
        f"Vck_p ck_emf_p 0 {high:g}",
        f"Vck_n ck_emf_n 0 {low:g}",
        "Rck_p ck_emf_p ck_p 50",
        "Rck_n ck_emf_n ck_n 50",
        *[f"{name} {name[1:]} 0 {measure.pwl_text(points)}" for name, points in waves.items()],
        *codes,
        body,
        decks.start_up(settings, body, decks.FRONT_LEVELS),
        blockrun.OPTIONS,
        HELD_METHOD,
        solver,
        ".control",
        "set num_threads=1",
        f"save {vectors}",
        f"tran 10p {rows[-1]['end']:g} 0 {step:g}",
        f"wrdata map.dat {vectors}",
        ".endc",
        ".end",
        "",
    ])


# Solver options and step ceiling of a held-clock deck, tried in turn:
# gmin stepping; a tighter reltol, which ran through where the transient
# stopped on a too small timestep at the clock receiver; and a 1 ns step
# ceiling besides, which ran through where the tighter reltol stopped at
# the CTLE's cascode follower (slow, one mismatch sample each).
HELD_SOLVERS    = (("gmin", (SOLVER, SEGMENT_STEP)),
                   ("tight", (SOLVER + "\n" + blockrun.TIGHT, SEGMENT_STEP)),
                   ("short", (SOLVER + "\n" + blockrun.TIGHT, 1e-9)))


def comparator_vectors():
    return [node for name in NAMES for node in decks.comparator_output(name)]


def settled(time, wave, rows):
    """Each row's value at its end, and the drift over its last quarter."""
    ends = np.array([row["end"] for row in rows])
    quarters = np.array([row["end"] - 0.25 * row["length"] for row in rows])
    if time[0] > 0 or time[-1] < ends[-1] * (1 - 1e-9):
        raise ValueError(f"transient covers {time[0]:.3g} to {time[-1]:.3g} s, rows end at {ends[-1]:.3g} s")
    at_end = np.interp(ends, time, wave)
    return at_end, at_end - np.interp(quarters, time, wave)


def balance(inputs, steered):
    """Input at which the preamp's load nodes balance, by linear
    interpolation between the points; the points must rise and reach
    both sides of zero."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(steered, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ValueError("balance: two equal rows of two points or more are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("balance: NaN or infinity in the points")
    if np.any(np.diff(x) <= 0) or np.any(np.diff(y) <= 0):
        raise ValueError("balance: the load nodes do not part with the input")
    if not y[0] <= 0 <= y[-1]:
        raise ValueError(f"balance: the load nodes do not balance between {x[0] * 1e3:.1f} and "
                         f"{x[-1] * 1e3:.1f} mV")
    return float(np.interp(0.0, y, x))


def trim_map(inputs, steered, by_code, reference):
    """Threshold shift from code 32 at every trim code, input-referred, V.

    inputs and steered are points at code 32: the comparator's input and
    the difference of its preamp's load nodes (inj_p less inj_n). by_code
    is that difference at each code with the input held. What a code adds
    to the load nodes is taken back through the preamp's own curve, from
    the point where the comparator balances at code 32 (reference): the
    threshold at code c is the input at which the curve lies
    by_code[c] - by_code[32] lower. Beyond the points the curve goes on
    along its end segments.
    """
    x = np.asarray(inputs, dtype=float)
    curve = np.asarray(steered, dtype=float)
    codes = np.asarray(by_code, dtype=float)
    if x.ndim != 1 or x.shape != curve.shape or x.size < 2 or codes.shape != (TRIM_CODES,):
        raise ValueError(f"trim map: equal rows of points and {TRIM_CODES} codes are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(curve)) and np.all(np.isfinite(codes))
            and np.isfinite(reference)):
        raise ValueError("trim map: NaN or infinity in the points")
    if np.any(np.diff(x) <= 0) or np.any(np.diff(curve) <= 0):
        raise ValueError("trim map: the preamp's load nodes do not part with the input")
    if not x[0] <= reference <= x[-1]:
        raise ValueError(f"trim map: balance at {reference * 1e3:.1f} mV lies beyond the points")
    targets = np.interp(reference, x, curve) - (codes - codes[TRIM_START])
    found = np.interp(targets, curve, x)
    below, above = targets < curve[0], targets > curve[-1]
    found[below] = x[0] + (targets[below] - curve[0]) * (x[1] - x[0]) / (curve[1] - curve[0])
    found[above] = x[-1] + (targets[above] - curve[-1]) * (x[-1] - x[-2]) / (curve[-1] - curve[-2])
    return found - reference


def dac_figures(thresholds):
    """Largest step between neighbouring codes (V) and the count of steps
    that move the threshold against the trim's sense (up with the code)."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (TRIM_CODES,) or not np.all(np.isfinite(thresholds)):
        raise ValueError(f"DAC figures: {TRIM_CODES} finite thresholds are needed")
    steps = thresholds[:-1] - thresholds[1:]
    return float(steps.max()), int(np.sum(steps < 0))


def read_map(folder, rows, level):
    """Balance of every comparator's preamp at code 32 (V at the CTLE
    output) and its map of threshold shifts from code 32, (4, 64)."""
    steered = steered_vectors()
    time, columns = measure.read_wrdata(folder / "map.dat", CTLE_VECTORS + steered)
    output, _ = settled(time, columns["v(ctle_p)"] - columns["v(ctle_n)"], rows)
    if abs(output[0] - level) > DRAW_TOLERANCE:
        raise ValueError(f"CTLE offset {level * 1e3:.3f} mV alone and {output[0] * 1e3:.3f} mV in the "
                         "front end: the decks do not share their mismatch draws")
    weighted = [i for i, row in enumerate(rows) if row["input"] == 0.0][1:]
    if [rows[i]["code"] for i in weighted] != weight_codes() or rows[0]["code"] != TRIM_START:
        raise ValueError("map rows are not code 32 and the weight codes in order")
    curve = sorted([0] + [i for i, row in enumerate(rows) if row["input"] != 0.0], key=lambda i: rows[i]["input"])
    balances, shifts = [], []
    for k, name in enumerate(NAMES):
        load, drift = settled(time, columns[steered[2 * k]] - columns[steered[2 * k + 1]], rows)
        slope = np.polyfit(output[curve], load[curve], 1)[0]
        creep = np.max(np.abs(drift[1:])) / slope
        balances.append(balance(output[curve], load[curve]))
        print(f"offset: {name} balances at {balances[-1] * 1e3:.3f} mV at code 32, preamp gain {slope:.4f}, "
              f"levels drifting {creep * 1e6:.1f} uV at most", file=sys.stderr)
        if creep > MAP_DRIFT:
            raise ValueError(f"{name}'s trim map still drifts {creep * 1e3:.3f} mV at the end of a level")
        shifts.append(trim_map(output[curve], load[curve], weighted_codes(load[weighted]), balances[-1]))
    return np.array(balances), np.array(shifts)


def measure_map(settings, level, gain):
    """Preamp balance at code 32 and each trim DAC's threshold shifts
    (read_map), by one held-clock run of the front end.

    DC sweeps through the codes fell back to gmin stepping at most codes
    (several seconds each), where the code's switches changed over, and
    did so with the code pins ramped between codes as well; DC sweeps of
    the input at code 32 failed every fallback at some points and went on
    to a transient operating point, minutes long (typical, sample 1). A
    held-clock transient that steps the four DACs through the weight
    codes settles within a few ns a code instead; each code is read at
    its level's end, where what it steers between the preamp's load nodes
    has settled. The same run holds code 32 at inputs about the offset
    for the preamp's curve, through which a code's share is referred to
    the input.
    """
    folder = settings["folder"]
    rows = map_rows()
    blockrun.run_tries(folder, "map", lambda tried: map_deck(settings, rows, gain, *tried), HELD_SOLVERS,
                       simulate)
    return read_map(folder, rows, level)


# ------------------------------------------------------------------
# Trim walk of the logic
# ------------------------------------------------------------------


def walk(rising, falling=None, state=0):
    """Trim code the offset state stores, whether it railed, and the walk's
    path.

    rising[code] is True where the comparator, after a run of 0s, gives a
    majority of ones, and falling[code] where it does so after a run of
    1s; falling is rising by default, a comparator without memory. Each
    step's majority sets the comparator's state for the next, and state is
    its state before the first. As in the logic, the measurement at code
    32 sets the direction (up without a majority) and the walk moves one
    code a step. A crossing names the lowest code with a majority on its
    leg: the walk turns at the first, walks back to the second and stores
    their middle, rounded down, or the rail that either leg reaches
    without a crossing.

    The path holds the codes visited, the codes of the rising crossing
    (the up leg's) and the falling one (the down leg's), None where a leg
    railed or was not walked, and the comparator's state at the end.
    """
    rising = [bool(value) for value in rising]
    falling = rising if falling is None else [bool(value) for value in falling]
    if len(rising) != TRIM_CODES or len(falling) != TRIM_CODES:
        raise ValueError(f"walk: {len(rising)} and {len(falling)} decisions, expected {TRIM_CODES}")
    if state not in (0, 1):
        raise ValueError(f"walk: state {state}, expected 0 or 1")

    def measure(code, state):
        return int(falling[code] if state else rising[code])

    code = TRIM_START
    state = measure(code, state)
    path = {"visited": [code], "rising": None, "falling": None, "state": state}
    step_up = not state
    first = None
    while True:
        code += 1 if step_up else -1
        state = measure(code, state)
        path["visited"].append(code)
        path["state"] = state
        if state == step_up:
            crossing = code if step_up else code + 1
            path["rising" if step_up else "falling"] = crossing
            if first is not None:
                return (first + crossing) // 2, False, path
            first = crossing
            step_up = not step_up
            continue
        if code == (TRIM_TOP if step_up else 0):
            return code, True, path


def calibrate(rising, falling, ctle_offsets):
    """The walk of every comparator at every boost code.

    rising[k] and falling[k] hold comparator k's threshold at each of the
    64 trim codes, as its rising flip reads it (after a run of 0s) and as
    its falling one does (after a run of 1s); the centre is their mean.
    With the input shorted the comparator sees the CTLE's offset, and
    decides 1 where that lies at or above the threshold of its state.
    Each comparator's walks run in the logic's order of boost codes, from
    state 0, and between two walks it decides once at its stored code.
    Per comparator and boost code it returns the stored code, the rail
    flag, the codes of the rising and falling crossings (None where not
    reached), the residual (the offset less the centre threshold at the
    stored code: what is left, input-referred, positive towards ones),
    the trim range, the headroom, the centre threshold at the stored code
    and its distance from the nearer rail, in volts.

    The trim range is the DAC's reach on each side of code 32, its zero,
    on the centre map, the smaller side: code 0 must raise the threshold
    and code 63 lower it, so a reversed DAC has none. The headroom is
    what is left on each side of the stored code, the smaller side, and
    the rail distance the smaller of its threshold's distances from those
    at codes 0 and 63.
    """
    maps = []
    for name, thresholds in (("rising", rising), ("falling", falling)):
        thresholds = np.asarray(thresholds, dtype=float)
        if (thresholds.ndim != 2 or thresholds.shape[1] != TRIM_CODES
                or not np.all(np.isfinite(thresholds))):
            raise ValueError(f"calibrate: finite {name} thresholds at {TRIM_CODES} codes a comparator "
                             "are needed")
        maps.append(thresholds)
    if maps[0].shape != maps[1].shape:
        raise ValueError(f"calibrate: {maps[0].shape[0]} rising and {maps[1].shape[0]} falling maps")
    ctle_offsets = np.asarray(ctle_offsets, dtype=float)
    if ctle_offsets.ndim != 1 or ctle_offsets.size == 0 or not np.all(np.isfinite(ctle_offsets)):
        raise ValueError("calibrate: finite CTLE offsets are needed")

    table = []
    for up, down in zip(*maps):
        centre = 0.5 * (up + down)
        middle = centre[TRIM_START]
        reach = max(min(centre[0] - middle, middle - centre[TRIM_TOP]), 0.0)
        state = 0
        rows = []
        for boost, level in enumerate(ctle_offsets):
            code, railed, path = walk(level >= up, level >= down, state)
            state = int(level >= (down[code] if path["state"] else up[code]))
            sides = (centre[0] - centre[code], centre[code] - centre[TRIM_TOP])
            rows.append({"boost": boost, "code": code, "railed": railed,
                         "rising_code": path["rising"], "falling_code": path["falling"],
                         "residual": float(level - centre[code]), "range": float(reach),
                         "headroom": float(max(min(sides), 0.0)),
                         "threshold": float(centre[code]),
                         "rail_distance": float(min(abs(centre[code] - centre[0]),
                                                    abs(centre[code] - centre[TRIM_TOP])))})
        table.append(rows)
    return table


def trim_steps(shifts):
    """Input-referred offset that each trim code adds, V, positive towards
    ones: the threshold at code 32 less that at the code."""
    shifts = np.asarray(shifts, dtype=float)
    if shifts.ndim != 2 or shifts.shape[1] != TRIM_CODES:
        raise ValueError(f"trim steps: shifts at {TRIM_CODES} codes a comparator are needed")
    return shifts[:, TRIM_START:TRIM_START + 1] - shifts


def trim_table(settings):
    """Trim steps of the four comparators at every code, from the trim DAC
    map, and the CTLE's offset at every boost code with cal on, as the
    link model takes them."""
    ctle_offsets, gains = measure_ctle(settings)
    _, shifts = measure_map(settings, ctle_offsets[MEASURE_BOOST], gains[MEASURE_BOOST])
    return trim_steps(shifts), ctle_offsets


def worst(values):
    """Index of the largest magnitude; the first of equals."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("worst: needs finite values")
    return int(np.argmax(np.abs(values)))


# ------------------------------------------------------------------
# Settled thermal state
# ------------------------------------------------------------------


def clocked_paths(settings):
    """HBTs of the clock receiver and both DFE halves, whose thermal state
    differs between the held clock and the running one."""
    texts = decks.library_texts(settings, decks.FRONT_LEVELS)
    paths = netlist.thermal_paths(decks.front_end(loads=FIRST_DEMUX), texts)
    return [path for path in paths if path.split(".")[1] in ("xclock", "xeven", "xodd")]


def settled_rise(start, reads):
    """Settled rise of a thermal node from its start and reads at equal
    steps along an exponential approach (Aitken's extrapolation), or its
    last read where the steps do not shrink in one sense."""
    first, second, third = reads
    early, late = second - first, third - second
    if early == 0 or late * early <= 0 or abs(late) >= abs(early):
        return float(third)
    ratio = late / early
    return float(third + late * ratio / (1 - ratio))


def settled_thermal(time, columns, paths, stop):
    """Thermal nodes (path to rise, K) that moved by SETTLE_MOVE or more
    in the settling deck, at their settled rise: each read is the time
    average over the last alternating period before it."""
    held = {}
    period = 2 * ALTERNATE_LEVEL
    for path in paths:
        wave = columns[f"v({path}.t)"]
        reads = []
        for index in range(1, SETTLE_READS + 1):
            end = stop * index / SETTLE_READS
            inside = (time >= end - period) & (time <= end * (1 + 1e-9))
            if np.count_nonzero(inside) < 2 or time[inside][-1] < end * (1 - 1e-6):
                raise ValueError(f"settling deck: {path} is not read up to {end:.3g} s")
            span = time[inside]
            reads.append(float(np.trapezoid(wave[inside], span) / (span[-1] - span[0])))
        rise = settled_rise(wave[0], reads)
        if abs(rise - wave[0]) >= SETTLE_MOVE:
            held[path] = rise
    return held


def measure_settled(settings, ctle_offsets, gains):
    """Settled rise of every thermal node of the clocked blocks that moves
    when the clock runs, from one deck of alternating decisions at boost
    code MEASURE_BOOST and trims 32."""
    paths = clocked_paths(settings)
    vectors = [f"v({path}.t)" for path in paths]
    level, gain = ctle_offsets[MEASURE_BOOST], gains[MEASURE_BOOST]
    shape = alternating(0.0, SETTLE_RUN, level, gain)
    changes = [(0.0, MEASURE_BOOST, (TRIM_START,) * 4, 1)]
    table = simulate_clocked(settings, "settle", lambda solver: windows_deck(
        "settling deck, alternating decisions, cal on", settings, shape, changes, vectors, None, solver,
        linear=False))
    time, columns = measure.read_wrdata(table, vectors)
    held = settled_thermal(time, columns, paths, SETTLE_RUN)
    largest = max(held.items(), key=lambda item: abs(item[1] - columns[f"v({item[0]}.t)"][0]), default=None)
    if largest:
        print(f"offset: {len(held)} of {len(paths)} thermal nodes settle apart from the operating point, "
              f"{largest[0]} most ({columns[f'v({largest[0]}.t)'][0]:.2f} to {largest[1]:.2f} K)",
              file=sys.stderr)
    return held


# ------------------------------------------------------------------
# Clocked windows from a settled start
# ------------------------------------------------------------------

CHECK_VECTORS = ["v(ck_p)", "v(ck_n)"]


def alternating(start, stop, level, gain):
    """Transmitter difference (time, V) from start to stop that holds the
    CTLE output ALTERNATE_SWING above and below zero in turn, each level
    for ALTERNATE_LEVEL, starting above; level and gain are the CTLE's
    offset and pad gain. A pattern that starts after time zero jumps to
    its first level in WINDOW_EDGE."""
    if not stop > start or gain <= 0:
        raise ValueError("alternating: a positive span and gain are needed")
    levels = max(1, int(round((stop - start) / ALTERNATE_LEVEL)))
    points = []
    for index in range(levels):
        time = start + index * ALTERNATE_LEVEL
        end = stop if index == levels - 1 else time + ALTERNATE_LEVEL
        value = ((-1) ** index * ALTERNATE_SWING - level) / gain
        points += [(time + (WINDOW_EDGE if index or start > 0 else 0.0), value), (end, value)]
    return points


def ramp_length(low, high, step):
    """Time of a ramp between two CTLE output levels at step a decision
    of a half."""
    return abs(high - low) / step * 2 * decks.UNIT_INTERVAL


def raw_path(centres):
    """Waypoints (level, step) of a window at code 32 about the expected
    thresholds of the comparators that it reads: from WINDOW_SPAN below
    the lowest up to WINDOW_SPAN above the highest and down again, at
    WINDOW_STEP."""
    low, high = min(centres) - WINDOW_SPAN, max(centres) + WINDOW_SPAN
    return [(low, None), (high, WINDOW_STEP), (low, WINDOW_STEP)]


def check_path(rising, falling):
    """Waypoints (level, step) of a check about its expected one-sided
    flips: coarse between them, FINE_STEP within FINE_SPAN of each, up
    through the rising flip and down through the falling one. Where the
    memory is negative the rising flip lies below the falling one."""
    if not (np.isfinite(rising) and np.isfinite(falling)):
        raise ValueError("check path: the expected flips must be finite")
    low = min(rising, falling) - FINE_SPAN - COARSE_STEP
    high = max(rising, falling) + FINE_SPAN + COARSE_STEP
    return [(low, None), (rising - FINE_SPAN, COARSE_STEP), (rising + FINE_SPAN, FINE_STEP),
            (high, COARSE_STEP), (falling + FINE_SPAN, COARSE_STEP), (falling - FINE_SPAN, FINE_STEP),
            (low, COARSE_STEP)]


def schedule(windows, ctle_offsets, gains):
    """Transmitter difference and code changes of one clocked deck.

    windows is a list of dicts, each with the boost code, the four trims,
    the mux select and its path (waypoints of level and step). The deck
    alternates for SETTLE_TIME, then runs each window in turn with
    REBALANCE of alternating decisions between two. A window holds its
    first level for WINDOW_GAP and then follows its path; the path's
    highest waypoint is its turn. Returns the shape (time, V), the code
    changes (time, boost, trims, select) and, per window, the times of
    its start, turn and end.
    """
    if not windows:
        raise ValueError("schedule: no window")
    shape, changes, spans = [], [], []
    time = 0.0
    for index, window in enumerate(windows):
        boost = window["boost"]
        level, gain = ctle_offsets[boost], gains[boost]
        changes.append((time, boost, tuple(window["trims"]), window["select"]))
        rest = SETTLE_TIME if index == 0 else REBALANCE
        shape += alternating(time, time + rest, level, gain)
        time += rest
        path = window["path"]
        first = path[0][0]
        shape += [(time + WINDOW_EDGE, (first - level) / gain), (time + WINDOW_GAP, (first - level) / gain)]
        start = time + WINDOW_GAP
        time, turn, previous = start, None, first
        top = max(value for value, _ in path)
        for value, step in path[1:]:
            time += ramp_length(previous, value, step)
            shape.append((time, (value - level) / gain))
            if value == top and turn is None:
                turn = time
            previous = value
        spans.append((start, turn, time))
    return shape, changes, spans


def code_schedule(settings, changes):
    """Code sources that step to each change's codes in CODE_EDGE at its
    time, cal and force on, h1 at zero; the first change holds from the
    operating point on."""
    vdd = settings["vdd"]
    pins = {}
    for time, boost, trims, select in changes:
        levels = decks.pin_levels(boost, 0, trims)
        levels.update(force_sel0=select, force_sel1=select)
        for name, value in levels.items():
            pins.setdefault(name, []).append((time, vdd * value))
    lines = []
    for name, steps in pins.items():
        points = [(0.0, steps[0][1])]
        for time, value in steps[1:]:
            if value != points[-1][1]:
                points += [(time, points[-1][1]), (time + decks.CODE_EDGE, value)]
        if len(points) == 1:
            lines.append(f"V{name} {name} 0 {points[0][1]:g}")
        else:
            lines.append(f"V{name} {name} 0 {measure.pwl_text(points)}")
    lines += [f"V{name} {name} 0 {vdd:g}" for name in ("cal", "force")]
    lines.append(f"Vdiv_reset div_reset 0 PWL(0 {vdd:g} {decks.RELEASE:g} {vdd:g} {decks.RELEASE + 50e-12:g} 0)")
    return "\n".join(lines)


def windows_deck(title, settings, shape, changes, vectors, thermal=None, solver=(SOLVER, False, ""), linear=True):
    """Front end clocked at 5 GHz, cal and force on, the transmitter
    difference along shape (time, V) and the codes along changes, to the
    shape's last time, the thermal nodes of thermal (path to rise) held
    there through the operating point. solver holds the options, whether
    the clock starts inverted and the option command given at the
    transient's pause (empty for none). Without linear the table holds
    the solver's own time points."""
    options, inverted, after = solver
    body = decks.front_end(loads=FIRST_DEMUX)
    saved = " ".join(vectors)
    line, run = decks.transient(shape[-1][0], after, RELAX_PAUSE)
    return "\n".join([
        f"* offset: {title}",
        decks.includes(settings, decks.FRONT_LEVELS),
        decks.supplies(settings),
        transmitter(settings, f"Vdifference difference 0 {measure.pwl_text(shape)}"),
        decks.clock(settings, decks.CLOCK_PHASE, inverted),
        code_schedule(settings, changes),
        body,
        decks.start_up(settings, body, decks.FRONT_LEVELS, thermal),
        blockrun.OPTIONS,
        options,
        line,
        ".control",
        "set num_threads=1",
        f"save {saved}",
        *run,
        *([f"linearize {saved}"] if linear else []),
        f"wrdata clocked.dat {saved}",
        ".endc",
        ".end",
        "",
    ])


# Solver options of a clocked deck, tried in turn. First the operating
# point and the clock's first edges at reltol 1e-4 with gmin stepping and
# the transient at 1e-3 from RELAX_PAUSE on; at typical about a third of
# the decks stop there on a too small timestep (30 of 89 in the CI run of
# commit 2fbfa17, 0 to 2 of 84 to 93 at the other corners), 0.49, 2.59 or
# 15.6 ns in, after 16 to 72 CPU s. Then the same at 3e-4, which ran such
# decks through in 80 to 94 CPU s with the decisions of a run at 1e-4
# throughout, which took 130 s (hand runs on the decks of bench offset at
# typical, samples 1 and 2, on top of commit efccd8a). Then reltol 1e-4
# throughout, because with both at 1e-3 half of the decks stopped at the
# clock's first edge (typical, samples 1 and 2: 8 of 20 decks); gmin
# stepping at 1e-3; direct Newton first, which converged where gmin
# stepping met a NaN in an HBT's thermal limiter (typical, sample 1); and
# the clock started inverted, whose operating point holds the other
# half's comparators, which converged where every other try found none
# (typical, sample 7). Each entry holds the options, whether the clock
# starts inverted and the command given at the pause.
RELAX_PAUSE     = 1e-9        # past the clock's first edges
MODERATE        = "option reltol=3e-4"
CLOCKED_SOLVERS = (("relaxed", (SOLVER + "\n" + blockrun.TIGHT, False, blockrun.RELAXED)),
                   ("moderate", (SOLVER + "\n" + blockrun.TIGHT, False, MODERATE)),
                   ("tight", (SOLVER + "\n" + blockrun.TIGHT, False, "")),
                   ("gmin", (SOLVER, False, "")), ("newton", ("", False, "")),
                   ("inverted", (SOLVER + "\n" + blockrun.TIGHT, True, "")))


def simulate_clocked(settings, name, deck_of):
    """A clocked deck with each of CLOCKED_SOLVERS in turn until one runs
    through; its table is kept as name.dat and every log is kept.
    deck_of(solver) gives the deck."""
    folder = settings["folder"]
    blockrun.run_tries(folder, name, deck_of, CLOCKED_SOLVERS, simulate)
    (folder / "clocked.dat").rename(folder / f"{name}.dat")
    return folder / f"{name}.dat"


def sampled_decisions(time, pins, decision_wave, rising, start, stop):
    """Sampling edges in [start, stop] of a comparator's half, and its
    decision read CHECK_READ of a UI after each."""
    edges = decks.crossings(time, pins, 0.0, rising)
    edges = edges[(edges >= start) & (edges + CHECK_READ * decks.UNIT_INTERVAL <= stop)]
    if edges.size < 2:
        raise ValueError(f"{edges.size} sampling edges between {start:.3g} and {stop:.3g} s")
    decisions = np.interp(edges + CHECK_READ * decks.UNIT_INTERVAL, time, decision_wave) > 0
    return edges, decisions


def ramp_threshold(levels, decisions):
    """Flip along a rising ramp and the resolution it is read to.

    Where the decisions step from 0 to 1 once, the flip lies midway
    between the last 0 and the first 1, read to the ramp's step there.
    A comparator with little or negative memory can toggle about its
    threshold, so 0s and 1s may mix in a band between the first 1 and the
    last 0: the flip is then the band's middle, read to the span from the
    level below the band to the level above it. A band wider than
    TOGGLE_SPAN is refused. A ramp that starts and ends at 1, all alike or
    not, gives None and the side to move to, -1, and one that starts and
    ends at 0 gives None and +1: its flip or band reaches the window's end
    and cannot be placed. One that starts at 1 and ends at 0 is refused."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size < 2:
        raise ValueError("ramp: two equal rows of two decisions or more are needed")
    if decisions.dtype != bool:
        raise ValueError("ramp: decisions must be true or false")
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise ValueError("ramp: levels must rise")
    if decisions[0] and not decisions[-1]:
        raise ValueError(f"ramp: decisions {decisions.astype(int).tolist()} start at 1 and end at 0")
    if decisions[0]:
        return None, -1
    if not decisions[-1]:
        return None, 1
    first_one = int(np.argmax(decisions))
    last_zero = int(decisions.size - 1 - np.argmax(~decisions[::-1]))
    if levels[last_zero] - levels[first_one] > TOGGLE_SPAN:
        raise ValueError(f"ramp: decisions {decisions.astype(int).tolist()} mix over "
                         f"{(levels[last_zero] - levels[first_one]) * 1e3:.1f} mV")
    return (float(0.5 * (levels[first_one] + levels[last_zero])),
            float(levels[last_zero + 1] - levels[first_one - 1]))


def window_flips(levels_up, decisions_up, levels_down, decisions_down):
    """Rising and falling flips of one window, each with its ramp's step.

    The way up must step from 0 to 1 once and the way down from 1 to 0
    once; only the levels where the ramp moves are read. Returns a dict
    with rising, falling, their steps, the centre and the half-gap, or
    None for a window that missed, with the side to move it to: +1 where
    the way up stayed at 0, -1 where either way stayed at 1.
    """
    rising, rise_step = ramp_threshold(*moving(levels_up, decisions_up, 1))
    if rising is None:
        return None, rise_step
    falling, fall_step = ramp_threshold(*moving(levels_down[::-1], decisions_down[::-1], 1))
    if falling is None:
        return None, -1 if fall_step < 0 else 1
    return {"rising": rising, "falling": falling, "rising_step": rise_step, "falling_step": fall_step,
            "centre": 0.5 * (rising + falling), "half_gap": 0.5 * (rising - falling)}, 0


def moving(levels, decisions, sense):
    """Levels and decisions where the levels move in sense (+1 up), the
    first of each run of equal levels kept."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape:
        raise ValueError("ramp: equal rows of levels and decisions are needed")
    keep = np.concatenate([[True], sense * np.diff(levels) > 0])
    return levels[keep], decisions[keep]


def read_windows(path, windows, spans, shape, ctle_offsets, gains):
    """Flips of every comparator that each window reads (window_flips),
    as one dict a window from comparator to (flips, side)."""
    names = [NAMES[k] for window in windows for k in window["readers"]]
    vectors = CHECK_VECTORS + [node for name in names for node in decks.comparator_output(name)]
    time, columns = measure.read_wrdata(path, list(dict.fromkeys(vectors)))
    pins = columns["v(ck_p)"] - columns["v(ck_n)"]
    points = np.array(shape)
    found = []
    for window, (start, turn, stop) in zip(windows, spans):
        level, gain = ctle_offsets[window["boost"]], gains[window["boost"]]
        read = {}
        for k in window["readers"]:
            plus, minus = decks.comparator_output(NAMES[k])
            rising = decks.COMPARATORS[NAMES[k]]["edge"] == "rising"
            ramps = []
            for first, last in ((start, turn), (turn, stop)):
                edges, decisions = sampled_decisions(time, pins, columns[plus] - columns[minus], rising,
                                                     first, last)
                ramps += [level + gain * np.interp(edges, points[:, 0], points[:, 1]), decisions]
            read[k] = window_flips(*ramps)
        found.append(read)
    return found


def select_of(comparator):
    """Mux select that forces a comparator through: force_sel 1 selects
    the +h1 comparator."""
    return 1 - (comparator & 1)


def group(measurements):
    """Windows of a deck: the measurements at code 32 that share a mux
    select read one window together, and every check has its own."""
    windows, shared = [], {}
    for measurement in measurements:
        k = measurement["comparator"]
        if measurement["kind"] == "raw":
            if select_of(k) not in shared:
                shared[select_of(k)] = {"boost": measurement["boost"], "trims": measurement["trims"],
                                        "select": select_of(k), "readers": [], "centres": []}
                windows.append(shared[select_of(k)])
            shared[select_of(k)]["readers"].append(k)
            shared[select_of(k)]["centres"].append(measurement["centre"])
        else:
            windows.append({"boost": measurement["boost"], "trims": measurement["trims"], "select": select_of(k),
                            "readers": [k], "path": check_path(measurement["rising"], measurement["falling"])})
    for window in windows:
        if "centres" in window:
            window["path"] = raw_path(window.pop("centres"))
    return windows


def moved(measurement, side):
    """The measurement's window moved towards side (+1 up): one at code 32
    by its span, a check by twice its fine span."""
    if measurement["kind"] == "raw":
        return dict(measurement, centre=measurement["centre"] + side * WINDOW_SPAN)
    shift = side * 2 * FINE_SPAN
    return dict(measurement, rising=measurement["rising"] + shift, falling=measurement["falling"] + shift)


def clocked_windows(settings, name, measurements, ctle_offsets, gains, thermal):
    """Flips of every measurement (window_flips), from decks that start at
    the settled thermal state; a measurement that missed is moved and
    read again in a deck of the misses, WINDOW_ROUNDS decks at most. Each
    measurement holds its kind (raw or check), comparator, boost code,
    trims and expected threshold (centre) or one-sided flips (rising,
    falling)."""
    results = [None] * len(measurements)
    pending = list(range(len(measurements)))
    for attempt in range(WINDOW_ROUNDS):
        batch = [measurements[i] for i in pending]
        windows = group(batch)
        shape, changes, spans = schedule(windows, ctle_offsets, gains)
        vectors = CHECK_VECTORS + [node for window in windows for k in window["readers"]
                                   for node in decks.comparator_output(NAMES[k])]
        vectors = list(dict.fromkeys(vectors))
        table = simulate_clocked(settings, f"{name}{attempt}", lambda solver: windows_deck(
            f"{name} windows from the settled state, cal on", settings, shape, changes, vectors, thermal,
            solver))
        read = {k: value for window in read_windows(table, windows, spans, shape, ctle_offsets, gains)
                for k, value in window.items()}
        missed = []
        for i in pending:
            k = measurements[i]["comparator"]
            found, side = read[k]
            if found is None:
                measurements[i] = moved(measurements[i], side)
                missed.append(i)
                print(f"offset: {name}{attempt} {NAMES[k]} missed a flip, its window moves "
                      f"{'up' if side > 0 else 'down'}", file=sys.stderr)
            else:
                results[i] = found
        pending = missed
        if not pending:
            return results
    raise ValueError(f"{name}: {', '.join(NAMES[measurements[i]['comparator']] for i in pending)} did not flip "
                     f"both ways within {WINDOW_ROUNDS} decks")


def rewalk(by_code, code, level, residual):
    """Walk of one comparator at one boost code again, on its map moved by
    what the clocked check found there.

    by_code is the map's threshold at every trim code, code the stored
    code, level the CTLE's offset at that boost code and residual the
    check's. Where the residual lies further from zero than the map's step
    from the stored code towards the residual's side, the walk on the
    true threshold would have stored another code: the map is moved so
    that the stored code's threshold is level less the residual, and
    walked again. Returns the new code and the moved map, or None where
    the residual lies within a step or the walk keeps its code at a rail.
    """
    by_code = np.asarray(by_code, dtype=float)
    if by_code.shape != (TRIM_CODES,) or not np.all(np.isfinite(by_code)):
        raise ValueError(f"re-walk: {TRIM_CODES} finite thresholds are needed")
    if not (isinstance(code, (int, np.integer)) and 0 <= code <= TRIM_TOP):
        raise ValueError(f"re-walk: code {code} is not a trim code")
    if not (np.isfinite(level) and np.isfinite(residual)):
        raise ValueError("re-walk: the level and the residual must be finite")
    lower = by_code[code - 1] - by_code[code] if code > 0 else by_code[code] - by_code[code + 1]
    upper = by_code[code] - by_code[code + 1] if code < TRIM_TOP else by_code[code - 1] - by_code[code]
    if abs(residual) <= (lower if residual > 0 else upper):
        return None
    moved = by_code + (level - residual - by_code[code])
    found, _, _ = walk(level >= moved)
    if found == code:
        return None
    return found, moved


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------


def worst_boosts(table):
    """Boost code of each comparator's largest walk residual."""
    return [worst([row["residual"] for row in rows]) for rows in table]


def check_codes(table, boost):
    """The four trims that the walk stores for one boost code."""
    return tuple(rows[boost]["code"] for rows in table)


def check_residuals(found, level):
    """Residuals of one check's flips: the CTLE's offset less the centre
    and less each one-sided flip, and the centre's resolution, half the
    mean of the two ramps' steps."""
    return {"residual": level - found["centre"], "rising": level - found["rising"],
            "falling": level - found["falling"],
            "resolution": 0.25 * (found["rising_step"] + found["falling_step"])}


def figures(raw, shifts, ctle_offsets, table, checks=None):
    """Printed figures as (name, value) pairs, millivolts where named so.

    raw holds each comparator's flips at code 32 (window_flips); shifts
    its trim map; checks holds, per comparator, the clocked checks' boost
    code, the first check's residuals (first) and the walk's code there,
    and the last check's code and residuals (check_residuals). Offsets
    and residuals are read at the centre of the rising and the falling
    flip, and each one-sided figure is printed beside them. The residual
    row takes the worst last check, never the map. Without checks, the
    raw sweep's run, only the figures of the windows and the map are
    given.
    """
    shifts = np.asarray(shifts, dtype=float)
    if len(raw) != len(NAMES) or (checks is not None and len(checks) != len(NAMES)):
        raise ValueError(f"figures: {len(raw)} windows and {len(checks or [])} checks, expected {len(NAMES)}")
    centres = np.array([found["centre"] for found in raw])
    gaps = np.array([found["half_gap"] for found in raw])
    thresholds = centres[:, None] + shifts
    residuals = np.array([[row["residual"] for row in rows] for rows in table])
    ranges = np.array([[row["range"] for row in rows] for rows in table])
    headrooms = np.array([[row["headroom"] for row in rows] for rows in table])
    rails = np.array([[row["railed"] for row in rows] for rows in table])
    if not np.all(np.isfinite(centres)):
        raise ValueError("figures: a window is not a finite number")
    dacs = [dac_figures(by_code) for by_code in thresholds]
    steps = np.array([step for step, _ in dacs])
    reversals = np.array([count for _, count in dacs])
    offsets = -centres

    lines = [
        ("raw_mv", abs(offsets[worst(offsets)]) * 1e3),
        ("half_gap_mv", gaps.max() * 1e3),
        ("trim_range_mv", ranges.min() * 1e3),
        ("trim_step_max_mv", steps.max() * 1e3),
        ("trim_reversals", int(reversals.max())),
        ("ctle_offset_low_mv", min(ctle_offsets) * 1e3),
        ("ctle_offset_high_mv", max(ctle_offsets) * 1e3),
        ("trim_cover_mv", (ranges.min() - (max(ctle_offsets) - min(ctle_offsets))) * 1e3),
    ]
    for k, name in enumerate(NAMES):
        lines += [
            (f"raw_{name}_mv", offsets[k] * 1e3),
            (f"raw_rising_{name}_mv", -raw[k]["rising"] * 1e3),
            (f"raw_falling_{name}_mv", -raw[k]["falling"] * 1e3),
            (f"half_gap_{name}_mv", gaps[k] * 1e3),
            (f"trim_shift_0_{name}_mv", (thresholds[k, TRIM_START] - thresholds[k, 0]) * 1e3),
            (f"trim_shift_63_{name}_mv", (thresholds[k, TRIM_START] - thresholds[k, TRIM_TOP]) * 1e3),
            (f"trim_step_max_{name}_mv", steps[k] * 1e3),
            (f"trim_reversals_{name}", int(reversals[k])),
            (f"trim_range_{name}_mv", ranges[k].min() * 1e3),
        ]
    if checks is None:
        return lines

    checked = np.array([check["last"]["residual"] for check in checks])
    firsts = np.array([check["first"]["residual"] for check in checks])
    resolutions = np.array([check["last"]["resolution"] for check in checks])
    if not (np.all(np.isfinite(checked)) and np.all(np.isfinite(firsts))):
        raise ValueError("figures: a check is not a finite number")
    lines += [
        ("residual_mv", abs(checked[worst(checked)]) * 1e3),
        ("residual_resolution_mv", resolutions.max() * 1e3),
        ("residual_map_mv", abs(residuals.ravel()[worst(residuals.ravel())]) * 1e3),
        ("trim_headroom_mv", headrooms.min() * 1e3),
        ("rails", int(rails.sum())),
        ("worst_comparator", worst(checked)),
    ]
    for k, name in enumerate(NAMES):
        boost = checks[k]["boost"]
        last = checks[k]["last"]
        lines += [
            (f"residual_map_{name}_mv", residuals[k, boost] * 1e3),
            (f"residual_first_{name}_mv", firsts[k] * 1e3),
            (f"residual_check_{name}_mv", checked[k] * 1e3),
            (f"residual_rising_{name}_mv", last["rising"] * 1e3),
            (f"residual_falling_{name}_mv", last["falling"] * 1e3),
            (f"check_resolution_{name}_mv", last["resolution"] * 1e3),
            (f"residual_boost_{name}", boost),
            (f"code_first_{name}", table[k][boost]["code"]),
            (f"code_{name}", int(checks[k]["code"])),
            (f"rails_{name}", int(rails[k].sum())),
            (f"trim_headroom_{name}_mv", headrooms[k].min() * 1e3),
        ]
    return lines


def run_checks(settings, name, checks, ctle_offsets, gains, thermal):
    """Residuals of each check (check_residuals) from one deck of their
    windows."""
    found = clocked_windows(settings, name, [dict(check, kind="check") for check in checks], ctle_offsets, gains,
                            thermal)
    return [check_residuals(flips, ctle_offsets[check["boost"]]) for flips, check in zip(found, checks)]


def print_figures(lines, raw, balances):
    for name, value in lines:
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    for k, name in enumerate(NAMES):
        print(f"latch_shift_{name}_mv = {(raw[k]['centre'] - balances[k]) * 1e3:.3f}")
    print(f"offset: ngspice took {blockrun.child_seconds():.1f} CPU s in all", file=sys.stderr)


def main():
    # OFFSET_MODE=raw stops after the map and the windows at code 32, for
    # the raw offset sweep over many samples; the rows need the checks.
    mode = os.environ.get("OFFSET_MODE", "full")
    if mode not in ("full", "raw"):
        raise SystemExit(f"offset: OFFSET_MODE {mode} is neither full nor raw")
    settings = blockrun.corner(kit=False)
    folder = settings["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    blockrun.write_spiceinit(folder)

    # map and windows at code 32
    ctle_offsets, gains = measure_ctle(settings)
    level, gain = ctle_offsets[MEASURE_BOOST], gains[MEASURE_BOOST]
    balances, shifts = measure_map(settings, level, gain)
    thermal = measure_settled(settings, ctle_offsets, gains)
    # Each window at code 32 is centred on its comparator's preamp balance.
    raw = clocked_windows(settings, "raw", [{"kind": "raw", "comparator": k, "boost": MEASURE_BOOST,
                                             "trims": (TRIM_START,) * 4, "centre": centre}
                                            for k, centre in enumerate(balances)], ctle_offsets, gains, thermal)
    for k, found in enumerate(raw):
        print(f"offset: {NAMES[k]} at code 32 flips at {found['rising'] * 1e3:.3f} mV rising and "
              f"{found['falling'] * 1e3:.3f} mV falling, preamp balance {balances[k] * 1e3:.3f} mV",
              file=sys.stderr)
    rising = np.array([found["rising"] for found in raw])[:, None] + shifts
    falling = np.array([found["falling"] for found in raw])[:, None] + shifts
    centre = 0.5 * (rising + falling)
    table = calibrate(rising, falling, ctle_offsets)
    if mode == "raw":
        print_figures(figures(raw, shifts, ctle_offsets, table), raw, balances)
        return

    # checks at each comparator's worst boost code
    plans = []
    for k, boost in enumerate(worst_boosts(table)):
        expected_flip = table[k][boost]["threshold"]
        plans.append({"comparator": k, "boost": boost, "trims": check_codes(table, boost),
                      "rising": expected_flip + raw[k]["half_gap"], "falling": expected_flip - raw[k]["half_gap"]})
    firsts = run_checks(settings, "check", plans, ctle_offsets, gains, thermal)
    checks, again = [], []
    for k, (plan, first) in enumerate(zip(plans, firsts)):
        boost, trims = plan["boost"], plan["trims"]
        print(f"offset: {NAMES[k]} checked at boost {boost}, trims {trims}: {first['residual'] * 1e3:.3f} mV "
              f"(rising {first['rising'] * 1e3:.3f}, falling {first['falling'] * 1e3:.3f}), "
              f"map {table[k][boost]['residual'] * 1e3:.3f} mV", file=sys.stderr)
        checks.append({"boost": boost, "code": trims[k], "first": first, "last": first})
        moved_map = rewalk(centre[k], trims[k], ctle_offsets[boost], first["residual"])
        if moved_map is not None:
            code, by_code = moved_map
            again.append((k, code, by_code[code], dict(plan, trims=trims[:k] + (code,) + trims[k + 1:],
                                                       rising=by_code[code] + raw[k]["half_gap"],
                                                       falling=by_code[code] - raw[k]["half_gap"])))
    if again:
        lasts = run_checks(settings, "again", [plan for *_, plan in again], ctle_offsets, gains, thermal)
        for (k, code, expected_flip, plan), last in zip(again, lasts):
            print(f"offset: {NAMES[k]} walked again at boost {plan['boost']} to code {code}: "
                  f"{last['residual'] * 1e3:.3f} mV, moved map "
                  f"{(ctle_offsets[plan['boost']] - expected_flip) * 1e3:.3f} mV", file=sys.stderr)
            checks[k].update(code=code, last=last)

    print_figures(figures(raw, shifts, ctle_offsets, table, checks), raw, balances)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, BenchError) as error:
        raise SystemExit(f"offset: {error}") from None
