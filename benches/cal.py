#!/usr/bin/env python3
"""Trim search at one corner: the controller calibrates the replica slice, and
the calibrated I_ref is compared with a data column's programmed leakage."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from wave import WaveError, crossings, first_crossing, read_table, value_at  # noqa: E402

RESET_RELEASE = 2.5e-6
CAL_STOP = 162e-6
DONE_MARGIN_US = 2
HOLD_TIME = 7.96e-6
LSB_CODE = 1
LIM_SHARE = 0.7
NGSPICE = os.environ.get("NGSPICE", "ngspice")

# the controller's mode pins: 1 MHz, awake, no recalibration
MODES_AT_REST = """rrate0 0 RATE0 1k
rrate1 0 RATE1 1k
rpd 0 PD 1k
rcal 0 CAL 1k"""


REPLICA_CHANNEL = """xtiming CLK ACTD STBD ACTR HOLDR STBR WLEI WLPI PDM TRIM0 TRIM1 TRIM2 TRIM3
+ INITD RPD END INITR RPR ENR WLE WLP TB0 TB1 TB2 TB3 PDB VDD 0 vicra_timing
xcore BLD0 BLD1 BLD2 BLD3 BLD4 BLD5 BLD6 BLD7 BLR INITD RPD END INITR RPR ENR
+ IREF PDB TB0 TB1 TB2 TB3 QD0 QD1 QD2 QD3 QD4 QD5 QD6 QD7 QR VDD 0 vicra_core
xreplica BLR WLE WLP VCG VCGP 0 vicra_replica

* idle data lines, each with its column's wire; the controller sees Q0 to Q7 low
cbld0 BLD0 0 10f
cbld1 BLD1 0 10f
cbld2 BLD2 0 10f
cbld3 BLD3 0 10f
cbld4 BLD4 0 10f
cbld5 BLD5 0 10f
cbld6 BLD6 0 10f
cbld7 BLD7 0 10f
"""


class CalError(Exception):
    pass


def reset_state(timing, netlist):
    """Nodesets that start a timing block's registers and latches as a clock rise
    in reset leaves them, where the operating point could hold either state. The
    extraction of the drawn block is flat, so its register xrad's node slave is
    named xrad_slave; the schematic keeps it as xrad.slave."""
    registers = ["xrad", "xrsd", "xrar", "xrhr", "xrsr", "xrwe", "xrwp"]
    flat = re.search(r"(?im)^X\S*\s.*\bxrad_slave\b", Path(netlist).read_text()) is not None
    joint = "_" if flat else "."
    nodes = [f"v({timing}.{register}{joint}slave)=0" for register in registers]
    nodes += [f"v({timing}.act_data_late)=0", f"v({timing}.act_replica_late)=0"]
    return ".nodeset " + " ".join(nodes)


def includes(header, netlist, extra=()):
    """Model and cell lines; the slices' schematics join the leaf cells only
    where the netlist does not already hold them."""
    lines = [f".include {header}", f".include {netlist}"]
    text = Path(netlist).read_text()
    for slice_cell in ("vicra_sa", "vicra_sa_replica"):
        if not re.search(rf"(?im)^\.subckt\s+{slice_cell}\s", text):
            lines.append(f".include {ROOT}/cells/{slice_cell}.spice")
    lines.append(f".include {ROOT}/benches/fgcell.spice")
    lines += [f".include {path}" for path in extra]
    return "\n".join(lines)


def controller():
    """The controller's co-simulation block with the project root filled in."""
    text = (ROOT / "benches" / "ctrl.spice").read_text()
    return text.replace("$ROOT", str(ROOT))


def clock_source(stop, period=1e-6):
    """A 1 MHz clock through a source impedance, low until the first rise at 1 us."""
    return (f"vclk clks 0 pulse(0 {{vdd}} {period} 1n 1n {period / 2 - 1e-9} {period})\n"
            "rclk clks CLK 100")


