"""Crossings table"""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
loader = importlib.util.spec_from_file_location("crossings_table",
                                                ROOT / "scripts" / "crossings_table.py")
crossings_table = importlib.util.module_from_spec(loader)
loader.loader.exec_module(crossings_table)

BLOCKS = {block.name: block for block in crossings_table.BLOCKS}
SLOW_COLD = crossings_table.kit.CROSSINGS["slow_cold"]


def log_of(tmp_path, deck, change=lambda text: text):
    """The case log of a deck, changed by a text edit, as read by the table."""
    path = tmp_path / f"{deck}.log"
    path.write_text(change((CASES / f"{deck}.log").read_text()))
    return crossings_table.read_log(path)


def cell(tmp_path, name, change=lambda text: text, point=SLOW_COLD):
    block = BLOCKS[name]
    return crossings_table.judge(block, log_of(tmp_path, block.deck, change), point)


def swap(first, second):
    """A text edit that exchanges the values of two figure lines, given as 'name = value'."""
    (name_a, value_a), (name_b, value_b) = first.split(" = "), second.split(" = ")
    return lambda text: text.replace(first, f"{name_a} = {value_b}").replace(
        second, f"{name_b} = {value_a}")


def runs(folder, failed=(), absent=()):
    """A runs folder with every block's case log at every crossing."""
    for block in crossings_table.BLOCKS:
        for crossing in crossings_table.kit.CROSSINGS:
            name = f"{block.deck}-{crossing}"
            if name in absent:
                continue
            run = folder / name
            run.mkdir(parents=True)
            shutil.copy(CASES / f"{block.deck}.log", run / "deck.log")
            (run / "status").write_text("1\n" if name in failed else "0\n")
    return folder


def test_every_block_has_a_deck_and_a_case():
    print("ten blocks, each with a deck in benches/blocks and a case log")
    assert list(BLOCKS) == ["bias", "pfd", "charge_pump", "loop_filter", "vco", "cml2cmos",
                            "fb_divider", "prescaler", "tile_buffer", "tile_divider"]
    for block in crossings_table.BLOCKS:
        assert (ROOT / "benches" / "blocks" / f"{block.deck}.sp").is_file(), block.deck
        assert (CASES / f"{block.deck}.log").is_file(), block.deck


def test_log_reads_figures_and_failed_measures():
    print("the VCO case: 32 bands, six failed period measures, meas lines with trig and targ")
    log = crossings_table.read_log(CASES / "vco_tuning.log")
    assert log.value("freq_band0_mhz") == pytest.approx(1274.54)
    assert log.value("freq_band31_mhz") == 0
    assert log.value("vctrl_locked_v") == pytest.approx(0.859713)
    assert log.failed == {"period"}
    with pytest.raises(crossings_table.Undecided, match="different values"):
        log.value("period")
    with pytest.raises(crossings_table.Undecided, match="gives no absent_figure"):
        log.value("absent_figure")


def test_meas_result_printed_again_is_one_figure():
    log = crossings_table.read_log(CASES / "prescaler_clock.log")
    assert log.value("gated_max_stopped") == pytest.approx(4.296364e-3)


def test_bias_known_answer(tmp_path):
    print("bias at slow_cold: 8.72 uA ring current, 0.11 nA ripple, all up by 1.61 us")
    result = cell(tmp_path, "bias")
    assert result.works
    assert result.text == ("Works. Core 6.78 µA, ring current 8.72 µA, ib_cp 8.99 µA, ib_flt "
                           "8.99 µA, all at 90% by 1.61 µs, ring current moving 0.11 nA from "
                           "2.5 to 3 µs.")


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("i_cp_ua             =  8.990000e+00",
                               "i_cp_ua             =  1.290000e+01"), "ib_cp outside 6.4 to 12.8"),
    (lambda text: text.replace("i_vco_ua            =  8.720000e+00",
                               "i_vco_ua            =  4.360000e+00"),
     "ring current outside 6.4 to 12.8"),
    (lambda text: text.replace("i_tbuf_ua           =  6.780000e+00",
                               "i_tbuf_ua           =  2.000000e-03"), "the core under 1 µA"),
    (lambda text: text.replace("ring_ripple_ua = 1.100000e-04", "ring_ripple_ua = 0.1"),
     "still moving"),
])
def test_bias_misses(tmp_path, change, reason):
    print(f"bias that should fail with '{reason}'")
    result = cell(tmp_path, "bias", change)
    assert not result.works
    assert reason in result.text


