"""Band bracket, ring runs and the gain bench"""

import importlib.util
import math
from pathlib import Path

import pytest

from elmwood import blocks
from elmwood.model import loop as loop_model
from elmwood.model import sequence

ROOT = Path(__file__).resolve().parent.parent
loader = importlib.util.spec_from_file_location("pll_bench", ROOT / "benches" / "pll.py")
pll = importlib.util.module_from_spec(loader)
loader.loader.exec_module(pll)

# made-up middle-tap table: 4.5% a band, band 5 just under 960 MHz
TABLE = {band: 1300e6 / 1.045**band * 1.0 for band in range(sequence.BANDS)}
TABLE = {band: frequency * 955.7e6 / TABLE[5] for band, frequency in TABLE.items()}


def test_bracket_passes_from_either_side():
    print("bracket from the fast and the slow band")
    blocks.check_bracket({4: TABLE[4], 5: TABLE[5]}, 5)
    blocks.check_bracket({4: TABLE[4], 5: TABLE[5]}, 4)
    blocks.check_bracket({9: 960e6}, 9)
    assert blocks.bracket_neighbour(TABLE, 5) == 4
    assert blocks.bracket_neighbour(TABLE, 4) == 5


def test_bracket_fails_beyond_either_end():
    print("960 MHz beyond the fastest and the slowest band")
    with pytest.raises(RuntimeError, match="band 0, the fastest, runs 930.0 MHz"):
        blocks.check_bracket({0: 930e6, 1: 900e6}, 0)
    with pytest.raises(RuntimeError, match="band 31, the slowest, runs 990.0 MHz"):
        blocks.check_bracket({31: 990e6, 30: 1030e6}, 31)


def test_bracket_fails_with_both_bands_on_one_side():
    print("both bands above, then both below")
    with pytest.raises(RuntimeError, match="band 6 runs 970.0 MHz and band 7 965.0 MHz"):
        blocks.check_bracket({6: 970e6, 7: 965e6}, 6)
    with pytest.raises(RuntimeError, match="band 7 runs 950.0 MHz and band 6 955.0 MHz"):
        blocks.check_bracket({6: 955e6, 7: 950e6}, 7)


@pytest.mark.parametrize("table, band", [
    ({4: 985e6}, 5), ({5: 955e6}, 5), ({5: 965e6}, 5), ({4: None, 5: 955e6}, 5),
    ({4: math.nan, 5: 955e6}, 5), ({4: -985e6, 5: 955e6}, 5), ({4: "985", 5: 955e6}, 5),
])
def test_bracket_refuses_a_missing_or_garbled_band(table, band):
    print(f"table {table}, band {band}")
    with pytest.raises(ValueError):
        blocks.check_bracket(table, band)


class RingTable:
    """ring_frequencies from a band table, with the points it was asked for"""

    def __init__(self, table, tuning=None):
        self.table = table
        self.tuning = tuning
        self.asked = []

    def __call__(self, bench, name, points, expected=None):
        self.asked += points
        if self.tuning:
            return [self.tuning(vctrl) for _, vctrl in points]
        return [self.table[band] for band, _ in points]


class Quiet:
    vdd = 1.8

    def say(self, text):
        pass


def test_search_fails_at_once_when_every_band_is_slow(monkeypatch):
    print("every band under 960 MHz: the search stops after its own counts")
    rings = RingTable({band: 900e6 - 10e6 * band for band in range(sequence.BANDS)})
    monkeypatch.setattr(blocks, "ring_frequencies", rings)
    with pytest.raises(RuntimeError, match="band 0, the fastest, runs 900.0 MHz"):
        blocks.search_band(Quiet(), 0.85)
    assert len(rings.asked) == 6


def test_search_measures_the_neighbour_an_exact_count_leaves_out(monkeypatch):
    print("band 4 counts exactly 512: band 5 is measured for the bracket")
    table = dict(TABLE)
    table[4] = 961.5e6
    rings = RingTable(table)
    monkeypatch.setattr(blocks, "ring_frequencies", rings)
    band, frequencies, counts = blocks.search_band(Quiet(), 0.85)
    assert band == 4 and dict(counts)[4] == 512
    assert 5 in frequencies and (5, 0.85) in rings.asked


def test_search_passes_a_bracketed_band(monkeypatch):
    rings = RingTable(TABLE)
    monkeypatch.setattr(blocks, "ring_frequencies", rings)
    band, frequencies, _ = blocks.search_band(Quiet(), 0.85)
    print(f"band {band} of a table that brackets 960 MHz between bands 4 and 5")
    assert band == 5 and {4, 5} <= set(frequencies)
    assert len(rings.asked) == len(set(rings.asked))


def test_tuning_curve_refines_once_when_it_lands_on_960(monkeypatch):
    print("a straight curve: the first refine lands on 960 MHz")
    rings = RingTable(None, tuning=lambda vctrl: 960e6 + 280e6 * (vctrl - 0.86))
    monkeypatch.setattr(blocks, "ring_frequencies", rings)
    vctrl, curve = blocks.tuning_curve(Quiet(), 5, [0.69, 0.85, 1.0], 957.2e6)
    assert vctrl == pytest.approx(0.86, abs=1e-6)
    assert len(curve) == 4


