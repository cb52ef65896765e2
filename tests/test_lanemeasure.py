# ------------------------------------------------------------------
# test_lanemeasure.py: known answers for the lane measurements
# ------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import lanemeasure as lm  # noqa: E402

WIDTH = 32


# ------------------------------------------------------------------
# PRBS7
# ------------------------------------------------------------------

def test_prbs7_known_start():
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert lm.prbs7(16).tolist() == expected


def test_prbs7_recurrence_of_x7_x6_1():
    bits = lm.prbs7(300).astype(int)
    n = np.arange(7, 300)
    assert np.array_equal(bits[n], bits[n - 6] ^ bits[n - 7])


def test_prbs7_period_and_balance():
    bits = lm.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.count_nonzero(bits[:127]) == 64
    assert np.any(bits[:127] != bits[1:128])


def test_prbs7_other_seed_is_a_rotation():
    reference = "".join(map(str, lm.prbs7(254)))
    shifted = "".join(map(str, lm.prbs7(127, seed=0x01)))
    assert shifted in reference
    assert shifted != reference[:127]


@pytest.mark.parametrize("count, seed", [(0, 0x7F), (10, 0), (10, 0x80), (2.5, 0x7F)])
def test_prbs7_rejects_bad_arguments(count, seed):
    with pytest.raises(ValueError):
        lm.prbs7(count, seed)


# ------------------------------------------------------------------
# Transmitter PWL
# ------------------------------------------------------------------

def test_transmitter_pwl_points():
    points = lm.transmitter_pwl([0, 1, 1, 0], 100e-12, 20e-12, 2.7, 1.9, 50e-12)
    expected = [(0.0, 1.9), (140e-12, 1.9), (160e-12, 2.7),
                (340e-12, 2.7), (360e-12, 1.9), (450e-12, 1.9)]
    assert len(points) == len(expected)
    for (t, v), (te, ve) in zip(points, expected):
        assert t == pytest.approx(te, abs=1e-18)
        assert v == pytest.approx(ve)


def test_transmitter_pwl_crossings_and_complement():
    bits = lm.prbs7(40)
    unit_interval = 100e-12
    start = 30e-12
    positive = np.array(lm.transmitter_pwl(bits, unit_interval, 25e-12, 1.0, 0.0, start))
    negative = np.array(lm.transmitter_pwl(bits, unit_interval, 25e-12, 0.0, 1.0, start))

    centres = start + (np.arange(bits.size) + 0.5) * unit_interval
    assert np.array_equal(np.interp(centres, *positive.T) > 0.5, bits == 1)
    boundaries = start + np.arange(1, bits.size) * unit_interval
    changes = bits[1:] != bits[:-1]
    assert np.allclose(np.interp(boundaries[changes], *positive.T), 0.5)

    probe = np.linspace(0, positive[-1, 0], 997)
    total = np.interp(probe, *positive.T) + np.interp(probe, *negative.T)
    assert np.allclose(total, 1.0)


@pytest.mark.parametrize("bits, edge, start", [
    ([0, 1], 100e-12, 0.0),
    ([0, 2], 20e-12, 0.0),
    ([], 20e-12, 0.0),
    ([0, 1], 20e-12, -1e-12),
])
def test_transmitter_pwl_rejects_bad_arguments(bits, edge, start):
    with pytest.raises(ValueError):
        lm.transmitter_pwl(bits, 100e-12, edge, 1.0, 0.0, start)


def test_write_pwl_source(tmp_path):
    points = lm.transmitter_pwl([1, 0, 1], 100e-12, 20e-12, 2.5, 2.1, 0.0)
    path = tmp_path / "source.sp"
    lm.write_pwl_source(path, "Vtx_p", "tx_p", "0", points)
    lines = path.read_text().splitlines()
    assert lines[1] == "Vtx_p tx_p 0 PWL("
    assert lines[-1] == "+ )"
    numbers = [float(x) for line in lines[2:-1] for x in line[1:].split()]
    assert np.allclose(numbers, [x for point in points for x in point])
    with pytest.raises(ValueError):
        lm.write_pwl_source(path, "Itx", "tx_p", "0", points)


# ------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------

NAMES = ["v(in_p)", "v(out)", "i(vvcc)"]


