#!/usr/bin/env python3
import json
import math
import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "vicra_ctrl"
PLATFORM = "sky130hd"
VARIANT = "base"
TIMEOUT_S = 1800
THREADS = 2


class FlowError(Exception):
    pass


def stage_dirs(work):
    return {kind: work / kind / PLATFORM / DESIGN / VARIANT
            for kind in ("logs", "objects", "reports", "results")}


def run_flow(flow_home, work, log_path):
    # A stale result would let make skip the stages, so the design's own
    # folders are emptied before every run.
    for folder in stage_dirs(work).values():
        shutil.rmtree(folder, ignore_errors=True)

    # the top make's flags and variables must not reach the flow's make
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    command = ["make", "-C", str(flow_home),
               f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={flow_home}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"]

    with open(log_path, "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT,
                                   env=env, start_new_session=True)
        try:
            code = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"flow timed out after {TIMEOUT_S} s, see {log_path}")
    if code != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"flow exited with {code}, see {log_path}")


def read_metrics(path):
    if not path.is_file():
        raise FlowError(f"missing metrics {path}")
    with open(path) as handle:
        return json.load(handle)


def number(metrics, key, source, kind):
    # OpenSTA reports a slack with no path behind it as about 1e30
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{key} missing or not a number in {source}")
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise FlowError(f"{key} has no finite value in {source}")
    return kind(value)


def check_corners(log_path):
    # The flow's worst slack spans every corner of the session, so both
    # Liberty corners must have been read by the final report.
    if not log_path.is_file():
        raise FlowError(f"missing log {log_path}")
    text = log_path.read_text()
    for corner in ("slow", "fast"):
        if f"read_liberty -corner {corner} " not in text:
            raise FlowError(f"corner {corner} not read in {log_path}")


def figures(work):
    dirs = stage_dirs(work)
    route_json = dirs["logs"] / "5_2_route.json"
    final_json = dirs["logs"] / "6_report.json"
    route = read_metrics(route_json)
    final = read_metrics(final_json)

    # routing violations left by the detailed router, plus nets that break
    # the antenna rule after its last check
    drc = number(route, "detailedroute__route__drc_errors", route_json, int)
    antenna = number(route, "detailedroute__antenna__violating__nets", route_json, int)

    check_corners(dirs["logs"] / "6_report.log")
    setup = number(final, "finish__timing__setup__ws", final_json, float)
    hold = number(final, "finish__timing__hold__ws", final_json, float)
    return drc + antenna, setup, hold


OUTPUTS = [f"dout[{bit}]" for bit in range(8)] + ["cal_done", "cal_fail"]
# DOUT changes on the clock fall, the calibration flags on the rise
LAUNCH = {port: "fall" if port.startswith("dout") else "rise" for port in OUTPUTS}
CORNERS = ("slow", "fast")
# 1 MHz and 125 kHz share the 1 us timing, since 125 kHz only lengthens the period
PERIODS_NS = {"1us": 1000.0, "250ns": 250.0}


