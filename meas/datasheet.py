"""Figures for the datasheet: comparator delay against overdrive, and its input-referred noise."""

import cmath
import math
import os
import re
import subprocess

import numpy as np

from meas import comparator, wave

OVERDRIVES_MV = (2, 3, 5, 7, 10, 20, 30, 50)
OVERDRIVE_TOLERANCE_MV = 0.5
HOLD_S = 400e-9

# the rail falls at 1 mA into 2 nF between pump bursts
RAIL_SLOPE_V_PER_S = 1e-3 / 2e-9
LOWEST_HZ = 1e5


def overdrive_delays(w, upper, lower):
    """Delay of each step beyond the upper trip (PUMP falls) and the lower trip (PUMP rises), in seconds.

    upper and lower are the trips as INM levels. The overdrive of a step is the median of INM
    less its trip over HOLD_S after the crossing, and must match the next of OVERDRIVES_MV.
    """
    w.need("inm", "pump", "vin")
    time, inm, pump, vin = w.time, w["inm"], w["pump"], w["vin"]
    falls = comparator.pump_edges(time, pump, vin, "fall")
    rises = comparator.pump_edges(time, pump, vin, "rise")
    found = {}
    for edge, trip, sign, answers in (("fall", upper, 1, falls), ("rise", lower, -1, rises)):
        into = wave.crossings(time, inm, trip, "rise" if sign > 0 else "fall")
        back = wave.crossings(time, inm, trip, "fall" if sign > 0 else "rise")
        if len(into) != len(OVERDRIVES_MV):
            raise wave.MeasureError(
                f"{w.path}: INM crosses the {edge} trip {len(into)} times, expected {len(OVERDRIVES_MV)}")
        for moment, nominal in zip(into, OVERDRIVES_MV):
            later = back[back > moment]
            until = later[0] if len(later) else time[-1]
            span = (time >= moment) & (time <= min(until, moment + HOLD_S))
            reached = 1e3 * sign * (float(np.median(inm[span])) - trip)
            if abs(reached - nominal) > OVERDRIVE_TOLERANCE_MV:
                raise wave.MeasureError(
                    f"{w.path}: the {nominal} mV step on the {edge} edge reaches {reached:.2f} mV beyond its trip")
            answer = comparator.first_after(answers, moment, until)
            if answer is None:
                raise wave.MeasureError(f"{w.path}: PUMP never answers the {nominal} mV {edge} step")
            found[(edge, nominal)] = answer - moment
    return found


def overdrive():
    folder = wave.run_dir()
    ramp_path = os.path.join(folder, "overdrive_ramp.dat")
    found = comparator.trips(wave.read(ramp_path))
    if list(found) != ["01"]:
        raise wave.MeasureError(f"{ramp_path}: expected trips of code 01 alone, found {', '.join(found) or 'none'}")
    delays = overdrive_delays(wave.read(os.path.join(folder, "overdrive_step.dat")),
                              found["01"]["upper"], found["01"]["lower"])
    upper, lower = comparator.relative_mv(found["01"])
    wave.emit("upper01_mv", upper)
    wave.emit("lower01_mv", lower)
    for edge in ("fall", "rise"):
        for nominal in OVERDRIVES_MV:
            wave.emit(f"{edge}_{nominal}mv_ns", 1e9 * delays[(edge, nominal)])


def integrate_log(frequency, density_squared):
    """Integral of a density over frequency on a logarithmic grid, by the trapezoid rule in log f."""
    return float(np.trapezoid(density_squared * frequency, np.log(frequency)))


def noise_figures(frequency, output, referred, lowest=LOWEST_HZ):
    """Band, integrated input-referred noise and gain from the two spectra of a .noise run.

    The gain is output over input-referred density. The band runs from lowest to the first
    frequency above the gain's peak where the gain has fallen to the peak over the square root of 2.
    """
    frequency, output, referred = (np.asarray(one, dtype=float) for one in (frequency, output, referred))
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise wave.MeasureError("the noise spectrum needs at least three rising frequencies")
    if np.any(output <= 0) or np.any(referred <= 0):
        raise wave.MeasureError("a noise density is zero or negative")
    gain = output / referred
    peak = int(np.argmax(gain))
    below = np.flatnonzero(gain[peak:] < gain[peak] / math.sqrt(2))
    if not len(below):
        raise wave.MeasureError(f"the gain has not fallen 3 dB from its peak by {frequency[-1]:g} Hz")
    stop = peak + int(below[0])
    # the crossing, interpolated in log f
    share = (gain[stop - 1] - gain[peak] / math.sqrt(2)) / (gain[stop - 1] - gain[stop])
    top = math.exp(math.log(frequency[stop - 1]) + share * math.log(frequency[stop] / frequency[stop - 1]))
    if not frequency[0] <= lowest < top:
        raise wave.MeasureError(f"the spectrum from {frequency[0]:g} Hz does not hold a band from {lowest:g} to {top:g} Hz")
    grid = np.exp(np.linspace(math.log(lowest), math.log(top), 400))
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(referred)))
    rms = math.sqrt(integrate_log(grid, density ** 2))
    return {"noise_uv": 1e6 * rms, "jitter_ps": 1e12 * rms / RAIL_SLOPE_V_PER_S,
            "band_mhz": top / 1e6, "peak_gain": float(gain[peak]), "peak_mhz": float(frequency[peak]) / 1e6,
            "density_nv": 1e9 * float(np.interp(math.log(top / 10), np.log(frequency), referred))}


