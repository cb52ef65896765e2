# ------------------------------------------------------------------
# lane.py: the analog lane word by word, as the logic sees it
# ------------------------------------------------------------------
"""The analog lane from the far end to data[31:0], word by word.

Sample j is taken at the boost code's clock phase + j ui + instants[k] on
the pulses' time axis, the phase being the blocks' clock_phase unless each
code is given its own: by the odd half (comparators 2, 3) at the clock's rising crossings,
j even, and by the even half (0, 1) at its falling ones, j odd. Each
comparator's input is the superposition of the pulses over the far end's
symbols, moved along the pulse's slope by the jitter of the sample's clock
edge (one draw for both comparators of the half), plus the comparator's
own Gaussian noise. Each comparator remembers its own last decision, one
half-rate clock (2 ui) before, whether or not the mux selected it: after
its own 1 its threshold lies half_gaps[k] below the centre, after its own
0 as far above, so an input within the half-gap of the centre holds the
comparator's state. The words model the lane under noise_v of noise
(1 mVrms) and jitter_s of jitter (1 ps rms); an error count taken from
them is an estimate under those assumptions, not a measurement.
"""

import numpy as np
import scipy.signal

from model.blocks import BOOST_CODES, COMPARATORS, H1_CODES, TRIM_CODES, TRIM_ZERO, Blocks

WORD_BITS       = 32
CHUNK           = 1 << 17     # samples simulated at a time
DIRECT          = 1 << 12     # fewer samples than this are summed directly, more by FFT
TAP_FLOOR       = 1e-6        # taps below this share of the peak are dropped at the ends
PATTERNS        = {"prbs7": (6, 7), "prbs31": (28, 31)}   # b[n] = b[n - a] ^ b[n - c]
SQUARINGS       = 10          # the LFSR runs 2^10 taps apart, a * 2^10 bits at a time


# ------------------------------------------------------------------
# Far-end patterns
# ------------------------------------------------------------------

