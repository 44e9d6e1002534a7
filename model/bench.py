"""Model bench: block runs at the corner set the real-number model, which is compared with a converter run."""

import os
import pathlib
import re
import subprocess
import sys

from meas import comparator, converter, model, wave

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
SOURCES = ("model/leira.sv", "model/testbench.sv", "rtl/sequencer.sv")
SEQUENCER_VVP = ROOT / "build" / "rtl" / "sequencer.vvp"
STDCELL_FILE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"

# loop ramps of the rail through the trips at 1 mA, in mV/ns
RISE_RATE = 1.3
FALL_RATE = 0.5
SWING_V = 0.02
HOLD_S = 400e-9
EDGE_S = 1e-9

# spans of the stage run, in s
PUMPING = (400e-9, 1590e-9)
IDLE = (1700e-9, 2000e-9)

# spans of the passives run, in s
FLY_STEP = (5e-9, 35e-9)
CB_STEP = (5e-9, 35e-9)

STAGE_NETS = {"gclk", "clkg", "clks", "ph1", "ph2", "g1", "g2", "g3", "g4", "ct", "cb"}
PASSIVE_NETS = {"cb"}


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise wave.MeasureError(f"not set: {', '.join(missing)}")
    return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))


def top_capacitors(nets):
    """Capacitor lines of the top netlist whose nets are all in nets (VSS becomes the ground)."""
    lines = []
    for line in (ROOT / "cells" / "leira.spice").read_text().splitlines():
        fields = line.split()
        if len(fields) != 4 or not fields[0].lower().startswith("c"):
            continue
        ends = [field.lower() for field in fields[1:3]]
        if all(end in nets or end == "vss" for end in ends) and any(end in nets for end in ends):
            ends = ["0" if end == "vss" else end for end in ends]
            lines.append(" ".join([fields[0], *ends, fields[3]]))
    if not lines:
        raise wave.MeasureError(f"no capacitors on {', '.join(sorted(nets))} in cells/leira.spice")
    return "\n".join(lines)


def stdcells():
    """Kit cells named by the top netlist, the converter bench and the model's decks."""
    sources = [ROOT / "cells" / "leira.spice", ROOT / "benches" / "converter.sp", *sorted(DECKS.glob("*.sp"))]
    found = set()
    for source in sources:
        found.update(re.findall(r"\bsky130_fd_sc_hd__(\w+)", source.read_text()))
    if not found:
        raise wave.MeasureError("no kit cells named in the top netlist or the decks")
    return sorted(found)


def write_stdcells(path):
    library = pathlib.Path(os.environ.get("PDK_ROOT", "")) / STDCELL_FILE
    if not library.is_file():
        raise wave.MeasureError(f"{library}: no such file")
    text = library.read_text()
    blocks = []
    for cell in stdcells():
        found = re.search(rf"^\.subckt sky130_fd_sc_hd__{cell} .*?^\.ends", text, re.M | re.S | re.I)
        if not found:
            raise wave.MeasureError(f"{library}: no subcircuit sky130_fd_sc_hd__{cell}")
        blocks.append(found.group(0))
    path.write_text("\n".join(blocks) + "\n")


def fill(name, tokens):
    text = (DECKS / name).read_text()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise wave.MeasureError(f"{name}: unfilled {', '.join(sorted(set(left)))}")
    return text


