# ------------------------------------------------------------------
# netlist.py: hierarchy walk and start-up nodesets of a deck
# ------------------------------------------------------------------
"""Thermal nodes of every HBT below a deck's top-level instances.

npn13G2 heats itself through an internal thermal node, t, of its kit
subcircuit. At the junction-initialisation iteration of an operating point
every HBT starts at its critical Vbe while the MOS tails under it are still
off, so an emitter node sees little more than gmin. The power that this
first linear solve puts into the thermal node can overflow at the cold
fast corner, and the NaN then spreads to the whole solution. Holding every
thermal node at zero rise for the nodeset iterations removes that start,
and the nodesets are released before the operating point is final.
"""

import re

HBT_MODELS = ("npn13g2", "npn13g2l", "npn13g2v")
PARAMETER = re.compile(r"^\w+\s*=")


def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if "$" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(texts):
    """Map of subcircuit name to the instance lines of its body."""
    table = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise ValueError(f"unnamed subcircuit: {line}")
                if current is not None:
                    raise ValueError(f"nested subcircuit {words[1]} in {current}")
                current = words[1].lower()
                table[current] = []
            elif keyword == ".ends":
                if current is None:
                    raise ValueError(".ends without .subckt")
                current = None
            elif current is not None and keyword.startswith("x"):
                table[current].append(line)
        if current is not None:
            raise ValueError(f"subcircuit {current} has no .ends")
    return table


def instance_model(line):
    """Subcircuit named by an X line: the last word that is not a parameter."""
    words = [word for word in line.split()[1:] if not PARAMETER.match(word) and "=" not in word]
    if not words:
        raise ValueError(f"instance without a subcircuit: {line}")
    return words[-1].lower()


def hbt_paths(top_lines, table):
    """Dotted paths of every HBT instance below the given top-level X lines."""
    paths = []

    def walk(prefix, line, depth):
        if depth > 32:
            raise ValueError(f"hierarchy deeper than 32 at {prefix}")
        name = line.split()[0].lower()
        model = instance_model(line)
        path = f"{prefix}.{name}" if prefix else name
        if model in HBT_MODELS:
            paths.append(path)
            return
        if model not in table:
            return
        for child in table[model]:
            walk(path, child, depth + 1)

    for line in top_lines:
        if line.split()[0].lower().startswith("x"):
            walk("", line, 0)
    return paths


def thermal_paths(deck_body, library_texts):
    """Dotted paths of every HBT below the deck's top-level X lines."""
    table = subcircuits(library_texts)
    top = [line for line in logical_lines(deck_body) if line.split()[0].lower().startswith("x")]
    paths = hbt_paths(top, table)
    if not paths:
        raise ValueError("no HBT found below the deck's instances")
    return paths


def thermal_nodesets(deck_body, library_texts, held=None, per_line=8):
    """.nodeset lines holding every HBT thermal node at zero rise, and .ic
    lines holding each one of held (path to rise) at its rise through the
    operating point instead."""
    held = held or {}
    paths = thermal_paths(deck_body, library_texts)
    unknown = sorted(set(held) - set(paths))
    if unknown:
        raise ValueError(f"held thermal nodes not in the deck: {', '.join(unknown[:3])}")
    lines = []
    for keyword, nodes in ((".nodeset", [f"v({path}.t)=0" for path in paths if path not in held]),
                           (".ic", [f"v({path}.t)={held[path]:.6g}" for path in paths if path in held])):
        lines += [f"{keyword} " + " ".join(nodes[i:i + per_line]) for i in range(0, len(nodes), per_line)]
    return "\n".join(lines)
