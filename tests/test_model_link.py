# ------------------------------------------------------------------
# test_model_link.py: known answers for the link model's equations
# ------------------------------------------------------------------
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lanemeasure as lm  # noqa: E402
from model import link  # noqa: E402
from model.blocks import Blocks, pulse_from_ac, synthetic_blocks  # noqa: E402

UI       = 100e-12
DT       = 1e-12
MAIN     = 1000e-12       # main cursor on the pulse axis
INSTANT  = -5e-12
PHASE    = 105e-12        # PHASE + INSTANT + 9 UI = MAIN
Q        = 7.0345         # one tail of 1e-12
NOISE    = 2 * Q * 1e-3
SHIFT    = Q * 1e-12 / UI  # 1 ps rms jitter at 1e-12, in UI

# Piecewise-linear pulses through (UI from the main cursor, volts); cursors 0.3, 0.1, 0.02.
PULSE_A  = [(-1, 0.0), (0, 0.3), (1, 0.1), (2, 0.02), (3, 0.0)]
PULSE_C  = [(-1, 0.0), (0, 0.3), (0.25, 0.1), (1, 0.1), (2, 0.02), (3, 0.0)]
PULSE_E  = [(-2, 0.0), (-1, 0.3), (0, 0.4), (1, 0.05), (2, 0.0)]


def hand_pulse(nodes, scale=1.0):
    times, values = zip(*nodes)
    axis = np.arange(2000) * DT
    return scale * np.interp(axis, MAIN + np.array(times) * UI, values, left=0.0, right=0.0)


def hand_blocks(nodes=PULSE_A, step=4e-3, gains=(1, 1, 1, 1), offsets=(0, 0, 0, 0),
                instants=(INSTANT,) * 4, scale=1.0):
    sign = np.array([1, -1, 1, -1])[:, None]
    thresholds = sign * step * np.array(gains, dtype=float)[:, None] * np.arange(64)[None, :]
    trim_steps = np.tile(2e-3 * (np.arange(64) - 32), (4, 1))
    pulse = hand_pulse(nodes, scale)
    return Blocks(ui=UI, dt=DT, pulses={code: pulse for code in range(16)}, thresholds=thresholds,
                  trim_steps=trim_steps, offsets=np.array(offsets, dtype=float),
                  ctle_offsets=np.zeros(16), instants=np.array(instants, dtype=float),
                  clock_phase=PHASE)


# ------------------------------------------------------------------
# Cursors and agreement eye
# ------------------------------------------------------------------

def test_q_factor_at_1e_12():
    assert link.q_factor(1e-12) == pytest.approx(Q, abs=1e-3)
    assert 2 * link.q_factor(1e-12) * 1e-3 == pytest.approx(14.07e-3, abs=0.01e-3)


def test_cursors_of_hand_pulse():
    blocks = hand_blocks()
    assert link.latency(blocks, 0) == 9
    values, main = link.cursors(blocks, 0)
    assert np.allclose(values[:, main - 1:main + 4], [0.0, 0.3, 0.1, 0.02, 0.0], atol=1e-12)


@pytest.mark.parametrize("h1, eye", [(25, 0.56), (20, 0.52), (30, 0.52)])
def test_agreement_eye_of_hand_pulse(h1, eye):
    # thresholds +/-4 mV * h1: code 25 cancels h1 = 0.1, codes 20 and 30 miss it by 20 mV a side
    bits = lm.prbs7(300)
    assert link.agreement_eye(hand_blocks(), bits, 0, h1) == pytest.approx(eye, abs=1e-9)


def test_agreement_eye_scales_with_the_pulse():
    bits = lm.prbs7(300)
    assert link.agreement_eye(hand_blocks(scale=2.0), bits, 0, 50) == pytest.approx(1.12, abs=1e-9)
    assert link.agreement_eye(hand_blocks(scale=0.5), bits, 0, 25) != pytest.approx(0.56, abs=1e-3)


def test_inverted_pulse_has_no_main_cursor():
    with pytest.raises(ValueError):
        link.agreement_eye(hand_blocks(scale=-1.0), lm.prbs7(300), 0, 25)


