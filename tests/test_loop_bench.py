"""Loop bench selection rules"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def test_measured_reads_meas_and_echo_lines():
    log = "period0             =  1.041667e-09 targ=  2.0e-08 trig=  1.0e-08\noverdrive = 0.42\n"
    values = loop.measured(log, ["period0", "overdrive"])
    assert values["period0"] == pytest.approx(1.041667e-09)
    assert values["overdrive"] == pytest.approx(0.42)


def test_measured_fails_on_missing_or_garbled_value():
    with pytest.raises(RuntimeError):
        loop.measured("period1 = 1e-9\n", ["period0"])
    with pytest.raises(RuntimeError):
        loop.measured("period0 = failed\n", ["period0"])


def test_bits_put_the_lsb_first():
    assert loop.bits(1, 4) == "one zero zero zero"
    assert loop.bits(8, 4) == "zero zero zero one"
    assert loop.bits(68, 8) == "zero zero one zero zero zero one zero"


def test_interpolation_finds_the_control_voltage():
    curve = [(0.6, 900e6), (0.8, 950e6), (1.0, 1000e6)]
    assert loop.interpolate_voltage(curve, 960e6) == pytest.approx(0.84)
    assert loop.interpolate_voltage(list(reversed(curve)), 960e6) == pytest.approx(0.84)
    with pytest.raises(RuntimeError):
        loop.interpolate_voltage([(0.6, 900e6), (0.8, 900e6)], 960e6)


def test_pump_code_keeps_the_gain_product():
    assert loop.choose_cp_code(200e6) == 4
    assert loop.choose_cp_code(274e6) == 1
    assert loop.choose_cp_code(140e6) == 7


class _Bench:
    pass


def _fake_ring(frequency_of_code):
    def tile_frequencies(bench, name, codes):
        return [frequency_of_code(code) for code in codes]
    return tile_frequencies


def test_tile_code_skips_a_dead_bottom(monkeypatch, capsys):
    monkeypatch.setattr(loop, "tile_frequencies", _fake_ring(
        lambda code: None if code == 0 else 400e6 + 2.5e6 * code))
    code, frequency, step = loop.choose_tile_code(_Bench())
    assert code == 64
    assert frequency == pytest.approx(560e6)
    assert step == pytest.approx(2.5e6)
    assert "tile_dead_codes = 1" in capsys.readouterr().out


def test_tile_code_refuses_a_dead_code_above_a_live_one(monkeypatch):
    monkeypatch.setattr(loop, "tile_frequencies", _fake_ring(
        lambda code: None if code == 64 else 400e6 + 2.5e6 * code))
    with pytest.raises(RuntimeError):
        loop.choose_tile_code(_Bench())


def test_tile_code_refuses_a_span_that_misses(monkeypatch):
    monkeypatch.setattr(loop, "tile_frequencies", _fake_ring(lambda code: 600e6 + 1e6 * code))
    with pytest.raises(RuntimeError):
        loop.choose_tile_code(_Bench())


def test_tile_code_searches_above_a_dead_bottom(monkeypatch):
    monkeypatch.setattr(loop, "tile_frequencies", _fake_ring(
        lambda code: None if code < 10 else 520e6 + 2.5e6 * code))
    code, frequency, step = loop.choose_tile_code(_Bench())
    assert code == 16
    assert frequency == pytest.approx(560e6)
