"""Tile clock measurements"""

import numpy as np
import pytest

from elmwood import measure

CLOCK = 1 / 960e6
TILE = 5 / 3 * CLOCK


def trains(tile_offset=20e-12, beat=0.0, cycles=120):
    """clk960 edges, and 5/3 tile edges that drift by `beat` seconds per tile cycle."""
    clock = np.arange(cycles * 2) * CLOCK
    tile = tile_offset + np.arange(cycles) * (TILE + beat)
    return tile, clock


def test_locked_tile_keeps_its_pattern_delay():
    tile, clock = trains()
    assert measure.pattern_walk(tile, clock, 0, 150e-9, 5) == pytest.approx(0, abs=1e-15)


def test_beating_tile_walks():
    # 0.5 ps a tile cycle over 3 tile cycles per pattern and about 25 patterns
    tile, clock = trains(beat=0.5e-12)
    walk = measure.pattern_walk(tile, clock, 0, 130e-9, 5)
    assert walk == pytest.approx(0.5e-12 * 3 * (len(clock[clock <= 130e-9][::5]) - 1),
                                 rel=0.05, abs=0)


def test_walk_needs_whole_pattern_counts_and_points():
    tile, clock = trains()
    with pytest.raises(ValueError):
        measure.pattern_walk(tile, clock, 0, 150e-9, 2.5)
    with pytest.raises(ValueError):
        measure.pattern_walk(tile, clock, 0, 5e-9, 5)
    with pytest.raises(ValueError):
        measure.pattern_walk(tile[::-1], clock, 0, 150e-9, 5)


def test_slips_count_a_lost_tile_cycle_with_its_sign():
    tile, clock = trains(cycles=300)
    slips, elapsed = measure.slips_against(tile, clock, 10e-9, 400e-9, 5 / 3)
    assert slips == 0
    # a tile running 1% fast gains cycles, one 1% slow loses them
    fast, _ = measure.slips_against(tile / 1.01, clock, 10e-9, 400e-9, 5 / 3)
    slow, _ = measure.slips_against(tile * 1.01, clock, 10e-9, 400e-9, 5 / 3)
    assert fast >= 2 and slow <= -2
    with pytest.raises(ValueError):
        measure.slips_against(tile, clock, 10e-9, 400e-9, 0)


def square(period, high, cycles, step=5e-12, swing=1.8):
    time = np.arange(0, cycles * period, step)
    value = np.where((time % period) < high, swing, 0.0)
    return time, value


def test_narrowest_pulse_is_the_short_high_phase():
    time, value = square(1.4e-9, 0.6e-9, 10)
    assert measure.narrowest_pulse(time, value, 1.8, 1e-9) == pytest.approx(0.6e-9, abs=10e-12)
    time, value = square(1.4e-9, 0.9e-9, 10)
    assert measure.narrowest_pulse(time, value, 1.8, 1e-9) == pytest.approx(0.5e-9, abs=10e-12)


def test_a_pulse_short_of_the_rails_counts_as_zero():
    time, value = square(1.4e-9, 0.7e-9, 10)
    value = value.copy()
    dip = (time > 5.0e-9) & (time < 5.2e-9)
    value[dip] = 1.0
    value[(time > 5.2e-9) & (time < 5.3e-9)] = 0.0
    assert measure.narrowest_pulse(time, value, 1.8, 1e-9) == 0.0


def test_narrowest_pulse_refuses_a_flat_or_garbled_input():
    time = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(ValueError):
        measure.narrowest_pulse(time, np.zeros_like(time), 1.8, 0)
    with pytest.raises(ValueError):
        measure.narrowest_pulse(time, np.zeros(3), 1.8, 0)
    with pytest.raises(ValueError):
        measure.narrowest_pulse(time, np.zeros_like(time), -1.8, 0)


def adler_edges(centre, width, goal, stop=400e-9, step=1e-11):
    """Rising edges of an Adler oscillator outside its range: d(theta)/dt = (centre - goal)
    - (width / 2) sin(2 pi theta), in cycles, on top of goal."""
    theta, time, edges, previous = 0.0, 0.0, [], 0.0
    while time < stop:
        theta += step * ((centre - goal) - width / 2 * np.sin(2 * np.pi * theta))
        time += step
        cycles = goal * time + theta
        if np.floor(cycles) > np.floor(previous):
            edges.append(time)
        previous = cycles
    return np.array(edges)