def test_agreement_eye_against_a_direct_sum():
    blocks = synthetic_blocks(seed=3)
    blocks.instants = np.array([-5e-12, -3e-12, -8e-12, -4e-12])
    bits = lm.prbs7(200)
    boost, h1 = 9, 12
    delay = link.latency(blocks, boost)

    # every sample summed over every bit, the line held outside them
    values, thresholds = [], []
    for n in range(1, bits.size):
        sample = n + delay
        k = (2 if sample % 2 == 0 else 0) + (0 if bits[n - 1] else 1)
        time = blocks.clock_phase + blocks.instants[k] + sample * UI
        history = np.arange(-80, bits.size + 80)
        symbols = 2.0 * bits[np.clip(history, 0, bits.size - 1)] - 1
        values.append(np.sum(symbols * link.pulse_at(blocks, boost, time - history * UI)))
        thresholds.append(blocks.thresholds[k, h1])
    expected = lm.eye_height(values, thresholds, bits[1:])
    assert link.agreement_eye(blocks, bits, boost, h1) == pytest.approx(expected, abs=1e-9)


def test_eye_height_is_the_lane_bench_definition():
    random = np.random.default_rng(5)
    values = random.normal(0, 0.1, 50)
    thresholds = random.normal(0, 0.02, 50)
    bits = random.integers(0, 2, 50)
    assert link.eye_height(values, thresholds, bits) == lm.eye_height(values, thresholds, bits)


@pytest.mark.parametrize("bits, symbols", [([1, 1, 1, 1], None), ([0, 2, 1, 0], None),
                                           ([0, 1, 1, 0], [0, 1]), ([0, 1, 1, 0], [4])])
def test_agreement_eye_rejects_bad_bits(bits, symbols):
    with pytest.raises(ValueError):
        link.agreement_eye(hand_blocks(), bits, 0, 25, symbols)


# ------------------------------------------------------------------
# Budget eye
# ------------------------------------------------------------------

def test_budget_terms_of_hand_pulse():
    blocks = hand_blocks(offsets=(3e-3, -1e-3, 2e-3, 0))
    terms = link.budget(blocks, 0, trims=(32,) * 4, jitter_s=0)
    assert terms["h1"] == 25
    assert np.allclose(terms["opening"], 0.56, atol=1e-9)
    assert np.allclose(terms["offset"], [6e-3, 2e-3, 4e-3, 0], atol=1e-12)
    assert np.allclose(terms["step"], 4e-3, atol=1e-12)
    assert np.allclose(terms["gain"], 0, atol=1e-12)
    assert np.allclose(terms["range"], 0, atol=1e-12)
    assert np.allclose(terms["noise"], NOISE, atol=2e-6)
    assert link.budget_eye(blocks, 0, trims=(32,) * 4, jitter_s=0) == pytest.approx(
        0.56 - 6e-3 - 4e-3 - NOISE, abs=2e-6)


@pytest.mark.parametrize("offsets", [(3e-3, 0, 0, 0), (0, 0, 0, 3e-3), (0, -3e-3, 1e-3, 0),
                                     (1e-3, 0, -3e-3, 0)])
def test_budget_takes_the_worst_comparator_in_any_order(offsets):
    eye = link.budget_eye(hand_blocks(offsets=offsets), 0, trims=(32,) * 4, jitter_s=0)
    assert eye == pytest.approx(0.56 - 6e-3 - 4e-3 - NOISE, abs=2e-6)


@pytest.mark.parametrize("nodes, loss", [(PULSE_A, 1.2), (PULSE_C, 2.32)])
def test_budget_takes_the_worse_jitter_side(nodes, loss):
    # q late costs A 1.12 q and C 2.32 q; q early costs A 1.2 q and C 0.8 q
    eye = link.budget_eye(hand_blocks(nodes), 0, trims=(32,) * 4)
    assert eye == pytest.approx(0.56 - loss * SHIFT - 4e-3 - NOISE, abs=2e-6)


