#!/usr/bin/env python3
"""Known-answer tests of the trim-search measurements."""

import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cal  # noqa: E402
from wave import WaveError  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
from cases_runner import case, main  # noqa: E402

VDD = 1.8
NAMES = ["v(vdd)", "v(clk)", "v(rst_n)", "v(cal_done)", "v(cal_fail)",
         "v(trim0)", "v(trim1)", "v(trim2)", "v(trim3)", "v(blr)", "v(rpr)"]


def step(t, at, low=0.0, high=VDD, width=1e-9):
    if t <= at:
        return low
    if t >= at + width:
        return high
    return low + (high - low) * (t - at) / width


def write_calibration(path, done_rise=13, code=1, failed=False, v_start=1.2, rp_at=3.045e-6):
    points = set()
    for n in range(1, 30):
        for dt in (0, 1e-9, 0.5e-6, 0.5e-6 + 1e-9):
            points.add(round(n * 1e-6 + dt, 12))
    for t in (2.5e-6, 2.501e-6, rp_at, rp_at + 1e-9, rp_at + 10e-9, rp_at + 20e-9):
        points.add(round(t, 12))
    points.add(0.0)
    done = done_rise * 1e-6 + 1e-9
    with open(path, "w") as handle:
        handle.write("time " + " ".join(NAMES) + "\n")
        for t in sorted(points):
            period = t - int(t / 1e-6 + 1e-6) * 1e-6
            clock = VDD if 1e-9 <= period < 0.5e-6 and t >= 1e-6 else 0.0
            row = [VDD, clock, step(t, 2.5e-6), step(t, done), step(t, done) if failed else 0.0]
            row += [step(t, done) if (code >> i) & 1 else 0.0 for i in range(4)]
            row += [step(t, rp_at, 0, v_start), step(t, rp_at)]
            handle.write(f"{t:.12e} " + " ".join(f"{v:.6e}" for v in row) + "\n")


def near(value, target, tolerance):
    return abs(value - target) <= tolerance


@case
def calibration_known_answer():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "calibration.txt"
        write_calibration(path, done_rise=22, code=2, v_start=1.17)
        result = cal.calibration_result(path)
    # rises 3 to 22 fall between the release at 2.5 us and cal_done just after rise 22
    assert result["cycles"] == 20, result
    assert result["code"] == 2 and result["cal_fail"] == 0, result
    assert near(result["v_start_blr_v"], 1.17, 1e-3), result


@case
def calibration_fail_flag():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "calibration.txt"
        write_calibration(path, code=15, failed=True)
        result = cal.calibration_result(path)
    assert result["code"] == 15 and result["cal_fail"] == 1, result


@case
def calibration_without_done_fails():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "calibration.txt"
        write_calibration(path, done_rise=40)
        try:
            cal.calibration_result(path)
        except cal.CalError:
            return
    raise AssertionError("a run without cal_done passed")


def dc_values(**changes):
    """Block figures of one corner: a data slice coupling 125 fF, a replica slice 130 fF."""
    values = {"ilsb": 20e-9, "icode": 40e-9, "ileak": 2e-9, "ileakr": 3.5e-9, "qcr": 120e-15 * VDD,
              "qslice": 125e-15 * VDD, "qreplica": 130e-15 * VDD, "vstartd": 1.5}
    values.update(changes)
    return values


