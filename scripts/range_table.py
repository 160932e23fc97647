#!/usr/bin/env python3
"""Range sweep table"""

import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "benches" / "range.toml"
BENCH = "range"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# columns of the table: a figure of the range bench, its title and format, and the figures
# whose rows give its limit
COLUMNS = [
    ("band", "Band", "{:.0f}", ["band"]),
    ("cp_code", "cp_code", "{:.0f}", ["cp_code"]),
    ("vctrl_v", "vctrl (V)", "{:.3f}", ["vctrl_v"]),
    ("vctrl_temp_min_v", "Lowest vctrl over temperature (V)", "{:.3f}", ["vctrl_temp_min_v"]),
    ("vctrl_temp_max_v", "Highest vctrl over temperature (V)", "{:.3f}", ["vctrl_temp_max_v"]),
    ("bandwidth_mhz", "Bandwidth (MHz)", "{:.2f}", ["bandwidth_mhz"]),
    ("phase_margin_deg", "Phase margin (deg)", "{:.1f}", ["phase_margin_deg"]),
    ("bandwidth_temp_min_mhz", "Bandwidth at the other end (MHz)", "{:.2f}",
     ["bandwidth_temp_min_mhz", "bandwidth_temp_max_mhz"]),
    ("phase_margin_temp_deg", "Phase margin at the other end (deg)", "{:.1f}",
     ["phase_margin_temp_deg"]),
]


class TableError(ValueError):
    pass


def load_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def configuration(path=CONFIG):
    """Corners and rows of a configuration with the files it includes."""
    table = load_toml(path)
    corners, rows = {}, {}
    included = table.get("include")
    if included:
        inner_corners, inner_rows = configuration(ROOT / included)
        corners.update(inner_corners)
        rows.update(inner_rows)
    for corner in table.get("corner", []):
        corners[corner["name"]] = corner
    for row in table.get("spec", []):
        rows[row["name"]] = row
    return corners, rows


def read_figures(path, bench=BENCH):
    """The figures of one bench log, {figure: value}. A log that did not finish or holds a
    garbled figure fails."""
    text = Path(path).read_text(errors="replace")
    if re.search(r": FAILED: ", text):
        raise TableError(f"{path}: the bench failed")
    if not re.search(rf"^{bench}: done in ", text, re.MULTILINE):
        raise TableError(f"{path}: the bench did not finish")
    figures = {}
    for line in text.splitlines():
        if " = " not in line or line.startswith(f"{bench}:"):
            continue
        name, _, value = line.partition(" = ")
        if not re.fullmatch(r"[a-z0-9_]+", name) or not re.fullmatch(NUMBER, value.strip()):
            raise TableError(f"{path}: garbled figure line {line!r}")
        number = float(value)
        if not math.isfinite(number):
            raise TableError(f"{path}: figure {name} is not finite")
        if name in figures and figures[name] != number:
            raise TableError(f"{path}: figure {name} given twice")
        figures[name] = number
    return figures


def read_log(path, corners):
    """The point of one range bench log and its figures: ((corner, temp, vdd), {figure: value}).
    A log that did not finish, names an unknown corner or holds a garbled figure fails."""
    text = Path(path).read_text(errors="replace")
    match = re.search(rf"^{BENCH}: corner (\S+), vdd ({NUMBER}) V, temperature ({NUMBER}) C,",
                      text, re.MULTILINE)
    if not match:
        raise TableError(f"{path}: no '{BENCH}: corner ..., vdd ... V, temperature ... C' line")
    corner = match.group(1)
    if corner not in corners:
        raise TableError(f"{path}: unknown corner {corner}")
    return (corner, float(match.group(3)), float(match.group(2))), read_figures(path)


def read_sweep(folder, corners):
    """Every point of a range sweep's output folder, as {(corner, temp, vdd): {figure: value}}."""
    logs = sorted(Path(folder).glob(f"spec/{BENCH}/*/command.log"))
    if not logs:
        raise TableError(f"no {BENCH} bench log under {folder}/spec/{BENCH}")
    found = {}
    for log in logs:
        key, figures = read_log(log, corners)
        if key in found:
            raise TableError(f"{log}: a second log for {key}")
        found[key] = figures
    return found


def limit(figures, rows, bench=BENCH):
    """The limit that the rows on these figures of a bench set, as text; none for no figures."""
    if not figures:
        return ""
    low = high = None
    for figure in figures:
        matching = [row for row in rows.values() if row["figure"] == f"{bench}.{figure}"]
        if not matching:
            raise TableError(f"the configuration has no row on {bench}.{figure}")
        for row in matching:
            if "min" in row:
                low = row["min"] if low is None else max(low, row["min"])
            if "max" in row:
                high = row["max"] if high is None else min(high, row["max"])
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    raise TableError(f"no row on {', '.join(figures)} has a limit")


def label(corner):
    process = corner["process"]
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    if res == cap:
        return f"{process}, R and C {res}"
    return f"{process}, R {res}, C {cap}"


def order(key, corners):
    name, temp, vdd = key
    return (list(corners).index(name), vdd, temp)


def table(found, corners, rows, run, columns=COLUMNS, bench=BENCH,
          origin="scripts/range_table.py from the range sweep run {run} (make range)"):
    limits = [limit(figures, rows, bench) for _, _, _, figures in columns]
    seen = {name for figures in found.values() for name in figures}
    absent = [figure for figure, _, _, _ in columns if figure not in seen]
    if absent:
        raise TableError(f"no point has a figure for {', '.join(absent)}")
    lines = [
        f".. Generated by {origin.format(run=run)}.",
        "   Do not edit by hand.",
        "",
        ".. list-table::",
        "   :header-rows: 2",
        "",
        "   * - Process and passives",
        "     - Supply (V)",
        "     - Temperature (°C)",
    ]
    lines += [f"     - {title}" for _, title, _, _ in columns]
    lines += ["   * - Limit", "     -", "     -"]
    lines += [f"     - {text}" if text else "     -" for text in limits]
    for key in sorted(found, key=lambda key: order(key, corners)):
        name, temp, vdd = key
        lines += [f"   * - {label(corners[name])}", f"     - {vdd:g}", f"     - {temp:g}"]
        for figure, _, style, _ in columns:
            value = found[key].get(figure)
            lines.append(f"     - {'not measured' if value is None else style.format(value)}")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: range_table.py SWEEP_FOLDER RUN_NAME OUTPUT_RST")
    folder, run, output = sys.argv[1:]
    corners, rows = configuration()
    try:
        found = read_sweep(folder, corners)
        text = table(found, corners, rows, run)
    except TableError as error:
        sys.exit(f"range_table: {error}")
    Path(output).write_text(text)
    print(f"range_table: {len(found)} points from {folder} into {output}")


if __name__ == "__main__":
    main()