def test_budget_gain_mismatch_of_the_threshold_dacs():
    blocks = hand_blocks(gains=(1.1, 1.0, 0.9, 1.0))
    terms = link.budget(blocks, 0, trims=(32,) * 4, jitter_s=0)
    assert terms["h1"] == 25
    assert np.allclose(terms["gain"], [0.02, 0, 0.02, 0], atol=1e-9)
    assert np.allclose(terms["step"], [4.4e-3, 4e-3, 3.6e-3, 4e-3], atol=1e-9)
    assert terms["eye"].min() == pytest.approx(0.56 - 4.4e-3 - 0.02 - NOISE, abs=2e-6)


def test_budget_h1_beyond_the_threshold_range():
    blocks = hand_blocks(step=1e-3)
    terms = link.budget(blocks, 0, trims=(32,) * 4, jitter_s=0)
    assert terms["h1"] == 63
    assert np.allclose(terms["range"], 2 * (0.1 - 0.063), atol=1e-9)
    assert terms["eye"].min() == pytest.approx(0.56 - 0.074 - 1e-3 - NOISE, abs=2e-6)


def test_budget_uses_calibrated_trims_by_default():
    blocks = hand_blocks(offsets=(5.1e-3, -2.9e-3, 0.4e-3, -7.2e-3))
    assert link.calibrated_trims(blocks, 0) == (29, 33, 32, 36)
    terms = link.budget(blocks, 0, jitter_s=0)
    assert np.allclose(terms["offset"], [1.8e-3, 1.8e-3, 0.8e-3, 1.6e-3], atol=1e-9)


def with_half_gaps(blocks, half_gaps):
    blocks.half_gaps = np.array(half_gaps, dtype=float)
    return blocks


@pytest.mark.parametrize("half_gaps", [(3e-3, 1e-3, 2e-3, 0.5e-3), (0.5e-3, 2e-3, 1e-3, 3e-3)])
def test_budget_eye_loses_the_half_gap_on_each_side(half_gaps):
    plain = link.budget(hand_blocks(), 0, trims=(32,) * 4, jitter_s=0)
    memory = link.budget(with_half_gaps(hand_blocks(), half_gaps), 0, trims=(32,) * 4, jitter_s=0)
    assert np.allclose(memory["memory"], 2 * np.array(half_gaps), atol=1e-12)
    assert np.allclose(plain["eye"] - memory["eye"], 2 * np.array(half_gaps), atol=1e-12)
    assert memory["eye"].min() == pytest.approx(0.56 - 4e-3 - NOISE - 6e-3, abs=2e-6)
    eye = link.budget_eye(with_half_gaps(hand_blocks(), half_gaps), 0, trims=(32,) * 4, jitter_s=0)
    assert eye == pytest.approx(memory["eye"].min())


def test_timing_margin_narrows_with_the_half_gap():
    # the eye loses 0.96 per UI late and 0.8 early, as in the hand pulse's margin
    offsets = (3e-3, -1e-3, 2e-3, 0)
    plain = link.timing_margin(hand_blocks(offsets=offsets), 0, trims=(32,) * 4)
    half_gap = 5e-3
    blocks = with_half_gaps(hand_blocks(offsets=offsets), (half_gap,) * 4)
    margin = link.timing_margin(blocks, 0, trims=(32,) * 4)
    assert plain - margin == pytest.approx(2 * half_gap / 0.96 + 2 * half_gap / 0.8, abs=1e-4)


def test_agreement_eye_stays_free_of_memory():
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1] * 4)
    plain = link.agreement_eye(hand_blocks(), bits, 0, 25)
    memory = link.agreement_eye(with_half_gaps(hand_blocks(), (7.3e-3,) * 4), bits, 0, 25)
    assert memory == plain


# ------------------------------------------------------------------
# Timing margin and eye centre
# ------------------------------------------------------------------

def test_timing_margin_of_hand_pulse():
    # late of the cursor the eye loses 0.96 per UI and 1.12 q, early 0.8 per UI and 1.2 q
    blocks = hand_blocks(offsets=(3e-3, -1e-3, 2e-3, 0))
    penalty = 6e-3 + 4e-3 + NOISE
    late = (0.56 - 1.12 * SHIFT - penalty) / 0.96
    early = (0.56 - 1.2 * SHIFT - penalty) / 0.8
    margin = link.timing_margin(blocks, 0, trims=(32,) * 4)
    assert margin == pytest.approx(late + early, abs=1e-4)
    centre = link.eye_centre_phase(blocks, 0, trims=(32,) * 4)
    assert centre == pytest.approx(PHASE + 0.5 * (late - early) * UI, abs=0.01e-12)


