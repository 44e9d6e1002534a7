#!/usr/bin/env python3
"""Hysteresis against code at each corner, from comp_hyst runs."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from doc.plots import postlog

CODES = ("00", "01", "10", "11")
NOMINAL_MV = (4, 8, 12, 16)
SPREAD = 0.35


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", metavar="CORNER=OUT", help="corner and the --out folder of its comp_hyst run")
    parser.add_argument("output")
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    codes = range(len(CODES))
    low = [value * (1 - SPREAD) for value in NOMINAL_MV]
    high = [value * (1 + SPREAD) for value in NOMINAL_MV]
    axis.fill_between(codes, low, high, color="0.9", label="nominal ±35%")
    axis.plot(codes, NOMINAL_MV, color="0.5", linestyle=":", label="nominal")
    for run in args.runs:
        corner, _, out = run.partition("=")
        figures = postlog.read(postlog.run_log(out, "comp_hyst", corner), [f"hyst{code}_mv" for code in CODES])
        axis.plot(codes, [figures[f"hyst{code}_mv"] for code in CODES], marker="o", label=corner)
    axis.set_xticks(list(codes), CODES)
    axis.set_xlabel("HYST[1:0]")
    axis.set_ylabel("hysteresis (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
