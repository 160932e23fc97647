"""Logic bench plant tests"""

import copy
import importlib.util
import json
import math
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from elmwood.model import sequence
from tb import plant

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "logic_corner.py"
CORNER = ROOT / "tb" / "corner_slow.json"
CORNER_32 = CASES / "logic" / "corner_32_bands.json"
CORNER_HIGH_GAIN = CASES / "logic" / "corner_32_bands_high_gain.json"
FIVE_THIRDS = Fraction(5, 3)

loader = importlib.util.spec_from_file_location("logic_corner", SCRIPT)
logic_corner = importlib.util.module_from_spec(loader)
loader.loader.exec_module(logic_corner)


def approx(expected, rel=1e-9, abs=0.0):
    return pytest.approx(expected, rel=rel, abs=abs)


@pytest.fixture(scope="module")
def slow():
    return plant.Plant.from_file(CORNER)


@pytest.fixture(scope="module")
def recorded():
    return json.loads(CORNER.read_text())


@pytest.fixture(scope="module")
def high_gain():
    return plant.Plant.from_file(CORNER_HIGH_GAIN)


def generate(tmp_path, model_text, divider_text):
    (tmp_path / "model.log").write_text(model_text)
    (tmp_path / "divider.log").write_text(divider_text)
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "model.log"),
                           str(tmp_path / "divider.log"), "run case"],
                          capture_output=True, text=True, cwd=ROOT)


# corner generator

def test_generator_gives_the_figures_in_si_units(tmp_path):
    model = (CASES / "logic_corner_model.log").read_text()
    divider = (CASES / "logic_corner_divider.log").read_text()
    result = generate(tmp_path, model, divider)
    assert result.returncode == 0, result.stderr
    corner = json.loads(result.stdout)
    assert "run case at the slow corner" in corner["generated_by"]
    assert corner["corner"] == "slow" and corner["vdd"] == 1.71
    assert corner["taps"] == [0.6, 0.8, 1.0]
    assert corner["bands"] == {"4": 960.5e6, "8": 850e6}
    assert (corner["band"], corner["cp_code"], corner["vctrl"]) == (4, 3, 0.79)
    assert corner["gain_difference"] == 160
    assert corner["kvco"] == 200e6 and corner["pump"] == 90.5e-6
    assert (corner["r"], corner["c1"], corner["c2"]) == (10e3, 70e-12, 3e-12)
    assert corner["t_reset"] == 600e-12 and corner["pump_mismatch"] == -0.005
    assert corner["tile"]["ends"]["2"] == [450e6, 670e6]
    assert corner["tile"]["ends"]["3"] == [530e6, 750e6]
    assert corner["tile"]["5_3"] == {"range": 2, "free_code": 131, "centre_code": 124,
                                     "step": 0.9e6, "shift": 6.5e6, "width": 7.5e6,
                                     "codes_locking": 8}
    assert corner["tile"]["2"]["shift"] == -9.25e6
    assert corner["inj_str"] == 0
    json_path = tmp_path / "corner.json"
    json_path.write_text(result.stdout)
    assert plant.load_corner(json_path)["tile"]["4_3"]["free_code"] == 197


def test_generator_reads_a_corner_line_with_its_temperature(tmp_path):
    texts = []
    for name in ("model", "divider"):
        text = (CASES / f"logic_corner_{name}.log").read_text()
        assert f"{name}: corner slow, vdd 1.71 V, folder" in text
        texts.append(text.replace("vdd 1.71 V, folder", "vdd 1.71 V, temperature 125 C, folder"))
    result = generate(tmp_path, *texts)
    assert result.returncode == 0, result.stderr
    corner = json.loads(result.stdout)
    assert (corner["corner"], corner["vdd"]) == ("slow", 1.71)


def test_generator_reads_two_digit_bands(tmp_path):
    model = (CASES / "logic_corner_model.log").read_text()
    divider = (CASES / "logic_corner_divider.log").read_text()
    assert "band  8 at 0.800 V" in model
    result = generate(tmp_path, model.replace("band  8 at 0.800 V", "band 31 at 0.800 V"), divider)
    assert result.returncode == 0, result.stderr
    assert json.loads(result.stdout)["bands"] == {"4": 960.5e6, "31": 850e6}


