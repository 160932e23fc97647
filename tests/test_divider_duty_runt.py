"""Duty and runt benches' own readings"""

import importlib.util
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
loader = importlib.util.spec_from_file_location("divider_bench", ROOT / "benches" / "divider.py")
divider = importlib.util.module_from_spec(loader)
loader.loader.exec_module(divider)
blocks = divider.blocks

GOAL = 576e6
VDD = 1.8


def clock(period, duties, start=0.0, count=60, sample=1e-12):
    """A clock with 5 ps edges whose cycles take the duties in turn."""
    rises = start + period * np.arange(count)
    time = np.arange(0, rises[-1] + period, sample)
    wave = np.zeros_like(time)
    for index, rise in enumerate(rises):
        fall = rise + period * duties[index % len(duties)] / 100
        wave = np.maximum(wave, np.clip((time - rise) / 5e-12, 0, 1)
                          * np.clip((fall - time) / 5e-12 + 1, 0, 1))
    return time, VDD * wave


def tile(width=10e6, free=570e6, moved=0.0, ratio="5_3"):
    lock = blocks.LockRange(free + 2e6 - width / 2, free + 2e6 + width / 2, 1, free)
    return blocks.TileSetting(ratio, 2, 130, 131, 8, False, lock, 2e6, free + moved)


# Adler time constant

def test_tau_from_the_half_width():
    assert divider.adler_tau(tile(width=10e6).lock) == pytest.approx(31.83e-9, rel=1e-3)


def test_empty_range_fails():
    with pytest.raises(RuntimeError, match="no Adler"):
        divider.adler_tau(tile(width=0.0).lock)


# duty once captured

def test_duty_of_a_known_clock():
    time, wave = clock(1 / GOAL, [40.0])
    run = divider.capture_read(time, wave, VDD / 2, GOAL, 2e-9)
    assert run.locked
    assert run.duty_min == pytest.approx(40.0, abs=0.05)
    assert run.duty_max == pytest.approx(40.0, abs=0.05)
    assert run.windows[0] == pytest.approx(GOAL, rel=1e-6)
    assert run.edges.size == 2 * blocks.LOCK_WINDOW + 1


@pytest.mark.parametrize("duties", [[48.0, 52.0], [52.0, 48.0]])
def test_duty_picks_both_extremes(duties):
    time, wave = clock(1 / GOAL, duties)
    run = divider.capture_read(time, wave, VDD / 2, GOAL, 0.1e-9)
    assert (run.duty_min, run.duty_max) == (pytest.approx(48.0, abs=0.05),
                                            pytest.approx(52.0, abs=0.05))


def test_small_walk_is_captured_and_a_beat_is_not():
    # 24 cycles at 0.2% off walk 0.048 cycles, at 1% off 0.24 cycles
    time, wave = clock(1 / (GOAL * 1.002), [50.0])
    assert divider.capture_read(time, wave, VDD / 2, GOAL, 0.1e-9).locked
    time, wave = clock(1 / (GOAL * 1.01), [50.0])
    assert not divider.capture_read(time, wave, VDD / 2, GOAL, 0.1e-9).locked
    time, wave = clock(1 / (GOAL * 0.99), [50.0])
    assert not divider.capture_read(time, wave, VDD / 2, GOAL, 0.1e-9).locked


def test_half_the_frequency_is_not_captured():
    time, wave = clock(2 / GOAL, [50.0])
    assert not divider.capture_read(time, wave, VDD / 2, GOAL, 0.1e-9).locked


def test_cycles_read_start_after_capture():
    # the first ten cycles run at 30% duty, the rest at 50%
    time, wave = clock(1 / GOAL, [30.0] * 10 + [50.0] * 50)
    run = divider.capture_read(time, wave, VDD / 2, GOAL, 10.5 / GOAL)
    assert run.duty_min == pytest.approx(50.0, abs=0.05)
    assert run.edges[0] == pytest.approx(11 / GOAL, abs=5e-12)


def test_too_few_cycles_are_not_captured():
    time, wave = clock(1 / GOAL, [50.0], count=20)
    run = divider.capture_read(time, wave, VDD / 2, GOAL, 0.1e-9)
    assert not run.locked
    assert math.isnan(run.duty_min)


