"""Block noise arithmetic"""

import math
from pathlib import Path

import numpy as np
import pytest

from elmwood import blocknoise
from elmwood.model import noise


# white and flicker fit

def spectrum(white, flicker):
    frequency = np.logspace(3, 8, 26)
    return frequency, white + flicker / frequency


def test_fit_recovers_white_and_flicker():
    frequency, density = spectrum(2e-22, 3e-16)
    white, flicker = blocknoise.fit_white_flicker(frequency, density)
    assert white == pytest.approx(2e-22, rel=1e-6)
    assert flicker == pytest.approx(3e-16, rel=1e-6)


def test_fit_tells_white_from_flicker():
    frequency, density = spectrum(6e-22, 1e-16)
    white, flicker = blocknoise.fit_white_flicker(frequency, density)
    assert white / flicker == pytest.approx(6e-6, rel=1e-6)


def test_fit_of_pure_white_sets_flicker_to_zero():
    frequency, density = spectrum(1e-21, 0.0)
    white, flicker = blocknoise.fit_white_flicker(frequency, density)
    assert white == pytest.approx(1e-21, rel=1e-9)
    assert flicker == pytest.approx(0.0, abs=1e-30)


def test_fit_rejects_a_rising_spectrum():
    frequency = np.logspace(3, 8, 26)
    with pytest.raises(RuntimeError):
        blocknoise.fit_white_flicker(frequency, 1e-30 * frequency ** 2)


def test_fit_rejects_garbled_input():
    frequency, density = spectrum(1e-21, 1e-16)
    density[4] = np.nan
    with pytest.raises(RuntimeError):
        blocknoise.fit_white_flicker(frequency, density)
    with pytest.raises(RuntimeError):
        blocknoise.fit_white_flicker(frequency[:3], density[:3])
    with pytest.raises(RuntimeError):
        blocknoise.fit_white_flicker(frequency, -np.abs(density))


# edge shifts and ISF

def edge_train(period, count, offset, kicks, shifts):
    edges = offset + period * np.arange(count)
    for kick, shift in zip(kicks, shifts):
        edges[edges > kick] += shift
    return edges


def test_edge_shifts_recover_known_shifts():
    period = 1e-9
    kicks = [4.3e-9, 7.6e-9, 10.9e-9]
    shifts = [3e-12, -5e-12, 0.5e-12]
    rises = edge_train(period, 16, 0.0, kicks, shifts)
    falls = edge_train(period, 16, 0.45e-9, kicks, shifts)
    found, fitted, residual = blocknoise.edge_shifts([rises, falls], kicks, period, 1.5 * period)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert fitted == pytest.approx(period, rel=1e-9)
    assert residual < 1e-16


def test_edge_shifts_find_the_period_from_a_poor_guess():
    kicks = [4.3e-9, 7.6e-9]
    rises = edge_train(1.04e-9, 14, 0.1e-9, kicks, [2e-12, 1e-12])
    found, fitted, _ = blocknoise.edge_shifts([rises], kicks, 0.95e-9, 1.5e-9)
    assert fitted == pytest.approx(1.04e-9, rel=1e-9)
    assert found == pytest.approx([2e-12, 1e-12], abs=1e-16)


def test_edge_shifts_take_up_a_slow_drift():
    period = 1e-9
    kicks = [4.3e-9, 7.6e-9, 10.9e-9]
    shifts = [3e-12, -5e-12, 0.5e-12]
    rises = edge_train(period, 16, 0.0, kicks, shifts)
    falls = edge_train(period, 16, 0.45e-9, kicks, shifts)
    rises += 20e-12 * (rises / 16e-9) ** 2
    falls += 20e-12 * (falls / 16e-9) ** 2
    found, _, residual = blocknoise.edge_shifts([rises, falls], kicks, period, 1.5 * period,
                                                drift=2)
    assert found == pytest.approx(shifts, abs=1e-15)
    assert residual < 1e-15
    plain, _, _ = blocknoise.edge_shifts([rises, falls], kicks, period, 1.5 * period)
    assert np.max(np.abs(plain - shifts)) > 1e-13


