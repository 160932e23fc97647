"""Lock bench's own readings"""

import importlib.util
import math
import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
loader = importlib.util.spec_from_file_location("divider_lock", ROOT / "benches" / "divider.py")
divider = importlib.util.module_from_spec(loader)
loader.loader.exec_module(divider)
blocks = divider.blocks

VDD = 1.8
PERIOD = 1 / blocks.VCO_HZ


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", text, re.M)}


# beat window

def test_beat_window_holds_two_beats_of_the_expected_detuning():
    # 15 MHz below free-running and 9 MHz of shift: 24 MHz, two beats in 83.3 ns
    assert divider.beat_window(9e6) == pytest.approx(2 / 24e6)
    assert divider.beat_window(-5e6) == pytest.approx(2 / 15e6)


def test_beat_window_never_exceeds_the_divider_bench():
    assert all(divider.beat_window(shift) <= blocks.BEAT_WINDOW
               for shift in (-20e6, 0.0, 3e6, 20e6))


# curves from short readings

def test_curves_from_readings_and_their_step():
    readings = {(range_code, 128): 400e6 + 100e6 * range_code for range_code in range(4)}
    readings.update({(2, 140): 612e6, (2, 152): 636e6})
    curves = divider.read_curves(readings)
    assert curves[2](146) == pytest.approx(624e6)
    assert divider.local_step(curves[2], 146) == pytest.approx(2e6)
    # between code 128 and 140 the step is 1 MHz
    assert divider.local_step(curves[2], 133) == pytest.approx(1e6)


def test_curves_need_code_128_of_every_range():
    readings = {(range_code, 128): 400e6 + 100e6 * range_code for range_code in range(3)}
    readings[(3, 140)] = 720e6
    with pytest.raises(RuntimeError, match="range 3"):
        divider.read_curves(readings)


def test_curves_refuse_a_falling_reading():
    readings = {(range_code, 128): 400e6 + 100e6 * range_code for range_code in range(4)}
    readings[(1, 140)] = 490e6
    with pytest.raises(RuntimeError, match="monotonic"):
        divider.read_curves(readings)


def test_step_needs_two_codes():
    curves = divider.read_curves({(range_code, 128): 4e8 + 1e8 * range_code
                                  for range_code in range(4)})
    with pytest.raises(RuntimeError, match="one read code"):
        divider.local_step(curves[0], 128)


# pulse shaper and switch gate

def pulses(width, height, gate_low, start=0.0, count=20, sample=1e-12, heights=None):
    """clk960-rate pulses of a known width at half their height, 10 ps edges, and a gate that
    falls to `gate_low` under every pulse."""
    time = np.arange(start, start + count * PERIOD, sample)
    pulse = np.zeros_like(time)
    heights = heights or [height]
    for index in range(count):
        rise = start + index * PERIOD + 100e-12
        shape = np.clip((time - rise) / 10e-12 + 0.5, 0, 1) * np.clip(
            (rise + width - time) / 10e-12 + 0.5, 0, 1)
        pulse = np.maximum(pulse, heights[index % len(heights)] * shape)
    gate = VDD - (VDD - gate_low) * pulse / max(heights)
    return time, pulse, gate


