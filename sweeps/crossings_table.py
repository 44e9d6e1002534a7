"""The crossings page of the reference manual, from the printed runs of sweeps/crossings.sh."""

import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field

CROSSINGS = (
    ("ss_hot", "slow, hot", "ss", "1.62 V", "105 C", "high"),
    ("ff_cold", "fast, cold", "ff", "1.98 V", "-40 C", "low"),
    ("ff_hot_low_supply", "fast, hot, low supply", "ff", "1.62 V", "105 C", "low"),
    ("ss_cold_fast_passives", "slow transistors, fast passives", "ss", "1.62 V", "-40 C", "low"),
    ("ff_hot_slow_passives", "fast transistors, slow passives", "ff", "1.98 V", "105 C", "high"),
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PAIR = re.compile(rf"^(\w+)=({NUMBER})$")
RESULT = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<rest>.*)$")
ROW = re.compile(rf"^row (?P<name>\w+), (?P<verdict>met|missed)(?P<extra>[^:]*) on the (?P<netlist>[^:]+): "
                 rf"(?P<value>{NUMBER})(?: (?P<unit>\S+))? \((?P<limit>[^)]*)\) at (?P<where>.+)$")
UNMEASURED = re.compile(r"^row (?P<name>\w+), not measured: (?P<reason>.+)$")
CLOSING = re.compile(r"^Not a sign-off\. (?P<netlists>.+); runs in \S+$")
MORE = re.compile(r"^(?P<rest>.*) and (?P<count>\d+) more$")
OUT = re.compile(r"--out (?P<folder>\S+)")
OFFSET = re.compile(rf"\bvref_offset=(?P<value>{NUMBER})(?P<prefix>[munp]?)\b")

# READY drops after eight sequencer clock periods of unbroken PUMP
DROP_PERIODS = 8
PERIOD_NS = 20.0
PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class TableError(Exception):
    pass


@dataclass
class Row:
    name: str
    verdict: str
    netlist: str
    value: str
    unit: str
    limit: str
    where: str


@dataclass
class Run:
    path: str
    command: str
    exit: int
    seconds: int
    commit: str
    date: str
    results: dict = field(default_factory=dict)
    voids: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    unmeasured: list = field(default_factory=list)
    netlists: str = ""


def read_status(path):
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such status file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            key, sign, value = line.partition(" = ")
            if not sign:
                raise TableError(f"{path}:{number}: not a 'key = value' line: {line.strip()!r}")
            values[key.strip()] = value.strip()
    missing = [key for key in ("command", "exit", "seconds", "commit", "date") if key not in values]
    if missing:
        raise TableError(f"{path}: missing {', '.join(missing)}")
    try:
        return values["command"], int(values["exit"]), int(values["seconds"]), values["commit"], values["date"]
    except ValueError:
        raise TableError(f"{path}: exit and seconds must be whole numbers") from None


def figures(rest):
    """Figures of a result line as a dict of printed strings, or None where the line is a message."""
    parts = rest.split(", ")
    pairs = [PAIR.match(part) for part in parts]
    if all(pairs):
        return {pair.group(1): pair.group(2) for pair in pairs}
    if not any(pairs):
        return None
    raise TableError(f"result line mixes figures and text: {rest!r}")


def posted_figures(command, bench, place, shown, more):
    """Every figure of a run whose printed line signoff cut short, from the post log in its --out folder.

    The figures shown must be in the log with the same values, and the log must hold exactly the
    number that signoff said it left out.
    """
    if shown is None:
        raise TableError("a cut-short line with no figures")
    out = OUT.search(command)
    if not out:
        raise TableError(f"the line was cut short and the command {command!r} has no --out folder")
    folder = os.path.join(out["folder"], "spec", bench, re.sub(r"[ =]", "_", place))
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        raise TableError(f"the line was cut short and {path} does not exist")
    posted = {}
    with open(path) as handle:
        for line in handle:
            name, sign, value = line.strip().partition(" = ")
            if sign and PAIR.match(f"{name}={value}"):
                posted[name] = f"{float(value):.5g}"
    for name, value in shown.items():
        # signoff prints five significant digits
        if name not in posted or not math.isclose(float(posted[name]), float(value), rel_tol=1e-4, abs_tol=1e-9):
            raise TableError(f"{path}: {name}={value} of the printed line is not in the post log")
    if len(posted) != len(shown) + more:
        raise TableError(f"{path}: {len(posted)} figures, the printed line shows {len(shown)} and {more} more")
    return posted


