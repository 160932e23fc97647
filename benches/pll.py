#!/usr/bin/env python3
"""PLL model and loop benches"""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elmwood import blocks, kit, measure  # noqa: E402
from elmwood.model import loop as loop_model  # noqa: E402
from elmwood.model import noise as noise_model  # noqa: E402
from elmwood.model import sequence, tile as tile_model  # noqa: E402
from elmwood.spice import Bench, bits, figure  # noqa: E402

REF_PERIOD = 1 / blocks.REF_HZ
PHASE_STEP = 1e-9
PREROLL = 100e-9
CYCLES_LOCKED = 10
CYCLES_STEP = 15
TILE_SKIP = 5
LONG_CYCLES = 72
ALIGN_TOLERANCE = 0.1e6
SETTLE_CYCLES = 144
SETTLE_STEP = 20e-12
SETTLE_BAND = 100e-12
SETTLE_HOLD = 20
JITTER_BAND = (10e3, 24e6)
EDGE = 200e-12

# nodes set at time zero, so that neither ring rests at its balanced point
FILTER_C1 = "zero"


# PLL settings, as the start-up sequence picks them

def pll_setting(bench):
    taps = blocks.tap_voltages(bench)
    bench.say(f"preset taps {taps[0]:.3f} {taps[1]:.3f} {taps[2]:.3f} V")
    band, frequencies, counts = blocks.search_band(bench, taps[1])
    bench.say("band search: " + ", ".join(f"{entry[0]}:{entry[1]}" for entry in counts)
              + f" -> band {band}")
    vctrl, curve = blocks.tuning_curve(bench, band, taps, frequencies[band])
    cp_code, count_low, count_high = blocks.choose_gain(curve, taps)
    gain = blocks.kvco(curve)
    bench.say(f"band {band}, locked vctrl {vctrl:.4f} V, Kvco {gain / 1e6:.1f} MHz/V, "
              f"counts {count_low} and {count_high}, cp_code {cp_code}")
    figure("band", band)
    figure("vctrl_v", vctrl)
    figure("kvco_mhz_per_v", gain / 1e6)
    figure("cp_code", cp_code)
    for name, voltage in zip(("low", "middle", "high"), taps):
        figure(f"tap_{name}_v", voltage)
    with open(bench.folder / "bands.csv", "w") as handle:
        handle.write("band,frequency_mhz\n")
        for searched, frequency in sorted(frequencies.items()):
            handle.write(f"{searched},{frequency / 1e6:.4f}\n")
    with open(bench.folder / "tuning.csv", "w") as handle:
        handle.write("band,vctrl_v,frequency_mhz\n")
        for voltage, frequency in curve:
            handle.write(f"{band},{voltage:.5f},{frequency / 1e6:.4f}\n")
    return dict(taps=taps, band=band, vctrl=vctrl, curve=curve, cp_code=cp_code,
                counts=counts, gain_counts=(count_low, count_high), kvco=gain)


def local_gain(taps, curve, vctrl):
    """Slope of the tuning curve at the locked control voltage, from a parabola through the
    three taps. The refining points lie too close together for a slope of their own."""
    by_voltage = dict(curve)
    voltages = np.array(taps)
    frequencies = np.array([by_voltage[tap] for tap in taps])
    return float(np.polyval(np.polyder(np.polyfit(voltages, frequencies, 2)), vctrl))


