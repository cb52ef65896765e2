# ------------------------------------------------------------------
# offset.py: comparator offsets, trim walk and trim range
# ------------------------------------------------------------------
"""Offset bench: term, CTLE and both DFE halves with cal on.

Voltages are input-referred at the comparator inputs, the CTLE output, as
the link model takes them. Every deck keeps the front end's instance
order, so each block keeps its mismatch draw from deck to deck.
"""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import lanemeasure as measure  # noqa: E402

# ------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------

BOOST_CODES     = 16
TRIM_CODES      = 64
TRIM_START      = 32          # the offset state starts every walk here
TRIM_TOP        = TRIM_CODES - 1
MEASURE_BOOST   = 0           # boost code of the comparator decks

NAMES           = list(lane.COMPARATORS)      # comparator k = 0..3
HALVES          = {"even": (0, 1), "odd": (2, 3)}

GAIN_STEP       = 0.02        # transmitter difference for the CTLE's pad gain, V
CLOCK_HIGH      = 0.2         # held clock emf vcc - 0.2 +- 0.2 V, per side
SEGMENT_STEP    = 5e-9        # transient step ceiling while levels hold

MAP_START       = 5e-9        # code 32 from the operating point on
MAP_FIRST       = 30e-9       # code 0, after the jump from code 32
MAP_LEVEL       = 3e-9        # every other code, one above the last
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

CHECK_START     = 0.8e-9      # ramp start, after the clock's first periods
CHECK_READ      = 0.7         # decision read this share of a UI after its edge

WINDOW_SPAN     = 12e-3       # clocked window each side of an expected threshold, CTLE output, V
WINDOW_STEP     = 2e-3        # CTLE output change between two decisions of a half, V
WINDOW_GAP      = 0.4e-9      # hold at a window's start after the jump from the last
WINDOW_EDGE     = 20e-12      # the jump
WINDOW_ROUNDS   = 2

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
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    lane.run_ngspice(folder, name, deck)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"offset: {name} took {spent:.1f} CPU s", file=sys.stderr)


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
        lane.includes(settings, lane=False),
        lane.supplies(settings),
        transmitter(settings, "Vdifference difference 0 0"),
        sources,
        body,
        lane.start_up(settings, body, lane=False),
        lane.OPTIONS,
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
    sources = lane.code_sources(settings, 0, 0, (TRIM_START,) * 4, cal=1)
    deck = ctle_deck("offset: CTLE offset and pad gain at every boost code, cal on", settings,
                      lane.input_stage(), sources, sweeps, CTLE_VECTORS)
    simulate(folder, "ctle", deck)
    tables = []
    for sweep in sweeps:
        columns = read_sweep(folder / sweep["data"], CTLE_VECTORS, sweep)
        tables.append(columns["v(ctle_p)"] - columns["v(ctle_n)"])
    return ctle_figures(tables)


# ------------------------------------------------------------------
# Trim DAC map, clock held
# ------------------------------------------------------------------


def map_level(code):
    """Length of a code's level in the map transient.

    Near either end one side of the DAC carries a few units, and its
    cascode settles slowly: with 3 ns a code, the drift over the last
    quarter of the level was 195 uV (input-referred) at code 1 and 56 uV
    at code 63, against 27 uV at code 3 (typical, sample 1). A code whose
    smaller side carries n units of 8 or fewer holds 8/n times as long.
    """
    units = min(code, TRIM_CODES - code)
    return MAP_LEVEL * max(1, int(np.ceil(8 / units)))


def map_rows():
    """Levels of the map transient in turn, each a code and an input (CTLE
    output less its offset, V): code 32 at the operating point, a long
    level at code 0 after the jump, one code up a level to 63, then code
    32 at each of MAP_INPUTS."""
    plan = [(TRIM_START, 0.0, MAP_START), (0, 0.0, MAP_FIRST)]
    plan += [(code, 0.0, map_level(code)) for code in range(1, TRIM_CODES)]
    plan += [(TRIM_START, move, MAP_SETTLE) for move in MAP_INPUTS]
    rows, start = [], 0.0
    for code, move, length in plan:
        rows.append({"code": code, "input": move, "start": start, "end": start + length, "length": length})
        start += length
    return rows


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


