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

import blockrun  # noqa: E402
import decks  # noqa: E402
import offset  # noqa: E402

SETTINGS = {"vdd": 1.2, "vcc": 2.5}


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
    body = decks.front_end(loads=False)
    assert "front_end" in body.split() and "first_demux" not in body.split()
    assert "first_demux" in decks.front_end().split()
    assert decks.input_stage().split()[-1] == "input_stage"


def test_bit_levels_of_a_code():
    levels = offset.bit_levels(SETTINGS, "t1_", 37, 6)
    assert levels == {"vt1_0": 1.2, "vt1_1": 0.0, "vt1_2": 1.2, "vt1_3": 0.0, "vt1_4": 0.0, "vt1_5": 1.2}
    assert offset.held_clock(SETTINGS, "even")[0] > offset.held_clock(SETTINGS, "even")[1]
    assert offset.held_clock(SETTINGS, "odd")[0] < offset.held_clock(SETTINGS, "odd")[1]


# ------------------------------------------------------------------
# Trim DAC map
# ------------------------------------------------------------------

GAIN   = 0.7
SWEEP  = np.arange(-0.120, 0.1205, 0.001)


def carried(step_at_carry):
    """Thresholds (V) of a DAC of 2 mV steps whose step from code 31 to
    code 32 is step_at_carry, with code 32 at 0."""
    steps = np.full(63, 2e-3)
    steps[31] = step_at_carry
    shifts = np.concatenate([[0.0], -np.cumsum(steps)])
    return shifts - shifts[32]


def loads_of(shifts, gain=GAIN, base=0.013):
    """Load-node difference at each code that a linear preamp turns into
    these threshold shifts."""
    return base - gain * np.asarray(shifts)


def test_map_rows_hold_code_32_the_weight_codes_then_the_inputs():
    rows = offset.map_rows()
    assert offset.weight_codes() == [40, 41, 42, 44, 32, 56, 8]
    assert [row["code"] for row in rows] == [32] + offset.weight_codes() + [32] * 4
    assert [row["input"] for row in rows[-4:]] == list(offset.MAP_INPUTS)
    assert all(row["input"] == 0.0 for row in rows[:-4])
    assert rows[0]["length"] == offset.MAP_START
    assert [row["length"] / offset.MAP_LEVEL for row in rows[1:8]] == pytest.approx([2, 1, 1, 1, 3, 6, 12])
    assert all(min(code, 64 - code) >= 8 for code in offset.weight_codes())
    assert all(later["start"] == pytest.approx(earlier["end"]) for earlier, later in zip(rows, rows[1:]))


def test_code_waves_hold_each_code_at_its_level_end():
    rows = offset.map_rows()
    waves = offset.code_waves(SETTINGS, rows)
    assert len(waves) == 24
    for row in rows:
        for k in (0, 3):
            levels = [np.interp(row["end"], *np.array(waves[f"vt{k}_{bit}"]).T) for bit in range(6)]
            assert sum(2 ** bit for bit, level in enumerate(levels) if level > 0.6) == row["code"]
    times = np.array(waves["vt2_5"])[:, 0]
    assert np.all(np.diff(times) > 0)
    inputs = offset.stepped(rows, lambda row: row["input"] / 0.25)
    assert np.interp(rows[-1]["end"], *np.array(inputs).T) == pytest.approx(offset.MAP_INPUTS[-1] / 0.25)
    assert np.interp(rows[3]["end"], *np.array(inputs).T) == 0.0


def dac_loads(weights, zero=0.013):
    """Load-node difference at every code of a DAC whose bit b adds
    weights[b] when set."""
    codes = np.arange(64)
    return zero + np.array([sum(weights[bit] for bit in range(6) if code >> bit & 1) for code in codes])


def test_weighted_codes_rebuild_a_mismatched_dac_from_its_weight_codes():
    # unequal bits, the top one short of the others' sum, so the carry steps back
    weights = np.array([-1.1e-3, -1.9e-3, -4.2e-3, -7.6e-3, -16.5e-3, -30.0e-3])
    loads = dac_loads(weights)
    rebuilt = offset.weighted_codes(loads[offset.weight_codes()])
    assert rebuilt == pytest.approx(loads, abs=1e-12)
    assert rebuilt[32] - rebuilt[31] == pytest.approx(-30.0e-3 - sum(weights[:5]))
    assert rebuilt[0] - rebuilt[63] == pytest.approx(-sum(weights))


def test_weighted_codes_follow_a_reversed_dac_and_refuse_garbled_levels():
    loads = dac_loads(np.array([1e-3, 2e-3, 4e-3, 8e-3, 16e-3, 32e-3]))
    rebuilt = offset.weighted_codes(loads[offset.weight_codes()])
    assert np.all(np.diff(rebuilt) > 0) and rebuilt == pytest.approx(loads, abs=1e-12)
    with pytest.raises(ValueError):
        offset.weighted_codes(loads[offset.weight_codes()][:6])
    with pytest.raises(ValueError):
        offset.weighted_codes(np.where(np.arange(7) == 3, np.nan, loads[offset.weight_codes()]))


