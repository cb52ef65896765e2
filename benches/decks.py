# ------------------------------------------------------------------
# decks.py: levels, sources and instances of the benches' decks
# ------------------------------------------------------------------
"""Deck parts of the lane and its front end, and of the block benches.

The hand-written levels above the leaf cells come from spice/, the
channel from channel/.
"""

import os
from pathlib import Path

import numpy as np

import lanemeasure as measure
import netlist

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------
# Lane bench settings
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
SKIP_WORDS      = 3           # channel flight (3.2 ns), divider start and pipeline fill
RELEASE         = 0.1e-9      # div_reset falls, as the sequencer would release it
CODE_STEP       = 20e-12      # trained codes step in, from the operating point's
CODE_EDGE       = 50e-12
STEP_LIMIT      = 5e-12       # transient step ceiling

# Codes and phase of the block decks: the step deck that measures the
# sampling instants, the pulse sweeps, and the lane deck's operating
# point, which converged with them at every corner. The lane deck steps
# to the codes trained on the model before div_reset releases; with the
# trained codes at its operating point it found none at slow.
BOOST           = 10
H1_CODE         = 16
TRIMS           = (32, 32, 32, 32)
CLOCK_PHASE     = 60e-12      # ck_p rising edge after a transmitter bit edge

# A transient that solves its operating point at one reltol and runs at
# another pauses at its first picosecond and resumes with the option
# changed (blockrun.RELAXED).
PAUSE           = 1e-12       # transient time of the pause

FRONT_LEVELS    = ["slicer", "dfe_half", "input_stage", "front_end", "cml_div2", "cml_demux", "first_demux"]
LANE_LEVELS     = FRONT_LEVELS + ["tspc_div2", "tspc_demux", "lane"]

# Comparator outputs inside the lane, and which clock edge each samples on.
COMPARATORS = {
    "even_plus":  {"half": "even", "edge": "falling"},
    "even_minus": {"half": "even", "edge": "falling"},
    "odd_plus":   {"half": "odd",  "edge": "rising"},
    "odd_minus":  {"half": "odd",  "edge": "rising"},
}

# Comparators in the link model's order.
ORDER           = ("even_plus", "even_minus", "odd_plus", "odd_minus")

LANE_VECTORS = ([f"v(data{bit})" for bit in range(32)]
                + ["v(clk312)", "v(ck_p)", "v(ck_n)", "v(xlane.ctle_p)", "v(xlane.ctle_n)",
                   "i(vvcc)", "i(vvdd)", "i(vvtt)"])

# ------------------------------------------------------------------
# Includes and start-up
# ------------------------------------------------------------------


def levels(names):
    return [ROOT / "spice" / f"{name}.spice" for name in names]


def transmitter_swing():
    """The transmitter's emf, Vppd: TX_SWING, or twice the far-end swing
    into 100 ohm that FAR_END_MVPPD gives for a sensitivity run outside
    sign-off."""
    far_end = os.environ.get("FAR_END_MVPPD")
    if far_end is None:
        return TX_SWING
    try:
        swing = 2 * float(far_end) * 1e-3
    except ValueError:
        raise ValueError(f"FAR_END_MVPPD {far_end!r} is not a number") from None
    if not 0 < swing <= 2 * TX_SWING:
        raise ValueError(f"FAR_END_MVPPD {far_end} lies outside 0 to {TX_SWING * 1e3:g} mVppd")
    return swing


def channel_netlist():
    """The channel's netlist: channel/channel.spice, or the one that
    CHANNEL_NETLIST names for a run on another loss outside sign-off."""
    return Path(os.environ.get("CHANNEL_NETLIST", ROOT / "channel" / "channel.spice")).resolve()


def includes(settings, level_names, channel=False):
    """Models, leaf cells, the hand-written levels above them and, with
    channel, the channel."""
    lines = [f'.include "{settings["header"]}"', f'.include "{settings["netlist"]}"']
    lines += [f'.include "{path}"' for path in levels(level_names)]
    if channel:
        lines.append(f'.include "{channel_netlist()}"')
    return "\n".join(lines)