@pytest.mark.parametrize("eyes, edges", [
    ([-1, 1, 1, -1, 1, 1, 1, 1, -1], (3.5, 7.5)),
    ([-1, 1, 1, 1, 1, -1, 1, 1, -1], (0.5, 4.5)),
    ([-1, 3, -1, -1, 1, -1, -1, -1, -3], (0.25, 1.75)),
])
def test_open_range_takes_the_widest_run_in_either_order(eyes, edges):
    assert link.open_range(np.arange(9.0), eyes) == pytest.approx(edges)


@pytest.mark.parametrize("eyes, edges, ends", [
    ([1, 1, -1, -1, -1, -1, -1, -1, -3], (0.0, 1.5), (True, False)),
    ([-3, -1, -1, -1, -1, -1, -1, 1, 3], (6.5, 8.0), (False, True)),
    ([1, -1, -1, -1, -1, 1, 1, 1, 1], (4.5, 8.0), (False, True)),
    ([1, 1, 1, 1, 1, -1, -1, -1, 1], (0.0, 4.5), (True, False)),
    ([2, 1, 1, 1, 1, 1, 1, 1, 2], (0.0, 8.0), (True, True)),
])
def test_open_range_takes_an_eye_open_at_an_end_up_to_that_end(eyes, edges, ends):
    found = link.open_range(np.arange(9.0), eyes)
    assert found == pytest.approx(edges)
    assert (found.open_low, found.open_high) == ends
    assert found.ends_open == sum(ends)


def test_open_range_flags_no_end_where_the_eye_closes_inside():
    found = link.open_range(np.arange(9.0), [-1, 1, 1, -1, 1, 1, 1, 1, -1])
    assert (found.open_low, found.open_high, found.ends_open) == (False, False, 0)
    assert link.open_range(np.arange(9.0), [-1] * 9) is None


@pytest.mark.parametrize("shifts, eyes", [
    (np.arange(3.0), [-1, np.nan, -1]),
    (np.arange(3.0), [-1, np.inf, -1]),
    (np.arange(2.0), [-1, 1]),
    (np.arange(4.0), [-1, 1, -1]),
    (np.array([0.0, 2.0, 1.0, 3.0]), [-1, 1, 1, -1]),
    (np.array([0.0, 1.0, np.nan, 3.0]), [-1, 1, 1, -1]),
    (np.arange(6.0).reshape(2, 3), np.ones((2, 3))),
    (np.arange(3.0), ["open", "closed", "open"]),
])
def test_open_range_refuses_what_it_cannot_measure(shifts, eyes):
    with pytest.raises(ValueError):
        link.open_range(shifts, eyes)


def test_closed_eye_has_no_margin_and_no_centre():
    blocks = hand_blocks(offsets=(0.4, 0, 0, 0))
    assert link.timing_margin(blocks, 0, trims=(32,) * 4) == 0.0
    with pytest.raises(ValueError):
        link.eye_centre_phase(blocks, 0, trims=(32,) * 4)


def test_eye_open_at_the_early_end_of_the_scan():
    # cursors 0.3, 0.4, 0.05 about the largest: one UI early the thresholds
    # cancel the 0.4 as h1 and the 0.3 decides; late of the cursor the eye
    # loses 0.75 per UI and 0.05 q
    blocks = hand_blocks(nodes=PULSE_E, step=8e-3)
    late = (0.1 - 0.05 * SHIFT - (8e-3 + NOISE) / 2) / 0.75 - SHIFT
    edges = link.open_phases(blocks, 0, trims=(32,) * 4)
    assert (edges.open_low, edges.open_high, edges.ends_open) == (True, False, 1)
    assert edges == pytest.approx((-UI, late * UI), abs=0.01e-12)
    assert link.timing_margin(blocks, 0, trims=(32,) * 4) == 1.0
    centre = link.eye_centre_phase(blocks, 0, trims=(32,) * 4)
    assert centre == pytest.approx(PHASE + 0.5 * (late - 1) * UI, abs=0.01e-12)
    assert link.budget_eye(blocks, 0, (32,) * 4, centre - PHASE) > 0


