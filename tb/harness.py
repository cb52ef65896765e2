# ------------------------------------------------------------------
# harness.py: Verilated lane logic in a picosecond scheduler
# ------------------------------------------------------------------
import ctypes
import heapq
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.registers import (  # noqa: E402
    CAL_SAMPLES, CODES, CONTROL, CONTROL_CHECKER, CONTROL_CLEAR, CONTROL_DONE, CONTROL_FAIL,
    CONTROL_FORCE, CONTROL_PRBS31, CONTROL_START, ERRORS, ID, ID_VALUE, STATUS, TIMEOUT, TRIM,
    TRIM_TABLE, WORDS)
from model.training import READ_FUNCTION, TrainResult, WAIT_FUNCTION, WRITE_FUNCTION  # noqa: E402

LOGIC_LIBRARY = ROOT / "build" / "rtl" / "librx_logic.so"
TRAINING_LIBRARY = ROOT / "build" / "sw" / "libtrain.so"

# ------------------------------------------------------------------
# Clocks and register map
# ------------------------------------------------------------------

PCLK_PERIOD_PS   = 10_000     # 100 MHz
CLK312_PERIOD_PS = 3_200      # 312.5 MHz
CAL_BATCH        = 8          # clk312 cycles fetched from the lane at a time, cal or idle
DATA_BATCH       = 32         # and with data, where the model convolves its pulses
COUNT_CROSSING   = 16         # pclk cycles for the counts to reach ERRORS and WORDS

STATE_NAMES = ("idle", "clock", "map", "offset", "train", "run", "error")
STATE_IDLE, STATE_CLOCK, STATE_MAP, STATE_OFFSET, STATE_TRAIN, STATE_RUN, STATE_ERROR = range(7)

# Bits of rx_outputs(): the analog and far-end ports below bit 40
ANALOG_MASK = (1 << 40) - 1


# ------------------------------------------------------------------
# Decoded registers and ports
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Status:
    state: int
    done: int
    error: int
    rail: int
    locked: int
    div_reset: int

    @classmethod
    def decode(cls, value):
        return cls(state=value & 0x7, done=(value >> 3) & 1, error=(value >> 4) & 0xF,
                   rail=(value >> 8) & 0xF, locked=(value >> 12) & 1,
                   div_reset=(value >> 13) & 1)

    @property
    def state_name(self):
        return STATE_NAMES[self.state] if self.state < len(STATE_NAMES) else f"state{self.state}"


@dataclass(frozen=True)
class Outputs:
    boost: int
    h1: int
    trims: tuple
    cal: int
    force: int
    force_sel: tuple
    div_reset: int
    idle: int
    pready: int
    pslverr: int

    @classmethod
    def decode(cls, bits):
        return cls(boost=bits & 0xF, h1=(bits >> 4) & 0x3F,
                   trims=tuple((bits >> (10 + 6 * k)) & 0x3F for k in range(4)),
                   cal=(bits >> 34) & 1, force=(bits >> 35) & 1,
                   force_sel=((bits >> 36) & 1, (bits >> 37) & 1),
                   div_reset=(bits >> 38) & 1, idle=(bits >> 39) & 1,
                   pready=(bits >> 40) & 1, pslverr=(bits >> 41) & 1)


def trims_word(trims):
    """TRIM and TRIM_TABLE layout: trim k in bits 8k+5..8k."""
    return sum((code & 0x3F) << (8 * k) for k, code in enumerate(trims))


def trims_of(value):
    return tuple((value >> (8 * k)) & 0x3F for k in range(4))


# ------------------------------------------------------------------
# Verilated logic
# ------------------------------------------------------------------

