"""Figures of the comparator benches, from the data files that their decks write."""

import os

import numpy as np

from meas import wave

CODES = ("00", "01", "10", "11")
LOOP_COMMON_MODE = 0.70


def code_runs(w):
    """Index ranges (start, stop) of each stretch of constant hysteresis code, with the code.

    Samples taken while either code input is between 10% and 90% of VIN belong to no stretch,
    so that two inputs switching together never make a short stretch of a third code.
    """
    vin = w["vin"]
    settled = (np.abs(w["hyst0"] - vin / 2) > 0.4 * vin) & (np.abs(w["hyst1"] - vin / 2) > 0.4 * vin)
    codes = (w["hyst0"] > vin / 2).astype(int) + 2 * (w["hyst1"] > vin / 2).astype(int)
    codes[~settled] = -1
    edges = np.flatnonzero(np.diff(codes)) + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [len(codes)]))
    return [(int(start), int(stop), int(codes[start])) for start, stop in zip(starts, stops) if codes[start] >= 0]


def pump_edges(time, pump, vin, edge):
    return wave.crossings(time, pump - vin / 2, 0.0, edge)


def trips(w):
    """Upper and lower trip of every code on a ramp, as INM levels in volts, with VREF at each.

    The upper trip is where PUMP falls while INM rises, the lower one where PUMP rises again.
    """
    w.need("inm", "vref", "pump", "vin", "hyst0", "hyst1")
    found = {}
    for start, stop, code in code_runs(w):
        if stop - start < 2:
            continue
        name = CODES[code]
        if name in found:
            raise wave.MeasureError(f"{w.path}: code {name} appears twice")
        time = w.time[start:stop]
        inm = w["inm"][start:stop]
        vref = w["vref"][start:stop]
        falls = pump_edges(time, w["pump"][start:stop], w["vin"][start:stop], "fall")
        rises = pump_edges(time, w["pump"][start:stop], w["vin"][start:stop], "rise")
        if len(falls) != 1 or len(rises) != 1:
            raise wave.MeasureError(
                f"{w.path}: code {name} has {len(falls)} falling and {len(rises)} rising PUMP edges, "
                "expected one of each")
        upper, lower = falls[0], rises[0]
        found[name] = {
            "upper": float(np.interp(upper, time, inm)),
            "lower": float(np.interp(lower, time, inm)),
            "vref_upper": float(np.interp(upper, time, vref)),
            "vref_lower": float(np.interp(lower, time, vref)),
        }
    return found


def relative_mv(trip):
    """Upper and lower trip less VREF, in mV."""
    return (1e3 * (trip["upper"] - trip["vref_upper"]), 1e3 * (trip["lower"] - trip["vref_lower"]))


def all_codes(found, path):
    missing = [name for name in CODES if name not in found]
    if missing:
        raise wave.MeasureError(f"{path}: no trips for code {', '.join(missing)}")


def hysteresis_figures(found):
    """Hysteresis of each code, monotonic flag and the centre furthest from VREF, all in mV."""
    widths = {}
    centres = []
    for name in CODES:
        upper, lower = relative_mv(found[name])
        widths[name] = upper - lower
        centres.append((upper + lower) / 2)
    steps = [widths[CODES[index + 1]] > widths[CODES[index]] for index in range(len(CODES) - 1)]
    centre = max(centres, key=abs)
    return widths, int(all(steps)), centre


def hyst():
    path = os.path.join(wave.run_dir(), "hyst.dat")
    found = trips(wave.read(path))
    all_codes(found, path)
    widths, monotonic, centre = hysteresis_figures(found)
    for name in CODES:
        wave.emit(f"hyst{name}_mv", widths[name])
    wave.emit("monotonic", monotonic)
    wave.emit("centre_mv", centre)
    for name in CODES:
        upper, lower = relative_mv(found[name])
        wave.emit(f"upper{name}_mv", upper)
        wave.emit(f"lower{name}_mv", lower)


def first_after(times, moment, before=np.inf):
    later = times[(times >= moment) & (times < before)]
    return float(later[0]) if len(later) else None


def step_delays(w, found):
    """Delays of the step bench for each code, in seconds.

    Within a code, INM rises through the upper trip to 10 mV beyond it (PUMP falls), falls
    through the lower trip to 10 mV beyond it (PUMP rises), and rises through the upper trip
    again to 12 mV beyond it. It then ramps down through the lower trip at 0.5 mV/ns (PUMP
    rises) and up through the upper trip at 1.3 mV/ns (PUMP falls). Each answer must come
    before the next crossing. Later crossings, on the way to the next code, are not measured.
    """
    w.need("inm", "pump", "vin", "hyst0", "hyst1")
    delays = {}
    for start, stop, code in code_runs(w):
        if stop - start < 2:
            continue
        name = CODES[code]
        if name not in found:
            raise wave.MeasureError(f"{w.path}: code {name} has steps but no trips")
        time = w.time[start:stop]
        inm = w["inm"][start:stop]
        pump = w["pump"][start:stop]
        vin = w["vin"][start:stop]
        up = wave.crossings(time, inm, found[name]["upper"], "rise")
        down = wave.crossings(time, inm, found[name]["lower"], "fall")
        if len(up) < 3 or len(down) < 2:
            raise wave.MeasureError(
                f"{w.path}: code {name} crosses its upper trip {len(up)} times and its lower "
                f"trip {len(down)} times, expected at least 3 and 2")
        falls = pump_edges(time, pump, vin, "fall")
        rises = pump_edges(time, pump, vin, "rise")
        after = down[2] if len(down) > 2 else np.inf
        events = (("fall", up[0], falls, down[0]), ("rise", down[0], rises, up[1]),
                  ("fall12", up[1], falls, down[1]), ("ramp_lower", down[1], rises, up[2]),
                  ("ramp_upper", up[2], falls, after))
        answers = {}
        for key, moment, edges, before in events:
            edge = first_after(edges, moment, before)
            if edge is None:
                raise wave.MeasureError(f"{w.path}: code {name}, PUMP never answers the {key} step")
            answers[key] = edge - moment
        delays[name] = answers
    return delays


