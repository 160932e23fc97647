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
from elmwood.spice import Bench, bits, clock_source, figure  # noqa: E402
from elmwood.spice import measured as spice_measured  # noqa: E402

REF_PERIOD = 1 / blocks.REF_HZ
PHASE_STEP = 1e-9
CYCLES_LOCKED = 20
CYCLES_STEP = 5
LONG_CYCLES = 72
LOOP_SPAN = 700e-9
STOP_MARGIN = 3e-9
RELEASE_MARGIN = 3e-9
RELEASE_TOLERANCE = 20e-12
SETTLE_CHECK = 2
SETTLE_LEAD = 7
# A tile still moving 5 ps in two reference cycles would walk about 50 ps over the window, which
# the walk row shows; slower movement follows the loop's own settling, which the window's
# figures carry.
SETTLED_MOVE = 5e-12
VCO_RUN = 75e-9
ALIGN_PROBE = 2e-9
ALIGN_RUNS = 3
ALIGN_TOLERANCE = 20e3
SETTLE_CYCLES = 144
SETTLE_STEP = 20e-12
LOOP_STEP = 1 / (blocks.STEPS_PER_CYCLE * blocks.VCO_HZ)
SETTLE_BAND = 100e-12
SETTLE_HOLD = 20
JITTER_BAND = (10e3, 24e6)
EDGE = 200e-12
RANGE_BUDGET = 300e-9
MODEL_VCO_BUDGET = 600e-9
TEMPERATURE_NAMES = {-40: "m40c", 125: "125c"}

# tile ring noise by part, with the figure that carries each share of the jitter
TILE_PARTS = {
    "devices": ("tile ring devices", "jitter_tile_devices_ps"),
    "sum path": ("tile sum path", "jitter_tile_sum_ps"),
    "tails": ("tile tails", "jitter_tile_tails_ps"),
}
TARGET_NAMES = ("below", "", "above")

# nodes set at time zero, so that neither ring rests at its balanced point
FILTER_C1 = "zero"
TILE_CLOCK_LOAD = 3e-15
TILE_KICK = 0.1e-9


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
    figure("gain_difference", count_high - count_low)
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
                counts=counts, gain_counts=(count_low, count_high), kvco=gain,
                frequencies=frequencies)


def measured_band_step(bench, setting):
    """The band step at the middle tap. A neighbour is measured only where the search measured
    neither, as when the band counts exactly 512."""
    band, frequencies = setting["band"], setting["frequencies"]
    if band - 1 not in frequencies and band + 1 not in frequencies:
        neighbour = band + 1 if band < blocks.BANDS - 1 else band - 1
        blocks.measure_band(bench, frequencies, neighbour, setting["taps"][1],
                            ", for the band step")
    step = blocks.band_step(frequencies, band)
    neighbours = ", ".join(f"band {other} {frequencies[other] / 1e6:.1f} MHz"
                           for other in (band - 1, band + 1) if other in frequencies)
    bench.say(f"band {band} runs {frequencies[band] / 1e6:.1f} MHz at the middle tap "
              f"({neighbours}): band step {100 * step:.2f}%")
    return step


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


# feedback divider start

def divider_start(prefix, vdd):
    """Initial conditions of the feedback divider, count 000 with both halving stages parked
    as they rest with clk960 high.

    The operating point leaves the divider's dynamic nodes and latches to the solver, which
    resolved them differently with and without the tile in the deck, so the loop's feedback
    came 8 clk960 cycles away from the edge that the PLL blocks alone gave. Both decks set
    the same state."""
    high = f"{vdd:.4g}"
    nodes = {
        "xhalf.tog": high, "xhalf.y": "0", "xhalf.x": "0", "clk480": "0",
        "xquarter.tog": high, "xquarter.y": high, "xquarter.x": "0", "clk240": "0",
        "ckb": high, "ck": "0", "q0": "0", "q1": "0", "q2": "0", "next": high, "fbb": high,
        "xff0.m": high, "xff0.mb": "0", "xff0.s": high,
        "xff1.m": "0", "xff1.mb": high, "xff1.s": high,
        "xff2.m": "0", "xff2.mb": high, "xff2.s": high,
    }
    return " ".join(f"v({prefix}{node})={value}" for node, value in nodes.items())


# tile start