def loop_parameters(bench, setting):
    """Pump, filter and detector as the model needs them, measured at this corner."""
    icp_up, icp_down = blocks.pump_currents(bench, setting["cp_code"], setting["vctrl"])
    r, c1, c2 = blocks.filter_values(bench)
    reset = blocks.pfd_reset_time(bench)
    bench.say(f"pump {icp_up * 1e6:.2f} / {icp_down * 1e6:.2f} uA, R {r / 1e3:.3f} kohm, "
              f"C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF, reset {reset * 1e12:.0f} ps")
    figure("icp_ua", (icp_up + icp_down) / 2 * 1e6)
    figure("pump_mismatch_pct", 100 * (icp_up - icp_down) / ((icp_up + icp_down) / 2))
    figure("filter_r_kohm", r / 1e3)
    figure("filter_c1_pf", c1 * 1e12)
    figure("filter_c2_pf", c2 * 1e12)
    figure("pfd_reset_ps", reset * 1e12)
    return loop_model.LoopParams(f_ref=blocks.REF_HZ, n=blocks.DIVIDE, icp_up=icp_up,
                                 icp_dn=icp_down, r=r, c1=c1, c2=c2,
                                 tuning=[tuple(point) for point in setting["curve"]],
                                 t_reset=reset)


# transistor loop run

def reference_pwl(first_edge, cycles, step_cycle, step):
    """Reference source edges: falling source edges make rising ref edges after the kit
    inverter. From step_cycle on, every edge comes `step` earlier."""
    points = [(0.0, "{vdd}")]
    for cycle in range(cycles):
        edge = first_edge + cycle * REF_PERIOD - (step if cycle >= step_cycle else 0.0)
        points += [(edge, "{vdd}"), (edge + EDGE, "0"),
                   (edge + REF_PERIOD / 2, "0"), (edge + REF_PERIOD / 2 + EDGE, "{vdd}")]
    return " ".join(f"{time:.12g} {level}" for time, level in points)


def loop_deck(bench, title, setting, tile, reference, release, stop, save):
    step = 1 / (blocks.STEPS_PER_CYCLE * blocks.VCO_HZ)
    vctrl = setting["vctrl"]
    return "\n".join([
        bench.preamble(title),
        "* supply of the IP alone",
        "vip vdd 0 {vdd}",
        "* reference through a kit inverter",
        f"vref refsrc 0 pwl({reference})",
        "rref refsrc refdrv 50",
        "xrefbuf refdrv 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2",
        "* pfd_hold from the logic",
        f"vhold holdsrc 0 pwl(0 0 {release:.6g} 0 {release + EDGE:.6g} {{vdd}})",
        "rhold holdsrc holddrv 50",
        "xholdbuf holddrv 0 0 vddb vddb hold sky130_fd_sc_hd__inv_2",
        f"xpll ref hold {bits(setting['band'], 4)} {bits(setting['cp_code'], 3)} zero zero zero "
        "fb clk960 ibtile ibtbuf vdd 0 pll_top",
        "* route from the PLL to the tile",
        "croute clk960 0 100f",
        "* injection enabled once the tile ring runs",
        f"vinj injsrc 0 pwl(0 0 {blocks.INJECTION_DELAY:.6g} 0 "
        f"{blocks.INJECTION_DELAY + 100e-12:.6g} {{vdd}})",
        "rinj injsrc inj 200",
        f"xtile clk960 {bits(tile.centre_code, 8)} {bits(tile.range_code, 2)} "
        f"{bits(blocks.INJ_STR, 2)} inj one zero ibtile ibtbuf clki clkq calclk vdd 0 tile_top",
        "cloadi clki 0 20f",
        "cloadq clkq 0 20f",
        f".ic v(xpll.vctrl)={vctrl:.5f} v(xpll.xfilter.{FILTER_C1})={vctrl:.5f} "
        f"v(xpll.xvco.{blocks.VCO_KICK})=0.2 {blocks.tile_start('xtile', bench.vdd)}",
        f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"save {' '.join(save)}",
        "run",
        f"wrdata {title}.txt {' '.join(save)}",
        ".endc",
        ".end",
        "",
    ])


LOOP_SAVE = ["v(ref)", "v(fb)", "v(clk960)", "v(clki)", "i(vip)"]


