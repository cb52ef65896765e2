# ------------------------------------------------------------------
# test_lane_standin.py: lane testbench on a behavioural stand-in
# ------------------------------------------------------------------
"""The lane testbench's transmitter, channel, capture and compare, run on a
behavioural stand-in of the lane written here, so that the bench itself is
checked apart from the transistors. The stand-in is an ideal termination,
a linear peaking front end (zero at 1.2 GHz, poles at 2.5 and 5 GHz) and an
XSPICE sampler with a 32-bit deserialiser in natural order; it belongs to
this test, never to the product.
"""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blockrun  # noqa: E402
import decks  # noqa: E402
import lane  # noqa: E402
import lanemeasure as measure  # noqa: E402


# ------------------------------------------------------------------
# Stand-in lane
# ------------------------------------------------------------------

def standin_lane(order):
    """Behavioural lane with the transistor lane's ports.

    order(k) gives the register stage that drives data[k]: stages e0..e15
    hold even samples and o0..o15 odd ones, stage 0 the newest.
    """
    ports = " ".join(
        ["rx_p", "rx_n", "ck_p", "ck_n", "iref", "cal", "force", "force_sel0", "force_sel1"]
        + [f"boost{bit}" for bit in range(4)] + ["div_reset"] + [f"h{bit}" for bit in range(6)]
        + [f"t{index}_{bit}" for index in range(4) for bit in range(6)]
        + [f"data{bit}" for bit in range(32)] + ["clk312", "vcc", "vdd", "vtt", "vss"])
    lines = [
        f".subckt lane {ports}",
        ".model sense adc_bridge(in_low=-1m in_high=1m rise_delay=1p fall_delay=1p)",
        ".model level dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p)",
        ".model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)",
        ".model flip d_inverter(rise_delay=1p fall_delay=1p)",
        ".model word d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=1p fall_delay=1p)",
        ".model settle d_inverter(rise_delay=50p fall_delay=50p)",
        ".model peaking s_xfer(in_offset=0 gain=1 num_coeff=[1.326e-10 1] den_coeff=[2.026e-21 9.549e-11 1])",
        "Rterm_p rx_p vtt 50",
        "Rterm_n rx_n vtt 50",
        "Epad pad vss rx_p rx_n 1",
        "Actle pad difference peaking",
        "Ectle_p ctle_p vss difference vss 0.5",
        "Ectle_n ctle_n vss difference vss -0.5",
        "Eclock clock vss ck_p ck_n 1",
        "Adata [difference] [data_digital] sense",
        "Aclock [clock] [clock_digital] sense",
        "Aflip clock_digital clock_bar flip",
        "Aword clock_digital word_clock word",
        "Aload word_clock word_bar settle",
    ]
    for half, clock in (("e", "clock_bar"), ("o", "clock_digital")):
        for stage in range(16):
            source = "data_digital" if stage == 0 else f"{half}{stage - 1}"
            lines.append(f"A{half}{stage} {source} {clock} vss_digital vss_digital {half}{stage} {half}{stage}_bar flop")
    for bit in range(32):
        lines.append(f"Aout{bit} {order(bit)} word_bar vss_digital vss_digital q{bit} q{bit}_bar flop")
        lines.append(f"Alevel{bit} [q{bit}] [data{bit}] level")
    lines += [
        "Vlow low vss 0",
        "Alow [low] [vss_digital] sense",
        "Alevelck [word_clock] [clk312] level",
        ".ends lane",
    ]
    return "\n".join(lines)


def natural(bit):
    """The last odd sample precedes the load, so data[2i] is e(15 - i).

    The load waits 50 ps after the clock edge on which the odd stages
    shift, so that the two never share an event time.
    """
    return f"e{15 - bit // 2}" if bit % 2 == 0 else f"o{15 - bit // 2}"


def run_standin(tmp_path, order, options=("", "")):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed by the lane testbench"
    settings = {"vdd": 1.2, "vcc": 2.5, "folder": tmp_path}
    bits = measure.prbs7(decks.BITS_SENT, decks.PRBS_SEED)
    circuit = "\n".join([f'.include "{ROOT / "channel" / "channel.spice"}"', standin_lane(order)])
    deck = lane.lane_deck(settings, bits, decks.CLOCK_PHASE, circuit=circuit, options=options)
    blockrun.run_resumable(tmp_path, "standin", deck)
    time, waves = measure.read_wrdata(tmp_path / "lane.dat", decks.LANE_VECTORS)
    words, unstable = measure.sample_words(
        time, np.array([waves[f"v(data{bit})"] for bit in range(32)]),
        waves["v(clk312)"], settings["vdd"], lane.SETUP, lane.HOLD)
    errors, compared, _ = measure.compare_bits(bits, words, unstable, decks.SKIP_WORDS)
    return bits, time, waves, errors, compared


# ------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------

def test_standin_carries_prbs7(tmp_path):
    _, _, _, errors, compared = run_standin(tmp_path, natural)
    assert compared >= 127
    assert errors == 0


def test_standin_resumes_after_pause(tmp_path):
    """A deck that pauses and relaxes reltol runs on to the stop time with
    the same bits."""
    bits, time, _, errors, compared = run_standin(tmp_path, natural, (blockrun.TIGHT, blockrun.RELAXED))
    stop = decks.TX_START + bits.size * decks.UNIT_INTERVAL
    assert "resume" in (tmp_path / "standin.sp").read_text().splitlines()
    assert time[-1] == pytest.approx(stop, rel=1e-6)
    assert compared >= 127
    assert errors == 0


def test_bit_reversed_order_fails(tmp_path):
    def reversed_tree(bit):
        swapped = int(f"{bit:05b}"[::-1], 2)
        return natural(swapped)
    _, _, _, errors, compared = run_standin(tmp_path, reversed_tree)
    assert errors > compared // 4


def test_eye_at_ideal_samplers(tmp_path):
    bits, time, waves, _, _ = run_standin(tmp_path, natural)
    edges = measure.rising_edges(time, waves["v(clk312)"], 0.6)
    zero = {name: 0.0 for name in decks.COMPARATORS}
    eye = lane.lane_eye(time, waves, bits, zero, zero, edges[decks.SKIP_WORDS - 1], edges[-1])
    # The pad sees 800 mVppd less the channel's ISI, so the open eye lies between.
    assert 0.05 < eye < 0.8


def test_pause_is_no_failure_but_interruptions_are():
    """An interruption after a stop condition is the deck's pause; one
    without, or a second after one condition, stays in the log."""
    pause = ["41: condition met: stop  when time > 1e-12", "doAnalyses: pause requested", "",
             "run simulation interrupted"]
    assert blockrun.paused(pause + ["Note: done"]) == pause[:3] + ["Note: done"]
    assert blockrun.paused(["run simulation interrupted"]) == ["run simulation interrupted"]
    assert blockrun.paused(pause + ["run simulation interrupted"]) == pause[:3] + ["run simulation interrupted"]
    assert blockrun.paused([]) == []