def test_trim_map_takes_codes_back_through_a_linear_preamp():
    shifts = carried(2e-3)
    found = offset.trim_map(SWEEP, GAIN * SWEEP, loads_of(shifts), 0.004)
    assert found == pytest.approx(shifts, abs=1e-9)
    assert found[0] == pytest.approx(0.064) and found[63] == pytest.approx(-0.062)


def test_trim_map_follows_a_compressing_preamp():
    curve = 0.3 * np.tanh(SWEEP / 0.3)
    reference = 0.010
    wanted = np.array([0.030, -0.050])
    loads = np.full(64, 0.3 * np.tanh(reference / 0.3))
    loads[[0, 63]] = 2 * loads[0] - 0.3 * np.tanh((reference + wanted) / 0.3)
    found = offset.trim_map(SWEEP, curve, loads, reference)
    assert found[[0, 63]] == pytest.approx(wanted, abs=2e-6)
    assert found[32] == 0.0
    linear = offset.trim_map(SWEEP, GAIN * SWEEP, loads_of(wanted[0] * np.ones(64)), reference)
    assert linear[5] == pytest.approx(0.0)


def test_trim_map_refuses_garbled_input():
    loads = loads_of(carried(2e-3))
    with pytest.raises(ValueError):
        offset.trim_map(SWEEP, GAIN * SWEEP, loads[:63], 0.0)
    with pytest.raises(ValueError):
        offset.trim_map(SWEEP, GAIN * SWEEP, np.where(np.arange(64) == 7, np.nan, loads), 0.0)
    with pytest.raises(ValueError):
        offset.trim_map(SWEEP, -GAIN * SWEEP, loads, 0.0)
    with pytest.raises(ValueError):
        offset.trim_map(SWEEP[::-1], GAIN * SWEEP[::-1], loads, 0.0)
    with pytest.raises(ValueError):
        offset.trim_map(SWEEP, GAIN * SWEEP, loads, 0.200)


def test_trim_map_goes_on_along_the_end_segments():
    shifts = carried(2e-3)
    points = np.array([-0.090, -0.045, 0.0, 0.045, 0.090])
    found = offset.trim_map(points, GAIN * points, loads_of(shifts), 0.060)
    assert found == pytest.approx(shifts, abs=1e-9)


def test_carry_error_gives_code_residual_step_and_reversal():
    anchor = 0.005
    shifts = offset.trim_map(SWEEP, GAIN * SWEEP, loads_of(carried(-1e-3)), 0.0)
    thresholds = anchor + shifts
    assert thresholds[31] == pytest.approx(0.004) and thresholds[30] == pytest.approx(0.006)
    row = offset.calibrate([thresholds], [thresholds], [0.0055] * offset.BOOST_CODES)[0][3]
    assert (row["code"], row["railed"]) == (31, False)
    assert row["residual"] == pytest.approx(0.0015)
    assert offset.dac_figures(thresholds) == (pytest.approx(2e-3), 1)
    row = offset.calibrate([thresholds], [thresholds], [0.0045] * offset.BOOST_CODES)[0][3]
    assert (row["code"], row["residual"]) == (33, pytest.approx(0.0015))


def test_carry_error_that_jumps_gives_the_largest_step():
    thresholds = 0.005 + offset.trim_map(SWEEP, GAIN * SWEEP, loads_of(carried(6e-3)), 0.0)
    assert offset.dac_figures(thresholds) == (pytest.approx(6e-3), 0)
    row = offset.calibrate([thresholds], [thresholds], [0.010] * offset.BOOST_CODES)[0][0]
    assert (row["code"], row["residual"]) == (32, pytest.approx(0.005))
    assert row["range"] == pytest.approx(0.062)


def test_dac_figures_refuse_a_short_or_garbled_map():
    with pytest.raises(ValueError):
        offset.dac_figures(carried(2e-3)[:63])
    with pytest.raises(ValueError):
        offset.dac_figures(np.where(np.arange(64) == 40, np.inf, carried(2e-3)))


def test_balance_interpolates_the_crossing_of_the_load_nodes():
    x = np.array([-0.090, -0.045, 0.0, 0.045, 0.090])
    assert offset.balance(x, 0.7 * (x - 0.0125)) == pytest.approx(0.0125)
    assert offset.balance(x, 0.7 * (x + 0.060)) == pytest.approx(-0.060)
    with pytest.raises(ValueError):
        offset.balance(x, -0.7 * x)
    with pytest.raises(ValueError):
        offset.balance(x, 0.7 * (x + 0.1))
    with pytest.raises(ValueError):
        offset.balance(x, np.where(x > 0.05, np.nan, x))
    with pytest.raises(ValueError):
        offset.balance(x[:1], x[:1])


def test_read_map_refuses_a_missing_table(tmp_path):
    with pytest.raises(OSError):
        offset.read_map(tmp_path, offset.map_rows(), 0.0)


# ------------------------------------------------------------------
# Trim walk
# ------------------------------------------------------------------