def alignment(bench, setting, tile, name):
    """The loop with the detector held: the last feedback edge of the preroll, the reference
    buffer's delay, and the feedback period at the preset control voltage."""
    level = bench.vdd / 2
    probe = 2e-9
    bench.say(f"{name} run: feedback edges with the detector held at "
              f"{setting['vctrl']:.4f} V")
    deck = loop_deck(bench, name, setting, tile, reference_pwl(probe, 4, 99, 0.0),
                     PREROLL + 1e-6, PREROLL, ["v(ref)", "v(fb)"])
    bench.simulate(name, deck)
    time, waves = measure.read_wrdata(bench.folder / f"{name}.txt", ["v(ref)", "v(fb)"])
    ref_edges = measure.crossings(time, waves["v(ref)"], level, "rise")
    fb_edges = measure.crossings(time, waves["v(fb)"], level, "rise")
    settled = [edge for edge in fb_edges if PREROLL / 2 < edge < PREROLL - 1e-9]
    if len(settled) < 2 or not len(ref_edges):
        raise RuntimeError(f"too few feedback or reference edges in the {name} run")
    period = (settled[-1] - settled[0]) / (len(settled) - 1)
    return settled[-1], ref_edges[0] - probe, period


def transistor_run(bench, setting, tile, locked=CYCLES_LOCKED, after=CYCLES_STEP):
    """Align the reference with the feedback, then run `locked` cycles in lock and `after`
    cycles after a 1 ns advance of the reference.

    The ring in the loop runs slightly off its own bench at the same control voltage (about
    1 MHz at slow), so the preset is corrected by the frequency that the first alignment run
    measures, through the tuning curve's slope, and aligned again.
    """
    cycles = locked + after + 2
    last, buffer_delay, period = alignment(bench, setting, tile, "align")
    offset = blocks.DIVIDE / period - blocks.VCO_HZ
    gain = local_gain(setting["taps"], setting["curve"], setting["vctrl"])
    bench.say(f"feedback at {blocks.DIVIDE / period / 1e6:.3f} MHz in the loop, "
              f"{offset / 1e6:+.3f} MHz from the tuning curve")
    if abs(offset) > ALIGN_TOLERANCE:
        setting = dict(setting, vctrl=setting["vctrl"] - offset / gain)
        last, buffer_delay, period = alignment(bench, setting, tile, "realign")
        bench.say(f"feedback at {blocks.DIVIDE / period / 1e6:.3f} MHz after the correction")
    figure("vctrl_preset_v", setting["vctrl"])
    figure("loop_offset_mhz", offset / 1e6)

    # put the reference edges on the feedback's, and release the detector just before one
    first = last - buffer_delay
    while first - REF_PERIOD > 5e-9:
        first -= REF_PERIOD
    release = last - 3e-9
    boundary = last + (locked - 0.5) * REF_PERIOD
    stop = last + (locked + after - 0.5) * REF_PERIOD
    bench.say(f"feedback edge at {last * 1e9:.3f} ns, release at {release * 1e9:.3f} ns, "
              f"step after {boundary * 1e9:.1f} ns, stop at {stop * 1e9:.1f} ns")

    skipped = round((last - first) / REF_PERIOD)
    reference = reference_pwl(first, cycles + skipped, skipped + locked, PHASE_STEP)
    bench.say(f"transistor run: {stop * 1e9:.0f} ns at corner {bench.corner}")
    deck = loop_deck(bench, "loop", setting, tile, reference, release, stop, LOOP_SAVE)
    bench.simulate("loop", deck)
    return release, boundary, stop, setting["vctrl"], offset


def loop_edges(bench):
    """The transistor run's waveforms and the rising edges of ref, fb, clk960 and clk_i."""
    time, waves = measure.read_wrdata(bench.folder / "loop.txt", LOOP_SAVE)
    edges = [measure.crossings(time, waves[name], bench.vdd / 2, "rise")
             for name in ("v(ref)", "v(fb)", "v(clk960)", "v(clki)")]
    return (time, waves, *edges)


