# ------------------------------------------------------------------
# test_channel.py: channel netlist against its scikit-rf model
# ------------------------------------------------------------------
import filecmp
import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = os.path.join(ROOT, "channel", "generate.py")
NETLIST = os.path.join(ROOT, "channel", "channel.spice")

SPECIFIED_LOSS_DB = -14.0
LOSS_TOLERANCE_DB = 0.3
CURSOR_TOLERANCE  = 0.05

RESISTIVE_CHANNEL = """* series resistor pair
.subckt channel in_p in_n out_p out_n
Rp in_p out_p 25
Rn in_n out_n 25
.ends channel
"""


def load_generator():
    spec = importlib.util.spec_from_file_location("channel_generate", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


generate = load_generator()


@pytest.fixture(scope="module")
def length():
    return generate.solve_length()


@pytest.fixture(scope="module")
def model_pulse(length):
    return generate.model_pulse(length)


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


# ------------------------------------------------------------------
# Generated netlist
# ------------------------------------------------------------------
def test_committed_netlist_is_regenerated_exactly(tmp_path):
    subprocess.run([sys.executable, GENERATOR, "--output-dir", str(tmp_path)], check=True)
    assert filecmp.cmp(NETLIST, tmp_path / "channel.spice", shallow=False)


def test_model_length_gives_specified_loss(length):
    loss = 20 * np.log10(abs(generate.model_sdd21([5e9], length)[0]))
    assert loss == pytest.approx(SPECIFIED_LOSS_DB, abs=1e-6)


@pytest.mark.parametrize("loss_db", [-0.5, -3.0, -11.0, -17.0])
def test_other_loss_solves_its_own_length(loss_db, length):
    other = generate.solve_length(loss_db)
    assert 20 * np.log10(abs(generate.model_sdd21([5e9], other)[0])) == pytest.approx(loss_db, abs=1e-6)
    assert (other - length) * (loss_db + 14.0) < 0
    assert f"board trace, {-loss_db:g} dB at 5 GHz" in generate.netlist_text(other, loss_db)


def line_s21(frequency, z_mode, length):
    gamma, z_characteristic = generate.mode_line(frequency, z_mode)
    ratio = z_characteristic / 50.0
    theta = gamma * length
    return 2 / (2 * np.cosh(theta) + (ratio + 1 / ratio) * np.sinh(theta))


def test_model_modes_follow_line_formula(length):
    frequency = np.array([0.1e9, 1e9, 5e9, 12e9])
    network = generate.trace_network(frequency, length)
    network.se2gmm(p=2)
    assert np.allclose(network.s[:, 1, 0], line_s21(frequency, generate.Z_ODD, length), rtol=1e-9)
    assert np.allclose(network.s[:, 3, 2], line_s21(frequency, generate.Z_EVEN, length), rtol=1e-9)
    assert np.max(np.abs(network.s[:, 1, 2])) < 1e-12


def test_model_dc_value(length):
    expected = 100.0 / (100.0 + generate.R_DC * length)
    assert generate.model_sdd21_dc(length) == pytest.approx(expected, rel=1e-12)
    assert abs(generate.model_sdd21([1e3], length)[0]) == pytest.approx(expected, rel=1e-4)


def test_model_differential_impedance_is_100_ohm():
    _, z_odd = generate.mode_line([1e9, 5e9, 10e9], generate.Z_ODD)
    assert np.all(np.abs(2 * z_odd - 100.0) < 3.0)


# ------------------------------------------------------------------
# Netlist in ngspice
# ------------------------------------------------------------------
def test_netlist_loss_at_5ghz():
    frequency, sdd21 = generate.netlist_ac(NETLIST, 4.9e9, 5.1e9, 3)
    assert frequency[1] == pytest.approx(5e9)
    assert 20 * np.log10(abs(sdd21[1])) == pytest.approx(SPECIFIED_LOSS_DB, abs=LOSS_TOLERANCE_DB)


def test_netlist_follows_model_to_20ghz(length):
    frequency, sdd21 = generate.netlist_ac(NETLIST, 10e6, 20e9, 400)
    model = generate.model_sdd21(frequency, length)
    assert np.max(np.abs(sdd21 - model)) < 0.01


def test_netlist_pulse_matches_model(model_pulse):
    reference_time, reference = model_pulse
    time, voltage = generate.netlist_pulse(NETLIST)
    error, wanted, got = generate.compare_pulse(reference_time, reference, time, voltage)
    assert np.max(np.abs(reference)) > 0.15
    assert error < CURSOR_TOLERANCE, f"cursors {wanted} against {got}"


# ------------------------------------------------------------------
# Measurement functions, known answers
# ------------------------------------------------------------------
def test_ac_of_resistive_channel(tmp_path):
    netlist = write(tmp_path / "resistive.spice", RESISTIVE_CHANNEL)
    _, sdd21 = generate.netlist_ac(netlist, 1e9, 10e9, 10)
    assert np.allclose(sdd21, 100.0 / 125.0, atol=1e-6)


def test_pulse_of_resistive_channel(tmp_path):
    netlist = write(tmp_path / "resistive.spice", RESISTIVE_CHANNEL)
    time, voltage = generate.netlist_pulse(netlist, stop=1e-9)
    expected = generate.source_pulse(time) * 50.0 / 125.0
    assert np.max(np.abs(voltage - expected)) < 1e-3
    assert time[np.argmax(voltage)] == pytest.approx(generate.PULSE_START + 62.5e-12, abs=40e-12)


def test_compare_pulse_known_error():
    time = np.arange(0, 3e-9, 1e-12)
    reference = np.exp(-((time - 1e-9) / 150e-12) ** 2)
    error, _, _ = generate.compare_pulse(time, reference, time, 1.02 * reference)
    assert error == pytest.approx(0.02, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.03, 0.07), (0.07, 0.03)])
