#!/usr/bin/env python3
"""Write the electrical characteristics table of the datasheet from signoff's values.csv files."""

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
COLUMNS = ["row", "where", "value", "unit", "netlist"]
SOURCES = {"layout": "extracted", "schematic": "schematic", "configured": "configured netlist"}
SECTIONS = (("comp_", "Comparator"), ("converter", "Converter"), ("powerdown", "Converter"), ("seq_", "Sequencer"))
MODEL_LIMIT_CORNER = "ff_hot"


class TableError(Exception):
    pass


def read_specification(paths):
    """Rows and corners of the configuration, from the project's toml files."""
    rows, corners = {}, []
    for path in paths:
        if not path.is_file():
            raise TableError(f"{path}: no such configuration")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}") from None
        for row in data.get("spec", []):
            if row["name"] in rows:
                raise TableError(f"{path}: row {row['name']} is given twice")
            rows[row["name"]] = row
        corners += [corner["name"] for corner in data.get("corner", [])]
    if not corners:
        raise TableError("the configuration names no corners")
    return rows, corners


def read_values(path):
    """The rows of one values.csv, as dictionaries with a float value."""
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise TableError(f"{path}: header {header}, expected {COLUMNS}")
        found = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
            entry = dict(zip(COLUMNS, fields))
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise TableError(f"{path}:{number}: value {entry['value']!r} is not a number") from None
            if not math.isfinite(entry["value"]):
                raise TableError(f"{path}:{number}: value is not finite")
            if entry["netlist"] not in SOURCES:
                raise TableError(f"{path}:{number}: netlist {entry['netlist']!r} is none of {', '.join(SOURCES)}")
            found.append(entry)
    if not found:
        raise TableError(f"{path}: no values")
    return found


def split_where(where, corners):
    """Corner and the rest of a where field ('tt vdd=1.8', 'tt, sigma of 30 samples')."""
    match = re.fullmatch(r"(\w+)[ ,]*(.*)", where.strip())
    if not match or match[1] not in corners:
        raise TableError(f"where {where!r} names no corner of {', '.join(corners)}")
    return match[1], match[2].strip()


def condition_words(condition):
    words = []
    for part in condition.split():
        name, sign, value = part.partition("=")
        if not sign:
            return condition
        number = f"{float(value):g}" if re.fullmatch(r"[-+.\deE]+", value) else value
        words.append({"vdd": f"VIN {number} V", "temp": f"{number} C"}.get(name, f"{name} {number}"))
    return ", ".join(words)


def limit_words(row):
    parts = []
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = " and ".join(parts)
    if row.get("corners"):
        text += f", {', '.join(row['corners'])} only"
    if row.get("samples"):
        text += f", {row.get('statistic', 'every sample')} of {row['samples']} samples"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def limits(rows):
    """Limit words of the rows of one line, leaving out a row held at fewer corners to the same bounds."""
    kept = []
    for row in rows:
        bounds = (row.get("min"), row.get("max"), bool(row.get("stretch")))
        if row.get("corners") and any((one.get("min"), one.get("max"), bool(one.get("stretch"))) == bounds for one in kept):
            continue
        kept.append(row)
    return [limit_words(row) for row in kept]


def section_of(figure):
    for prefix, name in SECTIONS:
        if figure.startswith(prefix):
            return name
    return "Other"


def group(values, rows, corners):
    """One line for each figure and condition, with its rows, values by corner and sources."""
    lines = {}
    for entry in values:
        if entry["row"] not in rows:
            raise TableError(f"row {entry['row']} is in no configuration")
        row = rows[entry["row"]]
        if entry["unit"] != row.get("unit", ""):
            raise TableError(f"row {entry['row']} is given in {entry['unit']!r}, its limit in {row.get('unit', '')!r}")
        corner, condition = split_where(entry["where"], corners)
        key = (row["figure"], condition)
        line = lines.setdefault(key, {"figure": row["figure"], "condition": condition, "rows": [], "values": {}, "sources": set()})
        if row["name"] not in [one["name"] for one in line["rows"]]:
            line["rows"].append(row)
        earlier = line["values"].get(corner)
        if earlier is not None and not math.isclose(earlier, entry["value"], rel_tol=1e-9, abs_tol=1e-12):
            raise TableError(f"{row['figure']} at {entry['where']} is given as {earlier:g} and {entry['value']:g}")
        line["values"][corner] = entry["value"]
        line["sources"].add(SOURCES[entry["netlist"]])
    return list(lines.values())


