#!/usr/bin/env python3
"""Read current per bit of the real-number model against the byte's transistors,
with the model's parameters taken from block runs at the same corner."""

import argparse
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cal  # noqa: E402
import gen_stim  # noqa: E402
import schedule  # noqa: E402
from cal import CalError, run_deck  # noqa: E402
from wave import WaveError, crossings, first_crossing, read_table, value_at  # noqa: E402

BITS = 8
FAST_PERIOD = schedule.FAST_PERIOD
QUICK_PERIOD = schedule.QUICK_PERIOD
SLOW_PERIOD = schedule.SLOW_PERIOD
WINDOW_LEAD = 2e-9
START_SETTLE = 50e-9
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")
MODEL_SOURCES = ["model/model_tb.sv", "rtl/vicra_ctrl.sv", "model/vicra_macro.sv"]

WORD_ROW = {word: row for row, word in schedule.ROWS.items()}

# read cycles after calibration: (word, window label or None), the first at FIRST_READ_CYCLE + 1
# Each measured read follows one of the same word, and each 1 MHz and 4 MHz window
# ends in the next read's INIT. The 4 MHz cycles follow the last 1 MHz read, and the
# first slow cycle follows the last 4 MHz read.
FAST_READS = [(0xFF, None), (0xFF, "ff_1mhz"), (0x00, None), (0x00, "00_1mhz")]
QUICK_READS = [(0xFF, None), (0xFF, "ff_4mhz"), (0x00, None), (0x00, "00_4mhz")]
SLOW_READS = [(0x00, "00_slow"), (0xFF, "ff_slow"), (None, None)]
# the 4 MHz mode runs from 1.5 V up; below it RP rises after the 4 MHz strobe
QUICK_LOWEST_VDD = 1.5


class BenchError(Exception):
    pass


# schedule
class Moment:
    """A time as fixed seconds plus a number of slow periods, so that the deck
    can keep the slow period as a parameter."""

    def __init__(self, seconds, slow=0.0):
        self.seconds = seconds
        self.slow = slow

    def __add__(self, seconds):
        return Moment(self.seconds + seconds, self.slow)

    def value(self, slow_period):
        return self.seconds + self.slow * slow_period

    def spice(self):
        fixed = f"{self.seconds * 1e9:.3f}n"
        return f"{{{fixed}+{self.slow:g}*tslow}}" if self.slow else fixed


class Plan:
    def __init__(self, slow_period, quick_reads=QUICK_READS):
        self.slow_period = slow_period
        last_fast = schedule.FIRST_READ_CYCLE + len(FAST_READS) + 1
        self.rises = [Moment(n * FAST_PERIOD) for n in range(1, last_fast + 1)]
        self.rises += [Moment(last_fast * FAST_PERIOD + m * QUICK_PERIOD)
                       for m in range(1, len(quick_reads) + 1)]
        last_quick = self.rises[-1].seconds
        self.rises += [Moment(last_quick, k) for k in range(1, len(SLOW_READS))]
        first = schedule.FIRST_READ_CYCLE
        quick = first + len(FAST_READS)
        slow = quick + len(quick_reads)
        # (index of the cycle's rise, word, label, period)
        self.reads = [(first + k, word, label, FAST_PERIOD)
                      for k, (word, label) in enumerate(FAST_READS)]
        self.reads += [(quick + k, word, label, QUICK_PERIOD)
                       for k, (word, label) in enumerate(quick_reads)]
        self.reads += [(slow + k, word, label, slow_period)
                       for k, (word, label) in enumerate(SLOW_READS)]
        # RATE is 1 from the first 4 MHz cycle to the first slow one, and 0 elsewhere
        self.rate = []
        if quick_reads:
            self.rate = [(self.rises[quick] + schedule.COMMAND_DELAY, 1),
                         (self.rises[slow] + schedule.COMMAND_DELAY, 0)]
        self.labels = [label for _, _, label, _ in self.reads if label]
        self.request = (self.rises[first - 2] + schedule.COMMAND_DELAY,
                        self.rises[self.reads[-1][0] - 1] + schedule.COMMAND_DELAY)
        # The last cycle runs at 1 MHz, so that DOUT takes the last slow read at
        # its fall 0.5 us after the last rise, not 4 us. The last window ends as
        # late as RP rises in that cycle, which is before the strobe in any read
        # that works.
        self.falls = [Moment((this.seconds + following.seconds) / 2, (this.slow + following.slow) / 2)
                      for this, following in zip(self.rises, self.rises[1:])]
        self.falls.append(self.rises[-1] + FAST_PERIOD / 2)
        self.stop = self.falls[-1] + 2 * schedule.DOUT_SAMPLE_DELAY

    def t(self, moment):
        return moment.value(self.slow_period)

    def word_lines(self):
        """(row, on, off) for each run of back-to-back reads of one word."""
        out, last = [], None
        for index, word, _, _ in self.reads:
            row = WORD_ROW.get(word)
            if row is not None:
                off = self.rises[index + 1] + schedule.COMMAND_DELAY
                if row == last:
                    out[-1] = (row, out[-1][1], off)
                else:
                    out.append((row, self.rises[index] + schedule.COMMAND_DELAY + schedule.EDGE, off))
            last = row
        return out


def transient(step, stop, table, vectors):
    """The deck's analysis and its table of saved vectors."""
    return f""".save {vectors}
.tran {step} {stop}
* trapezoidal read FF at 1 MHz 0.9% high at ss_cold against a run at reltol 1e-4
.options method=gear
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata {table} {vectors}
rusage time
.endc
.end
"""


# transistor deck of the byte
def pwl(points):
    return gen_stim.pwl([(moment.spice(), level) for moment, level in points])


def step(at, rising):
    return [(at, 0 if rising else 1), (at + schedule.EDGE, 1 if rising else 0)]


