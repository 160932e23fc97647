"""Block measurements at one corner"""

import math
from dataclasses import dataclass, field

import numpy as np

from elmwood import measure
from elmwood.model import sequence
from elmwood.spice import bits, clock_source, failed, measured

REF_HZ = 48e6
DIVIDE = 20
VCO_HZ = REF_HZ * DIVIDE
BANDS = sequence.BANDS
BAND_PINS = (BANDS - 1).bit_length()
CP_CODES = [sequence.pump_current(code) for code in range(sequence.CP_CODES)]
STEPS_PER_CYCLE = 50
RATIOS = {"4_3": (4, 3), "3_2": (3, 2), "5_3": (5, 3), "2": (2, 1)}
RANGES = 4
CODES = 256
INJ_STR = 0
INJECTION_DELAY = 10e-9
LOCK_TOLERANCE = 0.05e6
LOCK_WINDOW = 12
LOCK_SETTLE = 150e-9

# ring runs
RING_SKIP = 10e-9
RING_PERIODS = 10
RING_MARGIN = 0.85
RING_FLOOR = 500e6
RING_STOP = 40e-9
# A band eight away from a measured one, the search's longest step toward slower bands, still
# runs inside RING_MARGIN of its estimate with steps from 2 to 6%.
BAND_STEP = 1.04
REFINE_ROUNDS = 2
REFINE_TOLERANCE = 0.1e6

# control window and the range the band must hold over
CONTROL_WINDOW = (0.60, 1.10)
TEMPERATURES = (-40, 125)

# nodes set at time zero, so that neither ring rests at its balanced point
VCO_KICK = "n1p"
TILE_KICK = "ip"
TILE_AVERAGES = [f"xbuf.xchan_{side}.avg_{sign}" for side in "iq" for sign in "pn"]


def target(ratio, clock=VCO_HZ):
    numerator, denominator = RATIOS[ratio]
    return clock * denominator / numerator


def temperature_lines(temp):
    """Deck lines that run a deck at `temp` in place of the header's temperature, and the words
    that say so in its title. A later .temp overrides the header's."""
    if temp is None:
        return [], ""
    return [f".temp {temp:g}"], f" at {temp:g} C"


def bias_instance(index):
    return (f"xbias{index} ibcp{index} ibflt{index} ibvco{index} ibcml{index} ibtile{index} "
            f"ibtbuf{index} vdd 0 bias")


# preset taps and filter

def tap_voltages(bench):
    """Low, middle and high preset taps of the loop filter, from an operating point."""
    lines = [bench.preamble("preset taps"), "vip vdd 0 {vdd}"]
    for tap in range(3):
        presets = " ".join("one" if index == tap else "zero" for index in range(3))
        lines.append(bias_instance(tap))
        lines.append(f"xfilter{tap} vctrl{tap} {presets} ibflt{tap} vdd 0 loop_filter")
    lines.append(".control\nop")
    for tap in range(3):
        lines.append(f"echo tap{tap} = $&v(vctrl{tap})")
    lines.append(".endc\n.end\n")
    log = bench.simulate("taps", "\n".join(lines))
    values = measured(log, [f"tap{tap}" for tap in range(3)])
    return [values[f"tap{tap}"] for tap in range(3)]


