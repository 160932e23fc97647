#!/usr/bin/env python3
"""Tile divider, duty, runt, span and lock benches"""

import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elmwood import blocks, measure, spice  # noqa: E402
from elmwood.model import sequence  # noqa: E402
from elmwood.spice import Bench, bits, clock_source, figure  # noqa: E402

RUNT_CHANGE = 250e-9
# The twelve ratio changes as two chains of six, each from its own initial lock, run side by
# side.
RUNT_CHAINS = blocks.RATIO_CHAINS


# divider bench

def run_divider(bench):
    """Span of the DAC, then each ratio's calibrated code and its locking range."""
    curves = blocks.TileCurves()
    blocks.range_curves(bench, curves)
    ends = [(range_code, code) for range_code in range(blocks.RANGES)
            for code in (0, blocks.CODES - 1)]
    frequencies = blocks.tile_free(bench, "ends", ends,
                                   [curves[range_code](code) for range_code, code in ends])
    dead = sum(frequency is None for frequency in frequencies)
    figure("dead_end_codes", dead)
    for (range_code, code), frequency in zip(ends, frequencies):
        bench.say(f"range {range_code} code {code:3d}: "
                  + (f"{frequency / 1e6:7.1f} MHz" if frequency else "does not oscillate"))
        if frequency:
            curves[range_code].put(code, frequency)
    if dead:
        raise RuntimeError(f"{dead} end codes do not oscillate")
    figure("free_min_mhz", frequencies[0] / 1e6)
    figure("free_max_mhz", frequencies[-1] / 1e6)

    tiles = {}
    for ratio in blocks.RATIOS:
        tile = blocks.calibrate_tile(bench, ratio, curves)
        tiles[ratio] = tile
        step = curves[tile.range_code].step(tile.centre_code)
        run, tie = blocks.tile_centre_check(bench, tile)
        codes = tile.lock.width / step
        bench.say(f"{ratio}: range {tile.range_code}, free-running code {tile.free_code}, "
                  f"centre code {tile.centre_code}, {tile.lock.width / 1e6:.2f} MHz = "
                  f"{codes:.2f} codes of {step / 1e6:.2f} MHz, {tile.codes_locking} "
                  f"codes lock, shift {tile.shift_hz / 1e6:+.2f} MHz, centre "
                  + ("locks" if run.locked else "does not lock"))
        figure(f"lock_codes_{ratio}", codes if run.locked and not tile.cal_fail else 0.0)
        figure(f"lock_mhz_{ratio}", tile.lock.width / 1e6)
        figure(f"codes_locking_{ratio}", tile.codes_locking)
        figure(f"range_{ratio}", tile.range_code)
        figure(f"free_code_{ratio}", tile.free_code)
        figure(f"centre_code_{ratio}", tile.centre_code)
        figure(f"centre_locks_{ratio}", int(run.locked))
        figure(f"shift_mhz_{ratio}", tile.shift_hz / 1e6)
        figure(f"step_mhz_{ratio}", step / 1e6)
        figure(f"margin_codes_{ratio}", min(tile.free_code, blocks.CODES - 1 - tile.free_code))
        if math.isfinite(tie):
            figure(f"tie_pp_ps_{ratio}", tie * 1e12)

    dac_figures(bench, tiles)
    hold_figures(bench, tiles, curves)


# DAC steps with the ring held

def dac_figures(bench, tiles, cold_start=True):
    """Tail current after each of the twelve ratio changes at the calibrated codes, and with
    `cold_start` the DAC's start from its gate at vdd."""
    settings = {ratio: (tile.range_code, tile.centre_code) for ratio, tile in tiles.items()}
    changes = blocks.dac_steps(bench, "dac", settings)
    for index, change in enumerate(changes, 1):
        settle = ("still outside at the next change" if change.settle is None
                  else f"within {blocks.DAC_TOLERANCE} code after {change.settle * 1e9:.1f} ns")
        bench.say(f"DAC change {index}, {change.old} to {change.new} (range {change.setting[0]} "
                  f"code {change.setting[1]}): "
                  + ", ".join(f"{error:+.3f} code at {read * 1e9:g} ns"
                              for error, read in zip(change.errors, blocks.DAC_READS))
                  + f", {settle}")
    for position, read in enumerate(blocks.DAC_READS):
        worst = max(abs(change.errors[position]) for change in changes)
        figure(f"dac_error_{read_name(read)}_codes", worst)
    unsettled = [index for index, change in enumerate(changes, 1) if change.settle is None]
    if unsettled:
        bench.say(f"DAC changes {', '.join(map(str, unsettled))} are not within "
                  f"{blocks.DAC_TOLERANCE} code when the next change starts, so no settling "
                  "time is printed")
    else:
        figure("dac_settle_ns", max(change.settle for change in changes) * 1e9)
    if not cold_start:
        return

    start = blocks.dac_cold_start(bench, "dac_cold")
    if start is None:
        bench.say(f"DAC from its gate at vdd is not within {blocks.DAC_TOLERANCE} code of its "
                  f"operating point after {blocks.COLD_STOP * 1e6:g} us")
    else:
        bench.say(f"DAC from its gate at vdd, settle high: within {blocks.DAC_TOLERANCE} code "
                  f"after {start * 1e6:.2f} us")
        figure("settle_start_us", start * 1e6)


def read_name(read):
    """A read time as it appears in a figure's name: 20ns, 50us."""
    if read < 1e-6:
        return f"{read * 1e9:g}ns"
    return f"{read * 1e6:g}us"


# temperature after calibration

HOLD_STEP = 20