def delay():
    folder = wave.run_dir()
    ramp_path = os.path.join(folder, "delay_ramp.dat")
    found = trips(wave.read(ramp_path))
    all_codes(found, ramp_path)
    step_path = os.path.join(folder, "delay_step.dat")
    delays = step_delays(wave.read(step_path), found)
    all_codes(delays, step_path)
    worst = max(max(delays[name]["rise"], delays[name]["fall"]) for name in CODES)
    worst12 = max(delays[name]["fall12"] for name in CODES)
    wave.emit("delay_ns", 1e9 * worst)
    wave.emit("upper12_ns", 1e9 * worst12)
    wave.emit("ramp_upper_ns", 1e9 * max(delays[name]["ramp_upper"] for name in CODES))
    wave.emit("ramp_lower_ns", 1e9 * max(delays[name]["ramp_lower"] for name in CODES))
    for name in CODES:
        wave.emit(f"rise{name}_ns", 1e9 * delays[name]["rise"])
        wave.emit(f"fall{name}_ns", 1e9 * delays[name]["fall"])
    for name in CODES:
        wave.emit(f"ramp_upper{name}_ns", 1e9 * delays[name]["ramp_upper"])
        wave.emit(f"ramp_lower{name}_ns", 1e9 * delays[name]["ramp_lower"])


def offset():
    path = os.path.join(wave.run_dir(), "offset.dat")
    found = trips(wave.read(path))
    if list(found) != ["01"]:
        raise wave.MeasureError(f"{path}: expected trips of code 01 alone, found {', '.join(found) or 'none'}")
    upper, lower = relative_mv(found["01"])
    wave.emit("offset_mv", (upper + lower) / 2)
    wave.emit("upper01_mv", upper)
    wave.emit("lower01_mv", lower)


def headroom(level, current, start=0.35, share=0.1):
    """Highest input level, going up from start, at which the current stays within share of its value at start."""
    # the pins lag and kick a little, so only new highs of the level are taken as sweep points
    highs = np.maximum.accumulate(level)
    keep = np.concatenate(([True], level[1:] > highs[:-1]))
    level, current = level[keep], current[keep]
    if len(level) < 2:
        raise wave.MeasureError("the input level does not rise through the sweep")
    if not level[0] <= start < level[-1]:
        raise wave.MeasureError(f"the sweep {level[0]:g} .. {level[-1]:g} V does not hold {start:g} V")
    reference = float(np.interp(start, level, current))
    if reference <= 0:
        raise wave.MeasureError(f"current at {start:g} V is {reference:g} A")
    error = np.abs(current / reference - 1) - share
    after = np.flatnonzero((level > start) & (error > 0))
    if not len(after):
        return float(level[-1]), reference
    bad = after[0]
    good = bad - 1
    if level[good] < start:
        return start, reference
    found = level[good] + (level[bad] - level[good]) * (0 - error[good]) / (error[bad] - error[good])
    return float(found), reference


def icmr():
    w = wave.read(os.path.join(wave.run_dir(), "icmr.dat"))
    w.need("inp", "inm", "itail")
    common = (w["inp"] + w["inm"]) / 2
    level, reference = headroom(common, w["itail"])
    highs = np.maximum.accumulate(common)
    if highs[-1] < LOOP_COMMON_MODE:
        raise wave.MeasureError(f"the sweep ends at {highs[-1]:g} V, below {LOOP_COMMON_MODE:g} V")
    keep = np.concatenate(([True], common[1:] > highs[:-1]))
    at_loop = float(np.interp(LOOP_COMMON_MODE, common[keep], w["itail"][keep]))
    wave.emit("vcm_max_v", level)
    wave.emit("itail_035_ua", 1e6 * reference)
    wave.emit("itail_070_ua", 1e6 * at_loop)
    wave.emit("tail_loss_070_pct", 100 * (1 - at_loop / reference))


def settled_mean(time, values, start, stop):
    """Mean over the settled part of an interval: its second half, less the last tenth."""
    span = stop - start
    keep = (time >= start + 0.5 * span) & (time <= stop - 0.1 * span)
    if np.count_nonzero(keep) < 2:
        raise wave.MeasureError(f"fewer than two points between {start:g} and {stop:g} s")
    return wave.mean(time[keep], values[keep])


def current():
    w = wave.read(os.path.join(wave.run_dir(), "current.dat"))
    w.need("ivin", "pump", "vin")
    edges = pump_edges(w.time, w["pump"], w["vin"], "both")
    if len(edges) != 1:
        raise wave.MeasureError(f"{w.path}: PUMP switches {len(edges)} times, expected once")
    first = settled_mean(w.time, w["ivin"], w.time[0], edges[0])
    second = settled_mean(w.time, w["ivin"], edges[0], w.time[-1])
    high, low = (first, second) if w["pump"][0] > w["vin"][0] / 2 else (second, first)
    wave.emit("i_ua", 1e6 * max(high, low))
    wave.emit("i_high_ua", 1e6 * high)
    wave.emit("i_low_ua", 1e6 * low)


if __name__ == "__main__":
    raise SystemExit(wave.main({"hyst": hyst, "delay": delay, "offset": offset, "icmr": icmr,
                                "current": current}))
