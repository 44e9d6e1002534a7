"""Sweeps of the real-number model at each corner, a light-load transistor run at tt, and the page that records them."""

import concurrent.futures
import csv
import pathlib
import re
import subprocess
import sys

from meas import converter, wave
from model import bench

CORNERS = ("tt", "ss_cold", "ff_hot")
LOADS_MA = (0.1, 0.2, 0.3, 0.5, 0.7, 1.0)
CODES = ("00", "01", "10", "11")
SUPPLIES_V = (1.62, 1.68, 1.74, 1.80, 1.86, 1.92, 1.98)
LIGHT_LOAD_MA = 0.1
LIGHT_CORNER = "tt"
LOOP_CODE = 1
WORKERS = 3
# the sink appears twice in the testbench, as the load source and as the load current for the efficiency
FULL_SINK = "1m * tanh(v(vout) / 0.05)"


def corner_folder(base, corner):
    return pathlib.Path(base) / f"signoff_{corner}" / "spec" / "model" / corner


def corner_parameters(base, corner):
    path = corner_folder(base, corner) / "model_parameters.txt"
    if not path.is_file():
        raise wave.MeasureError(f"{path}: no such file, so the model bench has not run at {corner}")
    return bench.read_parameters(path)


def agreement(base, corner):
    """Figures that the model bench printed at the corner, from its command log."""
    path = corner_folder(base, corner) / "command.log"
    if not path.is_file():
        raise wave.MeasureError(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    if "vout_error_mv" not in figures:
        raise wave.MeasureError(f"{path}: no vout_error_mv, so the model bench did not finish")
    return figures


def model_point(program, folder, parameters):
    folder.mkdir(parents=True, exist_ok=True)
    data = bench.run_model(folder, program, parameters)
    figures, regulating = converter.measure_run(data)
    if not regulating:
        raise wave.MeasureError(f"{folder}: the model did not regulate")
    return figures


def sweeps(base, program):
    """Every model point, as rows of (sweep, corner, value, figures)."""
    jobs = []
    for corner in CORNERS:
        parameters = corner_parameters(base, corner)
        for load in LOADS_MA:
            jobs.append(("load", corner, load, {**parameters, "load_ma": load, "code": LOOP_CODE}))
        for code in CODES:
            jobs.append(("code", corner, code, {**parameters, "code": int(code, 2)}))
        for supply in SUPPLIES_V:
            jobs.append(("supply", corner, supply, {**parameters, "vin": supply, "code": LOOP_CODE}))
    runs = pathlib.Path(base) / "runs"
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(model_point, program, runs / f"{sweep}_{corner}_{value}", parameters)
                   for sweep, corner, value, parameters in jobs]
        return [(sweep, corner, value, future.result())
                for (sweep, corner, value, _), future in zip(jobs, futures)]


def light_load_transistors(base):
    """The converter testbench at tt with its sink scaled to 0.1 mA, on the model bench's models and cells."""
    source = corner_folder(base, LIGHT_CORNER)
    folder = pathlib.Path(base) / "light_tt"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(bench.SPICEINIT)
    bench.write_stdcells(folder / "stdcells.spice")
    includes = [f".include {source / 'header.spice'}", f".include {source / 'cells.spice'}",
                f".include {folder / 'stdcells.spice'}"]
    deck = bench.converter_deck(folder, includes)
    if deck.count(FULL_SINK) != 2:
        raise wave.MeasureError(f"the converter testbench no longer holds {FULL_SINK!r} twice")
    deck = deck.replace(FULL_SINK, FULL_SINK.replace("1m", f"{LIGHT_LOAD_MA}m", 1))
    bench.simulate(folder, "converter", deck)
    figures, regulating = converter.measure_run(wave.read(str(folder / "converter.dat")))
    if not regulating:
        raise wave.MeasureError(f"{folder}: the transistor converter did not regulate at {LIGHT_LOAD_MA} mA")
    return figures


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True, check=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule])


