#!/usr/bin/env python3
"""The tools check stops a run with a plain message."""

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from cases_runner import case, main  # noqa: E402

TOOLS = ["ngspice", "magic", "netgen", "verilator", "iverilog", "vvp", "signoff"]


def tools_check(environment):
    return subprocess.run(["make", "-s", "--no-print-directory", "tools"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def path_without(left_out):
    """A PATH folder that links every tool and the shell, except left_out."""
    folder = tempfile.mkdtemp(prefix="vicra_path_")
    for name in TOOLS + ["make", "sh", "bash"]:
        found = shutil.which(name)
        if name != left_out and found:
            os.symlink(found, Path(folder) / name)
    return folder


@case
def all_tools_and_the_kit():
    result = tools_check(dict(os.environ))
    assert result.returncode == 0, result.stdout + result.stderr


@case
def missing_ngspice():
    folder = path_without("ngspice")
    try:
        result = tools_check(dict(os.environ, PATH=folder))
    finally:
        shutil.rmtree(folder)
    assert result.returncode != 0, result.stdout
    assert "missing tools: ngspice" in result.stdout, result.stdout


@case
def missing_magic():
    folder = path_without("magic")
    try:
        result = tools_check(dict(os.environ, PATH=folder))
    finally:
        shutil.rmtree(folder)
    assert result.returncode != 0 and "missing tools: magic" in result.stdout, result.stdout


@case
def wrong_kit_folder():
    result = tools_check(dict(os.environ, PDK_ROOT="/nokit"))
    assert result.returncode != 0, result.stdout
    assert "no sky130A under PDK_ROOT" in result.stdout, result.stdout


@case
def kit_folder_unset():
    environment = dict(os.environ)
    environment.pop("PDK_ROOT", None)
    result = tools_check(environment)
    assert result.returncode != 0 and "PDK_ROOT is not set" in result.stdout, result.stdout


if __name__ == "__main__":
    sys.exit(main("tools"))
