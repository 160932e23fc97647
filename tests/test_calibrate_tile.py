"""Calibration of the tile on the bench, against a tile with a known locking range"""

import re
from contextlib import contextmanager
from pathlib import Path

import numpy as np
import pytest

from elmwood import blocks
from elmwood.model import sequence


class Curve:
    """Free-running frequency of one range, 1 MHz a code above an offset"""

    def __init__(self, offset_mhz):
        self.offset = offset_mhz

    def add(self, codes):
        pass

    def put(self, code, frequency):
        assert frequency == pytest.approx(self(code))

    def offer(self, code, frequency):
        assert frequency == pytest.approx(self(code))
        return True

    def bracket(self, goal):
        code = int(goal / 1e6 - self.offset)
        return code, code + 1

    def code_for(self, frequency):
        return frequency / 1e6 - self.offset

    def __call__(self, code):
        return (self.offset + code) * 1e6

    def step(self, code):
        return 1e6


class Bench:
    def say(self, text):
        print(text)


def tile(monkeypatch, slope):
    """A tile whose 12 MHz locking range sits 8 MHz above free-running at code 176 and moves
    by `slope` MHz a code; the codes where the range was measured are returned."""
    measured = []

    def lock_range(bench, name, range_code, code, ratio, free):
        measured.append((range_code, code))
        shift = (8 + slope * (code - 176)) * 1e6
        return blocks.LockRange(free + shift - 6e6, free + shift + 6e6, 1, free)

    monkeypatch.setattr(blocks, "lock_range", lock_range)
    return curves_of({0: Curve(200), 1: Curve(300), 2: Curve(400), 3: Curve(700)}), measured


def curves_of(by_range):
    curves = blocks.TileCurves()
    curves.update(by_range)
    return curves


def test_centre_follows_a_moving_range(monkeypatch):
    # The true centre is where 400 + c + 8 + 0.5 (c - 176) = 576, c = 170.7; the first beat
    # run sits at 167, where a 1.5% shift would centre the range, and predicts 172.
    curves, measured = tile(monkeypatch, slope=0.5)
    setting = blocks.calibrate_tile(Bench(), "5_3", curves)
    assert setting.range_code == 2
    assert setting.free_code == 176
    assert measured == [(2, 167), (2, 172)]
    assert setting.centre_code == 170
    assert setting.shift_hz == pytest.approx(6e6)
    assert setting.lock.width == pytest.approx(12e6)
    assert not setting.cal_fail


def test_fixed_range_needs_one_measurement_near_its_centre(monkeypatch):
    curves, measured = tile(monkeypatch, slope=0.0)
    setting = blocks.calibrate_tile(Bench(), "5_3", curves)
    assert measured == [(2, 167)]
    assert setting.centre_code == 168
    assert setting.codes_locking == 11


def test_range_falling_with_code_moves_the_centre_up(monkeypatch):
    # 400 + c + 8 - 0.5 (c - 176) = 576 gives c = 160, below the fixed-range answer 168;
    # the second measurement predicts a centre within two codes of its own and stops there
    curves, measured = tile(monkeypatch, slope=-0.5)
    setting = blocks.calibrate_tile(Bench(), "5_3", curves)
    assert measured == [(2, 167), (2, 163)]
    assert setting.centre_code == 161


def test_one_round_places_the_centre_from_the_first_beat_run(monkeypatch):
    # the first beat run at 167 predicts 172 (see above); with one round it stands
    curves, measured = tile(monkeypatch, slope=0.5)
    setting = blocks.calibrate_tile(Bench(), "5_3", curves, rounds=1)
    assert measured == [(2, 167)]
    assert setting.centre_code == 172


def test_given_code_takes_the_first_beat_run(monkeypatch):
    curves, measured = tile(monkeypatch, slope=0.5)
    setting = blocks.calibrate_tile(Bench(), "5_3", curves, code=172)
    assert measured == [(2, 172)]
    assert setting.centre_code == 170


def test_no_beat_run_fails(monkeypatch):
    curves, _ = tile(monkeypatch, slope=0.0)
    with pytest.raises(ValueError, match="at least one beat run"):
        blocks.calibrate_tile(Bench(), "5_3", curves, rounds=0)


