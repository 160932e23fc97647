"""Loop margins across the temperature range"""

import importlib.util
import math
from pathlib import Path

import pytest

from elmwood import blocks
from elmwood.model import loop as loop_model

ROOT = Path(__file__).resolve().parent.parent
loader = importlib.util.spec_from_file_location("pll_bench", ROOT / "benches" / "pll.py")
pll = importlib.util.module_from_spec(loader)
loader.loader.exec_module(pll)

WINDOW = (0.6, 0.85, 1.1)

# the corner's tuning curve through the taps: 300 MHz/V, 960 MHz at 0.8167 V
SETTING = dict(band=10, cp_code=5, taps=[0.69, 0.85, 1.0], vctrl=0.8167,
               frequencies={10: 970e6, 11: 940e6},
               curve=[(0.69, 922e6), (0.85, 970e6), (1.0, 1015e6)])

# The zero and the second pole lie decades from the crossover, where the open loop is
# Icp R Kvco / (N s): the crossover is Icp R Kvco / (2 pi N), the margin 90 deg less the lag.
WIDE_C1 = 1e-6
WIDE_C2 = 1e-18
FILTER = (8.8e3, 65e-12, 2.6e-12)
OTHER = {-40: 125, 125: -40}


def line(slope, locked, voltages=WINDOW):
    """Straight tuning curve through 960 MHz at `locked`, at the window ends and middle tap."""
    return [(voltage, 960e6 + slope * (voltage - locked)) for voltage in voltages]


def ideal(icp, r, kvco):
    """Crossover and margin of the wide filter, less the lag of half a reference period."""
    crossover = icp * r * kvco / (2 * math.pi * blocks.DIVIDE)
    return crossover, 90 - 180 * crossover / blocks.REF_HZ


def model(icp, r, c1, c2, kvco):
    return loop_model.loop_margins(icp, r, c1, c2, kvco, n=20, f_ref=48e6)


class Quiet:
    vdd = 1.8

    def __init__(self, temp=27):
        self.temp = temp
        self.said = []
        self.simulated = {"vco": 0.0}

    def say(self, text):
        self.said.append(text)


class Blocks:
    """pump_currents and filter_values by temperature, with what each was asked"""

    def __init__(self, pumps, filters):
        self.pumps = pumps
        self.filters = filters
        self.pump_asked = []
        self.filter_asked = []

    def pump_currents(self, bench, cp_code, vctrl, temp=None):
        self.pump_asked.append((cp_code, vctrl, temp))
        return self.pumps[temp]

    def filter_values(self, bench, temp=None):
        self.filter_asked.append(temp)
        return self.filters[temp]

    def install(self, monkeypatch):
        monkeypatch.setattr(blocks, "pump_currents", self.pump_currents)
        monkeypatch.setattr(blocks, "filter_values", self.filter_values)
        return self


class Rings:
    """ring_frequencies from a tuning line per temperature, with the runs asked"""

    def __init__(self, lines):
        self.lines = lines
        self.asked = []

    def __call__(self, bench, name, points, expected=None, temp=None):
        self.asked.append((temp, [vctrl for _, vctrl in points]))
        slope, offset = self.lines[temp]
        return [offset + slope * vctrl for _, vctrl in points]


def printed(capsys):
    return {name: float(value) for name, value in
            (text.split(" = ") for text in capsys.readouterr().out.splitlines() if " = " in text)}


def end_figures(values, name):
    return {key: value for key, value in values.items() if f"_{name}_" in key}


# margins at each end

def test_each_end_follows_the_loop_model(monkeypatch, capsys):
    print("unequal pumps, filters and slopes at the two ends against the loop model")
    stand_in = Blocks({-40: (58e-6, 62e-6), 125: (94e-6, 86e-6)},
                      {-40: (8.0e3, 60e-12, 2.4e-12), 125: (9.6e3, 70e-12, 2.8e-12)}
                      ).install(monkeypatch)
    curves = {-40: line(250e6, 0.72), 125: line(380e6, 0.95)}
    pll.margins_after_temperature(Quiet(), SETTING, curves)
    values = printed(capsys)

    assert stand_in.pump_asked == [(5, pytest.approx(0.72, abs=1e-9), -40),
                                   (5, pytest.approx(0.95, abs=1e-9), 125)]
    assert stand_in.filter_asked == [-40, 125]
    cold = model(60e-6, 8.0e3, 60e-12, 2.4e-12, 250e6)
    hot = model(90e-6, 9.6e3, 70e-12, 2.8e-12, 380e6)
    for name, (bandwidth, margin), kvco, icp, r in (("m40c", cold, 250, 60, 8.0),
                                                   ("125c", hot, 380, 90, 9.6)):
        assert values[f"kvco_local_{name}_mhz_per_v"] == pytest.approx(kvco, rel=1e-5)
        assert values[f"icp_{name}_ua"] == pytest.approx(icp, rel=1e-5)
        assert values[f"filter_r_{name}_kohm"] == pytest.approx(r, rel=1e-5)
        assert values[f"bandwidth_{name}_mhz"] == pytest.approx(bandwidth / 1e6, rel=1e-5)
        assert values[f"phase_margin_{name}_deg"] == pytest.approx(margin, abs=1e-4)
    assert "phase_margin_deg" not in values and "bandwidth_mhz" not in values


