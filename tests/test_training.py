# ------------------------------------------------------------------
# test_training.py: training library through the register model
# ------------------------------------------------------------------
"""Error counts come from the link model's lane, an estimate assuming
1 mVrms noise and 1 ps rms jitter. The cases' comparators step 2.46 mV a
threshold code and 2.04 mV a trim code, the comparator deck's typical.
"""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import link  # noqa: E402
from model.blocks import Blocks, synthetic_blocks  # noqa: E402
from model.lane import Lane, prbs7, prbs31  # noqa: E402
from model.registers import (  # noqa: E402
    CODES, CONTROL, CONTROL_CHECKER, CONTROL_CLEAR, CONTROL_DONE, CONTROL_FAIL, CONTROL_START,
    ERROR_OFFSET_RAIL, ERROR_TRAIN_FAILED, ERRORS, ID, ID_VALUE, STATE_CLOCK, STATE_ERROR,
    STATE_MAP, STATE_OFFSET, STATE_RUN, STATE_TRAIN, STATUS, TRIM, TRIM_TABLE, WORDS,
    Checker, Registers, trims_of, trims_word)
from model.training import WORD_BUDGET, load, train, train_registers  # noqa: E402

CASES = ROOT / "tests" / "cases"

UI             = 100e-12
DT             = 25e-12
MAIN_UI        = 4            # main cursor's place on the pulse, UIs
THRESHOLD_STEP = 2.46e-3
TRIM_STEP      = 2.04e-3

NO_EYE, REGISTER_FAULT, BUDGET, NOT_READY = -1, -2, -3, -4
WINDOW = 64


# ------------------------------------------------------------------
# Library, cases and bring-up
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def library():
    built = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "sw"],
                           capture_output=True, text=True)
    assert built.returncode == 0, f"make sw failed:\n{built.stdout}{built.stderr}"
    return load()


def read_case(name):
    return json.loads((CASES / f"{name}.json").read_text())


def case_blocks(case):
    """Blocks whose pulse passes through the case's cursors, one a UI.

    A cursor list holds the precursor, the main cursor, h1 and the later
    post-cursors, mV; the clock samples on whole UIs.
    """
    cursors = case["cursors_mv"]
    pulses = {}
    for boost in range(16):
        values = 1e-3 * np.array(cursors.get(str(boost), cursors["default"]), dtype=float)
        times = (MAIN_UI - 1 + np.arange(values.size)) * UI
        times = np.concatenate(([times[0] - UI], times, [times[-1] + UI]))
        values = np.concatenate(([0.0], values, [0.0]))
        axis = np.arange(int(round(times[-1] / DT)) + 1) * DT
        pulses[boost] = np.interp(axis, times, values)
    codes = np.arange(64)
    sign = np.array([1.0, -1.0, 1.0, -1.0])[:, None]
    return Blocks(ui=UI, dt=DT, pulses=pulses,
                  thresholds=sign * THRESHOLD_STEP * codes,
                  trim_steps=np.tile(TRIM_STEP * (codes - 32.0), (4, 1)),
                  offsets=1e-3 * np.array(case["offsets_mv"]),
                  ctle_offsets=np.full(16, 1e-3 * case["ctle_offset_mv"]),
                  instants=np.zeros(4), clock_phase=0.0)


def bring_up(blocks, seed=1):
    """Register model started and run through clock, map and offset."""
    lane = Lane(blocks, seed=seed)
    model = Registers(lane)
    model.write(CONTROL, CONTROL_START)
    for _ in range(64):
        model.wait(1024)
        if model.read(STATUS) & 7 not in (STATE_CLOCK, STATE_MAP, STATE_OFFSET):
            break
    return model, lane


def status_of(model):
    value = model.read(STATUS)
    return value & 7, (value >> 4) & 0xF, (value >> 8) & 0xF


def run_errors(model, words):
    model.write(CONTROL, CONTROL_CHECKER | CONTROL_CLEAR)
    model.wait(words)
    return model.read(ERRORS), model.read(WORDS)


def trained(library, blocks, seed=1):
    model, lane = bring_up(blocks, seed)
    state, error, _ = status_of(model)
    assert (state, error) == (STATE_TRAIN, 0), f"bring-up ended in state {state}, error {error}"
    return train_registers(model, library), model, lane


