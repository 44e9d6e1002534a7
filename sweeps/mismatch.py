"""Offset and code-01 hysteresis over the seeded mismatch samples of comp_offset, as a reference-manual page."""

import math
import os
import re
import sys
from dataclasses import dataclass

FIGURES = ("offset_mv", "upper01_mv", "lower01_mv")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<number>\d+)$")
SEED = re.compile(r"^\.option\s+seed=(\d+)\s*$", re.MULTILINE)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
FAILED = re.compile(r"mismatch: (\d+) of (\d+) runs failed")
PASSED = re.compile(rf"mismatch: offset_mv=({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)")
ROW = re.compile(r"^row offset_sigma, .*$", re.MULTILINE)
SCHEMATIC = re.compile(r"^Not a sign-off\. Schematic of ([^;]+); runs in ", re.MULTILINE)


class StatsError(Exception):
    pass


@dataclass
class Sample:
    number: int
    seed: int
    figures: dict
    reason: str = ""


def regularized_gamma(a, x):
    """Lower regularized incomplete gamma P(a, x)."""
    if x <= 0:
        return 0.0
    front = math.exp(-x + a * math.log(x) - math.lgamma(a))
    if x < a + 1:
        term = total = 1.0 / a
        for step in range(1, 10000):
            term *= x / (a + step)
            total += term
            if abs(term) < abs(total) * 1e-15:
                return front * total
        raise StatsError(f"gamma series did not converge at a={a}, x={x}")

    # continued fraction for Q, by the modified Lentz method
    tiny = 1e-300
    b = x + 1 - a
    c = 1 / tiny
    d = 1 / b
    h = d
    for step in range(1, 10000):
        an = -step * (step - a)
        b += 2
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        delta = d * c
        h *= delta
        if abs(delta - 1) < 1e-15:
            return 1 - front * h
    raise StatsError(f"gamma fraction did not converge at a={a}, x={x}")


