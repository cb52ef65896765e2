# ------------------------------------------------------------------
# results.py: datasheet result tables from a sign-off run
# ------------------------------------------------------------------
"""Writes doc/results.rst from the values and table of a `signoff` run.

Usage: python3 doc/results.py SPEC_FOLDER RUN_NAME [OUTPUT]
SPEC_FOLDER is build/signoff/lane/spec of the run (values.csv, table.md);
RUN_NAME names it in the tables' introductions. Limits and descriptions
come from signoff/lane.toml and the limits file it includes, the status
of each row from the run's own table.
"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT            = Path(__file__).resolve().parent.parent
CONFIG          = ROOT / "signoff" / "lane.toml"
CORNERS         = ("typical", "slow", "slow_cold", "fast")
WHERE           = re.compile(r"^(typical|slow_cold|slow|fast)(?: sample (\d+))?(?:, sigma of (\d+) samples)?$")


class ResultsError(Exception):
    pass


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def rows_of(config=CONFIG):
    """{name: spec row} of the configuration and its included files, in order."""
    text = tomllib.loads(config.read_text())
    rows = {}
    includes = text.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows.update(rows_of(ROOT / include))
    for row in text.get("spec", []):
        rows[row["name"]] = row
    return rows


def read_values(path):
    """{row: {(corner, sample): value}} and each row's unit from values.csv."""
    if not path.is_file():
        raise ResultsError(f"no {path}")
    values, units = {}, {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: no row, where, value and unit columns")
        for line in reader:
            match = WHERE.match(line["where"] or "")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: unreadable value in {line}") from None
            if not match or not math.isfinite(value):
                raise ResultsError(f"{path}: unreadable line {line}")
            sample = int(match.group(2)) if match.group(2) else 0
            values.setdefault(line["row"], {})[(match.group(1), sample)] = value
            units[line["row"]] = line["unit"]
    if not values:
        raise ResultsError(f"{path}: no values")
    return values, units


def read_status(path):
    """{description: status} from the run's table.md."""
    if not path.is_file():
        raise ResultsError(f"no {path}")
    status = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ResultsError(f"{path}: unreadable line {line!r}")
        status[cells[0]] = cells[7]
    return status


# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.4g}"


def limit_of(row):
    parts = []
    if "min" in row:
        parts.append(f">= {number(row['min'])}")
    if "max" in row:
        parts.append(f"<= {number(row['max'])}")
    return ", ".join(parts) if parts else "none"


def summary(by_where):
    """Least, typical and greatest over corners and samples. Typical is
    the nominal typical run, or the mean of the typical samples where the
    row has only samples there."""
    items = list(by_where.items())
    least = min(items, key=lambda item: item[1])
    greatest = max(items, key=lambda item: item[1])
    if ("typical", 0) in by_where:
        typical = number(by_where[("typical", 0)])
    else:
        samples = [value for (corner, _), value in items if corner == "typical"]
        typical = f"{number(sum(samples) / len(samples))} (mean)" if samples else "-"
    return least, typical, greatest


def place(key):
    corner, sample = key
    return f"{corner} sample {sample}" if sample else corner


def corner_cell(by_where, corner):
    found = [value for (name, _), value in by_where.items() if name == corner]
    if not found:
        return "-"
    if len(found) == 1:
        return number(found[0])
    return f"{number(min(found))} to {number(max(found))} ({len(found)})"


def table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(text)


def render(spec_folder, run_name):
    rows = rows_of()
    values, units = read_values(spec_folder / "values.csv")
    status = read_status(spec_folder / "table.md")
    removed = sorted(set(values) - set(rows))

    spread, corners = [], []
    for name, row in rows.items():
        if name not in values:
            continue
        about = row.get("about", name)
        if about not in status:
            raise ResultsError(f"row {name} is not in the run's table")
        by_where = values[name]
        least, typical, greatest = summary(by_where)
        spread.append([name, number(least[1]), typical, number(greatest[1]), units[name], limit_of(row),
                       f"{place(least[0])}; {place(greatest[0])}", status[about]])
        if len({corner for corner, _ in by_where}) > 1:
            corners.append([name, units[name], *[corner_cell(by_where, corner) for corner in CORNERS]])

    return "\n".join([
        f".. Generated by doc/results.py from the spec folder of {run_name}; do not edit.",
        "",
        f"The table gives every row that {run_name} measured, with its least, typical and",
        "greatest figure over the corners and mismatch samples it ran, where those lie, and",
        "the status that the run gave it.",
        "",
        table(["Row", "Min", "Typ", "Max", "Unit", "Limit", "Min; max at", "Status"], spread),
        "",
        "The table gives the rows measured at more than one corner, corner by corner; a",
        "range is the least to the greatest over the mismatch samples, with their count.",
        "",
        table(["Row", "Unit", *CORNERS], corners),
        "",
        *([f"The run also measured rows that the configuration no longer holds: {', '.join(removed)}.", ""]
          if removed else []),
    ])


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) not in (2, 3):
        raise SystemExit("usage: results.py SPEC_FOLDER RUN_NAME [OUTPUT]")
    output = Path(arguments[2]) if len(arguments) == 3 else ROOT / "doc" / "results.rst"
    try:
        text = render(Path(arguments[0]), arguments[1])
    except ResultsError as error:
        raise SystemExit(f"results: {error}") from None
    output.write_text(text)


if __name__ == "__main__":
    main()
