# ------------------------------------------------------------------
# test_threshold.py: known answers for the threshold bench
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import comparators  # noqa: E402
import threshold  # noqa: E402
from blockrun import BenchError  # noqa: E402

CODES = threshold.CODES
TOP = threshold.TOP
NAMES = list(comparators.COMPARATORS)


# ------------------------------------------------------------------
# Static crossings
# ------------------------------------------------------------------

def test_sweep_crossing_known_answer():
    inputs = np.linspace(-0.05, 0.05, 41)
    assert threshold.sweep_crossing(inputs, 2.4 * (inputs - 0.0123)) == pytest.approx(0.0123, abs=1e-12)


@pytest.mark.parametrize("output", [
    lambda x: -2.4 * (x - 0.01),          # falls through zero
    lambda x: x + 1.0,                    # never crosses
    lambda x: np.sin(300 * x),            # crosses many times
])
def test_sweep_crossing_rejects_wrong_sweeps(output):
    inputs = np.linspace(-0.05, 0.05, 41)
    with pytest.raises(BenchError):
        threshold.sweep_crossing(inputs, output(inputs))


def test_sweep_crossing_rejects_garbled_input():
    inputs = np.linspace(-0.05, 0.05, 41)
    output = inputs.copy()
    output[3] = np.nan
    with pytest.raises(BenchError):
        threshold.sweep_crossing(inputs, output)
    with pytest.raises(BenchError):
        threshold.sweep_crossing(inputs[::-1], output[::-1])
    with pytest.raises(BenchError):
        threshold.sweep_crossing([0.0], [1.0])


def test_window_crossing_exact_on_a_line_and_its_trust():
    crossing, trusted = threshold.window_crossing([0.040, 0.042], [-2.4e-3, 2.4e-3], 4e-3)
    assert crossing == pytest.approx(0.041, abs=1e-12)
    assert trusted
    crossing, trusted = threshold.window_crossing([0.040, 0.042], [-30e-3, -25e-3], 4e-3)
    assert crossing == pytest.approx(0.052, abs=1e-9)
    assert not trusted


def test_window_crossing_rejects_falling_or_garbled_windows():
    with pytest.raises(BenchError):
        threshold.window_crossing([0.040, 0.042], [2e-3, -2e-3], 4e-3)
    with pytest.raises(BenchError):
        threshold.window_crossing([0.040, 0.040], [-2e-3, 2e-3], 4e-3)
    with pytest.raises(BenchError):
        threshold.window_crossing([0.040, np.nan], [-2e-3, 2e-3], 4e-3)
    with pytest.raises(BenchError):
        threshold.window_crossing([0.040], [-2e-3], 4e-3)


# ------------------------------------------------------------------
# Clocked decisions
# ------------------------------------------------------------------

RATE = 4e-12            # regeneration time constant of the synthetic latch
GAIN = 2.4              # input to output at the start of regeneration
SWING = 0.275


def latch_wave(time, edges, resolved):
    """Output of a synthetic latch: each decision grows as tanh of an exponential from its edge."""
    output = np.zeros_like(time)
    for edge, start in zip(edges, resolved):
        inside = (time >= edge) & (time < edge + 100e-12)
        grown = start * np.exp((time[inside] - edge) / RATE)
        output[inside] = SWING * np.tanh(grown / SWING)
    return output


def test_regeneration_times_of_an_exponential():
    time = np.arange(0, 400e-12, 0.05e-12)
    wave = latch_wave(time, [100e-12], [-2e-3])
    sign, low, high = comparators.regeneration(time, wave, 100e-12, 10e-3, 40e-3, 90e-12)
    assert sign == -1
    assert low == pytest.approx(RATE * np.log(10e-3 / 2e-3), abs=0.1e-12)
    assert high - low == pytest.approx(RATE * np.log(4) * 1.0, rel=0.15)


