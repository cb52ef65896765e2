# ------------------------------------------------------------------
# test_lanemodel.py: pulse sweeps of the lane bench
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blockrun  # noqa: E402
import decks  # noqa: E402
import pulses  # noqa: E402


def write_sweep(path, frequency, response):
    rows = [f"{f:.9e} {z.real:.9e} {f:.9e} {z.imag:.9e}" for f, z in zip(frequency, response)]
    path.write_text("\n".join(rows) + "\n")


def test_composed_adds_each_slice():
    frequency = np.array([1e9, 2e9])
    base = np.array([1 + 0j, 1 + 0j])
    slices = {1: 0.1, 2: 0.2j, 4: -0.4, 8: 0.8}
    responses = {0: base}
    for code, step in slices.items():
        responses[code] = base + step * frequency / 1e9
    every = pulses.composed(responses)
    assert np.allclose(every[0], base)
    assert np.allclose(every[5], base + (0.1 - 0.4) * frequency / 1e9)
    assert np.allclose(every[15], base + (0.1 + 0.2j - 0.4 + 0.8) * frequency / 1e9)
    assert np.allclose(every[10], base + (0.2j + 0.8) * frequency / 1e9)


def test_transfers_carry_the_reference_delay(tmp_path):
    delay = 3.6e-9
    fine = np.linspace(60e6, 40e9, 667)
    coarse = np.logspace(np.log10(60e6), np.log10(40e9), 60)
    gain = {0: 0.5, 8: 1.0, 15: 2.0}
    for code, value in gain.items():
        write_sweep(tmp_path / f"coarse_{code}.dat", coarse, value * np.exp(-2j * np.pi * coarse * delay))
    write_sweep(tmp_path / "fine_8.dat", fine, np.exp(-2j * np.pi * fine * delay))
    frequency, result = pulses.transfers(tmp_path, [0, 8, 15], 8)
    assert np.allclose(frequency, fine)
    assert np.allclose(result[15], 2.0 * np.exp(-2j * np.pi * fine * delay))
    assert np.allclose(result[0], 0.5 * np.exp(-2j * np.pi * fine * delay))


def test_transfers_refuse_another_grid(tmp_path):
    coarse = np.logspace(8, 10, 20)
    write_sweep(tmp_path / "coarse_8.dat", coarse, np.ones(20))
    write_sweep(tmp_path / "coarse_0.dat", coarse * 1.1, np.ones(20))
    write_sweep(tmp_path / "fine_8.dat", np.linspace(1e8, 1e10, 50), np.ones(50))
    with pytest.raises(ValueError, match="another grid"):
        pulses.transfers(tmp_path, [0, 8], 8)


def test_sweep_control_alters_codes_in_place():
    text = pulses.sweep_control([0, 5], 1.2, reference=5)
    assert "alter @vboost0[dc] = 1.2" in text and "alter @vboost2[dc] = 1.2" in text
    assert text.count("ac lin") == 1 and text.count("ac dec") == 2
    assert "reset" not in text.split()
    assert "op" not in text.split()


def test_far_end_swing_moves_the_transmitter_and_the_model_together(monkeypatch, tmp_path):
    # a 200 ps delay with a 20 GHz pole: the pulse's peak follows the symbol, the PWL the swing
    frequency = np.linspace(pulses.SWEEP_START, pulses.SWEEP_STOP, pulses.SWEEP_POINTS)
    transfer = np.exp(-2j * np.pi * frequency * 200e-12) / (1 + 1j * frequency / 20e9)
    monkeypatch.setattr(blockrun, "run_tries", lambda *args, **keywords: None)
    monkeypatch.setattr(pulses, "transfers",
                        lambda folder, codes, reference: (frequency, {code: transfer for code in codes}))
    settings = {"folder": tmp_path, "vcc": 2.5}

    def peak():
        responses, _ = pulses.measure_pulses(settings)
        return max(responses[0])

    def span():
        deck = decks.transmitter(settings, [0, 1, 0, 1])
        plus = deck[deck.index("PWL(") + 4:deck.index(")")].replace("\n+", " ")
        levels = [float(word) for word in plus.split()[1::2]]
        return max(levels) - min(levels)

    peak_before, span_before = peak(), span()
    assert span_before == pytest.approx(decks.TX_SWING / 2)
    monkeypatch.setattr(decks, "TX_SWING", 1.2)
    assert peak() / peak_before == pytest.approx(0.75, rel=1e-9)
    assert span() / span_before == pytest.approx(0.75, rel=1e-9)
