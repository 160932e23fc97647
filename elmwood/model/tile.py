"""Tile divider injection-locking model"""

import math
from dataclasses import dataclass
from fractions import Fraction

import numpy as np

from elmwood.model import _checks as check

VCO_HZ = 960e6
RATIOS = (Fraction(4, 3), Fraction(3, 2), Fraction(5, 3), Fraction(2))


def tile_ratio(ratio):
    """One of the four tile ratios as a Fraction, from a Fraction, a number or a string ("5/3")."""
    try:
        if isinstance(ratio, str):
            value = Fraction(ratio.strip())
        elif isinstance(ratio, (Fraction, int)) and not isinstance(ratio, bool):
            value = Fraction(ratio)
        else:
            value = check.number(ratio, "ratio")
    except (ValueError, ZeroDivisionError):
        raise ValueError(f"unknown tile ratio {ratio!r}") from None
    for known in RATIOS:
        if abs(float(value) - float(known)) < 1e-9:
            return known
    raise ValueError(f"unknown tile ratio {ratio!r}; the tile divides by 4/3, 3/2, 5/3 or 2")


# Adler phase model

@dataclass
class AdlerParams:
    """Tile at one ratio and code, in Hz.

    centre_shift is the centre of the locking range less the free-running
    frequency, and lock_range is the full width of the range.
    """

    free_running: float
    centre_shift: float
    lock_range: float
    target: float

    def __post_init__(self):
        self.free_running = check.positive(self.free_running, "free_running")
        self.centre_shift = check.number(self.centre_shift, "centre_shift")
        self.lock_range = check.positive(self.lock_range, "lock_range")
        self.target = check.positive(self.target, "target")

    @property
    def detuning(self):
        """Target less the centre of the locking range, in Hz."""
        return self.target - (self.free_running + self.centre_shift)


def adler_rate(phase, detuning, lock_range):
    """d(phase)/dt = 2pi (detuning - (W / 2) sin(phase)), in rad/s."""
    detuning = check.number(detuning, "detuning")
    lock_range = check.positive(lock_range, "lock_range")
    phase = np.asarray(phase, dtype=float)
    if not np.all(np.isfinite(phase)):
        raise ValueError("phase must be finite")
    return 2 * np.pi * (detuning - 0.5 * lock_range * np.sin(phase))


def locked_phase(detuning, lock_range):
    """Stable phase asin(2 detuning / W) in rad, where the Adler rate is zero and falling."""
    detuning = check.number(detuning, "detuning")
    lock_range = check.positive(lock_range, "lock_range")
    if abs(detuning) >= 0.5 * lock_range:
        raise ValueError(
            f"detuning {detuning:.6g} Hz lies outside half the locking range "
            f"{0.5 * lock_range:.6g} Hz, so there is no locked phase"
        )
    return math.asin(2 * detuning / lock_range)


def adler_time_constant(lock_range, detuning=0.0):
    """tau = 1 / (pi W cos(phi_s)) in s, the small-signal settling of the locked phase."""
    phase = locked_phase(detuning, lock_range)
    return 1 / (math.pi * lock_range * math.cos(phase))


def locks(params):
    """True when |detuning| < W / 2."""
    if not isinstance(params, AdlerParams):
        raise ValueError(f"params must be an AdlerParams, got {type(params).__name__}")
    return abs(params.detuning) < 0.5 * params.lock_range


def settling_time(params, phase0, tolerance_deg=5):
    """Time in s for the Adler phase to go from phase0 (rad) to within tolerance of its lock.

    The phase moves monotonically toward the stable phase, so it stays within
    the tolerance once it gets there, and the time is the integral of
    dphase / rate along the way, taken in closed form. A tile that does not
    lock, or starts exactly on the unstable phase, never settles and gives
    infinity.
    """
    phase0 = check.number(phase0, "phase0")
    tolerance = math.radians(check.positive(tolerance_deg, "tolerance_deg"))
    if not locks(params):
        return math.inf
    detuning, lock_range = params.detuning, params.lock_range
    stable = locked_phase(detuning, lock_range)
    unstable = math.pi - stable

    # place phase0 in the basin (unstable - 2pi, unstable]
    distance = (unstable - phase0) % (2 * math.pi)
    if distance == 0 or distance == 2 * math.pi:
        return math.inf
    start = unstable - distance
    if abs(start - stable) <= tolerance:
        return 0.0
    edge = stable + math.copysign(tolerance, start - stable)

    # integrate to the edge of the tolerance
    return _adler_time(edge, detuning, lock_range) - _adler_time(start, detuning, lock_range)