def test_regeneration_marks_a_stalled_decision_and_rejects_a_started_one():
    time = np.arange(0, 400e-12, 0.05e-12)
    stalled = latch_wave(time, [100e-12], [1e-9])
    assert comparators.regeneration(time, stalled, 100e-12, 10e-3, 40e-3, 20e-12) is None
    started = np.full_like(time, 0.2)
    with pytest.raises(BenchError):
        comparators.regeneration(time, started, 100e-12, 10e-3, 40e-3, 90e-12)


@pytest.mark.parametrize("true_threshold", [0.0503, 0.0517])
def test_pair_threshold_finds_the_balance_in_both_orders(true_threshold):
    time = np.arange(0, 800e-12, 0.05e-12)
    edges = [100e-12, 300e-12]
    inputs = [0.050, 0.052]
    wave = latch_wave(time, edges, [GAIN * (x - true_threshold) for x in inputs])
    pair = [(x, *comparators.regeneration(time, wave, edge, 10e-3, 40e-3, 90e-12)) for x, edge in zip(inputs, edges)]
    found = comparators.pair_threshold(pair[0], pair[1], 10e-3, 40e-3)
    assert found == pytest.approx(true_threshold, abs=0.05e-3)
    reverse = comparators.pair_threshold(pair[1], pair[0], 10e-3, 40e-3)
    assert reverse == pytest.approx(true_threshold, abs=0.05e-3)


def test_pair_threshold_rejects_pairs_that_do_not_straddle():
    with pytest.raises(BenchError):
        comparators.pair_threshold((0.050, 1, 5e-12, 10e-12), (0.052, 1, 6e-12, 11e-12), 10e-3, 40e-3)
    with pytest.raises(BenchError):
        comparators.pair_threshold((0.050, 1, 5e-12, 10e-12), (0.052, -1, 6e-12, 11e-12), 10e-3, 40e-3)
    with pytest.raises(BenchError):
        comparators.pair_threshold((0.050, -1, 5e-12, 4e-12), (0.052, 1, 6e-12, 11e-12), 10e-3, 40e-3)


def ramp_case(rising, true_threshold):
    time = np.arange(0, 2000e-12, 0.05e-12)
    edges = 100e-12 + 200e-12 * np.arange(8)
    inputs = np.linspace(-0.006, 0.008, 8) if rising else np.linspace(0.008, -0.006, 8)
    wave = latch_wave(time, edges, GAIN * (inputs - true_threshold))
    return time, wave, edges, inputs


@pytest.mark.parametrize("rising", [True, False])
def test_ramp_flip_rising_and_falling(rising):
    time, wave, edges, inputs = ramp_case(rising, 0.0011)
    assert threshold.ramp_flip(time, wave, edges, inputs, rising) == pytest.approx(0.0011, abs=0.05e-3)


def test_ramp_flip_rejects_flips_against_the_ramp():
    time, wave, edges, inputs = ramp_case(True, 0.0011)
    with pytest.raises(BenchError):
        threshold.ramp_flip(time, wave, edges, inputs, False)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("beyond, direction", [(0.02, 1), (-0.02, -1)])
def test_ramp_flip_gives_the_way_to_a_threshold_beyond_the_ramp(rising, beyond, direction):
    time, wave, edges, inputs = ramp_case(rising, beyond)
    with pytest.raises(threshold.NoFlip) as missed:
        threshold.ramp_flip(time, wave, edges, inputs, rising)
    assert missed.value.direction == direction


def test_ramp_flip_takes_a_stalled_decision_as_the_threshold():
    time, wave, edges, inputs = ramp_case(True, 0.0)
    at = inputs[3] + 1e-12
    wave = latch_wave(time, edges, GAIN * (inputs - at))
    assert threshold.ramp_flip(time, wave, edges, inputs, True) == pytest.approx(at, abs=1e-9)