def hold_temperature(frequencies, low, high, goal):
    """Temperature change that a calibrated code holds on each side, cold and hot.

    `frequencies` are the code's free-running frequencies at the corner's temperature less
    HOLD_STEP, at it, and plus HOLD_STEP; `low` and `high` the locking range at the corner's
    temperature. The range moves with the free-running frequency, linear in temperature on
    each side, until the goal leaves it. A side on which the frequency does not move holds
    without end, and a goal outside the range holds nothing.
    """
    colder, middle, hotter = (float(value) for value in frequencies)
    if not all(math.isfinite(value) and value > 0 for value in (colder, middle, hotter)):
        raise ValueError(f"free-running frequencies must be positive: {frequencies!r}")
    if not low < high:
        raise ValueError(f"locking range {low / 1e6:.3f} to {high / 1e6:.3f} MHz is empty")
    if not low <= goal <= high:
        return 0.0, 0.0

    def side(slope):
        if slope > 0:
            return (goal - low) / slope
        if slope < 0:
            return (high - goal) / -slope
        return math.inf

    # cooling moves the frequency by minus the cold side's slope
    return side(-(middle - colder) / HOLD_STEP), side((hotter - middle) / HOLD_STEP)


def hold_figures(bench, tiles, curves):
    """Free-running frequency of each calibrated code at the corner's temperature and
    HOLD_STEP either side, and the temperature change each ratio holds."""
    settings = {ratio: (tile.range_code, tile.centre_code) for ratio, tile in tiles.items()}
    middle = {ratio: curves[tile.range_code].points.get(tile.centre_code)
              for ratio, tile in tiles.items()}
    missing = [ratio for ratio, frequency in middle.items() if frequency is None]
    if missing:
        found = blocks.tile_free(bench, "hold", [settings[ratio] for ratio in missing],
                                 [tiles[ratio].free_hz for ratio in missing])
        middle.update(zip(missing, found))
    if any(frequency is None for frequency in middle.values()):
        raise RuntimeError("a calibrated code does not oscillate")
    sides = {}
    for offset in (-HOLD_STEP, HOLD_STEP):
        temp = bench.temp + offset
        bench.say(f"free-running runs at {temp:g} C, a .temp line after the header")
        found = blocks.tile_free(bench, f"hold_{temp:g}c".replace("-", "m"),
                                 list(settings.values()),
                                 [tile.free_hz for tile in tiles.values()], temp=temp)
        for ratio, frequency in zip(tiles, found):
            sides.setdefault(ratio, {})[offset] = frequency

    # A code whose ring stops HOLD_STEP away leaves its hold undecided: the ratio's figure and
    # the worst are not printed, so the row fails, and the divider's other figures stand.
    holds = []
    stopped = []
    for ratio, tile in tiles.items():
        frequencies = (sides[ratio][-HOLD_STEP], middle[ratio], sides[ratio][HOLD_STEP])
        if None in frequencies:
            quiet = [bench.temp + offset for offset in (-HOLD_STEP, HOLD_STEP)
                     if sides[ratio][offset] is None]
            bench.say(f"{ratio}: range {tile.range_code} code {tile.centre_code} gives no "
                      f"clock at {', '.join(f'{temp:g}' for temp in quiet)} C, so its hold is "
                      "not measured")
            stopped.append(ratio)
            continue
        low, high = centred_range(tile)
        cold, hot = hold_temperature(frequencies, low, high, blocks.target(ratio))
        bench.say(f"{ratio}: range {tile.range_code} code {tile.centre_code} free-runs at "
                  + ", ".join(f"{frequency / 1e6:.2f}" for frequency in frequencies)
                  + f" MHz at {bench.temp - HOLD_STEP:g}, {bench.temp:g} and "
                  f"{bench.temp + HOLD_STEP:g} C, range {low / 1e6:.2f} to {high / 1e6:.2f} MHz, "
                  f"holds {cold:.1f} C colder and {hot:.1f} C hotter")
        figure(f"hold_temp_c_{ratio}", min(cold, hot))
        holds.append(min(cold, hot))
    if stopped:
        bench.say(f"hold_temp_c is not printed: no clock from {', '.join(stopped)} at a "
                  f"temperature {HOLD_STEP} C away")
        return
    figure("hold_temp_c", min(holds))


# duty and runt benches

CAPTURE_TAUS = 2
SETTLE_TAUS = 7.2
CAPTURE_WALK = 0.1
RUNT_READ = 50e-9
RUNT_BUDGET = 4.5e-6


def adler_tau(lock):
    """Adler time constant of a locking range, from its half-width."""
    if not lock.width > 0:
        raise RuntimeError(f"locking range of {lock.width / 1e6:.3f} MHz has no Adler time "
                           "constant")
    return 1 / (2 * math.pi * lock.width / 2)


# The duty and runt benches place each centre code from one beat run, and the run that uses it
# shows whether it locks.
PLACEMENT_ROUNDS = 1


def describe(bench, tile):
    bench.say(f"{tile.ratio}: range {tile.range_code}, free-running code {tile.free_code}, "
              f"centre code {tile.centre_code}, range {tile.lock.low / 1e6:.2f} to "
              f"{tile.lock.high / 1e6:.2f} MHz from free-running {tile.lock.free / 1e6:.2f} MHz, "
              f"tau {adler_tau(tile.lock) * 1e9:.1f} ns")


def calibrate_ratios(bench):
    """The calibration rule for every ratio at this corner and sample."""
    curves = blocks.TileCurves()
    blocks.range_curves(bench, curves)
    tiles = {}
    for ratio in blocks.RATIOS:
        tile = blocks.calibrate_tile(bench, ratio, curves, rounds=PLACEMENT_ROUNDS)
        describe(bench, tile)
        tiles[ratio] = tile
    return tiles


def cycle_duties(rises, falls):
    """Duty of each whole cycle between successive rising edges, in percent."""
    duties = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise ValueError(f"cycle from {start:.6g} s has {inside.size} falling edges")
        duties.append(100 * (inside[0] - start) / (end - start))
    return duties