def test_target_below_every_range_fails(monkeypatch):
    _, measured = tile(monkeypatch, slope=0.0)
    curves = curves_of({index: Curve(1000 + 300 * index) for index in range(4)})
    setting = blocks.calibrate_tile(Bench(), "5_3", curves)
    assert setting.cal_fail
    assert setting.codes_locking == 0
    assert setting.centre_code == 0
    assert measured == [(0, 0)]


def lock_runs(monkeypatch, verdicts):
    """tile_lock answering each run in turn from `verdicts`; the stop times are recorded."""
    stops = []

    def tile_lock(bench, name, range_code, code, ratio, clocks, stop=None):
        stops.append(stop)
        return [blocks.TileRun(verdicts[len(stops) - 1], [], None)]

    monkeypatch.setattr(blocks, "tile_lock", tile_lock)
    return stops


def test_settled_tile_needs_one_run(monkeypatch):
    stops = lock_runs(monkeypatch, [True])
    assert blocks.confirm_lock(Bench(), "centre", 3, 193, "4_3").locked
    assert stops == [None]


def test_slow_start_gets_a_run_twice_as_long(monkeypatch):
    stops = lock_runs(monkeypatch, [False, True])
    assert blocks.confirm_lock(Bench(), "centre", 3, 193, "4_3").locked
    assert stops[0] is None
    assert stops[1] == pytest.approx(2 * blocks.LOCK_SETTLE + 27 / 720e6)


def test_beating_tile_fails_both_runs(monkeypatch):
    stops = lock_runs(monkeypatch, [False, False])
    assert not blocks.confirm_lock(Bench(), "centre", 3, 193, "4_3").locked
    assert len(stops) == 2


def test_tile_start_kicks_the_ring_and_settles_the_duty_loop():
    line = blocks.tile_start("xtile0", 1.71)
    assert "v(xtile0.ip)=0.3" in line
    for side in "iq":
        for sign in "pn":
            assert f"v(xtile0.xbuf.xchan_{side}.avg_{sign})=0.855" in line
    assert blocks.tile_start("xtile", 1.8).count("=0.9") == 4


def test_later_ratio_starts_from_the_shift_measured_before(monkeypatch):
    # 5/3 measures a shift of 8 MHz; 4/3 then places its first beat run at 700 + c + 8 = 720,
    # code 12, where the default guess of 9 MHz would place it at code 11
    curves, measured = tile(monkeypatch, slope=0.0)
    blocks.calibrate_tile(Bench(), "4_3", curves_of(curves))
    assert measured[-1] == (3, 11)
    blocks.calibrate_tile(Bench(), "5_3", curves)
    assert curves.shifts == [pytest.approx(8e6)]
    setting = blocks.calibrate_tile(Bench(), "4_3", curves)
    assert measured[1:] == [(2, 167), (3, 12)]
    assert setting.centre_code == 12


# DAC steps with the ring held

CASES = Path(__file__).resolve().parent / "cases" / "dac"
SETTINGS = {"2": (1, 140), "4_3": (3, 186), "3_2": (3, 80), "5_3": (2, 120)}


def word_at(deck, instant):
    """The range and code that a deck's bit sources hold at an instant."""
    def level(name):
        match = re.search(rf"^v{name} \S+ 0 pwl\((.*)\)", deck, re.M)
        points = match.group(1).split()
        pairs = [(float(time), value) for time, value in zip(points[::2], points[1::2])]
        return [value for time, value in pairs if time <= instant][-1] == "{vdd}"

    word = sum(level(f"dac{bit}") << bit for bit in range(8))
    word |= sum(level(f"rng{bit}") << (8 + bit) for bit in range(2))
    return word >> 8, word & 0xFF


def test_code_sources_hold_each_segment():
    segments = [(0.0, 1e-6, 1, 140), (1e-6, 2e-6, 3, 186), (2e-6, 3e-6, 0, 0)]
    deck = "\n".join(blocks.code_sources(segments))
    for start, end, range_code, code in segments:
        assert word_at(deck, start + 1e-9) == (range_code, code)
        assert word_at(deck, end - 2 * blocks.CODE_EDGE) == (range_code, code)