def tracking_vectors():
    """Outputs of the comparators of the half that tracks in the map."""
    return [node for name in NAMES if lane.COMPARATORS[name]["half"] == "even"
            for node in lane.comparator_output(name)]


def map_deck(settings, rows, gain, solver=SOLVER, step=SEGMENT_STEP):
    """Front end with the clock held, the even half tracking, through the
    map's levels; gain is the CTLE's pad gain at boost code 0."""
    body = lane.front_end(loads=FIRST_DEMUX)
    high, low = held_clock(settings, "even")
    waves = code_waves(settings, rows)
    difference = stepped(rows, lambda row: row["input"] / gain)
    codes = [line for line in lane.code_sources(settings, MEASURE_BOOST, 0, (TRIM_START,) * 4,
                                                cal=1, force=1).splitlines()
             if line.split()[0].lower() not in waves]
    vectors = " ".join(CTLE_VECTORS + steered_vectors() + tracking_vectors())
    return "\n".join([
        "* offset: trim DAC map at every code and preamp curve, clock held, cal on",
        lane.includes(settings, lane=False),
        lane.supplies(settings),
        transmitter(settings, f"Vdifference difference 0 {measure.pwl_text(difference)}"),
        f"Vck_p ck_emf_p 0 {high:g}",
        f"Vck_n ck_emf_n 0 {low:g}",
        "Rck_p ck_emf_p ck_p 50",
        "Rck_n ck_emf_n ck_n 50",
        *[f"{name} {name[1:]} 0 {measure.pwl_text(points)}" for name, points in waves.items()],
        *codes,
        body,
        lane.start_up(settings, body, lane=False),
        lane.OPTIONS,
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
                   ("tight", (SOLVER + "\n" + lane.TIGHT, SEGMENT_STEP)),
                   ("short", (SOLVER + "\n" + lane.TIGHT, 1e-9)))


def comparator_vectors():
    return [node for name in NAMES for node in lane.comparator_output(name)]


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
    output), its map of threshold shifts from code 32, (4, 64), and the
    tracking comparators' held-clock thresholds at code 32 (NaN for the
    other half, or where the outputs do not cross once)."""
    steered = steered_vectors()
    tracking = tracking_vectors()
    time, columns = measure.read_wrdata(folder / "map.dat", CTLE_VECTORS + steered + tracking)
    output, _ = settled(time, columns["v(ctle_p)"] - columns["v(ctle_n)"], rows)
    if abs(output[0] - level) > DRAW_TOLERANCE:
        raise ValueError(f"CTLE offset {level * 1e3:.3f} mV alone and {output[0] * 1e3:.3f} mV in the "
                         "front end: the decks do not share their mismatch draws")
    codes = [i for i, row in enumerate(rows) if row["input"] == 0.0][1:]
    if [rows[i]["code"] for i in codes] != list(range(TRIM_CODES)):
        raise ValueError("map rows do not run through every code in order")
    curve = sorted([codes[TRIM_START]] + [i for i, row in enumerate(rows) if row["input"] != 0.0],
                   key=lambda i: rows[i]["input"])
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
        shifts.append(trim_map(output[curve], load[curve], load[codes], balances[-1]))
    held = np.full(len(NAMES), np.nan)
    for k, name in enumerate(NAMES):
        plus, minus = lane.comparator_output(name)
        if plus in tracking:
            decision, _ = settled(time, columns[plus] - columns[minus], rows)
            held[k] = held_threshold(decision[codes], shifts[k], level)
            print(f"offset: {name} tracking, held-clock threshold at code 32 {held[k] * 1e3:.3f} mV",
                  file=sys.stderr)
    return np.array(balances), np.array(shifts), held


def held_threshold(outputs, shifts, level):
    """Threshold at code 32 of a tracking comparator, V at the CTLE output,
    from its output difference at every trim code with the CTLE output at
    level: where the outputs cross zero the code's threshold equals level.
    Linear between the two codes about the crossing; NaN where the outputs
    do not cross exactly once."""
    outputs = np.asarray(outputs, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if outputs.shape != (TRIM_CODES,) or shifts.shape != (TRIM_CODES,):
        raise ValueError(f"held threshold: {TRIM_CODES} outputs and shifts are needed")
    if not (np.all(np.isfinite(outputs)) and np.all(np.isfinite(shifts)) and np.isfinite(level)):
        raise ValueError("held threshold: NaN or infinity in the outputs or shifts")
    changes = np.nonzero((outputs[1:] > 0) != (outputs[:-1] > 0))[0]
    if changes.size != 1:
        return np.nan
    i = changes[0]
    share = outputs[i] / (outputs[i] - outputs[i + 1])
    return float(level - (shifts[i] + share * (shifts[i + 1] - shifts[i])))


def measure_map(settings, level, gain):
    """Preamp balance at code 32, each trim DAC's threshold shifts and the
    tracking half's held-clock thresholds (read_map), by one held-clock
    run of the front end.

    DC sweeps through the codes fell back to gmin stepping at most codes
    (several seconds each), where the code's switches changed over, and
    did so with the code pins ramped between codes as well; DC sweeps of
    the input at code 32 failed every fallback at some points and went on
    to a transient operating point, minutes long (typical, sample 1). A
    held-clock transient that steps the four DACs one code a level
    settles within a few ns a code instead; each code is read at its
    level's end, where what it steers between the preamp's load nodes has
    settled. The same run holds code 32 at inputs about the offset for
    the preamp's curve, through which a code's share is referred to the
    input.
    """
    folder = settings["folder"]
    rows = map_rows()
    lane.run_tries(folder, "map", lambda tried: map_deck(settings, rows, gain, *tried), HELD_SOLVERS,
                   run=simulate)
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
    _, shifts, _ = measure_map(settings, ctle_offsets[MEASURE_BOOST], gains[MEASURE_BOOST])
    return trim_steps(shifts), ctle_offsets


def worst(values):
    """Index of the largest magnitude; the first of equals."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("worst: needs finite values")
    return int(np.argmax(np.abs(values)))