def transistor_figures(bench, release, boundary, stop):
    time, waves, ref_edges, fb_edges, clock_edges, tile_edges = loop_edges(bench)

    compared = ref_edges[(ref_edges > release) & (ref_edges < stop - REF_PERIOD / 2)]
    offsets = measure.edge_offsets(compared, fb_edges)
    before = compared < boundary
    after = ~before
    if before.sum() < CYCLES_LOCKED - 1 or after.sum() < CYCLES_STEP - 1:
        raise RuntimeError(f"transistor run has {before.sum()} cycles before the step and "
                           f"{after.sum()} after it")
    locked_offsets = offsets[before]
    lock_error = float(np.max(np.abs(locked_offsets)))
    static = float(np.mean(locked_offsets))
    slope = float(np.polyfit(np.arange(locked_offsets.size), locked_offsets, 1)[0])
    residual = -blocks.DIVIDE * slope / REF_PERIOD**2

    # tile in lock, from the last cycles before the step
    window_start = compared[before][TILE_SKIP]
    window_stop = boundary
    slips, elapsed = measure.slips_against(tile_edges, clock_edges, window_start, window_stop,
                                           5 / 3)
    slips_after, _ = measure.slips_against(tile_edges, clock_edges, window_stop, compared[-1],
                                           5 / 3)
    walk = measure.pattern_walk(tile_edges, clock_edges, window_start, window_stop, 5)
    window = tile_edges[(tile_edges >= window_start) & (tile_edges <= window_stop)]
    dj_pp, drift = measure.jitter_pp(window, 1 / blocks.target("5_3"))
    power = measure.average_power(time, -waves["i(vip)"], bench.vdd, window_start, window_stop)
    duty = measure.duty_cycle(time, waves["v(clki)"], bench.vdd / 2, window_start, window_stop)

    figure("lock_error_transistor_ps", lock_error * 1e12)
    figure("static_offset_ps", static * 1e12)
    figure("residual_mhz", residual / 1e6)
    figure("tile_slips", abs(slips))
    figure("tile_cycles_window", elapsed)
    figure("tile_slips_after_step", abs(slips_after))
    figure("tile_walk_ps", walk * 1e12)
    figure("dj_pp_ps", dj_pp * 1e12)
    figure("dj_drift_ps", drift * 1e12)
    figure("power_mw", power * 1e3)
    figure("tile_duty_pct", duty)
    with open(bench.folder / "transistor_offsets.csv", "w") as handle:
        handle.write("time_ns,offset_ps\n")
        for edge, offset in zip(compared, offsets):
            handle.write(f"{edge * 1e9:.4f},{offset * 1e12:.3f}\n")
    return dict(offsets=offsets, times=compared, after=after, lock_error=lock_error,
                static=static, residual=residual)


def long_figures(bench, release, stop):
    """The first loop's figures over the end of a long run from the step."""
    time, waves, ref_edges, fb_edges, clock_edges, tile_edges = loop_edges(bench)
    end = stop - REF_PERIOD / 2
    start = end - 20 * REF_PERIOD
    compared = ref_edges[(ref_edges > release) & (ref_edges < end)]
    slips, elapsed = measure.slips_against(tile_edges, clock_edges, start, end, 5 / 3)
    window = tile_edges[tile_edges >= stop - 5 * REF_PERIOD]
    dj_pp, drift = measure.jitter_pp(window, 1 / blocks.target("5_3"))
    figure("lock_error_ps", measure.lock_error(compared, fb_edges, start, end) * 1e12)
    figure("tile_slips", abs(slips))
    figure("tile_cycles_window", elapsed)
    figure("tile_walk_ps", measure.pattern_walk(tile_edges, clock_edges, start, end, 5) * 1e12)
    figure("dj_pp_ps", dj_pp * 1e12)
    figure("dj_drift_ps", drift * 1e12)
    figure("power_mw", measure.average_power(time, -waves["i(vip)"], bench.vdd, start, end)
           * 1e3)
    with open(bench.folder / "transistor_offsets.csv", "w") as handle:
        handle.write("time_ns,offset_ps\n")
        for edge, offset in zip(compared, measure.edge_offsets(compared, fb_edges)):
            handle.write(f"{edge * 1e9:.4f},{offset * 1e12:.3f}\n")