class Logic:
    """rx_logic through the C entry points of build/rtl/librx_logic.so."""

    def __init__(self, path=None):
        path = Path(LOGIC_LIBRARY if path is None else path)
        if not path.is_file():
            raise FileNotFoundError(f"{path} is not built (make rtl)")
        library = ctypes.CDLL(str(path))
        handle, u32, u64 = ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint64
        library.rx_create.restype = handle
        library.rx_create.argtypes = []
        library.rx_destroy.argtypes = [handle]
        library.rx_reset.argtypes = [handle, ctypes.c_int]
        library.rx_apb.argtypes = [handle, ctypes.c_int, ctypes.c_int, ctypes.c_int, u32, u32]
        library.rx_pclk.argtypes = [handle, ctypes.c_int]
        library.rx_clk312.argtypes = [handle, ctypes.c_int, u32]
        library.rx_prdata.restype = u32
        library.rx_prdata.argtypes = [handle]
        library.rx_outputs.restype = u64
        library.rx_outputs.argtypes = [handle]
        self.library = library
        self.handle = library.rx_create()
        self.reset = lambda level: library.rx_reset(self.handle, level)
        self.apb = lambda psel, penable, pwrite, paddr, pwdata: library.rx_apb(
            self.handle, psel, penable, pwrite, paddr, pwdata)
        self.pclk = lambda level: library.rx_pclk(self.handle, level)
        self.clk312 = lambda level, data: library.rx_clk312(self.handle, level, data)
        self.prdata = lambda: library.rx_prdata(self.handle)
        self.output_bits = lambda: library.rx_outputs(self.handle)

    def outputs(self):
        return Outputs.decode(self.output_bits())

    def close(self):
        if self.handle:
            self.library.rx_destroy(self.handle)
            self.handle = None


# ------------------------------------------------------------------
# Event scheduler
# ------------------------------------------------------------------

class Scheduler:
    """Events in integer picoseconds; equal times run in the order scheduled."""

    def __init__(self):
        self.now = 0
        self.queue = []
        self.order = 0

    def at(self, time_ps, action):
        if time_ps < self.now:
            raise ValueError(f"event at {time_ps} ps is before now, {self.now} ps")
        heapq.heappush(self.queue, (time_ps, self.order, action))
        self.order += 1

    def step(self):
        if not self.queue:
            raise RuntimeError("no event scheduled")
        self.now, _, action = heapq.heappop(self.queue)
        action()


class Clock:
    """Square clock; edge n at start + n * period / 2, rounded to 1 ps.
    A period of None holds the clock low."""

    def __init__(self, scheduler, period_ps, edge, start_ps=0):
        self.scheduler = scheduler
        self.period_ps = period_ps
        self.edge = edge
        self.start_ps = start_ps
        self.count = 0
        if period_ps is not None:
            scheduler.at(start_ps, self.fire)

    def fire(self):
        self.edge(1 - (self.count & 1))
        self.count += 1
        self.scheduler.at(self.start_ps + round(self.count * self.period_ps / 2), self.fire)


# ------------------------------------------------------------------
# Logic, clocks and lane together
# ------------------------------------------------------------------

