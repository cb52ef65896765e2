# ------------------------------------------------------------------
# blockrun.py: corner, ngspice runs and tables of every bench
# ------------------------------------------------------------------
"""Shared parts of the command benches, the lane's and the blocks'.

A bench run by `signoff` gets the corner's model header ($SIGNOFF_HEADER),
the leaf cells ($SIGNOFF_NETLIST) and a folder of its own ($SIGNOFF_DIR).
A bench run by hand takes a corner of the lane's configuration and writes
the header and the cells itself.
"""

import os
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------
# Solver options
# ------------------------------------------------------------------

# Trapezoidal integration: with gear at reltol 1e-3 the HBT followers,
# those of the clock receiver and the CTLE in the lane's decks too,
# stopped on a too small timestep at fast, slow_cold and at vcc 2.325 V,
# where trap runs through. Tolerances of
# 1 nA and 10 uV: the self-heated npn13G2s' base currents of 0.1 uA and
# their thermal nodes near zero rise stalled Newton at 0.1 nA and 1 uV, in
# gmin stepping and in quiet CTLE followers alike (design failures,
# section 20). Every bench's decks, the lane's too, take these options.
OPTIONS         = ".options method=trap reltol=1e-3 abstol=1e-9 vntol=1e-5 chgtol=1e-15"

# Options tried in turn where a deck can fail to run through: first as it
# stands; then direct Newton first, which converged where gmin stepping met
# a NaN in an HBT's thermal limiter; then reltol 1e-4, which ran through
# where the transient or its operating point stopped on a too small
# timestep at the CTLE's cascode follower.
NOOPITER        = ".options noopiter"
TIGHT           = ".options reltol=1e-4"

# A transient that solves its operating point at one reltol and runs at
# another pauses at its first picosecond and resumes with the option
# changed. ngspice takes an option given while paused into a run started
# by run (a .tran line), and ignores it in one started by the tran
# command.
PAUSE           = 1e-12       # transient time of the pause
RELAXED         = "option reltol=1e-3"

FATAL           = ("error", "fatal")
FATAL_ANYWHERE  = ("simulation interrupted", "timestep too small", "aborted",
                   "no such command", "unable to open", "too few parameters",
                   "too many parameters", "undefined parameter")
KIT_MODELS      = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
SIGNOFF         = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC")


class BenchError(Exception):
    """A simulation or a measurement of a bench that cannot give a figure."""


# ------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------


def corner(kit=True):
    """Corner settings from signoff's environment. With kit, PDK_ROOT must
    be set as well; without, write_spiceinit takes the kit from /opt/pdk
    where it is not."""
    needed = list(SIGNOFF) + (["PDK_ROOT"] if kit else [])
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff, missing {' '.join(missing)}")
    return {
        "header":  Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder":  Path(os.environ["SIGNOFF_DIR"]),
        "vdd":     float(os.environ["SIGNOFF_VDD"]),
        "vcc":     float(os.environ["SIGNOFF_VCC"]),
        "name":    os.environ.get("SIGNOFF_CORNER", "unnamed"),
    }


def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def write_spiceinit(folder):
    """OSDI models of the kit, loaded before the deck is read."""
    kit = kit_folder() / "osdi"
    for model in KIT_MODELS:
        if not (kit / model).is_file():
            raise BenchError(f"kit model {kit / model} missing")
    lines = ["set num_threads=1"] + [f"osdi '{kit / model}'" for model in KIT_MODELS]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def lane_corner(name):
    """A corner of the lane's configuration, for a bench run by hand."""
    limits = tomllib.loads((ROOT / "signoff" / "lane.limits.toml").read_text())
    for entry in limits.get("corner", []):
        if entry["name"] == name:
            return entry
    raise BenchError(f"corner {name} not in the lane's configuration")


def sample_header(entry, seed=None):
    """Model header of one mismatch sample: the corner's libraries with
    mismatch, as signoff's sample header takes them. Without a seed, the
    nominal libraries."""
    kit = kit_folder() / "models"
    process = entry["process"]
    passives = {"res": entry.get("res", "typ"), "cap": entry.get("cap", "typ"),
                "hbt": entry.get("hbt", "typ")}
    end = "" if seed is None else "_mismatch"
    lines = [f"* {entry['name']}, " + ("nominal" if seed is None else f"seed {seed}"),
             f".lib {kit / 'cornerMOSlv.lib'} mos_{process}{end}",
             f".lib {kit / 'cornerMOShv.lib'} mos_{process}{end}",
             f".lib {kit / 'cornerRES.lib'} res_{passives['res']}{end}",
             f".lib {kit / 'cornerCAP.lib'} cap_{passives['cap']}{end}",
             f".lib {kit / 'cornerHBT.lib'} hbt_{passives['hbt']}{end}",
             f".lib {kit / 'cornerDIO.lib'} dio_{process}",
             f".include {kit / 'sg13g2_esd.lib'}",
             f".option seed={seed or 1}",
             f".temp {entry['temp']}",
             f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def leaf_texts(cells):
    """Netlists of the leaf cells, from make netlists."""
    texts = []
    for cell in cells:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"{path} missing: run make netlists")
        texts.append(path.read_text())
    return texts


# ------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------


def fatal_lines(text):
    """Lines of an ngspice log that make its results worthless."""
    found = []
    for line in text.splitlines():
        lower = line.strip().lower()
        if lower.startswith(FATAL) or any(word in lower for word in FATAL_ANYWHERE):
            found.append(line.strip())
    return found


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


def resumed_fatal_lines(text):
    """Lines of the log of a deck that may pause and resume that make its
    results worthless: an error, or an interruption or a too small
    timestep that no pause asked for."""
    return [line for line in paused(text.splitlines())
            if line.lower().startswith(FATAL) or "simulation interrupted" in line.lower()
            or "timestep too small" in line.lower()]


def run_ngspice(folder, name, deck, fatal=fatal_lines):
    """Run one deck in batch mode in folder; a line of its log that fatal
    gives stops the bench."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = fatal(text)
    if result.returncode != 0 or found:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}): "
                         + "; ".join(found[:3]) + f", see {log}")
    return text


def run_resumable(folder, name, deck):
    """Run one deck that may pause and resume: the lane's and its front
    end's decks."""
    return run_ngspice(folder, name, deck, resumed_fatal_lines)


def run_tries(folder, name, deck_of, solvers, run):
    """A deck with each (label, options) of solvers in turn until one runs
    through; every log is kept, the first try's as name.log and the others'
    as name_label.log. deck_of(options) gives the deck; run(folder, name,
    deck) runs it."""
    for number, (label, options) in enumerate(solvers):
        tried = name if number == 0 else f"{name}_{label}"
        try:
            return run(folder, tried, deck_of(options))
        except BenchError:
            if number == len(solvers) - 1:
                raise
            print(f"{tried} did not run through; {tried}.log holds why; "
                  f"next with {solvers[number + 1][0]}", file=sys.stderr)


def child_seconds():
    """CPU seconds of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------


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