def test_walk_up_stops_at_the_first_majority():
    code, railed, path = offset.walk(np.arange(64) >= 40)
    assert (code, railed) == (40, False)
    assert path["visited"] == list(range(32, 41)) + [39]
    assert (path["rising"], path["falling"]) == (40, 40)


def test_walk_down_keeps_the_lowest_majority():
    code, railed, path = offset.walk(np.arange(64) >= 20)
    assert (code, railed) == (20, False)
    assert path["visited"][-3:] == [20, 19, 20]
    assert (path["rising"], path["falling"]) == (20, 20)


def test_walk_rails_both_ways():
    assert offset.walk([False] * 64)[:2] == (63, True)
    assert offset.walk([True] * 64)[:2] == (0, True)
    assert offset.walk(np.arange(64) <= 40)[:2] == (0, True)
    assert offset.walk(np.arange(64) == 63)[:2] == (63, False)


def test_walk_refuses_a_short_table():
    with pytest.raises(ValueError):
        offset.walk([True] * 63)
    with pytest.raises(ValueError):
        offset.walk([True] * 64, [True] * 63)
    with pytest.raises(ValueError):
        offset.walk([True] * 64, state=2)


def band(low, high):
    """Majorities of a comparator that holds its state from code low to
    high - 1: after 0s it needs code high, after 1s code low will do."""
    codes = np.arange(64)
    return codes >= high, codes >= low


@pytest.mark.parametrize("low, high, middle", [(28, 36, 32), (28, 37, 32), (30, 45, 37)])
def test_walk_stores_the_middle_of_a_band_from_either_state(low, high, middle):
    rising, falling = band(low, high)
    up = offset.walk(rising, falling, state=0)
    down = offset.walk(rising, falling, state=1)
    assert up[:2] == down[:2] == (middle, False)
    for _, _, path in (up, down):
        assert (path["rising"], path["falling"]) == (high, low)
    assert up[2]["visited"][1] == 33
    if low <= 32 < high:
        assert down[2]["visited"][1] == 31
        assert (up[2]["state"], down[2]["state"]) == (0, 1)
    assert offset.walk(rising)[0] == high
    assert offset.walk(falling)[0] == low


def test_walk_band_at_a_rail_rails_on_either_leg():
    rising, falling = band(-4, 5)
    code, railed, path = offset.walk(rising, falling, state=1)
    assert (code, railed, path["falling"]) == (0, True, None)
    rising, falling = band(-4, 60)
    code, railed, path = offset.walk(rising, falling, state=0)
    assert (code, railed) == (0, True)
    assert (path["rising"], path["falling"]) == (60, None)
    assert len(path["visited"]) == 1 + 28 + 60
    rising, falling = band(58, 70)
    assert offset.walk(rising, falling, state=0)[:2] == (63, True)


def test_walk_steps_within_the_state_budget():
    """Up to 32 steps out and 63 back, the logic's time-out budget."""
    rising, falling = band(0, 64)
    assert len(offset.walk(rising, falling, state=0)[2]["visited"]) == 1 + 31
    rising, falling = band(1, 63)
    code, railed, path = offset.walk(rising, falling, state=0)
    assert (code, railed, len(path["visited"])) == (32, False, 1 + 31 + 63)


def test_calibrate_known_residual_and_range():
    thresholds = [-0.010 + offset.trim_map(SWEEP, GAIN * SWEEP, loads_of(carried(2e-3)), 0.0)]
    row = offset.calibrate(thresholds, thresholds, [0.001] * offset.BOOST_CODES)[0][5]
    assert (row["code"], row["railed"]) == (27, False)
    assert row["residual"] == pytest.approx(0.001)
    assert row["range"] == pytest.approx(0.062)
    assert row["headroom"] == pytest.approx(0.054)


def test_calibrate_range_is_the_smaller_side_in_either_order():
    wide_low = np.concatenate([np.linspace(0.070, 0.0, 33), np.linspace(0.0, -0.050, 32)[1:]])
    wide_high = np.concatenate([np.linspace(0.050, 0.0, 33), np.linspace(0.0, -0.070, 32)[1:]])
    for thresholds in (wide_low, wide_high):
        row = offset.calibrate([thresholds], [thresholds], [0.0] * offset.BOOST_CODES)[0][0]
        assert row["range"] == pytest.approx(0.050)


def test_calibrate_reversed_trim_rails_with_no_range_left():
    thresholds = [-0.010 - offset.trim_map(SWEEP, GAIN * SWEEP, loads_of(carried(2e-3)), 0.0)]
    row = offset.calibrate(thresholds, thresholds, [0.001] * offset.BOOST_CODES)[0][0]
    assert (row["code"], row["railed"]) == (0, True)
    assert row["residual"] == pytest.approx(0.075)
    assert row["range"] == 0.0
    assert row["headroom"] == 0.0


def test_calibrate_refuses_a_short_map():
    with pytest.raises(ValueError):
        offset.calibrate([carried(2e-3)[:63]], [carried(2e-3)[:63]], [0.0] * offset.BOOST_CODES)
    with pytest.raises(ValueError):
        offset.calibrate([np.full(64, np.nan)], [np.full(64, np.nan)], [0.0] * offset.BOOST_CODES)


