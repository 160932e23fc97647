#!/usr/bin/env python3
"""Tile divider, duty and runt benches"""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elmwood import blocks, measure  # noqa: E402
from elmwood.spice import Bench, bits, clock_source, figure  # noqa: E402

RUNT_CHANGE = 250e-9
# The twelve ratio changes as two chains of six, each from its own initial lock, run side by
# side; together they hold every ordered pair of ratios once.
RUNT_CHAINS = (("2", "4_3", "3_2", "5_3", "2", "5_3", "4_3"),
               ("4_3", "2", "3_2", "4_3", "5_3", "3_2", "2"))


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

    for ratio in blocks.RATIOS:
        tile = blocks.calibrate_tile(bench, ratio, curves)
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


def placed_duty(bench, ratio, curves):
    """Calibration of one ratio placed from one beat run, and its duty once captured. Where
    the placed code does not capture, the placement is measured again from the predicted centre
    with the full calibration rounds, and read again with the settled run to fall back on."""
    tile = blocks.calibrate_tile(bench, ratio, curves, rounds=PLACEMENT_ROUNDS)
    describe(bench, tile)
    if tile.cal_fail:
        return tile, None, None
    run, stop = capture_run(bench, tile)
    if run.locked:
        return tile, run, stop
    bench.say(f"  {ratio}: range {tile.range_code} code {tile.centre_code} has not captured "
              f"{CAPTURE_TAUS} tau after injection, placement measured again there")
    again = blocks.calibrate_tile(bench, ratio, curves, code=tile.centre_code, label="again_")
    describe(bench, again)
    if again.cal_fail:
        return again, None, None
    if (again.range_code, again.centre_code) == (tile.range_code, tile.centre_code):
        bench.say(f"  {ratio}: the same code again, run to {SETTLE_TAUS} tau")
        run, stop = settled_run(bench, again, "duty_long")
    else:
        run, stop = duty_run(bench, again)
    return again, run, stop


def run_duty(bench, settled=False):
    curves = blocks.TileCurves()
    blocks.range_curves(bench, curves)
    lowest, highest, differences, failed = [], [], [], []
    for ratio in blocks.RATIOS:
        tile, run, stop = placed_duty(bench, ratio, curves)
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("divider", "duty", "runt"))
    parser.add_argument("--settled", action="store_true",
                        help="duty: also read each ratio from a run settled to 7.2 tau")
    arguments = parser.parse_args()
    bench = Bench(arguments.bench)
    bench.say(f"corner {bench.corner}, vdd {bench.vdd} V, folder {bench.folder}")
    try:
        if arguments.bench == "duty":
            run_duty(bench, arguments.settled)
        else:
            {"divider": run_divider, "runt": run_runt}[arguments.bench](bench)
    finally:
        # the counts of a bench that fails are printed too
        bench.report_time()


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"{Path(__file__).stem}: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
