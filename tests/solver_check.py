#!/usr/bin/env python3
"""Reruns a signoff run's own decks under another solver setting, with signoff's
.spiceinit, in build/solver_check/.

    taskset -c CORES python3 tests/solver_check.py margin build/signoff/vicra.sim.margin [SAMPLE ...]
    taskset -c CORES python3 tests/solver_check.py gear build/signoff/vicra.sim.BENCH ss_cold_vdd_1.2
"""

import os
import re
import shlex
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "solver_check"
TOLERANCE_MV = 5.0
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?[0-9][0-9.]*(?:[eE][-+]?[0-9]+)?)\s*$", re.M)
SECONDS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
GEAR = re.compile(r"^\.options?\s+method\s*=\s*gear\s*\n", re.M | re.I)
RELAXED = re.compile(r"^set\s+xtrtol\s*=\s*\d+\s*\n", re.M | re.I)
CONTROL = re.compile(r"^\.control\s*$", re.M | re.I)

# Trapezoidal integration at trtol 1 and the default reltol read sample 8 of
# ss_cold 6.4 mV below this reference, so the reference also tightens reltol.
REFERENCE = ".option reltol=1e-4\n"


class CheckError(Exception):
    pass


def figures(*logs):
    found = {}
    for log in logs:
        found.update(FIGURE.findall(log.read_text(errors="replace")))
    return found


def seconds(*logs):
    return sum(float(value) for log in logs
               for value in SECONDS.findall(log.read_text(errors="replace")))


def fresh(name):
    copy = OUT / name
    if copy.exists():
        shutil.rmtree(copy)
    copy.mkdir(parents=True)
    return copy


def spiceinit(run):
    init = OUT / "spice"
    init.mkdir(parents=True, exist_ok=True)
    shutil.copy(run / "spice" / ".spiceinit", init)
    return dict(os.environ, SPICE_USERINIT_DIR=str(init))


def ngspice(folder, environment, deck="run.sp", log="run.log"):
    with open(folder / log, "w") as handle:
        subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                       stdout=handle, stderr=subprocess.STDOUT, check=False)
    return folder / log


# margin against trapezoidal integration at trtol 1 and reltol 1e-4
def reference_deck(deck):
    text = deck.read_text()
    text, gear = GEAR.subn("", text)
    text, relaxed = RELAXED.subn("", text)
    if relaxed > 1 or gear > 1:
        raise CheckError(f"{deck} sets xtrtol {relaxed} times and gear {gear} times")
    text, controls = CONTROL.subn(lambda found: REFERENCE + found.group(0), text)
    if controls != 1:
        raise CheckError(f"{deck} has {controls} control sections")
    return text


def margin_of(log):
    value = figures(log).get("margin_mv")
    if value is None:
        raise CheckError(f"{log} prints no margin")
    return float(value), seconds(log)


def margin(arguments):
    if not arguments:
        raise CheckError("name the margin run folder")
    run = Path(arguments[0])
    samples = {int(log.parent.name.rsplit("_", 1)[1]): log.parent
               for log in (run / "spec" / "margin").glob("*_sample_*/run.log")}
    if not samples:
        raise CheckError(f"no margin samples under {run}/spec/margin")
    own = {number: margin_of(folder / "run.log") for number, folder in samples.items()}
    if len(arguments) > 1:
        chosen = [int(number) for number in arguments[1:]]
    else:
        ranked = sorted(own, key=lambda number: own[number][0])
        chosen = [ranked[0], ranked[-1]]
    missing = [number for number in chosen if number not in samples]
    if missing:
        raise CheckError(f"no sample {missing} in {run}")
    environment = spiceinit(run)

    def rerun(number):
        folder = samples[number]
        copy = fresh(folder.name)
        shutil.copy(folder / "cells.spice", copy)
        (copy / "run.sp").write_text(reference_deck(folder / "run.sp"))
        return margin_of(ngspice(copy, environment))

    with ThreadPoolExecutor(max_workers=2) as pool:
        reference = dict(zip(chosen, pool.map(rerun, chosen)))

    failed = False
    print("sample  run (mV)  reference (mV)  difference (mV)  run (s)  reference (s)")
    for number in chosen:
        (value, time), (value_ref, time_ref) = own[number], reference[number]
        difference = value - value_ref
        failed |= abs(difference) > TOLERANCE_MV
        print(f"{number:6d}  {value:8.1f}  {value_ref:14.1f}  {difference:15.1f}"
              f"  {time:7.1f}  {time_ref:13.1f}")
    print(f"solver_check: {'FAIL' if failed else 'pass'}, limit {TOLERANCE_MV:g} mV")
    return 1 if failed else 0