def test_bandwidth_follows_the_pump_current(monkeypatch, capsys):
    print("a filter with its zero far below the crossover: bandwidth Icp R Kvco / (2 pi N)")
    Blocks({-40: (58e-6, 62e-6), 125: (118e-6, 122e-6)},
           {-40: (10e3, WIDE_C1, WIDE_C2), 125: (12e3, WIDE_C1, WIDE_C2)}).install(monkeypatch)
    pll.margins_after_temperature(Quiet(), SETTING,
                                  {-40: line(250e6, 0.8), 125: line(400e6, 0.9)})
    values = printed(capsys)

    # 60 uA x 10 kohm x 250 MHz/V / (2 pi 20) = 1.194 MHz, 85.52 deg
    # 120 uA x 12 kohm x 400 MHz/V / (2 pi 20) = 4.584 MHz, 72.81 deg
    cold, hot = ideal(60e-6, 10e3, 250e6), ideal(120e-6, 12e3, 400e6)
    assert cold[0] == pytest.approx(1.194e6, rel=1e-3)
    assert hot[0] == pytest.approx(4.584e6, rel=1e-3)
    assert values["bandwidth_m40c_mhz"] == pytest.approx(cold[0] / 1e6, rel=1e-4)
    assert values["bandwidth_125c_mhz"] == pytest.approx(hot[0] / 1e6, rel=1e-4)
    assert values["bandwidth_125c_mhz"] / values["bandwidth_m40c_mhz"] == pytest.approx(
        3.84, rel=1e-4)
    assert values["phase_margin_m40c_deg"] == pytest.approx(cold[1], abs=0.01)
    assert values["phase_margin_125c_deg"] == pytest.approx(hot[1], abs=0.01)


def test_kvco_comes_from_the_window_points(monkeypatch, capsys):
    print("a bent curve and a refined point off the parabola through the window points")
    Blocks({-40: (60e-6, 60e-6)}, {-40: FILTER}).install(monkeypatch)
    # The parabola through 900, 990 and 1060 MHz at 0.60, 0.85 and 1.10 V has the slope
    # 320 - 320 (v - 0.85) MHz/V, 368 MHz/V at 0.70 V, where the refined point puts 960 MHz.
    curve = [(0.6, 900e6), (0.85, 990e6), (1.1, 1060e6), (0.7, 960e6)]
    pll.margins_after_temperature(Quiet(125), SETTING, {-40: curve, 125: SETTING["curve"]})
    values = printed(capsys)
    assert values["kvco_local_m40c_mhz_per_v"] == pytest.approx(368, rel=1e-6)
    bandwidth, margin = model(60e-6, *FILTER, 368e6)
    assert values["bandwidth_m40c_mhz"] == pytest.approx(bandwidth / 1e6, rel=1e-5)
    assert values["phase_margin_m40c_deg"] == pytest.approx(margin, abs=1e-4)


# worst of the two ends

LOW = (30e-6, 200e6)
GOOD = (60e-6, 300e6)
FAST = (120e-6, 300e6)


