# ------------------------------------------------------------------
# test_loop.py: known answers for the DFE loop bench
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import comparators  # noqa: E402
import loop  # noqa: E402
from blockrun import BenchError  # noqa: E402

UI = loop.UNIT_INTERVAL


# ------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------

def test_pattern_levels_put_every_bit_overdrive_from_its_threshold():
    bits = [0, 0, 1, 1, 0, 1, 0]
    levels = loop.pattern_levels(bits, 0.040, 0.020)
    expected = [-0.060, -0.060, -0.020, 0.060, 0.020, -0.020, 0.020]
    assert np.allclose(levels, expected)
    previous = np.array([0] + bits[:-1]) * 2 - 1
    assert np.allclose(levels - 0.040 * previous, 0.020 * (2 * np.array(bits) - 1))


def test_stimulus_segments_drive_one_half_each_and_move_the_select():
    points, bits, centres, segments = loop.stimulus(0.040)
    times = [t for t, _ in points]
    assert np.all(np.diff(times) > 0)
    assert len(bits) == centres.size
    assert [parity for _, _, parity in segments] in ([0, 1], [1, 0])
    values = np.interp(centres, times, [v for _, v in points])
    for first, count, parity in segments:
        driving = [k for k in range(first, first + count) if k % 2 == parity]
        for k in range(first, first + count):
            if k in driving:
                assert abs(values[k]) == pytest.approx(0.060)
                assert bits[k] == (1 if values[k] > 0 else 0)
            else:
                assert values[k] == pytest.approx(0.0)
                assert bits[k] == 1 - bits[k - 1]
        assert all(bits[k] != bits[k - 2] for k in driving[1:])


# ------------------------------------------------------------------
# Edges and decisions
# ------------------------------------------------------------------

def clock_wave(time, first_falling):
    return np.sin(2 * np.pi * (time - first_falling) / (2 * UI) + np.pi)


def test_crossings_in_each_direction():
    time = np.arange(0, 1e-9, 0.5e-12)
    clock = clock_wave(time, 130e-12)
    falling = loop.crossings(time, clock, -1)
    rising = loop.crossings(time, clock, 1)
    assert falling[0] == pytest.approx(130e-12, abs=0.01e-12)
    assert rising[0] == pytest.approx(30e-12, abs=0.01e-12)
    assert loop.crossings(time, clock).size == falling.size + rising.size


def test_crossings_reject_garbled_waves():
    time = np.arange(0, 1e-9, 1e-12)
    wave = np.sin(time * 1e10)
    wave[10] = np.nan
    with pytest.raises(BenchError):
        loop.crossings(time, wave)
    with pytest.raises(BenchError):
        loop.crossings(time[::-1], np.sin(time * 1e10))


def test_bit_edges_even_bits_on_falling_edges():
    time = np.arange(0, 2e-9, 0.5e-12)
    clock = clock_wave(time, 503e-12)
    centres = 500e-12 + UI * np.arange(8)
    edges = loop.bit_edges(time, clock, centres)
    assert np.allclose(edges, centres + 3e-12, atol=0.02e-12)
    with pytest.raises(BenchError):
        loop.bit_edges(time, clock_wave(time, 603e-12), centres)
    with pytest.raises(BenchError):
        loop.bit_edges(time, clock_wave(time, 540e-12), centres)


def test_decisions_read_each_half_and_count_errors():
    time = np.arange(0, 2e-9, 1e-12)
    edges = 500e-12 + UI * np.arange(6)
    bits = [1, 0, 0, 1, 1, 0]
    even = np.zeros_like(time)
    odd = np.zeros_like(time)
    for k, edge in enumerate(edges):
        wave = even if k % 2 == 0 else odd
        wave[(time >= edge + 50e-12) & (time < edge + 250e-12)] = 0.25 if bits[k] else -0.25
    found = loop.decisions(time, {"even": even, "odd": odd}, edges, 150e-12)
    assert found.tolist() == bits
    assert loop.decision_errors(found, bits, 0) == (0, 6)
    flipped = list(bits)
    flipped[1], flipped[4] = 1, 0
    assert loop.decision_errors(found, flipped, 0) == (2, 6)
    assert loop.decision_errors(found, flipped, 2) == (1, 4)
    with pytest.raises(BenchError):
        loop.decision_errors(found, bits[:5], 0)
    with pytest.raises(BenchError):
        loop.decision_errors(found, bits, 6)


