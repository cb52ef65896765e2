# ------------------------------------------------------------------
# test_offset.py: known answers for the offset bench's measurements
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import offset  # noqa: E402

SETTINGS = {"vdd": 1.2, "vcc": 2.5}


# ------------------------------------------------------------------
# Thresholds from held levels
# ------------------------------------------------------------------

def test_estimate_inside_and_beyond():
    line = lambda x: 2.5 * (np.asarray(x) - 4e-3)
    inside = [1e-3, 3e-3, 5e-3]
    threshold, reach, slope = offset.estimate(inside, line(inside))
    assert threshold == pytest.approx(4e-3, abs=1e-12)
    assert reach == 0.0
    assert slope == pytest.approx(2.5)
    beyond = [10e-3, 12e-3, 14e-3]
    threshold, reach, _ = offset.estimate(beyond[::-1], line(beyond)[::-1])
    assert threshold == pytest.approx(4e-3, abs=1e-12)
    assert reach == pytest.approx(6e-3)


def test_estimate_refuses_falling_and_garbled_points():
    with pytest.raises(ValueError):
        offset.estimate([1e-3, 2e-3, 3e-3], [3.0, 2.0, 1.0])
    with pytest.raises(ValueError):
        offset.estimate([1e-3, 2e-3, 3e-3], [1.0, np.nan, 3.0])
    with pytest.raises(ValueError):
        offset.estimate([1e-3, 1e-3, 3e-3], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        offset.estimate([1e-3], [1.0])


def test_placement_follows_a_tanh_from_either_side():
    amplitude, width, threshold = 0.3, 0.12, -0.07
    gain = amplitude / width
    for level in (0.003, -0.15):
        output = amplitude * np.tanh((level - threshold) / width)
        slope = gain / np.cosh((level - threshold) / width) ** 2
        assert offset.placement(level, output, slope, gain) == pytest.approx(threshold, abs=1e-9)
    assert offset.placement(0.01, 0.025, 2.5, 2.5) == pytest.approx(0.0)


def test_predict_from_shifts_and_mirrored():
    places = {(0, 32): -0.003, (0, 0): -0.069, (1, 32): -0.022, (1, 0): -0.090, (2, 32): -0.014}
    assert offset.predict(places, 2, 0) == pytest.approx(-0.014 - 0.067)
    assert offset.predict(places, 2, 63) == pytest.approx(-0.014 + 0.067 * 31 / 32)
    assert offset.predict(places, 3, 0) is None
    assert offset.predict({(2, 32): 0.0}, 2, 63) is None


def test_plan_round_starts_at_idle_and_splits_far_pairs():
    plans = offset.plan_round({}, {}, 0.002)
    assert [(plan["half"], plan["code"]) for plan in plans] == [("even", 32), ("odd", 32), ("even", 0)]
    assert all(plan["centre"] == 0.002 for plan in plans)
    places = {(0, 0): -0.069, (1, 0): -0.092}
    plans = offset.plan_round({}, places, 0.002)
    even = [plan for plan in plans if plan["code"] == 0 and plan["half"] == "even"]
    assert sorted(plan["comparators"] for plan in even) == [[0], [1]]
    found = {(k, code): 0.0 for k in range(4) for code in offset.MEASURED_CODES}
    assert offset.plan_round(found, found, 0.002) == []


def test_segments_start_idle_and_hold_three_levels_a_plan():
    plans = [{"half": "odd", "code": 63, "comparators": [2, 3], "centre": 0.05},
             {"half": "odd", "code": 0, "comparators": [2], "centre": -0.06}]
    rows = offset.segments(SETTINGS, plans, 0.002, 0.16)
    assert [row["plan"] for row in rows] == [None, 0, 0, 0, 1, 1, 1]
    long, short = offset.SETTLE_LONG, offset.SETTLE_SHORT
    assert [row["length"] for row in rows] == [short, long, short, short, long, short, short]
    assert rows[0]["sources"]["vdifference"] == 0.0
    assert [rows[0]["sources"][f"vt2_{bit}"] for bit in range(6)] == [0.0] * 5 + [1.2]
    assert rows[2]["sources"]["vdifference"] == pytest.approx((0.05 - 0.002) / 0.16)
    assert rows[3]["sources"]["vdifference"] - rows[1]["sources"]["vdifference"] == pytest.approx(
        2 * offset.PROBE_STEP / 0.16)
    assert rows[1]["sources"]["vck_p"] < rows[1]["sources"]["vck_n"]
    assert [rows[1]["sources"][f"vt2_{bit}"] for bit in range(6)] == [1.2] * 6
    assert [rows[4]["sources"][f"vt2_{bit}"] for bit in range(6)] == [0.0] * 6
    assert rows[4]["sources"]["vt0_5"] == 1.2 and rows[4]["sources"]["vt0_0"] == 0.0
    assert rows[5]["start"] == pytest.approx(3 * short + 2 * long)
    with pytest.raises(ValueError):
        offset.segments(SETTINGS, plans + [dict(plans[0], half="even")], 0.002, 0.16)


def test_settled_reads_level_ends_and_drift():
    rows = [{"end": 10e-9, "length": 10e-9}, {"end": 40e-9, "length": 30e-9}]
    time = np.linspace(0, 40e-9, 4001)
    wave = np.where(time <= 10e-9, 1.0, 2.0 - np.exp(-(time - 10e-9) / 5e-9))
    ends, drift = offset.settled(time, wave, rows)
    assert ends[0] == pytest.approx(1.0)
    assert ends[1] == pytest.approx(2.0 - np.exp(-6), rel=1e-4)
    assert drift[1] == pytest.approx(np.exp(-4.5) - np.exp(-6), rel=1e-3)
    with pytest.raises(ValueError):
        offset.settled(time[:2000], wave[:2000], rows)


# ------------------------------------------------------------------
# CTLE deck
# ------------------------------------------------------------------

def test_ctle_figures_known_answer():
    tables = [[0.003 - 0.16 * offset.GAIN_STEP, 0.003, 0.003 + 0.16 * offset.GAIN_STEP]] * offset.BOOST_CODES
    offsets, gains = offset.ctle_figures(tables)
    assert np.allclose(offsets, 0.003)
    assert np.allclose(gains, 0.16)


def test_ctle_figures_refuses_a_missing_code_or_a_falling_gain():
    with pytest.raises(ValueError):
        offset.ctle_figures([[0.0, 0.001, 0.002]] * (offset.BOOST_CODES - 1))
    with pytest.raises(ValueError):
        offset.ctle_figures([[0.002, 0.001, 0.0]] * offset.BOOST_CODES)


def test_read_sweep_case_and_its_faults():
    sweep = {"start": -0.02, "step": 0.02, "points": 3}
    columns = offset.read_sweep(CASES / "offset_sweep.txt", ["v(ctle_p)", "v(ctle_n)"], sweep)
    assert np.allclose(columns["v(ctle_p)"] - columns["v(ctle_n)"], [-0.003, 0.0, 0.003])
    with pytest.raises(ValueError):
        offset.read_sweep(CASES / "offset_sweep_short.txt", ["v(ctle_p)", "v(ctle_n)"], sweep)
    with pytest.raises(ValueError):
        offset.read_sweep(CASES / "offset_sweep_garbled.txt", ["v(ctle_p)", "v(ctle_n)"], sweep)
    with pytest.raises(ValueError):
        offset.read_sweep(CASES / "offset_sweep.txt", ["v(ctle_p)", "v(ctle_n)"], dict(sweep, step=0.01))
    with pytest.raises(OSError):
        offset.read_sweep(CASES / "offset_sweep_missing.txt", ["v(ctle_p)", "v(ctle_n)"], sweep)


def test_sweep_points_give_the_count():
    start, stop, step = (float(word) for word in offset.sweep_points(-0.02, 0.02, 3).split())
    assert int(np.floor((stop - start) / step + 1e-9)) + 1 == 3
    with pytest.raises(ValueError):
        offset.sweep_points(0.0, 0.02, 1)


# ------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------

def test_decks_share_the_lane_front_end():
    body = lane.front_end(loads=False)
    assert "front_end" in body.split() and "first_demux" not in body.split()
    assert "first_demux" in lane.front_end().split()
    assert lane.input_stage().split()[-1] == "input_stage"


def test_bit_levels_of_a_code():
    levels = offset.bit_levels(SETTINGS, "t1_", 37, 6)
    assert levels == {"vt1_0": 1.2, "vt1_1": 0.0, "vt1_2": 1.2, "vt1_3": 0.0, "vt1_4": 0.0, "vt1_5": 1.2}
    assert offset.held_clock(SETTINGS, "even")[0] > offset.held_clock(SETTINGS, "even")[1]
    assert offset.held_clock(SETTINGS, "odd")[0] < offset.held_clock(SETTINGS, "odd")[1]


# ------------------------------------------------------------------
# Trim walk
# ------------------------------------------------------------------

def test_walk_up_stops_at_the_first_majority():
    code, railed, visited = offset.walk(np.arange(64) >= 40)
    assert (code, railed) == (40, False)
    assert visited == list(range(32, 41))


def test_walk_down_keeps_the_lowest_majority():
    code, railed, visited = offset.walk(np.arange(64) >= 20)
    assert (code, railed) == (20, False)
    assert visited[-1] == 19


def test_walk_rails_both_ways():
    assert offset.walk([False] * 64)[:2] == (63, True)
    assert offset.walk([True] * 64)[:2] == (0, True)
    assert offset.walk(np.arange(64) <= 40)[:2] == (0, True)
    assert offset.walk(np.arange(64) == 63)[:2] == (63, False)


def test_walk_refuses_a_short_table():
    with pytest.raises(ValueError):
        offset.walk([True] * 63)


def test_trim_thresholds_straight_between_ends():
    by_code = offset.trim_thresholds(-0.010, 0.054, -0.072)
    assert by_code[32] == pytest.approx(-0.010)
    assert by_code[0] == pytest.approx(0.054)
    assert by_code[16] == pytest.approx(0.022)
    assert by_code[63] == pytest.approx(-0.072)
    assert by_code[47] == pytest.approx(-0.010 - 0.062 * 15 / 31)


def test_calibrate_known_residual_and_range():
    thresholds = [[-0.010, -0.010 + 0.064, -0.010 - 0.062]]
    row = offset.calibrate(thresholds, [0.001] * offset.BOOST_CODES)[0][5]
    assert (row["code"], row["railed"]) == (27, False)
    assert row["residual"] == pytest.approx(0.001)
    assert row["range"] == pytest.approx(0.062)
    assert row["headroom"] == pytest.approx(0.054)


def test_calibrate_range_is_the_smaller_side_in_either_order():
    wide_low = offset.calibrate([[0.0, 0.070, -0.050]], [0.0] * offset.BOOST_CODES)[0][0]
    wide_high = offset.calibrate([[0.0, 0.050, -0.070]], [0.0] * offset.BOOST_CODES)[0][0]
    assert wide_low["range"] == pytest.approx(0.050)
    assert wide_high["range"] == pytest.approx(0.050)


def test_calibrate_reversed_trim_rails_with_no_range_left():
    thresholds = [[-0.010, -0.010 - 0.064, -0.010 + 0.062]]
    row = offset.calibrate(thresholds, [0.001] * offset.BOOST_CODES)[0][0]
    assert (row["code"], row["railed"]) == (0, True)
    assert row["residual"] == pytest.approx(0.075)
    assert row["range"] == 0.0
    assert row["headroom"] == 0.0


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert offset.worst([0.001, -0.003, 0.002]) == 1
    assert offset.worst([0.002, -0.003, 0.001]) == 1
    assert offset.worst([-0.003, 0.003]) == 0
    with pytest.raises(ValueError):
        offset.worst([0.001, np.nan])
    with pytest.raises(ValueError):
        offset.worst([])


# ------------------------------------------------------------------
# Clocked check
# ------------------------------------------------------------------

def test_ramp_threshold_midway_at_the_step():
    levels = np.array([-2e-3, -1e-3, 0.0, 1e-3, 2e-3])
    flip, step = offset.ramp_threshold(levels, np.array([False, False, True, True, True]))
    assert flip == pytest.approx(-0.5e-3)
    assert step == pytest.approx(1e-3)


def test_ramp_threshold_says_where_to_move_without_a_step():
    levels = np.array([-2e-3, -1e-3, 0.0, 1e-3])
    assert offset.ramp_threshold(levels, np.array([False] * 4)) == (None, 1)
    assert offset.ramp_threshold(levels, np.array([True] * 4)) == (None, -1)


def test_ramp_threshold_refuses_bounces_and_garbled_input():
    levels = np.array([-2e-3, -1e-3, 0.0, 1e-3])
    for decisions in ([False, True, False, True], [True, False, False, False], [False, True, True, False]):
        with pytest.raises(ValueError):
            offset.ramp_threshold(levels, np.array(decisions))
    with pytest.raises(ValueError):
        offset.ramp_threshold(levels[::-1], np.array([False, False, True, True]))
    with pytest.raises(ValueError):
        offset.ramp_threshold(levels, np.array([0, 0, 1, 1]))
    with pytest.raises(ValueError):
        offset.ramp_threshold(np.array([-2e-3, np.nan, 0.0, 1e-3]), np.array([False, False, True, True]))


def test_sampled_decisions_read_each_half_on_its_edge():
    time = np.arange(0, 2e-9, 1e-12)
    pins = np.sin(2 * np.pi * 5e9 * time)
    wave = np.where(time > 1e-9, 0.3, -0.3)
    edges, decisions = offset.sampled_decisions(time, pins, wave, True, 0.05e-9, 1.95e-9)
    assert np.allclose(edges, [0.2e-9, 0.4e-9, 0.6e-9, 0.8e-9, 1.0e-9, 1.2e-9, 1.4e-9, 1.6e-9, 1.8e-9], atol=1e-13)
    assert decisions.tolist() == [False] * 4 + [True] * 5
    falling, _ = offset.sampled_decisions(time, pins, wave, False, 0.05e-9, 1.95e-9)
    assert falling[0] == pytest.approx(0.1e-9, abs=1e-13)


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def test_figures_replace_the_checked_code_and_print_magnitudes():
    thresholds = np.array([[-0.003, -0.068, 0.061], [-0.022, -0.088, 0.043],
                           [-0.014, -0.080, 0.050], [0.005, -0.058, 0.066]])
    offsets = np.full(offset.BOOST_CODES, 0.002)
    table = offset.calibrate(thresholds, offsets)
    check = {"comparator": 1, "boost": 4, "residual": -0.0915, "step": 0.001}
    lines = dict(offset.figures(thresholds, offsets, table, check))
    assert lines["raw_mv"] == pytest.approx(22.0)
    assert lines["raw_even_minus_mv"] == pytest.approx(22.0)
    assert lines["raw_odd_minus_mv"] == pytest.approx(-5.0)
    assert lines["residual_mv"] == pytest.approx(91.5)
    assert lines["check_model_residual_mv"] == pytest.approx(90.0)
    assert lines["residual_odd_minus_mv"] == pytest.approx(-64.0)
    assert lines["code_odd_minus"] == 63
    assert lines["residual_even_minus_mv"] == pytest.approx(-91.5)
    assert lines["residual_boost_even_minus"] == 4
    assert lines["trim_range_mv"] == 0.0
    assert lines["rails"] == 64
    assert lines["trim_shift_0_even_plus_mv"] == pytest.approx(65.0)
    assert lines["trim_shift_63_even_plus_mv"] == pytest.approx(-64.0)
    assert lines["check_step_mv"] == pytest.approx(1.0)


def test_trim_steps_rise_towards_ones_from_zero_at_code_32():
    steps = offset.trim_steps([[-0.010, 0.054, -0.072], [0.0, 0.064, -0.062]])
    assert steps.shape == (2, 64)
    assert steps[0, 32] == 0.0
    assert steps[0, 0] == pytest.approx(-0.064)
    assert steps[0, 63] == pytest.approx(0.062)
    assert steps[1, 48] == pytest.approx(0.062 * 16 / 31)
    with pytest.raises(ValueError):
        offset.trim_steps([[0.0, 0.064]])


# ------------------------------------------------------------------
# Clocked windows
# ------------------------------------------------------------------

def test_windows_lowest_centre_first_and_through_each_span():
    level, gain = 0.002, 0.5
    shape, spans = offset.windows([0.010, -0.020, 0.030], level, gain)
    length = 2 * offset.WINDOW_SPAN / offset.WINDOW_STEP * 2 * 100e-12
    assert length == pytest.approx(2.4e-9)
    assert list(spans) == [1, 0, 2]
    assert spans[1] == pytest.approx((offset.CHECK_START, offset.CHECK_START + length))
    assert spans[0][0] == pytest.approx(spans[1][1] + offset.WINDOW_GAP)
    points = np.array(shape)
    assert np.all(np.diff(points[:, 0]) > 0)
    for k, centre in ((1, -0.020), (0, 0.010), (2, 0.030)):
        start, stop = spans[k]
        ends = level + gain * np.interp([start, stop], points[:, 0], points[:, 1])
        assert ends == pytest.approx([centre - offset.WINDOW_SPAN, centre + offset.WINDOW_SPAN])


def test_windows_refuse_garbled_input():
    with pytest.raises(ValueError):
        offset.windows([], 0.0, 0.5)
    with pytest.raises(ValueError):
        offset.windows([0.01, np.nan], 0.0, 0.5)
    with pytest.raises(ValueError):
        offset.windows([0.01], 0.0, -0.5)


def test_bracket_one_ramp_or_two_in_either_order():
    levels = np.array([-2e-3, -1e-3, 0.0, 1e-3])
    bounds = [-np.inf, np.inf]
    assert offset.bracket(levels, np.array([False, False, True, True]), bounds, "k") == (-0.5e-3, 1e-3, 0)
    bounds = [-np.inf, np.inf]
    assert offset.bracket(levels, np.array([False] * 4), bounds, "k") == (None, None, 1)
    flip, step, side = offset.bracket(levels + 5e-3, np.array([True] * 4), bounds, "k")
    assert (flip, step, side) == (pytest.approx(2e-3), pytest.approx(2e-3), 0)
    bounds = [-np.inf, np.inf]
    assert offset.bracket(levels + 5e-3, np.array([True] * 4), bounds, "k")[2] == -1
    flip, step, _ = offset.bracket(levels, np.array([False] * 4), bounds, "k")
    assert (flip, step) == (pytest.approx(2e-3), pytest.approx(2e-3))


def test_bracket_refuses_a_one_below_a_zero():
    levels = np.array([-2e-3, -1e-3, 0.0, 1e-3])
    bounds = [-np.inf, np.inf]
    offset.bracket(levels, np.array([False] * 4), bounds, "k")
    with pytest.raises(ValueError):
        offset.bracket(levels - 5e-3, np.array([True] * 4), bounds, "k")


def test_check_span_extends_the_ramp_on_the_side_of_the_flip():
    low, high, ramp = offset.check_span(0.01, 0.25)
    assert (low, high, ramp) == pytest.approx((0.01 - 0.032, 0.01 + 0.032, offset.CHECK_RAMP))
    low, high, ramp = offset.check_span(0.01, 0.25, side=-1)
    assert (low, high, ramp) == pytest.approx((0.01 - 0.096, 0.01 + 0.032, 2 * offset.CHECK_RAMP))
    low, high, ramp = offset.check_span(0.01, 0.25, side=1)
    assert (low, high, ramp) == pytest.approx((0.01 - 0.032, 0.01 + 0.096, 2 * offset.CHECK_RAMP))
    assert (high - low) / ramp == pytest.approx(0.064 / offset.CHECK_RAMP)


def test_inverted_clock_starts_ck_p_high():
    normal = lane.clock(SETTINGS, lane.CLOCK_PHASE).splitlines()
    inverted = lane.clock(SETTINGS, lane.CLOCK_PHASE, inverted=True).splitlines()
    first = [float(line.split("PULSE(")[1].split()[0]) for line in normal[:2]]
    swapped = [float(line.split("PULSE(")[1].split()[0]) for line in inverted[:2]]
    assert first[0] < first[1] and swapped[0] > swapped[1]
    assert swapped == first[::-1]
    assert normal[2:] == inverted[2:]


def test_clocked_decks_try_the_inverted_clock_last():
    labels = [label for label, _ in offset.CLOCKED_SOLVERS]
    assert labels[-1] == "inverted" and offset.CLOCKED_SOLVERS[-1][1][1] is True
    assert all(not inverted for _, (_, inverted) in offset.CLOCKED_SOLVERS[:-1])