def by_corner(results, sweep, values, figure, digits, label="{}"):
    found = {(corner, value): figures for kind, corner, value, figures in results if kind == sweep}
    return [[label.format(value)] + [f"{found[(corner, value)][figure]:.{digits}f}" for corner in CORNERS]
            for value in values]


PARAMETER_ROWS = (
    ("upper01_mv", "Upper trip less VREF, code 01 (mV)", 2),
    ("lower01_mv", "Lower trip less VREF, code 01 (mV)", 2),
    ("delay_fall01_ns", "PUMP fall after the upper trip, rail rising 1.3 mV/ns (ns)", 2),
    ("delay_rise01_ns", "PUMP rise after the lower trip, rail falling 0.5 mV/ns (ns)", 2),
    ("r1_ohm", "S1 effective resistance (ohm)", 1),
    ("r2_ohm", "S2 effective resistance (ohm)", 1),
    ("r3_ohm", "S3 effective resistance (ohm)", 1),
    ("r4_ohm", "S4 effective resistance (ohm)", 1),
    ("cfly_pf", "Flying capacitance (pF)", 1),
    ("cb_pf", "Load on CB, bottom plate and switch junctions (pF)", 3),
    ("phase_delay_ns", "GCLK edge to the end of a phase (ns)", 2),
    ("dead_ns", "Dead time between phases (ns)", 2),
    ("iq_pump_ua", "Comparator, mirror and bias, PUMP high (uA)", 1),
    ("iq_idle_ua", "Comparator, mirror and bias, PUMP low (uA)", 1),
    ("qdrive_pc", "Charge a switching cycle, clock gate output, non-overlap and drivers (pC)", 2),
    ("qclock_pc", "Charge a clock cycle, clock path (pC)", 3),
)


