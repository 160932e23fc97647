"""Start-up and calibration rules"""

import math
import numbers
from collections.abc import Mapping
from dataclasses import dataclass, field
from fractions import Fraction

import numpy as np

from elmwood.model import _checks as check
from elmwood.model.loop import LoopParams, simulate_lock
from elmwood.model.tile import VCO_HZ

BANDS = 32
BAND_START = 16
BAND_TARGET = 512
BIAS_CYCLES = 1248
GAIN_CYCLES = 2048
CP_CODES = 8
CP_STEP = 1.12
CP_UNIT = 59.5e-6
DAC_CODES = 256
DAC_START = 128
FREE_CYCLES = 384
FREE_LONG_CYCLES = 1536
LOCK_SEARCH_SPAN = 32
LOCK_WINDOW = 256
LOCK_WINDOWS = 4

# nominal GAIN product
NOMINAL_WEIGHT = 100e-6 / CP_UNIT
NOMINAL_KVCO = 200e6
NOMINAL_TAP_SPREAD = 0.313
NOMINAL_DIFFERENCE = round(2 * GAIN_CYCLES * NOMINAL_KVCO * NOMINAL_TAP_SPREAD / VCO_HZ) / 2
NOMINAL_PRODUCT = NOMINAL_WEIGHT * NOMINAL_DIFFERENCE


def pump_current(code):
    """Nominal pump current in A at cp_code: 59.5 uA x 1.12^code."""
    code = check.whole(code, "code")
    if code >= CP_CODES:
        raise ValueError(f"cp_code runs from 0 to {CP_CODES - 1}, got {code}")
    return CP_UNIT * CP_STEP**code


def count(frequency, cycles, f_ref=48e6):
    """Edges of a clock at `frequency` counted over `cycles` reference cycles, rounded down.

    The product is taken in exact fractions, so 960 MHz / 20 over 512 cycles
    counts 512 and not 511.
    """
    frequency = check.non_negative(frequency, "frequency")
    cycles = check.whole(cycles, "cycles", minimum=1)
    f_ref = check.positive(f_ref, "f_ref")
    return math.floor(Fraction(frequency) * cycles / Fraction(f_ref))


