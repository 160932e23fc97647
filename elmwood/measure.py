"""Transient measurements"""

import io
import math
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")


# input checks

def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    return number


def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds a non-numeric entry") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        index = int(np.flatnonzero(~np.isfinite(array))[0])
        raise ValueError(f"{name}[{index}] is {array[index]}")
    return array


def _increasing(array, name):
    steps = np.diff(array)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise ValueError(
            f"{name} is not strictly increasing at index {index + 1} "
            f"({array[index]:.9g} then {array[index + 1]:.9g})"
        )


def _waveform(time, value):
    time = _array(time, "time")
    value = _array(value, "value")
    if time.size < 2:
        raise ValueError(f"waveform needs at least 2 samples, got {time.size}")
    if value.size != time.size:
        raise ValueError(f"value has {value.size} samples but time has {time.size}")
    _increasing(time, "time")
    return time, value


def _edge_train(edges, name, minimum=2):
    edges = _array(edges, name)
    if edges.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} edges, got {edges.size}")
    _increasing(edges, name)
    return edges


def _window(t_start, t_stop):
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError(f"window is empty: t_start {t_start:.9g} >= t_stop {t_stop:.9g}")
    return t_start, t_stop


# ngspice output

def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set.

    Returns the time array and a dict from each requested name to its column.
    Vector names match without regard to case, as in ngspice.
    """
    if isinstance(names, str):
        raise ValueError("names must be a list of vector names, not one string")
    names = list(names)
    if not names:
        raise ValueError("no vector names requested")
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read wrdata file {path}: {error.strerror}") from None

    # find the header
    lines = text.splitlines()
    filled = [number for number, line in enumerate(lines) if line.strip()]
    if not filled:
        raise ValueError(f"{path} is empty")
    header = lines[filled[0]].split()
    columns = [field.lower() for field in header]

    # check the header
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path} has no header line; set wr_vecnames before wrdata")
    if columns[0] != "time":
        raise ValueError(f"{path} header starts with {header[0]!r}, not 'time'")
    if "time" in columns[1:]:
        raise ValueError(
            f"{path} has a time column per vector; set wr_singlescale before wrdata"
        )
    if len(columns) < 2:
        raise ValueError(f"{path} header names no vector")
    duplicates = sorted({column for column in columns if columns.count(column) > 1})
    if duplicates:
        raise ValueError(f"{path} header repeats {', '.join(duplicates)}")
    wanted = []
    for name in names:
        if not isinstance(name, str) or name.lower() not in columns:
            raise ValueError(
                f"{path} has no vector {name!r}; header holds {' '.join(header)}"
            )
        wanted.append(columns.index(name.lower()))

    # parse the rows
    rows = filled[1:]
    if len(rows) < 2:
        raise ValueError(f"{path} holds {len(rows)} data rows, at least 2 are needed")
    body = "\n".join(lines[number] for number in rows)
    try:
        table = np.loadtxt(io.StringIO(body), dtype=float, comments=None, ndmin=2)
    except ValueError:
        table = None
    if table is None or table.shape != (len(rows), len(columns)):
        _diagnose_rows(path, lines, rows, len(columns))
        raise ValueError(f"{path} could not be parsed")

    # reject non-finite entries
    finite = np.all(np.isfinite(table), axis=1)
    if not np.all(finite):
        number = rows[int(np.flatnonzero(~finite)[0])] + 1
        raise ValueError(f"{path} line {number} holds a non-finite entry")

    # check the time column
    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        number = rows[int(np.flatnonzero(steps < 0)[0]) + 1] + 1
        raise ValueError(f"{path} time is not strictly increasing at line {number}")

    # keep the last of rows that print the same time
    # ngspice can take steps below the printed resolution after a breakpoint.
    keep = np.append(steps > 0, True)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"{path} holds fewer than 2 distinct times")
    table = table[keep]
    return table[:, 0], {name: table[:, column].copy() for name, column in zip(names, wanted)}


def _diagnose_rows(path, lines, rows, width):
    for number in rows:
        fields = lines[number].split()
        if len(fields) != width:
            raise ValueError(
                f"{path} line {number + 1} has {len(fields)} fields, "
                f"the header names {width}"
            )
        try:
            [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path} line {number + 1} holds a non-numeric entry") from None


# edges

def crossings(time, value, level, edge):
    """Times where value crosses level in the given direction.

    Crossings are linearly interpolated between samples. A sample exactly on
    the level is one crossing when the signal goes on through, and none when
    it turns back. Where the signal stays on the level for several samples,
    the first of them is taken.
    """
    time, value = _waveform(time, value)
    level = _number(level, "level")
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    # keep samples off the level
    side = np.sign(value - level)
    off = np.flatnonzero(side != 0)
    if off.size < 2:
        return np.empty(0)
    before, after = off[:-1], off[1:]
    wanted = 1 if edge == "rise" else -1
    change = (side[after] == wanted) & (side[before] == -wanted)
    before, after = before[change], after[change]

    # interpolate across each change
    result = np.empty(before.size)
    touching = after - before > 1
    first = before[touching] + 1
    result[touching] = time[first]
    low, high = before[~touching], after[~touching]
    fraction = (level - value[low]) / (value[high] - value[low])
    result[~touching] = time[low] + fraction * (time[high] - time[low])
    return result


def _nearest_offsets(ref_edges, fb_edges, half_period):
    index = np.searchsorted(fb_edges, ref_edges)
    later = fb_edges[np.minimum(index, fb_edges.size - 1)] - ref_edges
    earlier = fb_edges[np.maximum(index - 1, 0)] - ref_edges
    later = np.where(index < fb_edges.size, later, np.inf)
    earlier = np.where(index > 0, earlier, -np.inf)
    offsets = np.where(later <= -earlier, later, earlier)
    missing = np.abs(offsets) > half_period
    if np.any(missing):
        position = int(np.flatnonzero(missing)[0])
        raise ValueError(
            f"reference edge at {ref_edges[position]:.9g} s has no feedback edge "
            f"within {half_period:.6g} s"
        )
    return offsets


def _half_period(ref_edges):
    return 0.5 * float(np.median(np.diff(ref_edges)))


def edge_offsets(ref_edges, fb_edges):
    """Offset (fb - ref) from each reference edge to its nearest feedback edge.

    On an exact tie the later feedback edge is taken.
    """
    ref_edges = _edge_train(ref_edges, "ref_edges")
    fb_edges = _edge_train(fb_edges, "fb_edges")
    return _nearest_offsets(ref_edges, fb_edges, _half_period(ref_edges))


def lock_error(ref_edges, fb_edges, t_start, t_stop):
    """Largest absolute offset over the reference edges in [t_start, t_stop]."""
    ref_edges = _edge_train(ref_edges, "ref_edges")
    fb_edges = _edge_train(fb_edges, "fb_edges")
    t_start, t_stop = _window(t_start, t_stop)

    # pick the reference edges in the window
    inside = ref_edges[(ref_edges >= t_start) & (ref_edges <= t_stop)]
    if inside.size == 0:
        raise ValueError(
            f"no reference edge between {t_start:.9g} s and {t_stop:.9g} s"
        )

    # take the period from the whole train
    offsets = _nearest_offsets(inside, fb_edges, _half_period(ref_edges))
    return float(np.max(np.abs(offsets)))


# cycle counts

def phase_cycles(edges, t):
    """Cycles of an edge train elapsed at t, counting edge k as k cycles."""
    edges = _edge_train(edges, "edges")
    t = _number(t, "t")
    if t < edges[0] or t > edges[-1]:
        raise ValueError(
            f"t = {t:.9g} s lies outside the edge train "
            f"({edges[0]:.9g} s to {edges[-1]:.9g} s)"
        )
    return float(np.interp(t, edges, np.arange(edges.size, dtype=float)))


def cycle_slips(edges, t_start, t_stop, expected):
    """Cycles gained over the window beyond expected, and the unrounded count.

    Returns (slips, elapsed) where slips = round(elapsed) - expected.
    """
    t_start, t_stop = _window(t_start, t_stop)
    expected_number = _number(expected, "expected")
    if expected_number != round(expected_number):
        raise ValueError(f"expected must be a whole number of cycles, got {expected}")
    elapsed = phase_cycles(edges, t_stop) - phase_cycles(edges, t_start)
    return int(round(elapsed)) - int(round(expected_number)), elapsed


# jitter

def time_interval_error(edges, period):
    """TIE of each edge against t0 + k*period, with t0 set for zero mean.

    Every interval must lie within a quarter of period, because a missing or
    extra edge shifts the rest of the train by a whole cycle.
    """
    edges = _edge_train(edges, "edges")
    period = _number(period, "period")
    if period <= 0:
        raise ValueError(f"period must be positive, got {period:.6g}")

    # reject missing or extra edges
    intervals = np.diff(edges)
    wrong = np.abs(intervals - period) > 0.25 * period
    if np.any(wrong):
        index = int(np.flatnonzero(wrong)[0])
        raise ValueError(
            f"interval {intervals[index]:.6g} s after the edge at {edges[index]:.9g} s "
            f"does not match the period {period:.6g} s"
        )

    # remove the ideal train
    tie = edges - period * np.arange(edges.size)
    return tie - tie.mean()


def jitter_pp(edges, period):
    """Peak-to-peak TIE and the phase drift over the same edges.

    The drift is the slope of a least-squares fit to the TIE, multiplied by
    the span of the edges, and is positive when the edges fall progressively
    late. It stays in the peak-to-peak figure, so print both.
    """
    edges = _edge_train(edges, "edges", minimum=3)
    tie = time_interval_error(edges, period)
    span = edges[-1] - edges[0]
    centred = edges - edges.mean()
    slope = float(np.dot(centred, tie) / np.dot(centred, centred))
    return float(tie.max() - tie.min()), float(slope * span)


# supply and duty

def _sample_at(time, values, instant):
    return float(np.interp(instant, time, values))


def average_power(time, current, voltage, t_start, t_stop):
    """Mean of voltage*current over [t_start, t_stop] by the trapezoidal rule.

    current is what the supply delivers, so pass -i(vdd) from ngspice. A mean
    that is not positive is taken as a sign error and raised.
    """
    time, current = _waveform(time, current)
    if np.ndim(voltage) == 0:
        voltage = _number(voltage, "voltage")
    else:
        voltage = _array(voltage, "voltage")
        if voltage.size != time.size:
            raise ValueError(
                f"voltage has {voltage.size} samples but time has {time.size}"
            )
    t_start, t_stop = _window(t_start, t_stop)
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(
            f"window {t_start:.9g} s to {t_stop:.9g} s lies outside the data "
            f"({time[0]:.9g} s to {time[-1]:.9g} s)"
        )

    # clip the power waveform to the window
    power = voltage * current
    inside = (time > t_start) & (time < t_stop)
    times = np.concatenate(([t_start], time[inside], [t_stop]))
    powers = np.concatenate(
        ([_sample_at(time, power, t_start)], power[inside], [_sample_at(time, power, t_stop)])
    )

    # integrate
    energy = float(np.sum(0.5 * (powers[1:] + powers[:-1]) * np.diff(times)))
    mean = energy / (t_stop - t_start)
    if mean <= 0:
        raise ValueError(
            f"mean power {mean:.6g} W is not positive. Pass the current the "
            "supply delivers, which is -i(vdd) in ngspice"
        )
    return mean


def duty_cycle(time, value, level, t_start, t_stop):
    """High time over total time, in percent, for whole cycles in the window.

    A cycle runs from one rising crossing to the next, and both must lie in
    [t_start, t_stop].
    """
    time, value = _waveform(time, value)
    t_start, t_stop = _window(t_start, t_stop)
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(
            f"window {t_start:.9g} s to {t_stop:.9g} s lies outside the data "
            f"({time[0]:.9g} s to {time[-1]:.9g} s)"
        )

    # find whole cycles
    rises = crossings(time, value, level, "rise")
    rises = rises[(rises >= t_start) & (rises <= t_stop)]
    if rises.size < 2:
        raise ValueError(
            f"duty cycle needs a whole cycle between {t_start:.9g} s and "
            f"{t_stop:.9g} s, found {rises.size} rising crossings"
        )
    falls = crossings(time, value, level, "fall")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise ValueError(
            f"found {falls.size} falling crossings in {rises.size - 1} cycles"
        )

    # sum the high time
    high = float(np.sum(falls - rises[:-1]))
    return 100.0 * high / float(rises[-1] - rises[0])


# tile clock against its injection

def pattern_walk(tile_edges, clock_edges, t_start, t_stop, clocks_per_pattern):
    """Spread of the delay from every clocks_per_pattern-th clock edge to the next tile edge.

    A fractional divider repeats its injection pattern every few clock cycles, so a locked
    tile keeps one delay at one point of the pattern, and a beating tile walks through it.
    """
    tile_edges = _edge_train(tile_edges, "tile_edges")
    clock_edges = _edge_train(clock_edges, "clock_edges")
    t_start, t_stop = _window(t_start, t_stop)
    if int(clocks_per_pattern) != clocks_per_pattern or clocks_per_pattern < 1:
        raise ValueError(f"clocks_per_pattern must be a whole number, got {clocks_per_pattern}")
    points = clock_edges[(clock_edges >= t_start) & (clock_edges <= t_stop)]
    points = points[::int(clocks_per_pattern)]
    index = np.searchsorted(tile_edges, points, side="right")
    points = points[index < tile_edges.size]
    if points.size < 4:
        raise ValueError(f"the window holds {points.size} pattern points, at least 4 are needed")
    delays = tile_edges[index[index < tile_edges.size]] - points
    return float(delays.max() - delays.min())


def slips_against(tile_edges, clock_edges, t_start, t_stop, ratio):
    """Tile cycles gained over a window against clock cycles divided by ratio, and the
    unrounded tile count."""
    ratio = _number(ratio, "ratio")
    if ratio <= 0:
        raise ValueError(f"ratio must be positive, got {ratio}")
    tile = phase_cycles(tile_edges, t_stop) - phase_cycles(tile_edges, t_start)
    clock = phase_cycles(clock_edges, t_stop) - phase_cycles(clock_edges, t_start)
    return int(round(tile - clock / ratio)), tile


def narrowest_pulse(time, value, supply, t_start):
    """Narrowest high or low pulse after t_start, between crossings of half the supply.

    A pulse that does not reach 90% of the supply (high) or 10% of it (low) counts as zero.
    """
    time, value = _waveform(time, value)
    supply = _number(supply, "supply")
    t_start = _number(t_start, "t_start")
    if supply <= 0:
        raise ValueError(f"supply must be positive, got {supply}")
    rises = crossings(time, value, supply / 2, "rise")
    falls = crossings(time, value, supply / 2, "fall")
    edges = sorted([(edge, 1) for edge in rises if edge > t_start]
                   + [(edge, -1) for edge in falls if edge > t_start])
    if len(edges) < 2:
        raise ValueError(f"no whole pulse after {t_start:.9g} s")
    narrowest = math.inf
    for (earlier, kind), (later, _) in zip(edges, edges[1:]):
        inside = value[(time > earlier) & (time < later)]
        full = inside.size and (inside.max() >= 0.9 * supply if kind > 0
                                else inside.min() <= 0.1 * supply)
        narrowest = min(narrowest, later - earlier if full else 0.0)
    return float(narrowest)


def beat_swing(edges, goal, group, t_start):
    """Lowest and highest frequency of a beating oscillator, and the cycles it slipped.

    The frequency is taken over groups of `group` cycles, the length of the injection
    pattern, so that the pattern's own jitter averages out. For an Adler oscillator outside
    its locking range the frequency swings between the two edges of that range, so the
    swing is the range and its middle the range's centre, once a whole beat lies after
    t_start. The grouping smooths the short fast part of each beat, so the top of the swing
    reads a little low (about 0.2 MHz in a 12 MHz range at 576 MHz). The slip is counted
    against `goal`.
    """
    edges = _edge_train(edges, "edges")
    goal = _number(goal, "goal")
    t_start = _number(t_start, "t_start")
    if int(group) != group or group < 1:
        raise ValueError(f"group must be a whole number of cycles, got {group}")
    group = int(group)
    edges = edges[edges >= t_start]
    if edges.size < 2 * group + 1:
        raise ValueError(f"{edges.size} edges after {t_start:.9g} s are too few")
    spans = edges[group:] - edges[:-group]
    frequencies = group / spans
    slipped = (edges.size - 1) - goal * (edges[-1] - edges[0])
    return float(frequencies.min()), float(frequencies.max()), float(slipped)


# settling

def value_at(time, value, instant):
    """Value of a waveform at an instant inside it, linear between samples."""
    time, value = _waveform(time, value)
    instant = _number(instant, "instant")
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"{instant:.9g} s lies outside the waveform, {time[0]:.9g} to "
                         f"{time[-1]:.9g} s")
    return float(np.interp(instant, time, value))


def settling_time(time, value, t_start, t_stop, final, band):
    """Time after t_start from which the waveform stays within `band` of `final` until t_stop,
    linear between samples; 0 when it never leaves the band, None when it is outside the band
    at t_stop."""
    time, value = _waveform(time, value)
    t_start, t_stop = _window(t_start, t_stop)
    final = _number(final, "final")
    band = _number(band, "band")
    if band <= 0:
        raise ValueError(f"band must be positive, got {band}")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"window {t_start:.9g} to {t_stop:.9g} s runs outside the waveform, "
                         f"{time[0]:.9g} to {time[-1]:.9g} s")

    # take the samples inside the window and its two ends
    inside = (time > t_start) & (time < t_stop)
    times = np.concatenate([[t_start], time[inside], [t_stop]])
    values = np.concatenate([[np.interp(t_start, time, value)], value[inside],
                             [np.interp(t_stop, time, value)]])
    if abs(values[-1] - final) > band:
        return None
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return 0.0

    # find where the last excursion re-enters the band
    last = int(outside[-1])
    edge = final + band if values[last] > final else final - band
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t_start)
