#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import textwrap
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))
LIBRARY = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
NGSPICE = os.environ.get("NGSPICE", "ngspice")
PARALLEL = 3
LEAF_CELLS = ["vicra_rp", "vicra_rp_replica", "vicra_dac", "vicra_bias", "vicra_keeper",
              "vicra_out", "vicra_replica", "vicra_timing", "vicra_sa_replica"]
CONTROLLER = ROOT / "build" / "ctrl" / "vicra_ctrl_cosim.so"
DOCUMENT = ROOT / "doc" / "crossings.rst"
COMMAND = "python3 tests/crossings.py"

ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|no such vector|^undefined parameter|"
                   r"unable to open input file|is not a valid .* line|too (few|many) parameters for subcircuit",
                   re.I)
FAILED_MEASURE = re.compile(r"^\s*error: measure\s+(\S+)", re.I)
FOLLOW_ON = re.compile(r'^\s*error: (rhs ".*" invalid|no such vector)', re.I)
PRINTED = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$", re.M)


@dataclass(frozen=True)
class Crossing:
    number: int
    process: str
    vdd: float
    temp: float
    passives: str = "typical"

    def label(self):
        text = f"{self.process}, {self.vdd:g} V, {self.temp:g} C"
        return text if self.passives == "typical" else f"{text}, {self.passives} R and C"


CROSSINGS = [
    Crossing(1, "ss", 1.5, 0, "low"),
    Crossing(2, "ss", 1.98, 0),
    Crossing(3, "ff", 1.5, 70, "low"),
    Crossing(4, "ff", 1.5, 70, "high"),
    Crossing(5, "ff", 1.98, 0),
    Crossing(6, "sf", 1.98, 70),
    Crossing(7, "fs", 1.98, 70),
    Crossing(8, "sf", 1.5, 0),
    Crossing(9, "fs", 1.5, 0),
    Crossing(10, "tt", 1.5, 0),
    Crossing(11, "tt", 1.5, 70),
    Crossing(12, "tt", 1.98, 0),
    Crossing(13, "tt", 1.98, 70),
    Crossing(14, "sf", 1.5, 70, "low"),
]
# crossings that equal a corner of the sign-off, and that corner's name
SKIPPED = {}


@dataclass(frozen=True)
class Limit:
    figure: str
    text: str
    low: float = None
    high: float = None
    scale: float = 1.0
    unit: str = ""
    share_of_vdd: bool = False

    def bounds(self, vdd):
        factor = vdd if self.share_of_vdd else 1.0
        low = None if self.low is None else self.low * factor
        high = None if self.high is None else self.high * factor
        return low, high

    def met(self, value, vdd):
        low, high = self.bounds(vdd)
        return (low is None or value >= low) and (high is None or value <= high)

    def shown(self, value):
        number = value * self.scale
        text = f"{number:.3g}" if abs(number) < 1000 else f"{number:.0f}"
        return f"{text} {self.unit}".strip()


LIMITS = {
    "slice": [
        Limit("v_start_ratio", ">= 0.67", low=0.67),
        Limit("t_sense_ns", "<= 200 ns", high=200, unit="ns"),
        Limit("bl_min", ">= -0.3 V", low=-0.3, unit="V"),
        Limit("read_errors", "0", high=0),
    ],
    "timing": [
        Limit("initd_width", "20 to 60 ns", low=20e-9, high=60e-9, scale=1e9, unit="ns"),
        Limit("rpd_after_initd", ">= 2 ns", low=2e-9, scale=1e9, unit="ns"),
        Limit("rpd_fall_after_initd_rise", "> 0 ns", low=1e-12, scale=1e9, unit="ns"),
        Limit("end_ahead_of_initd", ">= 3 ns", low=3e-9, scale=1e9, unit="ns"),
        Limit("end_ahead_of_idle_initd", ">= 3 ns", low=3e-9, scale=1e9, unit="ns"),
        Limit("wake_initd_min", ">= 0.9 VDD", low=0.9, unit="V", share_of_vdd=True),
        Limit("initr_width", "20 to 60 ns", low=20e-9, high=60e-9, scale=1e9, unit="ns"),
        Limit("rpr_after_initr", ">= 2 ns", low=2e-9, scale=1e9, unit="ns"),
        Limit("enr_ahead_of_initr", ">= 3 ns", low=3e-9, scale=1e9, unit="ns"),
        Limit("enr_ahead_of_idle_initr", ">= 3 ns", low=3e-9, scale=1e9, unit="ns"),
        Limit("wake_initr_min", ">= 0.9 VDD", low=0.9, unit="V", share_of_vdd=True),
        Limit("initr_hold_max", "<= 0.1 VDD", high=0.1, unit="V", share_of_vdd=True),
        Limit("rpr_hold_min", ">= 0.9 VDD", low=0.9, unit="V", share_of_vdd=True),
        Limit("rp_rise_min", "none, word-line setup", scale=1e9, unit="ns"),
        Limit("rp_rise_max", "none", scale=1e9, unit="ns"),
        Limit("initd_rise_max", "none, word-line hold without extra charge", scale=1e9, unit="ns"),
    ],
    "cal": [
        Limit("cycles", "<= 160", high=160),
        Limit("cal_fail", "0", high=0),
        Limit("iref_over_leak", ">= 1.5", low=1.5),
        Limit("iref_over_bound", "<= 1", high=1),
    ],
}