def pump_state(log, vin):
    """PUMP at the noise run's operating point, which must be the low state that precedes the lower trip."""
    if not os.path.isfile(log):
        raise wave.MeasureError(f"{log}: no such log")
    with open(log) as handle:
        found = re.findall(r"^pump_v = (\S+)\s*$", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise wave.MeasureError(f"{log}: {len(found)} lines giving pump_v, expected one")
    try:
        level = float(found[0])
    except ValueError:
        raise wave.MeasureError(f"{log}: pump_v is not a number: {found[0]!r}") from None
    if not level < 0.1 * vin:
        raise wave.MeasureError(f"{log}: PUMP is at {level:g} V at the operating point, not low")
    return level


def noise():
    folder = wave.run_dir()
    if "SIGNOFF_VDD" not in os.environ:
        raise wave.MeasureError("SIGNOFF_VDD is not set")
    pump_state(os.path.join(folder, "run.log"), float(os.environ["SIGNOFF_VDD"]))
    spectrum = wave.read(os.path.join(folder, "noise.dat"))
    spectrum.need("onoise_spectrum", "inoise_spectrum")
    figures = noise_figures(spectrum.time, spectrum["onoise_spectrum"], spectrum["inoise_spectrum"])
    for name, value in figures.items():
        wave.emit(name, value)


def subcircuit_span(lines, cell):
    """Index of the .subckt line of cell and of its .ends line."""
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise wave.MeasureError(f"the netlist holds {len(starts)} subcircuits {cell}, expected one")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[index], re.I):
            return starts[0], index
    raise wave.MeasureError(f"subcircuit {cell} has no .ends")


def open_loop(text, cell, chooses, rewire, source, load, voltage, current):
    """The netlist with one device of cell rewired, and injection sources between source and load.

    chooses(fields) picks the device, which must be the only one it picks and sit on one line,
    and rewire(fields) returns it with its load-side terminal moved to a new node. A series
    source from load to source carries the voltage test, and a shunt source into load the current test.
    """
    lines = text.splitlines()
    first, last = subcircuit_span(lines, cell)
    picked = [index for index in range(first + 1, last) if chooses([field.lower() for field in lines[index].split()])]
    if len(picked) != 1:
        raise wave.MeasureError(f"{len(picked)} devices of {cell} close the loop, expected one")
    index = picked[0]
    if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
        raise wave.MeasureError(f"the loop device of {cell} continues on a second line")
    lines[index] = " ".join(rewire(lines[index].split()))
    lines[last:last] = [f"vloop {load} {source} dc 0 ac {{{voltage}}}", f"iloop 0 {load} dc 0 ac {{{current}}}"]
    return "\n".join(lines) + "\n"


def _second_stage(fields):
    """The comparator's second-stage device: gate on n1, channel between n2 and VSS."""
    return len(fields) > 5 and fields[0].startswith("x") and fields[2] == "n1" and sorted(fields[1:4:2]) == ["n2", "vss"]


def _second_stage_gate(fields):
    return fields[:2] + ["loop_load"] + fields[3:]


def _gate_tie(fields):
    """The mirror's gate tie: a res_high_po between IBIAS and VBN."""
    return len(fields) > 4 and "res_high_po" in fields[4] and sorted(fields[1:3]) == ["ibias", "vbn"]


def _gate_tie_end(fields):
    return [("loop_source" if index in (1, 2) and field.lower() == "vbn" else field) for index, field in enumerate(fields)]