# ------------------------------------------------------------------
# Clocked check at the worst boost code
# ------------------------------------------------------------------

CHECK_VECTORS = ["v(ck_p)", "v(ck_n)"]


def clocked_deck(title, settings, boost, trims, select, shape, vectors, solver=(SOLVER, False, "")):
    """Front end clocked at 5 GHz, cal on, both muxes forced to select,
    the transmitter difference along shape (time, V), to its last time.
    solver holds the options, whether the clock starts inverted and the
    option command given at the transient's pause (empty for none)."""
    options, inverted, after = solver
    body = lane.front_end(loads=FIRST_DEMUX)
    saved = " ".join(vectors)
    line, run = lane.transient(shape[-1][0], after)
    return "\n".join([
        f"* offset: {title}",
        lane.includes(settings, lane=False),
        lane.supplies(settings),
        transmitter(settings, f"Vdifference difference 0 {measure.pwl_text(shape)}"),
        lane.clock(settings, lane.CLOCK_PHASE, inverted),
        lane.code_sources(settings, boost, 0, trims, cal=1, force=1, force_select=(select, select),
                          release=lane.RELEASE),
        body,
        lane.start_up(settings, body, lane=False),
        lane.OPTIONS,
        options,
        line,
        ".control",
        "set num_threads=1",
        f"save {saved}",
        *run,
        f"linearize {saved}",
        f"wrdata clocked.dat {saved}",
        ".endc",
        ".end",
        "",
    ])