@pytest.mark.parametrize("cold, hot, lowest, narrowest", [
    (LOW, GOOD, "m40c", "m40c"),
    (GOOD, LOW, "125c", "125c"),
    (FAST, GOOD, "m40c", "125c"),
    (GOOD, FAST, "125c", "m40c"),
])
def test_worst_of_the_ends_in_either_order(monkeypatch, capsys, cold, hot, lowest, narrowest):
    print(f"cold {cold[0] * 1e6:.0f} uA at {cold[1] / 1e6:.0f} MHz/V, "
          f"hot {hot[0] * 1e6:.0f} uA at {hot[1] / 1e6:.0f} MHz/V")
    Blocks({-40: (cold[0], cold[0]), 125: (hot[0], hot[0])},
           {-40: FILTER, 125: FILTER}).install(monkeypatch)
    pll.margins_after_temperature(Quiet(), SETTING,
                                  {-40: line(cold[1], 0.8), 125: line(hot[1], 0.9)})
    values = printed(capsys)

    # 30 uA at 200 MHz/V: 0.47 MHz, 53.9 deg; 60 uA at 300: 1.23 MHz, 63.0 deg;
    # 120 uA at 300: 2.32 MHz, 56.6 deg
    widest = "125c" if narrowest == "m40c" else "m40c"
    highest = "125c" if lowest == "m40c" else "m40c"
    assert values[f"phase_margin_{highest}_deg"] - values[f"phase_margin_{lowest}_deg"] > 5
    assert values[f"bandwidth_{widest}_mhz"] > 1.5 * values[f"bandwidth_{narrowest}_mhz"]
    assert values["phase_margin_temp_deg"] == values[f"phase_margin_{lowest}_deg"]
    assert values["bandwidth_temp_min_mhz"] == values[f"bandwidth_{narrowest}_mhz"]
    assert values["bandwidth_temp_max_mhz"] == values[f"bandwidth_{widest}_mhz"]
    expected = {name: model(icp, *FILTER, kvco) for name, (icp, kvco) in
                (("m40c", cold), ("125c", hot))}
    assert values["phase_margin_temp_deg"] == pytest.approx(expected[lowest][1], abs=1e-4)
    assert values["bandwidth_temp_min_mhz"] == pytest.approx(expected[narrowest][0] / 1e6,
                                                             rel=1e-5)
    assert values["bandwidth_temp_max_mhz"] == pytest.approx(expected[widest][0] / 1e6,
                                                             rel=1e-5)


# ends without a figure

@pytest.mark.parametrize("outside", [-40, 125])
def test_an_end_outside_the_curve_prints_nothing_for_it(monkeypatch, capsys, outside):
    print(f"960 MHz beyond the measured span at {outside} C")
    stand_in = Blocks({-40: (60e-6, 60e-6), 125: (60e-6, 60e-6)},
                      {-40: FILTER, 125: FILTER}).install(monkeypatch)
    # 800 to 950 MHz over the window: 960 MHz would need 1.133 V
    curves = {-40: line(300e6, 0.8), 125: line(300e6, 0.9)}
    curves[outside] = [(voltage, 800e6 + 300e6 * (voltage - 0.6)) for voltage in WINDOW]
    bench = Quiet()
    pll.margins_after_temperature(bench, SETTING, curves)
    values = printed(capsys)

    gone, kept = pll.TEMPERATURE_NAMES[outside], pll.TEMPERATURE_NAMES[OTHER[outside]]
    assert not end_figures(values, gone)
    assert len(end_figures(values, kept)) == 5
    assert [temp for _, _, temp in stand_in.pump_asked] == [OTHER[outside]]
    assert stand_in.filter_asked == [OTHER[outside]]
    said = [text for text in bench.said if f"at {outside} C" in text]
    assert len(said) == 1 and "outside its measured span" in said[0] and "1.1333 V" in said[0]
    assert values["phase_margin_temp_deg"] == values[f"phase_margin_{kept}_deg"]
    assert values["bandwidth_temp_min_mhz"] == values[f"bandwidth_{kept}_mhz"]
    assert values["bandwidth_temp_max_mhz"] == values[f"bandwidth_{kept}_mhz"]


BELOW = [(voltage, 800e6 + 300e6 * (voltage - 0.6)) for voltage in WINDOW]
ABOVE = [(voltage, 1000e6 + 300e6 * (voltage - 0.6)) for voltage in WINDOW]


@pytest.mark.parametrize("temp, curves", [
    (27, {-40: ABOVE, 125: BELOW}),
    (125, {-40: ABOVE, 125: line(300e6, 0.9)}),
    (-40, {-40: line(300e6, 0.8), 125: BELOW}),
])
def test_no_end_that_locks_prints_no_worst_figure(monkeypatch, capsys, temp, curves):
    print(f"bench at {temp} C with no other end that reaches 960 MHz")
    stand_in = Blocks({}, {}).install(monkeypatch)
    bench = Quiet(temp)
    pll.margins_after_temperature(bench, SETTING, curves)
    assert printed(capsys) == {}
    assert stand_in.pump_asked == [] and stand_in.filter_asked == []
    assert "no other end of the temperature range locks" in bench.said[-1]


