# ------------------------------------------------------------------
# lane.py: whole-lane testbench on transistors
# ------------------------------------------------------------------
"""Lane bench: block measurements, then the transistor lane with PRBS7.

Runs under `signoff` as a command bench. It reads the corner's model
header ($SIGNOFF_HEADER) and the leaf cells ($SIGNOFF_NETLIST), includes the
hand-written levels above them from spice/, and works in $SIGNOFF_DIR.
"""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockrun  # noqa: E402
from blockrun import BenchError  # noqa: E402
import decks  # noqa: E402
import devices  # noqa: E402
import instants  # noqa: E402
import lanemeasure as measure  # noqa: E402
import lanemodel  # noqa: E402
import offset  # noqa: E402
import pulses  # noqa: E402
import threshold  # noqa: E402
from model import link  # noqa: E402
from model.blocks import H1_CODES, Blocks  # noqa: E402

# ------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------

DATA_LOAD       = 10e-15      # logic input and wire, per data pin
SETUP           = 150e-12     # capture window before clk312 rises
HOLD            = 150e-12     # and after


# ------------------------------------------------------------------
# Lane deck
# ------------------------------------------------------------------


def lane_instance():
    ports = (["rx_p", "rx_n", "ck_p", "ck_n", "iref", "cal", "force", "force_sel0", "force_sel1"]
             + [f"boost{bit}" for bit in range(4)] + ["div_reset"] + [f"h{bit}" for bit in range(6)]
             + [f"t{index}_{bit}" for index in range(4) for bit in range(6)]
             + [f"data{bit}" for bit in range(32)] + ["clk312", "vcc", "vdd", "vtt", "0"])
    loads = [f"Cdata{bit} data{bit} 0 {DATA_LOAD:g}" for bit in range(32)]
    loads.append(f"Cclk312 clk312 0 {DATA_LOAD:g}")
    return "Xlane " + " ".join(ports) + " lane\n" + "\n".join(loads)


def lane_deck(settings, bits, phase, codes=None, circuit=None, options=("", "")):
    """Whole lane at codes (boost, h1, trims; the bench's fixed codes by
    default); circuit replaces the includes and the thermal nodesets where
    a stand-in is run. options holds the lines that follow the deck's own
    options and an option command for the transient after its first
    picosecond (empty to run on as it started)."""
    codes = codes or {"boost": decks.BOOST, "h1": decks.H1_CODE, "trims": decks.TRIMS}
    start, after = options
    stop = decks.TX_START + len(bits) * decks.UNIT_INTERVAL
    vectors = " ".join(decks.LANE_VECTORS)
    line, run = decks.transient(stop, after)
    return "\n".join([
        *lane_circuit(settings, bits, phase, codes, circuit),
        blockrun.OPTIONS,
        start,
        line,
        ".control",
        "set num_threads=1",
        f"save {vectors}",
        *run,
        f"linearize {vectors}",
        f"wrdata lane.dat {vectors}",
        ".endc",
        ".end",
        "",
    ])


def lane_circuit(settings, bits, phase, codes, circuit=None):
    """Lines of the lane deck up to its options."""
    nodesets = "" if circuit else decks.start_up(settings, lane_instance(), decks.LANE_LEVELS)
    return [
        "* lane: PRBS7 through pads and channel",
        circuit or decks.includes(settings, decks.LANE_LEVELS, channel=True),
        decks.supplies(settings),
        decks.transmitter(settings, bits),
        decks.clock(settings, phase),
        decks.code_sources(settings, codes["boost"], codes["h1"], codes["trims"], release=decks.RELEASE,
                           start=(decks.BOOST, decks.H1_CODE, decks.TRIMS)),
        lane_instance(),
        nodesets,
    ]


# The lane's decks run at reltol 1e-3 with a current tolerance of 10 nA
# and, where one does not run through, at 1e-4. With 0.1 nA and 1 uV the
# whole lane at slow found no operating point at 1e-3 from any start tried
# and ran at 1e-4 throughout, about three times the cost. At 1 nA and
# 10 uV it converged at every corner, but the typical lane stopped 10.4 ns
# in at a CTLE input transistor; at 10 nA it ran through at all four
# corners with the bits of the runs at 1e-4 and the CTLE's output within
# 0.7 mV of theirs (design failures, section 20). Each entry holds the
# deck's options and the command given at the pause.
LOOSE           = ".options abstol=1e-8"
LANE_SOLVERS    = (("plain", (LOOSE, "")), ("tight", (blockrun.TIGHT, "")))


