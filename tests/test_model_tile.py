"""Tile model tests"""

import math
from fractions import Fraction

import pytest
from scipy.integrate import solve_ivp

from elmwood.model import tile

NS = 1e-9
RANGE = 15e6
TAU = 1 / (math.pi * RANGE)


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx with no absolute floor, whose default 1e-12 passes any two times in s."""
    return pytest.approx(expected, rel=rel, abs=abs)


def centred(target=576e6, lock_range=RANGE, detuning=0.0):
    return tile.AdlerParams(free_running=target - 4e6, centre_shift=4e6 - detuning,
                            lock_range=lock_range, target=target)


def ode_settling(detuning, lock_range, phase0, tolerance=math.radians(5)):
    """Settling time by direct integration of the Adler equation."""
    stable = math.asin(2 * detuning / lock_range)

    def inside(t, y):
        return abs(math.remainder(y[0] - stable, 2 * math.pi)) - tolerance

    inside.terminal = True
    solution = solve_ivp(lambda t, y: [tile.adler_rate(y[0], detuning, lock_range)],
                         (0, 5e-6), [phase0], events=inside, rtol=1e-11, atol=1e-12)
    return solution.t_events[0][0]


# ratios

@pytest.mark.parametrize("given, expected", [
    ("5/3", Fraction(5, 3)), (Fraction(4, 3), Fraction(4, 3)), (1.5, Fraction(3, 2)),
    (2, Fraction(2)), (" 4/3 ", Fraction(4, 3)),
])
def test_tile_ratio_knows_the_four_ratios(given, expected):
    assert tile.tile_ratio(given) == expected


@pytest.mark.parametrize("given", ["7/4", 1.6, 3, "five thirds", "1/0", None, float("nan"), True])
def test_tile_ratio_refuses_unknown_ratios(given):
    with pytest.raises(ValueError):
        tile.tile_ratio(given)


# Adler equation

def test_adler_rate_has_the_right_signs():
    assert tile.adler_rate(0.0, 1e6, RANGE) == approx(2 * math.pi * 1e6)
    assert tile.adler_rate(math.pi / 2, 0.0, RANGE) == approx(-math.pi * RANGE)
    assert tile.adler_rate(-math.pi / 2, 0.0, RANGE) == approx(math.pi * RANGE)


def test_adler_rate_refuses_garbage():
    with pytest.raises(ValueError):
        tile.adler_rate(0.0, 1e6, -RANGE)
    with pytest.raises(ValueError):
        tile.adler_rate(float("nan"), 1e6, RANGE)
    with pytest.raises(ValueError):
        tile.adler_rate(0.0, "wide", RANGE)


def test_locked_phase_and_time_constant():
    assert tile.adler_time_constant(RANGE) == approx(21.22 * NS, rel=1e-3)
    assert tile.locked_phase(RANGE / 4, RANGE) == approx(math.pi / 6)
    assert tile.locked_phase(-RANGE / 4, RANGE) == approx(-math.pi / 6)
    assert tile.adler_time_constant(RANGE, RANGE / 4) == approx(TAU / math.cos(math.pi / 6))


def test_locked_phase_refuses_garbage():
    with pytest.raises(ValueError):
        tile.locked_phase(-RANGE / 2, RANGE)
    with pytest.raises(ValueError):
        tile.locked_phase(float("nan"), RANGE)
    with pytest.raises(ValueError):
        tile.locked_phase(0.0, -RANGE)


def test_time_constant_refuses_an_unlocked_tile():
    with pytest.raises(ValueError):
        tile.adler_time_constant(RANGE, RANGE / 2)
    with pytest.raises(ValueError):
        tile.adler_time_constant(0.0)


def test_detuning_and_locks_at_both_edges():
    params = tile.AdlerParams(free_running=560e6, centre_shift=10e6, lock_range=RANGE, target=576e6)
    assert params.detuning == approx(6e6)
    assert tile.locks(params)
    assert not tile.locks(tile.AdlerParams(560e6, 10e6, RANGE, 577.5e6))
    assert not tile.locks(tile.AdlerParams(560e6, 10e6, RANGE, 562.5e6))
    assert tile.locks(tile.AdlerParams(560e6, 10e6, RANGE, 563e6))


@pytest.mark.parametrize("values", [
    (-560e6, 0.0, RANGE, 576e6), (560e6, float("nan"), RANGE, 576e6),
    (560e6, 0.0, -RANGE, 576e6), (560e6, 0.0, RANGE, "576 MHz"),
])
def test_adler_params_refuse_garbage(values):
    with pytest.raises(ValueError):
        tile.AdlerParams(*values)


def test_locks_refuses_other_objects():
    with pytest.raises(ValueError):
        tile.locks({"lock_range": RANGE})


# settling

@pytest.mark.parametrize("phase0", [math.pi / 2, -math.pi / 2, 5 * math.pi / 2])
def test_settling_from_quarter_cycle_matches_closed_form(phase0):
    expected = TAU * math.log(math.tan(math.pi / 4) / math.tan(math.radians(2.5)))
    assert tile.settling_time(centred(), phase0) == approx(expected, rel=1e-9)


@pytest.mark.parametrize("detuning, phase0", [
    (4e6, 2.0), (4e6, -2.5), (-5e6, 2.9), (-5e6, -1.0), (7e6, 3.5), (-7e6, -3.3),
])
def test_detuned_settling_matches_the_ode(detuning, phase0):
    params = centred(detuning=detuning)
    expected = ode_settling(detuning, RANGE, phase0)
    assert tile.settling_time(params, phase0) == approx(expected, rel=1e-6)


def test_settling_inside_tolerance_and_unlocked():
    assert tile.settling_time(centred(), math.radians(4)) == 0.0
    assert tile.settling_time(centred(), math.pi) == math.inf
    unlocked = tile.AdlerParams(560e6, 0.0, RANGE, 576e6)
    assert tile.settling_time(unlocked, 0.0) == math.inf


def test_settling_refuses_garbage():
    with pytest.raises(ValueError):
        tile.settling_time(centred(), float("nan"))
    with pytest.raises(ValueError):
        tile.settling_time(centred(), 1.0, tolerance_deg=-5)
    with pytest.raises(ValueError):
        tile.settling_time(None, 1.0)


# ratio changes

def test_ratio_change_of_centred_tile():
    time, phase = tile.ratio_change_time(centred(720e6), centred(576e6))
    adler = TAU * math.log(math.tan(math.radians(89.75)) / math.tan(math.radians(2.5)))
    print(f"centred change at 15 MHz: {time / NS:.1f} ns from {math.degrees(phase):.1f} deg")
    assert time == approx(21 * NS + 20 * NS + adler, rel=1e-9)
    # The starts at 179.5 and 180.5 deg settle alike, so either may be the worst.
    assert abs(math.degrees(phase) - 180) == approx(0.5)


@pytest.mark.parametrize("detuning", [RANGE / 4, -RANGE / 4])
def test_ratio_change_worst_phase_follows_the_detuning(detuning):
    time, phase = tile.ratio_change_time(centred(), centred(detuning=detuning), phases=36)
    unstable = math.pi - math.asin(2 * detuning / RANGE)
    assert abs(phase - unstable) <= math.pi / 36 + 1e-12
    assert time == approx(41 * NS + tile.settling_time(centred(detuning=detuning), phase))


def test_ratio_change_refuses_garbage():
    with pytest.raises(ValueError):
        tile.ratio_change_time(centred(), None)
    with pytest.raises(ValueError):
        tile.ratio_change_time(centred(), centred(), write_delay=-1e-9)
    with pytest.raises(ValueError):
        tile.ratio_change_time(centred(), centred(), phases=0)


def four_ratios(narrow=None):
    table = {ratio: centred(960e6 / float(ratio)) for ratio in tile.RATIOS}
    if narrow is not None:
        table[narrow] = centred(960e6 / float(narrow), lock_range=8e6)
    return table


@pytest.mark.parametrize("narrow", [Fraction(4, 3), Fraction(2)])
def test_worst_ratio_change_finds_the_narrow_range(narrow):
    time, (old, new) = tile.worst_ratio_change(four_ratios(narrow))
    assert new == narrow
    assert old != narrow
    expected, _ = tile.ratio_change_time(centred(), centred(lock_range=8e6))
    assert time == approx(expected)


def test_worst_ratio_change_reads_string_keys():
    table = {str(ratio): params for ratio, params in four_ratios(Fraction(3, 2)).items()}
    assert tile.worst_ratio_change(table)[1][1] == Fraction(3, 2)


def test_worst_ratio_change_refuses_incomplete_or_mislabelled_tables():
    table = four_ratios()
    del table[Fraction(5, 3)]
    with pytest.raises(ValueError, match="5/3"):
        tile.worst_ratio_change(table)
    table = four_ratios()
    table[Fraction(5, 3)] = centred(640e6)
    with pytest.raises(ValueError, match="target"):
        tile.worst_ratio_change(table)
    with pytest.raises(ValueError):
        tile.worst_ratio_change([centred()] * 4)
    table = four_ratios()
    table["7/4"] = centred(548.6e6)
    with pytest.raises(ValueError):
        tile.worst_ratio_change(table)
