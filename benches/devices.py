# ------------------------------------------------------------------
# devices.py: device voltages of an operating point
# ------------------------------------------------------------------
"""Worst device voltages of one operating point against the breakdown
rules: Vce of a conducting npn13G2, reverse base-emitter voltage of any
HBT, and the widest spread between the terminals of an sg13_lv MOS.

An npn13G2 counts as conducting when its Vbe is 0.6 V or more. That is
about a microampere at 105 C and far less when cold, against the 0.2 to
1 mA that every biased HBT here carries at a Vbe of 0.75 to 0.95 V.
"""

from pathlib import Path

import numpy as np

import netlist

CONDUCTING_VBE  = 0.6
NPN             = "npn13g2"
LV_MOS          = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND          = ("0", "gnd")

# Kit devices that the rules leave alone; any other subcircuit must be
# defined in the texts, so that a cell missing from them cannot hide its
# devices.
OTHER_KIT       = ("rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "sg13_hv_nmos", "sg13_hv_pmos",
                   "diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv", "ntap1", "ptap1",
                   "dantenna", "dpantenna", "schottky_nbl1")


# ------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------


def definitions(texts):
    """Map of subcircuit name to its ports and the X lines of its body."""
    table = {}
    current = None
    for text in texts:
        for line in netlist.logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2 or current is not None:
                    raise ValueError(f"misplaced subcircuit: {line}")
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                current = words[1].lower()
                table[current] = (ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise ValueError(".ends without .subckt")
                current = None
            elif current is not None and keyword.startswith("x"):
                table[current][1].append(line)
        if current is not None:
            raise ValueError(f"subcircuit {current} has no .ends")
    return table


def terminals(line):
    """Nodes of an X line, the words before its subcircuit's name."""
    words = line.split()
    model = netlist.instance_model(line)
    positions = [index for index, word in enumerate(words) if word.lower() == model]
    return [word.lower() for word in words[1:positions[-1]]]


def flatten(top_lines, texts):
    """Every HBT and lv MOS below the top-level X lines, as (path, model,
    nodes), its nodes named as ngspice names them in the deck."""
    table = definitions(texts)
    found = []

    def walk(prefix, line, mapping, depth):
        if depth > 32:
            raise ValueError(f"hierarchy deeper than 32 at {prefix}")
        name = line.split()[0].lower()
        model = netlist.instance_model(line)
        path = f"{prefix}.{name}" if prefix else name
        nodes = []
        for node in terminals(line):
            if node in GROUND:
                nodes.append("0")
            elif node in mapping:
                nodes.append(mapping[node])
            else:
                nodes.append(f"{prefix}.{node}" if prefix else node)
        if model in netlist.HBT_MODELS:
            if len(nodes) < 3:
                raise ValueError(f"HBT {path} has {len(nodes)} terminals")
            found.append((path, model, nodes[:3]))
        elif model in LV_MOS:
            if len(nodes) != 4:
                raise ValueError(f"MOS {path} has {len(nodes)} terminals")
            found.append((path, model, nodes))
        elif model in table:
            ports, body = table[model]
            if len(ports) != len(nodes):
                raise ValueError(f"{path} joins {len(nodes)} nodes to {model}'s {len(ports)} ports")
            inner = dict(zip(ports, nodes))
            for child in body:
                walk(path, child, inner, depth + 1)
        elif model not in OTHER_KIT:
            raise ValueError(f"{path} is an instance of {model}, which is defined nowhere")

    for line in top_lines:
        if line.split()[0].lower().startswith("x"):
            walk("", line, {}, 0)
    if not found:
        raise ValueError("no HBT or lv MOS below the deck's instances")
    return found


# ------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------


def read_voltages(path):
    """Node voltages of an ASCII raw file of one operating point, by name."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path} is not an ASCII raw file of an operating point") from None
    if points != 1:
        raise ValueError(f"{path} holds {points} points, expected one operating point")
    names = [line.split() for line in lines[start:start + count]]
    numbers = [line.split()[-1] for line in lines[values_at:values_at + count] if line.split()]
    if len(numbers) != count or any(len(fields) != 3 for fields in names):
        raise ValueError(f"{path} lists {len(names)} variables and {len(numbers)} values, expected {count}")
    voltages = {}
    for (_, name, kind), number in zip(names, numbers):
        try:
            value = float(number)
        except ValueError:
            raise ValueError(f"{path}: {name} holds {number}") from None
        if not np.isfinite(value):
            raise ValueError(f"{path}: {name} is {number}")
        if kind == "voltage" and name.startswith("v(") and name.endswith(")"):
            voltages[name[2:-1]] = value
    if not voltages:
        raise ValueError(f"{path} holds no node voltage")
    return voltages


def level(voltages, node):
    if node == "0":
        return 0.0
    if node not in voltages:
        raise ValueError(f"node {node} is not in the operating point")
    return voltages[node]


# ------------------------------------------------------------------
# Worst voltages
# ------------------------------------------------------------------


def worst(devices, voltages):
    """Greatest Vce of a conducting npn13G2, greatest reverse Vbe of any
    HBT and greatest terminal spread of an lv MOS, each with its device."""
    vce = (-np.inf, None)
    reverse = (-np.inf, None)
    spread = (-np.inf, None)
    for path, model, nodes in devices:
        values = [level(voltages, node) for node in nodes]
        if model in netlist.HBT_MODELS:
            collector, base, emitter = values
            if emitter - base > reverse[0]:
                reverse = (emitter - base, path)
            if model == NPN and base - emitter >= CONDUCTING_VBE and collector - emitter > vce[0]:
                vce = (collector - emitter, path)
        else:
            if max(values) - min(values) > spread[0]:
                spread = (max(values) - min(values), path)
    if vce[1] is None:
        raise ValueError("no conducting npn13G2 in the operating point")
    if spread[1] is None:
        raise ValueError("no lv MOS in the operating point")
    return {
        "vce_max_v": vce[0], "vce_max_device": vce[1],
        "vbe_reverse_max_v": reverse[0], "vbe_reverse_max_device": reverse[1],
        "lv_mos_max_v": spread[0], "lv_mos_max_device": spread[1],
    }


def report(raw, deck_body, texts, prefix=""):
    """Lines that a bench prints for one operating point: each figure as
    name = number, and its device on a line of its own."""
    top = [line for line in netlist.logical_lines(deck_body) if line.split()[0].lower().startswith("x")]
    voltages = {node.lower(): value for node, value in read_voltages(raw).items()}
    figures = worst(flatten(top, texts), voltages)
    lines = []
    for name in ("vce_max", "vbe_reverse_max", "lv_mos_max"):
        lines.append(f"{prefix}{name}_v = {figures[name + '_v']:.4f}")
        lines.append(f"{prefix}{name}_device: {figures[name + '_device']}")
    return lines
