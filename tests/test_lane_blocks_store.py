# ------------------------------------------------------------------
# test_lane_blocks_store.py: one block measurement a corner
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from model.blocks import synthetic_blocks  # noqa: E402


@pytest.fixture
def corner(tmp_path, monkeypatch):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    monkeypatch.delenv("CHANNEL_NETLIST", raising=False)
    monkeypatch.setattr(lane, "BLOCK_STORE", tmp_path / "store")
    (tmp_path / "header.spice").write_text("* typical\n.temp 27\n")
    (tmp_path / "cells.spice").write_text("* The cells of bench lane\n.subckt a x\nR1 x 0 1k\n.ends\n")
    calls = []

    def measure(settings):
        calls.append(settings["folder"])
        return synthetic_blocks(loss_db=14.0), 0.25

    monkeypatch.setattr(lane, "measure_blocks", measure)
    return {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
            "folder": tmp_path / "run"}, calls


def test_second_run_reads_the_first_runs_blocks(corner, capsys):
    settings, calls = corner
    first, composition = lane.stored_blocks(settings)
    assert "blocks_reused = 0" in capsys.readouterr().out
    second, again = lane.stored_blocks(dict(settings, folder=settings["folder"].parent / "other"))
    printed = capsys.readouterr()
    assert "blocks_reused = 1" in printed.out and "read from" in printed.err
    assert len(calls) == 1 and again == composition == 0.25
    assert second.to_json() == first.to_json()


def test_comment_lines_of_the_cells_leave_the_key(corner):
    settings, _ = corner
    key = lane.measurement_key(settings)
    text = settings["netlist"].read_text()
    settings["netlist"].write_text(text.replace("bench lane", "bench model"))
    assert lane.measurement_key(settings) == key
    settings["netlist"].write_text(text.replace("1k", "2k"))
    assert lane.measurement_key(settings) != key


def test_seed_header_and_channel_change_the_key(corner, monkeypatch, tmp_path):
    settings, _ = corner
    key = lane.measurement_key(settings)
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    assert lane.measurement_key(settings) != key
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "elsewhere"))
    assert lane.measurement_key(settings) == key
    settings["header"].write_text("* typical\n.temp 28\n")
    assert lane.measurement_key(settings) != key
    settings["header"].write_text("* typical\n.temp 27\n")
    channel = tmp_path / "channel.spice"
    channel.write_text("* another channel\n")
    monkeypatch.setenv("CHANNEL_NETLIST", str(channel))
    assert lane.measurement_key(settings) != key


def test_missing_header_fails(corner):
    settings, _ = corner
    settings["header"].unlink()
    with pytest.raises(FileNotFoundError):
        lane.stored_blocks(settings)


def test_far_end_swing_sets_the_transmitter_and_the_key(corner, monkeypatch):
    settings, _ = corner
    import decks
    assert decks.transmitter_swing() == decks.TX_SWING
    key = lane.measurement_key(settings)
    monkeypatch.setenv("FAR_END_MVPPD", "100")
    assert decks.transmitter_swing() == pytest.approx(0.2)
    assert lane.measurement_key(settings) != key
    for garbled in ("lots", "0", "-50", "2000"):
        monkeypatch.setenv("FAR_END_MVPPD", garbled)
        with pytest.raises(ValueError):
            decks.transmitter_swing()
