# ------------------------------------------------------------------
# cpu_report.py: CPU minutes of a sign-off run by bench
# ------------------------------------------------------------------
"""Sums the bench_cpu_s figure that benches/cpu.sh prints into each run's
command.log under a sign-off output folder, by configuration, part of
the run (spec rows or a fault) and bench. Deck benches, which signoff
runs itself, print no such figure and are counted as runs without one.

    python3 benches/cpu_report.py build/signoff
"""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^bench_cpu_s = (\S+)\s*$")


def run_seconds(path):
    """CPU seconds of one run's command.log, or None where it printed no
    figure; a figure that is not a non-negative number, or two of them,
    are refused."""
    found = []
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(1))
            except ValueError:
                raise ValueError(f"{path}: bench_cpu_s is not a number: {line.strip()}") from None
            if not value >= 0:
                raise ValueError(f"{path}: bench_cpu_s is negative or not finite: {line.strip()}")
            found.append(value)
    if len(found) > 1:
        raise ValueError(f"{path}: {len(found)} bench_cpu_s figures")
    return found[0] if found else None


def collect(root):
    """{(configuration, part, bench): [runs, runs with a figure, seconds]}
    from every ROOT/CONFIG/.../BENCH/RUN/command.log."""
    root = Path(root)
    logs = sorted(root.glob("*/**/command.log"))
    if not logs:
        raise ValueError(f"no command.log under {root}")
    table = {}
    for log in logs:
        parts = log.relative_to(root).parts
        if len(parts) < 4:
            raise ValueError(f"{log}: not CONFIG/.../BENCH/RUN/command.log")
        key = (parts[0], "/".join(parts[1:-3]), parts[-3])
        entry = table.setdefault(key, [0, 0, 0.0])
        seconds = run_seconds(log)
        entry[0] += 1
        if seconds is not None:
            entry[1] += 1
            entry[2] += seconds
    return table


def report(table):
    """Lines of the table, the largest first, and the total."""
    lines = [f"{'configuration':<16} {'part':<34} {'bench':<12} {'runs':>5} {'measured':>9} {'CPU min':>8}"]
    total = 0.0
    for (config, part, bench), (runs, measured, seconds) in sorted(table.items(), key=lambda item: -item[1][2]):
        lines.append(f"{config:<16} {part:<34} {bench:<12} {runs:>5} {measured:>9} {seconds / 60:>8.1f}")
        total += seconds
    unmeasured = sum(runs - measured for runs, measured, _ in table.values())
    lines.append(f"benches' CPU: {total / 60:.1f} min; {unmeasured} runs printed no bench_cpu_s (deck benches)")
    return lines


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: cpu_report.py SIGNOFF_FOLDER")
    try:
        print("\n".join(report(collect(sys.argv[1]))))
    except (OSError, ValueError) as error:
        raise SystemExit(f"cpu_report: {error}") from None


if __name__ == "__main__":
    main()
