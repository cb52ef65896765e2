# ------------------------------------------------------------------
# test_logic_harness.py: scheduler, clocks, decoding and APB of the harness
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "tests"))
import harness as h  # noqa: E402
from logic_standin import StandinLane  # noqa: E402


# ------------------------------------------------------------------
# Scheduler and clocks
# ------------------------------------------------------------------

def test_scheduler_runs_by_time_then_order():
    scheduler = h.Scheduler()
    seen = []
    scheduler.at(30, lambda: seen.append("late"))
    scheduler.at(10, lambda: seen.append("first"))
    scheduler.at(10, lambda: seen.append("second"))
    for _ in range(3):
        scheduler.step()
    assert seen == ["first", "second", "late"]
    assert scheduler.now == 30


def test_scheduler_refuses_the_past_and_an_empty_queue():
    scheduler = h.Scheduler()
    scheduler.at(50, lambda: None)
    scheduler.step()
    with pytest.raises(ValueError):
        scheduler.at(49, lambda: None)
    with pytest.raises(RuntimeError):
        scheduler.step()


def rises_in(period_ps, span_ps, start_ps=0):
    scheduler = h.Scheduler()
    rises = []
    h.Clock(scheduler, period_ps, lambda level: rises.append(scheduler.now) if level else None,
            start_ps=start_ps)
    scheduler.at(span_ps, lambda: None)
    while scheduler.queue and scheduler.queue[0][0] < span_ps:
        scheduler.step()
    return rises


@pytest.mark.parametrize("period, rises", [
    (h.PCLK_PERIOD_PS, 100),                  # 100 MHz
    (h.CLK312_PERIOD_PS, 313),                # 312.5 MHz, a rise at 0
    (h.CLK312_PERIOD_PS / 1.5, 469),          # 1.5 times
])
def test_clock_rates_over_one_microsecond(period, rises):
    assert len(rises_in(period, 1_000_000)) == rises


def test_clock_edges_alternate_and_a_held_clock_never_fires():
    scheduler = h.Scheduler()
    levels = []
    h.Clock(scheduler, 1000, levels.append, start_ps=250)
    for _ in range(4):
        scheduler.step()
    assert levels == [1, 0, 1, 0]
    assert scheduler.now == 1750
    assert rises_in(None, 1_000_000) == []


# ------------------------------------------------------------------
# Decoding
# ------------------------------------------------------------------

def test_status_fields():
    value = 5 | (1 << 3) | (6 << 4) | (0b1010 << 8) | (1 << 12) | (0 << 13)
    status = h.Status.decode(value)
    assert (status.state, status.done, status.error, status.rail, status.locked, status.div_reset) \
        == (5, 1, 6, 0b1010, 1, 0)
    assert status.state_name == "run"
    assert h.Status.decode(1 << 13).div_reset == 1


def test_outputs_fields():
    trims = (1, 22, 43, 63)
    bits = (9 | (37 << 4) | sum(code << (10 + 6 * k) for k, code in enumerate(trims))
            | (1 << 34) | (0 << 35) | (0b10 << 36) | (1 << 38) | (0 << 39) | (1 << 40) | (1 << 41))
    outputs = h.Outputs.decode(bits)
    assert (outputs.boost, outputs.h1, outputs.trims) == (9, 37, trims)
    assert (outputs.cal, outputs.force, outputs.force_sel) == (1, 0, (0, 1))
    assert (outputs.div_reset, outputs.idle, outputs.pready, outputs.pslverr) == (1, 0, 1, 1)


@pytest.mark.parametrize("trims", [(3, 17, 40, 62), (62, 40, 17, 3)])
def test_trim_layout_both_orders(trims):
    word = h.trims_word(trims)
    assert word & ~0x3F3F3F3F == 0
    assert (word >> 16) & 0x3F == trims[2]
    assert h.trims_of(word) == trims


# ------------------------------------------------------------------
# Missing libraries
# ------------------------------------------------------------------

def test_missing_logic_library_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        h.Logic(tmp_path / "librx_logic.so")


def test_missing_training_library_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        h.Training(tmp_path / "libtrain.so")


def test_garbled_logic_library_fails(tmp_path):
    garbled = tmp_path / "librx_logic.so"
    garbled.write_text("not a shared object\n")
    with pytest.raises(OSError):
        h.Logic(garbled)


# ------------------------------------------------------------------
# Registers through APB on the Verilated logic
# ------------------------------------------------------------------

@pytest.fixture
def system():
    system = h.System(StandinLane())
    system.reset()
    yield system
    system.close()


def test_reset_values(system):
    assert system.read(h.ID) == h.ID_VALUE
    assert system.read(h.TIMEOUT) == 0x00400000
    assert system.read(h.CAL_SAMPLES) == 16
    assert system.read(h.TRIM) == h.trims_word((32, 32, 32, 32))
    status = system.status()
    assert (status.state, status.div_reset, status.error) == (h.STATE_IDLE, 1, 0)
    assert system.outputs.div_reset == 1


def test_pulse_bits_read_zero(system):
    system.write(h.CONTROL, h.CONTROL_CHECKER | h.CONTROL_CLEAR | h.CONTROL_DONE | (0b10 << 4))
    assert system.read(h.CONTROL) == h.CONTROL_CHECKER | (0b10 << 4)


def test_codes_load_trims_of_their_boost(system):
    system.write(h.TRIM_TABLE + 4 * 3, h.trims_word((5, 6, 7, 8)))
    system.write(h.TRIM_TABLE + 4 * 12, h.trims_word((60, 50, 40, 30)))
    system.write(h.CODES, 12 | (21 << 4))
    assert system.read(h.TRIM) == h.trims_word((60, 50, 40, 30))
    system.run_pclk(2)
    assert (system.outputs.boost, system.outputs.h1) == (12, 21)
    assert system.outputs.trims == (60, 50, 40, 30)
    system.write(h.CODES, 3)
    assert system.read(h.TRIM) == h.trims_word((5, 6, 7, 8))


def test_unmapped_address_raises(system):
    with pytest.raises(RuntimeError, match="pslverr"):
        system.read(0x24)
    with pytest.raises(RuntimeError, match="pslverr"):
        system.read(0x41)


def test_timeout_written_and_read(system):
    system.write(h.TIMEOUT, 0x12345678)
    assert system.read(h.TIMEOUT) == 0x12345678
