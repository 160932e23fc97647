#!/usr/bin/env python3
"""Loop bench"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elmwood import measure  # noqa: E402

REF_HZ = 48e6
REF_PERIOD = 1 / REF_HZ
DIVIDE = 20
VCO_HZ = REF_HZ * DIVIDE
TILE_HZ = VCO_HZ * 3 / 5
# Injection pulls the ring up, so the 5/3 locking range is centred 16 MHz below 576 MHz in
# free-running terms (tile_lock bench at typical: 551.8 to 568.0 MHz). The code is chosen for that.
INJECTION_PULL = 16e6
TILE_FREE_TARGET = TILE_HZ - INJECTION_PULL
TILE_PER_REF = round(TILE_HZ / REF_HZ)
PHASE_STEP = 1e-9
LOOP_TIME = 1.5e-6
PREROLL = 100e-9
STEPS_COARSE = 50
WINDOW_LOCK = 20
WINDOW_JITTER = 5
BANDS = 16
CP_CODES = [64e-6 * 1.12**code for code in range(8)]
CP_NOMINAL = 100e-6
KVCO_NOMINAL = 200e6
TILE_CODES = 256
INJ_STR = 1
WORKERS = 2

KIT_CELLS = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4")

# nodes set at time zero, so that neither ring rests at its balanced point
VCO_KICK = "n1p"
TILE_KICK = "ip"
FILTER_C1 = "zero"
SWITCH = "xp_inj0"
SWITCH_GATE = "gate0"


def progress(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


class Bench:
    """One corner's run folder, header, netlist and ngspice runs"""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_CORNER", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise RuntimeError(f"environment lacks {', '.join(missing)}")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RuntimeError(f"missing {path}")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit())
        (self.folder / "kit_cells.spice").write_text(kit_cells(KIT_CELLS))

    def preamble(self, title):
        return "\n".join([
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'circuits' / 'pll_top.spice'}",
            f".include {ROOT / 'circuits' / 'tile_top.spice'}",
            ".include kit_cells.spice",
            ".options method=trap",
            "vbench vddb 0 {vdd}",
            "rone one vddb 100",
            "rzero zero 0 100",
            "",
        ])

    def simulate(self, name, deck, may_fail=()):
        """Run one deck; return its log. Any ngspice error fails the bench, except a failed
        measure that the caller expects and checks itself."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed on {name} (exit {result.returncode}):\n"
                               + "\n".join(log.splitlines()[-15:]))
        errors = [line for line in log.splitlines()
                  if re.search(r"\berror\b", line, re.IGNORECASE)
                  and "no error" not in line.lower()
                  and not any(re.search(rf"measure\s+{expected}\b", line)
                          for expected in may_fail)]
        if errors:
            raise RuntimeError(f"ngspice reported errors on {name}:\n" + "\n".join(errors[:10]))
        return log

    def simulate_all(self, decks, may_fail=()):
        """Run small decks two at a time; a bench of many oscillators in one deck is far slower,
        because every oscillator's edges then limit the common time step."""
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            return list(pool.map(lambda item: self.simulate(*item, may_fail=may_fail), decks))

    @staticmethod
    def cpu():
        times = os.times()
        return times.children_user + times.children_system


def spiceinit():
    return ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            "set ngbehavior=hsa\n")


def kit_cells(names):
    """Copy the kit's standard cells that the bench drives with into the run folder."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    text = path.read_text()
    blocks = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
        if not match:
            raise RuntimeError(f"kit cell {name} not found in {path}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def measured(log, names):
    """Values of meas results in a log; a missing or failed one fails the bench."""
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise RuntimeError(f"measure {name} failed")
        values[name] = float(match.group(1))
    return values


def bits(value, width):
    """Instance pins tied to the bench's one and zero nodes."""
    return " ".join("one" if value >> bit & 1 else "zero" for bit in range(width))