def start(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return name, process, log


def finish(folder, running):
    name, process, log = running
    code = process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    if code != 0:
        raise wave.MeasureError(f"ngspice {name}.sp exited with {code}, see {name}.log")
    bad = re.search(r"^\s*(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*)$", text, re.M | re.I)
    if bad:
        raise wave.MeasureError(f"ngspice {name}.sp: {bad.group(0).strip()}")


def simulate(folder, name, text):
    finish(folder, start(folder, name, text))


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def delay_stimulus(found, vdd):
    """PWL points of INM and the two code inputs for the loop-ramp run, one segment a code."""
    inm, hyst0, hyst1 = [], [], []
    time = 0.0
    for index, code in enumerate(comparator.CODES):
        upper, lower = found[code]["upper"], found[code]["lower"]
        bottom, top = lower - SWING_V, upper + SWING_V
        bit0, bit1 = (vdd if index & 1 else 0.0), (vdd if index & 2 else 0.0)
        for points, level in ((hyst0, bit0), (hyst1, bit1)):
            points += [(time, points[-1][1] if points else level), (time + EDGE_S, level)]
        inm += ([] if inm else [(time, bottom)]) + [(time + EDGE_S, bottom)]
        time += HOLD_S
        inm.append((time, bottom))
        time += (top - bottom) / (RISE_RATE * 1e6)
        inm.append((time, top))
        time += HOLD_S
        inm.append((time, top))
        time += (top - bottom) / (FALL_RATE * 1e6)
        inm.append((time, bottom))
        time += HOLD_S
        inm.append((time, bottom))
    return {"INM": pwl(inm), "HYST0": pwl(hyst0), "HYST1": pwl(hyst1), "STOP": f"{time:.6g}",
            "RISE_RATE": RISE_RATE, "FALL_RATE": FALL_RATE}


def converter_deck(folder, includes):
    """The converter bench's own deck, with the corner's models and cells and the sequencer from the build."""
    if not SEQUENCER_VVP.is_file():
        raise wave.MeasureError(f"{SEQUENCER_VVP}: no such file, so make rtl has not run")
    cosim = (ROOT / "cells" / "sequencer_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "sequencer_cosim.spice").write_text(cosim)
    lines = (ROOT / "benches" / "converter.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.strip() == ".include cells/leira.spice":
            line = f".include {ROOT / 'cells' / 'leira.spice'}"
        elif line.strip() == ".include cells/sequencer_cosim.spice":
            line = f".include {folder / 'sequencer_cosim.spice'}"
        body.append(line)
    return "\n".join([lines[0], "", *includes, *body]) + "\n"


def compile_model(target):
    build = subprocess.run(["iverilog", "-g2012", "-s", "leira_model_bench", "-o", str(target),
                            *[str(ROOT / source) for source in SOURCES]], capture_output=True, text=True)
    if build.returncode != 0:
        raise wave.MeasureError(f"iverilog failed:\n{build.stdout}{build.stderr}")


def run_model(folder, program, parameters):
    """Run the compiled model in folder with parameters as plusargs, and read what it wrote."""
    plusargs = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    run = subprocess.run(["vvp", "-n", str(pathlib.Path(program).resolve()), "+out=model.dat", *plusargs],
                         cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise wave.MeasureError(f"vvp exited with {run.returncode}, see {folder / 'model.log'}")
    return wave.read(str(folder / "model.dat"))


def read_parameters(path):
    if not pathlib.Path(path).is_file():
        raise wave.MeasureError(f"{path}: no such file")
    parameters = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        name, equals, value = line.partition(" = ")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise wave.MeasureError(f"{path}:{number}: not a parameter line: {line!r}") from None
        if not equals:
            raise wave.MeasureError(f"{path}:{number}: not a parameter line: {line!r}")
    if not parameters:
        raise wave.MeasureError(f"{path}: no parameters")
    return parameters


def regulation(data, who):
    figures, regulating = converter.measure_run(data)
    if not regulating:
        raise wave.MeasureError(f"the {who} did not regulate, so its mean rail can't be taken")
    for name in ("vout_mean_v", "ripple_mv", "efficiency_pct"):
        if name not in figures:
            raise wave.MeasureError(f"the {who} gives no {name}")
    return figures


def block_parameters(folder, includes, vdd):
    """Every parameter of the model, from the block runs, in the model's units."""
    parameters = {}

    simulate(folder, "comparator_trips", fill("comparator_trips.sp", includes))
    trips_wave = wave.read(str(folder / "trips.dat"))
    found = comparator.trips(trips_wave)
    for code, (upper, lower) in model.trips_mv(found).items():
        parameters[f"upper{code}_mv"] = upper
        parameters[f"lower{code}_mv"] = lower
    high, low = model.quiescent(trips_wave)
    parameters["iq_pump_ua"] = 1e6 * high
    parameters["iq_idle_ua"] = 1e6 * low

    simulate(folder, "comparator_delay", fill("comparator_delay.sp", {**includes, **delay_stimulus(found, vdd)}))
    for code, (rise, fall) in model.loop_delays(wave.read(str(folder / "delay.dat")), found).items():
        parameters[f"delay_rise{code}_ns"] = 1e9 * rise
        parameters[f"delay_fall{code}_ns"] = 1e9 * fall

    simulate(folder, "stage", fill("stage.sp", {**includes, "WIRES": top_capacitors(STAGE_NETS)}))
    stage = wave.read(str(folder / "stage.dat"))
    for name, value in model.switch_figures(stage, *PUMPING).items():
        parameters[f"{name}_ohm"] = value
    delay, dead = model.phase_timing(stage, *PUMPING)
    parameters["phase_delay_ns"] = 1e9 * delay
    parameters["dead_ns"] = 1e9 * dead
    drive, clock = model.drive_charges(stage, PUMPING, IDLE)
    parameters["qdrive_pc"] = 1e12 * drive
    parameters["qclock_pc"] = 1e12 * clock

    simulate(folder, "passives", fill("passives.sp", {**includes, "WIRES": top_capacitors(PASSIVE_NETS)}))
    passives = wave.read(str(folder / "passives.dat"))
    passives.need("top", "cb", "ifly", "icb")
    parameters["cfly_pf"] = 1e12 * model.capacitance(passives.time, passives["ifly"], passives["top"], *FLY_STEP)
    parameters["cb_pf"] = 1e12 * model.capacitance(passives.time, passives["icb"], passives["cb"], *CB_STEP)
    return parameters


def setup():
    folder, header, netlist, vdd = environment()
    (folder / ".spiceinit").write_text(SPICEINIT)
    write_stdcells(folder / "stdcells.spice")
    includes = {"HEADER": header, "NETLIST": netlist, "STDCELLS": folder / "stdcells.spice"}
    return folder, header, netlist, vdd, includes


def model_from_blocks(folder, includes, vdd):
    """The block runs, the parameter file and the model's run, as (parameters, model figures)."""
    parameters = block_parameters(folder, includes, vdd)
    # the supply goes to the model with the extracted parameters, and to the file for the records
    with open(folder / "model_parameters.txt", "w") as handle:
        for name, value in {"vin": vdd, **parameters}.items():
            handle.write(f"{name} = {value:.9g}\n")

    compile_model(folder / "model.vvp")
    model_data = run_model(folder, folder / "model.vvp", {"vin": vdd, **parameters})
    return parameters, regulation(model_data, "model")


def main():
    folder, header, netlist, vdd, includes = setup()

    transistors = start(folder, "converter", converter_deck(
        folder, [f".include {header}", f".include {netlist}", f".include {folder / 'stdcells.spice'}"]))
    try:
        parameters, model_figures = model_from_blocks(folder, includes, vdd)
    except BaseException:
        transistors[1].kill()
        raise
    finish(folder, transistors)
    transistor_figures = regulation(wave.read(str(folder / "converter.dat")), "transistor converter")

    wave.emit("vout_error_mv", model.error_mv(model_figures["vout_mean_v"], transistor_figures["vout_mean_v"]))
    for name in ("vout_mean_v", "ripple_mv", "efficiency_pct", "vout_min_v", "wake_us", "pulses_max"):
        wave.emit(f"model_{name}", model_figures[name])
        wave.emit(f"transistor_{name}", transistor_figures[name])
    for name, value in parameters.items():
        wave.emit(name, value)


def blocks():
    """The model from its block runs alone, without the transistor converter to compare with."""
    folder, _, _, vdd, includes = setup()
    parameters, model_figures = model_from_blocks(folder, includes, vdd)
    for name in ("vout_mean_v", "ripple_mv", "efficiency_pct", "vout_min_v", "wake_us", "pulses_max"):
        wave.emit(f"model_{name}", model_figures[name])
    for name, value in parameters.items():
        wave.emit(name, value)


if __name__ == "__main__":
    sys.exit(wave.main({"run": main, "blocks": blocks}))
