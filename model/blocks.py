# ------------------------------------------------------------------
# blocks.py: block measurements of one corner, pulse responses
# ------------------------------------------------------------------
"""Block measurements of one corner as the link model takes them.

Units are SI: seconds, volts, hertz. A pulse's time axis starts at the
leading 50 % crossing of its symbol at the transmitter emf. Every function
raises ValueError on an input it cannot use.
"""

import dataclasses
import json

import numpy as np

BOOST_CODES     = 16
H1_CODES        = 64
TRIM_CODES      = 64
TRIM_ZERO       = 32          # trim code of no shift
COMPARATORS     = 4           # 0 even +h1, 1 even -h1, 2 odd +h1, 3 odd -h1
PLUS_H1         = (0, 2)
MINUS_H1        = (1, 3)

LEAD            = 16          # UIs of the FFT window ahead of the bulk delay
PULSE_SPAN      = 48          # UIs of pulse kept after the bulk delay, by default
SETTLE          = 0.01        # largest response outside the window, share of its peak


# ------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------

def _array(values, name, shape=None):
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numbers ({error})") from None
    if shape is not None and array.shape != shape:
        raise ValueError(f"{name}: shape {array.shape}, expected {shape}")
    if array.size == 0:
        raise ValueError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinity")
    return array


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number") from None
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name}: must be positive, got {value}")
    return value


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{name}: not finite")
    return value


# ------------------------------------------------------------------
# Measurements of one corner
# ------------------------------------------------------------------