def test_pfd_known_answer_and_misses(tmp_path):
    print("pfd: 283 ps delay line passes, twice that fails, a dn pulse at 0.8 V fails")
    result = cell(tmp_path, "pfd")
    assert result.works
    assert "Reset delay line 283 ps, up and dn pulses 614 and 610 ps" in result.text
    result = cell(tmp_path, "pfd", lambda text: text.replace("delay_line_ps = 2.830000e+02",
                                                             "delay_line_ps = 5.660000e+02"))
    assert not result.works and "delay line outside 150 to 300 ps" in result.text
    result = cell(tmp_path, "pfd", lambda text: text.replace("dn_peak = 1.698000e+00",
                                                             "dn_peak = 0.8").replace(
        "dn_peak             =  1.698000e+00", "dn_peak             =  8.000000e-01"))
    assert not result.works and "short of the supply" in result.text


def test_pump_worst_mismatch_in_both_orders(tmp_path):
    print("pump: -1.44% at code 0 against +0.90% at code 7, then the two exchanged")
    result = cell(tmp_path, "charge_pump")
    assert not result.works
    assert result.text == ("Fails, the mismatch over 1%. Worst up/down mismatch -1.44% at code "
                           "0 and 0.60 V, on 8.93 µA of ib_cp.")
    result = cell(tmp_path, "charge_pump", swap("mismatch_worst_bias_c0_pct = -1.44",
                                                "mismatch_worst_bias_c7_pct = 0.9"))
    assert "-1.44% at code 7 and 1.10 V" in result.text
    result = cell(tmp_path, "charge_pump",
                  lambda text: text.replace("c0_pct = -1.44", "c0_pct = 1.44"))
    assert "+1.44% at code 0" in result.text


def test_pump_under_one_percent_works(tmp_path):
    result = cell(tmp_path, "charge_pump", lambda text: text.replace(
        "c0_pct = -1.44", "c0_pct = -0.5").replace("c1_pct = -1.2", "c1_pct = 0.95"))
    assert result.works
    assert "-0.98% at code 4 and 0.60 V" in result.text


def test_pump_without_every_code_fails(tmp_path):
    result = cell(tmp_path, "charge_pump", lambda text: text.replace(
        "mismatch_worst_bias_c5_pct = 0.4\n", ""))
    assert not result.works and "all eight codes" in result.text


def test_filter_worst_leakage_in_both_orders(tmp_path):
    print("filter: -22.0 nA at 1.10 V against -1.15 pA at 0.60 V, then the two exchanged")
    assert crossings_table.LEAK_LIMIT_PA == pytest.approx(4608)
    result = cell(tmp_path, "loop_filter")
    assert result.text == ("Fails, the leakage over 4.6 nA. Worst leakage into vctrl -22.0 nA "
                           "at 1.10 V.")
    result = cell(tmp_path, "loop_filter", swap("leak_v6_pa = -1.15", "leak_v11_pa = -22043.8"))
    assert "-22.0 nA at 0.60 V" in result.text
    result = cell(tmp_path, "loop_filter",
                  lambda text: text.replace("-22043.8", "-4000").replace("-1.15", "4100"))
    assert result.works and "Worst leakage into vctrl 4.1 nA at 0.60 V" in result.text


def test_filter_unknown_point_fails(tmp_path):
    result = cell(tmp_path, "loop_filter", lambda text: text.replace("leak_v85_", "leak_v9_"))
    assert not result.works and "unknown point" in result.text


