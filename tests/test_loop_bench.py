"""Loop bench timing and tile phase"""

import importlib.util
import os
import sys
import threading
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
loader = importlib.util.spec_from_file_location("pll_loop_bench", ROOT / "benches" / "pll.py")
pll = importlib.util.module_from_spec(loader)
loader.loader.exec_module(pll)
loader = importlib.util.spec_from_file_location("step_compare",
                                                ROOT / "scripts" / "step_compare.py")
step_compare = importlib.util.module_from_spec(loader)
loader.loader.exec_module(step_compare)

CLOCK = 1 / 960e6
TILE = 1 / 576e6
GRID = CLOCK / 3


def edges(period, first, stop):
    return first + period * np.arange(int((stop - first) / period) + 1)


def locked_tile(delay, stop=200e-9, jitter=None):
    """Clock edges from 1 ns and tile edges `delay` after the clock's grid, with an optional
    repeating offset per tile cycle of the pattern."""
    clock = edges(CLOCK, 1e-9, stop)
    tile = edges(TILE, 1e-9 + delay, stop)
    if jitter is not None:
        tile = tile + np.resize(jitter, tile.size)
    return clock, tile


def test_pattern_phase_reads_the_delay_modulo_the_grid():
    print("pattern phase of a locked tile 100 ps after the grid")
    clock, tile = locked_tile(100e-12)
    times, delays, grid = pll.pattern_phase(tile, clock, 20e-9, 120e-9)
    assert grid == pytest.approx(GRID, rel=1e-9)
    assert times.size == pytest.approx((100e-9 / CLOCK) // 5, abs=1)
    assert np.all(np.diff(times) > 0)
    assert delays == pytest.approx(100e-12, abs=1e-15)


def test_pattern_phase_swapped_edges_give_the_other_side():
    print("tile and clock swapped")
    clock, tile = locked_tile(100e-12)
    _, delays, _ = pll.pattern_phase(clock, tile, 20e-9, 120e-9)
    assert not np.allclose(delays, 100e-12, atol=5e-12)


def test_pattern_phase_averages_the_pattern_jitter_out():
    print("pattern jitter of +4, -1 and -3 ps on the three tile cycles")
    clock, tile = locked_tile(200e-12, jitter=[4e-12, -1e-12, -3e-12])
    _, delays, _ = pll.pattern_phase(tile, clock, 20e-9, 120e-9)
    assert delays == pytest.approx(200e-12, abs=0.5e-12)
    assert np.ptp(delays) < 1e-15


def test_pattern_phase_follows_a_beat():
    print("tile 1 MHz above 576 MHz")
    clock = edges(CLOCK, 1e-9, 200e-9)
    tile = edges(1 / 577e6, 1.05e-9, 200e-9)
    times, delays, grid = pll.pattern_phase(tile, clock, 20e-9, 180e-9)
    slope = np.polyfit(times, pll.unwrap_delays(delays, grid), 1)[0]
    assert slope == pytest.approx(-1e6 / 576e6, rel=0.02)


def test_pattern_phase_needs_a_whole_pattern():
    clock, tile = locked_tile(100e-12)
    with pytest.raises(ValueError):
        pll.pattern_phase(tile, clock, 20e-9, 22e-9)
    with pytest.raises(ValueError):
        pll.pattern_phase(tile, [], 20e-9, 120e-9)


def test_settling_fit_finds_the_locked_delay_and_time_constant():
    print("exponential settling to 300 ps, across the grid's wrap")
    times = 12e-9 + 5.2e-9 * np.arange(9)
    delays = (300e-12 + 80e-12 * np.exp(-(times - times[0]) / 12e-9)) % GRID
    locked, tau, scatter = pll.settling_fit(times, delays, GRID)
    assert locked == pytest.approx(300e-12, abs=0.05e-12)
    assert tau == pytest.approx(12e-9, rel=0.01)
    assert scatter < 0.01e-12
    locked, tau, _ = pll.settling_fit(times, (50e-12 - 60e-12 * np.exp(
        -(times - times[0]) / 6e-9)) % GRID, GRID)
    assert locked == pytest.approx(50e-12, abs=0.05e-12)
    assert tau == pytest.approx(6e-9, rel=0.01)


def test_settling_fit_needs_four_patterns():
    with pytest.raises(ValueError):
        pll.settling_fit([0, 5e-9, 10e-9], [1e-12, 2e-12, 3e-12], GRID)


def test_phase_at_extrapolates_the_free_running_tile():
    print("free-running tile at 567 MHz, phase at 10 ns")
    clock = edges(CLOCK, 0.3e-9, 30e-9)
    tile = edges(1 / 567e6, 0.9e-9, 9.99e-9)
    delay, grid = pll.phase_at(tile, clock, 10e-9)
    following = edges(1 / 567e6, 0.9e-9, 30e-9)
    near = clock[np.argsort(np.abs(clock - 10e-9))[:5]]
    expected = [(following[following > edge][0] - edge) % GRID for edge in np.sort(near)]
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.array(expected) / GRID))) % (2 * np.pi)
    assert grid == pytest.approx(GRID, rel=1e-9)
    assert delay == pytest.approx(angle / (2 * np.pi) * GRID, abs=0.01e-12)