def tap_voltages(bench):
    """Low, middle and high preset taps of the loop filter, from an operating point."""
    lines = [bench.preamble("preset taps")]
    lines.append("vip vdd 0 {vdd}")
    for tap in range(3):
        presets = " ".join("one" if index == tap else "zero" for index in range(3))
        lines.append(f"xbias{tap} ibcp{tap} ibflt{tap} ibvco{tap} ibcml{tap} ibtile{tap} "
                     f"ibtbuf{tap} vdd 0 bias")
        lines.append(f"xfilter{tap} vctrl{tap} {presets} ibflt{tap} vdd 0 loop_filter")
    lines.append(".control\nop")
    for tap in range(3):
        lines.append(f"echo tap{tap} = $&v(vctrl{tap})")
    lines.append(".endc\n.end\n")
    log = bench.simulate("taps", "\n".join(lines))
    values = measured(log, [f"tap{tap}" for tap in range(3)])
    return [values[f"tap{tap}"] for tap in range(3)]


def ring_instance(index, band, vctrl):
    """VCO, its output buffer and the feedback divider, at a fixed control voltage."""
    return "\n".join([
        f"vctrl{index} ctrl{index} 0 {vctrl:.5f}",
        f"xbias{index} ibcp{index} ibflt{index} ibvco{index} ibcml{index} ibtile{index} "
        f"ibtbuf{index} vdd 0 bias",
        f"xvco{index} ctrl{index} {bits(band, 4)} ibvco{index} ringp{index} ringn{index} "
        f"vdd 0 vco",
        f"xbuf{index} ringp{index} ringn{index} ibcml{index} clk{index} vdd 0 cml2cmos",
        f"xdiv{index} clk{index} fb{index} vdd 0 fb_divider",
        f"croute{index} clk{index} 0 115f",
    ])


def ring_frequencies(bench, name, points):
    """Frequency of clk960 for each (band, vctrl) point, one deck each."""
    step = 1 / (STEPS_COARSE * VCO_HZ)
    level = bench.vdd / 2
    decks = []
    for index, (band, vctrl) in enumerate(points):
        decks.append((f"{name}_{index}", "\n".join([
            bench.preamble(f"ring tuning {name}, band {band}, {vctrl:.4f} V"),
            "vip vdd 0 {vdd}",
            ring_instance(0, band, vctrl),
            f".ic v(xvco0.{VCO_KICK})=0.2",
            f".tran {step:.4g} 40n 0 {step:.4g}",
            ".control\nrun",
            f"meas tran period0 trig v(clk0) val={level} td=10n rise=1 "
            f"targ v(clk0) val={level} td=10n rise=11",
            ".endc\n.end\n",
        ])))
    logs = bench.simulate_all(decks)
    return [10 / measured(log, ["period0"])["period0"] for log in logs]


def choose_band(bench, taps):
    """Band nearest 960 MHz at the middle tap, and its locked control voltage.

    Every band is measured at the three preset taps, as the start-up sequence sees them, and the
    table is written to tuning.csv for the datasheet plot.
    """
    names = ("low", "middle", "high")
    table = {}
    for name, voltage in zip(names, taps):
        progress(f"VCO bands at the {name} tap, {voltage:.3f} V")
        table[name] = ring_frequencies(bench, f"bands_{name}",
                                       [(band, voltage) for band in range(BANDS)])
    with open(bench.folder / "tuning.csv", "w") as handle:
        handle.write("band,vctrl_v,frequency_mhz\n")
        for band in range(BANDS):
            for name, voltage in zip(names, taps):
                handle.write(f"{band},{voltage:.4f},{table[name][band] / 1e6:.3f}\n")
    for band in range(BANDS):
        progress(f"  band {band:2d}: " + "  ".join(f"{table[name][band] / 1e6:7.1f}"
                                                  for name in names) + " MHz")
    band = min(range(BANDS), key=lambda index: abs(table["middle"][index] - VCO_HZ))

    curve = [(voltage, table[name][band]) for name, voltage in zip(names, taps)]
    kvco = (curve[2][1] - curve[0][1]) / (taps[2] - taps[0])
    if kvco <= 0:
        raise RuntimeError(f"VCO gain is not positive in band {band}: {kvco:.3g} Hz/V")

    # refine the locked control voltage on the band's own curve
    vctrl = interpolate_voltage(curve, VCO_HZ)
    for attempt in range(2):
        (frequency,) = ring_frequencies(bench, f"refine{attempt}", [(band, vctrl)])
        progress(f"  {vctrl:.4f} V: {frequency / 1e6:.2f} MHz")
        curve.append((vctrl, frequency))
        vctrl = interpolate_voltage(curve, VCO_HZ)
    return band, vctrl, kvco