def test_calibrate_refuses_a_missing_or_garbled_falling_map():
    thresholds = linear_map()
    with pytest.raises(ValueError):
        offset.calibrate([thresholds], [], [0.0] * offset.BOOST_CODES)
    with pytest.raises(ValueError):
        offset.calibrate([thresholds], [thresholds, thresholds], [0.0] * offset.BOOST_CODES)
    with pytest.raises(ValueError):
        offset.calibrate([thresholds], [np.where(np.arange(64) == 9, np.nan, thresholds)],
                         [0.0] * offset.BOOST_CODES)
    with pytest.raises(ValueError):
        offset.calibrate([thresholds], [thresholds], [0.0, np.nan])


def band_maps(centre_code, half_gap, step=2e-3):
    """Rising and falling maps a half-gap either side of a centre that
    falls step a code and lies at 0 V at centre_code."""
    centre = linear_map(step, step, centre_code, 0.0)
    return [centre + half_gap], [centre - half_gap]


def test_calibrate_stores_the_centre_of_a_band_with_both_crossings():
    rising, falling = band_maps(35, 5e-3)
    row = offset.calibrate(rising, falling, [0.0] * offset.BOOST_CODES)[0][0]
    assert (row["code"], row["railed"]) == (35, False)
    assert (row["rising_code"], row["falling_code"]) == (38, 33)
    assert row["residual"] == pytest.approx(0.0)
    assert row["threshold"] == pytest.approx(0.0)
    one_map = offset.calibrate(rising, rising, [0.0] * offset.BOOST_CODES)[0][0]
    assert one_map["code"] == 38


def test_calibrate_stores_the_centre_whichever_state_the_walk_before_left():
    """Boost 0 walks down first and leaves the comparator at 1, boost 1 at
    a centre of code 32 then walks down first too; alone it walks up."""
    rising, falling = band_maps(32, 5e-3)
    ctle = [0.014] + [0.0] * (offset.BOOST_CODES - 1)
    after_ones = offset.calibrate(rising, falling, ctle)[0]
    after_zeros = offset.calibrate(rising, falling, [0.0] * offset.BOOST_CODES)[0]
    assert after_ones[0]["code"] == 25
    assert after_ones[1]["code"] == after_zeros[1]["code"] == 32
    assert after_ones[1]["residual"] == after_zeros[1]["residual"] == pytest.approx(0.0)


def test_calibrate_band_at_a_rail_rails():
    rising, falling = band_maps(1, 5e-3)
    row = offset.calibrate(rising, falling, [0.0] * offset.BOOST_CODES)[0][0]
    assert (row["code"], row["railed"], row["falling_code"]) == (0, True, None)
    assert offset.calibrate(rising, rising, [0.0] * offset.BOOST_CODES)[0][0]["code"] == 4
    assert offset.calibrate(falling, falling, [0.0] * offset.BOOST_CODES)[0][0]["railed"]


@pytest.mark.parametrize("centre_code, distance", [(20, 0.040), (45, 0.036), (35, 0.056)])
def test_calibrate_rail_distance_is_the_nearer_rail(centre_code, distance):
    rising, falling = band_maps(centre_code, 3e-3)
    row = offset.calibrate(rising, falling, [0.0] * offset.BOOST_CODES)[0][0]
    assert row["code"] == centre_code
    assert row["rail_distance"] == pytest.approx(distance)


def test_trim_steps_rise_towards_ones_from_zero_at_code_32():
    steps = offset.trim_steps([carried(2e-3), carried(5e-3)])
    assert steps.shape == (2, 64)
    assert steps[0, 32] == 0.0
    assert steps[0, 0] == pytest.approx(-0.064)
    assert steps[0, 63] == pytest.approx(0.062)
    assert steps[1, 31] == pytest.approx(-0.005)
    with pytest.raises(ValueError):
        offset.trim_steps([carried(2e-3)[:63]])


def test_worst_boosts_pick_each_comparators_own_in_either_order():
    residuals = [0.001, -0.004, 0.003] + [0.0] * 13
    table = [[{"residual": value} for value in residuals],
             [{"residual": value} for value in residuals[:3][::-1] + [0.0] * 13]]
    assert offset.worst_boosts(table) == [1, 1]
    table[1][0]["residual"] = -0.005
    assert offset.worst_boosts(table) == [1, 0]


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


def test_ramp_threshold_reads_a_toggling_band_at_its_middle():
    levels = np.array([-3e-3, -2e-3, -1e-3, 0.0, 1e-3, 2e-3, 4e-3])
    flip, step = offset.ramp_threshold(levels, np.array([False, True, False, True, True, True, True]))
    assert flip == pytest.approx(-1.5e-3)
    assert step == pytest.approx(3e-3)
    flip, step = offset.ramp_threshold(levels, np.array([False, False, False, True, False, False, True]))
    assert flip == pytest.approx(1e-3)
    assert step == pytest.approx(5e-3)
    wider = np.arange(-3e-3, 4.5e-3, 1e-3)
    with pytest.raises(ValueError, match="mix over 5.0 mV"):
        offset.ramp_threshold(wider, np.array([False, True, False, False, False, False, False, True]))