def test_edge_shifts_reject_a_missing_edge():
    kicks = [4.3e-9]
    rises = np.delete(edge_train(1e-9, 12, 0.0, kicks, [1e-12]), 8)
    with pytest.raises(RuntimeError):
        blocknoise.edge_shifts([rises], kicks, 1e-9, 1.5e-9)


def test_edge_shifts_need_edges_between_kicks():
    kicks = [4.3e-9, 4.9e-9]
    rises = edge_train(1e-9, 12, 0.0, kicks, [1e-12, 1e-12])
    with pytest.raises(RuntimeError):
        blocknoise.edge_shifts([rises], kicks, 1e-9, 1.5e-9)


def test_late_edges_give_a_negative_isf():
    period, charge = 1e-9, 2e-15
    h = blocknoise.isf([1e-12, -2e-12], period, charge)
    assert h[0] == pytest.approx(-2 * math.pi * 1e-3 / charge)
    assert h[1] == pytest.approx(4 * math.pi * 1e-3 / charge)


def test_kick_phases_follow_the_last_rise():
    rises = np.array([0.0, 1e-9, 2e-9, 3e-9])
    phases = blocknoise.kick_phases(rises, [0.25e-9, 2.9e-9], 1e-9)
    assert phases == pytest.approx([0.25, 0.9])
    with pytest.raises(RuntimeError):
        blocknoise.kick_phases(rises, [-0.5e-9], 1e-9)


# frequency noise of a ring

def test_ring_noise_of_a_flat_isf():
    phases = (np.arange(8) + 0.5) / 8
    h = np.full(8, 1e13)
    white, flicker = blocknoise.ring_frequency_noise(phases, h, phases, np.full(8, 1e-22),
                                                     np.full(8, 4e-16), 6)
    assert white == pytest.approx(6 * 1e26 * 1e-22 / (2 * math.pi) ** 2, rel=1e-9)
    assert flicker == pytest.approx(6 * (1e13 * 2e-8) ** 2 / (2 * math.pi) ** 2, rel=1e-9)


def test_ring_flicker_follows_the_mean_of_the_isf():
    phases = (np.arange(64) + 0.5) / 64
    wave = np.sin(2 * math.pi * phases)
    flat = np.full(64, 1e-16)
    _, symmetric = blocknoise.ring_frequency_noise(phases, 1e13 * wave, phases, flat, flat, 1)
    _, offset = blocknoise.ring_frequency_noise(phases, 1e13 * (wave + 0.5), phases, flat,
                                                flat, 1)
    assert symmetric < 1e-6 * offset
    assert offset == pytest.approx((0.5e13 * 1e-8) ** 2 / (2 * math.pi) ** 2, rel=1e-3)


def test_ring_noise_rejects_negative_noise():
    phases = (np.arange(4) + 0.5) / 4
    with pytest.raises(RuntimeError):
        blocknoise.ring_frequency_noise(phases, np.ones(4), phases, -np.ones(4), np.ones(4), 1)


def test_phase_noise_of_white_frequency_noise():
    assert blocknoise.phase_noise_dbc(2e3, 0.0, 1e6) == pytest.approx(-90.0)


# edge jitter and phase

def test_edge_jitter_known_answer():
    # 1e-22 A^2/Hz over 50 ps on 10 fF slewing 20 V/ns: 0.5 mV, so 25 fs
    sigma = blocknoise.edge_jitter(1e-22, 200e-6, 20e9, 2.0)
    assert sigma == pytest.approx(math.sqrt(1e-22 * 50e-12 / 2) / 10e-15 / 20e9, rel=1e-9)
    assert sigma == pytest.approx(25e-15, rel=1e-9)


def test_edge_jitter_window_shrinks_with_conductance():
    slow = blocknoise.edge_jitter(1e-22, 200e-6, 20e9, 2.0, conductance=1e-6)
    fast = blocknoise.edge_jitter(1e-22, 200e-6, 20e9, 2.0, conductance=1e-3)
    plain = blocknoise.edge_jitter(1e-22, 200e-6, 20e9, 2.0)
    assert fast < slow < plain
    assert fast == pytest.approx(math.sqrt(1e-22 * 5e-12 / 2) / 10e-15 / 20e9, rel=1e-3)