def test_vco_known_answer(tmp_path):
    print("vco at slow_cold: bands 0 to 25 run 1275 to 422 MHz, band 6 locks at 0.860 V")
    result = cell(tmp_path, "vco")
    assert result.works
    assert result.text == ("Works. Bands run 1275 to 422 MHz at the middle tap (6 give no "
                           "period), band 6 locks at 0.860 V.")


def test_vco_misses(tmp_path):
    print("vco: every band above 960 MHz, then no locked vctrl")
    def faster(text):
        lines = []
        for line in text.splitlines():
            if line.startswith("freq_band"):
                name, value = line.split(" = ")
                line = f"{name} = {float(value) * 2.5}"
            lines.append(line)
        return "\n".join(lines) + "\n"
    result = cell(tmp_path, "vco", faster)
    assert not result.works
    assert "960 MHz outside the bands" in result.text and "3186 to 1055 MHz" in result.text
    result = cell(tmp_path, "vco", lambda text: text.replace("vctrl_locked_v = 0.859713",
                                                             "vctrl_locked_v = -1"))
    assert not result.works
    assert "vctrl outside 0.60 to 1.10 V" in result.text and "no locked vctrl" in result.text


def test_cml2cmos_known_answer_and_misses(tmp_path):
    result = cell(tmp_path, "cml2cmos")
    assert result.works and result.text == "Works. Duty 47.12% at 960.0 MHz."
    result = cell(tmp_path, "cml2cmos", lambda text: text.replace("clock_mhz = 959.97",
                                                                  "clock_mhz = 985.2"))
    assert not result.works and "not trimmed to 960 MHz" in result.text
    result = cell(tmp_path, "cml2cmos", lambda text: text.replace("duty_pct = 47.12",
                                                                  "duty_pct = 55.5"))
    assert not result.works and "duty outside 45 to 55%" in result.text


def test_divider_worst_start_state_in_both_orders(tmp_path):
    print("fb_divider: 20.336 from the third state, then from the first")
    result = cell(tmp_path, "fb_divider")
    assert not result.works
    assert result.text == ("Fails, a start state dividing by 20.34. Divides by 20.00, 20.00, "
                           "20.34 and 20.00 from the four start states.")
    result = cell(tmp_path, "fb_divider", swap("startup_ratio_1 = 20",
                                               "startup_ratio_3 = 20.336"))
    assert "Divides by 20.34, 20.00, 20.00 and 20.00" in result.text
    result = cell(tmp_path, "fb_divider", lambda text: text.replace(
        "startup_ratio_1 = 20\n", "startup_ratio_1 = 19.6\n").replace("20.336", "20.2"))
    assert "a start state dividing by 19.60" in result.text
    result = cell(tmp_path, "fb_divider", lambda text: text.replace("20.336", "20.05"))
    assert result.works


def test_prescaler_known_answer_and_misses(tmp_path):
    result = cell(tmp_path, "prescaler")
    assert result.works
    assert result.text == ("Works. Divides by 8.000 at 720 MHz, its first stage clock at most "
                           "4 mV when stopped.")
    result = cell(tmp_path, "prescaler", lambda text: text.replace(
        "out_ratio = 8.0000037000e+00", "out_ratio = 4.0"))
    assert not result.works and "the ratio not 8" in result.text
    result = cell(tmp_path, "prescaler", lambda text: text.replace(
        "gated_max_stopped   =  4.296364e-03", "gated_max_stopped   =  3.100000e-01").replace(
        "gated_max_stopped = 4.2963640000e-03", "gated_max_stopped = 3.1e-01"))
    assert not result.works and "running on when stopped" in result.text


