#!/usr/bin/env python3
"""Loop bench against its quarter-step run"""

import math
import re
import sys
from pathlib import Path

AGREEMENT_PS = 10.0
JUDGED = ("static_offset_ps", "lock_error_ps", "lock_error_transistor_ps", "settling_static_ps",
          "lock_error_settling_ps")
SHOWN = ("release_offset_ps", "dj_pp_ps", "dj_drift_ps", "vctrl_preset_v", "cpu_loop_s",
         "cpu_settling_s", "cpu_vco_s", "cpu_s")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def figures(folder):
    """The figures that a bench run printed in its command log."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise ValueError(f"no command log in {folder}")
    found = {}
    for name, text in FIGURE.findall(log.read_text(errors="replace")):
        try:
            found[name] = float(text)
        except ValueError:
            raise ValueError(f"{log}: {name} reads {text!r}, not a number") from None
    return found


def compare(step, quarter):
    """Rows of name, figure at the bench's step, at a quarter of it, their difference and
    whether the row is judged; and the judged names that differ by more than AGREEMENT_PS or
    are missing."""
    rows, failing = [], []
    for name in JUDGED + SHOWN:
        judged = name in JUDGED
        if name not in step or name not in quarter:
            if judged:
                failing.append(name)
            continue
        difference = quarter[name] - step[name]
        rows.append((name, step[name], quarter[name], difference, judged))
        if judged and not (math.isfinite(difference) and abs(difference) <= AGREEMENT_PS):
            failing.append(name)
    return rows, failing


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: step_compare.py STEP_RUN_FOLDER QUARTER_RUN_FOLDER")
    try:
        rows, failing = compare(figures(sys.argv[1]), figures(sys.argv[2]))
    except ValueError as error:
        sys.exit(f"step_compare: {error}")
    print(f"{'figure':28s} {'step':>10s} {'quarter':>10s} {'difference':>11s}")
    for name, value, fine, difference, judged in rows:
        mark = ""
        if judged:
            mark = " over" if name in failing else " within"
            mark += f" {AGREEMENT_PS:.0f} ps"
        print(f"{name:28s} {value:10.4g} {fine:10.4g} {difference:+11.4g}{mark}")
    if failing:
        print(f"step_compare: not converged in the time step: {', '.join(failing)}")
        sys.exit(1)
    print(f"step_compare: static offset and lock error agree within {AGREEMENT_PS:.0f} ps")


if __name__ == "__main__":
    main()