# settling run, behavioural oscillator and dividers

def settling_deck(bench, setting, params, stop):
    """PFD, pump and filter on transistors; the oscillator and divider are a phase integrator
    fitted to the tuning curve measured at this corner. The phase is kept as the excess over
    48 MHz, in feedback cycles, so that it stays small, and the feedback edge is shaped like
    the reference's 200 ps ramp so that both reach the detector through equal delays."""
    points = sorted(params.tuning)
    (v1, f1), (v2, f2) = points[0], points[1]
    (v3, f3), (v4, f4) = points[-2], points[-1]
    low = (0.0, f1 - v1 * (f2 - f1) / (v2 - v1))
    high = (bench.vdd, f4 + (bench.vdd - v4) * (f4 - f3) / (v4 - v3))
    table = ", ".join(f"{voltage:.6f}, {(frequency - blocks.VCO_HZ) / blocks.DIVIDE:.6g}"
                      for voltage, frequency in [low] + points + [high])
    step = SETTLE_STEP
    vctrl = setting["vctrl"]
    first = REF_PERIOD / 4
    return "\n".join([
        bench.preamble("settling run"),
        "vip vdd 0 {vdd}",
        bias_line(),
        "* reference 1 ns ahead of the feedback",
        f"vref refsrc 0 pulse({{vdd}} 0 {first - PHASE_STEP - EDGE / 2:.12g} {EDGE:.3g} {EDGE:.3g} "
        f"{REF_PERIOD / 2 - EDGE:.12g} {REF_PERIOD:.12g})",
        "rref refsrc refdrv 50",
        "xrefbuf refdrv 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2",
        "* oscillator and divider",
        f"bexcess 0 excess i = 1e-9 * pwl(v(vctrl), {table})",
        "cexcess excess 0 1e-9",
        f"bfb fbsrc 0 v = {{vdd}} / 2 * (1 - tanh(46 * sin(2 * pi * "
        f"({blocks.REF_HZ:.6g} * time + v(excess) - 0.25))))",
        "rfb fbsrc fbdrv 50",
        "xfbbuf fbdrv 0 0 vddb vddb fb sky130_fd_sc_hd__inv_2",
        "* detector, pump and filter",
        "xpfd ref fb zero up upb dn dnb vdd 0 pfd",
        f"xcp up upb dn dnb {bits(setting['cp_code'], 3)} ibcp vctrl vdd 0 charge_pump",
        "xfilter vctrl zero zero zero ibflt vdd 0 loop_filter",
        f".ic v(vctrl)={vctrl:.5f} v(xfilter.{FILTER_C1})={vctrl:.5f} v(excess)=0",
        f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save v(ref) v(fb) v(vctrl)",
        "run",
        "wrdata settle.txt v(ref) v(fb) v(vctrl)",
        ".endc",
        ".end",
        "",
    ])


def bias_line():
    return "xbias ibcp ibflt ibvco ibcml ibtile ibtbuf vdd 0 bias"


