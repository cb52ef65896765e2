# ------------------------------------------------------------------
# test_model_lane.py: the model lane word by word
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lanemeasure as lm  # noqa: E402
from model import link  # noqa: E402
from model.blocks import Blocks, synthetic_blocks  # noqa: E402
from model.lane import Lane, Prbs, prbs7, prbs31, remember, select_unrolled  # noqa: E402

UI       = 100e-12
DT       = 1e-12
MAIN     = 1000e-12
PHASE    = 105e-12        # PHASE - 5 ps + 9 UI = MAIN
WORDS    = 2000
EVEN     = 0x55555555     # ones in data[0], data[2], ...
ODD      = 0xAAAAAAAA

PRBS7    = (6, 7)
PRBS31   = (28, 31)


def hand_blocks(nodes, step=4e-3, offsets=(0, 0, 0, 0), ctle_offsets=None):
    """Piecewise-linear pulse through (UI from the main cursor, volts) nodes."""
    times, values = zip(*nodes)
    pulse = np.interp(np.arange(2000) * DT, MAIN + np.array(times) * UI, values, left=0.0, right=0.0)
    sign = np.array([1, -1, 1, -1])[:, None]
    return Blocks(ui=UI, dt=DT, pulses={code: pulse for code in range(16)},
                  thresholds=sign * step * np.arange(64)[None, :],
                  trim_steps=np.tile(2e-3 * (np.arange(64) - 32), (4, 1)),
                  offsets=np.array(offsets, dtype=float),
                  ctle_offsets=np.zeros(16) if ctle_offsets is None else np.array(ctle_offsets),
                  instants=np.full(4, -5e-12), clock_phase=PHASE)


CLEAN    = [(-1, 0.0), (0, 0.3), (1, 0.1), (2, 0.02), (3, 0.0)]
HEAVY_H1 = [(-1, 0.0), (0, 0.3), (1, 0.25), (2, 0.1), (3, 0.0)]


def serial(words):
    """Serial bits of words, data[0] of the first word first."""
    return ((np.asarray(words, dtype=np.uint64)[:, None] >> np.arange(32, dtype=np.uint64)) & 1).astype(
        np.uint8).ravel()


def checker_errors(words, taps):
    """PRBS errors against an LFSR seeded from the first received bits, then free-running."""
    lag, order = taps
    received = serial(words)
    expected = list(received[:order])
    for n in range(order, received.size):
        expected.append(expected[n - lag] ^ expected[n - order])
    return int(np.count_nonzero(np.array(expected, dtype=np.uint8) != received))


def running(blocks, seed=1, noise_v=1e-3, jitter_s=1e-12, **settings):
    lane = Lane(blocks, seed=seed, noise_v=noise_v, jitter_s=jitter_s)
    lane.set(**{"div_reset": 0, **settings})
    return lane


# ------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------

def test_prbs7_is_the_lane_bench_pattern():
    generator = Prbs("prbs7")
    bits = np.concatenate((generator.take(5), generator.take(3000), generator.take(1)))
    assert np.array_equal(bits, lm.prbs7(3006))
    assert np.array_equal(prbs7(300), lm.prbs7(300))


def test_prbs31_recurrence_and_start():
    bits = prbs31(200_000).astype(int)
    n = np.arange(31, bits.size)
    assert np.array_equal(bits[n], bits[n - 28] ^ bits[n - 31])
    assert bits[:28].tolist() == [0] * 28 and bits[28:31].tolist() == [1, 1, 1]
    assert not np.array_equal(bits[:1000], bits[127:1127])
    assert abs(np.mean(bits) - 0.5) < 0.01


def test_unknown_pattern_is_refused():
    with pytest.raises(ValueError):
        Prbs("prbs9")


# ------------------------------------------------------------------
# Loop-unrolled selection
# ------------------------------------------------------------------