def test_segments_follow_each_other():
    assert blocks.segment_times([1.0, 2.0, 0.5]) == [(0.0, 1.0), (1.0, 3.0), (3.0, 3.5)]


def test_step_deck_steps_the_codes_and_starts_the_gate_at_vdd_when_cold():
    bench = type("B", (), {"preamble": lambda self, title: f"* {title}", "vdd": 1.8})()
    segments = [(0.0, 1e-7, 1, 140), (1e-7, 2e-7, 3, 186)]
    deck = blocks.dac_step_deck(bench, "dac0", "steps", segments, 2e-7)
    assert word_at(deck, 0.5e-7) == (1, 140) and word_at(deck, 1.5e-7) == (3, 186)
    assert ".ic" not in deck and "wrdata dac0.txt tail" in deck
    assert "vhold_i ip0 in0 0" in deck and " zero dac0 " in deck
    cold = blocks.dac_step_deck(bench, "cold", "cold", segments, 2e-7, settle="one", cold=True)
    assert ".ic v(xdut0.ib_f)=1.8" in cold and " one ibtile0 " in cold


def test_op_deck_sets_each_setting_by_alter():
    bench = type("B", (), {"preamble": lambda self, title: f"* {title}", "vdd": 1.8})()
    deck = blocks.dac_op_deck(bench, [(2, 5), (1, 255)])
    blocks_of = deck.split("\nop\n")
    for block, (range_code, code) in zip(blocks_of, [(2, 5), (1, 255)]):
        word = code | range_code << 8
        for bit in range(10):
            name = f"dac{bit}" if bit < 8 else f"rng{bit - 8}"
            assert f"alter v{name} dc = {1.8 if word >> bit & 1 else 0:g}" in block
    assert "print tail0" in deck and "print tail1" in deck


class LogBench:
    def __init__(self, log):
        self.log = log
        self.vdd = 1.8

    def preamble(self, title, noise=False):
        return f"* {title}"

    def simulate(self, name, deck):
        return self.log


def test_currents_read_from_the_operating_points():
    bench = LogBench((CASES / "op.log").read_text())
    currents = blocks.dac_currents(bench, "op", [(0, 128), (0, 129)])
    assert currents == {(0, 128): pytest.approx(86.226791169e-6, rel=1e-12),
                        (0, 129): pytest.approx(86.453201793e-6, rel=1e-12)}


def test_a_missing_operating_point_fails():
    bench = LogBench((CASES / "op_missing.log").read_text())
    with pytest.raises(RuntimeError, match="tail1"):
        blocks.dac_currents(bench, "op", [(0, 128), (0, 129)])


def test_neighbour_is_the_next_code_but_below_the_top():
    assert blocks.neighbour(0) == 1 and blocks.neighbour(254) == 255
    assert blocks.neighbour(255) == 254


UNIT = 0.25e-6
TAU = 4e-9


def tail_current(setting):
    """A DAC whose tail carries 0.25 uA a code above a base of 240 units, scaled by range."""
    range_code, code = setting
    return UNIT * (240 + code) * 1.35 ** range_code