def test_ramp_threshold_moves_a_flip_that_reaches_the_windows_end():
    # the case of bench offset, fast sample 6, whose check began in a toggling band
    levels = np.arange(7) * 1e-3
    assert offset.ramp_threshold(levels, np.array([True, True, False, True, True, True, True])) == (None, -1)
    assert offset.ramp_threshold(levels, np.array([False, False, False, True, True, False, False])) == (None, 1)


def test_ramp_threshold_refuses_ramps_that_fall_and_garbled_input():
    levels = np.array([-2e-3, -1e-3, 0.0, 1e-3])
    for decisions in ([True, False, False, False], [True, True, False, False], [True, False, True, False]):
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


def deck_lines(solver=None):
    windows = [{"select": 0, "boost": 3, "trims": (32,) * 4, "path": offset.raw_path([0.0])}]
    shape, changes, _ = offset.schedule(windows, [0.0] * offset.BOOST_CODES, [0.5] * offset.BOOST_CODES)
    arguments = (None, solver) if solver else ()
    return offset.windows_deck("t", dict(SETTINGS), shape, changes, ["v(ck_p)"], *arguments).splitlines()


def test_windows_deck_carries_no_op_analysis(monkeypatch):
    # an op analysis failed where the deck's own transient ran through (fast sample 6)
    monkeypatch.setattr(decks, "includes", lambda settings, level_names, channel=False: "* includes")
    monkeypatch.setattr(decks, "start_up", lambda settings, body, level_names, held=None: "* nodesets")
    lines = deck_lines()
    assert "op" not in lines and not any(line.startswith("write") for line in lines)
    assert sum(line.startswith(".tran ") for line in lines) == 1 and lines.count("run") == 1
    assert not any(line.startswith(("tran ", "stop", "resume")) for line in lines)


def test_first_clocked_try_relaxes_its_transient_at_the_pause(monkeypatch):
    monkeypatch.setattr(decks, "includes", lambda settings, level_names, channel=False: "* includes")
    monkeypatch.setattr(decks, "start_up", lambda settings, body, level_names, held=None: "* nodesets")
    label, solver = offset.CLOCKED_SOLVERS[0]
    lines = deck_lines(solver)
    assert label == "relaxed" and blockrun.TIGHT in lines
    assert lines.index("run") < lines.index(blockrun.RELAXED) < lines.index("resume")
    assert lines[lines.index("run") - 1] == f"stop when time > {offset.RELAX_PAUSE:g}"
    label, solver = offset.CLOCKED_SOLVERS[1]
    lines = deck_lines(solver)
    assert label == "moderate" and lines.index("run") < lines.index(offset.MODERATE) < lines.index("resume")
    assert all(after == "" for _, (_, _, after) in offset.CLOCKED_SOLVERS[2:])


# ------------------------------------------------------------------
# Walk again on a moved map
# ------------------------------------------------------------------

def linear_map(step_low=2e-3, step_high=2e-3, code=35, at_code=-0.001):
    """Thresholds (V) falling step_low a code below code and step_high a
    code above it, at_code at code."""
    codes = np.arange(64)
    return at_code - np.where(codes < code, step_low, step_high) * (codes - code)


def test_rewalk_moves_the_map_by_a_check_beyond_a_step():
    thresholds = linear_map()
    assert offset.calibrate([thresholds], [thresholds], [0.0] * offset.BOOST_CODES)[0][0]["code"] == 35
    code, moved = offset.rewalk(thresholds, 35, 0.0, 0.007)
    assert code == 32
    assert moved[35] == pytest.approx(-0.007)
    assert moved - thresholds == pytest.approx(np.full(64, -0.006))
    assert 0.0 - moved[code] == pytest.approx(0.001)
    code, moved = offset.rewalk(thresholds, 35, 0.0, -0.005)
    assert code == 38
    assert 0.0 - moved[code] == pytest.approx(0.001)


def test_rewalk_keeps_a_check_within_a_step():
    thresholds = linear_map()
    assert offset.rewalk(thresholds, 35, 0.0, 0.0015) is None
    assert offset.rewalk(thresholds, 35, 0.0, -0.0015) is None
    assert offset.rewalk(thresholds, 35, 0.0, 0.0) is None


def test_rewalk_takes_the_step_on_the_residuals_side_in_either_order():
    wide_below = linear_map(step_low=3e-3, step_high=1e-3)
    assert offset.rewalk(wide_below, 35, 0.0, 0.0025) is None
    assert offset.rewalk(wide_below, 35, 0.0, -0.0025)[0] == 38
    wide_above = linear_map(step_low=1e-3, step_high=3e-3)
    assert offset.rewalk(wide_above, 35, 0.0, -0.0025) is None
    assert offset.rewalk(wide_above, 35, 0.0, 0.0025)[0] == 33