def interpolate_voltage(curve, target):
    """Control voltage for a frequency, linear between the two nearest measured points."""
    points = sorted(curve, key=lambda point: abs(point[1] - target))[:2]
    (v1, f1), (v2, f2) = points
    if f1 == f2:
        raise RuntimeError("flat tuning curve")
    return v1 + (target - f1) * (v2 - v1) / (f2 - f1)


def choose_cp_code(kvco):
    """Pump code whose current times the measured gain is nearest the nominal product."""
    target = CP_NOMINAL * KVCO_NOMINAL
    return min(range(len(CP_CODES)), key=lambda code: abs(CP_CODES[code] * kvco - target))


def tile_instance(index, code, clock, injection=False):
    enable = "one" if injection else "zero"
    return "\n".join([
        f"xbias{index} ibcp{index} ibflt{index} ibvco{index} ibcml{index} ibtile{index} "
        f"ibtbuf{index} vdd 0 bias",
        f"xtile{index} {clock} {bits(code, 8)} {bits(INJ_STR, 2)} {enable} one zero "
        f"ibtile{index} clki{index} clkq{index} cal{index} vdd 0 tile_top",
    ])


def clock_source(node, period, delay=0.0):
    """960 MHz bench clock: 50 ps edges through a kit inverter."""
    edge = 50e-12
    return "\n".join([
        f"vsrc_{node} src_{node} 0 pulse(0 {{vdd}} {delay:.6g} {edge:.3g} {edge:.3g} "
        f"{period / 2 - edge:.6g} {period:.6g})",
        f"rsrc_{node} src_{node} drv_{node} 50",
        f"xdrv_{node} drv_{node} 0 0 vddb vddb {node} sky130_fd_sc_hd__inv_4",
    ])


def tile_frequencies(bench, name, codes):
    """Free-running tile frequency (injection off) for each DAC code, one deck each."""
    step = 1 / (STEPS_COARSE * VCO_HZ)
    level = bench.vdd / 2
    decks = []
    for code in codes:
        decks.append((f"{name}_{code}", "\n".join([
            bench.preamble(f"tile free-running {name}, code {code}"),
            "vip vdd 0 {vdd}",
            clock_source("clk960", 1 / VCO_HZ),
            tile_instance(0, code, "clk960"),
            f".ic v(xtile0.{TILE_KICK})=0.3",
            f".tran {step:.4g} 60n 0 {step:.4g}",
            ".control\nrun",
            f"meas tran period0 trig v(clki0) val={level} td=20n rise=1 "
            f"targ v(clki0) val={level} td=20n rise=9",
            ".endc\n.end\n",
        ])))
    logs = bench.simulate_all(decks, may_fail=["period0"])
    frequencies = []
    for code, log in zip(codes, logs):
        if re.search(r"measure\s+period0\b.*out of interval", log):
            frequencies.append(None)
        else:
            frequencies.append(8 / measured(log, ["period0"])["period0"])
    return frequencies


def report_codes(codes, frequencies):
    for code, frequency in zip(codes, frequencies):
        progress(f"  code {code:3d}: " + (f"{frequency / 1e6:7.1f} MHz" if frequency
                                          else "does not oscillate"))