# ------------------------------------------------------------------
# Loop delay
# ------------------------------------------------------------------

def loop_case(delays):
    """Even bits drive a loop segment; the odd mux output crosses delays[j] after the j-th later edge."""
    time = np.arange(0, 3e-9, 0.5e-12)
    edges = 500e-12 + UI * np.arange(10)
    intended = [1, 0, 0, 1, 1, 0, 0, 1, 1, 0]
    level = np.ones_like(time) * (1.0 if intended[0] == 0 else -1.0)
    for j, k in enumerate(range(2, 10, 2)):
        crossing = edges[k] + delays[j]
        sign = -1.0 if intended[k] == 1 else 1.0
        level = np.where(time >= crossing, sign, level)
    odd = np.convolve(level, np.ones(11) / 11, mode="same")
    odd[:10], odd[-10:] = level[:10], level[-10:]
    return time, {"odd": odd, "even": np.ones_like(time)}, edges, [(0, 10, 0)], intended


@pytest.mark.parametrize("delays", [[40e-12, 45e-12, 38e-12, 41e-12], [45e-12, 38e-12, 41e-12, 40e-12]])
def test_loop_delays_worst_edge_in_any_order(delays):
    time, muxes, edges, segments, intended = loop_case(delays)
    found = loop.loop_delays(time, muxes, edges, segments, intended)
    assert found.size == 4
    assert found.max() == pytest.approx(45e-12, abs=0.3e-12)
    assert found.min() == pytest.approx(38e-12, abs=0.3e-12)


def test_loop_delays_need_one_crossing_per_edge():
    time, muxes, edges, segments, intended = loop_case([40e-12, 45e-12, 38e-12, 41e-12])
    muxes["odd"] = np.ones_like(time)
    with pytest.raises(BenchError):
        loop.loop_delays(time, muxes, edges, segments, intended)
    time, muxes, edges, segments, intended = loop_case([40e-12, 45e-12, 38e-12, 41e-12])
    steady = list(intended)
    steady[4] = steady[2]
    with pytest.raises(BenchError):
        loop.loop_delays(time, muxes, edges, segments, steady)


def test_rising_crossing_of_a_held_sweep():
    inputs = np.linspace(-0.12, 0.12, 61)
    assert comparators.rising_crossing(inputs, 2.4 * (inputs - 0.0402)) == pytest.approx(0.0402, abs=1e-12)
    with pytest.raises(BenchError):
        comparators.rising_crossing(inputs, -2.4 * (inputs - 0.0402))
    with pytest.raises(BenchError):
        comparators.rising_crossing(inputs, np.ones_like(inputs))


# ------------------------------------------------------------------
# Sampling instants
# ------------------------------------------------------------------

def test_step_stimulus_crosses_zero_at_each_offset():
    points, edges, stop = loop.step_stimulus()
    times, values = np.array(points).T
    assert np.all(np.diff(times) > 0)
    for edge, offset in zip(edges, loop.STEP_OFFSETS):
        for moment, sign in ((edge + offset, 1), (edge + UI + offset, -1)):
            assert np.interp(moment, times, values) == pytest.approx(0.0, abs=1e-12)
            assert sign * np.interp(moment + 20e-12, times, values) == pytest.approx(loop.STEP_LEVEL)
    assert stop > edges[-1] + UI + loop.STEP_OFFSETS[-1]


