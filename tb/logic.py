# ------------------------------------------------------------------
# logic.py: logic bench, loops closed around the link model
# ------------------------------------------------------------------
import sys
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

import harness as h  # noqa: E402

# ------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------

BLOCKS_SEED         = 1
LANE_SEED           = 1
NOISE_V             = 1e-3        # input-referred rms noise of the model
JITTER_S            = 1e-12       # rms jitter of the model
UNTRIMMABLE_V       = 0.100       # offset well beyond the 63 mV trim reach
INSIDE_MARGIN_STEPS = 2.0         # trim steps left at code 0 for the case inside the range
BAND_HALF_GAP       = 7.3e-3      # the comparator's half-gap at slow
BAND_RAIL_STEPS     = 1.0         # trim steps between code 0 and the centre, band at a rail
CLOSED_LOSS_DB      = 30.0        # channel loss at 5 GHz that closes the eye at every code
POLL_CYCLES         = 64          # pclk cycles between STATUS reads
POLL_LIMIT          = 4000        # STATUS reads before a sequence counts as stuck
LOCK_POLLS          = 64          # STATUS reads waiting for the checker to lock
INJECTED            = {"prbs7": 7, "prbs31": 5}
RUN_BOOST           = 8           # boost the bench writes for the injection cases
INJECT_SPACING      = 1009        # serial bits between injected errors
INJECT_LEAD         = 4096        # serial bits ahead of the lane's next word


# ------------------------------------------------------------------
# Case record
# ------------------------------------------------------------------

@dataclass
class Record:
    name: str
    misses: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    untrimmable_reported: bool = False

    def expect(self, condition, text):
        if not condition:
            self.miss(text)
        return bool(condition)

    def miss(self, text):
        """A miss is listed once, however often it is seen."""
        if text not in self.misses:
            self.misses.append(text)


# ------------------------------------------------------------------
# Lane and system
# ------------------------------------------------------------------

def model_lane(blocks, seed=LANE_SEED, phases=None):
    from model.lane import Lane
    return Lane(blocks, seed=seed, noise_v=NOISE_V, jitter_s=JITTER_S, phases=phases)


def model_blocks(**settings):
    from model.blocks import synthetic_blocks
    return synthetic_blocks(seed=BLOCKS_SEED, **settings)


# ------------------------------------------------------------------
# Checks shared by the cases
# ------------------------------------------------------------------

def check_before_start(system, record):
    """div_reset holds the dividers from reset until start, and clk312 is still."""
    record.expect(system.outputs.div_reset == 1, "div_reset is low before start")
    status = system.status()
    record.expect(status.state == h.STATE_IDLE, f"state {status.state_name} before start, not idle")
    record.expect(status.div_reset == 1, "STATUS.div_reset is 0 before start")
    record.expect(system.clk312_rises == 0, f"clk312 rose {system.clk312_rises} times before start")
    identity = system.read(h.ID)
    record.expect(identity == h.ID_VALUE, f"ID reads 0x{identity:08X}")


def check_polled(status, outputs, record):
    """Each STATUS read after start: div_reset released from the clock state on."""
    if status.state != h.STATE_IDLE:
        record.expect(status.div_reset == 0 and outputs.div_reset == 0,
                      f"div_reset asserted in state {status.state_name}")
    record.expect(status.done == (status.state == h.STATE_RUN),
                  f"done {status.done} in state {status.state_name}")


def check_clk312(system, record, runs):
    """clk312 runs only while div_reset is released."""
    record.expect(system.clk312_rises_in_div_reset == 0,
                  f"clk312 rose {system.clk312_rises_in_div_reset} times with div_reset asserted")
    if runs:
        record.expect(system.clk312_rises > 0, "clk312 never ran after div_reset was released")


def start_sequence(system, record, stop_states=(h.STATE_TRAIN, h.STATE_ERROR)):
    """Write start and poll STATUS until a stop state; returns (status, states seen)."""
    system.write(h.CONTROL, h.CONTROL_START)
    seen = []
    status = None
    for _ in range(POLL_LIMIT):
        status = system.status()
        check_polled(status, system.outputs, record)
        if not seen or seen[-1] != status.state_name:
            seen.append(status.state_name)
        if status.state in stop_states:
            break
        system.run_pclk(POLL_CYCLES)
    else:
        record.miss(f"still in {status.state_name} after {POLL_LIMIT} STATUS reads")
    return status, seen