def fake_rounds(truth, runs, hysteresis=0.0):
    """A clocked round whose comparators flip hysteresis above their
    threshold on a rising ramp and as far below it on a falling one; a
    ramp sees a flip within RAMP_MARGIN of its centre."""
    def clocked_round(settings, centres, name_of_run, memory=True):
        runs.append(name_of_run)
        found, moves = {}, {}
        for code, chosen in threshold.WINDOWS:
            for name in chosen:
                gaps = [truth[name][code] + side * hysteresis - centres[name][code] for side in (1, -1)]
                beyond = [gap for gap in gaps if abs(gap) > threshold.RAMP_MARGIN]
                if beyond:
                    moves[(name, code)] = 1 if beyond[0] > 0 else -1
                else:
                    found[(name, code)] = (truth[name][code], hysteresis)
        return found, moves, {}
    return clocked_round


@pytest.mark.parametrize("shift", [0.015, -0.015, 0.034])
def test_clocked_rounds_move_towards_a_far_threshold(monkeypatch, shift):
    static = ideal()
    truth = {name: {0: levels[0], TOP: levels[TOP]} for name, levels in static.items()}
    truth["even_minus"][TOP] += shift
    runs = []
    monkeypatch.setattr(threshold, "clocked_round", fake_rounds(truth, runs))
    found, _ = threshold.clocked_thresholds({}, static)
    assert found[("even_minus", TOP)][0] == pytest.approx(truth["even_minus"][TOP])
    assert found[("odd_plus", 0)][0] == pytest.approx(truth["odd_plus"][0])
    assert len(runs) == (2 if abs(shift) < threshold.RAMP_MARGIN + threshold.RAMP_MOVE else 3)


def test_clocked_rounds_reach_a_comparator_with_hysteresis(monkeypatch):
    static = ideal()
    truth = {name: {0: levels[0], TOP: levels[TOP]} for name, levels in static.items()}
    truth["even_minus"][TOP] -= 0.011
    runs = []
    monkeypatch.setattr(threshold, "clocked_round", fake_rounds(truth, runs, hysteresis=0.0021))
    found, _ = threshold.clocked_thresholds({}, static)
    assert found[("even_minus", TOP)] == pytest.approx((truth["even_minus"][TOP], 0.0021))
    assert len(runs) == 2


def test_clocked_rounds_end_in_an_error_when_no_flip_is_reached(monkeypatch):
    static = ideal()
    truth = {name: {0: levels[0], TOP: levels[TOP]} for name, levels in static.items()}
    truth["odd_minus"][0] -= 0.1
    monkeypatch.setattr(threshold, "clocked_round", fake_rounds(truth, []))
    with pytest.raises(BenchError, match="odd_minus at code 0"):
        threshold.clocked_thresholds({}, static)


def test_clocked_round_runs_again_at_reltol_1e_4_after_a_failed_run(monkeypatch, tmp_path):
    """A clocked deck that stops is run once more at reltol 1e-4; a
    second failure stops the bench."""
    runs = []

    def run_ngspice(folder, name, text):
        runs.append((name, threshold.blockrun.TIGHT in text.splitlines()))
        if len(runs) == 1 or name == "clocked_tight" and fail_again:
            raise BenchError(f"ngspice failed on {name}")

    def read_table(path, names):
        raise RuntimeError(f"read {path.name}")

    monkeypatch.setattr(comparators, "deck", lambda settings, name, clocked, sources, control, options="":
                        "\n".join([name, options]))
    monkeypatch.setattr(threshold.blockrun, "run_ngspice", run_ngspice)
    monkeypatch.setattr(threshold.blockrun, "read_table", read_table)
    centres = {name: {0: levels[0], TOP: levels[TOP]} for name, levels in ideal().items()}
    fail_again = False
    with pytest.raises(RuntimeError, match="read clocked.dat"):
        threshold.clocked_round({"folder": tmp_path, "vdd": 1.2, "vcc": 2.5}, centres, "clocked")
    assert runs == [("clocked", False), ("clocked_tight", True)]
    runs.clear()
    fail_again = True
    with pytest.raises(BenchError, match="clocked_tight"):
        threshold.clocked_round({"folder": tmp_path, "vdd": 1.2, "vcc": 2.5}, centres, "clocked")


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def ideal(step=2.5e-3, offsets=(0.0, 0.0, 0.0, 0.0), gains=(1.0, 1.0, 1.0, 1.0)):
    codes = np.arange(CODES)
    return {name: offset + comparators.COMPARATORS[name][1] * gain * step * codes
            for name, offset, gain in zip(NAMES, offsets, gains)}


