"""Phase noise by source"""

import math
from collections.abc import Mapping
from dataclasses import dataclass, fields

import numpy as np

from elmwood.model import _checks as check
from elmwood.model.loop import filter_impedance, open_loop_gain
from elmwood.model.tile import tile_ratio

BOLTZMANN = 1.380649e-23


# spectra

def dbc_per_hz(s_phi):
    """L(f) in dBc/Hz from a one-sided S_phi in rad^2/Hz: 10 log10(S_phi / 2)."""
    s_phi = np.asarray(s_phi, dtype=float)
    if not np.all(np.isfinite(s_phi)) or np.any(s_phi <= 0):
        raise ValueError("S_phi must be positive and finite")
    return 10 * np.log10(s_phi / 2)


def s_phi_from_dbc(level):
    """One-sided S_phi in rad^2/Hz from L(f) in dBc/Hz."""
    level = np.asarray(level, dtype=float)
    if not np.all(np.isfinite(level)):
        raise ValueError("L(f) must be finite")
    return 2 * 10 ** (level / 10)


def oscillator_phase_noise(f, white, flicker):
    """Free-running S_phi = (white + flicker / f) / f^2 in rad^2/Hz.

    white (Hz^2/Hz) and flicker (Hz^3/Hz) describe the frequency-noise PSD.
    """
    f = check.frequencies(f)
    white = check.non_negative(white, "white")
    flicker = check.non_negative(flicker, "flicker")
    return (white + flicker / f) / f**2


def isf_frequency_noise(isf, white_current, flicker_current):
    """Frequency-noise PSD (white in Hz^2/Hz, flicker in Hz^3/Hz) of one node.

    isf is h(tau) in rad/C sampled evenly over one cycle, and the current noise
    at the node is S_i = white + flicker / f, sampled at the same points (a
    number stands for a stationary source). Add the results over the nodes.
    """
    isf = check.array(isf, "isf")
    white_current = _cyclostationary(white_current, "white_current", isf.size)
    flicker_current = _cyclostationary(flicker_current, "flicker_current", isf.size)
    white = np.mean(isf**2 * white_current) / (2 * np.pi) ** 2
    flicker = np.mean(isf * np.sqrt(flicker_current)) ** 2 / (2 * np.pi) ** 2
    return float(white), float(flicker)


def _cyclostationary(values, name, size):
    if np.ndim(values) == 0:
        values = np.full(size, check.non_negative(values, name))
    values = check.array(values, name)
    if values.size != size:
        raise ValueError(f"{name} has {values.size} samples but isf has {size}")
    if np.any(values < 0):
        raise ValueError(f"{name} must not be negative")
    return values


# sources

@dataclass
class VcoNoise:
    """Ring frequency noise: white in Hz^2/Hz, flicker in Hz^3/Hz."""

    white: float
    flicker: float


@dataclass
class PumpNoise:
    """Current noise at the pump output: white in A^2/Hz, flicker in A^2."""

    white: float
    flicker: float


@dataclass
class ReferenceNoise:
    """White phase noise of the reference at the PFD input, rad^2/Hz."""

    s_phi_white: float


@dataclass
class ResistorNoise:
    """Thermal noise 4kTR of the filter resistor."""

    r: float
    temperature_k: float


@dataclass
class OutputNoise:
    """White phase noise added after the loop, rad^2/Hz."""

    s_phi_white: float


@dataclass
class GateNoise:
    """Voltage noise at the tile DAC's filtered gate, density in V^2/Hz at frequency in Hz,
    and the tile's free-running frequency per volt at that gate, Hz/V."""

    frequency: object
    density: object
    sensitivity: float


SOURCE_NAMES = {
    VcoNoise: "vco",
    PumpNoise: "pump",
    ReferenceNoise: "reference",
    ResistorNoise: "resistor",
    OutputNoise: "output",
}


@dataclass
class Loop:
    """Small-signal loop: Icp in A, R in ohm, C1 and C2 in F, Kvco in Hz/V."""

    icp: float
    r: float
    c1: float
    c2: float
    kvco: float
    n: int = 20
    f_ref: float = 48e6


def _named_sources(sources):
    if isinstance(sources, Mapping):
        named = dict(sources)
    else:
        try:
            listed = list(sources)
        except TypeError:
            raise ValueError("sources must be a mapping or a list of noise sources") from None
        named = {}
        for source in listed:
            name = SOURCE_NAMES.get(type(source))
            if name is None:
                raise ValueError(f"unknown noise source {source!r}")
            if name in named:
                raise ValueError(f"two {name} sources; name them in a mapping")
            named[name] = source
    if "total" in named:
        raise ValueError("'total' is not a source name")
    for name, source in named.items():
        if type(source) not in SOURCE_NAMES:
            raise ValueError(f"source {name!r} is not a noise source: {source!r}")
        for field in fields(source):
            value = getattr(source, field.name)
            if field.name in ("r", "temperature_k"):
                check.positive(value, f"{name}.{field.name}")
            else:
                check.non_negative(value, f"{name}.{field.name}")
    return named


