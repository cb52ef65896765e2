# ------------------------------------------------------------------
# figures.py: slack, violations and derate from the flow's reports
# ------------------------------------------------------------------
"""usage: figures.py WORK_HOME

Reads the reports of one stock-flow run of the lane logic and prints its
figures as "name = number". A missing report, key or line, or a line it
cannot read, stops it with an error.
"""
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
STAGE   = "ihp-sg13g2/rx_logic/base"

CORNER = re.compile(r"corner (\w+)")
CHECK  = re.compile(r"(setup|hold)")
GROUP  = re.compile(r"(\S+)\s+(-?\d+(?:\.\d+)?)")
TITLE  = re.compile(r"Group\s+Slack|-+")
DERATE = re.compile(r"set_timing_derate -(early|late) (\d+(?:\.\d+)?)")


class FlowError(Exception):
    """A report of the flow that is missing or cannot be read."""


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


# ---------------------------------------------------------------- slack
def corner_slacks(text):
    """{corner: (setup, hold)} in ns from 6_corners.rpt: the least slack
    over the path groups of each check."""
    slacks = {}
    corner = None
    check = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or TITLE.fullmatch(line):
            continue
        heading = CORNER.fullmatch(line)
        kind = CHECK.fullmatch(line)
        group = GROUP.fullmatch(line)
        if heading:
            corner = heading.group(1)
            check = None
            if corner in slacks:
                raise FlowError(f"corner {corner} twice, line {number}")
            slacks[corner] = {}
        elif kind and corner is not None:
            check = kind.group(1)
            if check in slacks[corner]:
                raise FlowError(f"{check} twice at {corner}, line {number}")
            slacks[corner][check] = []
        elif group and check is not None:
            slacks[corner][check].append(float(group.group(2)))
        else:
            raise FlowError(f"unread line {number}: {line}")
    for corner in CORNERS:
        found = slacks.get(corner, {})
        if set(found) != {"setup", "hold"} or not all(found.values()):
            raise FlowError(f"no setup and hold slack at {corner}")
    return {corner: (min(slacks[corner]["setup"]), min(slacks[corner]["hold"]))
            for corner in CORNERS}


# ---------------------------------------------------------------- derate
def derate_pct(text):
    """Least early or late derate in the written constraints, in %."""
    early = []
    late = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("set_timing_derate"):
            continue
        found = DERATE.fullmatch(line.strip())
        if not found:
            raise FlowError(f"unread derate, line {number}: {line}")
        factor = float(found.group(2))
        if found.group(1) == "early":
            early.append(100 * (1 - factor))
        else:
            late.append(100 * (factor - 1))
    if not early or not late:
        raise FlowError("no early and late derate in the constraints")
    return min(early + late)


# ---------------------------------------------------------------- metrics
def metric(text, key, name):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{name}: {error}") from None
    if key not in metrics:
        raise FlowError(f"{name} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{name}: {key} is {value!r}")
    return value


def figures(work):
    """Figures of the run under WORK_HOME, in print order."""
    work = Path(work)
    reports = work / "reports" / STAGE
    results = work / "results" / STAGE
    logs = work / "logs" / STAGE

    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    route = read(logs / "5_2_route.json")
    final = read(logs / "6_report.json")

    found = {}
    for corner in CORNERS:
        found[f"setup_slack_{corner}_ns"] = slacks[corner][0]
        found[f"hold_slack_{corner}_ns"] = slacks[corner][1]
    found["route_violations"] = int(metric(route, "detailedroute__route__drc_errors", "5_2_route.json"))
    found["derate_pct"] = derate_pct(read(results / "6_final.sdc"))
    found["cells"] = int(metric(final, "finish__design__instance__count__stdcell", "6_report.json"))
    found["cell_area_um2"] = metric(final, "finish__design__instance__area__stdcell", "6_report.json")
    found["core_area_um2"] = metric(final, "finish__design__core__area", "6_report.json")
    return found


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    try:
        found = figures(sys.argv[1])
    except FlowError as error:
        raise SystemExit(f"flow: {error}") from None
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
