"""Read schedule shared by the stimulus generator and the byte checker.

Times are in seconds. Rise n of the read clock is at n us up to LAST_FAST_RISE,
then every 250 ns (4 MHz) for QUICK_RISES rises, every 8 us (125 kHz) for
SLOW_RISES rises, and one more rise 1 us after the last slow one. Calibration
ends at rise 15 at every corner, so the first read is requested for rise 17.
The first read of each section is requested at the rise before the section's
first short or long cycle, back to back with the last read of the section before.

DOUT takes a read at the clock fall after the rise that ends it, so the run
ends on a 1 MHz read: its fall comes half a microsecond after that rise, where
a 125 kHz read would need 4 us more.
"""

ROWS = {0: 0xA5, 1: 0x5A, 2: 0xFF, 3: 0x00}

# period and RATE code of each rate label
PERIODS = {"1mhz": 1e-6, "4mhz": 250e-9, "125khz": 8e-6}
RATE_CODES = {"1mhz": 0, "4mhz": 1, "125khz": 2}

# the rates of the specification's read_errors rows; 4 MHz reads have a row of their own
LOCKED_RATES = ("1mhz", "125khz")

RESET_RELEASE = 2.5e-6
FIRST_READ_CYCLE = 17
LAST_FAST_RISE = FIRST_READ_CYCLE + 12
FAST_PERIOD = PERIODS["1mhz"]
QUICK_PERIOD = PERIODS["4mhz"]
QUICK_RISES = 8
SLOW_PERIOD = PERIODS["125khz"]
SLOW_RISES = 4

# request rise and row: a burst ending in 00, then single-cycle requests
FAST_READS = [(FIRST_READ_CYCLE + k, row) for k, row in
              [(0, 0), (1, 1), (2, 2), (3, 3), (5, 2), (7, 3), (9, 1), (10, 3)]]

# 4 MHz, counted from the request of the first short cycle: the same pattern, shorter
QUICK_READS = [(0, 0), (1, 1), (2, 2), (3, 3), (5, 2), (7, 3)]

# 125 kHz: a burst of all four rows, the first read in the first slow cycle
SLOW_READS = [(0, 0), (1, 1), (2, 2), (3, 3)]

# 1 MHz, back to back with the last 125 kHz read, in the cycle after the last slow rise
LAST_READ_ROW = 0

EDGE = 1e-9
COMMAND_DELAY = 5e-9
# after the clock fall at which DOUT takes the read
DOUT_SAMPLE_DELAY = 100e-9


def rise_times():
    """Times of every clock rise, in order."""
    fast = [n * FAST_PERIOD for n in range(1, LAST_FAST_RISE + 1)]
    quick = [fast[-1] + m * QUICK_PERIOD for m in range(1, QUICK_RISES + 1)]
    slow = [quick[-1] + m * SLOW_PERIOD for m in range(1, SLOW_RISES + 1)]
    return fast + quick + slow + [slow[-1] + FAST_PERIOD]


def fall_times():
    """Time of the clock fall after each rise, midway to the next rise."""
    rises = rise_times()
    falls = [(rise + following) / 2 for rise, following in zip(rises, rises[1:])]
    return falls + [rises[-1] + FAST_PERIOD / 2]


def reads():
    """Every read as (request rise index into rise_times(), row, rate label)."""
    quick = LAST_FAST_RISE - 2
    slow = quick + QUICK_RISES
    out = [(k - 1, row, "1mhz") for k, row in FAST_READS]
    out += [(quick + m, row, "4mhz") for m, row in QUICK_READS]
    out += [(slow + m, row, "125khz") for m, row in SLOW_READS]
    out.append((slow + len(SLOW_READS), LAST_READ_ROW, "1mhz"))
    return out


def rate_changes():
    """(rise index, label) where RATE changes: at the first rise of each section's cycles."""
    first_quick = LAST_FAST_RISE - 1
    first_slow = first_quick + QUICK_RISES
    return [(first_quick, "4mhz"), (first_slow, "125khz"), (first_slow + SLOW_RISES, "1mhz")]


def stop_time():
    return fall_times()[-1] + 2 * DOUT_SAMPLE_DELAY
