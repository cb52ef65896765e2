# ------------------------------------------------------------------
# instants.py: sampling instants of the lane's comparators
# ------------------------------------------------------------------
"""Sampling instant of each comparator of the lane's front end.

Data steps swept across the sampling edges reach the comparators through
term and CTLE; the step at which a decision flips, against the clock
crossing at the pins, is the comparator's sampling instant.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockrun  # noqa: E402
from blockrun import BenchError  # noqa: E402
import decks  # noqa: E402
import lanemeasure as measure  # noqa: E402

# ------------------------------------------------------------------
# Step deck
# ------------------------------------------------------------------

# The drawn comparator at slow and slow_cold needs its data step more
# than 28 ps before the clock crossing at the pins, past the schematic's
# sweep, so the sweep starts at -52 ps.
STEP_OFFSETS    = np.arange(-52e-12, 32e-12, 4e-12)
BLOCK           = 4 * decks.UNIT_INTERVAL


def step_pattern(settings, phase):
    """Data steps swept across the sampling edges.

    In block j the pad steps up at the j-th offset after a falling clock
    crossing, where the even comparators sample, and down by the same
    offset after the next rising crossing, where the odd ones do. Returns
    both sides' PWL points, the nominal falling crossings and the stop time.
    """
    # The instant is the receiver's and is measured with the bench
    # transmitter's own swing. A weaker far end set for a sensitivity run
    # reaches the pulses and the lane deck only: at 100 mVppd the step at
    # the pad no longer crosses the -h1 threshold at the bench's code.
    half_swing = decks.TX_SWING / 4
    common = settings["vcc"] - 0.4
    first_falling = decks.START_UP + phase + decks.CLOCK_EDGE / 2 + decks.UNIT_INTERVAL
    times, levels, edges = [0.0], [-1.0], []
    for block, offset in enumerate(STEP_OFFSETS):
        edge = first_falling + (block + 2) * BLOCK
        up = edge + offset
        down = up + decks.UNIT_INTERVAL
        times += [up - decks.EDGE / 2, up + decks.EDGE / 2, down - decks.EDGE / 2, down + decks.EDGE / 2]
        levels += [-1.0, 1.0, 1.0, -1.0]
        edges.append(edge)
    stop = edges[-1] + BLOCK
    plus = [(t, common + half_swing * level) for t, level in zip(times, levels)]
    minus = [(t, common - half_swing * level) for t, level in zip(times, levels)]
    return plus, minus, np.array(edges), stop


def instants_deck(settings, phase, options=""):
    plus, minus, _, stop = step_pattern(settings, phase)
    outputs = [node for name in decks.COMPARATORS for node in decks.comparator_output(name)]
    vectors = " ".join(["v(ctle_p)", "v(ctle_n)", "v(ck_p)", "v(ck_n)"] + outputs)
    return "\n".join([
        "* instants: comparator sampling instants against the clock pins",
        decks.includes(settings, decks.FRONT_LEVELS),
        decks.supplies(settings),
        f"Vtx_p tx_emf_p 0 {measure.pwl_text(plus)}",
        f"Vtx_n tx_emf_n 0 {measure.pwl_text(minus)}",
        "Rtx_p tx_emf_p rx_p 50",
        "Rtx_n tx_emf_n rx_n 50",
        decks.clock(settings, phase),
        decks.code_sources(settings, decks.BOOST, decks.H1_CODE, decks.TRIMS),
        decks.front_end(),
        decks.start_up(settings, decks.front_end(), decks.FRONT_LEVELS),
        blockrun.OPTIONS,
        options,
        ".control",
        "set num_threads=1",
        f"save {vectors}",
        f"tran 1p {stop:g} 0 {decks.STEP_LIMIT:g}",
        f"linearize {vectors}",
        f"wrdata instants.dat {vectors}",
        ".endc",
        ".end",
        "",
    ])


# ------------------------------------------------------------------
# Instants
# ------------------------------------------------------------------

# Solver options of the step deck, tried in turn: the step deck of five
# typical mismatch samples stopped on a too small timestep at the CTLE's
# cascode follower; at reltol 1e-4 it runs.
INSTANTS_SOLVERS = (("default", ""), ("tight", blockrun.TIGHT))


def measure_instants(settings, phase, thresholds):
    """Sampling instant of each comparator, seconds after its pin crossing.

    Even comparators see rising steps and odd ones falling steps, so an
    early step is caught as a 1 by the even ones and as a 0 by the odd ones.
    """
    folder = settings["folder"]
    blockrun.run_tries(folder, "instants", lambda options: instants_deck(settings, phase, options),
                       INSTANTS_SOLVERS, blockrun.run_resumable)
    outputs = [node for name in decks.COMPARATORS for node in decks.comparator_output(name)]
    names = ["v(ctle_p)", "v(ctle_n)", "v(ck_p)", "v(ck_n)"] + outputs
    time, columns = measure.read_wrdata(folder / "instants.dat", names)
    ctle = columns["v(ctle_p)"] - columns["v(ctle_n)"]
    pins = columns["v(ck_p)"] - columns["v(ck_n)"]
    _, _, falling, _ = step_pattern(settings, phase)

    instants = {}
    for name, comparator in decks.COMPARATORS.items():
        rising = comparator["edge"] == "rising"
        nominal = falling + (decks.UNIT_INTERVAL if rising else 0.0)
        edges = decks.crossings(time, pins, 0.0, rising)
        arrivals = decks.crossings(time, ctle, thresholds[name], not rising)
        plus, minus = decks.comparator_output(name)
        decision_wave = columns[plus] - columns[minus]
        step_times, decisions = [], []
        for expected in nominal:
            edge = edges[np.argmin(np.abs(edges - expected))]
            near = arrivals[(arrivals > expected - 0.8 * decks.UNIT_INTERVAL)
                            & (arrivals < expected + 0.8 * decks.UNIT_INTERVAL)]
            if near.size != 1:
                raise BenchError(f"{near.size} steps reached {name} near {expected:.4g} s")
            decision = np.interp(edge + 0.7 * decks.UNIT_INTERVAL, time, decision_wave)
            step_times.append(near[0] - edge)
            decisions.append(1 if decision > 0 else 0)
        instants[name] = measure.sampling_instant(step_times, decisions, new_value=0 if rising else 1)
    return instants