@dataclasses.dataclass
class Blocks:
    """Block measurements of one corner.

    ui            unit interval, s
    dt            time step of the pulses, s
    pulses        boost code 0..15 -> differential pulse response at the
                  comparator inputs (CTLE output) to one transmitter symbol
                  of +1, V, sampled every dt from the symbol's leading 50 %
                  crossing at the transmitter emf; the lane's signal is
                  sum_k s_k p(t - k ui) with s_k = +1 or -1
    thresholds    (4, 64) input-referred threshold of comparator k at each
                  h1 code, V; positive for k = 0, 2 and negative for k = 1, 3
    trim_steps    (4, 64) input-referred shift of comparator k at each trim
                  code against code 32, V; it rises with the code
    offsets       (4,) raw input-referred offset of each comparator, V
    ctle_offsets  (16,) CTLE output offset at each boost code, V
    instants      (4,) sampling delay of each comparator after its clock
                  crossing at the pins, s
    clock_phase   time of a rising crossing of the clock at the pins
                  (ck_p - ck_n through zero) on the pulses' time axis, s.
                  The odd half samples at the rising crossings, the even
                  half at the falling ones, one ui later. The lane bench's
                  CLOCK_PHASE is the start of ck_p's rising ramp after a
                  transmitter bit edge, so there clock_phase is
                  CLOCK_PHASE + CLOCK_EDGE / 2.
    half_gaps     (4,) half the gap between each comparator's rising and
                  falling flips, V, zero or positive; zero by default

    Comparator k decides 1 when
    v + offsets[k] + ctle_offsets[boost] + trim_steps[k, trim] > thresholds[k, h1]
    + half_gaps[k] after its own 0 and - half_gaps[k] after its own 1.
    The thresholds are the centres of the two flips.
    """

    ui:           float
    dt:           float
    pulses:       dict
    thresholds:   np.ndarray
    trim_steps:   np.ndarray
    offsets:      np.ndarray
    ctle_offsets: np.ndarray
    instants:     np.ndarray
    clock_phase:  float
    half_gaps:    np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(COMPARATORS))

    def __post_init__(self):
        self.ui = _positive(self.ui, "ui")
        self.dt = _positive(self.dt, "dt")
        if self.dt > self.ui / 4:
            raise ValueError(f"dt {self.dt} is coarser than a quarter ui")
        self.clock_phase = _finite(self.clock_phase, "clock_phase")

        if not isinstance(self.pulses, dict):
            raise ValueError("pulses: expected a dict of boost code -> pulse")
        try:
            codes = sorted(int(code) for code in self.pulses)
        except (TypeError, ValueError):
            raise ValueError("pulses: boost codes must be whole numbers") from None
        if codes != list(range(BOOST_CODES)):
            raise ValueError(f"pulses: boost codes {codes}, expected 0 to {BOOST_CODES - 1}")
        pulses = {}
        for code, pulse in self.pulses.items():
            pulse = _array(pulse, f"pulses[{code}]")
            if pulse.ndim != 1 or pulse.size < 2:
                raise ValueError(f"pulses[{code}]: expected one dimension of two samples or more")
            pulses[int(code)] = pulse
        self.pulses = pulses

        self.thresholds = _array(self.thresholds, "thresholds", (COMPARATORS, H1_CODES))
        self.trim_steps = _array(self.trim_steps, "trim_steps", (COMPARATORS, TRIM_CODES))
        self.offsets = _array(self.offsets, "offsets", (COMPARATORS,))
        self.ctle_offsets = _array(self.ctle_offsets, "ctle_offsets", (BOOST_CODES,))
        self.instants = _array(self.instants, "instants", (COMPARATORS,))
        self.half_gaps = _array(self.half_gaps, "half_gaps", (COMPARATORS,))
        if np.any(self.half_gaps < 0):
            raise ValueError(f"half_gaps: {self.half_gaps} holds a negative value")

        # signs that catch swapped comparators; a trim DAC of either sense is
        # taken, since a reversed one is a fault of the lane that the
        # logic's calibration must meet and report
        top = self.thresholds[:, -1]
        if np.any(top[list(PLUS_H1)] <= 0) or np.any(top[list(MINUS_H1)] >= 0):
            raise ValueError(f"thresholds at the top h1 code {top} do not have the signs +, -, +, -")
        if np.any(self.trim_steps[:, TRIM_ZERO] != 0):
            raise ValueError("trim_steps: not zero at code 32")

    def residual_offsets(self, boost, trims):
        """Input-referred offset left on each comparator at these trims, V."""
        trims = np.asarray(trims, dtype=int)
        return (self.offsets + self.ctle_offsets[boost]
                + self.trim_steps[np.arange(COMPARATORS), trims])

    def to_json(self):
        """JSON text of the measurements, for test cases."""
        fields = {
            "ui":           self.ui,
            "dt":           self.dt,
            "pulses":       {str(code): pulse.tolist() for code, pulse in sorted(self.pulses.items())},
            "thresholds":   self.thresholds.tolist(),
            "trim_steps":   self.trim_steps.tolist(),
            "offsets":      self.offsets.tolist(),
            "ctle_offsets": self.ctle_offsets.tolist(),
            "instants":     self.instants.tolist(),
            "clock_phase":  self.clock_phase,
            "half_gaps":    self.half_gaps.tolist(),
        }
        return json.dumps(fields, allow_nan=False)

    @classmethod
    def from_json(cls, text):
        """Measurements from JSON text; every field is needed."""
        fields = json.loads(text)
        if not isinstance(fields, dict):
            raise ValueError("blocks: expected a JSON object")
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in fields]
        extra = [name for name in fields if name not in names]
        if missing or extra:
            raise ValueError(f"blocks: missing {missing}, unknown {extra}")
        return cls(**fields)


# ------------------------------------------------------------------
# Pulse from an AC sweep
# ------------------------------------------------------------------

def bulk_delay(frequencies, transfer, ui):
    """Delay of a transfer, s: least-squares slope of its unwrapped phase up to 1 / ui."""
    band = frequencies <= 1 / ui
    if np.count_nonzero(band) < 2:
        raise ValueError("sweep: fewer than two points up to 1 / ui")
    phase = np.unwrap(np.angle(transfer))[band]
    slope, _ = np.polyfit(2 * np.pi * frequencies[band], phase, 1, w=np.abs(transfer[band]))
    return max(-slope, 0.0)