def capture_read(time, wave, level, goal, start, cycles=2 * blocks.LOCK_WINDOW):
    """Duty of the first `cycles` tile cycles after `start`, and whether the tile has captured
    the goal frequency: its phase walks less than CAPTURE_WALK cycles against the goal over
    those cycles."""
    rises = measure.crossings(time, wave, level, "rise")
    falls = measure.crossings(time, wave, level, "fall")
    rises = rises[rises > start]
    if rises.size < cycles + 1:
        return blocks.TileRun(False, [], rises)
    rises = rises[:cycles + 1]
    frequency = cycles / (rises[-1] - rises[0])
    walk = cycles - goal * (rises[-1] - rises[0])
    duties = cycle_duties(rises, falls)
    return blocks.TileRun(abs(walk) < CAPTURE_WALK, [frequency], rises, min(duties),
                          max(duties))


def capture_run(bench, tile, title=None):
    """Lock run at the centre code and the nominal clock, read once the tile has captured."""
    tau = adler_tau(tile.lock)
    goal = blocks.target(tile.ratio)
    cycles = 2 * blocks.LOCK_WINDOW
    start = blocks.INJECTION_DELAY + CAPTURE_TAUS * tau
    stop = start + (cycles + 2) / goal
    title = title or f"duty_{tile.ratio}"
    bench.simulate_all(blocks.tile_lock_decks(bench, title, tile.range_code, tile.centre_code,
                                              tile.ratio, [blocks.VCO_HZ], stop))
    time, waves = measure.read_wrdata(bench.folder / f"{title}_0.txt", ["v(clki0)"])
    return capture_read(time, waves["v(clki0)"], bench.vdd / 2, goal, start, cycles), stop


def duty_run(bench, tile):
    """The capture run, and a run settled to SETTLE_TAUS where the tile has not captured."""
    run, stop = capture_run(bench, tile, f"duty_again_{tile.ratio}")
    if run.locked:
        return run, stop
    bench.say(f"  {tile.ratio}: no capture {CAPTURE_TAUS} tau after injection, "
              f"run again to {SETTLE_TAUS} tau")
    return settled_run(bench, tile, "duty_long")


def settled_run(bench, tile, name):
    """Lock run long enough to settle the phase from its worst start."""
    tau = adler_tau(tile.lock)
    goal = blocks.target(tile.ratio)
    stop = max(blocks.INJECTION_DELAY + SETTLE_TAUS * tau,
               blocks.LOCK_SETTLE) + (2 * blocks.LOCK_WINDOW + 3) / goal
    (run,) = blocks.tile_lock(bench, f"{name}_{tile.ratio}", tile.range_code,
                              tile.centre_code, tile.ratio, [blocks.VCO_HZ], stop)
    return run, stop


def placed_duty(bench, ratio, curves, label=""):
    """Calibration of one ratio placed from one beat run, and its duty once captured. Where
    the placed code does not capture, the placement is measured again from the predicted centre
    with the full calibration rounds, and read again with the settled run to fall back on."""
    tile = blocks.calibrate_tile(bench, ratio, curves, rounds=PLACEMENT_ROUNDS, label=label)
    describe(bench, tile)
    if tile.cal_fail:
        return tile, None, None
    run, stop = capture_run(bench, tile, f"duty_{label}{ratio}")
    if run.locked:
        return tile, run, stop
    bench.say(f"  {ratio}: range {tile.range_code} code {tile.centre_code} has not captured "
              f"{CAPTURE_TAUS} tau after injection, placement measured again there")
    again = blocks.calibrate_tile(bench, ratio, curves, code=tile.centre_code,
                                  label=f"{label}again_")
    describe(bench, again)
    if again.cal_fail:
        return again, None, None
    if (again.range_code, again.centre_code) == (tile.range_code, tile.centre_code):
        bench.say(f"  {ratio}: the same code again, run to {SETTLE_TAUS} tau")
        run, stop = settled_run(bench, again, "duty_long")
    else:
        run, stop = duty_run(bench, again)
    return again, run, stop


class PowerCurve:
    """Free-running frequency against code in one range from the codes read in it, by the
    ring's power law in the DAC's current from the read code nearest (predict_frequency). A
    sample reads code 128 and the code of each beat run, so the steps near a beat run's code
    come from the law there rather than from a chord to code 128."""

    def __init__(self, curve):
        self.curve = curve

    def __call__(self, code):
        return blocks.predict_frequency(self.curve.points, code)


def sample_tile(bench, ratio, curves):
    """One ratio placed in a mismatch sample from code 128 of each range and one beat run: the
    beat run at the code that the power law gives for the target less the shifts measured so
    far (SHIFT_GUESS before any), read over a window sized by that shift, and the calibration
    rule on the power-law curves with the Adler picture of that run. Returns the setting, or
    None where the rule fails on this picture."""
    goal = blocks.target(ratio)
    code_128 = {range_code: curves[range_code].points[sequence.DAC_START]
                for range_code in range(blocks.RANGES)}
    range_code = blocks.rule_range(code_128, goal)
    curve = curves[range_code]
    shift = curves.shift_guess()
    code = int(round(blocks.predict_code(curve.points, goal - shift)))
    code = min(max(code, 0), blocks.CODES - 1)
    window = beat_window(shift if curves.shifts else 0.0)
    lock = blocks.lock_range(bench, f"range_{ratio}_0", range_code, code, ratio,
                             blocks.predict_frequency(curve.points, code), window=window)
    if not curve.offer(code, lock.free):
        bench.say(f"  range {range_code} code {code}: the beat run's free-running count, "
                  f"{lock.free / 1e6:.2f} MHz, falls out of the curve's order")
        return None
    power = {other: PowerCurve(curves[other]) for other in range(blocks.RANGES)}
    result = sequence.calibrate(lambda other, code: power[other](code) / 1e6,
                                blocks.adler_locks(power, lock, code, goal), goal / 1e6,
                                ranges=blocks.RANGES)
    if result.cal_fail:
        return None
    curves.shifts.append(lock.shift)
    centre = result.centre_code
    return blocks.TileSetting(ratio, result.range, result.free_code, centre, result.width,
                              False, lock, lock.shift, power[result.range](centre))


