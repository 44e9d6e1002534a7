#!/usr/bin/env python3
"""Comparator delay against overdrive at each corner, from comp_overdrive runs."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import NullFormatter

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from doc.plots import postlog
from meas.datasheet import OVERDRIVES_MV


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", metavar="CORNER=OUT", help="corner and the --out folder of its comp_overdrive run")
    parser.add_argument("output")
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for index, run in enumerate(args.runs):
        corner, _, out = run.partition("=")
        names = [f"{edge}_{overdrive}mv_ns" for edge in ("fall", "rise") for overdrive in OVERDRIVES_MV]
        figures = postlog.read(postlog.run_log(out, "comp_overdrive", corner), names)
        color = f"C{index}"
        axis.plot(OVERDRIVES_MV, [figures[f"fall_{overdrive}mv_ns"] for overdrive in OVERDRIVES_MV],
                  color=color, marker="o", markersize=3, label=f"{corner}, upper trip (PUMP falls)")
        axis.plot(OVERDRIVES_MV, [figures[f"rise_{overdrive}mv_ns"] for overdrive in OVERDRIVES_MV],
                  color=color, marker="s", markersize=3, linestyle="--", label=f"{corner}, lower trip (PUMP rises)")
    axis.set_xscale("log")
    axis.set_xticks(OVERDRIVES_MV, [str(overdrive) for overdrive in OVERDRIVES_MV])
    axis.xaxis.set_minor_formatter(NullFormatter())
    axis.set_xlabel("overdrive beyond the trip, code 01 (mV)")
    axis.set_ylabel("delay to PUMP at VIN/2 (ns)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
