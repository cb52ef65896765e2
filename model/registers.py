# ------------------------------------------------------------------
# registers.py: lane logic's register map over the link model
# ------------------------------------------------------------------
"""The lane logic's registers, sequencer and PRBS checker over a Lane.

Time passes only in wait(): two clk312 cycles of 3.2 ns a word, with pclk
at 100 MHz for the time-outs. An address off the map raises ValueError
where the logic answers with pslverr.
"""

import numpy as np

# ------------------------------------------------------------------
# Register map
# ------------------------------------------------------------------

ID          = 0x00
CONTROL     = 0x04
STATUS      = 0x08
CODES       = 0x0C
TRIM        = 0x10
ERRORS      = 0x14
WORDS       = 0x18
TIMEOUT     = 0x1C
CAL_SAMPLES = 0x20
TRIM_TABLE  = 0x40

ID_VALUE      = 0x47550100
TIMEOUT_RESET = 0x00400000
SAMPLES_RESET = 16

CONTROL_START    = 1 << 0
CONTROL_PRBS31   = 1 << 1
CONTROL_CHECKER  = 1 << 2
CONTROL_FORCE    = 1 << 3
CONTROL_CLEAR    = 1 << 6
CONTROL_DONE     = 1 << 7
CONTROL_FAIL     = 1 << 8

STATE_IDLE, STATE_CLOCK, STATE_MAP, STATE_OFFSET, STATE_TRAIN, STATE_RUN, STATE_ERROR = range(7)

ERROR_NONE           = 0
ERROR_CLOCK_ABSENT   = 1
ERROR_CLOCK_RATE     = 2
ERROR_MAP_TIMEOUT    = 3
ERROR_MAP_SPLIT      = 4
ERROR_OFFSET_TIMEOUT = 5
ERROR_OFFSET_RAIL    = 6
ERROR_TRAIN_TIMEOUT  = 7
ERROR_TRAIN_FAILED   = 8

# ------------------------------------------------------------------
# Clocks and sequencer constants
# ------------------------------------------------------------------

CLK312_PERIOD  = 3.2e-9
PCLK_PERIOD    = 10e-9
PCLK_PER_CYCLE = CLK312_PERIOD / PCLK_PERIOD

CLOCK_SETTLE_CYCLES = 200       # 64 pclk cycles
CLOCK_WINDOW_CYCLES = 3200      # 1024 pclk cycles
CLOCK_ABSENT_BELOW  = 2400
CLOCK_FAST_ABOVE    = 4000

CAL_SETTLE_WORDS = 8
TRIM_MIDDLE      = 32
TRIM_TOP         = 63
H1_TOP           = 63
LOCK_LOST        = 16

CHUNK_CYCLES = 1 << 14


def trims_word(trims):
    """TRIM and TRIM_TABLE layout: trim k in bits 8k+5..8k."""
    return sum((int(code) & 0x3F) << (8 * k) for k, code in enumerate(trims))


def trims_of(value):
    return tuple((int(value) >> (8 * k)) & 0x3F for k in range(4))


# ------------------------------------------------------------------
# PRBS checker
# ------------------------------------------------------------------

TAPS = {False: (6, 7), True: (28, 31)}     # b[n] = b[n-short] ^ b[n-long]


def prbs_continue(history, count, prbs31):
    """count bits of the sequence after `history` (serial order, latest last)."""
    short, long = TAPS[prbs31]
    bits = np.zeros(len(history) + count, dtype=np.uint8)
    bits[:len(history)] = history
    position = len(history)
    end = len(bits)

    # base recurrence, `short` bits a step
    while position < end:
        step = min(short, end - position)
        bits[position:position + step] = (bits[position - short:position - short + step]
                                          ^ bits[position - long:position - long + step])
        position += step
        if position >= long * 64:
            break

    # Squared polynomials give the same sequence with taps 64 times as far,
    # 64 times as many bits a step.
    short, long = short * 64, long * 64
    while position < end:
        step = min(short, end - position)
        bits[position:position + step] = (bits[position - short:position - short + step]
                                          ^ bits[position - long:position - long + step])
        position += step
    return bits[len(history):]