@pytest.mark.parametrize("log, old, new, message", [
    ("model", "filter_c2_pf = 3\n", "", "filter_c2_pf"),
    ("model", "icp_ua = 90.5", "icp_ua = 9o.5", "icp_ua"),
    ("model", "band  4 at 0.800 V:   960.5 MHz", "band  4 at 0.800 V:   96x.5 MHz", "96x.5"),
    ("model", "cp_code = 3", "cp_code = 3.5", "cp_code"),
    ("model", "gain_difference = 160\n", "", "gain_difference"),
    ("model", "gain_difference = 160", "gain_difference = 0", "not positive"),
    ("model", "cp_code = 3", "cp_code = 2", "GAIN rule's code 3"),
    ("divider", "range 2 code 255:   670.0 MHz", "range 2 code 255:   670.0 GHz", "670.0 GHz"),
    ("divider", "divider: range 3 code   0:   530.0 MHz\n", "", "range 3 code 0"),
    ("divider", "shift_mhz_5_3 = 6.5\n", "", "shift_mhz_5_3"),
])
def test_generator_fails_on_a_missing_or_garbled_line(tmp_path, monkeypatch, capsys, log, old,
                                                     new, message):
    texts = {name: (CASES / f"logic_corner_{name}.log").read_text()
             for name in ("model", "divider")}
    assert old in texts[log]
    texts[log] = texts[log].replace(old, new)
    for name, text in texts.items():
        (tmp_path / f"{name}.log").write_text(text)
    monkeypatch.setattr(sys, "argv", ["logic_corner.py", str(tmp_path / "model.log"),
                                      str(tmp_path / "divider.log"), "case"])
    with pytest.raises(SystemExit) as stop:
        logic_corner.main()
    assert isinstance(stop.value.code, str)
    assert message in stop.value.code and f"{log} log" in stop.value.code
    assert capsys.readouterr().out == ""


def test_load_corner_refuses_a_missing_key(tmp_path):
    corner = json.loads(CORNER.read_text())
    del corner["kvco"]
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(corner))
    with pytest.raises(ValueError, match="kvco"):
        plant.load_corner(path)


@pytest.mark.parametrize("band", ["32", "-1", "1.5", "x"])
def test_load_corner_refuses_a_band_outside_five_bits(tmp_path, band):
    corner = json.loads(CORNER_32.read_text())
    corner["bands"][band] = 500e6
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(corner))
    with pytest.raises(ValueError, match="bands run from 0 to 31"):
        plant.load_corner(path)


# ratios

@pytest.mark.parametrize("given, expected", [
    (0, Fraction(4, 3)), (2, FIVE_THIRDS), (3, Fraction(2)), (Fraction(2), Fraction(2)),
    ("5_3", FIVE_THIRDS), ("3/2", Fraction(3, 2)),
])
def test_ratio_by_index_or_fraction(given, expected):
    assert plant.ratio_of(given) == expected
    assert plant.ratio_index(expected) == plant.RATIOS.index(expected)


@pytest.mark.parametrize("given", [4, -1, True, "7/4"])
def test_ratio_refuses_unknown(given):
    with pytest.raises(ValueError):
        plant.ratio_of(given)


# VCO and loop

def test_vco_fit_meets_the_measured_bands(slow):
    for band, measured in slow.measured_bands.items():
        assert slow.vco_hz(band, slow.taps[1]) == approx(measured, rel=0.005)
    middle = [slow.vco_hz(band, slow.taps[1]) for band in range(sequence.BANDS)]
    assert np.all(np.diff(middle) < 0)


def test_vco_fit_recovers_a_binary_array():
    figures = (1.2e9, 0.045, 0.013, 0.26)
    measured = {band: float(plant.band_curve(band, *figures)) for band in (4, 6, 7, 8, 16)}
    assert plant.fit_bands(measured) == approx(figures, rel=1e-5)

    # the carry into bit 3 is the larger step
    step = [plant.band_curve(band, *figures) / plant.band_curve(band + 1, *figures)
            for band in (6, 7)]
    assert step[1] - 1 > 1.5 * (step[0] - 1)


