#!/usr/bin/env python3
"""Known-answer tests of the byte checker on synthetic waveform tables."""

import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gen_stim  # noqa: E402
import readcheck  # noqa: E402
import schedule  # noqa: E402
from wave import WaveError  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
from cases_runner import case, main  # noqa: E402

VDD = 1.8
EDGE = 1e-9
RP_DELAY = 45e-9
DECISION = 2e-9
INIT_DELAY = 3e-9
V_START = 0.75 * VDD


def ramp(t, start, low, high, width=EDGE):
    if t <= start:
        return low
    if t >= start + width:
        return high
    return low + (high - low) * (t - start) / width


class Synthetic:
    """A byte run with planted faults; every figure is known."""

    def __init__(self):
        self.rises = schedule.rise_times()
        self.falls = schedule.fall_times()
        self.done_rise = 14
        self.sense = {}
        self.wrong_bits = {}
        self.dip = None
        self.drop_rise = False
        self.ones = {}
        self.late_ones = {}
        self.zero_peak = {}
        self.rp_delay = RP_DELAY
        self.rate_changes = schedule.rate_changes()

    def fall_time(self, read, bit):
        return self.sense.get((read, bit), 20e-9)

    def times(self):
        points = set()
        stop = schedule.stop_time()
        t = 0.0
        while t < stop:
            points.add(round(t, 12))
            t += 50e-9
        for r in self.rises:
            for dt in (0, EDGE, 2 * EDGE, DECISION + EDGE, DECISION + INIT_DELAY, RP_DELAY, RP_DELAY + EDGE):
                points.add(round(r + dt, 12))
        for f in self.falls:
            for dt in (0, EDGE, 2 * EDGE, schedule.DOUT_SAMPLE_DELAY):
                points.add(round(f + dt, 12))
        for index, _, _ in schedule.reads():
            start = self.rises[index + 1] + RP_DELAY + EDGE
            for dt in (0, 10e-9, 20e-9, 40e-9, 60e-9, 80e-9, 120e-9, 160e-9):
                points.add(round(start + dt, 12))
        if self.dip is not None:
            points.update({round(self.dip[0] + d, 12) for d in (0, 5e-9, 10e-9)})
        return sorted(p for p in points if p <= stop)

    def clock(self, t):
        level = 0.0
        for i, r in enumerate(self.rises):
            if self.drop_rise and i == 20:
                continue
            fall = self.falls[i]
            following = self.rises[i + 1] if i + 1 < len(self.rises) else 2 * fall - r
            if r <= t < following:
                return ramp(t, r, 0, VDD) if t < fall else ramp(t, fall, VDD, 0)
        return level

    def row_of_cycle(self, t):
        """Read (number, row) whose sensing cycle, up to the next INIT, holds time t."""
        for number, (index, row, _) in enumerate(schedule.reads()):
            if self.rises[index + 1] <= t < self.rises[index + 2] + DECISION + INIT_DELAY:
                return number, row
        return None

    def enable(self, t):
        """EN of the data channel: high from the fall of a read cycle to the decision."""
        for index, _, _ in schedule.reads():
            start, end = self.rises[index + 1], self.rises[index + 2]
            if start < t < end + DECISION + EDGE:
                fall = (start + end) / 2
                return ramp(t, fall, 0, VDD) if t < end + DECISION else ramp(t, end + DECISION, VDD, 0)
        return 0.0

    def dout(self, t, bit):
        word = 0
        for number, (index, row, _) in enumerate(schedule.reads()):
            if t >= self.falls[index + 2] + EDGE:
                word = schedule.ROWS[row] ^ self.wrong_bits.get(number, 0)
        return VDD if (word >> bit) & 1 else 0.0

    def rate(self, t, bit):
        code = 0
        for index, label in self.rate_changes:
            if t >= self.rises[index] + schedule.COMMAND_DELAY:
                code = schedule.RATE_CODES[label]
        return VDD if (code >> bit) & 1 else 0.0

    def rpd(self, t):
        if self.row_of_cycle(t) is None:
            return 0.0
        start = max(r for r in self.rises if r <= t)
        return ramp(t, start + self.rp_delay, 0, VDD)

    def bitline(self, t, bit):
        if self.dip is not None and bit == 3 and abs(t - self.dip[0] - 5e-9) <= 5e-9:
            return self.dip[1] * (1 - abs(t - self.dip[0] - 5e-9) / 5e-9)
        found = self.row_of_cycle(t)
        if found is None:
            return 0.0
        number, row = found
        start = self.rises[schedule.reads()[number][0] + 1] + RP_DELAY + EDGE
        if t < start:
            return 0.0
        if (schedule.ROWS[row] >> bit) & 1:
            index = schedule.reads()[number][0]
            fall = (self.rises[index + 1] + self.rises[index + 2]) / 2
            if t > fall + EDGE and (number, bit) in self.late_ones:
                return self.late_ones[(number, bit)]
            return self.ones.get((number, bit), V_START)
        if (number, bit) in self.zero_peak:
            peak = self.zero_peak[(number, bit)]
            return V_START if peak is None else max(0.0, peak - peak * (t - start) / 10e-9)
        # a linear fall that passes 0.35 vdd exactly at the planted time
        fall = self.fall_time(number, bit)
        slope = (V_START - 0.35 * VDD) / fall
        return max(0.0, V_START - slope * (t - start))

    def write(self, path):
        names = readcheck.column_names()
        done = self.rises[self.done_rise - 1] + 2 * EDGE
        with open(path, "w") as handle:
            handle.write("time " + " ".join(names) + "\n")
            for t in self.times():
                row = {
                    "v(vdd)": VDD,
                    "v(clk)": self.clock(t),
                    "v(rst_n)": ramp(t, schedule.RESET_RELEASE, 0, VDD),
                    "v(cal_done)": ramp(t, done, 0, VDD),
                    "v(cal_fail)": 0.0,
                    "v(xbyte.xmacro.rpd)": self.rpd(t),
                    "v(xbyte.xmacro.end)": self.enable(t),
                    "v(trim0)": VDD, "v(trim1)": 0.0, "v(trim2)": 0.0, "v(trim3)": 0.0,
                    "v(rate0)": self.rate(t, 0), "v(rate1)": self.rate(t, 1),
                }
                for b in range(8):
                    row[f"v(dout{b})"] = self.dout(t, b)
                    row[f"v(bl{b})"] = self.bitline(t, b)
                handle.write(f"{t:.12e} " + " ".join(f"{row[n]:.6e}" for n in names) + "\n")