def test_figures_of_ideal_dacs():
    figures = threshold.threshold_figures(ideal(offsets=(0.5e-3, -1.2e-3, 0.0, 0.2e-3)))
    assert figures["floor"] == pytest.approx(1.2e-3)
    assert figures["range"] == pytest.approx(63 * 2.5e-3 - 0.2e-3)
    assert figures["step_max"] == pytest.approx(2.5e-3)
    assert figures["step_min"] == pytest.approx(2.5e-3)
    assert figures["reversals"] == 0


@pytest.mark.parametrize("faulty", NAMES)
def test_figures_pick_the_worst_comparator_whichever_it_is(faulty):
    levels = ideal()
    sign = comparators.COMPARATORS[faulty][1]
    levels[faulty] = levels[faulty].copy()
    levels[faulty][32:] -= sign * 3e-3           # a major-carry reversal
    levels[faulty][5:] += sign * 1.5e-3          # one large step earlier
    figures = threshold.threshold_figures(levels)
    assert figures["reversals"] == 1
    assert figures["step_min"] == pytest.approx(-0.5e-3)
    assert figures["step_max"] == pytest.approx(4.0e-3)
    assert figures["range"] == pytest.approx(63 * 2.5e-3 - 1.5e-3)


def test_figures_reject_missing_or_garbled_comparators():
    levels = ideal()
    del levels["odd_minus"]
    with pytest.raises(BenchError):
        threshold.threshold_figures(levels)
    levels = ideal()
    levels["odd_plus"] = levels["odd_plus"][:40]
    with pytest.raises(BenchError):
        threshold.threshold_figures(levels)
    levels = ideal()
    levels["even_plus"] = levels["even_plus"].copy()
    levels["even_plus"][7] = np.nan
    with pytest.raises(BenchError):
        threshold.threshold_figures(levels)


@pytest.mark.parametrize("gains", [(1.02, 1.0, 0.98, 1.0), (1.0, 0.98, 1.0, 1.02)])
def test_gain_mismatch_at_h1_in_both_orders(gains):
    worst, spread, code = threshold.gain_mismatch(ideal(offsets=(1e-3, -2e-3, 0.5e-3, 0.0), gains=gains), 40e-3)
    assert code == 16
    assert worst == pytest.approx(0.8e-3, rel=1e-9)
    assert spread == pytest.approx(1.6e-3, rel=1e-9)


def test_gain_mismatch_needs_a_growing_threshold():
    with pytest.raises(BenchError):
        threshold.gain_mismatch({"even_plus": np.zeros(CODES), "odd_plus": np.zeros(CODES)}, 40e-3)
    with pytest.raises(BenchError):
        threshold.gain_mismatch({"even_plus": ideal()["even_plus"]}, 40e-3)


def test_carried_shift_is_linear_between_the_clocked_ends():
    static = ideal()
    clocked = {}
    for name in NAMES:
        clocked[(name, 0)] = (static[name][0] + 1e-3, 0.5e-3)
        clocked[(name, threshold.TOP)] = (static[name][threshold.TOP] - 0.26e-3, 0.5e-3)
    moved = threshold.carried_shift(static, clocked)
    for name in NAMES:
        shift = moved[name] - static[name]
        assert shift[0] == pytest.approx(1e-3)
        assert shift[threshold.TOP] == pytest.approx(-0.26e-3)
        assert np.allclose(np.diff(shift), -1.26e-3 / threshold.TOP)


