"""Band step and control voltage over temperature"""

import importlib.util
import math
from pathlib import Path

import pytest

from elmwood import blocks

ROOT = Path(__file__).resolve().parent.parent
loader = importlib.util.spec_from_file_location("pll_bench", ROOT / "benches" / "pll.py")
pll = importlib.util.module_from_spec(loader)
loader.loader.exec_module(pll)

# two segments of unequal slope: 300 MHz/V below 0.8 V, 200 MHz/V above
CURVE = [(0.6, 900e6), (0.8, 960e6), (1.1, 1020e6)]


def test_voltage_inside_the_span():
    print("targets between measured points, on either segment")
    assert blocks.voltage_for(CURVE, 960e6) == (pytest.approx(0.8, abs=1e-12), False)
    assert blocks.voltage_for(CURVE, 930e6) == (pytest.approx(0.7, abs=1e-12), False)
    assert blocks.voltage_for(CURVE, 1000e6) == (pytest.approx(1.0, abs=1e-12), False)
    assert blocks.voltage_for(CURVE, 900e6) == (pytest.approx(0.6, abs=1e-12), False)
    assert blocks.voltage_for(CURVE, 1020e6) == (pytest.approx(1.1, abs=1e-12), False)


def test_voltage_ignores_the_order_of_the_points():
    print("the same curve given high voltage first")
    assert blocks.voltage_for(CURVE[::-1], 930e6)[0] == pytest.approx(0.7, abs=1e-12)
    assert blocks.voltage_for([CURVE[1], CURVE[2], CURVE[0]], 1000e6)[0] == pytest.approx(1.0)


def test_voltage_outside_the_span_is_extrapolated_from_the_nearest_two():
    print("targets above and below the span give voltages outside it, never clipped")
    above, outside = blocks.voltage_for(CURVE, 1040e6)
    assert outside and above == pytest.approx(1.2, abs=1e-12)
    below, outside = blocks.voltage_for(CURVE, 870e6)
    assert outside and below == pytest.approx(0.5, abs=1e-12)


def test_voltage_with_a_refined_point():
    print("a fourth point changes only its own segment")
    curve = CURVE + [(0.7, 935e6)]
    assert blocks.voltage_for(curve, 935e6)[0] == pytest.approx(0.7, abs=1e-12)
    assert blocks.voltage_for(curve, 947.5e6)[0] == pytest.approx(0.75, abs=1e-12)
    assert blocks.voltage_for(curve, 1000e6)[0] == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("curve", [
    [(0.6, 960e6), (0.8, 900e6), (1.1, 1020e6)],
    [(0.6, 900e6), (0.8, 960e6), (1.1, 960e6)],
    [(0.6, 1020e6), (0.8, 960e6), (1.1, 900e6)],
])
def test_voltage_refuses_a_curve_that_is_not_monotonic(curve):
    print(f"curve {curve}")
    with pytest.raises(RuntimeError, match="not monotonic"):
        blocks.voltage_for(curve, 950e6)


@pytest.mark.parametrize("curve, goal", [
    ([(0.6, 900e6), (0.8, math.nan), (1.1, 1020e6)], 960e6),
    ([(0.6, 900e6), (0.8, None), (1.1, 1020e6)], 960e6),
    ([(0.6, 900e6), (0.8, "960e6"), (1.1, 1020e6)], 960e6),
    ([(0.6, 900e6), (0.8, -960e6), (1.1, 1020e6)], 960e6),
    ([(0.6, 900e6), (0.8, 0.0), (1.1, 1020e6)], 960e6),
    ([(math.nan, 900e6), (0.8, 960e6)], 930e6),
    ([(0.6, 900e6)], 930e6),
    ([], 930e6),
    (CURVE, math.nan),
    (CURVE, None),
])
def test_voltage_refuses_a_missing_or_garbled_frequency(curve, goal):
    print(f"curve {curve}, goal {goal}")
    with pytest.raises(ValueError):
        blocks.voltage_for(curve, goal)