def test_read_wrdata_plain():
    time, values = lm.read_wrdata(CASES / "wrdata_plain.txt", NAMES)
    assert np.allclose(time, [0, 1e-11, 2e-11, 3e-11], rtol=0, atol=1e-20)
    assert np.allclose(values["v(in_p)"], [0, 0.1, 0.2, 0.3])
    assert np.allclose(values["v(out)"], [2.5, 2.5, 2.4, 2.3])
    assert np.allclose(values["i(vvcc)"], [0, -0.01, -0.02, -0.03])


def test_read_wrdata_header_checked():
    time, values = lm.read_wrdata(CASES / "wrdata_named.txt", NAMES)
    assert np.allclose(values["v(out)"], [2.5, 2.5, 2.4, 2.3])
    with pytest.raises(ValueError):
        lm.read_wrdata(CASES / "wrdata_named.txt", ["v(out)", "v(in_p)", "i(vvcc)"])


@pytest.mark.parametrize("case, names", [
    ("wrdata_short_row.txt", NAMES),
    ("wrdata_garbled.txt", NAMES),
    ("wrdata_nan.txt", NAMES),
    ("wrdata_time_mismatch.txt", NAMES),
    ("wrdata_time_backwards.txt", NAMES),
    ("wrdata_empty.txt", NAMES),
    ("wrdata_plain.txt", NAMES[:2]),
    ("wrdata_plain.txt", NAMES + ["v(extra)"]),
])
def test_read_wrdata_rejects_bad_files(case, names):
    with pytest.raises(ValueError):
        lm.read_wrdata(CASES / case, names)


def test_read_wrdata_missing_file():
    with pytest.raises(OSError):
        lm.read_wrdata(CASES / "wrdata_absent.txt", NAMES)


# ------------------------------------------------------------------
# Word capture
# ------------------------------------------------------------------

VDD         = 1.2
WORD_PERIOD = 3.2e-9
STEP        = 10e-12


def square_clock(time, period, rise=50e-12):
    """CMOS clock rising through vdd / 2 at k * period, falling at (k + 1/2) * period."""
    phase = np.mod(time + period / 4, period) - period / 4
    up = np.clip(0.5 + phase / rise, 0, 1)
    down = np.clip(0.5 - (phase - period / 2) / rise, 0, 1)
    return VDD * np.minimum(up, down)


def word_waveforms(time, words, period, rise=50e-12):
    """data[k] holds words[w][k] from the falling edge before edge w to the one after."""
    changes = (np.arange(len(words)) - 0.5) * period
    waveforms = np.empty((WIDTH, time.size))
    for k in range(WIDTH):
        level = np.full(time.size, float(words[0][k]))
        for w in range(1, len(words)):
            ramp = np.clip((time - changes[w]) / rise + 0.5, 0, 1)
            level += (words[w][k] - words[w - 1][k]) * ramp
        waveforms[k] = VDD * (0.1 + 0.8 * level)
    return waveforms


def test_sample_words_known_words():
    words = lm.prbs7(5 * WIDTH).reshape(5, WIDTH)
    time = np.arange(-WORD_PERIOD / 2, 4.6 * WORD_PERIOD, STEP)
    waveforms = word_waveforms(time, words, WORD_PERIOD)
    clock = square_clock(time, WORD_PERIOD)
    captured, unstable = lm.sample_words(time, waveforms, clock, VDD, 100e-12, 100e-12)
    assert np.array_equal(captured, words)
    assert not unstable.any()

    edges = lm.rising_edges(time, clock, VDD / 2)
    assert np.allclose(edges, np.arange(5) * WORD_PERIOD, atol=1e-15)


def test_sample_words_threshold_at_half_vdd():
    time = np.arange(0, 2 * WORD_PERIOD, STEP)
    clock = square_clock(time, WORD_PERIOD)
    waveforms = np.full((WIDTH, time.size), 0.4 * VDD)
    waveforms[3] = 0.6 * VDD
    captured, unstable = lm.sample_words(time, waveforms, clock, VDD, 50e-12, 50e-12)
    expected = np.zeros(WIDTH, dtype=int)
    expected[3] = 1
    assert captured.shape == (1, WIDTH)
    assert np.array_equal(captured[0], expected)
    assert not unstable.any()


