#!/usr/bin/env python3
"""Known-answer tests of the ngspice time report."""

import io
import sys
import tempfile
from contextlib import redirect_stdout, redirect_stderr
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
import cpu_report  # noqa: E402
from cases_runner import case, main  # noqa: E402


def write(folder, path, text):
    target = Path(folder) / path
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)


def report(*folders):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = cpu_report.main([str(f) for f in folders])
    return status, out.getvalue()


@case
def benches_and_a_fault():
    with tempfile.TemporaryDirectory() as folder:
        write(folder, "spec/byte/tt/run.log", "x\nTotal analysis time (seconds) = 300.5\n")
        write(folder, "spec/byte/ss_cold/run.log", "Total analysis time (seconds) = 100\n")
        # a command bench: its own summary repeats its decks' logs and is not counted
        write(folder, "spec/cal/tt/calibration.log", "Total analysis time (seconds) = 40\n")
        write(folder, "spec/cal/tt/command.log", "ngspice analysis time of calibration.sp: 40.0 s\n")
        write(folder, "faults/clean-1.log", "ngspice analysis time of known.sp: 250.0 s\n"
              "ngspice analysis time of dc.sp: 5.0 s\n")
        totals = cpu_report.collect(folder)
        assert totals["spec/byte"] == [400.5, 2], totals
        assert totals["spec/cal"] == [40.0, 1], totals
        assert totals["faults"] == [255.0, 2], totals
        status, text = report(folder)
        assert status == 0 and "all runs: 696 s" in text, text


@case
def missing_folder_fails():
    status, _ = report("/nonexistent/signoff/run")
    assert status == 1


@case
def folder_without_times_fails():
    with tempfile.TemporaryDirectory() as folder:
        write(folder, "spec/byte/tt/run.log", "no time here\n")
        status, _ = report(folder)
        assert status == 1


@case
def no_folder_named_fails():
    status, _ = report()
    assert status == 2


if __name__ == "__main__":
    sys.exit(main("cpu_report"))