def lane_op_deck(settings, bits, phase, codes, options=""):
    """The lane deck's operating point alone, written as an ASCII raw file,
    from which the device voltages are read; options follow the deck's
    own."""
    return "\n".join([
        *lane_circuit(settings, bits, phase, codes),
        blockrun.OPTIONS,
        options,
        ".control",
        "set num_threads=1",
        "op",
        "set filetype=ascii",
        "write lane_op.raw",
        ".endc",
        ".end",
        "",
    ])


def read_operating_point(path):
    """Node voltages of an ASCII raw file of one operating point, by name."""
    try:
        return devices.read_voltages(path)
    except ValueError as error:
        raise SystemExit(f"lane: {error}") from None


# ------------------------------------------------------------------
# Eye at the selected comparator
# ------------------------------------------------------------------


def lane_eye(time, waves, bits, thresholds, sampled, start, stop, with_symbols=False):
    """Eye height at the selected comparator's input, volts.

    Each half is sampled at its own comparators' instants after its pin
    crossings. The sent bit of each sample comes from the delay that best
    matches the samples' signs, and the previous sent bit selects the
    comparator and so the threshold. With with_symbols, the indices into bits
    of the samples' sent bits are returned too.
    """
    ctle = waves["v(xlane.ctle_p)"] - waves["v(xlane.ctle_n)"]
    pins = waves["v(ck_p)"] - waves["v(ck_n)"]
    samples = []
    for half, rising in (("even", False), ("odd", True)):
        for edge in decks.crossings(time, pins, 0.0, rising):
            if start <= edge <= stop:
                samples.append((edge, half))
    samples.sort()
    if len(samples) < 16:
        raise SystemExit(f"lane: {len(samples)} eye samples")

    values = {}
    for sign in ("plus", "minus"):
        values[sign] = np.array([np.interp(edge + sampled[f"{half}_{sign}"], time, ctle)
                                 for edge, half in samples])
    signs = np.where(0.5 * (values["plus"] + values["minus"]) > 0, 1, -1)

    symbols = 2 * bits.astype(int) - 1
    count = len(samples)
    scores = [np.sum(symbols[delay:delay + count] == signs)
              for delay in range(1, bits.size - count)]
    delay = 1 + int(np.argmax(scores))
    sent = bits[delay:delay + count]
    previous = bits[delay - 1:delay - 1 + count]

    chosen = np.array([values["plus"][i] if previous[i] else values["minus"][i] for i in range(count)])
    chosen_threshold = np.array([thresholds[f"{samples[i][1]}_{'plus' if previous[i] else 'minus'}"]
                                 for i in range(count)])
    eye = measure.eye_height(chosen, chosen_threshold, sent)
    if with_symbols:
        return eye, np.arange(delay, delay + count)
    return eye


EYE_SCAN        = np.arange(-50e-12, 52e-12, 2e-12)


def eye_centre(time, waves, bits, thresholds, sampled, start, stop):
    """Shift of every sampling instant that would give the tallest eye.

    It is the difference between the clock phase the bench set and the
    eye centre; the widest run of shifts within 1 mV of the tallest eye is
    taken at its middle, so that a flat top does not pick one edge.
    """
    heights = []
    for shift in EYE_SCAN:
        moved = {name: instant + shift for name, instant in sampled.items()}
        heights.append(lane_eye(time, waves, bits, thresholds, moved, start, stop))
    heights = np.array(heights)
    near = heights >= heights.max() - 1e-3
    best, run, first = (0, 0), 0, 0
    for index, inside in enumerate(near):
        run = run + 1 if inside else 0
        if run == 1:
            first = index
        if run > best[1] - best[0]:
            best = (first, index + 1)
    return float(0.5 * (EYE_SCAN[best[0]] + EYE_SCAN[best[1] - 1]))


# ------------------------------------------------------------------
# Blocks for the model
# ------------------------------------------------------------------


