# ------------------------------------------------------------------
# loop.py: critical loop and decisions of the DFE slice
# ------------------------------------------------------------------
"""Loop bench: both dfe_half instances wired as in the lane.

The clock comes through clock_rx from 50 ohm sources, and the data from
a 50 ohm source a side onto the CTLE output net. Each bit is centred on
its half's sampling instant, which a step deck measures against the
clock crossing at the dfe_half pins that decides it, and its level is set
against the threshold that each run first finds with the clock held.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockrun  # noqa: E402
from blockrun import BenchError  # noqa: E402
import comparators  # noqa: E402
import decks  # noqa: E402
import lanemeasure  # noqa: E402

# ------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------

UNIT_INTERVAL   = 100e-12
CLOCK_PERIOD    = 2 * UNIT_INTERVAL
CLOCK_SWING     = 0.8         # Vpp per side behind 50 ohm
CLOCK_EDGE      = 25e-12
INPUT_COMMON    = 0.155       # CTLE output common mode below vcc
H1_CODE         = 16
TRIM            = 32
OVERDRIVE       = 20e-3       # every decision's input beyond its selected threshold
DATA_EDGE       = 30e-12      # data transitions, 0 to 100 %
EXCURSION_LEAD  = 70e-12      # loop segments: excursion before the driving edge
EXCURSION_TAIL  = 15e-12      # and after it
EXCURSION_EDGE  = 20e-12
FIRST_BIT       = 1e-9        # bench clock edge of bit 0
RECEIVER_DELAY  = 12e-12      # clock_rx, bench pins to the dfe_half pins, about
PATTERN_BITS    = 48
LOOP_BITS       = 16          # bits of each loop segment
SKIP_BITS       = 2           # decided before the slice has a history
READ            = 150e-12     # a half's latch read this long after its clock edge
CENTRING        = 25e-12      # largest distance of a clock edge from its bit's centre
SWEEP_SPAN      = 0.12        # held-clock sweep each way, V
SWEEP_STEP      = 4e-3
PRBS_SEED       = 0x7F
# The drawn even +h1 comparator at typical needs its data step more than
# 37 ps before its clock edge, so the sweep starts at -72 ps.
STEP_OFFSETS    = np.arange(-72e-12, 16e-12, 4e-12)   # data step against a decision's clock edge
STEP_BLOCK      = 4 * UNIT_INTERVAL
STEP_LEVEL      = 0.1         # data each way in the step deck, V
COMPARATOR_READ = 70e-12      # a comparator's decision read this long after its clock edge

LEVELS          = ["slicer", "dfe_half"]

# Comparator nets inside a dfe_half instance, and the sign of their thresholds.
COMPARATORS = {
    "even_plus":  ("xeven", "plus", 1),
    "even_minus": ("xeven", "minus", -1),
    "odd_plus":   ("xodd", "plus", 1),
    "odd_minus":  ("xodd", "minus", -1),
}

# ------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------


def circuit():
    """Bias, clock receiver, both DFE halves as in the lane, and their loads.

    Each latch output drives two CML latch inputs, one transparent and one
    holding, as the first demux level does. Four latches more load the
    5 GHz clock as the divider, phase and delay latches of the lane do.
    """
    h = " ".join(f"h{bit}" for bit in range(6))
    trims = " ".join(f"t{bit}" for bit in range(6))
    lines = [
        "Xbias     iref nbias vcc vdd 0 bias",
        "Xclock    ck_p ck_n clk_p clk_n nbias vcc 0 clock_rx",
        "Cw_clk_p  clk_p 0 50f",
        "Cw_clk_n  clk_n 0 50f",
        "Cw_ctle_p ctle_p 0 20f",
        "Cw_ctle_n ctle_n 0 20f",
        f"Xeven     ctle_p ctle_n clk_p clk_n {h} {trims} {trims}",
        "+         0 0 odd_s_p odd_s_n even_p even_n even_s_p even_s_n nbias vcc vdd 0 dfe_half",
        f"Xodd      ctle_p ctle_n clk_n clk_p {h} {trims} {trims}",
        "+         0 0 even_s_p even_s_n odd_p odd_n odd_s_p odd_s_n nbias vcc vdd 0 dfe_half",
    ]
    for half in ("even", "odd"):
        lines += [
            f"X{half}_early {half}_p {half}_n hold_high hold_low {half}_e_p {half}_e_n {half}_es_p {half}_es_n"
            " nbias vcc 0 cml_latch",
            f"X{half}_late  {half}_p {half}_n hold_low hold_high {half}_l_p {half}_l_n {half}_ls_p {half}_ls_n"
            " nbias vcc 0 cml_latch",
            f"Cd_{half}_p {half}_p 0 5f",
            f"Cd_{half}_n {half}_n 0 5f",
        ]
    for index in range(4):
        lines.append(f"Xclock_load{index} data_high data_low clk_p clk_n cl{index}_p cl{index}_n"
                     f" cl{index}_s_p cl{index}_s_n nbias vcc 0 cml_latch")
    return "\n".join(lines)


def fixed_sources(settings):
    """Supplies, bias, codes, the held levels of the loads and the data source's resistors."""
    vdd, vcc = settings["vdd"], settings["vcc"]
    lines = decks.supplies(settings, termination=False).splitlines()
    lines += [f"Vcommon common 0 {vcc - INPUT_COMMON:g}",
              "Edata_p data_src_p common data 0 0.5",
              "Edata_n data_src_n common data 0 -0.5",
              "Rdata_p data_src_p ctle_p 50",
              "Rdata_n data_src_n ctle_n 50",
              "Rck_p ck_emf_p ck_p 50",
              "Rck_n ck_emf_n ck_n 50",
              f"Vhold_high hold_high 0 {vcc - 0.95:g}",
              f"Vhold_low hold_low 0 {vcc - 1.2:g}",
              f"Vdata_high data_high 0 {vcc:g}",
              f"Vdata_low data_low 0 {vcc - 0.25:g}"]
    levels = decks.code_levels("h", H1_CODE, 6, vdd)
    levels.update(decks.code_levels("t", TRIM, 6, vdd))
    lines += [f"V{name} {name} 0 {level:g}" for name, level in levels.items()]
    return "\n".join(lines)