def settling_run(bench, setting, params):
    stop = (SETTLE_CYCLES + 1.5) * REF_PERIOD
    bench.say(f"settling run: {stop * 1e6:.2f} us, behavioural oscillator and dividers")
    bench.simulate("settle", settling_deck(bench, setting, params, stop))
    time, waves = measure.read_wrdata(bench.folder / "settle.txt", ["v(ref)", "v(fb)"])
    level = bench.vdd / 2
    ref_edges = measure.crossings(time, waves["v(ref)"], level, "rise")
    fb_edges = measure.crossings(time, waves["v(fb)"], level, "rise")
    compared = ref_edges[ref_edges < stop - REF_PERIOD / 2]
    offsets = measure.edge_offsets(compared, fb_edges)
    last = offsets[-SETTLE_HOLD:]
    lock_error = float(np.max(np.abs(last)))
    static = float(np.mean(last))
    drift = float(abs(np.polyfit(np.arange(last.size), last, 1)[0]) * last.size)
    summary = loop_model.settling_figures(offsets - static, compared - compared[0],
                                          PHASE_STEP, band=SETTLE_BAND, hold=SETTLE_HOLD)
    figure("lock_error_settling_ps", lock_error * 1e12)
    figure("settling_static_ps", static * 1e12)
    figure("settling_drift_ps", drift * 1e12)
    figure("settling_undershoot_ps", summary.undershoot * 1e12)
    figure("settling_time_ns", summary.settling_time * 1e9)
    with open(bench.folder / "settling_offsets.csv", "w") as handle:
        handle.write("time_ns,offset_ps\n")
        for edge, offset in zip(compared, offsets):
            handle.write(f"{edge * 1e9:.4f},{offset * 1e12:.3f}\n")
    return dict(offsets=offsets, times=compared, lock_error=lock_error, static=static,
                summary=summary)


def relative(measured_value, predicted):
    if predicted == 0 or not math.isfinite(predicted) or not math.isfinite(measured_value):
        raise RuntimeError(f"cannot compare {measured_value!r} with {predicted!r}")
    return abs(measured_value - predicted) / abs(predicted)


def model_agreement(bench, params, setting, transistor, settling):
    """The model's view of both runs, each from the static offset that the run measured, and
    the larger of their relative differences. For the transistor run the model's oscillator
    takes the loop's own offset from the tuning curve and the residual in lock."""
    # transistor run: from its offset and residual frequency in lock, through the step
    locked = transistor["offsets"][~transistor["after"]]
    static = transistor["static"]
    predicted = loop_model.simulate_lock(
        params, transistor["preset"], locked[0] - static, locked.size + CYCLES_STEP,
        step=PHASE_STEP, step_cycle=locked.size,
        frequency_offset=transistor["table_offset"] + transistor["residual"])
    measured_after = transistor["offsets"][transistor["after"]][:CYCLES_STEP] - static
    model_after = predicted.offsets[locked.size:locked.size + measured_after.size]
    step_error = float(np.max(np.abs(measured_after - model_after))) / PHASE_STEP

    # settling run: the same start and the same tuning table
    offsets = settling["offsets"] - settling["static"]
    run = loop_model.simulate_lock(params, setting["vctrl"], offsets[0], offsets.size)
    model = loop_model.settling_figures(run.offsets, run.ref_times - run.ref_times[0],
                                        PHASE_STEP, band=SETTLE_BAND, hold=SETTLE_HOLD)
    undershoot_error = relative(settling["summary"].undershoot, model.undershoot)
    settle_error = relative(settling["summary"].settling_time, model.settling_time)
    figure("model_step_error_pct", 100 * step_error)
    figure("model_undershoot_ps", model.undershoot * 1e12)
    figure("model_undershoot_error_pct", 100 * undershoot_error)
    figure("model_settling_time_ns", model.settling_time * 1e9)
    figure("model_settling_error_pct", 100 * settle_error)
    figure("model_error_pct", 100 * max(step_error, undershoot_error, settle_error))
    with open(bench.folder / "model_offsets.csv", "w") as handle:
        handle.write("run,cycle,measured_ps,model_ps\n")
        for cycle, (value, model_value) in enumerate(zip(measured_after, model_after)):
            handle.write(f"transistor,{cycle},{value * 1e12:.3f},{model_value * 1e12:.3f}\n")
        for cycle, (value, model_value) in enumerate(zip(offsets, run.offsets)):
            handle.write(f"settling,{cycle},{value * 1e12:.3f},{model_value * 1e12:.3f}\n")