@pytest.mark.parametrize("change, bad", [
    (-80e-12, True),
    (-120e-12, False),
    (+15e-12, True),
    (+40e-12, False),
])
def test_sample_words_setup_and_hold_window(change, bad):
    time = np.arange(0, 2 * WORD_PERIOD, 1e-12)
    clock = square_clock(time, WORD_PERIOD)
    edge = WORD_PERIOD
    waveforms = np.full((WIDTH, time.size), 0.1 * VDD)
    waveforms[7] = np.where(time < edge + change, 0.1 * VDD, 0.9 * VDD)
    captured, unstable = lm.sample_words(time, waveforms, clock, VDD, 100e-12, 25e-12)
    assert unstable[0, 7] == bad
    assert np.count_nonzero(unstable) == int(bad)
    assert captured[0, 7] == (1 if change < 0 else 0)


@pytest.mark.parametrize("setup, hold, bad", [
    (100e-12, 25e-12, False),
    (25e-12, 100e-12, True),
])
def test_sample_words_window_between_samples(setup, hold, bad):
    step = 100e-12
    time = np.arange(0, 2 * WORD_PERIOD, step)
    clock = square_clock(time, WORD_PERIOD, rise=2 * step)
    edge = WORD_PERIOD
    waveforms = np.full((WIDTH, time.size), 0.1 * VDD)
    waveforms[2] = np.where(time < edge + step / 2, 0.1 * VDD, 0.9 * VDD)
    assert lm.rising_edges(time, clock, VDD / 2)[0] == pytest.approx(edge)
    captured, unstable = lm.sample_words(time, waveforms, clock, VDD, setup, hold)
    assert captured[0, 2] == 0
    assert unstable[0, 2] == bad


def test_sample_words_drops_edge_without_window():
    time = np.arange(0, 2 * WORD_PERIOD + 20e-12, STEP)
    clock = square_clock(time, WORD_PERIOD)
    waveforms = np.zeros((WIDTH, time.size))
    captured, _ = lm.sample_words(time, waveforms, clock, VDD, 100e-12, 50e-12)
    assert captured.shape == (1, WIDTH)


def test_sample_words_rejects_bad_input():
    time = np.arange(0, 2 * WORD_PERIOD, STEP)
    clock = square_clock(time, WORD_PERIOD)
    waveforms = np.zeros((WIDTH, time.size))
    with pytest.raises(ValueError):
        lm.sample_words(time, waveforms[:, :-1], clock, VDD, 0, 0)
    with pytest.raises(ValueError):
        lm.sample_words(time, waveforms, np.zeros(time.size), VDD, 0, 0)
    with pytest.raises(ValueError):
        lm.sample_words(time, waveforms, clock, VDD, -1e-12, 0)
    broken = waveforms.copy()
    broken[0, 5] = np.nan
    with pytest.raises(ValueError):
        lm.sample_words(time, broken, clock, VDD, 0, 0)


# ------------------------------------------------------------------
# Bit compare
# ------------------------------------------------------------------

def test_compare_bits_finds_latency():
    sent = lm.prbs7(400)
    words = sent[37:37 + 4 * WIDTH].reshape(4, WIDTH)
    unstable = np.zeros(words.shape, dtype=bool)
    assert lm.compare_bits(sent, words, unstable, 0) == (0, 128, 37)
    assert lm.compare_bits(sent, words, unstable, 1) == (0, 96, 37 + WIDTH)


def test_compare_bits_natural_order_only():
    sent = lm.prbs7(400)
    words = sent[37:37 + 4 * WIDTH].reshape(4, WIDTH)
    unstable = np.zeros(words.shape, dtype=bool)
    errors, _, _ = lm.compare_bits(sent, words[:, ::-1], unstable, 0)
    assert errors > 10


def test_compare_bits_counts_errors_and_unstable():
    sent = lm.prbs7(400)
    words = sent[37:37 + 4 * WIDTH].reshape(4, WIDTH).copy()
    words[0, 5] ^= 1
    words[2, 0] ^= 1
    words[3, 31] ^= 1
    unstable = np.zeros(words.shape, dtype=bool)
    unstable[1, 9] = True
    assert lm.compare_bits(sent, words, unstable, 0) == (4, 128, 37)
    assert lm.compare_bits(sent, words, unstable, 1) == (3, 96, 37 + WIDTH)