# ------------------------------------------------------------------
# Training through the register model
# ------------------------------------------------------------------

def test_synthetic_blocks_train_error_free(library):
    blocks = synthetic_blocks(loss_db=18.0)
    result, model, _ = trained(library, blocks)
    assert result.status == 0, result.status_name
    assert result.words <= WORD_BUDGET
    assert status_of(model)[0] == STATE_RUN
    assert model.read(CODES) == result.boost | result.h1 << 4
    assert model.read(TRIM) == model.read(TRIM_TABLE + 4 * result.boost)

    # h1 against the first post-cursor of the + comparators
    values, main = link.cursors(blocks, result.boost)
    post = values[[0, 2], main + 1].mean()
    threshold = blocks.thresholds[[0, 2], result.h1].mean()
    assert abs(threshold - post) < 3 * 2.0e-3, (threshold, post)

    errors, words = run_errors(model, 50_000)
    assert errors == 0 and words >= 49_000


@pytest.mark.parametrize("name", ["training_clipped", "training_wide",
                                  "training_order_a", "training_order_b"])
def test_case_trains(library, name):
    case = read_case(name)
    expect = case["expect"]
    result, model, _ = trained(library, case_blocks(case))
    assert result.status == expect["status"], result.status_name
    assert result.boost == expect["boost"]
    assert abs(result.h1 - expect["h1_mv"] * 1e-3 / THRESHOLD_STEP) <= expect["h1_codes"], result.h1
    if "away_from_code" in expect:
        assert abs(result.h1 - expect["away_from_code"]) >= 3
    assert result.words <= WORD_BUDGET
    errors, words = run_errors(model, 20_000)
    assert errors == 0 and words >= 19_000


def boost_rows(result, boost):
    return [tuple(row) for row in result.trace if row[0] == boost]