def reads_at(rate):
    return [number for number, (_, _, label) in enumerate(schedule.reads()) if label == rate]


def run(synthetic):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "byte.txt"
        synthetic.write(path)
        return readcheck.evaluate(path)


def near(value, target, tolerance):
    return abs(value - target) <= tolerance


@case
def clean_run():
    figures = run(Synthetic())
    assert figures["read_errors"] == 0, figures
    # rp passes vdd/2 half an edge before the bit line starts to fall
    assert near(figures["t_sense_ns"], 20.5, 0.2), figures
    # rises 3 to 14 lie between the reset release at 2.5 us and cal_done after rise 14
    assert figures["cal_cycles"] == 12, figures
    assert figures["trim_code"] == 1 and figures["cal_fail"] == 0, figures
    assert near(figures["bl_min_v"], 0.0, 1e-6), figures
    assert near(figures["one_decision_min_v"], V_START, 1e-6), figures
    # every '0' starts to fall from v_start
    assert near(figures["zero_peak_v"], V_START, 1e-6), figures


@case
def one_wrong_bit_at_1mhz():
    synthetic = Synthetic()
    synthetic.wrong_bits = {2: 0x10}
    figures = run(synthetic)
    assert figures["read_errors"] == 1 and figures["read_errors_1mhz"] == 1, figures


@case
def three_wrong_bits_at_125khz():
    synthetic = Synthetic()
    last = max(number for number, (_, _, rate) in enumerate(schedule.reads()) if rate == "125khz")
    synthetic.wrong_bits = {last: 0x83}
    figures = run(synthetic)
    assert figures["read_errors_125khz"] == 3 and figures["read_errors"] == 3, figures


@case
def four_wrong_bits_at_4mhz():
    synthetic = Synthetic()
    first = reads_at("4mhz")[0]
    synthetic.wrong_bits = {first: 0x0F}
    figures = run(synthetic)
    assert figures["read_errors_4mhz"] == 4 and figures["read_errors"] == 0, figures
    assert figures["read_errors_1mhz"] == 0 and figures["read_errors_125khz"] == 0, figures


@case
def slow_bit_first_then_fast():
    synthetic = Synthetic()
    synthetic.sense = {(3, 0): 40e-9, (8, 6): 10e-9}
    figures = run(synthetic)
    assert near(figures["t_sense_ns"], 40.5, 0.2), figures


@case
def fast_bit_first_then_slow():
    synthetic = Synthetic()
    synthetic.sense = {(3, 0): 10e-9, (8, 6): 40e-9}
    figures = run(synthetic)
    assert near(figures["t_sense_ns"], 40.5, 0.2), figures