class HeldBench:
    """Writes each DAC deck's tail current: every change relaxes with TAU onto its new value,
    less `offset` codes that the filtered gate keeps."""

    def __init__(self, folder, hold=200e-9, offset=0.0):
        self.folder = Path(folder)
        self.vdd = 1.8
        self.hold = hold
        self.offset = offset
        self.sections = []
        self.section_name = None

    def say(self, text):
        print(text)

    def preamble(self, title, noise=False):
        return f"* {title}"

    @contextmanager
    def section(self, account):
        self.sections.append(account)
        yield

    def simulate(self, name, deck):
        settings, word = [], None
        for line in deck.splitlines():
            match = re.match(r"alter v(dac|rng)(\d) dc = (\S+)", line)
            if match:
                bit = int(match.group(2)) + (8 if match.group(1) == "rng" else 0)
                word = (word or 0) | (float(match.group(3)) > 0) << bit
            elif line == "op":
                settings.append((word >> 8, word & 0xFF))
                word = None
        return "\n".join(f"tail{index} = {tail_current(setting):.12e}"
                         for index, setting in enumerate(settings))

    def simulate_all(self, decks):
        for title, deck in decks:
            stop = float(re.search(r"^\.tran \S+ (\S+)", deck, re.M).group(1))
            times = np.unique(np.concatenate([np.linspace(0, stop, 20001),
                                              np.linspace(0, 200e-9, 4001)]))
            changes = [start for start, _ in
                       blocks.segment_times([blocks.DAC_FIRST] + [self.hold] * 6)]
            value = np.zeros_like(times)
            before = None
            for start in changes:
                final = tail_current(word_at(deck, start + 1e-12))
                step = UNIT * 1.35 ** word_at(deck, start + 1e-12)[0]
                inside = times >= start
                if before is None:
                    value[inside] = final
                else:
                    value[inside] = (final - self.offset * step
                                     + (before - final) * np.exp(-(times[inside] - start) / TAU))
                before = final
            rows = np.column_stack([times, value])
            np.savetxt(self.folder / f"{title}.txt", rows, header="time tail", comments="")


def test_errors_and_settling_of_each_change(tmp_path):
    bench = HeldBench(tmp_path)
    changes = blocks.dac_steps(bench, "dac", SETTINGS, hold=200e-9, reads=(20e-9, 150e-9))
    assert bench.sections == ["tile"]
    pairs = [(change.old, change.new) for change in changes]
    assert pairs == [pair for order in blocks.RATIO_CHAINS for pair in zip(order, order[1:])]
    for change in changes:
        old, new = SETTINGS[change.old], SETTINGS[change.new]
        step = UNIT * 1.35 ** new[0]
        moved = (tail_current(old) - tail_current(new)) / step
        assert change.setting == new
        assert change.errors[0] == pytest.approx(moved * np.exp(-5), abs=2e-3)
        assert abs(change.errors[1]) < 1e-6
        assert change.settle == pytest.approx(TAU * np.log(abs(moved) / 0.25), rel=2e-3)


def test_a_kept_offset_shows_at_every_read(tmp_path):
    bench = HeldBench(tmp_path, offset=0.4)
    changes = blocks.dac_steps(bench, "dac", SETTINGS, hold=200e-9, reads=(20e-9, 150e-9))
    assert all(change.errors[1] == pytest.approx(-0.4, abs=1e-3) for change in changes)
    assert all(change.settle is None for change in changes)
    with pytest.raises(RuntimeError, match="not within"):
        blocks.dac_settle(bench, SETTINGS, hold=200e-9)


def test_settle_for_the_model_is_the_worst_change(tmp_path):
    bench = HeldBench(tmp_path)
    worst = max(abs(tail_current(SETTINGS[old]) - tail_current(SETTINGS[new]))
                / (UNIT * 1.35 ** SETTINGS[new][0])
                for order in blocks.RATIO_CHAINS for old, new in zip(order, order[1:]))
    assert blocks.dac_settle(bench, SETTINGS, hold=200e-9) == pytest.approx(
        TAU * np.log(worst / 0.25), rel=2e-3)


def test_a_read_beyond_the_hold_fails(tmp_path):
    with pytest.raises(ValueError, match="outside a hold"):
        blocks.dac_steps(HeldBench(tmp_path), "dac", SETTINGS, hold=100e-9, reads=(150e-9,))


def test_a_zero_step_fails():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(ValueError, match="zero"):
        blocks.code_errors(time, np.ones(3), 0.0, 2e-9, 1.0, 0.0, (1e-9,))


# short free-running reads

def ring_edges(frequency, cycles, start=0.0, chirp=0.0):
    """Rising edges of a ring whose period starts `chirp` long and relaxes over two cycles."""
    periods = (1 + chirp * np.exp(-np.arange(cycles) / 2)) / frequency
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def test_short_reading_of_a_steady_ring():
    reading = blocks.short_reading(ring_edges(600e6, 12), 128)
    assert reading.frequency == pytest.approx(600e6, rel=1e-9)
    assert reading.settled