# Solver options of a clocked deck, tried in turn: the operating point
# at reltol 1e-4 with gmin stepping and the transient at 1e-3 after the
# pause, which ran 17 of 20 decks through at three quarters of the
# cost of the next try (two samples a corner, hand runs on the decks of
# the CI run of commit 024145f); reltol 1e-4 throughout, because with
# both at 1e-3 half of the decks stopped on a too small timestep at the
# clock's first edge, 0.49 ns in (typical, samples 1 and 2: 8 of 20
# decks, 10 CPU s lost each); gmin stepping at 1e-3; direct Newton first,
# which converged where gmin stepping met a NaN in an HBT's thermal
# limiter (typical, sample 1); and the clock started inverted, whose
# operating point holds the other half's comparators, which converged
# where every other try found none (typical, sample 7). Each entry holds
# the options, whether the clock starts inverted and the command given
# at the pause.
CLOCKED_SOLVERS = (("relaxed", (SOLVER + "\n" + lane.TIGHT, False, lane.RELAXED)),
                   ("tight", (SOLVER + "\n" + lane.TIGHT, False, "")),
                   ("gmin", (SOLVER, False, "")), ("newton", ("", False, "")),
                   ("inverted", (SOLVER + "\n" + lane.TIGHT, True, "")))


def simulate_clocked(settings, name, deck_of):
    """A clocked deck with each of CLOCKED_SOLVERS in turn until one runs
    through; its table is kept as name.dat and every log is kept.
    deck_of(solver) gives the deck."""
    folder = settings["folder"]
    lane.run_tries(folder, name, deck_of, CLOCKED_SOLVERS, run=simulate)
    (folder / "clocked.dat").rename(folder / f"{name}.dat")
    return folder / f"{name}.dat"


# ------------------------------------------------------------------
# Clocked thresholds at code 32
# ------------------------------------------------------------------


def windows(centres, level, gain):
    """Transmitter difference through one window a comparator, lowest
    centre first: held at the window's start for WINDOW_GAP (CHECK_START
    for the first, from the operating point on), then a ramp of
    2 WINDOW_SPAN at the CTLE output, WINDOW_STEP a decision of a half.
    Centres are thresholds at the CTLE output; level and gain are the
    CTLE's offset and pad gain. Returns the shape and, per comparator,
    its window's start and end in time."""
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or centres.size == 0 or not np.all(np.isfinite(centres)) or gain <= 0:
        raise ValueError("windows: finite centres and a positive gain are needed")
    length = 2 * WINDOW_SPAN / WINDOW_STEP * 2 * lane.UNIT_INTERVAL
    shape, spans, time = [], {}, 0.0
    for k in np.argsort(centres, kind="stable"):
        low = (centres[k] - WINDOW_SPAN - level) / gain
        high = (centres[k] + WINDOW_SPAN - level) / gain
        hold = CHECK_START if not shape else WINDOW_GAP
        shape += [(time + (0.0 if not shape else WINDOW_EDGE), low), (time + hold, low),
                  (time + hold + length, high)]
        spans[int(k)] = (time + hold, time + hold + length)
        time += hold + length
    return shape, spans