# ------------------------------------------------------------------
# Clocked plan
# ------------------------------------------------------------------

def test_ramp_plan_places_each_comparator_about_its_own_threshold():
    static = ideal(offsets=(0.3e-3, -0.4e-3, 0.1e-3, 0.0))
    points, starts, ramps, stop = threshold.ramp_plan(static)
    assert len(starts) == len(threshold.WINDOWS) + 1 == len(ramps) + 1
    for (code, _), measured in zip(threshold.WINDOWS, ramps):
        (up_start, up_stop, up), (down_start, down_stop, down) = measured
        assert up and not down
        assert up_stop == pytest.approx(down_start)
        for name, line in points.items():
            times = np.array([t for t, _ in line])
            values = np.array([v for _, v in line])
            assert np.all(np.diff(times) > 0)
            middle = 0.5 * (up_start + up_stop)
            assert np.interp(middle, times, values) == pytest.approx(static[name][code], abs=1e-9)
    assert stop > ramps[-1][-1][1]
    window = threshold.memory_window(static, starts[-1])
    for name, line in points.items():
        times = np.array([t for t, _ in line])
        values = np.array([v for _, v in line])
        first, levels, probes = window[name]
        assert comparators.sample_time(name, first) - comparators.CLOCK_PERIOD / 2 > ramps[-1][-1][1]
        assert comparators.sample_time(name, first + len(levels) - 1) < stop
        for decision, _, _, level in probes:
            at = comparators.sample_time(name, decision)
            assert np.interp(at, times, values) == pytest.approx(static[name][0] + level, abs=1e-12)


def test_ramp_plan_without_memory_stops_after_the_last_ramp():
    static = ideal(offsets=(0.3e-3, -0.4e-3, 0.1e-3, 0.0))
    points, starts, ramps, stop = threshold.ramp_plan(static, memory=False)
    _, with_starts, with_ramps, with_stop = threshold.ramp_plan(static)
    assert len(starts) == len(threshold.WINDOWS) == len(ramps)
    assert ramps == with_ramps and starts == with_starts[:-1]
    assert stop == pytest.approx(ramps[-1][-1][1])
    assert stop < with_stop - 10 * comparators.CLOCK_PERIOD
    for line in points.values():
        assert max(t for t, _ in line) <= stop


def test_clocked_deck_without_memory_holds_the_ramp_windows_only(monkeypatch):
    monkeypatch.setattr(comparators, "deck", lambda settings, name, clocked, sources, control, options="":
                        sources + "\n" + control)
    monkeypatch.setattr(comparators, "running_clock", lambda settings: [])
    static = ideal()
    settings = {"vdd": 1.2, "vcc": 2.5}
    short, _ = threshold.clocked_deck(settings, static, memory=False)
    long, _ = threshold.clocked_deck(settings, static)
    _, _, _, stop = threshold.ramp_plan(static, memory=False)
    _, _, _, with_stop = threshold.ramp_plan(static)
    assert f"tran 0.5p {stop:g} 0 4p" in short
    assert f"tran 0.5p {with_stop:g} 0 4p" in long


def test_static_points_step_the_bits_between_codes():
    expected = ideal(offsets=(0.2e-3, -0.1e-3, 0.0, 0.3e-3))
    bits, levels, measured = threshold.static_points(expected)
    assert measured.size == CODES
    assert bits.shape == (CODES * 2 + (CODES - 1) * threshold.STEP_POINTS, 6)
    assert np.max(np.abs(np.diff(bits, axis=0))) <= 1 / (threshold.STEP_POINTS + 1) + 1e-12
    for code in (0, 31, 32, 63):
        rows = slice(measured[code], measured[code] + 2)
        assert np.all(bits[rows] == threshold.code_bits([code])[0])
        for name in NAMES:
            assert np.allclose(levels[name][rows], expected[name][code] + np.array([-1, 1]) * threshold.WINDOW)