def page(base, results, light_model, light_transistors):
    parameters = {corner: corner_parameters(base, corner) for corner in CORNERS}
    agreed = {corner: agreement(base, corner) for corner in CORNERS}
    corners = list(CORNERS)
    lines = [
        "Model records",
        "=============",
        "",
        "This page is generated by ``python3 -m model.records`` from ``make model-records`` at commit "
        f"{commit()}. Edit the script, not the page.",
        "",
        "The real-number model of the converter runs in Icarus with the sequencer's RTL. At each corner its "
        "parameters come from the block runs of the model testbench "
        "(``signoff sim signoff/leira.toml model --corner CORNER``), which simulate the comparator and "
        "hyst_mirror from their extracted layouts and every other block from its schematic. Every figure "
        "on this page comes from the model unless its table says transistors. Each model run is the converter "
        "testbench's stimulus, 6 us long, with EN rising at 0.1 us and VIN held at its value for 3 us and then "
        "ramped 40 mV toward mid-range. The block runs are made at the corner's own supply, so the sweep of VIN "
        "keeps those parameters.",
        "",
        "Agreement with the transistors",
        "------------------------------",
        "",
        "The model testbench compares the model with its own transistor converter run at 1 mA, code 01 and the "
        "corner's supply. The specification's limit on the difference of the mean rails is 10 mV.",
        "",
        table(["Figure"] + corners, [
            ["Mean rail, model (V)"] + [f"{agreed[c]['model_vout_mean_v']:.4f}" for c in corners],
            ["Mean rail, transistors (V)"] + [f"{agreed[c]['transistor_vout_mean_v']:.4f}" for c in corners],
            ["Difference of the mean rails (mV)"] + [f"{agreed[c]['vout_error_mv']:.2f}" for c in corners],
            ["Ripple, model (mV)"] + [f"{agreed[c]['model_ripple_mv']:.1f}" for c in corners],
            ["Ripple, transistors (mV)"] + [f"{agreed[c]['transistor_ripple_mv']:.1f}" for c in corners],
            ["Efficiency, model (%)"] + [f"{agreed[c]['model_efficiency_pct']:.1f}" for c in corners],
            ["Efficiency, transistors (%)"] + [f"{agreed[c]['transistor_efficiency_pct']:.1f}" for c in corners],
        ]),
        "",
        "Parameters",
        "----------",
        "",
        table(["Parameter"] + corners,
              [[label] + [f"{parameters[c][name]:.{digits}f}" for c in corners]
               for name, label, digits in PARAMETER_ROWS]),
        "",
        "Efficiency against load",
        "-----------------------",
        "",
        "Code 01 at the corner's supply. The comparator delays are those taken on the rail's slopes at 1 mA, "
        "so the light loads, where the rail falls more slowly, are the least certain.",
        "",
        table(["Load (mA)"] + [f"{c} (%)" for c in corners], by_corner(results, "load", LOADS_MA, "efficiency_pct", 1)),
        "",
        ".. image:: img/model_efficiency.png",
        "",
        "Ripple against the hysteresis code",
        "----------------------------------",
        "",
        "1 mA at the corner's supply.",
        "",
        table(["Code"] + [f"{c} (mV)" for c in corners], by_corner(results, "code", CODES, "ripple_mv", 1)),
        "",
        ".. image:: img/model_ripple.png",
        "",
        "Mean rail against VIN",
        "---------------------",
        "",
        "1 mA and code 01.",
        "",
        table(["VIN (V)"] + [f"{c} (V)" for c in corners], by_corner(results, "supply", SUPPLIES_V, "vout_mean_v", 4, "{:.2f}")),
        "",
        "Light load against the transistors",
        "----------------------------------",
        "",
        f"The converter testbench was run at {LIGHT_CORNER} with its sink scaled to {LIGHT_LOAD_MA} mA "
        "(the comparator and hyst_mirror extracted, every other block schematic), beside the model with the "
        "same load and the parameters of the same corner.",
        "",
        table(["Figure", "Model", "Transistors", "Model less transistors"], [
            ["Mean rail (mV)", f"{1e3 * light_model['vout_mean_v']:.1f}", f"{1e3 * light_transistors['vout_mean_v']:.1f}",
             f"{1e3 * (light_model['vout_mean_v'] - light_transistors['vout_mean_v']):+.1f}"],
            ["Ripple (mV)", f"{light_model['ripple_mv']:.1f}", f"{light_transistors['ripple_mv']:.1f}",
             f"{light_model['ripple_mv'] - light_transistors['ripple_mv']:+.1f}"],
            ["Efficiency (%)", f"{light_model['efficiency_pct']:.1f}", f"{light_transistors['efficiency_pct']:.1f}",
             f"{light_model['efficiency_pct'] - light_transistors['efficiency_pct']:+.1f}"],
        ]),
        "",
    ]
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        print(f"usage: {sys.argv[0]} BUILD_FOLDER RECORD.rst", file=sys.stderr)
        return 2
    base, record = pathlib.Path(sys.argv[1]).resolve(), pathlib.Path(sys.argv[2])
    try:
        program = base / "model.vvp"
        bench.compile_model(program)
        results = sweeps(base, program)
        light_model = next(figures for sweep, corner, value, figures in results
                           if sweep == "load" and corner == LIGHT_CORNER and value == LIGHT_LOAD_MA)
        light_transistors = light_load_transistors(base)
        for sweep, name, figures in (("load", "efficiency_load.csv", ("efficiency_pct", "vout_mean_v", "ripple_mv")),
                                     ("code", "ripple_code.csv", ("ripple_mv", "vout_mean_v", "efficiency_pct")),
                                     ("supply", "vout_supply.csv", ("vout_mean_v", "ripple_mv", "efficiency_pct"))):
            write_csv(base / name, ["corner", sweep, *figures],
                      [[corner, value, *[f"{found[figure]:.6g}" for figure in figures]]
                       for kind, corner, value, found in results if kind == sweep])
        write_csv(base / "light_load_tt.csv", ["source", "vout_mean_v", "ripple_mv", "efficiency_pct"],
                  [[source, *[f"{found[figure]:.6g}" for figure in ("vout_mean_v", "ripple_mv", "efficiency_pct")]]
                   for source, found in (("model", light_model), ("transistors", light_transistors))])
        record.write_text(page(base, results, light_model, light_transistors))
    except (wave.MeasureError, subprocess.CalledProcessError) as error:
        print(f"records failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