class Checker:
    """rx_prbs_checker word by word: seed from a word's last 31 bits, lock on
    the first clean word after it, count while locked, re-seed after a word
    with more than 16 errors. A word that unlocks the checker or fails to
    lock it drops the word after, which was compared before the count came,
    and the one after that seeds. The pattern runs on its own once seeded."""

    def __init__(self):
        self.clear()

    def clear(self):
        self.errors = 0
        self.words = 0
        self.seeded = False
        self.locked = False
        self.dropped = 0
        self.history = None

    def disable(self):
        self.seeded = False
        self.locked = False
        self.dropped = 0

    def _expected(self, count, prbs31):
        bits = prbs_continue(self.history, 64 * count, prbs31)
        self.history = np.concatenate([self.history, bits])[-31 * 64:]
        return bits.reshape(count, 64)

    def feed(self, words, prbs31):
        """words: (count, 64) bits, bit 0 the earliest."""
        index = 0
        count = len(words)
        while index < count:
            if self.dropped:
                self.dropped -= 1
                index += 1
                continue

            if not self.seeded:
                self.history = words[index, 33:].copy()
                self.seeded = True
                self.locked = False
                index += 1
                continue

            if not self.locked:
                mismatch = int(np.count_nonzero(words[index] != self._expected(1, prbs31)[0]))
                if mismatch == 0:
                    self.locked = True
                else:
                    self.seeded = False
                    self.dropped = 1
                index += 1
                continue

            # locked: compare the rest at once, up to the first lost lock
            expected = self._expected(count - index, prbs31)
            mismatch = np.count_nonzero(words[index:] != expected, axis=1)
            lost = np.flatnonzero(mismatch > LOCK_LOST)
            counted = count - index if len(lost) == 0 else int(lost[0]) + 1
            self.errors = min(0xFFFFFFFF, self.errors + int(mismatch[:counted].sum()))
            self.words = min(0xFFFFFFFF, self.words + counted)
            if len(lost):
                self.seeded = False
                self.locked = False
                self.dropped = 1
            index += counted


# ------------------------------------------------------------------
# Register model
# ------------------------------------------------------------------

