# ------------------------------------------------------------------
# link.py: pulse superposition and peak-distortion budget of the lane
# ------------------------------------------------------------------
"""Equations of the link model.

Units are SI: seconds, volts. Symbol n starts at n ui on the pulses' time
axis and is sampled at clock_phase + instants[k] + (n + latency) ui by
comparator k of the half whose clock crosses then: the odd half (k = 2, 3)
when n + latency is even, the even half (k = 0, 1) when it is odd. The
+h1 comparator (k = 0, 2) is the one selected after a 1.

Error rates and the budget are estimates. They assume Gaussian noise of
1 mVrms at each comparator's input and Gaussian sampling jitter of 1 ps
rms unless told otherwise, and no other impairment.
"""

import numpy as np
import scipy.special

from model.blocks import COMPARATORS, H1_CODES, TRIM_CODES, Blocks

NOISE_V         = 1e-3        # rms at each comparator's input
JITTER_S        = 1e-12       # rms sampling jitter
TARGET_BER      = 1e-12
SCAN_STEP       = 0.5e-12     # phase step of the timing scan
SCAN_REACH_UI   = 1           # the scan's reach either way
JITTER_NODES    = 16          # Gauss-Hermite nodes over the jitter

SELECT_SIGN     = np.array([1.0, -1.0, 1.0, -1.0])     # +h1 comparators 0, 2


# ------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------

def _blocks(blocks):
    if not isinstance(blocks, Blocks):
        raise ValueError("blocks: expected a Blocks")
    return blocks


def _code(value, name, count):
    if int(value) != value or not 0 <= value < count:
        raise ValueError(f"{name}: must be a whole number 0 to {count - 1}, got {value}")
    return int(value)


def _bits(values, name="bits"):
    bits = np.asarray(values)
    if bits.ndim != 1 or bits.size < 2:
        raise ValueError(f"{name}: expected one dimension of two bits or more")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name}: bits must be 0 or 1")
    return bits.astype(np.int8)


def _trims(blocks, boost, trims):
    if trims is None:
        return calibrated_trims(blocks, boost)
    trims = tuple(_code(trim, "trim", TRIM_CODES) for trim in trims)
    if len(trims) != COMPARATORS:
        raise ValueError(f"trims: expected {COMPARATORS} codes")
    return trims


def _not_negative(value, name):
    value = float(value)
    if not np.isfinite(value) or value < 0:
        raise ValueError(f"{name}: must be zero or positive, got {value}")
    return value


# ------------------------------------------------------------------
# Cursors
# ------------------------------------------------------------------

def q_factor(ber=TARGET_BER):
    """Gaussian Q at which one tail holds ber (7.03 at 1e-12)."""
    if not 0 < ber < 0.5:
        raise ValueError(f"ber must lie between 0 and 0.5, got {ber}")
    return float(np.sqrt(2) * scipy.special.erfcinv(2 * ber))


def pulse_at(blocks, boost, times):
    """Pulse of boost code at the given times, V; zero off its record."""
    pulse = blocks.pulses[_code(boost, "boost", len(blocks.pulses))]
    axis = np.arange(pulse.size) * blocks.dt
    return np.interp(times, axis, pulse, left=0.0, right=0.0)


def latency(blocks, boost):
    """Whole UIs from a symbol's start to the sample that decides it.

    The sample with the largest pulse value at the clock phase and the
    mean instant; the pulse must be positive there.
    """
    blocks = _blocks(blocks)
    pulse = blocks.pulses[_code(boost, "boost", len(blocks.pulses))]
    base = blocks.clock_phase + blocks.instants.mean()
    first = int(np.floor(-base / blocks.ui))
    shifts = np.arange(first, first + int(np.ceil(pulse.size * blocks.dt / blocks.ui)) + 2)
    values = pulse_at(blocks, boost, base + shifts * blocks.ui)
    best = int(np.argmax(values))
    if values[best] <= 0:
        raise ValueError(f"pulse of boost {boost}: no positive cursor at the clock phase")
    return int(shifts[best])


