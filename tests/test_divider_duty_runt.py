"""Duty and runt benches' own readings"""

import dataclasses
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
    monkeypatch.setattr(divider, "sampled_duty", lambda bench, ratio, curves: (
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


# DAC figures

def dac_change(old, new, errors, settle):
    return blocks.DacChange(old, new, (1, 100), 0.0, errors, settle)


@pytest.mark.parametrize("order", [1, -1])
def test_dac_figures_print_the_worst_change(monkeypatch, capsys, order):
    changes = [dac_change("2", "4_3", [0.05, -0.02], 12e-9),
               dac_change("4_3", "2", [-0.31, 0.01], 25e-9),
               dac_change("3_2", "5_3", [0.12, 0.09], 8e-9)][::order]
    monkeypatch.setattr(blocks, "dac_steps", lambda bench, name, settings: changes)
    monkeypatch.setattr(blocks, "dac_cold_start", lambda bench, name: 1.5e-6)
    divider.dac_figures(SimpleNamespace(say=print), {"2": tile(ratio="2")})
    figures = printed(capsys.readouterr().out)
    assert figures["dac_error_20ns_codes"] == pytest.approx(0.31)
    assert figures["dac_error_50us_codes"] == pytest.approx(0.09)
    assert figures["dac_settle_ns"] == pytest.approx(25)
    assert figures["settle_start_us"] == pytest.approx(1.5)


def test_dac_figures_leave_out_a_settling_time_never_reached(monkeypatch, capsys):
    changes = [dac_change("2", "4_3", [0.05, 0.4], None), dac_change("4_3", "2", [0.1, 0.0], 9e-9)]
    monkeypatch.setattr(blocks, "dac_steps", lambda bench, name, settings: changes)
    monkeypatch.setattr(blocks, "dac_cold_start", lambda bench, name: None)
    divider.dac_figures(SimpleNamespace(say=print), {"2": tile(ratio="2")})
    out = capsys.readouterr().out
    figures = printed(out)
    assert "dac_settle_ns" not in figures and "settle_start_us" not in figures
    assert figures["dac_error_50us_codes"] == pytest.approx(0.4)
    assert "not within 0.25 code" in out


def test_read_names():
    assert [divider.read_name(read) for read in blocks.DAC_READS] == ["20ns", "50us"]


# temperature after calibration

def test_hold_on_a_rising_frequency():
    # 17 MHz for 10 C on either side: the range 714 to 726 MHz holds 720 MHz for 6/1.7 C
    # hotter, when its bottom reaches 720, and 6/1.7 C colder, when its top does
    cold, hot = divider.hold_temperature((676e6, 710e6, 744e6), 714e6, 726e6, 720e6)
    assert (cold, hot) == (pytest.approx(6 / 1.7), pytest.approx(6 / 1.7))


def test_hold_sides_take_their_own_slopes_and_edges():
    # colder: 1 MHz/C falls on the top edge 4 MHz away; hotter: 0.5 MHz/C rises on the bottom
    # edge 8 MHz away
    cold, hot = divider.hold_temperature((690e6, 710e6, 720e6), 712e6, 724e6, 720e6)
    assert (cold, hot) == (pytest.approx(4.0), pytest.approx(16.0))


def test_hold_on_a_falling_frequency():
    cold, hot = divider.hold_temperature((730e6, 710e6, 700e6), 712e6, 724e6, 720e6)
    assert (cold, hot) == (pytest.approx(8.0), pytest.approx(8.0))


def test_hold_without_a_move_is_endless_and_outside_the_range_is_nothing():
    assert divider.hold_temperature((710e6, 710e6, 720e6), 712e6, 724e6, 720e6)[0] == math.inf
    assert divider.hold_temperature((690e6, 710e6, 730e6), 712e6, 718e6, 720e6) == (0.0, 0.0)


def test_hold_refuses_an_empty_range_or_a_missing_frequency():
    with pytest.raises(ValueError, match="empty"):
        divider.hold_temperature((690e6, 710e6, 730e6), 724e6, 712e6, 720e6)
    with pytest.raises(ValueError, match="positive"):
        divider.hold_temperature((690e6, math.nan, 730e6), 712e6, 724e6, 720e6)
    with pytest.raises(ValueError):
        divider.hold_temperature((690e6, 710e6), 712e6, 724e6, 720e6)


@pytest.mark.parametrize("order", [1, -1])
def test_hold_figures_take_the_smaller_side_and_ratio(monkeypatch, capsys, order):
    tiles = {"5_3": tile(width=10e6, free=570e6, ratio="5_3"),
             "2": dataclasses.replace(tile(width=10e6, free=476e6, ratio="2"), centre_code=90)}
    tiles = dict(list(tiles.items())[::order])
    slopes = {"5_3": (0.5e6, 1.0e6), "2": (2.0e6, 0.25e6)}
    runs = []

    def tile_free(bench, name, points, expected, temp=None):
        runs.append((name, temp, list(points)))
        by_code = {tiles[ratio].centre_code: ratio for ratio in tiles}
        out = []
        for _, code in points:
            ratio = by_code[code]
            cold, hot = slopes[ratio]
            middle = tiles[ratio].free_hz
            out.append(middle if temp is None else
                       middle - 20 * cold if temp < 27 else middle + 20 * hot)
        return out

    monkeypatch.setattr(blocks, "tile_free", tile_free)
    # the 5/3 code's frequency comes from its curve, the ratio 2 code is run for it
    curves = {2: SimpleNamespace(points={131: 570e6})}
    divider.hold_figures(SimpleNamespace(say=print, temp=27.0), tiles, curves)
    figures = printed(capsys.readouterr().out)
    # 5/3: 567 to 577 MHz holds 576 MHz for 9 MHz down and 1 MHz up;
    # 2: 473 to 483 MHz holds 480 MHz for 3 MHz down and 7 MHz up
    assert figures["hold_temp_c_5_3"] == pytest.approx(min(1 / 0.5, 9 / 1.0))
    assert figures["hold_temp_c_2"] == pytest.approx(min(3 / 2.0, 7 / 0.25))
    assert figures["hold_temp_c"] == pytest.approx(1.5)
    assert sorted(temp for _, temp, _ in runs if temp is not None) == [7.0, 47.0]
    assert [points for name, temp, points in runs if temp is None] == [[(2, 90)]]


# span benches

def test_spare_codes_from_the_nearer_end():
    # 720 MHz at code 200, 1 MHz a code: 55 codes to the top, less 57.6 codes of shift
    assert divider.spare_codes(200.0, 1e6, 720e6) == (pytest.approx(55 - 57.6),
                                                       pytest.approx(57.6))
    assert divider.spare_codes(60.0, 0.96e6, 480e6)[0] == pytest.approx(60 - 40)
    with pytest.raises(ValueError, match="step"):
        divider.spare_codes(60.0, -1e6, 480e6)


class Tile:
    """A tile 0.8 MHz a code above 300 MHz at code 0 of range 0, each range 1.2 times faster."""

    def __call__(self, range_code, code):
        return (300e6 + 0.8e6 * code) * 1.2 ** range_code


@pytest.fixture
def span_tile(monkeypatch):
    model = Tile()
    runs = []

    def short_free(bench, name, points, expected, margin=None, checks=(), starts=()):
        runs.append(list(points))
        dead = [point for point in points if point in model.dead]
        return {point: model(*point) for point in points if point not in dead}, dead

    model.dead = []
    model.runs = runs
    monkeypatch.setattr(blocks, "short_free", short_free)
    return model


def test_span_reads_the_goal_codes_of_the_rule(span_tile, capsys):
    divider.run_span(SimpleNamespace(say=print))
    figures = printed(capsys.readouterr().out)
    code_128 = {range_code: span_tile(range_code, 128) for range_code in range(4)}
    spares = []
    for ratio in blocks.RATIOS:
        goal = blocks.target(ratio)
        range_code = blocks.rule_range(code_128, goal)
        code = (goal / 1.2 ** range_code - 300e6) / 0.8e6
        step = 0.8e6 * 1.2 ** range_code
        assert figures[f"range_{ratio}"] == range_code
        assert figures[f"code_{ratio}"] == pytest.approx(code, rel=1e-5)
        spare = min(code, 255 - code) - 0.08 * goal / step
        assert figures[f"spare_codes_{ratio}"] == pytest.approx(spare, rel=1e-5)
        spares.append(spare)
    assert figures["spare_codes"] == pytest.approx(min(spares), rel=1e-5)
    assert figures["dead_end_codes"] == 0
    assert span_tile.runs[0] == [divider.LOWEST, divider.HIGHEST]


def test_span_counts_an_end_that_does_not_start(span_tile, capsys):
    span_tile.dead = [divider.HIGHEST]
    divider.run_span(SimpleNamespace(say=print))
    assert printed(capsys.readouterr().out)["dead_end_codes"] == 1


def test_low_end_reads_ranges_up_to_the_goal(span_tile, capsys):
    divider.run_span_low(SimpleNamespace(say=print))
    figures = printed(capsys.readouterr().out)
    # range 0 runs 402.4 MHz at code 128, range 1 482.9 MHz: 480 MHz falls in range 1
    assert figures["range_2"] == 1
    assert figures["code_2"] == pytest.approx((480e6 / 1.2 - 300e6) / 0.8e6, rel=1e-5)
    assert [point for run in span_tile.runs for point in run][:3] == [(0, 0), (0, 128), (1, 128)]
    assert (2, 128) not in [point for run in span_tile.runs for point in run]


# a sample's placement from code 128 and one beat run

CODE_128 = (330e6, 430e6, 560e6, 730e6)


def power_curves():
    """Curves of four ranges that follow the power law exactly from code 128."""
    curves = blocks.TileCurves()
    for range_code, frequency in enumerate(CODE_128):
        curves[range_code] = blocks.TileCurve(None, range_code, {128: frequency})
    return curves


def law(range_code, code):
    return CODE_128[range_code] * ((blocks.UNIT_BASE + code)
                                   / (blocks.UNIT_BASE + 128)) ** blocks.SHORT_EXPONENT


def beat_at(calls, low_offset, high_offset):
    """A beat run whose range lies at fixed offsets from the code's free-running frequency."""
    def lock_range(bench, name, range_code, code, ratio, free, window=blocks.BEAT_WINDOW):
        calls.append((name, range_code, code, window, free))
        real = law(range_code, code)
        return blocks.LockRange(real + low_offset, real + high_offset, 1, real)
    return lock_range


def test_sample_places_the_centre_of_a_known_range(monkeypatch):
    calls = []
    monkeypatch.setattr(blocks, "lock_range", beat_at(calls, 0.0, 6e6))
    curves = power_curves()
    first = divider.sample_tile(SimpleNamespace(say=print), "4_3", curves)
    # 720 MHz in range 3; the range spans free to free + 6 MHz, so the centred code free-runs
    # 3 MHz below the target
    expected = min(range(256), key=lambda code: abs(law(3, code) - 717e6))
    assert first.range_code == 3
    assert abs(first.centre_code - expected) <= 1
    assert calls[0][3] == divider.beat_window(0.0)
    # the clock is detuned from the frequency that the power law expects at the beat's code
    assert calls[0][4] == pytest.approx(law(3, calls[0][2]), rel=1e-9)
    placed = round(blocks.predict_code(dict(curves[2].points), 576e6 - 3e6))
    second = divider.sample_tile(SimpleNamespace(say=print), "5_3", curves)
    assert second.range_code == 2
    # the second beat run sits where the first run's shift centres the range, its window sized
    # by that shift
    assert calls[1][2] == placed
    assert abs(second.centre_code - placed) <= 1
    assert calls[1][3] == divider.beat_window(3e6)
    assert curves.shifts == [pytest.approx(3e6), pytest.approx(3e6)]


def test_sample_with_the_range_below_the_target_moves_up(monkeypatch):
    """A range reaching above free-running puts the centre below the target's free code, one
    reaching below it puts the centre above: a swapped sign would move the code the wrong
    way."""
    centres = []
    for low, high in ((0.0, 6e6), (-6e6, 0.0)):
        monkeypatch.setattr(blocks, "lock_range", beat_at([], low, high))
        setting = divider.sample_tile(SimpleNamespace(say=print), "2", power_curves())
        centres.append(setting.centre_code)
    free = min(range(256), key=lambda code: abs(law(setting.range_code, code) - 480e6))
    assert centres[0] < free < centres[1]


def test_sample_whose_rule_fails_returns_none(monkeypatch):
    # a range far above the target: no code within the search locks
    monkeypatch.setattr(blocks, "lock_range", beat_at([], 60e6, 61e6))
    assert divider.sample_tile(SimpleNamespace(say=print), "4_3", power_curves()) is None


def test_sampled_duty_falls_back_to_the_divider_calibration(monkeypatch):
    calls = []
    monkeypatch.setattr(divider, "sample_tile", lambda bench, ratio, curves: tile(ratio=ratio))
    monkeypatch.setattr(divider, "describe", lambda bench, setting: None)
    monkeypatch.setattr(divider, "capture_run", lambda bench, setting: (
        blocks.TileRun(False, [], None), 1e-7))
    monkeypatch.setattr(divider, "placed_duty", lambda bench, ratio, curves, label="": (
        calls.append(label) or ("fallback", None, None)))
    assert divider.sampled_duty(SimpleNamespace(say=print), "5_3", None)[0] == "fallback"
    monkeypatch.setattr(divider, "sample_tile", lambda bench, ratio, curves: None)
    assert divider.sampled_duty(SimpleNamespace(say=print), "5_3", None)[0] == "fallback"
    assert calls == ["full_", "full_"]


def test_sampled_duty_keeps_a_captured_placement(monkeypatch):
    monkeypatch.setattr(divider, "sample_tile", lambda bench, ratio, curves: tile(ratio=ratio))
    monkeypatch.setattr(divider, "describe", lambda bench, setting: None)
    monkeypatch.setattr(divider, "capture_run", lambda bench, setting: (
        blocks.TileRun(True, [], None, 49.0, 51.0), 1e-7))
    monkeypatch.setattr(divider, "placed_duty", lambda *args, **kwargs: pytest.fail("fallback"))
    setting, run, stop = divider.sampled_duty(SimpleNamespace(say=print), "5_3", None)
    assert (setting.centre_code, run.duty_min, stop) == (131, 49.0, 1e-7)