def sampled_duty(bench, ratio, curves):
    """A sample's placement (sample_tile) and its duty once captured; where the rule fails on
    the sample's one beat run or the placed code does not capture, the divider bench's
    calibration (placed_duty) from the codes read so far."""
    tile = sample_tile(bench, ratio, curves)
    if tile is not None:
        describe(bench, tile)
        run, stop = capture_run(bench, tile)
        if run.locked:
            return tile, run, stop
        bench.say(f"  {ratio}: range {tile.range_code} code {tile.centre_code} has not "
                  f"captured {CAPTURE_TAUS} tau after injection, calibrated as the divider "
                  "bench does")
    else:
        bench.say(f"  {ratio}: the sample's beat run places no code, calibrated as the divider "
                  "bench does")
    return placed_duty(bench, ratio, curves, label="full_")


def run_duty(bench, settled=False):
    curves = blocks.TileCurves()
    blocks.range_curves(bench, curves)
    lowest, highest, differences, failed = [], [], [], []
    for ratio in blocks.RATIOS:
        tile, run, stop = sampled_duty(bench, ratio, curves)
        if tile.cal_fail:
            bench.say(f"{ratio}: calibration finds no code that locks in this sample")
            failed.append(ratio)
            continue
        if not run.locked:
            raise RuntimeError(f"{ratio}: range {tile.range_code} code {tile.centre_code}, the "
                               "calibrated code, does not lock in this sample")
        bench.say(f"{ratio}: range {tile.range_code} code {tile.centre_code} locks, duty "
                  f"{run.duty_min:.2f} to {run.duty_max:.2f}% in a {stop * 1e9:.0f} ns run")
        figure(f"duty_min_{ratio}_pct", run.duty_min)
        figure(f"duty_max_{ratio}_pct", run.duty_max)
        lowest.append(run.duty_min)
        highest.append(run.duty_max)
        if settled:
            check, stop = settled_run(bench, tile, "settled")
            if not check.locked:
                raise RuntimeError(f"{ratio}: the settled run does not lock")
            bench.say(f"{ratio}: settled {stop * 1e9:.0f} ns run, duty {check.duty_min:.2f} "
                      f"to {check.duty_max:.2f}%")
            figure(f"settled_min_{ratio}_pct", check.duty_min)
            figure(f"settled_max_{ratio}_pct", check.duty_max)
            differences += [abs(check.duty_min - run.duty_min),
                            abs(check.duty_max - run.duty_max)]
    if failed:
        raise RuntimeError(f"calibration finds no code that locks at {', '.join(failed)} in "
                           "this sample")
    figure("duty_min_pct", min(lowest))
    figure("duty_max_pct", max(highest))
    if settled:
        figure("settled_difference_pct", max(differences))


# runt bench

def runt_starts(first, order):
    """Start of each segment of a chain: the initial lock, then its changes."""
    return [0.0] + [first + index * RUNT_CHANGE for index in range(len(order) - 1)]


def runt_deck(bench, settings, first, order, title):
    """The tile stepped through one chain of ratio changes by its own DAC and range inputs,
    each bit a PWL level through 200 ohm."""
    step = 1 / (blocks.STEPS_PER_CYCLE * blocks.VCO_HZ)
    starts = runt_starts(first, order)
    stop = starts[-1] + RUNT_CHANGE
    ends = starts[1:] + [stop]
    lines = [bench.preamble(f"runt through ratio changes {' '.join(order)}"), "vip vdd 0 {vdd}",
             clock_source("clk960", 1 / blocks.VCO_HZ), "croute clk960 0 100f",
             blocks.bias_instance(0)]
    for bit in range(10):
        name = f"dac{bit}" if bit < 8 else f"rng{bit - 8}"
        points = []
        for ratio, start, end in zip(order, starts, ends):
            range_code, code = settings[ratio]
            value = "{vdd}" if (code | range_code << 8) >> bit & 1 else "0"
            points += [f"{start:.6g} {value}", f"{end - 100e-12:.6g} {value}"]
        lines.append(f"v{name} {name}_src 0 pwl({' '.join(points)})")
        lines.append(f"r{name} {name}_src {name} 200")
    dac = " ".join(f"dac{bit}" for bit in range(8))
    lines += [
        f"xtile0 clk960 {dac} rng0 rng1 {bits(blocks.INJ_STR, 2)} one one zero zero ibtile0 ibtbuf0 "
        "clki0 clkq0 cal0 vdd 0 tile_top",
        "cloadi0 clki0 0 20f",
        "cloadq0 clkq0 0 20f",
        f".ic {blocks.tile_start('xtile0', bench.vdd)}",
        f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save v(clki0) v(clkq0)",
        "run",
        f"wrdata {title}.txt v(clki0) v(clkq0)",
        ".endc\n.end\n",
    ]
    return "\n".join(lines)


def window_frequency(rises, end, window, group):
    """Frequency over the last whole groups of `group` cycles that fit in the window before
    `end`, so that the injection pattern averages out."""
    inside = rises[(rises > end - window) & (rises <= end)]
    cycles = (inside.size - 1) // group * group
    if cycles < group:
        raise ValueError(f"{inside.size} rising edges in the {window * 1e9:.0f} ns before "
                         f"{end * 1e9:.1f} ns")
    inside = inside[-(cycles + 1):]
    return cycles / (inside[-1] - inside[0])


def centred_range(tile):
    """Locking range at the centre code: the measured range moved with the free-running
    frequency from the code it was measured at."""
    moved = tile.free_hz - tile.lock.free
    return tile.lock.low + moved, tile.lock.high + moved


def runt_firsts(taus, spent):
    """Initial lock of each chain, long enough to settle from the worst phase, shortened to its
    share of what the budget leaves after the calibration, but never below frequency capture."""
    changes = sum(len(order) - 1 for order in RUNT_CHAINS) * RUNT_CHANGE
    share = (RUNT_BUDGET - spent - changes) / len(RUNT_CHAINS)
    return [min(RUNT_CHANGE, SETTLE_TAUS * tau, max(CAPTURE_TAUS * tau, share)) for tau in taus]