@pytest.mark.parametrize("temp", [-40, 125])
def test_the_bench_temperature_is_left_out(monkeypatch, capsys, temp):
    print(f"bench at {temp} C: only the other end is judged")
    other = OTHER[temp]
    stand_in = Blocks({other: (60e-6, 60e-6)}, {other: FILTER}).install(monkeypatch)
    pll.margins_after_temperature(Quiet(temp), SETTING,
                                  {-40: line(300e6, 0.8), 125: line(300e6, 0.9)})
    values = printed(capsys)
    assert not end_figures(values, pll.TEMPERATURE_NAMES[temp])
    assert stand_in.filter_asked == [other]
    bandwidth, margin = model(60e-6, *FILTER, 300e6)
    assert values["phase_margin_temp_deg"] == pytest.approx(margin, abs=1e-4)
    assert values["bandwidth_temp_min_mhz"] == pytest.approx(bandwidth / 1e6, rel=1e-5)


# missing and garbled inputs

@pytest.mark.parametrize("missing", WINDOW)
def test_a_curve_without_a_window_point_fails(monkeypatch, missing):
    print(f"the cold curve lacks its point at {missing} V")
    Blocks({-40: (60e-6, 60e-6), 125: (60e-6, 60e-6)},
           {-40: FILTER, 125: FILTER}).install(monkeypatch)
    # a refined point at 0.62 V keeps three points and 960 MHz inside the span
    curve = [point for point in line(300e6, 0.8) + line(300e6, 0.8, [0.62])
             if point[0] != missing]
    with pytest.raises(RuntimeError, match="lacks the window ends and the middle tap"):
        pll.margins_after_temperature(Quiet(), SETTING, {-40: curve, 125: line(300e6, 0.9)})


@pytest.mark.parametrize("pump, filter_values", [
    ((math.nan, 60e-6), FILTER),
    ((60e-6, math.nan), FILTER),
    ((None, 60e-6), FILTER),
    ((0.0, 0.0), FILTER),
    ((60e-6, 60e-6), (math.nan, 65e-12, 2.6e-12)),
    ((60e-6, 60e-6), (8.8e3, None, 2.6e-12)),
])
def test_a_garbled_pump_or_filter_value_fails(monkeypatch, capsys, pump, filter_values):
    print(f"pump {pump}, filter {filter_values} at 125 C")
    Blocks({-40: (60e-6, 60e-6), 125: pump},
           {-40: FILTER, 125: filter_values}).install(monkeypatch)
    with pytest.raises((ValueError, TypeError)):
        pll.margins_after_temperature(Quiet(), SETTING,
                                      {-40: line(300e6, 0.8), 125: line(300e6, 0.9)})
    values = printed(capsys)
    assert not end_figures(values, "125c") and "phase_margin_temp_deg" not in values


@pytest.mark.parametrize("point", [(0.85, math.nan), (0.85, None), (math.nan, 990e6), None,
                                   (0.85,), (0.85, "990e6")])
def test_a_garbled_curve_point_fails(monkeypatch, point):
    print(f"cold curve point {point}")
    Blocks({-40: (60e-6, 60e-6), 125: (60e-6, 60e-6)},
           {-40: FILTER, 125: FILTER}).install(monkeypatch)
    curve = [(0.6, 900e6), point, (1.1, 1060e6)]
    with pytest.raises(ValueError):
        pll.margins_after_temperature(Quiet(), SETTING, {-40: curve, 125: line(300e6, 0.9)})


# control voltage at the bench's own temperature

# cold 960 MHz at 0.68 V, hot at 1.00 V, both 300 MHz/V
LINES = {-40: (300e6, 756e6), 125: (300e6, 660e6)}


