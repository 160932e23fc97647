"""Analog plant for the logic bench"""

import copy
import json
import math
from dataclasses import dataclass
from fractions import Fraction

import numpy as np
from scipy.interpolate import CubicHermiteSpline, PchipInterpolator
from scipy.optimize import least_squares

from elmwood import blocks
from elmwood.model import sequence
from elmwood.model.loop import LoopParams, simulate_lock, vco_frequency
from elmwood.model.tile import RATIOS, VCO_HZ, AdlerParams, locks, tile_ratio

PRESCALE = 8
TUNING_VOLTS = np.linspace(*blocks.CONTROL_WINDOW, 11)
BAND_TOLERANCE = 0.005
# a tap count this far above a whole count, so that the feedback's phase rarely adds an edge
COUNT_FRACTION = 0.02
FREE_OFFSET = 0.3
WIDE_STEP = 3e6
CORNER_KEYS = ("corner", "vdd", "taps", "bands", "band", "vctrl", "kvco", "pump", "cp_code",
               "r", "c1", "c2", "t_reset", "pump_mismatch", "tile", "inj_str")
RATIO_KEYS = ("range", "free_code", "centre_code", "step", "shift", "width", "codes_locking")
# DAC gate time constants with the settling switch closed and open (a 1 kHz filter)
SWITCH_TAU = 1e-6
FILTER_TAU = 160e-6


# ratios

def ratio_of(ratio):
    """The tile ratio from its CTRL.ratio index (0 to 3) or from a Fraction, number or "5/3"."""
    if isinstance(ratio, int) and not isinstance(ratio, bool):
        if not 0 <= ratio < len(RATIOS):
            raise ValueError(f"ratio index runs from 0 to {len(RATIOS) - 1}, got {ratio}")
        return RATIOS[ratio]
    if isinstance(ratio, str):
        ratio = ratio.replace("_", "/")
    return tile_ratio(ratio)


def ratio_index(ratio):
    """The CTRL.ratio index of a ratio."""
    return RATIOS.index(ratio_of(ratio))


def target_hz(ratio):
    return VCO_HZ / ratio_of(ratio)


# corner file

def load_corner(path):
    """The corner dict written by scripts/logic_corner.py, checked for every key the plant uses."""
    with open(path) as handle:
        corner = json.load(handle)
    missing = [key for key in CORNER_KEYS if key not in corner]
    if missing:
        raise ValueError(f"{path} has no {', '.join(missing)}")
    if len(corner["taps"]) != 3 or len(corner["bands"]) < 2:
        raise ValueError(f"{path} needs three taps and at least two band frequencies")
    if str(corner["band"]) not in corner["bands"]:
        raise ValueError(f"{path} has no frequency for its band {corner['band']}")
    for band in corner["bands"]:
        if not (band.isdigit() and int(band) < sequence.BANDS):
            raise ValueError(f"{path} has band {band!r}, bands run from 0 to {sequence.BANDS - 1}")
    tile = corner["tile"]
    for key in ["ends", *blocks.RATIOS]:
        if key not in tile:
            raise ValueError(f"{path} has no tile {key}")
    for tile_range in range(blocks.RANGES):
        if len(tile["ends"].get(str(tile_range), ())) != 2:
            raise ValueError(f"{path} has no end frequencies for range {tile_range}")
    for ratio in blocks.RATIOS:
        missing = [key for key in RATIO_KEYS if key not in tile[ratio]]
        if missing:
            raise ValueError(f"{path} has no {', '.join(missing)} for ratio {ratio}")
    return corner


