# ------------------------------------------------------------------
# test_logic_bench.py: checks of the logic bench on a stand-in lane
# ------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "tests"))
import harness as h  # noqa: E402
import logic  # noqa: E402
from logic_standin import TRIM_STEP_MV, StandinLane  # noqa: E402

OFFSETS_MV = (11.0, -23.0, 5.0, 37.0)


def expected_code(offset_mv):
    """Lowest trim code whose shift gives the comparator a majority of ones."""
    return next(code for code in range(64) if offset_mv + (code - 32) * TRIM_STEP_MV > 0)


def run_to_train(lane, record):
    system, status, seen = logic.bring_up(None, record, lane=lane)
    return system, status, seen


# ------------------------------------------------------------------
# Sequence on the stand-in
# ------------------------------------------------------------------

@pytest.mark.parametrize("rotation", [4, 5])
def test_calibration_finds_each_offset(rotation):
    """Both word parities of the even half; every stored code within one of the crossing."""
    record = logic.Record("calibration")
    system, status, _ = run_to_train(StandinLane(offsets_mv=OFFSETS_MV, rotation=rotation), record)
    assert record.misses == []
    assert (status.state, status.error, status.rail) == (h.STATE_TRAIN, 0, 0)
    expected = [expected_code(offset) for offset in OFFSETS_MV]
    for boost in (0, 7, 15):
        codes = h.trims_of(system.read(h.TRIM_TABLE + 4 * boost))
        assert all(abs(code - want) <= 1 for code, want in zip(codes, expected)), (boost, codes)
    assert system.read(h.TRIM) == system.read(h.TRIM_TABLE)
    system.close()


@pytest.mark.parametrize("comparator, offset_mv, rail", [(1, -100.0, 63), (2, 100.0, 0)])
def test_untrimmable_comparator_ends_in_error_6(comparator, offset_mv, rail):
    offsets = list(OFFSETS_MV)
    offsets[comparator] = offset_mv
    record = logic.Record("untrimmable")
    system, status, seen = run_to_train(StandinLane(offsets_mv=offsets), record)
    assert (status.state, status.error, status.rail) == (h.STATE_ERROR, 6, 1 << comparator)
    assert "train" not in seen
    assert h.trims_of(system.read(h.TRIM_TABLE))[comparator] == rail
    system.close()


@pytest.mark.parametrize("rate, error", [(0.0, 1), (1.5, 2), (0.5, 1)])
def test_clock_check(rate, error):
    record = logic.Record("clock")
    system = h.System(StandinLane(), clk312_rate=rate)
    system.reset()
    status, seen = logic.start_sequence(system, record)
    assert (status.state, status.error) == (h.STATE_ERROR, error)
    assert seen[-2:] == ["clock", "error"]
    system.close()


@pytest.mark.parametrize("timeout, error", [(10, 3), (400, 5)])
def test_map_and_offset_time_outs(timeout, error):
    record = logic.Record("time-out")
    system = h.System(StandinLane(offsets_mv=OFFSETS_MV))
    system.reset()
    system.write(h.TIMEOUT, timeout)
    status, seen = logic.start_sequence(system, record)
    assert (status.state, status.error) == (h.STATE_ERROR, error)
    system.close()


def test_train_time_out():
    record = logic.Record("time-out")
    system, status, _ = run_to_train(StandinLane(offsets_mv=OFFSETS_MV), record)
    assert status.state == h.STATE_TRAIN
    system.write(h.TIMEOUT, 100)
    system.run_pclk(110)
    assert (system.status().state, system.status().error) == (h.STATE_ERROR, 7)
    system.close()


def test_unclean_split_ends_in_error_4():
    lane = StandinLane(offsets_mv=OFFSETS_MV)
    lane.decision = lambda comparator, level, count: lane.random.integers(0, 2, count)
    record = logic.Record("split")
    system, status, seen = run_to_train(lane, record)
    assert (status.state, status.error) == (h.STATE_ERROR, 4)
    system.close()


def test_train_fail_ends_in_error_8():
    record = logic.Record("fail")
    system, status, _ = run_to_train(StandinLane(offsets_mv=OFFSETS_MV), record)
    system.write(h.CONTROL, h.CONTROL_FAIL)
    status = system.status()
    assert (status.state, status.error, status.done) == (h.STATE_ERROR, 8, 0)
    system.close()


def run_state(lane):
    record = logic.Record("run")
    system, status, _ = run_to_train(lane, record)
    assert status.state == h.STATE_TRAIN
    system.write(h.CONTROL, h.CONTROL_DONE)
    assert system.status().state == h.STATE_RUN
    return system


def test_injected_errors_counted_exactly():
    system = run_state(StandinLane(offsets_mv=OFFSETS_MV))
    for pattern, count in (("prbs7", 3), ("prbs31", 6)):
        record = logic.Record(pattern)
        logic.case_injected(record, pattern, count, system)
        assert record.misses == [], record.misses
    system.close()


