"""Duty and runt benches' start from the nominal divider run"""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "divider" / "nominal_slow.log"
loader = importlib.util.spec_from_file_location("divider_bench", ROOT / "benches" / "divider.py")
divider = importlib.util.module_from_spec(loader)
loader.loader.exec_module(divider)


BENCH = SimpleNamespace(say=print)


def settings(monkeypatch, path, corner="slow"):
    monkeypatch.setenv("TILE_NOMINAL", str(path))
    return divider.nominal_settings(SimpleNamespace(corner=corner))


def test_reads_each_ratio_in_hertz(monkeypatch):
    table = settings(monkeypatch, CASE)
    assert table["4_3"] == (3, 171, pytest.approx(9.5e6))
    assert table["5_3"] == (2, 120, pytest.approx(11e6))
    assert table["2"] == (1, 140, pytest.approx(-1.5e6))
    assert set(table) == {"4_3", "3_2", "5_3", "2"}


def test_other_corner_fails(monkeypatch):
    with pytest.raises(RuntimeError, match="slow"):
        settings(monkeypatch, CASE, corner="fast")


def test_missing_log_or_variable_fails(monkeypatch, tmp_path):
    with pytest.raises(OSError):
        settings(monkeypatch, tmp_path / "none.log")
    monkeypatch.delenv("TILE_NOMINAL")
    with pytest.raises(RuntimeError, match="TILE_NOMINAL"):
        divider.nominal_settings(SimpleNamespace(corner="slow"))


def test_missing_figure_fails(monkeypatch, tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text(CASE.read_text().replace("shift_mhz_3_2 = 10.25", "shift_mhz_3_2 = nan?"))
    with pytest.raises(RuntimeError, match="shift_mhz_3_2"):
        settings(monkeypatch, garbled)


def test_centre_that_does_not_lock_fails(monkeypatch, tmp_path):
    unlocked = tmp_path / "unlocked.log"
    unlocked.write_text(CASE.read_text().replace("centre_locks_5_3 = 1", "centre_locks_5_3 = 0"))
    with pytest.raises(RuntimeError, match="5_3"):
        settings(monkeypatch, unlocked)


def tile(monkeypatch, locked=True, slope_mhz=1.0, bend=0.0, measured=None):
    """A sample whose free-running frequency is 400 MHz plus slope_mhz a code, bent by `bend`
    MHz a code squared from code 120; the lock runs and the codes measured are recorded."""
    runs = []

    def tile_free(bench, name, points):
        if measured is not None:
            measured.extend(code for _, code in points)
        return [(400 + slope_mhz * code + bend * (code - 120) ** 2) * 1e6 for _, code in points]

    def tile_lock(bench, name, range_code, code, ratio, clocks, stop=None):
        runs.append((range_code, code))
        return [divider.blocks.TileRun(locked, [], None, 49.0, 51.0)]

    monkeypatch.setattr(divider.blocks, "tile_free", tile_free)
    monkeypatch.setattr(divider.blocks, "tile_lock", tile_lock)
    return runs


def test_code_centres_the_nominal_range_on_the_target(monkeypatch):
    # 400 + c + 11 = 576 at c = 165; the first pair, 116 and 124, puts it outside, so the pair
    # around 165 is measured too
    measured = []
    runs = tile(monkeypatch, measured=measured)
    range_code, code, run = divider.place_code(BENCH, "5_3", (2, 120, 11e6))
    assert (range_code, code) == (2, 165)
    assert measured == [116, 124, 161, 169]
    assert runs == [(2, 165)]
    assert run.duty_min == 49.0


def test_code_near_the_nominal_needs_one_pair(monkeypatch):
    measured = []
    tile(monkeypatch, measured=measured)
    _, code, _ = divider.place_code(BENCH, "5_3", (2, 163, 11e6))
    assert code == 165
    assert measured == [159, 167]


def test_bent_curve_is_measured_again_near_the_code(monkeypatch):
    # with 0.01 MHz a code squared, 400 + c + 0.01 (c - 120)^2 = 565 at c = 153.6; the slope at
    # 116 to 124 points to 165, the pair around it to 154, and the pair around that agrees
    measured = []
    tile(monkeypatch, bend=0.01, measured=measured)
    _, code, _ = divider.place_code(BENCH, "5_3", (2, 120, 11e6))
    assert code == 154
    assert measured == [116, 124, 161, 169, 150, 158]


def test_pair_stays_inside_the_dac(monkeypatch):
    measured = []
    tile(monkeypatch, measured=measured)
    divider.place_code(BENCH, "5_3", (2, 253, 11e6))
    assert max(measured) <= 255


def test_negative_shift_moves_the_code_up(monkeypatch):
    # 400 + 2 c - 1.5 = 480 at c = 40.75
    tile(monkeypatch, slope_mhz=2.0)
    _, code, _ = divider.place_code(BENCH, "2", (1, 140, -1.5e6))
    assert code == 41


def test_placed_code_that_does_not_lock_fails(monkeypatch):
    runs = tile(monkeypatch, locked=False)
    with pytest.raises(RuntimeError, match="does not lock"):
        divider.place_code(BENCH, "5_3", (2, 120, 11e6))
    assert runs == [(2, 165), (2, 165)]


def test_falling_frequency_fails(monkeypatch):
    tile(monkeypatch, slope_mhz=-1.0)
    with pytest.raises(RuntimeError, match="rising"):
        divider.place_code(BENCH, "5_3", (2, 120, 11e6))