def test_extra_falling_edge_fails():
    with pytest.raises(ValueError, match="2 falling"):
        divider.cycle_duties(np.array([0.0, 1.0, 2.0]), np.array([0.3, 0.6, 1.5]))


def test_garbled_waveform_fails():
    time, wave = clock(1 / GOAL, [50.0])
    with pytest.raises(ValueError):
        divider.capture_read(time[::-1], wave, VDD / 2, GOAL, 0.1e-9)


# duty run and its fallback

class Bench:
    def __init__(self, folder, waves):
        self.folder = Path(folder)
        self.vdd = VDD
        self.waves = list(waves)
        self.stops = []

    def say(self, text):
        print(text)

    def simulate_all(self, decks):
        for title, deck in decks:
            self.stops.append(float(re.search(r"^\.tran \S+ (\S+)", deck, re.M).group(1)))
            time, wave = self.waves.pop(0)
            rows = np.column_stack([time, wave])
            np.savetxt(self.folder / f"{title}.txt", rows, header="time v(clki0)",
                       comments="")


@pytest.fixture
def decks(monkeypatch):
    monkeypatch.setattr(blocks, "tile_lock_decks",
                        lambda bench, name, range_code, code, ratio, clocks, stop:
                        [(f"{name}_0", f".tran 20p {stop:.9g}")])
    monkeypatch.setattr(divider.measure, "read_wrdata", lambda path, names: (
        np.loadtxt(path, skiprows=1)[:, 0], {"v(clki0)": np.loadtxt(path, skiprows=1)[:, 1]}))


def test_capture_run_lasts_two_tau_and_the_cycles_read(tmp_path, decks):
    bench = Bench(tmp_path, [clock(1 / GOAL, [49.0], count=200)])
    setting = tile(width=10e6)
    run, stop = divider.capture_run(bench, setting)
    expected = blocks.INJECTION_DELAY + 2 * 31.831e-9 + 26 / GOAL
    assert stop == pytest.approx(expected, rel=1e-4)
    assert bench.stops == [pytest.approx(expected, rel=1e-4)]
    assert run.locked and run.duty_min == pytest.approx(49.0, abs=0.05)


def test_duty_run_without_capture_runs_to_settle(tmp_path, decks, monkeypatch):
    settled = []

    def tile_lock(bench, name, range_code, code, ratio, clocks, stop=None):
        settled.append(stop)
        return [blocks.TileRun(True, [], np.empty(0), 49.5, 50.5)]

    monkeypatch.setattr(blocks, "tile_lock", tile_lock)
    bench = Bench(tmp_path, [clock(1 / (GOAL * 1.02), [50.0], count=200)])
    run, stop = divider.duty_run(bench, tile(width=10e6))
    assert settled == [pytest.approx(blocks.INJECTION_DELAY + 7.2 * 31.831e-9 + 27 / GOAL,
                                     rel=1e-4)]
    assert (run.duty_min, run.duty_max) == (49.5, 50.5)


# worst of the ratios

def duty_sample(monkeypatch, runs, tiles=None):
    """Every ratio placed and read; a ratio not given locks at 50%."""
    tiles = tiles or {ratio: tile(ratio=ratio) for ratio in blocks.RATIOS}
    monkeypatch.setattr(blocks, "range_curves", lambda bench, curves: None)
    monkeypatch.setattr(divider, "placed_duty", lambda bench, ratio, curves: (
        tiles[ratio], runs.get(ratio, blocks.TileRun(True, [], None, 50.0, 50.0)), 1e-7))


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", text, re.M)}


@pytest.mark.parametrize("order", [1, -1])
def test_duty_bench_prints_the_worst_of_the_ratios(monkeypatch, capsys, order):
    values = [(48.5, 50.2), (49.9, 51.7)][::order]
    runs = {"5_3": blocks.TileRun(True, [], None, *values[0]),
            "2": blocks.TileRun(True, [], None, *values[1])}
    duty_sample(monkeypatch, runs)
    divider.run_duty(SimpleNamespace(say=print))
    figures = printed(capsys.readouterr().out)
    assert figures["duty_min_pct"] == 48.5
    assert figures["duty_max_pct"] == 51.7
    assert figures["duty_min_5_3_pct"] == values[0][0]


