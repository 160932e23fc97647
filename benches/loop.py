#!/usr/bin/env python3
"""Loop bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elmwood import measure  # noqa: E402

REF_HZ = 48e6
REF_PERIOD = 1 / REF_HZ
DIVIDE = 20
VCO_HZ = REF_HZ * DIVIDE
TILE_HZ = VCO_HZ * 3 / 5
TILE_PER_REF = round(TILE_HZ / REF_HZ)
PHASE_STEP = 1e-9
LOOP_TIME = 2.5e-6
PREROLL = 100e-9
STEPS_COARSE = 50
STEPS_FINE = 200
WINDOW_LOCK = 20
WINDOW_JITTER = 10
BANDS = 16
CP_CODES = [64e-6 * 1.12**code for code in range(8)]
CP_NOMINAL = 100e-6
KVCO_NOMINAL = 200e6
TILE_CODES = 256
INJ_STR = 3

KIT_CELLS = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4")

# nodes set at time zero, so that neither ring rests at its balanced point
VCO_KICK = "n1p"
TILE_KICK = "ip"
FILTER_C1 = "c1top"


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
        self.cpu = 0.0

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

    def simulate(self, name, deck):
        """Run one deck; return its log. Any ngspice error fails the bench."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        begin = os.times()
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                capture_output=True, text=True)
        end = os.times()
        self.cpu += (end.children_user - begin.children_user) + (end.children_system
                                                                  - begin.children_system)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed on {name} (exit {result.returncode}):\n"
                               + "\n".join(log.splitlines()[-15:]))
        errors = [line for line in log.splitlines()
                  if re.search(r"\berror\b", line, re.IGNORECASE)
                  and "no error" not in line.lower()]
        if errors:
            raise RuntimeError(f"ngspice reported errors on {name}:\n" + "\n".join(errors[:10]))
        return log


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
    """Frequency of clk960 for each (band, vctrl) point, one instance each in one deck."""
    lines = [bench.preamble(f"ring tuning {name}"), "vip vdd 0 {vdd}"]
    for index, (band, vctrl) in enumerate(points):
        lines.append(ring_instance(index, band, vctrl))
    kicks = " ".join(f"v(xvco{index}.{VCO_KICK})=0.2"
                     for index in range(len(points)))
    lines.append(f".ic {kicks}")
    step = 1 / (STEPS_COARSE * VCO_HZ)
    lines.append(f".tran {step:.4g} 40n 0 {step:.4g}")
    lines.append(".control\nrun")
    for index in range(len(points)):
        lines.append(f"meas tran period{index} trig v(clk{index}) val={bench.vdd / 2} rise=8 "
                     f"targ v(clk{index}) val={bench.vdd / 2} rise=18")
    lines.append(".endc\n.end\n")
    log = bench.simulate(name, "\n".join(lines))
    values = measured(log, [f"period{index}" for index in range(len(points))])
    return [10 / values[f"period{index}"] for index in range(len(points))]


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


def tile_instance(index, code, clock):
    return "\n".join([
        f"xbias{index} ibcp{index} ibflt{index} ibvco{index} ibcml{index} ibtile{index} "
        f"ibtbuf{index} vdd 0 bias",
        f"xtile{index} {clock} {bits(code, 8)} {bits(INJ_STR, 2)} zero one zero "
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
    """Free-running tile frequency (injection off) for each DAC code."""
    lines = [bench.preamble(f"tile free-running {name}"), "vip vdd 0 {vdd}",
             clock_source("clk960", 1 / VCO_HZ)]
    for index, code in enumerate(codes):
        lines.append(tile_instance(index, code, "clk960"))
    kicks = " ".join(f"v(xtile{index}.{TILE_KICK})=0.3" for index in range(len(codes)))
    lines.append(f".ic {kicks}")
    step = 1 / (STEPS_COARSE * VCO_HZ)
    lines.append(f".tran {step:.4g} 60n 0 {step:.4g}")
    lines.append(".control\nrun")
    for index in range(len(codes)):
        lines.append(f"meas tran period{index} trig v(clki{index}) val={bench.vdd / 2} rise=10 "
                     f"targ v(clki{index}) val={bench.vdd / 2} rise=20")
    lines.append(".endc\n.end\n")
    log = bench.simulate(name, "\n".join(lines))
    values = measured(log, [f"period{index}" for index in range(len(codes))])
    return [10 / values[f"period{index}"] for index in range(len(codes))]


def choose_tile_code(bench):
    """DAC code whose free-running frequency is nearest the 5/3 target."""
    coarse = list(range(0, TILE_CODES, 32)) + [TILE_CODES - 1]
    progress("tile free-running frequency, coarse codes")
    frequencies = tile_frequencies(bench, "tile_coarse", coarse)
    for code, frequency in zip(coarse, frequencies):
        progress(f"  code {code:3d}: {frequency / 1e6:7.1f} MHz")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise RuntimeError("tile frequency is not monotonic in the DAC code")
    if not frequencies[0] < TILE_HZ < frequencies[-1]:
        raise RuntimeError(f"DAC span {frequencies[0] / 1e6:.1f} to {frequencies[-1] / 1e6:.1f} "
                           f"MHz misses {TILE_HZ / 1e6:.0f} MHz")
    upper = next(index for index, frequency in enumerate(frequencies) if frequency > TILE_HZ)
    code_low, code_high = coarse[upper - 1], coarse[upper]
    f_low, f_high = frequencies[upper - 1], frequencies[upper]
    guess = round(code_low + (TILE_HZ - f_low) * (code_high - code_low) / (f_high - f_low))

    fine = sorted({max(0, min(TILE_CODES - 1, guess + offset)) for offset in range(-3, 4)})
    progress(f"tile free-running frequency near code {guess}")
    frequencies = tile_frequencies(bench, "tile_fine", fine)
    for code, frequency in zip(fine, frequencies):
        progress(f"  code {code:3d}: {frequency / 1e6:7.1f} MHz")
    best = min(range(len(fine)), key=lambda index: abs(frequencies[index] - TILE_HZ))
    step = (frequencies[-1] - frequencies[0]) / (fine[-1] - fine[0])
    return fine[best], frequencies[best], step


def loop_deck(bench, title, band, cp_code, dac_code, vctrl, ref_delay, release, stop,
              fine_start, save):
    """The whole transistor loop with its bench drivers."""
    step = 1 / (STEPS_COARSE * VCO_HZ)
    fine = 1 / (STEPS_FINE * VCO_HZ)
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
        "* forced time points for the jitter window",
        f"vfine finesrc 0 pulse(0 1 {fine_start:.6g} {fine:.4g} {fine:.4g} {fine:.4g} "
        f"{4 * fine:.4g})",
        "rfine finesrc 0 1k",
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
    fine_start = stop - WINDOW_JITTER * REF_PERIOD

    progress("alignment run: feedback edges with the detector held")
    probe_delay = 2e-9
    deck = loop_deck(bench, "align", band, cp_code, dac_code, vctrl, probe_delay, PREROLL + 1e-6,
                     PREROLL, stop, ["v(ref)", "v(fb)"])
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
                     fine_start, LOOP_SAVE)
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

    slips, drift_cycles = measure.cycle_slips(tile_edges, lock_start, end,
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
    figure("tile_cycles_window", drift_cycles + WINDOW_LOCK * TILE_PER_REF)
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
    figure("cpu_s", bench.cpu)
    progress(f"done in {bench.cpu:.0f} s of ngspice CPU")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"loop: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