def clocked_threshold(settings, k, centre, level, gain, boost=MEASURE_BOOST, trims=(TRIM_START,) * 4,
                      label="code 32", others=()):
    """Threshold of comparator k, clocked, V at the CTLE output, at a boost
    code and trims; centre is where it is expected, level and gain are
    the CTLE's offset and pad gain at that boost code.

    One clocked run ramps through a window about centre and reads where
    the decisions flip, to WINDOW_STEP. The run starts from an operating
    point at its own window, because the pairs' self-heating (about 11 ns
    in ngspice) keeps the input's history: one run through the four
    comparators' windows in turn read up to 6 mV off for the later ones.
    A window that does not flip is followed by the next one, and the two
    bracket the flip.

    The runs read the decisions of the comparators in others as well.
    Returns the flip and, per comparator of others, a list of its levels
    and decisions along each run's ramp.
    """
    name = NAMES[k]
    plus, minus = lane.comparator_output(name)
    select = 1 - (k & 1)     # force_sel 1 selects the +h1 comparator
    vectors = CHECK_VECTORS + [plus, minus]
    vectors += [node for j in others for node in lane.comparator_output(NAMES[j])]
    seen = {j: [] for j in others}
    bounds, flip = [-np.inf, np.inf], None
    for attempt in range(WINDOW_ROUNDS):
        shape, spans = windows([centre], level, gain)
        try:
            path = simulate_clocked(settings, f"window_{name}{attempt}", lambda solver: clocked_deck(
                f"clocked threshold of one comparator at {label}, cal on", settings, boost, trims, select,
                shape, vectors, solver))
        except SystemExit:
            # Every solver try failed at the CTLE's cascode from a window
            # that started at the held-clock threshold (typical, sample 2),
            # so the window starts half a span lower once and ramps as far.
            centre -= WINDOW_SPAN / 2
            shape, spans = windows([centre], level, gain)
            print(f"offset: window_{name}{attempt} found no operating point; it starts "
                  f"{WINDOW_SPAN / 2 * 1e3:g} mV lower", file=sys.stderr)
            path = simulate_clocked(settings, f"window_{name}{attempt}_lower", lambda solver: clocked_deck(
                f"clocked threshold of one comparator at {label}, cal on", settings, boost, trims, select,
                shape, vectors, solver))
        time, columns = measure.read_wrdata(path, vectors)
        points = np.array(shape)
        pins = columns["v(ck_p)"] - columns["v(ck_n)"]
        for j in [k, *others]:
            other_plus, other_minus = lane.comparator_output(NAMES[j])
            edges, decisions = sampled_decisions(time, pins, columns[other_plus] - columns[other_minus],
                                                 lane.COMPARATORS[NAMES[j]]["edge"] == "rising", *spans[0])
            levels = level + gain * np.interp(edges, points[:, 0], points[:, 1])
            if j != k:
                seen[j].append((levels, decisions))
            else:
                own = (levels, decisions)
        flip, _, side = bracket(*own, bounds, name)
        if flip is not None:
            return flip, seen
        centre += side * 2 * WINDOW_SPAN
        print(f"offset: {name} decided all {int(side < 0)} in its window, which moves", file=sys.stderr)
    raise ValueError(f"clocked threshold of {name} not within {WINDOW_ROUNDS * 2 * WINDOW_SPAN * 1e3:g} mV "
                     "of where it was expected")


def clocked_offsets(settings, balances, level, gain, held=None):
    """Threshold of every comparator at trim code 32, boost code 0,
    clocked, V at the CTLE output, each from a window of its own.

    The preamp's balance leaves out the latch's own offset and what the
    clocked comparator adds, which the logic's clocked walk trims; with
    the balance as centre, a window often saw no flip and a second run
    followed. So a window is centred on the held-clock threshold where
    the map gave one (held, NaN where not). Otherwise it is centred by
    what the earlier runs saw of it (window_centre), because every run
    reads the comparators still to come as well. The held-clock threshold
    goes first: read in even_plus's runs, even_minus decided 1 at levels
    more than 7 mV below its own window's flip (slow, sample 1).
    """
    balances = np.asarray(balances, dtype=float)
    held = np.full(len(NAMES), np.nan) if held is None else np.asarray(held, dtype=float)
    found = []
    seen = {k: [] for k in range(len(NAMES))}
    for k, balance in enumerate(balances):
        centre = held[k] if np.isfinite(held[k]) else window_centre(balance, seen[k])
        later = tuple(range(k + 1, len(NAMES)))
        flip, readings = clocked_threshold(settings, k, centre, level, gain, others=later)
        for j, runs in readings.items():
            seen[j] += runs
        found.append(flip)
        print(f"offset: {NAMES[k]} clocked at code 32: {flip * 1e3:.3f} mV, window centre "
              f"{centre * 1e3:.3f} mV, preamp balance {balance * 1e3:.3f} mV", file=sys.stderr)
    return np.array(found)