def run_runt(bench):
    tiles = calibrate_ratios(bench)
    firsts = runt_firsts([adler_tau(tiles[order[0]].lock) for order in RUNT_CHAINS],
                         bench.simulated["tile"])
    settings = {ratio: (tile.range_code, tile.centre_code) for ratio, tile in tiles.items()}
    decks = []
    for index, (order, first) in enumerate(zip(RUNT_CHAINS, firsts)):
        stop = runt_starts(first, order)[-1] + RUNT_CHANGE
        bench.say(f"runt chain {index}: {first * 1e9:.0f} ns of initial lock at {order[0]}, "
                  f"then {len(order) - 1} changes of {RUNT_CHANGE * 1e9:.0f} ns, "
                  f"{stop * 1e9:.0f} ns in all")
        decks.append((f"runt{index}", runt_deck(bench, settings, first, order, f"runt{index}")))
    bench.simulate_all(decks)

    narrowest, outside, change = math.inf, 0, 0
    for (title, _), order, first in zip(decks, RUNT_CHAINS, firsts):
        time, waves = measure.read_wrdata(bench.folder / f"{title}.txt",
                                          ["v(clki0)", "v(clkq0)"])
        narrowest = min([narrowest] + [
            measure.narrowest_pulse(time, waves[name], bench.vdd, first - 20e-9)
            for name in ("v(clki0)", "v(clkq0)")])
        starts = runt_starts(first, order)
        stop = starts[-1] + RUNT_CHANGE
        rises = measure.crossings(time, waves["v(clki0)"], bench.vdd / 2, "rise")
        for before, ratio, end in zip(order, order[1:], starts[2:] + [stop]):
            change += 1
            frequency = window_frequency(rises, end, RUNT_READ, blocks.PATTERN[ratio])
            low, high = centred_range(tiles[ratio])
            inside = low < frequency < high
            outside += not inside
            bench.say(f"change {change}, {before} to {ratio}: {frequency / 1e6:.2f} MHz over "
                      f"the last {RUNT_READ * 1e9:.0f} ns, range {low / 1e6:.2f} to "
                      f"{high / 1e6:.2f} MHz" + ("" if inside else ", outside"))
            figure(f"last_mhz_{change}", frequency / 1e6)
    figure("min_pulse_ps", narrowest * 1e12)
    figure("changes_outside_range", outside)


# span benches

# Mismatch moved duty samples by about 8% (Design review of the architecture, C10 and A5), so
# each target needs that shift in codes beside the 24 to spare.
WORST_MISMATCH_SHIFT = 0.08
SPAN_ROUNDS = 3
SCALED_MARGIN = 0.9
LOWEST = (0, 0)
HIGHEST = (blocks.RANGES - 1, blocks.CODES - 1)


def start_guess(range_code, code):
    """A frequency the tile is unlikely to run below at a code, from RANGE_EXPECTED."""
    return blocks.predict_frequency({sequence.DAC_START: blocks.RANGE_EXPECTED[range_code]},
                                    code)


def span_read(bench, name, goals, ranges, starts=(), ends=()):
    """Free-running readings for the calibration rule at each goal, each from a short run from
    a kick: whether each end code of `starts` and `ends` starts, the readings of `ends`, code
    128 of each of `ranges`, of the ranges above one at a time while the goals lie above them,
    then codes that bracket each goal in the range the rule picks. The readings of `ends`
    scale the expected frequencies of the runs after them. Returns the readings by (range,
    code), the code 128 readings by range, and the end codes that do not start."""
    readings, dead = blocks.short_free(bench, f"{name}_ends", list(starts) + list(ends),
                                       {end: start_guess(*end) for end in starts + ends},
                                       checks=ends, starts=starts)
    read = [end for end in ends if end in readings]
    if read:
        scale = math.exp(sum(math.log(readings[end] / start_guess(*end)) for end in read)
                         / len(read))
        margin = SCALED_MARGIN
    else:
        scale, margin = 1.0, blocks.FREE_MARGIN

    # read code 128 of the ranges, more while the goals run above the ranges read
    points = [(range_code, sequence.DAC_START) for range_code in ranges]
    while True:
        found, _ = blocks.short_free(bench, f"{name}_ranges", points,
                                     {point: scale * start_guess(*point) for point in points},
                                     margin=margin)
        readings.update(found)
        top = max(range_code for range_code, _ in points)
        code_128 = {range_code: readings[(range_code, sequence.DAC_START)]
                    for range_code in range(top + 1)}
        if top == blocks.RANGES - 1 or code_128[top] >= max(goals):
            break
        bench.say(f"  range {top} runs below {max(goals) / 1e6:.2f} MHz at code 128, range "
                  f"{top + 1} read too")
        points = [(top + 1, sequence.DAC_START)]

    # read codes around each goal until a close pair gives it
    for attempt in range(SPAN_ROUNDS):
        wanted = {}
        for goal in goals:
            range_code = blocks.rule_range(code_128, goal)
            points = {code: frequency for (other, code), frequency in readings.items()
                      if other == range_code}
            if blocks.goal_code(points, goal) is None:
                wanted.update({(range_code, code): blocks.predict_frequency(points, code)
                               for code in blocks.bracket_codes(points, goal)})
        if not wanted:
            return readings, code_128, dead
        found, _ = blocks.short_free(bench, f"{name}_codes{attempt}", list(wanted), wanted,
                                     margin=blocks.SHORT_MARGIN)
        readings.update(found)
    raise RuntimeError(f"no two codes close to each goal after {SPAN_ROUNDS} rounds")


def spare_codes(code, step, goal):
    """Codes between a goal's code and the nearer end of its range, less the worst mismatch
    shift of the goal in codes there."""
    if not step > 0:
        raise ValueError(f"DAC step of {step / 1e6:.4f} MHz at code {code:.1f}")
    shift = WORST_MISMATCH_SHIFT * goal / step
    return min(code, blocks.CODES - 1 - code) - shift, shift