def test_ramp_flip_with_a_decision_offset_from_the_tracked_output():
    time, wave, edges, inputs = ramp_case(True, 0.0011)
    tracked = np.zeros_like(time)
    for edge in edges:
        tracked += np.where((time > edge - 20e-12) & (time <= edge), 0.015, 0.0)
    shifted = wave + tracked
    assert threshold.ramp_flip(time, shifted, edges, inputs, True) == pytest.approx(0.0011, abs=0.25e-3)


def test_pair_levels_rise_above_the_starts():
    time = np.arange(0, 400e-12, 0.05e-12)
    wave = latch_wave(time, [100e-12, 300e-12], [2e-3, -1e-3])
    assert comparators.pair_levels(time, wave, [100e-12, 300e-12]) == (comparators.LOW_LEVEL, comparators.HIGH_LEVEL)
    wave[(time > 90e-12) & (time <= 100e-12)] = 0.02
    low, high = comparators.pair_levels(time, wave, [100e-12, 300e-12])
    assert low == pytest.approx(0.03)
    assert high == pytest.approx(0.12)
    wave[(time > 90e-12) & (time <= 100e-12)] = 0.0253
    low, high = comparators.pair_levels(time, wave, [100e-12, 300e-12])
    assert low == pytest.approx(0.03795)
    assert high == pytest.approx(comparators.LEVEL_LIMIT)
    wave[(time > 90e-12) & (time <= 100e-12)] = 0.0399
    low, high = comparators.pair_levels(time, wave, [100e-12, 300e-12])
    assert high / low == pytest.approx(2.506, abs=1e-3)
    wave[(time > 90e-12) & (time <= 100e-12)] = 0.0401
    with pytest.raises(BenchError):
        comparators.pair_levels(time, wave, [100e-12, 300e-12])
    wave[(time > 90e-12) & (time <= 100e-12)] = 0.06
    with pytest.raises(BenchError):
        comparators.pair_levels(time, wave, [100e-12, 300e-12])


# ------------------------------------------------------------------
# Memory
# ------------------------------------------------------------------

PERIOD = comparators.CLOCK_PERIOD
LATCH_RATE = 6e-12
LATCH_GAIN = 3.0
LATCH_START = 5e-12
LOW, HIGH = 20e-3, 80e-3
CENTRE = 0.4e-3
LAST = 2.5e-3           # last decision's share of the synthetic comparator
HEATING = 1.5e-3        # self-heating share after a long run
TAU = 6e-9


def decision(x, level):
    """(input, sign, time to low, time to high) of an exponential latch."""
    distance = abs(x - level)
    return (x, 1 if x > level else -1,
            LATCH_START + LATCH_RATE * np.log(LOW / (LATCH_GAIN * distance)),
            LATCH_START + LATCH_RATE * np.log(HIGH / (LATCH_GAIN * distance)))


def known_threshold(history, last_share=LAST):
    """Threshold after a history of decision signs, newest last."""
    last = history[-1]
    run = 1
    while run < len(history) and history[-1 - run] == last:
        run += 1
    return CENTRE - last * (last_share + HEATING * (1 - np.exp(-run * PERIOD / TAU)))


def synthetic_run(settle, groups, probes, sign, last_share=LAST):
    """Probes of a synthetic comparator through one memory plan."""
    levels, found = comparators.memory_plan(settle, groups, probes, sign)
    history, probed = [], {}
    wanted = {entry[0] for entry in found}
    for index, level in enumerate(levels):
        x = CENTRE + level
        if index == 0:
            history.append(int(np.sign(level)))
            continue
        level_now = known_threshold(history, last_share)
        if index in wanted:
            probed[index] = decision(x, level_now)
        history.append(1 if x > level_now else -1)
    return sign, found, [probed[entry[0]] for entry in found]


