# ------------------------------------------------------------------
# test_lane_training.py: the lane bench's figures after training
# ------------------------------------------------------------------
"""The bench's model part on synthetic blocks (no circuit simulated),
with the training stood in for where a case needs codes the logic would
not give."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import decks  # noqa: E402
import lane  # noqa: E402
import lanemodel  # noqa: E402
from model import link  # noqa: E402
from model.blocks import synthetic_blocks  # noqa: E402


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def run(monkeypatch, tmp_path, capsys, blocks, codes=None):
    monkeypatch.setattr(lane, "measure_blocks", lambda settings: (blocks, 0.01))
    if codes is not None:
        monkeypatch.setattr(lanemodel, "train_on_model", lambda blocks: codes)
    result = lane.run_model({"folder": tmp_path})
    return result, figures(capsys.readouterr().out)


def test_closed_eye_ends_in_the_logic_error_as_a_figure(monkeypatch, tmp_path, capsys):
    (_, codes, phase), printed = run(monkeypatch, tmp_path, capsys, synthetic_blocks(loss_db=30.0))
    assert codes is None and phase is None
    assert printed["training_done"] == "0" and printed["logic_error"] == "8"


def test_training_error_ends_the_lane_bench_before_its_transistor_lane(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(lane, "measure_blocks", lambda settings: (synthetic_blocks(loss_db=30.0), 0.01))

    def no_deck(*arguments):
        raise AssertionError("a transistor deck ran after a training error")

    monkeypatch.setattr(lane.blockrun, "run_tries", no_deck)
    lane.run_lane({"folder": tmp_path})
    printed = figures(capsys.readouterr().out)
    assert printed["training_done"] == "0" and printed["logic_error"] == "8"
    assert "bit_errors" not in printed and "eye_height_mv" not in printed


def test_code_closed_at_every_phase_is_a_figure_not_a_traceback(monkeypatch, tmp_path, capsys):
    codes = {"boost": 0, "h1": 20, "trims": (32,) * 4, "words": 1000, "trace": [], "trim_table": []}
    (_, codes, phase), printed = run(monkeypatch, tmp_path, capsys, synthetic_blocks(loss_db=30.0), codes)
    assert codes is None and phase is None
    assert printed["eye_centre_found"] == "0" and float(printed["budget_eye_mv"]) < 0


def test_trained_code_is_scored_at_its_own_centre(monkeypatch, tmp_path, capsys):
    blocks = synthetic_blocks(loss_db=14.0)
    blocks.clock_phase += 45e-12
    (_, codes, phase), printed = run(monkeypatch, tmp_path, capsys, blocks)
    assert printed["eye_centre_found"] == "1"
    assert abs(float(printed["eye_centre_shift_ps"])) > 30
    assert float(printed["budget_eye_mv"]) > 0
    assert phase == pytest.approx(lane.bench_phase(blocks.clock_phase + float(printed["eye_centre_shift_ps"])
                                                   * 1e-12), abs=0.01e-12)


def test_code_open_at_the_early_end_of_the_scan_is_centred_inside_it(monkeypatch, tmp_path, capsys):
    # the case training_phase_short: code 4 open from one UI early to 9.4 ps early
    blocks = synthetic_blocks(loss_db=3.0)
    blocks.clock_phase -= 40e-12
    codes = {"boost": 4, "h1": 20, "trims": link.calibrated_trims(blocks, 4), "words": 1000, "trace": [],
             "trim_table": []}
    (_, codes, phase), printed = run(monkeypatch, tmp_path, capsys, blocks, codes)
    edges = link.open_phases(blocks, 4, codes["trims"])
    assert edges[0] == -blocks.ui and edges.open_low and not edges.open_high
    assert printed["phase_scan_ends_open"] == "1" and printed["eye_centre_found"] == "1"
    assert float(printed["timing_margin_ui"]) == pytest.approx((edges[1] - edges[0]) / blocks.ui, abs=1e-4)
    assert float(printed["timing_margin_ui"]) < 1
    assert float(printed["eye_centre_shift_ps"]) == pytest.approx(-54.7, abs=0.2)
    assert float(printed["budget_eye_mv"]) > 0


def test_channel_netlist_is_the_committed_one_unless_named(monkeypatch, tmp_path):
    monkeypatch.delenv("CHANNEL_NETLIST", raising=False)
    assert decks.channel_netlist() == ROOT / "channel" / "channel.spice"
    monkeypatch.setenv("CHANNEL_NETLIST", str(tmp_path / "loss_17" / "channel.spice"))
    settings = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    lines = decks.includes(settings, decks.LANE_LEVELS, channel=True).splitlines()
    assert f'.include "{tmp_path / "loss_17" / "channel.spice"}"' in lines