def _adler_time(phase, detuning, lock_range):
    """Antiderivative of dphase / rate, continuous over the basin of the stable phase.

    With u = tan(phase / 2) the Adler equation separates into partial
    fractions. The form below stays finite as the phase passes pi, where u
    jumps from +inf to -inf, and at zero detuning.
    """
    a = 2 * math.pi * detuning
    b = math.pi * lock_range
    omega = math.sqrt(b * b - a * a)
    u = math.tan(0.5 * phase)
    return (math.log(abs(a * u - b - omega)) - math.log(abs(u - a / (b + omega)))) / omega


def ratio_change_time(old, new, write_delay=21e-9, dac_settle=20e-9, phases=360):
    """Worst time in s from the register write until the tile holds the new ratio within 5 deg.

    The phase of the tile against the new injection pattern, once the new code
    has settled, is not known, so the Adler settling is taken at `phases`
    starting phases spread evenly over the cycle. The grid is offset by half a
    step so that a centred code, whose unstable phase is exactly 180 deg, does
    not start on it. The worst start then lies half a step from the unstable
    phase, which sets the result. Returns the time and the worst starting phase
    in rad. The old setting is checked but does not enter the time.
    """
    for name, params in (("old", old), ("new", new)):
        if not isinstance(params, AdlerParams):
            raise ValueError(f"{name} must be an AdlerParams, got {type(params).__name__}")
    write_delay = check.non_negative(write_delay, "write_delay")
    dac_settle = check.non_negative(dac_settle, "dac_settle")
    phases = check.whole(phases, "phases", minimum=1)

    # try every starting phase
    worst_time, worst_phase = -math.inf, None
    for index in range(phases):
        phase = 2 * math.pi * (index + 0.5) / phases
        time = settling_time(new, phase)
        if time > worst_time:
            worst_time, worst_phase = time, phase
    return write_delay + dac_settle + worst_time, worst_phase


def worst_ratio_change(params_by_ratio, write_delay=21e-9, dac_settle=20e-9, phases=360):
    """Worst of the twelve ordered ratio changes: its time in s and (old, new) ratio.

    params_by_ratio maps each of the four ratios to its AdlerParams, whose
    target must be 960 MHz over that ratio.
    """
    try:
        items = list(params_by_ratio.items())
    except AttributeError:
        raise ValueError("params_by_ratio must map each tile ratio to its AdlerParams") from None
    table = {}
    for ratio, params in items:
        ratio = tile_ratio(ratio)
        if ratio in table:
            raise ValueError(f"ratio {ratio} is given twice")
        if not isinstance(params, AdlerParams):
            raise ValueError(f"ratio {ratio} needs an AdlerParams, got {type(params).__name__}")
        if abs(params.target * ratio / VCO_HZ - 1) > 0.01:
            raise ValueError(
                f"ratio {ratio} has target {params.target / 1e6:.3f} MHz, "
                f"not {VCO_HZ / ratio / 1e6:.3f} MHz"
            )
        table[ratio] = params
    missing = [str(ratio) for ratio in RATIOS if ratio not in table]
    if missing:
        raise ValueError(f"params_by_ratio has no entry for {', '.join(missing)}")

    # time every ordered change
    worst_time, worst_change = -math.inf, None
    for old in RATIOS:
        for new in RATIOS:
            if old == new:
                continue
            time, _ = ratio_change_time(table[old], table[new], write_delay, dac_settle, phases)
            if time > worst_time:
                worst_time, worst_change = time, (old, new)
    return worst_time, worst_change
