"""Figures for the datasheet: comparator delay against overdrive, and its input-referred noise."""

import math
import os
import re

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


if __name__ == "__main__":
    raise SystemExit(wave.main({"overdrive": overdrive, "noise": noise}))