def cursors(blocks, boost, shift=0.0, delay=None):
    """Pulse samples at each comparator's instant, shifted by `shift` seconds.

    Returns (values, main): values[k, main + m] is cursor m of comparator k,
    V, m < 0 the precursors and m = 1 the first post-cursor, covering the
    whole pulse. delay is the latency in UIs, latency() by default.
    """
    blocks = _blocks(blocks)
    boost = _code(boost, "boost", len(blocks.pulses))
    delay = latency(blocks, boost) if delay is None else int(delay)
    span = blocks.pulses[boost].size * blocks.dt
    main_times = blocks.clock_phase + blocks.instants + shift + delay * blocks.ui
    before = max(int(np.ceil(main_times.max() / blocks.ui)), 0) + 1
    after = max(int(np.ceil((span - main_times.min()) / blocks.ui)), 0) + 1
    m = np.arange(-before, after + 1)
    values = pulse_at(blocks, boost, main_times[:, None] + m[None, :] * blocks.ui)
    return values, before


def superpose(blocks, boost, bits, shift=0.0, delay=None, periodic=False):
    """Input of every comparator at each symbol's sample, (4, len(bits)) V.

    The signal is sum_i s_i p(t - i ui) with s_i = 2 bits[i] - 1. Outside
    the bits the line holds the first bit before and the last bit after,
    as the lane bench's transmitter does; with periodic the bits repeat.
    """
    bits = _bits(bits)
    symbols = 2.0 * bits - 1
    values, main = cursors(blocks, boost, shift, delay)
    behind = values.shape[1] - 1 - main
    if periodic:
        padded = symbols[np.arange(-behind, bits.size + main) % bits.size]
    else:
        padded = np.concatenate((np.full(behind, symbols[0]), symbols, np.full(main, symbols[-1])))
    return np.array([np.convolve(padded, taps, mode="valid") for taps in values])


def selected(symbols, delay, previous_bits):
    """Comparator that decides each symbol index: its half, and +h1 after a 1."""
    sample = np.asarray(symbols) + delay
    return np.where(sample % 2 == 0, 2, 0) + np.where(np.asarray(previous_bits) == 1, 0, 1)


# ------------------------------------------------------------------
# Agreement eye
# ------------------------------------------------------------------

def eye_height(values, thresholds, bits):
    """Smallest (value - threshold) over ones less the largest over zeros, V.

    The definition of the lane bench's eye; a closed eye comes out negative.
    """
    values = np.asarray(values, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    bits = np.asarray(bits)
    if not values.shape == thresholds.shape == bits.shape or values.ndim != 1:
        raise ValueError("values, thresholds and bits differ in length")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(thresholds)):
        raise ValueError("values or thresholds hold NaN or infinity")
    if not np.any(bits == 1) or not np.any(bits == 0):
        raise ValueError("an eye needs both ones and zeros")
    margin = values - thresholds
    return float(margin[bits == 1].min() - margin[bits == 0].max())


def agreement_eye(blocks, bits, boost, h1, symbols=None):
    """Eye over the given bits at the selected comparator's input, V.

    Nominal comparators (the measured thresholds, no offsets, no trims,
    no memory), no noise, no jitter. The transistor eye it is held
    against is read against the threshold bench's table, the centres of
    the flips, so the half-gaps stay out of it. symbols are the indices
    of the bits whose samples enter the eye, all but the first by
    default; the previous bit picks the comparator and so the threshold.
    """
    blocks = _blocks(blocks)
    bits = _bits(bits)
    h1 = _code(h1, "h1", H1_CODES)
    delay = latency(blocks, boost)
    values = superpose(blocks, boost, bits, delay=delay)
    n = np.arange(1, bits.size) if symbols is None else np.asarray(symbols, dtype=int)
    if n.ndim != 1 or n.size == 0 or n.min() < 1 or n.max() >= bits.size:
        raise ValueError("symbols: indices 1 to len(bits) - 1 expected")
    k = selected(n, delay, bits[n - 1])
    return eye_height(values[k, n], blocks.thresholds[k, h1], bits[n])


# ------------------------------------------------------------------
# Peak-distortion budget
# ------------------------------------------------------------------

def calibrated_trims(blocks, boost):
    """Trim codes that leave each comparator's offset nearest zero."""
    blocks = _blocks(blocks)
    boost = _code(boost, "boost", len(blocks.pulses))
    total = blocks.offsets[:, None] + blocks.ctle_offsets[boost] + blocks.trim_steps
    return tuple(int(code) for code in np.argmin(np.abs(total), axis=1))