def pattern_phase(tile_edges, clock_edges, t_start, t_stop):
    """Phase of the tile against clk960 at each whole 5/3 pattern in a window, as a delay from
    0 to P, the clock period over 3.

    The delay from any clock edge to the next tile edge, taken modulo P, is the same for all
    five clock edges of a pattern when the tile is locked, so its circular mean over the five
    cancels the pattern's own jitter. Returns the patterns' mid times and the delays."""
    tile_edges = np.asarray(tile_edges, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    points = clock_edges[(clock_edges >= t_start) & (clock_edges <= t_stop)]
    index = np.searchsorted(tile_edges, points, side="right")
    points = points[index < tile_edges.size]
    index = index[index < tile_edges.size]
    patterns = points.size // 5
    if patterns < 1 or np.diff(clock_edges).size < 1:
        raise ValueError(f"no whole 5/3 pattern between {t_start:.6g} and {t_stop:.6g} s")
    grid = float(np.median(np.diff(clock_edges))) / 3
    angles = 2 * np.pi * (tile_edges[index] - points) / grid
    times, delays = [], []
    for pattern in range(patterns):
        group = slice(5 * pattern, 5 * pattern + 5)
        mean = np.angle(np.mean(np.exp(1j * angles[group])))
        times.append(float(np.mean(points[group])))
        delays.append(float(mean % (2 * np.pi)) / (2 * np.pi) * grid)
    return np.array(times), np.array(delays), grid


def unwrap_delays(delays, grid):
    return np.unwrap(np.asarray(delays) * 2 * np.pi / grid) * grid / (2 * np.pi)


def settling_fit(times, delays, grid):
    """Locked delay of a tile that is still pulling in, from an exponential fit to its pattern
    phase, and the time constant. Returns the delay within 0 to grid, the time constant and
    the fit's rms residual."""
    from scipy.optimize import curve_fit

    # fit in ns and ps, so that the three parameters are of one scale
    times = (np.asarray(times, dtype=float) - times[0]) * 1e9
    delays = unwrap_delays(delays, grid) * 1e12
    if delays.size < 4:
        raise ValueError(f"{delays.size} patterns are too few for the settling fit")
    first, last, span = delays[0], delays[-1], grid * 1e12

    def trajectory(moment, locked, amplitude, tau):
        return locked + amplitude * np.exp(-moment / tau)

    try:
        values, _ = curve_fit(trajectory, times, delays, p0=[last, first - last, 10.0],
                              bounds=([last - span / 2, -span, 0.5], [last + span / 2, span, 200]))
    except RuntimeError as error:
        raise RuntimeError(f"the tile's settling does not fit an exponential: {error}") from None
    scatter = float(np.sqrt(np.mean((trajectory(times, *values) - delays) ** 2))) * 1e-12
    return float(values[0] * 1e-12 % grid), float(values[2] * 1e-9), scatter


INJECTION_RUN = 60e-9
PULL_IN = 2


def injection_run(bench, tile):
    """The tile alone on a 960 MHz bench clock at its calibrated code: the overdrive of the
    injection switch in the gated window, and the tile's locked phase against the clock.

    The ring is started by the charge kick that the loop run uses, so that its free-running
    edges up to the injection are those of the loop's tile, moved by the loop's kick delay.
    The injection is enabled at INJECTION_DELAY and the run ends before the tile has settled
    from every start, so the locked phase comes from an exponential fit to the pattern phase
    once the first PULL_IN patterns, which capture the frequency, have passed."""
    step = 1 / (blocks.STEPS_PER_CYCLE * blocks.VCO_HZ)
    switch = "@m.xtile0.xdiv.xp_inj0.msky130_fd_pr__pfet_01v8_lvt[vth]"
    deck = "\n".join([
        bench.preamble(f"tile on a bench clock, range {tile.range_code}, code {tile.centre_code}"),
        "vip vdd 0 {vdd}",
        clock_source("clk960", 1 / blocks.VCO_HZ),
        "croute clk960 0 100f",
        blocks.tile_instance(0, tile.range_code, tile.centre_code, "clk960", injection=True),
        blocks.tile_kick("xtile0", TILE_KICK),
        f".ic {blocks.tile_averages('xtile0', bench.vdd)}",
        f".tran {step:.4g} {INJECTION_RUN:.6g} 0 {step:.4g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "op",
        f"let threshold = {switch}",
        "set switch_vth = \"$&threshold\"",
        "echo threshold = $switch_vth",
        "save v(clki0) v(clk960) v(xtile0.ip) v(xtile0.in) v(xtile0.xdiv.gate0)",
        "run",
        "let common = (v(xtile0.ip) + v(xtile0.in)) / 2",
        "meas tran common_mode avg common from=30n to=60n",
        "meas tran gate_low min v(xtile0.xdiv.gate0) from=30n to=60n",
        "let overdrive = common_mode - gate_low - abs($switch_vth)",
        "echo overdrive = $&overdrive",
        "wrdata injection.txt v(clki0) v(clk960)",
        ".endc",
        ".end",
        "",
    ])
    log = bench.simulate("injection", deck)
    values = spice_measured(log, ["overdrive", "common_mode", "gate_low", "threshold"])
    time, waves = measure.read_wrdata(bench.folder / "injection.txt", ["v(clki0)", "v(clk960)"])
    level = bench.vdd / 2
    tile_edges = measure.crossings(time, waves["v(clki0)"], level, "rise")
    clock_edges = measure.crossings(time, waves["v(clk960)"], level, "rise")
    enable = blocks.INJECTION_DELAY
    free = tile_edges[tile_edges < enable]
    if free.size < 4:
        raise RuntimeError(f"the tile has {free.size} edges before its injection at "
                           f"{enable * 1e9:.0f} ns, too few to place it in the loop")
    times, delays, grid = pattern_phase(tile_edges, clock_edges, enable, INJECTION_RUN)
    locked, tau, scatter = settling_fit(times[PULL_IN:], delays[PULL_IN:], grid)
    bench.say(f"tile on the bench clock: locked delay {locked * 1e12:.1f} ps of "
              f"{grid * 1e12:.1f} ps, time constant {tau * 1e9:.1f} ns, fit within "
              f"{scatter * 1e12:.2f} ps rms")
    figure("tile_locked_delay_ps", locked * 1e12)
    figure("tile_phase_tau_ns", tau * 1e9)
    with open(bench.folder / "injection_phase.csv", "w") as handle:
        handle.write("time_ns,delay_ps\n")
        for moment, delay in zip(times, unwrap_delays(delays, grid)):
            handle.write(f"{moment * 1e9:.4f},{delay * 1e12:.3f}\n")
    return dict(values, locked=locked, tau=tau, free_edges=free, grid=grid,
                clock_edges=clock_edges, fitted_start=times[0])


# transistor loop run

def tran_line(step, stop):
    """Transient to `stop` at a maximum step of `step`, from time zero."""
    if not (math.isfinite(step) and math.isfinite(stop) and 0 < step < stop):
        raise ValueError(f"a transient of {stop!r} s at a {step!r} s step")
    return f".tran {step:.4g} {stop:.6g} 0 {step:.4g}"


def reference_pwl(first_edge, cycles, step_cycle, step):
    """Reference source edges: falling source edges make rising ref edges after the kit
    inverter. From step_cycle on, every edge comes `step` earlier."""
    points = [(0.0, "{vdd}")]
    for cycle in range(cycles):
        edge = first_edge + cycle * REF_PERIOD - (step if cycle >= step_cycle else 0.0)
        points += [(edge, "{vdd}"), (edge + EDGE, "0"),
                   (edge + REF_PERIOD / 2, "0"), (edge + REF_PERIOD / 2 + EDGE, "{vdd}")]
    return " ".join(f"{time:.12g} {level}" for time, level in points)


def loop_deck(bench, title, setting, tile, reference, release, stop, save, kick, enable,
              step=LOOP_STEP):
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
        f"xpll ref hold {bits(setting['band'], blocks.BAND_PINS)} {bits(setting['cp_code'], 3)} "
        "zero zero zero fb clk960 ibtile ibtbuf vdd 0 pll_top",
        "* route from the PLL to the tile",
        "croute clk960 0 100f",
        "* tile kicked, and injection enabled once its ring runs",
        blocks.tile_kick("xtile", kick),
        f"vinj injsrc 0 pwl(0 0 {enable:.12g} 0 {enable + 100e-12:.12g} {{vdd}})",
        "rinj injsrc inj 200",
        f"xtile clk960 {bits(tile.centre_code, 8)} {bits(tile.range_code, 2)} "
        f"{bits(blocks.INJ_STR, 2)} inj one zero zero ibtile ibtbuf clki clkq calclk vdd 0 tile_top",
        "cloadi clki 0 20f",
        "cloadq clkq 0 20f",
        f".ic v(xpll.vctrl)={vctrl:.6f} v(xpll.xfilter.{FILTER_C1})={vctrl:.6f} "
        f"v(xpll.xvco.{blocks.VCO_KICK})=0.2 v(fb)=0 {blocks.tile_averages('xtile', bench.vdd)}",
        f".ic {divider_start('xpll.xdiv.', bench.vdd)}",
        tran_line(step, stop),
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
VCO_SAVE = ["v(ref)", "v(fb)", "v(clk960)"]


def vco_deck(bench, title, setting, vctrl, probe, stop, step=LOOP_STEP):
    """The PLL's blocks as pll_top holds them, with the detector held, and no tile: the ring
    starts as in the loop run, so its feedback edges are the loop's until the release. One
    reference edge at `probe` gives the reference buffer's delay."""
    return "\n".join([
        bench.preamble(title),
        "vip vdd 0 {vdd}",
        "* reference through a kit inverter",
        f"vref refsrc 0 pwl({reference_pwl(probe, 1, 1, 0.0)})",
        "rref refsrc refdrv 50",
        "xrefbuf refdrv 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2",
        "* the blocks of the PLL, detector held",
        bias_line(),
        "xpfd ref fb one up upb dn dnb vdd 0 pfd",
        f"xcp up upb dn dnb {bits(setting['cp_code'], 3)} ibcp vctrl vdd 0 charge_pump",
        "xfilter vctrl zero zero zero ibflt vdd 0 loop_filter",
        f"xvco vctrl {bits(setting['band'], blocks.BAND_PINS)} ibvco ringp ringn vdd 0 vco",
        "xbuf ringp ringn ibcml clk960 vdd 0 cml2cmos",
        "xdiv clk960 fb vdd 0 fb_divider",
        "* route to the tile, and the tile's clock inverter",
        "croute clk960 0 100f",
        f"ctile clk960 0 {TILE_CLOCK_LOAD:.3g}",
        f".ic v(vctrl)={vctrl:.6f} v(xfilter.{FILTER_C1})={vctrl:.6f} "
        f"v(xvco.{blocks.VCO_KICK})=0.2 v(fb)=0",
        f".ic {divider_start('xdiv.', bench.vdd)}",
        tran_line(step, stop),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"save {' '.join(VCO_SAVE)}",
        "run",
        f"wrdata {title}.txt {' '.join(VCO_SAVE)}",
        ".endc",
        ".end",
        "",
    ])


def vco_edges(bench, name):
    time, waves = measure.read_wrdata(bench.folder / f"{name}.txt", VCO_SAVE)
    level = bench.vdd / 2
    return [measure.crossings(time, waves[node], level, "rise") for node in VCO_SAVE]


def vco_alignment(bench, setting, release_by=VCO_RUN - RELEASE_MARGIN, step=LOOP_STEP):
    """The feedback and clk960 edges of the loop until the release, from the PLL's blocks
    alone with the detector held. The release falls on the last feedback edge before
    release_by.

    The preset is set for 960 MHz over the last two reference cycles before the release, where
    the loop takes over, because the ring's own bench runs under other loads. The first run
    measures the frequency there at the preset from the tuning curve, and each later run
    corrects it through the tuning curve's slope, then by the secant of the last two runs."""
    gain = local_gain(setting["taps"], setting["curve"], setting["vctrl"])
    voltages, offsets = [], []
    vctrl = setting["vctrl"]
    for attempt in range(ALIGN_RUNS):
        name = f"vco_align{attempt}"
        bench.say(f"{name}: PLL blocks alone at {vctrl:.6f} V for {VCO_RUN * 1e9:.0f} ns")
        bench.simulate(name, vco_deck(bench, name, setting, vctrl, ALIGN_PROBE, VCO_RUN, step))
        ref_edges, fb_edges, clock_edges = vco_edges(bench, name)
        fb_edges = fb_edges[fb_edges < min(release_by, VCO_RUN - RELEASE_MARGIN)]
        if fb_edges.size < 3 or ref_edges.size != 1:
            raise RuntimeError(f"{name}: {fb_edges.size} feedback edges and {ref_edges.size} "
                               "reference edges, 3 and 1 are needed")
        span = clock_edges[(clock_edges >= fb_edges[-3]) & (clock_edges <= fb_edges[-1])]
        frequency = 1 / float(np.polyfit(np.arange(span.size), span, 1)[0])
        offset = frequency - blocks.VCO_HZ
        voltages.append(vctrl)
        offsets.append(offset)
        bench.say(f"  feedback at {frequency / 1e6:.4f} MHz before the release, "
                  f"{offset / 1e3:+.1f} kHz")
        if abs(offset) <= ALIGN_TOLERANCE:
            break
        if len(voltages) > 1 and offsets[-1] != offsets[-2]:
            slope = (offsets[-1] - offsets[-2]) / (voltages[-1] - voltages[-2])
        else:
            slope = gain
        vctrl = vctrl - offset / slope
    else:
        raise RuntimeError(f"the feedback is {offsets[-1] / 1e3:+.1f} kHz from 960 MHz after "
                           f"{ALIGN_RUNS} runs, more than {ALIGN_TOLERANCE / 1e3:.0f} kHz")
    figure("vctrl_preset_v", vctrl)
    figure("loop_offset_mhz", offsets[0] / 1e6)
    figure("align_offset_khz", offsets[-1] / 1e3)
    return dict(vctrl=vctrl, fb_edges=fb_edges, clock_edges=clock_edges,
                buffer_delay=float(ref_edges[0] - ALIGN_PROBE), table_offset=offsets[0],
                frequency=blocks.VCO_HZ + offsets[-1])


def phase_at(tile_edges, clock_edges, instant):
    """The tile's delay against clk960 at an instant, from its edges before it, extrapolated
    at their last period over the five clock edges around the instant."""
    tile_edges = np.asarray(tile_edges, dtype=float)
    tile_edges = tile_edges[tile_edges < instant]
    period = float(np.mean(np.diff(tile_edges[-4:])))
    ahead = tile_edges[-1] + period * np.arange(1, 8)
    train = np.concatenate([tile_edges, ahead])
    clock_edges = np.asarray(clock_edges, dtype=float)
    near = np.argsort(np.abs(clock_edges - instant))[:5]
    times, delays, grid = pattern_phase(train, np.sort(clock_edges[near]), -np.inf, np.inf)
    return float(delays[0]), grid


def tile_placement(injection, clock_edges, rounds=4):
    """The delay of the tile's kick in the loop that puts the tile, when its injection is
    enabled, at the phase where it locks on the bench clock, and the phase that the bench run
    started from. A later kick also enables later, while the free-running tile drifts against
    the clock, so the delay is refined a few times."""
    free = injection["free_edges"]
    grid = injection["grid"]
    started, _ = phase_at(free, injection["clock_edges"], blocks.INJECTION_DELAY)
    shift = 0.0
    for _ in range(rounds):
        placed, _ = phase_at(free + shift, clock_edges, blocks.INJECTION_DELAY + shift)
        error = (injection["locked"] - placed + grid / 2) % grid - grid / 2
        shift = (shift + error) % grid
    return shift, started


def loop_timeline(fb_edges, static, locked=CYCLES_LOCKED, after=CYCLES_STEP, span=LOOP_SPAN):
    """Release, window, step and stop of the transistor run, all on reference edges placed on
    the feedback edge of the release. The window is the last one that leaves room for the
    step and its cycles inside LOOP_SPAN."""
    release_edge = float(fb_edges[-1]) - static
    lead = math.floor((span - STOP_MARGIN - (locked + after - 1) * REF_PERIOD + PHASE_STEP
                       - release_edge) / REF_PERIOD)
    if lead < SETTLE_CHECK + 1:
        raise RuntimeError(f"the release at {release_edge * 1e9:.1f} ns leaves {lead} reference "
                           f"cycles before the window, {SETTLE_CHECK + 1} are needed")
    window = release_edge + lead * REF_PERIOD
    boundary = window + (locked - 0.5) * REF_PERIOD
    last = window + (locked + after - 1) * REF_PERIOD - PHASE_STEP
    return dict(release_edge=release_edge, lead=lead, window=window, boundary=boundary,
                window_stop=window + locked * REF_PERIOD, last=last,
                stop=last + STOP_MARGIN)


def pump_static(params):
    """Static offset of the pump's measured current mismatch alone."""
    return params.t_reset * (params.icp_dn - params.icp_up) / params.icp_up


def transistor_run(bench, setting, tile, alignment, injection, static, locked=CYCLES_LOCKED,
                   after=CYCLES_STEP, span=LOOP_SPAN, step=LOOP_STEP):
    """The whole loop from lock: the preset and the reference from the PLL's blocks alone, the
    reference `static` after the feedback at the release, the tile kicked so that it starts
    where it locks on the bench clock, CYCLES_LOCKED reference cycles in lock once the tile
    has settled, then CYCLES_STEP cycles after a 1 ns advance of the reference."""
    times = loop_timeline(alignment["fb_edges"], static, locked, after, span)
    release = times["release_edge"] - RELEASE_MARGIN

    # reference edges on the feedback's, back to the start
    first = times["release_edge"] - alignment["buffer_delay"]
    skipped = math.floor((first - 5e-9) / REF_PERIOD)
    first -= skipped * REF_PERIOD
    cycles = skipped + times["lead"] + locked + after + 1
    reference = reference_pwl(first, cycles, skipped + times["lead"] + locked, PHASE_STEP)

    shift, started = tile_placement(injection, alignment["clock_edges"])
    kick = TILE_KICK + shift
    enable = blocks.INJECTION_DELAY + shift
    bench.say(f"tile kicked at {kick * 1e9:.3f} ns and injected at {enable * 1e9:.3f} ns to "
              f"start at {injection['locked'] * 1e12:.1f} ps, where it locks on the bench clock")
    bench.say(f"release at {release * 1e9:.2f} ns, static offset placed at {static * 1e12:.2f} "
              f"ps, window from {times['window'] * 1e9:.2f} ns, step after "
              f"{times['boundary'] * 1e9:.2f} ns, stop at {times['stop'] * 1e9:.2f} ns")
    bench.say(f"transistor run: {times['stop'] * 1e9:.0f} ns at corner {bench.corner}, "
              f"{step * 1e12:.1f} ps step")
    deck = loop_deck(bench, "loop", dict(setting, vctrl=alignment["vctrl"]), tile, reference,
                     release, times["stop"], LOOP_SAVE, kick, enable, step)
    bench.simulate("loop", deck)
    return dict(times, release=release, static_placed=static)


def loop_edges(bench):
    """The transistor run's waveforms and the rising edges of ref, fb, clk960 and clk_i."""
    time, waves = measure.read_wrdata(bench.folder / "loop.txt", LOOP_SAVE)
    edges = [measure.crossings(time, waves[name], bench.vdd / 2, "rise")
             for name in ("v(ref)", "v(fb)", "v(clk960)", "v(clki)")]
    return (time, waves, *edges)


def settled_tile(tile_edges, clock_edges, start, stop):
    """The rule that the tile has settled before the window: no slip against clk960 over
    SETTLE_CHECK reference cycles, and its pattern phase moving less than SETTLED_MOVE."""
    slips, _ = measure.slips_against(tile_edges, clock_edges, start, stop, 5 / 3)
    _, delays, grid = pattern_phase(tile_edges, clock_edges, start, stop)
    move = float(np.ptp(unwrap_delays(delays, grid)))
    return slips, move


def transistor_figures(bench, times):
    time, waves, ref_edges, fb_edges, clock_edges, tile_edges = loop_edges(bench)
    window, window_stop = times["window"], times["window_stop"]

    # the tile must have settled before the window
    check_start = window - SETTLE_CHECK * REF_PERIOD
    slips, move = settled_tile(tile_edges, clock_edges, check_start, window)
    figure("tile_settle_move_ps", move * 1e12)
    bench.say(f"tile over the {SETTLE_CHECK} reference cycles before the window: {slips} "
              f"slips, pattern phase moved {move * 1e12:.2f} ps")
    if slips or move > SETTLED_MOVE:
        raise RuntimeError(f"the tile has not settled before the window: {slips} slips and "
                           f"{move * 1e12:.2f} ps of pattern phase movement over "
                           f"{SETTLE_CHECK} reference cycles, at most {SETTLED_MOVE * 1e12:.0f} "
                           "ps")

    # reference against feedback, in the window and after the step
    half = REF_PERIOD / 2
    compared = ref_edges[(ref_edges > window - half) & (ref_edges < times["last"] + half)]
    offsets = measure.edge_offsets(compared, fb_edges)
    before = compared < times["boundary"]
    after = ~before
    if before.sum() != CYCLES_LOCKED or after.sum() != CYCLES_STEP:
        raise RuntimeError(f"transistor run has {before.sum()} cycles in the window and "
                           f"{after.sum()} after the step, {CYCLES_LOCKED} and {CYCLES_STEP} "
                           "are needed")
    released = measure.edge_offsets(ref_edges[ref_edges > times["release"]][:2], fb_edges)[0]
    figure("release_offset_ps", released * 1e12)
    if abs(released - times["static_placed"]) > RELEASE_TOLERANCE:
        raise RuntimeError(f"the feedback came {released * 1e12:.1f} ps from the reference at "
                           f"the release, where the PLL blocks alone placed "
                           f"{times['static_placed'] * 1e12:.1f} ps")
    locked_offsets = offsets[before]
    lock_error = float(np.max(np.abs(locked_offsets)))
    static = float(np.mean(locked_offsets))
    slope = float(np.polyfit(np.arange(locked_offsets.size), locked_offsets, 1)[0])
    residual = -blocks.DIVIDE * slope / REF_PERIOD**2

    # tile in the window
    slips, elapsed = measure.slips_against(tile_edges, clock_edges, window, window_stop, 5 / 3)
    slips_after, _ = measure.slips_against(tile_edges, clock_edges, times["boundary"],
                                           compared[-1], 5 / 3)
    walk = measure.pattern_walk(tile_edges, clock_edges, window, window_stop, 5)
    inside = tile_edges[(tile_edges >= window) & (tile_edges <= window_stop)]
    dj_pp, drift = measure.jitter_pp(inside, 1 / blocks.target("5_3"))
    power = measure.average_power(time, -waves["i(vip)"], bench.vdd, window, window_stop)
    duty = measure.duty_cycle(time, waves["v(clki)"], bench.vdd / 2, window, window_stop)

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

def settling_deck(bench, setting, params, stop, step=SETTLE_STEP):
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
        tran_line(step, stop),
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


def settling_run(bench, setting, params, step=SETTLE_STEP):
    stop = (SETTLE_CYCLES + 1.5) * REF_PERIOD
    bench.say(f"settling run: {stop * 1e6:.2f} us, behavioural oscillator and dividers, "
              f"{step * 1e12:.1f} ps step")
    bench.simulate("settle", settling_deck(bench, setting, params, stop, step))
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


def run_loop(bench, divisor=1):
    setting = pll_setting(bench)
    params = loop_parameters(bench, setting)
    curves = blocks.TileCurves()
    tile = blocks.calibrate_tile(bench, "5_3", curves)
    bench.say(f"tile 5/3: range {tile.range_code}, free-running code {tile.free_code}, centre "
              f"code {tile.centre_code}, {tile.codes_locking} codes lock, range "
              f"{tile.lock.width / 1e6:.2f} MHz, shift {tile.shift_hz / 1e6:+.2f} MHz")
    injection = injection_run(bench, tile)
    figure("switch_overdrive_v", injection["overdrive"])
    figure("tile_range", tile.range_code)
    figure("dac_code", tile.centre_code)
    figure("tile_free_mhz", tile.free_hz / 1e6)

    # Release early enough for SETTLE_LEAD reference cycles before the window, whatever
    # the divider's phase, because the loop still pulls its phase after the release and the
    # tile follows clk960 (doc/failures/loop-fast_settle_margin.md).
    release_by = (LOOP_SPAN - STOP_MARGIN + PHASE_STEP
                  - (CYCLES_LOCKED + CYCLES_STEP - 1 + SETTLE_LEAD) * REF_PERIOD)
    # The alignment runs at the transistor run's step, because the ring runs 1.2 MHz faster at
    # slow at a quarter of it, and a preset from another step leaves the window pulling in
    # (doc/failures/loop-static_offset_time_step.md).
    alignment = vco_alignment(bench, setting, release_by, LOOP_STEP / divisor)
    # The detector, pump and filter settle to a static offset of their own (36 ps at slow,
    # against 0.4 ps from the pump's mismatch alone), and the loop placed elsewhere spent its
    # window moving there (doc/failures/loop-static_offset_placement.md).
    settling = settling_run(bench, setting, params, SETTLE_STEP / divisor)
    times = transistor_run(bench, setting, tile, alignment, injection, settling["static"],
                           step=LOOP_STEP / divisor)
    transistor = transistor_figures(bench, times)
    transistor.update(preset=alignment["vctrl"], table_offset=alignment["table_offset"])
    figure("lock_error_ps", max(transistor["lock_error"], settling["lock_error"]) * 1e12)
    model_agreement(bench, params, setting, transistor, settling)


def run_quarter(bench):
    """The loop bench with the alignment, the settling run and the transistor run at a quarter
    of their step, the reference that the loop bench's offsets are compared with."""
    run_loop(bench, divisor=4)


def run_long(bench):
    setting = pll_setting(bench)
    tile = blocks.calibrate_tile(bench, "5_3", blocks.TileCurves())
    figure("tile_range", tile.range_code)
    figure("dac_code", tile.centre_code)
    params = loop_parameters(bench, setting)
    injection = injection_run(bench, tile)
    alignment = vco_alignment(bench, setting)
    span = VCO_RUN + (LONG_CYCLES + SETTLE_CHECK + 2) * REF_PERIOD
    times = transistor_run(bench, setting, tile, alignment, injection, pump_static(params),
                           locked=0, after=LONG_CYCLES, span=span)
    long_figures(bench, times["release"], times["stop"])


# gain and model benches

def margins(icp, r, c1, c2, gain):
    """The model's unity-gain frequency and phase margin, sampling delay included."""
    return loop_model.loop_margins(icp, r, c1, c2, gain, n=blocks.DIVIDE, f_ref=blocks.REF_HZ)


def measured_margins(bench, cp_code, vctrl, gain, temp=None, name=""):
    """The pump at cp_code and vctrl and the filter, measured at the header's temperature or at
    `temp`, and the model's bandwidth and margin with them at the ring's gain. The figures carry
    `name` after their first word."""
    icp_up, icp_down = blocks.pump_currents(bench, cp_code, vctrl, temp=temp)
    r, c1, c2 = blocks.filter_values(bench, temp=temp)
    icp = (icp_up + icp_down) / 2
    bandwidth, margin = margins(icp, r, c1, c2, gain)
    at = "" if temp is None else f" at {temp:g} C"
    bench.say(f"cp_code {cp_code}{at}, {vctrl:.4f} V: pump {icp_up * 1e6:.2f} / "
              f"{icp_down * 1e6:.2f} uA, R {r / 1e3:.3f} kohm, C1 {c1 * 1e12:.2f} pF, "
              f"C2 {c2 * 1e12:.3f} pF, Kvco {gain / 1e6:.1f} MHz/V: bandwidth "
              f"{bandwidth / 1e6:.3f} MHz, phase margin {margin:.1f} deg")
    suffix = f"_{name}" if name else ""
    figure(f"kvco_local{suffix}_mhz_per_v", gain / 1e6)
    figure(f"icp{suffix}_ua", icp * 1e6)
    figure(f"filter_r{suffix}_kohm", r / 1e3)
    figure(f"bandwidth{suffix}_mhz", bandwidth / 1e6)
    figure(f"phase_margin{suffix}_deg", margin)
    return bandwidth, margin


def loop_gain(bench):
    """Band, gain and loop components on transistors, and the model's bandwidth and phase
    margin with the sampling delay."""
    setting = pll_setting(bench)
    params = loop_parameters(bench, setting)
    gain = local_gain(setting["taps"], setting["curve"], setting["vctrl"])
    icp = (params.icp_up + params.icp_dn) / 2
    bandwidth, margin = margins(icp, params.r, params.c1, params.c2, gain)
    bench.say(f"loop model: bandwidth {bandwidth / 1e6:.3f} MHz, phase margin {margin:.1f} deg")
    figure("kvco_local_mhz_per_v", gain / 1e6)
    figure("bandwidth_mhz", bandwidth / 1e6)
    figure("phase_margin_deg", margin)
    return setting, params, gain, icp


def run_gain(bench):
    loop_gain(bench)


def run_range(bench):
    """BAND, GAIN and the loop's margins at one point of the range, and again with the band and
    cp_code chosen there at the other end of the temperature range: the short bench of the
    project's rows at the points of the range that are not corners. The detector's reset time
    does not enter the margins, so it is not measured here."""
    setting = pll_setting(bench)
    gain = local_gain(setting["taps"], setting["curve"], setting["vctrl"])
    measured_margins(bench, setting["cp_code"], setting["vctrl"], gain)
    curves = vctrl_over_temperature(bench, setting)
    margins_after_temperature(bench, setting, curves)
    spent = bench.simulated["vco"]
    bench.say(f"VCO and divider time {spent * 1e9:.0f} ns, budget {RANGE_BUDGET * 1e9:.0f} ns"
              + ("" if spent <= RANGE_BUDGET else ", over budget"))


# control voltage over temperature

def temperature_curve(bench, setting, temp, targets):
    """The chosen band's ring at one temperature, at both window ends and the middle tap, and
    the control voltage for each target frequency. The voltage nearest a window end is run
    once more when it lies inside the window. Returns the curve and, for each target, the
    voltage and whether it lies outside the measured span."""
    band, taps = setting["band"], setting["taps"]
    low, high = blocks.CONTROL_WINDOW
    voltages = [low, taps[1], high]
    line = np.polyfit(*zip(*setting["curve"]), 1)
    expected = [float(np.polyval(line, voltage)) for voltage in voltages]
    name = TEMPERATURE_NAMES[temp]
    bench.say(f"band {band} at {temp} C, VCO, CML buffer and divider at "
              + ", ".join(f"{voltage:.3f}" for voltage in voltages) + " V")
    frequencies = blocks.ring_frequencies(bench, f"temp_{name}",
                                          [(band, voltage) for voltage in voltages], expected,
                                          temp=temp)
    curve = list(zip(voltages, frequencies))
    for voltage, frequency in curve:
        bench.say(f"  {temp} C, {voltage:.3f} V: {frequency / 1e6:.2f} MHz")

    # refine the voltage nearest a window end
    found = [blocks.voltage_for(curve, target)[0] for target in targets]
    nearest, inside = blocks.nearest_window_end(found)
    if inside:
        (frequency,) = blocks.ring_frequencies(bench, f"temp_{name}_refine", [(band, nearest)],
                                               [blocks.VCO_HZ], temp=temp)
        bench.say(f"  {temp} C, {nearest:.4f} V: {frequency / 1e6:.2f} MHz, refined")
        curve.append((nearest, frequency))
    else:
        bench.say(f"  {temp} C: {nearest:.4f} V lies outside the window, not refined")
    return curve, [blocks.voltage_for(curve, target) for target in targets]


def vctrl_over_temperature(bench, setting):
    """Control voltage of the band chosen at the corner, at both ends of the temperature range,
    for 960 MHz and for 960 MHz moved half a band step either way. At an end that is the
    bench's own temperature the tuning curve through the taps serves, because it was measured
    there and spans every target. Returns the curve used at each end."""
    start = bench.simulated["vco"]
    step = measured_band_step(bench, setting)
    figure("band_step_pct", 100 * step)
    targets = blocks.residual_targets(step)
    found = []
    curves = {}
    for temp in blocks.TEMPERATURES:
        if temp == bench.temp:
            bench.say(f"band {setting['band']} at {temp} C, the bench's own temperature: the "
                      "tuning curve through the taps")
            curve = list(setting["curve"])
            results = [blocks.voltage_for(curve, target) for target in targets]
        else:
            curve, results = temperature_curve(bench, setting, temp, targets)
        curves[temp] = curve
        for target, (vctrl, outside), label in zip(targets, results, TARGET_NAMES):
            note = (", extrapolated from the two nearest measured points, outside the "
                    "measured span" if outside else "")
            bench.say(f"band {setting['band']} at {temp} C: {target / 1e6:.2f} MHz at "
                      f"{vctrl:.4f} V{note}")
            figure("_".join(filter(None, ["vctrl", TEMPERATURE_NAMES[temp], label, "v"])),
                   vctrl)
            found.append(vctrl)
    lowest, highest = blocks.window_extremes(found)
    figure("vctrl_temp_min_v", lowest)
    figure("vctrl_temp_max_v", highest)
    spent = bench.simulated["vco"] - start
    bench.say(f"control voltage over temperature: {lowest:.4f} to {highest:.4f} V, "
              f"{spent * 1e9:.0f} ns of VCO and divider")
    return curves


def margins_after_temperature(bench, setting, curves):
    """The model's margin and bandwidth at the band and cp_code chosen at the bench's own
    temperature, with the pump, the filter and the ring at each other end of the temperature
    range, where the loop locks at 960 MHz. GAIN runs once, at start-up, so the die's later
    temperature must not take the loop out of its limits. An end where 960 MHz lies outside
    the band's measured span has no lock to judge, so it prints no figure and says why."""
    low, high = blocks.CONTROL_WINDOW
    found = []
    for temp, curve in curves.items():
        if temp == bench.temp:
            continue
        name = TEMPERATURE_NAMES[temp]
        vctrl, outside = blocks.voltage_for(curve, blocks.VCO_HZ)
        if outside:
            bench.say(f"band {setting['band']} at {temp} C reaches 960 MHz only at {vctrl:.4f} "
                      "V, outside its measured span: no margin there")
            continue
        voltages = sorted({low, setting["taps"][1], high} & set(dict(curve)))
        if len(voltages) != 3:
            raise RuntimeError(f"the curve at {temp} C lacks the window ends and the middle tap")
        gain = local_gain(voltages, curve, vctrl)
        bandwidth, margin = measured_margins(bench, setting["cp_code"], vctrl, gain, temp, name)
        found.append((margin, bandwidth))
    if not found:
        bench.say("no other end of the temperature range locks at 960 MHz in this band")
        return
    figure("phase_margin_temp_deg", min(margin for margin, _ in found))
    figure("bandwidth_temp_min_mhz", min(bandwidth for _, bandwidth in found) / 1e6)
    figure("bandwidth_temp_max_mhz", max(bandwidth for _, bandwidth in found) / 1e6)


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

    # control voltage of the chosen band at both ends of the temperature range, and the
    # loop's margins there at the corner's cp_code
    curves = vctrl_over_temperature(bench, setting)
    margins_after_temperature(bench, setting, curves)
    spent = bench.simulated["vco"]
    bench.say(f"VCO and divider time {spent * 1e9:.0f} ns, budget "
              f"{MODEL_VCO_BUDGET * 1e9:.0f} ns" + ("" if spent <= MODEL_VCO_BUDGET
                                                    else ", over budget"))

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
    settle = blocks.dac_settle(bench, {ratio: (tile.range_code, tile.centre_code)
                                       for ratio, tile in settings.items()})
    figure("dac_settle_ns", settle * 1e9)
    worst, change = tile_model.worst_ratio_change(adler, dac_settle=settle)
    figure("ratio_change_ns", worst * 1e9)
    bench.say(f"worst ratio change {change[0]} to {change[1]}: {worst * 1e9:.1f} ns")

    # noise by source, an estimate from device noise and simulated sensitivities
    tile = settings["4_3"]
    with bench.section("noise"):
        vco = blocknoise.vco_noise(bench, setting["band"], setting["vctrl"])
        ring = blocknoise.tile_ring_noise(bench, tile.range_code, tile.centre_code)
        gate = blocknoise.tile_reference_noise(bench, tile.range_code, tile.centre_code,
                                               ring["gate_sensitivity"])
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
    parts = {"devices": (ring["ring_white"], ring["ring_flicker"]), **ring["parts"]}
    if set(parts) != set(TILE_PARTS):
        raise RuntimeError(f"tile ring parts {sorted(parts)} differ from {sorted(TILE_PARTS)}")
    tile_spectra = noise_model.tile_phase_noise(
        frequencies, spectra, "4/3", ring["white"], ring["flicker"], tile.lock.width,
        buffer=noise_model.OutputNoise(buffers["tile_buffer"]),
        gate=noise_model.GateNoise(gate["frequency"], gate["density"], gate["sensitivity"]),
        ring_parts={TILE_PARTS[name][0]: value for name, value in parts.items()})
    jitter = noise_model.integrated_jitter(frequencies, tile_spectra["total"], *JITTER_BAND,
                                           blocks.target("4_3"))
    bench.say("jitter at 720 MHz, 10 kHz to 24 MHz, an estimate from device noise and "
              "simulated sensitivities, by source:")
    names = {source: name for source, name in TILE_PARTS.values()}
    for name, spectrum in tile_spectra.items():
        share = noise_model.integrated_jitter(frequencies, spectrum, *JITTER_BAND,
                                              blocks.target("4_3"))
        bench.say(f"  {name:18s} {share * 1e12:7.2f} ps rms")
        if name in names:
            figure(names[name], share * 1e12)
        elif name != "total":
            figure(f"jitter_{name.replace(' ', '_').replace('-', '_').lower()}_ps", share * 1e12)

    # the tile ring as one source, as before its split
    whole = sum(tile_spectra[source] for source, _ in TILE_PARTS.values())
    figure("jitter_tile_ring_ps", noise_model.integrated_jitter(
        frequencies, whole, *JITTER_BAND, blocks.target("4_3")) * 1e12)
    figure("vco_l1mhz_dbc", noise_model.dbc_per_hz(
        noise_model.oscillator_phase_noise(np.array([1e6]), vco["white"], vco["flicker"]))[0])
    figure("tile_l1mhz_dbc", noise_model.dbc_per_hz(
        noise_model.oscillator_phase_noise(np.array([1e6]), ring["white"], ring["flicker"]))[0])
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
    runs = {"gain": run_gain, "range": run_range, "model": run_model, "loop": run_loop,
            "quarter": run_quarter, "long": run_long}
    parser.add_argument("bench", choices=tuple(runs))
    bench_name = parser.parse_args().bench
    bench = Bench(bench_name)
    bench.say(f"corner {bench.corner}, vdd {bench.vdd} V, temperature {bench.temp:g} C, "
              f"folder {bench.folder}")
    runs[bench_name](bench)
    bench.report_time()


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"pll: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