def window_centre(expected, seen):
    """Centre of a comparator's first window at code 32, from where it is
    expected and its decisions in other comparators' runs, each (levels,
    decisions) along a rising ramp.

    A flip seen gives the centre. Otherwise the last level decided 0 and
    the first decided 1 over the ramps bound the threshold: both give
    their midpoint, one alone moves the centre half a span beyond it
    where expected lies nearer, and none leaves expected. Decisions
    that bounce give nothing. Another run's ramp started at another
    distance from the flip, so its reading is taken only as a centre.
    """
    low, high = -np.inf, np.inf
    for levels, decisions in seen:
        levels, decisions = np.asarray(levels, dtype=float), np.asarray(decisions)
        if (levels.ndim != 1 or levels.shape != decisions.shape or levels.size < 2 or decisions.dtype != bool
                or not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0)):
            raise ValueError("window centre: rising levels and as many decisions are needed")
        try:
            flip, side = ramp_threshold(levels, decisions)
        except ValueError:
            continue
        if flip is not None:
            return flip
        if side > 0:
            low = max(low, float(levels[-1]))
        else:
            high = min(high, float(levels[0]))
    if np.isfinite(low) and np.isfinite(high):
        return 0.5 * (low + high) if low < high else expected
    if np.isfinite(low):
        return max(expected, low + 0.5 * WINDOW_SPAN)
    if np.isfinite(high):
        return min(expected, high - 0.5 * WINDOW_SPAN)
    return expected


def sampled_decisions(time, pins, decision_wave, rising, start, stop):
    """Sampling edges in [start, stop] of a comparator's half, and its
    decision read CHECK_READ of a UI after each."""
    edges = lane.crossings(time, pins, 0.0, rising)
    edges = edges[(edges >= start) & (edges + CHECK_READ * lane.UNIT_INTERVAL <= stop)]
    if edges.size < 2:
        raise ValueError(f"{edges.size} sampling edges between {start:.3g} and {stop:.3g} s")
    decisions = np.interp(edges + CHECK_READ * lane.UNIT_INTERVAL, time, decision_wave) > 0
    return edges, decisions


