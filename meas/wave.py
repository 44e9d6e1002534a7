"""Reading ngspice wrdata files and finding edges, for the bench measurements."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


class Wave:
    def __init__(self, path, names, columns):
        self.path = path
        self.names = names
        self._columns = columns
        self.time = columns[names[0]]

    def __getitem__(self, name):
        if name not in self._columns:
            raise MeasureError(f"{self.path}: no column {name!r} (has {', '.join(self.names)})")
        return self._columns[name]

    def __contains__(self, name):
        return name in self._columns

    def need(self, *names):
        missing = [name for name in names if name not in self._columns]
        if missing:
            raise MeasureError(f"{self.path}: missing columns {', '.join(missing)}")

    def window(self, start, stop):
        """A copy holding only start <= time <= stop."""
        keep = (self.time >= start) & (self.time <= stop)
        if np.count_nonzero(keep) < 2:
            raise MeasureError(f"{self.path}: fewer than two points in {start:g} .. {stop:g} s")
        return Wave(self.path, self.names, {name: column[keep] for name, column in self._columns.items()})


def read(path):
    """Read a file written with wr_singlescale and wr_vecnames set."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such data file")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: needs a header and at least two rows, has {len(lines)} lines")

    names = lines[0].split()
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in {lines[0]!r}")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{path}: header {lines[0]!r} holds a number, so the vector names are missing")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value that is not finite in {line!r}")
        rows.append(values)

    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not strictly increasing")
    return Wave(path, names, {name: data[:, index] for index, name in enumerate(names)})


def crossings(time, values, level, edge="both"):
    """Times where values cross level, by linear interpolation."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge {edge!r}")
    time = np.asarray(time, dtype=float)
    above = np.asarray(values, dtype=float) - level
    found = []
    for index in range(len(above) - 1):
        before, after = above[index], above[index + 1]
        rising = before < 0 <= after
        falling = before >= 0 > after
        if (rising and edge != "fall") or (falling and edge != "rise"):
            share = before / (before - after)
            found.append(time[index] + share * (time[index + 1] - time[index]))
    return np.array(found)


def mean(time, values):
    """Time-weighted mean by the trapezoid rule."""
    span = time[-1] - time[0]
    if span <= 0:
        raise MeasureError("empty window")
    return float(np.trapezoid(values, time) / span)


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def emit(name, value):
    if isinstance(value, bool):
        value = int(value)
    if not math.isfinite(float(value)):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {float(value):.6g}")


def main(handlers):
    if len(sys.argv) != 2 or sys.argv[1] not in handlers:
        print(f"usage: {sys.argv[0]} {'|'.join(sorted(handlers))}", file=sys.stderr)
        return 2
    try:
        handlers[sys.argv[1]]()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0
