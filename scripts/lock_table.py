#!/usr/bin/env python3
"""Lock bench table across the range"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import range_table  # noqa: E402
from range_table import NUMBER, TableError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "elmwood.toml"
BENCH = "lock"

# columns: a figure of the lock bench, its title and format, and the figures whose rows give
# its limit
COLUMNS = [
    ("lock_codes_4_3", "Codes locking, 4/3", "{:.2f}", ["lock_codes"]),
    ("lock_codes_3_2", "Codes locking, 3/2", "{:.2f}", ["lock_codes"]),
    ("lock_codes_5_3", "Codes locking, 5/3", "{:.2f}", ["lock_codes"]),
    ("lock_codes_2", "Codes locking, 2", "{:.2f}", ["lock_codes"]),
    ("centre_locks", "Every centred code locks", "{:.0f}", ["centre_locks"]),
    ("lock_mhz_5_3", "Range at 5/3 (MHz)", "{:.2f}", []),
    ("shift_mhz_5_3", "Centre shift at 5/3 (MHz)", "{:+.2f}", []),
    ("hold_temp_c", "Temperature held inward, worst ratio (°C)", "{:.1f}", []),
    ("pulse_width_ps", "Pulse width (ps)", "{:.0f}", []),
    ("pulse_height_v", "Pulse's lowest peak (V)", "{:.2f}", []),
    ("dac_error_20ns_codes", "DAC error 20 ns after a ratio change (code)", "{:.3f}",
     ["dac_error_20ns_codes"]),
]


def point(name, corners):
    """(corner, temp, vdd) of a run folder: the corner's own point, or CORNER_temp_T_vdd_V."""
    match = re.fullmatch(rf"([a-z_]+?)(?:_temp_({NUMBER}))?(?:_vdd_({NUMBER}))?", name)
    if not match or match.group(1) not in corners:
        raise TableError(f"run folder {name!r} names no known corner and point")
    corner = corners[match.group(1)]
    temp = float(match.group(2)) if match.group(2) else float(corner["temp"])
    vdd = float(match.group(3)) if match.group(3) else float(corner["vdd"])
    return match.group(1), temp, vdd


def read_runs(folder, corners):
    """Every lock bench run under a sign-off output folder, as {(corner, temp, vdd): figures}."""
    logs = sorted(Path(folder).glob(f"spec/{BENCH}/*/command.log"))
    if not logs:
        raise TableError(f"no {BENCH} bench log under {folder}/spec/{BENCH}")
    found = {}
    for log in logs:
        key = point(log.parent.name, corners)
        if key in found:
            raise TableError(f"{log}: a second log for {key}")
        found[key] = range_table.read_figures(log, BENCH)
    return found


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: lock_table.py SIGNOFF_FOLDER RUN_NAME OUTPUT_RST")
    folder, run, output = sys.argv[1:]
    corners, rows = range_table.configuration(CONFIG)
    try:
        found = read_runs(folder, corners)
        text = range_table.table(found, corners, rows, run, COLUMNS, BENCH,
                                 "scripts/lock_table.py from the lock bench "
                                 "runs {run}")
    except TableError as error:
        sys.exit(f"lock_table: {error}")
    Path(output).write_text(text)
    print(f"lock_table: {len(found)} points from {folder} into {output}")


if __name__ == "__main__":
    main()
