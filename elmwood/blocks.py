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
BANDS = 16
CP_CODES = [64e-6 * 1.12**code for code in range(8)]
STEPS_PER_CYCLE = 50
RATIOS = {"4_3": (4, 3), "3_2": (3, 2), "5_3": (5, 3), "2": (2, 1)}
RANGES = 4
CODES = 256
INJ_STR = 0
INJECTION_DELAY = 10e-9
LOCK_TOLERANCE = 0.05e6
LOCK_WINDOW = 12
LOCK_SETTLE = 150e-9

# nodes set at time zero, so that neither ring rests at its balanced point
VCO_KICK = "n1p"
TILE_KICK = "ip"
TILE_AVERAGES = [f"xbuf.xchan_{side}.avg_{sign}" for side in "iq" for sign in "pn"]


def target(ratio, clock=VCO_HZ):
    numerator, denominator = RATIOS[ratio]
    return clock * denominator / numerator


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


def filter_values(bench):
    """R, C1 and C2 of the loop filter with every preset off, from its impedance.

    C2 comes from the impedance at 300 MHz, where it dominates. Then at 1 MHz the admittance
    less that of C2 is the series branch R + 1/(jw C1), which gives R and C1 exactly.
    """
    high, low = 300e6, 1e6
    deck = "\n".join([
        bench.preamble("filter impedance"),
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
    log = bench.simulate("filter", deck)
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
        f"xvco{index} ctrl{index} {bits(band, 4)} ibvco{index} ringp{index} ringn{index} "
        f"vdd 0 vco",
        f"xbuf{index} ringp{index} ringn{index} ibcml{index} clk{index} vdd 0 cml2cmos",
        f"xdiv{index} clk{index} fb{index} vdd 0 fb_divider",
        f"croute{index} clk{index} 0 115f",
    ])


def ring_frequencies(bench, name, points):
    """Frequency of clk960 for each (band, vctrl) point, one deck each."""
    step = 1 / (STEPS_PER_CYCLE * VCO_HZ)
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


def search_band(bench, middle):
    """The start-up band search on transistors: 512-cycle feedback counts at the middle tap."""
    frequencies = {}

    def feedback_count(band):
        if band not in frequencies:
            (frequencies[band],) = ring_frequencies(bench, f"band{band}", [(band, middle)])
            bench.say(f"  band {band:2d} at {middle:.3f} V: {frequencies[band] / 1e6:7.1f} MHz")
        return sequence.count(frequencies[band] / DIVIDE, 512)

    band, counts = sequence.band_search(feedback_count)
    return band, frequencies, counts


def interpolate_voltage(curve, goal):
    """Control voltage for a frequency, linear between the two nearest measured points."""
    points = sorted(curve, key=lambda point: abs(point[1] - goal))[:2]
    (v1, f1), (v2, f2) = points
    if f1 == f2:
        raise RuntimeError("flat tuning curve")
    return v1 + (goal - f1) * (v2 - v1) / (f2 - f1)


def tuning_curve(bench, band, taps, middle_frequency):
    """The band's frequency at the three taps, then the locked control voltage refined twice."""
    low, high = ring_frequencies(bench, "taps", [(band, taps[0]), (band, taps[2])])
    curve = [(taps[0], low), (taps[1], middle_frequency), (taps[2], high)]
    vctrl = interpolate_voltage(curve, VCO_HZ)
    for attempt in range(2):
        (frequency,) = ring_frequencies(bench, f"refine{attempt}", [(band, vctrl)])
        bench.say(f"  {vctrl:.4f} V: {frequency / 1e6:.2f} MHz")
        curve.append((vctrl, frequency))
        vctrl = interpolate_voltage(curve, VCO_HZ)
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


# charge pump and detector

