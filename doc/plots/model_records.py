#!/usr/bin/env python3
"""Plot the model's efficiency against load and ripple against code, the three corners on each."""

import argparse
import csv
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss_cold", "ff_hot")


def read(path, column, figure):
    rows = list(csv.DictReader(open(path)))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    curves = {}
    for row in rows:
        curves.setdefault(row["corner"], []).append((row[column], float(row[figure])))
    missing = [corner for corner in CORNERS if corner not in curves]
    if missing:
        raise SystemExit(f"{path}: no rows for {', '.join(missing)}")
    return curves


def plot(curves, xlabel, ylabel, title, output, categorical=False):
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    for corner in CORNERS:
        points = curves[corner]
        xs = [x if categorical else float(x) for x, _ in points]
        axis.plot(xs, [y for _, y in points], marker="o", label=corner)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="folder holding the records' CSV files")
    parser.add_argument("images", help="folder for the PNG files")
    args = parser.parse_args()
    folder, images = pathlib.Path(args.folder), pathlib.Path(args.images)

    plot(read(folder / "efficiency_load.csv", "load", "efficiency_pct"), "load (mA)", "efficiency (%)",
         "model, code 01, corner supply", images / "model_efficiency.png")
    plot(read(folder / "ripple_code.csv", "code", "ripple_mv"), "hysteresis code", "ripple (mV)",
         "model, 1 mA, corner supply", images / "model_ripple.png", categorical=True)


if __name__ == "__main__":
    main()