def chi_square_quantile(probability, freedom):
    """x with P(chi-square of the given degrees of freedom <= x) = probability, by bisection."""
    if not 0 < probability < 1 or freedom < 1:
        raise StatsError(f"no quantile {probability} of {freedom} degrees of freedom")
    low, high = 0.0, freedom + 20 * math.sqrt(2 * freedom) + 20
    for _ in range(200):
        middle = (low + high) / 2
        if regularized_gamma(freedom / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def spread(values):
    """Mean, sigma (n - 1), least and greatest."""
    count = len(values)
    if count < 2:
        raise StatsError(f"{count} good samples, at least 2 are needed")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return mean, sigma, min(values), max(values)


def sigma_upper(sigma, count, confidence=0.95):
    """One-sided upper confidence bound of a normal sigma from count samples."""
    return sigma * math.sqrt((count - 1) / chi_square_quantile(1 - confidence, count - 1))


def read_sample(folder, number):
    deck = os.path.join(folder, "run.sp")
    if not os.path.isfile(deck):
        raise StatsError(f"{deck}: no such deck")
    with open(deck) as handle:
        seeds = SEED.findall(handle.read())
    if len(seeds) != 1:
        raise StatsError(f"{deck}: {len(seeds)} seed options, expected one")
    seed = int(seeds[0])

    post = os.path.join(folder, "post.log")
    if not os.path.isfile(post):
        return Sample(number, seed, {}, "no post.log, so the simulation failed (see run.log)")
    with open(post) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    found = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise StatsError(f"{post}: figure {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise StatsError(f"{post}: figure {match[1]} is not finite")
        found[match[1]] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        reason = re.sub(r"\S*/([^/\s]+\.dat)", r"\1", lines[0]) if lines else "empty post.log"
        return Sample(number, seed, {}, reason)
    return Sample(number, seed, {name: found[name] for name in FIGURES})


def read_samples(folder, corner):
    if not os.path.isdir(folder):
        raise StatsError(f"{folder}: no such run folder")
    samples = []
    for name in os.listdir(folder):
        match = SAMPLE_FOLDER.match(name)
        if match and match["corner"] == corner:
            samples.append(read_sample(os.path.join(folder, name), int(match["number"])))
    if not samples:
        raise StatsError(f"{folder}: no samples at {corner}")
    samples.sort(key=lambda sample: sample.number)
    # another --seed numbers its samples from a base of its own, so only gaps are faults
    numbers = [sample.number for sample in samples]
    if numbers != list(range(numbers[0], numbers[0] + len(samples))):
        raise StatsError(f"{folder}: samples {numbers[0]} to {numbers[-1]} have gaps")
    return samples


def read_printed(path):
    """Failed count, sample count (or None where none failed) and the row line of signoff's printed run."""
    if not os.path.isfile(path):
        raise StatsError(f"{path}: no such log")
    with open(path) as handle:
        text = handle.read()
    failed = FAILED.search(text)
    if failed:
        return int(failed[1]), int(failed[2]), _row(text, path)
    if PASSED.search(text):
        return 0, None, _row(text, path)
    raise StatsError(f"{path}: neither figures nor failed runs of the mismatch run")


def schematic_cells(path):
    """The cells that signoff simulated from their schematics, as it names them on its last line."""
    with open(path) as handle:
        found = SCHEMATIC.findall(handle.read())
    if len(found) != 1:
        raise StatsError(f"{path}: {len(found)} lines naming the schematic cells, expected one")
    return found[0].strip()


def _row(text, path):
    rows = ROW.findall(text)
    if len(rows) != 1:
        raise StatsError(f"{path}: {len(rows)} offset_sigma row lines, expected one")
    return rows[0]


def offsets(samples):
    """Offset of every sample that gave figures, in mV, in sample order."""
    return [sample.figures["offset_mv"] for sample in samples if sample.figures]


def statistics(samples):
    good = [sample for sample in samples if sample.figures]
    offsets_mv = offsets(samples)
    hysteresis = [sample.figures["upper01_mv"] - sample.figures["lower01_mv"] for sample in good]
    offset = spread(offsets_mv)
    return {
        "count": len(samples),
        "good": len(good),
        "failed": [sample for sample in samples if not sample.figures],
        "offset": offset,
        "offset_upper": sigma_upper(offset[1], len(good)),
        "hysteresis": spread(hysteresis),
    }


def read_status(path):
    if not os.path.isfile(path):
        raise StatsError(f"{path}: no such status file")
    values = {}
    with open(path) as handle:
        for line in handle:
            key, sign, value = line.strip().partition(" = ")
            if sign:
                values[key] = value
    missing = [key for key in ("command", "exit", "seconds", "commit", "date") if key not in values]
    if missing:
        raise StatsError(f"{path}: missing {', '.join(missing)}")
    return values


def page(stats, status, row, schematic):
    mean, sigma, low, high = stats["offset"]
    hyst_mean, hyst_sigma, hyst_low, hyst_high = stats["hysteresis"]
    lines = ["Offset over mismatch", "====================", ""]
    lines.append(
        "The offset of the comparator is the midpoint of its two trips at code 01 less VREF, "
        "taken from the slow ramp of the comp_offset bench at the typical corner with device mismatch. "
        "Each sample is one run with its own fixed seed. The code-01 hysteresis is the upper trip less "
        "the lower one over the same samples. The sigma is that of a sample (n - 1), and its upper "
        "bound is the one-sided 95% chi-square bound of a normal sigma. This page is generated by "
        "``python3 -m sweeps.mismatch`` from the run of ``make mismatch``, and is not edited by hand.")
    lines.append("")
    lines += [".. list-table::", "   :header-rows: 1", "",
              "   * - Figure", "     - Mean", "     - Sigma", "     - Sigma, 95% upper bound",
              "     - Least", "     - Greatest",
              "   * - Offset (mV)", f"     - {mean:+.3f}", f"     - {sigma:.3f}",
              f"     - {stats['offset_upper']:.3f}", f"     - {low:+.3f}", f"     - {high:+.3f}",
              "   * - Hysteresis, code 01 (mV)", f"     - {hyst_mean:.3f}", f"     - {hyst_sigma:.3f}",
              "     -", f"     - {hyst_low:.3f}", f"     - {hyst_high:.3f}", ""]

    failed = stats["failed"]
    lines.append(
        f"The run was ``{status['command']}`` at commit {status['commit']} on {status['date'][:10]}, "
        f"with {schematic} simulated from the schematic and every drawn cell of the bench from its "
        f"extracted layout, and took {status['seconds']} s. "
        + (f"Of its {stats['count']} samples, {stats['good']} gave figures and {len(failed)} failed."
           if failed else f"Each of its {stats['count']} samples gave figures."))
    lines.append("")
    if failed:
        lines += [".. list-table::", "   :header-rows: 1", "",
                  "   * - Sample", "     - Seed", "     - Failure"]
        for sample in failed:
            lines += [f"   * - {sample.number}", f"     - {sample.seed}", f"     - {sample.reason}"]
        lines.append("")
    lines.append(f"signoff printed the row as follows: ``{row}``")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m sweeps.mismatch LOG RUN_FOLDER CORNER OUTPUT", file=sys.stderr)
        return 2
    log, folder, corner, output = argv
    try:
        status = read_status(log + ".status")
        samples = read_samples(folder, corner)
        failed, count, row = read_printed(log)
        if count is not None and count != len(samples):
            raise StatsError(f"{log}: signoff ran {count} samples, {folder} holds {len(samples)}")
        stats = statistics(samples)
        if failed != len(stats["failed"]):
            raise StatsError(f"{log}: signoff counts {failed} failed samples, the folders show {len(stats['failed'])}")
        if status["exit"] == "0" and failed:
            raise StatsError(f"{log}: exit 0 with {failed} failed samples")
        text = page(stats, status, row, schematic_cells(log))
    except StatsError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
