#!/usr/bin/env python3
"""Tile divider, duty and runt benches"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elmwood import blocks, measure  # noqa: E402
from elmwood.spice import Bench, bits, clock_source, figure, measured  # noqa: E402

PLACE_SPAN = 4
PLACE_ROUNDS = 3
RUNT_CHANGE = 250e-9
RUNT_ORDER = ["2", "4_3", "3_2", "5_3", "2", "5_3", "4_3", "2", "3_2", "4_3", "5_3", "3_2",
              "2"]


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


# duty bench

def nominal_settings(bench):
    """Each ratio's range, centre code and centre shift from the divider bench's log at this
    corner without mismatch, which TILE_NOMINAL names."""
    path = os.environ.get("TILE_NOMINAL")
    if not path:
        raise RuntimeError("TILE_NOMINAL names no divider bench log; run the divider bench at "
                           "this corner first")
    text = Path(path).read_text()
    corner = re.search(r"^divider: corner (\S+),", text, re.MULTILINE)
    if not corner or corner.group(1) != bench.corner:
        raise RuntimeError(f"{path} is not a divider bench log at the {bench.corner} corner")
    settings = {}
    for ratio in blocks.RATIOS:
        names = [f"range_{ratio}", f"centre_code_{ratio}", f"shift_mhz_{ratio}",
                 f"centre_locks_{ratio}"]
        values = measured(text, names)
        if values[f"centre_locks_{ratio}"] != 1:
            raise RuntimeError(f"{ratio}: the nominal centre code does not lock")
        settings[ratio] = (int(values[f"range_{ratio}"]), int(values[f"centre_code_{ratio}"]),
                           values[f"shift_mhz_{ratio}"] * 1e6)
    return settings


def place_code(bench, ratio, setting):
    """The code for one mismatch sample, whose locking range is centred on the target when the
    nominal shift holds: the free-running frequency at two codes PLACE_SPAN either side of a
    code gives the code, measured again around it when it lies further out, and one lock run
    confirms it."""
    range_code, code, shift = setting
    goal = blocks.target(ratio)
    for _ in range(PLACE_ROUNDS):
        low = max(0, code - PLACE_SPAN)
        high = min(blocks.CODES - 1, low + 2 * PLACE_SPAN)
        low = high - 2 * PLACE_SPAN
        free_low, free_high = blocks.tile_free(bench, f"place_{ratio}",
                                               [(range_code, low), (range_code, high)])
        if free_low is None or free_high is None or free_high <= free_low:
            raise RuntimeError(f"{ratio}: range {range_code} codes {low} and {high} give no "
                               "rising free-running frequency in this sample")
        placed = low + (goal - shift - free_low) * (high - low) / (free_high - free_low)
        placed = int(round(min(max(placed, 0), blocks.CODES - 1)))
        if low <= placed <= high:
            break
        bench.say(f"  {ratio}: code {placed} lies outside codes {low} to {high}, "
                  "measured again there")
        code = placed
    else:
        raise RuntimeError(f"{ratio}: no code within {PLACE_SPAN} codes of its estimate after "
                           f"{PLACE_ROUNDS} rounds")
    run = blocks.confirm_lock(bench, f"lock_{ratio}", range_code, placed, ratio)
    if not run.locked:
        raise RuntimeError(f"{ratio}: range {range_code} code {placed}, placed from the nominal "
                           "shift, does not lock in this sample")
    return range_code, placed, run


def run_duty(bench):
    nominal = nominal_settings(bench)
    lowest, highest = [], []
    for ratio in blocks.RATIOS:
        range_code, code, run = place_code(bench, ratio, nominal[ratio])
        bench.say(f"{ratio}: range {range_code} code {code} locks, duty "
                  f"{run.duty_min:.2f} to {run.duty_max:.2f}%")
        figure(f"duty_min_{ratio}_pct", run.duty_min)
        figure(f"duty_max_{ratio}_pct", run.duty_max)
        lowest.append(run.duty_min)
        highest.append(run.duty_max)
    figure("duty_min_pct", min(lowest))
    figure("duty_max_pct", max(highest))


# runt bench

def runt_deck(bench, settings, stop):
    """The tile at slow's own codes, stepped through all twelve ratio changes by its real
    control inputs, each a kit-inverter driven level from a PWL source."""
    step = 1 / (blocks.STEPS_PER_CYCLE * blocks.VCO_HZ)
    controls = {}
    for index, ratio in enumerate(RUNT_ORDER):
        range_code, code = settings[ratio]
        word = code | range_code << 8
        for bit in range(10):
            controls.setdefault(bit, []).append((index * RUNT_CHANGE, word >> bit & 1))
    lines = [bench.preamble("runt through twelve ratio changes"), "vip vdd 0 {vdd}",
             clock_source("clk960", 1 / blocks.VCO_HZ), "croute clk960 0 100f",
             blocks.bias_instance(0)]
    names = []
    for bit, levels in controls.items():
        name = f"dac{bit}" if bit < 8 else f"rng{bit - 8}"
        names.append(name)
        points = []
        for time, level in levels:
            value = "{vdd}" if level else "0"
            points.append(f"{max(time, 0):.6g} {value}")
            points.append(f"{time + RUNT_CHANGE - 100e-12:.6g} {value}")
        lines.append(f"v{name} {name}_src 0 pwl({' '.join(points)})")
        lines.append(f"r{name} {name}_src {name} 200")
    dac = " ".join(f"dac{bit}" for bit in range(8))
    lines += [
        f"xtile0 clk960 {dac} rng0 rng1 {bits(blocks.INJ_STR, 2)} one one zero ibtile0 ibtbuf0 "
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
        "wrdata runt.txt v(clki0) v(clkq0)",
        ".endc\n.end\n",
    ]
    return "\n".join(lines)


def run_runt(bench):
    nominal = nominal_settings(bench)
    settings = {ratio: (range_code, centre) for ratio, (range_code, centre, _) in nominal.items()}
    for ratio, (range_code, centre) in settings.items():
        bench.say(f"{ratio}: range {range_code}, centre code {centre}")
    stop = len(RUNT_ORDER) * RUNT_CHANGE
    bench.say(f"runt run: {stop * 1e9:.0f} ns through twelve changes")
    bench.simulate("runt", runt_deck(bench, settings, stop))
    time, waves = measure.read_wrdata(bench.folder / "runt.txt", ["v(clki0)", "v(clkq0)"])
    narrowest = min(measure.narrowest_pulse(time, waves[name], bench.vdd,
                                            RUNT_CHANGE - 20e-9)
                    for name in ("v(clki0)", "v(clkq0)"))
    figure("min_pulse_ps", narrowest * 1e12)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("divider", "duty", "runt"))
    name = parser.parse_args().bench
    bench = Bench(name)
    bench.say(f"corner {bench.corner}, vdd {bench.vdd} V, folder {bench.folder}")
    {"divider": run_divider, "duty": run_duty, "runt": run_runt}[name](bench)
    bench.report_time()


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"{Path(__file__).stem}: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
