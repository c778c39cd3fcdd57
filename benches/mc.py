#!/usr/bin/env python3
"""Reads of the byte over fixed-seed mismatch at tt and ss_cold.

signoff sim writes the byte's deck at each corner and runs the nominal sample.
Each mismatch sample is that deck with the kit's mismatch switched on and its
own seed, run in its own folder and judged by benches/readcheck.py. The table
goes to doc/mc.rst, failures included."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/vicra.toml"
CORNERS = ["tt", "ss_cold"]
FIGURES = ["read_errors", "t_sense_ns", "one_decision_min_v", "one_decision_min_share",
           "bl_min_v", "cal_cycles", "trim_code"]
NGSPICE = os.environ.get("NGSPICE", "ngspice")
SIGNOFF = os.environ.get("SIGNOFF", "signoff")


class McError(Exception):
    pass


def nominal(corner, out, reuse=False):
    """Runs the byte at one corner through signoff sim and returns its run folder."""
    folder = out / "spec" / "byte" / corner
    if reuse and (folder / "byte.txt").exists():
        return folder
    result = subprocess.run([SIGNOFF, "sim", CONFIG, "byte", "--corner", corner, "-j", "1",
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{corner}.sim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "run.sp").exists():
        raise McError(f"signoff sim of the byte at {corner} failed (see {out.parent}/{corner}.sim.log)")
    return folder


def sample_deck(text, seed):
    """The nominal deck with mismatch on and its own seed."""
    text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?m)^\.option seed=\d+\s*$", f".option seed={seed}", text)
    # signoff sets the kit's switches twice, at the top and after the control section
    if switched < 1 or seeded != 1:
        raise McError("the deck has no mismatch switch or no single seed line")
    return text


def judge(folder):
    """Figures of one run from readcheck.py, and ngspice's analysis time."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "readcheck.py")],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise McError(f"readcheck failed in {folder}: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise McError(f"no {', '.join(missing)} in {folder}")
    log = (folder / "run.log").read_text(errors="replace")
    found = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    figures["cpu_s"] = float(found.group(1)) if found else None
    return figures


def run_sample(corner, base, seed, work):
    folder = work / corner / f"sample_{seed}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(base / "cells.spice", folder / "cells.spice")
    (folder / "run.sp").write_text(sample_deck((base / "run.sp").read_text(), seed))
    with open(folder / "run.log", "w") as log:
        subprocess.run([NGSPICE, "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    try:
        return corner, seed, judge(folder), None
    except McError as error:
        return corner, seed, None, str(error)


def table(results):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Seed", "     - Read errors", "     - Worst sensing time (ns)",
             "     - Lowest '1' at the decision (V)", "     - Over VDD", "     - Lowest BL (V)",
             "     - Cal cycles", "     - Code", "     - ngspice time (s)"]
    for corner, seed, figures, error in results:
        label = "nominal" if seed == 0 else str(seed)
        if figures is None:
            lines += [f"   * - {corner}", f"     - {label}", f"     - run failed: {error}"]
            lines += ["     -"] * 7
            continue
        cpu = "not printed" if figures["cpu_s"] is None else f"{figures['cpu_s']:.0f}"
        lines += [f"   * - {corner}", f"     - {label}", f"     - {int(figures['read_errors'])}",
                  f"     - {figures['t_sense_ns']:.2f}", f"     - {figures['one_decision_min_v']:.3f}",
                  f"     - {figures['one_decision_min_share']:.3f}", f"     - {figures['bl_min_v']:.3f}",
                  f"     - {int(figures['cal_cycles'])}", f"     - {int(figures['trim_code'])}",
                  f"     - {cpu}"]
    return "\n".join(lines)


def document(results, samples, source):
    failed = [(c, s) for c, s, f, e in results if f is None or f["read_errors"] > 0]
    summary = ("Every sample read the four patterns without error." if not failed else
               "Samples with read errors or a failed run: "
               + ", ".join(f"{c} seed {s}" for c, s in failed) + ".")
    for corner in CORNERS:
        runs = [f for c, s, f, e in results if c == corner and s > 0 and f is not None]
        if runs:
            slowest = max(f["t_sense_ns"] for f in runs)
            lowest = min(f["one_decision_min_share"] for f in runs)
            summary += (f" Over the seeds at {corner}, the slowest '0' took {slowest:.2f} ns and "
                        f"the lowest '1' at the decision was {lowest:.3f} VDD.")
    summary = textwrap.fill(summary, 80)
    opening = textwrap.fill(" ".join(f"""This page is written by ``make mc`` (benches/mc.py), which runs the byte bench at
tt and at ss_cold with the kit's mismatch on, {samples} fixed seeds at each corner
(seeds 1 to {samples}), beside the nominal run of each corner. {source} Each run
reads A5, 5A, FF and 00 at 1 MHz and 125 kHz after calibration, and is judged by
the byte bench's own checker. The sensing time is that of the slowest '0' of the
run, and the lowest '1' is the lowest bit line of any '1' at the latch's decision (EN's fall after the rise that ends the read).""".split()), 80)
    return f"""Mismatch reads of the byte
==========================

{opening}

{summary}

{table(results)}
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--source", default="The nine slices are the drawn slice's extraction "
                        "(capacitance only), and the timing block, bias and replica column are "
                        "schematic.")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "mc.rst"))
    parser.add_argument("--reuse-nominal", action="store_true",
                        help="keep the nominal runs already in build/mc")
    args = parser.parse_args()
    work = ROOT / "build" / "mc"
    try:
        with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
            bases = dict(zip(CORNERS, pool.map(lambda c: nominal(c, work / f"{c}_nominal",
                                                                       args.reuse_nominal),
                                               CORNERS)))
        results = [(c, 0, judge(bases[c]), None) for c in CORNERS]
    except McError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    jobs = [(c, bases[c], seed, work) for c in CORNERS for seed in range(1, args.samples + 1)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results += list(pool.map(lambda job: run_sample(*job), jobs))
    results.sort(key=lambda r: (CORNERS.index(r[0]), r[1]))
    Path(args.doc).write_text(document(results, args.samples, args.source))
    for corner, seed, figures, error in results:
        print(f"{corner} seed {seed}: " + (error if figures is None else
              ", ".join(f"{name} = {figures[name]:.4g}" for name in FIGURES)))
    broken = [r for r in results if r[2] is None]
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
