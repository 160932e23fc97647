#!/usr/bin/env python3
"""Block benches at the crossings"""

import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import crossings_table  # noqa: E402
from elmwood import kit  # noqa: E402

RUN = ROOT / "benches" / "blocks" / "run"

# slowest decks first, so that the short ones fill the pool around them
FIRST = ("tile_free", "vco_tuning", "charge_pump_currents")


def run_one(deck, crossing, folder):
    """Run one deck at one crossing in a fresh folder; keep the run script's output and exit."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Hold every ngspice run to one thread, whatever the environment asks for.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(folder / "run.log", "w") as output:
        result = subprocess.run(
            [str(RUN), str(ROOT / "benches" / "blocks" / f"{deck}.sp"), crossing, str(folder)],
            cwd=ROOT, stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT,
            env=environment)
    (folder / "status").write_text(f"{result.returncode}\n")
    return result.returncode, time.monotonic() - start


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, at most 4")
    parser.add_argument("--out", default="build/crossings", help="folder of the run folders")
    parser.add_argument("--run", default="crossings", help="name of the run in the table's note")
    parser.add_argument("--table", default="doc/crossings.rst", help="table to write")
    parser.add_argument("--table-only", action="store_true",
                        help="write the table from the run folders already there")
    parser.add_argument("--deck", action="append", default=[],
                        help="run only this deck (repeatable), keeping the other run folders")
    parser.add_argument("--crossing", action="append", default=[],
                        help="run only at this crossing (repeatable)")
    args = parser.parse_args()
    if not 1 <= args.jobs <= 4:
        sys.exit("crossings: --jobs must be 1 to 4")
    out = Path(args.out)
    runs_folder = out.resolve()
    known = {block.deck for block in crossings_table.BLOCKS}
    unknown = sorted(set(args.deck) - known)
    if unknown:
        sys.exit(f"crossings: no block uses deck {', '.join(unknown)}")
    unknown = sorted(set(args.crossing) - set(kit.CROSSINGS))
    if unknown:
        sys.exit(f"crossings: no crossing named {', '.join(unknown)}")

    # run every block's deck at every crossing
    failed = []
    if not args.table_only:
        decks = sorted(set(args.deck) or known,
                       key=lambda deck: (deck not in FIRST, FIRST.index(deck) if deck in FIRST
                                         else 0, deck))
        runs = [(deck, crossing) for deck in decks for crossing in kit.CROSSINGS
                if not args.crossing or crossing in args.crossing]
        print(f"crossings: {len(runs)} runs into {out}, {args.jobs} at a time", flush=True)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {}
            for deck, crossing in runs:
                folder = runs_folder / f"{deck}-{crossing}"
                futures[pool.submit(run_one, deck, crossing, folder)] = (deck, crossing)
            for count, future in enumerate(as_completed(futures), 1):
                deck, crossing = futures[future]
                code, seconds = future.result()
                verdict = "done" if code == 0 else f"FAILED (exit {code})"
                print(f"crossings: [{count}/{len(runs)}] {deck} at {crossing} {verdict} "
                      f"in {seconds:.0f} s", flush=True)
                if code:
                    failed.append(f"{deck}-{crossing}")

    # write the table, failed runs included as failed cells
    text, problems = crossings_table.table(out, args.run)
    Path(args.table).write_text(text)
    print(f"crossings: table of {len(crossings_table.BLOCKS)} blocks at "
          f"{len(kit.CROSSINGS)} crossings in {args.table}")
    for problem in problems:
        print(f"crossings: FAILED: {problem}")
    if failed or problems:
        sys.exit(1)


if __name__ == "__main__":
    main()