def read_run(path, bench, stretch=()):
    """One printed run: its figures and void messages by place, its rows and netlists."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such log")
    command, status, seconds, commit, date = read_status(path + ".status")
    run = Run(path, command, status, seconds, commit, date)
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]

    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        if line.startswith("row "):
            match = ROW.match(line)
            # a row of a void run is not measured, and the void result line gives the reason
            unmeasured = UNMEASURED.match(line)
            if not match and unmeasured:
                run.unmeasured.append(unmeasured["name"])
                continue
            if not match:
                raise TableError(f"{where}: unread row line {line!r}")
            run.rows.append(Row(match["name"], match["verdict"], match["netlist"], match["value"],
                                match["unit"] or "", match["limit"], match["where"]))
            continue
        if line.startswith("Not a sign-off."):
            match = CLOSING.match(line)
            if not match:
                raise TableError(f"{where}: unread closing line {line!r}")
            run.netlists = match["netlists"]
            continue
        match = RESULT.match(line)
        if not match or match["bench"] != bench:
            raise TableError(f"{where}: unread line {line!r}")
        rest = match["rest"]
        more = MORE.match(rest)
        try:
            found = figures(more["rest"] if more else rest)
            if more:
                found = posted_figures(command, bench, match["where"], found, int(more["count"]))
        except TableError as error:
            raise TableError(f"{where}: {error}") from None
        if found is None:
            run.voids[match["where"]] = match["rest"]
        else:
            run.results[match["where"]] = found

    if not run.netlists:
        raise TableError(f"{path}: no closing line, so the run did not finish")
    if not run.results and not run.voids:
        raise TableError(f"{path}: no result line")
    if run.unmeasured and not run.voids:
        raise TableError(f"{path}: rows not measured ({', '.join(run.unmeasured)}) with no void run")
    # a missed stretch row gates nothing, so signoff still exits 0
    missed = [row for row in run.rows if row.verdict == "missed" and row.name not in stretch]
    if run.exit == 0 and (missed or run.voids):
        raise TableError(f"{path}: exit 0 with a missed row or a void run")
    if run.exit != 0 and not (missed or run.voids):
        raise TableError(f"{path}: exit {run.exit} with neither a missed row nor a void run")
    return run


def primary(run):
    """The place of the crossing itself, the one whose words every other place of the run holds too."""
    places = sorted(set(run.results) | set(run.voids), key=lambda place: len(place.split()))
    first = places[0]
    for place in places[1:]:
        if not set(first.split()) <= set(place.split()):
            raise TableError(f"{run.path}: places {first!r} and {place!r} differ")
    return first


def variant(place, first):
    return " ".join(word for word in place.split() if word not in first.split())


def config_specs(path, root):
    """Rows of a configuration and its includes, by name."""
    specs = {}
    benches = []
    pending = [path]
    seen = set()
    while pending:
        current = pending.pop()
        if current in seen:
            continue
        seen.add(current)
        full = os.path.join(root, current)
        if not os.path.isfile(full):
            raise TableError(f"{full}: no such configuration")
        with open(full, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise TableError(f"{full}: {error}") from None
        include = data.get("include", [])
        pending.extend([include] if isinstance(include, str) else include)
        for spec in data.get("spec", []):
            specs[spec["name"]] = spec
        benches.extend(bench["name"] for bench in data.get("bench", []))
    return specs, benches


def spec_words(spec):
    """How the configuration holds a row, beyond its limit: its corners, its supply, stretch."""
    words = []
    if "corners" in spec:
        words.append(f"{', '.join(spec['corners'])} only")
    for key, value in spec.get("at", {}).items():
        words.append(f"at {key}={value}")
    if spec.get("stretch"):
        words.append("stretch")
    if "samples" in spec:
        words.append(f"{spec['samples']} samples, {spec.get('statistic', 'every sample')}")
    return words


def limit_text(spec):
    unit = f" {spec['unit']}" if "unit" in spec else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']}{unit}"
    if "min" in spec:
        return f"at least {spec['min']}{unit}"
    return f"at most {spec['max']}{unit}"


def bench_table(bench, runs, specs):
    """Lines of one list-table, with the notes on void runs below it."""
    keys = []
    cells = {}
    judged = {}
    for key, run in runs.items():
        first = primary(run)
        for place, found in run.results.items():
            for figure, value in found.items():
                label = (figure, variant(place, first))
                if label not in keys:
                    keys.append(label)
                cells[(label, key)] = value
        for row in run.rows:
            spec = specs.get(row.name)
            if spec is None:
                raise TableError(f"{run.path}: row {row.name} is in no configuration")
            owner, _, figure = spec["figure"].partition(".")
            if owner != bench:
                raise TableError(f"{run.path}: row {row.name} judges {spec['figure']}, not a figure of {bench}")
            label = (figure, variant(row.where, first))
            if (label, key) not in cells:
                raise TableError(f"{run.path}: row {row.name} judged with no figure {figure} printed")
            judged.setdefault(label, {}).setdefault(key, []).append(row)
        for place in run.voids:
            label = ("run", variant(place, first))
            if label not in keys:
                keys.append(label)
            cells[(label, key)] = "void"

    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Rows and limits"]
    lines += [f"     - {heading}" for _, heading, *_ in CROSSINGS]
    for label in keys:
        figure, extra = label
        lines.append(f"   * - {figure}" + (f" ({extra})" if extra else ""))
        names = [name for name in specs
                 if any(row.name == name for rows in judged.get(label, {}).values() for row in rows)]
        if names:
            parts = [f"{name}: {', '.join([limit_text(specs[name])] + spec_words(specs[name]))}" for name in names]
            lines.append("     - " + parts[0])
            lines += [f"\n       {part}" for part in parts[1:]]
        else:
            lines.append("     -")
        for key, *_ in CROSSINGS:
            value = cells.get((label, key))
            rows = judged.get(label, {}).get(key, [])
            missed = [row.name for row in rows if row.verdict == "missed"]
            if value is None:
                value = ""
            elif missed:
                value = f"**{value}** (missed {', '.join(missed)})" if len(names) > 1 else f"**{value}** (missed)"
            elif names and not rows:
                value = f"({value})"
            elif len({row.name for row in rows}) < len(names):
                value = f"{value} ({', '.join(row.name for row in rows)} only)"
            lines.append(f"     - {value}".rstrip())

    lines += ["   * - run time (s)", "     -"]
    lines += [f"     - {runs[key].seconds}" for key, *_ in CROSSINGS]

    notes = []
    for key, heading, *_ in CROSSINGS:
        for place, message in runs[key].voids.items():
            notes.append(f"At the {heading} crossing ({place}) the run was void: {message}")
    if notes:
        lines.append("")
        lines += [f"{note}\n" for note in notes]
    return lines


def burst_section(path, stretch=()):
    """Lines of the section on READY's drop margin, from the logged converter run at code 11."""
    run = read_run(path, "converter", stretch)
    first = primary(run)
    if first not in run.results:
        raise TableError(f"{path}: the run at {first} was void")
    found = run.results[first]
    missing = [name for name in ("pump_high_max_ns", "pulses_max", "ready_ok") if name not in found]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)} at {first}")
    offset = OFFSET.search(run.command)
    if not offset:
        raise TableError(f"{path}: the command {run.command!r} sets no vref_offset")
    offset_mv = 1e3 * float(offset["value"]) * PREFIX[offset["prefix"]]

    high = float(found["pump_high_max_ns"])
    limit = DROP_PERIODS * PERIOD_NS
    margin = limit - high
    held = "stayed high" if float(found["ready_ok"]) == 1 else "did not stay high"
    title = "READY's drop margin"
    return [
        title, "-" * len(title), "",
        f"READY drops after {DROP_PERIODS} sequencer clock periods ({limit:g} ns) of unbroken PUMP, so a "
        "regulation burst must end well before that. The longest bursts come at code 11 with a slow, hot "
        "comparator and the lowest supply, and a comparator offset that raises the trips makes them longer, "
        f"because it leaves less headroom for each cycle. The run below is the converter bench at the slow, hot "
        f"crossing (ss, 1.62 V, 105 C) at code 11, with VREF raised by {offset_mv:.2f} mV to stand in for "
        "an input offset of +3 sigma.",
        "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Figure", "     - Value",
        "   * - longest PUMP high in regulation", f"     - {high:.1f} ns ({high / PERIOD_NS:.2f} periods)",
        "   * - most clock pulses in one burst", f"     - {int(float(found['pulses_max']))}",
        "   * - margin to READY's drop", f"     - {margin:.1f} ns ({margin / PERIOD_NS:.2f} periods)",
        "   * - READY after it first rose", f"     - {held}",
        "",
        f"Command: ``{run.command}``, at commit {run.commit} on {run.date[:10]}, {run.seconds} s. "
        f"{run.netlists}.",
        "",
    ]


