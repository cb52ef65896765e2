#!/usr/bin/env python3
# ------------------------------------------------------------------
# sensitivity.py: least far-end swing and most channel loss
# ------------------------------------------------------------------
"""Input sensitivity of the lane on the link model, corner by corner.

Usage: python3 benches/sensitivity.py --runs DIR --out DIR [--corner C ...] [-j N]

DIR/CORNER/blocks.json holds the block measurements that the lane bench
saved at that corner, taken with the bench transmitter (800 mVppd far-end
swing, 25 ps edges, 50 ohm and 200 fF per side) on the channel of 14 dB
at 5 GHz. At each point the Verilated logic trains the model
(train_on_model), and the lane counts as error-free where the budget eye
at the trained codes opens at some phase, the model bench's eye centre.
The budget eye at that centre and the timing margin are recorded too.
Every figure is the model's estimate with 1 mVrms noise and 1 ps rms
jitter at the comparators; none is a transistor run.

Swing. The pulses are linear in the transmitter emf, so a far-end swing s
scales every boost code's pulse by s / 800 mVppd. Thresholds, trims and
offsets are the receiver's own and stay.

Loss. Each pulse is re-scaled to a trace of another length: its spectrum
is multiplied by model_sdd21(f, L) / model_sdd21(f, L0) of the channel
model, L0 the length of 14 dB and L that of the new loss at 5 GHz, up to
the pulse sweeps' top (BAND), and brought back to time. The product keeps
the front end's own reflections at what they were on the measured channel,
an approximation. The delay that the length adds or takes away is left
out, since the model finds each boost code's phase itself. The pulses are
small-signal responses, so neither a large swing nor a short channel
compresses the CTLE here.

Search. Bisection by count: BISECTIONS halvings between the ends of
SWING_RANGE at 14 dB and of LOSS_RANGE at 800 mVppd, after both ends. It
takes the limit to be single within the range. A short channel is tried
at LOW_LOSSES with 800 mVppd.
"""

import os

# one thread a process, so that -j sets the load
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import argparse  # noqa: E402
import csv  # noqa: E402
import dataclasses  # noqa: E402
import functools  # noqa: E402
import multiprocessing  # noqa: E402
import resource  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from channel.generate import model_sdd21, model_sdd21_dc, solve_length  # noqa: E402
from lanemodel import TrainingError, train_on_model  # noqa: E402
from model import link  # noqa: E402
from model.blocks import LEAD, SETTLE, Blocks  # noqa: E402

# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------

CORNERS         = ("typical", "slow", "slow_cold", "fast")
SPEC_SWING      = 0.8         # far-end swing of the bench transmitter, Vppd
SPEC_LOSS_DB    = 14.0        # the measured channel's loss at 5 GHz
SWING_RANGE     = (0.8, 0.05)          # passing end first, Vppd
LOSS_RANGE      = (14.0, 30.0)         # passing end first, dB
LOW_LOSSES      = (10.0, 6.0, 3.0, 0.5)
BISECTIONS      = 6
BAND            = 40e9        # top of the pulse sweeps; the pulses hold nothing above
TAPER           = 4           # ui of raised cosine at either end of a record
TRAINING_SEED   = 1

COLUMNS = ["corner", "search", "swing_mvppd", "loss_db", "trained", "passed", "words", "boost",
           "h1", "budget_eye_mvppd", "timing_margin_ui", "error"]


# ------------------------------------------------------------------
# Measurements of a corner
# ------------------------------------------------------------------