def test_residual_targets_are_half_a_step_either_side():
    print("a 3% band step moves 960 MHz by 14.4 MHz either way")
    low, centre, high = blocks.residual_targets(0.03)
    assert low == pytest.approx(945.6e6, abs=1)
    assert centre == 960e6
    assert high == pytest.approx(974.4e6, abs=1)


@pytest.mark.parametrize("step", [0, -0.03, 1.2, math.nan, None, "0.03", True])
def test_residual_targets_refuse_a_garbled_step(step):
    print(f"band step {step!r}")
    with pytest.raises(ValueError):
        blocks.residual_targets(step)


def test_band_step_takes_the_larger_neighbour_step():
    print("the faster neighbour's step is larger, then the slower's")
    assert blocks.band_step({9: 1000e6, 10: 970e6, 11: 950e6}, 10) == pytest.approx(
        1000 / 970 - 1, rel=1e-12)
    assert blocks.band_step({9: 990e6, 10: 970e6, 11: 930e6}, 10) == pytest.approx(
        970 / 930 - 1, rel=1e-12)


def test_band_step_with_one_measured_neighbour():
    print("only the neighbour that the search measured counts")
    assert blocks.band_step({2: 965.5e6, 3: 931.8e6, 8: 772.2e6}, 2) == pytest.approx(
        965.5 / 931.8 - 1, rel=1e-12)
    assert blocks.band_step({21: 977.6e6, 22: 954.6e6, 16: 1086.7e6}, 22) == pytest.approx(
        977.6 / 954.6 - 1, rel=1e-12)


def test_band_step_refuses_bands_out_of_order():
    print("a higher band that runs faster")
    with pytest.raises(RuntimeError, match="a higher band must run slower"):
        blocks.band_step({10: 960e6, 11: 975e6}, 10)
    with pytest.raises(RuntimeError, match="a higher band must run slower"):
        blocks.band_step({9: 950e6, 10: 960e6}, 10)


@pytest.mark.parametrize("frequencies, band", [
    ({10: 960e6}, 10),
    ({9: 990e6, 11: 930e6}, 10),
    ({10: 960e6, 11: math.nan}, 10),
    ({10: None, 11: 930e6}, 10),
    ({9: "990e6", 10: 960e6}, 10),
    ({9: -990e6, 10: 960e6}, 10),
])
def test_band_step_refuses_a_missing_or_garbled_band(frequencies, band):
    print(f"bands {frequencies}, band {band}")
    with pytest.raises(ValueError):
        blocks.band_step(frequencies, band)


def test_extremes_in_either_order():
    print("lowest and highest whatever their order")
    values = [0.70, 0.92, 0.64, 0.85]
    assert blocks.window_extremes(values) == (0.64, 0.92)
    assert blocks.window_extremes(values[::-1]) == (0.64, 0.92)
    assert blocks.window_extremes([0.58, 1.12]) == (0.58, 1.12)
    assert blocks.window_extremes([1.12, 0.58]) == (0.58, 1.12)


@pytest.mark.parametrize("values", [[], [0.7, math.nan], [0.7, None], [0.7, "0.8"]])
def test_extremes_refuse_a_missing_or_garbled_voltage(values):
    print(f"voltages {values}")
    with pytest.raises(ValueError):
        blocks.window_extremes(values)


def test_nearest_window_end():
    print("nearest either end, inside or outside the window")
    assert blocks.nearest_window_end([0.62, 0.85, 1.05]) == (0.62, True)
    assert blocks.nearest_window_end([1.05, 0.85, 0.62]) == (0.62, True)
    assert blocks.nearest_window_end([0.70, 1.09]) == (1.09, True)
    assert blocks.nearest_window_end([1.09, 0.70]) == (1.09, True)
    assert blocks.nearest_window_end([0.58, 0.90]) == (0.58, False)
    assert blocks.nearest_window_end([0.63, 1.12]) == (1.12, False)
    with pytest.raises(ValueError):
        blocks.nearest_window_end([0.7, math.nan])