def test_sample_that_does_not_lock_fails(monkeypatch):
    runs = {"5_3": blocks.TileRun(True, [], None, 49.0, 51.0),
            "2": blocks.TileRun(False, [], None)}
    duty_sample(monkeypatch, runs)
    with pytest.raises(RuntimeError, match="2: range 2 code 131"):
        divider.run_duty(SimpleNamespace(say=print))


def test_sample_whose_calibration_fails_fails_after_the_others(monkeypatch, capsys):
    runs = {"5_3": blocks.TileRun(True, [], None, 49.0, 51.0)}
    tiles = {ratio: tile(ratio=ratio) for ratio in blocks.RATIOS}
    tiles["4_3"] = blocks.TileSetting("4_3", 3, 255, 255, 0, True, tile().lock, 2e6, 709e6)
    duty_sample(monkeypatch, runs, tiles)
    with pytest.raises(RuntimeError, match="no code that locks at 4_3"):
        divider.run_duty(SimpleNamespace(say=print))
    figures = printed(capsys.readouterr().out)
    assert figures["duty_min_5_3_pct"] == 49.0
    assert "duty_min_pct" not in figures


# placement from one beat run

def placement(monkeypatch, captured, centres):
    """Calibration that places the centre at each of `centres` in turn, and a capture run that
    captures as `captured` says; the calls are returned."""
    calls = []

    def calibrate_tile(bench, ratio, curves, rounds=blocks.CENTRE_ROUNDS, code=None, label=""):
        calls.append(("calibrate", rounds, code, label))
        setting = tile(ratio=ratio)
        setting.centre_code = centres[len([c for c in calls if c[0] == "calibrate"]) - 1]
        return setting

    def capture_run(bench, setting, title=None):
        calls.append(("capture", setting.centre_code))
        return blocks.TileRun(captured, [], None, 49.0, 51.0), 1e-7

    def duty_run(bench, setting):
        calls.append(("duty", setting.centre_code))
        return blocks.TileRun(True, [], None, 49.5, 50.5), 2e-7

    def settled_run(bench, setting, name):
        calls.append(("settled", setting.centre_code))
        return blocks.TileRun(True, [], None, 49.6, 50.4), 3e-7

    monkeypatch.setattr(blocks, "calibrate_tile", calibrate_tile)
    monkeypatch.setattr(divider, "capture_run", capture_run)
    monkeypatch.setattr(divider, "duty_run", duty_run)
    monkeypatch.setattr(divider, "settled_run", settled_run)
    return calls


def test_placement_from_one_beat_run_that_captures(monkeypatch):
    calls = placement(monkeypatch, True, [131])
    setting, run, stop = divider.placed_duty(SimpleNamespace(say=print), "5_3", {})
    assert calls == [("calibrate", 1, None, ""), ("capture", 131)]
    assert (run.duty_min, stop) == (49.0, 1e-7)


def test_placement_that_does_not_capture_is_measured_again(monkeypatch):
    calls = placement(monkeypatch, False, [131, 133])
    setting, run, stop = divider.placed_duty(SimpleNamespace(say=print), "5_3", {})
    assert calls == [("calibrate", 1, None, ""), ("capture", 131),
                     ("calibrate", blocks.CENTRE_ROUNDS, 131, "again_"), ("duty", 133)]
    assert setting.centre_code == 133 and run.duty_min == 49.5


def test_placement_measured_again_at_the_same_code_runs_to_settle(monkeypatch):
    calls = placement(monkeypatch, False, [131, 131])
    setting, run, stop = divider.placed_duty(SimpleNamespace(say=print), "5_3", {})
    assert calls[-1] == ("settled", 131)
    assert run.duty_min == 49.6


# runt run

def test_window_frequency_of_a_patterned_clock():
    # groups of three cycles of 1.3, 1.4 and 1.5 ns average 1.4 ns
    periods = np.tile([1.3e-9, 1.4e-9, 1.5e-9], 60)
    rises = np.concatenate([[0.0], np.cumsum(periods)])
    end = rises[-1] + 0.2e-9
    frequency = divider.window_frequency(rises, end, 50e-9, 3)
    assert frequency == pytest.approx(1 / 1.4e-9, rel=1e-9)