@pytest.mark.parametrize("change, message", [
    ({"16": None, "8": None, "5": None}, "four measured bands"),
    ({"16": 1100e6}, "fall as the band rises"),
    ({"7": -930.5e6}, "positive"),
    ({"7": 950.5e6}, "misses a measured band"),
])
def test_vco_fit_refuses_a_short_or_garbled_band_table(recorded, change, message):
    bands = {int(band): hz for band, hz in recorded["bands"].items()}
    for band, hz in change.items():
        if hz is None:
            del bands[int(band)]
        else:
            bands[int(band)] = hz
    with pytest.raises(ValueError, match=message):
        plant.fit_bands(bands)


def test_vco_gain_follows_the_band(slow, recorded):
    band, kvco = recorded["band"], recorded["kvco"]
    volts = slow.taps[1] + 0.1
    assert (slow.vco_hz(band, volts) - slow.vco_hz(band, slow.taps[1])) / 0.1 == approx(kvco)
    ratio = slow.band_hz(8) / slow.band_hz(band)
    assert slow.gain(8) == approx(kvco * ratio)
    assert slow.feedback_hz(band, volts) == approx(slow.vco_hz(band, volts) / 20)
    assert slow.vco_hz(band, slow.locked_vctrl(band)) == approx(960e6)

    # the model bench locked its band at the recorded vctrl
    assert slow.locked_vctrl(band) == approx(recorded["vctrl"], abs=1e-3)


def test_tuning_refuses_a_gain_that_stops_the_ring(slow):
    fast = copy.deepcopy(slow)
    fast.kvco = 6e9
    with pytest.raises(ValueError, match="MHz at 0.60 V"):
        fast.tuning(6)
    volts = [point[0] for point in slow.tuning(6)]
    assert (volts[0], volts[-1]) == approx((0.60, 1.10))


def test_loop_params_scale_the_measured_pump(slow, recorded):
    band, code, pump = recorded["band"], recorded["cp_code"], recorded["pump"]
    params = slow.loop_params(band, code)
    assert (params.icp_up + params.icp_dn) / 2 == approx(pump)
    assert (params.icp_up - params.icp_dn) / pump == approx(recorded["pump_mismatch"])
    assert slow.loop_params(band, code + 1).icp_up == approx(params.icp_up * 1.12)
    assert (params.r, params.c1, params.c2, params.t_reset) == tuple(
        recorded[key] for key in ("r", "c1", "c2", "t_reset"))


def test_lock_run_holds_lock(slow, recorded):
    band, code = recorded["band"], recorded["cp_code"]
    vctrl = slow.locked_vctrl(band)
    run = slow.lock_run(band, code, vctrl, 0.0, 48)
    assert np.max(np.abs(run.offsets)) < 5e-12
    assert run.vctrl[-1] == approx(vctrl, abs=1e-4)


def test_lock_run_corrects_a_late_feedback(slow, recorded):
    band, code = recorded["band"], recorded["cp_code"]
    run = slow.lock_run(band, code, slow.locked_vctrl(band), 2e-9, 48)
    assert run.vctrl[1] > run.vctrl[0]
    assert abs(run.offsets[-1]) < abs(run.offsets[0]) / 4


# tile

def test_tile_curve_passes_its_points_and_rises(slow, recorded):
    for tile_range, points in slow.tile_points.items():
        curve = slow.tile_curve(tile_range)
        for code, hz, slope in points:
            assert slow.tile_free_hz(tile_range, code) == approx(hz)
            if slope is not None:
                assert curve.derivative()(code) == approx(slope)
        assert np.all(np.diff([slow.tile_free_hz(tile_range, code) for code in range(256)]) > 0)
    figures = recorded["tile"]["5_3"]
    assert slow.tile_free_hz(figures["range"], figures["free_code"]) == approx(
        576e6 + 0.3 * figures["step"])


def test_tile_curve_refuses_a_falling_point(slow):
    broken = copy.deepcopy(slow)
    broken.tile_points[2] = sorted(broken.tile_points[2] + [(200, 500e6, None)])
    with pytest.raises(ValueError, match="monotonic"):
        broken.tile_curve(2)


