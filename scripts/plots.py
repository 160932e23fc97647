#!/usr/bin/env python3
"""Datasheet plots from a loop run"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elmwood import measure  # noqa: E402

REF_PERIOD = 1 / 48e6


def lock_transient(run, out, vdd):
    names = ["v(ref)", "v(fb)", "v(xpll.vctrl)", "v(hold)"]
    time_axis, waves = measure.read_wrdata(run / "loop.txt", names)
    level = vdd / 2
    ref_edges = measure.crossings(time_axis, waves["v(ref)"], level, "rise")
    fb_edges = measure.crossings(time_axis, waves["v(fb)"], level, "rise")
    release = measure.crossings(time_axis, waves["v(hold)"], level, "fall")
    if not len(release):
        raise ValueError("pfd_hold is never released in the loop run")
    end = time_axis[-1] - REF_PERIOD / 2
    compared = [edge for edge in ref_edges if release[0] < edge < end]
    offsets = measure.edge_offsets(compared, fb_edges)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    top.plot([edge * 1e6 for edge in compared], offsets * 1e12, ".-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("feedback - reference (ps)")
    top.set_title("Loop at divide-by 5/3, typical corner (schematic, transistors)")
    bottom.plot(time_axis * 1e6, waves["v(xpll.vctrl)"], linewidth=0.6)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out / "lock_transient.png", dpi=90)
    plt.close(figure)
    print(f"plots: {out / 'lock_transient.png'}")


def tuning(run, out):
    curves = {}
    with open(run / "tuning.csv") as handle:
        for row in csv.DictReader(handle):
            curves.setdefault(int(row["band"]), []).append(
                (float(row["vctrl_v"]), float(row["frequency_mhz"])))
    if not curves:
        raise ValueError("tuning.csv holds no band")
    figure, axes = plt.subplots(figsize=(6, 4.5))
    for band, points in sorted(curves.items()):
        points.sort()
        axes.plot([point[0] for point in points], [point[1] for point in points], ".-",
                  linewidth=0.8, label=f"{band}")
    axes.axhline(960, color="grey", linewidth=0.5)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("clk960 frequency (MHz)")
    axes.set_title("VCO bands at the preset taps, typical corner (schematic)")
    axes.legend(title="band", fontsize=6, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(out / "vco_tuning.png", dpi=90)
    plt.close(figure)
    print(f"plots: {out / 'vco_tuning.png'}")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RUN_FOLDER OUT_FOLDER")
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    if not (run / "loop.txt").is_file():
        sys.exit(f"plots: no loop run in {run}")
    out.mkdir(parents=True, exist_ok=True)
    vdd = 1.8
    header = run / "header.spice"
    if header.is_file():
        for line in header.read_text().splitlines():
            if line.startswith(".param vdd="):
                vdd = float(line.split("=", 1)[1])
    lock_transient(run, out, vdd)
    tuning(run, out)


if __name__ == "__main__":
    main()