def with_burst(text, path, stretch=()):
    """The page text with its section on READY's drop margin written anew from the run at path."""
    section = burst_section(path, stretch)
    kept = text.split(f"\n{section[0]}\n{section[1]}\n")[0].rstrip("\n")
    if not kept.startswith("Corner crossings"):
        raise TableError("the page to update is not a crossings page")
    return kept + "\n\n" + "\n".join(section).rstrip("\n") + "\n"


def page(folder, config, root, chosen=None, burst=None):
    specs, benches = config_specs(config, root)
    left_out = []
    if chosen is not None:
        unknown = [bench for bench in chosen if bench not in benches]
        if unknown or not chosen:
            raise TableError(f"benches {', '.join(unknown) or '(none)'} are not in {config}")
        left_out = [bench for bench in benches if bench not in chosen]
        benches = list(chosen)
    stretch = {name for name, spec in specs.items() if spec.get("stretch")}
    runs = {bench: {key: read_run(os.path.join(folder, f"{bench}.{key}.log"), bench, stretch)
                    for key, *_ in CROSSINGS}
            for bench in benches}

    commits = sorted({run.commit for bench in runs.values() for run in bench.values()})
    dates = sorted({run.date for bench in runs.values() for run in bench.values()})
    netlist_words = sorted({row.netlist for bench in runs.values() for run in bench.values() for row in run.rows})

    lines = ["Corner crossings", "================", ""]
    lines.append(
        "The sign-off corners pair slow transistors with cold, low supply and high passives, and fast "
        "transistors with hot, high supply and low passives. Each bench of the sign-off configuration "
        "also runs once at the crossings of process, supply, temperature and passives below, outside CI. "
        "This page is generated by ``python3 -m sweeps.crossings_table`` from the printed output of "
        "``make crossings``, and is not edited by hand. ``make burst-margin`` rewrites its last section alone.")
    lines.append("")
    lines += [".. list-table::", "   :header-rows: 1", "",
              "   * - Crossing", "     - Process", "     - VIN", "     - Temperature", "     - Passives",
              "     - Command (BENCH is the bench)"]
    first_bench = benches[0]
    for key, heading, process, vin, temp, passives in CROSSINGS:
        command = runs[first_bench][key].command.replace(first_bench, "BENCH")
        lines += [f"   * - {heading}", f"     - {process}", f"     - {vin}", f"     - {temp}",
                  f"     - {passives}", f"     - ``{command}``"]
    lines.append("")
    if left_out:
        lines.append(f"The benches {', '.join(left_out)} of the configuration were not run at the crossings.")
        lines.append("")
    lines.append(
        f"The runs were made at commit {', '.join(commits)} on {dates[0][:10]}"
        + (f" to {dates[-1][:10]}" if dates[-1][:10] != dates[0][:10] else "")
        + f". signoff prints each row as judged on the {' and the '.join(netlist_words) or 'schematic'} "
        "wherever a bench holds a cell without a layout. The line under each bench's heading names the "
        "cells that were simulated from the schematic, and every other cell of that bench was "
        "simulated from its extracted layout. "
        "Each figure is judged by the rows named beside it, and a figure in bold misses one. signoff judges "
        "a row at every crossing, including rows that the configuration holds at fewer corners (marked "
        "with the corners it names). A figure in parentheses was printed but not judged at that crossing, "
        "because its row is held at another supply (the converter's second run, at 1.8 V). Where a "
        "crossing sets the supply itself, such rows are judged at the crossing's own supply, and where "
        "only some of the rows named judge a figure, the cell names them. A row held "
        "over mismatch samples is judged only by a run with samples, so it is not judged here.")
    lines.append("")

    for bench in benches:
        lines += [bench, "-" * len(bench), ""]
        netlists = sorted({run.netlists for run in runs[bench].values()})
        lines.append(f"{' / '.join(netlists)}.")
        lines.append("")
        lines += bench_table(bench, runs[bench], specs)
        lines.append("")
    if burst is not None:
        lines += burst_section(burst, stretch)
    return "\n".join(lines).rstrip("\n") + "\n"