def load_blocks(path):
    """Blocks of one corner from its blocks.json; ValueError if missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        return Blocks.from_json(path.read_text())
    except (ValueError, TypeError) as error:
        raise ValueError(f"{path}: {error}") from None


def with_swing(blocks, swing):
    """Blocks at another far-end swing, Vppd: every pulse scaled by swing / SPEC_SWING."""
    if not np.isfinite(swing) or swing <= 0:
        raise ValueError(f"swing: must be positive, got {swing}")
    scale = swing / SPEC_SWING
    return dataclasses.replace(blocks, pulses={code: pulse * scale for code, pulse in blocks.pulses.items()})


# ------------------------------------------------------------------
# Channel re-scale
# ------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def trace_length(loss_db):
    """Trace length of loss_db at 5 GHz, m."""
    return solve_length(-loss_db)


def channel_ratio(frequencies, loss_db):
    """SDD21 of the trace of loss_db over that of SPEC_LOSS_DB at each frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    measured, wanted = trace_length(SPEC_LOSS_DB), trace_length(loss_db)
    ratio = np.empty(frequencies.size, dtype=complex)
    zero = frequencies == 0
    ratio[zero] = model_sdd21_dc(wanted) / model_sdd21_dc(measured)
    if np.any(~zero):
        ratio[~zero] = model_sdd21(frequencies[~zero], wanted) / model_sdd21(frequencies[~zero], measured)
    return ratio


@functools.lru_cache(maxsize=None)
def ratio_on_grid(size, dt, loss_db):
    """channel_ratio on the rfft grid of size samples, zero above BAND,
    less the delay it adds in whole dt, and that delay, s."""
    grid = np.fft.rfftfreq(size, dt)
    band = grid <= BAND
    ratio = np.zeros(grid.size, dtype=complex)
    ratio[band] = channel_ratio(grid[band], loss_db)

    # delay change, slope of the phase up to 5 GHz
    low = grid <= 5e9
    phase = np.unwrap(np.angle(ratio[low]))
    slope, _ = np.polyfit(2 * np.pi * grid[low], phase, 1)
    delay = int(np.round(-slope / dt)) * dt
    return ratio * np.exp(2j * np.pi * grid * delay), delay


def taper(pulse, width):
    """Pulse with raised-cosine ends, each width samples: a rise from its
    first sample that is not zero and a fall to its end."""
    window = np.ones(pulse.size)
    first = int(np.flatnonzero(pulse)[0])
    width = int(width)
    if pulse.size - first < 2 * width:
        raise ValueError(f"pulse: {pulse.size - first} samples after its start, fewer than two tapers")
    rise = 0.5 * (1 - np.cos(np.pi * np.arange(width) / width))
    window[:first] = 0
    window[first:first + width] = rise
    window[pulse.size - width:] = rise[::-1]
    return pulse * window


def with_loss(pulse, dt, ui, loss_db):
    """Pulse on a trace of loss_db at 5 GHz in place of the measured 14 dB one.

    The delay that the trace's length adds or takes away is taken out in
    whole dt, so the pulse keeps its place on its record; the model finds
    each boost code's phase itself. The record starts and ends in raised
    cosines of TAPER ui, since a shorter trace lifts the top of the band a
    thousandfold and with it the steps where the record is cut. It is
    padded by LEAD ui ahead and to four times its length in all, so that
    nothing wraps. ValueError where the pulse has not decayed to SETTLE
    of its peak in its last ui, or where the new pulse holds more than
    that outside its record.
    """
    pulse = np.asarray(pulse, dtype=float)
    peak = np.abs(pulse).max()
    last = int(round(ui / dt))
    if pulse.size <= last or peak == 0:
        raise ValueError(f"pulse: {pulse.size} samples, shorter than a ui or all zero")
    tail = np.abs(pulse[-last:]).max()
    if tail > SETTLE * peak:
        raise ValueError(f"pulse: {tail / peak:.1%} of its peak in its last ui; it has not decayed in its span")

    # padding
    lead = int(np.ceil(LEAD * ui / dt))
    size = 1 << int(np.ceil(np.log2(4 * (lead + pulse.size))))
    ratio, _ = ratio_on_grid(size, dt, loss_db)

    # trace swapped in the spectrum
    padded = np.zeros(size)
    padded[lead:lead + pulse.size] = taper(pulse, TAPER * last)
    response = np.fft.irfft(np.fft.rfft(padded) * ratio, size)
    kept = response[lead:lead + pulse.size]
    outside = np.concatenate((response[:lead], response[lead + pulse.size:]))
    if np.abs(outside).max() > SETTLE * np.abs(kept).max():
        raise ValueError(f"pulse at {loss_db:g} dB: {np.abs(outside).max() / np.abs(kept).max():.1%} "
                         "of its peak outside its record")
    return kept