def test_short_reading_takes_the_last_cycles():
    # a ring 10% slow at first is within 1e-4 of its frequency over its last four of 18 cycles
    reading = blocks.short_reading(ring_edges(600e6, 18, chirp=0.1), 128)
    assert reading.frequency == pytest.approx(600e6, rel=2e-4)
    assert reading.settled


def test_a_ring_still_moving_is_not_settled():
    # the last four cycles of eleven differ by 0.15%, six tenths of a code
    reading = blocks.short_reading(ring_edges(600e6, 11, chirp=0.1), 128, skip=7)
    assert not reading.settled
    assert reading.first < reading.second


def test_short_reading_needs_the_start_and_the_read():
    assert blocks.short_reading(ring_edges(600e6, 10), 128, skip=7) is None
    assert blocks.short_reading(ring_edges(600e6, 11), 128, skip=7).settled
    with pytest.raises(ValueError, match="order"):
        blocks.short_reading(ring_edges(600e6, 12)[::-1], 128)


def ring_waves(frequency, amplitude, decay=None, stop=30e-9, step=5e-12):
    time = np.arange(0, stop, step)
    envelope = amplitude * (np.exp(-time / decay) if decay else 1.0)
    across = envelope * np.sin(2 * np.pi * frequency * time)
    return time, {"v(xtile0.ip)": 1.3 + across / 2, "v(xtile0.in)": 1.3 - across / 2,
                  "v(clki0)": 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * frequency * time))}


def test_a_running_ring_starts_and_reads():
    time, waves = ring_waves(500e6, 0.6)
    reading, started = blocks.read_short(time, waves, 1.8, 64)
    assert started
    assert reading.frequency == pytest.approx(500e6, rel=1e-4)


def test_a_dying_ring_has_not_started_though_its_buffer_toggles():
    time, waves = ring_waves(500e6, 0.6, decay=3e-9)
    _, started = blocks.read_short(time, waves, 1.8, 64)
    assert not started


class ShortBench:
    """Short runs of a tile whose readings come from `plan`: a list per point of (started,
    reading) for each attempt."""

    def __init__(self, plan):
        self.plan = {point: list(runs) for point, runs in plan.items()}
        self.vdd = 1.8
        self.folder = Path(".")
        self.runs = []
        self.stops = []

    def say(self, text):
        print(text)

    def simulate_all(self, decks):
        self.runs.append([title for title, _ in decks])


@pytest.fixture
def short_runs(monkeypatch):
    def use(plan):
        bench = ShortBench(plan)
        titles = {}

        def deck(bench_, title, range_code, code, stop, temp=None):
            titles[title] = (range_code, code)
            bench.stops.append((range_code, code, stop))
            return ""

        def read(path, names):
            return Path(path).stem, {}

        def short(time, waves, vdd, code):
            point = titles[time]
            started, reading = bench.plan[point].pop(0)
            return reading, started

        monkeypatch.setattr(blocks, "short_deck", deck)
        monkeypatch.setattr(blocks.measure, "read_wrdata", read)
        monkeypatch.setattr(blocks, "read_short", short)
        return bench
    return use


def settled(frequency):
    return blocks.ShortReading(frequency, frequency, frequency, True)


def moving(frequency):
    return blocks.ShortReading(frequency, frequency * 0.99, frequency * 1.01, False)


def test_unsettled_code_runs_again_twice_as_long(short_runs):
    bench = short_runs({(0, 128): [(True, moving(400e6)), (True, settled(401e6))],
                        (1, 128): [(True, settled(480e6))]})
    readings, dead = blocks.short_free(bench, "r", [(0, 128), (1, 128)],
                                       {(0, 128): 380e6, (1, 128): 450e6})
    assert readings == {(0, 128): 401e6, (1, 128): 480e6} and dead == []
    assert len(bench.runs) == 2 and len(bench.runs[1]) == 1
    stops = [stop for range_code, code, stop in bench.stops if (range_code, code) == (0, 128)]
    assert stops[1] - 0.4e-9 == pytest.approx(2 * (stops[0] - 0.4e-9))