@pytest.mark.parametrize("previous", [0, 1])
def test_unrolled_selection_against_a_loop(previous):
    random = np.random.default_rng(previous)
    plus = random.integers(0, 2, 5000)
    minus = random.integers(0, 2, 5000)
    minus[:40] = 1 - plus[:40]
    expected, last = [], previous
    for upper, lower in zip(plus, minus):
        last = upper if last else lower
        expected.append(last)
    assert select_unrolled(plus, minus, previous).tolist() == expected


# ------------------------------------------------------------------
# Data path
# ------------------------------------------------------------------

@pytest.mark.parametrize("pattern, taps", [("prbs7", PRBS7), ("prbs31", PRBS31)])
def test_clean_pulse_gives_no_errors(pattern, taps):
    lane = running(hand_blocks(CLEAN), h1=25, pattern=pattern)
    words = lane.words(WORDS)
    assert words.dtype == np.uint32 and words.size == WORDS
    assert checker_errors(words, taps) == 0


def test_bit_reversed_words_would_fail_the_checker():
    words = running(hand_blocks(CLEAN), h1=25).words(200)
    reversed_words = np.array([int(f"{word:032b}"[::-1], 2) for word in words], dtype=np.uint32)
    assert checker_errors(reversed_words, PRBS7) > 100


def test_dfe_cancels_a_heavy_first_post_cursor():
    # 0.3 main, 0.25 h1, 0.1 h2: without h1 a 1 after 0, 0 is read as 0
    blocks = hand_blocks(HEAVY_H1, step=5e-3)
    assert checker_errors(running(blocks, h1=50).words(WORDS), PRBS7) == 0
    assert checker_errors(running(blocks, h1=0).words(WORDS), PRBS7) > 1000


def test_synthetic_lane_at_its_budget_code_has_no_errors():
    blocks = synthetic_blocks(seed=4)
    boost = 12
    h1 = link.budget(blocks, boost)["h1"]
    lane = running(blocks, boost=boost, h1=h1, trims=link.calibrated_trims(blocks, boost), pattern="prbs31")
    assert checker_errors(lane.words(WORDS), PRBS31) == 0


def test_lane_decisions_follow_the_link_superposition():
    # noiseless forced halves against the link's periodic superposition, each half its own instant
    blocks = synthetic_blocks(seed=5)
    blocks.instants = np.array([-9e-12, -2e-12, 6e-12, -5e-12])
    boost, h1 = 6, 50
    lane = running(blocks, noise_v=0, jitter_s=0, boost=boost, h1=h1, force=1, force_sel=(1, 0))
    lane.words(10)
    stream = serial(lane.words(100))

    bits = lm.prbs7(127)
    delay = link.latency(blocks, boost)
    values = link.superpose(blocks, boost, bits, delay=delay, periodic=True)
    effective = blocks.thresholds[:, h1] - blocks.residual_offsets(boost, (32,) * 4)
    samples = np.arange(254)
    k = np.where((samples + delay) % 2 == 0, 3, 0)
    predicted = (values[k, samples % 127] > effective[k]).astype(np.uint8)
    matches = [np.array_equal(stream, np.resize(np.roll(predicted, -shift), stream.size))
               for shift in range(254)]
    assert sum(matches) == 1


@pytest.mark.parametrize("shift", [15e-12, -15e-12])
def test_lane_samples_each_boost_code_at_its_own_phase(shift):
    # boost 6 moved by shift, every other code left: decisions follow the link shifted as much
    blocks = synthetic_blocks(seed=5)
    boost, h1 = 6, 50
    phases = np.full(16, blocks.clock_phase)
    phases[boost] += shift
    lane = Lane(blocks, seed=1, noise_v=0, jitter_s=0, phases=phases)
    lane.set(div_reset=0, boost=boost, h1=h1, force=1, force_sel=(1, 0))
    lane.words(10)
    stream = serial(lane.words(100))

    bits = lm.prbs7(127)
    delay = link.latency(blocks, boost)
    samples = np.arange(254)
    k = np.where((samples + delay) % 2 == 0, 3, 0)
    effective = blocks.thresholds[:, h1] - blocks.residual_offsets(boost, (32,) * 4)

    def predicted(moved):
        values = link.superpose(blocks, boost, bits, shift=moved, delay=delay, periodic=True)
        return (values[k, samples % 127] > effective[k]).astype(np.uint8)

    def matches(moved):
        pattern = predicted(moved)
        return sum(np.array_equal(stream, np.resize(np.roll(pattern, -start), stream.size))
                   for start in range(254))

    assert matches(shift) == 1
    assert not np.array_equal(predicted(shift), predicted(-shift))
    assert matches(-shift) == 0


