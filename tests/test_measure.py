"""Measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from elmwood import measure

CASES = Path(__file__).resolve().parent / "cases" / "measure"
PS = 1e-12
NS = 1e-9
REF = 1 / 48e6
VCO = 1 / 960e6


def ideal_train(period, count, start=0.0):
    return start + period * np.arange(count)


def trapezoid(period, high, edge, cycles, start=0.0, swing=1.8):
    """Sampled trapezoid wave with its corners on samples."""
    corners = []
    for cycle, width in enumerate(np.broadcast_to(high, cycles)):
        base = start + cycle * period
        corners += [
            (base, 0.0),
            (base + edge, swing),
            (base + edge + width, swing),
            (base + 2 * edge + width, 0.0),
        ]
    corners.append((start + cycles * period, 0.0))
    time = []
    value = []
    for (t0, v0), (t1, v1) in zip(corners[:-1], corners[1:]):
        steps = np.linspace(0, 1, 7)[:-1]
        time += list(t0 + steps * (t1 - t0))
        value += list(v0 + steps * (v1 - v0))
    time.append(corners[-1][0])
    value.append(corners[-1][1])
    return np.array(time), np.array(value)


# read_wrdata

def test_read_wrdata_pulse_case():
    time, columns = measure.read_wrdata(CASES / "pulse.txt", ["v(in)", "I(VDD)"])
    assert time.size == 141
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(10 * NS, rel=1e-9, abs=0)
    assert set(columns) == {"v(in)", "I(VDD)"}
    assert columns["v(in)"].max() == pytest.approx(1.8)
    assert np.all(columns["I(VDD)"] == pytest.approx(-1e-3))


def test_read_wrdata_column_order():
    time, columns = measure.read_wrdata(CASES / "pulse.txt", ["v(out)", "v(in)"])
    # the RC output lags the pulse, so it is lower just after the first rise
    index = np.searchsorted(time, 1.1 * NS)
    assert columns["v(in)"][index] == pytest.approx(1.8)
    assert columns["v(out)"][index] < 0.2


def test_read_wrdata_pulse_edges_and_duty():
    # pulse(0 1.8 1n 100p 100p 1n 4.2n) crosses 0.9 V mid-edge
    time, columns = measure.read_wrdata(CASES / "pulse.txt", ["v(in)"])
    rises = measure.crossings(time, columns["v(in)"], 0.9, "rise")
    falls = measure.crossings(time, columns["v(in)"], 0.9, "fall")
    np.testing.assert_allclose(rises, [1.05 * NS, 5.25 * NS, 9.45 * NS], rtol=0, atol=1e-16)
    np.testing.assert_allclose(falls, [2.15 * NS, 6.35 * NS], rtol=0, atol=1e-16)
    duty = measure.duty_cycle(time, columns["v(in)"], 0.9, 0, 10 * NS)
    assert duty == pytest.approx(100 * 1.1 / 4.2, abs=1e-6)


def test_read_wrdata_missing_file():
    with pytest.raises(ValueError, match="cannot read"):
        measure.read_wrdata(CASES / "absent.txt", ["v(in)"])


def test_read_wrdata_missing_name():
    with pytest.raises(ValueError, match="no vector 'v\\(clk\\)'"):
        measure.read_wrdata(CASES / "pulse.txt", ["v(in)", "v(clk)"])


def test_read_wrdata_names_not_a_list():
    with pytest.raises(ValueError, match="list"):
        measure.read_wrdata(CASES / "pulse.txt", "v(in)")
    with pytest.raises(ValueError, match="no vector names"):
        measure.read_wrdata(CASES / "pulse.txt", [])


def test_read_wrdata_paired_time_columns():
    with pytest.raises(ValueError, match="wr_singlescale"):
        measure.read_wrdata(CASES / "paired.txt", ["v(in)"])


def test_read_wrdata_no_header():
    with pytest.raises(ValueError, match="wr_vecnames"):
        measure.read_wrdata(CASES / "bare.txt", ["v(in)"])


def edited_case(tmp_path, edit):
    lines = (CASES / "pulse.txt").read_text().splitlines()
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def replace_line(index, text):
    def edit(lines):
        lines[index] = text
        return lines
    return edit


def test_read_wrdata_header_mismatch(tmp_path):
    path = edited_case(tmp_path, replace_line(0, " time v(in) v(out)"))
    with pytest.raises(ValueError, match="line 2 has 4 fields"):
        measure.read_wrdata(path, ["v(in)"])
    path = edited_case(tmp_path, replace_line(0, " t v(in) v(out) i(vdd)"))
    with pytest.raises(ValueError, match="not 'time'"):
        measure.read_wrdata(path, ["v(in)"])
    path = edited_case(tmp_path, replace_line(0, " time v(in) v(in) i(vdd)"))
    with pytest.raises(ValueError, match="repeats v\\(in\\)"):
        measure.read_wrdata(path, ["v(in)"])


def test_read_wrdata_garbled_entry(tmp_path):
    path = edited_case(tmp_path, replace_line(5, " 5.0e-12 0.0 0.0x -1.0e-03"))
    with pytest.raises(ValueError, match="line 6 holds a non-numeric entry"):
        measure.read_wrdata(path, ["v(in)"])
    path = edited_case(tmp_path, replace_line(5, " 5.0e-12 nan 0.0 -1.0e-03"))
    with pytest.raises(ValueError, match="line 6 holds a non-finite entry"):
        measure.read_wrdata(path, ["v(in)"])


def test_read_wrdata_short_row(tmp_path):
    path = edited_case(tmp_path, replace_line(7, " 7.0e-12 0.0 0.0"))
    with pytest.raises(ValueError, match="line 8 has 3 fields"):
        measure.read_wrdata(path, ["v(in)"])


def test_read_wrdata_too_few_rows(tmp_path):
    path = edited_case(tmp_path, lambda lines: lines[:2])
    with pytest.raises(ValueError, match="1 data rows"):
        measure.read_wrdata(path, ["v(in)"])
    path = edited_case(tmp_path, lambda lines: lines[:1])
    with pytest.raises(ValueError, match="0 data rows"):
        measure.read_wrdata(path, ["v(in)"])
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(ValueError, match="empty"):
        measure.read_wrdata(path, ["v(in)"])


def test_read_wrdata_time_not_increasing(tmp_path):
    def swap(lines):
        lines[10], lines[11] = lines[11], lines[10]
        return lines
    with pytest.raises(ValueError, match="not strictly increasing at line 12"):
        measure.read_wrdata(edited_case(tmp_path, swap), ["v(in)"])

    def back(lines):
        fields = lines[20].split()
        fields[0] = lines[18].split()[0]
        return lines[:20] + [" ".join(fields)] + lines[21:]
    with pytest.raises(ValueError, match="not strictly increasing at line 21"):
        measure.read_wrdata(edited_case(tmp_path, back), ["v(in)"])


def test_read_wrdata_keeps_the_last_of_rows_at_one_printed_time(tmp_path):
    # ngspice steps below the printed resolution after a breakpoint
    def repeat(lines):
        fields = lines[19].split()
        fields[1] = "0.5"
        return lines[:19] + [" ".join(fields)] + lines[19:]
    time, waves = measure.read_wrdata(edited_case(tmp_path, repeat), ["v(in)"])
    assert np.all(np.diff(time) > 0)
    original = edited_case(tmp_path, lambda lines: lines)
    base_time, base = measure.read_wrdata(original, ["v(in)"])
    assert time.size == base_time.size
    assert np.array_equal(waves["v(in)"], base["v(in)"])


# crossings

def test_crossings_trapezoid_rise_and_fall():
    # 30% high, 50 ps edges, level at a quarter of the swing
    period = 1 * NS
    time, value = trapezoid(period, 0.3 * NS, 50 * PS, cycles=4)
    rises = measure.crossings(time, value, 0.45, "rise")
    falls = measure.crossings(time, value, 0.45, "fall")
    np.testing.assert_allclose(rises, ideal_train(period, 4, 12.5 * PS), rtol=0, atol=1e-18)
    np.testing.assert_allclose(falls, ideal_train(period, 4, 387.5 * PS), rtol=0, atol=1e-18)


def test_crossings_sample_on_level():
    time = np.arange(7.0)
    value = np.array([0.0, 1.0, 2.0, 1.0, 0.0, 1.0, 1.0])
    np.testing.assert_array_equal(measure.crossings(time, value, 1.0, "rise"), [1.0])
    np.testing.assert_array_equal(measure.crossings(time, value, 1.0, "fall"), [3.0])


def test_crossings_flat_on_level_counts_once():
    time = np.arange(6.0)
    value = np.array([0.0, 1.0, 1.0, 1.0, 2.0, 2.0])
    np.testing.assert_array_equal(measure.crossings(time, value, 1.0, "rise"), [1.0])
    assert measure.crossings(time, value, 1.0, "fall").size == 0


def test_crossings_touch_is_not_a_crossing():
    time = np.arange(5.0)
    value = np.array([0.0, 1.0, 0.0, 1.0, 2.0])
    np.testing.assert_array_equal(measure.crossings(time, value, 1.0, "rise"), [3.0])
    assert measure.crossings(time, value, 1.0, "fall").size == 0


def test_crossings_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.4, 2.0, -2.0])
    np.testing.assert_allclose(measure.crossings(time, value, 1.0, "rise"), [1.375])
    np.testing.assert_allclose(measure.crossings(time, value, 1.0, "fall"), [2.25])


def test_crossings_bad_input():
    time = np.arange(4.0)
    with pytest.raises(ValueError, match="'rise' or 'fall'"):
        measure.crossings(time, time, 1.0, "rising")
    with pytest.raises(ValueError, match="value\\[2\\] is nan"):
        measure.crossings(time, [0.0, 1.0, np.nan, 2.0], 0.5, "rise")
    with pytest.raises(ValueError, match="3 samples but time has 4"):
        measure.crossings(time, [0.0, 1.0, 2.0], 0.5, "rise")
    with pytest.raises(ValueError, match="not strictly increasing"):
        measure.crossings([0.0, 2.0, 1.0, 3.0], time, 0.5, "rise")
    with pytest.raises(ValueError, match="at least 2 samples"):
        measure.crossings([0.0], [0.0], 0.5, "rise")
    with pytest.raises(ValueError, match="non-numeric"):
        measure.crossings(time, ["0", "1", "x", "3"], 0.5, "rise")


# edge_offsets

def test_edge_offsets_sign():
    ref = ideal_train(REF, 8, 5 * NS)
    np.testing.assert_allclose(measure.edge_offsets(ref, ref + 100 * PS), 100 * PS, rtol=1e-9)
    np.testing.assert_allclose(measure.edge_offsets(ref, ref - 100 * PS), -100 * PS, rtol=1e-9)


def test_edge_offsets_varying():
    ref = ideal_train(REF, 5)
    shifts = np.array([30, -70, 0, 250, -5]) * PS
    np.testing.assert_allclose(measure.edge_offsets(ref, ref + shifts), shifts, rtol=0, atol=1e-16)


def test_edge_offsets_nearest_edge():
    # two feedback edges per reference cycle, the nearer one leads by 1 ns
    ref = ideal_train(REF, 6, REF)
    fb = np.sort(np.concatenate([ref - 1 * NS, ref + 3 * NS]))
    np.testing.assert_allclose(measure.edge_offsets(ref, fb), -1 * NS, rtol=1e-9)


def test_edge_offsets_missing_feedback():
    ref = ideal_train(REF, 6)
    fb = np.delete(ref + 50 * PS, 3)
    with pytest.raises(ValueError, match="no feedback edge"):
        measure.edge_offsets(ref, fb)
    with pytest.raises(ValueError, match="no feedback edge"):
        measure.edge_offsets(ref, ref + 0.6 * REF)


def test_edge_offsets_short_or_garbled():
    ref = ideal_train(REF, 6)
    with pytest.raises(ValueError, match="ref_edges needs at least 2 edges"):
        measure.edge_offsets(ref[:1], ref)
    with pytest.raises(ValueError, match="fb_edges needs at least 2 edges"):
        measure.edge_offsets(ref, [])
    with pytest.raises(ValueError, match="fb_edges is not strictly increasing"):
        measure.edge_offsets(ref, ref[::-1])


# lock_error

@pytest.mark.parametrize(
    "shifts, worst",
    [
        ([-30, 10, 5, -2], 30),
        ([2, 10, 5, -30], 30),
        ([30, -10, 5, 2], 30),
        ([-2, 5, -10, 30], 30),
        ([12, 3, 3, 7], 12),
        ([-7, -3, -3, -12], 12),
    ],
)
def test_lock_error_worst_in_either_order(shifts, worst):
    ref = ideal_train(REF, 4, 100 * NS)
    fb = ref + np.array(shifts) * PS
    assert measure.lock_error(ref, fb, 0, 200 * NS) == pytest.approx(worst * PS, rel=1e-6, abs=0)


def test_lock_error_window():
    ref = ideal_train(REF, 6)
    shifts = np.array([900, 40, -15, 25, 8, -600]) * PS
    fb = ref + shifts
    assert measure.lock_error(ref, fb, REF, 4 * REF) == pytest.approx(40 * PS, rel=1e-6, abs=0)
    assert measure.lock_error(ref, fb, 2 * REF, 2 * REF + NS) == pytest.approx(15 * PS, rel=1e-6, abs=0)
    assert measure.lock_error(ref, fb, 0, 6 * REF) == pytest.approx(900 * PS, rel=1e-6, abs=0)


def test_lock_error_ignores_start_up_outside_window():
    # the feedback starts two reference cycles late
    ref = ideal_train(REF, 8)
    fb = ref[2:] + 20 * PS
    assert measure.lock_error(ref, fb, 2 * REF, 8 * REF) == pytest.approx(20 * PS, rel=1e-6, abs=0)
    with pytest.raises(ValueError, match="no feedback edge"):
        measure.lock_error(ref, fb, 0, 8 * REF)


def test_lock_error_empty_window():
    ref = ideal_train(REF, 6)
    with pytest.raises(ValueError, match="no reference edge"):
        measure.lock_error(ref, ref, 1.1 * REF, 1.9 * REF)
    with pytest.raises(ValueError, match="window is empty"):
        measure.lock_error(ref, ref, 3 * REF, 2 * REF)


# phase_cycles and cycle_slips

def test_phase_cycles_interpolates():
    edges = np.array([0.0, 1.0, 3.0, 4.0]) * NS
    assert measure.phase_cycles(edges, 0.0) == 0.0
    assert measure.phase_cycles(edges, 0.5 * NS) == pytest.approx(0.5)
    assert measure.phase_cycles(edges, 1.5 * NS) == pytest.approx(1.25)
    assert measure.phase_cycles(edges, 3.0 * NS) == pytest.approx(2.0)
    assert measure.phase_cycles(edges, 4.0 * NS) == pytest.approx(3.0)


def test_phase_cycles_outside_train():
    edges = np.array([1.0, 2.0, 3.0]) * NS
    with pytest.raises(ValueError, match="outside the edge train"):
        measure.phase_cycles(edges, 0.5 * NS)
    with pytest.raises(ValueError, match="outside the edge train"):
        measure.phase_cycles(edges, 3.5 * NS)
    with pytest.raises(ValueError, match="at least 2 edges"):
        measure.phase_cycles(edges[:1], 1.0 * NS)
    with pytest.raises(ValueError, match="finite"):
        measure.phase_cycles(edges, np.nan)


def test_cycle_slips_none():
    edges = ideal_train(VCO, 100, 0.3 * NS)
    slips, elapsed = measure.cycle_slips(edges, 2 * NS, 2 * NS + 4 * REF, 80)
    assert slips == 0
    assert elapsed == pytest.approx(80.0)


@pytest.mark.parametrize("ratio, slips", [(81 / 80, 1), (79 / 80, -1), (82 / 80, 2)])
def test_cycle_slips_sign(ratio, slips):
    # a faster train gains cycles over four reference periods
    edges = ideal_train(VCO / ratio, 100, 0.3 * NS)
    found, elapsed = measure.cycle_slips(edges, 2 * NS, 2 * NS + 4 * REF, 80)
    assert found == slips
    assert isinstance(found, int)
    assert elapsed == pytest.approx(80 * ratio)


def test_cycle_slips_reports_unrounded():
    edges = ideal_train(VCO, 100)
    slips, elapsed = measure.cycle_slips(edges, 0.25 * VCO, 20.65 * VCO, 20)
    assert slips == 0
    assert elapsed == pytest.approx(20.4)


def test_cycle_slips_bad_input():
    edges = ideal_train(VCO, 50)
    with pytest.raises(ValueError, match="whole number"):
        measure.cycle_slips(edges, 0, 20 * VCO, 20.5)
    with pytest.raises(ValueError, match="window is empty"):
        measure.cycle_slips(edges, 20 * VCO, 0, 20)
    with pytest.raises(ValueError, match="outside the edge train"):
        measure.cycle_slips(edges, 0, 60 * VCO, 60)


# time_interval_error and jitter_pp

def test_tie_known_pattern():
    pattern = np.array([4, -4, 4, -4, 4, -4]) * PS
    edges = ideal_train(VCO, 6, 7 * NS) + pattern
    np.testing.assert_allclose(measure.time_interval_error(edges, VCO), pattern, rtol=0, atol=1e-17)


def test_tie_late_edge_is_positive():
    edges = ideal_train(VCO, 5)
    edges[2] += 10 * PS
    tie = measure.time_interval_error(edges, VCO)
    np.testing.assert_allclose(tie, np.array([-2, -2, 8, -2, -2]) * PS, rtol=0, atol=1e-17)


def test_tie_wrong_period_or_missing_edge():
    edges = ideal_train(VCO, 10)
    with pytest.raises(ValueError, match="does not match the period"):
        measure.time_interval_error(edges, 2 * VCO)
    with pytest.raises(ValueError, match="does not match the period"):
        measure.time_interval_error(edges, 1.9 * VCO)
    with pytest.raises(ValueError, match="does not match the period"):
        measure.time_interval_error(edges, 0.5 * VCO)
    with pytest.raises(ValueError, match="does not match the period"):
        measure.time_interval_error(np.delete(edges, 4), VCO)
    with pytest.raises(ValueError, match="period must be positive"):
        measure.time_interval_error(edges, -VCO)
    with pytest.raises(ValueError, match="at least 2 edges"):
        measure.time_interval_error(edges[:1], VCO)


@pytest.mark.parametrize(
    "first, last, spread",
    [
        (9, -4, 13),
        (4, -9, 13),
        (-9, 4, 13),
        (-4, 9, 13),
        (9, 4, 9),
        (4, 9, 9),
        (-9, -4, 9),
        (-4, -9, 9),
    ],
)
def test_jitter_pp_in_either_order(first, last, spread):
    edges = ideal_train(VCO, 12)
    edges[1] += first * PS
    edges[-2] += last * PS
    pp, _ = measure.jitter_pp(edges, VCO)
    assert pp == pytest.approx(spread * PS, rel=1e-6, abs=0)


@pytest.mark.parametrize("drift", [10, -10, 3])
def test_jitter_pp_reports_drift(drift):
    # a pure ramp is all drift, and it stays in the peak-to-peak figure
    edges = ideal_train(VCO, 21)
    edges += np.linspace(0, drift * PS, edges.size)
    pp, found = measure.jitter_pp(edges, VCO)
    assert found == pytest.approx(drift * PS, rel=1e-6, abs=0)
    assert pp == pytest.approx(abs(drift) * PS, rel=1e-6, abs=0)


def test_jitter_pp_pattern_without_drift():
    pattern = np.array([3, -3, -3, 3] * 5) * PS
    edges = ideal_train(VCO, 20) + pattern
    pp, drift = measure.jitter_pp(edges, VCO)
    assert pp == pytest.approx(6 * PS, rel=1e-6, abs=0)
    assert abs(drift) < 0.01 * PS


def test_jitter_pp_bad_input():
    edges = ideal_train(VCO, 10)
    with pytest.raises(ValueError, match="at least 3 edges"):
        measure.jitter_pp(edges[:2], VCO)
    with pytest.raises(ValueError, match="does not match the period"):
        measure.jitter_pp(edges, REF)
    with pytest.raises(ValueError, match="not strictly increasing"):
        measure.jitter_pp(edges[::-1], VCO)


# average_power

def test_average_power_constant():
    time = np.linspace(0, 100 * NS, 11)
    current = np.full(time.size, 1e-3)
    power = measure.average_power(time, current, 1.8, 15 * NS, 85 * NS)
    assert power == pytest.approx(1.8e-3, rel=1e-12)


def test_average_power_interpolated_window():
    # a current ramp of 2 mA/us, window edges between samples
    time = np.linspace(0, 1e-6, 11)
    current = 2e-3 * time / 1e-6
    power = measure.average_power(time, current, 1.8, 0.25e-6, 0.55e-6)
    assert power == pytest.approx(1.8 * 0.8e-3, rel=1e-12)


def test_average_power_voltage_array():
    time = np.linspace(0, 1e-6, 11)
    current = np.full(time.size, 2e-3)
    voltage = 1.71 + 0.18 * time / 1e-6
    power = measure.average_power(time, current, voltage, 0.0, 0.5e-6)
    assert power == pytest.approx(2e-3 * (1.71 + 0.045), rel=1e-12)


def test_average_power_pulsed_current():
    # 4 mA for a quarter of each 4 ns cycle
    time, current = trapezoid(4 * NS, 1 * NS, 1 * PS, cycles=5, swing=4e-3)
    power = measure.average_power(time, current, 1.8, 4 * NS, 16 * NS)
    assert power == pytest.approx(1.8 * 4e-3 * 1.001 / 4, rel=1e-9)


def test_average_power_sign_and_window():
    time, columns = measure.read_wrdata(CASES / "pulse.txt", ["i(vdd)"])
    supply = columns["i(vdd)"]
    power = measure.average_power(time, -supply, 1.8, 0, 10 * NS)
    assert power == pytest.approx(1.8e-3, rel=1e-9)
    with pytest.raises(ValueError, match="not positive"):
        measure.average_power(time, supply, 1.8, 0, 10 * NS)
    with pytest.raises(ValueError, match="outside the data"):
        measure.average_power(time, -supply, 1.8, 0, 11 * NS)
    with pytest.raises(ValueError, match="outside the data"):
        measure.average_power(time, -supply, 1.8, -1 * NS, 5 * NS)
    with pytest.raises(ValueError, match="window is empty"):
        measure.average_power(time, -supply, 1.8, 5 * NS, 5 * NS)


def test_average_power_garbled():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError, match="voltage has 10 samples"):
        measure.average_power(time, np.ones(11), np.ones(10), 0, 1e-6)
    with pytest.raises(ValueError, match="value has 10 samples"):
        measure.average_power(time, np.ones(10), 1.8, 0, 1e-6)
    with pytest.raises(ValueError, match="voltage must be finite"):
        measure.average_power(time, np.ones(11), np.nan, 0, 1e-6)


# duty_cycle

def test_duty_cycle_known():
    time, value = trapezoid(1 * NS, 0.3 * NS, 50 * PS, cycles=6)
    assert measure.duty_cycle(time, value, 0.9, 0, 6 * NS) == pytest.approx(35.0, rel=1e-9)


def test_duty_cycle_inverted_wave():
    time, value = trapezoid(1 * NS, 0.3 * NS, 50 * PS, cycles=6)
    assert measure.duty_cycle(time, 1.8 - value, 0.9, 0, 6 * NS) == pytest.approx(65.0, rel=1e-9)


def test_duty_cycle_whole_cycles_only():
    # the wider first and last pulses lie partly outside the window
    highs = np.array([0.8, 0.3, 0.3, 0.3, 0.3, 0.8]) * NS
    time, value = trapezoid(1 * NS, highs, 50 * PS, cycles=6)
    assert measure.duty_cycle(time, value, 0.9, 0.5 * NS, 5.2 * NS) == pytest.approx(35.0, rel=1e-9)
    assert measure.duty_cycle(time, value, 0.9, 0, 6 * NS) == pytest.approx(45.0, rel=1e-9)


def test_duty_cycle_too_short():
    time, value = trapezoid(1 * NS, 0.3 * NS, 50 * PS, cycles=6)
    with pytest.raises(ValueError, match="found 1 rising crossings"):
        measure.duty_cycle(time, value, 0.9, 0.5 * NS, 1.5 * NS)
    with pytest.raises(ValueError, match="found 0 rising crossings"):
        measure.duty_cycle(time, value, 2.0, 0, 6 * NS)
    with pytest.raises(ValueError, match="outside the data"):
        measure.duty_cycle(time, value, 0.9, 0, 7 * NS)