def ramp_threshold(levels, decisions):
    """Level midway between the last 0 and the first 1 along a rising ramp,
    and the ramp's step there; the decisions must step from 0 to 1 once.
    Decisions all alike give None and the side to move to: +1 where all
    are 0, -1 where all are 1."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size < 2:
        raise ValueError("ramp: two equal rows of two decisions or more are needed")
    if decisions.dtype != bool:
        raise ValueError("ramp: decisions must be true or false")
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise ValueError("ramp: levels must rise")
    if not decisions.any():
        return None, 1
    if decisions.all():
        return None, -1
    changes = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if changes.size != 1 or decisions[0]:
        raise ValueError(f"ramp: decisions {decisions.astype(int).tolist()} do not step from 0 to 1 once")
    i = changes[0]
    return float(0.5 * (levels[i] + levels[i + 1])), float(levels[i + 1] - levels[i])


def bracket(levels, decisions, bounds, name):
    """Flip of one rising ramp's decisions, or of two ramps that bracket it.

    bounds is [last level decided 0, first level decided 1] over the
    ramps so far and is updated. Returns (flip, step, 0) where found,
    else (None, None, side), side +1 where the ramp must move up and -1
    down. A 1 decided at or below a 0 raises.
    """
    flip, other = ramp_threshold(levels, decisions)
    if flip is not None:
        return flip, other, 0
    if other > 0:
        bounds[0] = max(bounds[0], float(levels[-1]))
    else:
        bounds[1] = min(bounds[1], float(levels[0]))
    zero, one = bounds
    if np.isfinite(zero) and np.isfinite(one):
        if one <= zero:
            raise ValueError(f"{name} decided 1 at {one:.6g} and 0 at {zero:.6g} in two ramps")
        return 0.5 * (zero + one), one - zero, 0
    return None, None, other


def check_window(centre, level, gain, side=0):
    """Transmitter difference of a check (time, V) and the ramp's start
    and end in time: held from the operating point on, then a ramp at
    WINDOW_STEP a decision of a half, as the windows at code 32 ramp.
    side 0 runs WINDOW_SPAN each way about centre at the CTLE output;
    side -1 starts 2 WINDOW_SPAN lower and side +1 ends 2 WINDOW_SPAN
    higher, over a longer ramp at the same rate."""
    low = centre - WINDOW_SPAN - (2 * WINDOW_SPAN if side < 0 else 0.0)
    high = centre + WINDOW_SPAN + (2 * WINDOW_SPAN if side > 0 else 0.0)
    length = (high - low) / WINDOW_STEP * 2 * lane.UNIT_INTERVAL
    shape = [(0.0, (low - level) / gain), (CHECK_START, (low - level) / gain),
             (CHECK_START + length, (high - level) / gain)]
    return shape, (CHECK_START, CHECK_START + length)


def clocked_check(settings, boost, trims, comparator, centre, level, gain, tag=""):
    """Residual of one comparator at a boost code and its stored trims,
    from clocked decisions, and the ramp's step there, both
    input-referred at the CTLE output, V.

    centre is the threshold that the map gives, level and gain the CTLE's
    offset and pad gain at the boost code. The residual is the CTLE's
    offset less the level at which the decisions flip: what the idle
    input leaves. So taken it holds the comparators' kickback onto the
    CTLE output, as calibration sees it.

    The check ramps as the windows at code 32 do, from WINDOW_SPAN below
    the expected flip and at WINDOW_STEP a decision: each clocked run
    starts from an operating point with the clock held, and the
    comparators' self-heating (about 11 ns in ngspice) moves the
    threshold over the run's first nanoseconds. A check ramp of 1 mV a
    decision from 8 mV below read a flip 5.9 mV below the one that the
    same ramp from 24 mV below read, and 5.4 mV below a window's
    (typical, sample 7, boost 9, stored trims). A ramp whose decisions do
    not flip is followed by one run that starts 2 WINDOW_SPAN lower (or
    ends 2 WINDOW_SPAN higher) and crosses the first ramp's range too;
    no two runs are combined. tag goes into the runs' names.
    """
    name = NAMES[comparator]
    plus, minus = lane.comparator_output(name)
    rising = lane.COMPARATORS[name]["edge"] == "rising"
    select = 1 - (comparator & 1)     # force_sel 1 selects the +h1 comparator
    vectors = CHECK_VECTORS + [plus, minus]
    side = 0
    for attempt in range(2):
        shape, span = check_window(centre, level, gain, side)
        run = f"check_{name}{tag}{attempt}"
        path = simulate_clocked(settings, run, lambda solver: clocked_deck(
            "clocked check of one comparator at its stored trims, cal on", settings, boost, trims, select,
            shape, vectors, solver))
        time, columns = measure.read_wrdata(path, vectors)
        edges, decisions = sampled_decisions(time, columns["v(ck_p)"] - columns["v(ck_n)"],
                                             columns[plus] - columns[minus], rising, *span)
        points = np.array(shape)
        levels = level + gain * np.interp(edges, points[:, 0], points[:, 1])
        flip, step = ramp_threshold(levels, decisions)
        if flip is not None:
            return level - flip, step
        side = step
        print(f"offset: {run} decisions all {int(side < 0)}, the ramp is extended", file=sys.stderr)
    raise ValueError(f"check: {name} did not flip within {3 * WINDOW_SPAN * 1e3:g} mV of the map's threshold")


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


def figures(thresholds, ctle_offsets, table, checks):
    """Printed figures as (name, value) pairs, millivolts where named so.

    thresholds holds each comparator's clocked threshold at every trim
    code, from the map; checks holds, per comparator, the clocked checks'
    boost code, the first check's residual (first) and the walk's code
    there, and the last check's code, residual and ramp step. The residual
    row takes the worst last check, never the map.
    """
    thresholds = np.asarray(thresholds, dtype=float)
    if len(checks) != len(NAMES):
        raise ValueError(f"figures: {len(checks)} checks, expected {len(NAMES)}")
    residuals = np.array([[row["residual"] for row in rows] for rows in table])
    ranges = np.array([[row["range"] for row in rows] for rows in table])
    headrooms = np.array([[row["headroom"] for row in rows] for rows in table])
    rails = np.array([[row["railed"] for row in rows] for rows in table])
    checked = np.array([check["residual"] for check in checks])
    firsts = np.array([check["first"] for check in checks])
    if not (np.all(np.isfinite(checked)) and np.all(np.isfinite(firsts))):
        raise ValueError("figures: a check is not a finite number")
    dacs = [dac_figures(by_code) for by_code in thresholds]
    steps = np.array([step for step, _ in dacs])
    reversals = np.array([count for _, count in dacs])
    raw = -thresholds[:, TRIM_START]

    lines = [
        ("raw_mv", abs(raw[worst(raw)]) * 1e3),
        ("residual_mv", abs(checked[worst(checked)]) * 1e3),
        ("residual_map_mv", abs(residuals.ravel()[worst(residuals.ravel())]) * 1e3),
        ("trim_range_mv", ranges.min() * 1e3),
        ("trim_headroom_mv", headrooms.min() * 1e3),
        ("trim_step_max_mv", steps.max() * 1e3),
        ("trim_reversals", int(reversals.max())),
        ("rails", int(rails.sum())),
        ("worst_comparator", worst(checked)),
        ("ctle_offset_low_mv", min(ctle_offsets) * 1e3),
        ("ctle_offset_high_mv", max(ctle_offsets) * 1e3),
        ("trim_cover_mv", (ranges.min() - (max(ctle_offsets) - min(ctle_offsets))) * 1e3),
    ]
    for k, name in enumerate(NAMES):
        boost = checks[k]["boost"]
        lines += [
            (f"raw_{name}_mv", raw[k] * 1e3),
            (f"trim_shift_0_{name}_mv", (thresholds[k, TRIM_START] - thresholds[k, 0]) * 1e3),
            (f"trim_shift_63_{name}_mv", (thresholds[k, TRIM_START] - thresholds[k, TRIM_TOP]) * 1e3),
            (f"trim_step_max_{name}_mv", steps[k] * 1e3),
            (f"trim_reversals_{name}", int(reversals[k])),
            (f"residual_map_{name}_mv", residuals[k, boost] * 1e3),
            (f"residual_first_{name}_mv", firsts[k] * 1e3),
            (f"residual_check_{name}_mv", checked[k] * 1e3),
            (f"check_step_{name}_mv", checks[k]["step"] * 1e3),
            (f"residual_boost_{name}", boost),
            (f"code_first_{name}", table[k][boost]["code"]),
            (f"code_{name}", int(checks[k]["code"])),
            (f"rails_{name}", int(rails[k].sum())),
            (f"trim_range_{name}_mv", ranges[k].min() * 1e3),
        ]
    return lines


def main():
    settings = lane.corner()
    folder = settings["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    lane.write_spiceinit(folder)

    ctle_offsets, gains = measure_ctle(settings)
    level, gain = ctle_offsets[MEASURE_BOOST], gains[MEASURE_BOOST]
    balances, shifts, held = measure_map(settings, level, gain)
    clocked = clocked_offsets(settings, balances, level, gain, held)
    thresholds = clocked[:, None] + shifts
    table = calibrate(thresholds, thresholds, ctle_offsets)

    checks = []
    for k, boost in enumerate(worst_boosts(table)):
        trims = check_codes(table, boost)
        level, gain = ctle_offsets[boost], gains[boost]
        first, step = clocked_check(settings, boost, trims, k, table[k][boost]["threshold"], level, gain)
        print(f"offset: {NAMES[k]} checked at boost {boost}, trims {trims}: {first * 1e3:.3f} mV, "
              f"map {table[k][boost]['residual'] * 1e3:.3f} mV", file=sys.stderr)
        check = {"boost": boost, "first": first, "code": trims[k], "residual": first, "step": step}
        moved = rewalk(thresholds[k], trims[k], level, first)
        if moved is not None:
            code, by_code = moved
            trims = trims[:k] + (code,) + trims[k + 1:]
            residual, step = clocked_check(settings, boost, trims, k, by_code[code], level, gain,
                                           tag="_again")
            print(f"offset: {NAMES[k]} walked again at boost {boost} to code {code}: "
                  f"{residual * 1e3:.3f} mV, moved map {(level - by_code[code]) * 1e3:.3f} mV",
                  file=sys.stderr)
            check.update(code=code, residual=residual, step=step)
        checks.append(check)

    for name, value in figures(thresholds, ctle_offsets, table, checks):
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    for k, name in enumerate(NAMES):
        print(f"latch_shift_{name}_mv = {(clocked[k] - balances[k]) * 1e3:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"offset: ngspice took {usage.ru_utime + usage.ru_stime:.1f} CPU s in all", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"offset: {error}") from None