def filter_values(bench, temp=None):
    """R, C1 and C2 of the loop filter with every preset off, from its impedance, at the
    header's temperature or at `temp`.

    C2 comes from the impedance at 300 MHz, where it dominates. Then at 1 MHz the admittance
    less that of C2 is the series branch R + 1/(jw C1), which gives R and C1 exactly.
    """
    high, low = 300e6, 1e6
    heat, at = temperature_lines(temp)
    deck = "\n".join([
        bench.preamble(f"filter impedance{at}"),
        *heat,
        "vip vdd 0 {vdd}",
        bias_instance(0),
        "xfilter vctrl zero zero zero ibflt0 vdd 0 loop_filter",
        "iprobe 0 vctrl dc 0 ac 1",
        ".control",
        f"ac lin 1 {low:.6g} {low:.6g}",
        "let zreal = real(v(vctrl))",
        "let zimag = imag(v(vctrl))",
        "echo low_real = $&zreal",
        "echo low_imag = $&zimag",
        f"ac lin 1 {high:.6g} {high:.6g}",
        "let zimag = imag(v(vctrl))",
        "echo high_imag = $&zimag",
        ".endc",
        ".end",
        "",
    ])
    log = bench.simulate("filter" if temp is None else f"filter_{temp:g}c", deck)
    values = measured(log, ["low_real", "low_imag", "high_imag"])
    c2 = -1 / (2 * math.pi * high * values["high_imag"])
    admittance = 1 / complex(values["low_real"], values["low_imag"])
    branch = 1 / (admittance - 2j * math.pi * low * c2)
    r = branch.real
    c1 = -1 / (2 * math.pi * low * branch.imag)
    if not (c1 > 0 and c2 > 0 and r > 0):
        raise RuntimeError(f"filter values out of range: R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    return r, c1, c2


# ring VCO

def ring_instance(index, band, vctrl):
    """VCO, its output buffer and the feedback divider, at a fixed control voltage."""
    return "\n".join([
        f"vctrl{index} ctrl{index} 0 {vctrl:.5f}",
        bias_instance(index),
        f"xvco{index} ctrl{index} {bits(band, BAND_PINS)} ibvco{index} ringp{index} "
        f"ringn{index} vdd 0 vco",
        f"xbuf{index} ringp{index} ringn{index} ibcml{index} clk{index} vdd 0 cml2cmos",
        f"xdiv{index} clk{index} fb{index} vdd 0 fb_divider",
        f"croute{index} clk{index} 0 115f",
    ])


def ring_span(expected):
    """Run time for RING_SKIP of start and RING_PERIODS measured cycles of clk960, at a frequency
    that may lie RING_MARGIN below the expected one."""
    return RING_SKIP + (RING_PERIODS + 1.5) / (RING_MARGIN * expected)


def ring_frequencies(bench, name, points, expected=None, temp=None):
    """Frequency of clk960 for each (band, vctrl) point, one deck each. Each run stops once the
    measured cycles are over at the expected frequency (RING_FLOOR when none is given), and a
    ring found slower runs again for the whole RING_STOP. With `temp` the decks run at that
    temperature in place of the header's."""
    step = 1 / (STEPS_PER_CYCLE * VCO_HZ)
    level = bench.vdd / 2
    expected = list(expected) if expected is not None else [RING_FLOOR] * len(points)
    if len(expected) != len(points):
        raise ValueError("one expected frequency is needed for each point")

    heat, at = temperature_lines(temp)

    def deck(title, band, vctrl, stop):
        return "\n".join([
            bench.preamble(f"ring tuning {title}, band {band}, {vctrl:.4f} V{at}"),
            *heat,
            "vip vdd 0 {vdd}",
            ring_instance(0, band, vctrl),
            f".ic v(xvco0.{VCO_KICK})=0.2",
            f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            ".control\nrun",
            f"meas tran period0 trig v(clk0) val={level} td={RING_SKIP:.6g} rise=1 "
            f"targ v(clk0) val={level} td={RING_SKIP:.6g} rise={RING_PERIODS + 1}",
            ".endc\n.end\n",
        ])

    titles = [f"{name}_{index}" for index in range(len(points))]
    logs = bench.simulate_all(
        [(title, deck(title, band, vctrl, min(ring_span(frequency), RING_STOP)))
         for title, (band, vctrl), frequency in zip(titles, points, expected)],
        may_fail=("period0",))

    # rerun a ring slower than its estimate for the whole stop
    slower = [index for index, log in enumerate(logs) if failed(log, "period0")]
    if slower:
        bench.say("  " + ", ".join(f"band {points[index][0]} at {points[index][1]:.3f} V"
                                   for index in slower)
                  + f"{at} slower than expected, run again for {RING_STOP * 1e9:.0f} ns")
        reruns = bench.simulate_all([(f"{titles[index]}_long",
                                      deck(titles[index], *points[index], RING_STOP))
                                     for index in slower])
        for index, log in zip(slower, reruns):
            logs[index] = log
    return [RING_PERIODS / measured(log, ["period0"])["period0"] for log in logs]


def band_estimate(frequencies, band):
    """A frequency that band is unlikely to run below, from the nearest measured band and a
    step of BAND_STEP per band toward slower bands; RING_FLOOR when none is measured."""
    if not frequencies:
        return RING_FLOOR
    nearest = min(frequencies, key=lambda other: (abs(other - band), other))
    return frequencies[nearest] / BAND_STEP ** max(band - nearest, 0)


def bracket_neighbour(frequencies, band):
    """The band next to `band` on 960 MHz's side, or None where the band runs at 960 MHz."""
    if band not in frequencies:
        raise ValueError(f"no frequency for band {band}")
    if frequencies[band] == VCO_HZ:
        return None
    return band + 1 if frequencies[band] > VCO_HZ else band - 1


def check_bracket(frequencies, band):
    """Fail unless the band's frequency at the middle tap and its neighbour's lie on either side
    of 960 MHz, or the band runs at it; a higher band runs slower."""
    frequencies = dict(frequencies)
    for searched, frequency in frequencies.items():
        if not (isinstance(frequency, (int, float)) and math.isfinite(frequency)
                and frequency > 0):
            raise ValueError(f"band {searched} has no valid frequency: {frequency!r}")
    neighbour = bracket_neighbour(frequencies, band)
    if neighbour is None:
        return
    found = frequencies[band] / 1e6
    if neighbour < 0:
        raise RuntimeError(f"no band brackets 960 MHz at the middle tap: band 0, the fastest, "
                           f"runs {found:.1f} MHz")
    if neighbour >= BANDS:
        raise RuntimeError(f"no band brackets 960 MHz at the middle tap: band {BANDS - 1}, the "
                           f"slowest, runs {found:.1f} MHz")
    if neighbour not in frequencies:
        raise ValueError(f"no frequency for band {neighbour}, the neighbour of band {band}")
    other = frequencies[neighbour] / 1e6
    if (found - VCO_HZ / 1e6) * (other - VCO_HZ / 1e6) > 0:
        raise RuntimeError(f"no band brackets 960 MHz at the middle tap: band {band} runs "
                           f"{found:.1f} MHz and band {neighbour} {other:.1f} MHz")


def measure_band(bench, frequencies, band, middle, note=""):
    """One band's frequency at the middle tap, added to `frequencies`, from an estimate off the
    bands measured before it."""
    (frequencies[band],) = ring_frequencies(bench, f"band{band}", [(band, middle)],
                                            [band_estimate(frequencies, band)])
    bench.say(f"  band {band:2d} at {middle:.3f} V: {frequencies[band] / 1e6:7.1f} MHz{note}")
    return frequencies[band]


def search_band(bench, middle):
    """The start-up band search on transistors: 512-cycle feedback counts at the middle tap.
    The search fails when no band brackets 960 MHz there."""
    frequencies = {}

    def feedback_count(band):
        if band not in frequencies:
            measure_band(bench, frequencies, band, middle)
        return sequence.count(frequencies[band] / DIVIDE, 512)

    band, counts = sequence.band_search(feedback_count)

    # measure the neighbour that an exact count leaves out
    neighbour = bracket_neighbour(frequencies, band)
    if neighbour is not None and 0 <= neighbour < BANDS and neighbour not in frequencies:
        measure_band(bench, frequencies, neighbour, middle)
    check_bracket(frequencies, band)
    return band, frequencies, counts


def interpolate_voltage(curve, goal):
    """Control voltage for a frequency, linear between the two nearest measured points."""
    points = sorted(curve, key=lambda point: abs(point[1] - goal))[:2]
    (v1, f1), (v2, f2) = points
    if f1 == f2:
        raise RuntimeError("flat tuning curve")
    return v1 + (goal - f1) * (v2 - v1) / (f2 - f1)


def tuning_curve(bench, band, taps, middle_frequency):
    """The band's frequency at the three taps, then the locked control voltage refined until a
    measured point lies within REFINE_TOLERANCE of 960 MHz, at most REFINE_ROUNDS times."""
    low, high = ring_frequencies(bench, "taps", [(band, taps[0]), (band, taps[2])],
                                 [middle_frequency] * 2)
    curve = [(taps[0], low), (taps[1], middle_frequency), (taps[2], high)]
    vctrl = interpolate_voltage(curve, VCO_HZ)
    for attempt in range(REFINE_ROUNDS):
        if not 0 < vctrl < bench.vdd:
            raise RuntimeError(f"960 MHz lies outside band {band}: its curve through the taps "
                               f"puts it at {vctrl:.3f} V")
        (frequency,) = ring_frequencies(bench, f"refine{attempt}", [(band, vctrl)], [VCO_HZ])
        bench.say(f"  {vctrl:.4f} V: {frequency / 1e6:.2f} MHz")
        curve.append((vctrl, frequency))
        vctrl = interpolate_voltage(curve, VCO_HZ)
        if abs(frequency - VCO_HZ) < REFINE_TOLERANCE:
            break
    curve.sort()
    if any(later[1] <= earlier[1] for earlier, later in zip(curve, curve[1:])):
        raise RuntimeError(f"tuning curve of band {band} is not monotonic: {curve}")
    return vctrl, curve


def choose_gain(curve, taps):
    """cp_code by the GAIN rule from 2048-cycle feedback counts at the low and high taps."""
    by_voltage = dict(curve)
    count_low = sequence.count(by_voltage[taps[0]] / DIVIDE, 2048)
    count_high = sequence.count(by_voltage[taps[2]] / DIVIDE, 2048)
    return sequence.gain_code(count_low, count_high), count_low, count_high


def kvco(curve):
    """Gain between the lowest and highest measured points of a tuning curve, Hz/V."""
    (v1, f1), (v2, f2) = curve[0], curve[-1]
    return (f2 - f1) / (v2 - v1)


# band step and control voltage over temperature

def _frequency(value, name):
    if (isinstance(value, bool) or not isinstance(value, (int, float, np.floating))
            or not math.isfinite(value) or value <= 0):
        raise ValueError(f"{name} has no valid frequency: {value!r}")
    return float(value)


def _voltage(value):
    if (isinstance(value, bool) or not isinstance(value, (int, float, np.floating))
            or not math.isfinite(value)):
        raise ValueError(f"not a control voltage: {value!r}")
    return float(value)


def band_step(frequencies, band):
    """Relative step at the middle tap between a band and each measured neighbour, the larger
    of the two. A step is the faster band's frequency over the slower's, less one."""
    if band not in frequencies:
        raise ValueError(f"no frequency for band {band}")
    found = _frequency(frequencies[band], f"band {band}")
    steps = []
    for neighbour in (band - 1, band + 1):
        if neighbour not in frequencies:
            continue
        other = _frequency(frequencies[neighbour], f"band {neighbour}")
        faster, slower = (other, found) if neighbour < band else (found, other)
        if faster <= slower:
            raise RuntimeError(f"band {min(band, neighbour)} runs {faster / 1e6:.1f} MHz and band "
                               f"{max(band, neighbour)} {slower / 1e6:.1f} MHz: a higher band "
                               "must run slower")
        steps.append(faster / slower - 1)
    if not steps:
        raise ValueError(f"neither neighbour of band {band} is measured")
    return max(steps)


def residual_targets(step):
    """960 MHz moved half a band step down, 960 MHz, and moved half a step up: the worst
    residuals that BAND can leave."""
    if (isinstance(step, bool) or not isinstance(step, (int, float, np.floating))
            or not 0 < step < 1):
        raise ValueError(f"band step must lie between 0 and 1, got {step!r}")
    return [VCO_HZ * (1 - step / 2), VCO_HZ, VCO_HZ * (1 + step / 2)]


def voltage_for(curve, goal):
    """Control voltage at which a tuning curve reaches a frequency, and whether the frequency
    lies outside the measured span. Inside, the line runs through the two points around the
    goal; outside, through the two measured points nearest it, and the voltage is never
    clipped."""
    goal = _frequency(goal, "goal")
    points = []
    for point in curve:
        try:
            voltage, frequency = point
        except (TypeError, ValueError):
            raise ValueError(f"not a tuning point: {point!r}") from None
        voltage = _voltage(voltage)
        points.append((voltage, _frequency(frequency, f"tuning point at {voltage:.4f} V")))
    if len(points) < 2:
        raise ValueError(f"a tuning curve needs two points, got {len(points)}")
    points.sort()
    for (v1, f1), (v2, f2) in zip(points, points[1:]):
        if v2 == v1 or f2 <= f1:
            raise RuntimeError(f"tuning curve is not monotonic between {v1:.4f} V "
                               f"({f1 / 1e6:.2f} MHz) and {v2:.4f} V ({f2 / 1e6:.2f} MHz)")
    frequencies = [frequency for _, frequency in points]
    outside = not frequencies[0] <= goal <= frequencies[-1]
    if goal < frequencies[0]:
        index = 0
    elif goal > frequencies[-1]:
        index = len(points) - 2
    else:
        index = min(max(int(np.searchsorted(frequencies, goal)) - 1, 0), len(points) - 2)
    (v1, f1), (v2, f2) = points[index], points[index + 1]
    return v1 + (goal - f1) * (v2 - v1) / (f2 - f1), outside


def nearest_window_end(voltages, window=CONTROL_WINDOW):
    """The voltage nearest either end of the window, and whether it lies inside."""
    low, high = window
    checked = [_voltage(voltage) for voltage in voltages]
    if not checked:
        raise ValueError("no control voltage given")
    nearest = min(checked, key=lambda voltage: min(abs(voltage - low), abs(voltage - high)))
    return nearest, low <= nearest <= high


def window_extremes(voltages):
    """Lowest and highest of a set of control voltages."""
    checked = [_voltage(voltage) for voltage in voltages]
    if not checked:
        raise ValueError("no control voltage given")
    return min(checked), max(checked)


# charge pump and detector

def pump_currents(bench, cp_code, vctrl, temp=None):
    """Up and down currents of the pump at a control voltage, both sides held on in turn, at
    the header's temperature or at `temp`."""
    heat, at = temperature_lines(temp)
    suffix = "" if temp is None else f"_{temp:g}c"
    decks = []
    for side, up, down in (("up", "one", "zero"), ("down", "zero", "one")):
        up_bar = "zero" if up == "one" else "one"
        down_bar = "zero" if down == "one" else "one"
        decks.append((f"pump_{side}{suffix}", "\n".join([
            bench.preamble(f"pump current {side}, code {cp_code}{at}"),
            *heat,
            "vip vdd 0 {vdd}",
            bias_instance(0),
            f"xcp {up} {up_bar} {down} {down_bar} {bits(cp_code, 3)} ibcp0 vout vdd 0 charge_pump",
            f"vout vout 0 {vctrl:.5f}",
            ".control\nop",
            "let current = abs(i(vout))",
            "echo pump_a = $&current",
            ".endc\n.end\n",
        ])))
    up_log, down_log = bench.simulate_all(decks)
    return measured(up_log, ["pump_a"])["pump_a"], measured(down_log, ["pump_a"])["pump_a"]


def pfd_reset_time(bench):
    """Width of the up pulse at zero phase error, the time both pump sides are on."""
    period = 1 / REF_HZ
    level = bench.vdd / 2
    deck = "\n".join([
        bench.preamble("PFD reset time"),
        "vip vdd 0 {vdd}",
        f"vref refsrc 0 pulse(0 {{vdd}} 2n 200p 200p {period / 2 - 200e-12:.12g} {period:.12g})",
        "rref refsrc refdrv 50",
        "xrefbuf refdrv 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2",
        "xfbbuf refdrv 0 0 vddb vddb fb sky130_fd_sc_hd__inv_2",
        "xpfd ref fb zero up upb dn dnb vdd 0 pfd",
        "cup up 0 5f",
        "cdn dn 0 5f",
        f".tran 2p {2 * period:.6g}",
        ".control\nrun",
        f"meas tran width trig v(up) val={level} td={period:.6g} rise=1 "
        f"targ v(up) val={level} td={period:.6g} fall=1",
        ".endc\n.end\n",
    ])
    log = bench.simulate("pfd_reset", deck)
    return measured(log, ["width"])["width"]


# tile divider

def tile_instance(index, range_code, dac_code, clock, injection, enable_at=INJECTION_DELAY):
    """The tile with its bias. Injection, when on, is enabled once the ring runs, as the
    calibration enables it after its injection-off counts."""
    enable = f"inj{index}" if injection else "zero"
    return "\n".join([
        bias_instance(index),
        f"vinj{index} injsrc{index} 0 pwl(0 0 {enable_at:.6g} 0 "
        f"{enable_at + 100e-12:.6g} {{vdd}})",
        f"rinj{index} injsrc{index} inj{index} 200",
        f"xtile{index} {clock} {bits(dac_code, 8)} {bits(range_code, 2)} {bits(INJ_STR, 2)} "
        f"{enable} one zero zero ibtile{index} ibtbuf{index} clki{index} clkq{index} cal{index} "
        f"vdd 0 tile_top",
        f"cloadi{index} clki{index} 0 20f",
        f"cloadq{index} clkq{index} 0 20f",
    ])


def tile_averages(instance, vdd):
    """Initial conditions of the buffer's four duty-loop averages at mid-supply."""
    return " ".join(f"v({instance}.{node})={vdd / 2:.4g}" for node in TILE_AVERAGES)


def tile_start(instance, vdd):
    """Initial conditions of one tile: a kick off the ring's balanced point, and the averages of
    the buffer's duty loop at mid-supply. From the stopped ring's operating point the averages
    start at the rails and take about 100 ns through their 40 ns RC, which holds the ring up to
    1.3% slow meanwhile."""
    return f"v({instance}.{TILE_KICK})=0.3 {tile_averages(instance, vdd)}"


# free-running frequency

FREE_SKIP = 3
FREE_PERIODS = 8
FREE_FLOOR = 300e6
FREE_MARGIN = 0.85
FREE_RETRIES = 2
UNIT_BASE = 120


def tile_kick(instance="xtile0", delay=0.1e-9):
    """Start a tile ring with 90 fC across its I outputs at `delay`.

    An initial condition on a ring node moves the bias nodes with it in the operating point, and
    the frequency then creeps by about 0.1% over the next 50 ns; a charge kick leaves them alone
    and the frequency is within a few hundred ppm from the fourth cycle on. The loop bench moves
    the kick to place the ring's phase."""
    return (f"ikick_{instance} {instance}.in {instance}.ip "
            f"pulse(0 300u {delay:.12g} 50p 50p 0.3n 1)")


def free_span(expected):
    """Time for FREE_SKIP cycles of start and FREE_PERIODS measured cycles at a frequency that
    may lie FREE_MARGIN below the expected one."""
    return 0.4e-9 + (FREE_SKIP + FREE_PERIODS + 1.5) / (FREE_MARGIN * expected)


def free_frequency(edges, before=math.inf):
    """Frequency over FREE_PERIODS rising edges after FREE_SKIP cycles of start, all before
    `before`; None when the edges do not reach that far."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges < before]
    if edges.size < FREE_SKIP + FREE_PERIODS + 1:
        return None
    span = edges[FREE_SKIP + FREE_PERIODS] - edges[FREE_SKIP]
    if span <= 0:
        raise ValueError("rising edges out of order")
    return FREE_PERIODS / span


def free_deck(bench, title, range_code, code, stop, temp=None):
    """The tile free-running, injection off, from a kick with the averages of the buffer's duty
    loop held at mid-supply in the operating point. Left free, the operating point at ss and
    105 C put one average at -6.7e8 V and the buffer never switched."""
    step = 1 / (STEPS_PER_CYCLE * VCO_HZ)
    heat, at = temperature_lines(temp)
    return "\n".join([
        bench.preamble(f"tile free-running, range {range_code}, code {code}{at}"),
        *heat,
        "vip vdd 0 {vdd}",
        clock_source("clk960", 1 / VCO_HZ),
        tile_instance(0, range_code, code, "clk960", injection=False),
        tile_kick(),
        f".ic {tile_averages('xtile0', bench.vdd)}",
        f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save v(clki0)",
        "run",
        f"meas tran swing pp v(clki0) from={stop / 2:.6g} to={stop:.6g}",
        f"wrdata {title}.txt v(clki0)",
        ".endc\n.end\n",
    ])


def tile_free(bench, name, points, expected=None, temp=None):
    """Free-running tile frequency, injection off, for each (range, code); None where the ring
    does not oscillate. Each run lasts long enough for the expected frequency (FREE_FLOOR when
    none is given) and runs again twice as long when the ring turns out slower. With `temp`
    the decks run at that temperature in place of the header's."""
    expected = list(expected) if expected is not None else [FREE_FLOOR] * len(points)
    if len(expected) != len(points):
        raise ValueError("one expected frequency is needed for each point")
    results = [None] * len(points)
    pending = list(range(len(points)))
    for attempt in range(FREE_RETRIES + 1):
        titles = [f"{name}_r{points[index][0]}_c{points[index][1]}"
                  + (f"_long{attempt}" if attempt else "") for index in pending]
        bench.simulate_all([(title, free_deck(bench, title, *points[index],
                                              free_span(expected[index]), temp))
                            for title, index in zip(titles, pending)])
        slower = []
        for title, index in zip(titles, pending):
            time, waves = measure.read_wrdata(bench.folder / f"{title}.txt", ["v(clki0)"])
            edges = measure.crossings(time, waves["v(clki0)"], bench.vdd / 2, "rise")
            results[index] = free_frequency(edges)
            swing = measured((bench.folder / f"{title}.log").read_text(), ["swing"])["swing"]
            if results[index] is None and swing >= bench.vdd / 2:
                slower.append(index)
                expected[index] /= 2
        if not slower:
            return results
        pending = slower
    range_code, code = points[pending[0]]
    raise RuntimeError(f"{name}: range {range_code} code {code} runs slower than "
                       f"{expected[pending[0]] * 2 / 1e6:.0f} MHz after every retry")


class TileCurve:
    """Free-running frequency against code in one range, measured at a few codes and
    interpolated linearly between them.

    With one measured code the curve follows the DAC's units, base and code, because the
    ring's frequency follows its current one for one; that serves only to place the next
    measurement."""

    def __init__(self, bench, range_code, points=None):
        self.bench = bench
        self.range_code = range_code
        self.points = dict(points or {})

    def add(self, codes):
        codes = sorted({code for code in codes if code not in self.points})
        if not codes:
            return
        expected = [self(code) if self.points else FREE_FLOOR for code in codes]
        frequencies = tile_free(self.bench, "free",
                                [(self.range_code, code) for code in codes], expected)
        for code, frequency in zip(codes, frequencies):
            if frequency is None:
                raise RuntimeError(f"tile ring stops at range {self.range_code} code {code}")
            self.put(code, frequency)

    def offer(self, code, frequency):
        """Keep a frequency read in another kind of run where it agrees with the curve's own
        readings. A beat run's free-running count sits up to about 0.4% off a free-running
        run's, more than a code's step, so a count that would make the curve fall is left out
        and the curve keeps its own readings. Returns False only for a count left out; a code
        read already keeps its reading."""
        if code in self.points:
            return True
        ordered = sorted({**self.points, code: frequency}.items())
        if any(later[1] <= earlier[1] for earlier, later in zip(ordered, ordered[1:])):
            return False
        self.points[code] = frequency
        return True

    def put(self, code, frequency):
        """Keep a frequency measured elsewhere, unless the code is measured already."""
        self.points.setdefault(code, frequency)
        ordered = sorted(self.points.items())
        if any(later[1] <= earlier[1] for earlier, later in zip(ordered, ordered[1:])):
            raise RuntimeError(f"tile frequency is not monotonic in range {self.range_code}: "
                               + ", ".join(f"{code}: {value / 1e6:.1f}"
                                           for code, value in ordered))

    def __call__(self, code):
        if not self.points:
            raise RuntimeError(f"range {self.range_code} has no measured code")
        if code in self.points:
            return self.points[code]
        codes = np.array(sorted(self.points), dtype=float)
        values = np.array([self.points[key] for key in sorted(self.points)])
        if codes.size == 1:
            return float(values[0] * (UNIT_BASE + code) / (UNIT_BASE + codes[0]))
        if code < codes[0]:
            pair = slice(0, 2)
        elif code > codes[-1]:
            pair = slice(-2, None)
        else:
            return float(np.interp(code, codes, values))
        (c1, c2), (f1, f2) = codes[pair], values[pair]
        return float(f1 + (code - c1) * (f2 - f1) / (c2 - c1))

    def code_for(self, frequency):
        """The code, unrounded, where the curve reaches a frequency."""
        low, high = 0.0, float(CODES - 1)
        for _ in range(40):
            middle = (low + high) / 2
            if self(middle) < frequency:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def bracket(self, goal, rounds=4):
        """Measure codes until two neighbours straddle the goal, or an end code lies on the
        goal's far side. The pair read in the last round is checked too."""
        for round_index in range(rounds + 1):
            lower = int(math.floor(self.code_for(goal)))
            lower = min(max(lower, 0), CODES - 2)
            pair = (lower, lower + 1)
            if all(code in self.points for code in pair):
                low, high = self.points[pair[0]], self.points[pair[1]]
                if (low < goal <= high or (lower == 0 and goal <= low)
                        or (lower == CODES - 2 and goal > high)):
                    return pair
            if round_index == rounds:
                break
            self.add(pair)
        raise RuntimeError(f"range {self.range_code}: no two codes straddle "
                           f"{goal / 1e6:.2f} MHz after {rounds} rounds")

    def step(self, code):
        """Hz per code at a code, from the measured neighbours."""
        low, high = max(0, code - 1), min(CODES - 1, code + 1)
        self.add([low, high])
        return (self.points[high] - self.points[low]) / (high - low)


# injection locking

@dataclass
class TileRun:
    locked: bool
    windows: list
    edges: np.ndarray = field(repr=False)
    duty_min: float = math.nan
    duty_max: float = math.nan


def tile_lock_decks(bench, name, range_code, code, ratio, clocks, stop, probes=()):
    """Lock decks at each clock frequency, each writing v(clki0) and the nodes of `probes`."""
    step = 1 / (STEPS_PER_CYCLE * VCO_HZ)
    saved = " ".join(["v(clki0)", *probes])
    decks = []
    for index, clock in enumerate(clocks):
        title = f"{name}_{index}"
        decks.append((title, "\n".join([
            bench.preamble(f"tile lock {ratio}, range {range_code}, code {code}, "
                           f"clock {clock / 1e6:.4f} MHz"),
            "vip vdd 0 {vdd}",
            clock_source("clk960", 1 / clock),
            "croute clk960 0 100f",
            tile_instance(0, range_code, code, "clk960", injection=True),
            f".ic {tile_start('xtile0', bench.vdd)}",
            f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=12",
            f"save {saved}",
            "run",
            f"wrdata {title}.txt {saved}",
            ".endc\n.end\n",
        ])))
    return decks


def lock_verdict(time, wave, level, goal):
    """Two successive windows of LOCK_WINDOW tile cycles at the end of the run, each within
    LOCK_TOLERANCE of the goal frequency; also the duty cycle of each cycle in them."""
    edges = measure.crossings(time, wave, level, "rise")
    edges = edges[edges > LOCK_SETTLE]
    if edges.size < 2 * LOCK_WINDOW + 1:
        return TileRun(False, [], edges)
    last = edges[-(2 * LOCK_WINDOW + 1):]
    windows = [LOCK_WINDOW / (last[LOCK_WINDOW] - last[0]),
               LOCK_WINDOW / (last[-1] - last[LOCK_WINDOW])]
    locked = all(abs(frequency - goal) < LOCK_TOLERANCE for frequency in windows)
    falls = measure.crossings(time, wave, level, "fall")
    duties = []
    for start, end in zip(last[:-1], last[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size == 1:
            duties.append(100 * (inside[0] - start) / (end - start))
    run = TileRun(locked, windows, last)
    if duties:
        run.duty_min, run.duty_max = min(duties), max(duties)
    return run


def tile_lock(bench, name, range_code, code, ratio, clocks, stop=None):
    """Run the tile with injection on at each clock frequency; a TileRun for each."""
    goal_period = 1 / target(ratio, min(clocks))
    stop = stop or LOCK_SETTLE + (2 * LOCK_WINDOW + 3) * goal_period
    decks = tile_lock_decks(bench, name, range_code, code, ratio, clocks, stop)
    bench.simulate_all(decks)
    runs = []
    for (title, _), clock in zip(decks, clocks):
        time, waves = measure.read_wrdata(bench.folder / f"{title}.txt", ["v(clki0)"])
        runs.append(lock_verdict(time, waves["v(clki0)"], bench.vdd / 2, target(ratio, clock)))
    return runs


@dataclass
class LockRange:
    low: float
    high: float
    runs: int
    free: float = math.nan

    @property
    def width(self):
        return self.high - self.low

    @property
    def centre(self):
        return (self.low + self.high) / 2

    @property
    def shift(self):
        """Centre of the range less the free-running frequency of the code it was measured at."""
        return self.centre - self.free


PATTERN = {"4_3": 3, "3_2": 2, "5_3": 3, "2": 1}
BEAT_SETTLE = 40e-9
BEAT_WINDOW = 140e-9
BEAT_LIMIT = 0.1
BEAT_SLIPS = 1.2
DETUNING = 15e6
CENTRE_ROUNDS = 3
CENTRE_TOLERANCE = 2

# The range centre sits above the free-running frequency in this design (6.6 to 14.2 MHz in the
# sign-off run of the model and logic work, within 1.6 MHz of each other at one corner), so the
# first beat run is placed there, and later ratios start from the shifts measured before them.
SHIFT_GUESS = 9e6


class TileCurves(dict):
    """Free-running curves by range, with the centre shifts that calibration has measured."""

    def __init__(self):
        super().__init__()
        self.shifts = []

    def shift_guess(self):
        return float(np.mean(self.shifts)) if self.shifts else SHIFT_GUESS


def lock_range(bench, name, range_code, code, ratio, free, detuning=DETUNING, attempts=3,
               window=BEAT_WINDOW):
    """Locking range in tile frequency at one code, and the code's free-running frequency, from
    one run.

    The ring runs free for FREE_SKIP + FREE_PERIODS cycles, which give its frequency, and the
    injection is then enabled with the bench clock putting the target `detuning` below the
    expected free-running frequency `free`. Outside its range an Adler oscillator's frequency
    swings between the range's two edges, so a window with more than one whole beat gives
    both. A run that stays locked, or slips less than BEAT_SLIPS cycles over the `window` read
    after BEAT_SETTLE, is repeated with the detuning doubled. The duty loop's averages are held
    at mid-supply in the operating point, as in the free-running deck, because left free they
    came out non-physical at some codes and the buffer never switched.
    """
    numerator, denominator = RATIOS[ratio]
    step = 1 / (STEPS_PER_CYCLE * VCO_HZ)
    enable = free_span(free)
    for attempt in range(attempts):
        goal = free - detuning
        clock = goal * numerator / denominator
        stop = enable + BEAT_SETTLE + window
        title = f"{name}_beat{attempt}"
        deck = "\n".join([
            bench.preamble(f"tile locking range {ratio}, range {range_code}, code {code}, "
                           f"clock {clock / 1e6:.4f} MHz"),
            "vip vdd 0 {vdd}",
            clock_source("clk960", 1 / clock),
            "croute clk960 0 100f",
            tile_instance(0, range_code, code, "clk960", injection=True, enable_at=enable),
            tile_kick(),
            f".ic {tile_averages('xtile0', bench.vdd)}",
            f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=12",
            "save v(clki0)",
            "run",
            f"wrdata {title}.txt v(clki0)",
            ".endc\n.end\n",
        ])
        bench.simulate(title, deck)
        time, waves = measure.read_wrdata(bench.folder / f"{title}.txt", ["v(clki0)"])
        edges = measure.crossings(time, waves["v(clki0)"], bench.vdd / 2, "rise")
        measured_free = free_frequency(edges, before=enable)
        if measured_free is None:
            raise RuntimeError(f"{ratio} at range {range_code} code {code}: too few free-running "
                               f"cycles before the injection at {enable * 1e9:.1f} ns")
        goal = clock * denominator / numerator
        low, high, slipped = measure.beat_swing(edges, goal, PATTERN[ratio],
                                                enable + BEAT_SETTLE)
        if high - low > BEAT_LIMIT * goal:
            raise RuntimeError(f"{ratio} at range {range_code} code {code}: the frequency swings "
                               f"from {low / 1e6:.1f} to {high / 1e6:.1f} MHz, no Adler beat")
        if abs(slipped) >= BEAT_SLIPS:
            bench.say(f"  {ratio} range {range_code} code {code}: free-running "
                      f"{measured_free / 1e6:.2f} MHz, beat of {slipped:+.2f} cycles at "
                      f"{(measured_free - goal) / 1e6:.1f} MHz gives {low / 1e6:.2f} to "
                      f"{high / 1e6:.2f} MHz")
            return LockRange(low, high, attempt + 1, measured_free)
        bench.say(f"  {ratio}: {slipped:+.2f} cycles slipped at {detuning / 1e6:.1f} MHz from "
                  f"free-running, detuning doubled")
        detuning *= 2
    raise RuntimeError(f"{ratio}: no whole beat at up to {detuning / 2e6:.0f} MHz of detuning")


@dataclass
class TileSetting:
    ratio: str
    range_code: int
    free_code: int
    centre_code: int
    codes_locking: int
    cal_fail: bool
    lock: LockRange
    shift_hz: float
    free_hz: float


def adler_locks(curves, lock, code, goal):
    """Whether a code locks, from the Adler picture of one locking range measured at `code`: the
    range moves with the code's change of free-running frequency."""
    def locks(range_code, other):
        moved = curves[range_code](other) - curves[range_code](code)
        return lock.low + moved < goal < lock.high + moved
    return locks


# Code 128 of each range at the slow corner less about 10%, which sizes the first run; a slower
# ring is run again twice as long.
RANGE_EXPECTED = (335e6, 405e6, 475e6, 600e6)


def range_curves(bench, curves):
    """Code 128 of every range not measured yet, which the range choice needs."""
    missing = [range_code for range_code in range(RANGES) if range_code not in curves]
    if not missing:
        return
    frequencies = tile_free(bench, "range", [(range_code, sequence.DAC_START)
                                             for range_code in missing],
                            [RANGE_EXPECTED[range_code] for range_code in missing])
    for range_code, frequency in zip(missing, frequencies):
        if frequency is None:
            raise RuntimeError(f"tile ring stops at range {range_code} code "
                               f"{sequence.DAC_START}")
        curves[range_code] = TileCurve(bench, range_code, {sequence.DAC_START: frequency})


def calibrate_tile(bench, ratio, curves, rounds=CENTRE_ROUNDS, code=None, label=""):
    """The calibration rule on transistors, for one ratio.

    Counts with injection off come from the measured curve of each range: code 128 of every
    range, then the codes that straddle the target. Whether a code locks comes from the Adler
    picture of a locking range that a beat run measures, first at `code`, or where none is
    given at the code where the shifts measured so far (SHIFT_GUESS before any) would centre
    the range, and then, up to `rounds` beat runs in all, at each predicted centre code until
    the prediction stays within CENTRE_TOLERANCE codes of the code measured, because the
    range's offset from the free-running frequency changes along the DAC. `label` keeps the
    run names of a second call apart.
    """
    goal = target(ratio)
    range_curves(bench, curves)

    def count_free(range_code, code):
        return curves[range_code](code) / 1e6

    # find the free-running code
    nearest = min(range(RANGES), key=lambda code: abs(curves[code](sequence.DAC_START) - goal))
    curves[nearest].bracket(goal)
    free = sequence.calibrate(count_free, lambda *_: True, goal / 1e6, ranges=RANGES)
    curve = curves[free.range]

    # measure the range near the guessed centre, then again at each predicted centre
    if code is None:
        code = int(round(curve.code_for(goal - curves.shift_guess())))
    code = min(max(code, 0), CODES - 1)
    if rounds < 1:
        raise ValueError(f"calibration needs at least one beat run, {rounds} asked")
    for attempt in range(rounds):
        lock = lock_range(bench, f"range_{label}{ratio}_{attempt}", free.range, code, ratio,
                          curve(code))
        if not curve.offer(code, lock.free):
            bench.say(f"  range {free.range} code {code}: the beat run's free-running count, "
                      f"{lock.free / 1e6:.2f} MHz, disagrees with the free-running runs and is "
                      "not kept in the curve")
        result = sequence.calibrate(count_free, adler_locks(curves, lock, code, goal),
                                    goal / 1e6, ranges=RANGES)
        if result.cal_fail or abs(result.centre_code - code) <= CENTRE_TOLERANCE:
            break
        if attempt == rounds - 1:
            bench.say(f"  {ratio}: centre placed at code {result.centre_code}, "
                      f"{result.centre_code - code:+d} from code {code}, from this beat run")
            break
        bench.say(f"  {ratio}: centre predicted at code {result.centre_code}, "
                  f"{result.centre_code - code:+d} from code {code}, measured again there")
        code = result.centre_code

    centre = result.free_code if result.cal_fail else result.centre_code
    if result.cal_fail:
        bench.say(f"  {ratio}: calibration fails, the free-running code {centre} stands in")
    else:
        curves.shifts.append(lock.shift)
    return TileSetting(ratio, result.range, result.free_code, centre,
                       0 if result.cal_fail else result.width, result.cal_fail,
                       lock, lock.shift, curve(centre))


def confirm_lock(bench, name, range_code, code, ratio):
    """One lock run at the nominal clock, and one with twice the settling time when the first
    has not settled. A tile that starts near its unstable phase slips a cycle before it locks,
    and the Adler settling from there can outlast LOCK_SETTLE; a beating tile fails both."""
    (run,) = tile_lock(bench, name, range_code, code, ratio, [VCO_HZ])
    if run.locked:
        return run
    bench.say(f"  {ratio}: range {range_code} code {code} has not settled at "
              f"{LOCK_SETTLE * 1e9:.0f} ns, run again twice as long")
    stop = 2 * LOCK_SETTLE + (2 * LOCK_WINDOW + 3) / target(ratio)
    (run,) = tile_lock(bench, f"{name}_long", range_code, code, ratio, [VCO_HZ], stop)
    return run


def tile_centre_check(bench, setting):
    """The centre code at the nominal clock: whether it locks, and its TIE there."""
    run = confirm_lock(bench, f"centre_{setting.ratio}", setting.range_code,
                       setting.centre_code, setting.ratio)
    tie = math.nan
    if run.locked:
        tie, _ = measure.jitter_pp(run.edges, 1 / target(setting.ratio))
    return run, tie


# codes stepped through segments

CODE_EDGE = 100e-12


def code_sources(segments):
    """Sources that step the DAC and range inputs through (start, end, range, code) segments,
    each bit a PWL level through 200 ohm that moves in the last CODE_EDGE of its segment."""
    lines = []
    for bit in range(10):
        name = f"dac{bit}" if bit < 8 else f"rng{bit - 8}"
        points = []
        for start, end, range_code, code in segments:
            value = "{vdd}" if (code | range_code << 8) >> bit & 1 else "0"
            points += [f"{start:.9g} {value}", f"{end - CODE_EDGE:.9g} {value}"]
        lines.append(f"v{name} {name}_src 0 pwl({' '.join(points)})")
        lines.append(f"r{name} {name}_src {name} 200")
    return lines


def segment_times(durations):
    """(start, end) of back-to-back segments of the given durations."""
    ends = np.cumsum(durations)
    return list(zip(np.concatenate([[0.0], ends[:-1]]).tolist(), ends.tolist()))


# DAC steps with the ring held

# The twelve ratio changes as two chains of six, each from its own setting; together they hold
# every ordered pair of ratios once.
RATIO_CHAINS = (("2", "4_3", "3_2", "5_3", "2", "5_3", "4_3"),
                ("4_3", "2", "3_2", "4_3", "5_3", "3_2", "2"))
DAC_CURRENT = "@m.xdut0.xn_tail_i.msky130_fd_pr__nfet_01v8[id]"
DAC_TOLERANCE = 0.25
DAC_READS = (20e-9, 50e-6)
DAC_FIRST = 0.1e-6
DAC_HOLD = 50.2e-6
DAC_SHORT_HOLD = 0.1e-6
DAC_TIME_STEP = 1e-9
DAC_LARGEST_STEP = 2e-6
COLD_STOP = 20e-6

# A tail current read to a hundredth of a code needs tolerances well below the defaults.
DAC_OPTIONS = ".options reltol=1e-5 abstol=1e-14 vntol=1e-8"


def held_divider(settle):
    """The tile divider alone with its bias, the ring held at its balanced point by shorts
    across I and Q, the clock and injection off."""
    dac = " ".join(f"dac{bit}" for bit in range(8))
    return "\n".join([
        bias_instance(0),
        f"xdut0 zero {dac} rng0 rng1 zero zero zero {settle} ibtile0 ip0 in0 qp0 qn0 vdd 0 "
        "tile_divider",
        "vhold_i ip0 in0 0",
        "vhold_q qp0 qn0 0",
    ])


def dac_op_deck(bench, settings):
    """Operating point of the held divider at each (range, code), by alter on the bit
    sources."""
    lines = [bench.preamble("tile DAC operating points"), DAC_OPTIONS, "vip vdd 0 {vdd}"]
    lines += [f"v{name} {name} 0 0" for name in
              [f"dac{bit}" for bit in range(8)] + ["rng0", "rng1"]]
    lines += [held_divider("zero"), ".control"]
    for index, (range_code, code) in enumerate(settings):
        word = code | range_code << 8
        for bit in range(10):
            name = f"dac{bit}" if bit < 8 else f"rng{bit - 8}"
            lines.append(f"alter v{name} dc = {bench.vdd if word >> bit & 1 else 0:g}")
        lines += ["op", f"let tail{index} = {DAC_CURRENT}", f"print tail{index}"]
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def dac_currents(bench, name, settings):
    """Tail current of the held divider at each (range, code), from operating points."""
    settings = list(settings)
    log = bench.simulate(name, dac_op_deck(bench, settings))
    values = measured(log, [f"tail{index}" for index in range(len(settings))])
    return {setting: values[f"tail{index}"] for index, setting in enumerate(settings)}


def neighbour(code):
    """The code next to `code` that the DAC step is taken to."""
    return code + 1 if code < CODES - 1 else code - 1


def dac_step_deck(bench, title, description, segments, stop, settle="zero", cold=False,
                  largest=None):
    """The held divider stepped through (start, end, range, code) segments, its tail current
    written to `title`.txt. With `cold` the units' shared gate starts at vdd, every unit
    off."""
    largest = largest or min(stop / 25, DAC_LARGEST_STEP)
    lines = [bench.preamble(description), DAC_OPTIONS, "vip vdd 0 {vdd}", *code_sources(segments),
             held_divider(settle)]
    if cold:
        lines.append(f".ic v(xdut0.ib_f)={bench.vdd:g}")
    lines += [
        f".tran {DAC_TIME_STEP:.4g} {stop:.9g} 0 {largest:.4g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"save {DAC_CURRENT}",
        "run",
        f"let tail = {DAC_CURRENT}",
        f"wrdata {title}.txt tail",
        ".endc\n.end\n",
    ]
    return "\n".join(lines)


@dataclass
class DacChange:
    old: str
    new: str
    setting: tuple
    start: float
    errors: list
    settle: float


def code_errors(time, current, start, end, final, step, reads):
    """Error in codes at each read after `start`, and the time after `start` from which the
    current stays within DAC_TOLERANCE codes of `final` until `end` (None when it is outside
    at `end`). `step` is the current of one code there."""
    if not step:
        raise ValueError("a DAC step of zero current")
    errors = [(measure.value_at(time, current, start + read) - final) / abs(step)
              for read in reads]
    settle = measure.settling_time(time, current, start, end, final,
                                   DAC_TOLERANCE * abs(step))
    return errors, settle


def dac_steps(bench, name, settings, hold=DAC_HOLD, reads=DAC_READS, chains=RATIO_CHAINS):
    """The twelve ratio changes on the held divider, one run for each chain, each setting held
    for `hold`: for each change the tail current's error in codes at each of `reads` after it,
    against the operating point of the new setting, and its settling time. `settings` maps
    each ratio to its (range, code)."""
    if any(read >= hold for read in reads):
        raise ValueError(f"a read at {max(reads) * 1e9:.0f} ns lies outside a hold of "
                         f"{hold * 1e9:.0f} ns")
    pairs = sorted({settings[ratio] for order in chains for ratio in order})
    currents = dac_currents(bench, f"{name}_op",
                            pairs + [(range_code, neighbour(code)) for range_code, code in pairs])
    decks, plans = [], []
    for index, order in enumerate(chains):
        times = segment_times([DAC_FIRST] + [hold] * (len(order) - 1))
        segments = [(start, end, *settings[ratio]) for (start, end), ratio in zip(times, order)]
        title = f"{name}{index}"
        plans.append((title, order, times))
        decks.append((title, dac_step_deck(bench, title, f"DAC steps through {' '.join(order)}, "
                                                         "ring held", segments, times[-1][1])))
    with bench.section("tile"):
        bench.simulate_all(decks)

    changes = []
    for title, order, times in plans:
        time, waves = measure.read_wrdata(bench.folder / f"{title}.txt", ["tail"])
        for old, new, (start, end) in zip(order, order[1:], times[1:]):
            range_code, code = settings[new]
            final = currents[(range_code, code)]
            step = abs(currents[(range_code, neighbour(code))] - final)
            errors, settle = code_errors(time, waves["tail"], start, end - CODE_EDGE, final,
                                         step, reads)
            changes.append(DacChange(old, new, (range_code, code), start, errors, settle))
    return changes


def dac_settle(bench, settings, hold=DAC_SHORT_HOLD):
    """Worst time over the twelve ratio changes after which the tail current stays within
    DAC_TOLERANCE codes of its new operating point, each setting held for `hold`. A change
    still outside at the end of its hold fails."""
    changes = dac_steps(bench, "dac", settings, hold=hold, reads=DAC_READS[:1])
    late = [f"{change.old} to {change.new}" for change in changes if change.settle is None]
    if late:
        raise RuntimeError(f"DAC not within {DAC_TOLERANCE} code {hold * 1e9:.0f} ns after the "
                           f"change {', '.join(late)}")
    worst = max(changes, key=lambda change: change.settle)
    bench.say(f"DAC settles within {DAC_TOLERANCE} code in at most {worst.settle * 1e9:.1f} ns, "
              f"{worst.old} to {worst.new}")
    return worst.settle


def dac_cold_start(bench, name, setting=(0, sequence.DAC_START), stop=COLD_STOP):
    """Time for the tail current to come within DAC_TOLERANCE codes of its operating point
    from the units' gate at vdd with the settle switch closed; None when it has not by
    `stop`."""
    range_code, code = setting
    currents = dac_currents(bench, f"{name}_op", [setting, (range_code, neighbour(code))])
    final = currents[setting]
    step = abs(currents[(range_code, neighbour(code))] - final)
    deck = dac_step_deck(bench, name, f"DAC from its gate at vdd, settle high, range "
                                      f"{range_code} code {code}",
                         [(0.0, stop, range_code, code)], stop, settle="one", cold=True,
                         largest=stop / 1000)
    with bench.section("tile"):
        bench.simulate(name, deck)
    time, waves = measure.read_wrdata(bench.folder / f"{name}.txt", ["tail"])
    return measure.settling_time(time, waves["tail"], 0.0, stop, final,
                                 DAC_TOLERANCE * step)


# short free-running reads

# From a kick the ring comes within a tenth of a code in five to nine cycles, the most in
# mismatch samples at fast and at 125 C. A code change in a running ring settles with the DAC's
# own tail, about 2.7 ns at typical and 5 ns at slow, so a fresh start costs less than a step of
# even a few codes. The duty loop's averages start at mid-supply and then move the ring by a few
# hundredths of a percent over their 40 ns, which sets how closely two halves of a read agree.
SHORT_SKIP = 7
SHORT_START = 5
SHORT_HALF = 2
SHORT_SETTLED = 0.2
SHORT_MARGIN = 0.95
# The ring's frequency rises about as the 0.6th power of its current.
SHORT_EXPONENT = 0.6
RING_SAVE = ["v(clki0)", "v(xtile0.ip)", "v(xtile0.in)"]


def code_step(frequency, code, exponent=SHORT_EXPONENT):
    """Estimated Hz per code at a code running at `frequency`."""
    return exponent * frequency / (UNIT_BASE + code)


@dataclass
class ShortReading:
    frequency: float
    first: float
    second: float
    settled: bool


def short_reading(edges, code, half=SHORT_HALF, settled=SHORT_SETTLED, skip=SHORT_SKIP):
    """Frequency over the last 2*half cycles of a run from a kick, after at least `skip`
    cycles of start, and whether it has settled: the two halves agree within `settled` codes
    at `code`. None when the edges run short."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < skip + 2 * half + 1:
        return None
    if np.any(np.diff(edges) <= 0):
        raise ValueError("rising edges out of order")
    last = edges[-(2 * half + 1):]
    first = half / (last[half] - last[0])
    second = half / (last[-1] - last[half])
    frequency = 2 * half / (last[-1] - last[0])
    tolerance = settled * code_step(frequency, code)
    return ShortReading(frequency, first, second, abs(first - second) <= tolerance)


def short_span(expected, margin, read=True, half=SHORT_HALF):
    """Length of a run from a kick at a frequency that may lie `margin` below the expected
    one: its start and a read, or without `read` only enough cycles to show whether the ring
    keeps running."""
    cycles = SHORT_SKIP + 2 * half + 1.2 if read else SHORT_START
    return 0.4e-9 + cycles / (margin * expected)


def short_deck(bench, title, range_code, code, stop, temp=None):
    """The tile free-running, injection off, from a kick with the averages of the buffer's
    duty loop at mid-supply.

    The clock is held low. Near 960 MHz its feedthrough pulls the free-running ring by about
    0.1% over their beat, which a read of a few cycles would take for a ring still settling.
    """
    step = 1 / (STEPS_PER_CYCLE * VCO_HZ)
    heat, at = temperature_lines(temp)
    return "\n".join([
        bench.preamble(f"tile free-running from a kick, range {range_code}, code {code}{at}"),
        *heat,
        "vip vdd 0 {vdd}",
        tile_instance(0, range_code, code, "zero", injection=False),
        tile_kick(),
        f".ic {tile_averages('xtile0', bench.vdd)}",
        f".tran {step:.4g} {stop:.9g} 0 {step:.4g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"save {' '.join(RING_SAVE)}",
        "run",
        f"wrdata {title}.txt {' '.join(RING_SAVE)}",
        ".endc\n.end\n",
    ])


def read_short(time, waves, vdd, code):
    """The reading of a run from a kick (None where its edges run short), and whether the ring
    runs: across I it still swings over an eighth of the supply in the last quarter of the
    run. The buffer's output toggles on its own on a ring that has stopped, so the ring is
    read itself, and the frequency comes from its I crossings, which the time step places far
    more finely than the buffer's fast edges."""
    across = waves["v(xtile0.ip)"] - waves["v(xtile0.in)"]
    inside = across[time > 0.75 * time[-1]]
    started = bool(inside.size) and float(np.ptp(inside)) >= vdd / 8
    return short_reading(measure.crossings(time, across, 0.0, "rise"), code), started


def short_free(bench, name, points, expected, margin=FREE_MARGIN, checks=(), starts=(),
               temp=None):
    """Free-running frequency at each (range, code), one short run from a kick each. Returns
    the readings by (range, code) and the codes of `checks` and `starts` where the ring does
    not start. A code of `checks` is read only where its run gives a settled reading, and a
    code of `starts` is only started. Any other code whose edges run short or whose reading
    has not settled runs again twice as long, up to FREE_RETRIES times, and fails where the
    ring does not start. With `temp` the decks run at that temperature in place of the
    header's."""
    expected = dict(expected)
    starts = set(starts)
    checks = set(checks) | starts
    readings, dead = {}, []
    pending = list(points)
    for attempt in range(FREE_RETRIES + 1):
        titles = [f"{name}_r{range_code}_c{code}" + (f"_again{attempt}" if attempt else "")
                  for range_code, code in pending]
        bench.simulate_all([
            (title, short_deck(bench, title, *point,
                               short_span(expected[point], margin, point not in starts),
                               temp=temp))
            for title, point in zip(titles, pending)])
        late = {}
        for title, point in zip(titles, pending):
            time, waves = measure.read_wrdata(bench.folder / f"{title}.txt", RING_SAVE)
            reading, started = read_short(time, waves, bench.vdd, point[1])
            if not started:
                if point not in checks:
                    raise RuntimeError(f"tile ring stops at range {point[0]} code {point[1]}")
                dead.append(point)
            elif point in checks:
                if point not in starts and reading is not None and reading.settled:
                    readings[point] = reading.frequency
            elif reading is None or not reading.settled:
                if reading is not None:
                    bench.say(f"  range {point[0]} code {point[1]} reads "
                              f"{reading.first / 1e6:.3f} then {reading.second / 1e6:.3f} MHz, "
                              "not settled, run again twice as long")
                expected[point] /= 2
                late[point] = reading
            else:
                readings[point] = reading.frequency
        pending = list(late)
        if not pending:
            return readings, dead
    range_code, code = pending[0]
    reading = late[pending[0]]
    if reading is None:
        raise RuntimeError(f"{name}: range {range_code} code {code} gives too few edges after "
                           "every retry")
    raise RuntimeError(f"{name}: range {range_code} code {code} reads {reading.first / 1e6:.3f} "
                       f"then {reading.second / 1e6:.3f} MHz after every retry, not settled")


# span of the ranges

SPAN_PAIR = 12
SPAN_REACH = 6


def rule_range(code_128, goal):
    """The range whose code 128 runs nearest the goal, a tie keeping the lower, as CAL picks
    it. Frequency rises with range, so the ranges above the first that reaches the goal lie
    farther from it and may be left unread."""
    ranges = sorted(code_128)
    if not ranges or ranges != list(range(len(ranges))):
        raise ValueError(f"code 128 must be read in ranges 0 up, got {ranges}")
    if len(ranges) < RANGES and code_128[ranges[-1]] < goal:
        raise ValueError(f"range {ranges[-1]} runs below {goal / 1e6:.2f} MHz at code 128 and "
                         "the ranges above it are not read")
    errors = [abs(code_128[range_code] - goal) for range_code in ranges]
    return errors.index(min(errors))


def _curve_points(points):
    ordered = sorted(points.items())
    for (code, frequency), (later, higher) in zip(ordered, ordered[1:]):
        if higher <= frequency:
            raise RuntimeError(f"tile frequency falls from {frequency / 1e6:.2f} MHz at code "
                               f"{code} to {higher / 1e6:.2f} MHz at code {later}")
    return ordered


def goal_code(points, goal):
    """Code where the goal falls in one range, read from {code: Hz}, and the Hz per code there:
    linear through two read codes at most SPAN_PAIR apart that straddle it or lie within
    SPAN_REACH codes of it, or beyond an end code of the range. None when no such pair is
    read."""
    ordered = _curve_points(points)
    best = None
    for (low, f_low), (high, f_high) in zip(ordered, ordered[1:]):
        if high - low > SPAN_PAIR:
            continue
        step = (f_high - f_low) / (high - low)
        code = low + (goal - f_low) / step
        beyond = max(low - code, code - high, 0.0)
        outside = (low == 0 and code < low) or (high == CODES - 1 and code > high)
        if beyond > SPAN_REACH and not outside:
            continue
        if best is None or beyond < best[0]:
            best = (beyond, code, step)
    return None if best is None else (best[1], best[2])


def predict_code(points, goal, exponent=SHORT_EXPONENT):
    """Estimated code for the goal in one range: linear between the two read codes nearest the
    goal in frequency, or from one read code by the ring's power law in the DAC's current."""
    ordered = _curve_points(points)
    if not ordered:
        raise ValueError("no code read in this range")
    if len(ordered) == 1:
        code, frequency = ordered[0]
        return (UNIT_BASE + code) * (goal / frequency) ** (1 / exponent) - UNIT_BASE
    (c1, f1), (c2, f2) = sorted(sorted(ordered, key=lambda point: abs(point[1] - goal))[:2])
    return c1 + (goal - f1) * (c2 - c1) / (f2 - f1)


def predict_frequency(points, code, exponent=SHORT_EXPONENT):
    """Estimated frequency at a code from the read code nearest it, by the power law."""
    ordered = _curve_points(points)
    if not ordered:
        raise ValueError("no code read in this range")
    near, frequency = min(ordered, key=lambda point: abs(point[0] - code))
    return frequency * ((UNIT_BASE + code) / (UNIT_BASE + near)) ** exponent


def bracket_codes(points, goal):
    """Codes to read so that a pair brackets the goal's estimated code: one code SPAN_PAIR
    from a read code within SPAN_PAIR of it, else a pair around it, inside the range."""
    estimate = predict_code(points, goal)
    near = min(points, key=lambda code: abs(code - estimate))
    if abs(near - estimate) <= SPAN_PAIR:
        other = near + SPAN_PAIR if estimate >= near else near - SPAN_PAIR
        if not 0 <= other < CODES:
            other = near - SPAN_PAIR if other >= CODES else near + SPAN_PAIR
        codes = [other]
    else:
        low = min(max(int(round(estimate - SPAN_PAIR / 2)), 0), CODES - 1 - SPAN_PAIR)
        codes = [low, low + SPAN_PAIR]
    return [code for code in codes if code not in points]