@dataclass
class Run:
    crossing: Crossing
    block: str
    folder: Path
    figures: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    missing: dict = field(default_factory=dict)
    cpu: float = 0.0

    def notes(self):
        notes = [f"{problem}." for problem in self.problems]
        notes += [f"{name} is missing because {reason}." for name, reason in self.missing.items()]
        for limit in LIMITS[self.block]:
            value = self.figures.get(limit.figure)
            if value is not None and not limit.met(value, self.crossing.vdd):
                notes.append(f"{limit.figure} is {limit.shown(value)} against a limit of {limit.text}.")
        return notes


class DeckError(Exception):
    pass


def model_lines(process, passives):
    text = LIBRARY.read_text()
    section = re.search(rf"(?ms)^\.lib {process}[ \t]*$(.*?)^\.endl", text)
    if section is None:
        raise DeckError(f"{LIBRARY} has no section {process}")
    lines = []
    for line in section[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".include "):
            lines.append(f".include {LIBRARY.parent / words[1]}")
        elif line.startswith(".lib "):
            raise DeckError(f"section {process} calls another section, which this script does not expand")
        elif line.startswith("."):
            lines.append(line)
    header = "\n".join(lines)

    # the kit pairs its passive corners with tt only, so they are swapped in by name
    if passives != "typical":
        for old, new in (("res_nom", f"res_{passives}"), ("cap_nom", f"cap_{passives}"),
                         ("res_typical__cap_typical", f"res_{passives}__cap_{passives}")):
            if old not in header:
                raise DeckError(f"section {process} names no {old} to replace")
            header = header.replace(old, new)

    for path in re.findall(r"(?m)^\.include (\S+)", header):
        if not Path(path).is_file():
            raise DeckError(f"no model file {path}")
    return header


def write_header(crossing, folder):
    text = (f"* crossing {crossing.number}: {crossing.label()}\n"
            f"{model_lines(crossing.process, crossing.passives)}\n"
            f".option seed=1\n.temp {crossing.temp:g}\n.param vdd={crossing.vdd:g}\n")
    path = folder / "header.spice"
    path.write_text(text)
    return path


def replace(text, old, new, count, deck):
    found = text.count(old)
    if found != count:
        raise DeckError(f"{deck}: expected {count} of '{old}', found {found}")
    return text.replace(old, new)


def corner_copy(deck, crossing, header):
    text = (ROOT / "tests" / "cases" / deck).read_text()
    block = re.search(r"(?ms)^\.param MC_MM_SWITCH=.*?^\.param vdd=1\.8\n", text)
    if block is None:
        raise DeckError(f"{deck}: no model block ending in .param vdd=1.8")
    text = text.replace(block[0], f".include {header}\n")
    title, rest = text.split("\n", 1)
    text = f"{title}, crossing {crossing.number} ({crossing.label()})\n{rest}"
    text = text.replace("../../cells/", f"{ROOT}/cells/").replace("../../benches/", f"{ROOT}/benches/")
    if "../" in text:
        raise DeckError(f"{deck}: a relative path is left")
    return text


def slice_deck(crossing, header):
    return separate_prints(corner_copy("slice_read.sp", crossing, header))


def timing_deck(crossing, header):
    return separate_prints(corner_copy("timing_cycle.sp", crossing, header))


def separate_prints(text):
    """One print a figure, so that a failed measure voids only the figures built on it."""
    return re.sub(r"(?m)^print (.+)$", lambda match: "\n".join(f"print {name}" for name in match[1].split()), text)


def netlist(folder):
    path = folder / "cells.spice"
    path.write_text("".join(f".include {ROOT}/cells/{name}.spice\n" for name in LEAF_CELLS))
    return path


