"""Charge-pump loop model"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from elmwood.model import _checks as check


# small-signal loop

def filter_impedance(f, r, c1, c2):
    """Impedance in ohm of R in series with C1, both across C2, at f in Hz."""
    f = check.frequencies(f)
    r = check.positive(r, "r")
    c1 = check.positive(c1, "c1")
    c2 = check.non_negative(c2, "c2")
    s = 2j * np.pi * f
    series = r + 1 / (s * c1)
    return 1 / (1 / series + s * c2)


def open_loop_gain(f, icp, r, c1, c2, kvco, n=20, f_ref=48e6, sampling_delay=True):
    """G(jw) = (Icp / 2pi) Z(jw) (2pi Kvco / jw) / N, times exp(-jw Tref / 2) when sampled.

    kvco is in Hz/V and icp in A.
    """
    icp = check.positive(icp, "icp")
    kvco = check.positive(kvco, "kvco")
    n = check.positive(n, "n")
    f_ref = check.positive(f_ref, "f_ref")
    impedance = filter_impedance(f, r, c1, c2)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    gain = icp / (2 * np.pi) * impedance * (2 * np.pi * kvco / s) / n
    if sampling_delay:
        gain = gain * np.exp(-s / (2 * f_ref))
    return gain


def loop_margins(icp, r, c1, c2, kvco, n=20, f_ref=48e6):
    """Unity-gain frequency in Hz and phase margin in degrees, sampling lag included.

    |G| falls monotonically for this filter, so the crossover is the one root of
    log|G| over log f. The margin is the continuous-time margin less the sampling
    lag of 360 deg * fc * Tref / 2.
    """
    def log_magnitude(log_f):
        gain = open_loop_gain(10.0**log_f, icp, r, c1, c2, kvco, n, f_ref, sampling_delay=False)
        return math.log(abs(gain))

    # bracket the crossover
    low, high = 0.0, 12.0
    if log_magnitude(low) <= 0 or log_magnitude(high) >= 0:
        raise ValueError("open-loop gain does not cross unity between 1 Hz and 1 THz")
    crossover = 10.0 ** brentq(log_magnitude, low, high, xtol=1e-13)

    # subtract the sampling lag
    continuous = open_loop_gain(crossover, icp, r, c1, c2, kvco, n, f_ref, sampling_delay=False)
    margin = 180.0 + math.degrees(np.angle(continuous))
    lag = 360.0 * crossover / f_ref / 2
    return crossover, margin - lag


# filter and VCO in the time domain

@dataclass
class LoopParams:
    """One corner's loop, in SI units.

    tuning holds (vctrl, f_vco) pairs, strictly increasing in both, taken
    piecewise linear inside the table and extrapolated linearly outside it.
    t_reset is the time both pumps stay on after the later PFD edge, and
    leakage is the current drawn out of vctrl.
    """

    f_ref: float
    n: int
    icp_up: float
    icp_dn: float
    r: float
    c1: float
    c2: float
    tuning: tuple
    t_reset: float
    leakage: float = 0.0

    def __post_init__(self):
        self.f_ref = check.positive(self.f_ref, "f_ref")
        self.n = check.whole(self.n, "n", minimum=1)
        self.icp_up = check.positive(self.icp_up, "icp_up")
        self.icp_dn = check.positive(self.icp_dn, "icp_dn")
        self.r = check.positive(self.r, "r")
        self.c1 = check.positive(self.c1, "c1")
        self.c2 = check.positive(self.c2, "c2")
        self.t_reset = check.non_negative(self.t_reset, "t_reset")
        self.leakage = check.number(self.leakage, "leakage")
        volts, hertz = _tuning_table(self.tuning)
        self.tuning = tuple(zip(volts.tolist(), hertz.tolist()))


def _tuning_table(tuning):
    try:
        table = np.asarray(tuning, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("tuning must be a table of (vctrl, f_vco) pairs of numbers") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise ValueError(f"tuning must be a table of (vctrl, f_vco) pairs, got shape {table.shape}")
    if table.shape[0] < 2:
        raise ValueError(f"tuning needs at least 2 points, got {table.shape[0]}")
    volts = check.increasing(check.array(table[:, 0], "tuning vctrl"), "tuning vctrl")
    hertz = check.increasing(check.array(table[:, 1], "tuning f_vco"), "tuning f_vco")
    return volts, hertz


def vco_frequency(tuning, vctrl):
    """VCO frequency in Hz at vctrl, from a table of (vctrl, f_vco) pairs."""
    volts, hertz = _tuning_table(tuning)
    try:
        vctrl = np.asarray(vctrl, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"vctrl must be a number or an array of numbers, got {vctrl!r}") from None
    if not np.all(np.isfinite(vctrl)):
        raise ValueError("vctrl must be finite")
    segment = np.clip(np.searchsorted(volts, vctrl, side="right") - 1, 0, volts.size - 2)
    slope = np.diff(hertz)[segment] / np.diff(volts)[segment]
    return hertz[segment] + slope * (vctrl - volts[segment])


def filter_step(v_zero, vctrl, current, duration, r, c1, c2):
    """Voltages on C1 (v_zero) and C2 (vctrl) after a constant current into vctrl.

    The total charge rises as current * duration, and the difference between
    the two voltages settles with tau = R C1 C2 / (C1 + C2).
    """
    v_zero = check.number(v_zero, "v_zero")
    vctrl = check.number(vctrl, "vctrl")
    current = check.number(current, "current")
    duration = check.non_negative(duration, "duration")
    r = check.positive(r, "r")
    c1 = check.positive(c1, "c1")
    c2 = check.positive(c2, "c2")
    return _filter_step(v_zero, vctrl, current, duration, r, c1, c2)


def _filter_step(v_zero, vctrl, current, duration, r, c1, c2):
    total = c1 + c2
    tau = r * c1 * c2 / total
    settled = current * r * c1 / total
    charge = c1 * v_zero + c2 * vctrl + current * duration
    difference = settled + (vctrl - v_zero - settled) * math.exp(-duration / tau)
    return (charge - c2 * difference) / total, (charge + c1 * difference) / total


@dataclass(frozen=True)
class _Tuning:
    """Tuning curve as f = intercept + slope * vctrl on each segment, offset included."""

    volts: np.ndarray
    slopes: np.ndarray
    intercepts: np.ndarray


def _tuning(params, frequency_offset):
    volts, hertz = _tuning_table(params.tuning)
    slopes = np.diff(hertz) / np.diff(volts)
    return _Tuning(volts, slopes, hertz[:-1] - slopes * volts[:-1] + frequency_offset)


def _segment(tuning, voltage):
    index = int(np.searchsorted(tuning.volts, voltage, side="right")) - 1
    return min(max(index, 0), tuning.volts.size - 2)


def _frequency(tuning, voltage):
    index = _segment(tuning, voltage)
    return tuning.intercepts[index] + tuning.slopes[index] * voltage


def _voltage_terms(params, v_zero, vctrl, current):
    """(a, b, c, tau) of vctrl(t) = a + b t + c exp(-t / tau) under a constant current."""
    total = params.c1 + params.c2
    settled = current * params.r * params.c1 / total
    a = (params.c1 * v_zero + params.c2 * vctrl + params.c1 * settled) / total
    c = params.c1 * (vctrl - v_zero - settled) / total
    return a, current / total, c, params.r * params.c1 * params.c2 / total


def _voltage(terms, t):
    a, b, c, tau = terms
    return a + b * t + c * math.exp(-t / tau)


def _cycles(tuning, terms, index, start, stop):
    """Integral of f_vco = intercept + slope * vctrl(t) over [start, stop]."""
    a, b, c, tau = terms
    area = (a * (stop - start) + 0.5 * b * (stop * stop - start * start)
            + c * tau * (math.exp(-start / tau) - math.exp(-stop / tau)))
    return tuning.intercepts[index] * (stop - start) + tuning.slopes[index] * area


def _vco_pieces(tuning, terms, duration):
    """Pieces (start, stop, segment, cycles) of [0, duration], each on one tuning segment."""

    # split where vctrl turns and where it crosses a breakpoint
    a, b, c, tau = terms
    splits = [0.0, duration]
    if b * c > 0 and c / (b * tau) > 1:
        turn = tau * math.log(c / (b * tau))
        if 0 < turn < duration:
            splits.insert(1, turn)
    times = list(splits)
    for start, stop in zip(splits[:-1], splits[1:]):
        low, high = sorted((_voltage(terms, start), _voltage(terms, stop)))
        for level in tuning.volts[1:-1]:
            if low < level < high:
                times.append(brentq(lambda t: _voltage(terms, t) - level, start, stop, xtol=1e-18))
    times.sort()

    # integrate each piece
    pieces = []
    for start, stop in zip(times[:-1], times[1:]):
        for edge in (start, stop):
            if _frequency(tuning, _voltage(terms, edge)) <= 0:
                raise ValueError(
                    f"VCO frequency falls to zero or below at vctrl = "
                    f"{_voltage(terms, edge):.4g} V; the tuning table does not cover the run"
                )
        index = _segment(tuning, _voltage(terms, 0.5 * (start + stop)))
        pieces.append((start, stop, index, _cycles(tuning, terms, index, start, stop)))
    return pieces


def _time_to_cycles(tuning, terms, pieces, wanted):
    """Time within the pieces at which the VCO completes `wanted` cycles, or None."""
    done = 0.0
    for start, stop, index, cycles in pieces:
        if done + cycles >= wanted:
            return brentq(lambda t: done + _cycles(tuning, terms, index, start, t) - wanted,
                          start, stop, xtol=1e-18)
        done += cycles
    return None


def vco_cycles(params, v_zero, vctrl, current, duration, frequency_offset=0.0):
    """VCO cycles completed while a constant current flows into vctrl for `duration` s.

    The filter starts at v_zero on C1 and vctrl on C2, and the cycles are the
    integral of the tuning curve (plus frequency_offset) along vctrl(t).
    """
    if not isinstance(params, LoopParams):
        raise ValueError(f"params must be a LoopParams, got {type(params).__name__}")
    v_zero = check.number(v_zero, "v_zero")
    vctrl = check.number(vctrl, "vctrl")
    current = check.number(current, "current")
    duration = check.non_negative(duration, "duration")
    frequency_offset = check.number(frequency_offset, "frequency_offset")
    terms = _voltage_terms(params, v_zero, vctrl, current)
    pieces = _vco_pieces(_tuning(params, frequency_offset), terms, duration)
    return sum(piece[3] for piece in pieces)


# cycle-by-cycle lock

@dataclass
class LockRun:
    """Per reference cycle: the reference edge, feedback minus reference, and vctrl at the edge."""

    ref_times: np.ndarray
    offsets: np.ndarray
    vctrl: np.ndarray


def simulate_lock(params, vctrl, offset, cycles, step=0.0, step_cycle=None, frequency_offset=0.0):
    """Charge-pump loop run edge by edge from vctrl on both capacitors.

    Reference edge k falls at k * Tref, less `step` from `step_cycle` on, so a
    positive step advances the reference and makes the feedback late. The first
    feedback edge falls at `offset`, and each later one when the VCO has run N
    cycles since the one before. The PFD turns up on at a reference edge and dn
    on at a feedback edge, and both off t_reset after the second of the pair.
    An edge that arrives while the reset is pending is lost, as in the
    flip-flops. frequency_offset in Hz is added to the tuning curve.
    """
    if not isinstance(params, LoopParams):
        raise ValueError(f"params must be a LoopParams, got {type(params).__name__}")
    vctrl = check.number(vctrl, "vctrl")
    offset = check.number(offset, "offset")
    cycles = check.whole(cycles, "cycles", minimum=1)
    step = check.number(step, "step")
    frequency_offset = check.number(frequency_offset, "frequency_offset")
    period = 1 / params.f_ref
    if abs(offset) >= period:
        raise ValueError(f"offset {offset:.6g} s must lie within one reference period")
    if abs(step) >= period:
        raise ValueError(f"step {step:.6g} s must lie within one reference period")
    if step_cycle is None:
        if step != 0:
            raise ValueError("a step needs its step_cycle")
        step_cycle = cycles
    step_cycle = check.whole(step_cycle, "step_cycle")
    tuning = _tuning(params, frequency_offset)
    if _frequency(tuning, vctrl) <= 0:
        raise ValueError(f"VCO frequency at the starting vctrl {vctrl:.4g} V is not positive")

    def reference_edge(index):
        return index * period - (step if index >= step_cycle else 0.0)

    time = min(0.0, offset)
    v_zero = v_control = vctrl
    vco_cycles = 0.0
    up = down = False
    reset_end = math.inf
    ref_times, fb_times, voltages = [], [], []
    while len(ref_times) < cycles or len(fb_times) < cycles:
        next_ref = reference_edge(len(ref_times)) if len(ref_times) < cycles else math.inf
        horizon = min(next_ref, reset_end, time + period)
        current = up * params.icp_up - down * params.icp_dn - params.leakage

        # find the next feedback edge before the horizon
        duration = horizon - time
        terms = _voltage_terms(params, v_zero, v_control, current)
        pieces = _vco_pieces(tuning, terms, duration)
        if not fb_times:
            fb_delay = offset - time if offset <= horizon else None
        elif len(fb_times) < cycles:
            fb_delay = _time_to_cycles(tuning, terms, pieces, params.n - vco_cycles)
        else:
            fb_delay = None
        feedback = fb_delay is not None
        now = time + fb_delay if feedback and fb_delay < duration else horizon

        # advance the filter and the VCO
        if not feedback:
            vco_cycles += sum(piece[3] for piece in pieces)
        v_zero, v_control = _filter_step(
            v_zero, v_control, current, now - time, params.r, params.c1, params.c2
        )
        time = now

        # apply the PFD edges
        if reset_end <= time:
            up = down = False
            reset_end = math.inf
        if next_ref <= time:
            ref_times.append(time)
            voltages.append(v_control)
            if reset_end == math.inf:
                up = True
                if down:
                    reset_end = time + params.t_reset
        if feedback:
            fb_times.append(time)
            vco_cycles = 0.0
            if reset_end == math.inf:
                down = True
                if up:
                    reset_end = time + params.t_reset

    ref_times = np.array(ref_times)
    return LockRun(ref_times, np.array(fb_times) - ref_times, np.array(voltages))


# settling after a step

@dataclass
class SettlingFigures:
    """Undershoot in s (a magnitude), settling time and first zero crossing in s after the step."""

    undershoot: float
    settling_time: float
    zero_crossing: float


def settling_figures(offsets, ref_times, step, band=100e-12, hold=20):
    """Undershoot, settling time and zero crossing of the offsets after a phase step.

    The arrays start at the first reference edge after the step, whose time is
    the origin of both times returned, and the offsets start on the side of
    `step`. The zero crossing is the first time the offset reaches zero or the
    opposite side, interpolated linearly between the two reference edges
    around it. The undershoot is the largest offset on the side opposite to
    the step, as a magnitude, from the crossing on, and zero when there is
    none. The settling time runs to the first reference edge from which every
    offset stays within +-band, provided at least `hold` edges remain in the
    run, counting that one. A run that never crosses or never settles gives
    infinity for that figure.
    """
    offsets = check.array(offsets, "offsets", minimum=2)
    ref_times = check.increasing(check.array(ref_times, "ref_times", minimum=2), "ref_times")
    if offsets.size != ref_times.size:
        raise ValueError(f"offsets has {offsets.size} entries but ref_times has {ref_times.size}")
    step = check.number(step, "step")
    if step == 0:
        raise ValueError("step must not be zero")
    band = check.positive(band, "band")
    hold = check.whole(hold, "hold", minimum=1)
    sign = math.copysign(1.0, step)
    if sign * offsets[0] <= 0:
        raise ValueError(
            f"the first offset {offsets[0]:.6g} s does not lie on the side of the step {step:.6g} s"
        )
    start = ref_times[0]

    # find the first zero crossing
    across = np.flatnonzero(sign * offsets <= 0)
    if across.size:
        index = int(across[0])
        before, after = offsets[index - 1], offsets[index]
        fraction = before / (before - after)
        zero_crossing = ref_times[index - 1] + fraction * (ref_times[index] - ref_times[index - 1])
        zero_crossing -= start
        undershoot = float(max(0.0, np.max(-sign * offsets[index:])))
    else:
        zero_crossing = math.inf
        undershoot = 0.0

    # find where the offset stays in the band
    outside = np.flatnonzero(np.abs(offsets) > band)
    first = int(outside[-1]) + 1 if outside.size else 0
    if offsets.size - first >= hold:
        settling_time = float(ref_times[first] - start)
    else:
        settling_time = math.inf
    return SettlingFigures(undershoot, settling_time, float(zero_crossing))