def test_one_extra_flip_is_a_miss():
    lane = StandinLane(offsets_mv=OFFSETS_MV)
    system = run_state(lane)
    inject = lane.inject_errors
    lane.inject_errors = lambda positions: inject(list(positions) + [positions[-1] + 333])
    record = logic.Record("extra")
    logic.case_injected(record, "prbs7", 3, system)
    assert record.misses == ["ERRORS 4 after 3 injected errors"]
    system.close()


def test_injection_outside_run_is_a_miss():
    record = logic.Record("not run")
    system = h.System(StandinLane())
    system.reset()
    logic.case_injected(record, "prbs7", 3, system)
    assert record.misses == ["state idle, not run"]
    system.close()


# ------------------------------------------------------------------
# div_reset and clk312 checks
# ------------------------------------------------------------------

class Polled:
    """A system that answers the checks before start with given values."""

    def __init__(self, div_reset, status_div_reset, rises=0):
        self.outputs = SimpleNamespace(div_reset=div_reset)
        self.clk312_rises = rises
        self.value = (status_div_reset << 13)

    def status(self):
        return h.Status.decode(self.value)

    def read(self, address):
        return h.ID_VALUE if address == h.ID else self.value


def test_div_reset_low_before_start_is_a_miss():
    record = logic.Record("before")
    logic.check_before_start(Polled(1, 1), record)
    assert record.misses == []
    logic.check_before_start(Polled(0, 0, rises=5), record)
    assert record.misses == ["div_reset is low before start", "STATUS.div_reset is 0 before start",
                             "clk312 rose 5 times before start"]


@pytest.mark.parametrize("state, status_bit, port, misses", [
    (h.STATE_CLOCK, 0, 0, 0),
    (h.STATE_CLOCK, 1, 1, 1),
    (h.STATE_MAP, 0, 1, 1),
    (h.STATE_IDLE, 1, 1, 0),
])
def test_div_reset_after_start(state, status_bit, port, misses):
    record = logic.Record("polled")
    status = h.Status.decode(state | (status_bit << 13))
    logic.check_polled(status, SimpleNamespace(div_reset=port), record)
    assert len(record.misses) == misses


def test_done_outside_run_is_a_miss():
    record = logic.Record("done")
    logic.check_polled(h.Status.decode(h.STATE_TRAIN | (1 << 3)), SimpleNamespace(div_reset=0), record)
    logic.check_polled(h.Status.decode(h.STATE_RUN), SimpleNamespace(div_reset=0), record)
    assert len(record.misses) == 2


def test_clk312_checks():
    record = logic.Record("clk312")
    logic.check_clk312(SimpleNamespace(clk312_rises_in_div_reset=0, clk312_rises=10), record, runs=True)
    assert record.misses == []
    logic.check_clk312(SimpleNamespace(clk312_rises_in_div_reset=2, clk312_rises=10), record, runs=True)
    logic.check_clk312(SimpleNamespace(clk312_rises_in_div_reset=0, clk312_rises=0), record, runs=True)
    assert len(record.misses) == 2


def test_harness_holds_clk312_while_div_reset():
    system = h.System(StandinLane())
    system.reset()
    system.run_pclk(200)
    assert system.clk312_rises == 0
    system.write(h.CONTROL, h.CONTROL_START)
    system.run_pclk(100)
    assert system.clk312_rises_in_div_reset == 0
    assert 300 <= system.clk312_rises <= 320
    system.close()


# ------------------------------------------------------------------
# Offsets left after calibration
# ------------------------------------------------------------------

class Table:
    def __init__(self, codes):
        self.codes = codes

    def read(self, address):
        return h.trims_word(self.codes)


def stand_in_blocks(offsets_v):
    step = 2e-3
    trim_steps = np.tile(step * (np.arange(64) - 32), (4, 1))
    thresholds = np.zeros((4, 64))
    offsets = np.array(offsets_v)
    residual = lambda boost, trims: offsets + trim_steps[np.arange(4), list(trims)]  # noqa: E731
    return SimpleNamespace(trim_steps=trim_steps, thresholds=thresholds, residual_offsets=residual)


@pytest.mark.parametrize("shift, misses", [(0, 0), (2, 16), (-2, 16)])
def test_check_offsets(shift, misses):
    blocks = stand_in_blocks((0.0101, -0.0229, 0.0051, 0.0371))
    codes = [expected_code(1e3 * offset) for offset in (0.0101, -0.0229, 0.0051, 0.0371)]
    codes[2] += shift
    record = logic.Record("offsets")
    logic.check_offsets(Table(codes), blocks, record)
    assert len(record.misses) == misses


# ------------------------------------------------------------------
# Report and failures to run
# ------------------------------------------------------------------

def test_report_counts(capsys):
    passed = logic.Record("nominal")
    missed = logic.Record("closed_eye", misses=["after training: run"])
    reported = logic.Record("untrimmable_even", untrimmable_reported=True)
    silent = logic.Record("untrimmable_odd", misses=["rail flags 0000"])
    assert logic.report([passed, missed, reported, silent]) == (2, 1, 4)
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3:] == ["failures = 2", "untrimmable_reported = 1", "cases = 4"]
    assert "        miss: after training: run" in lines