def test_rewalk_at_a_rail_keeps_the_code():
    thresholds = linear_map(code=63, at_code=0.0)
    assert offset.rewalk(thresholds, 63, 0.0, -0.010) is None
    assert offset.rewalk(thresholds, 63, 0.0, 0.005)[0] == 61


def test_rewalk_refuses_garbled_input():
    thresholds = linear_map()
    holed = np.where(np.arange(64) == 3, np.nan, thresholds)
    for args in ((thresholds[:63], 35, 0.0, 0.007), (holed, 35, 0.0, 0.007),
                 (thresholds, 64, 0.0, 0.007), (thresholds, -1, 0.0, 0.007), (thresholds, 35.0, 0.0, 0.007),
                 (thresholds, 35, 0.0, np.nan), (thresholds, 35, np.inf, 0.007)):
        with pytest.raises(ValueError):
            offset.rewalk(*args)


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def flips(centre, half_gap=0.003, step=0.002):
    return {"rising": centre + half_gap, "falling": centre - half_gap, "rising_step": step,
            "falling_step": step, "centre": centre, "half_gap": half_gap}


def figure_inputs(lasts, firsts, ctle=None, raw_centres=(0.0,) * 4):
    ctle = ctle or [0.001] * offset.BOOST_CODES
    shifts = np.array([linear_map(code=32, at_code=0.0)] * 4)
    raw = [flips(centre) for centre in raw_centres]
    centres = np.array(raw_centres)[:, None] + shifts
    table = offset.calibrate(centres, centres, ctle)
    checks = [{"boost": 2, "code": 30 + k, "first": offset.check_residuals(flips(0.001 - first), 0.001),
               "last": offset.check_residuals(flips(0.001 - last), 0.001)}
              for k, (first, last) in enumerate(zip(firsts, lasts))]
    return dict(offset.figures(raw, shifts, ctle, table, checks))


def test_figures_take_the_worst_last_check_and_print_the_first_beside_it():
    values = figure_inputs([0.001, -0.003, 0.002, 0.0], [0.009, 0.001, 0.0, 0.0])
    assert values["residual_mv"] == pytest.approx(3.0)
    assert values["worst_comparator"] == 1
    assert values["residual_first_even_plus_mv"] == pytest.approx(9.0)
    assert values["residual_check_even_plus_mv"] == pytest.approx(1.0)
    assert values["residual_check_even_minus_mv"] == pytest.approx(-3.0)
    assert values["code_first_even_plus"] == 32 and values["code_even_plus"] == 30
    assert values["code_odd_minus"] == 33
    assert values["residual_map_even_plus_mv"] == pytest.approx(1.0)


def test_figures_print_each_one_sided_flip_beside_the_centre():
    values = figure_inputs([0.002, 0.0, 0.0, 0.0], [0.0] * 4, raw_centres=(0.004, -0.002, 0.0, 0.001))
    assert values["raw_even_plus_mv"] == pytest.approx(-4.0)
    assert values["raw_rising_even_plus_mv"] == pytest.approx(-7.0)
    assert values["raw_falling_even_plus_mv"] == pytest.approx(-1.0)
    assert values["half_gap_even_minus_mv"] == pytest.approx(3.0) and values["half_gap_mv"] == pytest.approx(3.0)
    assert values["raw_mv"] == pytest.approx(4.0)
    # a rising flip 3 mV above the centre leaves 3 mV less of the offset on that side
    assert values["residual_rising_even_plus_mv"] == pytest.approx(-1.0)
    assert values["residual_falling_even_plus_mv"] == pytest.approx(5.0)
    assert values["residual_resolution_mv"] == pytest.approx(1.0)


def test_figures_take_the_worst_last_check_in_either_order():
    assert figure_inputs([0.0, 0.002, -0.005, 0.001], [0.0] * 4)["residual_mv"] == pytest.approx(5.0)
    assert figure_inputs([0.001, -0.005, 0.002, 0.0], [0.0] * 4)["residual_mv"] == pytest.approx(5.0)
    assert figure_inputs([0.001, -0.005, 0.002, 0.0], [0.0] * 4)["worst_comparator"] == 1


def test_figures_refuse_a_missing_or_garbled_check():
    with pytest.raises(ValueError):
        figure_inputs([0.001, 0.002, 0.003], [0.0] * 3)
    with pytest.raises(ValueError):
        figure_inputs([0.001, np.nan, 0.002, 0.0], [0.0] * 4)
    with pytest.raises(ValueError):
        figure_inputs([0.001, 0.002, 0.002, 0.0], [0.0, 0.0, np.nan, 0.0])


def test_trim_cover_takes_the_least_range_less_the_ctle_movement():
    ctle = [0.001] * offset.BOOST_CODES
    ctle[3], ctle[9] = -0.002, 0.004
    values = figure_inputs([0.0] * 4, [0.0] * 4, ctle=list(ctle))
    assert values["trim_cover_mv"] == pytest.approx(values["trim_range_mv"] - 6.0)
    ctle[3], ctle[9] = 0.004, -0.002
    swapped = figure_inputs([0.0] * 4, [0.0] * 4, ctle=list(ctle))
    assert swapped["trim_cover_mv"] == pytest.approx(values["trim_cover_mv"])