def test_edge_jitter_rejects_missing_values():
    with pytest.raises(RuntimeError):
        blocknoise.edge_jitter(1e-22, 0.0, 20e9, 2.0)
    with pytest.raises(RuntimeError):
        blocknoise.edge_jitter(float("nan"), 1e-4, 20e9, 2.0)
    with pytest.raises(RuntimeError):
        blocknoise.edge_jitter(1e-22, 1e-4, 20e9, None)


def test_phase_from_jitter_known_answer():
    density = blocknoise.phase_from_jitter(1e-12, 1e9)
    assert density == pytest.approx(8 * math.pi ** 2 * 1e9 * 1e-24)

    # the density over 0 to f/2 gives back the phase error per cycle
    assert density * 0.5e9 == pytest.approx((2 * math.pi * 1e9 * 1e-12) ** 2)
    with pytest.raises(RuntimeError):
        blocknoise.phase_from_jitter(-1e-12, 1e9)


def test_worst_edge_in_either_order():
    assert blocknoise.worst_jitter({"rise": 3e-13, "fall": 2e-13}) == ("rise", 3e-13)
    assert blocknoise.worst_jitter({"fall": 2e-13, "rise": 3e-13}) == ("rise", 3e-13)
    assert blocknoise.worst_jitter({"rise": 2e-13, "fall": 3e-13}) == ("fall", 3e-13)
    with pytest.raises(RuntimeError):
        blocknoise.worst_jitter({})


# pump

def test_on_fraction_takes_the_longer_pulse_in_either_order():
    period = 1 / 48e6
    assert blocknoise.on_fraction([449e-12, 461e-12], period) == pytest.approx(461e-12 * 48e6)
    assert blocknoise.on_fraction([461e-12, 449e-12], period) == pytest.approx(461e-12 * 48e6)
    with pytest.raises(RuntimeError):
        blocknoise.on_fraction([461e-12, float("nan")], period)
    with pytest.raises(RuntimeError):
        blocknoise.on_fraction([], period)


def test_pump_average_gates_white_and_flicker():
    result = blocknoise.pump_average((8e-22, 2.7e-16), (1e-26, 1e-24), 0.02)
    assert result["white"] == pytest.approx(0.02 * 8e-22 + 0.98 * 1e-26)
    assert result["flicker"] == pytest.approx(0.02 ** 2 * 2.7e-16 + 0.98 ** 2 * 1e-24)
    with pytest.raises(RuntimeError):
        blocknoise.pump_average((1, 1), (0, 0), 1.5)


# raw files and netlists

RAW = """Title: * test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(ringp)\tvoltage
\t2\ti(vhold0)\tcurrent
Values:
 0\t0.000000e+00
\t1.0
\t-2e-6
 1\t1.000000e-12
\t1.1
\t-3e-6
"""