class HeaderBench:
    """simulate_all that keeps the decks and answers each with a 960 MHz period"""

    vdd = 1.8

    def __init__(self):
        self.decks = []

    def preamble(self, title, noise=False):
        return f"* {title}\n.include header.spice\n.include netlist.spice\n"

    def say(self, text):
        print(text)

    def simulate_all(self, decks, may_fail=()):
        self.decks += decks
        return [f"period0 = {blocks.RING_PERIODS / 960e6:.6e}\n" for _ in decks]


def test_ring_deck_sets_its_temperature_after_the_header():
    print("a ring deck at -40 C carries .temp after the header include")
    bench = HeaderBench()
    blocks.ring_frequencies(bench, "cold", [(10, 0.8)], [960e6], temp=-40)
    lines = bench.decks[0][1].splitlines()
    assert "-40 C" in lines[0]
    assert lines.index(".temp -40") > lines.index(".include header.spice")
    bench = HeaderBench()
    blocks.ring_frequencies(bench, "corner", [(10, 0.8)], [960e6])
    assert not any(line.startswith(".temp") for line in bench.decks[0][1].splitlines())


def test_ring_deck_sets_every_band_pin():
    print("band 21 drives all five band pins")
    bench = HeaderBench()
    blocks.ring_frequencies(bench, "band", [(21, 0.8)], [960e6])
    line = next(line for line in bench.decks[0][1].splitlines() if line.startswith("xvco0"))
    assert line.split()[2:7] == ["one", "zero", "one", "zero", "one"]


class Rings:
    """ring_frequencies from a tuning line per temperature, with the points asked at each"""

    def __init__(self, lines):
        self.lines = lines
        self.asked = []

    def __call__(self, bench, name, points, expected=None, temp=None):
        self.asked.append((temp, [vctrl for _, vctrl in points]))
        slope, offset = self.lines[temp]
        return [offset + slope * vctrl for _, vctrl in points]


LINES = {-40: (300e6, 756e6), 125: (300e6, 624e6)}
SETTING = dict(band=10, cp_code=5, taps=[0.69, 0.85, 1.0], vctrl=0.8167,
               frequencies={10: 970e6, 11: 940e6},
               curve=[(0.69, 922e6), (0.85, 970e6), (1.0, 1015e6)])


def test_temperature_part_refines_and_prints_six_values(monkeypatch, capsys):
    print("a cold ring that needs 0.63 to 0.73 V and a hot one that needs 1.07 to 1.17 V")
    # cold: 300 MHz/V through 960 MHz at 0.68 V; hot: 300 MHz/V through 960 MHz at 1.12 V
    rings = Rings(LINES)
    monkeypatch.setattr(blocks, "ring_frequencies", rings)
    pll.vctrl_over_temperature(Quiet(), dict(SETTING, frequencies=dict(SETTING["frequencies"])))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    step = 970 / 940 - 1
    half = 960e6 * step / 2 / 300e6
    assert float(printed["vctrl_m40c_v"]) == pytest.approx(0.68, abs=1e-5)
    assert float(printed["vctrl_m40c_below_v"]) == pytest.approx(0.68 - half, abs=1e-5)
    assert float(printed["vctrl_m40c_above_v"]) == pytest.approx(0.68 + half, abs=1e-5)
    assert float(printed["vctrl_125c_below_v"]) == pytest.approx(1.12 - half, abs=1e-5)
    assert float(printed["vctrl_125c_v"]) == pytest.approx(1.12, abs=1e-5)
    assert float(printed["vctrl_125c_above_v"]) == pytest.approx(1.12 + half, abs=1e-5)
    assert float(printed["vctrl_temp_min_v"]) == pytest.approx(0.68 - half, abs=1e-5)
    assert float(printed["vctrl_temp_max_v"]) == pytest.approx(1.12 + half, abs=1e-5)

    # cold refined at its value nearest 0.60 V; hot not, because that value lies above 1.10 V
    assert rings.asked[0] == (-40, [0.6, 0.85, 1.1])
    assert rings.asked[1][0] == -40 and rings.asked[1][1][0] == pytest.approx(0.68 - half)
    assert rings.asked[2] == (125, [0.6, 0.85, 1.1])
    assert len(rings.asked) == 3