# ------------------------------------------------------------------
# Clocked windows
# ------------------------------------------------------------------

def test_alternating_holds_each_level_for_two_decisions_of_a_half():
    points = np.array(offset.alternating(1e-9, 2.6e-9, 0.002, 0.5))
    times = 1e-9 + np.array([0.2, 0.6, 1.0, 1.4]) * 1e-9
    outputs = 0.002 + 0.5 * np.interp(times, points[:, 0], points[:, 1])
    assert outputs == pytest.approx([0.05, -0.05, 0.05, -0.05])
    assert points[-1, 0] == pytest.approx(2.6e-9)
    with pytest.raises(ValueError):
        offset.alternating(2e-9, 1e-9, 0.0, 0.5)
    with pytest.raises(ValueError):
        offset.alternating(0.0, 1e-9, 0.0, -0.5)


def test_raw_path_runs_up_and_down_its_span():
    path = offset.raw_path([0.004])
    assert [level for level, _ in path] == pytest.approx([-0.012, 0.020, -0.012])
    path = offset.raw_path([0.010, -0.004])
    assert [level for level, _ in path] == pytest.approx([-0.020, 0.026, -0.020])
    assert offset.ramp_length(-0.012, 0.020, offset.WINDOW_STEP) == pytest.approx(3.2e-9)


def test_check_path_is_fine_about_each_expected_flip():
    path = offset.check_path(0.005, -0.003)
    assert [level for level, _ in path] == pytest.approx([-0.010, 0.002, 0.008, 0.012, 0.000, -0.006, -0.010])
    assert [step for _, step in path[1:]] == [0.004, 0.001, 0.004, 0.004, 0.001, 0.004]
    with pytest.raises(ValueError):
        offset.check_path(np.nan, 0.005)


def test_check_path_of_a_negative_memory_goes_up_through_the_rising_flip():
    path = offset.check_path(-0.003, 0.005)
    assert [level for level, _ in path] == pytest.approx([-0.010, -0.006, 0.000, 0.012, 0.008, 0.002, -0.010])
    assert [step for _, step in path[1:]] == [0.004, 0.001, 0.004, 0.004, 0.001, 0.004]


def test_schedule_settles_then_runs_each_window_at_its_codes():
    windows = [{"select": 1, "boost": 0, "trims": (32,) * 4, "path": offset.raw_path([0.0])},
               {"select": 0, "boost": 5, "trims": (30, 31, 33, 34), "path": offset.raw_path([0.010])}]
    ctle, gains = [0.0] * offset.BOOST_CODES, [0.5] * offset.BOOST_CODES
    ctle[5], gains[5] = 0.003, 0.25
    shape, changes, spans = offset.schedule(windows, ctle, gains)
    points = np.array(shape)
    assert np.all(np.diff(points[:, 0]) > 0)
    first, second = spans
    assert first[0] == pytest.approx(offset.SETTLE_TIME + offset.WINDOW_GAP)
    assert first[1] - first[0] == pytest.approx(3.2e-9) and first[2] - first[1] == pytest.approx(3.2e-9)
    assert second[0] == pytest.approx(first[2] + offset.REBALANCE + offset.WINDOW_GAP)
    assert changes[0] == (0.0, 0, (32,) * 4, 1) and changes[1] == (pytest.approx(first[2]), 5, (30, 31, 33, 34), 0)
    output = 0.003 + 0.25 * np.interp(second, points[:, 0], points[:, 1])
    assert output == pytest.approx([-0.006, 0.026, -0.006])
    with pytest.raises(ValueError):
        offset.schedule([], ctle, gains)


def test_code_schedule_steps_each_pin_that_changes():
    changes = [(0.0, 0, (32,) * 4, 1), (5e-9, 1, (33, 32, 32, 32), 0)]
    lines = offset.code_schedule(SETTINGS, changes).splitlines()
    by_name = {line.split()[0]: line for line in lines}
    assert by_name["Vboost1"] == "Vboost1 boost1 0 0"
    assert "PWL(" in by_name["Vboost0"] and "PWL(" in by_name["Vt0_0"] and "PWL(" in by_name["Vforce_sel1"]
    assert by_name["Vt1_5"] == "Vt1_5 t1_5 0 1.2" and by_name["Vcal"] == "Vcal cal 0 1.2"
    assert by_name["Vh3"] == "Vh3 h3 0 0"


RAMP = np.arange(-0.012, 0.0121, 0.002)


def test_window_flips_take_the_centre_and_half_gap():
    up, down = RAMP, RAMP[::-1]
    found, side = offset.window_flips(up, up > 0.003, down, down > -0.005)
    assert side == 0
    assert found["rising"] == pytest.approx(0.003) and found["falling"] == pytest.approx(-0.005)
    assert found["centre"] == pytest.approx(-0.001) and found["half_gap"] == pytest.approx(0.004)
    swapped, _ = offset.window_flips(up, up > -0.005, down, down > 0.003)
    assert swapped["half_gap"] == pytest.approx(-0.004)