@pytest.mark.parametrize("phases", [np.zeros(15), np.full(16, np.nan), "far"])
def test_lane_refuses_phases_it_cannot_use(phases):
    blocks = synthetic_blocks(seed=5)
    if isinstance(phases, str):
        phases = np.full(16, blocks.clock_phase + 1.5 * blocks.ui)
    with pytest.raises(ValueError):
        Lane(blocks, phases=phases)


def test_jitter_moves_samples_along_the_pulse_slope():
    # a triangle of half-width UI / 2 sampled a quarter UI early: -0.15 V at -6 mV/ps from the held 0,
    # so +0.153 V of offset reads a one while the edge comes under 0.5 ps late
    blocks = hand_blocks([(-0.5, 0.0), (0, 0.3), (0.5, 0.0)], offsets=(0.153, 0, 0.153, 0))
    blocks.clock_phase = PHASE - 25e-12
    settings = {"idle": 1, "h1": 0, "force": 1, "force_sel": (1, 1)}
    count = WORDS * 32
    share = serial(running(blocks, noise_v=0, jitter_s=1e-12, **settings).words(WORDS)).mean()
    assert abs(share - ndtr(0.5)) < 4 * np.sqrt(ndtr(0.5) * ndtr(-0.5) / count)
    assert serial(running(blocks, noise_v=0, jitter_s=0, **settings).words(WORDS)).mean() == 1.0


def test_words_do_not_depend_on_how_they_are_asked_for():
    # 300 words go through the FFT sum, 100 through the direct one
    whole = running(synthetic_blocks(seed=2), seed=9, boost=5, h1=20).words(300)
    lane = running(synthetic_blocks(seed=2), seed=9, boost=5, h1=20)
    parts = np.concatenate([lane.words(100), lane.words(1), lane.words(0), lane.words(199)])
    assert np.array_equal(whole, parts)


def test_inject_errors_flips_exactly_the_bits_asked():
    positions = [0, 9, 100, 3199, 3200 + 31, 40_000]
    clean = running(hand_blocks(CLEAN), h1=25, seed=3)
    marked = running(hand_blocks(CLEAN), h1=25, seed=3)
    clean.words(10)
    marked.words(10)
    marked.inject_errors(positions)
    difference = serial(clean.words(WORDS)) ^ serial(marked.words(WORDS))
    assert np.flatnonzero(difference).tolist() == positions

    # the checker seeds from the first seven bits, so errors go after them
    again = running(hand_blocks(CLEAN), h1=25, seed=3)
    again.inject_errors(positions[1:])
    assert checker_errors(again.words(WORDS), PRBS7) == len(positions) - 1


@pytest.mark.parametrize("positions", [[-1], [1.5], [[1, 2]]])
def test_inject_errors_refuses_bad_positions(positions):
    with pytest.raises(ValueError):
        running(hand_blocks(CLEAN)).inject_errors(positions)


# ------------------------------------------------------------------
# Clock and rotation
# ------------------------------------------------------------------

def test_words_are_empty_while_div_reset_is_asserted():
    lane = Lane(hand_blocks(CLEAN))
    assert lane.words(4).size == 0
    lane.set(div_reset=0, h1=25)
    assert lane.words(4).size == 4
    lane.set(div_reset=1)
    assert lane.words(4).size == 0
    assert lane.words(4).dtype == np.uint32


