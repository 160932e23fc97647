"""Bench helpers"""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from elmwood import blocks, spice

ROOT = Path(__file__).resolve().parent.parent
loader = importlib.util.spec_from_file_location("pll_bench", ROOT / "benches" / "pll.py")
pll = importlib.util.module_from_spec(loader)
loader.loader.exec_module(pll)


def test_measured_reads_meas_and_echo_lines():
    log = "period0             =  1.041667e-09 targ=  2.0e-08 trig=  1.0e-08\noverdrive = 0.42\n"
    values = spice.measured(log, ["period0", "overdrive"])
    assert values["period0"] == pytest.approx(1.041667e-09)
    assert values["overdrive"] == pytest.approx(0.42)


def test_measured_fails_on_missing_or_garbled_value():
    with pytest.raises(RuntimeError):
        spice.measured("period1 = 1e-9\n", ["period0"])
    with pytest.raises(RuntimeError):
        spice.measured("period0 = failed\n", ["period0"])


def test_failed_measure_is_recognised():
    assert spice.failed("Error: measure  period0  from=...: out of interval\n", "period0")
    assert not spice.failed("period0 = 1e-9\n", "period0")


def test_bits_put_the_lsb_first():
    assert spice.bits(1, 4) == "one zero zero zero"
    assert spice.bits(8, 4) == "zero zero zero one"
    assert spice.bits(68, 8) == "zero zero one zero zero zero one zero"


def test_interpolation_finds_the_control_voltage():
    curve = [(0.6, 900e6), (0.8, 950e6), (1.0, 1000e6)]
    assert blocks.interpolate_voltage(curve, 960e6) == pytest.approx(0.84)
    assert blocks.interpolate_voltage(list(reversed(curve)), 960e6) == pytest.approx(0.84)
    with pytest.raises(RuntimeError):
        blocks.interpolate_voltage([(0.6, 900e6), (0.8, 900e6)], 960e6)


def test_targets_follow_the_ratios():
    assert blocks.target("4_3") == pytest.approx(720e6)
    assert blocks.target("3_2") == pytest.approx(640e6)
    assert blocks.target("5_3") == pytest.approx(576e6)
    assert blocks.target("2") == pytest.approx(480e6)


def clock_wave(frequency, stop, step=5e-12, vdd=1.8):
    time = np.arange(0, stop, step)
    return time, vdd / 2 * (1 + np.sin(2 * np.pi * frequency * time))


def test_lock_verdict_needs_both_windows_on_the_goal():
    stop = blocks.LOCK_SETTLE + 60e-9
    time, wave = clock_wave(576e6, stop)
    run = blocks.lock_verdict(time, wave, 0.9, 576e6)
    assert run.locked
    assert run.duty_min == pytest.approx(50, abs=0.5)
    off = blocks.lock_verdict(time, wave, 0.9, 577e6)
    assert not off.locked


def test_lock_verdict_sees_a_slow_beat_and_a_short_run():
    stop = blocks.LOCK_SETTLE + 60e-9
    time, wave = clock_wave(576.2e6, stop)
    assert not blocks.lock_verdict(time, wave, 0.9, 576e6).locked
    time, wave = clock_wave(576e6, blocks.LOCK_SETTLE + 20e-9)
    assert not blocks.lock_verdict(time, wave, 0.9, 576e6).locked


def test_reference_edges_advance_by_the_step():
    text = pll.reference_pwl(10e-9, 6, 3, 1e-9)
    values = [float(field) for field in text.replace("{vdd}", "1").split()]
    times = values[0::2]
    falling = [times[index] for index in range(1, len(times) - 1, 4)]
    spacing = np.diff(falling)
    assert spacing[0] == pytest.approx(pll.REF_PERIOD, rel=1e-9, abs=0)
    assert spacing[2] == pytest.approx(pll.REF_PERIOD - 1e-9, rel=1e-9, abs=0)
    assert spacing[3] == pytest.approx(pll.REF_PERIOD, rel=1e-9, abs=0)
    assert all(np.diff(times) > 0)


def test_binds_reads_the_rows_corners():
    from elmwood import kit
    assert kit.binds("model.phase_margin_deg", "fast")
    assert kit.binds("model.jitter_rms_ps", "slow")
    assert not kit.binds("model.jitter_rms_ps", "typical")
    assert not kit.binds("model.no_such_figure", "slow")


def test_spice_numbers_take_their_suffix():
    assert spice.spice_number("20n") == pytest.approx(20e-9)
    assert spice.spice_number("1.5u") == pytest.approx(1.5e-6)
    assert spice.spice_number("3e-9") == pytest.approx(3e-9)
    assert spice.spice_number("2meg") == pytest.approx(2e6)
    assert spice.spice_number("5ns") == pytest.approx(5e-9)
    with pytest.raises(ValueError):
        spice.spice_number("n20")
    with pytest.raises(ValueError):
        spice.spice_number("")