@case
def figures_known_answer():
    base = {"cycles": 13, "code": 1, "cal_fail": 0, "v_start_blr_v": 1.2, "vdd": VDD}
    dc = dc_values()
    result = cal.figures(base, dc, 0.72)
    assert near(result["c_r_ff"], 120, 1e-6), result
    # c_sr = 130 fF x (vdd - v_start) / v_start = 65 fF, from the replica slice's own coupling
    assert near(result["c_sr_ff"], 65, 1e-6), result
    assert near(result["c_r_replica_ff"], 130, 1e-6), result
    assert near(result["leak_r_over_leak"], 1.75, 1e-9), result
    assert near(result["blr_start_over_trip_mv"], 480, 1e-6), result
    # c_s = 125 fF x (1.8 - 1.5) / 1.5 = 25 fF, from the slice's own coupling
    assert near(result["c_s_ff"], 25, 1e-6), result
    assert near(result["c_r_over_c_s"], 5, 1e-9), result
    assert near(result["iref_over_leak"], 20, 1e-9), result
    # bound is max(6 x 2 nA, 3 x 20 nA) = 60 nA
    assert near(result["iref_over_bound"], 40 / 60, 1e-9), result
    # (1.2 - 0.72) V x (130 + 65) fF / 7.96 us
    assert near(result["resolution_na"], 0.48 * 195e-15 / 7.96e-6 * 1e9, 1e-6), result


@case
def bound_picks_leakage_when_larger():
    base = {"cycles": 13, "code": 1, "cal_fail": 0, "v_start_blr_v": 1.2, "vdd": VDD}
    dc = dc_values(icode=200e-9, ileak=50e-9)
    result = cal.figures(base, dc, 0.72)
    assert near(result["iref_over_bound"], 200 / 300, 1e-9), result
    dc = dc_values(ilsb=50e-9, icode=200e-9, ileak=20e-9)
    result = cal.figures(base, dc, 0.72)
    assert near(result["iref_over_bound"], 200 / 150, 1e-9), result


@case
def data_line_above_supply_fails():
    base = {"cycles": 13, "code": 1, "cal_fail": 0, "v_start_blr_v": 1.2, "vdd": VDD}
    dc = dc_values(vstartd=1.9)
    try:
        cal.figures(base, dc, 0.72)
    except cal.CalError:
        return
    raise AssertionError("a data line above the supply passed")


@case
def negative_current_fails():
    base = {"cycles": 13, "code": 1, "cal_fail": 0, "v_start_blr_v": 1.2, "vdd": VDD}
    dc = dc_values(icode=-20e-9)
    try:
        cal.figures(base, dc, 0.72)
    except cal.CalError:
        return
    raise AssertionError("a negative I_ref passed")


@case
def replica_line_above_supply_fails():
    base = {"cycles": 13, "code": 1, "cal_fail": 0, "v_start_blr_v": 1.85, "vdd": VDD}
    try:
        cal.figures(base, dc_values(), 0.72)
    except cal.CalError:
        return
    raise AssertionError("a replica line above the supply passed")


@case
def replica_leakage_missing_fails():
    try:
        cal.read_dc("dc ilsb 2e-08\ndc icode 4e-08\ndc ileak 2e-12\ndc qcr 2e-13\n"
                    "dc qslice 2e-13\ndc qreplica 2e-13\ndc vstartd 1.5\n")
    except cal.CalError:
        return
    raise AssertionError("a log without the replica's leakage passed")


@case
def dc_log_missing_value_fails():
    try:
        cal.read_dc("dc ilsb 2e-08\ndc icode 4e-08\ndc qcr 2e-13\n")
    except cal.CalError:
        return
    raise AssertionError("a log without the leakage passed")


@case
def dc_log_garbled_value_fails():
    try:
        cal.read_dc("dc ilsb 2e-08\ndc icode 4e-08\ndc ileak abc\ndc qcr 2e-13\n")
    except cal.CalError:
        return
    raise AssertionError("a garbled leakage passed")


@case
def trip_known_answer():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "trip.txt"
        with open(path, "w") as handle:
            handle.write("time v(blout) v(qout)\n")
            for i in range(201):
                t = i * 1e-7
                bl = VDD * i / 200
                q = VDD if bl > 0.7 else 0.0
                handle.write(f"{t:.6e} {bl:.6e} {q:.6e}\n")
        trip = cal.sense_trip(path)
    assert near(trip, 0.7, 0.01), trip


@case
def missing_trip_table_fails():
    try:
        cal.sense_trip(Path("/nonexistent/trip.txt"))
    except WaveError:
        return
    raise AssertionError("a missing trip table passed")


if __name__ == "__main__":
    sys.exit(main("cal measurements"))