def test_read_raw(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(RAW)
    vectors = blocknoise.read_raw(path)
    assert vectors["time"] == pytest.approx([0.0, 1e-12])
    assert vectors["ringp"] == pytest.approx([1.0, 1.1])
    assert vectors["i(vhold0)"] == pytest.approx([-2e-6, -3e-6])


def test_read_raw_rejects_a_short_file(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(RAW.rsplit("\t-3e-6", 1)[0])
    with pytest.raises(RuntimeError):
        blocknoise.read_raw(path)
    path.write_text(RAW.replace("\t1.1\n", "\tbad\n"))
    with pytest.raises(RuntimeError):
        blocknoise.read_raw(path)


NETLIST = """
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends inv
.subckt chain a y vdd vss
xone a mid vdd vss inv
xtwo mid y vdd vss inv
xstack side mid tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends chain
"""


def test_signal_path_follows_gates_not_supplies():
    subcircuits = blocknoise._subcircuits([NETLIST])
    top = [line.split() for line in ["xc in out vddb 0 chain", "rsrc src in 50"]]
    edges = blocknoise.signal_graph(subcircuits, top, rails={"0", "vddb"})
    nodes = blocknoise.path_nodes(edges, ["src"], "out")
    assert nodes == {"src", "in", "xc.mid", "out"}
    assert "xc.tap" not in nodes


def test_kicks_alternate_in_sign():
    charges = blocknoise.kick_charges(2e-15, 4)
    assert list(charges) == [2e-15, -2e-15, 2e-15, -2e-15]
    assert blocknoise.isf([1e-12, 1e-12], 1e-9, charges[:2]) == pytest.approx(
        [-2 * math.pi * 1e-3 / 2e-15, 2 * math.pi * 1e-3 / 2e-15])
    with pytest.raises(RuntimeError):
        blocknoise.isf([1e-12], 1e-9, [0.0])


# tile reference filter

CASES = Path(__file__).parent / "cases" / "noise"
GATE_R = 15e6 + 12e3
GATE_C = 21.5e-12
GATE_CORNER = 1 / (2 * math.pi * GATE_R * GATE_C)


def test_gate_noise_of_a_resistor_through_its_corner():
    frequency, density, gain = blocknoise.read_gate_noise(CASES / "gate_rc.txt")
    thermal = 4 * noise.BOLTZMANN * 300.15 * GATE_R
    response = 1 / (1 + (frequency / GATE_CORNER) ** 2)
    print(f"gate case: 4kTR {math.sqrt(thermal) * 1e9:.1f} nV/sqrt(Hz), "
          f"corner {GATE_CORNER:.1f} Hz")
    assert density == pytest.approx(thermal * response, rel=1e-5)
    assert gain == pytest.approx(12e3 ** 2 * response, rel=1e-5)


def test_filter_corner_of_the_case():
    frequency, _, gain = blocknoise.read_gate_noise(CASES / "gate_rc.txt")
    corner = blocknoise.filter_corner(frequency, gain)
    print(f"gate case: corner found at {corner:.1f} Hz against {GATE_CORNER:.1f} Hz")
    assert corner == pytest.approx(GATE_CORNER, rel=5e-3)


def test_gate_jitter_of_the_case_in_closed_form():
    frequency, density, _ = blocknoise.read_gate_noise(CASES / "gate_rc.txt")
    sensitivity, lock_range, carrier = 4.6e9, 9.2e6, 720e6
    band = np.logspace(4, math.log10(24e6), 400)
    spectra = noise.tile_phase_noise(band, {"vco": np.full(band.size, 1e-20)}, "4/3", 1e3, 0.0,
                                     lock_range,
                                     gate=noise.GateNoise(frequency, density, sensitivity))
    jitter = noise.integrated_jitter(band, spectra["tile reference"], 1e4, 24e6, carrier)

    # integrate K^2 4kTR / ((1 + (f/fc)^2) (f^2 + fp^2)) by partial fractions
    pole = lock_range / 2
    level = sensitivity ** 2 * 4 * noise.BOLTZMANN * 300.15 * GATE_R * GATE_CORNER ** 2

    def primitive(f):
        return (math.atan(f / GATE_CORNER) / GATE_CORNER - math.atan(f / pole) / pole) / (
            pole ** 2 - GATE_CORNER ** 2)

    expected = math.sqrt(level * (primitive(24e6) - primitive(1e4))) / (2 * math.pi * carrier)
    print(f"gate case: {jitter * 1e12:.4f} ps rms against {expected * 1e12:.4f} ps in closed form")
    assert jitter == pytest.approx(expected, rel=1e-3)


def test_filter_corner_rejects_garbled_input():
    frequency = np.logspace(1, 8, 71)
    gain = 1 / (1 + (frequency / 500) ** 2)
    with pytest.raises(RuntimeError):
        blocknoise.filter_corner(frequency[20:], gain[20:])
    with pytest.raises(RuntimeError):
        blocknoise.filter_corner(frequency[:10], gain[:10])
    broken = gain.copy()
    broken[30] = np.nan
    with pytest.raises(RuntimeError):
        blocknoise.filter_corner(frequency, broken)
    with pytest.raises(RuntimeError):
        blocknoise.filter_corner(frequency[::-1], gain)
    with pytest.raises(RuntimeError):
        blocknoise.filter_corner(frequency, gain[:-1])


@pytest.mark.parametrize("garble", [
    lambda lines: lines[:5],
    lambda lines: [lines[0].replace("4.98736012e-07", "nan")] + lines[1:],
    lambda lines: [lines[0].replace("4.98736012e-07", "4.98736012x-07")] + lines[1:],
    lambda lines: [" ".join(line.split()[:2]) for line in lines],
    lambda lines: [lines[1]] + [lines[0]] + lines[2:],
    lambda lines: [lines[0].replace(" 1.00000000e+01  4.15", " 1.10000000e+01  4.15")]
    + lines[1:],
    lambda lines: [lines[0].replace("4.98736012e-07", "-4.98736012e-07")] + lines[1:],
])
def test_read_gate_noise_rejects_garbled_files(tmp_path, garble):
    lines = (CASES / "gate_rc.txt").read_text().splitlines()
    path = tmp_path / "gate.txt"
    path.write_text("\n".join(garble(lines)) + "\n")
    with pytest.raises(RuntimeError):
        blocknoise.read_gate_noise(path)


def test_read_gate_noise_needs_the_file(tmp_path):
    with pytest.raises(RuntimeError):
        blocknoise.read_gate_noise(tmp_path / "missing.txt")


RESISTORS = """
.subckt filter ib ib_f vss
xr_ref ib ib_f vss sky130_fd_pr__res_xhigh_po w=0.35 l=2000
xr_gate ib mid vss sky130_fd_pr__res_high_po w=1.41 l=2.1
.ends filter
.subckt dac ib vdd vss
xfilter ib ib_f vss filter
.ends dac
.subckt sized a b vss len=12
xr a b vss sky130_fd_pr__res_xhigh_po w=0.35 l={len}
.ends sized
"""


def test_kit_resistors_are_found_with_flat_nodes():
    subcircuits = blocknoise._subcircuits([RESISTORS])
    top = [line.split() for line in ["xring ib_tile vring 0 dac"]]
    found = blocknoise.kit_resistors(subcircuits, top)
    assert found == [("xring.xfilter.xr_ref", ("ib_tile", "xring.ib_f", "0"),
                      "sky130_fd_pr__res_xhigh_po", ["w=0.35", "l=2000"])]
    with pytest.raises(RuntimeError):
        blocknoise.kit_resistors(subcircuits, [["xs", "a", "b", "0", "sized"]])


def test_body_noise_copies_a_shorted_resistor_across_the_ends():
    resistors = [("xring.xr_ref", ("ib_tile", "xring.ib_f", "0"), "sky130_fd_pr__res_xhigh_po",
                  ["w=0.35", "l=2000"])]
    elements, control = blocknoise.body_noise_lines(resistors, drop=0.01)
    assert "xrep0 rep0_t rep0_b 0 sky130_fd_pr__res_xhigh_po w=0.35 l=2000" in elements
    assert "voff0 rep0_c rep0_b dc 0.01" in elements
    assert "vbody0 body0 0 dc 0" in elements
    assert "fbody0 ib_tile xring.ib_f vbody0 1" in elements
    assert control == ["let resistance0 = 0.01 / i(vrep0)", "echo resistance_0 = $&resistance0",
                       "alter rbody0 = $&resistance0"]


class DeckOnly:
    def preamble(self, title, noise=False):
        return f"* {title}\n"


def test_supply_noise_holds_the_filtered_gate_quiet():
    ring = blocknoise.tile_ring(3, 128)
    _, with_noise = blocknoise._free_run(DeckOnly(), ring, "tile_free", 0.0, True)
    _, stepped = blocknoise._free_run(DeckOnly(), ring, "tile_step", 0.5e-6, False)
    hold = f"chold_gate xring.ib_f 0 {blocknoise.GATE_HOLD}"
    assert hold in with_noise.splitlines()
    assert hold not in stepped.splitlines()
    for deck in (with_noise, stepped):
        assert "echo gate = $&gate" in deck.splitlines()
    _, vco = blocknoise._free_run(DeckOnly(), blocknoise.vco_ring(8, 0.85), "vco", 0.85, True)
    assert "chold_gate" not in vco


# supply noise by device group

CONTRIBUTIONS = Path(__file__).parent / "cases" / "noise" / "contributions.raw"
BOLTZMANN = 1.380649e-23
PARALLEL = 1 / (1 / 1e3 + 1 / 2e3 + 1 / 4e3 + 1 / 8e3)
GROUPS = (blocknoise.DeviceGroup("sum path", ("xn_sum*",)),
          blocknoise.DeviceGroup("tails", ("xn_tail_*",), carries_tail=True))


def resistor_noise(resistance):
    return 4 * BOLTZMANN * 300.15 / resistance * PARALLEL ** 2


def test_contributions_of_the_case():
    frequency, total, devices = blocknoise.read_contributions(CONTRIBUTIONS)
    assert frequency == pytest.approx(np.logspace(3, 6, 7))
    assert set(devices) == {"rin", "xring.xn_sum.rchan", "xring.xn_tail_i.rchan",
                            "xring.xcmpa_tail.rchan"}
    assert devices["xring.xn_sum.rchan"] == pytest.approx(resistor_noise(2e3), rel=1e-3)
    assert devices["xring.xcmpa_tail.rchan"] == pytest.approx(resistor_noise(8e3), rel=1e-3)
    assert total == pytest.approx(4 * BOLTZMANN * 300.15 * PARALLEL, rel=1e-3)


def test_groups_of_the_case():
    _, total, devices = blocknoise.read_contributions(CONTRIBUTIONS)
    parts, members = blocknoise.group_noise(devices, "xring.", GROUPS)
    assert parts["sum path"] / total == pytest.approx(0.5 / 1.875, rel=1e-6)
    assert parts["tails"] / total == pytest.approx(0.25 / 1.875, rel=1e-6)
    assert parts["other"] / total == pytest.approx(1.125 / 1.875, rel=1e-6)
    assert members == {"sum path": ["xring.xn_sum.rchan"], "tails": ["xring.xn_tail_i.rchan"]}


def test_a_pattern_that_matches_nothing_fails():
    _, _, devices = blocknoise.read_contributions(CONTRIBUTIONS)
    renamed = (blocknoise.DeviceGroup("sum path", ("xn_sum*", "xn_diode*")),)
    with pytest.raises(RuntimeError, match="xn_diode"):
        blocknoise.group_noise(devices, "xring.", renamed)
    with pytest.raises(RuntimeError, match="matches no device"):
        blocknoise.group_noise(devices, "xtile.", GROUPS)


def test_a_device_in_two_groups_fails():
    _, _, devices = blocknoise.read_contributions(CONTRIBUTIONS)
    overlapping = GROUPS + (blocknoise.DeviceGroup("wide", ("xn_*",)),)
    with pytest.raises(RuntimeError, match="groups"):
        blocknoise.group_noise(devices, "xring.", overlapping)
    with pytest.raises(RuntimeError):
        blocknoise.group_noise(devices, "xring.", (blocknoise.DeviceGroup("other", ("xn_*",)),))


def test_only_the_element_inside_the_block_is_matched():
    assert blocknoise.group_of("xring.xn_sum.msky130_fd_pr__nfet_01v8", "xring.", GROUPS) \
        == "sum path"
    assert blocknoise.group_of("xbias.xn_sum.msky130_fd_pr__nfet_01v8", "xring.", GROUPS) is None
    assert blocknoise.group_of("xring.xd1a.xn_sum.m", "xring.", GROUPS) is None


def garble_sum(text):
    lines = text.splitlines()
    index = lines.index("Values:") + 3
    lines[index] = "\t9.0e-09"
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("garble", [
    lambda text: text.rsplit("\n", 4)[0] + "\n",
    lambda text: text.replace("onoise_spectrum", "onoise_total"),
    lambda text: text.replace("onoise_r.xring.xn_sum.rchan\t", "onoise_r.xring.xn_sum.rchan_x\t"),
    garble_sum,
    lambda text: text.replace("1.000000000000000e+03", "nan", 1),
])
def test_a_garbled_noise_file_fails(tmp_path, garble):
    path = tmp_path / "supply.raw"
    path.write_text(garble(CONTRIBUTIONS.read_text()))
    with pytest.raises(RuntimeError):
        blocknoise.read_contributions(path)


def test_a_missing_noise_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        blocknoise.read_contributions(tmp_path / "supply.raw")


class FolderBench:
    def __init__(self, folder):
        self.folder = folder
        self.said = []

    def say(self, text):
        self.said.append(text)


def test_each_group_takes_its_own_sensitivity(tmp_path):
    (tmp_path / "ring_free_supply.raw").write_text(CONTRIBUTIONS.read_text())
    ring = blocknoise.Ring(name="ring", circuit="", prefix="xring.", ports=(), output=(),
                           kick="", nodes=4, knob="", knob_base=0.0, knob_step=1.0, carrier=1.0,
                           settle=1.0, charge=1.0, groups=GROUPS)
    carrying = [("tails", "r.xring.xn_tail_i.rchan")]
    logs = ["id_0 = 2e-05\ngm_0 = 1e-03\n", "id_0 = 5e-05\ngm_0 = 1e-03\n"]
    parts = blocknoise._supply_parts(FolderBench(tmp_path), ring, "ring", logs, carrying,
                                     gain=2e9, frequency_step=6e6)
    assert parts["sum path"][0] == pytest.approx(2e9 ** 2 * resistor_noise(2e3), rel=1e-3)
    assert parts["tails"][0] == pytest.approx(2e11 ** 2 * resistor_noise(4e3), rel=1e-3)
    assert parts["other"][0] == pytest.approx(
        2e9 ** 2 * (resistor_noise(1e3) + resistor_noise(8e3)), rel=1e-3)
    for name in parts:
        assert parts[name][1] == pytest.approx(0.0, abs=1e-6 * parts[name][0])


def test_a_carrying_group_must_match_the_netlist(tmp_path):
    (tmp_path / "ring_free_supply.raw").write_text(CONTRIBUTIONS.read_text())
    ring = blocknoise.Ring(name="ring", circuit="", prefix="xring.", ports=(), output=(),
                           kick="", nodes=4, knob="", knob_base=0.0, knob_step=1.0, carrier=1.0,
                           settle=1.0, charge=1.0, groups=GROUPS)
    carrying = [("tails", "m.xring.xn_tail_q.msky130_fd_pr__nfet_01v8")]
    with pytest.raises(RuntimeError, match="differ"):
        blocknoise._supply_parts(FolderBench(tmp_path), ring, "ring",
                                 ["id_0 = 1e-05\ngm_0 = 1e-03\n", "id_0 = 2e-05\ngm_0 = 1e-03\n"],
                                 carrying, 2e9, 6e6)


TILE_NETLIST = Path(__file__).resolve().parent.parent / "circuits" / "tile_divider.spice"


def test_tile_groups_match_the_tile_divider():
    ring = blocknoise.tile_ring(3, 128)
    subcircuits = blocknoise._subcircuits([TILE_NETLIST.read_text()])
    top = [line.lower().split() for line in blocknoise._logical_lines(ring.circuit)]
    transistors = dict(blocknoise.kit_transistors(subcircuits, top))
    members = blocknoise.group_members(list(transistors), ring.prefix, ring.groups)
    assert sorted(members["tails"]) == ["xring.xn_tail_i", "xring.xn_tail_q"]
    assert "xring.xn_sum" in members["sum path"]
    assert "xring.xd1a.xp" in transistors
    assert not any(instance.startswith("xring.xstage") for instance in members["sum path"])
    assert blocknoise.transistor_device("xring.xn_tail_i", transistors["xring.xn_tail_i"]) \
        == "m.xring.xn_tail_i.msky130_fd_pr__nfet_01v8"


def test_supply_noise_lists_devices_only_for_a_ring_with_groups():
    ring = blocknoise.tile_ring(3, 128)
    devices = ["m.xring.xn_tail_i.msky130_fd_pr__nfet_01v8"]
    _, deck = blocknoise._free_run(DeckOnly(), ring, "tile_free", 0.0, True, devices)
    lines = deck.splitlines()
    assert "noise v(isupply) vring_supply dec 5 1000 1e+08 1" in lines
    assert "write tile_free_supply.raw" in lines
    assert "let id0 = @m.xring.xn_tail_i.msky130_fd_pr__nfet_01v8[id]" in lines
    assert "echo id_0 = $&id0" in lines
    assert "let gm0 = @m.xring.xn_tail_i.msky130_fd_pr__nfet_01v8[gm]" in lines
    assert "noise v(xring.sum) vring_supply dec 5 1000 1e+08 1" in lines
    assert "write tile_free_mirror.raw" in lines
    _, vco = blocknoise._free_run(DeckOnly(), blocknoise.vco_ring(8, 0.85), "vco", 0.85, True)
    assert "noise v(isupply) vring_supply dec 5 1000 1e+08" in vco.splitlines()
    assert "supply.raw" not in vco


MIRROR = Path(__file__).parent / "cases" / "noise" / "mirror.raw"
MIRROR_PARALLEL = 1 / (1 / 2e3 + 1 / 4e3 + 1 / 8e3 + 2 / 1e9)
MIRROR_GROUPS = (blocknoise.DeviceGroup("sum path", ("xn_sum*", "xp_base")),
                 blocknoise.DeviceGroup("tails", ("xn_tail_*",), carries_tail=True))


def mirror_ring(groups=MIRROR_GROUPS):
    return blocknoise.Ring(name="ring", circuit="", prefix="xring.", ports=(), output=(),
                           kick="", nodes=4, knob="", knob_base=0.0, knob_step=1.0, carrier=1.0,
                           settle=1.0, charge=1.0, groups=groups, mirror="xring.out")


def mirror_folder(tmp_path):
    for name in ("supply", "mirror"):
        (tmp_path / f"ring_free_{name}.raw").write_text(MIRROR.read_text())
    return FolderBench(tmp_path)


def test_mirror_node_parts_take_the_tails_transconductance(tmp_path):
    carrying = [("tails", "r.xring.xn_tail_i.rchan")]
    logs = ["id_0 = 2e-05\ngm_0 = 4e-03\n", "id_0 = 5e-05\ngm_0 = 9e-03\n"]
    parts = blocknoise._supply_parts(mirror_folder(tmp_path), mirror_ring(), "ring", logs,
                                     carrying, gain=1e9, frequency_step=6e6)
    thermal = 4 * BOLTZMANN * 300.15 * MIRROR_PARALLEL ** 2
    assert set(parts) == {"sum path", "tails"}
    assert parts["sum path"][0] == pytest.approx((4e-3 * 2e11) ** 2 * thermal * (1 / 2e3 + 1 / 4e3),
                                                 rel=1e-3)
    assert parts["tails"][0] == pytest.approx(2e11 ** 2 * thermal / 8e3, rel=1e-3)


def test_devices_outside_every_group_must_not_reach_the_mirror(tmp_path):
    groups = (blocknoise.DeviceGroup("sum path", ("xn_sum*",)),
              blocknoise.DeviceGroup("tails", ("xn_tail_*",), carries_tail=True))
    carrying = [("tails", "r.xring.xn_tail_i.rchan")]
    logs = ["id_0 = 2e-05\ngm_0 = 4e-03\n", "id_0 = 5e-05\ngm_0 = 9e-03\n"]
    with pytest.raises(RuntimeError, match="xp_base"):
        blocknoise._supply_parts(mirror_folder(tmp_path), mirror_ring(groups), "ring", logs,
                                 carrying, 1e9, 6e6)


def test_a_mirror_needs_one_carrying_group(tmp_path):
    groups = (blocknoise.DeviceGroup("sum path", ("xn_sum*", "xp_base", "xn_tail_*")),)
    with pytest.raises(RuntimeError, match="one group that carries"):
        blocknoise._supply_parts(mirror_folder(tmp_path), mirror_ring(groups), "ring",
                                 ["", ""], [], 1e9, 6e6)