def run_span(bench):
    goals = {ratio: blocks.target(ratio) for ratio in blocks.RATIOS}
    readings, code_128, dead = span_read(bench, "span", list(goals.values()),
                                         range(blocks.RANGES), starts=(LOWEST,),
                                         ends=(HIGHEST,))
    for end in (LOWEST, HIGHEST):
        bench.say(f"range {end[0]} code {end[1]} "
                  + ("does not start" if end in dead else "starts from a kick"
                     + (f", {readings[end] / 1e6:.2f} MHz" if end in readings else "")))
    figure("dead_end_codes", len(dead))
    bench.say("code 128: " + ", ".join(f"range {range_code} {frequency / 1e6:.2f} MHz"
                                       for range_code, frequency in sorted(code_128.items())))

    spares = []
    for ratio, goal in goals.items():
        range_code = blocks.rule_range(code_128, goal)
        points = {code: frequency for (other, code), frequency in readings.items()
                  if other == range_code}
        code, step = blocks.goal_code(points, goal)
        spare, shift = spare_codes(code, step, goal)
        bench.say(f"{ratio}: {goal / 1e6:.2f} MHz at range {range_code} code {code:.1f}, "
                  f"{step / 1e6:.3f} MHz a code, worst mismatch shift "
                  f"{WORST_MISMATCH_SHIFT:.0%} = {shift:.1f} codes, {spare:.1f} codes to spare")
        figure(f"range_{ratio}", range_code)
        figure(f"code_{ratio}", code)
        figure(f"shift_codes_{ratio}", shift)
        figure(f"spare_codes_{ratio}", spare)
        spares.append(spare)
    figure("spare_codes", min(spares))


def run_span_low(bench):
    goal = blocks.target("2")
    readings, code_128, dead = span_read(bench, "low", [goal], [0], ends=(LOWEST,))
    bench.say(f"range {LOWEST[0]} code {LOWEST[1]} "
              + ("does not start" if dead else "starts from a kick"
                 + (f", {readings[LOWEST] / 1e6:.2f} MHz" if LOWEST in readings else "")))
    figure("dead_end_codes", len(dead))
    range_code = blocks.rule_range(code_128, goal)
    points = {code: frequency for (other, code), frequency in readings.items()
              if other == range_code}
    code, step = blocks.goal_code(points, goal)
    bench.say(f"2: {goal / 1e6:.2f} MHz at range {range_code} code {code:.1f}, "
              f"{step / 1e6:.3f} MHz a code")
    figure("range_2", range_code)
    figure("code_2", code)


# lock bench

# A beat run reads at least BEAT_TURNS whole beats at the beat frequency expected from the
# shifts measured before it, and never more than the divider bench's window. The first ratio's
# window expects no shift, because SHIFT_GUESS overstates the shifts at slow (2 to 4 MHz).
BEAT_TURNS = 2
PROBES = ["v(xtile0.xdiv.pulse)", "v(xtile0.xdiv.gate0)"]
PROBE_READ = 20e-9


def beat_window(shift):
    """Beat window for a run whose target lies DETUNING below the free-running frequency and an
    expected `shift` below the range's centre."""
    return min(blocks.BEAT_WINDOW, BEAT_TURNS / (blocks.DETUNING + max(shift, 0.0)))


def read_curves(readings):
    """Free-running curves by range from short readings keyed by (range, code)."""
    curves = blocks.TileCurves()
    for (range_code, code), frequency in sorted(readings.items()):
        curves.setdefault(range_code, blocks.TileCurve(None, range_code)).put(code, frequency)
    missing = [range_code for range_code in range(blocks.RANGES)
               if range_code not in curves or sequence.DAC_START not in curves[range_code].points]
    if missing:
        raise RuntimeError(f"code {sequence.DAC_START} is not read in range "
                           f"{', '.join(map(str, missing))}")
    return curves


def local_step(curve, code):
    """Hz per code at a code: the slope of the read pair around it."""
    codes = sorted(curve.points)
    if len(codes) < 2:
        raise RuntimeError(f"range {curve.range_code} has one read code, no step")
    return curve(code + 0.5) - curve(code - 0.5)


def placed_tile(bench, ratio, curves, shift, window, code=None, rounds=1, label=""):
    """The calibration rule on the short readings' curves. A beat run read over `window` is
    placed at `code`, or where none is given where a range `shift` above the free-running
    frequency would be centred, and then, up to `rounds` beat runs in all, at each predicted
    centre until it stays within CENTRE_TOLERANCE codes. Returns the setting and the code of
    the last beat run."""
    goal = blocks.target(ratio)

    def count_free(range_code, code):
        return curves[range_code](code) / 1e6

    free = sequence.calibrate(count_free, lambda *_: True, goal / 1e6, ranges=blocks.RANGES)
    curve = curves[free.range]
    if code is None:
        code = int(round(curve.code_for(goal - shift)))
    code = min(max(code, 0), blocks.CODES - 1)
    for attempt in range(rounds):
        lock = blocks.lock_range(bench, f"range_{label}{ratio}_{attempt}", free.range, code,
                                 ratio, curve(code), window=window)
        result = sequence.calibrate(count_free, blocks.adler_locks(curves, lock, code, goal),
                                    goal / 1e6, ranges=blocks.RANGES)
        if (result.cal_fail or abs(result.centre_code - code) <= blocks.CENTRE_TOLERANCE
                or attempt == rounds - 1):
            break
        bench.say(f"  {ratio}: centre predicted at code {result.centre_code}, "
                  f"{result.centre_code - code:+d} from code {code}, measured again there")
        code = result.centre_code
    centre = result.free_code if result.cal_fail else result.centre_code
    if result.cal_fail:
        bench.say(f"  {ratio}: calibration fails, the free-running code {centre} stands in")
    # The range moves with the curve's own change from the beat run's code, because the beat
    # run reads its free-running count with the clock on and the short runs with it held low.
    moved = curve(centre) - curve(code)
    tile = blocks.TileSetting(ratio, result.range, result.free_code, centre,
                              0 if result.cal_fail else result.width, result.cal_fail,
                              lock, lock.shift, lock.free + moved)
    return tile, code