def test_simulated_time_counts_each_block_by_its_instances():
    tile = "xtile0 a b tile_top\n.tran 20p 55n 0 20p\n"
    assert spice.simulated_time(tile) == ("tile", pytest.approx(55e-9))
    two = "xtile0 a tile_top\nxtile1 b tile_top\n.tran 20p 100n\n"
    assert spice.simulated_time(two) == ("tile", pytest.approx(200e-9))
    loop = "xpll a pll_top\nxtile a b tile_top\n.tran 20p 700n 0 20p\n"
    assert spice.simulated_time(loop) == ("loop", pytest.approx(700e-9))
    ring = "xvco0 a vco\nxdiv0 b fb_divider\n.tran 20p 40n\n"
    assert spice.simulated_time(ring) == ("vco", pytest.approx(40e-9))
    settle = "xpfd a pfd\nxcp b charge_pump\nxfilter c loop_filter\n.tran 20p 3u\n"
    assert spice.simulated_time(settle) == ("settling", pytest.approx(3e-6))
    assert spice.simulated_time(tile, section="noise") == ("noise", pytest.approx(55e-9))


def test_simulated_time_ignores_analyses_without_a_transient():
    assert spice.simulated_time("xtile0 a tile_top\n.control\nop\n.endc\n") == (None, 0.0)


def test_simulated_time_reads_instances_outside_subcircuits_only():
    deck = ".subckt wrap a\nxin a tile_top\n.ends\nxvco a vco\n.tran 1p 10n\n"
    assert spice.simulated_time(deck) == ("vco", pytest.approx(10e-9))


def test_simulated_time_fails_on_an_unknown_deck():
    with pytest.raises(ValueError):
        spice.simulated_time("xfoo a something\n.tran 1p 10n\n")
    with pytest.raises(ValueError):
        spice.simulated_time("xtile0 a tile_top\n.tran 20p garbled\n")


@pytest.mark.parametrize("load, free", [(0.0, True), (7.0, True), (7.2, False), (15.8, False)])
def test_core_free_from_the_load(monkeypatch, load, free):
    monkeypatch.setattr(spice.os, "getloadavg", lambda: (load, 0.0, 0.0))
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 8)
    assert spice.core_free() is free


def overlap(monkeypatch, free):
    """Largest number of decks that ran at once, with the machine's cores free or not."""
    import threading
    import time

    state = {"now": 0, "most": 0}
    lock = threading.Lock()

    def simulate(self, name, deck, may_fail=()):
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        time.sleep(0.05)
        with lock:
            state["now"] -= 1
        return f"log of {name}"

    monkeypatch.setattr(spice, "core_free", lambda: free)
    monkeypatch.setattr(spice, "LOAD_POLL", 0.01)
    monkeypatch.setattr(spice.Bench, "simulate", simulate)
    bench = object.__new__(spice.Bench)
    logs = spice.Bench.simulate_all(bench, [(f"deck{index}", "") for index in range(5)])
    assert logs == [f"log of deck{index}" for index in range(5)]
    return state["most"]


def test_decks_run_two_at_a_time_on_free_cores(monkeypatch):
    assert overlap(monkeypatch, True) == 2


def test_decks_run_one_at_a_time_on_a_busy_machine(monkeypatch):
    assert overlap(monkeypatch, False) == 1


def test_a_failed_deck_fails_the_batch(monkeypatch):
    def simulate(self, name, deck, may_fail=()):
        if name == "deck1":
            raise RuntimeError("ngspice failed on deck1")
        return name

    monkeypatch.setattr(spice, "core_free", lambda: True)
    monkeypatch.setattr(spice.Bench, "simulate", simulate)
    bench = object.__new__(spice.Bench)
    with pytest.raises(RuntimeError, match="deck1"):
        spice.Bench.simulate_all(bench, [(f"deck{index}", "") for index in range(3)])


def map_overlap(monkeypatch, free, count=5):
    """Largest number of free_map calls that ran at once, and the results in order."""
    import threading
    import time

    state = {"now": 0, "most": 0}
    lock = threading.Lock()

    def call(item):
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        # later items finish first, so that an order taken from completion would show
        time.sleep(0.01 * (count - item))
        with lock:
            state["now"] -= 1
        return item * item

    monkeypatch.setattr(spice, "core_free", lambda: free)
    monkeypatch.setattr(spice, "LOAD_POLL", 0.005)
    results = spice.free_map(call, range(count))
    return results, state["most"]


def test_free_map_keeps_the_items_order(monkeypatch):
    results, most = map_overlap(monkeypatch, True)
    assert results == [0, 1, 4, 9, 16]
    assert most == 2


def test_free_map_runs_one_call_at_a_time_on_a_busy_machine(monkeypatch):
    results, most = map_overlap(monkeypatch, False)
    assert results == [0, 1, 4, 9, 16]
    assert most == 1


def test_free_map_fails_on_a_failed_call(monkeypatch):
    def call(item):
        if item == 2:
            raise RuntimeError("call 2 failed")
        return item

    monkeypatch.setattr(spice, "core_free", lambda: True)
    with pytest.raises(RuntimeError, match="call 2"):
        spice.free_map(call, range(4))


def test_free_map_of_nothing_is_empty():
    assert spice.free_map(lambda item: item, []) == []


def test_noise_deck_with_klu_fails():
    noise = ("* pump noise\n.options method=trap klu\n.control\nop\n"
             "noise v(sense) vout dec 5 1 1e9\n")
    with pytest.raises(RuntimeError, match="KLU"):
        spice.check_solver("pump", noise)
    spice.check_solver("pump", noise.replace(" klu", ""))
    spice.check_solver("lock", "* lock\n.options method=trap klu\n.tran 1p 1n\n")

