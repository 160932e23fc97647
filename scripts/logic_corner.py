#!/usr/bin/env python3
"""Logic bench corner from sign-off logs"""

import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elmwood import blocks  # noqa: E402
from elmwood.model import sequence  # noqa: E402

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
WHOLE = r"[-+]?\d+"
RATIO_FIGURES = {"range": ("range", WHOLE, 0), "free_code": ("free_code", WHOLE, 0),
                 "centre_code": ("centre_code", WHOLE, 0), "step": ("step_mhz", NUMBER, 6),
                 "shift": ("shift_mhz", NUMBER, 6), "width": ("lock_mhz", NUMBER, 6),
                 "codes_locking": ("codes_locking", WHOLE, 0)}


class LogError(ValueError):
    pass


def si(text, exponent):
    """A printed decimal scaled by 10^exponent, without the rounding error of a product."""
    return float(f"{text}e{exponent}")


def value(text, name, pattern=NUMBER, exponent=0):
    """The one value of a 'name = value' line, scaled to SI."""
    lines = re.findall(rf"^{re.escape(name)}\s*=(.*)$", text, re.MULTILINE)
    if not lines:
        raise LogError(f"no line '{name} = ...'")
    found = {line.strip() for line in lines}
    if len(found) > 1:
        raise LogError(f"'{name}' is given {len(found)} different values: {sorted(found)}")
    (printed,) = found
    if not re.fullmatch(pattern, printed):
        raise LogError(f"garbled line '{name} = {printed}'")
    if pattern == WHOLE:
        return int(printed)
    return si(printed, exponent)


def corner_line(text, bench):
    match = re.search(rf"^{bench}: corner (\S+), vdd ({NUMBER}) V\b", text, re.MULTILINE)
    if not match:
        raise LogError(f"no '{bench}: corner ..., vdd ... V' line")
    return match.group(1), float(match.group(2))


def tagged_lines(text, prefix, pattern):
    """Matches of every line that starts with prefix, each of which must match in full."""
    matches = []
    for line in text.splitlines():
        if re.match(prefix, line):
            match = re.fullmatch(pattern, line.rstrip())
            if not match:
                raise LogError(f"garbled line '{line}'")
            matches.append(match)
    return matches


def model_figures(text):
    corner, vdd = corner_line(text, "model")
    figures = {"corner": corner, "vdd": vdd}
    figures["taps"] = [value(text, f"tap_{tap}_v") for tap in ("low", "middle", "high")]

    # read the band frequencies at the middle tap
    bands = {}
    for match in tagged_lines(text, r"model:\s+band\s+\S+\s+at\s+\S+\s+V\b",
                              rf"model:\s+band\s+(\d+) at ({NUMBER}) V:\s+({NUMBER}) MHz"):
        band, volts, hertz = int(match.group(1)), float(match.group(2)), si(match.group(3), 6)
        if abs(volts - figures["taps"][1]) > 1e-3:
            raise LogError(f"band {band} was measured at {volts} V, not at the middle tap")
        if bands.setdefault(str(band), hertz) != hertz:
            raise LogError(f"band {band} is given two frequencies")
    if len(bands) < 2:
        raise LogError(f"{len(bands)} band frequencies at the middle tap, at least 2 are needed")
    figures["bands"] = dict(sorted(bands.items(), key=lambda item: int(item[0])))

    # read the band, pump and filter found
    figures["band"] = value(text, "band", WHOLE)
    if str(figures["band"]) not in bands:
        raise LogError(f"band {figures['band']} has no frequency at the middle tap")
    figures["vctrl"] = value(text, "vctrl_v")
    figures["kvco"] = value(text, "kvco_mhz_per_v", exponent=6)
    figures["pump"] = value(text, "icp_ua", exponent=-6)
    figures["cp_code"] = value(text, "cp_code", WHOLE)
    figures["gain_difference"] = value(text, "gain_difference", WHOLE)
    figures["r"] = value(text, "filter_r_kohm", exponent=3)
    figures["c1"] = value(text, "filter_c1_pf", exponent=-12)
    figures["c2"] = value(text, "filter_c2_pf", exponent=-12)
    figures["t_reset"] = value(text, "pfd_reset_ps", exponent=-12)
    figures["pump_mismatch"] = value(text, "pump_mismatch_pct", exponent=-2)

    # Refuse a cp_code off the model's GAIN rule: such a log was made on another pump unit,
    # whose code limits the plant does not share.
    if figures["gain_difference"] <= 0:
        raise LogError(f"gain_difference {figures['gain_difference']} is not positive")
    ruled = sequence.gain_code(0, figures["gain_difference"])
    if ruled != figures["cp_code"]:
        raise LogError(f"cp_code {figures['cp_code']} is not the GAIN rule's code {ruled} for a "
                       f"tap count difference of {figures['gain_difference']}")
    return figures


def divider_figures(text):
    corner, vdd = corner_line(text, "divider")
    tile = {"ends": {}}

    # read the span of every range
    ends = {}
    for match in tagged_lines(text, r"divider: range\s",
                              rf"divider: range (\d) code\s+(\d+):\s+({NUMBER}) MHz"):
        ends[(int(match.group(1)), int(match.group(2)))] = si(match.group(3), 6)
    for tile_range in range(blocks.RANGES):
        missing = [code for code in (0, blocks.CODES - 1) if (tile_range, code) not in ends]
        if missing:
            raise LogError(f"no line for range {tile_range} code {missing[0]}")
        tile["ends"][str(tile_range)] = [ends[(tile_range, code)]
                                         for code in (0, blocks.CODES - 1)]

    # read each ratio's calibration
    for ratio in blocks.RATIOS:
        tile[ratio] = {key: value(text, f"{name}_{ratio}", pattern, exponent)
                       for key, (name, pattern, exponent) in RATIO_FIGURES.items()}
    return corner, vdd, tile


def corner_file(model_text, divider_text, run):
    try:
        figures = model_figures(model_text)
    except LogError as error:
        raise LogError(f"model log: {error}") from None
    try:
        corner, vdd, tile = divider_figures(divider_text)
    except LogError as error:
        raise LogError(f"divider log: {error}") from None
    if (corner, vdd) != (figures["corner"], figures["vdd"]):
        raise LogError(f"the divider log is at {corner}, {vdd} V and the model log at "
                       f"{figures['corner']}, {figures['vdd']} V")
    note = (f"Generated by scripts/logic_corner.py from the model and divider bench logs of "
            f"{run} at the {corner} corner (schematic). Do not edit by hand.")
    return {"generated_by": note, **figures, "tile": tile, "inj_str": blocks.INJ_STR}


def main():
    if len(sys.argv) != 4:
        sys.exit('usage: logic_corner.py MODEL_LOG DIVIDER_LOG "RUNS" > tb/corner_NAME.json')
    model_log, divider_log, run = sys.argv[1:]
    texts = []
    for path in (model_log, divider_log):
        print(f"logic_corner: reading {path}", file=sys.stderr)
        try:
            texts.append(Path(path).read_text())
        except OSError as error:
            sys.exit(f"logic_corner: cannot read {path}: {error.strerror}")
    try:
        corner = corner_file(*texts, run)
    except LogError as error:
        sys.exit(f"logic_corner: {error}")
    print(f"logic_corner: {corner['corner']} corner of {run} band {corner['band']}, "
          f"cp_code {corner['cp_code']}, {len(corner['bands'])} bands", file=sys.stderr)
    json.dump(corner, sys.stdout, indent=2)
    print()


if __name__ == "__main__":
    main()