def write_page(output, make_text):
    """Writes the text that make_text gives to output, or says why there is none and returns 1."""
    try:
        text = make_text()
    except TableError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write(text)
    return 0


def updated_page(output, log, config):
    specs, _ = config_specs(config, os.getcwd())
    stretch = {name for name, spec in specs.items() if spec.get("stretch")}
    if not os.path.isfile(output):
        raise TableError(f"{output}: no such page")
    with open(output) as handle:
        return with_burst(handle.read(), log, stretch)


def update(argv):
    """Rewrites only the section on READY's drop margin of an existing page."""
    if len(argv) not in (2, 3):
        print("usage: python3 -m sweeps.crossings_table --update-burst PAGE LOG [CONFIG]", file=sys.stderr)
        return 2
    output, log = argv[:2]
    config = argv[2] if len(argv) == 3 else "signoff/leira.toml"
    return write_page(output, lambda: updated_page(output, log, config))


def main(argv):
    if argv[:1] == ["--update-burst"]:
        return update(argv[1:])
    chosen = None
    burst = None
    while len(argv) >= 2 and argv[-2] in ("--benches", "--burst"):
        if argv[-2] == "--benches":
            chosen = [bench for bench in argv[-1].split(",") if bench]
        else:
            burst = argv[-1]
        argv = argv[:-2]
    if len(argv) not in (2, 3):
        print("usage: python3 -m sweeps.crossings_table FOLDER OUTPUT [CONFIG] [--benches A,B] [--burst LOG]",
              file=sys.stderr)
        return 2
    folder, output = argv[:2]
    config = argv[2] if len(argv) == 3 else "sweeps/crossings.toml"
    return write_page(output, lambda: page(folder, config, os.getcwd(), chosen, burst))


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
