"""Figures of the converter and power-down benches."""

import os
import sys

import numpy as np

from meas import wave

COLUMNS = ("vout", "vref", "pump", "gclk", "ready", "en", "cb", "ct", "g1", "g2", "g3", "g4",
           "vin", "ipin", "ibias", "iload")
PERIOD_S = 20e-9
WAKE_V = 0.680
READY_PERIODS = 5
SETTLE_S = 0.5e-6
BURST_GAP = 1.5
MIN_PUMP_EDGES = 3

# name, polarity, gate and the two channel terminals ("vss" is the bench ground)
SWITCHES = (
    ("s1", "pfet", "g1", "vin", "ct"),
    ("s2", "nfet", "g2", "ct", "vout"),
    ("s3", "nfet", "g3", "cb", "vout"),
    ("s4", "nfet", "g4", "cb", "vss"),
)


def logic_edges(data, name, edge):
    return wave.crossings(data.time, data[name] - data["vin"] / 2, 0.0, edge)


def at(data, name, time):
    return float(np.interp(time, data.time, data[name]))


def span(data, start, stop, *names):
    """Time and columns over start .. stop, with interpolated end points."""
    inside = (data.time > start) & (data.time < stop)
    time = np.concatenate(([start], data.time[inside], [stop]))
    columns = [np.concatenate(([at(data, name, start)], data[name][inside], [at(data, name, stop)]))
               for name in names]
    return time, columns


def longest_burst(times, gap):
    if len(times) == 0:
        return 0
    longest = run = 1
    for spacing in np.diff(times):
        run = run + 1 if spacing < gap else 1
        longest = max(longest, run)
    return longest


def longest_high(data, name, start, stop):
    """Longest time that name stays high, over the pulses that rise and fall inside start .. stop."""
    falls = logic_edges(data, name, "fall")
    longest = 0.0
    for rise in logic_edges(data, name, "rise"):
        later = falls[falls > rise]
        if rise >= start and len(later) and later[0] <= stop:
            longest = max(longest, float(later[0] - rise))
    return longest


def ready_check(data, en_rise):
    """READY against the first PUMP fall with the rail above VREF, as (ok, t_fall, t_ready)."""
    t_fall = None
    for fall in logic_edges(data, "pump", "fall"):
        if fall > en_rise and at(data, "vout", fall) > at(data, "vref", fall):
            t_fall = float(fall)
            break
    rises = logic_edges(data, "ready", "rise")
    rises = rises[rises > en_rise]
    t_ready = float(rises[0]) if len(rises) else None
    if t_fall is None or t_ready is None:
        return False, t_fall, t_ready

    threshold = data["vin"] / 2
    before = (data.time >= en_rise) & (data.time <= t_fall)
    after = data.time > t_ready
    ok = (t_fall < t_ready <= t_fall + READY_PERIODS * PERIOD_S
          and bool(np.all(data["ready"][before] < threshold[before]))
          and bool(np.all(data["ready"][after] >= threshold[after])))
    return ok, t_fall, t_ready


def gate_stress(data, start, stop, suffix):
    """Worst gate-to-source and gate-to-drain magnitudes of each switch, and the peak VIN pin current.

    The source is taken at each point as the lower channel terminal of an nfet and the higher
    of a pfet, so a terminal pulled past its rail counts as the source.
    """
    names = sorted({name for switch in SWITCHES for name in switch[2:] if name != "vss"})
    time, columns = span(data, start, stop, *names)
    values = dict(zip(names, columns), vss=np.zeros_like(time))
    figures = {}
    for switch, polarity, gate, first, second in SWITCHES:
        low = np.minimum(values[first], values[second])
        high = np.maximum(values[first], values[second])
        source, drain = (low, high) if polarity == "nfet" else (high, low)
        figures[f"{switch}_vgs_{suffix}_v"] = float(np.max(np.abs(values[gate] - source)))
        figures[f"{switch}_vgd_{suffix}_v"] = float(np.max(np.abs(values[gate] - drain)))
    figures[f"stress_{suffix}_v"] = max(figures.values())
    figures[f"ipin_peak_{suffix}_ma"] = 1e3 * float(np.max(span(data, start, stop, "ipin")[1][0]))
    return figures


