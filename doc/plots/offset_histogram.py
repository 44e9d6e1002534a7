#!/usr/bin/env python3
"""Histogram of the comparator offset over the mismatch samples of comp_offset."""

import argparse
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from sweeps import mismatch


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="spec/comp_offset folder of the mismatch run")
    parser.add_argument("output")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    try:
        samples = mismatch.read_samples(args.folder, args.corner)
        values = mismatch.offsets(samples)
        mean, sigma, low, high = mismatch.spread(values)
    except mismatch.StatsError as error:
        print(f"offset_histogram: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    width = 0.5
    edges = np.arange(math.floor(low / width) * width, high + width, width)
    axis.hist(values, bins=edges, color="C0", alpha=0.75, label=f"{len(values)} of {len(samples)} samples")
    grid = np.linspace(edges[0], edges[-1], 200)
    axis.plot(grid, len(values) * width * np.exp(-0.5 * ((grid - mean) / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi)),
              color="C1", label=f"normal, mean {mean:+.2f} mV, sigma {sigma:.2f} mV")
    axis.set_xlabel("offset at code 01 (mV)")
    axis.set_ylabel("samples")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