def choose_tile_code(bench):
    """DAC code whose free-running frequency is nearest the 5/3 calibration target."""
    target = TILE_FREE_TARGET
    coarse = list(range(0, TILE_CODES, 32)) + [TILE_CODES - 1]
    progress(f"tile free-running frequency, coarse codes, target {target / 1e6:.1f} MHz")
    frequencies = tile_frequencies(bench, "tile_coarse", coarse)
    report_codes(coarse, frequencies)

    # a ring that stops at the lowest codes is reported, and the search goes on above them
    dead = [code for code, frequency in zip(coarse, frequencies) if frequency is None]
    figure("tile_dead_codes", len(dead))
    if dead and dead != coarse[:len(dead)]:
        raise RuntimeError(f"tile ring stops at codes {dead}, not only at the bottom")
    coarse, frequencies = coarse[len(dead):], frequencies[len(dead):]
    if dead and frequencies and target < frequencies[0]:
        between = list(range(dead[-1] + 4, coarse[0], 4))
        progress(f"target below the lowest running coarse code: codes {between[0]} to "
                 f"{between[-1]}")
        extra = tile_frequencies(bench, "tile_bottom", between)
        report_codes(between, extra)
        running = [index for index, frequency in enumerate(extra) if frequency is not None]
        if running and running != list(range(running[0], len(extra))):
            raise RuntimeError("tile ring stops above a code where it runs")
        coarse = [between[index] for index in running] + coarse
        frequencies = [extra[index] for index in running] + frequencies
    if len(coarse) < 2:
        raise RuntimeError("tile ring oscillates at fewer than two coarse codes")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise RuntimeError("tile frequency is not monotonic in the DAC code")
    if not frequencies[0] < target < frequencies[-1]:
        raise RuntimeError(f"DAC span {frequencies[0] / 1e6:.1f} to {frequencies[-1] / 1e6:.1f} "
                           f"MHz misses {target / 1e6:.1f} MHz")
    upper = next(index for index, frequency in enumerate(frequencies) if frequency > target)
    code_low, code_high = coarse[upper - 1], coarse[upper]
    f_low, f_high = frequencies[upper - 1], frequencies[upper]
    guess = round(code_low + (target - f_low) * (code_high - code_low) / (f_high - f_low))

    fine = sorted({max(0, min(TILE_CODES - 1, guess + offset)) for offset in range(-3, 4)})
    progress(f"tile free-running frequency near code {guess}")
    frequencies = tile_frequencies(bench, "tile_fine", fine)
    report_codes(fine, frequencies)
    if None in frequencies:
        raise RuntimeError("tile ring stops near the chosen code")
    best = min(range(len(fine)), key=lambda index: abs(frequencies[index] - target))
    step = (frequencies[-1] - frequencies[0]) / (fine[-1] - fine[0])
    return fine[best], frequencies[best], step


def switch_overdrive(bench, code):
    """Overdrive of the injection switch in the gated window, at the chosen code.

    The switch's source sits at the I common mode and its gate at the NAND's low level, so the
    overdrive is their difference less the switch's threshold at its operating point.
    """
    step = 1 / (STEPS_COARSE * VCO_HZ)
    switch = f"@m.xtile0.xdiv.{SWITCH}.msky130_fd_pr__pfet_01v8_lvt[vth]"
    deck = "\n".join([
        bench.preamble(f"injection switch overdrive, code {code}"),
        "vip vdd 0 {vdd}",
        clock_source("clk960", 1 / VCO_HZ),
        tile_instance(0, code, "clk960", injection=True),
        f".ic v(xtile0.{TILE_KICK})=0.3",
        f".tran {step:.4g} 60n 0 {step:.4g}",
        ".control",
        "op",
        f"let threshold = {switch}",
        "set switch_vth = \"$&threshold\"",
        "echo threshold = $switch_vth",
        "run",
        "let common = (v(xtile0.ip) + v(xtile0.in)) / 2",
        "meas tran common_mode avg common from=30n to=60n",
        f"meas tran gate_low min v(xtile0.xdiv.{SWITCH_GATE}) from=30n to=60n",
        "let overdrive = common_mode - gate_low - abs($switch_vth)",
        "echo overdrive = $&overdrive",
        ".endc",
        ".end",
        "",
    ])
    log = bench.simulate("switch", deck)
    return measured(log, ["overdrive", "common_mode", "gate_low", "threshold"])


