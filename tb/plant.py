"""Analog plant for the logic bench"""

import copy
import json
import math
from dataclasses import dataclass
from fractions import Fraction

import numpy as np
from scipy.interpolate import CubicHermiteSpline, PchipInterpolator

from elmwood import blocks
from elmwood.model import sequence
from elmwood.model.loop import LoopParams, simulate_lock, vco_frequency
from elmwood.model.tile import RATIOS, VCO_HZ, AdlerParams, locks, tile_ratio

PRESCALE = 8
TUNING_VOLTS = np.linspace(0.2, 1.6, 15)
FREE_OFFSET = 0.3
WIDE_STEP = 3e6
CORNER_KEYS = ("corner", "vdd", "taps", "bands", "band", "vctrl", "kvco", "pump", "cp_code",
               "r", "c1", "c2", "t_reset", "pump_mismatch", "tile", "inj_str")
RATIO_KEYS = ("range", "free_code", "centre_code", "step", "shift", "width", "codes_locking")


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
    band_ratio), kvco and kvco_hz, the pump and filter, tile_points per range, the Adler figures in
    ratios, dead and inj_str.
    """

    def __init__(self, corner):
        self.corner = corner["corner"]
        self.taps = tuple(float(tap) for tap in corner["taps"])
        self.measured_bands = {int(band): float(hz) for band, hz in corner["bands"].items()}

        # fit ln F(band) to the middle-tap frequencies
        bands = np.array(sorted(self.measured_bands))
        slope, intercept = np.polyfit(bands, np.log([self.measured_bands[b] for b in bands]), 1)
        self.band_zero_hz = math.exp(intercept)
        self.band_ratio = math.exp(slope)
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
        self._curves = {}
        for tile_range in range(blocks.RANGES):
            self.tile_curve(tile_range)

    @classmethod
    def from_file(cls, path):
        return cls(load_corner(path))

    # VCO and feedback

    def band_hz(self, band):
        """F(band), the log-linear fit of the VCO frequency at the middle tap."""
        return self.band_zero_hz * self.band_ratio**band

    def gain(self, band):
        """K(band) in Hz/V, kvco scaled by F(band) over kvco_hz, F of the band it was measured in.

        A shifted band curve keeps the gain in proportion to the frequency.
        """
        return self.kvco * self.band_hz(band) / self.kvco_hz

    def tuning(self, band):
        """(vctrl, f_vco) table of a band over 0.2 to 1.6 V: F(band) + K(band) (vctrl - tap)."""
        band = _whole(band, "band", sequence.BANDS)
        hertz = self.band_hz(band) + self.gain(band) * (TUNING_VOLTS - self.taps[1])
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
        """Injection-off frequency of the tile, 0 for a dead tile."""
        code = _whole(code, "code", blocks.CODES)
        if self.dead:
            return 0.0
        return float(self.tile_curve(tile_range)(code))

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
        if self.dead or not inj_en:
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
    bands either side, where -0.5 and 31.5 lie half a step beyond the fastest and the
    slowest band.
    """
    plant = copy.deepcopy(plant)
    below = math.floor(position)
    if position == below:
        plant.band_zero_hz = VCO_HZ / plant.band_ratio**below
    elif position - below == 0.5:
        plant.band_zero_hz = 2 * VCO_HZ / (plant.band_ratio**below * (1 + plant.band_ratio))
    else:
        raise ValueError(f"position must be a band or halfway between two, got {position}")
    return plant


def set_tap_difference(plant, difference, band=None):
    """Copy of the plant whose 2048-cycle count difference between the taps is `difference`,
    with Kvco in the middle of the interval that gives it. band defaults to the one BAND finds."""
    plant = copy.deepcopy(plant)
    if band is None:
        band, _ = plant.expected_band()
    scale = plant.kvco

    def counted(kvco):
        plant.kvco = kvco
        low, high = plant.tap_counts(band)
        return high - low

    # bisect for the lowest Kvco giving each count difference
    def lowest(wanted):
        low, high = 0.0, 16 * scale
        if counted(high) < wanted:
            raise ValueError(f"no Kvco up to {high / 1e6:.0f} MHz/V gives a difference of {wanted}")
        for _ in range(80):
            middle = (low + high) / 2
            if counted(middle) >= wanted:
                high = middle
            else:
                low = middle
        return high

    start, stop = lowest(difference), lowest(difference + 1)
    if counted((start + stop) / 2) != difference:
        raise ValueError(f"no Kvco gives a count difference of exactly {difference}")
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