@case
def read_before_calibration_counts_eight():
    synthetic = Synthetic()
    synthetic.done_rise = schedule.FIRST_READ_CYCLE
    figures = run(synthetic)
    # cal_done rises just after the first read's request rise, so only that request is early
    assert figures["read_errors"] == 8, figures


@case
def zero_that_never_reaches_the_level():
    synthetic = Synthetic()
    # read 3 is 00 and bit 0 falls at 20 ns in every other read
    synthetic.zero_peak = {(3, 0): 0.2 * VDD}
    figures = run(synthetic)
    assert near(figures["t_sense_ns"], 20.5, 0.2), figures
    assert near(figures["zero_peak_v"], V_START, 1e-6), figures


@case
def low_zero_peaks_everywhere():
    synthetic = Synthetic()
    synthetic.zero_peak = {(n, b): 0.3 * VDD - 0.01 * n for n in range(len(schedule.reads())) for b in range(8)}
    figures = run(synthetic)
    # read 0 is the highest of the planted peaks
    assert near(figures["zero_peak_v"], 0.3 * VDD, 0.005), figures


@case
def zero_that_stays_high_is_charged_the_cycle():
    synthetic = Synthetic()
    synthetic.zero_peak = {(3, 0): None}
    figures = run(synthetic)
    # the read cycle is 1 us and rp rises 45 to 46 ns into it; the line stays
    # high until the next INIT, so the whole rest of the cycle is charged
    assert 953 < figures["t_sense_ns"] < 956, figures
    assert figures["read_errors"] == 0, figures


@case
def low_one_first_then_higher():
    synthetic = Synthetic()
    # read 0 is A5, bit 0 is a '1'; the first 125 kHz read is A5 as well
    synthetic.ones = {(0, 0): 0.9, (reads_at("125khz")[0], 2): 1.1}
    figures = run(synthetic)
    assert near(figures["one_decision_min_v"], 0.9, 1e-6), figures
    assert near(figures["one_decision_min_share"], 0.5, 1e-6), figures


@case
def higher_one_first_then_low():
    synthetic = Synthetic()
    synthetic.ones = {(0, 0): 1.1, (reads_at("125khz")[0], 2): 0.9}
    figures = run(synthetic)
    assert near(figures["one_decision_min_v"], 0.9, 1e-6), figures


@case
def bit_line_dip():
    synthetic = Synthetic()
    synthetic.dip = (22.5e-6, -0.2)
    figures = run(synthetic)
    assert near(figures["bl_min_v"], -0.2, 0.01), figures


@case
def missing_table_fails():
    try:
        readcheck.evaluate(Path("/nonexistent/byte.txt"))
    except WaveError:
        return
    raise AssertionError("a missing table passed")


@case
def garbled_line_fails():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "byte.txt"
        Synthetic().write(path)
        text = path.read_text().splitlines()
        text[500] = text[500].replace("e", "x", 3)
        path.write_text("\n".join(text) + "\n")
        try:
            readcheck.evaluate(path)
        except WaveError:
            return
    raise AssertionError("a garbled table passed")


@case
def missing_column_fails():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "byte.txt"
        Synthetic().write(path)
        text = path.read_text().replace("v(bl5)", "v(blx)", 1)
        path.write_text(text)
        try:
            readcheck.evaluate(path)
        except WaveError:
            return
    raise AssertionError("a table without v(bl5) passed")


@case
def lost_clock_rise_fails():
    synthetic = Synthetic()
    synthetic.drop_rise = True
    try:
        run(synthetic)
    except WaveError:
        return
    raise AssertionError("a clock with a missing rise passed")


def late_read_pulse(delay):
    """RP this late after every rise misses each 1 MHz and 4 MHz strobe and no 125 kHz one."""
    synthetic = Synthetic()
    synthetic.rp_delay = delay
    figures = run(synthetic)
    assert figures["read_errors_1mhz"] == 8 * len(reads_at("1mhz")), figures
    assert figures["read_errors_4mhz"] == 8 * len(reads_at("4mhz")), figures
    assert figures["read_errors_125khz"] == 0, figures
    assert figures["read_errors"] == figures["read_errors_1mhz"], figures


@case
def read_pulse_after_the_strobe_counts_eight():
    late_read_pulse(600e-9)


@case
def read_pulse_outside_the_cycle_counts_eight():
    late_read_pulse(1.5e-6)