def deck(settings, name, sources, control, options=""):
    body = circuit()
    return "\n".join([
        f"* {name}: critical loop and decisions of the DFE slice",
        decks.includes(settings, LEVELS),
        fixed_sources(settings),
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


def outputs(name):
    instance, sign, _ = COMPARATORS[name]
    return f"v({instance}.{sign}_p)", f"v({instance}.{sign}_n)"


# ------------------------------------------------------------------
# Thresholds with the clock held
# ------------------------------------------------------------------

HELD_VECTORS = ["v(ctle_p)", "v(ctle_n)"] + [node for name in ("even_plus", "even_minus") for node in outputs(name)]


def held_deck(settings):
    """The data swept with the clock held so that the even half tracks.

    Its operating point goes straight to gmin stepping, where the direct
    Newton attempt fails on these latches.
    """
    common = settings["vcc"] - 0.2
    sources = "\n".join(["Vdata data 0 0",
                         f"Vck_p ck_emf_p 0 {common + CLOCK_SWING / 2:g}",
                         f"Vck_n ck_emf_n 0 {common - CLOCK_SWING / 2:g}"])
    control = "\n".join([f"dc vdata {-SWEEP_SPAN:g} {SWEEP_SPAN:g} {SWEEP_STEP:g}",
                         f"wrdata held.dat {' '.join(HELD_VECTORS)}"])
    return deck(settings, "held", sources, control, ".options noopiter")


def held_threshold(settings):
    """Mean magnitude of the even comparators' thresholds at H1_CODE, at the CTLE output net.

    The levels of the data need it only to place each bit OVERDRIVE from
    its threshold, and the odd half shares the code.
    """
    blockrun.run_ngspice(settings["folder"], "held", held_deck(settings))
    columns = blockrun.read_table(settings["folder"] / "held.dat", HELD_VECTORS)
    inputs = columns["v(ctle_p)"] - columns["v(ctle_n)"]
    found = []
    for name in ("even_plus", "even_minus"):
        plus, minus = outputs(name)
        found.append(COMPARATORS[name][2] * comparators.rising_crossing(inputs, columns[plus] - columns[minus]))
    if min(found) <= OVERDRIVE:
        raise BenchError(f"a threshold at code {H1_CODE} lies within {OVERDRIVE * 1e3:g} mV of zero")
    return float(np.mean(found))


# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------


def pattern_levels(bits, threshold, overdrive):
    """Input of every bit: overdrive times its own sign plus threshold times the last one's.

    A bit after a transition then lies overdrive inside the thresholds,
    and every bit is overdrive beyond the threshold that the last bit
    selects. The first bit takes its own sign as the last one's.
    """
    signs = 2 * np.asarray(bits, dtype=int) - 1
    previous = np.concatenate(([signs[0]], signs[:-1]))
    return overdrive * signs + threshold * previous


def stimulus(threshold, leads=(0.0, 0.0)):
    """Data PWL points, the intended bits, each bit's nominal clock edge, and the loop segments.

    The pattern's bits come first, each at pattern_levels. Then two loop
    segments, the even half driving in one and the odd half in the other:
    the driving half's bits are excursions that alternate in sign,
    threshold + OVERDRIVE beyond zero around its clock edges only, and the
    input rests at zero between them, so that the other half's comparators
    sit on either side of zero and its mux output changes only through its
    select. A resting bit opens each segment. Each bit is centred
    leads[k % 2] after its nominal clock edge at the dfe_half pins: its
    half's sampling instant there. Returns (points, bits, edges, segments),
    a segment being (first bit, bit count, driving parity).
    """
    pattern = lanemeasure.prbs7(PATTERN_BITS, PRBS_SEED).astype(int)
    levels = pattern_levels(pattern, threshold, OVERDRIVE)
    segments = []
    first = PATTERN_BITS
    for _ in range(2):
        segments.append((first, LOOP_BITS, (first + 1) % 2))
        first += LOOP_BITS + (1 if LOOP_BITS % 2 == 0 else 0)
    total = first
    edges = FIRST_BIT + RECEIVER_DELAY + np.arange(total) * UNIT_INTERVAL
    centres = edges + np.where(np.arange(total) % 2 == 0, leads[0], leads[1])
    half_edge = DATA_EDGE / 2
    points = [(0.0, levels[0])]
    for k in range(1, PATTERN_BITS):
        if levels[k] != levels[k - 1]:
            boundary = centres[k] - UNIT_INTERVAL / 2
            points += [(boundary - half_edge, levels[k - 1]), (boundary + half_edge, levels[k])]
    rest = centres[PATTERN_BITS] - UNIT_INTERVAL / 2
    points += [(rest - half_edge, levels[-1]), (rest + half_edge, 0.0)]
    bits = list(pattern)
    driving = {k: parity for first_bit, count, parity in segments
               for k in range(first_bit, first_bit + count) if k % 2 == parity}
    excursion = threshold + OVERDRIVE
    sign = 1
    for k in range(PATTERN_BITS, total):
        if k in driving:
            centre = centres[k]
            points += [(centre - EXCURSION_LEAD - EXCURSION_EDGE, 0.0),
                       (centre - EXCURSION_LEAD, sign * excursion),
                       (centre + EXCURSION_TAIL, sign * excursion),
                       (centre + EXCURSION_TAIL + EXCURSION_EDGE, 0.0)]
            bits.append(1 if sign > 0 else 0)
            sign = -sign
        else:
            bits.append(1 - bits[-1])
    points.append((centres[-1] + UNIT_INTERVAL, 0.0))
    return points, bits, edges, segments


def clock_sources(settings):
    """5 GHz clock behind 50 ohm a side; ck_p falls through its crossing at
    FIRST_BIT, where the even half decides bit 0."""
    width = UNIT_INTERVAL - CLOCK_EDGE
    rise = CLOCK_EDGE + width + CLOCK_EDGE / 2
    begin = FIRST_BIT - rise - np.floor((FIRST_BIT - rise) / CLOCK_PERIOD) * CLOCK_PERIOD
    return decks.clock_pulses(settings["vcc"] - 0.2, CLOCK_SWING / 2, begin, CLOCK_EDGE, width, CLOCK_PERIOD)


def data_deck(settings, threshold, leads, options=""):
    points, _, centres, _ = stimulus(threshold, leads)
    sources = [f"Vdata data 0 {lanemeasure.pwl_text(points)}", *clock_sources(settings)]
    vectors = ["v(clk_p)", "v(clk_n)", "v(even_p)", "v(even_n)", "v(odd_p)", "v(odd_n)",
               "v(xeven.y_p)", "v(xeven.y_n)", "v(xodd.y_p)", "v(xodd.y_n)"]
    stop = centres[-1] + 2 * CLOCK_PERIOD
    control = "\n".join([
        f"save {' '.join(vectors)}",
        f"tran 0.5p {stop:g} 0 4p",
        f"linearize {' '.join(vectors)}",
        f"wrdata data.dat {' '.join(vectors)}",
    ])
    return deck(settings, "data", "\n".join(sources), control, options), vectors


# Solver options of the data deck, tried in turn. At slow on the comparator
# with its neutralised track pair, direct Newton left the operating point
# where dynamic and true gmin stepping and source stepping all failed;
# gmin stepping from the start ran through (extracted comparator and mux,
# hand run on commit ecc857e).
DATA_SOLVERS = (("plain", ""), ("gmin", blockrun.NOOPITER))


def run_data(settings, threshold, leads):
    """Data deck with each of DATA_SOLVERS in turn until one runs through;
    the table is data.dat whichever ran. Returns its vectors."""
    blockrun.run_tries(settings["folder"], "data", lambda options: data_deck(settings, threshold, leads, options)[0],
                       DATA_SOLVERS, blockrun.run_ngspice)
    return data_deck(settings, threshold, leads)[1]


# ------------------------------------------------------------------
# Sampling instants
# ------------------------------------------------------------------


def step_stimulus():
    """Data steps swept across the decision edges.

    In block j the data steps up STEP_OFFSETS[j] after an even bit's
    nominal clock edge and down by the same offset after the next, odd,
    one. Returns the PWL points, the nominal even edges and the stop time.
    """
    first = FIRST_BIT + RECEIVER_DELAY + 2 * STEP_BLOCK
    half_edge = DATA_EDGE / 2
    points, edges = [(0.0, -STEP_LEVEL)], []
    for block, offset in enumerate(STEP_OFFSETS):
        edge = first + block * STEP_BLOCK
        up, down = edge + offset, edge + UNIT_INTERVAL + offset
        points += [(up - half_edge, -STEP_LEVEL), (up + half_edge, STEP_LEVEL),
                   (down - half_edge, STEP_LEVEL), (down + half_edge, -STEP_LEVEL)]
        edges.append(edge)
    return points, np.array(edges), edges[-1] + STEP_BLOCK


STEP_VECTORS = ["v(clk_p)", "v(clk_n)", "v(ctle_p)", "v(ctle_n)"] + [node for name in COMPARATORS
                                                                      for node in outputs(name)]


def step_deck(settings):
    points, _, stop = step_stimulus()
    sources = [f"Vdata data 0 {lanemeasure.pwl_text(points)}", *clock_sources(settings)]
    control = "\n".join([
        f"save {' '.join(STEP_VECTORS)}",
        f"tran 0.5p {stop:g} 0 4p",
        f"linearize {' '.join(STEP_VECTORS)}",
        f"wrdata steps.dat {' '.join(STEP_VECTORS)}",
    ])
    return deck(settings, "steps", "\n".join(sources), control)


def sampling_instants(time, columns, threshold):
    """Each comparator's sampling instant against its clock crossing at
    the dfe_half pins: the arrival of a data step at its threshold, on
    the CTLE output net, at which its decision flips. The even ones see
    rising steps after falling crossings, the odd ones falling steps after
    rising crossings."""
    _, nominal, _ = step_stimulus()
    clock = columns["v(clk_p)"] - columns["v(clk_n)"]
    data = columns["v(ctle_p)"] - columns["v(ctle_n)"]
    instants = {}
    for name, (instance, _, sign) in COMPARATORS.items():
        odd = instance == "xodd"
        edges = crossings(time, clock, 1 if odd else -1)
        arrivals = crossings(time, data - sign * threshold, -1 if odd else 1)
        plus, minus = outputs(name)
        decision = columns[plus] - columns[minus]
        steps, decided = [], []
        for expected in nominal + (UNIT_INTERVAL if odd else 0.0):
            edge = edges[np.argmin(np.abs(edges - expected))]
            near = arrivals[np.abs(arrivals - expected) < 0.8 * UNIT_INTERVAL]
            if abs(edge - expected) > CENTRING or near.size != 1:
                raise BenchError(f"{name}: no single step or clock edge near {expected * 1e12:.1f} ps")
            steps.append(near[0] - edge)
            decided.append(1 if np.interp(edge + COMPARATOR_READ, time, decision) > 0 else 0)
        try:
            instants[name] = lanemeasure.sampling_instant(steps, decided, new_value=0 if odd else 1)
        except ValueError as error:
            raise BenchError(f"{name}: {error}") from None
    return instants


def measure_leads(settings, threshold):
    """Sampling instant of each half, the mean of its two comparators'."""
    blockrun.run_ngspice(settings["folder"], "steps", step_deck(settings))
    columns = blockrun.read_table(settings["folder"] / "steps.dat", STEP_VECTORS)
    instants = sampling_instants(columns["scale"], columns, threshold)
    leads = tuple(float(np.mean([instants[f"{half}_{sign}"] for sign in ("plus", "minus")]))
                  for half in ("even", "odd"))
    return leads, instants


# ------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------


def crossings(time, wave, direction=0):
    """Times at which wave crosses zero (1 rising, -1 falling, 0 either), interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size != wave.size or time.size < 2:
        raise BenchError("a waveform needs two or more points on its time axis")
    if not np.all(np.isfinite(wave)) or np.any(np.diff(time) <= 0):
        raise BenchError("a waveform holds NaN or its time does not rise")
    rising = (wave[:-1] < 0) & (wave[1:] >= 0)
    falling = (wave[:-1] > 0) & (wave[1:] <= 0)
    chosen = {1: rising, -1: falling, 0: rising | falling}[direction]
    index = np.nonzero(chosen)[0]
    return time[index] - wave[index] * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def bit_edges(time, clock, centres):
    """The clock edge at the dfe_half pins that decides each bit.

    Even bits are decided where clk_p - clk_n falls and odd bits where it
    rises. Each edge must lie within CENTRING of its bit's nominal centre,
    or the bit would not be sampled where the bench placed it.
    """
    edges = []
    falling, rising = crossings(time, clock, -1), crossings(time, clock, 1)
    for k, centre in enumerate(centres):
        candidates = falling if k % 2 == 0 else rising
        near = candidates[np.abs(candidates - centre) < CENTRING]
        if near.size != 1:
            raise BenchError(f"bit {k}: {near.size} clock edges within {CENTRING * 1e12:g} ps of its centre")
        edges.append(near[0])
    return np.array(edges)


def decisions(time, waves, edges, read):
    """Each bit as its half's latch holds it, read after its clock edge."""
    found = []
    for k, edge in enumerate(edges):
        wave = waves["even"] if k % 2 == 0 else waves["odd"]
        found.append(1 if np.interp(edge + read, time, wave) > 0 else 0)
    return np.array(found)


def decision_errors(decided, intended, skip):
    """Decided bits that differ from the intended ones, after skip, and the count compared."""
    decided = np.asarray(decided)
    intended = np.asarray(intended)
    if decided.shape != intended.shape or decided.size <= skip:
        raise BenchError("decided and intended bits differ in number, or none are left to compare")
    return int(np.count_nonzero(decided[skip:] != intended[skip:])), int(decided.size - skip)


def loop_delays(time, mux_outputs, edges, segments, intended):
    """From each driving edge to the other half's mux output crossing, through its select.

    In a loop segment only the select moves the other half's mux output,
    and it changes on every driving bit after the first, so exactly one
    crossing must follow each such edge within one clock period.
    """
    delays = []
    for first, count, parity in segments:
        driving = [k for k in range(first, first + count) if k % 2 == parity]
        for k in driving[1:]:
            if intended[k] == intended[k - 2]:
                raise BenchError(f"bit {k} does not change the select of its loop segment")
            other = mux_outputs["odd"] if parity == 0 else mux_outputs["even"]
            found = crossings(time, other)
            inside = found[(found > edges[k]) & (found < edges[k] + CLOCK_PERIOD)]
            if inside.size != 1:
                raise BenchError(f"bit {k}: {inside.size} mux output crossings after its edge, one expected")
            delays.append(inside[0] - edges[k])
    if not delays:
        raise BenchError("no loop edge measured")
    return np.array(delays)


def main():
    try:
        settings = blockrun.corner()
        settings["folder"].mkdir(parents=True, exist_ok=True)
        blockrun.write_spiceinit(settings["folder"])
        threshold = held_threshold(settings)
        leads, instants = measure_leads(settings, threshold)
        vectors = run_data(settings, threshold, leads)
        columns = blockrun.read_table(settings["folder"] / "data.dat", vectors)
        time = columns["scale"]
        _, intended, centres, segments = stimulus(threshold, leads)
        edges = bit_edges(time, columns["v(clk_p)"] - columns["v(clk_n)"], centres)
        latches = {half: columns[f"v({half}_p)"] - columns[f"v({half}_n)"] for half in ("even", "odd")}
        muxes = {half: columns[f"v(x{half}.y_p)"] - columns[f"v(x{half}.y_n)"] for half in ("even", "odd")}
        decided = decisions(time, latches, edges, READ)
        errors, compared = decision_errors(decided, intended, SKIP_BITS)
        pattern_errors, _ = decision_errors(decided[:PATTERN_BITS], intended[:PATTERN_BITS], SKIP_BITS)
        delays = loop_delays(time, muxes, edges, segments, intended)
    except BenchError as error:
        raise SystemExit(f"loop: {error}")

    print(f"delay_ps = {delays.max() * 1e12:.2f}")
    print(f"delay_min_ps = {delays.min() * 1e12:.2f}")
    print(f"loop_edges = {delays.size}")
    print(f"decision_errors = {errors}")
    print(f"pattern_errors = {pattern_errors}")
    print(f"bits_compared = {compared}")
    print(f"threshold_mv = {threshold * 1e3:.2f}")
    print(f"sampling_offset_ps = {np.max(np.abs(edges - centres)) * 1e12:.2f}")
    print(f"sampling_lead_even_ps = {leads[0] * 1e12:.2f}")
    print(f"sampling_lead_odd_ps = {leads[1] * 1e12:.2f}")
    for name, instant in instants.items():
        print(f"sampling_instant_{name}_ps = {instant * 1e12:.2f}")


if __name__ == "__main__":
    main()