def test_temperature_part_says_where_it_extrapolates(monkeypatch):
    print("a hot ring whose two upper targets lie above the measured span")
    rings = Rings(LINES)
    monkeypatch.setattr(blocks, "ring_frequencies", rings)
    bench = Quiet()
    pll.vctrl_over_temperature(bench, dict(SETTING, frequencies=dict(SETTING["frequencies"])))
    extrapolated = [text for text in bench.said if "extrapolated" in text]
    assert len(extrapolated) == 2 and all("125 C" in text for text in extrapolated)


def test_temperature_part_fails_on_a_garbled_frequency(monkeypatch):
    print("a ring run that returns no frequency fails the bench")
    rings = Rings(LINES)

    def broken(bench, name, points, expected=None, temp=None):
        found = rings(bench, name, points, expected, temp)
        return [math.nan] + found[1:] if temp == 125 else found

    monkeypatch.setattr(blocks, "ring_frequencies", broken)
    with pytest.raises(ValueError, match="no valid frequency"):
        pll.vctrl_over_temperature(Quiet(),
                                   dict(SETTING, frequencies=dict(SETTING["frequencies"])))


class Quiet:
    vdd = 1.8
    temp = 27

    def __init__(self):
        self.said = []
        self.simulated = {"vco": 0.0}

    def say(self, text):
        self.said.append(text)


def test_range_bench_measures_a_neighbour_only_when_none_was(monkeypatch, capsys):
    print("band 10 counted exactly 512: band 11 is measured for the step")
    asked = []
    rings = Rings(LINES)

    def neighbour(bench, name, points, expected=None, temp=None):
        asked.append((temp, points))
        if temp is None:
            return [940e6 for _ in points]
        return rings(bench, name, points, expected, temp)

    monkeypatch.setattr(blocks, "ring_frequencies", neighbour)
    monkeypatch.setattr(blocks, "pump_currents",
                        lambda bench, cp_code, vctrl, temp=None: (60e-6, 60e-6))
    monkeypatch.setattr(blocks, "filter_values",
                        lambda bench, temp=None: (8.8e3, 65e-12, 2.6e-12))
    setting = dict(SETTING, frequencies={10: 960e6, 8: 1020e6})
    monkeypatch.setattr(pll, "pll_setting", lambda bench: setting)
    pll.run_range(Quiet())
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert [entry for entry in asked if entry[0] is None] == [(None, [(11, 0.85)])]
    # a 2.1% step puts the hot 949.8 MHz at 1.086 V, inside the window, so it is refined
    assert [temp for temp, _ in asked] == [None, -40, -40, 125, 125]
    assert float(printed["band_step_pct"]) == pytest.approx(100 * (960 / 940 - 1), rel=1e-6)

    asked.clear()
    setting["frequencies"] = {10: 960e6, 9: 990e6}
    pll.run_range(Quiet())
    assert [entry for entry in asked if entry[0] is None] == []
    assert [temp for temp, _ in asked] == [-40, -40, 125]


@pytest.mark.parametrize("step", [0.02, 0.04, 0.06])
def test_band_estimate_suits_steps_of_two_to_six_percent(step):
    print(f"a band {100 * step:.0f}% a step, eight and one bands slower than a measured one")
    for distance in (1, 8):
        real = 960e6 / (1 + step) ** distance
        estimate = blocks.band_estimate({16: 960e6}, 16 + distance)
        assert blocks.RING_MARGIN * estimate < real
    assert blocks.band_estimate({16: 960e6}, 8) == 960e6


def test_bands_follow_the_band_rule():
    print("the bench's band count is the rule's, on five band pins")
    from elmwood.model import sequence
    assert blocks.BANDS == sequence.BANDS
    assert blocks.BANDS <= 2 ** blocks.BAND_PINS
