# ------------------------------------------------------------------
# lane.py: whole-lane testbench on transistors
# ------------------------------------------------------------------
"""Lane bench: block measurements, then the transistor lane with PRBS7.

Runs under `signoff` as a command bench. It reads the corner's model
header ($SIGNOFF_HEADER) and the leaf cells ($SIGNOFF_NETLIST), includes the
hand-written levels above them from spice/, and works in $SIGNOFF_DIR.
"""

import dataclasses
import json
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockrun  # noqa: E402
import devices  # noqa: E402
import lanemeasure as measure  # noqa: E402
import lanemodel  # noqa: E402
import netlist  # noqa: E402
from model import link  # noqa: E402
from model.blocks import H1_CODES, Blocks  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------

UNIT_INTERVAL   = 100e-12     # 10 Gb/s
EDGE            = 25e-12      # transmitter edges, 0 to 100 %
TX_SWING        = 1.6         # emf, Vppd behind 50 ohm per side; the model's symbol is half
TX_PAD          = 200e-15     # far-end pad, per side
PRBS_SEED       = 0x7F
# The deck stops 0.6 ns after the seventh clk312 edge (23.0 ns at typical
# on a 3 dB channel), whose word is the fourth compared: 128 bits from
# sent bit 53 on. Bits sent after that never reach a compared word.
BITS_SENT       = 232         # bits in the lane deck
TX_START        = 0.4e-9      # bit 0 ends here
START_UP        = 2e-9        # block benches start, whole clock periods after TX_START
CLOCK_SWING     = 0.8         # Vpp per side behind 50 ohm
CLOCK_EDGE      = 25e-12      # 20 to 80 % about 15 ps
DATA_LOAD       = 10e-15      # logic input and wire, per data pin
SETUP           = 150e-12     # capture window before clk312 rises
HOLD            = 150e-12     # and after
SKIP_WORDS      = 3           # channel flight (3.2 ns), divider start and pipeline fill
RELEASE         = 0.1e-9      # div_reset falls, as the sequencer would release it
CODE_STEP       = 20e-12      # trained codes step in, from the operating point's
CODE_EDGE       = 50e-12
STEP_LIMIT      = 5e-12       # transient step ceiling

# Trapezoidal integration in every deck: with gear at reltol 1e-3 the HBT
# followers of the clock receiver and the CTLE stopped on a too small
# timestep at fast, slow_cold and at vcc 2.325 V, where trap runs through.
# The tolerances are the block benches' (benches/blockrun.py).
OPTIONS         = blockrun.OPTIONS

# Codes and phase of the block decks: the step deck that measures the
# sampling instants, the pulse sweeps, and the lane deck's operating
# point, which converged with them at every corner. The lane deck steps
# to the codes trained on the model before div_reset releases; with the
# trained codes at its operating point it found none at slow.
BOOST           = 10
H1_CODE         = 16
TRIMS           = (32, 32, 32, 32)
CLOCK_PHASE     = 60e-12      # ck_p rising edge after a transmitter bit edge

# ------------------------------------------------------------------
# Corner and run folder
# ------------------------------------------------------------------