def pump_currents(bench, cp_code, vctrl):
    """Up and down currents of the pump at a control voltage, both sides held on in turn."""
    decks = []
    for side, up, down in (("up", "one", "zero"), ("down", "zero", "one")):
        up_bar = "zero" if up == "one" else "one"
        down_bar = "zero" if down == "one" else "one"
        decks.append((f"pump_{side}", "\n".join([
            bench.preamble(f"pump current {side}, code {cp_code}"),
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
        f".tran 2p {3 * period:.6g}",
        ".control\nrun",
        f"meas tran width trig v(up) val={level} td={period:.6g} rise=1 "
        f"targ v(up) val={level} td={period:.6g} fall=1",
        ".endc\n.end\n",
    ])
    log = bench.simulate("pfd_reset", deck)
    return measured(log, ["width"])["width"]


# tile divider

def tile_instance(index, range_code, dac_code, clock, injection):
    """The tile with its bias. Injection, when on, is enabled once the ring runs, as the
    calibration enables it after its injection-off counts."""
    enable = f"inj{index}" if injection else "zero"
    return "\n".join([
        bias_instance(index),
        f"vinj{index} injsrc{index} 0 pwl(0 0 {INJECTION_DELAY:.6g} 0 "
        f"{INJECTION_DELAY + 100e-12:.6g} {{vdd}})",
        f"rinj{index} injsrc{index} inj{index} 200",
        f"xtile{index} {clock} {bits(dac_code, 8)} {bits(range_code, 2)} {bits(INJ_STR, 2)} "
        f"{enable} one zero ibtile{index} ibtbuf{index} clki{index} clkq{index} cal{index} "
        f"vdd 0 tile_top",
        f"cloadi{index} clki{index} 0 20f",
        f"cloadq{index} clkq{index} 0 20f",
    ])


def tile_start(instance, vdd):
    """Initial conditions of one tile: a kick off the ring's balanced point, and the averages of
    the buffer's duty loop at mid-supply. From the stopped ring's operating point the averages
    start at the rails and take about 100 ns through their 40 ns RC, which holds the ring up to
    1.3% slow meanwhile."""
    nodes = [f"v({instance}.{TILE_KICK})=0.3"]
    nodes += [f"v({instance}.{node})={vdd / 2:.4g}" for node in TILE_AVERAGES]
    return " ".join(nodes)


def tile_free(bench, name, points):
    """Free-running tile frequency, injection off, for each (range, code); None where the ring
    does not oscillate."""
    step = 1 / (STEPS_PER_CYCLE * VCO_HZ)
    level = bench.vdd / 2
    decks = []
    for range_code, code in points:
        decks.append((f"{name}_r{range_code}_c{code}", "\n".join([
            bench.preamble(f"tile free-running {name}, range {range_code}, code {code}"),
            "vip vdd 0 {vdd}",
            clock_source("clk960", 1 / VCO_HZ),
            tile_instance(0, range_code, code, "clk960", injection=False),
            f".ic {tile_start('xtile0', bench.vdd)}",
            f".tran {step:.4g} 55n 0 {step:.4g}",
            ".control\nrun",
            f"meas tran period0 trig v(clki0) val={level} td=20n rise=1 "
            f"targ v(clki0) val={level} td=20n rise=9",
            ".endc\n.end\n",
        ])))
    logs = bench.simulate_all(decks, may_fail=["period0"])
    return [None if failed(log, "period0") else 8 / measured(log, ["period0"])["period0"]
            for log in logs]


@dataclass
class TileRun:
    locked: bool
    windows: list
    edges: np.ndarray = field(repr=False)
    duty_min: float = math.nan
    duty_max: float = math.nan


def tile_lock_decks(bench, name, range_code, code, ratio, clocks, stop):
    step = 1 / (STEPS_PER_CYCLE * VCO_HZ)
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
            "save v(clki0)",
            "run",
            f"wrdata {title}.txt v(clki0)",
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

    @property
    def width(self):
        return self.high - self.low

    @property
    def centre(self):
        return (self.low + self.high) / 2


PATTERN = {"4_3": 3, "3_2": 2, "5_3": 3, "2": 1}
BEAT_SETTLE = 25e-9
BEAT_WINDOW = 140e-9
BEAT_LIMIT = 0.1
CENTRE_ROUNDS = 3
CENTRE_TOLERANCE = 2


def lock_range(bench, name, range_code, code, ratio, free, detuning=15e6, attempts=3):
    """Locking range in tile frequency at one code, from the beat at a bench clock that puts
    the target `detuning` below the free-running frequency.

    Outside its range an Adler oscillator's frequency swings between the range's two edges,
    so one run with at least one whole beat gives both. A run that stays locked, or slips
    less than one cycle, is repeated with the detuning doubled.
    """
    numerator, denominator = RATIOS[ratio]
    for attempt in range(attempts):
        goal = free - detuning
        clock = goal * numerator / denominator
        stop = BEAT_SETTLE + BEAT_WINDOW
        decks = tile_lock_decks(bench, f"{name}_beat{attempt}", range_code, code, ratio,
                                [clock], stop)
        bench.simulate_all(decks)
        time, waves = measure.read_wrdata(bench.folder / f"{decks[0][0]}.txt", ["v(clki0)"])
        edges = measure.crossings(time, waves["v(clki0)"], bench.vdd / 2, "rise")
        low, high, slipped = measure.beat_swing(edges, goal, PATTERN[ratio], BEAT_SETTLE)
        if high - low > BEAT_LIMIT * goal:
            raise RuntimeError(f"{ratio} at range {range_code} code {code}: the frequency swings "
                               f"from {low / 1e6:.1f} to {high / 1e6:.1f} MHz, no Adler beat")
        if abs(slipped) >= 1.2:
            bench.say(f"  {ratio} range {range_code} code {code}: beat of {slipped:+.2f} cycles "
                      f"{detuning / 1e6:.1f} MHz from free-running gives {low / 1e6:.2f} to "
                      f"{high / 1e6:.2f} MHz")
            return LockRange(low, high, attempt + 1)
        bench.say(f"  {ratio}: {slipped:+.2f} cycles slipped at {detuning / 1e6:.1f} MHz from "
                  f"free-running, detuning doubled")
        detuning *= 2
    raise RuntimeError(f"{ratio}: no whole beat at up to {detuning / 2e6:.0f} MHz of detuning")


class TileCurve:
    """Free-running frequency against code in one range, measured at a few codes and
    interpolated by a cubic between them."""

    def __init__(self, bench, range_code, codes=(0, 64, 128, 192, 255)):
        self.bench = bench
        self.range_code = range_code
        self.points = {}
        self.add(codes)

    def add(self, codes):
        codes = [code for code in codes if code not in self.points]
        if not codes:
            return
        frequencies = tile_free(self.bench, f"free_r{self.range_code}",
                                [(self.range_code, code) for code in codes])
        for code, frequency in zip(codes, frequencies):
            if frequency is None:
                raise RuntimeError(f"tile ring stops at range {self.range_code} code {code}")
            self.points[code] = frequency
        ordered = sorted(self.points.items())
        if any(later[1] <= earlier[1] for earlier, later in zip(ordered, ordered[1:])):
            raise RuntimeError(f"tile frequency is not monotonic in range {self.range_code}: "
                               + ", ".join(f"{code}: {value / 1e6:.1f}"
                                           for code, value in ordered))

    def __call__(self, code):
        if code in self.points:
            return self.points[code]
        codes = np.array(sorted(self.points))
        values = np.array([self.points[code] for code in codes])
        degree = min(3, codes.size - 1)
        return float(np.polyval(np.polyfit(codes, values, degree), code))

    def step(self, code):
        """MHz per code at a code, from the measured neighbours."""
        self.add([max(0, code - 1), min(CODES - 1, code + 1)])
        low, high = max(0, code - 1), min(CODES - 1, code + 1)
        return (self.points[high] - self.points[low]) / (high - low)


@dataclass
class TileSetting:
    ratio: str
    range_code: int
    free_code: int
    centre_code: int
    codes_locking: int
    cal_fail: bool
    step_hz: float
    lock: LockRange
    shift_hz: float
    free_hz: float


def adler_locks(curves, lock, base, goal):
    """Whether a code locks, from the Adler picture of one measured locking range: the range
    moves with the code's change of free-running frequency from `base`, the frequency of the
    code where it was measured."""
    def locks(range_code, code):
        moved = curves[range_code](code) - base
        return lock.low + moved < goal < lock.high + moved
    return locks


def calibrate_tile(bench, ratio, curves):
    """The calibration rule on transistors, for one ratio.

    Counts with injection off come from the measured curve of each range. Whether a code
    locks comes from the Adler picture of a locking range that a beat run measures, first at
    the free-running code and then at each predicted centre code until the prediction stays
    within CENTRE_TOLERANCE codes of the code measured, because the range's offset from the
    free-running frequency changes along the DAC.
    """
    goal = target(ratio)
    for range_code in range(RANGES):
        if range_code not in curves:
            curves[range_code] = TileCurve(bench, range_code, codes=(128,))

    def count_free(range_code, code):
        return curves[range_code](code) / 1e6

    # find the free-running code, measuring the codes that bracket it
    nearest = min(range(RANGES), key=lambda code: abs(curves[code](128) - goal))
    curves[nearest].add((0, 64, 192, 255))
    free = sequence.calibrate(count_free, lambda *_: True, goal / 1e6, ranges=RANGES)
    curves[nearest].add([max(0, free.free_code - 1), free.free_code,
                         min(CODES - 1, free.free_code + 1)])
    free = sequence.calibrate(count_free, lambda *_: True, goal / 1e6, ranges=RANGES)
    curve = curves[free.range]

    # measure the range, then again at the predicted centre
    code = free.free_code
    for attempt in range(CENTRE_ROUNDS):
        curve.add([code])
        base = curve(code)
        lock = lock_range(bench, f"range_{ratio}_{attempt}", free.range, code, ratio, base)
        result = sequence.calibrate(count_free, adler_locks(curves, lock, base, goal),
                                    goal / 1e6, ranges=RANGES)
        if result.cal_fail or abs(result.centre_code - code) <= CENTRE_TOLERANCE:
            break
        bench.say(f"  {ratio}: centre predicted at code {result.centre_code}, "
                  f"{result.centre_code - code:+d} from code {code}, measured again there")
        code = result.centre_code

    centre = result.free_code if result.cal_fail else result.centre_code
    if result.cal_fail:
        bench.say(f"  {ratio}: calibration fails, the free-running code {centre} stands in")
    return TileSetting(ratio, result.range, result.free_code, centre,
                       0 if result.cal_fail else result.width, result.cal_fail,
                       curve.step(centre), lock, lock.centre - base, curve(centre))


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


def switch_overdrive(bench, range_code, code):
    """Overdrive of the injection switch in the gated window.

    The switch's source sits at the I common mode and its gate at the NAND's low level, so the
    overdrive is their difference less the switch's threshold at its operating point.
    """
    step = 1 / (STEPS_PER_CYCLE * VCO_HZ)
    switch = "@m.xtile0.xdiv.xp_inj0.msky130_fd_pr__pfet_01v8_lvt[vth]"
    deck = "\n".join([
        bench.preamble(f"injection switch overdrive, range {range_code}, code {code}"),
        "vip vdd 0 {vdd}",
        clock_source("clk960", 1 / VCO_HZ),
        tile_instance(0, range_code, code, "clk960", injection=True),
        f".ic {tile_start('xtile0', bench.vdd)}",
        f".tran {step:.4g} 60n 0 {step:.4g}",
        ".control",
        "op",
        f"let threshold = {switch}",
        "set switch_vth = \"$&threshold\"",
        "echo threshold = $switch_vth",
        "run",
        "let common = (v(xtile0.ip) + v(xtile0.in)) / 2",
        "meas tran common_mode avg common from=30n to=60n",
        "meas tran gate_low min v(xtile0.xdiv.gate0) from=30n to=60n",
        "let overdrive = common_mode - gate_low - abs($switch_vth)",
        "echo overdrive = $&overdrive",
        ".endc",
        ".end",
        "",
    ])
    log = bench.simulate("switch", deck)
    return measured(log, ["overdrive", "common_mode", "gate_low", "threshold"])