def test_locked_tile_runs_on_the_target(slow, recorded):
    figures = recorded["tile"]["5_3"]
    half = (figures["codes_locking"] - 1) // 2
    centre = figures["centre_code"]
    for code in (centre, centre - half, centre + half):
        assert slow.tile_hz(figures["range"], code, True, 0) == (576e6, FIVE_THIRDS)
    assert slow.tile_hz(2, centre, False, 0) == (slow.tile_free_hz(2, centre), None)


@pytest.mark.parametrize("centre, expected", [(581e6, 580e6), (571e6, 572e6)])
def test_beating_tile_runs_at_the_adler_average(slow, centre, expected):
    # detuning 5 MHz and half-width 3 MHz give a 4 MHz beat
    tile = copy.deepcopy(slow)
    tile.ratios[FIVE_THIRDS].width = 6e6
    tile.ratios[FIVE_THIRDS].shift = centre - tile.tile_free_hz(2, 140)
    assert tile.tile_hz(2, 140, True, 0) == (approx(expected), None)


def test_other_injection_strength_is_refused(slow):
    with pytest.raises(ValueError, match="inj_str"):
        slow.tile_hz(2, 123, True, 1)
    assert slow.tile_hz(2, 123, False, 1)[1] is None


# expected values

def test_expected_band_is_the_signoff_band(slow, recorded):
    band, counts = slow.expected_band()
    assert band == recorded["band"]

    # the model bench's own search visited 16, 8, 4, 6, 5, 5 and 6
    assert [entry[0] for entry in counts] == [16, 8, 4, 6, 5, 5, 6]
    for visited, count in counts:
        measured = recorded["bands"][str(visited)]
        assert count == sequence.count(measured / 20, sequence.BAND_TARGET)

    # the straight tuning line counts the bench's tap difference
    code, (low, high) = slow.expected_gain(band)
    assert (code, high - low) == (recorded["cp_code"], recorded["gain_difference"])


def test_plant_takes_a_table_of_32_bands():
    wide = plant.Plant.from_file(CORNER_32)
    assert (wide.band_hz(31) / wide.band_hz(0)) ** (1 / 31) == approx(0.97, rel=1e-4)

    # the table is rounded to 0.1 MHz, which the fit reads as a slight shortfall
    for band in range(31):
        assert wide.band_hz(band + 1) / wide.band_hz(band) == approx(0.97, rel=2e-4)
    for band, measured in wide.measured_bands.items():
        assert wide.vco_hz(band, wide.taps[1]) == approx(measured, rel=1e-4)
    band, counts = wide.expected_band()
    assert band == 16
    assert counts == [(16, 514), (24, 402), (20, 455), (18, 483), (17, 498), (16, 514), (17, 498)]
    with pytest.raises(ValueError, match="band runs from 0 to 31"):
        wide.tuning(32)


def test_expected_calibration_near_the_signoff_codes(slow, recorded):
    # The plant's curve runs 0.3 step above the target at the free code with the slope
    # measured there, so every range sits about one code below the measured one.
    figures = recorded["tile"]["5_3"]
    result = slow.expected_calibration(FIVE_THIRDS)
    assert (result.range, result.cal_fail) == (figures["range"], False)
    assert abs(result.centre_code - figures["centre_code"]) <= 1
    assert abs(result.width - figures["codes_locking"]) <= 1
    for key in ("4_3", "3_2", "2"):
        result = slow.expected_calibration(key)
        assert result.range == recorded["tile"][key]["range"]
        assert abs(result.centre_code - recorded["tile"][key]["centre_code"]) <= 1


# special cases

# halfway in frequency, the counts 519 and 504 keep the faster band
@pytest.mark.parametrize("position, band", [(7, 7), (9, 9), (7.5, 7), (15, 15), (17, 17),
                                            (16.5, 16), (0, 0), (31, 31), (-0.5, 0), (31.5, 31)])
def test_target_at_band(high_gain, position, band):
    moved = plant.target_at_band(high_gain, position)
    below = math.floor(position)
    if position == below:
        assert moved.band_hz(below) == approx(960e6)
    else:
        assert moved.band_hz(below) + moved.band_hz(below + 1) == approx(1920e6)
    assert moved.expected_band()[0] == band
    assert moved.gain(band) == approx(high_gain.kvco * moved.band_hz(band) / high_gain.kvco_hz)

    # 350 MHz/V gives tap differences of 198 to 203, inside code 1's span of 189 to 211
    assert moved.expected_gain(band)[0] == 1