def test_rotation_is_drawn_from_the_seed_at_each_release():
    rotations = {}
    streams = {}
    for seed in range(1, 9):
        lane = running(hand_blocks(CLEAN), seed=seed, noise_v=0, jitter_s=0, h1=25)
        rotations[seed] = lane.rotation
        streams[seed] = serial(lane.words(20))
        assert 0 <= lane.rotation < 32
    assert len(set(rotations.values())) > 1
    assert rotations == {seed: running(hand_blocks(CLEAN), seed=seed).rotation for seed in rotations}

    # one stream, entered at each seed's rotation
    first = min(rotations, key=rotations.get)
    for seed, rotation in rotations.items():
        delay = rotation - rotations[first]
        assert np.array_equal(streams[seed][:500], streams[first][delay:delay + 500])

    lane = running(hand_blocks(CLEAN), seed=1)
    draws = [lane.rotation]
    for _ in range(6):
        lane.set(div_reset=1)
        lane.set(div_reset=0)
        draws.append(lane.rotation)
    assert len(set(draws)) > 1


# ------------------------------------------------------------------
# Comparator memory
# ------------------------------------------------------------------

@pytest.mark.parametrize("state", [0, 1])
def test_remember_against_a_loop(state):
    random = np.random.default_rng(state)
    values = random.normal(0.0, 5e-3, 3000)
    expected, last = [], state
    for value in values:
        last = int(value > (1e-3 - 4e-3 if last else 1e-3 + 4e-3))
        expected.append(last)
    decisions, after = remember(values, 1e-3, 4e-3, state)
    assert decisions.tolist() == [bool(bit) for bit in expected]
    assert after == expected[-1]
    plain, _ = remember(values, 1e-3, 0.0, state)
    assert np.array_equal(plain, values > 1e-3)
    assert remember(np.empty(0), 0.0, 1e-3, state)[1] == state


MEMORY_PULSE = [(-1, 0.0), (0, 0.3), (1, 0.1), (2, 0.02), (3, 0.01), (4, 0.0)]


def test_plus_comparator_follows_its_own_last_decision_not_bit_n_minus_2():
    """After 0 1 1 1 the +h1 comparator sees 0.41 V against 0.408 V, inside
    its 10 mV half-gap. Two UI before, the lane's bit was 1 but the
    comparator saw at most 0.23 V and decided 0, so it decides 0 again; a
    comparator without memory, or one keyed on bit n-2, decides 1."""
    settings = dict(h1=51, force=1, force_sel=(1, 1))
    bits = serial(running(hand_blocks(MEMORY_PULSE), noise_v=0, jitter_s=0, h1=0).words(WORDS))
    plain = serial(running(hand_blocks(MEMORY_PULSE, step=8e-3), noise_v=0, jitter_s=0,
                           **settings).words(WORDS))
    blocks = hand_blocks(MEMORY_PULSE, step=8e-3)
    blocks.half_gaps = np.full(4, 10e-3)
    memory = serial(running(blocks, noise_v=0, jitter_s=0, **settings).words(WORDS))

    n = np.arange(4, bits.size)
    after = n[(bits[n - 3] == 0) & (bits[n - 2] == 1) & (bits[n - 1] == 1) & (bits[n] == 1)]
    assert after.size > 1000
    assert np.all(memory[after - 2] == 0)
    assert np.all(memory[after] == 0)
    assert np.all(plain[after] == 1)
    clear = n[(bits[n - 3] == 1) & (bits[n - 2] == 1) & (bits[n - 1] == 1) & (bits[n] == 1)]
    assert clear.size > 1000 and np.all(memory[clear] == 1) and np.all(plain[clear] == 1)
    assert np.array_equal(memory[bits == 0], plain[bits == 0])