def check_offsets(system, blocks, record):
    """Each stored trim leaves the comparator within a step of its 50 % point,
    the centre of its flips."""
    worst = 0.0
    for boost in range(16):
        trims = h.trims_of(system.read(h.TRIM_TABLE + 4 * boost))
        residual = blocks.residual_offsets(boost, trims) - blocks.thresholds[:, 0]
        for comparator in range(4):
            step = blocks.trim_steps[comparator, 33] - blocks.trim_steps[comparator, 32]
            error = residual[comparator] - step / 2
            worst = max(worst, abs(residual[comparator]))
            record.expect(abs(error) <= step,
                          f"boost {boost} comparator {comparator}: trim {trims[comparator]} "
                          f"leaves {1e3 * residual[comparator]:.2f} mV")
    record.notes.append(f"worst offset left after calibration {1e3 * worst:.2f} mV (model)")


def train(system, record):
    """train_run of the C library; returns its status, or None if it cannot run."""
    try:
        training = h.Training()
    except (FileNotFoundError, OSError) as error:
        record.miss(str(error))
        return None
    returned, result = training.run(system)
    record.notes.append(f"train_run {returned}: boost {result.boost}, h1 {result.h1}, "
                        f"{result.words} words, trim shift {result.trim_shift}")
    return returned


# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------

def bring_up(blocks, record, clk312_rate=1.0, lane=None):
    lane = model_lane(blocks) if lane is None else lane
    system = h.System(lane, clk312_rate=clk312_rate)
    system.reset()
    check_before_start(system, record)
    status, seen = start_sequence(system, record)
    check_clk312(system, record, runs=clk312_rate > 0)
    record.notes.append("states " + " ".join(seen))
    return system, status, seen


def case_nominal(record, blocks=None, lane=None):
    blocks = model_blocks() if blocks is None else blocks
    system, status, _ = bring_up(blocks, record, lane=lane)
    record.expect(status.state == h.STATE_TRAIN and status.error == 0 and status.rail == 0,
                  f"bring-up ended in {status.state_name}, error {status.error}, rail {status.rail:04b}")
    if status.state != h.STATE_TRAIN:
        return system
    check_offsets(system, blocks, record)
    returned = train(system, record)
    if returned is None:
        return system
    status = system.status()
    record.expect(returned == 0, f"train_run returned {returned}")
    record.expect(status.state == h.STATE_RUN and status.done == 1 and status.error == 0,
                  f"after training: {status.state_name}, done {status.done}, error {status.error}")
    return system


def check_railed(record, status, seen, comparator):
    """Bring-up ends in the rail error with this comparator's flag, before training."""
    flag = 1 << comparator
    record.expect(status.state == h.STATE_ERROR and status.error == 6,
                  f"ended in {status.state_name}, error {status.error}, not error 6")
    record.expect(status.rail & flag, f"rail flags {status.rail:04b} miss comparator {comparator}")
    record.expect("train" not in seen and "run" not in seen, "reached train")
    record.untrimmable_reported = (status.state == h.STATE_ERROR and status.error == 6
                                   and bool(status.rail & flag) and "train" not in seen)


def case_untrimmable(record, comparator, offset_v):
    blocks = model_blocks()
    blocks.offsets[comparator] = offset_v
    system, status, seen = bring_up(blocks, record)
    record.notes.append(f"offset {1e3 * offset_v:+.0f} mV on comparator {comparator}: "
                        f"{status.state_name}, error {status.error}, rail flags {status.rail:04b}")
    check_railed(record, status, seen, comparator)
    system.close()


def band_middle(blocks, boost, comparator):
    """Middle of the trim codes over which the comparator holds its state
    with the input shorted, as a half-integer where the band is even."""
    left = (blocks.offsets[comparator] + blocks.ctle_offsets[boost] + blocks.trim_steps[comparator]
            - blocks.thresholds[comparator, 0])
    held = np.flatnonzero(np.abs(left) < blocks.half_gaps[comparator])
    if held.size == 0:
        raise ValueError(f"boost {boost}: comparator {comparator} holds its state at no code")
    return 0.5 * (held[0] + held[-1])


