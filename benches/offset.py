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
MEASURED_CODES  = (TRIM_START, 0, TRIM_TOP)
MEASURE_BOOST   = 0           # boost code of the comparator decks

NAMES           = list(lane.COMPARATORS)      # comparator k = 0..3
HALVES          = {"even": (0, 1), "odd": (2, 3)}

GAIN_STEP       = 0.02        # transmitter difference for the CTLE's pad gain, V
CLOCK_HIGH      = 0.2         # held clock emf vcc - 0.2 +- 0.2 V, per side
PROBE_STEP      = 2e-3        # CTLE output step of the comparator levels, V
ACCEPT_REACH    = 10e-3       # a threshold this far beyond its levels is taken
ROUNDS          = 4
SETTLE_LONG     = 80e-9       # a level after a change of code, clock or input
SETTLE_SHORT    = 20e-9       # a level PROBE_STEP from the last
SEGMENT_EDGE    = 10e-9       # sources step this slowly, for the integrator
SEGMENT_STEP    = 5e-9        # transient step ceiling while levels hold
DRIFT_LIMIT     = 100e-6      # input-referred drift over a level's last quarter, V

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
CHECK_RAMP      = 3.2e-9      # sixteen decisions of a half
CHECK_SPAN      = 8e-3        # ramp each side of the DC threshold, V
CHECK_READ      = 0.7         # decision read this share of a UI after its edge

WINDOW_SPAN     = 12e-3       # clocked window each side of a held-clock threshold, CTLE output, V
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
# Comparator thresholds, clock held
# ------------------------------------------------------------------


def estimate(inputs, outputs):
    """Input at which a rising output crosses zero, from the line through
    the points, and how far beyond the points it lies (0 inside them).
    An output that does not rise from point to point, or a non-number,
    raises."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ValueError("estimate: two equal rows of two points or more are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("estimate: NaN or infinity in the points")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError("estimate: two points at one input")
    if np.any(np.diff(y) <= 0):
        raise ValueError(f"estimate: output {y.tolist()} does not rise with the input")
    slope, intercept = np.polyfit(x, y, 1)
    threshold = float(-intercept / slope)
    reach = max(x[0] - threshold, threshold - x[-1], 0.0)
    return threshold, float(reach), float(slope)


def placement(level, output, slope, gain):
    """Where to probe next for a threshold far from the points.

    A tracking comparator's output flattens like tanh away from its
    threshold, so a straight line from far off falls short. With the slope
    at the threshold (gain) and at the point (slope), a tanh through the
    point gives the distance. Only the next levels' place depends on it.
    """
    share = slope / gain
    if not 0 < share < 1:
        return level - output / gain
    amplitude = abs(output) / np.sqrt(1 - share)
    ratio = min(abs(output) / amplitude, 0.999)
    return level - np.sign(output) * np.arctanh(ratio) * amplitude / gain


def predict(places, k, code):
    """Threshold of comparator k at code 0 or 63: its own at code 32 plus
    the mean shift to that code of the comparators measured there, or
    failing that the shift to the other end, mirrored. None while nothing
    fits."""
    if (k, TRIM_START) not in places:
        return None
    mirrored = {0: (TRIM_TOP, -TRIM_START / (TRIM_TOP - TRIM_START)),
                TRIM_TOP: (0, -(TRIM_TOP - TRIM_START) / TRIM_START)}
    for source, scale in ((code, 1.0), mirrored[code]):
        shifts = [places[(j, source)] - places[(j, TRIM_START)] for j in range(len(NAMES))
                  if (j, source) in places and (j, TRIM_START) in places]
        if shifts:
            return places[(k, TRIM_START)] + scale * float(np.mean(shifts))
    return None


def plan_round(found, places, level):
    """Plans of the next round, one for each half and code with an open
    threshold, centred on where the thresholds are expected; one for each
    comparator where the two of a half lie far apart. Code 32 and the even
    half's code 0 start at the idle level, the other ends from
    predictions."""
    plans = []
    for code in MEASURED_CODES:
        for half, pair in HALVES.items():
            centres = []
            for k in pair:
                if (k, code) in found:
                    continue
                if (k, code) in places:
                    centre = places[(k, code)]
                elif code == TRIM_START or (code == 0 and half == "even"):
                    centre = level
                else:
                    centre = predict(places, k, code)
                if centre is not None:
                    centres.append((centre, k))
            if not centres:
                continue
            values = [centre for centre, _ in centres]
            groups = [centres] if max(values) - min(values) <= ACCEPT_REACH else [[c] for c in centres]
            for group in groups:
                plans.append({"half": half, "code": code, "comparators": [k for _, k in group],
                              "centre": float(np.mean([centre for centre, _ in group]))})
    return plans


def segments(settings, plans, level, gain):
    """Held levels of one half's plans, after a first level at the idle
    input and code 32, whose operating point converged for every sample:
    three levels a plan, PROBE_STEP apart about its centre, the first long
    enough to settle the pair's self-heating after the change of code or
    input. Targets at the CTLE output become transmitter differences
    through the CTLE's offset and gain."""
    half = plans[0]["half"]
    if any(plan["half"] != half for plan in plans):
        raise ValueError("segments: plans of both halves in one run")
    clock_p, clock_n = held_clock(settings, half)
    idle = {"vck_p": clock_p, "vck_n": clock_n, "vdifference": 0.0}
    for k in range(len(NAMES)):
        idle.update(bit_levels(settings, f"t{k}_", TRIM_START, 6))
    rows = [{"plan": None, "length": SETTLE_SHORT, "sources": idle}]
    for number, plan in enumerate(plans):
        sources = dict(idle)
        for k in HALVES[half]:
            sources.update(bit_levels(settings, f"t{k}_", plan["code"], 6))
        for step in (-1, 0, 1):
            difference = (plan["centre"] + step * PROBE_STEP - level) / gain
            rows.append({"plan": number, "length": SETTLE_LONG if step == -1 else SETTLE_SHORT,
                         "sources": dict(sources, vdifference=difference)})
    start = 0.0
    for row in rows:
        row["start"], row["end"] = start, start + row["length"]
        start = row["end"]
    return rows