def budget(blocks, boost, trims=None, shift=0.0, noise_v=NOISE_V, jitter_s=JITTER_S, ber=TARGET_BER):
    """Peak-distortion budget of each comparator at an estimated ber, V.

    An estimate assuming Gaussian noise of noise_v rms and jitter of
    jitter_s rms. The eye is the opening about the comparator's own
    threshold, twice its narrower side, so it is positive exactly when no
    worst-case sample comes within Q noise_v of the threshold. A centring
    error narrows one side by its size and so takes twice that off the
    height. For comparator k, with cursors c_m at its instant:

      opening = 2 (c0 - sum |c_m| over m not 0 or 1 - |c1 - c1 nominal|),
                the worse of the samples shifted by -Q jitter_s and
                +Q jitter_s; h1 is cancelled by the unrolled thresholds
                at the unshifted c1
      offset  = 2 |residual offset| at the trims (calibrated_trims if None)
      step    = the threshold step of comparator k at the h1 code whose
                mean threshold magnitude is nearest the mean c1: half a
                step a side
      gain    = 2 |its threshold magnitude there - the four's mean|, the
                threshold DAC's gain mismatch
      range   = 2 (the part of c1 beyond the comparator's threshold range)
      memory  = 2 half_gaps[k]: the comparator's own decision 2 ui before
                moves its threshold by the half-gap either way, so at the
                worst a 1 meets the threshold a half-gap high and a 0 a
                half-gap low, one half-gap off each side
      noise   = 2 Q noise_v, 14.07 mV at 1 mVrms and 1e-12
      eye     = opening - offset - step - gain - range - memory - noise

    The offset term is taken about the centre of the comparator's flips,
    which the thresholds give.

    Returns a dict of (4,) arrays, one per term, and the code as h1.
    """
    blocks = _blocks(blocks)
    boost = _code(boost, "boost", len(blocks.pulses))
    trims = _trims(blocks, boost, trims)
    noise_v = _not_negative(noise_v, "noise_v")
    jitter_s = _not_negative(jitter_s, "jitter_s")
    q = q_factor(ber)
    delay = latency(blocks, boost)

    # worst-case ISI at either jitter extreme
    nominal, main = cursors(blocks, boost, shift, delay)
    first_post = nominal[:, main + 1]
    sides = []
    for sign in (-1, 1):
        values, main = cursors(blocks, boost, shift + sign * q * jitter_s, delay)
        isi = np.abs(values).sum(axis=1) - np.abs(values[:, main]) - np.abs(values[:, main + 1])
        sides.append(values[:, main] - isi - np.abs(values[:, main + 1] - first_post))

    # threshold DACs at the trained code
    magnitude = SELECT_SIGN[:, None] * blocks.thresholds
    code = int(np.argmin(np.abs(magnitude.mean(axis=0) - first_post.mean())))
    steps = np.abs(np.diff(magnitude, axis=1))[:, max(code - 1, 0):min(code, H1_CODES - 2) + 1]
    beyond = (np.maximum(magnitude.min(axis=1) - first_post, 0)
              + np.maximum(first_post - magnitude.max(axis=1), 0))

    terms = {
        "opening": 2 * np.minimum(*sides),
        "offset":  2 * np.abs(blocks.residual_offsets(boost, trims)),
        "step":    steps.max(axis=1),
        "gain":    2 * np.abs(magnitude[:, code] - magnitude[:, code].mean()),
        "range":   2 * beyond,
        "memory":  2 * blocks.half_gaps,
        "noise":   np.full(COMPARATORS, 2 * q * noise_v),
    }
    terms["eye"] = (terms["opening"] - terms["offset"] - terms["step"] - terms["gain"]
                    - terms["range"] - terms["memory"] - terms["noise"])
    terms["h1"] = code
    return terms


def budget_eye(blocks, boost, trims=None, shift=0.0, noise_v=NOISE_V, jitter_s=JITTER_S, ber=TARGET_BER):
    """Budget eye height at an estimated ber, V: the worst comparator of
    budget(), each with its half-gap taken off both sides.

    An estimate assuming Gaussian noise of noise_v rms (1 mV) and jitter
    of jitter_s rms (1 ps).
    """
    return float(budget(blocks, boost, trims, shift, noise_v, jitter_s, ber)["eye"].min())