def opened_netlist(text):
    text = open_loop(text, "comparator", _second_stage, _second_stage_gate, "n1", "loop_load",
                     "vac_comparator", "iac_comparator")
    return open_loop(text, "hyst_mirror", _gate_tie, _gate_tie_end, "loop_source", "VBN",
                     "vac_mirror", "iac_mirror")


def loop_gain(forward, back, source_current):
    """Loop gain from voltage and current injection at one break, by Middlebrook's double injection.

    forward and back are the load-side and source-side voltages under the voltage test, and
    source_current the share of a unit test current that flows into the source side. Then
    1 / (1 + T) = 1 / (1 + Tv) + 1 / (1 + Ti).
    """
    voltage = -np.asarray(back) / np.asarray(forward)
    current = np.asarray(source_current) / (1 - np.asarray(source_current))
    return (voltage * current - 1) / (voltage + current + 2)


def margin(frequency, gain):
    """Low-frequency gain and peak (dB), unity-gain frequency (Hz) and phase margin (degrees) of a loop gain.

    A loop whose gain stays under unity has no crossing, and its frequency and margin are None.
    Otherwise the margin is taken at the last crossing down through unity.
    """
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise wave.MeasureError("the loop gain needs at least three rising frequencies")
    if not np.all(np.isfinite(gain)):
        raise wave.MeasureError("the loop gain is not finite")
    size = np.abs(gain)
    low_db, peak_db = 20 * math.log10(size[0]), 20 * math.log10(size.max())
    if size.max() < 1:
        return low_db, peak_db, None, None
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise wave.MeasureError(f"the loop gain starts at {phase[0]:.0f} degrees, so the loop is not negative feedback")
    down = np.flatnonzero((size[:-1] >= 1) & (size[1:] < 1))
    if not len(down):
        raise wave.MeasureError(f"the loop gain is still above unity at {frequency[-1]:g} Hz")
    stop = int(down[-1]) + 1
    share = math.log(size[stop - 1]) / math.log(size[stop - 1] / size[stop])
    crossing = math.exp(math.log(frequency[stop - 1]) + share * math.log(frequency[stop] / frequency[stop - 1]))
    at = phase[stop - 1] + share * (phase[stop] - phase[stop - 1])
    return low_db, peak_db, crossing, 180 + at


def _complex_columns(path, names):
    data = wave.read(path)
    data.need(*(f"{name}_{part}" for name in names for part in ("re", "im")))
    return data.time, [data[f"{name}_re"] + 1j * data[f"{name}_im"] for name in names]


def _injections(folder, stem):
    frequency, (forward, back) = _complex_columns(os.path.join(folder, f"{stem}_voltage.dat"), ("forward", "back"))
    other, (source,) = _complex_columns(os.path.join(folder, f"{stem}_current.dat"), ("source",))
    if len(other) != len(frequency) or np.any(np.abs(other - frequency) > 1e-6 * frequency):
        raise wave.MeasureError(f"{stem}: the two injections ran at different frequencies")
    return margin(frequency, loop_gain(forward, back, source))


def loop():
    folder = wave.run_dir()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ.get(name, "")):
            raise wave.MeasureError(f"{name} names no file")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, "benches", "comp_loop.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cells = opened_netlist(handle.read())
    with open(os.path.join(folder, "cells_opened.spice"), "w") as handle:
        handle.write(cells)
    with open(os.path.join(folder, "loop.sp"), "w") as handle:
        handle.write(f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include cells_opened.spice\n{body}")
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "loop.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*(error|fatal)\b|aborted", done.stdout + done.stderr, re.I | re.M):
        raise wave.MeasureError(f"ngspice failed on loop.sp, see {folder}/loop.log")

    levels = [float(value) for value in re.findall(r"^pump_v = (\S+)\s*$", done.stdout, re.M)]
    vin = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if len(levels) != 2 or not (levels[0] < 0.1 * vin and levels[1] > 0.9 * vin):
        raise wave.MeasureError(f"PUMP at the two operating points is {levels}, expected low then high")
    for stem, prefix in (("comparator_low", "clamp_low"), ("comparator_high", "clamp_high"), ("mirror", "mirror")):
        gain_db, peak_db, crossing, phase_margin = _injections(folder, stem)
        wave.emit(f"{prefix}_gain_db", gain_db)
        wave.emit(f"{prefix}_peak_db", peak_db)
        if crossing is not None:
            wave.emit(f"{prefix}_unity_mhz", crossing / 1e6)
            wave.emit(f"{prefix}_margin_deg", phase_margin)


if __name__ == "__main__":
    raise SystemExit(wave.main({"overdrive": overdrive, "noise": noise, "loop": loop}))