def test_window_frequency_reads_only_the_window():
    rises = np.concatenate([np.arange(0, 100e-9, 1 / 500e6),
                            100e-9 + np.arange(1, 80) / 720e6])
    assert divider.window_frequency(rises, rises[-1], 50e-9, 1) == pytest.approx(720e6)


def test_window_without_edges_fails():
    with pytest.raises(ValueError, match="rising edges"):
        divider.window_frequency(np.array([0.0, 1e-9]), 100e-9, 50e-9, 3)


@pytest.mark.parametrize("moved", [3e6, -3e6])
def test_range_moves_with_the_centre_code(moved):
    low, high = divider.centred_range(tile(width=10e6, free=570e6, moved=moved))
    assert (low, high) == (pytest.approx(567e6 + moved), pytest.approx(577e6 + moved))


def test_chains_hold_every_ratio_change_once():
    pairs = [pair for order in divider.RUNT_CHAINS for pair in zip(order, order[1:])]
    assert len(pairs) == 12
    assert set(pairs) == {(a, b) for a in blocks.RATIOS for b in blocks.RATIOS if a != b}


@pytest.mark.parametrize("order", divider.RUNT_CHAINS)
def test_runt_deck_steps_the_codes_after_the_first_segment(order):
    settings = {"2": (1, 140), "4_3": (3, 171), "3_2": (3, 80), "5_3": (2, 120)}
    bench = SimpleNamespace(preamble=lambda title: f"* {title}", vdd=VDD)
    deck = divider.runt_deck(bench, settings, 150e-9, order, "runt0")
    stop = float(re.search(r"^\.tran \S+ (\S+)", deck, re.M).group(1))
    assert stop == pytest.approx(150e-9 + 6 * 250e-9)
    assert "wrdata runt0.txt" in deck

    def level(name, instant):
        points = re.search(rf"^v{name} \S+ 0 pwl\((.*)\)", deck, re.M).group(1).split()
        pairs = [(float(time), value) for time, value in zip(points[::2], points[1::2])]
        return [value for time, value in pairs if time <= instant][-1] == "{vdd}"

    for index, ratio in enumerate(order):
        instant = (0 if index == 0 else 150e-9 + (index - 1) * 250e-9) + 1e-9
        range_code, code = settings[ratio]
        word = sum(level(f"dac{bit}", instant) << bit for bit in range(8))
        word |= sum(level(f"rng{bit}", instant) << (8 + bit) for bit in range(2))
        assert word == code | range_code << 8, (index, ratio)


def test_first_segments_settle_when_the_budget_allows():
    assert divider.runt_firsts([20e-9, 30e-9], 0.8e-6) == [pytest.approx(144e-9),
                                                           pytest.approx(216e-9)]


def test_first_segments_share_the_budget_left():
    # 4.5 us less 1.3 us of calibration and 3 us of changes leaves 100 ns for each chain
    assert divider.runt_firsts([20e-9, 30e-9], 1.3e-6) == [pytest.approx(100e-9)] * 2


def test_first_segments_keep_frequency_capture():
    assert divider.runt_firsts([20e-9, 30e-9], 1.6e-6) == [pytest.approx(40e-9),
                                                           pytest.approx(60e-9)]
    assert divider.runt_firsts([50e-9, 10e-9], 0.5e-6) == [pytest.approx(250e-9),
                                                           pytest.approx(72e-9)]


def test_each_ratio_is_calibrated_with_the_shifts_before_it(monkeypatch):
    seen = []

    def calibrate_tile(bench, ratio, curves, rounds=blocks.CENTRE_ROUNDS):
        seen.append((ratio, type(curves).__name__, rounds))
        return tile(ratio=ratio)

    monkeypatch.setattr(blocks, "range_curves", lambda bench, curves: None)
    monkeypatch.setattr(blocks, "calibrate_tile", calibrate_tile)
    tiles = divider.calibrate_ratios(SimpleNamespace(say=print))
    assert list(tiles) == list(blocks.RATIOS)
    assert seen == [(ratio, "TileCurves", 1) for ratio in blocks.RATIOS]