class OpenRange(tuple):
    """Edges (low, high) of an open range of phase shifts, s.

    open_low and open_high tell that the eye is still open at that end of
    the scan, so that edge is the scan's end and the eye's own edge lies
    beyond it, unmeasured.
    """

    def __new__(cls, low, high, open_low=False, open_high=False):
        edges = super().__new__(cls, (float(low), float(high)))
        edges.open_low = bool(open_low)
        edges.open_high = bool(open_high)
        return edges

    @property
    def ends_open(self):
        """Ends of the scan at which the eye is still open: 0, 1 or 2."""
        return int(self.open_low) + int(self.open_high)


def open_range(shifts, eyes):
    """Edges of the widest run of shifts where eyes > 0 (OpenRange).

    An edge inside the shifts is interpolated to zero. Where the run
    reaches an end of the shifts the eye's edge lies beyond the scan, so
    that end of the shifts stands as the edge and is flagged open. Returns
    None when no eye is open. Of equal runs the first wins.
    """
    shifts = np.asarray(shifts, dtype=float)
    eyes = np.asarray(eyes, dtype=float)
    if shifts.ndim != 1 or shifts.shape != eyes.shape or shifts.size < 3:
        raise ValueError("shifts and eyes: one dimension, one length, three points or more")
    if not np.all(np.isfinite(shifts)) or not np.all(np.isfinite(eyes)) or np.any(np.diff(shifts) <= 0):
        raise ValueError("eyes must be finite and shifts increasing")
    inside = eyes > 0
    if not np.any(inside):
        return None

    # runs as [start, stop] indices, the scan's ends closing the outer ones
    changes = np.flatnonzero(np.diff(inside.astype(np.int8)))
    bounds = np.concatenate(([0], changes + 1, [inside.size]))
    runs = [(first, last - 1) for first, last in zip(bounds[:-1], bounds[1:]) if inside[first]]
    start, stop = max(runs, key=lambda run: (run[1] - run[0], -run[0]))

    def crossing(open_, closed):
        return shifts[closed] + (shifts[open_] - shifts[closed]) * eyes[closed] / (eyes[closed] - eyes[open_])

    open_low, open_high = start == 0, stop == inside.size - 1
    low = shifts[0] if open_low else crossing(start, start - 1)
    high = shifts[-1] if open_high else crossing(stop, stop + 1)
    return OpenRange(low, high, open_low, open_high)


def open_phases(blocks, boost, trims=None, noise_v=NOISE_V, jitter_s=JITTER_S, ber=TARGET_BER,
                step=SCAN_STEP):
    """Shifts of the sampling phase (s) that bound the widest open budget
    eye, an OpenRange, or None when the eye is closed at every phase.

    The phase is scanned over one ui either way in steps of `step` with
    the latency held (open_range); an eye still open at an end of the scan
    is taken up to that end. An estimate assuming Gaussian noise of
    noise_v rms (1 mV) and jitter of jitter_s rms (1 ps).
    """
    blocks = _blocks(blocks)
    step = float(step)
    if not 0 < step <= blocks.ui / 10:
        raise ValueError(f"step must be positive and at most ui / 10, got {step}")
    reach = SCAN_REACH_UI * blocks.ui
    count = int(round(reach / step))
    shifts = np.arange(-count, count + 1) * (reach / count)
    eyes = [budget_eye(blocks, boost, trims, shift, noise_v, jitter_s, ber) for shift in shifts]
    return open_range(shifts, eyes)


def margin_of(blocks, edges):
    """Timing margin of an OpenRange, UI: its width, zero for None.

    Where the range reaches an end of the scan the eye's width is known
    only to be at least the part inside the scan, and the figure is held
    to at most the scan's half-width (one UI), so it never claims more
    than the scan has shown.
    """
    if edges is None:
        return 0.0
    width = float((edges[1] - edges[0]) / blocks.ui)
    return min(width, SCAN_REACH_UI) if edges.ends_open else width


def centre_of(blocks, edges):
    """Clock phase at the middle of an OpenRange, s, on the pulses' time axis.

    The middle of the part inside the scan, also where the range reaches
    an end of it: that point lies farthest from both edges that the scan
    can vouch for, and an eye open over the whole scan is centred on the
    blocks' own phase.
    """
    return float(blocks.clock_phase + 0.5 * (edges[0] + edges[1]))