# code 2 runs from a difference of 169 to 188 by the GAIN rule
@pytest.mark.parametrize("difference, code", [(169, 2), (168, 3), (188, 2), (189, 1)])
def test_tap_difference_on_a_code_boundary(slow, recorded, difference, code):
    moved = plant.set_tap_difference(slow, difference)
    band = recorded["band"]
    assert moved.expected_band()[0] == band
    low, high = moved.tap_counts(band)
    assert high - low == difference
    assert moved.expected_gain(band)[0] == code

    # both taps a fiftieth of a count above a whole count, the curve moved under one count
    per_hz = sequence.GAIN_CYCLES / 48e6
    for tap, count in zip((moved.taps[0], moved.taps[2]), (low, high)):
        assert moved.feedback_hz(band, tap) * per_hz - count == approx(0.02, abs=1e-6)
    assert moved.band_hz(band) == approx(slow.band_hz(band), rel=5e-4)


def test_tap_difference_beyond_the_ring_is_refused(slow):
    with pytest.raises(ValueError, match="stops above"):
        plant.set_tap_difference(slow, 5000)


@pytest.mark.parametrize("position", [-1, 32, 7.25])
def test_target_at_band_refuses_a_position_off_the_array(high_gain, position):
    with pytest.raises(ValueError, match="position"):
        plant.target_at_band(high_gain, position)


def test_straddled_target_stores_the_code_that_locks(slow):
    moved = plant.straddle_target(slow)
    assert moved.tile_free_hz(2, 130) == approx(573.1e6)
    assert moved.tile_free_hz(2, 131) == approx(576.1e6)
    assert not moved.count_locks(FIVE_THIRDS, 2, 130)
    result = moved.expected_calibration(FIVE_THIRDS)
    assert (result.free_code, result.centre_code, result.width) == (131, 131, 1)


def test_single_odd_code_is_found_after_the_even_search(slow):
    for ratio in (FIVE_THIRDS, Fraction(3, 2)):
        result = plant.single_odd_code(slow, ratio).expected_calibration(ratio)
        assert result.free_code % 2 == 0
        assert (result.centre_code, result.width) == (result.free_code + 1, 1)
        assert all(code % 2 == 0 for code in result.tested[:33])
        assert result.tested[33] == result.free_code + 1


@pytest.mark.parametrize("ratio, side, code", [(3, "below", 0), (0, "above", 255)])
def test_target_outside_span_fails_calibration(slow, ratio, side, code):
    moved = plant.target_outside_span(slow, ratio, side)
    goal = plant.target_hz(ratio)
    for tile_range in range(4):
        ends = (moved.tile_free_hz(tile_range, 0), moved.tile_free_hz(tile_range, 255))
        assert goal < ends[0] if side == "below" else goal > ends[1]
    result = moved.expected_calibration(ratio)
    assert (result.free_code, result.centre_code, result.cal_fail) == (code, None, True)


def test_no_locking_code_fails_calibration(slow):
    moved = plant.no_locking_code(slow, FIVE_THIRDS)
    assert not any(moved.count_locks(FIVE_THIRDS, 2, code) for code in range(256))
    result = moved.expected_calibration(FIVE_THIRDS)
    assert result.cal_fail and result.centre_code is None


def test_dead_tile_runs_at_zero(slow):
    dead = plant.dead_tile(slow)
    assert dead.tile_hz(2, 123, True, 0) == (0.0, None)
    assert dead.expected_calibration(FIVE_THIRDS).cal_fail
    assert not slow.dead


# band outcomes with one edge more

def test_band_outcomes_inside_a_band_give_one_band(slow):
    assert slow.band_outcomes() == {slow.expected_band()[0]}


def test_band_searches_take_each_count_either_way(slow):
    searches = slow.band_searches()
    band, counts = slow.expected_band()
    assert (band, tuple(counts)) in searches

    # band 6 counts 512.75: a 513 turns the search to band 7, and a later 512 ends it early
    assert (6, ((16, 337), (8, 465), (4, 553), (6, 513), (7, 496), (6, 512))) in searches
    for found, counted in searches:
        assert found == sequence.replay_band_search(list(counted))
        for visited, count in counted:
            floor = slow.count(slow.feedback_hz(visited, slow.taps[1]), sequence.BAND_TARGET)
            assert count - floor in (0, 1)