def test_cal_walk_sees_a_band_that_holds_either_state():
    """Input shorted, 7.3 mV half-gap, 1 mVrms: 1 mV above the centre the
    comparator keeps 0 after 0s and 1 after 1s; 9 mV from it the side
    decides."""
    blocks = hand_blocks(CLEAN, offsets=(1e-3, 0, 0, 0))
    blocks.half_gaps = np.full(4, 7.3e-3)
    lane = running(blocks, seed=3, **MAP)
    map_bits = serial(lane.words(4)).reshape(-1, 2)
    even_column = int(np.flatnonzero(map_bits.max(axis=0) == 0)[0])

    def share(trim):
        lane.set(h1=0, force_sel=(1, 1), trims=(trim, 32, 32, 32))
        return serial(lane.words(200)).reshape(-1, 2)[:, even_column].mean()

    assert [share(trim) for trim in (32, 36, 32, 27, 32)] == [0.0, 1.0, 1.0, 0.0, 0.0]


# ------------------------------------------------------------------
# Map and offset states
# ------------------------------------------------------------------

MAP = {"idle": 1, "cal": 1, "h1": 63, "force": 1, "force_sel": (1, 0)}


def test_forced_halves_read_all_zero_and_all_one():
    lane = running(hand_blocks(CLEAN), **MAP)
    words = lane.words(100)
    # the odd half samples first after a release at rotation 0, and is forced to -h1
    expected = EVEN if lane.rotation % 2 == 0 else ODD
    assert np.all(words == expected)
    lane.set(force_sel=(0, 1))
    assert np.all(lane.words(100) == (expected ^ 0xFFFFFFFF))


def test_cal_with_an_offset_gives_the_expected_share_of_ones():
    # 1 mVrms noise: +0.5 mV reads 69.1 % ones, -1 mV 15.9 %, +2.5 mV 99.4 %
    ctle_offsets = np.zeros(16)
    ctle_offsets[3] = 0.5e-3
    blocks = hand_blocks(CLEAN, offsets=(0.5e-3, 0, 0, -1e-3), ctle_offsets=ctle_offsets)
    lane = running(blocks, seed=7, **MAP)
    map_bits = serial(lane.words(4)).reshape(-1, 2)
    even_column = int(np.flatnonzero(map_bits.max(axis=0) == 0)[0])

    def shares(**settings):
        lane.set(**settings)
        bits = serial(lane.words(WORDS)).reshape(-1, 2)
        return bits[:, even_column].mean(), bits[:, 1 - even_column].mean()

    count = WORDS * 16
    for settings, expected in [({"h1": 0}, (ndtr(0.5), ndtr(-1.0))),
                               ({"boost": 3}, (ndtr(1.0), ndtr(-0.5))),
                               ({"boost": 0, "trims": (33, 32, 32, 32)}, (ndtr(2.5), ndtr(-1.0)))]:
        measured = shares(**settings)
        for share, probability in zip(measured, expected):
            assert abs(share - probability) < 4 * np.sqrt(probability * (1 - probability) / count)


def test_idle_far_end_holds_a_constant_level():
    lane = running(hand_blocks(CLEAN), h1=25)
    lane.words(5)
    lane.set(idle=1)
    lane.words(1)
    words = lane.words(50)
    assert np.all(words == words[0]) and words[0] in (0, 0xFFFFFFFF)
    lane.set(idle=0)
    lane.words(1)
    assert checker_errors(lane.words(200), PRBS7) == 0


@pytest.mark.parametrize("settings", [{"boost": 16}, {"h1": -1}, {"trims": (32, 32, 32)},
                                      {"trims": (32, 32, 32, 64)}, {"cal": 2}, {"force_sel": (2, 0)},
                                      {"pattern": "prbs9"}, {"div_reset": 0.5}])
def test_lane_refuses_bad_settings(settings):
    lane = Lane(hand_blocks(CLEAN))
    with pytest.raises(ValueError):
        lane.set(**settings)