def threshold_table(settings):
    """Threshold of each comparator at every h1 code, volts at its input,
    (4, 64), and each comparator's half-gap, V, (4,).

    The threshold bench's method: static thresholds from DC points with
    the clock held, moved by the shift that a clocked run finds at codes
    0 and 63, where it ramps both ways; the threshold is the centre of
    the two flips. The half-gap is half the distance between them, the
    larger of the two codes.
    """
    try:
        ends = threshold.static_ends(settings)
        static = threshold.static_thresholds(settings, ends)
        clocked, _ = threshold.clocked_thresholds(settings, static, memory=False)
        moved = threshold.carried_shift(static, clocked)
    except BenchError as error:
        raise SystemExit(f"lane: threshold table: {error}") from None
    return np.array([moved[name] for name in decks.ORDER]), half_gaps(clocked)


def half_gaps(clocked):
    """Each comparator's half-gap, V, from the clocked thresholds
    {(name, code): (centre, half-gap)}: the larger of codes 0 and 63.

    A comparator without both codes, or whose falling flip lies above its
    rising one at both, is refused: the model carries no such memory.
    """
    gaps = []
    for name in decks.ORDER:
        found = [clocked.get((name, code)) for code in (0, H1_CODES - 1)]
        if any(item is None for item in found):
            raise SystemExit(f"lane: threshold table: no clocked flips of {name} at codes 0 and "
                             f"{H1_CODES - 1}")
        both = [float(gap) for _, gap in found]
        if not np.all(np.isfinite(both)) or max(both) < 0:
            raise SystemExit(f"lane: threshold table: half-gaps of {name} are "
                             f"{both[0] * 1e3:.3f} and {both[1] * 1e3:.3f} mV")
        gaps.append(max(both))
    return np.array(gaps)


def measure_blocks(settings):
    """Every block figure the link model takes, measured at this corner.

    Pulses from AC sweeps; each comparator's threshold at every h1 code,
    its trim steps and the CTLE's offset at every boost code with cal on,
    by the threshold and offset benches' methods; the sampling instants
    from the step deck at the bench's phase.
    """
    responses, composition = pulses.measure_pulses(settings)
    table, gaps = threshold_table(settings)
    try:
        trim_steps, ctle_offsets = offset.trim_table(settings)
    except ValueError as error:
        raise SystemExit(f"lane: trim table: {error}") from None
    at_code = {name: table[index][decks.H1_CODE] for index, name in enumerate(decks.ORDER)}
    sampled = instants.measure_instants(settings, decks.CLOCK_PHASE, at_code)
    # Each comparator's threshold at h1 code 0 is its offset, taken apart
    # so that calibration on the model leaves a residual near zero and the
    # budget's DAC gain term compares the DACs alone.
    table = np.asarray(table, dtype=float)
    blocks = Blocks(
        ui=decks.UNIT_INTERVAL, dt=pulses.PULSE_STEP, pulses=responses,
        thresholds=table - table[:, :1], trim_steps=np.array(trim_steps),
        offsets=-table[:, 0], ctle_offsets=np.asarray(ctle_offsets),
        instants=np.array([sampled[name] for name in decks.ORDER]),
        clock_phase=decks.CLOCK_PHASE + decks.CLOCK_EDGE / 2, half_gaps=gaps)
    return blocks, composition


def bench_phase(centre):
    """Bench clock phase at the model's eye centre.

    The model's centre is a rising clock crossing at the pins on the
    pulses' axis, which already carries each comparator's sampling delay;
    the bench's phase is the PULSE delay before that crossing, folded into
    one clock period.
    """
    return float((centre - decks.CLOCK_EDGE / 2) % (2 * decks.UNIT_INTERVAL))


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------


def in_use(blocks, codes):
    """Each comparator's threshold at every h1 code with its offset and its
    trained trim taken in, V, (4, 64)."""
    trims = np.asarray(codes["trims"], dtype=int)
    shift = blocks.offsets + blocks.trim_steps[np.arange(len(decks.ORDER)), trims]
    return blocks.thresholds - shift[:, None]


def trained_thresholds(blocks, codes):
    """Each comparator's threshold at the trained h1 code and trim, V."""
    table = in_use(blocks, codes)
    return {name: float(table[k, codes["h1"]]) for k, name in enumerate(decks.ORDER)}