def segment_deck(title, settings, body, rows, vectors, solver=SOLVER, step=SEGMENT_STEP):
    """Held-clock transient through the rows: every source steps at the
    start of a row and holds. The first row is the operating point."""
    names = list(rows[0]["sources"])
    waves = {name: [] for name in names}
    for row in rows:
        for name in names:
            value = row["sources"][name]
            if row["start"] > 0:
                waves[name].append((row["start"] + SEGMENT_EDGE, value))
            else:
                waves[name].append((0.0, value))
            waves[name].append((row["end"], value))
    lines = []
    for name in names:
        node = {"vdifference": "difference", "vck_p": "ck_emf_p", "vck_n": "ck_emf_n"}.get(name, name[1:])
        lines.append(f"{name} {node} 0 {measure.pwl_text(waves[name])}")
    replaced = {name[1:] for name in names if name.startswith("vt")}
    codes = [line for line in lane.code_sources(settings, MEASURE_BOOST, 0, (TRIM_START,) * 4,
                                                cal=1, force=1).splitlines()
             if line.split()[1] not in replaced]
    return "\n".join([
        f"* {title}",
        lane.includes(settings, lane=False),
        lane.supplies(settings),
        transmitter(settings, lines[names.index("vdifference")]),
        *[line for name, line in zip(names, lines) if name != "vdifference"],
        "Rck_p ck_emf_p ck_p 50",
        "Rck_n ck_emf_n ck_n 50",
        *codes,
        body,
        lane.start_up(settings, body, lane=False),
        lane.OPTIONS,
        HELD_METHOD,
        solver,
        ".control",
        "set num_threads=1",
        f"save {' '.join(vectors)}",
        f"tran 10p {rows[-1]['end']:g} 0 {step:g}",
        f"wrdata segments.dat {' '.join(vectors)}",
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


def read_levels(folder, name, rows, plans, level):
    """Each plan's comparators read from one run, as {(k, code):
    (threshold, reach, slope, middle level, output there)}; a level that
    still drifts, or a CTLE offset other than the CTLE deck's, raises."""
    vectors = CTLE_VECTORS + comparator_vectors()
    time, columns = measure.read_wrdata(folder / "segments.dat", vectors)
    (folder / "segments.dat").rename(folder / f"{name}.dat")
    output, _ = settled(time, columns["v(ctle_p)"] - columns["v(ctle_n)"], rows)
    if abs(output[0] - level) > DRAW_TOLERANCE:
        raise ValueError(f"CTLE offset {level * 1e3:.3f} mV alone and {output[0] * 1e3:.3f} mV in the "
                         "front end: the decks do not share their mismatch draws")
    results = {}
    for number, plan in enumerate(plans):
        picked = [i for i, row in enumerate(rows) if row["plan"] == number]
        for k in plan["comparators"]:
            plus, minus = lane.comparator_output(NAMES[k])
            decision, drift = settled(time, columns[plus] - columns[minus], rows)
            threshold, reach, slope = estimate(output[picked], decision[picked])
            worst_drift = np.max(np.abs(drift[picked])) / slope
            print(f"offset: {NAMES[k]} code {plan['code']}: {threshold * 1e3:.3f} mV, {reach * 1e3:.2f} mV "
                  f"beyond its levels, drifting {worst_drift * 1e6:.1f} uV at most", file=sys.stderr)
            if worst_drift > DRIFT_LIMIT:
                raise ValueError(f"{NAMES[k]} at trim code {plan['code']} still drifts "
                                 f"{worst_drift * 1e3:.3f} mV at the end of a level")
            results[(k, plan["code"])] = (threshold, reach, slope, output[picked[1]], decision[picked[1]])
    return results


def measure_thresholds(settings, level, gain):
    """Thresholds of every comparator at trim codes 32, 0 and 63, V.

    DC sweeps of the front end fell back to gmin stepping at nearly every
    point once a trim code or the held clock changed, and at times failed
    there, at several seconds a point. A held-clock transient through held
    levels reaches the same DC state at a fraction of that; it runs once a
    half, because it failed where the held clock changed side. Each level
    is read at its end, after the pair's self-heating has settled, and a
    level still drifting by more than DRIFT_LIMIT (input-referred) fails.
    A threshold is taken where it lies within ACCEPT_REACH of its three
    levels; otherwise the next round moves there. Each run's first level
    is the idle input, which checks the CTLE's draw.
    """
    folder = settings["folder"]
    body = lane.front_end(loads=FIRST_DEMUX)
    vectors = CTLE_VECTORS + comparator_vectors()
    found, places, gains = {}, {}, {}
    for round_number in range(ROUNDS):
        plans = plan_round(found, places, level)
        if not plans:
            break
        for half in HALVES:
            mine = sorted((plan for plan in plans if plan["half"] == half), key=lambda plan: plan["centre"])
            if not mine:
                continue
            name = f"thresholds{round_number}_{half}"
            for plan in mine:
                print(f"offset: {name} code {plan['code']} at {plan['centre'] * 1e3:.2f} mV for "
                      + " ".join(NAMES[k] for k in plan["comparators"]), file=sys.stderr)
            rows = segments(settings, mine, level, gain)
            title = f"offset: comparator thresholds, round {round_number}, {half} half tracking, cal on"
            lane.run_tries(folder, name, lambda tried: segment_deck(title, settings, body, rows, vectors, *tried),
                           HELD_SOLVERS, run=simulate)
            results = read_levels(folder, name, rows, mine, level)
            for key, (threshold, reach, slope, middle, decision) in results.items():
                if key[1] == TRIM_START:
                    gains.setdefault(key[0], slope)
                if reach <= ACCEPT_REACH:
                    found[key] = places[key] = threshold
                else:
                    places[key] = placement(middle, decision, slope, gains.get(key[0], max(gains.values())))
    missing = [(NAMES[k], code) for k in range(len(NAMES)) for code in MEASURED_CODES if (k, code) not in found]
    if missing:
        raise ValueError(f"thresholds not within {ACCEPT_REACH * 1e3:g} mV of their levels after "
                         f"{ROUNDS} rounds: {missing}")
    return np.array([[found[(k, code)] for code in MEASURED_CODES] for k in range(len(NAMES))])


# ------------------------------------------------------------------
# Trim walk of the logic
# ------------------------------------------------------------------


def trim_thresholds(middle, low, high):
    """Threshold at every trim code, straight between codes 0, 32 and 63."""
    codes = np.arange(TRIM_CODES)
    lower = middle + (low - middle) * (TRIM_START - codes) / TRIM_START
    upper = middle + (high - middle) * (codes - TRIM_START) / (TRIM_TOP - TRIM_START)
    return np.where(codes <= TRIM_START, lower, upper)


def walk(majority):
    """Trim code the offset state stores, whether it railed, codes visited.

    majority[code] is True where the share of ones reaches 50 %. As in the
    logic, the measurement at code 32 sets the direction (up without a
    majority), the walk moves one code a step, and the code kept is the
    lowest with a majority, or the rail reached without a crossing.
    """
    majority = [bool(value) for value in majority]
    if len(majority) != TRIM_CODES:
        raise ValueError(f"walk: {len(majority)} decisions, expected {TRIM_CODES}")
    code = TRIM_START
    visited = [code]
    step_up = not majority[code]
    while True:
        code += 1 if step_up else -1
        visited.append(code)
        crossed = majority[code] if step_up else not majority[code]
        if crossed:
            return (code if step_up else code + 1), False, visited
        if code == (TRIM_TOP if step_up else 0):
            return code, True, visited


def calibrate(thresholds, ctle_offsets):
    """The walk of every comparator at every boost code.

    thresholds[k] holds comparator k's threshold at codes 32, 0 and 63.
    With the input shorted the comparator sees the CTLE's offset, and
    decides 1 where that lies at or above its threshold. Per comparator and
    boost code it returns the stored code, the rail flag, the residual (the
    offset less the threshold at the stored code: what is left,
    input-referred, positive towards ones), the trim range and the
    headroom, in volts.

    The trim range is the DAC's reach on each side of code 32, its zero,
    the smaller side: code 0 must raise the threshold and code 63 lower
    it, so a reversed DAC has none. The headroom is what is left on each
    side of the stored code, the smaller side.
    """
    table = []
    for middle, low, high in np.asarray(thresholds, dtype=float):
        by_code = trim_thresholds(middle, low, high)
        reach = max(min(low - middle, middle - high), 0.0)
        rows = []
        for boost, level in enumerate(ctle_offsets):
            code, railed, _ = walk(level >= by_code)
            sides = (by_code[0] - by_code[code], by_code[code] - by_code[TRIM_TOP])
            rows.append({"boost": boost, "code": code, "railed": railed,
                         "residual": float(level - by_code[code]), "range": float(reach),
                         "headroom": float(max(min(sides), 0.0)),
                         "threshold": float(by_code[code])})
        table.append(rows)
    return table


def trim_steps(thresholds):
    """Input-referred offset that each trim code adds, V, positive towards
    ones: the threshold at code 32 less that at the code."""
    return np.array([middle - trim_thresholds(middle, low, high)
                     for middle, low, high in np.asarray(thresholds, dtype=float)])


def trim_table(settings):
    """Trim steps of the four comparators at every code, from the
    held-clock thresholds at codes 32, 0 and 63, and the CTLE's offset at
    every boost code with cal on, as the link model takes them."""
    ctle_offsets, gains = measure_ctle(settings)
    thresholds = measure_thresholds(settings, ctle_offsets[MEASURE_BOOST], gains[MEASURE_BOOST])
    return trim_steps(thresholds), ctle_offsets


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


def check_difference(low, high, ramp=CHECK_RAMP):
    """Transmitter difference of the check: held at the ramp's start from
    the operating point on, so that the comparator's pair starts at its
    thermal state near the threshold, then the ramp."""
    return [(0.0, low), (CHECK_START, low), (CHECK_START + ramp, high)]


def clocked_deck(title, settings, boost, trims, select, shape, vectors, solver=(SOLVER, False)):
    """Front end clocked at 5 GHz, cal on, both muxes forced to select,
    the transmitter difference along shape (time, V), to its last time.
    solver holds the options and whether the clock starts inverted."""
    options, inverted = solver
    body = lane.front_end(loads=FIRST_DEMUX)
    saved = " ".join(vectors)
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
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran 1p {shape[-1][0]:g} 0 {lane.STEP_LIMIT:g}",
        f"linearize {saved}",
        f"wrdata clocked.dat {saved}",
        ".endc",
        ".end",
        "",
    ])


