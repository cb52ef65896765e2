# ------------------------------------------------------------------
# pulses.py: pulse responses of the lane's front end for the model
# ------------------------------------------------------------------
"""Pulse responses of the far end, channel, term and CTLE at every boost code.

The pulse responses come from AC sweeps of the transmitter, channel, term
and ctle into the comparators of both DFE halves, the same front end as
the lane's, with the clock held.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import blockrun  # noqa: E402
import decks  # noqa: E402
import lanemeasure as measure  # noqa: E402
from model import blocks as model_blocks  # noqa: E402

BOOST_CODES     = 16
SWEEP_START     = 60e6        # under 1 / (4 delay) for the 3.2 ns channel and the lane
SWEEP_STOP      = 40e9        # about 1 / edge
SWEEP_POINTS    = 667
COARSE_PER_DECADE = 20
REFERENCE       = 8           # boost code of the fine sweep
MEASURED        = [0, 1, 2, 4, 8, 15]   # the slices one by one, and a check
CHECK           = 15
PULSE_STEP      = 1e-12       # time step of the pulses


# ------------------------------------------------------------------
# Pulse responses
# ------------------------------------------------------------------

def boost_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def sweep_control(codes, vdd, reference):
    """Control block: AC sweeps at each code, each from its own operating
    point.

    The boost sources are altered in place. Every code gets a coarse
    logarithmic sweep; the reference code also gets the fine linear sweep
    that resolves the channel's delay.
    """
    lines = [".control", "set num_threads=1"]
    for code in codes:
        lines += [f"alter @vboost{bit}[dc] = {level * vdd:g}" for bit, level in enumerate(boost_bits(code))]
        sweeps = [("coarse", f"ac dec {COARSE_PER_DECADE} {SWEEP_START:g} {SWEEP_STOP:g}")]
        if code == reference:
            sweeps.append(("fine", f"ac lin {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g}"))
        for name, sweep in sweeps:
            lines += [
                sweep,
                "let response = v(ctle_p) - v(ctle_n)",
                "let response_real = real(response)",
                "let response_imag = imag(response)",
                f"wrdata {name}_{code}.dat response_real response_imag",
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pulse_deck(settings, codes=range(BOOST_CODES), reference=REFERENCE, options=None, swapped=False):
    """AC sweeps from the transmitter emf to the comparator inputs.

    The front end is the lane's. The boost code lines of its code sources
    give way to parameters that the control block steps.
    """
    common = settings["vcc"] - 0.4
    high, low = settings["vcc"], settings["vcc"] - 0.4
    vdd = settings["vdd"]
    sources = [line for line in decks.code_sources(settings, 0, decks.H1_CODE, decks.TRIMS).splitlines()
               if not line.startswith("Vboost")]
    # The first demux loads neither the CTLE nor the comparators' inputs;
    # the sweeps leave it out, which roughly halves each operating point.
    body = decks.front_end(loads=False)
    return "\n".join([
        "* pulses: AC from the transmitter emf to the comparator inputs",
        decks.includes(settings, decks.FRONT_LEVELS, channel=True),
        decks.supplies(settings),
        *[f"Vboost{bit} boost{bit} 0 0" for bit in range(4)],
        *sources,
        f"Vcommon common 0 {common:g}",
        "Vdifference difference 0 dc 0 ac 1",
        "Etx_p tx_emf_p common difference 0 0.5",
        "Etx_n tx_emf_n common difference 0 -0.5",
        "Rtx_p tx_emf_p tx_p 50",
        "Rtx_n tx_emf_n tx_n 50",
        f"Ctx_p tx_p 0 {decks.TX_PAD:g}",
        f"Ctx_n tx_n 0 {decks.TX_PAD:g}",
        "Xchannel tx_p tx_n rx_p rx_n channel",
        f"Vck_p ck_emf_p 0 {low if swapped else high:g}",
        f"Vck_n ck_emf_n 0 {high if swapped else low:g}",
        "Rck_p ck_emf_p ck_p 50",
        "Rck_n ck_emf_n ck_n 50",
        body,
        decks.start_up(settings, body, decks.FRONT_LEVELS),
        blockrun.OPTIONS,
        blockrun.NOOPITER if options is None else options,
        sweep_control(codes, vdd, reference),
    ])


def read_sweep(path):
    """Frequencies and complex response of one wrdata file of sweep_control."""
    frequency, columns = measure.read_wrdata(path, ["response_real", "response_imag"])
    return frequency, columns["response_real"] + 1j * columns["response_imag"]


def transfers(folder, codes, reference):
    """Transfer at each code on the fine grid.

    The fine sweep of the reference code carries the channel's delay; each
    code's ratio to the reference on the coarse grid holds no delay and is
    smooth, so it is interpolated (in log frequency, real and imaginary
    parts) onto the fine grid.
    """
    fine_frequency, fine = read_sweep(folder / f"fine_{reference}.dat")
    coarse_frequency, base = read_sweep(folder / f"coarse_{reference}.dat")
    result = {}
    for code in codes:
        frequency, response = read_sweep(folder / f"coarse_{code}.dat")
        if not np.allclose(frequency, coarse_frequency):
            raise ValueError(f"coarse sweep of code {code} has another grid")
        ratio = response / base
        axis = np.log(coarse_frequency)
        target = np.log(fine_frequency)
        ratio_fine = np.interp(target, axis, ratio.real) + 1j * np.interp(target, axis, ratio.imag)
        result[code] = fine * ratio_fine
    return fine_frequency, result


def composed(responses):
    """Transfer at every code from codes 0, 1, 2, 4 and 8.

    Each CTLE slice steers its whole tail to its flat or its peaked pair,
    and all slices work into one pair of linear loads, so each slice adds
    its own transfer whatever the others do:
    H(code) = H(0) + sum over set bits b of (H(2^b) - H(0)).
    """
    base = responses[0]
    result = {}
    for code in range(BOOST_CODES):
        total = base.copy()
        for bit in range(4):
            if (code >> bit) & 1:
                total = total + responses[1 << bit] - base
        result[code] = total
    return result


# Solver options of the pulse deck, tried in turn. Gmin stepping at
# reltol 1e-4 first: at typical, nominal, its seven operating points took
# 108 CPU s against 294 s for direct Newton, whose tries fell back to
# gmin stepping at every code, with responses within 3e-7 of those (hand
# runs on the deck of bench model). On the neutralised comparator at
# typical sample 8 direct Newton failed after 214 s and gmin stepping at
# 1e-3 after 434 s, where gmin stepping at 1e-4 ran through in 50 s (CI
# run of commit 8913ef8). Direct Newton comes next: with the drawn cells
# at typical sample 8 gmin stepping at 1e-3 failed one of the seven
# operating points after 12 CPU minutes, where direct Newton ran all seven
# in 81 s (hand runs on the decks of the CI run of the layout branch on
# commit 914bcfe). With a reversed trim DAC one failed at fast (the fault
# trim_sense_reversed) and ran through at reltol 1e-4. At slow_cold, with
# the same fault, every one of those failed and the clock held the other
# way round, which swaps the halves' track and hold loads, ran through.
PULSE_SOLVERS   = (("tight", (blockrun.NOOPITER + "\n" + blockrun.TIGHT, False)), ("newton", ("", False)),
                   ("gmin", (blockrun.NOOPITER, False)), ("swapped", (blockrun.NOOPITER, True)))


def measure_pulses(settings, dt=None):
    """Pulse of one +1 symbol at each boost code, and the largest error of
    the composed transfer at code 15 against its own sweep, as a share of
    the largest transfer.

    The symbol is the lane bench's transmitter's: half its swing
    (decks.transmitter_swing()) of differential emf, the one setting of the far end
    for the model and the transistor lane alike, with the bench's 25 ps
    edges and its 50 % crossings at 0 and one UI.
    """
    dt = PULSE_STEP if dt is None else dt
    folder = settings["folder"]
    blockrun.run_tries(folder, "pulses", lambda tried: pulse_deck(settings, MEASURED, options=tried[0],
                                                                  swapped=tried[1]),
                       PULSE_SOLVERS, blockrun.run_resumable)
    frequency, responses = transfers(folder, MEASURED, REFERENCE)
    every = composed(responses)
    check = np.max(np.abs(every[CHECK] - responses[CHECK])) / np.max(np.abs(responses[CHECK]))
    symbol = decks.transmitter_swing() / 2
    pulses = {code: model_blocks.pulse_from_ac(frequency, every[code], decks.UNIT_INTERVAL, dt,
                                               symbol, decks.EDGE)
              for code in every}
    return pulses, float(check)