class Prbs:
    """PRBS of x^c + x^a + 1 in the convention of the lane bench's prbs7.

    c-stage register, stage 1 in bit 0 of the seed state, feedback stage a
    XOR stage c shifted into stage 1 and sent, so b[n] = b[n - a] ^ b[n - c]
    with b[-s] the seed's stage s. The seed is all ones: PRBS7 starts
    0000001000001100... Since squaring the polynomial in GF(2) spreads its
    taps, b[n] = b[n - a 2^s] ^ b[n - c 2^s] too, and a 2^s bits follow at
    once from the last c 2^s.
    """

    def __init__(self, name):
        if name not in PATTERNS:
            raise ValueError(f"pattern must be one of {sorted(PATTERNS)}, got {name}")
        self.name = name
        self.lag, self.order = PATTERNS[name]
        self.record = np.ones(self.order, dtype=np.uint8)

    def take(self, count):
        """The next count bits, uint8."""
        bits = np.empty(int(count), dtype=np.uint8)
        filled = 0
        while filled < bits.size:
            record = self.record
            scale = 1 << min(int(np.log2(record.size // self.order)), SQUARINGS)
            block = min(self.lag * scale, bits.size - filled)
            near = record.size - self.lag * scale
            far = record.size - self.order * scale
            new = record[near:near + block] ^ record[far:far + block]
            bits[filled:filled + block] = new
            filled += block
            self.record = np.concatenate((record, new))[-(self.order << SQUARINGS):]
        return bits


def prbs7(count):
    """PRBS7 bits from the all-ones seed, bit 0 sent first."""
    return Prbs("prbs7").take(count)


def prbs31(count):
    """PRBS31 bits (x^31 + x^28 + 1) from the all-ones seed, bit 0 sent first."""
    return Prbs("prbs31").take(count)


# ------------------------------------------------------------------
# Loop-unrolled selection
# ------------------------------------------------------------------

def select_unrolled(plus, minus, previous):
    """Mux outputs of the loop-unrolled DFE, each selected by the one before.

    out[j] = plus[j] after a 1 and minus[j] after a 0, out[-1] = previous.
    Where both comparators agree the output is fixed; elsewhere it is the
    previous output XOR minus[j], so it follows from the last fixed
    output by a running XOR.
    """
    plus = np.asarray(plus, dtype=np.uint8)
    minus = np.asarray(minus, dtype=np.uint8)
    fixed = plus == minus
    toggles = np.bitwise_xor.accumulate(np.where(fixed, 0, minus).astype(np.uint8))
    anchor = np.maximum.accumulate(np.where(fixed, np.arange(plus.size), -1))
    known = anchor >= 0
    start = np.where(known, plus[anchor], np.uint8(previous))
    before = np.where(known, toggles[anchor], 0)
    return (start ^ toggles ^ before).astype(np.uint8)


# ------------------------------------------------------------------
# Superposition
# ------------------------------------------------------------------

def remember(values, centre, half_gap, state):
    """Decisions of one comparator over its own successive samples, and
    its state after them.

    After its own 1 the comparator decides 1 above centre - half_gap,
    after its own 0 above centre + half_gap, so within the band it keeps
    its state and outside it the band's side decides; state is its
    decision before the first sample. A running hold of the last decided
    sample, as in select_unrolled.
    """
    values = np.asarray(values, dtype=float)
    high = values > centre + half_gap
    decided = high | (values <= centre - half_gap)
    anchor = np.maximum.accumulate(np.where(decided, np.arange(values.size), -1))
    decisions = np.where(anchor >= 0, high[anchor], bool(state))
    return decisions, int(decisions[-1]) if decisions.size else int(state)


def superpose(symbols, kernels):
    """Sums of kernels[r, t] symbols[i + taps - 1 - t] over t, (rows, len(symbols) - taps + 1)."""
    if symbols.size - kernels.shape[1] + 1 < DIRECT:
        return np.array([np.convolve(symbols, taps, mode="valid") for taps in kernels])
    return scipy.signal.oaconvolve(symbols[None, :], kernels, mode="valid", axes=1)


# ------------------------------------------------------------------
# Lane
# ------------------------------------------------------------------

class Lane:
    """The analog lane word by word: data[31:0] of successive clk312 cycles.

    Settings follow the logic's outputs (set). The lane starts with
    div_reset asserted, as the logic holds it from reset; every release
    restarts the words at a rotation of 0 to 31 serial bits drawn from the
    seed. Before its first symbol the far end is taken to have sent zeros.
    With idle = 1 it holds its last symbol; with cal = 1 the input is
    shorted behind the termination, so the comparators see only the CTLE
    offset, their own offsets, trims and noise. rotation holds the last
    rotation drawn, None before the first release.

    phases, one clock phase a boost code (s, on the pulses' time axis,
    within one ui of the blocks' clock_phase), moves the clock with the
    boost code, as a phase found at each code would; the same symbols
    stay in each sample.
    """

    def __init__(self, blocks, seed=1, noise_v=1e-3, jitter_s=1e-12, phases=None):
        if not isinstance(blocks, Blocks):
            raise ValueError("blocks: expected a Blocks")
        self.shifts = np.zeros(BOOST_CODES)
        if phases is not None:
            shifts = np.asarray(phases, dtype=float) - blocks.clock_phase
            if (shifts.shape != (BOOST_CODES,) or not np.all(np.isfinite(shifts))
                    or np.any(np.abs(shifts) >= blocks.ui)):
                raise ValueError(f"phases: {BOOST_CODES} finite phases within one ui of clock_phase")
            self.shifts = shifts
        if int(seed) != seed:
            raise ValueError(f"seed must be a whole number, got {seed}")
        self.blocks = blocks
        self.noise_v = float(noise_v)
        self.jitter_s = float(jitter_s)
        if not (np.isfinite(self.noise_v) and self.noise_v >= 0
                and np.isfinite(self.jitter_s) and self.jitter_s >= 0):
            raise ValueError("noise_v and jitter_s must be zero or positive")

        streams = np.random.SeedSequence(int(seed)).spawn(3)
        self._noise = np.random.default_rng(streams[0])
        self._jitter = np.random.default_rng(streams[1])
        self._rotations = np.random.default_rng(streams[2])
        self._values, self._slopes = self._kernels()

        self._settings = {"boost": 0, "h1": 0, "trims": (TRIM_ZERO,) * COMPARATORS, "cal": 0,
                          "force": 0, "force_sel": (0, 0), "div_reset": 1, "idle": 0,
                          "pattern": "prbs7"}
        self._pattern = Prbs("prbs7")
        self._history = -np.ones(self._values.shape[2] - 1)
        self._sample = 0
        self._previous = 0
        self._own = np.zeros(COMPARATORS, dtype=int)
        self._skip = 0
        self._delivered = 0
        self._flips = np.empty(0, dtype=np.int64)
        self.rotation = None

    # ---------------------------------------------------------------- pulses at the instants
    def _kernels(self):
        """Pulse and slope taps of every boost code and comparator, (16, 4, taps).

        Tap m of comparator k at code b is the pulse at clock_phase +
        shifts[b] + instants[k] + (m + first) ui, with one first for all
        codes, so that a change of boost keeps the symbols in place.
        """
        blocks = self.blocks
        ui = blocks.ui
        base = blocks.clock_phase + blocks.instants
        longest = max(pulse.size for pulse in blocks.pulses.values()) * blocks.dt
        first = int(np.floor(-(base.max() + self.shifts.max()) / ui))
        m = np.arange(first, int(np.ceil((longest - base.min() - self.shifts.min()) / ui)) + 1)

        values = np.zeros((BOOST_CODES, COMPARATORS, m.size))
        slopes = np.zeros_like(values)
        for code, pulse in blocks.pulses.items():
            times = base[:, None] + self.shifts[code] + m[None, :] * ui
            axis = np.arange(pulse.size) * blocks.dt
            values[code] = np.interp(times, axis, pulse, left=0.0, right=0.0)
            slopes[code] = np.interp(times, axis, np.gradient(pulse, blocks.dt), left=0.0, right=0.0)

        used = np.flatnonzero(np.abs(values).max(axis=(0, 1)) > TAP_FLOOR * np.abs(values).max())
        if used.size == 0:
            raise ValueError("pulses: zero at every sampling instant")
        taps = slice(used[0], used[-1] + 1)
        return values[:, :, taps], slopes[:, :, taps]

    # ---------------------------------------------------------------- settings
    def set(self, boost=None, h1=None, trims=None, cal=None, force=None, force_sel=None,
            div_reset=None, idle=None, pattern=None):
        """Change the settings given; the others hold."""
        def code(value, name, count):
            if int(value) != value or not 0 <= value < count:
                raise ValueError(f"{name}: must be a whole number 0 to {count - 1}, got {value}")
            return int(value)

        def flag(value, name):
            if value not in (0, 1):
                raise ValueError(f"{name}: must be 0 or 1, got {value}")
            return int(value)

        new = dict(self._settings)
        if boost is not None:
            new["boost"] = code(boost, "boost", BOOST_CODES)
        if h1 is not None:
            new["h1"] = code(h1, "h1", H1_CODES)
        if trims is not None:
            if len(trims) != COMPARATORS:
                raise ValueError(f"trims: expected {COMPARATORS} codes")
            new["trims"] = tuple(code(trim, "trim", TRIM_CODES) for trim in trims)
        if force_sel is not None:
            if len(force_sel) != 2:
                raise ValueError("force_sel: expected two bits, even half then odd half")
            new["force_sel"] = tuple(flag(bit, "force_sel") for bit in force_sel)
        for name, value in (("cal", cal), ("force", force), ("div_reset", div_reset), ("idle", idle)):
            if value is not None:
                new[name] = flag(value, name)
        if pattern is not None:
            if pattern not in PATTERNS:
                raise ValueError(f"pattern must be one of {sorted(PATTERNS)}, got {pattern}")
            new["pattern"] = pattern

        if new["pattern"] != self._settings["pattern"]:
            self._pattern = Prbs(new["pattern"])
        if self._settings["div_reset"] == 1 and new["div_reset"] == 0:
            self.rotation = int(self._rotations.integers(WORD_BITS))
            self._skip = self.rotation
        self._settings = new

    @property
    def settings(self):
        return dict(self._settings)

    # ---------------------------------------------------------------- errors on demand
    def inject_errors(self, positions):
        """Flip serial bits of the words to come; position 0 is data[0] of the next word."""
        positions = np.asarray(positions)
        if positions.ndim != 1 or (positions.size and (
                np.any(positions != np.round(positions)) or positions.min() < 0)):
            raise ValueError("positions: whole numbers from 0 expected")
        absolute = self._delivered + positions.astype(np.int64)
        self._flips = np.union1d(self._flips, absolute)

    # ---------------------------------------------------------------- words
    def words(self, count):
        """data[31:0] of count clk312 cycles, uint32; empty while div_reset is asserted."""
        if int(count) != count or count < 0:
            raise ValueError(f"count must be a whole number from 0, got {count}")
        if self._settings["div_reset"]:
            return np.empty(0, dtype=np.uint32)

        if self._skip:
            self._decide(self._skip)
            self._skip = 0
        bits = self._decide(int(count) * WORD_BITS)

        start, stop = self._delivered, self._delivered + bits.size
        due = self._flips[(self._flips >= start) & (self._flips < stop)]
        bits[due - start] ^= 1
        self._flips = self._flips[self._flips >= stop]
        self._delivered = stop

        packed = np.packbits(bits.reshape(-1, WORD_BITS), axis=1, bitorder="little")
        return packed.view("<u4").reshape(-1).astype(np.uint32)

    def _symbols(self, count):
        """Far-end symbols, +1 or -1; held at the last one while idle."""
        if self._settings["idle"]:
            held = self._history[-1] if self._history.size else -1.0
            return np.full(count, held)
        return 2.0 * self._pattern.take(count) - 1

    def _decide(self, count):
        """Mux outputs of the next count samples, uint8."""
        output = np.empty(count, dtype=np.uint8)
        for first in range(0, count, CHUNK):
            output[first:first + CHUNK] = self._decide_chunk(min(CHUNK, count - first))
        return output

    def _decide_chunk(self, count):
        settings = self._settings
        blocks = self.blocks
        boost = settings["boost"]
        symbols = self._symbols(count)
        history = np.concatenate((self._history, symbols))
        self._history = history[symbols.size:]

        # half of each sample
        odd_half = (self._sample + np.arange(count)) % 2 == 0
        plus = np.where(odd_half, 2, 0)
        minus = plus + 1
        self._sample += count

        # comparator inputs
        if settings["cal"]:
            inputs = np.zeros((COMPARATORS, count))
        elif self.jitter_s > 0:
            both = superpose(history, np.concatenate((self._values[boost], self._slopes[boost])))
            jitter = self.jitter_s * self._jitter.standard_normal(count)
            inputs = both[:COMPARATORS] + both[COMPARATORS:] * jitter
        else:
            inputs = superpose(history, self._values[boost])
        columns = np.arange(count)
        noise = self.noise_v * self._noise.standard_normal((count, 2)).T

        # decisions, each comparator on its own samples
        effective = (blocks.thresholds[:, settings["h1"]]
                     - blocks.residual_offsets(boost, settings["trims"]))
        decisions = np.empty((2, count), dtype=bool)
        for row, chosen in ((0, plus), (1, minus)):
            values = inputs[chosen, columns] + noise[row]
            for k in (row, row + 2):
                own = chosen == k
                decisions[row, own], self._own[k] = remember(values[own], effective[k],
                                                             blocks.half_gaps[k], self._own[k])
        plus_decision, minus_decision = decisions

        # mux
        if settings["force"]:
            even_sel, odd_sel = settings["force_sel"]
            use_minus = np.where(odd_half, odd_sel, even_sel) == 0
            output = np.where(use_minus, minus_decision, plus_decision).astype(np.uint8)
        else:
            output = select_unrolled(plus_decision, minus_decision, self._previous)
        self._previous = int(output[-1])
        return output