def test_tuning_curve_refines_twice_on_a_bent_curve(monkeypatch):
    print("a bent curve: the second refine is needed")
    def bent(vctrl):
        return 960e6 + 280e6 * (vctrl - 0.86) - 300e6 * (vctrl - 0.86) ** 2

    rings = RingTable(None, tuning=bent)
    monkeypatch.setattr(blocks, "ring_frequencies", rings)
    vctrl, curve = blocks.tuning_curve(Quiet(), 5, [0.69, 0.85, 1.0], bent(0.85))
    assert len(curve) == 5
    assert abs(bent(rings.asked[2][1]) - 960e6) > blocks.REFINE_TOLERANCE
    assert vctrl == pytest.approx(0.86, abs=2e-5)


def test_tuning_curve_fails_before_a_run_outside_the_supply(monkeypatch):
    print("960 MHz far above the band: no run at an extrapolated control voltage")
    rings = RingTable(None, tuning=lambda vctrl: 600e6 + 20e6 * vctrl)
    monkeypatch.setattr(blocks, "ring_frequencies", rings)
    with pytest.raises(RuntimeError, match="960 MHz lies outside band 5"):
        blocks.tuning_curve(Quiet(), 5, [0.69, 0.85, 1.0], 617e6)
    assert len(rings.asked) == 2


def test_ring_span_covers_the_measured_cycles():
    print("ring run length at 960 MHz and at the floor")
    assert blocks.ring_span(960e6) == pytest.approx(10e-9 + 11.5 / (0.85 * 960e6))
    assert blocks.ring_span(500e6) == pytest.approx(10e-9 + 11.5 / (0.85 * 500e6))
    assert blocks.band_estimate({}, 8) == blocks.RING_FLOOR
    assert blocks.band_estimate({8: 900e6}, 10) == pytest.approx(900e6 / blocks.BAND_STEP**2)
    assert blocks.band_estimate({8: 900e6, 4: 1000e6}, 2) == pytest.approx(1000e6)


class FakeBench:
    """simulate_all that answers each deck with a period found from its stop time"""

    vdd = 1.8

    def __init__(self, period):
        self.period = period
        self.decks = []
        self.said = []

    def preamble(self, title, noise=False):
        return f"* {title}"

    def say(self, text):
        self.said.append(text)

    def simulate_all(self, decks, may_fail=()):
        logs = []
        for title, deck in decks:
            self.decks.append((title, deck))
            stop = float(deck.split(".tran ")[1].split()[1])
            if blocks.RING_SKIP + (blocks.RING_PERIODS + 1) * self.period > stop:
                logs.append("Error: measure  period0  trig(TARG) : out of interval\n")
            else:
                logs.append(f"period0 = {blocks.RING_PERIODS * self.period:.6e}\n")
        return logs


def test_ring_runs_again_when_slower_than_expected():
    print("a 700 MHz ring expected at 960 MHz runs again for the whole stop")
    bench = FakeBench(1 / 700e6)
    (frequency,) = blocks.ring_frequencies(bench, "band", [(5, 0.85)], [960e6])
    assert frequency == pytest.approx(700e6, rel=1e-6)
    assert [title for title, _ in bench.decks] == ["band_0", "band_0_long"]
    bench = FakeBench(1 / 960e6)
    (frequency,) = blocks.ring_frequencies(bench, "band", [(5, 0.85)], [960e6])
    assert frequency == pytest.approx(960e6, rel=1e-6) and len(bench.decks) == 1


def test_ring_fails_when_the_long_run_has_no_period():
    print("a ring too slow for the whole stop fails the bench")
    bench = FakeBench(1 / 200e6)
    with pytest.raises(RuntimeError, match="period0"):
        blocks.ring_frequencies(bench, "band", [(5, 0.85)], [960e6])


def test_gain_bench_prints_the_model_margins(monkeypatch, capsys):
    print("gain bench figures against the loop model")
    taps = [0.69, 0.85, 1.0]
    curve = [(0.69, 913e6), (0.85, 957e6), (0.861, 960e6), (1.0, 998e6)]
    setting = dict(taps=taps, curve=curve, vctrl=0.861)
    params = loop_model.LoopParams(f_ref=48e6, n=20, icp_up=73e-6, icp_dn=71e-6, r=8.8e3,
                                   c1=65e-12, c2=2.6e-12, tuning=curve, t_reset=460e-12)
    monkeypatch.setattr(pll, "pll_setting", lambda bench: setting)
    monkeypatch.setattr(pll, "loop_parameters", lambda bench, given: params)
    pll.run_gain(Quiet())
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    gain = pll.local_gain(taps, curve, 0.861)
    bandwidth, margin = loop_model.loop_margins(72e-6, 8.8e3, 65e-12, 2.6e-12, gain, n=20,
                                                f_ref=48e6)
    assert float(printed["phase_margin_deg"]) == pytest.approx(margin, rel=1e-5)
    assert float(printed["bandwidth_mhz"]) == pytest.approx(bandwidth / 1e6, rel=1e-5)
    assert 1 < bandwidth / 1e6 < 2 and margin > 55