# Solver options of a clocked deck, tried in turn: gmin stepping first
# (the held-level decks need it); direct Newton first, which converged
# where gmin stepping met a NaN in an HBT's thermal limiter (typical,
# sample 1); a tighter reltol, which ran through where the transient
# stopped on a too small timestep at the CTLE's cascode follower
# (typical, sample 2); and the clock started inverted, whose operating
# point holds the other half's comparators, which converged where every
# other try found none (typical, sample 7). Each entry holds the options
# and whether the clock starts inverted.
CLOCKED_SOLVERS = (("gmin", (SOLVER, False)), ("newton", ("", False)),
                   ("tight", (SOLVER + "\n" + lane.TIGHT, False)),
                   ("inverted", (SOLVER + "\n" + lane.TIGHT, True)))


def simulate_clocked(settings, name, deck_of):
    """A clocked deck with each of CLOCKED_SOLVERS in turn until one runs
    through; its table is kept as name.dat and every log is kept.
    deck_of(solver) gives the deck."""
    folder = settings["folder"]
    lane.run_tries(folder, name, deck_of, CLOCKED_SOLVERS, run=simulate)
    (folder / "clocked.dat").rename(folder / f"{name}.dat")
    return folder / f"{name}.dat"


def check_deck(settings, boost, trims, comparator, low, high, solver=(SOLVER, False), ramp=CHECK_RAMP):
    """Clocked check of one comparator at one boost code's stored trims."""
    select = 1 - (comparator & 1)     # force_sel 1 selects the +h1 comparator
    vectors = CHECK_VECTORS + list(lane.comparator_output(NAMES[comparator]))
    return clocked_deck("clocked check of one comparator at its stored trim, cal on", settings,
                        boost, trims, select, check_difference(low, high, ramp), vectors, solver)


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


