#!/usr/bin/env python3
"""Crossings table"""

import math
import re
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402
from elmwood import blocks, kit  # noqa: E402
from elmwood.model import sequence  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^([a-z0-9_.]+)\s*=(.*)$")
FAILED_MEASURE = re.compile(r"^Error: measure\s+(\S+)|^\s*meas\s+\S+\s+(\S+)\s.*\bfailed!")

# ngspice lines after which the deck's figures are not those of a finished run
ABORTED = re.compile(r"Timestep too small|simulation\(s\) aborted|Simulation interrupted|"
                     r"incomplete or empty netlist|no simulations run|Too few parameters|"
                     r"Too many parameters|Unable to find definition")

# bias: the ring current, ib_cp and ib_flt between the ends of the range that the pump bench
# runs (6.4 and 12.8 uA), and the core a tenth of its 10 uA or more, well clear of the leakage
# of its zero-current state
RING_RANGE_UA = (6.4, 12.8)
CORE_LEAST_UA = 1.0
RING_RIPPLE = 0.01

# pfd
RESET_DELAY_PS = (150.0, 300.0)
PULSE_PEAK = 0.9

# charge pump
MISMATCH_PCT = 1.0

# The loop makes up the filter's leakage with pump pulses as it does a static mismatch, so the
# leakage is held to the mean current of a 1% mismatch of the lowest pump current (64 uA) in
# a 150 ps reset pulse each 48 MHz cycle, 4.6 nA.
LEAK_LIMIT_PA = 0.01 * 64e-6 * 150e-12 * 48e6 * 1e12

# The deck tags each vctrl by its digits, which ngspice prints without the leading zero.
LEAK_TAGS = {"6": 0.60, "85": 0.85, "11": 1.10}

# vco
TARGET_MHZ = 960.0
WINDOW_V = (0.60, 1.10)

# cml2cmos
DUTY_CML_PCT = (45.0, 55.0)
CLOCK_TOLERANCE = 0.01

# fb_divider and prescaler
FB_RATIO = 20.0
FB_TOLERANCE = 0.1
PRESCALER_RATIO = 8.0
PRESCALER_TOLERANCE = 0.004
STOPPED_PEAK = 0.1

# tile buffer
DUTY_BUFFER_PCT = 1.5

# The tile ring counts as started when it swings at least the 0.5 V differential that the
# buffer's duty bench drives, because a ring at rest still crosses zero on its 5 mV nudge.
TILE_SWING_V = 0.5
TILE_TARGETS_MHZ = (480.0, 576.0, 640.0, 720.0)
TILE_SPARE_CODES = 24
TILE_TOP_CODE = 255


class TableError(ValueError):
    """A run that failed or a log that can't be read."""


class Undecided(Exception):
    """A log without the figure that decides."""


Cell = namedtuple("Cell", "works text")
Block = namedtuple("Block", "name deck criterion judge may_fail")


class Log:
    """Figures of one block deck's log, and the measures that ngspice reported failed."""

    def __init__(self, figures, failed):
        self.figures = figures
        self.failed = failed

    def value(self, name):
        values = self.figures.get(name)
        if not values:
            raise Undecided(f"the log gives no {name}")
        # A meas result printed again by print carries more digits, so equal means within 1e-6.
        if any(not math.isclose(value, values[0], rel_tol=1e-6, abs_tol=1e-12)
               for value in values):
            raise Undecided(f"the log gives {name} {len(values)} times with different values")
        return values[-1]

    def matching(self, pattern):
        """{groups: value} of every figure whose name matches pattern."""
        found = {}
        for name in self.figures:
            match = re.fullmatch(pattern, name)
            if match:
                found[match.groups()] = self.value(name)
        return found