@pytest.mark.parametrize("first_flips, second_flips, offset", [
    ([3, 40], [10], 64),
    ([10], [3, 40], 0),
])
def test_compare_bits_picks_fewest_errors_either_order(first_flips, second_flips, offset):
    received = lm.prbs7(64)
    first = received.copy()
    first[first_flips] ^= 1
    second = received.copy()
    second[second_flips] ^= 1
    sent = np.concatenate((first, second))
    words = received.reshape(2, WIDTH)
    unstable = np.zeros(words.shape, dtype=bool)
    assert lm.compare_bits(sent, words, unstable, 0) == (1, 64, offset)


def test_compare_bits_rejects_bad_input():
    sent = lm.prbs7(200)
    words = sent[:2 * WIDTH].reshape(2, WIDTH)
    unstable = np.zeros(words.shape, dtype=bool)
    with pytest.raises(ValueError):
        lm.compare_bits(sent, words, unstable, 2)
    with pytest.raises(ValueError):
        lm.compare_bits(sent[:40], words, unstable, 0)
    with pytest.raises(ValueError):
        lm.compare_bits(sent, words, unstable[:1], 0)
    with pytest.raises(ValueError):
        lm.compare_bits(sent, words * 2, unstable, 0)
    with pytest.raises(ValueError):
        lm.compare_bits(sent, words, unstable, -1)


# ------------------------------------------------------------------
# Eye height
# ------------------------------------------------------------------

def test_eye_height_known_value_in_both_orders():
    values = np.array([0.100, 0.080, -0.050, -0.120])
    thresholds = np.array([0.010, 0.010, 0.010, -0.010])
    bits = np.array([1, 1, 0, 0])
    assert lm.eye_height(values, thresholds, bits) == pytest.approx(0.130)
    assert lm.eye_height(values[::-1], thresholds[::-1], bits[::-1]) == pytest.approx(0.130)


def test_eye_height_worst_of_each_level():
    values = np.array([0.090, 0.060, 0.075, -0.070, -0.020, -0.050])
    thresholds = np.array([0.000, 0.020, 0.000, -0.010, -0.030, 0.000])
    bits = np.array([1, 1, 1, 0, 0, 0])
    assert lm.eye_height(values, thresholds, bits) == pytest.approx(0.030)
    order = [5, 2, 4, 1, 3, 0]
    assert lm.eye_height(values[order], thresholds[order], bits[order]) == pytest.approx(0.030)


def test_eye_height_closed_is_negative():
    values = np.array([0.020, -0.010, 0.030, -0.040])
    thresholds = np.zeros(4)
    bits = np.array([1, 1, 0, 0])
    assert lm.eye_height(values, thresholds, bits) == pytest.approx(-0.040)


@pytest.mark.parametrize("values, thresholds, bits", [
    ([0.1, 0.2], [0.0, 0.0], [1, 1]),
    ([0.1, 0.2], [0.0, 0.0], [0, 0]),
    ([0.1, 0.2], [0.0], [1, 0]),
    ([0.1, np.nan], [0.0, 0.0], [1, 0]),
    ([0.1, -0.1], [0.0, 0.0], [1, 2]),
])
def test_eye_height_rejects_bad_input(values, thresholds, bits):
    with pytest.raises(ValueError):
        lm.eye_height(values, thresholds, bits)


# ------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------

def test_energy_per_bit_constant_supplies():
    time = np.linspace(0, 10e-9, 11)
    vcc_current = np.full(time.size, -10e-3)
    vdd_current = np.full(time.size, -5e-3)
    energy = lm.energy_per_bit(time, [vcc_current, vdd_current], [2.5, 1.2],
                               1e-9, 9e-9, 10e9)
    assert energy == pytest.approx(3.1e-12)


def test_mean_power_trapezoid_window_off_grid():
    time = np.linspace(0, 10e-9, 11)
    current = -20e-3 * time / 10e-9
    assert lm.mean_power(time, current, 2.5, 2.5e-9, 7.5e-9) == pytest.approx(25e-3)
    assert lm.mean_power(time, current, 2.5, 0.0, 2.5e-9) == pytest.approx(6.25e-3)


def test_mean_power_voltage_waveform_and_sign():
    time = np.linspace(0, 4e-9, 5)
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3, -3e-3])
    voltage = np.array([1.0, 1.0, 2.0, 2.0, 2.0])
    assert lm.mean_power(time, current, voltage, 0, 4e-9) == pytest.approx(4.125e-3)
    assert lm.mean_power(time, -current, voltage, 0, 4e-9) == pytest.approx(-4.125e-3)