class System:
    """rx_logic with pclk, clk312 from the lane, APB and the lane's settings.

    clk312 runs while the lane gives words: the lane gives none while
    div_reset holds its dividers. clk312_rate scales its frequency, and a
    rate of 0 stops it. Words are fetched a batch at a time, so the lane
    takes new settings up to one batch late: 8 cycles (26 ns) during
    calibration, whose counters let 8 words settle, and 32 cycles (102 ns)
    with data, well inside the words that training lets settle before it
    clears the checker.
    """

    def __init__(self, lane, pattern="prbs7", clk312_rate=1.0, library=None):
        self.logic = Logic(library)
        self.lane = lane
        self.pattern = pattern
        self.scheduler = Scheduler()

        # monitors
        self.pclk_rises = 0
        self.clk312_rises = 0
        self.clk312_rises_in_div_reset = 0

        self.buffer = []
        self.clk312_high = False
        self.settings_bits = None
        self.outputs = self.logic.outputs()

        # pclk rises at 0; clk312 starts off its grid so that no edge meets a pclk edge
        Clock(self.scheduler, PCLK_PERIOD_PS, self.pclk_edge)
        period = CLK312_PERIOD_PS / clk312_rate if clk312_rate > 0 else None
        Clock(self.scheduler, period, self.clk312_edge, start_ps=1_250)

    # ---------------------------------------------------------------- clock edges
    def pclk_edge(self, level):
        self.logic.pclk(level)
        if level:
            self.pclk_rises += 1
            bits = self.logic.output_bits()
            if (bits & ANALOG_MASK) != self.settings_bits:
                self.follow_outputs(bits)

    def clk312_edge(self, level):
        if level:
            if not self.buffer:
                quiet = self.outputs.cal or self.outputs.idle
                words = self.lane.words(CAL_BATCH if quiet else DATA_BATCH)
                self.buffer = words.tolist()[::-1]
                if not self.buffer:
                    return
            if self.outputs.div_reset:
                self.clk312_rises_in_div_reset += 1
            self.logic.clk312(1, self.buffer.pop())
            self.clk312_high = True
            self.clk312_rises += 1
        elif self.clk312_high:
            self.logic.clk312(0, 0)
            self.clk312_high = False

    def follow_outputs(self, bits=None):
        """Pass the logic's analog and far-end outputs to the lane."""
        if bits is None:
            bits = self.logic.output_bits()
        self.outputs = Outputs.decode(bits)
        self.settings_bits = bits & ANALOG_MASK
        if self.outputs.div_reset:
            self.buffer = []
        self.apply_settings()

    def apply_settings(self):
        outputs = self.outputs
        self.lane.set(boost=outputs.boost, h1=outputs.h1, trims=outputs.trims,
                      cal=outputs.cal, force=outputs.force, force_sel=outputs.force_sel,
                      div_reset=outputs.div_reset, idle=outputs.idle, pattern=self.pattern)

    def set_pattern(self, pattern):
        self.pattern = pattern
        self.apply_settings()

    # ---------------------------------------------------------------- time
    def run_pclk(self, cycles):
        """Run until `cycles` more pclk rising edges have passed."""
        target = self.pclk_rises + cycles
        step = self.scheduler.step
        while self.pclk_rises < target:
            step()

    def wait_words(self, words):
        """Let at least `words` 64-bit words of nominal clk312 pass, and the
        counts cross back to pclk."""
        cycles = -(-2 * words * CLK312_PERIOD_PS // PCLK_PERIOD_PS)
        self.run_pclk(cycles + COUNT_CROSSING)

    # ---------------------------------------------------------------- reset and APB
    def reset(self, cycles=4):
        self.logic.reset(0)
        self.follow_outputs()
        self.run_pclk(cycles)
        self.logic.reset(1)
        self.run_pclk(cycles)

    def transfer(self, address, write, value=0):
        """One APB transfer, setup then access, starting after a pclk rise."""
        logic = self.logic
        logic.apb(1, 0, write, address, value)
        self.run_pclk(1)
        logic.apb(1, 1, write, address, value)
        bits = logic.output_bits()
        data = logic.prdata()
        self.run_pclk(1)
        logic.apb(0, 0, 0, 0, 0)
        pready, pslverr = (bits >> 40) & 1, (bits >> 41) & 1
        if not pready:
            raise RuntimeError(f"APB: pready low at 0x{address:02X}")
        if pslverr:
            raise RuntimeError(f"APB: pslverr at 0x{address:02X}")
        return data

    def read(self, address):
        return self.transfer(address, 0)

    def write(self, address, value):
        self.transfer(address, 1, value & 0xFFFFFFFF)

    def status(self):
        return Status.decode(self.read(STATUS))

    def close(self):
        self.logic.close()


# ------------------------------------------------------------------
# Training library
# ------------------------------------------------------------------

class Training:
    """train_run of build/sw/libtrain.so, its callbacks routed to a System."""

    def __init__(self, path=None):
        path = Path(TRAINING_LIBRARY if path is None else path)
        if not path.is_file():
            raise FileNotFoundError(f"{path} is not built (make sw)")
        self.library = ctypes.CDLL(str(path))
        self.library.train_run.restype = ctypes.c_int
        self.library.train_run.argtypes = [READ_FUNCTION, WRITE_FUNCTION, WAIT_FUNCTION,
                                           ctypes.POINTER(TrainResult)]

    def run(self, system):
        """Train through the system's registers; returns (return value, result)."""
        failures = []

        def read(address):
            try:
                return system.read(address)
            except Exception as error:   # a C caller cannot take a Python exception
                failures.append(error)
                return 0xFFFFFFFF

        def write(address, value):
            try:
                system.write(address, value)
            except Exception as error:
                failures.append(error)

        def wait(words):
            try:
                system.wait_words(words)
            except Exception as error:
                failures.append(error)

        callbacks = (READ_FUNCTION(read), WRITE_FUNCTION(write), WAIT_FUNCTION(wait))
        result = TrainResult()
        returned = self.library.train_run(*callbacks, ctypes.byref(result))
        if failures:
            raise RuntimeError(f"training callbacks failed: {failures[0]}")
        return returned, result