def test_compare_pulse_takes_worst_cursor(first, second):
    time = np.arange(0, 3e-9, 1e-12)
    reference = np.exp(-((time - 1e-9) / 150e-12) ** 2)
    measured = reference.copy()
    measured[np.argmin(np.abs(time - 1.1e-9))] += first
    measured[np.argmin(np.abs(time - 1.3e-9))] += second
    error, _, _ = generate.compare_pulse(time, reference, time, measured)
    assert error == pytest.approx(0.07, rel=1e-6)


@pytest.mark.parametrize("distortion", ["double", "half", "negated", "late"])
def test_compare_pulse_catches_distortion(model_pulse, distortion):
    time, reference = model_pulse
    measured = {
        "double": 2 * reference,
        "half": reference / 2,
        "negated": -reference,
        "late": np.interp(time - 100e-12, time, reference),
    }[distortion]
    error, _, _ = generate.compare_pulse(time, reference, time, measured)
    assert error > CURSOR_TOLERANCE


# ------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        generate.netlist_pulse(str(tmp_path / "absent.spice"))


def test_truncated_netlist_fails(tmp_path):
    with open(NETLIST) as handle:
        text = handle.read()
    netlist = write(tmp_path / "truncated.spice", text[: len(text) // 2])
    with pytest.raises(RuntimeError):
        generate.netlist_pulse(netlist)


def test_garbled_netlist_fails(tmp_path):
    with open(NETLIST) as handle:
        text = handle.read()
    netlist = write(tmp_path / "garbled.spice", text.replace("Rt3b_p", "Qt3b_p"))
    with pytest.raises(RuntimeError):
        generate.netlist_ac(netlist)


def test_swapped_outputs_fail_comparison(tmp_path, model_pulse):
    with open(NETLIST) as handle:
        text = handle.read()
    swapped = text.replace(".subckt channel in_p in_n out_p out_n",
                           ".subckt channel in_p in_n out_n out_p")
    netlist = write(tmp_path / "swapped.spice", swapped)
    time, voltage = generate.netlist_pulse(netlist)
    error, _, _ = generate.compare_pulse(*model_pulse, time, voltage)
    assert error > CURSOR_TOLERANCE


def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setattr(generate, "NGSPICE", "ngspice-absent")
    with pytest.raises(RuntimeError):
        generate.netlist_ac(NETLIST)