def read_log(path):
    """The figures of a block deck's log. A missing, aborted or garbled log fails."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no log")
    text = path.read_text(errors="replace")
    aborted = ABORTED.search(text)
    if aborted:
        raise TableError(f"{path}: ngspice stopped ({aborted.group(0)})")
    figures, failed = {}, set()
    for line in text.splitlines():
        measure = FAILED_MEASURE.search(line)
        if measure:
            failed.add(measure.group(1) or measure.group(2))
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, rest = match.group(1), match.group(2).split()

        # An echo of a vector that a failed measure never made prints nothing after the sign.
        if not rest:
            continue
        if not re.fullmatch(NUMBER, rest[0]):
            raise TableError(f"{path}: garbled figure line {line.strip()!r}")
        number = float(rest[0])
        if not math.isfinite(number):
            raise TableError(f"{path}: figure {name} is not finite")
        figures.setdefault(name, []).append(number)
    if not figures:
        raise TableError(f"{path}: no figure in the log")
    return Log(figures, failed)


def read_run(folder):
    """The log of one run folder, after the run's own exit status."""
    folder = Path(folder)
    status = folder / "status"
    if not folder.is_dir():
        raise TableError(f"{folder}: no run folder")
    if not status.is_file():
        raise TableError(f"{folder}: no exit status, so the run did not finish")
    code = status.read_text().strip()
    if code != "0":
        raise TableError(f"{folder}: the simulation failed (exit {code})")
    return read_log(folder / "deck.log")


def inside(value, bounds):
    return bounds[0] <= value <= bounds[1]


def ua(value):
    return f"{value:.2f} µA"


def current_pa(value):
    if abs(value) >= 1000:
        return f"{value / 1000:.1f} nA"
    return f"{value:.1f} pA"


def spoken(items):
    """Items joined as in a sentence: a, b and c."""
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def plural(word, items):
    return word if len(list(items)) == 1 else f"{word}s"


def verdict(figures, misses):
    if misses:
        return Cell(False, f"Fails, {' and '.join(misses)}. {figures}")
    return Cell(True, f"Works. {figures}")


# judges, one a block, each given the log and the crossing's entry of the kit

def judge_bias(log, point):
    core = log.value("i_tbuf_ua")
    currents = {"ring current": log.value("i_vco_ua"), "ib_cp": log.value("i_cp_ua"),
                "ib_flt": log.value("i_flt_ua")}
    rise = max(log.value(name) for name in ("t_start_us", "t_ring_us", "t_cp_us", "t_flt_us"))
    ripple = log.value("ring_ripple_ua")
    figures = (f"Core {ua(core)}, ring current {ua(currents['ring current'])}, ib_cp "
               f"{ua(currents['ib_cp'])}, ib_flt {ua(currents['ib_flt'])}, all at 90% by "
               f"{rise:.2f} µs, ring current moving {ripple * 1e3:.2f} nA from 2.5 to 3 µs.")
    misses = []
    if core < CORE_LEAST_UA:
        misses.append(f"the core under {CORE_LEAST_UA:g} µA")
    for label, value in currents.items():
        if not inside(value, RING_RANGE_UA):
            misses.append(f"{label} outside {RING_RANGE_UA[0]} to {RING_RANGE_UA[1]} µA")
    if abs(ripple) > RING_RIPPLE * currents["ring current"]:
        misses.append("the ring current still moving")
    return verdict(figures, misses)


def judge_pfd(log, point):
    delay = log.value("delay_line_ps")
    widths = log.value("up_width_ps"), log.value("dn_width_ps")
    peaks = log.value("up_peak"), log.value("dn_peak")
    figures = (f"Reset delay line {delay:.0f} ps, up and dn pulses {widths[0]:.0f} and "
               f"{widths[1]:.0f} ps reaching {peaks[0]:.2f} and {peaks[1]:.2f} V.")
    misses = []
    if not inside(delay, RESET_DELAY_PS):
        misses.append(f"the delay line outside {RESET_DELAY_PS[0]:.0f} to "
                      f"{RESET_DELAY_PS[1]:.0f} ps")
    if min(widths) <= 0 or min(peaks) < PULSE_PEAK * point["vdd"]:
        misses.append("a pulse short of the supply at zero phase error")
    return verdict(figures, misses)