def corner():
    """Corner settings from signoff's environment."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"lane: not run by signoff, missing {' '.join(missing)}")
    return {
        "header":  Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder":  Path(os.environ["SIGNOFF_DIR"]),
        "vdd":     float(os.environ["SIGNOFF_VDD"]),
        "vcc":     float(os.environ["SIGNOFF_VCC"]),
        "name":    os.environ.get("SIGNOFF_CORNER", "unnamed"),
    }


def write_spiceinit(folder):
    """OSDI models of the kit, loaded before the deck is read."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    for model in models:
        if not (kit / model).is_file():
            raise SystemExit(f"lane: kit model {kit / model} missing")
    lines = ["set num_threads=1"] + [f"osdi '{kit / model}'" for model in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def child_seconds():
    """CPU seconds of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def paused(lines):
    """Log lines less each interruption that a stop condition asked for
    (a deck's pause, which resume ends)."""
    kept, asked = [], False
    for line in lines:
        low = line.lower()
        if "condition met: stop" in low:
            asked = True
        elif asked and "simulation interrupted" in low:
            asked = False
            continue
        kept.append(line)
    return kept


def run_ngspice(folder, name, deck):
    """Run one deck in batch mode; any ngspice error stops the bench."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    fatal = [line for line in paused(text.splitlines())
             if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
             or "timestep too small" in line.lower()]
    if result.returncode != 0 or fatal:
        raise SystemExit(f"lane: ngspice failed on {name} (exit {result.returncode}): "
                         + "; ".join(fatal[:3]) + f", see {log}")
    return text


def run_tries(folder, name, deck_of, solvers, run=None):
    """A deck with each (label, options) of solvers in turn until one runs
    through; every log is kept, the first try's as name.log and the others'
    as name_label.log. deck_of(options) gives the deck; run(folder, name,
    deck) runs it, run_ngspice by default."""
    run = run or run_ngspice
    for number, (label, options) in enumerate(solvers):
        tried = name if number == 0 else f"{name}_{label}"
        try:
            return run(folder, tried, deck_of(options))
        except SystemExit:
            if number == len(solvers) - 1:
                raise
            print(f"lane: {tried} did not run through; {tried}.log holds why; "
                  f"next with {solvers[number + 1][0]}", file=sys.stderr)


# Options tried in turn where a deck can fail to run through: first as it
# stands; then direct Newton first, which converged where gmin stepping met
# a NaN in an HBT's thermal limiter; then reltol 1e-4, which ran through
# where the transient or its operating point stopped on a too small
# timestep at the CTLE's cascode follower.
NOOPITER        = ".options noopiter"
TIGHT           = blockrun.TIGHT

# A transient that solves its operating point at one reltol and runs at
# another pauses at its first picosecond and resumes with the option
# changed. ngspice takes an option given while paused into a run started
# by run (a .tran line), and ignores it in one started by the tran
# command.
PAUSE           = 1e-12       # transient time of the pause
RELAXED         = "option reltol=1e-3"


# ------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------


def levels(lane=True):
    names = ["slicer", "dfe_half", "input_stage", "front_end", "cml_div2", "cml_demux", "first_demux"]
    if lane:
        names += ["tspc_div2", "tspc_demux", "lane"]
    return [ROOT / "spice" / (name + ".spice") for name in names]


def includes(settings, lane=True):
    """Models, leaf cells and the levels above them."""
    lines = [f'.include "{settings["header"]}"', f'.include "{settings["netlist"]}"']
    lines += [f'.include "{path}"' for path in levels(lane)]
    if lane:
        lines.append(f'.include "{channel_netlist()}"')
    return "\n".join(lines)


def channel_netlist():
    """The channel's netlist: channel/channel.spice, or the one that
    CHANNEL_NETLIST names for a run on another loss outside sign-off."""
    return Path(os.environ.get("CHANNEL_NETLIST", ROOT / "channel" / "channel.spice")).resolve()


def start_up(settings, body, lane=True):
    """Nodesets of every HBT thermal node below the deck's instances."""
    texts = [settings["netlist"].read_text()] + [path.read_text() for path in levels(lane)]
    return netlist.thermal_nodesets(body, texts)


def code_levels(boost, h1, trims):
    """Level, 0 or 1, of every code pin."""
    levels = {}
    for bit in range(4):
        levels[f"boost{bit}"] = (boost >> bit) & 1
    for bit in range(6):
        levels[f"h{bit}"] = (h1 >> bit) & 1
    for index, trim in enumerate(trims):
        for bit in range(6):
            levels[f"t{index}_{bit}"] = (trim >> bit) & 1
    return levels


def code_sources(settings, boost, h1, trims, cal=0, force=0, force_select=(0, 0), release=None,
                 start=None):
    """Code levels from the bench, as the logic would hold them.

    div_reset may move: given a release time it holds every divider until
    then and falls in 50 ps; without one it stays low. The front-end decks
    hold their clock still, and there the divider is only a load. Given
    start, codes (boost, h1, trims) whose operating point converges, the
    codes sit there at the operating point and step to their own at
    CODE_STEP, while div_reset still holds the dividers.
    """
    vdd = settings["vdd"]
    levels = code_levels(boost, h1, trims)
    initial = code_levels(*start) if start is not None else levels
    lines = []
    for name, level in levels.items():
        if initial[name] == level:
            lines.append(f"V{name} {name} 0 {vdd * level:g}")
        else:
            lines.append(f"V{name} {name} 0 PWL(0 {vdd * initial[name]:g} {CODE_STEP:g} {vdd * initial[name]:g} "
                         f"{CODE_STEP + CODE_EDGE:g} {vdd * level:g})")
    extra = {"cal": cal, "force": force, "force_sel0": force_select[0], "force_sel1": force_select[1]}
    lines += [f"V{name} {name} 0 {vdd * level:g}" for name, level in extra.items()]
    if release is None:
        lines.append("Vdiv_reset div_reset 0 0")
    else:
        lines.append(f"Vdiv_reset div_reset 0 PWL(0 {vdd:g} {release:g} {vdd:g} {release + 50e-12:g} 0)")
    return "\n".join(lines)


def supplies(settings):
    return "\n".join([
        f"Vvcc vcc 0 {settings['vcc']:g}",
        f"Vvdd vdd 0 {settings['vdd']:g}",
        f"Vvtt vtt 0 {settings['vcc']:g}",
        f"Vref_supply iref_supply 0 {settings['vcc']:g}",
        "Iref iref_supply iref 100u",
    ])


def transmitter(settings, bits):
    """PRBS7 through 50 ohm per side and the far-end pad."""
    common = settings["vcc"] - 0.4
    half = TX_SWING / 4
    plus = measure.transmitter_pwl(bits, UNIT_INTERVAL, EDGE, common + half, common - half, TX_START)
    minus = measure.transmitter_pwl(bits, UNIT_INTERVAL, EDGE, common - half, common + half, TX_START)
    return "\n".join([
        f"Vtx_p tx_emf_p 0 {measure.pwl_text(plus)}",
        f"Vtx_n tx_emf_n 0 {measure.pwl_text(minus)}",
        "Rtx_p tx_emf_p tx_p 50",
        "Rtx_n tx_emf_n tx_n 50",
        f"Ctx_p tx_p 0 {TX_PAD:g}",
        f"Ctx_n tx_n 0 {TX_PAD:g}",
        "Xchannel tx_p tx_n rx_p rx_n channel",
    ])


def clock(settings, phase, inverted=False):
    """5 GHz differential clock through 50 ohm per side, real edges; ck_p
    starts low, or high where inverted, which moves every edge by half a
    period."""
    common = settings["vcc"] - 0.2
    half = CLOCK_SWING / 2 * (-1 if inverted else 1)
    period = 2 * UNIT_INTERVAL
    width = UNIT_INTERVAL - CLOCK_EDGE
    delay = TX_START + phase
    return "\n".join([
        f"Vck_p ck_emf_p 0 PULSE({common - half:g} {common + half:g} {delay:g} "
        f"{CLOCK_EDGE:g} {CLOCK_EDGE:g} {width:g} {period:g})",
        f"Vck_n ck_emf_n 0 PULSE({common + half:g} {common - half:g} {delay:g} "
        f"{CLOCK_EDGE:g} {CLOCK_EDGE:g} {width:g} {period:g})",
        "Rck_p ck_emf_p ck_p 50",
        "Rck_n ck_emf_n ck_n 50",
    ])


def lane_instance():
    ports = (["rx_p", "rx_n", "ck_p", "ck_n", "iref", "cal", "force", "force_sel0", "force_sel1"]
             + [f"boost{bit}" for bit in range(4)] + ["div_reset"] + [f"h{bit}" for bit in range(6)]
             + [f"t{index}_{bit}" for index in range(4) for bit in range(6)]
             + [f"data{bit}" for bit in range(32)] + ["clk312", "vcc", "vdd", "vtt", "0"])
    loads = [f"Cdata{bit} data{bit} 0 {DATA_LOAD:g}" for bit in range(32)]
    loads.append(f"Cclk312 clk312 0 {DATA_LOAD:g}")
    return "Xlane " + " ".join(ports) + " lane\n" + "\n".join(loads)


# ------------------------------------------------------------------
# Lane deck
# ------------------------------------------------------------------

LANE_VECTORS = ([f"v(data{bit})" for bit in range(32)]
                + ["v(clk312)", "v(ck_p)", "v(ck_n)", "v(xlane.ctle_p)", "v(xlane.ctle_n)",
                   "i(vvcc)", "i(vvdd)", "i(vvtt)"])


def lane_deck(settings, bits, phase, codes=None, circuit=None, options=("", "")):
    """Whole lane at codes (boost, h1, trims; the bench's fixed codes by
    default); circuit replaces the includes and the thermal nodesets where
    a stand-in is run. options holds the lines that follow the deck's own
    options and an option command for the transient after its first
    picosecond (empty to run on as it started)."""
    codes = codes or {"boost": BOOST, "h1": H1_CODE, "trims": TRIMS}
    start, after = options
    stop = TX_START + len(bits) * UNIT_INTERVAL
    vectors = " ".join(LANE_VECTORS)
    line, run = transient(stop, after)
    return "\n".join([
        *lane_circuit(settings, bits, phase, codes, circuit),
        OPTIONS,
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


def transient(stop, after="", pause=PAUSE):
    """The .tran line of a deck to stop, and the control lines that run it.
    Given after, an option command, the run pauses at pause and resumes
    with that option in force."""
    line = f".tran 1p {stop:g} 0 {STEP_LIMIT:g}"
    if not after:
        return line, ["run"]
    return line, [f"stop when time > {pause:g}", "run", "delete all", after, "resume"]


def lane_circuit(settings, bits, phase, codes, circuit=None):
    """Lines of the lane deck up to its options."""
    nodesets = "" if circuit else start_up(settings, lane_instance())
    return [
        "* lane: PRBS7 through pads and channel",
        circuit or includes(settings),
        supplies(settings),
        transmitter(settings, bits),
        clock(settings, phase),
        code_sources(settings, codes["boost"], codes["h1"], codes["trims"], release=RELEASE,
                     start=(BOOST, H1_CODE, TRIMS)),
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
LANE_SOLVERS    = (("plain", (LOOSE, "")), ("tight", (TIGHT, "")))


def lane_op_deck(settings, bits, phase, codes, options=""):
    """The lane deck's operating point alone, written as an ASCII raw file,
    from which the device voltages are read; options follow the deck's
    own."""
    return "\n".join([
        *lane_circuit(settings, bits, phase, codes),
        OPTIONS,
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
# Front end alone
# ------------------------------------------------------------------

# Comparator outputs inside the lane, and which clock edge each samples on.
COMPARATORS = {
    "even_plus":  {"half": "even", "edge": "falling"},
    "even_minus": {"half": "even", "edge": "falling"},
    "odd_plus":   {"half": "odd",  "edge": "rising"},
    "odd_minus":  {"half": "odd",  "edge": "rising"},
}


def comparator_output(name):
    """Output nets of a comparator inside its dfe_half instance."""
    half, sign = name.split("_")
    return f"v(xfront.x{half}.{sign}_p)", f"v(xfront.x{half}.{sign}_n)"


def input_stage():
    """Bias, term and CTLE of the lane, driving ctle_p and ctle_n."""
    return ("Xinput    rx_p rx_n iref cal boost0 boost1 boost2 boost3 ctle_p ctle_n"
            " nbias vcc vdd vtt 0 input_stage")


def front_end(loads=True):
    """The lane's front end, and with loads its first demux level, which
    loads the clock and the DFE latches' outputs as in the lane."""
    h = " ".join(f"h{bit}" for bit in range(6))
    trims = " ".join(f"t{index}_{bit}" for index in range(4) for bit in range(6))
    lines = [
        "Xfront    rx_p rx_n ck_p ck_n iref cal force force_sel0 force_sel1 boost0 boost1 boost2 boost3",
        f"+         {h} {trims}",
        "+         ctle_p ctle_n clk_p clk_n even_p even_n odd_p odd_n nbias vcc vdd vtt 0 front_end",
    ]
    if loads:
        lines += [
            "Xfirst    clk_p clk_n div_reset even_p even_n odd_p odd_n s4_0_p s4_0_n s4_1_p s4_1_n",
            "+         s4_2_p s4_2_n s4_3_p s4_3_n c25s_p c25s_n nbias vcc 0 first_demux",
        ]
    return "\n".join(lines)


# ------------------------------------------------------------------
# Sampling instants
# ------------------------------------------------------------------

# The drawn comparator at slow and slow_cold needs its data step more
# than 28 ps before the clock crossing at the pins, past the schematic's
# sweep, so the sweep starts at -52 ps.
STEP_OFFSETS    = np.arange(-52e-12, 32e-12, 4e-12)
BLOCK           = 4 * UNIT_INTERVAL


def step_pattern(settings, phase):
    """Data steps swept across the sampling edges.

    In block j the pad steps up at the j-th offset after a falling clock
    crossing, where the even comparators sample, and down by the same
    offset after the next rising crossing, where the odd ones do. Returns
    both sides' PWL points, the nominal falling crossings and the stop time.
    """
    half_swing = TX_SWING / 4
    common = settings["vcc"] - 0.4
    first_falling = START_UP + phase + CLOCK_EDGE / 2 + UNIT_INTERVAL
    times, levels, edges = [0.0], [-1.0], []
    for block, offset in enumerate(STEP_OFFSETS):
        edge = first_falling + (block + 2) * BLOCK
        up = edge + offset
        down = up + UNIT_INTERVAL
        times += [up - EDGE / 2, up + EDGE / 2, down - EDGE / 2, down + EDGE / 2]
        levels += [-1.0, 1.0, 1.0, -1.0]
        edges.append(edge)
    stop = edges[-1] + BLOCK
    plus = [(t, common + half_swing * level) for t, level in zip(times, levels)]
    minus = [(t, common - half_swing * level) for t, level in zip(times, levels)]
    return plus, minus, np.array(edges), stop


def instants_deck(settings, phase, options=""):
    plus, minus, _, stop = step_pattern(settings, phase)
    outputs = [node for name in COMPARATORS for node in comparator_output(name)]
    vectors = " ".join(["v(ctle_p)", "v(ctle_n)", "v(ck_p)", "v(ck_n)"] + outputs)
    return "\n".join([
        "* instants: comparator sampling instants against the clock pins",
        includes(settings, lane=False),
        supplies(settings),
        f"Vtx_p tx_emf_p 0 {measure.pwl_text(plus)}",
        f"Vtx_n tx_emf_n 0 {measure.pwl_text(minus)}",
        "Rtx_p tx_emf_p rx_p 50",
        "Rtx_n tx_emf_n rx_n 50",
        clock(settings, phase),
        code_sources(settings, BOOST, H1_CODE, TRIMS),
        front_end(),
        start_up(settings, front_end(), lane=False),
        OPTIONS,
        options,
        ".control",
        "set num_threads=1",
        f"save {vectors}",
        f"tran 1p {stop:g} 0 {STEP_LIMIT:g}",
        f"linearize {vectors}",
        f"wrdata instants.dat {vectors}",
        ".endc",
        ".end",
        "",
    ])


def crossings(time, signal, level, rising):
    """Interpolated times at which signal crosses level in one direction."""
    if rising:
        index = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    else:
        index = np.nonzero((signal[:-1] > level) & (signal[1:] <= level))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def measure_instants(settings, phase, thresholds):
    """Sampling instant of each comparator, seconds after its pin crossing.

    Even comparators see rising steps and odd ones falling steps, so an
    early step is caught as a 1 by the even ones and as a 0 by the odd ones.
    """
    folder = settings["folder"]
    # The step deck of five typical mismatch samples stopped on a too small
    # timestep at the CTLE's cascode follower; at reltol 1e-4 it runs.
    run_tries(folder, "instants", lambda options: instants_deck(settings, phase, options),
              [("default", ""), ("tight", TIGHT)])
    outputs = [node for name in COMPARATORS for node in comparator_output(name)]
    names = ["v(ctle_p)", "v(ctle_n)", "v(ck_p)", "v(ck_n)"] + outputs
    time, columns = measure.read_wrdata(folder / "instants.dat", names)
    ctle = columns["v(ctle_p)"] - columns["v(ctle_n)"]
    pins = columns["v(ck_p)"] - columns["v(ck_n)"]
    _, _, falling, _ = step_pattern(settings, phase)

    instants = {}
    for name, comparator in COMPARATORS.items():
        rising = comparator["edge"] == "rising"
        nominal = falling + (UNIT_INTERVAL if rising else 0.0)
        edges = crossings(time, pins, 0.0, rising)
        arrivals = crossings(time, ctle, thresholds[name], not rising)
        plus, minus = comparator_output(name)
        decision_wave = columns[plus] - columns[minus]
        step_times, decisions = [], []
        for expected in nominal:
            edge = edges[np.argmin(np.abs(edges - expected))]
            near = arrivals[(arrivals > expected - 0.8 * UNIT_INTERVAL) & (arrivals < expected + 0.8 * UNIT_INTERVAL)]
            if near.size != 1:
                raise SystemExit(f"lane: {near.size} steps reached {name} near {expected:.4g} s")
            decision = np.interp(edge + 0.7 * UNIT_INTERVAL, time, decision_wave)
            step_times.append(near[0] - edge)
            decisions.append(1 if decision > 0 else 0)
        instants[name] = measure.sampling_instant(step_times, decisions, new_value=0 if rising else 1)
    return instants


# ------------------------------------------------------------------
# Eye at the selected comparator
# ------------------------------------------------------------------


def lane_eye(time, waves, bits, thresholds, instants, start, stop, with_symbols=False):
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
        for edge in crossings(time, pins, 0.0, rising):
            if start <= edge <= stop:
                samples.append((edge, half))
    samples.sort()
    if len(samples) < 16:
        raise SystemExit(f"lane: {len(samples)} eye samples")

    values = {}
    for sign in ("plus", "minus"):
        values[sign] = np.array([np.interp(edge + instants[f"{half}_{sign}"], time, ctle)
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


def eye_centre(time, waves, bits, thresholds, instants, start, stop):
    """Shift of every sampling instant that would give the tallest eye.

    It is the difference between the clock phase the bench set and the
    eye centre; the widest run of shifts within 1 mV of the tallest eye is
    taken at its middle, so that a flat top does not pick one edge.
    """
    heights = []
    for shift in EYE_SCAN:
        moved = {name: instant + shift for name, instant in instants.items()}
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

ORDER           = ("even_plus", "even_minus", "odd_plus", "odd_minus")


def threshold_table(settings):
    """Threshold of each comparator at every h1 code, volts at its input,
    (4, 64), and each comparator's half-gap, V, (4,).

    The threshold bench's method: static thresholds from DC points with
    the clock held, moved by the shift that a clocked run finds at codes
    0 and 63, where it ramps both ways; the threshold is the centre of
    the two flips. The half-gap is half the distance between them, the
    larger of the two codes.
    """
    import blockrun
    import threshold

    try:
        ends = threshold.static_ends(settings)
        static = threshold.static_thresholds(settings, ends)
        clocked, _ = threshold.clocked_thresholds(settings, static, memory=False)
        moved = threshold.carried_shift(static, clocked)
    except blockrun.BenchError as error:
        raise SystemExit(f"lane: threshold table: {error}") from None
    return np.array([moved[name] for name in ORDER]), half_gaps(clocked)


def half_gaps(clocked):
    """Each comparator's half-gap, V, from the clocked thresholds
    {(name, code): (centre, half-gap)}: the larger of codes 0 and 63.

    A comparator without both codes, or whose falling flip lies above its
    rising one at both, is refused: the model carries no such memory.
    """
    gaps = []
    for name in ORDER:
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
    import offset

    pulses, composition = lanemodel.measure_pulses(settings, sys.modules[__name__])
    table, gaps = threshold_table(settings)
    try:
        trim_steps, ctle_offsets = offset.trim_table(settings)
    except ValueError as error:
        raise SystemExit(f"lane: trim table: {error}") from None
    at_code = {name: table[index][H1_CODE] for index, name in enumerate(ORDER)}
    instants = measure_instants(settings, CLOCK_PHASE, at_code)
    # Each comparator's threshold at h1 code 0 is its offset, taken apart
    # so that calibration on the model leaves a residual near zero and the
    # budget's DAC gain term compares the DACs alone.
    table = np.asarray(table, dtype=float)
    blocks = Blocks(
        ui=UNIT_INTERVAL, dt=lanemodel.PULSE_STEP, pulses=pulses,
        thresholds=table - table[:, :1], trim_steps=np.array(trim_steps),
        offsets=-table[:, 0], ctle_offsets=np.asarray(ctle_offsets),
        instants=np.array([instants[name] for name in ORDER]),
        clock_phase=CLOCK_PHASE + CLOCK_EDGE / 2, half_gaps=gaps)
    return blocks, composition


def bench_phase(centre):
    """Bench clock phase at the model's eye centre.

    The model's centre is a rising clock crossing at the pins on the
    pulses' axis, which already carries each comparator's sampling delay;
    the bench's phase is the PULSE delay before that crossing, folded into
    one clock period.
    """
    return float((centre - CLOCK_EDGE / 2) % (2 * UNIT_INTERVAL))


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------


def in_use(blocks, codes):
    """Each comparator's threshold at every h1 code with its offset and its
    trained trim taken in, V, (4, 64)."""
    trims = np.asarray(codes["trims"], dtype=int)
    shift = blocks.offsets + blocks.trim_steps[np.arange(len(ORDER)), trims]
    return blocks.thresholds - shift[:, None]


def trained_thresholds(blocks, codes):
    """Each comparator's threshold at the trained h1 code and trim, V."""
    table = in_use(blocks, codes)
    return {name: float(table[k, codes["h1"]]) for k, name in enumerate(ORDER)}


def lane_blocks(blocks, codes, phase):
    """Blocks for the agreement eye at the lane's own codes and phase.

    The agreement eye reads the pulses, the sampling instants and each
    comparator's threshold at the lane's h1 code, nothing else; the table
    holds the thresholds in use, offsets and trims taken in. The trim
    steps, which it does not read, are the measured ones.
    """
    return Blocks(ui=UNIT_INTERVAL, dt=blocks.dt, pulses=blocks.pulses, thresholds=in_use(blocks, codes),
                  trim_steps=np.asarray(blocks.trim_steps), offsets=np.zeros(4),
                  ctle_offsets=np.asarray(blocks.ctle_offsets), instants=np.asarray(blocks.instants),
                  clock_phase=phase + CLOCK_EDGE / 2)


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
    for name, trim in zip(ORDER, codes["trims"]):
        print(f"trim_{name} = {trim}")
    for index, name in enumerate(ORDER):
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
        raise SystemExit("lane: no trained codes for the transistor lane")

    bits = measure.prbs7(BITS_SENT, PRBS_SEED)
    before = child_seconds()
    run_tries(folder, "lane_op", lambda tried: lane_op_deck(settings, bits, phase, codes, tried[0]),
              LANE_SOLVERS)
    run_tries(folder, "lane", lambda options: lane_deck(settings, bits, phase, codes, options=options),
              LANE_SOLVERS)
    lane_seconds = child_seconds() - before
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
    texts = [settings["netlist"].read_text()] + [path.read_text() for path in levels()]
    body = lane_instance()
    try:
        lines = devices.report(folder / "lane_op.raw", body, texts, prefix="reset_")
    except ValueError as error:
        raise SystemExit(f"lane: device voltages: {error}") from None
    print("\n".join(lines))


def run_devices(settings):
    """The lane deck's operating points alone, at the block decks' codes
    and phase, and their device voltages."""
    codes = {"boost": BOOST, "h1": H1_CODE, "trims": TRIMS}
    bits = measure.prbs7(BITS_SENT, PRBS_SEED)
    run_tries(settings["folder"], "lane_op",
              lambda tried: lane_op_deck(settings, bits, CLOCK_PHASE, codes, tried[0]), LANE_SOLVERS)
    device_figures(settings)


def lane_figures(settings, blocks, codes, phase):
    """Figures of the lane deck's run in the folder, at the trained codes
    and phase: bit errors, eye, the model's agreement eye, energy."""
    folder = settings["folder"]
    bits = measure.prbs7(BITS_SENT, PRBS_SEED)
    thresholds = trained_thresholds(blocks, codes)
    instants = {name: float(blocks.instants[k]) for k, name in enumerate(ORDER)}
    time, waves = measure.read_wrdata(folder / "lane.dat", LANE_VECTORS)

    words, unstable = measure.sample_words(
        time, np.array([waves[f"v(data{bit})"] for bit in range(32)]),
        waves["v(clk312)"], settings["vdd"], SETUP, HOLD)
    errors, compared, offset = measure.compare_bits(bits, words, unstable, SKIP_WORDS)

    edges = measure.rising_edges(time, waves["v(clk312)"], settings["vdd"] / 2)
    start, stop = edges[SKIP_WORDS - 1], edges[-1]
    energy = measure.energy_per_bit(
        time, [waves["i(vvcc)"], waves["i(vvdd)"]], [settings["vcc"], settings["vdd"]],
        start, stop, 1 / UNIT_INTERVAL)
    termination = measure.mean_power(time, waves["i(vvtt)"], settings["vcc"], start, stop)
    eye, symbols = lane_eye(time, waves, bits, thresholds, instants, start, stop, with_symbols=True)
    centre = eye_centre(time, waves, bits, thresholds, instants, start, stop)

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
    print(f"latency_bits = {offset}")
    print(f"eye_centre_offset_ps = {centre * 1e12:.1f}")
    for name in ORDER:
        print(f"threshold_{name}_mv = {thresholds[name] * 1e3:.2f}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "lane"
    if mode not in ("model", "lane", "devices"):
        raise SystemExit(f"lane: mode {mode} is none of model, lane and devices")
    settings = corner()
    settings["folder"].mkdir(parents=True, exist_ok=True)
    write_spiceinit(settings["folder"])
    if mode == "model":
        run_model(settings)
    elif mode == "devices":
        run_devices(settings)
    else:
        run_lane(settings)
    print(f"cpu_s = {child_seconds():.1f}")


if __name__ == "__main__":
    main()