def test_pulse_of_a_known_shape():
    time, pulse, gate = pulses(208e-12, VDD, -0.1)
    width, height, low = divider.pulse_shape(time, pulse, gate, VDD, 2e-9)
    assert width == pytest.approx(208e-12, abs=1e-12)
    assert height == pytest.approx(VDD)
    assert low == pytest.approx(-0.1, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_takes_the_lowest_peak(order):
    time, pulse, gate = pulses(200e-12, VDD, 0.0, heights=[VDD, 1.5][::order])
    assert divider.pulse_shape(time, pulse, gate, VDD, 1e-9)[1] == pytest.approx(1.5)


def test_pulse_under_half_supply_has_no_width():
    time, pulse, gate = pulses(300e-12, 0.49, 1.65)
    width, height, low = divider.pulse_shape(time, pulse, gate, VDD, 1e-9)
    assert width == 0.0
    assert height == pytest.approx(0.49)
    assert low == pytest.approx(1.65, abs=1e-3)


def test_pulse_read_needs_a_whole_period_and_one_time_axis():
    time, pulse, gate = pulses(200e-12, VDD, 0.0)
    with pytest.raises(ValueError, match="whole clock period"):
        divider.pulse_shape(time, pulse, gate, VDD, time[-1] - PERIOD / 2)
    with pytest.raises(ValueError, match="time axis"):
        divider.pulse_shape(time, pulse[:-1], gate, VDD, 1e-9)


# hold across the range

def test_hold_sides_at_the_ends_and_inside():
    assert divider.hold_sides(-40.0) == (20,)
    assert divider.hold_sides(125.0) == (-20,)
    assert divider.hold_sides(27.0) == (-20, 20)


def test_hold_at_the_cold_end_takes_the_hotter_side_only():
    # 712 to 724 MHz holds 720 MHz until the range rises 8 MHz: 8 C at 1 MHz/K
    hold = divider.point_hold({0: 710e6, 20: 730e6}, 712e6, 724e6, 720e6)
    assert hold == pytest.approx(8.0)


def test_hold_at_the_hot_end_takes_the_colder_side_only():
    # colder by 20 C the frequency falls 40 MHz: 2 MHz/K, 4 MHz of room above the goal
    hold = divider.point_hold({-20: 670e6, 0: 710e6}, 712e6, 724e6, 720e6)
    assert hold == pytest.approx(2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_hold_inside_takes_the_smaller_side(order):
    sides = {-20: 690e6, 0: 710e6, 20: 760e6}
    if order < 0:
        sides = {-20: 660e6, 0: 710e6, 20: 730e6}
    hold = divider.point_hold(sides, 712e6, 724e6, 720e6)
    # 1 MHz/K colder holds 4 C and 2.5 MHz/K hotter 3.2 C; the other way 1.6 and 8 C
    assert hold == pytest.approx(3.2 if order > 0 else 1.6)


def test_hold_needs_the_corner_and_a_side():
    with pytest.raises(ValueError):
        divider.point_hold({0: 710e6}, 712e6, 724e6, 720e6)
    with pytest.raises(ValueError):
        divider.point_hold({20: 730e6, -20: 690e6}, 712e6, 724e6, 720e6)
    with pytest.raises(ValueError):
        divider.point_hold({0: 710e6, 10: 720e6}, 712e6, 724e6, 720e6)
    with pytest.raises(ValueError, match="positive"):
        divider.point_hold({0: 710e6, 20: math.nan}, 712e6, 724e6, 720e6)


# the bench

class Tile:
    """A tile 1 MHz a code above 300 MHz at code 0 of range 0, each range 1.2 times faster,
    with a locking range `widths` wide centred `shift` above the free-running frequency."""

    def __init__(self, widths, shift=6e6, locked=None):
        self.widths = widths
        self.shift = shift
        self.locked = locked or {}
        self.beats = []

    def __call__(self, range_code, code):
        return (300e6 + 1e6 * code) * 1.2 ** range_code


@pytest.fixture
def lock_tile(monkeypatch):
    def use(widths, shift=6e6, locked=None, temp=27.0):
        model = Tile(widths, shift, locked)

        def short_free(bench, name, points, expected, margin=None, checks=(), starts=(),
                       temp=None):
            scale = 1.0 if temp is None else 1 + 0.001 * (temp - bench.temp)
            return {point: scale * model(*point) for point in points}, []

        def lock_range(bench, name, range_code, code, ratio, free, window=None):
            model.beats.append((ratio, code, window))
            free = model(range_code, code)
            width = model.widths[ratio]
            centre = free + model.shift
            return blocks.LockRange(centre - width / 2, centre + width / 2, 1, free)

        def centre_lock(bench, tile):
            locked = model.locked.get(tile.ratio, True)
            return blocks.TileRun(locked, [], None), (210e-12, 1.79, -0.08)

        def dac_figures(bench, tiles, cold_start=True):
            assert not cold_start
            bench.simulated["tile"] += 100e-6
            divider.figure("dac_error_20ns_codes", 0.1)

        monkeypatch.setattr(blocks, "short_free", short_free)
        monkeypatch.setattr(blocks, "lock_range", lock_range)
        monkeypatch.setattr(divider, "centre_lock", centre_lock)
        monkeypatch.setattr(divider, "dac_figures", dac_figures)
        bench = SimpleNamespace(say=print, temp=temp, simulated={"tile": 1e-6, "held": 0.0},
                                spent={"tile": 0.0, "held": 0.0})
        return model, bench
    return use


WIDE = {"4_3": 6e6, "3_2": 5e6, "5_3": 4e6, "2": 7e6}


def test_lock_bench_prints_each_ratio_and_the_worst(lock_tile, capsys):
    model, bench = lock_tile(WIDE, temp=-40.0)
    divider.run_lock(bench)
    figures = printed(capsys.readouterr().out)
    step = {}
    for ratio in blocks.RATIOS:
        step[ratio] = 1e6 * 1.2 ** figures[f"range_{ratio}"]
        assert figures[f"lock_mhz_{ratio}"] == pytest.approx(WIDE[ratio] / 1e6)
        assert figures[f"lock_codes_{ratio}"] == pytest.approx(WIDE[ratio] / step[ratio])
        assert figures[f"shift_mhz_{ratio}"] == pytest.approx(6.0)
        assert figures[f"centre_locks_{ratio}"] == 1
    assert figures["lock_codes"] == pytest.approx(min(WIDE[ratio] / step[ratio]
                                                      for ratio in WIDE))
    assert figures["centre_locks"] == 1
    assert figures["pulse_width_ps"] == pytest.approx(210)
    assert figures["gate_low_v"] == pytest.approx(-0.08)
    # the held DAC's time moves to its own account
    assert bench.simulated["tile"] == pytest.approx(1e-6, rel=0.5)
    assert bench.simulated["held"] == pytest.approx(100e-6)


def test_lock_bench_centres_each_code_in_its_range(lock_tile, capsys):
    model, bench = lock_tile(WIDE, shift=6e6)
    divider.run_lock(bench)
    figures = printed(capsys.readouterr().out)
    for ratio in blocks.RATIOS:
        range_code = int(figures[f"range_{ratio}"])
        code = figures[f"centre_code_{ratio}"]
        centre = model(range_code, code) + 6e6
        step = 1e6 * 1.2 ** range_code
        assert abs(centre - blocks.target(ratio)) <= step
    # the first beat run sits at the guessed shift, later ones at the shifts measured
    first, *later = model.beats
    assert first[2] == pytest.approx(divider.beat_window(0.0))
    assert all(window == pytest.approx(divider.beat_window(6e6)) for _, _, window in later)


def test_a_centre_that_does_not_lock_prints_no_codes(lock_tile, capsys):
    model, bench = lock_tile(WIDE, locked={"5_3": False})
    divider.run_lock(bench)
    figures = printed(capsys.readouterr().out)
    assert figures["lock_codes_5_3"] == 0
    assert figures["centre_locks_5_3"] == 0
    assert figures["lock_codes"] == 0
    assert figures["centre_locks"] == 0
    assert figures["lock_mhz_5_3"] == pytest.approx(4.0)


def test_hold_of_the_bench_at_each_end(lock_tile, capsys):
    # 0.1 %/K: at -40 C the hotter side alone counts
    model, bench = lock_tile(WIDE, temp=-40.0)
    divider.run_lock(bench)
    figures = printed(capsys.readouterr().out)
    for ratio in blocks.RATIOS:
        range_code = int(figures[f"range_{ratio}"])
        free = model(range_code, figures[f"centre_code_{ratio}"])
        goal = blocks.target(ratio)
        low = free + 6e6 - WIDE[ratio] / 2
        # warming moves the range up, so the goal leaves by its low edge
        assert figures[f"hold_temp_c_{ratio}"] == pytest.approx((goal - low) / (0.001 * free),
                                                                rel=1e-6)
    assert figures["hold_temp_c"] == min(figures[f"hold_temp_c_{ratio}"] for ratio in WIDE)


def test_placement_measures_again_where_the_centre_moves(lock_tile):
    # SHIFT_GUESS of 9 MHz against a 2 MHz shift puts the first beat run about 4 codes low
    model, bench = lock_tile(WIDE, shift=2e6)
    curves = divider.short_curves(bench, "lock")
    shift = curves.shift_guess()
    setting, _ = divider.placed_tile(bench, "4_3", curves, shift, divider.beat_window(0.0),
                                     rounds=3)
    codes = [code for _, code, _ in model.beats]
    assert len(codes) == 2 and codes[1] - codes[0] > blocks.CENTRE_TOLERANCE
    assert setting.centre_code == pytest.approx(codes[1], abs=blocks.CENTRE_TOLERANCE)
    assert setting.shift_hz == pytest.approx(2e6)


def test_one_round_keeps_the_first_placement(lock_tile):
    model, bench = lock_tile(WIDE, shift=2e6)
    curves = divider.short_curves(bench, "lock")
    divider.placed_tile(bench, "4_3", curves, curves.shift_guess(), divider.beat_window(0.0))
    assert len(model.beats) == 1


# centre lock with the pulse saved

def tile_wave(frequency, stop, sample=5e-12):
    time = np.arange(0, stop, sample)
    return time, VDD * (np.sin(2 * np.pi * frequency * time) > 0)


class LockBench:
    """Runs that return, in turn, a tile clock at each frequency with pulses of a width."""

    def __init__(self, runs):
        self.runs = list(runs)
        self.vdd = VDD
        self.folder = Path(".")
        self.titles = []
        self.waves = {}

    def say(self, text):
        print(text)

    def simulate_all(self, decks):
        for title, deck in decks:
            stop = float(re.search(r"^\.tran \S+ (\S+)", deck, re.M).group(1))
            frequency, width = self.runs.pop(0)
            time, clock = tile_wave(frequency, stop)
            pulse_time, pulse, gate = pulses(width, VDD, -0.05, count=int(stop / PERIOD) + 2,
                                             sample=5e-12)
            self.titles.append((title, stop))
            self.waves[f"{title}.txt"] = (time, {
                "v(clki0)": clock,
                "v(xtile0.xdiv.pulse)": np.interp(time, pulse_time, pulse),
                "v(xtile0.xdiv.gate0)": np.interp(time, pulse_time, gate, right=VDD)})


@pytest.fixture
def lock_runs(monkeypatch):
    def use(runs):
        bench = LockBench(runs)
        monkeypatch.setattr(blocks, "tile_lock_decks",
                            lambda bench_, name, range_code, code, ratio, clocks, stop, probes=():
                            [(f"{name}_0", f".tran 20p {stop:.9g}\n{' '.join(probes)}")])
        monkeypatch.setattr(divider.measure, "read_wrdata",
                            lambda path, names: bench.waves[Path(path).name])
        return bench
    return use


def test_centre_lock_reads_the_pulse_of_a_run_that_locks(lock_runs):
    goal = blocks.target("5_3")
    bench = lock_runs([(goal, 200e-12)])
    setting = blocks.TileSetting("5_3", 2, 120, 120, 3, False,
                                 blocks.LockRange(574e6, 578e6, 1, 575e6), 1e6, 575e6)
    run, (width, height, low) = divider.centre_lock(bench, setting)
    assert run.locked
    assert [title for title, _ in bench.titles] == ["centre_5_3_0"]
    assert width == pytest.approx(200e-12, abs=6e-12)
    assert height == pytest.approx(VDD)
    assert low == pytest.approx(-0.05, abs=0.01)


def test_centre_lock_that_has_not_settled_runs_twice_as_long(lock_runs):
    goal = blocks.target("5_3")
    bench = lock_runs([(goal + 1e6, 200e-12), (goal + 1e6, 300e-12)])
    setting = blocks.TileSetting("5_3", 2, 120, 120, 3, False,
                                 blocks.LockRange(574e6, 578e6, 1, 575e6), 1e6, 575e6)
    run, (width, _, _) = divider.centre_lock(bench, setting)
    assert not run.locked
    (first, short), (second, long) = bench.titles
    assert (first, second) == ("centre_5_3_0", "centre_5_3_long_0")
    assert long - short == pytest.approx(blocks.LOCK_SETTLE)
    assert width == pytest.approx(300e-12, abs=6e-12)


# a centre code that the run shows outside its range

def missing_centre(model, misses):
    """centre_lock that misses at the codes of `misses`, running at the frequency given there."""
    runs = []

    def centre_lock(bench, tile):
        runs.append((tile.ratio, tile.centre_code))
        frequency = misses.get((tile.ratio, tile.centre_code))
        if frequency is None:
            return blocks.TileRun(True, [blocks.target(tile.ratio)] * 2, None), (2e-10, 1.8, 0.0)
        return blocks.TileRun(False, [frequency] * 2, None), (2e-10, 1.8, 0.0)
    return centre_lock, runs


def test_a_centre_below_its_range_gives_way_to_the_code_above(lock_tile, monkeypatch, capsys):
    model, bench = lock_tile(WIDE)
    curves = divider.short_curves(bench, "lock")
    placed = divider.placed_tiles(bench, curves)
    tile = placed["5_3"][0]
    assert tile.codes_locking >= 2
    goal = blocks.target("5_3")
    centre_lock, runs = missing_centre(model, {("5_3", tile.centre_code): goal - 1e6})
    monkeypatch.setattr(divider, "centre_lock", centre_lock)
    divider.run_lock(bench)
    figures = printed(capsys.readouterr().out)
    assert runs.count(("5_3", tile.centre_code)) == 1
    first = tile.centre_code - (tile.codes_locking - 1) // 2
    last = first + tile.codes_locking - 1
    assert figures["centre_code_5_3"] == (tile.centre_code + 1 + last) // 2
    assert figures["centre_locks_5_3"] == 1
    assert figures["lock_codes_5_3"] > 0


def test_a_centre_above_its_range_gives_way_to_the_codes_below(lock_tile, monkeypatch, capsys):
    model, bench = lock_tile({**WIDE, "2": 12e6})
    curves = divider.short_curves(bench, "lock")
    tile = divider.placed_tiles(bench, curves)["2"][0]
    assert tile.codes_locking >= 3
    centre_lock, runs = missing_centre(model, {("2", tile.centre_code): blocks.target("2") + 1e6})
    monkeypatch.setattr(divider, "centre_lock", centre_lock)
    divider.run_lock(bench)
    figures = printed(capsys.readouterr().out)
    first = tile.centre_code - (tile.codes_locking - 1) // 2
    assert figures["centre_code_2"] == (first + tile.centre_code - 1) // 2
    assert figures["centre_code_2"] < tile.centre_code
    assert figures["centre_locks_2"] == 1


def test_window_after_miss_keeps_the_side_the_tile_needs():
    lock = blocks.LockRange(574e6, 578e6, 1, 575e6)
    goal = blocks.target("5_3")
    tile = blocks.TileSetting("5_3", 2, 120, 120, 2, False, lock, 1e6, 575e6)
    slow = blocks.TileRun(False, [goal - 2e6, goal - 1e6], None)
    fast = blocks.TileRun(False, [goal + 2e6, goal + 1e6], None)
    assert divider.window_after_miss(tile, slow) == (121, 121)
    # a window of two codes with the tile above the goal leaves nothing below the centre
    assert divider.window_after_miss(tile, fast) is None
    wide = replace(tile, codes_locking=4)
    assert divider.window_after_miss(wide, fast) == (119, 119)
    assert divider.window_after_miss(wide, slow) == (121, 122)


def test_window_after_miss_needs_a_failed_run_with_a_frequency():
    lock = blocks.LockRange(574e6, 578e6, 1, 575e6)
    tile = blocks.TileSetting("5_3", 2, 120, 120, 3, False, lock, 1e6, 575e6)
    assert divider.window_after_miss(tile, blocks.TileRun(False, [], None)) is None
    assert divider.window_after_miss(tile, blocks.TileRun(True, [576e6] * 2, None)) is None
    failed = replace(tile, cal_fail=True)
    assert divider.window_after_miss(failed, blocks.TileRun(False, [570e6] * 2, None)) is None