def judge_charge_pump(log, point):
    worst = log.matching(r"mismatch_worst_bias_c(\d)_pct")
    codes = sorted(int(code) for (code,) in worst)
    if codes != list(range(8)):
        raise Undecided("the log does not give the worst mismatch of all eight codes")
    code = max(range(8), key=lambda code: abs(worst[(str(code),)]))
    mismatch = worst[(str(code),)]
    vctrl = log.value(f"mismatch_worst_bias_c{code}_vctrl_v")
    reference = log.value("iref_bias_ua")
    figures = (f"Worst up/down mismatch {mismatch:+.2f}% at code {code} and {vctrl:.2f} V, "
               f"on {ua(reference)} of ib_cp.")
    misses = [f"the mismatch over {MISMATCH_PCT:g}%"] if abs(mismatch) >= MISMATCH_PCT else []
    return verdict(figures, misses)


def judge_loop_filter(log, point):
    leaks = {}
    for (tag,), value in log.matching(r"leak_v(\d+)_pa").items():
        if tag not in LEAK_TAGS:
            raise Undecided(f"the log gives leakage at an unknown point leak_v{tag}_pa")
        leaks[LEAK_TAGS[tag]] = value
    if sorted(leaks) != sorted(set(LEAK_TAGS.values())):
        raise Undecided("the log does not give the leakage at 0.60, 0.85 and 1.10 V")
    vctrl = max(leaks, key=lambda vctrl: abs(leaks[vctrl]))
    figures = f"Worst leakage into vctrl {current_pa(leaks[vctrl])} at {vctrl:.2f} V."
    misses = []
    if abs(leaks[vctrl]) > LEAK_LIMIT_PA:
        misses.append(f"the leakage over {current_pa(LEAK_LIMIT_PA)}")
    return verdict(figures, misses)


def judge_vco(log, point):
    bands = {int(band): value for (band,), value in log.matching(r"freq_band(\d+)_mhz").items()}
    if sorted(bands) != list(range(32)):
        raise Undecided("the log does not give the frequency of all 32 bands")
    running = {band: value for band, value in bands.items() if value > 0}
    if not running:
        raise Undecided("no band gives a period at the middle tap")
    chosen = int(log.value("band_chosen"))
    locked = log.value("vctrl_locked_v")
    silent = len(bands) - len(running)
    verb = "gives" if silent == 1 else "give"
    figures = (f"Bands run {max(running.values()):.0f} to {min(running.values()):.0f} MHz at "
               f"the middle tap{f' ({silent} {verb} no period)' if silent else ''}, ")
    if locked > 0:
        figures += f"band {chosen} locks at {locked:.3f} V."
    else:
        figures += f"band {chosen} is nearest and gives no locked vctrl."
    misses = []
    if not min(running.values()) <= TARGET_MHZ <= max(running.values()):
        misses.append(f"{TARGET_MHZ:.0f} MHz outside the bands")
    if not inside(locked, WINDOW_V):
        misses.append(f"vctrl outside {WINDOW_V[0]:.2f} to {WINDOW_V[1]:.2f} V")
    return verdict(figures, misses)


def judge_cml2cmos(log, point):
    clock = log.value("clock_mhz")
    duty = log.value("duty_pct")
    figures = f"Duty {duty:.2f}% at {clock:.1f} MHz."
    misses = []
    if abs(clock - TARGET_MHZ) > CLOCK_TOLERANCE * TARGET_MHZ:
        misses.append(f"the ring not trimmed to {TARGET_MHZ:.0f} MHz")
    if not inside(duty, DUTY_CML_PCT):
        misses.append(f"the duty outside {DUTY_CML_PCT[0]:.0f} to {DUTY_CML_PCT[1]:.0f}%")
    return verdict(figures, misses)


