#!/usr/bin/env python3
"""Bench completion check"""

import sys
from pathlib import Path


def status(folder):
    """'done' when the bench's command finished, else the reason it did not."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        return f"no command log in {folder}"
    lines = log.read_text(errors="replace").splitlines()
    failed = [line for line in lines if ": FAILED: " in line]
    if failed:
        return failed[0]
    if not any(": done in " in line for line in lines):
        return f"{log} ends before the bench finished"
    return "done"


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: bench_status.py RUN_FOLDER...")
    broken = 0
    for folder in sys.argv[1:]:
        verdict = status(folder)
        print(f"bench_status: {folder}: {verdict}")
        broken += verdict != "done"
    sys.exit(1 if broken else 0)


if __name__ == "__main__":
    main()