def timing_margin(blocks, boost, trims=None, noise_v=NOISE_V, jitter_s=JITTER_S, ber=TARGET_BER,
                  step=SCAN_STEP):
    """Width of the phase range where the budget eye stays open, UI.

    An estimate at ber assuming Gaussian noise of noise_v rms (1 mV) and
    jitter of jitter_s rms (1 ps); zero when the eye never opens. Where the
    eye is still open at an end of the scan the figure is a lower bound of
    at most one UI (margin_of).
    """
    blocks = _blocks(blocks)
    return margin_of(blocks, open_phases(blocks, boost, trims, noise_v, jitter_s, ber, step))


def eye_centre_phase(blocks, boost, trims=None, noise_v=NOISE_V, jitter_s=JITTER_S, ber=TARGET_BER,
                     step=SCAN_STEP):
    """Clock phase at the middle of the open range of timing_margin, s.

    On the pulses' time axis, as Blocks.clock_phase (centre_of). An
    estimate assuming Gaussian noise of noise_v rms (1 mV) and jitter of
    jitter_s rms (1 ps); raises when the budget eye is closed at every
    phase.
    """
    blocks = _blocks(blocks)
    edges = open_phases(blocks, boost, trims, noise_v, jitter_s, ber, step)
    if edges is None:
        raise ValueError("budget eye closed at every phase: no centre")
    return centre_of(blocks, edges)


def boost_phases(blocks, noise_v=NOISE_V, jitter_s=JITTER_S, ber=TARGET_BER, step=SCAN_STEP):
    """Clock phase of every boost code at the centre of its open budget
    eye with the calibrated trims (centre_of), s, on the pulses' time
    axis; the blocks' own phase where that code's eye is closed at every
    phase.

    What a scan of the error-free phase range at each boost code would
    find. An estimate assuming Gaussian noise of noise_v rms (1 mV) and
    jitter of jitter_s rms (1 ps).
    """
    blocks = _blocks(blocks)
    phases = np.full(len(blocks.pulses), blocks.clock_phase)
    for boost in range(len(blocks.pulses)):
        edges = open_phases(blocks, boost, None, noise_v, jitter_s, ber, step)
        if edges is not None:
            phases[boost] = centre_of(blocks, edges)
    return phases


# ------------------------------------------------------------------
# Error rate
# ------------------------------------------------------------------

def ber_estimate(blocks, boost, h1, bits, trims=None, shift=0.0, noise_v=NOISE_V, jitter_s=JITTER_S,
                 nodes=JITTER_NODES):
    """Estimated bit error rate over a periodic pattern.

    bits is one period of the pattern (127 bits of PRBS7 for example).
    Every symbol is decided by each half in turn, by the comparator its
    previous bit selects, with the past decisions taken as right (no error
    propagation). The rate assumes Gaussian noise of noise_v rms (1 mV) at
    the comparator input and Gaussian jitter of jitter_s rms (1 ps),
    integrated over by Gauss-Hermite quadrature of `nodes` points; it is
    an estimate, not a count.
    """
    blocks = _blocks(blocks)
    boost = _code(boost, "boost", len(blocks.pulses))
    h1 = _code(h1, "h1", H1_CODES)
    bits = _bits(bits)
    trims = _trims(blocks, boost, trims)
    noise_v = float(noise_v)
    if not np.isfinite(noise_v) or noise_v <= 0:
        raise ValueError(f"noise_v must be positive, got {noise_v}")
    jitter_s = _not_negative(jitter_s, "jitter_s")
    delay = latency(blocks, boost)

    if jitter_s == 0:
        points, weights = np.zeros(1), np.ones(1)
    else:
        points, weights = np.polynomial.hermite_e.hermegauss(int(nodes))
        weights = weights / np.sqrt(2 * np.pi)

    n = np.arange(bits.size)
    previous = np.roll(bits, 1)
    symbols = 2.0 * bits - 1
    effective = blocks.thresholds[:, h1] - blocks.residual_offsets(boost, trims)
    rate = 0.0
    for point, weight in zip(points, weights):
        values = superpose(blocks, boost, bits, shift + point * jitter_s, delay, periodic=True)
        for half in (0, 1):
            k = selected(n + half, delay, previous)
            margin = symbols * (values[k, n] - effective[k])
            rate += weight * 0.5 * np.mean(0.5 * scipy.special.erfc(margin / (noise_v * np.sqrt(2))))
    return float(rate)