def judge_fb_divider(log, point):
    ratios = [log.value(f"startup_ratio_{unit}") for unit in (1, 2, 3, 4)]
    worst = max(ratios, key=lambda ratio: abs(ratio - FB_RATIO))
    figures = (f"Divides by {', '.join(f'{ratio:.2f}' for ratio in ratios[:3])} and "
               f"{ratios[3]:.2f} from the four start states.")
    misses = []
    if abs(worst - FB_RATIO) > FB_TOLERANCE:
        misses.append(f"a start state dividing by {worst:.2f}")
    return verdict(figures, misses)


def judge_prescaler(log, point):
    ratio = log.value("out_ratio")
    stopped = log.value("gated_max_stopped")
    figures = (f"Divides by {ratio:.3f} at 720 MHz, its first stage clock at most "
               f"{stopped * 1e3:.0f} mV when stopped.")
    misses = []
    if abs(ratio - PRESCALER_RATIO) > PRESCALER_TOLERANCE:
        misses.append(f"the ratio not {PRESCALER_RATIO:.0f}")
    if stopped > STOPPED_PEAK * point["vdd"]:
        misses.append("the clock running on when stopped")
    return verdict(figures, misses)


def judge_tile_buffer(log, point):
    duties = log.matching(r"duty_(clk_[iq])_([0-9.e+]+)_(min|max)")
    cases = {(clock, float(mhz)) for clock, mhz, _ in duties}
    expected = {(clock, mhz) for clock in ("clk_i", "clk_q") for mhz in TILE_TARGETS_MHZ}
    if cases != expected or len(duties) != 2 * len(expected):
        raise Undecided("the log does not give the duty of both outputs at all four frequencies")
    key = max(duties, key=lambda key: abs(duties[key] - 50.0))
    clock, mhz, _ = key
    figures = f"Worst cycle {duties[key]:.2f}% ({clock}, {float(mhz):.0f} MHz)."
    misses = []
    if abs(duties[key] - 50.0) > DUTY_BUFFER_PCT:
        misses.append(f"a cycle outside 50 ± {DUTY_BUFFER_PCT}%")
    return verdict(figures, misses)


def tile_code(frequencies, target):
    """Code and MHz per code where the target falls in one range, linear between the two
    measured codes around it; None when it lies outside the range."""
    codes = sorted(frequencies)
    for low, high in zip(codes, codes[1:]):
        if frequencies[high] <= frequencies[low]:
            raise Undecided(f"the frequency falls from code {low} to code {high}")
    for low, high in zip(codes, codes[1:]):
        f_low, f_high = frequencies[low], frequencies[high]
        if f_low <= target <= f_high:
            step = (f_high - f_low) / (high - low)
            return low + (target - f_low) / step, step
    return None