def calibration_deck(header, netlist, replica_file=None, dvt=1.2, stop=CAL_STOP):
    extra = [replica_file] if replica_file else []
    return f"""calibration of the replica slice
{includes(header, netlist, extra)}
{controller()}

* supplies and IREF at their final values from the operating point, so PBIAS
* has settled when reset is released, as after the power-up order
vsupply VDD 0 {{vdd}}
vcg VCG 0 1.2
vcgp VCGP 0 {1.2 - dvt}
iref IREF 0 20n

{clock_source(stop)}
vrstn rstns 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 1e-9} {{vdd}})
rrstn rstns RST_N 1k
{MODES_AT_REST}
vrd RD 0 0
vq Q0 0 0
rq1 Q0 Q1 1
rq2 Q0 Q2 1
rq3 Q0 Q3 1
rq4 Q0 Q4 1
rq5 Q0 Q5 1
rq6 Q0 Q6 1
rq7 Q0 Q7 1

{REPLICA_CHANNEL}{reset_state("xtiming", netlist)}

* bench timer, 1 V a microsecond from cal_done, so the run ends two cycles after it
bdone 0 DONETIME i=v(CAL_DONE) > {{vdd/2}} ? 1u : 0
cdone DONETIME 0 1p
rdone DONETIME 0 1e15
.ic v(DONETIME)=0

.save v(vdd) v(clk) v(rst_n) v(cal_done) v(cal_fail) v(trim0) v(trim1) v(trim2) v(trim3) v(blr) v(rpr)
+ v(donetime)
.tran 5n {stop}
.control
set num_threads=1
stop when v(donetime) > {DONE_MARGIN_US}
run
set wr_singlescale
set wr_vecnames
wrdata calibration.txt v(vdd) v(clk) v(rst_n) v(cal_done) v(cal_fail) v(trim0) v(trim1) v(trim2) v(trim3) v(blr) v(rpr)
rusage time
.endc
.end
"""


def column(prefix, line, selected_gate):
    """A 16-cell data column with its wire, row 0 selected with the storage gate given."""
    rows = [f"x{prefix}{r} {line} {'WLSEL' if r == 0 else 'WLOFF'} "
            f"{selected_gate if r == 0 else 'VCG'} 0 fgcell" for r in range(16)]
    return "\n".join(rows) + f"\nc{prefix}wire {line} 0 10f"


# sensing inverter, enabled, input swept in time; sense_trip reads it
SENSING_RAMP = """xout BLOUT ENOUT QOUT VDD 0 vicra_out
venout ENOUT 0 {vdd}
vblout BLOUT 0 pwl(0 0 10n 0 3u 0 23u {vdd})"""