def loop_deck(bench, title, band, cp_code, dac_code, vctrl, ref_delay, release, stop, save):
    """The whole transistor loop with its bench drivers."""
    step = 1 / (STEPS_COARSE * VCO_HZ)
    edge = 200e-12
    lines = [bench.preamble(title)]
    lines += [
        "* supply of the IP alone",
        "vip vdd 0 {vdd}",
        "* reference: 200 ps edges through a kit inverter, inverted so ref rises with the source's fall",
        f"vref refsrc 0 pulse({{vdd}} 0 {ref_delay:.6g} {edge:.3g} {edge:.3g} "
        f"{REF_PERIOD / 2 - edge:.6g} {REF_PERIOD:.6g})",
        "rref refsrc refdrv 50",
        "xrefbuf refdrv 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2",
        "* pfd_hold from the logic, released before the first compared edges",
        f"vhold holdsrc 0 pwl(0 0 {release:.6g} 0 {release + edge:.6g} {{vdd}})",
        "rhold holdsrc holddrv 50",
        "xholdbuf holddrv 0 0 vddb vddb hold sky130_fd_sc_hd__inv_2",
        f"xpll ref hold {bits(band, 4)} {bits(cp_code, 3)} zero zero zero "
        "fb clk960 ibtile ibtbuf vdd 0 pll_top",
        "* route from the PLL to the tile",
        "croute clk960 0 100f",
        f"xtile clk960 {bits(dac_code, 8)} {bits(INJ_STR, 2)} one one zero "
        "ibtile clki clkq calclk vdd 0 tile_top",
        "* tile clock loads",
        "cloadi clki 0 20f",
        "cloadq clkq 0 20f",
        f".ic v(xpll.vctrl)={vctrl:.5f} v(xpll.xfilter.{FILTER_C1})={vctrl:.5f} "
        f"v(xpll.xvco.{VCO_KICK})=0.2 v(xtile.{TILE_KICK})=0.3",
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
    ]
    return "\n".join(lines)


LOOP_SAVE = ["v(ref)", "v(fb)", "v(xpll.vctrl)", "v(clki)", "v(hold)", "i(vip)"]


def loop_runs(bench, band, cp_code, dac_code, vctrl):
    """Align the reference 1 ns ahead of the feedback, then run the loop from there."""
    stop = PREROLL + LOOP_TIME

    progress("alignment run: feedback edges with the detector held")
    probe_delay = 2e-9
    deck = loop_deck(bench, "align", band, cp_code, dac_code, vctrl, probe_delay, PREROLL + 1e-6,
                     PREROLL, ["v(ref)", "v(fb)"])
    bench.simulate("align", deck)
    time_axis, waves = measure.read_wrdata(bench.folder / "align.txt", ["v(ref)", "v(fb)"])
    level = bench.vdd / 2
    ref_edges = measure.crossings(time_axis, waves["v(ref)"], level, "rise")
    fb_edges = measure.crossings(time_axis, waves["v(fb)"], level, "rise")
    settled = [edge for edge in fb_edges if PREROLL / 2 < edge < PREROLL - 1e-9]
    if not settled or not len(ref_edges):
        raise RuntimeError("no feedback or reference edge in the alignment run")

    # place a reference edge one step ahead of the last feedback edge, and release before it
    last = settled[-1]
    buffer_delay = ref_edges[0] - probe_delay
    delay = (last - PHASE_STEP - buffer_delay) % REF_PERIOD
    release = last - PHASE_STEP - 5e-9
    progress(f"feedback edge at {last * 1e9:.3f} ns; reference delay {delay * 1e9:.3f} ns, "
             f"release at {release * 1e9:.3f} ns")

    progress(f"loop run: {stop * 1e6:.2f} us at corner {bench.corner}")
    deck = loop_deck(bench, "loop", band, cp_code, dac_code, vctrl, delay, release, stop,
                     LOOP_SAVE)
    bench.simulate("loop", deck)
    return release, stop


