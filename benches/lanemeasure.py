# ------------------------------------------------------------------
# lanemeasure.py: bit compare, eye and energy of the lane
# ------------------------------------------------------------------
"""Measurements of the transistor lane bench.

Units are SI throughout: seconds, volts, amperes, joules, bits per second.
Every function raises ValueError (or OSError for a missing file) when its
input cannot be measured; none of them returns a zero or an empty result
in place of a measurement.
"""

import re

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


# ------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------

def _finite_array(values, name, dimensions=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numbers ({error})") from None
    if array.ndim != dimensions:
        raise ValueError(f"{name}: expected {dimensions} dimension(s), got {array.ndim}")
    if array.size == 0:
        raise ValueError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinity")
    return array


def _bit_array(values, name, dimensions=1):
    array = _finite_array(values, name, dimensions)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name}: bits must be 0 or 1")
    return array.astype(np.int8)


def _time_axis(time):
    time = _finite_array(time, "time")
    if time.size < 2:
        raise ValueError("time: fewer than two samples")
    if np.any(np.diff(time) < 0):
        raise ValueError("time: not in increasing order")
    return time


def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name}: must be positive, got {value}")
    return value


# ------------------------------------------------------------------
# Transmitter
# ------------------------------------------------------------------

def prbs7(count, seed=0x7F):
    """PRBS7 bits of polynomial x^7 + x^6 + 1, bit 0 sent first.

    Seven-stage register, stage 1 in bit 0 of the state; the feedback is
    stage 6 XOR stage 7, shifted into stage 1, and each new feedback bit is
    the bit sent, so b[n] = b[n-6] XOR b[n-7]. The seed is the state before
    bit 0; from 0x7F the sequence starts 0000001000001100...
    """
    if int(count) != count or count < 1:
        raise ValueError(f"count must be a positive whole number, got {count}")
    if int(seed) != seed or not 0 < seed <= 0x7F:
        raise ValueError(f"seed must be 1 to 0x7F, got {seed}")

    state = int(seed)
    bits = np.empty(int(count), dtype=np.int8)
    for n in range(int(count)):
        feedback = ((state >> 5) ^ (state >> 6)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits[n] = feedback
    return bits


def transmitter_pwl(bits, unit_interval, edge, high, low, start):
    """PWL points (time, value) of one side of the bench transmitter.

    Bit i lies between the 50 % crossings at start + i * unit_interval and
    start + (i + 1) * unit_interval; each change is a linear ramp of `edge`
    seconds (0 to 100 %) centred on its crossing. A 1 is `high`, a 0 is
    `low`; the other side of the pair is the same call with high and low
    swapped. The line holds bit 0 from time 0 and the last bit to the end
    of its interval.
    """
    bits = _bit_array(bits, "bits")
    unit_interval = _positive(unit_interval, "unit_interval")
    edge = _positive(edge, "edge")
    if edge >= unit_interval:
        raise ValueError("edge must be shorter than the unit interval")
    start = float(start)
    if not np.isfinite(start) or start < 0:
        raise ValueError(f"start must not be negative, got {start}")
    high = float(high)
    low = float(low)

    levels = np.where(bits == 1, high, low)
    points = [(0.0, levels[0])]
    for i in range(1, bits.size):
        if bits[i] != bits[i - 1]:
            crossing = start + i * unit_interval
            points.append((crossing - edge / 2, levels[i - 1]))
            points.append((crossing + edge / 2, levels[i]))
    points.append((start + bits.size * unit_interval, levels[-1]))
    return [(float(t), float(v)) for t, v in points]


def pwl_text(points, pairs_per_line=4):
    """PWL(...) source value for an ngspice deck, with + continuation lines."""
    if len(points) < 2:
        raise ValueError("a PWL needs at least two points")
    times = [t for t, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL times must increase")

    lines = ["PWL("]
    for first in range(0, len(points), pairs_per_line):
        chunk = points[first:first + pairs_per_line]
        lines.append("+ " + " ".join(f"{t:.9e} {v:.6f}" for t, v in chunk))
    lines.append("+ )")
    return "\n".join(lines)


def write_pwl_source(path, name, node_plus, node_minus, points):
    """Write one voltage source with an inline PWL, for .include in a deck."""
    if not name.lower().startswith("v"):
        raise ValueError(f"source name must start with V, got {name}")
    with open(path, "w") as output:
        output.write(f"* {name}: bench transmitter PWL\n")
        output.write(f"{name} {node_plus} {node_minus} {pwl_text(points)}\n")


# ------------------------------------------------------------------
# Simulation output
# ------------------------------------------------------------------

def read_wrdata(path, names):
    """Read an ngspice wrdata file of time/value column pairs.

    Returns (time, {name: values}) with one column pair per name, in order.
    A header line (set wr_vecnames) is accepted only if its value columns
    carry exactly these names. Every pair must share one time column.
    """
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    columns = 2 * len(names)

    with open(path) as source:
        lines = [line.split() for line in source if line.strip()]
    if not lines:
        raise ValueError(f"{path}: no data")

    first = lines[0]
    if not NUMBER.fullmatch(first[0]):
        expected = [label for name in names for label in ("time", name)]
        if [label.lower() for label in first] != [label.lower() for label in expected]:
            raise ValueError(f"{path}: header {first} does not match {expected}")
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: header but no data")

    table = np.empty((len(lines), columns))
    for row, fields in enumerate(lines):
        if len(fields) != columns:
            raise ValueError(f"{path}: row {row + 1} has {len(fields)} columns, expected {columns}")
        if not all(NUMBER.fullmatch(field) for field in fields):
            raise ValueError(f"{path}: row {row + 1} holds a non-number")
        table[row] = [float(field) for field in fields]
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a number out of range")

    time = table[:, 0]
    for pair in range(1, len(names)):
        if not np.array_equal(table[:, 2 * pair], time):
            raise ValueError(f"{path}: time column of {names[pair]} differs from the first")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time not in increasing order")
    return time, {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


# ------------------------------------------------------------------
# Word capture
# ------------------------------------------------------------------

def rising_edges(time, clock, level):
    """Times at which clock rises through level, linearly interpolated."""
    time = _time_axis(time)
    clock = _finite_array(clock, "clock")
    if clock.size != time.size:
        raise ValueError("clock and time differ in length")

    index = np.nonzero((clock[:-1] < level) & (clock[1:] >= level))[0]
    fraction = (level - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_words(time, bits_waveforms, clock, vdd, setup, hold):
    """Words captured at each rising crossing of clock through vdd / 2.

    bits_waveforms[k] is the waveform of data[k]. A bit is 1 above vdd / 2
    at the edge. A bit whose waveform touches or crosses vdd / 2 within
    [edge - setup, edge + hold] is marked unstable. An edge whose window
    runs past either end of the record is not a word and is left out.
    Returns (words, unstable): int8 and bool arrays of shape (edges, bits).
    """
    time = _time_axis(time)
    waveforms = _finite_array(bits_waveforms, "bits_waveforms", dimensions=2)
    if waveforms.shape[1] != time.size:
        raise ValueError("bit waveforms and time differ in length")
    vdd = _positive(vdd, "vdd")
    setup = float(setup)
    hold = float(hold)
    if setup < 0 or hold < 0:
        raise ValueError("setup and hold must not be negative")

    threshold = vdd / 2
    edges = rising_edges(time, clock, threshold)
    edges = edges[(edges - setup >= time[0]) & (edges + hold <= time[-1])]
    if edges.size == 0:
        raise ValueError("no rising clock edge with a whole setup and hold window")

    words = np.empty((edges.size, waveforms.shape[0]), dtype=np.int8)
    unstable = np.empty((edges.size, waveforms.shape[0]), dtype=bool)
    for w, edge in enumerate(edges):
        inside = (time > edge - setup) & (time < edge + hold)
        for k, waveform in enumerate(waveforms):
            at_edge = np.interp(edge, time, waveform)
            window = np.concatenate((
                np.interp([edge - setup, edge + hold], time, waveform),
                waveform[inside]))
            above = window > threshold
            words[w, k] = 1 if at_edge > threshold else 0
            unstable[w, k] = np.any(window == threshold) or above.min() != above.max()
    return words, unstable


# ------------------------------------------------------------------
# Bit compare
# ------------------------------------------------------------------

def compare_bits(sent, words, unstable, skip_words):
    """Errors between the sent bits and the received words, best latency.

    The received stream is data[0], data[1], ... data[last] of each word
    in turn, after the first skip_words words. Every offset of that stream
    into sent is tried; an unstable bit counts as an error whatever its
    value. Returns (errors, bits_compared, offset), offset being the index
    in sent of data[0] of the first compared word; of equal counts the
    earliest offset wins.
    """
    sent = _bit_array(sent, "sent")
    words = _bit_array(words, "words", dimensions=2)
    unstable = np.asarray(unstable)
    if unstable.dtype != bool or unstable.shape != words.shape:
        raise ValueError("unstable must be a bool array shaped like words")
    if int(skip_words) != skip_words or skip_words < 0:
        raise ValueError(f"skip_words must be a whole number >= 0, got {skip_words}")
    skip_words = int(skip_words)
    if words.shape[0] - skip_words < 1:
        raise ValueError(f"{words.shape[0]} words, none left after skipping {skip_words}")

    received = words[skip_words:].reshape(-1)
    doubtful = unstable[skip_words:].reshape(-1)
    if sent.size < received.size:
        raise ValueError(f"{sent.size} bits sent, fewer than {received.size} received")

    windows = np.lib.stride_tricks.sliding_window_view(sent, received.size)
    errors = np.count_nonzero((windows != received) | doubtful, axis=1)
    offset = int(np.argmin(errors))
    return int(errors[offset]), int(received.size), offset


# ------------------------------------------------------------------
# Eye height
# ------------------------------------------------------------------

def eye_height(values, thresholds, bits):
    """Vertical eye at the selected comparator, in the unit of values.

    values[i] is the differential input of the comparator selected for
    sample i, thresholds[i] its threshold, bits[i] the bit sent. The eye
    is the smallest (value - threshold) over ones less the largest over
    zeros; a closed eye comes out negative.
    """
    values = _finite_array(values, "values")
    thresholds = _finite_array(thresholds, "thresholds")
    bits = _bit_array(bits, "bits")
    if not values.size == thresholds.size == bits.size:
        raise ValueError("values, thresholds and bits differ in length")
    if not np.any(bits == 1) or not np.any(bits == 0):
        raise ValueError("an eye needs both ones and zeros")

    margin = values - thresholds
    return float(margin[bits == 1].min() - margin[bits == 0].max())


# ------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------

def mean_power(time, current, voltage, start, stop):
    """Mean power delivered by one supply source over [start, stop], watts.

    current is ngspice's i(Vsource), which is negative while the source
    delivers power, so the delivered power is -current * voltage and comes
    out positive for a supply feeding the circuit. voltage is a number or a
    waveform on the same time axis. Trapezoidal average, ends interpolated.
    """
    time = _time_axis(time)
    current = _finite_array(current, "current")
    if current.size != time.size:
        raise ValueError("current and time differ in length")
    voltage = np.asarray(voltage, dtype=float)
    if voltage.ndim == 0:
        voltage = np.full(time.size, float(voltage))
    voltage = _finite_array(voltage, "voltage")
    if voltage.size != time.size:
        raise ValueError("voltage and time differ in length")
    start = float(start)
    stop = float(stop)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"empty window [{start}, {stop}] in record [{time[0]}, {time[-1]}]")

    power = -current * voltage
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_power = np.concatenate((
        [np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    area = np.sum(0.5 * (window_power[1:] + window_power[:-1]) * np.diff(window_time))
    return float(area / (stop - start))


def energy_per_bit(time, currents, voltages, start, stop, bit_rate):
    """Sum of the supplies' mean delivered power over bit_rate, joules/bit.

    currents and voltages are sequences with one entry per supply, in the
    sign convention of mean_power.
    """
    if len(currents) == 0 or len(currents) != len(voltages):
        raise ValueError("one voltage is needed for each supply current")
    bit_rate = _positive(bit_rate, "bit_rate")
    total = sum(mean_power(time, current, voltage, start, stop)
                for current, voltage in zip(currents, voltages))
    return total / bit_rate


# ------------------------------------------------------------------
# Sampling instant
# ------------------------------------------------------------------

def sampling_instant(step_times, decisions, new_value=1):
    """Data-step arrival time at which a comparator's decision flips.

    step_times are arrival times of a data step relative to the clock
    crossing at the pins; decisions[i] is the bit decided for step i. An
    early step is caught (decision == new_value), a late one is not.
    Returns the midpoint between the latest caught step and the earliest
    missed one, that is the linear 50 % point of the decision between
    them. Raises unless the sorted decisions flip exactly once, caught
    before missed.
    """
    times = _finite_array(step_times, "step_times")
    decisions = _bit_array(decisions, "decisions")
    if times.size != decisions.size:
        raise ValueError("step_times and decisions differ in length")
    if new_value not in (0, 1):
        raise ValueError(f"new_value must be 0 or 1, got {new_value}")

    order = np.argsort(times, kind="stable")
    times = times[order]
    caught = decisions[order] == new_value
    if np.any(np.diff(times) == 0):
        raise ValueError("step_times repeat")

    flips = np.nonzero(caught[1:] != caught[:-1])[0]
    if flips.size == 0:
        raise ValueError("the decision never flips over the sweep")
    if flips.size > 1:
        raise ValueError(f"the decision flips {flips.size} times over the sweep")
    last_caught = flips[0]
    if not caught[last_caught]:
        raise ValueError("late steps are caught and early ones missed")
    return float(0.5 * (times[last_caught] + times[last_caught + 1]))