def case_band(record, comparator):
    """A comparator that holds its state over a band of codes: the walk
    stores the band's middle, so the centre's residual is within a step."""
    blocks = model_blocks()
    blocks.half_gaps[comparator] = BAND_HALF_GAP
    system, status, _ = bring_up(blocks, record)
    record.expect(status.state == h.STATE_TRAIN and status.error == 0 and status.rail == 0,
                  f"bring-up ended in {status.state_name}, error {status.error}, rail {status.rail:04b}")
    if status.state == h.STATE_TRAIN:
        check_offsets(system, blocks, record)
        worst = 0.0
        for boost in range(16):
            code = h.trims_of(system.read(h.TRIM_TABLE + 4 * boost))[comparator]
            middle = band_middle(blocks, boost, comparator)
            worst = max(worst, abs(code - middle))
            record.expect(abs(code - middle) <= 1,
                          f"boost {boost} comparator {comparator}: trim {code}, band's middle {middle:.1f}")
        record.notes.append(f"half-gap {1e3 * BAND_HALF_GAP:.1f} mV on comparator {comparator}: stored "
                            f"trims within {worst:.1f} codes of the band's middle")
    system.close()


def case_band_rail(record, comparator):
    """A comparator whose centre lies inside the trim range but whose band
    reaches code 0 at the boost code of the largest CTLE offset."""
    blocks = model_blocks()
    step = blocks.trim_steps[comparator, 33] - blocks.trim_steps[comparator, 32]
    blocks.half_gaps[comparator] = BAND_HALF_GAP
    blocks.offsets[comparator] = (blocks.thresholds[comparator, 0] - blocks.trim_steps[comparator, 0]
                                  - blocks.ctle_offsets.max() - BAND_RAIL_STEPS * step)
    system, status, seen = bring_up(blocks, record)
    record.notes.append(f"half-gap {1e3 * BAND_HALF_GAP:.1f} mV, centre {BAND_RAIL_STEPS:.0f} code from "
                        f"code 0 on comparator {comparator}: {status.state_name}, error {status.error}, "
                        f"rail flags {status.rail:04b}")
    check_railed(record, status, seen, comparator)
    system.close()


def case_inside_trim(record, comparator):
    """Largest offset that code 0 still trims with INSIDE_MARGIN_STEPS to spare."""
    blocks = model_blocks()
    step = blocks.trim_steps[comparator, 33] - blocks.trim_steps[comparator, 32]
    blocks.offsets[comparator] = (blocks.thresholds[comparator, 0] - blocks.trim_steps[comparator, 0]
                                  - blocks.ctle_offsets.max() - INSIDE_MARGIN_STEPS * step)
    record.notes.append(f"offset {1e3 * blocks.offsets[comparator]:.1f} mV on comparator {comparator}")
    system = case_nominal(record, blocks=blocks)
    system.close()


def case_closed_eye(record):
    blocks = model_blocks(loss_db=CLOSED_LOSS_DB)
    system, status, _ = bring_up(blocks, record)
    record.expect(status.state == h.STATE_TRAIN and status.error == 0,
                  f"bring-up ended in {status.state_name}, error {status.error}")
    if status.state == h.STATE_TRAIN:
        returned = train(system, record)
        if returned is not None:
            status = system.status()
            record.expect(returned < 0, f"train_run returned {returned} on a closed eye")
            record.expect(status.state == h.STATE_ERROR and status.error == 8,
                          f"after training: {status.state_name}, error {status.error}, not error 8")
    system.close()


def case_clock(record, rate, error):
    system, status, seen = bring_up(model_blocks(), record, clk312_rate=rate)
    record.expect(status.state == h.STATE_ERROR and status.error == error,
                  f"ended in {status.state_name}, error {status.error}, not error {error}")
    record.expect(seen[-2:] == ["clock", "error"], f"states {' '.join(seen)}")
    system.close()


def codes_for_run(blocks, boost=RUN_BOOST):
    """The h1 code whose thresholds lie nearest the model's first post-cursor."""
    from model.link import cursors
    values, main = cursors(blocks, boost)
    post = np.abs(values[:, main + 1]).mean()
    return boost, int(np.argmin(np.abs(np.abs(blocks.thresholds) - post).mean(axis=0)))