def test_buffer_worst_duty_in_both_orders(tmp_path):
    print("buffer: 48.46% on clk_i at 720 MHz against 51.20%, then 48.80% against 51.54%")
    result = cell(tmp_path, "tile_buffer")
    assert not result.works
    assert result.text == ("Fails, a cycle outside 50 ± 1.5%. Worst cycle 48.46% (clk_i, "
                           "720 MHz).")
    result = cell(tmp_path, "tile_buffer", lambda text: text.replace(
        "duty_clk_i_720_min = 48.46", "duty_clk_i_720_min = 48.8").replace(
        "duty_clk_q_480_max = 51.2", "duty_clk_q_480_max = 51.54"))
    assert "Worst cycle 51.54% (clk_q, 480 MHz)" in result.text
    result = cell(tmp_path, "tile_buffer", lambda text: text.replace(
        "duty_clk_i_720_min = 48.46", "duty_clk_i_720_min = 48.8"))
    assert result.works and "Worst cycle 51.20% (clk_q, 480 MHz)" in result.text


def test_buffer_failed_edge_measure_fails(tmp_path):
    print("a failed edge measure leaves the last value in place, so the duty does not decide")
    result = cell(tmp_path, "tile_buffer", lambda text: text.replace(
        "measuring 720 MHz\n", "measuring 720 MHz\nError: measure  tn  when(WHEN) : out of "
        "interval\n"))
    assert not result.works
    assert result.text == "Fails, the measure tn failed, so the figures after it do not decide."


def test_tile_code_is_linear_between_codes():
    print("tile: 424 MHz at code 24 of 400 + 1 MHz a code, 448 MHz at code 40 on a 2 MHz step")
    frequencies = {0: 400.0, 32: 432.0, 64: 496.0}
    assert crossings_table.tile_code(frequencies, 424.0) == pytest.approx((24.0, 1.0))
    assert crossings_table.tile_code(frequencies, 448.0) == pytest.approx((40.0, 2.0))
    assert crossings_table.tile_code(frequencies, 497.0) is None
    assert crossings_table.tile_code(frequencies, 399.0) is None
    with pytest.raises(crossings_table.Undecided, match="falls from code 32 to code 64"):
        crossings_table.tile_code({0: 400.0, 32: 432.0, 64: 430.0}, 410.0)


def range_lines(number, frequency):
    """A text edit that gives range `number` the frequency(code) at every measured code."""
    def change(text):
        lines = []
        for line in text.splitlines():
            name = line.split(" = ")[0]
            if name.startswith("fmhz_rc") and int(name[7:]) // 1000 == number:
                line = f"{name} = {frequency(int(name[7:]) % 1000)}"
            lines.append(line)
        return "\n".join(lines) + "\n"
    return change


def started(text):
    return text.replace("swing_rc0 = 0.004", "swing_rc0 = 0.8")


def test_tile_known_answer(tmp_path):
    print("tile: range 0 code 0 swings 4 mV, so 480 MHz, which calibration puts in range 0, "
          "fails; started, every target has 37 to 79 codes to spare")
    result = cell(tmp_path, "tile_divider")
    assert not result.works
    assert result.text == (
        "Fails, under 0.5 V of swing at range 0 code 0 and 480 MHz in range 0, which does not "
        "run at 1 of 9 measured codes. Least swing 0.00 V (range 0 code 0). Ranges 1, "
        "2 and 3 run 380–699, 470–852 and 560–1006 MHz from code 0 to 255. Calibration places "
        "576 MHz at range 1 code 157 (61 codes to spare), 640 MHz at range 2 code 113 (79 codes "
        "to spare) and 720 MHz at range 2 code 167 (50 codes to spare).")
    result = cell(tmp_path, "tile_divider", started)
    assert result.works
    assert "Least swing 0.80 V (range 0 code 0)" in result.text
    assert "Ranges 0, 1, 2 and 3 run 300–555, 380–699, 470–852 and 560–1006 MHz" in result.text
    assert "480 MHz at range 0 code 180 (37 codes to spare)" in result.text