@case
def one_that_droops_after_the_clock_fall():
    synthetic = Synthetic()
    # read 2 is FF; its bit 5 sits at v_start until the fall, then at 0.95 V until INIT
    synthetic.late_ones = {(2, 5): 0.95}
    figures = run(synthetic)
    assert near(figures["one_decision_min_v"], 0.95, 1e-6), figures


def relabelled(change):
    """The schedule's reads with change(number, label) as each read's label."""
    original = schedule.reads()
    return lambda: [(index, row, change(number, label))
                    for number, (index, row, label) in enumerate(original)]


def fails_with(synthetic, reads, said):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "byte.txt"
        synthetic.write(path)
        original = schedule.reads
        schedule.reads = reads
        try:
            readcheck.evaluate(path)
        except WaveError as error:
            assert said in str(error), error
            return
        finally:
            schedule.reads = original
    raise AssertionError(f"a run that should fail with '{said}' passed")


@case
def every_label_is_counted():
    figures = run(Synthetic())
    labels = {rate for _, _, rate in schedule.reads()}
    assert {f"read_errors_{rate}" for rate in labels} <= set(figures), figures
    assert figures["read_errors"] == sum(figures[f"read_errors_{rate}"] for rate in labels), figures


@case
def unknown_rate_label_fails():
    last = len(schedule.reads()) - 1
    fails_with(Synthetic(), relabelled(lambda number, label: "2mhz" if number == last else label),
               "labelled 2mhz")


@case
def label_against_the_clock_fails():
    # a 4 MHz read cycle checked as 1 MHz
    first = reads_at("4mhz")[0]
    fails_with(Synthetic(), relabelled(lambda number, label: "1mhz" if number == first else label),
               "1mhz read cycle")


@case
def rate_left_at_1mhz_fails():
    synthetic = Synthetic()
    synthetic.rate_changes = []
    fails_with(synthetic, schedule.reads, "RATE is 0")


@case
def dout_sampled_after_the_next_rise_fails():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "byte.txt"
        Synthetic().write(path)
        original = schedule.DOUT_SAMPLE_DELAY
        # a 4 MHz read's next rise comes 125 ns after its DOUT fall
        schedule.DOUT_SAMPLE_DELAY = 130e-9
        try:
            readcheck.evaluate(path)
        except WaveError as error:
            assert "after the next clock rise" in str(error), error
            return
        finally:
            schedule.DOUT_SAMPLE_DELAY = original
    raise AssertionError("a DOUT sample past the next rise passed")


def elements(text):
    """(name, nodes) of every element line of a deck, continuation lines ignored."""
    out = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] not in "*+.":
            out.append((fields[0].lower(), [f.upper() for f in fields[1:]]))
    return out


def word_line_drivers(text):
    """Number of elements on each word line of a stimulus."""
    count = {row: 0 for row in range(gen_stim.ROWS_PER_COLUMN)}
    for _, nodes in elements(text):
        for row in count:
            if f"WL{row}" in nodes:
                count[row] += 1
    return count


@case
def word_lines_of_rows_not_first():
    rows = {5: 0xA5, 9: 0x5A, 12: 0xFF, 14: 0x00, 15: 0x3C}
    moved = dict(zip(range(4), (5, 9, 12, 14)))
    original_rows, original_reads = schedule.ROWS, schedule.reads
    reads = [(index, moved[row], rate) for index, row, rate in original_reads()]
    schedule.ROWS, schedule.reads = rows, lambda: reads
    try:
        for name, text in (("byte", gen_stim.byte_stimulus()), ("current", gen_stim.current_stimulus())):
            names = [element for element, _ in elements(text)]
            assert len(names) == len(set(names)), f"{name}: an element name is written twice"
            assert set(word_line_drivers(text).values()) == {1}, (name, word_line_drivers(text))
        byte = gen_stim.byte_stimulus()
        # row 15 is programmed and never read, so it is tied off like an empty row
        assert "rwl15 WLOFF WL15 200" in byte.splitlines(), byte
        assert all(f"vwl{row} " in byte for row in moved.values()), byte
        current = gen_stim.current_stimulus()
        assert "vwl14 " in current and "vwl3 " not in current, current
        array = gen_stim.array()
        assert "xcell0_5 BL0 WL5 VCGP VSS fgcell" in array.splitlines(), array
        assert "xcell0_0 BL0 WL0 VCG VSS fgcell" in array.splitlines(), array
    finally:
        schedule.ROWS, schedule.reads = original_rows, original_reads


if __name__ == "__main__":
    sys.exit(main("readcheck"))