def host_run(record):
    """Bring-up, then codes from the model and train_done written by the bench."""
    blocks = model_blocks()
    system, status, _ = bring_up(blocks, record)
    if not record.expect(status.state == h.STATE_TRAIN,
                         f"bring-up ended in {status.state_name}, error {status.error}"):
        return system
    boost, h1 = codes_for_run(blocks)
    system.write(h.CODES, boost | (h1 << 4))
    system.write(h.CONTROL, h.CONTROL_DONE)
    record.notes.append(f"codes written by the bench, not trained: boost {boost}, h1 {h1}")
    return system


def case_injected(record, pattern, count, system=None):
    """count errors through Lane.inject_errors in run; ERRORS must equal count."""
    own = system is None
    if own:
        system = host_run(record)
    try:
        check_injected(record, system, pattern, count)
    finally:
        if own:
            system.close()


def check_injected(record, system, pattern, count):
    status = system.status()
    if not record.expect(status.state == h.STATE_RUN, f"state {status.state_name}, not run"):
        return
    control = h.CONTROL_CHECKER | (h.CONTROL_PRBS31 if pattern == "prbs31" else 0)
    system.set_pattern(pattern)
    system.write(h.CONTROL, control)
    system.wait_words(64)
    system.write(h.CONTROL, control | h.CONTROL_CLEAR)
    for _ in range(LOCK_POLLS):
        system.wait_words(16)
        if system.status().locked:
            break
    else:
        record.miss(f"checker never locked on {pattern}")
        return
    system.write(h.CONTROL, control | h.CONTROL_CLEAR)
    system.wait_words(256)
    before_errors, before_words = system.read(h.ERRORS), system.read(h.WORDS)
    record.expect(before_errors == 0, f"{before_errors} errors before injection")
    record.expect(before_words > 0, "no word counted before injection")

    system.lane.inject_errors([INJECT_LEAD + INJECT_SPACING * index for index in range(count)])
    system.wait_words((INJECT_LEAD + INJECT_SPACING * count) // 64 + 256)
    errors, words = system.read(h.ERRORS), system.read(h.WORDS)
    status = system.status()
    record.expect(errors == count, f"ERRORS {errors} after {count} injected errors")
    record.expect(words > before_words, "WORDS did not grow")
    record.expect(status.locked == 1, "checker lost lock")
    record.notes.append(f"{pattern}: {errors} errors counted of {count} injected, {words} words")


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

def run_case(name, function, *arguments):
    record = Record(name)
    result = None
    try:
        result = function(record, *arguments)
    except Exception as error:   # a crash is a miss of its case, never a pass
        record.miss(f"crashed: {type(error).__name__}: {error}")
        traceback.print_exc(file=sys.stderr)
    return record, result


def report(records):
    """Print every case, then the three figures; returns them."""
    for record in records:
        print(f"{'pass' if not record.misses else 'MISS':5s} {record.name}")
        for note in record.notes:
            print(f"        {note}")
        for miss in record.misses:
            print(f"        miss: {miss}")
    failures = sum(1 for record in records if record.misses)
    untrimmable = sum(1 for record in records
                      if record.name.startswith("untrimmable") and record.untrimmable_reported)
    print(f"failures = {failures}")
    print(f"untrimmable_reported = {untrimmable}")
    print(f"cases = {len(records)}")
    return failures, untrimmable, len(records)


def main():
    # cannot run without the logic library and the model
    try:
        h.Logic().close()
        import model.blocks  # noqa: F401
        import model.lane  # noqa: F401
    except Exception as error:
        print(f"logic bench cannot run: {error}")
        return 1

    records = []
    record, nominal = run_case("nominal", case_nominal)
    records.append(record)
    if nominal is not None:
        nominal.close()

    for name, function, arguments in (
            ("injected_prbs7", case_injected, ("prbs7", INJECTED["prbs7"])),
            ("injected_prbs31", case_injected, ("prbs31", INJECTED["prbs31"])),
            ("untrimmable_even", case_untrimmable, (1, -UNTRIMMABLE_V)),
            ("untrimmable_odd", case_untrimmable, (2, UNTRIMMABLE_V)),
            ("inside_trim", case_inside_trim, (0,)),
            ("band", case_band, (3,)),
            ("untrimmable_band", case_band_rail, (0,)),
            ("closed_eye", case_closed_eye, ()),
            ("clk312_stopped", case_clock, (0.0, 1)),
            ("clk312_fast", case_clock, (1.5, 2))):
        record, _ = run_case(name, function, *arguments)
        records.append(record)

    report(records)
    return 0


if __name__ == "__main__":
    sys.exit(main())