def stimulus(plan):
    clock = [(Moment(0.0), 0)]
    for rise, fall in zip(plan.rises, plan.falls):
        clock += step(rise, True) + step(fall, False)
    out = ["vclk clks 0", pwl(clock), "rclk clks CLK 100"]
    out += ["vrstn rstns 0", pwl([(Moment(0.0), 0)] + step(Moment(schedule.RESET_RELEASE), True)),
            "rrstn rstns RST_N 1k"]
    rate = [(Moment(0.0), 0)]
    for at, code in plan.rate:
        rate += step(at, bool(code & 1))
    out += ["vrate0 rate0s 0", pwl(rate), "rrate0 rate0s RATE0 1k",
            "rrate1 0 RATE1 1k", "rpd 0 PD 1k", "rcal 0 CAL 1k"]
    out += ["vrd rds 0",
            pwl([(Moment(0.0), 0)] + step(plan.request[0], True) + step(plan.request[1], False)),
            "rrd rds RD 1k"]
    by_row = {}
    for row, on, off in plan.word_lines():
        by_row.setdefault(row, []).extend(step(on, True) + step(off, False))
    for row, points in sorted(by_row.items()):
        out += [f"vwl{row} wls{row} 0", pwl([(Moment(0.0), 0)] + points), f"rwl{row} wls{row} WL{row} 200"]
    out += [f"rwl{row} WLOFF WL{row} 200" for row in range(16) if row not in by_row]
    out.append("vwloff WLOFF 0 0")
    return "\n".join(out)


def macro_text():
    """benches/macro.spice with its includes made absolute and the controller's library path filled in."""
    lines = []
    for line in (ROOT / "benches" / "macro.spice").read_text().splitlines():
        found = re.match(r"\.include\s+(\S+)\s*$", line, re.I)
        if not found:
            lines.append(line)
        elif found.group(1) == "benches/ctrl.spice":
            lines.append(cal.controller())
        elif found.group(1) != "benches/fgcell.spice":
            lines.append(f".include {ROOT / found.group(1)}")
    return "\n".join(lines)


BYTE_VECTORS = (["v(vdd)", "v(clk)", "v(cal_done)", "v(cal_fail)", "v(xbyte.xmacro.rpd)", "v(qsupply)"]
                + [f"v(trim{i})" for i in range(4)] + [f"v(dout{b})" for b in range(BITS)])


def byte_deck(header, netlist, plan):
    vectors = " ".join(BYTE_VECTORS)
    return f"""model byte: calibration, then 00 and FF at 1 MHz, 4 MHz and the slow period
{cal.includes(header, netlist)}
.param tslow={plan.slow_period}

{macro_text()}

{stimulus(plan)}

* charge meter on the supply, integrated by the simulator itself
fcharge 0 QSUPPLY vsupply 1
ccharge QSUPPLY 0 1
rcharge QSUPPLY 0 1e15
.ic v(QSUPPLY)=0

{transient('50n', plan.stop.spice(), 'byte.txt', vectors)}"""


def byte_result(path, plan):
    columns, time_name = read_table(path, BYTE_VECTORS)
    time = columns[time_name]
    vdd = max(columns["v(vdd)"])
    half = vdd / 2
    if vdd < 0.5:
        raise BenchError("the supply never came up")

    rises = crossings(time, columns["v(clk)"], half, True)
    planned = [plan.t(rise) + schedule.EDGE / 2 for rise in plan.rises]
    if len(rises) != len(planned) or any(abs(a - b) > 5e-9 for a, b in zip(rises, planned)):
        raise BenchError(f"{len(rises)} clock rises do not follow the {len(planned)} planned")

    first_request = rises[schedule.FIRST_READ_CYCLE - 1]
    done = first_crossing(time, columns["v(cal_done)"], half, True)
    if done is None or done > first_request - 10e-9:
        raise BenchError("calibration is not done before the first read request")
    if value_at(time, columns["v(cal_fail)"], first_request) > half:
        raise BenchError("calibration failed")
    code = sum(1 << i for i in range(4) if value_at(time, columns[f"v(trim{i})"], done + 100e-9) > half)

    currents = {}
    charge = columns["v(qsupply)"]
    for index, word, label, period in plan.reads:
        rp = first_crossing(time, columns["v(xbyte.xmacro.rpd)"], half, True, rises[index],
                            rises[index] + period / 2)
        if rp is None:
            raise BenchError(f"RP does not rise before the strobe in the read cycle from "
                             f"{rises[index]:.9g} s")
        if word is None:
            continue
        capture = first_crossing(time, columns["v(clk)"], half, False, rises[index + 1])
        if capture is None:
            raise BenchError(f"no clock fall after the rise at {rises[index + 1]:.9g} s that ends a read")
        sample = capture + schedule.DOUT_SAMPLE_DELAY
        seen = sum(1 << b for b in range(BITS) if value_at(time, columns[f"v(dout{b})"], sample) > half)
        if seen != word:
            raise BenchError(f"read of {word:02X} in the cycle from {rises[index] * 1e6:.3f} us "
                             f"gave {seen:02X}")
        if label:
            start = rp - WINDOW_LEAD
            end = start + period
            if end > time[-1]:
                raise BenchError(f"window {label} ends after the run")
            currents[label] = (value_at(time, charge, start) - value_at(time, charge, end)) / period / BITS
    return {"code": code, "currents": currents}


# block runs
def integrator(name, source):
    return (f"f{name} 0 Q{name.upper()} {source} 1\n"
            f"c{name} Q{name.upper()} 0 1\n"
            f"r{name} Q{name.upper()} 0 1e15")


def static_controls(reading, code):
    """The controller's outputs held through a cell's output resistance: the data
    channel reading or idle, the replica idle, and the trim code."""
    level = "HIGHS" if reading else "LOWS"
    lines = ["vhigh HIGHS 0 {vdd}", "vlow LOWS 0 0",
             f"ractd {level} ACTD 2k", f"rstbd {level} STBD 2k"]
    lines += [f"r{name} LOWS {name.upper()} 2k" for name in ("actr", "holdr", "stbr", "wlei", "wlpi", "pdm")]
    lines += [f"rtrim{i} {'HIGHS' if (code >> i) & 1 else 'LOWS'} TRIM{i} 2k" for i in range(4)]
    return "\n".join(lines)