def run_loop(bench):
    setting = pll_setting(bench)
    params = loop_parameters(bench, setting)
    curves = blocks.TileCurves()
    tile = blocks.calibrate_tile(bench, "5_3", curves)
    bench.say(f"tile 5/3: range {tile.range_code}, free-running code {tile.free_code}, centre "
              f"code {tile.centre_code}, {tile.codes_locking} codes lock, range "
              f"{tile.lock.width / 1e6:.2f} MHz, shift {tile.shift_hz / 1e6:+.2f} MHz")
    switch = blocks.switch_overdrive(bench, tile.range_code, tile.centre_code)
    figure("switch_overdrive_v", switch["overdrive"])
    figure("tile_range", tile.range_code)
    figure("dac_code", tile.centre_code)
    figure("tile_free_mhz", tile.free_hz / 1e6)

    release, boundary, stop, preset, offset = transistor_run(bench, setting, tile)
    transistor = transistor_figures(bench, release, boundary, stop)
    transistor.update(preset=preset, table_offset=offset)
    settling = settling_run(bench, setting, params)
    figure("lock_error_ps", max(transistor["lock_error"], settling["lock_error"]) * 1e12)
    model_agreement(bench, params, setting, transistor, settling)


def run_long(bench):
    setting = pll_setting(bench)
    tile = blocks.calibrate_tile(bench, "5_3", blocks.TileCurves())
    figure("tile_range", tile.range_code)
    figure("dac_code", tile.centre_code)
    release, _, stop, _, _ = transistor_run(bench, setting, tile, locked=0, after=LONG_CYCLES)
    long_figures(bench, release, stop)


# gain and model benches

def loop_gain(bench):
    """Band, gain and loop components on transistors, and the model's bandwidth and phase
    margin with the sampling delay."""
    setting = pll_setting(bench)
    params = loop_parameters(bench, setting)
    gain = local_gain(setting["taps"], setting["curve"], setting["vctrl"])
    icp = (params.icp_up + params.icp_dn) / 2
    bandwidth, margin = loop_model.loop_margins(icp, params.r, params.c1, params.c2, gain,
                                                n=blocks.DIVIDE, f_ref=blocks.REF_HZ)
    bench.say(f"loop model: bandwidth {bandwidth / 1e6:.3f} MHz, phase margin {margin:.1f} deg")
    figure("kvco_local_mhz_per_v", gain / 1e6)
    figure("bandwidth_mhz", bandwidth / 1e6)
    figure("phase_margin_deg", margin)
    return setting, params, gain, icp


def run_gain(bench):
    loop_gain(bench)