def timing(work, period_ns, log_path):
    """Setup and hold slack of each corner at one clock period, the latest (slow)
    and earliest (fast) clock-to-output delay of every output to the
    microcontroller after its launching clock edge, and the setup and hold slack
    of Q at the DOUT registers at each corner, in ns, from the routed netlist
    with its extracted wiring."""
    environment = dict(os.environ, RESULTS=str(stage_dirs(work)["results"]),
                       LIBERTY_DIR=f"{os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/lib",
                       PERIOD_NS=f"{period_ns}", SDC_FILE=str(ROOT / "flow" / "constraint.sdc"))
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "sta.tcl")]
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=600)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the timing run at {period_ns:g} ns ran over 600 s")
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"the timing run at {period_ns:g} ns failed (exit {result.returncode}), see {log_path}")

    period = None
    slacks = {"setup": {}, "hold": {}}
    delays = {"latest": {}, "earliest": {}}
    q_slacks = {"setup": {}, "hold": {}}
    for line in result.stdout.splitlines():
        fields = line.split()
        kind = fields[0] if fields else ""
        if kind == "period":
            if len(fields) != 2:
                raise FlowError(f"unreadable line '{line}' in {log_path}")
            period = float(fields[1])
        elif kind == "slack":
            if len(fields) != 5 or fields[1] not in slacks or fields[2] not in CORNERS:
                raise FlowError(f"unreadable line '{line}' in {log_path}")
            slacks[fields[1]][fields[2]] = float(fields[4])
        elif kind == "input":
            if len(fields) != 5 or fields[1] not in q_slacks or fields[2] not in CORNERS:
                raise FlowError(f"unreadable line '{line}' in {log_path}")
            q_slacks[fields[1]][fields[2]] = float(fields[4])
        elif kind == "output":
            if len(fields) != 6 or fields[1] not in delays:
                raise FlowError(f"unreadable line '{line}' in {log_path}")
            if LAUNCH.get(fields[3]) != fields[4]:
                raise FlowError(f"{fields[3]} is launched on the clock {fields[4]}, not the "
                                f"{LAUNCH.get(fields[3])}, in {log_path}")
            delays[fields[1]][fields[3]] = float(fields[5])

    if period is None or abs(period - period_ns) > 1e-6 * period_ns:
        raise FlowError(f"the clock period in {log_path} is {period}, not {period_ns:g} ns")
    for check in ("setup", "hold"):
        for name, found in ((check, slacks[check]), (f"Q's {check}", q_slacks[check])):
            if sorted(found) != sorted(CORNERS):
                raise FlowError(f"{name} slack found at {sorted(found)}, not at every corner, in {log_path}")
    for name, found in delays.items():
        if sorted(found) != sorted(OUTPUTS):
            raise FlowError(f"{name} delays found for {sorted(found)}, not for every output, in {log_path}")
    return slacks, delays, q_slacks


def check_retiming(own, retimed, tolerance_ns=0.002):
    # The timing run reads the flow's constraints at 1 us on the routed result,
    # so it must give the flow's own worst slacks, or the 250 ns run means nothing.
    for check in ("setup", "hold"):
        worst = min(retimed[check].values())
        if abs(worst - own[check]) > tolerance_ns:
            raise FlowError(f"the timing run gives a worst {check} slack of {worst:.4f} ns at 1 us "
                            f"against the flow's own {own[check]:.4f} ns")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set to an OpenROAD-flow-scripts flow folder")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")

    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir).resolve() if signoff_dir else ROOT / "build" / "flow"
    log_path = work / "flow.log"
    work.mkdir(parents=True, exist_ok=True)

    run_flow(Path(flow_home).resolve(), work, log_path)
    violations, setup, hold = figures(work)
    results = {name: timing(work, period, work / f"sta_{name}.log") for name, period in PERIODS_NS.items()}
    check_retiming({"setup": setup, "hold": hold}, results["1us"][0])
    delays = results["1us"][1]
    dout = [f"dout[{bit}]" for bit in range(8)]

    def worst(check):
        return min(min(slacks[check].values()) for slacks, _, _ in results.values())

    def worst_q(check):
        return min(min(q_slacks[check].values()) for _, _, q_slacks in results.values())

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {worst('setup'):.4f}")
    print(f"hold_slack_ns = {worst('hold'):.4f}")
    print(f"q_setup_slack_ns = {worst_q('setup'):.4f}")
    print(f"q_hold_slack_ns = {worst_q('hold'):.4f}")
    for name, (slacks, _, q_slacks) in results.items():
        for check in ("setup", "hold"):
            print(f"{check}_slack_{name}_ns = {min(slacks[check].values()):.4f}")
            for corner in CORNERS:
                print(f"{check}_slack_{name}_{corner}_ns = {slacks[check][corner]:.4f}")
            print(f"q_{check}_slack_{name}_ns = {min(q_slacks[check].values()):.4f}")
    print(f"dout_delay_max_ns = {max(delays['latest'][port] for port in dout):.4f}")
    print(f"dout_delay_min_ns = {min(delays['earliest'][port] for port in dout):.4f}")
    print(f"cal_done_delay_max_ns = {delays['latest']['cal_done']:.4f}")
    print(f"cal_done_delay_min_ns = {delays['earliest']['cal_done']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
