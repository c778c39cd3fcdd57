"""Read schedule shared by the stimulus generator and the byte checker.

Times are in seconds. Rise n of the read clock is at n us up to LAST_FAST_RISE,
then every 8 us (125 kHz), and one more rise 1 us after the last slow one.
Calibration ends at rise 15 at every corner, so the first read is requested for
rise 17, and the first 125 kHz read is requested at rise LAST_FAST_RISE - 1 so
that it runs in the first slow cycle.

DOUT takes a read at the clock fall after the rise that ends it, so the run
ends on a 1 MHz read: its fall comes half a microsecond after that rise, where
a 125 kHz read would need 4 us more.
"""

ROWS = {0: 0xA5, 1: 0x5A, 2: 0xFF, 3: 0x00}

RESET_RELEASE = 2.5e-6
FIRST_READ_CYCLE = 17
LAST_FAST_RISE = FIRST_READ_CYCLE + 12
SLOW_PERIOD = 8e-6
SLOW_RISES = 4
FAST_PERIOD = 1e-6

# request rise and row: a burst ending in 00, then single-cycle requests
FAST_READS = [(FIRST_READ_CYCLE + k, row) for k, row in
              [(0, 0), (1, 1), (2, 2), (3, 3), (5, 2), (7, 3), (9, 1), (10, 3)]]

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
    fast = [n * 1e-6 for n in range(1, LAST_FAST_RISE + 1)]
    slow = [LAST_FAST_RISE * 1e-6 + m * SLOW_PERIOD for m in range(1, SLOW_RISES + 1)]
    return fast + slow + [slow[-1] + FAST_PERIOD]


def fall_times():
    """Time of the clock fall after each rise, midway to the next rise."""
    rises = rise_times()
    falls = [(rise + following) / 2 for rise, following in zip(rises, rises[1:])]
    return falls + [rises[-1] + FAST_PERIOD / 2]


def reads():
    """Every read as (request rise index into rise_times(), row, rate label)."""
    out = [(k - 1, row, "1mhz") for k, row in FAST_READS]
    out += [(LAST_FAST_RISE - 2 + m, row, "125khz") for m, row in SLOW_READS]
    out.append((LAST_FAST_RISE - 2 + len(SLOW_READS), LAST_READ_ROW, "1mhz"))
    return out


def stop_time():
    return fall_times()[-1] + 2 * DOUT_SAMPLE_DELAY