def test_band_outcomes_halfway_give_both_bands(slow):
    halfway = plant.target_at_band(slow, 13.5)
    assert halfway.band_outcomes() == {13, 14}
    assert halfway.expected_band()[0] in {13, 14}


def test_band_outcomes_one_step_away_give_that_band(slow):
    for position in (15, 17):
        assert plant.target_at_band(slow, position).band_outcomes() == {position}


# DAC gate

# the slow corner's cold start opens the settling switch 219.5 us after reset
CAL_START = 219.5e-6


def cold_plant(slow, closed):
    cold = copy.deepcopy(slow)
    cold.gate = plant.DacGate(start=0.0, closed=closed)
    return cold


def test_gate_without_the_switch_is_far_off_when_cal_starts(slow):
    cold = cold_plant(slow, closed=False)
    cold.gate.advance(CAL_START)
    assert cold.gate.level == approx(1 - math.exp(-219.5 / 160))

    # code 128 of range 3 runs 25.4% slow, some 195 codes at the local step
    settled = slow.tile_free_hz(3, 128)
    assert cold.tile_free_hz(3, 128) == approx(0.746369 * settled, rel=1e-6)
    step = float(slow.tile_curve(3).derivative()(128))
    assert (settled - cold.tile_free_hz(3, 128)) / step == approx(194.92, rel=1e-4)


def test_gate_without_the_switch_fails_calibration(slow):
    cold = cold_plant(slow, closed=False)
    cold.gate.advance(CAL_START)
    for ratio in plant.RATIOS[:3]:
        assert cold.expected_calibration(ratio).cal_fail
    assert not slow.expected_calibration(plant.RATIOS[0]).cal_fail
    wanted = slow.expected_calibration(plant.RATIOS[3])
    moved = cold.expected_calibration(plant.RATIOS[3])
    assert (moved.centre_code, moved.range) != (wanted.centre_code, wanted.range)


def test_gate_with_the_switch_settles_before_cal(slow):
    cold = cold_plant(slow, closed=True)
    assert cold.gate.advance(5e-6) == approx(1 - math.exp(-5))
    cold.gate.advance(CAL_START, closed=False)
    assert cold.gate.level == approx(1.0, rel=0, abs=1e-15)
    assert cold.tile_free_hz(3, 128) == approx(slow.tile_free_hz(3, 128))
    assert cold.settled().gate is None
    for ratio in plant.RATIOS:
        assert cold.expected_calibration(ratio) == slow.expected_calibration(ratio)


def test_gate_takes_the_time_constant_of_each_switch_position():
    gate = plant.DacGate(start=0.0)
    assert gate.advance(2e-6, closed=False) == approx(1 - math.exp(-2))
    assert gate.advance(162e-6, closed=True) == approx(1 - math.exp(-2 - 1))
    assert gate.advance(163e-6) == approx(1 - math.exp(-2 - 1 - 1))

    # a gate that starts above its value falls to it
    high = plant.DacGate(start=2.0, closed=False)
    assert high.advance(80e-6) == approx(1 + math.exp(-0.5))
    assert high.at(80e-6 + 160e-6) == approx(1 + math.exp(-1.5))


def test_units_off_stop_the_tile(slow):
    cold = cold_plant(slow, closed=False)
    assert cold.tile_hz(2, 123, True, slow.inj_str) == (0.0, None)


@pytest.mark.parametrize("arguments", [{"start": -0.1}, {"start": math.nan}, {"start": "cold"},
                                       {"switch_tau": 0.0}, {"filter_tau": -160e-6},
                                       {"filter_tau": math.inf}])
def test_gate_refuses_garbled_figures(arguments):
    with pytest.raises(ValueError):
        plant.DacGate(**arguments)


@pytest.mark.parametrize("time", [9e-6, math.nan])
def test_gate_refuses_a_time_before_its_last_change(time):
    gate = plant.DacGate()
    gate.advance(10e-6)
    with pytest.raises(ValueError):
        gate.at(time)
    with pytest.raises(ValueError):
        gate.advance(time)
