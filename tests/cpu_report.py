#!/usr/bin/env python3
"""ngspice's analysis time of every run of a signoff run, by bench, from the logs
that signoff leaves under build/signoff/NAME/. A folder with no ngspice log, such
as a fault's, is counted from the summary lines of the command that ran there."""

import re
import sys
from collections import defaultdict
from pathlib import Path

PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
# a command's own summary of the decks it ran, used where ngspice's logs are elsewhere
SUMMARY = re.compile(r"^ngspice analysis time of \S+: ([0-9.]+) s$", re.M)


def collect(folder):
    """Seconds and run count for each bench (or fault) folder under one signoff run."""
    totals = defaultdict(lambda: [0.0, 0])
    logs = sorted(Path(folder).rglob("*.log"))
    with_ngspice = {log.parent for log in logs if PATTERN.search(log.read_text(errors="replace"))}
    for log in logs:
        text = log.read_text(errors="replace")
        found = PATTERN.findall(text) if log.parent in with_ngspice else SUMMARY.findall(text)
        if not found:
            continue
        parts = log.relative_to(folder).parts
        key = "/".join(parts[:2]) if len(parts) > 2 else parts[0]
        totals[key][0] += sum(float(value) for value in found)
        totals[key][1] += len(found)
    return totals


def main(folders):
    if not folders:
        print("cpu_report: name the signoff run folders", file=sys.stderr)
        return 2
    grand = 0.0
    for folder in folders:
        if not Path(folder).is_dir():
            print(f"cpu_report: no folder {folder}", file=sys.stderr)
            return 1
        totals = collect(folder)
        if not totals:
            print(f"cpu_report: no ngspice analysis time in {folder}", file=sys.stderr)
            return 1
        for key, (seconds, runs) in sorted(totals.items()):
            print(f"{folder}: {key}: {seconds:.0f} s in {runs} ngspice runs")
            grand += seconds
    print(f"ngspice analysis time, all runs: {grand:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