@pytest.mark.parametrize("start, stop", [(5e-9, 5e-9), (6e-9, 5e-9), (-1e-9, 5e-9), (1e-9, 11e-9)])
def test_energy_per_bit_rejects_empty_window(start, stop):
    time = np.linspace(0, 10e-9, 11)
    current = np.full(time.size, -1e-3)
    with pytest.raises(ValueError):
        lm.energy_per_bit(time, [current], [2.5], start, stop, 10e9)


def test_energy_per_bit_rejects_bad_input():
    time = np.linspace(0, 10e-9, 11)
    current = np.full(time.size, -1e-3)
    with pytest.raises(ValueError):
        lm.energy_per_bit(time, [current], [2.5, 1.2], 0, 5e-9, 10e9)
    with pytest.raises(ValueError):
        lm.energy_per_bit(time, [], [], 0, 5e-9, 10e9)
    with pytest.raises(ValueError):
        lm.energy_per_bit(time, [current[:-1]], [2.5], 0, 5e-9, 10e9)
    with pytest.raises(ValueError):
        lm.energy_per_bit(time, [current], [2.5], 0, 5e-9, 0)


# ------------------------------------------------------------------
# Round trip through ngspice
# ------------------------------------------------------------------

def test_ngspice_round_trip(tmp_path):
    bits = [1, 0, 1, 1, 0]
    points = lm.transmitter_pwl(bits, 100e-12, 20e-12, 2.0, 1.0, 0.0)
    lm.write_pwl_source(tmp_path / "source.sp", "Vtx", "tx", "0", points)
    (tmp_path / "deck.sp").write_text(
        "round trip of the transmitter PWL\n"
        ".include source.sp\n"
        "Rload tx 0 1k\n"
        ".control\n"
        "set num_threads=1\n"
        "tran 1p 500p\n"
        "wrdata out.txt v(tx) i(vtx)\n"
        ".endc\n"
        ".end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr

    time, values = lm.read_wrdata(tmp_path / "out.txt", ["v(tx)", "i(vtx)"])
    centres = (np.arange(len(bits)) + 0.5) * 100e-12
    assert np.allclose(np.interp(centres, time, values["v(tx)"]),
                       np.where(np.array(bits) == 1, 2.0, 1.0), atol=1e-6)

    # three 4 mW bits, two 1 mW bits, three 20 ps ramps of 7/3 mW mean
    power = lm.mean_power(time, values["i(vtx)"], values["v(tx)"], 0.0, 500e-12)
    assert power == pytest.approx(2.78e-3, rel=1e-3)


# ------------------------------------------------------------------
# Sampling instant
# ------------------------------------------------------------------

STEPS = np.arange(-20e-12, 61e-12, 10e-12)


def test_sampling_instant_known_flip():
    decisions = (STEPS < 35e-12).astype(int)
    assert lm.sampling_instant(STEPS, decisions) == pytest.approx(35e-12)


def test_sampling_instant_negative_and_shuffled():
    decisions = (STEPS < -15e-12).astype(int)
    order = [4, 0, 7, 2, 8, 1, 5, 3, 6]
    assert lm.sampling_instant(STEPS[order], decisions[order]) == pytest.approx(-15e-12)


def test_sampling_instant_falling_step():
    decisions = (STEPS >= 25e-12).astype(int)
    assert lm.sampling_instant(STEPS, decisions, new_value=0) == pytest.approx(25e-12)


@pytest.mark.parametrize("decisions", [
    [1, 1, 1, 1, 1, 1, 1, 1, 1],
    [0, 0, 0, 0, 0, 0, 0, 0, 0],
    [1, 1, 1, 0, 0, 1, 1, 0, 0],
    [0, 0, 0, 0, 1, 1, 1, 1, 1],
    [1, 1, 1, 2, 0, 0, 0, 0, 0],
    [1, 1, 1, 1, 0, 0, 0, 0],
])
def test_sampling_instant_rejects_bad_sweeps(decisions):
    with pytest.raises(ValueError):
        lm.sampling_instant(STEPS, decisions)


def test_sampling_instant_rejects_repeated_steps():
    times = np.array([0.0, 10e-12, 10e-12, 20e-12])
    with pytest.raises(ValueError):
        lm.sampling_instant(times, [1, 1, 0, 0])