class Registers:
    """read(address), write(address, value) and wait(words) of the lane logic."""

    def __init__(self, lane, pattern="prbs7"):
        self.lane = lane
        self.pattern = pattern

        # registers
        self.prbs31 = 0
        self.checker_enable = 0
        self.force = 0
        self.force_sel = (0, 0)
        self.boost = 0
        self.h1 = 0
        self.trims = (TRIM_MIDDLE,) * 4
        self.timeout = TIMEOUT_RESET
        self.cal_samples = SAMPLES_RESET
        self.table = [(TRIM_MIDDLE,) * 4 for _ in range(16)]

        # sequencer
        self.state = STATE_IDLE
        self.error = ERROR_NONE
        self.rail = 0
        self.div_reset = 1
        self.swap = 0
        self.elapsed = 0.0
        self.clock_cycles = 0
        self.clock_edges = 0
        self.step_words = 0
        self.settle_words = 0
        self.ones_even = 0
        self.ones_odd = 0
        self.boost_index = 0
        self.comparator = 0
        self.walk = [TRIM_MIDDLE] * 4
        self.first_step = False
        self.walking_up = False
        self.second_leg = False
        self.first_crossing = 0

        # data path
        self.checker = Checker()
        self.earlier = None
        self.settings = None
        self._apply()

    # ---------------------------------------------------------------- registers
    @staticmethod
    def _decode(address):
        address = int(address)
        if address & 3 or not (address <= CAL_SAMPLES or TRIM_TABLE <= address < TRIM_TABLE + 64):
            raise ValueError(f"address 0x{address:02X} is off the register map")
        return address

    def read(self, address):
        address = self._decode(address)
        if address >= TRIM_TABLE:
            return trims_word(self.table[(address - TRIM_TABLE) // 4])
        if address == ID:
            return ID_VALUE
        if address == CONTROL:
            return (self.prbs31 << 1 | self.checker_enable << 2 | self.force << 3
                    | self.force_sel[0] << 4 | self.force_sel[1] << 5)
        if address == STATUS:
            return (self.state | int(self.state == STATE_RUN) << 3 | self.error << 4
                    | self.rail << 8 | int(self.checker.locked) << 12 | self.div_reset << 13)
        if address == CODES:
            return self.boost | self.h1 << 4
        if address == TRIM:
            return trims_word(self.trims)
        if address == ERRORS:
            return self.checker.errors
        if address == WORDS:
            return self.checker.words
        if address == TIMEOUT:
            return self.timeout
        return self.cal_samples

    def write(self, address, value):
        address = self._decode(address)
        value = int(value) & 0xFFFFFFFF
        if address >= TRIM_TABLE:
            self.table[(address - TRIM_TABLE) // 4] = trims_of(value)
        elif address == CONTROL:
            self._control(value)
        elif address == CODES:
            self.boost = value & 0xF
            self.h1 = (value >> 4) & 0x3F
            self.trims = self.table[self.boost]
        elif address == TRIM:
            self.trims = trims_of(value)
        elif address == TIMEOUT:
            self.timeout = value
        elif address == CAL_SAMPLES:
            self.cal_samples = value & 0xFFFF
        self._apply()

    def _control(self, value):
        self.prbs31 = (value >> 1) & 1
        self.checker_enable = (value >> 2) & 1
        self.force = (value >> 3) & 1
        self.force_sel = ((value >> 4) & 1, (value >> 5) & 1)
        if value & CONTROL_CLEAR:
            self.checker.clear()
        if value & CONTROL_START and self.state in (STATE_IDLE, STATE_RUN, STATE_ERROR):
            self._enter(STATE_CLOCK)
            self.error = ERROR_NONE
            self.rail = 0
            self.div_reset = 0
            self.clock_cycles = 0
            self.clock_edges = 0
        elif self.state == STATE_TRAIN and value & CONTROL_FAIL:
            self._fail(ERROR_TRAIN_FAILED)
        elif self.state == STATE_TRAIN and value & CONTROL_DONE:
            self._enter(STATE_RUN)

    # ---------------------------------------------------------------- analog
    def _analog(self):
        if self.state == STATE_MAP:
            return dict(boost=self.boost, h1=H1_TOP, trims=(TRIM_MIDDLE,) * 4, cal=1,
                        force=1, force_sel=(1, 0), idle=1)
        if self.state == STATE_OFFSET:
            select = 1 - (self.comparator & 1)
            return dict(boost=self.boost_index, h1=0, trims=tuple(self.walk), cal=1,
                        force=1, force_sel=(select, select), idle=1)
        return dict(boost=self.boost, h1=self.h1, trims=tuple(self.trims), cal=0,
                    force=self.force, force_sel=tuple(self.force_sel), idle=0)

    def _apply(self):
        settings = self._analog()
        settings.update(div_reset=self.div_reset, pattern=self.pattern)
        if settings != self.settings:
            self.lane.set(**settings)
            self.settings = settings

    # ---------------------------------------------------------------- sequencer
    def _enter(self, state):
        self.state = state
        self.elapsed = 0.0

    def _fail(self, error):
        self._enter(STATE_ERROR)
        self.error = error

    def _cal_words(self):
        return self.cal_samples if self.cal_samples else 1

    def _request(self):
        self.settle_words = CAL_SETTLE_WORDS
        self.step_words = self._cal_words()
        self.ones_even = 0
        self.ones_odd = 0

    def _timed_out(self):
        return self.elapsed >= self.timeout

    def _clock_done(self):
        if self.clock_edges < CLOCK_ABSENT_BELOW:
            self._fail(ERROR_CLOCK_ABSENT)
        elif self.clock_edges > CLOCK_FAST_ABOVE:
            self._fail(ERROR_CLOCK_RATE)
        else:
            self._enter(STATE_MAP)
            self._request()

    def _map_done(self):
        words = self._cal_words()
        all_ones, margin = 32 * words, 2 * words
        even_low, even_high = self.ones_even <= margin, self.ones_even >= all_ones - margin
        odd_low, odd_high = self.ones_odd <= margin, self.ones_odd >= all_ones - margin
        if even_low and odd_high:
            self.swap = 0
        elif even_high and odd_low:
            self.swap = 1
        else:
            self._fail(ERROR_MAP_SPLIT)
            return
        self._enter(STATE_OFFSET)
        self.boost_index = 0
        self.comparator = 0
        self.walk = [TRIM_MIDDLE] * 4
        self.first_step = True
        self.second_leg = False
        self._request()

    def _offset_done(self):
        # The first measurement at code 32 sets the direction. A crossing
        # names the lowest code with a majority of ones on its leg. The walk
        # turns at its first crossing, walks back to the second and keeps
        # the middle of the two, rounded down, or the rail reached on
        # either leg.
        comparator = self.comparator
        code = self.walk[comparator]
        half_ones = self.ones_odd if (comparator >> 1) ^ self.swap else self.ones_even
        majority = half_ones >= 16 * self._cal_words()
        step_up = (not majority) if self.first_step else self.walking_up
        crossed = not self.first_step and (majority if step_up else not majority)
        railed = not crossed and code == (TRIM_TOP if step_up else 0)
        step_code = code if step_up else code + 1
        self.first_step = False
        self.walking_up = step_up

        if crossed and not self.second_leg:
            self.second_leg = True
            self.first_crossing = step_code
            self.walking_up = not step_up
            self.walk[comparator] = code - 1 if step_up else code + 1
            self._request()
            return
        if not (crossed or railed):
            self.walk[comparator] = code + 1 if step_up else code - 1
            self._request()
            return

        self.walk[comparator] = code if railed else (self.first_crossing + step_code) >> 1
        self.second_leg = False
        if railed:
            self.rail |= 1 << comparator
        if comparator < 3:
            self.comparator += 1
            self.first_step = True
            self._request()
            return

        self.table[self.boost_index] = tuple(self.walk)
        self.walk = [TRIM_MIDDLE] * 4
        if self.boost_index < 15:
            self.boost_index += 1
            self.comparator = 0
            self.first_step = True
            self._request()
        elif self.rail:
            self._fail(ERROR_OFFSET_RAIL)
        else:
            self._enter(STATE_TRAIN)
            self.trims = self.table[self.boost]

    # ---------------------------------------------------------------- time
    def wait(self, words):
        """Let `words` 64-bit words of clk312 time pass."""
        words = int(words)
        if words < 0:
            raise ValueError(f"wait: negative word count {words}")
        remaining = 2 * words
        while remaining > 0:
            remaining -= self._advance(remaining)

    def _advance(self, limit):
        """Run one stretch of constant settings; returns the clk312 cycles taken."""
        state = self.state
        if state == STATE_CLOCK:
            cycles = min(limit, CLOCK_SETTLE_CYCLES + CLOCK_WINDOW_CYCLES - self.clock_cycles)
        elif state in (STATE_MAP, STATE_OFFSET):
            words = self.settle_words + self.step_words
            cycles = min(limit, 2 * words - (self.earlier is not None))
        elif state == STATE_TRAIN:
            left = int(np.ceil((self.timeout - self.elapsed) / PCLK_PER_CYCLE))
            cycles = min(limit, max(left, 1))
        else:
            cycles = limit
        cycles = min(cycles, CHUNK_CYCLES)

        data = np.asarray(self.lane.words(cycles), dtype=np.uint32)
        if len(data) > cycles:
            raise ValueError(f"lane gave {len(data)} cycles for {cycles}")
        self.elapsed += cycles * PCLK_PER_CYCLE
        words = self._gearbox(data)

        # checker, always on in run
        if self.checker_enable or state == STATE_RUN:
            self.checker.feed(words, bool(self.prbs31))
        else:
            self.checker.disable()

        if state == STATE_CLOCK:
            window_start = max(self.clock_cycles, CLOCK_SETTLE_CYCLES)
            window_end = self.clock_cycles + cycles
            if window_end > window_start:
                self.clock_edges += min(len(data), window_end - window_start)
            self.clock_cycles += cycles
            if self.clock_cycles >= CLOCK_SETTLE_CYCLES + CLOCK_WINDOW_CYCLES:
                self._clock_done()
        elif state in (STATE_MAP, STATE_OFFSET):
            self._count(words)
            if self.step_words == 0:
                if state == STATE_MAP:
                    self._map_done()
                else:
                    self._offset_done()
            elif self._timed_out():
                self._fail(ERROR_MAP_TIMEOUT if state == STATE_MAP else ERROR_OFFSET_TIMEOUT)
        elif state == STATE_TRAIN and self._timed_out():
            self._fail(ERROR_TRAIN_TIMEOUT)

        self._apply()
        return cycles

    def _gearbox(self, data):
        """Pairs of data[31:0] into 64-bit words, the earlier cycle in bits 31..0."""
        if self.earlier is not None:
            data = np.concatenate([[self.earlier], data]).astype(np.uint32)
            self.earlier = None
        if len(data) % 2:
            self.earlier = data[-1]
            data = data[:-1]
        bits = ((data[:, None] >> np.arange(32, dtype=np.uint32)) & 1).astype(np.uint8)
        return bits.reshape(-1, 64)

    def _count(self, words):
        skip = min(self.settle_words, len(words))
        self.settle_words -= skip
        counted = words[skip:skip + self.step_words]
        self.step_words -= len(counted)
        self.ones_even += int(counted[:, 0::2].sum())
        self.ones_odd += int(counted[:, 1::2].sum())