def test_crash_is_a_miss():
    def crash(record):
        raise ZeroDivisionError("division by zero")
    record, result = logic.run_case("crash", crash)
    assert result is None
    assert record.misses == ["crashed: ZeroDivisionError: division by zero"]


def test_repeated_miss_listed_once():
    record = logic.Record("repeat")
    for _ in range(3):
        record.expect(False, "div_reset asserted in state clock")
    assert record.misses == ["div_reset asserted in state clock"]


def test_bench_cannot_run_without_logic(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(h, "LOGIC_LIBRARY", tmp_path / "librx_logic.so")
    assert logic.main() == 1
    assert "cannot run" in capsys.readouterr().out


def test_training_missing_is_a_miss(monkeypatch, tmp_path):
    monkeypatch.setattr(h, "TRAINING_LIBRARY", tmp_path / "libtrain.so")
    record = logic.Record("training")
    assert logic.train(None, record) is None
    assert len(record.misses) == 1 and "make sw" in record.misses[0]


# ------------------------------------------------------------------
# Walk on a comparator with memory
# ------------------------------------------------------------------

def band_blocks(offsets_v, half_gaps_v):
    step = 2e-3
    trim_steps = np.tile(step * (np.arange(64) - 32), (4, 1))
    return SimpleNamespace(trim_steps=trim_steps, thresholds=np.zeros((4, 64)),
                           offsets=np.array(offsets_v), ctle_offsets=np.zeros(16),
                           half_gaps=np.array(half_gaps_v))


@pytest.mark.parametrize("offset_v, half_gap_v, middle", [
    (0.0, 7.3e-3, 32.0),        # codes 29 to 35
    (0.0, 8.0e-3, 32.0),        # 29 to 35, the edges held out
    (-0.011, 7.3e-3, 37.5),     # 34 to 41
    (0.011, 7.3e-3, 26.5),      # 23 to 30
])
def test_band_middle(offset_v, half_gap_v, middle):
    blocks = band_blocks([offset_v, 0.0, 0.0, 0.0], [half_gap_v, 0.0, 0.0, 0.0])
    assert logic.band_middle(blocks, 0, 0) == pytest.approx(middle)


def test_band_middle_without_a_band_is_refused():
    with pytest.raises(ValueError):
        logic.band_middle(band_blocks([0.001] * 4, [0.0] * 4), 0, 0)


def noiseless_bring_up(blocks):
    """Trim table and status of the Verilated logic and of the register
    model, each over a noiseless model lane."""
    from model.lane import Lane
    from model.registers import STATE_CLOCK, STATE_MAP, STATE_OFFSET, Registers
    record = logic.Record("noiseless")
    system, status, _ = logic.bring_up(blocks, record, lane=Lane(blocks, noise_v=0.0, jitter_s=0.0))
    rtl = [h.trims_of(system.read(h.TRIM_TABLE + 4 * boost)) for boost in range(16)]
    system.close()
    model = Registers(Lane(blocks, noise_v=0.0, jitter_s=0.0))
    model.write(h.CONTROL, h.CONTROL_START)
    for _ in range(64):
        model.wait(1024)
        if model.state not in (STATE_CLOCK, STATE_MAP, STATE_OFFSET):
            break
    return ((status.state, status.error, status.rail), rtl,
            (model.state, model.error, model.rail), [tuple(row) for row in model.table])


def emulated_codes(blocks):
    """The offset bench's walk on the blocks' rising and falling maps."""
    import offset
    centre = (blocks.thresholds[:, :1] - blocks.offsets[:, None] - blocks.trim_steps)
    gaps = blocks.half_gaps[:, None]
    table = offset.calibrate(centre + gaps, centre - gaps, blocks.ctle_offsets)
    return [tuple(rows[boost]["code"] for rows in table) for boost in range(16)]


@pytest.mark.parametrize("half_gaps, centre_code, ending", [
    ((7.3e-3, 4.1e-3, 0.0, 5.9e-3), None, (h.STATE_TRAIN, 0, 0)),
    ((0.0, 0.0, 50e-3, 0.0), 10, (h.STATE_ERROR, 6, 0b0100)),     # rails on the way back
])
def test_logic_register_model_and_bench_walk_agree(half_gaps, centre_code, ending):
    sys.path.insert(0, str(ROOT / "benches"))
    blocks = logic.model_blocks()
    blocks.half_gaps[:] = half_gaps
    if centre_code is not None:
        step = blocks.trim_steps[2, 33] - blocks.trim_steps[2, 32]
        blocks.offsets[2] = (blocks.thresholds[2, 0] - blocks.ctle_offsets.mean()
                             - blocks.trim_steps[2, centre_code] + step / 2)
    rtl_status, rtl, model_status, model = noiseless_bring_up(blocks)
    assert rtl_status == model_status == ending
    assert rtl == model == emulated_codes(blocks)