def test_tile_mismatch_shift_counts(tmp_path):
    print("tile: range 0 at 400 + 0.5 MHz a code puts 480 MHz at code 160, 95 codes from the "
          "top less a 77-code shift, 18 to spare")
    result = cell(tmp_path, "tile_divider",
                  lambda text: range_lines(0, lambda code: 400 + 0.5 * code)(started(text)))
    assert not result.works
    assert "Fails, 480 MHz 18 codes to spare in range 0." in result.text
    assert "480 MHz at range 0 code 160 (18 codes to spare)" in result.text


def test_tile_range_as_calibration_picks_it(tmp_path):
    print("tile: range 3 at 600 + 2 MHz a code holds 720 MHz at code 60, but calibration picks "
          "range 2 (code 128 at 662 against 856 MHz), where it sits at code 167")
    result = cell(tmp_path, "tile_divider",
                  lambda text: range_lines(3, lambda code: 600 + 2 * code)(started(text)))
    assert result.works
    assert "720 MHz at range 2 code 167 (50 codes to spare)" in result.text
    print("tile: with range 2 at 512 + 1 MHz a code, 720 MHz goes to range 2 at code 208")
    result = cell(tmp_path, "tile_divider", lambda text: range_lines(
        2, lambda code: 512 + code)(range_lines(3, lambda code: 600 + 2 * code)(started(text))))
    assert not result.works
    assert "720 MHz at range 2 code 208 (-11 codes to spare)" in result.text
    assert "Fails, 720 MHz -11 codes to spare in range 2." in result.text


def test_tile_still_code_128_counts_nothing(tmp_path):
    print("tile: range 1 still at code 128 counts 0 MHz, so 576 MHz goes to range 2")
    result = cell(tmp_path, "tile_divider", lambda text: started(text).replace(
        "swing_rc1128 = 0.9", "swing_rc1128 = 0.004"))
    assert not result.works
    assert result.text.startswith("Fails, under 0.5 V of swing at range 1 code 128. ")
    assert "Ranges 0, 1, 2 and 3 run" in result.text
    assert "576 MHz at range 2 code 71 (40 codes to spare)" in result.text


def test_tile_without_a_period_fails(tmp_path):
    print("tile: no period at range 3 code 255, then at every end code")
    result = cell(tmp_path, "tile_divider", lambda text: started(text).replace(
        "fmhz_rc3255 = 1006.25", "fmhz_rc3255 = 0"))
    assert not result.works
    assert result.text.startswith("Fails, no period at range 3 code 255.")
    result = cell(tmp_path, "tile_divider", lambda text: "\n".join(
        f"{line.split(' = ')[0]} = 0" if line.startswith("fmhz_rc") and
        line.split(" = ")[0][-3:] in ("rc0", "000", "255") else line
        for line in text.splitlines()))
    assert result.text.startswith("Fails, no period at 8 codes")


def test_tile_without_code_128_fails(tmp_path):
    print("tile: a log without range 2 code 128, which calibration needs")
    result = cell(tmp_path, "tile_divider", lambda text: text.replace(
        "fmhz_rc2128 = 662\n", ""))
    assert result == crossings_table.Cell(
        False, "Fails, the log does not give codes 0, 128 and 255 of all four ranges.")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("i_cp_ua             =  8.990000e+00", "i_cp_ua = eight"),
     "garbled figure line"),
    (lambda text: text.replace("t_ring_us = 1.610000e+00", "t_ring_us = 1.61.0"),
     "garbled figure line"),
    (lambda text: text.replace("power_mw = 1.550000e-01", "power_mw = nan"),
     "garbled figure line"),
    (lambda text: text.replace("power_mw = 1.550000e-01", "power_mw = 1e999"), "not finite"),
    (lambda text: text + "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06\n",
     "ngspice stopped"),
    (lambda text: text + "tran simulation(s) aborted\n", "ngspice stopped"),
    (lambda text: "Note: Compatibility modes selected: hs a\n", "no figure"),
])
def test_garbled_log_fails(tmp_path, change, message):
    print(f"a log that should fail with '{message}'")
    with pytest.raises(crossings_table.TableError, match=message):
        log_of(tmp_path, "bias_startup", change)