def window_figures(data, start, stop):
    time, (vout, vin, ipin, ibias, iload) = span(data, start, stop, "vout", "vin", "ipin", "ibias", "iload")
    figures = {
        "vout_mean_v": wave.mean(time, vout),
        "vout_min_v": float(np.min(vout)),
        "ripple_mv": 1e3 * float(np.max(vout) - np.min(vout)),
    }
    drawn = np.trapezoid(vin * (ipin + ibias), time)
    if drawn > 0:
        figures["efficiency_pct"] = 100 * np.trapezoid(vout * iload, time) / drawn

    clock = logic_edges(data, "gclk", "rise")
    clock = clock[(clock >= start) & (clock <= stop)]
    figures["pulses_max"] = longest_burst(clock, BURST_GAP * PERIOD_S)
    figures["pump_high_max_ns"] = 1e9 * longest_high(data, "pump", start, stop)
    figures["window_us"] = 1e6 * (stop - start)
    return figures


def measure_run(data):
    """Figures in print order, and whether the loop regulated."""
    data.need(*COLUMNS)

    en_rises = logic_edges(data, "en", "rise")
    if len(en_rises) == 0:
        raise wave.MeasureError(f"{data.path}: EN never rises")
    en_rise = float(en_rises[0])

    wake = wave.crossings(data.time, data["vout"], WAKE_V, "rise")
    wake = wake[wake > en_rise]
    if len(wake) == 0:
        raise wave.MeasureError(f"{data.path}: the rail never reaches {WAKE_V} V after EN")
    t_wake = float(wake[0])

    figures = {"wake_us": 1e6 * (t_wake - en_rise)}
    keep = (data.time >= en_rise) & (data.time <= t_wake)
    figures["cb_min_v"] = min(float(np.min(data["cb"][keep], initial=np.inf)),
                              at(data, "cb", en_rise), at(data, "cb", t_wake))

    figures.update(gate_stress(data, en_rise, t_wake, "wake"))

    ready_ok, t_fall, t_ready = ready_check(data, en_rise)
    figures["ready_ok"] = ready_ok
    if t_fall is not None and t_ready is not None:
        figures["ready_delay_ns"] = 1e9 * (t_ready - t_fall)

    settled = max(t_wake, t_ready) if t_ready is not None else t_wake
    pump_rise = logic_edges(data, "pump", "rise")
    pump_rise = pump_rise[pump_rise >= settled + SETTLE_S]
    regulating = len(pump_rise) >= MIN_PUMP_EDGES

    # without enough pump cycles the span runs to the end of the data
    start = float(pump_rise[0]) if len(pump_rise) else settled + SETTLE_S
    stop = float(pump_rise[-1]) if regulating else float(data.time[-1])
    if stop > start:
        figures.update(window_figures(data, start, stop))
        figures.update(gate_stress(data, start, stop, "reg"))
    if regulating and "efficiency_pct" not in figures:
        raise wave.MeasureError(f"{data.path}: no input energy drawn in the regulation window")

    figures["cb_min_run_v"] = float(np.min(data["cb"]))
    figures["ct_max_run_v"] = float(np.max(data["ct"]))
    figures["regulating"] = regulating
    return figures, regulating


def run():
    data = wave.read(os.path.join(wave.run_dir(), "converter.dat"))
    figures, regulating = measure_run(data)
    for name, value in figures.items():
        wave.emit(name, value)
    if not regulating:
        raise wave.MeasureError(f"fewer than {MIN_PUMP_EDGES} rising PUMP edges after wake-up, so the loop did not regulate")


def measure_powerdown(data):
    data.need("vin", "ipin", "ibias")
    start = data.time[0] + (data.time[-1] - data.time[0]) / 2
    time, (ipin, ibias) = span(data, start, float(data.time[-1]), "ipin", "ibias")
    return {
        "iin_ua": 1e6 * wave.mean(time, ipin + ibias),
        "ipin_ua": 1e6 * wave.mean(time, ipin),
        "ibias_ua": 1e6 * wave.mean(time, ibias),
    }


def powerdown():
    data = wave.read(os.path.join(wave.run_dir(), "powerdown.dat"))
    for name, value in measure_powerdown(data).items():
        wave.emit(name, value)


if __name__ == "__main__":
    sys.exit(wave.main({"run": run, "powerdown": powerdown}))