def test_stimulus_centres_each_half_on_its_lead():
    leads = (-20e-12, -8e-12)
    points, bits, edges, _ = loop.stimulus(0.040, leads)
    times, values = np.array(points).T
    levels = loop.pattern_levels(bits[:loop.PATTERN_BITS], 0.040, 0.020)
    centres = edges[:loop.PATTERN_BITS] + np.where(np.arange(loop.PATTERN_BITS) % 2 == 0, *leads)
    assert np.allclose(np.interp(centres, times, values), levels)
    _, _, same, _ = loop.stimulus(0.040)
    assert np.allclose(same, edges)


def synthetic_steps(delays):
    """Clock, data and comparator outputs of the step deck; comparator k
    catches a step that reaches its threshold delays[k] before its edge."""
    threshold = 0.040
    points, nominal, stop = loop.step_stimulus()
    time = np.arange(0, stop, 0.5e-12)
    times, values = np.array(points).T
    data = np.interp(time, times, values)
    clock = np.cos(np.pi * (time - nominal[0]) / UI + np.pi / 2)
    columns = {"v(clk_p)": clock, "v(clk_n)": np.zeros_like(time),
               "v(ctle_p)": data, "v(ctle_n)": np.zeros_like(time)}
    for name, (instance, sign_name, sign) in loop.COMPARATORS.items():
        odd = instance == "xodd"
        edges = loop.crossings(time, clock, 1 if odd else -1)
        wave = np.full(time.size, -1.0 if not odd else 1.0)
        for edge in edges:
            sample = np.interp(edge + delays[name], time, data) - sign * threshold
            inside = (time >= edge) & (time < edge + UI)
            wave[inside] = 1.0 if sample > 0 else -1.0
        plus, minus = loop.outputs(name)
        columns[plus], columns[minus] = wave, np.zeros_like(time)
    return time, columns, threshold


def test_sampling_instants_known_delays_in_either_half():
    delays = {"even_plus": -20e-12, "even_minus": -14e-12, "odd_plus": -6e-12, "odd_minus": -26e-12}
    time, columns, threshold = synthetic_steps(delays)
    found = loop.sampling_instants(time, columns, threshold)
    for name, delay in delays.items():
        assert found[name] == pytest.approx(delay, abs=2.5e-12)


def test_sampling_instants_fail_without_a_flip():
    delays = {"even_plus": -80e-12, "even_minus": -14e-12, "odd_plus": -6e-12, "odd_minus": -26e-12}
    time, columns, threshold = synthetic_steps(delays)
    with pytest.raises(BenchError):
        loop.sampling_instants(time, columns, threshold)


# ------------------------------------------------------------------
# Solver tries
# ------------------------------------------------------------------

def data_runs(monkeypatch, failing):
    """Fake ngspice for the data deck: the named runs fail. Returns the
    runs with whether each deck asked for gmin stepping first."""
    runs = []

    def run_ngspice(folder, name, text):
        runs.append((name, ".options noopiter" in text.splitlines()))
        if name in failing:
            raise loop.BenchError(f"ngspice failed on {name}")

    monkeypatch.setattr(loop, "deck", lambda settings, name, sources, control, options="":
                        "\n".join([name, sources, control, options]))
    monkeypatch.setattr(loop.blockrun, "run_ngspice", run_ngspice)
    return runs


def test_data_deck_runs_once_where_newton_converges(monkeypatch):
    runs = data_runs(monkeypatch, set())
    assert loop.run_data({"vcc": 2.5, "folder": Path(".")}, 0.0, (0.0, 0.0))
    assert runs == [("data", False)]


def test_data_deck_falls_back_to_gmin_stepping(monkeypatch):
    runs = data_runs(monkeypatch, {"data"})
    vectors = loop.run_data({"vcc": 2.5, "folder": Path(".")}, 0.0, (0.0, 0.0))
    assert runs == [("data", False), ("data_gmin", True)]
    assert "v(clk_p)" in vectors


def test_data_deck_stops_the_bench_when_every_try_fails(monkeypatch):
    runs = data_runs(monkeypatch, {"data", "data_gmin"})
    with pytest.raises(loop.BenchError, match="data_gmin"):
        loop.run_data({"vcc": 2.5, "folder": Path(".")}, 0.0, (0.0, 0.0))
    assert len(runs) == 2