def test_missing_figure_fails_the_cell(tmp_path):
    print("a bias log without i_cp_ua, as after a failed measure")
    result = cell(tmp_path, "bias", lambda text: text.replace(
        "i_cp_ua             =  8.990000e+00\n", ""))
    assert not result.works
    assert result.text == "Fails, the log gives no i_cp_ua."
    result = cell(tmp_path, "bias", lambda text: text.replace(
        "t_ring_us = 1.610000e+00", "t_ring_us = "))
    assert result.text == "Fails, the log gives no t_ring_us."


def test_missing_or_failed_runs_fail(tmp_path):
    print("no folder, no exit status, a failed simulation, and no log")
    with pytest.raises(crossings_table.TableError, match="no run folder"):
        crossings_table.read_run(tmp_path / "absent")
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(crossings_table.TableError, match="no exit status"):
        crossings_table.read_run(run)
    (run / "status").write_text("1\n")
    with pytest.raises(crossings_table.TableError, match=r"simulation failed \(exit 1\)"):
        crossings_table.read_run(run)
    (run / "status").write_text("0\n")
    with pytest.raises(crossings_table.TableError, match="no log"):
        crossings_table.read_run(run)
    shutil.copy(CASES / "pfd_reset.log", run / "deck.log")
    assert crossings_table.read_run(run).value("delay_line_ps") == pytest.approx(283)


def test_table_of_case_runs(tmp_path):
    print("every block's case at all four crossings: ten rows, no problem")
    text, problems = crossings_table.table(runs(tmp_path), "case7")
    assert problems == []
    lines = text.splitlines()
    assert lines[0].startswith(".. Generated by scripts/crossings_table.py")
    assert "case7" in lines[0]
    rows = [line for line in lines if line.startswith("   * - ")]
    assert [row[7:] for row in rows] == ["Block"] + list(BLOCKS)
    assert "     - slow_cold (ss, 1.71 V, -40 °C, R and C high)" in lines
    assert "     - fast_passives_high (ff, 1.89 V, -40 °C, R and C high)" in lines
    cells = [line for line in lines if line.startswith("     - Works.")
             or line.startswith("     - Fails,")]
    assert len(cells) == 40


def test_table_with_a_failed_and_a_missing_run(tmp_path):
    print("a failed pump run and a missing prescaler run: failed cells and two problems")
    folder = runs(tmp_path, failed={"charge_pump_currents-fast_hot"},
                  absent={"prescaler_clock-slow_cold"})
    text, problems = crossings_table.table(folder, "case")
    assert len(problems) == 2
    assert "simulation failed (exit 1)" in problems[0]
    assert "no run folder" in problems[1]
    assert "     - Fails, the simulation failed (exit 1)." in text.splitlines()
    assert "     - Fails, no run folder." in text.splitlines()


def test_runner_writes_the_table_and_fails_on_a_failed_run(tmp_path):
    print("scripts/crossings.py --table-only on case runs, then with one failed run")
    table = tmp_path / "crossings.rst"
    command = [sys.executable, str(ROOT / "scripts" / "crossings.py"), "--table-only",
               "--out", str(runs(tmp_path / "good")), "--table", str(table)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert table.read_text().startswith(".. Generated by scripts/crossings_table.py")
    command[command.index("--out") + 1] = str(runs(tmp_path / "bad",
                                                   failed={"tile_free-slow_cold"}))
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1
    assert "crossings: FAILED:" in result.stdout
    result = subprocess.run(command + ["--jobs", "5"], capture_output=True, text=True)
    assert result.returncode != 0 and "1 to 4" in result.stderr
    result = subprocess.run(command[:2] + ["--deck", "tile_fre", "--out", str(tmp_path / "none")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no block uses deck tile_fre" in result.stderr
    assert not (tmp_path / "none").exists()