def test_tile_placement_moves_the_kick_onto_the_locked_phase():
    print("loop clock 120 ps later than the bench clock, locked delay 160 ps")
    bench_clock = edges(CLOCK, 0.0, 60e-9)
    loop_clock = bench_clock + 120e-12
    free = edges(1 / 567e6, 0.9e-9, 9.99e-9)
    injection = dict(free_edges=free, grid=GRID, locked=160e-12, clock_edges=bench_clock)
    shift, started = pll.tile_placement(injection, loop_clock)
    placed, _ = pll.phase_at(free + shift, loop_clock, 10e-9 + shift)
    assert 0 <= shift < GRID
    assert placed == pytest.approx(160e-12, abs=0.5e-12)
    steady = edges(TILE, 0.9e-9, 9.99e-9)
    _, started = pll.tile_placement(dict(injection, free_edges=steady), loop_clock)
    unshifted, _ = pll.phase_at(steady, loop_clock, 10e-9)
    assert (started - unshifted) % GRID == pytest.approx(120e-12, abs=0.5e-12)


def test_loop_timeline_fits_the_window_and_the_step_inside_the_span():
    print("release on a feedback edge at 71 ns")
    fb = np.array([8.6e-9, 29.4e-9, 50.2e-9, 71.0e-9])
    times = pll.loop_timeline(fb, 2e-12)
    period = pll.REF_PERIOD
    assert times["release_edge"] == pytest.approx(71.0e-9 - 2e-12)
    assert times["stop"] <= pll.LOOP_SPAN
    assert times["stop"] > pll.LOOP_SPAN - period
    assert times["window_stop"] - times["window"] == pytest.approx(20 * period)
    assert times["boundary"] == pytest.approx(times["window"] + 19.5 * period)
    assert times["last"] == pytest.approx(times["window"] + 24 * period - pll.PHASE_STEP)
    assert (times["window"] - times["release_edge"]) / period == pytest.approx(times["lead"])
    assert times["lead"] >= pll.SETTLE_CHECK + 1


def test_loop_timeline_fails_without_room_to_settle():
    with pytest.raises(RuntimeError):
        pll.loop_timeline(np.array([150e-9, 170.8e-9]), 0.0)


def test_settled_tile_sees_slips_and_movement():
    print("locked tile, then a tile 0.5 MHz off")
    clock, tile = locked_tile(100e-12)
    slips, move = pll.settled_tile(tile, clock, 50e-9, 50e-9 + 2 * pll.REF_PERIOD)
    assert slips == 0
    assert move < 1e-15
    beating = edges(1 / 576.5e6, 1.1e-9, 200e-9)
    slips, move = pll.settled_tile(beating, clock, 50e-9, 50e-9 + 2 * pll.REF_PERIOD)
    assert move == pytest.approx(0.5e6 / 576e6 * 2 * pll.REF_PERIOD, rel=0.15)
    fast = edges(1 / 600e6, 1.1e-9, 200e-9)
    slips, _ = pll.settled_tile(fast, clock, 50e-9, 50e-9 + 2 * pll.REF_PERIOD)
    assert slips == 1


class FakeBench:
    vdd = 1.8

    @staticmethod
    def preamble(title):
        return f"* {title}\n"


class FakeTile:
    range_code = 2
    centre_code = 122