def scan_of(monkeypatch, eye_of_shift):
    """Blocks whose budget eye at each boost code is eye_of_shift(boost, shift in UI)."""
    monkeypatch.setattr(link, "budget_eye", lambda blocks, boost, trims, shift, *rest:
                        eye_of_shift(boost, shift / UI))
    return hand_blocks()


@pytest.mark.parametrize("eye, edges, ends, margin, centre", [
    (lambda u: u - 0.2, (0.2, 1.0), (False, True), 0.8, 0.6),
    (lambda u: u + 0.4, (-0.4, 1.0), (False, True), 1.0, 0.3),
    (lambda u: 0.3 - u, (-1.0, 0.3), (True, False), 1.0, -0.35),
    (lambda u: -0.6 - u, (-1.0, -0.6), (True, False), 0.4, -0.8),
    (lambda u: 1.5 - u * u, (-1.0, 1.0), (True, True), 1.0, 0.0),
    (lambda u: 0.1 - abs(u), (-0.1, 0.1), (False, False), 0.2, 0.0),
])
def test_margin_and_centre_of_an_eye_open_at_an_end(monkeypatch, eye, edges, ends, margin, centre):
    # the margin inside the scan, held to the scan's half-width where an end is open
    blocks = scan_of(monkeypatch, lambda boost, u: eye(u))
    found = link.open_phases(blocks, 0)
    assert found == pytest.approx(tuple(edge * UI for edge in edges), abs=1e-16)
    assert (found.open_low, found.open_high) == ends
    assert link.timing_margin(blocks, 0) == pytest.approx(margin, abs=1e-6)
    assert link.eye_centre_phase(blocks, 0) == pytest.approx(PHASE + centre * UI, abs=1e-16)


def test_margin_of_no_range_is_zero():
    assert link.margin_of(hand_blocks(), None) == 0.0


def test_boost_phases_centre_a_code_open_at_an_end_inside_the_scan(monkeypatch):
    # code 2 open from 0.2 UI to the late end, code 7 over the whole scan
    def eye(boost, u):
        return {2: u - 0.2, 7: 1.0}.get(boost, 0.1 - abs(u + 0.3))
    phases = link.boost_phases(scan_of(monkeypatch, eye))
    assert phases[2] == pytest.approx(PHASE + 0.6 * UI, abs=1e-16)
    assert phases[7] == pytest.approx(PHASE, abs=1e-16)
    assert np.allclose(np.delete(phases, [2, 7]), PHASE - 0.3 * UI, atol=1e-16)


def test_boost_phases_follow_each_code_to_its_centre():
    # code 3's pulse 20 ps late, code 9's 12 ps early: their centres move with them
    blocks = hand_blocks(offsets=(3e-3, -1e-3, 2e-3, 0))
    pulse = blocks.pulses[0]
    blocks.pulses[3] = np.concatenate((np.zeros(20), pulse[:-20]))
    blocks.pulses[9] = np.concatenate((pulse[12:], np.zeros(12)))
    centre = link.eye_centre_phase(blocks, 0)
    phases = link.boost_phases(blocks)
    assert phases.shape == (16,)
    assert phases[0] == pytest.approx(centre, abs=0.01e-12)
    assert phases[3] - phases[0] == pytest.approx(20e-12, abs=0.05e-12)
    assert phases[9] - phases[0] == pytest.approx(-12e-12, abs=0.05e-12)
    assert np.allclose(np.delete(phases, [3, 9]), centre, atol=0.01e-12)


def test_boost_phases_keep_the_blocks_phase_where_the_eye_never_opens():
    # code 5 closed by a CTLE offset past the trim reach; the others open
    blocks = hand_blocks()
    blocks.ctle_offsets[5] = 0.4
    phases = link.boost_phases(blocks)
    assert phases[5] == PHASE
    assert phases[4] != PHASE and phases[6] != PHASE
    closed = hand_blocks(offsets=(0.4, 0.4, 0.4, 0.4))
    assert np.all(link.boost_phases(closed) == PHASE)


# ------------------------------------------------------------------
# Error rate estimate
# ------------------------------------------------------------------

