"""Calibration of the tile on the bench, against a tile with a known locking range"""

import pytest

from elmwood import blocks


class Curve:
    """Free-running frequency of one range, 1 MHz a code above an offset"""

    def __init__(self, offset_mhz):
        self.offset = offset_mhz

    def add(self, codes):
        pass

    def put(self, code, frequency):
        assert frequency == pytest.approx(self(code))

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