SETTING = dict(band=4, cp_code=2, vctrl=0.8)


def test_blocks_alone_deck_counts_as_vco_and_starts_the_divider_as_the_loop():
    print("the PLL blocks alone and the loop start the divider alike")
    from elmwood import spice
    deck = pll.vco_deck(FakeBench, "align", SETTING, 0.8, 2e-9, pll.VCO_RUN)
    assert spice.simulated_time(deck) == ("vco", pytest.approx(pll.VCO_RUN))
    assert " tile_top" not in deck and " pll_top" not in deck
    assert pll.divider_start("xdiv.", 1.8) in deck
    loop = pll.loop_deck(FakeBench, "loop", SETTING, FakeTile, "0 1", 50e-9, 700e-9,
                         pll.LOOP_SAVE, 0.3e-9, 10.2e-9)
    assert spice.simulated_time(loop) == ("loop", pytest.approx(700e-9))
    assert pll.divider_start("xpll.xdiv.", 1.8) in loop
    assert "ikick_xtile xtile.in xtile.ip pulse(0 300u 3e-10" in loop


def test_divider_start_holds_count_zero_with_masters_on_their_outputs():
    text = pll.divider_start("xdiv.", 1.8)
    values = dict(item.split("=") for item in text.split())
    assert [values[f"v(xdiv.q{bit})"] for bit in range(3)] == ["0", "0", "0"]
    assert values["v(xdiv.next)"] == "1.8"
    assert values["v(xdiv.xff0.m)"] == "1.8"
    assert values["v(xdiv.xff1.m)"] == values["v(xdiv.q0)"]
    assert values["v(xdiv.xff2.m)"] == values["v(xdiv.q1)"]



def tran_step(deck):
    (line,) = [line for line in deck.splitlines() if line.startswith(".tran")]
    words = line.split()
    assert words[1] == words[4]
    return float(words[1]), float(words[2])


def test_loop_decks_run_at_the_step_they_are_given():
    print("alignment, settling and transistor decks at the bench's step and at a quarter")
    params = SimpleNamespace(tuning=[(0.6, 900e6), (0.8, 960e6), (1.0, 1020e6)])
    decks = {
        "vco": lambda step: pll.vco_deck(FakeBench, "align", SETTING, 0.8, 2e-9, 75e-9, step),
        "loop": lambda step: pll.loop_deck(FakeBench, "loop", SETTING, FakeTile, "0 1", 50e-9,
                                           700e-9, pll.LOOP_SAVE, 0.3e-9, 10.2e-9, step),
        "settle": lambda step: pll.settling_deck(FakeBench, SETTING, params, 3e-6, step),
    }
    assert tran_step(decks["vco"](pll.LOOP_STEP)) == (pytest.approx(20.83e-12), 75e-9)
    assert tran_step(decks["loop"](pll.LOOP_STEP / 4)) == (pytest.approx(5.208e-12), 700e-9)
    assert tran_step(decks["settle"](pll.SETTLE_STEP / 4)) == (pytest.approx(5e-12), 3e-6)
    assert tran_step(pll.settling_deck(FakeBench, SETTING, params, 3e-6)) == \
        (pytest.approx(20e-12), 3e-6)
    for deck in decks.values():
        with pytest.raises(ValueError):
            deck(-pll.LOOP_STEP)


def test_tran_line_holds_the_step_and_stop():
    assert pll.tran_line(20e-12, 3.03125e-6) == ".tran 2e-11 3.03125e-06 0 2e-11"
    assert pll.LOOP_STEP == pytest.approx(1 / (50 * 960e6))
    for step, stop in ((0.0, 1e-6), (1e-6, 1e-9), (float("nan"), 1e-6), (1e-12, float("inf"))):
        with pytest.raises(ValueError):
            pll.tran_line(step, stop)


FAKE_NGSPICE = """#!{python}
import sys, time
print("output of", sys.argv[-1])
print("errors of", sys.argv[-1], file=sys.stderr)
while time.process_time() < {seconds}:
    pass
sys.exit({code})
"""


def fake_ngspice(tmp_path, monkeypatch, seconds, code, tools="tools"):
    tools = tmp_path / tools
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable, seconds=seconds, code=code))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")
    return deck


