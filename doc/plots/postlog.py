"""Figures that a bench's post script printed, from the post.log of a signoff run folder."""

import math
import pathlib
import re

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class PostLogError(Exception):
    pass


def read(path, names):
    """The named figures of one post.log, as floats; every name must be there exactly once."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PostLogError(f"{path}: no such post log")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise PostLogError(f"{path}: {match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise PostLogError(f"{path}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise PostLogError(f"{path}: {match[1]} is not finite")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PostLogError(f"{path}: no {', '.join(missing)}")
    return found


def run_log(out, bench, corner):
    """The post.log of one bench at one corner under a signoff sim --out folder."""
    return pathlib.Path(out) / "spec" / bench / corner / "post.log"