def test_end_code_that_does_not_start_is_counted(short_runs):
    bench = short_runs({(0, 0): [(False, None)], (3, 255): [(True, moving(800e6))],
                        (0, 128): [(True, settled(400e6))]})
    readings, dead = blocks.short_free(bench, "r", [(0, 0), (3, 255), (0, 128)],
                                       {(0, 0): 300e6, (3, 255): 700e6, (0, 128): 380e6},
                                       checks=[(0, 0), (3, 255)])
    assert dead == [(0, 0)]
    assert readings == {(0, 128): 400e6}
    assert len(bench.runs) == 1


def test_a_start_only_code_is_run_briefly_and_not_read(short_runs):
    bench = short_runs({(0, 0): [(True, settled(300e6))], (0, 128): [(True, settled(400e6))]})
    readings, dead = blocks.short_free(bench, "r", [(0, 0), (0, 128)],
                                       {(0, 0): 300e6, (0, 128): 300e6}, starts=[(0, 0)])
    assert readings == {(0, 128): 400e6} and dead == []
    stops = dict(((range_code, code), stop) for range_code, code, stop in bench.stops)
    assert stops[(0, 0)] - 0.4e-9 == pytest.approx(
        (stops[(0, 128)] - 0.4e-9) * blocks.SHORT_START / (blocks.SHORT_SKIP + 5.2))


def test_a_code_inside_the_span_that_does_not_start_fails(short_runs):
    bench = short_runs({(0, 128): [(False, None)]})
    with pytest.raises(RuntimeError, match="stops at range 0 code 128"):
        blocks.short_free(bench, "r", [(0, 128)], {(0, 128): 380e6})


def test_a_reading_that_never_settles_fails(short_runs):
    bench = short_runs({(0, 128): [(True, moving(400e6))] * (blocks.FREE_RETRIES + 1)})
    with pytest.raises(RuntimeError, match="not settled"):
        blocks.short_free(bench, "r", [(0, 128)], {(0, 128): 380e6})


# span of the ranges

def test_rule_range_agrees_with_the_calibration_rule():
    code_128 = {0: 405e6, 1: 486e6, 2: 586e6, 3: 692e6}
    for goal in (480e6, 576e6, 640e6, 720e6, 300e6, 900e6, 636e6, 639e6):
        chosen = sequence.calibrate(lambda range_code, code: code_128[range_code] / 1e6,
                                    lambda *_: True, goal / 1e6).range
        assert blocks.rule_range(code_128, goal) == chosen, goal


def test_rule_range_keeps_the_lower_of_a_tie():
    assert blocks.rule_range({0: 400e6, 1: 500e6, 2: 600e6, 3: 700e6}, 450e6) == 0


def test_rule_range_needs_the_ranges_up_to_the_goal():
    assert blocks.rule_range({0: 557e6}, 480e6) == 0
    assert blocks.rule_range({0: 405e6, 1: 486e6}, 480e6) == 1
    with pytest.raises(ValueError, match="not read"):
        blocks.rule_range({0: 405e6}, 480e6)
    with pytest.raises(ValueError, match="ranges 0 up"):
        blocks.rule_range({1: 486e6}, 480e6)


def test_goal_code_through_a_close_pair():
    points = {116: 575.1e6, 128: 586.4e6, 0: 470e6}
    code, step = blocks.goal_code(points, 576e6)
    assert step == pytest.approx(11.3e6 / 12)
    assert code == pytest.approx(116 + 0.9 / 11.3 * 12)


def test_goal_code_reaches_beyond_a_pair_but_not_far():
    points = {100: 500e6, 112: 512e6}
    assert blocks.goal_code(points, 517e6)[0] == pytest.approx(117)
    assert blocks.goal_code(points, 520e6) is None
    assert blocks.goal_code({0: 300e6, 128: 400e6}, 350e6) is None