@pytest.mark.parametrize("temp", [-40, 125])
def test_own_end_takes_the_tuning_curve(monkeypatch, capsys, temp):
    print(f"bench at {temp} C: rings run at the other end only")
    rings = Rings(LINES)
    monkeypatch.setattr(blocks, "ring_frequencies", rings)
    bench = Quiet(temp)
    curves = pll.vctrl_over_temperature(bench, dict(SETTING))
    values = printed(capsys)
    other = OTHER[temp]

    assert {run_temp for run_temp, _ in rings.asked} == {other}
    assert rings.asked[0] == (other, list(WINDOW))
    assert curves[temp] == SETTING["curve"]
    slope, offset = LINES[other]
    assert curves[other][:3] == [(voltage, offset + slope * voltage) for voltage in WINDOW]
    assert len(curves[other]) == len(rings.asked) + 2
    assert any("the bench's own temperature" in text and f"{temp} C" in text
               for text in bench.said)

    # 960 MHz on the taps' curve lies 38 MHz above 922 MHz at 300 MHz/V
    own = pll.TEMPERATURE_NAMES[temp]
    assert values[f"vctrl_{own}_v"] == pytest.approx(0.69 + 38 / 300, abs=1e-6)
    locked = {-40: 0.68, 125: 1.0}[other]
    assert values[f"vctrl_{pll.TEMPERATURE_NAMES[other]}_v"] == pytest.approx(locked, abs=1e-6)
    assert values["band_step_pct"] == pytest.approx(100 * (970 / 940 - 1), rel=1e-6)


def test_both_ends_run_at_room_temperature(monkeypatch):
    print("bench at 27 C: rings run at both ends and their curves come back")
    rings = Rings(LINES)
    monkeypatch.setattr(blocks, "ring_frequencies", rings)
    curves = pll.vctrl_over_temperature(Quiet(), dict(SETTING))
    assert sorted(curves) == [-40, 125]
    assert [temp for temp, _ in rings.asked] == [-40, -40, 125, 125]
    for temp, (slope, offset) in LINES.items():
        assert [voltage for voltage, _ in curves[temp]][:3] == list(WINDOW)
        assert all(frequency == pytest.approx(offset + slope * voltage)
                   for voltage, frequency in curves[temp])
        refined = [vctrls for run_temp, vctrls in rings.asked if run_temp == temp][1]
        assert curves[temp][3][0] == refined[0]


# range bench

def test_range_bench_prints_the_point_and_both_ends(monkeypatch, capsys):
    print("range bench at 27 C: the point's margins, then each end's and the worst")
    rings = Rings(LINES)
    monkeypatch.setattr(blocks, "ring_frequencies", rings)
    monkeypatch.setattr(pll, "pll_setting", lambda bench: dict(SETTING))
    stand_in = Blocks({None: (78e-6, 82e-6), -40: (58e-6, 62e-6), 125: (99e-6, 101e-6)},
                      {None: (9e3, WIDE_C1, WIDE_C2), -40: (10e3, WIDE_C1, WIDE_C2),
                       125: (11e3, WIDE_C1, WIDE_C2)}).install(monkeypatch)
    bench = Quiet()
    pll.run_range(bench)
    values = printed(capsys)

    assert stand_in.pump_asked == [(5, 0.8167, None), (5, pytest.approx(0.68, abs=1e-9), -40),
                                   (5, pytest.approx(1.0, abs=1e-9), 125)]
    assert stand_in.filter_asked == [None, -40, 125]

    # 80 uA x 9 kohm x 300 MHz/V / (2 pi 20) = 1.719 MHz; cold 60 uA, 10 kohm: 1.432 MHz;
    # hot 100 uA, 11 kohm: 2.626 MHz
    point = ideal(80e-6, 9e3, 300e6)
    cold = ideal(60e-6, 10e3, 300e6)
    hot = ideal(100e-6, 11e3, 300e6)
    assert point[0] == pytest.approx(1.719e6, rel=1e-3)
    assert values["icp_ua"] == pytest.approx(80, rel=1e-6)
    assert values["filter_r_kohm"] == pytest.approx(9, rel=1e-6)
    assert values["kvco_local_mhz_per_v"] == pytest.approx(300, rel=1e-6)
    assert values["bandwidth_mhz"] == pytest.approx(point[0] / 1e6, rel=1e-4)
    assert values["phase_margin_deg"] == pytest.approx(point[1], abs=0.01)
    assert values["icp_m40c_ua"] == pytest.approx(60, rel=1e-6)
    assert values["icp_125c_ua"] == pytest.approx(100, rel=1e-6)
    assert values["filter_r_125c_kohm"] == pytest.approx(11, rel=1e-6)
    assert values["bandwidth_m40c_mhz"] == pytest.approx(cold[0] / 1e6, rel=1e-4)
    assert values["bandwidth_125c_mhz"] == pytest.approx(hot[0] / 1e6, rel=1e-4)
    assert values["phase_margin_temp_deg"] == pytest.approx(hot[1], abs=0.01)
    assert values["bandwidth_temp_min_mhz"] == pytest.approx(cold[0] / 1e6, rel=1e-4)
    assert values["bandwidth_temp_max_mhz"] == pytest.approx(hot[0] / 1e6, rel=1e-4)
    assert values["vctrl_m40c_v"] == pytest.approx(0.68, abs=1e-6)
    assert values["band_step_pct"] == pytest.approx(100 * (970 / 940 - 1), rel=1e-6)
    assert [temp for temp, _ in rings.asked] == [-40, -40, 125, 125]
    assert "budget 300 ns" in bench.said[-1] and "over budget" not in bench.said[-1]