def test_beat_swing_spans_the_locking_range():
    edges = adler_edges(560e6, 12e6, 576e6)
    low, high, slipped = measure.beat_swing(edges, 576e6, 3, 20e-9)
    assert high - low == pytest.approx(12e6, rel=0.05)
    assert (high + low) / 2 == pytest.approx(560e6, rel=1e-3)
    assert slipped < -1


def test_beat_swing_slips_the_other_way_above_the_range():
    edges = adler_edges(590e6, 12e6, 576e6)
    low, high, slipped = measure.beat_swing(edges, 576e6, 3, 20e-9)
    assert (high + low) / 2 == pytest.approx(590e6, rel=1e-3)
    assert slipped > 1


def test_beat_swing_refuses_bad_groups_and_short_trains():
    edges = adler_edges(560e6, 12e6, 576e6, stop=50e-9)
    with pytest.raises(ValueError):
        measure.beat_swing(edges, 576e6, 1.5, 0)
    with pytest.raises(ValueError):
        measure.beat_swing(edges, 576e6, 3, 49e-9)
    with pytest.raises(ValueError):
        measure.beat_swing(edges[::-1], 576e6, 3, 0)


# settling after a step

def decay(final=1e-4, start=1.2e-4, tau=3e-9, stop=60e-9, step=0.05e-9):
    """A current that relaxes from `start` to `final` with time constant tau."""
    time = np.linspace(0, stop, int(round(stop / step)) + 1)
    return time, final + (start - final) * np.exp(-time / tau)


def test_value_between_samples_is_linear():
    time = np.array([0.0, 1e-9, 2e-9])
    assert measure.value_at(time, np.array([0.0, 2.0, 3.0]), 1.5e-9) == pytest.approx(2.5)


def test_value_outside_the_waveform_fails():
    with pytest.raises(ValueError, match="outside"):
        measure.value_at(np.array([0.0, 1e-9]), np.array([0.0, 1.0]), 2e-9)


@pytest.mark.parametrize("start", [1.2e-4, 0.8e-4])
def test_settling_of_an_exponential_from_either_side(start):
    # |start - final| = 2e-5 falls to 1e-7 after tau ln(200) = 15.9 ns
    time, current = decay(start=start)
    settle = measure.settling_time(time, current, 0.0, 60e-9, 1e-4, 1e-7)
    assert settle == pytest.approx(3e-9 * np.log(200), rel=1e-3)


def test_settling_counts_from_the_window_start():
    time, current = decay()
    shifted = np.concatenate([[-10e-9], time])
    held = np.concatenate([[1.2e-4], current])
    assert measure.settling_time(shifted, held, 0.0, 60e-9, 1e-4, 1e-7) == pytest.approx(
        3e-9 * np.log(200), rel=1e-3)


def test_settling_takes_the_last_excursion():
    # a ringing approach leaves the band a last time on its far side
    time = np.linspace(0, 100e-9, 5001)
    value = 1.0 + 0.5 * np.exp(-time / 10e-9) * np.cos(2 * np.pi * time / 20e-9)
    settle = measure.settling_time(time, value, 0.0, 100e-9, 1.0, 0.05)
    outside = np.flatnonzero(np.abs(value - 1.0) > 0.05)
    assert settle == pytest.approx(time[outside[-1]], abs=0.05e-9)
    assert settle > 20e-9


def test_settled_throughout_gives_zero_and_outside_at_the_end_gives_none():
    time, current = decay()
    assert measure.settling_time(time, current, 40e-9, 60e-9, 1e-4, 1e-7) == 0.0
    assert measure.settling_time(time, current, 0.0, 10e-9, 1e-4, 1e-7) is None


def test_settling_refuses_a_bad_band_window_or_waveform():
    time, current = decay()
    with pytest.raises(ValueError, match="band"):
        measure.settling_time(time, current, 0.0, 60e-9, 1e-4, 0.0)
    with pytest.raises(ValueError, match="outside"):
        measure.settling_time(time, current, 0.0, 80e-9, 1e-4, 1e-7)
    with pytest.raises(ValueError, match="empty"):
        measure.settling_time(time, current, 30e-9, 20e-9, 1e-4, 1e-7)
    with pytest.raises(ValueError, match="increasing"):
        measure.settling_time(time[::-1], current, 0.0, 50e-9, 1e-4, 1e-7)
    with pytest.raises(ValueError, match="samples"):
        measure.settling_time(time, current[:-1], 0.0, 50e-9, 1e-4, 1e-7)