def clocked_offsets(settings, held, level, gain):
    """Threshold of every comparator at trim code 32, clocked, V at the
    CTLE output.

    The held-clock thresholds leave out what the clocked comparator adds,
    which the logic's clocked walk trims. One clocked run a comparator
    ramps through a window about its held-clock threshold and reads where
    its decisions flip, to WINDOW_STEP. Each run starts from an operating
    point at its own window, because the pairs' self-heating (about 11 ns
    in ngspice) keeps the input's history: one run through the four
    windows in turn read up to 6 mV off for the later comparators. A
    window that does not flip is followed by the next one, and the two
    bracket the flip.
    """
    held = np.asarray(held, dtype=float)
    found = []
    for k, centre in enumerate(held):
        plus, minus = lane.comparator_output(NAMES[k])
        rising = lane.COMPARATORS[NAMES[k]]["edge"] == "rising"
        select = 1 - (k & 1)     # force_sel 1 selects the +h1 comparator
        vectors = CHECK_VECTORS + [plus, minus]
        bounds, flip = [-np.inf, np.inf], None
        for attempt in range(WINDOW_ROUNDS):
            shape, spans = windows([centre], level, gain)
            path = simulate_clocked(settings, f"window_{NAMES[k]}{attempt}", lambda solver: clocked_deck(
                "clocked threshold of one comparator at trim code 32, cal on", settings, MEASURE_BOOST,
                (TRIM_START,) * 4, select, shape, vectors, solver))
            time, columns = measure.read_wrdata(path, vectors)
            edges, decisions = sampled_decisions(time, columns["v(ck_p)"] - columns["v(ck_n)"],
                                                 columns[plus] - columns[minus], rising, *spans[0])
            points = np.array(shape)
            levels = level + gain * np.interp(edges, points[:, 0], points[:, 1])
            flip, _, side = bracket(levels, decisions, bounds, NAMES[k])
            if flip is not None:
                break
            centre += side * 2 * WINDOW_SPAN
            print(f"offset: {NAMES[k]} decided all {int(side < 0)} in its window, which moves",
                  file=sys.stderr)
        if flip is None:
            raise ValueError(f"clocked threshold of {NAMES[k]} not within "
                             f"{WINDOW_ROUNDS * 2 * WINDOW_SPAN * 1e3:g} mV of the held-clock one")
        print(f"offset: {NAMES[k]} clocked at code 32: {flip * 1e3:.3f} mV, held {held[k] * 1e3:.3f} mV",
              file=sys.stderr)
        found.append(flip)
    return np.array(found)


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