def loop_figures(bench, release, stop):
    time_axis, waves = measure.read_wrdata(bench.folder / "loop.txt", LOOP_SAVE)
    level = bench.vdd / 2
    ref_edges = measure.crossings(time_axis, waves["v(ref)"], level, "rise")
    fb_edges = measure.crossings(time_axis, waves["v(fb)"], level, "rise")
    tile_edges = measure.crossings(time_axis, waves["v(clki)"], level, "rise")
    # the last half period is left out, so every compared edge has its partner
    end = stop - REF_PERIOD / 2
    lock_start = end - WINDOW_LOCK * REF_PERIOD
    jitter_start = stop - WINDOW_JITTER * REF_PERIOD

    compared = [edge for edge in ref_edges if release < edge < end]
    offsets = measure.edge_offsets(compared, fb_edges)
    first_step = offsets[0]
    peak = max(abs(offset) for offset in offsets)
    settle = next((compared[index] - compared[0] for index in range(len(offsets))
                   if all(abs(later) <= 0.05 * abs(first_step) for later in offsets[index:])),
                  float("nan"))
    lock_error = measure.lock_error(compared, fb_edges, lock_start, end)

    slips, elapsed = measure.cycle_slips(tile_edges, lock_start, end,
                                              WINDOW_LOCK * TILE_PER_REF)
    window = [edge for edge in tile_edges if jitter_start <= edge <= stop]
    dj_pp, drift = measure.jitter_pp(window, 1 / TILE_HZ)
    power = measure.average_power(time_axis, -waves["i(vip)"], bench.vdd, lock_start, end)

    figure("lock_error_ps", lock_error * 1e12)
    figure("tile_slips", abs(slips))
    figure("dj_pp_ps", dj_pp * 1e12)
    figure("dj_drift_ps", drift * 1e12)
    figure("power_mw", power * 1e3)
    figure("step_ps", first_step * 1e12)
    figure("peak_error_ps", peak * 1e12)
    figure("settle_ns", settle * 1e9)
    figure("tile_cycles_window", elapsed)
    return offsets, compared


def main():
    bench = Bench()
    progress(f"corner {bench.corner}, vdd {bench.vdd} V, folder {bench.folder}")
    taps = tap_voltages(bench)
    progress(f"preset taps {taps[0]:.3f} {taps[1]:.3f} {taps[2]:.3f} V")
    band, vctrl, kvco = choose_band(bench, taps)
    cp_code = choose_cp_code(kvco)
    progress(f"band {band}, locked vctrl {vctrl:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V, "
             f"cp_code {cp_code}")
    dac_code, tile_free, tile_step = choose_tile_code(bench)
    progress(f"DAC code {dac_code}: {tile_free / 1e6:.2f} MHz free-running, "
             f"{tile_step / 1e6:.2f} MHz per code")

    switch = switch_overdrive(bench, dac_code)
    progress(f"injection switch: threshold {switch['threshold']:.3f} V, "
             f"I common mode {switch['common_mode']:.3f} V, gate low {switch['gate_low']:.3f} V")

    figure("switch_overdrive_v", switch["overdrive"])
    figure("band", band)
    figure("vctrl_v", vctrl)
    figure("kvco_mhz_per_v", kvco / 1e6)
    figure("cp_code", cp_code)
    figure("dac_code", dac_code)
    figure("tile_free_mhz", tile_free / 1e6)
    figure("tile_step_mhz", tile_step / 1e6)
    for tap, voltage in zip(("low", "middle", "high"), taps):
        figure(f"tap_{tap}_v", voltage)

    release, stop = loop_runs(bench, band, cp_code, dac_code, vctrl)
    loop_figures(bench, release, stop)
    figure("cpu_s", bench.cpu())
    progress(f"done in {bench.cpu():.0f} s of ngspice CPU")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"loop: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