def test_range_bench_stops_on_a_garbled_pump_at_the_point(monkeypatch):
    print("range bench: a pump current of nan at the point fails before any ring runs")
    rings = Rings(LINES)
    monkeypatch.setattr(blocks, "ring_frequencies", rings)
    monkeypatch.setattr(pll, "pll_setting", lambda bench: dict(SETTING))
    Blocks({None: (math.nan, 80e-6)}, {None: FILTER}).install(monkeypatch)
    with pytest.raises(ValueError):
        pll.run_range(Quiet())
    assert rings.asked == []


# decks at another temperature

def test_temperature_lines():
    print("no lines at the header's temperature, one .temp line and title words otherwise")
    assert blocks.temperature_lines(None) == ([], "")
    assert blocks.temperature_lines(-40) == ([".temp -40"], " at -40 C")
    assert blocks.temperature_lines(125.0) == ([".temp 125"], " at 125 C")
    assert blocks.temperature_lines(0) == ([".temp 0"], " at 0 C")
    assert blocks.temperature_lines(27.5) == ([".temp 27.5"], " at 27.5 C")


class DeckBench:
    """simulate and simulate_all that keep the decks and answer the pump and filter reads"""

    vdd = 1.8

    def __init__(self):
        self.decks = []

    def preamble(self, title, noise=False):
        return f"* {title}\n.include header.spice\n.include netlist.spice\n"

    def say(self, text):
        print(text)

    def simulate(self, name, deck, may_fail=()):
        self.decks.append((name, deck))
        # 8.8 kohm and 65 pF in series, 2.6 pF across, at 1 MHz and 300 MHz
        impedance = {}
        for frequency in (1e6, 300e6):
            s = 2j * math.pi * frequency
            impedance[frequency] = 1 / (1 / (8.8e3 + 1 / (s * 65e-12)) + s * 2.6e-12)
        return (f"low_real = {impedance[1e6].real:.9e}\nlow_imag = {impedance[1e6].imag:.9e}\n"
                f"high_imag = {impedance[300e6].imag:.9e}\n")

    def simulate_all(self, decks, may_fail=()):
        self.decks += decks
        return [f"pump_a = {60e-6 if 'pump current up' in deck else 62e-6:.6e}\n"
                for _, deck in decks]


@pytest.mark.parametrize("temp, suffix", [(-40, "_-40c"), (125, "_125c")])
def test_pump_and_filter_decks_carry_the_temperature(temp, suffix):
    print(f"pump and filter decks at {temp} C carry .temp after the header include")
    bench = DeckBench()
    assert blocks.pump_currents(bench, 5, 0.8, temp=temp) == (60e-6, 62e-6)
    r, c1, c2 = blocks.filter_values(bench, temp=temp)
    assert r == pytest.approx(8.8e3, rel=0.05) and c1 == pytest.approx(65e-12, rel=0.05)
    assert [name for name, _ in bench.decks] == [f"pump_up{suffix}", f"pump_down{suffix}",
                                                  f"filter{suffix}"]
    for _, deck in bench.decks:
        lines = deck.splitlines()
        assert lines[0].endswith(f" at {temp} C")
        assert lines.count(f".temp {temp}") == 1
        assert lines.index(f".temp {temp}") > lines.index(".include header.spice")
        assert lines.index(f".temp {temp}") > lines.index(".include netlist.spice")


def test_pump_and_filter_decks_keep_the_header_temperature():
    print("pump and filter decks without a temperature have no .temp line")
    bench = DeckBench()
    blocks.pump_currents(bench, 5, 0.8)
    blocks.filter_values(bench)
    assert [name for name, _ in bench.decks] == ["pump_up", "pump_down", "filter"]
    for _, deck in bench.decks:
        lines = deck.splitlines()
        assert " C" not in lines[0]
        assert not any(text.startswith(".temp") for text in lines)