def _loop(loop):
    if isinstance(loop, Mapping):
        try:
            loop = Loop(**loop)
        except TypeError as error:
            raise ValueError(f"loop: {error}") from None
    if not isinstance(loop, Loop):
        raise ValueError(f"loop must be a Loop or a mapping of its fields, got {loop!r}")
    return loop


def gate_frequency_noise(f, gate):
    """Tile frequency-noise PSD in Hz^2/Hz, sensitivity^2 times the gate's voltage noise.

    The density is taken linear in log f between its samples and never extrapolated.
    """
    if not isinstance(gate, GateNoise):
        raise ValueError(f"gate must be a GateNoise, got {gate!r}")
    f = check.frequencies(f)
    frequency = check.increasing(check.array(gate.frequency, "gate.frequency", minimum=2),
                                 "gate.frequency")
    density = check.array(gate.density, "gate.density", minimum=2)
    sensitivity = check.number(gate.sensitivity, "gate.sensitivity")
    if density.size != frequency.size:
        raise ValueError(f"gate.density has {density.size} points but gate.frequency has "
                         f"{frequency.size}")
    if frequency[0] <= 0 or np.any(density <= 0):
        raise ValueError("gate.frequency and gate.density must be positive")
    if sensitivity == 0:
        raise ValueError("gate.sensitivity must not be zero")
    if np.min(f) < frequency[0] or np.max(f) > frequency[-1]:
        raise ValueError(f"f runs from {np.min(f):.6g} to {np.max(f):.6g} Hz, outside the gate "
                         f"noise's {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    level = np.exp(np.interp(np.log(f), np.log(frequency), np.log(density)))
    return sensitivity**2 * level


# closed loop

def pll_output_phase_noise(f, loop, sources):
    """S_phi at the 960 MHz output from each source and in total, rad^2/Hz.

    sources is a mapping from name to source, or a list of sources named by
    their kind (vco, pump, reference, resistor, output). The open-loop gain
    carries the sampling delay.
    """
    f = check.frequencies(f)
    loop = _loop(loop)
    named = _named_sources(sources)
    gain = open_loop_gain(f, loop.icp, loop.r, loop.c1, loop.c2, loop.kvco, loop.n, loop.f_ref)
    impedance = filter_impedance(f, loop.r, loop.c1, loop.c2)
    s = 2j * np.pi * f
    vco_phase_per_volt = 2 * np.pi * loop.kvco / s
    error = 1 / (1 + gain)

    # transfer of each source to the output phase
    spectra = {}
    for name, source in named.items():
        if isinstance(source, VcoNoise):
            spectrum = oscillator_phase_noise(f, source.white, source.flicker) * np.abs(error) ** 2
        elif isinstance(source, PumpNoise):
            current = source.white + source.flicker / f
            spectrum = current * np.abs(impedance * vco_phase_per_volt * error) ** 2
        elif isinstance(source, ReferenceNoise):
            spectrum = source.s_phi_white * np.abs(loop.n * gain * error) ** 2
        elif isinstance(source, ResistorNoise):
            # The series source drives vctrl through the divider of C2 against R and C1.
            voltage = 4 * BOLTZMANN * source.temperature_k * source.r
            branch = loop.r + 1 / (s * loop.c1)
            spectrum = voltage * np.abs(vco_phase_per_volt * impedance / branch * error) ** 2
        else:
            spectrum = np.full(f.shape, source.s_phi_white)
        spectra[name] = spectrum
    spectra["total"] = sum(spectra.values(), np.zeros(f.shape))
    return spectra


def tile_phase_noise(f, pll_spectra, ratio, tile_white, tile_flicker, lock_range, buffer=None,
                     gate=None, ring_parts=None):
    """S_phi at the tile output from each PLL source, the tile ring, its reference filter,
    the buffer and in total.

    The PLL phase divides by the ratio and passes the injection-locking
    low-pass with its pole at fp = W / 2 (Adler, pi W rad/s), and the tile
    ring's own noise passes the complementary high-pass. gate is a GateNoise,
    whose frequency noise moves the ring like the ring's own, so it passes the
    same high-pass and comes out as S_f / (f^2 + fp^2), flat at S_f / fp^2 well
    inside the range. buffer is an OutputNoise added after the tile.

    ring_parts maps a source name to its (white, flicker) part of the tile ring's
    frequency noise. The parts must add up to tile_white and tile_flicker, and
    each then stands as a source in place of the tile ring.
    """
    f = check.frequencies(f)
    ratio = tile_ratio(ratio)
    lock_range = check.positive(lock_range, "lock_range")
    tile_white = check.non_negative(tile_white, "tile_white")
    tile_flicker = check.non_negative(tile_flicker, "tile_flicker")
    parts = _ring_parts(ring_parts, tile_white, tile_flicker)
    if not isinstance(pll_spectra, Mapping) or not pll_spectra:
        raise ValueError("pll_spectra must be a non-empty mapping from source name to S_phi")
    pole = lock_range / 2
    low_pass = 1 / np.abs(1 + 1j * f / pole) ** 2
    high_pass = (f / pole) ** 2 * low_pass

    # scale the PLL sources
    spectra = {}
    for name, spectrum in pll_spectra.items():
        if name == "total":
            continue
        spectrum = check.array(np.reshape(spectrum, -1), f"pll_spectra[{name!r}]")
        if spectrum.size != f.size:
            raise ValueError(f"pll_spectra[{name!r}] has {spectrum.size} points but f has {f.size}")
        spectra[name] = spectrum.reshape(f.shape) / float(ratio) ** 2 * low_pass
    if not spectra:
        raise ValueError("pll_spectra holds no source besides 'total'")

    # add the tile ring, its reference filter and the buffer
    for name, (white, flicker) in parts.items():
        if name in spectra or name in ("total", "tile reference", "tile buffer"):
            raise ValueError(f"ring part {name!r} clashes with another source")
        spectra[name] = oscillator_phase_noise(f, white, flicker) * high_pass
    if gate is not None:
        spectra["tile reference"] = gate_frequency_noise(f, gate) / f**2 * high_pass
    if buffer is not None:
        if not isinstance(buffer, OutputNoise):
            raise ValueError(f"buffer must be an OutputNoise, got {buffer!r}")
        spectra["tile buffer"] = np.full(f.shape, check.non_negative(buffer.s_phi_white, "buffer"))
    spectra["total"] = sum(spectra.values(), np.zeros(f.shape))
    return spectra


def _ring_parts(ring_parts, tile_white, tile_flicker):
    if ring_parts is None:
        return {"tile ring": (tile_white, tile_flicker)}
    if not isinstance(ring_parts, Mapping) or not ring_parts:
        raise ValueError("ring_parts must be a non-empty mapping from name to (white, flicker)")
    parts = {}
    for name, value in ring_parts.items():
        try:
            white, flicker = value
        except (TypeError, ValueError):
            raise ValueError(f"ring part {name!r} must be (white, flicker), "
                             f"got {value!r}") from None
        parts[name] = (check.non_negative(white, f"{name}.white"),
                       check.non_negative(flicker, f"{name}.flicker"))
    for index, (field, whole) in enumerate((("white", tile_white), ("flicker", tile_flicker))):
        summed = sum(part[index] for part in parts.values())
        if not math.isclose(summed, whole, rel_tol=1e-9, abs_tol=1e-300):
            raise ValueError(f"ring parts add up to {field} {summed:.6g}, the tile ring has "
                             f"{whole:.6g}")
    return parts


# jitter

def integrated_jitter(f, s_phi, f_low, f_high, f_carrier):
    """Rms jitter in s: sqrt(integral of S_phi from f_low to f_high) / (2pi f_carrier).

    log S_phi is taken linear in log f between the samples, so each interval
    integrates as a power law in closed form.
    """
    f = check.increasing(check.frequencies(np.reshape(f, -1)), "f")
    s_phi = check.array(np.reshape(s_phi, -1), "s_phi", minimum=2)
    if f.size != s_phi.size:
        raise ValueError(f"s_phi has {s_phi.size} points but f has {f.size}")
    if np.any(s_phi <= 0):
        raise ValueError("s_phi must be positive to integrate on a log scale")
    f_low = check.positive(f_low, "f_low")
    f_high = check.positive(f_high, "f_high")
    f_carrier = check.positive(f_carrier, "f_carrier")
    if not f[0] <= f_low < f_high <= f[-1]:
        raise ValueError(
            f"band {f_low:.6g} to {f_high:.6g} Hz must be increasing and lie within "
            f"the spectrum, {f[0]:.6g} to {f[-1]:.6g} Hz"
        )

    # clip the spectrum to the band
    log_f, log_s = np.log(f), np.log(s_phi)
    ends = np.interp(np.log([f_low, f_high]), log_f, log_s)
    inside = (f > f_low) & (f < f_high)
    log_f = np.concatenate(([math.log(f_low)], log_f[inside], [math.log(f_high)]))
    log_s = np.concatenate(([ends[0]], log_s[inside], [ends[1]]))

    # integrate each power-law interval
    width = np.diff(log_f)
    exponent = np.diff(log_s) / width + 1
    start = np.exp(log_s[:-1] + log_f[:-1])
    growth = np.expm1(exponent * width)
    flat = np.abs(exponent * width) < 1e-12
    area = np.where(flat, start * width, start * growth / np.where(flat, 1.0, exponent))
    return math.sqrt(float(np.sum(area))) / (2 * math.pi * f_carrier)