def with_channel(blocks, loss_db):
    """Blocks on a trace of loss_db at 5 GHz; the measured ones at SPEC_LOSS_DB."""
    if not np.isfinite(loss_db) or loss_db <= 0:
        raise ValueError(f"loss: must be positive, got {loss_db}")
    if loss_db == SPEC_LOSS_DB:
        return blocks
    pulses = {code: with_loss(pulse, blocks.dt, blocks.ui, loss_db) for code, pulse in blocks.pulses.items()}
    return dataclasses.replace(blocks, pulses=pulses)


# ------------------------------------------------------------------
# One point
# ------------------------------------------------------------------

def judge(blocks):
    """Training on the model, then the model bench's figures at the codes.

    Error-free is the budget eye open at some phase (link.open_phases),
    where the model bench finds its eye centre; the budget eye is taken
    at that centre, or at the blocks' phase where there is none.
    """
    try:
        codes = train_on_model(blocks, seed=TRAINING_SEED)
    except TrainingError as error:
        return {"trained": 0, "passed": 0, "words": "", "boost": "", "h1": "", "budget_eye_mvppd": "",
                "timing_margin_ui": "", "error": f"logic error {error.error}: {error}"}
    edges = link.open_phases(blocks, codes["boost"], codes["trims"])
    shift = 0.0 if edges is None else link.centre_of(blocks, edges) - blocks.clock_phase
    eye = link.budget_eye(blocks, codes["boost"], codes["trims"], shift)
    return {"trained": 1, "passed": int(edges is not None), "words": codes["words"],
            "boost": codes["boost"], "h1": codes["h1"], "budget_eye_mvppd": f"{eye * 1e3:.2f}",
            "timing_margin_ui": f"{link.margin_of(blocks, edges):.4f}",
            "error": "" if edges is not None else "budget eye closed at every phase"}


# ------------------------------------------------------------------
# Search
# ------------------------------------------------------------------

@dataclasses.dataclass
class Limit:
    """Last passing value of a bisection and the step it was found to.

    found    the limit lies between value and value + step toward the failing end
    none     the passing end failed; value is None
    beyond   the failing end passed too; value is that end
    """

    value:  object
    step:   float
    state:  str


def bisect(passes, good, bad, steps=BISECTIONS):
    """Limit between good, which should pass, and bad, which should fail.

    Both ends are tried first, then `steps` halvings; passes(x) is called
    once for each value tried.
    """
    if steps < 1:
        raise ValueError(f"steps: at least one, got {steps}")
    if not passes(good):
        return Limit(None, abs(bad - good), "none")
    if passes(bad):
        return Limit(bad, 0.0, "beyond")
    for _ in range(steps):
        middle = 0.5 * (good + bad)
        if passes(middle):
            good = middle
        else:
            bad = middle
    return Limit(good, abs(bad - good), "found")


def run_corner(runs, corner):
    """Every point of one corner: rows in the order tried, limits and the CPU time."""
    start = time.process_time()
    measured = load_blocks(Path(runs) / corner / "blocks.json")
    rows, seen = [], {}

    def point(search, swing, loss):
        key = (round(swing, 9), round(loss, 9))
        if key not in seen:
            blocks = with_swing(with_channel(measured, loss), swing)
            row = {"corner": corner, "search": search, "swing_mvppd": f"{swing * 1e3:.2f}",
                   "loss_db": f"{loss:.2f}", **judge(blocks)}
            rows.append(row)
            seen[key] = row
            print(f"sensitivity: {corner} {swing * 1e3:.1f} mVppd {loss:.2f} dB: "
                  f"{'passes' if row['passed'] else 'fails'} {row['error']}", file=sys.stderr, flush=True)
        return seen[key]

    swing = bisect(lambda value: point("swing", value, SPEC_LOSS_DB)["passed"], *SWING_RANGE)
    loss = bisect(lambda value: point("loss", SPEC_SWING, value)["passed"], *LOSS_RANGE)
    low = [point("low", SPEC_SWING, value) for value in LOW_LOSSES]
    return {"corner": corner, "rows": rows, "swing": swing, "loss": loss, "low": low,
            "cpu_s": time.process_time() - start}


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def limit_text(limit, scale, unit, start):
    """A limit as the table gives it; start names the passing end of the range."""
    if limit.state == "none":
        return f"fails at {start}"
    if limit.state == "beyond":
        return f"past {limit.value * scale:g} {unit}"
    return f"{limit.value * scale:.1f} {unit}"