def test_clipped_range_follows_common_shift(library):
    case = read_case("training_clipped")
    result, _, _ = trained(library, case_blocks(case))
    (_, low, high, _), (_, left, right, width) = boost_rows(result, case["expect"]["boost"])
    assert low == 0
    assert abs(result.h1 - high // 2) >= 3
    assert result.h1 == (left + right) // 2

    # A 43 mV half eye stays inside the trim reach: the widest shift is a
    # true width, not the rails.
    assert width < 2 * 43e-3 / TRIM_STEP + 4
    assert result.trim_shift > 0


def test_wide_eye_takes_plateau_centre(library):
    case = read_case("training_wide")
    result, model, _ = trained(library, case_blocks(case))
    boost = case["expect"]["boost"]
    (_, low, high, _), (_, left, right, width) = boost_rows(result, boost)
    assert low == 0
    trims = trims_of(model.read(TRIM_TABLE + 4 * boost))
    assert width == (63 - max(trims)) + min(trims)
    assert result.h1 == (left + right) // 2
    assert left + 5 <= result.h1 <= right - 5


def test_closed_eye_fails(library):
    result, model, _ = trained(library, case_blocks(read_case("training_closed")))
    assert result.status == NO_EYE
    assert result.words <= WORD_BUDGET
    state, error, _ = status_of(model)
    assert (state, error) == (STATE_ERROR, ERROR_TRAIN_FAILED)
    assert all(row[3] == -1 for row in result.trace)


def test_not_in_train_writes_nothing(library):
    model = Registers(Lane(case_blocks(read_case("training_wide"))))
    writes = []
    result = train(model.read, lambda address, value: writes.append(address), model.wait, library)
    assert result.status == NOT_READY
    assert writes == [] and result.words == 0


# ------------------------------------------------------------------
# Register files that misbehave
# ------------------------------------------------------------------

class FakeLogic:
    """Registers of the logic in train, answering for an eye given by
    clean(h1, shift): threshold code and common trim shift -> error-free.

    words(waited, clean) gives WORDS for the words waited since clear.
    """

    TABLE = trims_word((31, 33, 30, 34))

    def __init__(self, clean, words=None, errors=lambda waited, clean: 0, garbage=()):
        self.clean = clean
        self.words = words or (lambda waited, clean: max(waited - 2, 0) if clean else 0)
        self.errors = errors
        self.garbage = garbage
        self.random = np.random.default_rng(1)
        self.state = STATE_TRAIN
        self.codes = 0
        self.trims = self.TABLE
        self.since_clear = 0
        self.waits = 0
        self.controls = []

    def _now_clean(self):
        shift = trims_of(self.trims)[0] - trims_of(self.TABLE)[0]
        return bool(self.clean(self.codes >> 4, shift))

    def read(self, address):
        if address in self.garbage:
            return int(self.random.integers(1 << 32))
        if address == ID:
            return ID_VALUE
        if address == STATUS:
            return self.state
        if address == CODES:
            return self.codes
        if address == TRIM:
            return self.trims
        if address == WORDS:
            return self.words(self.since_clear, self._now_clean())
        if address == ERRORS:
            return self.errors(self.since_clear, self._now_clean())
        if address >= TRIM_TABLE:
            return self.TABLE
        return 0

    def write(self, address, value):
        if address == CODES:
            self.codes, self.trims = value & 0x3FF, self.TABLE
        elif address == TRIM:
            self.trims = value
        elif address == CONTROL:
            self.controls.append(value)
            if value & CONTROL_CLEAR:
                self.since_clear = 0
            if value & CONTROL_FAIL:
                self.state = STATE_ERROR
            elif value & CONTROL_DONE:
                self.state = STATE_RUN

    def wait(self, words):
        self.waits += 1
        self.since_clear += words


def tent(h1, shift):
    """Clipped at code 0, 20 mV of h1 under a 45 mV half eye."""
    return abs(20e-3 - THRESHOLD_STEP * h1) + TRIM_STEP * abs(shift) < 45e-3


def test_fake_tent_trains(library):
    logic = FakeLogic(tent)
    result = train(logic.read, logic.write, logic.wait, library)
    assert result.status == 0, result.status_name
    assert abs(result.h1 - 20e-3 / THRESHOLD_STEP) <= 1
    assert logic.state == STATE_RUN


def test_words_never_advancing_fails(library):
    logic = FakeLogic(tent, words=lambda waited, clean: 0)
    result = train(logic.read, logic.write, logic.wait, library)
    assert result.status == NO_EYE
    assert result.words <= WORD_BUDGET and logic.waits < 2000
    assert logic.state == STATE_ERROR


@pytest.mark.parametrize("garbage, status", [((CODES,), REGISTER_FAULT), ((TRIM,), REGISTER_FAULT),
                                             ((TRIM_TABLE + 28,), REGISTER_FAULT),
                                             ((WORDS, ERRORS), None)])
def test_garbage_reads_fail(library, garbage, status):
    logic = FakeLogic(tent, garbage=garbage)
    result = train(logic.read, logic.write, logic.wait, library)
    assert result.status < 0 if status is None else result.status == status
    assert result.words <= WORD_BUDGET
    assert logic.state == STATE_ERROR


def test_errors_beyond_words_fail(library):
    logic = FakeLogic(tent, errors=lambda waited, clean: 65 * max(waited - 2, 0))
    result = train(logic.read, logic.write, logic.wait, library)
    assert result.status == REGISTER_FAULT


class LateCountLogic(FakeLogic):
    """A window with errors locks late: WORDS reads 0, then a word with 7
    errors counts before ERRORS is read, as the logic's counts can."""

    def __init__(self, clean):
        super().__init__(clean)
        self.words_reads = 0

    def read(self, address):
        if address == WORDS and not self._now_clean():
            self.words_reads += 1
            return 0 if self.words_reads == 1 else 1
        if address == ERRORS and not self._now_clean():
            return 7
        return super().read(address)

    def write(self, address, value):
        if address == CONTROL:
            self.words_reads = 0
        super().write(address, value)


def test_words_counting_between_reads_trains(library):
    logic = LateCountLogic(tent)
    result = train(logic.read, logic.write, logic.wait, library)
    assert result.status == 0, result.status_name
    assert abs(result.h1 - 20e-3 / THRESHOLD_STEP) <= 1


def test_wrong_id_writes_nothing(library):
    logic = FakeLogic(tent, garbage=(ID,))
    result = train(logic.read, logic.write, logic.wait, library)
    assert result.status == REGISTER_FAULT
    assert logic.controls == [] and logic.waits == 0


def test_budget_stops_before_passing(library):
    # Every boost clipped and none better; each clean window has counted one
    # word at its first read, so that every one is topped up.
    logic = FakeLogic(tent, words=lambda waited, clean: max(waited - 71, 0) if clean else 0)
    result = train(logic.read, logic.write, logic.wait, library)
    assert result.status == BUDGET
    assert WORD_BUDGET - 200 < result.words <= WORD_BUDGET
    assert logic.state == STATE_ERROR


def test_callback_exception_raises(library):
    logic = FakeLogic(tent)

    def wait(words):
        raise OSError("bench gone")

    with pytest.raises(OSError, match="bench gone"):
        train(logic.read, logic.write, wait, library)


# ------------------------------------------------------------------
# Register model
# ------------------------------------------------------------------

def words_of(bits):
    return np.asarray(bits, dtype=np.uint8).reshape(-1, 64)


def test_checker_counts_exactly():
    words = words_of(prbs7(64 * 40))
    checker = Checker()
    checker.feed(words, prbs31=False)
    assert (checker.errors, checker.words, checker.locked) == (0, 38, True)

    flipped = words.copy()
    flipped[5, [0, 9, 63]] ^= 1
    flipped[20, :16] ^= 1
    checker.clear()
    checker.feed(flipped, prbs31=False)
    assert (checker.errors, checker.words) == (19, 38)

    # 17 errors lose lock: that word counts, the next is dropped, the one
    # after seeds, one more locks
    flipped[30, :17] ^= 1
    checker.clear()
    checker.feed(flipped, prbs31=False)
    assert (checker.errors, checker.words) == (19 + 17, 35)


def test_checker_polynomials():
    words = words_of(prbs31(64 * 20))
    checker = Checker()
    checker.feed(words, prbs31=True)
    assert (checker.errors, checker.words) == (0, 18)
    checker.clear()
    checker.feed(words, prbs31=False)
    assert (checker.errors, checker.words, checker.locked) == (0, 0, False)


def test_offset_walk_matches_calibration():
    blocks = case_blocks(read_case("training_wide"))
    model, _ = bring_up(blocks)
    assert status_of(model)[:2] == (STATE_TRAIN, 0)
    for boost in range(16):
        walked = np.array(trims_of(model.read(TRIM_TABLE + 4 * boost)))
        assert np.all(np.abs(walked - link.calibrated_trims(blocks, boost)) <= 1), boost


def test_offset_rail_ends_in_error():
    case = dict(read_case("training_wide"), offsets_mv=[0.0, 0.0, 90.0, 0.0])
    model, _ = bring_up(case_blocks(case))
    assert status_of(model) == (STATE_ERROR, ERROR_OFFSET_RAIL, 0b0100)


def test_map_follows_rotation():
    blocks = case_blocks(read_case("training_wide"))
    parities = set()
    for seed in range(1, 9):
        model, lane = bring_up(blocks, seed)
        assert status_of(model)[0] == STATE_TRAIN
        assert model.swap == int(lane.rotation % 2 == 0)
        parities.add(lane.rotation % 2)
    assert parities == {0, 1}


def test_injected_errors_counted():
    model, lane = bring_up(case_blocks(read_case("training_wide")))
    model.write(CODES, 9 | 20 << 4)
    model.write(CONTROL, CONTROL_CHECKER | CONTROL_CLEAR)
    model.wait(16)
    lane.inject_errors([1000, 3001, 5002, 7003, 9004])
    model.wait(400)
    assert model.read(ERRORS) == 5 and model.read(WORDS) >= 400


def test_codes_write_loads_trims():
    model = Registers(Lane(case_blocks(read_case("training_wide"))))
    model.write(TRIM_TABLE + 4 * 6, trims_word((1, 2, 3, 4)))
    model.write(CODES, 6 | 5 << 4)
    assert trims_of(model.read(TRIM)) == (1, 2, 3, 4)
    assert model.read(CODES) == 6 | 5 << 4


@pytest.mark.parametrize("address", [0x24, 0x3C, 0x02, 0x80])
def test_off_map_address_raises(address):
    model = Registers(Lane(case_blocks(read_case("training_wide"))))
    with pytest.raises(ValueError):
        model.read(address)
