#!/usr/bin/env python3
"""Datasheet plots from the model and loop benches"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def rows(path):
    if not path.is_file():
        raise SystemExit(f"plots: missing {path}")
    with open(path) as handle:
        table = list(csv.DictReader(handle))
    if not table:
        raise SystemExit(f"plots: {path} holds no rows")
    return table


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"plots: {path}")


def lock_transient(loop, out):
    transistor = rows(loop / "transistor_offsets.csv")
    settling = rows(loop / "settling_offsets.csv")
    model = [row for row in rows(loop / "model_offsets.csv") if row["run"] == "settling"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    left.plot([float(row["time_ns"]) for row in transistor],
              [float(row["offset_ps"]) for row in transistor], ".-", markersize=3)
    left.set_title(f"Transistor run at {loop.name}: in lock, then a 1 ns step", fontsize=9)
    left.set_xlabel("time (ns)")
    left.set_ylabel("feedback - reference (ps)")
    start = float(settling[0]["time_ns"])
    right.plot([float(row["time_ns"]) - start for row in settling],
               [float(row["offset_ps"]) for row in settling], ".", markersize=3,
               label="settling run (behavioural oscillator)")
    right.plot([float(row["time_ns"]) - start for row in settling[:len(model)]],
               [float(row["model_ps"]) + float(settling[-1]["offset_ps"]) for row in model],
               linewidth=0.8, label="model")
    right.set_title("Settling run and model from the 1 ns step", fontsize=9)
    right.set_xlabel("time from the step (ns)")
    right.legend(fontsize=7)
    for axes in (left, right):
        axes.axhline(0, color="grey", linewidth=0.5)
    save(figure, out / "lock_transient.png")


def tuning(model, out):
    bands = rows(model / "bands.csv")
    curve = rows(model / "tuning.csv")
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    left.plot([int(row["band"]) for row in bands], [float(row["frequency_mhz"]) for row in bands],
              "o")
    left.axhline(960, color="grey", linewidth=0.5)
    left.set_xlabel("band")
    left.set_ylabel("clk960 at the middle tap (MHz)")
    left.set_title(f"Bands counted by the band search, {model.name} corner", fontsize=9)
    right.plot([float(row["vctrl_v"]) for row in curve],
               [float(row["frequency_mhz"]) for row in curve], ".-")
    right.axhline(960, color="grey", linewidth=0.5)
    right.set_xlabel("vctrl (V)")
    right.set_title(f"Band {curve[0]['band']} at the taps and near lock", fontsize=9)
    save(figure, out / "vco_tuning.png")


def phase_noise(model, out):
    table = rows(model / "phase_noise.csv")
    names = [name for name in table[0] if name != "frequency_hz"]
    frequency = [float(row["frequency_hz"]) for row in table]
    figure, axes = plt.subplots(figsize=(7, 4.4))

    # The tile ring's parts are dashed, so that a dozen sources stay apart.
    colours = plt.cm.tab20.colors
    for index, name in enumerate(names):
        total = name.startswith("total")
        label = name.replace(" (dBc/Hz)", "")
        dashed = label in ("tile ring devices", "tile sum path", "tile tails")
        axes.semilogx(frequency, [float(row[name]) for row in table],
                      linewidth=1.6 if total else 0.9, linestyle="--" if dashed else "-",
                      color="black" if total else colours[2 * index % 20 + index // 10],
                      label=label)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at 720 MHz (dBc/Hz)")
    axes.set_title(f"Phase noise by source at the {model.name} corner (model)\nan estimate from "
                   "device noise and simulated sensitivities", fontsize=8)
    axes.legend(fontsize=6.5, ncol=2)
    axes.grid(linewidth=0.3)
    save(figure, out / "phase_noise.png")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plots.py MODEL_RUN LOOP_RUN OUT_FOLDER")
    model, loop, out = (Path(argument) for argument in sys.argv[1:])
    out.mkdir(parents=True, exist_ok=True)
    lock_transient(loop, out)
    tuning(model, out)
    phase_noise(model, out)


if __name__ == "__main__":
    main()