def lane_blocks(blocks, codes, phase):
    """Blocks for the agreement eye at the lane's own codes and phase.

    The agreement eye reads the pulses, the sampling instants and each
    comparator's threshold at the lane's h1 code, nothing else; the table
    holds the thresholds in use, offsets and trims taken in. The trim
    steps, which it does not read, are the measured ones.
    """
    return Blocks(ui=decks.UNIT_INTERVAL, dt=blocks.dt, pulses=blocks.pulses, thresholds=in_use(blocks, codes),
                  trim_steps=np.asarray(blocks.trim_steps), offsets=np.zeros(4),
                  ctle_offsets=np.asarray(blocks.ctle_offsets), instants=np.asarray(blocks.instants),
                  clock_phase=phase + decks.CLOCK_EDGE / 2)


def run_model(settings):
    """Blocks at every code, bring-up and training of the logic on the
    model; prints the model's figures and returns blocks, codes and phase,
    or None for codes and phase where the logic ended in an error."""
    folder = settings["folder"]
    blocks, composition = measure_blocks(settings)
    (folder / "blocks.json").write_text(blocks.to_json())
    print(f"pulse_composition_pct = {composition * 100:.3f}")
    try:
        codes = lanemodel.train_on_model(blocks)
    except lanemodel.TrainingError as error:
        # The lane did not train: a figure of the lane, not a bench fault.
        print(f"lane: {error}", file=sys.stderr)
        print("training_done = 0")
        print(f"logic_error = {error.error}")
        return blocks, None, None
    print("training_done = 1")
    print(f"training_words = {codes['words']}")
    print(f"boost = {codes['boost']}")
    print(f"h1_code = {codes['h1']}")
    for name, trim in zip(decks.ORDER, codes["trims"]):
        print(f"trim_{name} = {trim}")
    for index, name in enumerate(decks.ORDER):
        print(f"sampling_delay_{name}_ps = {blocks.instants[index] * 1e12:.2f}")
        print(f"raw_offset_{name}_mv = {blocks.offsets[index] * 1e3:.3f}")
    edges = link.open_phases(blocks, codes["boost"], codes["trims"])
    print(f"timing_margin_ui = {link.margin_of(blocks, edges):.4f}")
    # An eye still open at an end of the phase scan has its margin printed
    # as the part inside the scan, at most one UI: a lower bound.
    print(f"phase_scan_ends_open = {0 if edges is None else edges.ends_open}")
    if edges is None:
        # Trained on a code whose eye never opens: a figure of the lane.
        print("lane: budget eye closed at every phase: no centre", file=sys.stderr)
        print("eye_centre_found = 0")
        print(f"budget_eye_mv = {link.budget_eye(blocks, codes['boost'], codes['trims']) * 1e3:.2f}")
        return blocks, None, None
    centre = link.centre_of(blocks, edges)
    phase = bench_phase(centre)
    (folder / "training.json").write_text(json.dumps({**codes, "phase": phase}))
    shift = centre - blocks.clock_phase
    print("eye_centre_found = 1")
    print(f"clock_phase_ps = {phase * 1e12:.2f}")
    print(f"eye_centre_shift_ps = {shift * 1e12:.2f}")
    print(f"budget_eye_mv = {link.budget_eye(blocks, codes['boost'], codes['trims'], shift) * 1e3:.2f}")
    return blocks, codes, phase


def run_lane(settings):
    """Transistor lane at the codes and phase trained on the model; prints
    its figures after the model's."""
    folder = settings["folder"]
    blocks, codes, phase = run_model(settings)
    if codes is None:
        # Training's figures and the logic's error are already printed;
        # the lane's rows then fail on their missing figures.
        print("lane: no trained codes, so no transistor lane", file=sys.stderr)
        return

    bits = measure.prbs7(decks.BITS_SENT, decks.PRBS_SEED)
    before = blockrun.child_seconds()
    blockrun.run_tries(folder, "lane_op", lambda tried: lane_op_deck(settings, bits, phase, codes, tried[0]),
                       LANE_SOLVERS, blockrun.run_resumable)
    blockrun.run_tries(folder, "lane", lambda options: lane_deck(settings, bits, phase, codes, options=options),
                       LANE_SOLVERS, blockrun.run_resumable)
    lane_seconds = blockrun.child_seconds() - before
    lane_figures(settings, blocks, codes, phase)
    device_figures(settings)
    print(f"bits_simulated = {bits.size}")
    print(f"lane_cpu_s = {lane_seconds:.1f}")
    print(f"lane_cpu_s_per_bit = {lane_seconds / bits.size:.2f}")


# ------------------------------------------------------------------
# Device voltages
# ------------------------------------------------------------------