def test_window_flips_say_where_to_move_a_window_that_missed():
    up, down = RAMP, RAMP[::-1]
    assert offset.window_flips(up, up > 0.1, down, down > 0.1) == (None, 1)
    assert offset.window_flips(up, up > -0.1, down, down > -0.1) == (None, -1)
    assert offset.window_flips(up, up > 0.003, down, down > -0.1) == (None, -1)


def test_window_flips_refuse_a_bounce():
    up, down = RAMP, RAMP[::-1]
    bounce = up > 0.003
    bounce[2] = True
    with pytest.raises(ValueError):
        offset.window_flips(up, bounce, down, down > 0.0)


def test_group_shares_a_window_a_select_at_code_32_and_one_a_check():
    raw = [{"kind": "raw", "comparator": k, "boost": 0, "trims": (32,) * 4, "centre": 0.002 * k} for k in range(4)]
    check = {"kind": "check", "comparator": 3, "boost": 7, "trims": (30,) * 4, "rising": 0.004, "falling": 0.0}
    windows = offset.group(raw + [check])
    assert [window["readers"] for window in windows] == [[0, 2], [1, 3], [3]]
    assert [window["select"] for window in windows] == [1, 0, 0]
    assert [level for level, _ in windows[0]["path"]] == pytest.approx([-0.016, 0.020, -0.016])
    assert windows[2]["boost"] == 7 and windows[2]["path"] == offset.check_path(0.004, 0.0)


def test_settled_rise_extrapolates_an_exponential():
    tau, final = 11e-9, 3.0
    reads = [final - 2.0 * np.exp(-t / tau) for t in (4e-9, 8e-9, 12e-9)]
    assert offset.settled_rise(1.0, reads) == pytest.approx(final)
    falling = [5.0 - value for value in reads]
    assert offset.settled_rise(4.0, falling) == pytest.approx(2.0)
    assert offset.settled_rise(1.0, [1.0, 1.5, 2.5]) == 2.5
    assert offset.settled_rise(1.0, [2.0, 2.0, 2.0]) == 2.0


def test_settled_keeps_the_nodes_that_move():
    time = np.arange(0, 12.001e-9, 10e-12)
    columns = {"v(a.t)": 3.0 - 2.0 * np.exp(-time / 11e-9), "v(b.t)": np.full(time.size, 1.0)}
    held = offset.settled_thermal(time, columns, ["a", "b"], 12e-9)
    assert list(held) == ["a"] and held["a"] == pytest.approx(3.0, abs=0.05)
    with pytest.raises(ValueError):
        offset.settled_thermal(time[:5], columns, ["a"], 12e-9)


def test_moved_windows_shift_towards_the_side():
    raw = offset.moved({"kind": "raw", "centre": 0.0}, -1)
    assert raw["centre"] == pytest.approx(-offset.WINDOW_SPAN)
    check = offset.moved({"kind": "check", "rising": 0.003, "falling": -0.001}, 1)
    assert (check["rising"], check["falling"]) == (pytest.approx(0.009), pytest.approx(0.005))


def test_inverted_clock_starts_ck_p_high():
    normal = decks.clock(SETTINGS, decks.CLOCK_PHASE).splitlines()
    inverted = decks.clock(SETTINGS, decks.CLOCK_PHASE, inverted=True).splitlines()
    first = [float(line.split("PULSE(")[1].split()[0]) for line in normal[:2]]
    swapped = [float(line.split("PULSE(")[1].split()[0]) for line in inverted[:2]]
    assert first[0] < first[1] and swapped[0] > swapped[1]
    assert swapped == first[::-1]
    assert normal[2:] == inverted[2:]


def test_clocked_decks_try_the_inverted_clock_last():
    labels = [label for label, _ in offset.CLOCKED_SOLVERS]
    assert labels[-1] == "inverted" and offset.CLOCKED_SOLVERS[-1][1][1] is True
    assert all(not inverted for _, (_, inverted, _) in offset.CLOCKED_SOLVERS[:-1])


def test_raw_figures_without_checks_are_the_windows_and_the_map_alone():
    shifts = np.array([linear_map(code=32, at_code=0.0)] * 4)
    raw = [flips(centre) for centre in (0.004, -0.002, 0.0, 0.001)]
    centres = np.array([0.004, -0.002, 0.0, 0.001])[:, None] + shifts
    table = offset.calibrate(centres, centres, [0.001] * offset.BOOST_CODES)
    values = dict(offset.figures(raw, shifts, [0.001] * offset.BOOST_CODES, table))
    full = figure_inputs([0.0] * 4, [0.0] * 4, raw_centres=(0.004, -0.002, 0.0, 0.001))
    assert values["raw_even_plus_mv"] == pytest.approx(-4.0)
    assert values["trim_shift_0_odd_minus_mv"] == full["trim_shift_0_odd_minus_mv"]
    assert not any(name.startswith(("residual", "code", "rails", "trim_headroom")) for name in values)
    assert set(values) < set(full)
    with pytest.raises(ValueError):
        offset.figures(raw[:3], shifts, [0.001] * offset.BOOST_CODES, table)