@pytest.mark.parametrize("sign", [1, -1])
def test_memory_plan_alternates_then_runs_with_its_probes(sign):
    settle, probes = 40, (1, 3, 10)
    levels, found = comparators.memory_plan(settle, 2, probes, sign)
    assert len(levels) == settle + max(probes) + 1 + 2
    assert np.sign(levels[settle - 1]) == -sign
    assert all(np.sign(level) == sign for level in levels[settle:settle + max(probes) + 1])
    assert [(entry[0], entry[2]) for entry in found if entry[1] == "run"] == [(settle + n, n) for n in probes]
    assert len([entry for entry in found if entry[1] == "calibration"]) == 8
    for index, kind, _, level in found:
        assert levels[index] == level
        assert abs(levels[index - 1]) == comparators.MEMORY_LEVEL
        if kind == "calibration":
            assert np.sign(levels[index - 1]) == -np.sign(level)
        else:
            assert np.sign(level) == sign and abs(level) == comparators.PROBE_NEAR


@pytest.mark.parametrize("settle, groups, probes", [
    (17, 1, (1, 7)),         # no room for the calibration
    (40, 0, (1, 7)),         # no calibration
    (40, 1, (7, 1)),         # not rising
    (40, 1, (1, 2)),         # next to each other
    (40, 1, (0, 7)),         # before the run
    (40, 1, ()),             # none
])
def test_memory_plan_refuses_bad_probes(settle, groups, probes):
    with pytest.raises(BenchError):
        comparators.memory_plan(settle, groups, probes, 1)


def test_memory_points_change_half_a_period_before_each_decision():
    points = comparators.memory_points("even_plus", [0.02, -0.02, -0.02, 0.002], 1e-3, 10)
    assert len(points) == 5
    assert points[0] == pytest.approx((comparators.sample_time("even_plus", 10) - PERIOD / 2
                                       + comparators.INPUT_CHANGE / 2, 0.021))
    assert points[1][0] == pytest.approx(comparators.sample_time("even_plus", 11) - PERIOD / 2
                                         - comparators.INPUT_CHANGE / 2)
    assert points[-1][1] == pytest.approx(0.003)
    assert comparators.sample_time("even_plus", 0) - comparators.sample_time("odd_plus", 0) == pytest.approx(PERIOD / 2)


def test_decision_edges_keyed_and_stray_edges_refused():
    time = np.arange(0.0, 2e-9, 1e-12)
    clock = np.sin(2 * np.pi * (time - comparators.sample_time("odd_plus", 0)) / PERIOD)
    edges = comparators.decision_edges("odd_plus", time, clock)
    assert sorted(edges)[:3] == [0, 1, 2]
    assert edges[3] == pytest.approx(comparators.sample_time("odd_plus", 3), abs=1e-12)
    with pytest.raises(BenchError):
        comparators.decision_edges("even_plus", time, np.sin(2 * np.pi * (time - 0.3 * PERIOD) / PERIOD))


@pytest.mark.parametrize("x_one, x_two", [(2e-3, 8e-3), (8e-3, 2e-3), (-2e-3, -8e-3), (-8e-3, 6e-3)])
def test_side_threshold_known_answer_in_either_order(x_one, x_two):
    level = -1.3e-3
    found = comparators.side_threshold(decision(x_one, level), decision(x_two, level), LOW, HIGH)
    assert found == pytest.approx(level, abs=1e-9)


def test_side_threshold_catches_a_doubled_distance():
    level = -1.3e-3
    first, second = decision(2e-3, level), decision(8e-3, level)
    doubled = (second[0], second[1], second[2] - LATCH_RATE * np.log(2), second[3] - LATCH_RATE * np.log(2))
    assert abs(comparators.side_threshold(first, doubled, LOW, HIGH) - level) > 1e-3


