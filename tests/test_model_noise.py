"""Noise model tests"""

import math

import numpy as np
import pytest

from elmwood.model import noise

R = 8.8e3
C1 = 65e-12
C2 = 2.6e-12
ICP = 100e-6
KVCO = 200e6
N = 20
F_REF = 48e6
LOOP = noise.Loop(icp=ICP, r=R, c1=C1, c2=C2, kvco=KVCO, n=N, f_ref=F_REF)
F = np.array([1e4, 3e5, 1.4e6, 5e6, 2.4e7])


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx with no absolute floor, whose default 1e-12 passes any two times in s."""
    return pytest.approx(expected, rel=rel, abs=abs)


def nodal_output_phase(f, source):
    """Output phase per unit source, from the loop's nodal equations.

    Unknowns are vctrl, the voltage on C1 and the output phase. The resistor
    source sits in series with R, and the pump source adds to the pump current.
    """
    results = []
    for frequency in f:
        s = 2j * np.pi * frequency
        pfd = ICP / (2 * np.pi) * np.exp(-s / (2 * F_REF))
        matrix = np.array([
            [s * C2 + 1 / R, -1 / R, pfd / N],
            [-1 / R, s * C1 + 1 / R, 0],
            [-2 * np.pi * KVCO / s, 0, 1],
        ], dtype=complex)
        drive = {
            "reference": [pfd, 0, 0],
            "pump": [1, 0, 0],
            "resistor": [1 / R, -1 / R, 0],
            "vco": [0, 0, 1],
        }[source]
        results.append(np.linalg.solve(matrix, np.array(drive, dtype=complex))[2])
    return np.array(results)


# spectra

def test_dbc_conversion_both_ways():
    assert noise.dbc_per_hz(2e-10) == approx(-100.0)
    assert noise.s_phi_from_dbc(-95.0) == approx(2 * 10**-9.5)
    assert noise.dbc_per_hz(noise.s_phi_from_dbc([-80.0, -120.0])) == approx([-80, -120])


@pytest.mark.parametrize("value", [0.0, -1e-10, float("nan")])
def test_dbc_refuses_garbage(value):
    with pytest.raises(ValueError):
        noise.dbc_per_hz(value)
    if math.isnan(value):
        with pytest.raises(ValueError):
            noise.s_phi_from_dbc(value)


def test_oscillator_phase_noise_known_values():
    result = noise.oscillator_phase_noise([1e5, 1e6], white=1e3, flicker=1e9)
    assert result == approx([(1e3 + 1e4) / 1e10, 2e3 / 1e12], rel=1e-12)


@pytest.mark.parametrize("args", [([1e6], -1.0, 0.0), ([1e6], 1.0, -1.0), ([0.0], 1.0, 1.0),
                                  ([1e6], float("nan"), 1.0), ([], 1.0, 1.0)])
def test_oscillator_phase_noise_refuses_garbage(args):
    with pytest.raises(ValueError):
        noise.oscillator_phase_noise(*args)


def test_isf_of_constant_sensitivity():
    white, flicker = noise.isf_frequency_noise(np.full(50, 2e12), 4e-24, 1e-20)
    assert white == approx(4e24 * 4e-24 / (2 * np.pi) ** 2, rel=1e-12)
    assert flicker == approx(4e24 * 1e-20 / (2 * np.pi) ** 2, rel=1e-12)


def test_isf_of_cosine_halves_white_and_cancels_flicker():
    phase = 2 * np.pi * np.arange(64) / 64
    white, flicker = noise.isf_frequency_noise(2e12 * np.cos(phase), 4e-24, 1e-20)
    assert white == approx(0.5 * 4e24 * 4e-24 / (2 * np.pi) ** 2, rel=1e-12)
    assert flicker == approx(0.0, abs=1e-20)
    _, flicker = noise.isf_frequency_noise(2e12 * (1 + np.cos(phase)), 4e-24, 1e-20)
    assert flicker == approx(4e24 * 1e-20 / (2 * np.pi) ** 2, rel=1e-12)


def test_isf_weights_cyclostationary_noise_where_it_flows():
    isf = 2e12 * np.array([1.0, -1.0, 1.0, -1.0])
    white, flicker = noise.isf_frequency_noise(isf, [4e-24, 0, 4e-24, 0], [1e-20, 0, 1e-20, 0])
    assert white == approx(0.5 * 4e24 * 4e-24 / (2 * np.pi) ** 2, rel=1e-12)
    assert flicker == approx(0.25 * 4e24 * 1e-20 / (2 * np.pi) ** 2, rel=1e-12)


@pytest.mark.parametrize("args", [
    ([], 1e-24, 1e-20), ([1.0, 2.0], [1e-24], 1e-20), ([1.0, 2.0], 1e-24, [1e-20, -1e-20]),
    ([1.0, float("nan")], 1e-24, 1e-20), ([1.0, 2.0], -1e-24, 1e-20), ([[1.0, 2.0]], 1e-24, 1e-20),
])
def test_isf_refuses_garbage(args):
    with pytest.raises(ValueError):
        noise.isf_frequency_noise(*args)


# closed loop

@pytest.mark.parametrize("name, source, unit", [
    ("vco", noise.VcoNoise(white=1e3, flicker=0.0), None),
    ("pump", noise.PumpNoise(white=1e-23, flicker=0.0), 1e-23),
    ("reference", noise.ReferenceNoise(s_phi_white=1e-15), 1e-15),
    ("resistor", noise.ResistorNoise(r=R, temperature_k=300.0), 4 * noise.BOLTZMANN * 300 * R),
])
def test_each_source_follows_the_nodal_loop(name, source, unit):
    spectra = noise.pll_output_phase_noise(F, LOOP, {name: source})
    if unit is None:
        unit = noise.oscillator_phase_noise(F, 1e3, 0.0)
    expected = unit * np.abs(nodal_output_phase(F, name)) ** 2
    assert spectra[name] == approx(expected, rel=1e-9)
    assert spectra["total"] == approx(expected, rel=1e-12)


def test_loop_limits_of_vco_and_reference():
    spectra = noise.pll_output_phase_noise(
        np.array([1e3, 2e8]), LOOP, [noise.VcoNoise(1e3, 0.0), noise.ReferenceNoise(1e-15)]
    )
    free = noise.oscillator_phase_noise(2e8, 1e3, 0.0)
    assert spectra["vco"][1] == approx(free, rel=0.01)
    assert spectra["vco"][0] < 1e-3 * noise.oscillator_phase_noise(1e3, 1e3, 0.0)
    assert spectra["reference"][0] == approx(N**2 * 1e-15, rel=1e-3)


def test_pump_flicker_and_output_noise():
    spectra = noise.pll_output_phase_noise(
        F, noise.Loop(ICP, R, C1, C2, KVCO), {"pump": noise.PumpNoise(0.0, 1e-18),
                                             "buffers": noise.OutputNoise(1e-17)}
    )
    expected = 1e-18 / F * np.abs(nodal_output_phase(F, "pump")) ** 2
    assert spectra["pump"] == approx(expected, rel=1e-9)
    assert spectra["buffers"] == approx(np.full(F.size, 1e-17))
    assert spectra["total"] == approx(expected + 1e-17, rel=1e-12)


def test_loop_given_as_a_mapping():
    fields = dict(icp=ICP, r=R, c1=C1, c2=C2, kvco=KVCO)
    spectra = noise.pll_output_phase_noise(F, fields, [noise.VcoNoise(1e3, 1e8)])
    assert spectra["vco"] == approx(
        noise.pll_output_phase_noise(F, LOOP, [noise.VcoNoise(1e3, 1e8)])["vco"]
    )


@pytest.mark.parametrize("loop, sources", [
    (LOOP, [noise.VcoNoise(1e3, 0.0), noise.VcoNoise(2e3, 0.0)]),
    (LOOP, {"total": noise.VcoNoise(1e3, 0.0)}),
    (LOOP, [object()]),
    (LOOP, {"vco": noise.VcoNoise(-1e3, 0.0)}),
    (LOOP, {"resistor": noise.ResistorNoise(R, -300.0)}),
    (LOOP, 3),
    (dict(icp=ICP, r=R, c1=C1), [noise.VcoNoise(1e3, 0.0)]),
    (noise.Loop(ICP, R, -C1, C2, KVCO), [noise.VcoNoise(1e3, 0.0)]),
    ("loop", [noise.VcoNoise(1e3, 0.0)]),
])
def test_pll_noise_refuses_garbage(loop, sources):
    with pytest.raises(ValueError):
        noise.pll_output_phase_noise(F, loop, sources)


# tile

@pytest.mark.parametrize("ratio, divide", [("4/3", 4 / 3), (2, 2.0)])
def test_tile_filters_pll_and_ring_at_half_the_range(ratio, divide):
    lock_range = 15e6
    f = np.array([1e3, lock_range / 2])
    pll = {"vco": np.array([1e-8, 1e-12]), "total": np.array([5.0, 5.0])}
    spectra = noise.tile_phase_noise(f, pll, ratio, 1e3, 0.0, lock_range,
                                     buffer=noise.OutputNoise(1e-16))
    ring = noise.oscillator_phase_noise(f, 1e3, 0.0)
    assert spectra["vco"][0] == approx(1e-8 / divide**2, rel=1e-6)
    assert spectra["vco"][1] == approx(0.5e-12 / divide**2, rel=1e-12)
    assert spectra["tile ring"][1] == approx(0.5 * ring[1], rel=1e-12)
    assert spectra["tile ring"][0] == approx(ring[0] * (1e3 / 7.5e6) ** 2, rel=1e-6)
    assert spectra["tile buffer"] == approx([1e-16, 1e-16])
    total = spectra["vco"] + spectra["tile ring"] + spectra["tile buffer"]
    assert spectra["total"] == approx(total, rel=1e-12)


@pytest.mark.parametrize("change", [
    {"ratio": "7/4"}, {"lock_range": 0.0}, {"pll_spectra": {}}, {"pll_spectra": {"vco": [1.0]}},
    {"pll_spectra": {"total": [1.0, 1.0]}}, {"buffer": 1e-16}, {"tile_white": -1.0},
])
def test_tile_noise_refuses_garbage(change):
    args = dict(f=[1e5, 1e6], pll_spectra={"vco": [1e-9, 1e-11]}, ratio="5/3",
                tile_white=1e3, tile_flicker=0.0, lock_range=15e6)
    args.update(change)
    with pytest.raises(ValueError):
        noise.tile_phase_noise(**args)


def test_tile_ring_parts_stand_in_for_the_tile_ring():
    lock_range = 15e6
    f = np.array([1e4, 7.5e6, 2e7])
    pll = {"vco": np.array([1e-9, 1e-12, 1e-13])}
    whole = noise.tile_phase_noise(f, pll, "4/3", 4e3, 2e9, lock_range)
    parts = {"tile ring devices": (1e3, 0.0), "tile sum path": (2.5e3, 2e9),
             "tile tails": (5e2, 0.0)}
    split = noise.tile_phase_noise(f, pll, "4/3", 4e3, 2e9, lock_range, ring_parts=parts)
    assert "tile ring" not in split
    assert split["tile sum path"][1] == approx(
        0.5 * noise.oscillator_phase_noise(f[1:2], 2.5e3, 2e9)[0], rel=1e-12)
    assert split["tile ring devices"] / split["tile tails"] == approx([2.0] * 3, rel=1e-12)
    summed = split["tile ring devices"] + split["tile sum path"] + split["tile tails"]
    assert summed == approx(whole["tile ring"], rel=1e-12)
    assert split["total"] == approx(whole["total"], rel=1e-12)


@pytest.mark.parametrize("parts", [
    {"tile ring devices": (1e3, 0.0), "tile tails": (2e3, 0.0)},
    {"tile ring devices": (1e3, 0.0), "tile tails": (3e3, 1e9)},
    {"tile ring devices": (-1e3, 0.0), "tile tails": (5e3, 0.0)},
    {"tile ring devices": 4e3},
    {"vco": (4e3, 0.0)},
    {"tile buffer": (4e3, 0.0)},
    {},
])
def test_tile_ring_parts_must_add_up(parts):
    with pytest.raises(ValueError):
        noise.tile_phase_noise([1e5, 1e6], {"vco": [1e-9, 1e-11]}, "4/3", 4e3, 0.0, 15e6,
                               buffer=noise.OutputNoise(1e-16), ring_parts=parts)


def gate(**change):
    frequency = np.logspace(1, 8, 71)
    fields = dict(frequency=frequency, density=2.5e-13 / (1 + (frequency / 500.0) ** 2),
                  sensitivity=-4.6e9)
    fields.update(change)
    return noise.GateNoise(**fields)


def test_gate_noise_scales_by_the_sensitivity_squared():
    f = np.array([10.0, 10**2.7, 1e4, 1e8])
    spectrum = noise.gate_frequency_noise(f, gate())
    assert spectrum == approx(4.6e9**2 * 2.5e-13 / (1 + (f / 500.0) ** 2), rel=1e-9)


def test_gate_noise_is_flat_inside_the_locking_range():
    lock_range = 9.2e6
    f = np.array([2e4, 4e4, 4.6e6])
    flat = gate(density=np.full(71, 1e-16))
    spectra = noise.tile_phase_noise(f, {"vco": [1e-9, 1e-10, 1e-12]}, "4/3", 1e3, 0.0,
                                     lock_range, gate=flat)
    level = 4.6e9**2 * 1e-16 / (lock_range / 2) ** 2
    assert spectra["tile reference"][:2] == approx([level, level], rel=1e-3)
    assert spectra["tile reference"][2] == approx(level / 2, rel=1e-9)
    total = spectra["vco"] + spectra["tile ring"] + spectra["tile reference"]
    assert spectra["total"] == approx(total, rel=1e-12)


def test_tile_noise_without_a_gate_has_no_reference_source():
    spectra = noise.tile_phase_noise([1e5, 1e6], {"vco": [1e-9, 1e-11]}, "4/3", 1e3, 0.0, 15e6)
    assert "tile reference" not in spectra


@pytest.mark.parametrize("change", [
    {"frequency": np.logspace(4, 8, 71)}, {"frequency": np.logspace(1, 7, 71)},
    {"density": np.full(71, -1e-16)}, {"density": np.full(70, 1e-16)},
    {"density": np.r_[np.full(70, 1e-16), np.nan]}, {"sensitivity": 0.0},
    {"sensitivity": float("nan")}, {"frequency": np.logspace(8, 1, 71)},
    {"sensitivity": "fast"},
])
def test_gate_noise_refuses_garbage(change):
    with pytest.raises(ValueError):
        noise.gate_frequency_noise(np.array([1e3, 1e6, 24e6]), gate(**change))


def test_tile_noise_refuses_a_gate_of_another_kind():
    with pytest.raises(ValueError):
        noise.tile_phase_noise([1e5, 1e6], {"vco": [1e-9, 1e-11]}, "4/3", 1e3, 0.0, 15e6,
                               gate=noise.OutputNoise(1e-16))


# jitter

def test_jitter_of_one_over_f_squared_is_exact():
    f = np.logspace(3, 8, 40)
    level = 1e2
    jitter = noise.integrated_jitter(f, level / f**2, 1e4, 24e6, 720e6)
    expected = math.sqrt(level * (1 / 1e4 - 1 / 24e6)) / (2 * math.pi * 720e6)
    print(f"1/f^2 profile: {jitter * 1e12:.3f} ps rms")
    assert jitter == approx(expected, rel=1e-12)


def test_jitter_of_two_slopes_on_a_fine_grid():
    f = np.logspace(3, 8, 400)
    spectrum = 1e2 / f**2 + 1e-14
    jitter = noise.integrated_jitter(f, spectrum, 1e4, 24e6, 720e6)
    area = 1e2 * (1 / 1e4 - 1 / 24e6) + 1e-14 * (24e6 - 1e4)
    assert jitter == approx(math.sqrt(area) / (2 * math.pi * 720e6), rel=1e-4)


def test_jitter_of_flat_and_one_over_f_pieces():
    f = np.array([1e3, 1e5, 1e7])
    assert noise.integrated_jitter(f, [1e-12] * 3, 1e4, 1e6, 1.0) == approx(
        math.sqrt(1e-12 * (1e6 - 1e4)) / (2 * math.pi), rel=1e-12
    )
    assert noise.integrated_jitter(f, 1e-6 / f, 1e4, 1e6, 1.0) == approx(
        math.sqrt(1e-6 * math.log(100)) / (2 * math.pi), rel=1e-12
    )


@pytest.mark.parametrize("change", [
    {"f": [1e3, 1e5, 1e4]}, {"s_phi": [1e-9, 0.0, 1e-9]}, {"s_phi": [1e-9, 1e-9]},
    {"f_low": 1e2}, {"f_high": 1e8}, {"f_low": 1e5, "f_high": 1e4}, {"f_carrier": 0.0},
    {"s_phi": [1e-9, float("nan"), 1e-9]},
])
def test_jitter_refuses_garbage(change):
    args = dict(f=[1e3, 1e4, 1e7], s_phi=[1e-9, 1e-10, 1e-12], f_low=1e4, f_high=1e6,
                f_carrier=720e6)
    args.update(change)
    with pytest.raises(ValueError):
        noise.integrated_jitter(**args)
