#!/usr/bin/env python3
"""Wake-up of the converter: VOUT, PUMP, READY and EN over the first microseconds of a converter run."""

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
    parser.add_argument("output")
    parser.add_argument("--stop-us", type=float, default=1.5)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    try:
        data = wave.read(args.data)
        data.need("vout", "pump", "ready", "en", "vin")
    except wave.MeasureError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    keep = data.time <= args.stop_us * 1e-6
    time_us = data.time[keep] * 1e6

    figure, (rail, logic) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True, height_ratios=(2, 1.3))
    rail.plot(time_us, data["vout"][keep], label="VOUT")
    rail.axhline(0.680, color="0.5", linestyle=":", linewidth=0.8, label="0.680 V")
    rail.set_ylabel("V")
    rail.legend(fontsize=7, loc="lower right")
    rail.set_title(args.title, fontsize=9)
    # logic traces stacked, each scaled to its own supply
    vin = data["vin"][keep]
    for offset, name, label in ((2.4, "en", "EN"), (1.2, "ready", "READY"), (0.0, "pump", "PUMP")):
        logic.plot(time_us, offset + data[name][keep] / vin, linewidth=0.8, label=label)
    logic.set_yticks([0.5, 1.7, 2.9], ["PUMP", "READY", "EN"])
    logic.set_xlabel("time (us)")
    for axis in (rail, logic):
        axis.grid(alpha=0.3)
    logic.set_xlim(0, args.stop_us)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