def signoff_paths(bench):
    """Header, netlist and run folder that signoff gives a command bench, or None."""
    paths = [os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
    if not all(paths):
        print(f"{bench}: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set", file=sys.stderr)
        return None
    return paths


def dc_deck(header, netlist, code):
    """DAC currents at code 1 and the calibrated code, a data column's leakage,
    C_R alone and with the slice, C_S from a data line's V_start, and the
    sensing inverter's trip, all at one corner."""
    def switches(value):
        return " ".join(("0" if (value >> bit) & 1 else "VDD") for bit in range(4))
    return f"""dac, leakage, reading capacitor and trip
{includes(header, netlist)}
vsupply VDD 0 {{vdd}}
vcg VCG 0 1.2
vcgp VCGP 0 0
iref IREF 0 20n
xbias IREF VDD VDD vicra_bias

* dac at the lsb and at the calibrated code, lim near v_start
xdaclsb LIMLSB IREF {switches(LSB_CODE)} VDD vicra_dac
vlimlsb LIMLSB 0 {{{LIM_SHARE}*vdd}}
xdaccode LIMCODE IREF {switches(code)} VDD vicra_dac
vlimcode LIMCODE 0 {{{LIM_SHARE}*vdd}}

* data column with its selected cell programmed, bit line at vdd
{column("cell", "COL", "VCGP")}
vcol COL 0 {{vdd}}
vwlsel WLSEL 0 {{vdd}}
vwloff WLOFF 0 0

* reading capacitor, top plate held at ground while its driver rises; the
* charge is integrated by the simulator, because a spike between output points is lost
xrp BLCR RPI INITCR VDD 0 vicra_rp
vblcr BLCR 0 0
fcharge 0 QCR vblcr 1
ccharge QCR 0 1
rcharge QCR 0 1e15
vinitcr INITCR 0 0
vrpi RPI 0 pwl(0 0 10n 0 1u {{vdd}})

* coupling of a whole slice, its line held at ground, so the slice's own
* wiring between BL and RP counts with C_R. The line's leakage would charge the
* integrator to kilovolts at the operating point, where a 0.2 pC step is lost,
* so it starts from zero and the charge is taken across RP's rise alone.
xsacr BLSCR RPISL INITOFF ENOFF IREF VDD VDD VDD VDD QSCR VDD 0 vicra_sa
vblscr BLSCR 0 0
fslice 0 QSL vblscr 1
cslice QSL 0 1
rslice QSL 0 1e15
.ic v(QSL)=0

* the replica slice's coupling in the same way, with its own larger C_R
xsacrr BLRCR RPISL INITOFF ENOFF IREF VDD VDD VDD VDD QRCR VDD 0 vicra_sa_replica
vblrcr BLRCR 0 0
freplica 0 QRSL vblrcr 1
creplica QRSL 0 1
rreplica QRSL 0 1e15
.ic v(QRSL)=0

* the replica column with its programmed cells selected, line at vdd
xrepleak BLRLEAK WLOFF WLSEL VCG VCGP 0 vicra_replica
vblrleak BLRLEAK 0 {{vdd}}

* the same slice on a data column, keeper off, for V_start and C_S
xsacs BLCS RPISL INITCS ENOFF IREF VDD VDD VDD VDD QSCS VDD 0 vicra_sa
{column("cs", "BLCS", "VCGP")}
vinitoff INITOFF 0 0
venoff ENOFF 0 0
vinitcs INITSRC 0 pwl(0 {{vdd}} 1u {{vdd}} 1.0005u 0)
rinitcs INITSRC INITCS 1k
vrpisl RPISRC 0 pwl(0 0 1.005u 0 1.0055u {{vdd}})
rrpisl RPISRC RPISL 1k

* sensing inverter, enabled, input swept in time
{SENSING_RAMP}

.tran 10n 23u
.control
set num_threads=1
op
let ilsb = i(vlimlsb)
let icode = i(vlimcode)
let ileak = -i(vcol)
let ileakr = -i(vblrleak)
echo "dc ileakr $&ileakr"
echo "dc ilsb $&ilsb"
echo "dc icode $&icode"
echo "dc ileak $&ileak"
run
let qcr = v(qcr)[length(time)-1]
echo "dc qcr $&qcr"
meas tran qslbefore find v(qsl) at=1u
meas tran qslafter find v(qsl) at=1.2u
let qslice = qslafter - qslbefore
echo "dc qslice $&qslice"
meas tran qrslbefore find v(qrsl) at=1u
meas tran qrslafter find v(qrsl) at=1.2u
let qreplica = qrslafter - qrslbefore
echo "dc qreplica $&qreplica"
meas tran vstartd find v(blcs) at=1.1u
echo "dc vstartd $&vstartd"
set wr_singlescale
set wr_vecnames
wrdata trip.txt v(blout) v(qout)
rusage time
.endc
.end
"""


def analysis_time(log):
    """ngspice's own total analysis time of a run, in seconds, or None."""
    for line in log.splitlines():
        if line.startswith("Total analysis time (seconds) ="):
            return float(line.split("=")[1])
    return None


# (deck, seconds) of every run, for the caller's report
RUN_TIMES = []


def report_times():
    for name, seconds in RUN_TIMES:
        print(f"ngspice analysis time of {name}.sp: "
              + ("not printed" if seconds is None else f"{seconds:.1f} s"))


def run_deck(text, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run([NGSPICE, "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    RUN_TIMES.append((name, analysis_time(text)))
    if result.returncode != 0 or "error" in text.lower().replace("reltol", ""):
        bad = [line for line in text.splitlines() if "error" in line.lower()]
        raise CalError(f"{name}.sp failed (exit {result.returncode}): {' | '.join(bad[:3])}")
    # ngspice only warns of a nodeset or initial condition on a missing node, and
    # the run would then start from another state than the deck asks for
    missing = [line.strip() for line in text.splitlines() if "non-existent node" in line.lower()]
    if missing:
        raise CalError(f"{name}.sp: {' | '.join(missing[:3])}")
    return text


def read_dc(log):
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "dc":
            try:
                values[fields[1]] = float(fields[2])
            except ValueError:
                raise CalError(f"unreadable line '{line}'") from None
    missing = {"ilsb", "icode", "ileak", "ileakr", "qcr", "qslice", "qreplica", "vstartd"} - set(values)
    if missing:
        raise CalError(f"no value for {', '.join(sorted(missing))}")
    return values


def calibration_result(path):
    """Cycles from reset release to cal_done, the code, cal_fail and V_start on BLR."""
    needed = ["v(vdd)", "v(clk)", "v(rst_n)", "v(cal_done)", "v(cal_fail)",
              "v(trim0)", "v(trim1)", "v(trim2)", "v(trim3)", "v(blr)", "v(rpr)"]
    columns, time_name = read_table(path, needed)
    time = columns[time_name]
    vdd = max(columns["v(vdd)"])
    half = vdd / 2
    release = first_crossing(time, columns["v(rst_n)"], half, True)
    if release is None:
        raise CalError("reset is never released")
    rises = crossings(time, columns["v(clk)"], half, True)
    done = first_crossing(time, columns["v(cal_done)"], half, True)
    if done is None:
        raise CalError("cal_done never rises")
    cycles = len([t for t in rises if release < t < done])
    after = done + 100e-9
    code = sum(1 << i for i in range(4) if value_at(time, columns[f"v(trim{i})"], after) > half)
    failed = int(value_at(time, columns["v(cal_fail)"], after) > half)
    first_rp = first_crossing(time, columns["v(rpr)"], half, True, release)
    if first_rp is None:
        raise CalError("RP never rises on the replica line")
    v_start = value_at(time, columns["v(blr)"], first_rp + 10e-9)
    return {"cycles": cycles, "code": code, "cal_fail": failed, "v_start_blr_v": v_start,
            "vdd": vdd}


def sense_trip(path):
    columns, time_name = read_table(path, ["v(blout)", "v(qout)"])
    time = columns[time_name]
    vdd = max(columns["v(qout)"])
    when = first_crossing(time, columns["v(qout)"], vdd / 2, True)
    if when is None:
        raise CalError("the sensing inverter never switches")
    return value_at(time, columns["v(blout)"], when)


def figures(cal, dc, trip):
    """Row figures from the measured quantities."""
    vdd = cal["vdd"]
    i_lsb, i_ref, i_leak, i_leak_r = dc["ilsb"], dc["icode"], dc["ileak"], dc["ileakr"]
    if min(i_lsb, i_ref, i_leak, i_leak_r) <= 0:
        raise CalError(f"a current is not positive: lsb {i_lsb}, ref {i_ref}, leak {i_leak}, "
                       f"replica leak {i_leak_r}")
    c_r = dc["qcr"] / vdd
    c_r_slice = dc["qslice"] / vdd
    c_r_replica = dc["qreplica"] / vdd
    if c_r_slice <= 0 or c_r_replica <= 0:
        raise CalError(f"a slice's coupling is not positive: data {c_r_slice}, replica {c_r_replica}")
    v_start_data = dc["vstartd"]
    if not 0 < v_start_data < vdd:
        raise CalError(f"V_start of the data line is {v_start_data} V")
    c_s = c_r_slice * (vdd - v_start_data) / v_start_data
    v_start = cal["v_start_blr_v"]
    if not 0 < v_start < vdd:
        raise CalError(f"V_start of the replica line is {v_start} V")
    c_sr = c_r_replica * (vdd - v_start) / v_start
    resolution = (v_start - trip) * (c_r_replica + c_sr) / HOLD_TIME
    bound = max(6 * i_leak, 3 * i_lsb)
    return {
        "cycles": cal["cycles"],
        "code": cal["code"],
        "cal_fail": cal["cal_fail"],
        "iref_na": i_ref * 1e9,
        "leak_na": i_leak * 1e9,
        "iref_over_leak": i_ref / i_leak,
        "iref_over_bound": i_ref / bound,
        "lsb_na": i_lsb * 1e9,
        "resolution_na": resolution * 1e9,
        "c_r_ff": c_r * 1e15,
        "c_sr_ff": c_sr * 1e15,
        "c_r_slice_ff": c_r_slice * 1e15,
        "c_r_replica_ff": c_r_replica * 1e15,
        "leak_r_na": i_leak_r * 1e9,
        "leak_r_over_leak": i_leak_r / i_leak,
        "c_s_ff": c_s * 1e15,
        "c_r_over_c_s": c_r_slice / c_s,
        "v_start_data_share": v_start_data / vdd,
        "v_start_blr_v": v_start,
        "v_start_blr_share": v_start / vdd,
        "v_trip_v": trip,
        "blr_start_over_trip_mv": (v_start - trip) * 1000,
    }


def main():
    paths = signoff_paths("cal")
    if paths is None:
        return 2
    header, netlist, folder = paths
    try:
        run_deck(calibration_deck(header, netlist), folder, "calibration")
        cal = calibration_result(Path(folder) / "calibration.txt")
        dc_log = run_deck(dc_deck(header, netlist, cal["code"]), folder, "dc")
        result = figures(cal, read_dc(dc_log), sense_trip(Path(folder) / "trip.txt"))
    except (CalError, WaveError) as error:
        print(f"cal: {error}", file=sys.stderr)
        return 1
    report_times()
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