def short_curves(bench, name):
    """Curves of every range from short free-running reads around each ratio's target."""
    readings, _, _ = span_read(bench, name, [blocks.target(ratio) for ratio in blocks.RATIOS],
                               range(blocks.RANGES))
    return read_curves(readings)


def placed_tiles(bench, curves):
    """Every ratio placed from one beat run: the first from SHIFT_GUESS with a window that
    expects no shift, the others side by side from the shift that the first measured."""
    ratios = list(blocks.RATIOS)
    first = placed_tile(bench, ratios[0], curves, curves.shift_guess(), beat_window(0.0))
    if not first[0].cal_fail:
        curves.shifts.append(first[0].shift_hz)
    shift = curves.shift_guess()
    others = spice.free_map(lambda ratio: placed_tile(bench, ratio, curves, shift,
                                                      beat_window(shift)), ratios[1:])
    return dict(zip(ratios, [first] + others))


def pulse_shape(time, pulse, gate, vdd, start, period=1 / blocks.VCO_HZ):
    """The shaper's pulse and the switch gate after `start`: the widest pulse at half supply
    (0 when none reaches it), the lowest peak of the pulse in a whole clock period, and the
    gate's lowest level."""
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    gate = np.asarray(gate, dtype=float)
    if not (time.shape == pulse.shape == gate.shape and time.size > 1):
        raise ValueError("pulse and gate waveforms must share one time axis")
    if not time[0] <= start < time[-1] - period:
        raise ValueError(f"read from {start * 1e9:.2f} ns leaves no whole clock period in the "
                         f"run to {time[-1] * 1e9:.2f} ns")
    rises = measure.crossings(time, pulse, vdd / 2, "rise")
    falls = measure.crossings(time, pulse, vdd / 2, "fall")
    widths = [falls[falls > rise][0] - rise for rise in rises[rises > start]
              if np.any(falls > rise)]
    whole = int((time[-1] - start) // period)
    peaks = [pulse[(time >= start + index * period)
                   & (time < start + (index + 1) * period)].max() for index in range(whole)]
    inside = time >= start
    return (max(widths) if widths else 0.0), min(peaks), float(gate[inside].min())


def centre_lock(bench, tile):
    """The centre code at the nominal clock, as confirm_lock runs it, with the pulse and the
    switch gate saved: the TileRun and the pulse's shape over the run's last PROBE_READ."""
    name = f"centre_{tile.ratio}"
    goal = blocks.target(tile.ratio)
    stops = [blocks.LOCK_SETTLE + (2 * blocks.LOCK_WINDOW + 3) / goal,
             2 * blocks.LOCK_SETTLE + (2 * blocks.LOCK_WINDOW + 3) / goal]
    for attempt, stop in enumerate(stops):
        title = name + ("_long" if attempt else "")
        bench.simulate_all(blocks.tile_lock_decks(bench, title, tile.range_code,
                                                  tile.centre_code, tile.ratio,
                                                  [blocks.VCO_HZ], stop, probes=PROBES))
        time, waves = measure.read_wrdata(bench.folder / f"{title}_0.txt", ["v(clki0)"] + PROBES)
        run = blocks.lock_verdict(time, waves["v(clki0)"], bench.vdd / 2, goal)
        shape = pulse_shape(time, *(waves[probe] for probe in PROBES), bench.vdd,
                            stop - PROBE_READ)
        if run.locked or attempt:
            return run, shape
        bench.say(f"  {tile.ratio}: range {tile.range_code} code {tile.centre_code} has not "
                  f"settled at {blocks.LOCK_SETTLE * 1e9:.0f} ns, run again twice as long")


def window_after_miss(tile, run):
    """The calibration window without a centre code that did not lock, or None when nothing is
    left or the run shows no frequency. The CAL's own lock test would have found that code
    outside its range, on the side that the tile ran to, so the code and the codes beyond it
    leave the window."""
    if tile.cal_fail or run.locked or not run.windows or tile.codes_locking < 2:
        return None
    first = tile.centre_code - (tile.codes_locking - 1) // 2
    last = first + tile.codes_locking - 1
    if np.mean(run.windows) < blocks.target(tile.ratio):
        first = tile.centre_code + 1
    else:
        last = tile.centre_code - 1
    return (first, last) if first <= last else None


def centre_again(bench, tile, run, curve):
    """The setting and centre-lock run after a centre code that did not lock, from the window
    without it; the first run and setting where no window is left."""
    window = window_after_miss(tile, run)
    if window is None:
        return tile, None
    first, last = window
    code = (first + last) // 2
    bench.say(f"  {tile.ratio}: range {tile.range_code} code {tile.centre_code} runs "
              + ("below" if np.mean(run.windows) < blocks.target(tile.ratio) else "above")
              + f" the goal and does not lock, so it leaves the window; codes {first} to "
              f"{last} remain, centre code {code} run")
    moved = curve(code) - curve(tile.centre_code)
    tile = replace(tile, centre_code=code, codes_locking=last - first + 1,
                   free_hz=tile.free_hz + moved)
    return tile, centre_lock(bench, tile)


def hold_sides(temp, ends=blocks.TEMPERATURES):
    """Offsets of the hold runs at a temperature: inward only at an end of the range."""
    low, high = ends
    if temp <= low:
        return (HOLD_STEP,)
    if temp >= high:
        return (-HOLD_STEP,)
    return (-HOLD_STEP, HOLD_STEP)


def point_hold(frequencies, low, high, goal):
    """Temperature change held on the sides read: `frequencies` maps -HOLD_STEP, 0 and
    +HOLD_STEP to the code's free-running frequency, the side not read left out."""
    if 0 not in frequencies or not set(frequencies) - {0} <= {-HOLD_STEP, HOLD_STEP}:
        raise ValueError(f"hold needs the corner's temperature and a side, got "
                         f"{sorted(frequencies)}")
    if len(frequencies) < 2:
        raise ValueError("hold needs a side read")
    middle = frequencies[0]
    cold, hot = hold_temperature((frequencies.get(-HOLD_STEP, middle), middle,
                                  frequencies.get(HOLD_STEP, middle)), low, high, goal)
    return min(side for offset, side in ((-HOLD_STEP, cold), (HOLD_STEP, hot))
               if offset in frequencies)


def lock_holds(bench, tiles, curves):
    """Short runs of each calibrated code HOLD_STEP inward, or both ways inside the range; the
    corner's own frequency comes from the curve of the same kind of run."""
    settings = {ratio: (tile.range_code, tile.centre_code) for ratio, tile in tiles.items()}
    frequencies = {ratio: {0: curves[tile.range_code](tile.centre_code)}
                   for ratio, tile in tiles.items()}
    for offset in hold_sides(bench.temp):
        temp = bench.temp + offset
        bench.say(f"short free-running runs at {temp:g} C, a .temp line after the header")
        found, _ = blocks.short_free(
            bench, f"hold_{temp:g}c".replace("-", "m"), list(settings.values()),
            {settings[ratio]: frequencies[ratio][0] for ratio in tiles},
            margin=blocks.FREE_MARGIN, temp=temp)
        for ratio in tiles:
            frequencies[ratio][offset] = found[settings[ratio]]
    holds = []
    for ratio, tile in tiles.items():
        low, high = centred_range(tile)
        hold = point_hold(frequencies[ratio], low, high, blocks.target(ratio))
        bench.say(f"{ratio}: range {tile.range_code} code {tile.centre_code} free-runs at "
                  + ", ".join(f"{frequencies[ratio][offset] / 1e6:.2f} MHz at "
                              f"{bench.temp + offset:g} C" for offset in sorted(frequencies[ratio]))
                  + f", range {low / 1e6:.2f} to {high / 1e6:.2f} MHz, holds {hold:.1f} C")
        figure(f"hold_temp_c_{ratio}", hold)
        holds.append(hold)
    figure("hold_temp_c", min(holds))


def run_lock(bench):
    curves = short_curves(bench, "lock")
    placed = placed_tiles(bench, curves)
    tiles = {ratio: tile for ratio, (tile, _) in placed.items()}
    checks = dict(zip(tiles, spice.free_map(lambda tile: centre_lock(bench, tile),
                                            tiles.values())))
    missed = [ratio for ratio, (run, _) in checks.items()
              if window_after_miss(tiles[ratio], run) is not None]
    again = dict(zip(missed, spice.free_map(
        lambda ratio: centre_again(bench, tiles[ratio], checks[ratio][0],
                                   curves[tiles[ratio].range_code]), missed)))
    for ratio, (tile, check) in again.items():
        tiles[ratio] = tile
        checks[ratio] = check
    codes, locks, shapes = [], [], []
    for ratio, (_, beat_code) in placed.items():
        tile = tiles[ratio]
        step = local_step(curves[tile.range_code], tile.centre_code)
        run, shape = checks[ratio]
        width = tile.lock.width / step
        locked = run.locked and not tile.cal_fail
        bench.say(f"{ratio}: range {tile.range_code}, free-running code {tile.free_code}, beat "
                  f"run at code {beat_code}, centre code {tile.centre_code}, "
                  f"{tile.lock.width / 1e6:.2f} MHz = {width:.2f} codes of {step / 1e6:.3f} MHz, "
                  f"shift {tile.shift_hz / 1e6:+.2f} MHz, centre "
                  + ("locks" if run.locked else "does not lock")
                  + f"; pulse {shape[0] * 1e12:.0f} ps wide, {shape[1]:.3f} V high, switch gate "
                  f"down to {shape[2]:.3f} V")
        figure(f"lock_codes_{ratio}", width if locked else 0.0)
        figure(f"lock_mhz_{ratio}", tile.lock.width / 1e6)
        figure(f"shift_mhz_{ratio}", tile.shift_hz / 1e6)
        figure(f"centre_locks_{ratio}", int(run.locked))
        figure(f"range_{ratio}", tile.range_code)
        figure(f"centre_code_{ratio}", tile.centre_code)
        figure(f"step_mhz_{ratio}", step / 1e6)
        codes.append(width if locked else 0.0)
        locks.append(int(run.locked))
        shapes.append(shape)
    figure("lock_codes", min(codes))
    figure("centre_locks", min(locks))
    figure("pulse_width_ps", max(shape[0] for shape in shapes) * 1e12)
    figure("pulse_height_v", min(shape[1] for shape in shapes))
    figure("gate_low_v", max(shape[2] for shape in shapes))

    lock_holds(bench, tiles, curves)
    # The held DAC's runs cost CPU by their node count, not by the ring's ns, so their 100 us
    # is kept out of the tile's count.
    before = bench.simulated["tile"], bench.spent["tile"]
    dac_figures(bench, tiles, cold_start=False)
    bench.simulated["held"] += bench.simulated["tile"] - before[0]
    bench.spent["held"] += bench.spent["tile"] - before[1]
    bench.simulated["tile"], bench.spent["tile"] = before


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("divider", "duty", "runt", "span", "span_low", "lock"))
    parser.add_argument("--settled", action="store_true",
                        help="duty: also read each ratio from a run settled to 7.2 tau")
    arguments = parser.parse_args()
    bench = Bench(arguments.bench)
    bench.say(f"corner {bench.corner}, vdd {bench.vdd} V, folder {bench.folder}")
    try:
        if arguments.bench == "duty":
            run_duty(bench, arguments.settled)
        else:
            {"divider": run_divider, "runt": run_runt, "span": run_span,
             "span_low": run_span_low, "lock": run_lock}[arguments.bench](bench)
    finally:
        # the counts of a bench that fails are printed too
        bench.report_time()


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"{Path(__file__).stem}: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