def check_span(centre, gain, side=0):
    """Transmitter difference at the ends of a check's ramp, and the ramp's
    time. side 0 gives CHECK_SPAN at the CTLE output each way about centre;
    side -1 starts the ramp 2 CHECK_SPAN lower and side +1 ends it 2
    CHECK_SPAN higher, over twice the time, so that every decision steps
    the input alike."""
    low, high = centre - CHECK_SPAN / gain, centre + CHECK_SPAN / gain
    if side < 0:
        low -= 2 * CHECK_SPAN / gain
    elif side > 0:
        high += 2 * CHECK_SPAN / gain
    return low, high, CHECK_RAMP * (1 if side == 0 else 2)


def clocked_check(settings, boost, trims, comparator, centre, gain):
    """Residual of one comparator from clocked decisions and the ramp's
    step there, both input-referred at the CTLE output, V.

    The residual is the transmitter difference at which the decisions
    flip, through the CTLE's DC gain and of opposite sign: what the idle
    input leaves. So taken it holds the comparators' kickback onto the
    CTLE output, as calibration sees it. The transmitter is read at the
    sampling edge, not the path's delay earlier: at the ramp's 5 mV/ns at
    the CTLE output, 40 ps of delay reads the residual 0.2 mV low.

    The comparators' self-heating (about 11 ns in ngspice) does not settle
    in the run, so its first decisions hold the operating point's state.
    One comparator decided 1 from the first decision of a ramp that
    started 3.2 mV below the flip that a run from 24 mV lower found, and
    0 all along a second run up to that start, so that the two bracketed
    a flip 3.2 mV below that one (slow, one mismatch sample). A ramp whose
    decisions do not flip is therefore followed by one run that starts
    2 CHECK_SPAN lower (or ends 2 CHECK_SPAN higher) and crosses the first
    ramp's range too.
    """
    plus, minus = lane.comparator_output(NAMES[comparator])
    rising = lane.COMPARATORS[NAMES[comparator]]["edge"] == "rising"
    side = 0
    for attempt in range(2):
        low, high, ramp = check_span(centre, gain, side)
        name = f"check{attempt}"
        path = simulate_clocked(settings, name, lambda solver: check_deck(
            settings, boost, trims, comparator, low, high, solver, ramp))
        time, columns = measure.read_wrdata(path, CHECK_VECTORS + [plus, minus])
        edges, decisions = sampled_decisions(time, columns["v(ck_p)"] - columns["v(ck_n)"],
                                             columns[plus] - columns[minus], rising,
                                             CHECK_START, CHECK_START + ramp)
        shape = np.array(check_difference(low, high, ramp))
        levels = np.interp(edges, shape[:, 0], shape[:, 1])
        flip, step = ramp_threshold(levels, decisions)
        if flip is not None:
            return -gain * flip, gain * step
        side = step
        print(f"offset: {name} decisions all {int(side < 0)}, the ramp is extended", file=sys.stderr)
    raise ValueError(f"check: {NAMES[comparator]} did not flip within {3 * CHECK_SPAN * 1e3:g} mV "
                     "of its predicted threshold")


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------


