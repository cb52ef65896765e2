# ------------------------------------------------------------------
# blockrun.py: corner, decks and ngspice runs of block benches
# ------------------------------------------------------------------
"""Shared parts of the command benches for single blocks.

A bench run by `signoff` gets the corner's model header ($SIGNOFF_HEADER),
the leaf cells ($SIGNOFF_NETLIST) and a folder of its own ($SIGNOFF_DIR).
The levels above the leaf cells come from spice/.
"""

import os
import subprocess
from pathlib import Path

import numpy as np

import netlist

ROOT = Path(__file__).resolve().parent.parent

# Trapezoidal integration: with gear at reltol 1e-3 the HBT followers
# stopped on a too small timestep at fast and slow_cold. Tolerances of
# 1 nA and 10 uV: the self-heated npn13G2s' base currents of 0.1 uA and
# their thermal nodes near zero rise stalled Newton at 0.1 nA and 1 uV, in
# gmin stepping and in quiet CTLE followers alike (design failures,
# section 20). Every bench's decks, the lane's too, take these options.
OPTIONS = ".options method=trap reltol=1e-3 abstol=1e-9 vntol=1e-5 chgtol=1e-15"

# A deck's second try where it stops on a too small timestep at 1e-3.
TIGHT = ".options reltol=1e-4"

FATAL = ("error", "fatal")
FATAL_ANYWHERE = ("simulation interrupted", "timestep too small", "aborted",
                  "no such command", "unable to open", "too few parameters",
                  "too many parameters", "undefined parameter")


class BenchError(Exception):
    """A simulation or a measurement of a block bench that cannot give a figure."""


def corner():
    """Corner settings from signoff's environment."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC", "PDK_ROOT"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff, missing {' '.join(missing)}")
    return {
        "header":  Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder":  Path(os.environ["SIGNOFF_DIR"]),
        "vdd":     float(os.environ["SIGNOFF_VDD"]),
        "vcc":     float(os.environ["SIGNOFF_VCC"]),
    }


def write_spiceinit(folder):
    """OSDI models of the kit, loaded before the deck is read."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    for model in models:
        if not (kit / model).is_file():
            raise BenchError(f"kit model {kit / model} missing")
    lines = ["set num_threads=1"] + [f"osdi '{kit / model}'" for model in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def levels(names):
    return [ROOT / "spice" / f"{name}.spice" for name in names]


def includes(settings, level_names):
    """Models, leaf cells and the hand-written levels above them."""
    lines = [f'.include "{settings["header"]}"', f'.include "{settings["netlist"]}"']
    lines += [f'.include "{path}"' for path in levels(level_names)]
    return "\n".join(lines)


def start_up(settings, body, level_names):
    """Nodesets of every HBT thermal node below the deck's instances."""
    texts = [settings["netlist"].read_text()] + [path.read_text() for path in levels(level_names)]
    return netlist.thermal_nodesets(body, texts)


def fatal_lines(text):
    """Lines of an ngspice log that make its results worthless."""
    found = []
    for line in text.splitlines():
        lower = line.strip().lower()
        if lower.startswith(FATAL) or any(word in lower for word in FATAL_ANYWHERE):
            found.append(line.strip())
    return found


def run_ngspice(settings, name, deck):
    """Run one deck in batch mode in the bench's folder; any ngspice error stops the bench."""
    folder = settings["folder"]
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    fatal = fatal_lines(text)
    if result.returncode != 0 or fatal:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}): "
                         + "; ".join(fatal[:3]) + f", see {log}")
    return text


def code_levels(prefix, code, bits, vdd):
    """Static levels of a binary code, bit 0 first."""
    if int(code) != code or not 0 <= code < 2 ** bits:
        raise ValueError(f"code {code} outside 0 to {2 ** bits - 1}")
    return {f"{prefix}{bit}": vdd * ((int(code) >> bit) & 1) for bit in range(bits)}


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The header must hold the scale's name and then exactly the given
    vector names; every row must hold one number for each column.
    """
    names = list(names)
    with open(path) as source:
        rows = [line.split() for line in source if line.strip()]
    if len(rows) < 2:
        raise BenchError(f"{path}: no data")
    header = [label.lower() for label in rows[0]]
    if header[1:] != [name.lower() for name in names]:
        raise BenchError(f"{path}: header {rows[0]} does not match {names}")
    table = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(header):
            raise BenchError(f"{path}: line {number} has {len(fields)} columns, expected {len(header)}")
        try:
            table.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}: line {number} holds a non-number") from None
    table = np.array(table)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a number out of range")
    columns = {"scale": table[:, 0]}
    columns.update({name: table[:, k + 1] for k, name in enumerate(names)})
    return columns
