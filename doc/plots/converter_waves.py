#!/usr/bin/env python3
"""Plot a converter run: wake-up, then a stretch of regulation."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from meas import wave


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data", help="converter.dat of a converter run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="")
    parser.add_argument("--zoom", type=float, nargs=2, default=(4.0, 4.6), metavar=("START_US", "STOP_US"))
    args = parser.parse_args()

    data = wave.read(args.data)
    data.need("vout", "pump", "gclk", "cb", "ready", "en")
    time_us = data.time * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(8, 7.5), dpi=90)

    # wake-up
    axes[0].plot(time_us, data["vout"], label="VOUT")
    axes[0].plot(time_us, data["cb"], label="CB", linewidth=0.6)
    axes[0].plot(time_us, data["ready"] / 2, label="READY / 2", linewidth=0.8)
    axes[0].plot(time_us, data["en"] / 2, label="EN / 2", linewidth=0.8)
    axes[0].set_xlim(0, 2)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right", fontsize=8)
    axes[0].set_title(args.title or "wake-up")

    # regulation
    start, stop = args.zoom
    part = (time_us >= start) & (time_us <= stop)
    axes[1].plot(time_us[part], 1e3 * data["vout"][part])
    axes[1].set_ylabel("VOUT (mV)")
    axes[2].plot(time_us[part], data["pump"][part], label="PUMP")
    axes[2].plot(time_us[part], data["gclk"][part] * 0.8, label="GCLK x 0.8", linewidth=0.7)
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="upper right", fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