HELD = range(0, BITS // 2)
ONES = range(BITS // 2, BITS)
LINE_VECTORS = ["v(clk)", "v(rpd)", "v(initd)", "v(end)", f"v(bl{ONES[0]})", "v(qtiming)", "v(qheld)",
                "v(qones)", "v(qlines)"]


def lines_deck(header, netlist, code):
    held = "\n".join(f"xsa{b} BLD RPD INITD END IREF TB0 TB1 TB2 TB3 Q{b} VDDH 0 vicra_sa"
                     for b in HELD)
    ones = "\n".join(f"xsa{b} BL{b} RPD INITD END IREF TB0 TB1 TB2 TB3 Q{b} VDDF 0 vicra_sa\n"
                     + cal.column(f"cell{b}_", f"BL{b}", "VCGP") for b in ONES)
    vectors = " ".join(LINE_VECTORS)
    return f"""model lines: the timing block on its own supply, loaded with the slices
{cal.includes(header, netlist)}

* timing block, slices on held lines and slices reading '1', each on a metered supply
vtiming VDDT 0 {{vdd}}
vheld VDDH 0 {{vdd}}
vones VDDF 0 {{vdd}}
vother VDDO 0 {{vdd}}
{integrator("timing", "vtiming")}
{integrator("held", "vheld")}
{integrator("ones", "vones")}
vcg VCG 0 1.2
vcgp VCGP 0 0
iref IREF 0 20n
vwlsel WLSEL 0 {{vdd}}
vwloff WLOFF 0 0

* half the data lines held at ground, so C_R's charge on RP's rise is read from the source
vbl BLD 0 0
{integrator("lines", "vbl")}
vblr BLRH 0 0
.ic v(QTIMING)=0 v(QHELD)=0 v(QONES)=0 v(QLINES)=0

* back-to-back reads on the data channel at the calibrated code, replica idle
vclk clks 0 pulse(0 {{vdd}} 0.2u 1n 1n 499n 1u)
rclk clks CLK 100
{static_controls(True, code)}

xtiming CLK ACTD STBD ACTR HOLDR STBR WLEI WLPI PDM TRIM0 TRIM1 TRIM2 TRIM3
+ INITD RPD END INITR RPR ENR WLE WLP TB0 TB1 TB2 TB3 PDB VDDT 0 vicra_timing
xbias IREF PDB VDDO vicra_bias
{held}
{ones}
xsar BLRH RPR INITR ENR IREF TB0 TB1 TB2 TB3 QR VDDO 0 vicra_sa_replica
xreplica BLRH WLE WLP VCG VCGP 0 vicra_replica

* trtol as in the byte, where the controller's devices set it
.options trtol=1
* the third read's RP closes the INIT window, and may rise as late as the strobe
{transient('50n', '2.7u', 'lines.txt', vectors)}"""


def lines_result(path, vdd):
    columns, time_name = read_table(path, LINE_VECTORS)
    time = columns[time_name]
    half = vdd / 2
    clock = crossings(time, columns["v(clk)"], half, True)
    if len(clock) != 3:
        raise BenchError(f"lines.sp: {len(clock)} clock rises, expected 3")
    rp = [first_crossing(time, columns["v(rpd)"], half, True, rise, rise + 500e-9) for rise in clock]
    if None in rp:
        raise BenchError("lines.sp: RP does not rise in every read")
    init = first_crossing(time, columns["v(initd)"], half, True, clock[1], rp[1])
    if init is None:
        raise BenchError("lines.sp: INIT does not rise between the second clock rise and RP")
    strobe = first_crossing(time, columns["v(clk)"], half, False, clock[1], clock[2])
    en_rise = None if strobe is None else first_crossing(time, columns["v(end)"], half, True, strobe, clock[2])
    en_fall = first_crossing(time, columns["v(end)"], half, False, clock[2], rp[2])
    if en_rise is None or en_fall is None:
        raise BenchError("lines.sp: EN does not rise after the second clock fall and fall after the third rise")

    def drawn(name, start, stop):
        return value_at(time, columns[name], start) - value_at(time, columns[name], stop)

    # one whole cycle between quiet points, less the quiet current of its last stretch
    start, stop = clock[1] - 50e-9, clock[2] - 50e-9
    quiet = (clock[2] - 300e-9, clock[2] - 60e-9)
    switched = {}
    for name in ("v(qtiming)", "v(qheld)"):
        current = drawn(name, *quiet) / (quiet[1] - quiet[0])
        switched[name] = drawn(name, start, stop) - current * (stop - start)
    held = len(HELD)
    c_r = -drawn("v(qlines)", rp[1] - WINDOW_LEAD, rp[1] + START_SETTLE) / held / vdd
    c_p_slice = switched["v(qheld)"] / held / vdd - c_r
    c_p_timing = switched["v(qtiming)"] / BITS / vdd

    # INIT empties a '1' line while the RP driver still holds RP; a held line is the reference
    v_end = value_at(time, columns[f"v(bl{ONES[0]})"], clock[2])
    emptying = (clock[2] - 20e-9, rp[2] - 3e-9)
    c_init = (drawn("v(qones)", *emptying) / len(ONES) - drawn("v(qheld)", *emptying) / held) / v_end
    if not (c_r > 0 and c_p_slice > 0 and c_p_timing > 0 and v_end > half):
        raise BenchError(f"lines.sp: C_R {c_r}, slice part {c_p_slice}, timing part {c_p_timing}, "
                         f"'1' line at {v_end} V")
    return {"c_r": c_r, "c_p_slice": c_p_slice, "c_p_timing": c_p_timing, "c_init": c_init,
            "v_end": v_end, "t_rp": rp[1] - clock[1], "t_init": init - clock[1],
            "t_en_rise": en_rise - strobe, "t_en_fall": en_fall - clock[2]}


# The whole drawn macro, with the wires between core and timing block and each
# slice's own line and Q wire, which the slices and the timing block alone lack.
# Bits 0 to 3 stay on a held line at ground. Bits 4 to 7 are driven from a source
# that sets what they read: '0' in the first two reads, '1' in the next two and
# '0' in the fifth, so Q4 to Q7 rise at the third strobe and fall at the fifth.
MACRO_RISES = 6
MACRO_VECTORS = ["v(clk)", "v(xmacro.rpd)", "v(xmacro.initd)", "v(xmacro.end)", "v(q0)", "v(q4)",
                 "v(qmacro)", "v(qbl)"]
MACRO_NODESET = ("xrad_slave", "xrsd_slave", "xrar_slave", "xrhr_slave", "xrsr_slave", "xrwe_slave",
                 "xrwp_slave", "act_data_late", "act_replica_late")
STROBE_STRETCH = (-20e-9, 300e-9)


def macro_deck(header, netlist, code):
    held = " ".join("BLD" for _ in HELD)
    driven = " ".join("BLT" for _ in ONES)
    nodeset = " ".join(f"v(xmacro.xtiming_{name})=0" for name in MACRO_NODESET)
    # the driven lines change 250 ns into the high half, away from RP's rise and the strobe
    levels = [0, 0, 1, 1, 0]
    points = ["0 0"]
    level = {0: "0", 1: "{vdd}"}
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            at = 0.2e-6 + k * 1e-6 + 250e-9
            points.append(f"{at:.4g} {level[levels[k - 1]]} {at + 1e-9:.4g} {level[levels[k]]}")
    stop = 0.2e-6 + (MACRO_RISES - 1) * 1e-6 + 100e-9
    vectors = " ".join(MACRO_VECTORS)
    return f"""model macro: the drawn macro on one metered supply, reading back to back
{cal.includes(header, netlist)}

vsupply VDD 0 {{vdd}}
{integrator("macro", "vsupply")}
iref IREF 0 20n
* half the data lines held at ground, so C_R's charge on RP's rise is read from the source
vbl BLD 0 0
{integrator("bl", "vbl")}
vblt BLT 0 pwl({" ".join(points)})
vblr BLR 0 0
.ic v(QMACRO)=0 v(QBL)=0
.nodeset {nodeset}

vclk clks 0 pulse(0 {{vdd}} 0.2u 1n 1n 499n 1u)
rclk clks CLK 100
{static_controls(True, code)}

xmacro CLK ACTD STBD ACTR HOLDR STBR WLEI WLPI PDM TRIM0 TRIM1 TRIM2 TRIM3 IREF
+ {held} {driven} BLR WLE WLP Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QR VDD 0 vicra_macro

.options trtol=1
{transient('50n', f'{stop:.4g}', 'macro.txt', vectors)}"""


def macro_result(path, vdd):
    columns, time_name = read_table(path, MACRO_VECTORS)
    time = columns[time_name]
    half = vdd / 2
    clock = crossings(time, columns["v(clk)"], half, True)
    falls = crossings(time, columns["v(clk)"], half, False)
    if len(clock) != MACRO_RISES or len(falls) < MACRO_RISES - 1:
        raise BenchError(f"macro.sp: {len(clock)} clock rises and {len(falls)} falls, "
                         f"expected {MACRO_RISES} and {MACRO_RISES - 1}")
    rp = [first_crossing(time, columns["v(xmacro.rpd)"], half, True, rise, rise + 500e-9) for rise in clock]
    if None in rp:
        raise BenchError("macro.sp: RP does not rise in every read")
    init = first_crossing(time, columns["v(xmacro.initd)"], half, True, clock[1], rp[1])
    en_rise = first_crossing(time, columns["v(xmacro.end)"], half, True, falls[1], clock[2])
    en_fall = first_crossing(time, columns["v(xmacro.end)"], half, False, clock[2], rp[2])
    if init is None or en_rise is None or en_fall is None:
        raise BenchError("macro.sp: INIT or EN does not move in the second read")
    q4 = columns["v(q4)"]
    seen = [value_at(time, q4, clock[k + 1] - 10e-9) > half for k in range(MACRO_RISES - 1)]
    q0 = [value_at(time, columns["v(q0)"], clock[k + 1] - 10e-9) > half for k in range(MACRO_RISES - 1)]
    if seen != [False, False, True, True, False] or any(q0):
        raise BenchError(f"macro.sp: Q4 reads {seen} and Q0 {q0} in the five reads, "
                         "expected 0 0 1 1 0 and 0 throughout")

    def drawn(name, start, stop):
        return value_at(time, columns[name], start) - value_at(time, columns[name], stop)

    c_r = -drawn("v(qbl)", rp[1] - WINDOW_LEAD, rp[1] + START_SETTLE) / len(HELD) / vdd

    # the second read, all lines at ground, between quiet points, less the quiet current
    start, stop = clock[1] - 50e-9, clock[2] - 50e-9
    quiet = (clock[2] - 300e-9, clock[2] - 60e-9)
    current = drawn("v(qmacro)", *quiet) / (quiet[1] - quiet[0])
    switched = drawn("v(qmacro)", start, stop) - current * (stop - start)
    c_p = switched / BITS / vdd - c_r

    def strobe(k):
        return drawn("v(qmacro)", falls[k] + STROBE_STRETCH[0], falls[k] + STROBE_STRETCH[1])

    # Q4 to Q7 rise at the third strobe and fall at the fifth; the fourth and the
    # second, with the same levels and no change of Q, are the references
    driven = len(ONES)
    c_q_rise = (strobe(2) - strobe(3)) / driven / vdd
    c_q_fall = (strobe(4) - strobe(1)) / driven / vdd
    if not (c_r > 0 and c_p > 0 and c_q_rise > 0 and c_q_fall > 0):
        raise BenchError(f"macro.sp: C_R {c_r}, C_P {c_p}, Q's rise {c_q_rise} and fall {c_q_fall}")
    return {"c_r": c_r, "c_p": c_p, "c_q_rise": c_q_rise, "c_q_fall": c_q_fall,
            "t_rp": rp[1] - clock[1], "t_init": init - clock[1],
            "t_en_rise": en_rise - falls[1], "t_en_fall": en_fall - clock[2]}


BLOCK_VECTORS = ["v(rpis)", "v(bld)", "v(blr)", "v(colcell)", "v(blrcell)", "v(qrcr)",
                 "i(vlim)", "i(vcolleak)", "i(vblrleak)", "i(vcolcell)", "i(vblrcell)"]
SWEEP = (0.2e-6, 2.2e-6)
AVERAGE = (2.3e-6, 2.6e-6)
RP_STEP = 1.005e-6


def blocks_deck(header, netlist):
    sweep = f"pwl(0 0 {SWEEP[0]} 0 {SWEEP[1]} {{vdd}})"
    vectors = " ".join(BLOCK_VECTORS)
    return f"""model blocks: dac, column and cell currents, start levels of the lines
{cal.includes(header, netlist)}
vsupply VDD 0 {{vdd}}
vcg VCG 0 1.2
vcgp VCGP 0 0
iref IREF 0 20n
xbias IREF VDD VDD vicra_bias
vwlsel WLSEL 0 {{vdd}}
vwloff WLOFF 0 0

* dac at code 1, lim near v_start
xdac LIM IREF 0 VDD VDD VDD VDD vicra_dac
vlim LIM 0 {{{cal.LIM_SHARE}*vdd}}

* data column with its selected cell programmed, and the replica column with
* its programmed cells selected, both lines at vdd
{cal.column("leak", "COLLEAK", "VCGP")}
vcolleak COLLEAK 0 {{vdd}}
xrepleak BLRLEAK WLOFF WLSEL VCG VCGP 0 vicra_replica
vblrleak BLRLEAK 0 {{vdd}}

* erased cells selected, lines swept slowly enough for the column's own charge to be lost
{cal.column("cell", "COLCELL", "VCG")}
vcolcell COLCELL 0 {sweep}
xrepcell BLRCELL WLSEL WLOFF VCG VCGP 0 vicra_replica
vblrcell BLRCELL 0 {sweep}

* drawn slices on a data column and on the replica column, keeper off
xsad BLD RPIS INITS ENOFF IREF VDD VDD VDD VDD QD VDD 0 vicra_sa
{cal.column("start", "BLD", "VCGP")}
xsar BLR RPIS INITS ENOFF IREF VDD VDD VDD VDD QR VDD 0 vicra_sa_replica
xreplica BLR WLOFF WLSEL VCG VCGP 0 vicra_replica
* the replica slice's coupling, its line held at ground, taken across RP's rise
xsarcr BLRCR RPIS INITS ENOFF IREF VDD VDD VDD VDD QRC VDD 0 vicra_sa_replica
vblrcr BLRCR 0 0
{integrator("rcr", "vblrcr")}
.ic v(QRCR)=0

venoff ENOFF 0 0
vinit INITSRC 0 pwl(0 {{vdd}} 1u {{vdd}} 1.001u 0)
rinit INITSRC INITS 1k
vrpi RPISRC 0 pwl(0 0 {RP_STEP} 0 {RP_STEP + 1e-9} {{vdd}})
rrpi RPISRC RPIS 1k

{transient('5n', AVERAGE[1], 'blocks.txt', vectors)}"""


def trip_deck(header, netlist):
    return f"""model trip: the sensing inverter, enabled, input swept as in the cal bench
{cal.includes(header, netlist)}
vsupply VDD 0 {{vdd}}
{cal.SENSING_RAMP}

{transient('10n', '23u', 'trip.txt', 'v(blout) v(qout)')}"""


def average(time, values, start, stop):
    points = [(t, v) for t, v in zip(time, values) if start <= t <= stop]
    if len(points) < 2:
        raise BenchError(f"fewer than two samples from {start} to {stop} s")
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def current_at(time, columns, line, source, level):
    when = first_crossing(time, columns[line], level, True, SWEEP[0], SWEEP[1])
    if when is None:
        raise BenchError(f"{line} never reaches {level:.3f} V")
    return -value_at(time, columns[source], when)


def blocks_result(path, vdd):
    columns, time_name = read_table(path, BLOCK_VECTORS)
    time = columns[time_name]
    rp = first_crossing(time, columns["v(rpis)"], vdd / 2, True, RP_STEP - 1e-9)
    if rp is None:
        raise BenchError("blocks.sp: RP never rises")
    v_start = value_at(time, columns["v(bld)"], rp + START_SETTLE)
    v_start_r = value_at(time, columns["v(blr)"], rp + START_SETTLE)
    for name, level in (("data", v_start), ("replica", v_start_r)):
        if not 0 < level < vdd:
            raise BenchError(f"V_start of the {name} line is {level} V")
    charge = columns["v(qrcr)"]
    c_r_r = (value_at(time, charge, rp + START_SETTLE) - value_at(time, charge, rp - WINDOW_LEAD)) / vdd
    if not c_r_r > 0:
        raise BenchError(f"blocks.sp: the replica slice's coupling is {c_r_r} F")
    out = {
        "v_start": v_start,
        "v_start_r": v_start_r,
        "c_r_r": c_r_r,
        "i_lsb": average(time, columns["i(vlim)"], *AVERAGE),
        "i_leak": -average(time, columns["i(vcolleak)"], *AVERAGE),
        "i_leak_r": -average(time, columns["i(vblrleak)"], *AVERAGE),
        "i_cell": current_at(time, columns, "v(colcell)", "i(vcolcell)", v_start / 2),
        "i_cell_r": current_at(time, columns, "v(blrcell)", "i(vblrcell)", v_start_r / 2),
    }
    for name in ("i_lsb", "i_leak", "i_leak_r", "i_cell", "i_cell_r"):
        if not out[name] > 0:
            raise BenchError(f"blocks.sp: {name} is {out[name]}")
    return out


REST_POINTS = 200
REST_VECTORS = ["v(blrest)", "i(vrestkeeper)", "i(vrestout)"]


def rest_deck(header, netlist, vdd):
    return f"""model rest: supply current of a slice's keeper and output stage against its line's level
{cal.includes(header, netlist)}

* The keeper's LIM floats, so no DAC current reaches the line. The output stage
* is enabled, because with EN low its latch can settle midway at an operating
* point and draw microamps, while its clocked inverter draws nothing.
vrestkeeper VDDKEEPER 0 {{vdd}}
vrestout VDDOUT 0 {{vdd}}
xkeeper BLREST LIMREST VDDKEEPER 0 vicra_keeper
xout BLREST VDDOUT QREST VDDOUT 0 vicra_out
vblrest BLREST 0 0

.control
set num_threads=1
dc vblrest 0 {vdd} {vdd / REST_POINTS}
set wr_singlescale
set wr_vecnames
wrdata rest.txt {" ".join(REST_VECTORS)}
rusage time
.endc
.end
"""


def rest_result(path, vdd):
    """Supply current against the line's level, less that at ground: INV1
    alone with EN low, and INV1 and the sensing inverter with EN high."""
    columns, _ = read_table(path, REST_VECTORS)
    levels = columns["v(blrest)"]
    if len(levels) != REST_POINTS + 1 or abs(levels[0]) > 1e-9 or abs(levels[-1] - vdd) > 1e-6:
        raise BenchError(f"rest.sp: the sweep has {len(levels)} points from {levels[0]} to {levels[-1]} V")
    keeper = [-(i - columns["i(vrestkeeper)"][0]) for i in columns["i(vrestkeeper)"]]
    output = [-(i - columns["i(vrestout)"][0]) for i in columns["i(vrestout)"]]
    if max(keeper) <= 0 or max(output) <= 0:
        raise BenchError("rest.sp: no current through the inverters at any level")
    return {"levels": levels, "low": keeper, "high": [a + b for a, b in zip(keeper, output)]}


def rest_table(rest):
    return ",".join(f"{v:.5f}:{a:.4e}:{b:.4e}" for v, a, b in zip(rest["levels"], rest["low"], rest["high"]))


def rest_at(rest, level, name):
    return value_at(rest["levels"], rest[name], level)


QUIET_HIGH = (2.5e-6, 3.9e-6)
QUIET_LOW = (4.5e-6, 5.9e-6)


def idle_deck(header, netlist, code):
    rows = " ".join(f"WL{r}" for r in range(16))
    word_lines = "\n".join(f"rwl{r} WLOFF WL{r} 200" for r in range(16))
    return f"""model idle: the whole macro with every channel idle, clock stopped
{cal.includes(header, netlist, [ROOT / "cells" / "vicra_byte.spice", ROOT / "benches" / "array.spice"])}
* supplies on from the operating point, because PBIAS on its 135 DAC gates takes
* about 50 us to come down from a supply ramp with 20 nA
vsupply VDD 0 {{vdd}}
{integrator("supply", "vsupply")}
.ic v(QSUPPLY)=0
vcg VCG 0 1.2
vcgp VCGP 0 0
iref IREF 0 20n

xbyte CLK ACTD STBD ACTR HOLDR STBR WLEI WLPI PDM TRIM0 TRIM1 TRIM2 TRIM3 IREF
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLR WLE WLP VCG VCGP
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QR VDD 0 vicra_byte
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 {rows} VCG VCGP 0 vicra_array
{word_lines}
vwloff WLOFF 0 0

* two rises load the idle controls, then the clock rests high and low
vclk clks 0 pwl(0 0 1u 0 1.001u {{vdd}} 1.5u {{vdd}} 1.501u 0 2u 0 2.001u {{vdd}} 4u {{vdd}} 4.001u 0)
rclk clks CLK 100
{static_controls(False, code)}

{transient('50n', QUIET_LOW[1] + 0.1e-6, 'idle.txt', 'v(vdd) v(qsupply)')}"""


def idle_result(path):
    columns, time_name = read_table(path, ["v(vdd)", "v(qsupply)"])
    time = columns[time_name]
    charge = columns["v(qsupply)"]

    def current(start, stop):
        return (value_at(time, charge, start) - value_at(time, charge, stop)) / (stop - start)

    currents = []
    for start, stop in (QUIET_HIGH, QUIET_LOW):
        middle = (start + stop) / 2
        first, second = current(start, middle), current(middle, stop)
        if not (first > 0 and abs(second - first) < 0.02 * first):
            raise BenchError(f"idle.sp: the quiet current moves from {first} to {second} A")
        currents.append(current(start, stop))
    return sum(currents) / len(currents)


def row_change_charge(parameters, code, v_end):
    """Supply charge a bit of a '1' emptied by an erased cell of the next row, selected
    at the word-line change of the schedule and before INIT rises, as the model takes it."""
    gap = parameters["t_init"] * 1e-9 - schedule.COMMAND_DELAY - schedule.EDGE
    slope = (parameters["i_cell"] - code * parameters["i_lsb"]) / (parameters["c_r"] + parameters["c_s"])
    return parameters["c_r"] * min(v_end, max(0.0, slope * gap))


# model run in Icarus
def model_events(plan, t_rp_ns):
    """Timed events of the testbench in ns; edges at the middle of the deck's 1 ns ramps."""
    middle = schedule.EDGE / 2

    def ns(moment, extra=0.0):
        return (plan.t(moment) + middle + extra) * 1e9

    events = []
    for rise, fall in zip(plan.rises, plan.falls):
        events.append((ns(rise), "clk", "1"))
        events.append((ns(fall), "clk", "0"))
    events.append((ns(Moment(schedule.RESET_RELEASE)), "rst_n", "1"))
    events.append((ns(plan.request[0]), "rd", "1"))
    events.append((ns(plan.request[1]), "rd", "0"))
    for at, code in plan.rate:
        events.append((ns(at), "rate", str(code)))
    for row, on, off in plan.word_lines():
        erased = ~schedule.ROWS[row] & 0xFF
        events.append((ns(on), "erased", f"{erased:02x}"))
        events.append((ns(off), "erased", "00"))
    # the model starts a read 1 ps after the clock rise and t_rp later
    for index, word, label, period in plan.reads:
        if word is not None:
            events.append((ns(plan.falls[index + 1], schedule.DOUT_SAMPLE_DELAY), "dout", f"{word:02x}"))
        if label:
            start = ns(plan.rises[index]) + 0.001 + t_rp_ns - WINDOW_LEAD * 1e9
            events.append((start, "start", label))
            events.append((start + 2.5, "since", label))
            events.append((start + period * 1e9, "end", label))
    events.append((ns(plan.stop), "stop", "-"))
    order = {"end": 0, "erased": 1, "start": 2}
    events.sort(key=lambda e: (round(e[0], 3), order.get(e[1], 1)))
    return "".join(f"{when:.3f} {kind} {value}\n" for when, kind, value in events)


def run_model(folder, plan, parameters, table):
    binary = Path(folder).resolve() / "model_tb.vvp"
    command = [IVERILOG, "-g2012", "-Wall", "-o", str(binary)]
    compiled = subprocess.run(command + [str(ROOT / source) for source in MODEL_SOURCES],
                              capture_output=True, text=True)
    said = (compiled.stdout + compiled.stderr).strip()
    if compiled.returncode != 0 or said:
        raise BenchError("iverilog: " + said.replace("\n", " | "))
    (Path(folder) / "model_events.txt").write_text(model_events(plan, parameters["t_rp"]))
    plusargs = [f"+{name}={value:.9e}" for name, value in parameters.items()]
    plusargs.append(f"+rest_table={table}")
    (Path(folder) / "model_plusargs.txt").write_text("\n".join(plusargs) + "\n")
    result = subprocess.run([VVP, "-n", str(binary), "+events=model_events.txt"] + plusargs,
                            cwd=folder, capture_output=True, text=True, timeout=600)
    (Path(folder) / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model run failed (exit {result.returncode}), see model.log")
    return model_result(result.stdout, plan, parameters["t_rp"])


def model_result(text, plan, t_rp_ns):
    currents, since, words, status = {}, {}, [], {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("current", "since", "dout", "status"):
            continue
        try:
            if fields[0] == "current":
                currents[fields[1]] = float(fields[2])
            elif fields[0] == "since":
                since[fields[1]] = float(fields[2])
            elif fields[0] == "dout":
                words.append((int(fields[1], 16), int(fields[2], 16)))
            else:
                status[fields[1]] = int(fields[2])
        except (IndexError, ValueError):
            raise BenchError(f"model: unreadable line '{line}'") from None
    if set(currents) != set(plan.labels) or set(since) != set(plan.labels):
        raise BenchError("model: a window's current or read start is missing")
    if len(words) != sum(1 for _, word, _, _ in plan.reads if word is not None):
        raise BenchError("model: a read's DOUT is missing")
    for expected, seen in words:
        if seen != expected:
            raise BenchError(f"model: read of {expected:02X} gave {seen:02X}")
    if status.get("cal_done") != 1 or status.get("cal_fail") != 0 or "trim" not in status:
        raise BenchError(f"model: calibration ended with {status}")
    for index, word, label, _ in plan.reads:
        if label:
            planned = (plan.t(plan.rises[index]) + schedule.EDGE / 2) * 1e9 + t_rp_ns + 0.001
            if abs(since[label] - planned) > 0.002:
                raise BenchError(f"model: read {label} starts at {since[label]} ns, not {planned:.3f} ns")
    return {"currents": currents, "code": status["trim"]}


# bench
def spice_seconds(text):
    scale = {"n": 1e-9, "u": 1e-6}
    found = re.fullmatch(r"([0-9.eE+-]+)([nu]?)s?", text.strip())
    if not found:
        raise argparse.ArgumentTypeError(f"not a time: {text}")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def header_at(header, folder, vdd):
    """The corner's header with the supply set; the corner's own is kept when no supply is asked for."""
    if vdd is None:
        return header
    text = Path(header).read_text()
    text, count = re.subn(r"(?im)^\.param\s+vdd\s*=.*$", f".param vdd={vdd}", text)
    if count != 1:
        raise BenchError(f"{header} sets vdd {count} times")
    path = Path(folder) / "header_vdd.spice"
    path.write_text(text)
    return str(path)


def in_background(function, *args):
    outcome = {}

    def target():
        try:
            outcome["value"] = function(*args)
        except Exception as error:  # handed to the caller by join()
            outcome["error"] = error

    thread = threading.Thread(target=target)
    thread.start()

    def join():
        thread.join()
        if "error" in outcome:
            raise outcome["error"]
        return outcome["value"]
    return join


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow-period", type=spice_seconds)
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args()
    paths = cal.signoff_paths("model")
    if paths is None:
        return 2
    header, netlist, folder = paths
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        # signoff's --at tslow=... arrives as SIGNOFF_TSLOW
        slow_period = args.slow_period
        if slow_period is None:
            slow_period = spice_seconds(os.environ.get("SIGNOFF_TSLOW", str(SLOW_PERIOD)))
        if slow_period < FAST_PERIOD:
            raise BenchError("the slow period must be at least 1 us")
        header = header_at(header, folder, args.vdd)
        # the 4 MHz windows are left out only below the 4 MHz mode's supply range, as in the supply sweep
        plan = Plan(slow_period, QUICK_READS if vdd >= QUICK_LOWEST_VDD else [])

        # the byte runs beside the small decks; the lines and the idle macro take its trim code
        byte_done = in_background(run_deck, byte_deck(header, netlist, plan), folder, "byte")
        run_deck(blocks_deck(header, netlist), folder, "blocks")
        blocks = blocks_result(Path(folder) / "blocks.txt", vdd)
        run_deck(trip_deck(header, netlist), folder, "trip")
        v_trip = cal.sense_trip(Path(folder) / "trip.txt")
        run_deck(rest_deck(header, netlist, vdd), folder, "rest")
        rest = rest_result(Path(folder) / "rest.txt", vdd)
        byte_done()
        byte = byte_result(Path(folder) / "byte.txt", plan)
        macro_done = in_background(run_deck, macro_deck(header, netlist, byte["code"]), folder, "macro")
        run_deck(lines_deck(header, netlist, byte["code"]), folder, "lines")
        lines = lines_result(Path(folder) / "lines.txt", vdd)
        run_deck(idle_deck(header, netlist, byte["code"]), folder, "idle")
        i_static = idle_result(Path(folder) / "idle.txt")
        macro_done()
        macro = macro_result(Path(folder) / "macro.txt", vdd)

        # the lines' own loads from their start levels and the slice's C_R; the
        # switched load, Q's and the timings from the drawn macro, wires included
        c_r = lines["c_r"]
        parameters = {
            "vdd": vdd,
            "c_r": c_r,
            "c_s": c_r * (vdd - blocks["v_start"]) / blocks["v_start"],
            "c_sr": blocks["c_r_r"] * (vdd - blocks["v_start_r"]) / blocks["v_start_r"],
            "c_r_r": blocks["c_r_r"],
            "c_p": macro["c_p"],
            "c_q_rise": macro["c_q_rise"],
            "c_q_fall": macro["c_q_fall"],
            "c_init": lines["c_init"],
            "i_lsb": blocks["i_lsb"],
            "i_static": i_static,
            "i_leak": blocks["i_leak"],
            "i_leak_r": blocks["i_leak_r"],
            "i_cell": blocks["i_cell"],
            "i_cell_r": blocks["i_cell_r"],
            "v_trip": v_trip,
            "t_rp": macro["t_rp"] * 1e9,
            "t_init": macro["t_init"] * 1e9,
            "t_en_rise": macro["t_en_rise"] * 1e9,
            "t_en_fall": macro["t_en_fall"] * 1e9,
        }
        model = run_model(folder, plan, parameters, rest_table(rest))
    except (CalError, WaveError, BenchError, OSError, subprocess.SubprocessError,
            argparse.ArgumentTypeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    cal.report_times()
    figures = {
        "slow_period_us": plan.slow_period * 1e6,
        "vdd_v": vdd,
        "c_r_ff": parameters["c_r"] * 1e15,
        "c_s_ff": parameters["c_s"] * 1e15,
        "c_sr_ff": parameters["c_sr"] * 1e15,
        "c_r_r_ff": parameters["c_r_r"] * 1e15,
        "c_p_ff": parameters["c_p"] * 1e15,
        "c_p_slice_ff": lines["c_p_slice"] * 1e15,
        "c_p_timing_ff": lines["c_p_timing"] * 1e15,
        "c_p_wire_ff": (macro["c_p"] - lines["c_p_slice"] - lines["c_p_timing"]) * 1e15,
        "c_r_macro_ff": macro["c_r"] * 1e15,
        "c_q_rise_ff": macro["c_q_rise"] * 1e15,
        "c_q_fall_ff": macro["c_q_fall"] * 1e15,
        "t_rp_blocks_ns": lines["t_rp"] * 1e9,
        "c_init_ff": parameters["c_init"] * 1e15,
        "v_end_1mhz_v": lines["v_end"],
        "i_lsb_na": parameters["i_lsb"] * 1e9,
        "i_static_na": parameters["i_static"] * 1e9,
        "i_leak_pa": parameters["i_leak"] * 1e12,
        "i_leak_r_pa": parameters["i_leak_r"] * 1e12,
        "i_cell_ua": parameters["i_cell"] * 1e6,
        "i_cell_r_ua": parameters["i_cell_r"] * 1e6,
        "v_trip_v": parameters["v_trip"],
        "v_start_v": blocks["v_start"],
        "v_start_r_v": blocks["v_start_r"],
        "t_rp_ns": parameters["t_rp"],
        "t_init_ns": parameters["t_init"],
        "t_en_rise_ns": parameters["t_en_rise"],
        "t_en_fall_ns": parameters["t_en_fall"],
        "row_change_fc": row_change_charge(parameters, byte["code"], lines["v_end"]) * 1e15,
        "i_rest_start_low_na": rest_at(rest, blocks["v_start"], "low") * 1e9,
        "i_rest_start_high_na": rest_at(rest, blocks["v_start"], "high") * 1e9,
    }
    errors = {}
    for label in plan.labels:
        transistor = byte["currents"][label]
        modelled = model["currents"][label]
        figures[f"i_{label}_tr_ua"] = transistor * 1e6
        figures[f"i_{label}_model_ua"] = modelled * 1e6
        errors[label] = (modelled - transistor) / transistor * 100
        figures[f"error_{label}_pct"] = errors[label]
    # charge a bit a read less the static current, which the model takes as fixed at any period
    for label, period in (("00_1mhz", FAST_PERIOD), ("ff_1mhz", FAST_PERIOD),
                          ("00_4mhz", QUICK_PERIOD), ("ff_4mhz", QUICK_PERIOD)):
        if label not in plan.labels:
            continue
        figures[f"q_{label}_tr_fc"] = (byte["currents"][label] - i_static / BITS) * period * 1e15
    figures["current_error_pct"] = max(abs(e) for e in errors.values())
    i_ref = byte["code"] * parameters["i_lsb"]
    figures["i_eq_1mhz_ua"] = (i_ref + vdd * parameters["c_r"] / FAST_PERIOD) * 1e6
    figures["i_eq_4mhz_ua"] = (i_ref + vdd * parameters["c_r"] / QUICK_PERIOD) * 1e6
    if "00_4mhz" not in plan.labels:
        print(f"note: no 4 MHz window at {vdd:g} V, below the 4 MHz mode's {QUICK_LOWEST_VDD:g} V")
    figures["i_eq_slow_ua"] = (i_ref + vdd * parameters["c_r"] / plan.slow_period) * 1e6
    print(f"code = {byte['code']}")
    print(f"code_model = {model['code']}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