def device_figures(settings):
    """Worst device voltages at lane_op (div_reset held, force off), from
    the run folder. The offset bench prints them with force on."""
    folder = settings["folder"]
    texts = decks.library_texts(settings, decks.LANE_LEVELS)
    body = lane_instance()
    try:
        lines = devices.report(folder / "lane_op.raw", body, texts, prefix="reset_")
    except ValueError as error:
        raise SystemExit(f"lane: device voltages: {error}") from None
    print("\n".join(lines))


def run_devices(settings):
    """The lane deck's operating points alone, at the block decks' codes
    and phase, and their device voltages."""
    codes = {"boost": decks.BOOST, "h1": decks.H1_CODE, "trims": decks.TRIMS}
    bits = measure.prbs7(decks.BITS_SENT, decks.PRBS_SEED)
    blockrun.run_tries(settings["folder"], "lane_op",
                       lambda tried: lane_op_deck(settings, bits, decks.CLOCK_PHASE, codes, tried[0]), LANE_SOLVERS,
                       blockrun.run_resumable)
    device_figures(settings)


def lane_figures(settings, blocks, codes, phase):
    """Figures of the lane deck's run in the folder, at the trained codes
    and phase: bit errors, eye, the model's agreement eye, energy."""
    folder = settings["folder"]
    bits = measure.prbs7(decks.BITS_SENT, decks.PRBS_SEED)
    thresholds = trained_thresholds(blocks, codes)
    sampled = {name: float(blocks.instants[k]) for k, name in enumerate(decks.ORDER)}
    time, waves = measure.read_wrdata(folder / "lane.dat", decks.LANE_VECTORS)

    words, unstable = measure.sample_words(
        time, np.array([waves[f"v(data{bit})"] for bit in range(32)]),
        waves["v(clk312)"], settings["vdd"], SETUP, HOLD)
    errors, compared, latency = measure.compare_bits(bits, words, unstable, decks.SKIP_WORDS)

    edges = measure.rising_edges(time, waves["v(clk312)"], settings["vdd"] / 2)
    start, stop = edges[decks.SKIP_WORDS - 1], edges[-1]
    energy = measure.energy_per_bit(
        time, [waves["i(vvcc)"], waves["i(vvdd)"]], [settings["vcc"], settings["vdd"]],
        start, stop, 1 / decks.UNIT_INTERVAL)
    termination = measure.mean_power(time, waves["i(vvtt)"], settings["vcc"], start, stop)
    eye, symbols = lane_eye(time, waves, bits, thresholds, sampled, start, stop, with_symbols=True)
    centre = eye_centre(time, waves, bits, thresholds, sampled, start, stop)

    # agreement eye over the same bits, codes and instants
    agreement = lane_blocks(blocks, codes, phase)
    (folder / "agreement.json").write_text(agreement.to_json())
    model_eye = link.agreement_eye(agreement, bits, codes["boost"], codes["h1"], symbols=symbols)

    print(f"bit_errors = {errors}")
    print(f"bits_compared = {compared}")
    print(f"eye_height_mv = {eye * 1e3:.2f}")
    print(f"model_eye_mv = {model_eye * 1e3:.2f}")
    print(f"model_eye_error_pct = {abs(model_eye - eye) / abs(eye) * 100:.2f}")
    print(f"energy_pj_bit = {energy * 1e12:.3f}")
    print(f"vtt_power_mw = {termination * 1e3:.3f}")
    print(f"latency_bits = {latency}")
    print(f"eye_centre_offset_ps = {centre * 1e12:.1f}")
    for name in decks.ORDER:
        print(f"threshold_{name}_mv = {thresholds[name] * 1e3:.2f}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "lane"
    if mode not in ("model", "lane", "devices"):
        raise SystemExit(f"lane: mode {mode} is none of model, lane and devices")
    try:
        settings = blockrun.corner(kit=False)
        settings["folder"].mkdir(parents=True, exist_ok=True)
        blockrun.write_spiceinit(settings["folder"])
        if mode == "model":
            run_model(settings)
        elif mode == "devices":
            run_devices(settings)
        else:
            run_lane(settings)
    except BenchError as error:
        raise SystemExit(f"lane: {error}") from None
    print(f"cpu_s = {blockrun.child_seconds():.1f}")


if __name__ == "__main__":
    main()