def judge_tile_divider(log, point):
    frequency = log.matching(r"fmhz_rc(\d+)")
    swing = log.matching(r"swing_rc(\d+)")
    ranges = {}
    for (tag,), value in frequency.items():
        if (tag,) not in swing:
            raise Undecided(f"the log gives no swing_rc{tag}")
        ranges.setdefault(int(tag) // 1000, {})[int(tag) % 1000] = (value, swing[(tag,)])
    if sorted(ranges) != list(range(blocks.RANGES)) or any(
            {0, sequence.DAC_START, TILE_TOP_CODE} - set(codes) for codes in ranges.values()):
        raise Undecided("the log does not give codes 0, 128 and 255 of all four ranges")

    # A code runs when the deck read its period and it swings enough to drive the buffer.
    def runs(value):
        return value[0] > 0 and value[1] >= TILE_SWING_V

    # every measured code
    measured = [(number, code, value) for number, codes in sorted(ranges.items())
                for code, value in sorted(codes.items())]
    silent = [f"range {number} code {code}" for number, code, value in measured
              if value[0] <= 0]
    small = [f"range {number} code {code}" for number, code, value in measured
             if value[0] > 0 and value[1] < TILE_SWING_V]
    least = min(measured, key=lambda entry: entry[2][1])

    # Take each target in the range that calibration picks from the counts at code 128, a ring
    # that does not run counting nothing, and judge it as the span bench does.
    code_128 = {number: codes[sequence.DAC_START][0] if runs(codes[sequence.DAC_START]) else 0.0
                for number, codes in ranges.items()}
    placed, misses = [], []
    for target in TILE_TARGETS_MHZ:
        number = blocks.rule_range(code_128, target)
        codes = ranges[number]
        still = sum(not runs(value) for value in codes.values())
        if still:
            misses.append(f"{target:.0f} MHz in range {number}, which does not run at "
                          f"{still} of {len(codes)} measured codes")
            continue
        found = tile_code({code: value[0] for code, value in codes.items()}, target)
        if found is None:
            misses.append(f"{target:.0f} MHz outside range {number} "
                          f"({codes[0][0]:.0f}–{codes[TILE_TOP_CODE][0]:.0f} MHz)")
            continue
        code, step = found
        spare, _ = divider.spare_codes(code, step, target)
        placed.append((target, number, code, spare))
        if spare < TILE_SPARE_CODES:
            misses.append(f"{target:.0f} MHz {spare:.0f} codes to spare in range {number}")

    figures = [f"Least swing {least[2][1]:.2f} V (range {least[0]} code {least[1]})."]
    spans = [(number, f"{codes[0][0]:.0f}–{codes[TILE_TOP_CODE][0]:.0f}")
             for number, codes in sorted(ranges.items())
             if runs(codes[0]) and runs(codes[TILE_TOP_CODE])]
    if spans:
        figures.append(f"{plural('Range', spans)} {spoken(n for n, _ in spans)} "
                       f"{'run' if len(spans) > 1 else 'runs'} "
                       f"{spoken(span for _, span in spans)} MHz from code 0 to 255.")
    if placed:
        figures.append("Calibration places " + spoken(
            f"{target:.0f} MHz at range {number} code {code:.0f} ({spare:.0f} codes to spare)"
            for target, number, code, spare in placed) + ".")
    found_misses = []
    if silent:
        found_misses.append(f"no period at {len(silent)} codes" if len(silent) > 2 else
                            f"no period at {spoken(silent)}")
    if small:
        found_misses.append(f"under {TILE_SWING_V} V of swing at {len(small)} codes"
                            if len(small) > 2 else
                            f"under {TILE_SWING_V} V of swing at {spoken(small)}")
    return verdict(" ".join(figures), found_misses + misses)


BLOCKS = [
    Block("bias", "bias_startup",
          "From a 1 µs supply ramp the core and the ring current reach 90% by 3 µs, the core "
          "gives at least 1 µA, the ring current, ib_cp and ib_flt lie within 6.4 to 12.8 µA, "
          "and the ring current moves under 1% from 2.5 to 3 µs.",
          judge_bias, ()),
    Block("pfd", "pfd_reset",
          "The reset delay line is 150 to 300 ps, and at zero phase error up and dn both pulse "
          "to at least 90% of the supply.",
          judge_pfd, ()),
    Block("charge_pump", "charge_pump_currents",
          "On the crossing's own ib_cp the up/down mismatch stays under 1% at every code over "
          "vctrl 0.60 to 1.10 V.",
          judge_charge_pump, ()),
    Block("loop_filter", "loop_filter_leakage",
          "With every preset off the leakage into vctrl at 0.60, 0.85 and 1.10 V is at most "
          f"{current_pa(LEAK_LIMIT_PA)}, the mean current of a 1% mismatch of the 64 µA lowest "
          "pump current in a 150 ps reset pulse each reference cycle.",
          judge_loop_filter, ()),
    Block("vco", "vco_tuning",
          "960 MHz lies between the fastest and the slowest band at the middle tap, and the "
          "band nearest it locks with vctrl inside the 0.60 to 1.10 V window.",
          judge_vco, ("period",)),
    Block("cml2cmos", "cml2cmos_clock",
          "With the ring trimmed to 960 MHz within 1%, the output duty is 45 to 55%.",
          judge_cml2cmos, ("period",)),
    Block("fb_divider", "fb_divider_startup",
          "From each of four start states, one of them illegal, the output settles to 20 "
          "clock periods (within 0.1).",
          judge_fb_divider, ("t_sample", "q2_now", "q1_now", "q0_now", "t_first", "t_last")),
    Block("prescaler", "prescaler_clock",
          "Clocked at 720 MHz it divides by 8 (within 0.004) while enabled, and its first stage "
          "clock stays under 10% of the supply once stopped.",
          judge_prescaler, ()),
    Block("tile_buffer", "tile_buffer_duty",
          "With nominal devices every cycle's duty at 480, 576, 640 and 720 MHz is within "
          "50 ± 1.5% on both outputs.",
          judge_tile_buffer, ()),
    Block("tile_divider", "tile_free",
          "With injection off the ring starts from a 5 mV nudge (a period read after 40 ns and "
          "at least 0.5 V of differential swing from 40 to 60 ns) at every measured code (0 to "
          "255 in steps of 32, and 255) of every range. Each of 480, 576, 640 and 720 MHz, in the range whose code 128 runs nearest "
          "it as calibration picks, lies at least 24 codes from either end of that range "
          "beside its worst mismatch shift of 8% in codes there, taken linear between the "
          "measured codes, and that range runs at all of them.",
          judge_tile_divider, ("tper",)),
]


def judge(block, log, point):
    """The cell of one block at one crossing, from its log."""
    unexpected = sorted(log.failed - set(block.may_fail))
    if unexpected:
        return Cell(False, f"Fails, the measure {unexpected[0]} failed, so the figures after "
                           f"it do not decide.")
    try:
        return block.judge(log, point)
    except Undecided as reason:
        return Cell(False, f"Fails, {reason}.")


def label(name, point):
    res, cap = point["res"], point["cap"]
    passives = f"R and C {res}" if res == cap else f"R {res}, C {cap}"
    return f"{name} ({point['process']}, {point['vdd']:g} V, {point['temp']:g} °C, {passives})"


def table(folder, run):
    """The table's text and the runs that failed or could not be read."""
    folder = Path(folder)
    lines = [
        f".. Generated by scripts/crossings_table.py from the block bench runs in {folder} "
        f"(run {run}, make crossings).",
        "   Do not edit by hand.",
        "",
        f"Every figure is from the block schematics on transistors (run {run}).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Block",
        "     - Bench",
        "     - Works when",
    ]
    lines += [f"     - {label(name, point)}" for name, point in kit.CROSSINGS.items()]
    problems = []
    for block in BLOCKS:
        lines += [f"   * - {block.name}", f"     - {block.deck}.sp", f"     - {block.criterion}"]
        for name, point in kit.CROSSINGS.items():
            try:
                cell = judge(block, read_run(folder / f"{block.deck}-{name}"), point)
            except TableError as error:
                problems.append(str(error))
                cell = Cell(False, f"Fails, {str(error).split(': ', 1)[1]}.")
            print(f"crossings_table: {block.name} at {name}: "
                  f"{'works' if cell.works else 'fails'}")
            lines.append(f"     - {cell.text}")
    return "\n".join(lines) + "\n", problems


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: crossings_table.py RUNS_FOLDER RUN_NAME OUTPUT_RST")
    folder, run, output = sys.argv[1:]
    text, problems = table(folder, run)
    Path(output).write_text(text)
    print(f"crossings_table: {len(BLOCKS)} blocks at {len(kit.CROSSINGS)} crossings into {output}")
    for problem in problems:
        print(f"crossings_table: FAILED: {problem}")
    if problems:
        sys.exit(1)


if __name__ == "__main__":
    main()