def figures(thresholds, ctle_offsets, table, check):
    """Printed figures as (name, value) pairs, millivolts where named so.

    check holds the clocked check's comparator, boost code, residual and
    ramp step; its residual stands for that comparator and code in place
    of the walk's.
    """
    thresholds = np.asarray(thresholds, dtype=float)
    residuals = np.array([[row["residual"] for row in rows] for rows in table])
    ranges = np.array([[row["range"] for row in rows] for rows in table])
    headrooms = np.array([[row["headroom"] for row in rows] for rows in table])
    rails = np.array([[row["railed"] for row in rows] for rows in table])
    comparator, boost = check["comparator"], check["boost"]
    model = residuals[comparator, boost]
    residuals[comparator, boost] = check["residual"]
    raw = -thresholds[:, 0]

    lines = [
        ("raw_mv", abs(raw[worst(raw)]) * 1e3),
        ("residual_mv", abs(residuals.ravel()[worst(residuals.ravel())]) * 1e3),
        ("trim_range_mv", ranges.min() * 1e3),
        ("trim_headroom_mv", headrooms.min() * 1e3),
        ("rails", int(rails.sum())),
        ("worst_comparator", comparator),
        ("worst_boost", boost),
        ("worst_code", table[comparator][boost]["code"]),
        ("check_residual_mv", check["residual"] * 1e3),
        ("check_model_residual_mv", model * 1e3),
        ("check_step_mv", check["step"] * 1e3),
        ("ctle_offset_low_mv", min(ctle_offsets) * 1e3),
        ("ctle_offset_high_mv", max(ctle_offsets) * 1e3),
    ]
    for k, name in enumerate(NAMES):
        mine = worst(residuals[k])
        lines += [
            (f"raw_{name}_mv", raw[k] * 1e3),
            (f"trim_shift_0_{name}_mv", (thresholds[k, 0] - thresholds[k, 1]) * 1e3),
            (f"trim_shift_63_{name}_mv", (thresholds[k, 0] - thresholds[k, 2]) * 1e3),
            (f"residual_{name}_mv", residuals[k, mine] * 1e3),
            (f"residual_boost_{name}", mine),
            (f"code_{name}", table[k][mine]["code"]),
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
    held = measure_thresholds(settings, level, gain)
    clocked = clocked_offsets(settings, held[:, 0], level, gain)
    thresholds = held + (clocked - held[:, 0])[:, None]
    table = calibrate(thresholds, ctle_offsets)

    residuals = np.array([[row["residual"] for row in rows] for rows in table])
    comparator, boost = divmod(worst(residuals.ravel()), BOOST_CODES)
    trims = tuple(rows[boost]["code"] for rows in table)
    centre = (table[comparator][boost]["threshold"] - ctle_offsets[boost]) / gains[boost]
    residual, step = clocked_check(settings, boost, trims, comparator, centre, gains[boost])
    check = {"comparator": comparator, "boost": boost, "residual": residual, "step": step}

    for name, value in figures(thresholds, ctle_offsets, table, check):
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    for k, name in enumerate(NAMES):
        print(f"latch_shift_{name}_mv = {(clocked[k] - held[k, 0]) * 1e3:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"offset: ngspice took {usage.ru_utime + usage.ru_stime:.1f} CPU s in all", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"offset: {error}") from None