class DacGate:
    """The tile DAC's shared gate, as the tile's current over its settled value.

    The gate relaxes to its reference along one exponential between changes of the settling
    switch, with SWITCH_TAU while the switch is closed and FILTER_TAU while it is open. Time
    runs in seconds from reset, where the current is `start` and the switch is closed.
    """

    def __init__(self, start=0.0, closed=True, switch_tau=SWITCH_TAU, filter_tau=FILTER_TAU):
        for name, value in (("start", start), ("switch_tau", switch_tau),
                            ("filter_tau", filter_tau)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise ValueError(f"gate {name} must be a number, got {value!r}")
        if start < 0:
            raise ValueError(f"gate start is a current over its settled value, got {start}")
        if switch_tau <= 0 or filter_tau <= 0:
            raise ValueError(f"gate time constants must be positive, got {switch_tau} and "
                             f"{filter_tau}")
        self.switch_tau = float(switch_tau)
        self.filter_tau = float(filter_tau)
        self.closed = bool(closed)
        self.time = 0.0
        self.level = float(start)

    def at(self, time):
        """The current over its settled value at `time`, with the switch as it is now."""
        if not math.isfinite(time) or time < self.time:
            raise ValueError(f"gate time {time} s is before the last change at {self.time} s")
        tau = self.switch_tau if self.closed else self.filter_tau
        return 1.0 - (1.0 - self.level) * math.exp(-(time - self.time) / tau)

    def advance(self, time, closed=None):
        """Move the gate on to `time`, then set the switch when `closed` is given."""
        self.level = self.at(time)
        self.time = float(time)
        if closed is not None:
            self.closed = bool(closed)
        return self.level


@dataclass
class RatioTile:
    """One ratio's calibration at the corner: range, codes, and step, shift and width in Hz."""

    range: int
    free_code: int
    centre_code: int
    step: float
    shift: float
    width: float
    codes_locking: int


class Plant:
    """VCO, pump, filter and tile at one corner, answering the logic's outputs.

    A test case may change any attribute before use: the band curve (band_zero_hz,
    band_slope, band_bend, band_shortfall, band_residuals), kvco and kvco_hz, the pump and
    filter, tile_points per range, the Adler figures in ratios, dead and inj_str. gate is
    None for a settled DAC gate, or a DacGate whose level scales the tile's free-running
    frequency, which follows the DAC current one for one.
    """

    def __init__(self, corner):
        self.corner = corner["corner"]
        self.taps = tuple(float(tap) for tap in corner["taps"])
        self.measured_bands = {int(band): float(hz) for band, hz in corner["bands"].items()}

        # fit the band curve to the middle-tap frequencies
        (self.band_zero_hz, self.band_slope, self.band_bend,
         self.band_shortfall) = fit_bands(self.measured_bands)

        # Carry the fit's small residuals too, so that every measured band counts as measured.
        self.band_residuals = {
            band: math.log(hz / band_curve(band, self.band_zero_hz, self.band_slope,
                                           self.band_bend, self.band_shortfall))
            for band, hz in sorted(self.measured_bands.items())}
        self.kvco = float(corner["kvco"])
        self.kvco_hz = self.band_hz(int(corner["band"]))

        # pump and filter
        self.icp = float(corner["pump"])
        self.icp_code = int(corner["cp_code"])
        self.pump_mismatch = float(corner["pump_mismatch"])
        self.r = float(corner["r"])
        self.c1 = float(corner["c1"])
        self.c2 = float(corner["c2"])
        self.t_reset = float(corner["t_reset"])

        # tile ranges and ratios
        tile = corner["tile"]
        self.ratios = {ratio_of(key): RatioTile(**{name: tile[key][name] for name in RATIO_KEYS})
                       for key in blocks.RATIOS}
        self.tile_points = {}
        for tile_range in range(blocks.RANGES):
            low, high = (float(hz) for hz in tile["ends"][str(tile_range)])
            points = [(0, low, None), (blocks.CODES - 1, high, None)]
            # Place the free code 0.3 step above its target, so that no code runs exactly on
            # a target with injection off.
            for ratio, figures in self.ratios.items():
                if figures.range == tile_range:
                    points.append((figures.free_code,
                                   target_hz(ratio) + FREE_OFFSET * figures.step, figures.step))
            self.tile_points[tile_range] = sorted(points)
        self.inj_str = int(corner["inj_str"])
        self.dead = False
        self.gate = None
        self._curves = {}
        for tile_range in range(blocks.RANGES):
            self.tile_curve(tile_range)

    @classmethod
    def from_file(cls, path):
        return cls(load_corner(path))

    # VCO and feedback

    def band_hz(self, band):
        """F(band) at the middle tap, the fitted band curve times its residual there.

        The residual in ln F is interpolated between measured bands and held beyond them.
        Bands -1 and 32 stand one end step beyond the array, for 960 MHz placed past it.
        """
        if band == -1:
            return self.band_hz(0) ** 2 / self.band_hz(1)
        if band == sequence.BANDS:
            last = sequence.BANDS - 1
            return self.band_hz(last) ** 2 / self.band_hz(last - 1)
        band = _whole(band, "band", sequence.BANDS)
        curve = band_curve(band, self.band_zero_hz, self.band_slope, self.band_bend,
                           self.band_shortfall)
        residual = np.interp(band, list(self.band_residuals), list(self.band_residuals.values()))
        return float(curve * math.exp(residual))

    def gain(self, band):
        """K(band) in Hz/V, kvco scaled by F(band) over kvco_hz, F of the band it was measured in.

        A shifted band curve keeps the gain in proportion to the frequency.
        """
        return self.kvco * self.band_hz(band) / self.kvco_hz

    def tuning(self, band):
        """(vctrl, f_vco) table of a band over the control window: F(band) + K(band) (vctrl - tap).

        A gain at which the ring would stop inside the window is refused, because the
        straight line no longer describes the VCO there.
        """
        band = _whole(band, "band", sequence.BANDS)
        hertz = self.band_hz(band) + self.gain(band) * (TUNING_VOLTS - self.taps[1])
        if hertz[0] <= 0:
            raise ValueError(f"band {band} at {self.gain(band) / 1e6:.0f} MHz/V runs at "
                             f"{hertz[0] / 1e6:.0f} MHz at {TUNING_VOLTS[0]:.2f} V")
        return tuple(zip(TUNING_VOLTS.tolist(), hertz.tolist()))

    def vco_hz(self, band, vctrl):
        return float(vco_frequency(self.tuning(band), vctrl))

    def feedback_hz(self, band, vctrl):
        return self.vco_hz(band, vctrl) / blocks.DIVIDE

    def locked_vctrl(self, band):
        """vctrl at which the band runs at 960 MHz."""
        return self.taps[1] + (VCO_HZ - self.band_hz(band)) / self.gain(band)

    # pump, filter and lock

    def loop_params(self, band, cp_code):
        """LoopParams of a band and pump code, the nominal current scaled to the one measured."""
        icp = sequence.pump_current(cp_code) * self.icp / sequence.pump_current(self.icp_code)
        return LoopParams(f_ref=blocks.REF_HZ, n=blocks.DIVIDE,
                          icp_up=icp * (1 + self.pump_mismatch / 2),
                          icp_dn=icp * (1 - self.pump_mismatch / 2),
                          r=self.r, c1=self.c1, c2=self.c2, tuning=self.tuning(band),
                          t_reset=self.t_reset)

    def lock_run(self, band, cp_code, vctrl, offset, cycles):
        """LockRun from vctrl on both capacitors, the first feedback edge `offset` s after the
        first reference edge."""
        return simulate_lock(self.loop_params(band, cp_code), vctrl, offset, cycles)

    # tile

    def tile_curve(self, tile_range):
        """Monotone cubic through the range's points, with the slope given where a point has one."""
        tile_range = _whole(tile_range, "tile range", blocks.RANGES)
        points = tuple(self.tile_points[tile_range])
        cached = self._curves.get(tile_range)
        if cached and cached[0] == points:
            return cached[1]
        codes = np.array([point[0] for point in points], dtype=float)
        hertz = np.array([point[1] for point in points])
        if codes[0] != 0 or codes[-1] != blocks.CODES - 1 or np.any(np.diff(codes) <= 0):
            raise ValueError(f"range {tile_range} points must run from code 0 to 255 in order")
        slopes = PchipInterpolator(codes, hertz).derivative()(codes)
        for index, point in enumerate(points):
            if point[2] is not None:
                slopes[index] = point[2]
        curve = CubicHermiteSpline(codes, hertz, slopes)

        # check monotonic between the codes too
        if np.any(np.diff(curve(np.linspace(0, blocks.CODES - 1, 20 * blocks.CODES))) <= 0):
            raise ValueError(f"range {tile_range} free-running curve is not monotonic")
        self._curves[tile_range] = (points, curve)
        return curve

    def tile_free_hz(self, tile_range, code):
        """Injection-off frequency of the tile at the gate's level, 0 for a dead tile."""
        code = _whole(code, "code", blocks.CODES)
        if self.dead:
            return 0.0
        level = 1.0 if self.gate is None else self.gate.level
        return level * float(self.tile_curve(tile_range)(code))

    def settled(self):
        """Copy of the plant with its DAC gate settled."""
        plant = copy.deepcopy(self)
        plant.gate = None
        return plant

    def adler(self, ratio, tile_range, code):
        ratio = ratio_of(ratio)
        figures = self.ratios[ratio]
        return AdlerParams(self.tile_free_hz(tile_range, code), figures.shift, figures.width,
                           target_hz(ratio))

    def tile_hz(self, tile_range, code, inj_en, inj_str):
        """(frequency, locked ratio or None) of the tile clock.

        With injection on, the tile follows the ratio whose target lies nearest the centre
        of its locking range. It runs exactly on the target inside the range, and beats
        outside it at the Adler average, target - sign(detuning) sqrt(detuning^2 - (W/2)^2).
        """
        free = self.tile_free_hz(tile_range, code)
        if free <= 0 or not inj_en:
            return free, None
        if inj_str != self.inj_str:
            raise ValueError(f"the tile is modelled at inj_str {self.inj_str} only, got {inj_str}")
        nearest = min(RATIOS, key=lambda ratio: abs(self.adler(ratio, tile_range, code).detuning))
        params = self.adler(nearest, tile_range, code)
        if locks(params):
            return params.target, nearest
        beat = math.sqrt(params.detuning**2 - (params.lock_range / 2) ** 2)
        return params.target - math.copysign(beat, params.detuning), None

    # expected values by the logic's rules

    def count(self, hz, cycles):
        return sequence.count(hz, cycles, f_ref=blocks.REF_HZ)

    def expected_band(self):
        """(band, [(band, count)]) by the BAND rule at the middle tap."""
        # The count window of 512 cycles equals the target count.
        return sequence.band_search(
            lambda band: self.count(self.feedback_hz(band, self.taps[1]), sequence.BAND_TARGET))

    def band_outcomes(self):
        """Every band that the BAND rule can give when each count may read one edge more."""
        return {band for band, _ in self.band_searches()}

    def band_searches(self):
        """Every (band, counts) that the BAND rule can give when each count may read one edge
        more, the counts as a tuple of (band, count) in the order counted.

        A counter over a fixed window counts a clock whose edges do not fall on a whole number
        of windows either way, depending on the clock's phase at the window's start, and each
        count of the search is a window of its own. A count read one edge higher can turn the
        search onto other bands, and so change its length too.
        """
        def exact(band):
            hz = self.feedback_hz(band, self.taps[1])
            return Fraction(hz) * sequence.BAND_TARGET / Fraction(blocks.REF_HZ)

        found = set()
        pending = [()]
        while pending:
            choices = pending.pop()
            undecided = []

            def reading(band):
                value = exact(band)
                index = len(undecided)
                undecided.append(value != math.floor(value))
                if not undecided[-1]:
                    return int(value)
                if index < len(choices):
                    return math.floor(value) + choices[index]
                return math.floor(value)

            band, counted = sequence.band_search(reading)
            found.add((band, tuple(counted)))

            # branch on the first fractional count not decided yet
            for index in range(len(choices), len(undecided)):
                if undecided[index]:
                    padding = tuple(0 for _ in range(len(choices), index))
                    pending.append(choices + padding + (1,))
                    pending.append(choices + padding + (0,))
                    break
        return found

    def tap_counts(self, band):
        """2048-cycle feedback counts at the low and high taps."""
        return tuple(self.count(self.feedback_hz(band, tap), sequence.GAIN_CYCLES)
                     for tap in (self.taps[0], self.taps[2]))

    def expected_gain(self, band):
        """(cp_code, (count_low, count_high)) by the GAIN rule."""
        counts = self.tap_counts(band)
        return sequence.gain_code(*counts), counts

    def count_locks(self, ratio, tile_range, code):
        """True when the injected tile counts the ratio's target over 384 cycles, as CAL tests it.

        A beating tile whose average frequency lies within one count of the target passes too.
        """
        hz, _ = self.tile_hz(tile_range, code, True, self.inj_str)
        goal = self.count(target_hz(ratio) / PRESCALE, sequence.FREE_CYCLES)
        return self.count(hz / PRESCALE, sequence.FREE_CYCLES) == goal

    def expected_calibration(self, ratio):
        """Calibration of one ratio by the CAL rule on the plant's counts."""
        ratio = ratio_of(ratio)

        def count_free(tile_range, code):
            return self.count(self.tile_free_hz(tile_range, code) / PRESCALE,
                              sequence.FREE_CYCLES)

        def count_free_long(tile_range, code):
            return self.count(self.tile_free_hz(tile_range, code) / PRESCALE,
                              sequence.FREE_LONG_CYCLES)

        def locked(tile_range, code):
            return self.count_locks(ratio, tile_range, code)

        return sequence.calibrate(count_free, locked, target_hz(ratio) / 1e6,
                                  ranges=blocks.RANGES, count_free_long=count_free_long)


# band curve

def band_units(band, shortfall):
    """Closed band capacitance in units: each closed bit adds its binary weight less `shortfall`."""
    band = np.asarray(band)
    ones = np.array([bin(int(value)).count("1") for value in band.ravel()]).reshape(band.shape)
    return band - shortfall * ones


def band_curve(band, zero_hz, slope, bend, shortfall):
    """F(band) = zero_hz exp(-slope ln(1 + bend u) / bend), u the band's units.

    bend 0 gives a fixed ratio per unit, and bend = slope gives zero_hz / (1 + bend u), a
    period that grows in proportion to the capacitance.
    """
    units = band_units(band, shortfall)
    if bend > 0:
        logarithm = np.log1p(bend * units) / bend
    else:
        logarithm = units
    return zero_hz * np.exp(-slope * logarithm)


def fit_bands(measured):
    """(zero_hz, slope, bend, shortfall) fitted to {band: Hz} by least squares in ln F.

    The shortfall takes up the step that a carry into a higher bit makes larger than its
    neighbours, and the bend the steps that shrink as capacitance is added.
    """
    bands = np.array(sorted(measured), dtype=float)
    hertz = np.array([measured[band] for band in sorted(measured)], dtype=float)
    if bands.size < 4:
        raise ValueError(f"the band curve needs four measured bands, got {bands.size}")
    if np.any(hertz <= 0) or np.any(np.diff(hertz) >= 0):
        raise ValueError(f"measured band frequencies must be positive and fall as the band "
                         f"rises, got {measured}")

    # start from a fixed ratio per band
    slope, intercept = np.polyfit(bands, np.log(hertz), 1)
    start = [intercept, -slope, 0.01, 0.1]

    def misses(figures):
        zero, step, bend, shortfall = figures
        return np.log(band_curve(bands, math.exp(zero), step, bend, shortfall)) - np.log(hertz)

    fit = least_squares(misses, start, bounds=([-np.inf, 0, 0, 0], [np.inf, np.inf, np.inf, 1]),
                        x_scale=[1, abs(slope), 0.01, 0.1], xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not fit.success:
        raise ValueError(f"the band curve fit did not converge: {fit.message}")
    zero, step, bend, shortfall = fit.x
    figures = (math.exp(zero), float(step), float(bend), float(shortfall))

    # check the curve against every measured band
    worst = np.max(np.abs(np.expm1(misses(fit.x))))
    if worst > BAND_TOLERANCE:
        raise ValueError(f"the band curve misses a measured band by {100 * worst:.2f}%, more "
                         f"than {100 * BAND_TOLERANCE:.1f}%")
    if np.any(np.diff(band_curve(np.arange(sequence.BANDS), *figures)) >= 0):
        raise ValueError("the fitted band curve does not fall at every band")
    return figures


def _whole(value, name, limit):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    if not 0 <= value < limit:
        raise ValueError(f"{name} runs from 0 to {limit - 1}, got {value}")
    return int(value)


# special cases

def target_at_band(plant, position):
    """Copy of the plant with 960 MHz at the middle tap of band `position`.

    A whole position puts 960 MHz exactly on that band, for example band 15, one band step
    from band 16. A position ending in .5 puts it halfway between the frequencies of the
    bands either side, where -0.5 and 31.5 lie half an end step beyond the fastest and the
    slowest band. The whole band curve is scaled, so that its steps are kept.
    """
    plant = copy.deepcopy(plant)
    below = math.floor(position)
    if not -0.5 <= position <= sequence.BANDS - 0.5:
        raise ValueError(f"position runs from -0.5 to {sequence.BANDS - 0.5}, got {position}")
    if position == below:
        scale = VCO_HZ / plant.band_hz(below)
    elif position - below == 0.5:
        scale = 2 * VCO_HZ / (plant.band_hz(below) + plant.band_hz(below + 1))
    else:
        raise ValueError(f"position must be a band or halfway between two, got {position}")
    plant.band_zero_hz *= scale
    return plant


def set_tap_difference(plant, difference, band=None):
    """Copy of the plant whose 2048-cycle count difference between the taps is `difference`.

    Kvco is set so that the two tap frequencies lie exactly `difference` counts apart, and
    the band curve is scaled by less than one count (about 0.05%) so that both counts end
    COUNT_FRACTION above a whole count. The logic counts one edge more than the model only
    when the feedback's phase puts an edge at the start of its window, which this fraction
    makes rare, and it then does so at both taps alike far more often than at one. band
    defaults to the one BAND finds, which the scaling must not change.
    """
    plant = copy.deepcopy(plant)
    if band is None:
        band, _ = plant.expected_band()
    band = _whole(band, "band", sequence.BANDS)
    low_tap, middle_tap, high_tap = plant.taps
    per_hz = sequence.GAIN_CYCLES / (blocks.REF_HZ * blocks.DIVIDE)

    # place the gain, then the band, in exact counts
    gain = difference / (per_hz * (high_tap - low_tap))
    floor = min(low_tap, TUNING_VOLTS[0])
    if gain * (middle_tap - floor) >= plant.band_hz(band):
        raise ValueError(f"a difference of {difference} needs {gain / 1e6:.0f} MHz/V, at which "
                         f"band {band} stops above {floor:.2f} V")
    low_count = per_hz * (plant.band_hz(band) - gain * (middle_tap - low_tap))
    whole = math.floor(low_count - COUNT_FRACTION + 0.5)
    middle_hz = (whole + COUNT_FRACTION) / per_hz + gain * (middle_tap - low_tap)
    plant.band_zero_hz *= middle_hz / plant.band_hz(band)
    plant.kvco = gain * plant.kvco_hz / plant.band_hz(band)

    # check the placement on the plant's own rules
    low, high = plant.tap_counts(band)
    if high - low != difference or low != whole:
        raise ValueError(f"the taps count {low} and {high}, not {whole} and {whole + difference}")
    if plant.expected_band()[0] != band:
        raise ValueError(f"placing the tap counts moves BAND off band {band}")
    return plant


def _place_codes(plant, ratio, first, frequencies):
    """Replace the ratio's point in its range by consecutive codes from `first` at the given
    frequencies."""
    figures = plant.ratios[ratio]
    placed = [(first + offset, hz, None) for offset, hz in enumerate(frequencies)]
    codes = {point[0] for point in placed}
    kept = [point for point in plant.tile_points[figures.range]
            if point[0] not in codes and point[0] != figures.free_code]
    plant.tile_points[figures.range] = sorted(kept + placed)
    plant.tile_curve(figures.range)


def straddle_target(plant, ratio=Fraction(5, 3)):
    """Copy of the plant with two codes of the ratio 2.9 MHz below and 0.1 MHz above its
    target (573.1 and 576.1 MHz at 5/3), codes stepping 3 MHz round them, and a locking
    range of 1.5 such steps centred on the target."""
    plant = copy.deepcopy(plant)
    ratio = ratio_of(ratio)
    figures = plant.ratios[ratio]
    goal = target_hz(ratio)
    _place_codes(plant, ratio, figures.free_code - 2,
                 [goal - 2.9e6 + offset * WIDE_STEP for offset in (-1, 0, 1, 2)])
    figures.shift = 0.0
    figures.width = 1.5 * WIDE_STEP
    return plant


def single_odd_code(plant, ratio):
    """Copy of the plant whose ratio locks at one odd code only, the one above an even
    free-running code, with a locking range of 1.6 codes.

    The free-running code runs 0.3 step above the target and the range is centred one code
    higher. Codes step 3 MHz there, so that no beating code counts the target.
    """
    plant = copy.deepcopy(plant)
    ratio = ratio_of(ratio)
    figures = plant.ratios[ratio]
    goal = target_hz(ratio)
    free = figures.free_code + figures.free_code % 2
    _place_codes(plant, ratio, free - 1,
                 [goal + (offset + FREE_OFFSET) * WIDE_STEP for offset in (-1, 0, 1, 2)])
    figures.free_code = free
    figures.shift = -(1 + FREE_OFFSET) * WIDE_STEP
    figures.width = 1.6 * WIDE_STEP
    return plant


def target_outside_span(plant, ratio, side, margin=10e6):
    """Copy of the plant whose tile frequencies are scaled so that the ratio's target lies
    `margin` below code 0 (side "below") or above code 255 (side "above") of every range."""
    plant = copy.deepcopy(plant)
    goal = target_hz(ratio)
    if side == "below":
        scale = (goal + margin) / min(points[0][1] for points in plant.tile_points.values())
    elif side == "above":
        scale = (goal - margin) / max(points[-1][1] for points in plant.tile_points.values())
    else:
        raise ValueError(f"side must be 'below' or 'above', got {side!r}")
    for tile_range, points in plant.tile_points.items():
        plant.tile_points[tile_range] = [
            (code, hz * scale, None if slope is None else slope * scale)
            for code, hz, slope in points]
    return plant


def no_locking_code(plant, ratio):
    """Copy of the plant whose ratio has no code that locks.

    The codes round the target step 3 MHz with the target halfway between two of them, and
    the locking range is 0.1 MHz wide, so that no beating code counts the target either.
    """
    plant = copy.deepcopy(plant)
    ratio = ratio_of(ratio)
    figures = plant.ratios[ratio]
    goal = target_hz(ratio)
    _place_codes(plant, ratio, figures.free_code - 2,
                 [goal + (offset - 0.5) * WIDE_STEP for offset in (-1, 0, 1, 2)])
    figures.shift = 0.0
    figures.width = 0.1e6
    return plant


def dead_tile(plant):
    """Copy of the plant whose tile ring does not run."""
    plant = copy.deepcopy(plant)
    plant.dead = True
    return plant