def _reading(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must return a count or a frequency in MHz, got {value!r}")
    return check.non_negative(value, f"{name} result")


def _count_value(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral) or value < 0:
        raise ValueError(f"{name} must return a whole, non-negative count, got {value!r}")
    return int(value)


# BAND

def band_search(feedback_count):
    """Band by the BAND rule, and the (band, count) pairs in the order counted.

    feedback_count(band) is the 512-cycle count of the feedback at the middle
    tap. A higher band runs slower. The search tries each of the five bits
    from the MSB, starting at band 16, and keeps it when the count is above
    512, counts the band found, then counts its neighbour toward 512 (none at
    the ends or on an exact count) and keeps whichever count is nearer 512. A
    tie keeps the band found. That makes seven counts, or six.
    """
    if not callable(feedback_count):
        raise ValueError("feedback_count must be callable")
    counts = []

    def measure(band):
        value = _count_value(feedback_count(band), "feedback_count")
        counts.append((band, value))
        return value

    # search MSB first
    band = 0
    bit = BAND_START
    while bit:
        if measure(band | bit) > BAND_TARGET:
            band |= bit
        bit >>= 1

    # compare with the neighbour
    found = measure(band)
    if found > BAND_TARGET and band < BANDS - 1:
        neighbour = band + 1
    elif found < BAND_TARGET and band > 0:
        neighbour = band - 1
    else:
        return band, counts
    other = measure(neighbour)
    if abs(other - BAND_TARGET) < abs(found - BAND_TARGET):
        band = neighbour
    return band, counts


# GAIN

def gain_code(count_low, count_high):
    """cp_code whose weight 1.12^code times the tap count difference is nearest the nominal product.

    The counts are 2048-cycle feedback counts at the low and high preset taps.
    A tie takes the lower code.
    """
    count_low = check.number(count_low, "count_low")
    count_high = check.number(count_high, "count_high")
    difference = count_high - count_low
    if difference <= 0:
        raise ValueError(
            f"count difference {difference:g} between the taps must be positive "
            f"(low {count_low:g}, high {count_high:g})"
        )
    errors = [abs(CP_STEP**code * difference - NOMINAL_PRODUCT) for code in range(CP_CODES)]
    return errors.index(min(errors))


# CAL

@dataclass
class Calibration:
    """Result of the CAL rule for one ratio.

    centre_code is None when cal_fail is set. tested lists the codes tried for
    lock in order, and counted the (range, code, count) of every injection-off
    count.
    """

    range: int
    free_code: int
    centre_code: int
    width: int
    cal_fail: bool
    tested: list = field(default_factory=list)
    counted: list = field(default_factory=list)


def _lock_edge(locked, inside, outside):
    """Binary search for the last locking code from a locking code toward one that does not."""
    while abs(outside - inside) > 1:
        middle = (inside + outside) // 2
        if locked(middle):
            inside = middle
        else:
            outside = middle
    return inside


def calibrate(count_free, locks, target_mhz, ranges=4, count_free_long=None):
    """Tile code for one ratio by the CAL rule.

    count_free(range, code) is the injection-off 384-cycle count of the tile
    clock, which equals its frequency in MHz (a frequency in MHz may stand in
    for it), and count_free_long the 1536-cycle count (four times count_free
    when not given). locks(range, code) is True when two successive 384-cycle
    counts with injection on equal the target. Frequency rises with code.

    The range is the one whose count at code 128 is nearest the target (a tie
    keeps the lower range). A binary search from the MSB keeps each bit whose
    count is below the target, so that the two codes around the result
    straddle it, and they are counted long, the nearer giving the free-running code (a tie keeps the
    lower). When the end code of the span is on the wrong side of the target,
    cal_fail is set. The lock search runs outward from the free-running code
    in steps of two to +-32 codes, then over the other parity to +-31, and
    sets cal_fail when nothing locks. Each edge of the locking range is then
    binary-searched between the code found and the nearest code tested below
    (above) that did not lock, or the end of the span, and the middle of the
    range, rounded down, is stored with its width in codes.
    """
    if not callable(count_free) or not callable(locks):
        raise ValueError("count_free and locks must be callable")
    if count_free_long is not None and not callable(count_free_long):
        raise ValueError("count_free_long must be callable")
    target = check.positive(target_mhz, "target_mhz")
    ranges = check.whole(ranges, "ranges", minimum=1)
    counted, tested = [], []

    def free(tile_range, code):
        value = _reading(count_free(tile_range, code), "count_free")
        counted.append((tile_range, code, value))
        return value

    def free_long(tile_range, code):
        if count_free_long is None:
            return 4 * free(tile_range, code)
        value = _reading(count_free_long(tile_range, code), "count_free_long")
        counted.append((tile_range, code, value))
        return value

    def locked(code):
        result = locks(tile_range, code)
        if not isinstance(result, (bool, np.bool_)):
            raise ValueError(f"locks must return True or False, got {result!r}")
        tested.append(code)
        return bool(result)

    # choose the range
    errors = [abs(free(index, DAC_START) - target) for index in range(ranges)]
    tile_range = errors.index(min(errors))

    # search the free-running code
    code = 0
    for bit in (128, 64, 32, 16, 8, 4, 2, 1):
        if free(tile_range, code | bit) < target:
            code |= bit
    lower, upper = (code, code + 1) if code < DAC_CODES - 1 else (code - 1, code)
    long_lower, long_upper = free_long(tile_range, lower), free_long(tile_range, upper)
    long_target = FREE_LONG_CYCLES / FREE_CYCLES * target
    if abs(long_upper - long_target) < abs(long_lower - long_target):
        free_code = upper
    else:
        free_code = lower
    outside = (lower == 0 and long_lower > long_target) or (
        upper == DAC_CODES - 1 and long_upper < long_target
    )
    if outside:
        return Calibration(tile_range, free_code, None, 0, True, tested, counted)

    # search outward for a code that locks
    even = [free_code] + [free_code + sign * step for step in range(2, LOCK_SEARCH_SPAN + 1, 2)
                          for sign in (1, -1)]
    odd = [free_code + sign * step for step in range(1, LOCK_SEARCH_SPAN, 2) for sign in (1, -1)]
    found = None
    for candidate in even + odd:
        if 0 <= candidate < DAC_CODES and locked(candidate):
            found = candidate
            break
    if found is None:
        return Calibration(tile_range, free_code, None, 0, True, tested, counted)

    # binary-search both edges of the locking range
    failed = [code for code in tested if code != found]
    first = _lock_edge(locked, found, max([code for code in failed if code < found], default=-1))
    last = _lock_edge(locked, found, min([code for code in failed if code > found],
                                         default=DAC_CODES))
    return Calibration(tile_range, free_code, (first + last) // 2, last - first + 1, False,
                       tested, counted)


# LOCK

def lock_time(ref_times, feedback_times, window=LOCK_WINDOW, windows=LOCK_WINDOWS):
    """Time of lock by the lock detector rule, or None.

    Windows of `window` reference cycles run back to back from the first
    reference edge, and the feedback edges in each (start included, end
    excluded) are counted against `window`. Lock is declared at the end of
    the `windows`-th window in a row that differs by at most one count. A
    window is judged only when the feedback train covers its end.
    """
    ref_times = check.increasing(check.array(ref_times, "ref_times", minimum=2), "ref_times")
    feedback_times = check.increasing(
        check.array(feedback_times, "feedback_times", minimum=1), "feedback_times"
    )
    window = check.whole(window, "window", minimum=1)
    windows = check.whole(windows, "windows", minimum=1)
    good = 0
    for start in range(0, ref_times.size - window, window):
        begin, end = ref_times[start], ref_times[start + window]
        if end > feedback_times[-1]:
            break
        edges = np.searchsorted(feedback_times, end) - np.searchsorted(feedback_times, begin)
        good = good + 1 if abs(int(edges) - window) <= 1 else 0
        if good == windows:
            return float(end)
    return None


# cold start

@dataclass
class ColdStart:
    """Outcome of a cold start: locked vctrl (V), band, cp_code and lock time (s)."""

    vctrl: float
    band: int
    cp_code: int
    lock_time: float


def replay_band_search(band_counts):
    """Band that the BAND rule picks from counts already taken.

    band_counts is the list of (band, count) pairs in the order counted, or a
    mapping from band to count. A list must follow the rule's own order.
    """
    if isinstance(band_counts, Mapping):
        table = dict(band_counts)

        def feedback_count(band):
            if band not in table:
                raise ValueError(f"band_counts has no count for band {band}")
            return table[band]

        return band_search(feedback_count)[0]
    try:
        pairs = [tuple(pair) for pair in band_counts]
    except TypeError:
        raise ValueError("band_counts must be (band, count) pairs or a mapping") from None
    remaining = iter(pairs)

    def next_count(band):
        pair = next(remaining, None)
        if pair is None or len(pair) != 2 or pair[0] != band:
            raise ValueError(f"band_counts does not follow the BAND rule: it asks for band {band} "
                             f"where the list holds {pair!r}")
        return pair[1]

    band, used = band_search(next_count)
    if len(used) != len(pairs):
        raise ValueError(f"band_counts holds {len(pairs)} counts, the BAND rule takes {len(used)}")
    return band


def cold_start(band_counts, gain_counts, params, middle_tap, offset=0.0, windows=12):
    """BAND and GAIN from their counts, then LOCK from the preset middle tap.

    The loop run starts where the loop closes, so lock_time leaves out BIAS
    (BIAS_CYCLES reference cycles from enable) and the BAND and GAIN counts.

    band_counts are the BAND counts (see replay_band_search) and gain_counts
    the pair of 2048-cycle counts (low, high) at the preset taps. params is
    the LoopParams of the band found, with the pump current of its code. The
    loop runs from middle_tap with the first feedback edge `offset` seconds
    after the first reference edge, for at most `windows` lock windows, and the
    lock detector rule is applied to the simulated edges. lock_time is None,
    and vctrl the last value, when it does not lock in that time.
    """
    if not isinstance(params, LoopParams):
        raise ValueError(f"params must be a LoopParams, got {type(params).__name__}")
    middle_tap = check.number(middle_tap, "middle_tap")
    windows = check.whole(windows, "windows", minimum=LOCK_WINDOWS)

    # pick the band and the pump code
    band = replay_band_search(band_counts)
    try:
        count_low, count_high = gain_counts
    except (TypeError, ValueError):
        raise ValueError("gain_counts must be the pair (count_low, count_high)") from None
    cp_code = gain_code(count_low, count_high)

    # run the loop and watch the lock detector
    run = simulate_lock(params, middle_tap, offset, windows * LOCK_WINDOW + 1)
    locked_at = lock_time(run.ref_times, run.ref_times + run.offsets)
    if locked_at is None:
        return ColdStart(float(run.vctrl[-1]), band, cp_code, None)
    index = int(np.searchsorted(run.ref_times, locked_at))
    return ColdStart(float(run.vctrl[index]), band, cp_code, locked_at)