def figure_text(value, corner):
    text = f"{value:.4g}"
    return f"{text} ({corner} †)" if corner == MODEL_LIMIT_CORNER else f"{text} ({corner})"


def table(lines, corners):
    order = {corner: index for index, corner in enumerate(corners)}
    text = []
    for section in dict.fromkeys(section_of(line["figure"]) for line in lines):
        text += [section, "-" * len(section), "", ".. list-table::", "   :header-rows: 1", "   :widths: 30 22 12 9 12 6 9", "",
                 "   * - Parameter", "     - Limit", "     - Min", "     - Typ (tt)", "     - Max", "     - Unit", "     - Source"]
        for line in (one for one in lines if section_of(one["figure"]) == section):
            rows = sorted(line["rows"], key=lambda row: (bool(row.get("stretch")), bool(row.get("corners"))))
            about = re.sub(r"\s*\((extracted|schematic|transistors)\)$", "", rows[0].get("about", rows[0]["name"]))
            if line["condition"]:
                about += f" ({condition_words(line['condition'])})"
            measured = sorted(line["values"].items(), key=lambda item: order[item[0]])
            low = min(measured, key=lambda item: item[1])
            high = max(measured, key=lambda item: item[1])
            typical = line["values"].get("tt")
            single = len(measured) == 1
            text += [f"   * - {about}",
                     f"     - {'; '.join(limits(rows))}",
                     f"     - {'' if single else figure_text(low[1], low[0])}",
                     f"     - {'' if typical is None else f'{typical:.4g}'}",
                     f"     - {figure_text(high[1], high[0]) if not single or typical is None else ''}",
                     f"     - {rows[0].get('unit', '')}",
                     f"     - {', '.join(sorted(line['sources']))}"]
        text.append("")
    return text


def shown(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def named(items):
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def page(lines, corners, run, sources, layouts):
    text = ["Electrical characteristics", "==========================", ""]
    text.append(
        "This page is generated by ``python3 doc/plots/characteristics.py`` (``make datasheet-characteristics``) "
        f"from the values that signoff wrote for {run}, in {', '.join(shown(path) for path in sources)}. "
        "It is not edited by hand. Min and Max give the corner that gave them. A row held at one corner alone "
        "gives its figure under Typ, or under Max where that corner is not tt.")
    text.append("")
    text.append(
        "signoff marks a figure as schematic whenever any block of its bench was simulated from its schematic. "
        f"In these runs {named(layouts) if layouts else 'no block'} came from the extracted layout "
        "(Magic, capacitance only) and every other block from its schematic with estimated wire loads.")
    text.append("")
    text.append("† ff_hot runs at 1.98 V, which lies 30 mV past the 0 to 1.95 V range for which the kit's device models are stated.")
    text.append("")
    return "\n".join(text + table(lines, corners)).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("values", nargs="+", type=pathlib.Path, help="spec/values.csv of signoff runs")
    parser.add_argument("--run", required=True, help="the run that wrote them, as the page names it")
    parser.add_argument("--config", type=pathlib.Path, nargs="+",
                        default=[ROOT / "signoff/leira.limits.toml", ROOT / "signoff/leira.toml"])
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc/characteristics.rst")
    args = parser.parse_args(argv)
    try:
        rows, corners = read_specification(args.config)
        layouts = []
        for path in args.config:
            layouts += [cell["name"] for cell in tomllib.loads(path.read_text()).get("cell", []) if cell.get("layout")]
        values = [entry for path in args.values for entry in read_values(path)]
        text = page(group(values, rows, corners), corners, args.run, args.values, layouts)
    except TableError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