def table(results):
    """Short table of the limits and the shortest channel, one line a corner."""
    swing_step = abs(SWING_RANGE[0] - SWING_RANGE[1]) / 2 ** BISECTIONS * 1e3
    loss_step = abs(LOSS_RANGE[0] - LOSS_RANGE[1]) / 2 ** BISECTIONS
    shortest = min(LOW_LOSSES)
    lines = [f"Least far-end swing on the {SPEC_LOSS_DB:g} dB channel and most loss at 5 GHz at "
             f"{SPEC_SWING * 1e3:.0f} mVppd at which the logic trains the model to an error-free lane, "
             f"found to {swing_step:.1f} mVppd and {loss_step:.2f} dB, and the lane on a channel of "
             f"{shortest:g} dB at {SPEC_SWING * 1e3:.0f} mVppd.",
             "",
             f"{'corner':<10} {'least swing':>18} {'most loss':>14} | {shortest:g} dB: {'trained':>7} "
             f"{'error-free':>10} {'boost':>5} {'h1':>3} {'eye mV':>7} {'margin UI':>9} | "
             f"{'failed below ' + format(SPEC_LOSS_DB, 'g') + ' dB':<22} {'CPU s':>6}"]
    for result in results:
        point = next(row for row in result["low"] if float(row["loss_db"]) == shortest)
        failed = [f"{float(row['loss_db']):g}" for row in result["low"] if not row["passed"]]
        swing = limit_text(result["swing"], 1e3, "mVppd", f"{SWING_RANGE[0] * 1e3:g} mVppd")
        loss = limit_text(result["loss"], 1, "dB", f"{LOSS_RANGE[0]:g} dB")
        lines.append(
            f"{result['corner']:<10} {swing:>18} {loss:>14} | {'':{len(f'{shortest:g} dB:')}} "
            f"{'yes' if point['trained'] else 'no':>7} {'yes' if point['passed'] else 'no':>10} "
            f"{point['boost']!s:>5} {point['h1']!s:>3} {point['budget_eye_mvppd']!s:>7} "
            f"{point['timing_margin_ui']!s:>9} | {' '.join(failed) + ' dB' if failed else 'none':<22} "
            f"{result['cpu_s']:>6.0f}")
    return "\n".join(lines)


def write_points(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for result in results:
            writer.writerows(result["rows"])


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def corner_task(arguments):
    return run_corner(*arguments)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="least swing and most loss of the lane on the model")
    parser.add_argument("--runs", required=True, help="folder of the lane bench's corner folders")
    parser.add_argument("--out", required=True, help="output folder")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="corner, every one by default")
    parser.add_argument("-j", type=int, default=1, help="processes over corners")
    options = parser.parse_args(arguments)
    if options.j < 1:
        parser.error("-j: at least 1")
    corners = options.corner or list(CORNERS)
    wall = time.monotonic()

    # every input read before any training
    for corner in corners:
        try:
            load_blocks(Path(options.runs) / corner / "blocks.json")
        except ValueError as error:
            raise SystemExit(f"sensitivity: {error}") from None

    tasks = [(options.runs, corner) for corner in corners]
    if options.j == 1:
        results = [corner_task(task) for task in tasks]
    else:
        with multiprocessing.get_context("fork").Pool(min(options.j, len(tasks)), maxtasksperchild=1) as pool:
            results = pool.map(corner_task, tasks)

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    write_points(out / "points.csv", results)
    text = table(results)
    (out / "table.txt").write_text(f"blocks from {Path(options.runs).resolve()}\n\n{text}\n")
    print(f"blocks from {Path(options.runs).resolve()}")
    print(text)

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"points: {sum(len(result['rows']) for result in results)}, "
          f"CPU time: {cpu:.0f} s, wall time: {time.monotonic() - wall:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