def test_ngspice_run_returns_its_own_cpu_and_log(tmp_path, monkeypatch):
    print("a run that spends 0.4 s of CPU while the caller waits")
    from elmwood import spice
    deck = fake_ngspice(tmp_path, monkeypatch, 0.4, 0)
    code, log, cpu = spice.run_ngspice(deck)
    assert code == 0
    assert log == "output of deck.sp\nerrors of deck.sp\n"
    assert cpu == pytest.approx(0.4, abs=0.12)


def test_ngspice_run_passes_its_exit_code_on(tmp_path, monkeypatch):
    from elmwood import spice
    code, log, cpu = spice.run_ngspice(fake_ngspice(tmp_path, monkeypatch, 0.0, 3))
    assert code == 3
    assert cpu < 0.2
    with pytest.raises(FileNotFoundError):
        spice.run_ngspice(tmp_path / "absent" / "deck.sp")


def test_bench_counts_cpu_by_account(tmp_path, monkeypatch, capsys):
    print("a settling deck of 3 us that spends 0.3 s")
    from elmwood import spice
    fake_ngspice(tmp_path, monkeypatch, 0.3, 0)
    bench = object.__new__(spice.Bench)
    bench.name, bench.corner, bench.folder = "loop", "slow", tmp_path
    bench.simulated = dict.fromkeys(spice.ACCOUNTS, 0.0)
    bench.spent = dict.fromkeys(spice.ACCOUNTS, 0.0)
    bench.section_name = None
    bench.lock = threading.Lock()
    deck = "xcp a charge_pump\nxfilter b loop_filter\n.tran 20p 3u\n"
    assert bench.simulate("settle", deck) == "output of settle.sp\nerrors of settle.sp\n"
    assert bench.simulated["settling"] == pytest.approx(3e-6)
    assert bench.spent["settling"] == pytest.approx(0.3, abs=0.1)
    assert bench.spent["loop"] == 0.0
    bench.report_time()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert float(printed["cpu_settling_s"]) == pytest.approx(bench.spent["settling"], rel=1e-5)
    assert float(printed["sim_settling_ns"]) == pytest.approx(3000)
    fake_ngspice(tmp_path, monkeypatch, 0.0, 1, tools="failing")
    with pytest.raises(RuntimeError, match="exit 1"):
        bench.simulate("settle", deck)


def write_log(folder, figures):
    folder.mkdir()
    (folder / "command.log").write_text("loop: corner slow\n" + "".join(
        f"{name} = {value}\n" for name, value in figures.items()) + "loop: done in 9 s\n")
    return folder


STEP_FIGURES = dict(static_offset_ps=49.05, lock_error_ps=51.94, lock_error_transistor_ps=51.94,
                    settling_static_ps=33.10, lock_error_settling_ps=33.65, dj_pp_ps=23.22,
                    cpu_s=895)


def test_step_compare_judges_the_offsets_within_10_ps(tmp_path):
    print("quarter-step run 1.1 ps above, then 12 ps below")
    step = step_compare.figures(write_log(tmp_path / "step", STEP_FIGURES))
    assert step["static_offset_ps"] == 49.05
    quarter = dict(step, static_offset_ps=50.15, cpu_s=2214)
    rows, failing = step_compare.compare(step, quarter)
    assert failing == []
    by_name = {row[0]: row for row in rows}
    assert by_name["static_offset_ps"][3] == pytest.approx(1.1)
    assert by_name["cpu_s"][3] == pytest.approx(1319)
    assert not by_name["cpu_s"][4]
    _, failing = step_compare.compare(step, dict(quarter, static_offset_ps=37.05))
    assert failing == ["static_offset_ps"]
    _, failing = step_compare.compare(step, dict(quarter, lock_error_ps=float("nan")))
    assert failing == ["lock_error_ps"]


def test_step_compare_fails_on_missing_or_garbled_runs(tmp_path):
    with pytest.raises(ValueError):
        step_compare.figures(tmp_path / "absent")
    with pytest.raises(ValueError):
        step_compare.figures(write_log(tmp_path / "garbled", dict(static_offset_ps="4x.1")))
    step = dict(STEP_FIGURES)
    del step["settling_static_ps"]
    _, failing = step_compare.compare(step, STEP_FIGURES)
    assert failing == ["settling_static_ps"]