def run_model(bench):
    from elmwood import blocknoise

    setting, params, gain, icp = loop_gain(bench)

    # cold start from the middle tap through lock, with the bench's own band and gain counts
    cold = sequence.cold_start(setting["counts"], setting["gain_counts"], params,
                               setting["taps"][1], offset=REF_PERIOD / 4)
    figure("cold_locked", int(cold.lock_time is not None))
    figure("cold_vctrl_v", cold.vctrl)
    if cold.lock_time is not None:
        figure("cold_lock_us", cold.lock_time * 1e6)

    # measure the tile and the noise only where their rows bind, to keep CI inside its budget
    if not (kit.binds("model.ratio_change_ns", bench.corner)
            or kit.binds("model.jitter_rms_ps", bench.corner)):
        bench.say(f"no ratio_change or jitter row binds at {bench.corner}: the tile's Adler "
                  "parameters and the noise are not measured here")
        return

    # tile: Adler parameters per ratio, then the twelve ratio changes
    curves = blocks.TileCurves()
    adler = {}
    settings = {}
    for ratio in blocks.RATIOS:
        tile = blocks.calibrate_tile(bench, ratio, curves)
        settings[ratio] = tile
        bench.say(f"tile {ratio}: range {tile.range_code}, centre code {tile.centre_code}, "
                  f"range {tile.lock.width / 1e6:.2f} MHz, shift {tile.shift_hz / 1e6:+.2f} MHz")
        adler[ratio.replace("_", "/")] = tile_model.AdlerParams(
            tile.free_hz, tile.shift_hz, tile.lock.width, blocks.target(ratio))
    worst, change = tile_model.worst_ratio_change(adler)
    figure("ratio_change_ns", worst * 1e9)
    bench.say(f"worst ratio change {change[0]} to {change[1]}: {worst * 1e9:.1f} ns")

    # noise by source, an estimate from device noise and simulated sensitivities
    tile = settings["4_3"]
    with bench.section("noise"):
        vco = blocknoise.vco_noise(bench, setting["band"], setting["vctrl"])
        ring = blocknoise.tile_ring_noise(bench, tile.range_code, tile.centre_code)
        pump = blocknoise.pump_noise(bench, setting["cp_code"], setting["vctrl"])
        reference = blocknoise.reference_noise(bench, setting["cp_code"], setting["vctrl"])
        buffers = blocknoise.buffer_noise(bench, setting["band"], setting["vctrl"],
                                          tile.range_code, tile.centre_code)
    loop = noise_model.Loop(icp=icp, r=params.r, c1=params.c1, c2=params.c2, kvco=gain,
                            n=blocks.DIVIDE, f_ref=blocks.REF_HZ)
    sources = {
        "VCO": noise_model.VcoNoise(vco["white"], vco["flicker"]),
        "charge pump": noise_model.PumpNoise(pump["white"], pump["flicker"]),
        "reference": noise_model.ReferenceNoise(reference["white"]),
        "filter resistor": noise_model.ResistorNoise(params.r, bench.temp + 273.15),
        "CML-to-CMOS": noise_model.OutputNoise(buffers["cml2cmos"]),
    }
    frequencies = np.logspace(math.log10(JITTER_BAND[0]), math.log10(JITTER_BAND[1]), 400)
    spectra = noise_model.pll_output_phase_noise(frequencies, loop, sources)
    tile_spectra = noise_model.tile_phase_noise(
        frequencies, spectra, "4/3", ring["white"], ring["flicker"], tile.lock.width,
        buffer=noise_model.OutputNoise(buffers["tile_buffer"]))
    jitter = noise_model.integrated_jitter(frequencies, tile_spectra["total"], *JITTER_BAND,
                                           blocks.target("4_3"))
    bench.say("jitter at 720 MHz, 10 kHz to 24 MHz, an estimate from device noise and "
              "simulated sensitivities, by source:")
    for name, spectrum in tile_spectra.items():
        share = noise_model.integrated_jitter(frequencies, spectrum, *JITTER_BAND,
                                              blocks.target("4_3"))
        bench.say(f"  {name:16s} {share * 1e12:7.2f} ps rms")
        if name != "total":
            figure(f"jitter_{name.replace(' ', '_').replace('-', '_').lower()}_ps", share * 1e12)
    figure("vco_l1mhz_dbc", noise_model.dbc_per_hz(
        noise_model.oscillator_phase_noise(np.array([1e6]), vco["white"], vco["flicker"]))[0])
    figure("jitter_rms_ps", jitter * 1e12)
    with open(bench.folder / "phase_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        names = list(tile_spectra)
        writer.writerow(["frequency_hz"] + [f"{name} (dBc/Hz)" for name in names])
        for index, frequency in enumerate(frequencies):
            writer.writerow([f"{frequency:.6g}"] + [
                f"{noise_model.dbc_per_hz(tile_spectra[name][index]):.3f}" for name in names])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    runs = {"gain": run_gain, "model": run_model, "loop": run_loop, "long": run_long}
    parser.add_argument("bench", choices=tuple(runs))
    bench_name = parser.parse_args().bench
    bench = Bench(bench_name)
    bench.say(f"corner {bench.corner}, vdd {bench.vdd} V, folder {bench.folder}")
    runs[bench_name](bench)
    bench.report_time()


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"pll: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