def library_texts(settings, level_names):
    """Texts of the leaf cells and the levels above them."""
    return [settings["netlist"].read_text()] + [path.read_text() for path in levels(level_names)]


def start_up(settings, body, level_names, held=None):
    """Thermal nodes of every HBT below the deck's instances: each one of
    held (path to rise, K) held at its rise, the rest at zero rise for
    the nodeset iterations."""
    return netlist.thermal_nodesets(body, library_texts(settings, level_names), held)


def transient(stop, after="", pause=PAUSE):
    """The .tran line of a deck to stop, and the control lines that run it.
    Given after, an option command, the run pauses at pause and resumes
    with that option in force."""
    line = f".tran 1p {stop:g} 0 {STEP_LIMIT:g}"
    if not after:
        return line, ["run"]
    return line, [f"stop when time > {pause:g}", "run", "delete all", after, "resume"]


# ------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------


def supplies(settings, termination=True):
    """Supplies and the bias reference; with termination, vtt as well."""
    lines = [f"Vvcc vcc 0 {settings['vcc']:g}", f"Vvdd vdd 0 {settings['vdd']:g}"]
    if termination:
        lines.append(f"Vvtt vtt 0 {settings['vcc']:g}")
    lines += [f"Vref_supply iref_supply 0 {settings['vcc']:g}", "Iref iref_supply iref 100u"]
    return "\n".join(lines)


def code_levels(prefix, code, bits, vdd):
    """Static levels of a binary code, bit 0 first."""
    if int(code) != code or not 0 <= code < 2 ** bits:
        raise ValueError(f"code {code} outside 0 to {2 ** bits - 1}")
    return {f"{prefix}{bit}": vdd * ((int(code) >> bit) & 1) for bit in range(bits)}


def pin_levels(boost, h1, trims):
    """Level, 0 or 1, of every code pin of the lane."""
    found = {}
    for bit in range(4):
        found[f"boost{bit}"] = (boost >> bit) & 1
    for bit in range(6):
        found[f"h{bit}"] = (h1 >> bit) & 1
    for index, trim in enumerate(trims):
        for bit in range(6):
            found[f"t{index}_{bit}"] = (trim >> bit) & 1
    return found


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
    final = pin_levels(boost, h1, trims)
    initial = pin_levels(*start) if start is not None else final
    lines = []
    for name, level in final.items():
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


def transmitter(settings, bits):
    """PRBS7 through 50 ohm per side and the far-end pad."""
    common = settings["vcc"] - 0.4
    half = transmitter_swing() / 4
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


def clock_pulses(common, half, delay, edge, width, period):
    """Clock emfs about common, half each way, ck_p first rising at delay."""
    return [f"Vck_p ck_emf_p 0 PULSE({common - half:g} {common + half:g} {delay:g} "
            f"{edge:g} {edge:g} {width:g} {period:g})",
            f"Vck_n ck_emf_n 0 PULSE({common + half:g} {common - half:g} {delay:g} "
            f"{edge:g} {edge:g} {width:g} {period:g})"]


def clock(settings, phase, inverted=False):
    """5 GHz differential clock through 50 ohm per side, real edges; ck_p
    starts low, or high where inverted, which moves every edge by half a
    period."""
    common = settings["vcc"] - 0.2
    half = CLOCK_SWING / 2 * (-1 if inverted else 1)
    width = UNIT_INTERVAL - CLOCK_EDGE
    return "\n".join(clock_pulses(common, half, TX_START + phase, CLOCK_EDGE, width, 2 * UNIT_INTERVAL)
                     + ["Rck_p ck_emf_p ck_p 50", "Rck_n ck_emf_n ck_n 50"])


# ------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------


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
# Waves
# ------------------------------------------------------------------


def crossings(time, signal, level, rising):
    """Interpolated times at which signal crosses level in one direction."""
    if rising:
        index = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    else:
        index = np.nonzero((signal[:-1] > level) & (signal[1:] <= level))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])