def gaussian_tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


@pytest.mark.parametrize("offset", [0.0, 0.05])
def test_ber_estimate_of_hand_pulse(offset):
    # with h1 cancelled, symbol n has margin 0.3 + 0.02 s[n] s[n-2] + offset s[n]
    bits = lm.prbs7(127)
    sigma = 0.1
    symbols = 2 * bits.astype(int) - 1
    margins = 0.3 + 0.02 * symbols * np.roll(symbols, 2) + offset * symbols
    expected = np.mean([gaussian_tail(margin / sigma) for margin in margins])
    blocks = hand_blocks(offsets=(offset,) * 4)
    rate = link.ber_estimate(blocks, 0, 25, bits, trims=(32,) * 4, noise_v=sigma, jitter_s=0)
    assert rate == pytest.approx(expected, rel=1e-9)


def test_ber_estimate_with_jitter_against_direct_integration():
    bits = lm.prbs7(127)
    sigma, jitter = 0.05, 10e-12
    symbols = 2.0 * bits - 1
    pulse = hand_pulse(PULSE_A)
    axis = np.arange(pulse.size) * DT
    shifts = np.linspace(-6 * jitter, 6 * jitter, 2401)
    weights = np.exp(-0.5 * (shifts / jitter) ** 2)
    weights /= weights.sum()

    rates = []
    for n in range(127):
        m = np.arange(-2, 5)
        times = MAIN + shifts[:, None] + m[None, :] * UI
        values = np.interp(times, axis, pulse) @ symbols[(n - m) % 127]
        margins = symbols[n] * (values - 0.1 * symbols[n - 1])
        rates.append(weights @ np.array([gaussian_tail(margin / sigma) for margin in margins]))

    blocks = hand_blocks()
    rate = link.ber_estimate(blocks, 0, 25, bits, trims=(32,) * 4, noise_v=sigma, jitter_s=jitter)
    assert rate == pytest.approx(np.mean(rates), rel=0.01)
    assert rate > 2 * link.ber_estimate(blocks, 0, 25, bits, trims=(32,) * 4, noise_v=sigma, jitter_s=0)


# ------------------------------------------------------------------
# Pulse from an AC sweep
# ------------------------------------------------------------------

def trapezoid(time, amplitude=0.8, edge=25e-12):
    rising = 0.5 + time / edge
    falling = 0.5 - (time - UI) / edge
    return amplitude * np.clip(np.minimum(rising, falling), 0, 1)


def test_pulse_of_a_flat_transfer():
    frequencies = np.arange(0, 200e9 + 1, 50e6)
    pulse = pulse_from_ac(frequencies, np.ones(frequencies.size), UI, DT, 0.8, 25e-12)
    time = np.arange(pulse.size) * DT
    assert np.max(np.abs(pulse - trapezoid(time))) < 5e-3
    assert pulse[50] == pytest.approx(0.8, abs=5e-3)
    assert pulse[100] == pytest.approx(0.4, abs=5e-3)


def test_pulse_of_a_single_pole_with_delay():
    pole, delay, edge = 5e9, 1.2345e-9, 25e-12
    tau = 1 / (2 * np.pi * pole)
    frequencies = np.arange(0, 200e9 + 1, 10e6)
    transfer = np.exp(-2j * np.pi * frequencies * delay) / (1 + 1j * frequencies / pole)
    pulse = pulse_from_ac(frequencies, transfer, UI, DT, 0.8, edge)

    def ramp(x):
        return np.where(x > 0, x - tau * (1 - np.exp(-np.maximum(x, 0) / tau)), 0.0)

    x = np.arange(pulse.size) * DT - delay
    expected = 0.8 / edge * (ramp(x + edge / 2) - ramp(x - edge / 2)
                             - ramp(x - UI + edge / 2) + ramp(x - UI - edge / 2))
    assert np.max(np.abs(pulse - expected)) < 1e-3
    assert np.argmax(pulse) == np.argmax(expected)
    assert pulse.max() == pytest.approx(expected.max(), abs=1e-3)


