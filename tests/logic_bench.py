#!/usr/bin/env python3
"""Logic bench: the SystemVerilog top vicra, the controller with the real-number
model of the macro, in Icarus, one run for each replica column."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/vicra_ctrl.sv", "model/vicra_macro.sv", "rtl/vicra.sv", "tests/cases/logic_tb.sv"]
PLUSARGS = ROOT / "tests" / "cases" / "logic.args"
COMPILE_TIMEOUT = 60
RUN_TIMEOUT = 30
JOBS = 2

# replica column of each run, on top of the typical plusargs
SCENARIOS = {
    "nominal": {},
    "leaky": {"i_leak_r": "100e-9"},
    "weak_keeper": {"i_leak_r": "1e-6"},
    "open_replica": {"i_cell_r": "0"},
}

SUMMARY = re.compile(r"^logic_tb: scenario (\S+) checks (\d+) failures (\d+) unknown_outputs (\d+)$",
                     re.MULTILINE)
RESET = re.compile(r"^logic_tb: scenario (\S+) shortest reset ([\d.]+) ns$", re.MULTILINE)
CALIBRATION = re.compile(r"^(\S+): RATE (\d) cal_done at rise (\d+) after the (CAL rise|PD fall),", re.MULTILINE)


class BenchError(Exception):
    pass


def typical_plusargs():
    values = {}
    for number, line in enumerate(PLUSARGS.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = re.fullmatch(r"\+(\w+)=(\S+)", line)
        if not match:
            raise BenchError(f"{PLUSARGS.name}:{number}: not a plusarg: {line}")
        values[match.group(1)] = match.group(2)
    return values


def compile_testbench(folder):
    image = folder / "logic_tb.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(ROOT / path) for path in SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_TIMEOUT)
    except FileNotFoundError:
        raise BenchError("iverilog not found")
    except subprocess.TimeoutExpired:
        raise BenchError(f"iverilog ran over {COMPILE_TIMEOUT} s")
    sys.stderr.write(result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed with exit code {result.returncode}")
    return image


def run_scenario(image, folder, name, values):
    command = ["vvp", "-n", str(image), f"+scenario={name}"]
    command += [f"+{key}={value}" for key, value in values.items()]
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT, cwd=folder)
    except FileNotFoundError:
        raise BenchError("vvp not found")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: vvp ran over {RUN_TIMEOUT} s")
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {result.returncode}, see {log}")
    if re.search(r"^(FATAL|ERROR|VVP ERROR)", result.stdout + result.stderr, re.MULTILINE):
        raise BenchError(f"{name}: the run reported an error, see {log}")

    summaries = SUMMARY.findall(result.stdout)
    if len(summaries) != 1 or summaries[0][0] != name:
        raise BenchError(f"{name}: no single summary line for this scenario, see {log}")
    checks, failures, unknown = (int(field) for field in summaries[0][1:])
    if checks == 0:
        raise BenchError(f"{name}: no check ran")
    failed = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    summary = f"logic_tb: scenario {name} checks {checks} failures {failures} unknown_outputs {unknown}"
    recalibrations = [(start, int(rate), int(rises))
                      for scenario, rate, rises, start in CALIBRATION.findall(result.stdout) if scenario == name]
    resets = [float(low) for scenario, low in RESET.findall(result.stdout) if scenario == name]
    if len(resets) != 1 or resets[0] <= 0.0:
        raise BenchError(f"{name}: no shortest reset pulse reported, see {log}")
    return summary, failed, failures, unknown, recalibrations, resets[0]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        base = typical_plusargs()
        image = compile_testbench(folder)
        with ThreadPoolExecutor(JOBS) as pool:
            runs = [pool.submit(run_scenario, image, folder, name, {**base, **overrides})
                    for name, overrides in SCENARIOS.items()]
            results = [run.result() for run in runs]
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for summary, failed, *_ in results:
        for line in failed:
            print(line, file=sys.stderr)
        print(summary)
    print(f"failures = {sum(result[2] for result in results)}")
    print(f"unknown_outputs = {sum(result[3] for result in results)}")
    print(f"reset_low_min_ns = {min(result[5] for result in results):.1f}")

    # rises to cal_done, first and last code, at each RATE: from the one that
    # samples CAL, and from the one that samples PD low, wake-up wait included
    for start, prefix in (("CAL rise", "recal_rises"), ("PD fall", "recal_pd_rises")):
        for rate in (0, 1, 2):
            rises = [count for result in results for found, at, count in result[4]
                     if found == start and at == rate]
            if not rises:
                print(f"logic: no recalibration after the {start} at RATE {rate} was reported", file=sys.stderr)
                return 1
            print(f"{prefix}_rate{rate}_min = {min(rises)}")
            print(f"{prefix}_rate{rate}_max = {max(rises)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