# a bench's figures under gear
def gear_deck(deck):
    text = deck.read_text()
    if GEAR.search(text):
        raise CheckError(f"{deck} already runs gear")
    text, controls = CONTROL.subn(lambda found: ".options method=gear\n" + found.group(0), text)
    if controls != 1:
        raise CheckError(f"{deck} has {controls} control sections")
    return text


def recorded(folder, log):
    """Folder and command line of a run, from signoff's record of it."""
    words = shlex.split((folder / f"{log}.cmd").read_text())
    if len(words) < 4 or words[0] != "cd" or words[2] != "&&":
        raise CheckError(f"{folder}/{log}.cmd is not 'cd FOLDER && COMMAND'")
    return Path(words[1]), words[3:]


def run_recorded(folder, log, copy, environment):
    where, command = recorded(folder, log)
    if where == folder:
        where = copy
    with open(copy / log, "w") as handle:
        subprocess.run(command, cwd=where, env=environment, stdout=handle,
                       stderr=subprocess.STDOUT, check=False)
    return copy / log


def gear(arguments):
    if len(arguments) != 2:
        raise CheckError("name the bench's run and the folder of a corner or point in it")
    run, where = Path(arguments[0]).resolve(), arguments[1]
    benches = [path.name for path in (run / "spec").glob("*") if (path / where).is_dir()]
    if len(benches) != 1:
        raise CheckError(f"{len(benches)} benches have a run {where} under {run}/spec")
    bench = benches[0]
    folder = run / "spec" / bench / where
    if not any((folder / log).exists() for log in ("run.log", "command.log")):
        raise CheckError(f"no run at {folder}")
    copy = fresh(f"{bench}_{where}_gear")
    environment = dict(spiceinit(run), SIGNOFF_DIR=str(copy))

    if (folder / "run.sp").exists():
        shutil.copy(folder / "cells.spice", copy)
        (copy / "run.sp").write_text(gear_deck(folder / "run.sp"))
        ngspice(copy, environment)
    else:
        # a command bench writes its own decks, so ngspice is wrapped to add gear to each
        wrapper = copy / "ngspice_gear"
        wrapper.write_text(f"#!/bin/sh\nexec {shlex.quote(sys.executable)} "
                           f"{shlex.quote(str(Path(__file__).resolve()))} wrap \"$@\"\n")
        wrapper.chmod(0o755)
        environment.update(command_environment(folder), NGSPICE=str(wrapper))
        run_recorded(folder, "command.log", copy, environment)
    if (folder / "post.log").exists():
        run_recorded(folder, "post.log", copy, environment)

    logs = sorted(folder.glob("*.log"))
    new_logs = [copy / log.name for log in logs]
    own, under_gear = figures(*logs), figures(*new_logs)
    if not own or set(own) != set(under_gear):
        raise CheckError(f"figures differ in name: {sorted(set(own) ^ set(under_gear))}")
    print(f"{bench} at {where}")
    print(f"{'figure':24s}  {'run':>14s}  {'gear':>14s}  difference")
    for name in own:
        difference = float(under_gear[name]) - float(own[name])
        print(f"{name:24s}  {own[name]:>14s}  {under_gear[name]:>14s}  {difference:+.4g}")
    print(f"ngspice time: run {seconds(*logs):.1f} s, gear {seconds(*new_logs):.1f} s")
    return 0


def command_environment(folder):
    """What signoff hands a command bench: the corner's header, the cells and the supply."""
    header = folder / "header.spice"
    supply = re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", header.read_text())
    if not supply or not (folder / "cells.spice").exists():
        raise CheckError(f"{folder} has no header with a supply, or no cells")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_VDD": supply[1]}


def wrap(arguments):
    """ngspice for a command bench's decks, each with gear added."""
    deck = Path(arguments[-1])
    deck.write_text(gear_deck(deck))
    os.execvp("ngspice", ["ngspice"] + arguments)


def main(arguments):
    modes = {"margin": margin, "gear": gear}
    if arguments[:1] == ["wrap"]:
        wrap(arguments[1:])
    if not arguments or arguments[0] not in modes:
        print("solver_check: margin RUN [SAMPLE ...] or gear RUN FOLDER", file=sys.stderr)
        return 2
    try:
        return modes[arguments[0]](arguments[1:])
    except (CheckError, OSError, ValueError) as error:
        print(f"solver_check: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