def test_side_threshold_refuses_garbled_pairs():
    first = decision(2e-3, 0.0)
    with pytest.raises(BenchError):
        comparators.side_threshold(first, first, LOW, HIGH)
    with pytest.raises(BenchError):
        comparators.side_threshold(first, (8e-3, 1, first[2] + 1e-12, first[3] + 2e-12), LOW, HIGH)
    with pytest.raises(BenchError):
        comparators.side_threshold(first, (8e-3, 1, np.nan, first[3]), LOW, HIGH)


def test_single_threshold_from_the_start_time():
    level = 2.7e-3
    reference = decision(-4e-3, level)
    start = comparators.start_time(reference, LATCH_RATE, level)
    for x in (-1e-3, 4e-3, 9e-3):
        assert comparators.single_threshold(decision(x, level), LATCH_RATE, start) == pytest.approx(level, abs=1e-9)
    with pytest.raises(BenchError):
        comparators.start_time(reference, LATCH_RATE, -5e-3)
    with pytest.raises(BenchError):
        comparators.single_threshold((1e-3, 0, np.nan, np.nan), LATCH_RATE, start)


def test_comparator_memory_known_thresholds_after_each_history():
    probes = (1, 3, 7, 20)
    runs = [synthetic_run(40, 2, probes, sign) for sign in (1, -1)]
    result = comparators.comparator_memory(runs, LOW, HIGH)
    assert result["rate"] == pytest.approx(LATCH_RATE, rel=1e-9)
    one = HEATING * (1 - np.exp(-PERIOD / TAU))
    assert result["after"][1] == pytest.approx(CENTRE - LAST - one, abs=1e-9)
    assert result["after"][-1] == pytest.approx(CENTRE + LAST + one, abs=1e-9)
    gaps = comparators.half_gaps(result)
    for n in probes:
        assert gaps[n] == pytest.approx(LAST + HEATING * (1 - np.exp(-n * PERIOD / TAU)), abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_lane_memory_from_one_run_of_either_sign(sign):
    result = comparators.comparator_memory([synthetic_run(threshold.MEMORY_SETTLE, 1, (1, 7), sign)], LOW, HIGH)
    last, heating, total = threshold.lane_memory(result, sign)
    one = HEATING * (1 - np.exp(-PERIOD / TAU))
    assert last == pytest.approx(LAST + one, abs=1e-9)
    assert heating == pytest.approx(HEATING * (np.exp(-PERIOD / TAU) - np.exp(-7 * PERIOD / TAU)), abs=1e-9)
    assert total == pytest.approx(LAST + HEATING * (1 - np.exp(-7 * PERIOD / TAU)), abs=1e-9)
    with pytest.raises(BenchError):
        threshold.lane_memory(result, -sign)


def test_lane_memory_of_a_comparator_that_lets_go_is_negative():
    result = comparators.comparator_memory([synthetic_run(threshold.MEMORY_SETTLE, 1, (1, 7), 1, -4 * LAST)],
                                         LOW, HIGH)
    assert threshold.lane_memory(result, 1)[0] < -5e-3


def test_comparator_memory_takes_a_stalled_probe_at_its_input_and_refuses_garbled_runs():
    sign, found, decisions = synthetic_run(40, 2, (1, 3, 7), 1)
    stalled = list(decisions)
    stalled[-1] = (stalled[-1][0], 0, np.nan, np.nan)
    result = comparators.comparator_memory([(sign, found, stalled)], LOW, HIGH)
    assert result["runs"][(1, 7)] == stalled[-1][0]
    with pytest.raises(BenchError):
        comparators.comparator_memory([(sign, found, decisions[:-1])], LOW, HIGH)
    with pytest.raises(BenchError):
        comparators.half_gaps(result)
    silent = list(decisions)
    for index in (0, 1):
        assert found[index][1] == "calibration"
        silent[index] = (silent[index][0], 0, np.nan, np.nan)
    with pytest.raises(BenchError):
        comparators.comparator_memory([(sign, found, silent)], LOW, HIGH)