def pulse_from_ac(frequencies, transfer, ui, dt, amplitude, edge, span=None, delay=None):
    """Pulse response of one symbol from an AC sweep, V every dt from t = 0.

    transfer is the complex transfer from the transmitter emf to the CTLE
    output at each frequency (Hz, increasing). The symbol is a trapezoid of
    `amplitude` volts (0.8 V for 1.6 Vppd) with 50 % crossings at 0 and ui
    and linear edges of `edge` seconds (0 to 100 %) centred on them; its
    spectrum amplitude * ui * sinc(f ui) * sinc(f edge) * exp(-j pi f ui)
    is exact, so only the transfer is interpolated.

    The bulk delay (bulk_delay unless given), rounded down to whole dt, is
    taken out of the transfer before it is interpolated, linearly in real
    and imaginary part, onto the FFT grid, and put back afterwards as a
    shift of whole samples; the FFT window then spans only the response
    about that delay (LEAD ui ahead, `span` after, PULSE_SPAN ui by default)
    and four times that, so a long channel needs no long record. The sweep
    must resolve the delay: with it taken out, neighbouring points must lie
    under a quarter turn apart, or ValueError is raised. A sweep so coarse
    that the delay aliases to a shorter one passes that check unseen, so
    step the sweep under 1 / (4 delay). Between DC and the lowest point the transfer
    runs linearly from the lowest point's real part; above the highest
    point it is zero, so the sweep should reach 1 / edge. The response
    before t = 0 is dropped; a channel of any delay has none.

    Raises ValueError when the response outside the window exceeds SETTLE
    of its peak.
    """
    frequencies = _array(frequencies, "frequencies")
    try:
        transfer = np.array(transfer, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ValueError(f"transfer: not numbers ({error})") from None
    if frequencies.ndim != 1 or transfer.shape != frequencies.shape:
        raise ValueError("frequencies and transfer must be one-dimensional and of one length")
    if not np.all(np.isfinite(transfer)):
        raise ValueError("transfer: holds NaN or infinity")
    if frequencies[0] < 0 or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies: must start at 0 or above and increase")
    ui = _positive(ui, "ui")
    dt = _positive(dt, "dt")
    edge = _positive(edge, "edge")
    amplitude = _finite(amplitude, "amplitude")
    if edge >= ui or dt > ui / 4:
        raise ValueError("edge must be shorter than ui and dt at most ui / 4")
    span = PULSE_SPAN * ui if span is None else _positive(span, "span")
    magnitude = np.abs(transfer)
    if magnitude.max() == 0:
        raise ValueError("transfer: zero at every frequency")

    # bulk delay out
    delay = bulk_delay(frequencies, transfer, ui) if delay is None else _finite(delay, "delay")
    shift = max(int(np.floor(delay / dt)), 0)
    flat = transfer * np.exp(2j * np.pi * frequencies * shift * dt)
    seen = magnitude > 1e-3 * magnitude.max()
    turns = np.abs(np.angle(flat[1:] / np.where(flat[:-1] == 0, 1, flat[:-1])))
    if np.any(turns[seen[1:] & seen[:-1]] > np.pi / 2):
        raise ValueError("sweep: too coarse for the transfer's delay")

    # transfer on the FFT grid
    lead = int(np.ceil(LEAD * ui / dt))
    after = int(np.ceil(span / dt))
    size = 1 << int(np.ceil(np.log2(4 * (lead + after))))
    grid = np.fft.rfftfreq(size, dt)
    if frequencies[0] > 0:
        frequencies = np.concatenate(([0.0], frequencies))
        flat = np.concatenate(([flat[0].real], flat))
    held = (np.interp(grid, frequencies, flat.real, right=0.0)
            + 1j * np.interp(grid, frequencies, flat.imag, right=0.0))

    # symbol through the transfer
    symbol = amplitude * ui * np.sinc(grid * ui) * np.sinc(grid * edge) * np.exp(-1j * np.pi * grid * ui)
    response = np.fft.irfft(symbol * held, size) / dt

    # settling
    outside = np.abs(response[after + 1:size - lead])
    peak = np.abs(response).max()
    if outside.size and outside.max() > SETTLE * peak:
        raise ValueError(f"pulse: {outside.max() / peak:.1%} of its peak outside the window; "
                         "lengthen span or check the sweep")

    # bulk delay back
    relative = np.arange(shift + after + 1) - shift
    pulse = np.zeros(relative.size)
    inside = relative >= -lead
    pulse[inside] = response[relative[inside] % size]
    return pulse


# ------------------------------------------------------------------
# Stand-in measurements
# ------------------------------------------------------------------

NEPER_DB        = 20 / np.log(10)
SKIN_SHARE      = 0.6         # share of the loss at ui / 2 taken by the skin term
CTLE_DC_DB      = -3.5
CTLE_POLES      = (1.2, 3.0)  # in units of 1 / (2 ui)
CHANNEL_DELAY   = 1e-9
THRESHOLD_STEP  = 2.0e-3
TRIM_STEP       = 2.0e-3
GAIN_SPREAD     = 0.02
FLOOR_SPREAD    = 0.3e-3
OFFSET_SPREAD   = 8e-3
CTLE_SPREAD     = 3e-3
INSTANT         = -4.5e-12
INSTANT_SPREAD  = 0.5e-12


def synthetic_transfer(frequencies, loss_db, boost_db, ui):
    """Transfer from the transmitter emf to the CTLE output of the stand-in.

    A causal trace, exp(-a (1 + j) sqrt(f / fn)) for SKIN_SHARE of loss_db
    at fn = 1 / (2 ui) and a double pole for the rest, with CHANNEL_DELAY,
    halved by the 50 ohm ends; then a CTLE of CTLE_DC_DB with poles at
    CTLE_POLES * fn and the zero that gives boost_db at fn over DC.
    """
    f = np.asarray(frequencies, dtype=float)
    nyquist = 1 / (2 * ui)
    skin = SKIN_SHARE * loss_db / NEPER_DB
    channel = 0.5 * np.exp(-skin * (1 + 1j) * np.sqrt(f / nyquist) - 2j * np.pi * f * CHANNEL_DELAY)
    rest = (1 - SKIN_SHARE) * loss_db
    if rest > 0:
        pole = nyquist / np.sqrt(10 ** (rest / 20) - 1)
        channel = channel / (1 + 1j * f / pole) ** 2

    poles = [share * nyquist for share in CTLE_POLES]
    stretch = 10 ** (boost_db / 10) * np.prod([1 + (nyquist / pole) ** 2 for pole in poles])
    zero = nyquist / np.sqrt(stretch - 1)
    ctle = 10 ** (CTLE_DC_DB / 20) * (1 + 1j * f / zero)
    for pole in poles:
        ctle = ctle / (1 + 1j * f / pole)
    return channel * ctle


def synthetic_blocks(loss_db=14.0, boost_db_max=8.0, seed=1, ui=100e-12, dt=1e-12,
                     amplitude=0.8, edge=25e-12):
    """Plausible Blocks from an analytic channel and CTLE, for tests and the logic bench.

    A stand-in, not a corner's measurement: no circuit was simulated. The
    pulses come from synthetic_transfer with boost code b giving
    boost_db_max * b / 15 dB; the thresholds step THRESHOLD_STEP and the
    trims TRIM_STEP per code, each comparator's DACs off by a gain drawn
    with GAIN_SPREAD; offsets, CTLE offsets, instants and threshold floors
    are drawn from `seed`. The clock phase puts the mean instant on the
    peak of the pulse at boost code 8.
    """
    random = np.random.default_rng(seed)
    frequencies = np.arange(0, 100e9 + 1, 10e6)
    pulses = {}
    for code in range(BOOST_CODES):
        transfer = synthetic_transfer(frequencies, loss_db, boost_db_max * code / (BOOST_CODES - 1), ui)
        pulses[code] = pulse_from_ac(frequencies, transfer, ui, dt, amplitude, edge)

    sign = np.array([1.0, -1.0, 1.0, -1.0])[:, None]
    codes = np.arange(H1_CODES)[None, :]
    threshold_gain = 1 + GAIN_SPREAD * random.standard_normal((COMPARATORS, 1))
    floor = FLOOR_SPREAD * random.standard_normal((COMPARATORS, 1))
    thresholds = floor + sign * THRESHOLD_STEP * threshold_gain * codes
    trim_gain = 1 + GAIN_SPREAD * random.standard_normal((COMPARATORS, 1))
    trim_steps = TRIM_STEP * trim_gain * (np.arange(TRIM_CODES)[None, :] - TRIM_ZERO)

    offsets = OFFSET_SPREAD * random.standard_normal(COMPARATORS)
    ctle_offsets = CTLE_SPREAD * random.standard_normal(BOOST_CODES)
    instants = INSTANT + INSTANT_SPREAD * random.standard_normal(COMPARATORS)
    peak = np.argmax(pulses[BOOST_CODES // 2]) * dt
    clock_phase = float(np.round((peak - instants.mean()) % (2 * ui), 13))

    return Blocks(ui=ui, dt=dt, pulses=pulses, thresholds=thresholds, trim_steps=trim_steps,
                  offsets=offsets, ctle_offsets=ctle_offsets, instants=instants,
                  clock_phase=clock_phase)