def test_pulse_from_ac_rejects_bad_sweeps():
    frequencies = np.arange(0, 200e9 + 1, 0.45e9)
    delayed = np.exp(-2j * np.pi * frequencies * 1.2e-9)
    with pytest.raises(ValueError):
        pulse_from_ac(frequencies, delayed, UI, DT, 0.8, 25e-12)
    fine = np.arange(0, 100e9 + 1, 10e6)
    slow = 1 / (1 + 1j * fine / 0.2e9)
    with pytest.raises(ValueError):
        pulse_from_ac(fine, slow, UI, DT, 0.8, 25e-12, span=2 * UI)
    with pytest.raises(ValueError):
        pulse_from_ac(fine, np.where(fine > 5e9, np.nan, 1.0), UI, DT, 0.8, 25e-12)
    with pytest.raises(ValueError):
        pulse_from_ac(fine[::-1], np.ones(fine.size), UI, DT, 0.8, 25e-12)
    with pytest.raises(ValueError):
        pulse_from_ac(fine, np.ones(fine.size - 1), UI, DT, 0.8, 25e-12)


# ------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------

def blocks_fields():
    return json.loads(hand_blocks(offsets=(1e-3, 0, 0, -2e-3)).to_json())


def test_blocks_json_round_trip():
    blocks = hand_blocks(offsets=(1e-3, 0, 0, -2e-3))
    again = Blocks.from_json(blocks.to_json())
    assert again.to_json() == blocks.to_json()
    assert np.array_equal(again.pulses[7], blocks.pulses[7])
    assert again.clock_phase == blocks.clock_phase


@pytest.mark.parametrize("change", [
    lambda fields: fields.pop("instants"),
    lambda fields: fields.pop("clock_phase"),
    lambda fields: fields["pulses"].pop("15"),
    lambda fields: fields["thresholds"][2].__setitem__(5, float("nan")),
    lambda fields: fields["thresholds"].pop(),
    lambda fields: fields["trim_steps"][0].pop(),
    lambda fields: fields["offsets"].append(0.0),
    lambda fields: fields["ctle_offsets"].pop(),
    lambda fields: fields.__setitem__("ui", -1e-10),
    lambda fields: fields.__setitem__("dt", "one"),
    lambda fields: fields["pulses"].__setitem__("3", []),
    lambda fields: fields["pulses"].__setitem__("3", [[0.1, 0.2]]),
    lambda fields: fields["trim_steps"][1].__setitem__(32, 1e-3),
    lambda fields: fields["thresholds"].reverse(),
    lambda fields: fields.__setitem__("spare", 1),
    lambda fields: fields.pop("half_gaps"),
    lambda fields: fields["half_gaps"].pop(),
    lambda fields: fields["half_gaps"].__setitem__(1, -1e-3),
    lambda fields: fields["half_gaps"].__setitem__(2, float("nan")),
    lambda fields: fields["half_gaps"].__setitem__(3, "wide"),
    lambda fields: fields.__setitem__("half_gaps", None),
])
def test_blocks_reject_missing_and_garbled_fields(change):
    fields = blocks_fields()
    change(fields)
    with pytest.raises(ValueError):
        Blocks.from_json(json.dumps(fields))


def test_blocks_half_gaps_default_to_zero_and_keep_their_values():
    assert np.array_equal(hand_blocks().half_gaps, np.zeros(4))
    fields = blocks_fields()
    fields["half_gaps"] = [4.1e-3, 0.0, 7.3e-3, 2.3e-3]
    again = Blocks.from_json(json.dumps(fields))
    assert again.half_gaps.tolist() == [4.1e-3, 0.0, 7.3e-3, 2.3e-3]


def test_blocks_reject_a_truncated_file():
    with pytest.raises(ValueError):
        Blocks.from_json((CASES / "model_blocks_truncated.json").read_text())


def test_synthetic_blocks_are_fixed_by_their_seed():
    first, again, other = synthetic_blocks(seed=1), synthetic_blocks(seed=1), synthetic_blocks(seed=2)
    assert first.to_json() == again.to_json()
    assert not np.array_equal(first.offsets, other.offsets)
    assert np.array_equal(first.pulses[15], other.pulses[15])
    assert np.all(np.abs(first.thresholds[:, 63]) > 0.12)
    assert link.budget_eye(first, 15) > link.budget_eye(first, 0) > 0