def test_goal_code_beyond_an_end_of_the_range_is_extrapolated():
    below = blocks.goal_code({0: 490e6, 12: 502e6}, 470e6)
    assert below[0] == pytest.approx(-20)
    above = blocks.goal_code({243: 620e6, 255: 626e6}, 720e6)
    assert above[0] == pytest.approx(255 + 94 / 0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_goal_code_takes_the_nearer_pair(order):
    points = dict(list({100: 500e6, 112: 512e6, 140: 540e6, 152: 551e6}.items())[::order])
    code, step = blocks.goal_code(points, 515e6)
    assert code == pytest.approx(115) and step == pytest.approx(1e6)
    code, step = blocks.goal_code(points, 538e6)
    assert code == pytest.approx(140 - 2 / (11 / 12)) and step == pytest.approx(11e6 / 12)


def test_goal_code_refuses_a_falling_curve():
    with pytest.raises(RuntimeError, match="falls"):
        blocks.goal_code({100: 500e6, 112: 490e6}, 495e6)


def test_prediction_from_one_code_follows_the_power_law():
    # 2^(1/0.6) = 3.175, so twice the frequency needs 3.175 times the current
    code = blocks.predict_code({0: 300e6}, 600e6)
    assert code == pytest.approx(blocks.UNIT_BASE * (2 ** (1 / 0.6) - 1))
    assert code == pytest.approx(261, abs=1)
    assert blocks.predict_frequency({0: 300e6}, code) == pytest.approx(600e6)


def test_prediction_from_two_codes_is_linear():
    assert blocks.predict_code({0: 300e6, 128: 400e6, 255: 480e6}, 350e6) == pytest.approx(64)


def test_bracket_reuses_a_close_code_on_the_goal_side():
    points = {0: 400e6, 128: 486e6}
    assert blocks.bracket_codes(points, 480e6) == [116]
    assert blocks.bracket_codes(points, 490e6) == [140]


def test_bracket_pairs_around_a_far_code_inside_the_range():
    points = {0: 300e6, 128: 400e6, 255: 480e6}
    assert blocks.bracket_codes(points, 350e6) == [58, 70]
    assert blocks.bracket_codes({128: 400e6, 255: 480e6}, 478e6) == [243]
    assert blocks.bracket_codes({128: 400e6}, 250e6) == [0, 12]


class ReadCurve(blocks.TileCurve):
    """A tile curve whose reads come from a known function in place of ngspice."""

    def __init__(self, frequency, points):
        super().__init__(None, 3, {code: frequency(code) for code in points})
        self.frequency = frequency
        self.reads = []

    def add(self, codes):
        for code in codes:
            self.reads.append(code)
            self.points.setdefault(code, self.frequency(code))


def test_bracket_checks_the_last_round():
    print("bracket: the pair read in the only round straddles the goal")
    curve = ReadCurve(lambda code: 700e6 + 2e6 * code, [0, 255])
    assert curve.bracket(700e6 + 2e6 * 100.5, rounds=1) == (100, 101)
    assert curve.reads == [100, 101]


def test_bracket_fails_without_a_straddling_pair():
    print("bracket: no round left to read a pair")
    curve = ReadCurve(lambda code: 700e6 + 2e6 * code, [0, 255])
    with pytest.raises(RuntimeError, match="no two codes straddle"):
        curve.bracket(700e6 + 2e6 * 100.5, rounds=0)


def test_offer_keeps_an_agreeing_count():
    print("offer: a count between its neighbours is kept")
    curve = ReadCurve(lambda code: 700e6 + 2e6 * code, [100, 102])
    assert curve.offer(101, 902e6)
    assert curve.points[101] == 902e6


def test_offer_leaves_out_a_count_that_makes_the_curve_fall():
    print("offer: a count under the code below it is left out, and put still refuses it")
    curve = ReadCurve(lambda code: 700e6 + 2e6 * code, [106, 107, 108])
    curve.points.pop(106)
    assert not curve.offer(106, 915.0e6)
    assert 106 not in curve.points
    assert curve.offer(105, 910e6)
    assert not curve.offer(104, 911e6)
    with pytest.raises(RuntimeError, match="not monotonic"):
        curve.put(104, 911e6)


def test_offer_does_not_replace_a_reading():
    print("offer: a code already read keeps its reading")
    curve = ReadCurve(lambda code: 700e6 + 2e6 * code, [100])
    assert curve.offer(100, 901e6)
    assert curve.points[100] == 900e6