def spice_init(folder):
    """The start-up file that signoff gives its command benches."""
    place = folder / "spiceinit"
    place.mkdir(exist_ok=True)
    (place / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    return place


def execute(command, cwd, log, env=None):
    """Run to completion and return (exit code, cpu seconds of the process and its children)."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, env=env)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def check_log(run, text, needed, figures=True, spice=True):
    lines = text.splitlines()
    failed = [FAILED_MEASURE.match(line)[1] for line in lines if FAILED_MEASURE.match(line)]
    for line in lines:
        if ERROR.search(line) and not FAILED_MEASURE.match(line) and not (failed and FOLLOW_ON.match(line)):
            run.problems.append(f"ngspice: {line.strip()[:160]}")
    if spice:
        temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
        if not temps:
            run.problems.append("the log names no analysis temperature")
        elif temps != {float(run.crossing.temp)}:
            run.problems.append(f"ran at {sorted(temps)} C, not {run.crossing.temp:g} C")
    if not figures:
        return
    for name, value in PRINTED.findall(text):
        try:
            run.figures[name] = float(value)
        except ValueError:
            run.problems.append(f"unreadable figure {name} = {value}")
    reason = f"the measure {', '.join(failed)} failed" if failed else "it was not printed"
    for name in needed:
        if name not in run.figures:
            run.missing[name] = reason


def fresh(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)


def run_deck(run, text):
    fresh(run.folder)
    deck = run.folder / f"{run.block}.sp"
    deck.write_text(text)
    code, run.cpu = execute([NGSPICE, "-b", deck.name], run.folder, run.folder / f"{run.block}.log")
    if code != 0:
        run.problems.append(f"ngspice exited with {code}")
    check_log(run, (run.folder / f"{run.block}.log").read_text(errors="replace"),
              [limit.figure for limit in LIMITS[run.block]])


def run_cal(run, header, cells, init):
    fresh(run.folder)
    crossing = run.crossing
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells),
                       SIGNOFF_DIR=str(run.folder), SIGNOFF_CORNER=f"crossing{crossing.number}",
                       SIGNOFF_PROCESS=crossing.process, SIGNOFF_VDD=f"{crossing.vdd:g}",
                       SIGNOFF_TEMP=f"{crossing.temp:g}", SIGNOFF_RES=crossing.passives,
                       SIGNOFF_CAP=crossing.passives, SPICE_USERINIT_DIR=str(init),
                       OPENBLAS_NUM_THREADS="1")
    log = run.folder / "cal.log"
    code, run.cpu = execute([sys.executable, "benches/cal.py"], ROOT, log, environment)
    text = log.read_text(errors="replace")
    if code != 0:
        said = [line.strip() for line in text.splitlines() if line.startswith("cal:")]
        run.problems.append(f"benches/cal.py exited with {code}" + (f" ({said[-1][:160]})" if said else ""))
    for name in ("calibration.log", "dc.log"):
        path = run.folder / name
        if path.is_file():
            check_log(run, path.read_text(errors="replace"), [], figures=False)
    check_log(run, text, [limit.figure for limit in LIMITS["cal"]], spice=False)


def table(rows, heads):
    widths = [max(len(str(row[i])) for row in rows + [heads]) for i in range(len(heads))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(head.ljust(width) for head, width in zip(heads, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 80, break_on_hyphens=False)


def document(runs, cpu, wall, parallel):
    rows = []
    for crossing in CROSSINGS:
        for block in LIMITS:
            run = runs[(crossing.number, block)]
            for limit in LIMITS[block]:
                value = run.figures.get(limit.figure)
                if run.problems:
                    result = "run failed"
                elif value is None:
                    result = "missing"
                else:
                    result = limit.shown(value)
                    if not limit.met(value, crossing.vdd):
                        result += ", missed"
                rows.append((crossing.number, block, limit.figure, limit.text, result))

    crossing_rows = [(crossing.number, crossing.process, f"{crossing.vdd:g} V", f"{crossing.temp:g} C",
                      crossing.passives) for crossing in CROSSINGS]
    for number, (crossing, corner) in SKIPPED.items():
        crossing_rows.append((number, crossing.process, f"{crossing.vdd:g} V", f"{crossing.temp:g} C",
                              f"{crossing.passives}, same as {corner}, not rerun"))
    crossing_rows.sort()

    failures = []
    for crossing in CROSSINGS:
        for block in LIMITS:
            notes = runs[(crossing.number, block)].notes()
            if notes:
                failures.append(textwrap.fill(f"- Crossing {crossing.number} ({crossing.label()}), {block}. "
                                              + " ".join(notes), 80, subsequent_indent="  ",
                                              break_on_hyphens=False))

    opening = paragraph(f"""
        This page was written by ``{COMMAND}``. It ran the slice, timing and calibration
        benches once each, on the schematic, at the crossings of process, supply,
        temperature and passives that the five corners of the sign-off leave out. The
        runs took {cpu:.0f} s of CPU and {wall / 60:.0f} minutes of wall time, {parallel} at a time.""")
    benches = paragraph("""
        The slice bench is a copy of the slice read deck of the block tests, whose
        levels follow the supply (the '0' at 0.35 VDD, RP and Q at VDD/2). A '0' is
        timed from RP's rise to the line's last sample above its level, so a line that
        the cell discharges while RP still rises is sensed at once, and the peak of the
        '0' line after RP rises is printed beside it. Each figure is printed on its own.
        The timing bench is a copy of the timing
        cycle deck. Its order limits ask for EN low, then INIT high, then RP low, and its
        hold limits ask that INITR stays below a tenth of VDD and RPR above nine tenths
        while HOLD_R is set. The calibration bench is the cal bench of the sign-off, given
        the same model lines.""")

    text = f"""Crossings
=========

{opening}

Crossings run
-------------

{table(crossing_rows, ("Crossing", "Process", "Supply", "Temperature", "R and C"))}

{benches}

Results
-------

{table(rows, ("Crossing", "Block", "Figure", "Limit", "Result"))}

Failures and misses
-------------------

{chr(10).join(failures) if failures else "None."}
"""
    DOCUMENT.write_text(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--block", choices=sorted(LIMITS),
                        help="run one block only; the page is then not written")
    parser.add_argument("--parallel", type=int, default=PARALLEL, help="runs at a time")
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    blocks = [arguments.block] if arguments.block else list(LIMITS)
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("PDK_ROOT") or not LIBRARY.is_file():
        print(f"crossings: no sky130A under PDK_ROOT ({LIBRARY} is missing)", file=sys.stderr)
        return 2
    if not CONTROLLER.is_file():
        print(f"crossings: {CONTROLLER} is missing, run make ctrl first", file=sys.stderr)
        return 2

    # decks and headers
    init = spice_init(folder)
    cells = netlist(folder)
    runs, work = {}, []
    for crossing in CROSSINGS:
        place = folder / f"crossing{crossing.number}"
        place.mkdir(exist_ok=True)
        header = write_header(crossing, place)
        for block in blocks:
            run = Run(crossing, block, place / block)
            runs[(crossing.number, block)] = run
            if block == "slice":
                work.append((run, lambda run, header=header: run_deck(run, slice_deck(run.crossing, header))))
            elif block == "timing":
                work.append((run, lambda run, header=header: run_deck(run, timing_deck(run.crossing, header))))
            else:
                work.insert(0, (run, lambda run, header=header: run_cal(run, header, cells, init)))

    # runs, longest first
    lock = threading.Lock()
    start = time.monotonic()

    def task(item):
        run, job = item
        try:
            job(run)
        except (DeckError, OSError) as error:
            run.problems.append(str(error))
        with lock:
            state = " ".join(run.notes()) or "ok"
            print(f"crossing {run.crossing.number} {run.block}: {run.cpu:.0f} s cpu, {state}", flush=True)

    with ThreadPoolExecutor(max_workers=arguments.parallel) as pool:
        list(pool.map(task, work))
    wall = time.monotonic() - start
    cpu = sum(run.cpu for run in runs.values())

    summary = {f"{number}.{block}": {"crossing": run.crossing.label(), "figures": run.figures,
                                      "notes": run.notes(), "cpu_s": run.cpu}
               for (number, block), run in runs.items()}
    (folder / "figures.json").write_text(json.dumps(summary, indent=1) + "\n")
    bad = [key for key, entry in summary.items() if entry["notes"]]
    print(f"crossings: {cpu:.0f} s cpu, {wall:.0f} s wall, {len(bad)} of {len(summary)} runs failed or missed a limit")
    if arguments.block:
        print(f"crossings: {arguments.block} only, so {DOCUMENT.relative_to(ROOT)} was left as it was")
    else:
        document(runs, cpu, wall, arguments.parallel)
        print(f"crossings: wrote {DOCUMENT.relative_to(ROOT)}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
