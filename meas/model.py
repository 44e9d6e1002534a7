"""Parameters of the real-number model from its block runs, and the figures that compare it with the transistors."""

import numpy as np

from meas import comparator, wave

CODES = comparator.CODES
LOOP_CODE = "01"

# polarity and gate of each switch, by the name of its resistance
SWITCHES = {
    "r1": ("pfet", "g1"),
    "r2": ("nfet", "g2"),
    "r3": ("nfet", "g3"),
    "r4": ("nfet", "g4"),
}


def trips_mv(found):
    """Upper and lower trip of each code less VREF, in mV, as {code: (upper, lower)}."""
    comparator.all_codes(found, "trips")
    return {code: comparator.relative_mv(found[code]) for code in CODES}


def quiescent(w):
    """Supply current of comparator, mirror and bias at the loop's code, PUMP high and PUMP low, in A.

    Within that code's stretch PUMP falls once and rises once. The current with PUMP low is the
    settled mean between the two edges, and with PUMP high the settled mean from the rise to the
    end of the stretch.
    """
    w.need("ivin", "pump", "vin", "hyst0", "hyst1")
    for start, stop, code in comparator.code_runs(w):
        if CODES[code] != LOOP_CODE or stop - start < 2:
            continue
        time = w.time[start:stop]
        pump, vin = w["pump"][start:stop], w["vin"][start:stop]
        falls = comparator.pump_edges(time, pump, vin, "fall")
        rises = comparator.pump_edges(time, pump, vin, "rise")
        if len(falls) != 1 or len(rises) != 1 or not falls[0] < rises[0]:
            raise wave.MeasureError(f"{w.path}: code {LOOP_CODE} needs one PUMP fall and then one rise")
        current = w["ivin"][start:stop]
        low = comparator.settled_mean(time, current, falls[0], rises[0])
        high = comparator.settled_mean(time, current, rises[0], time[-1])
        return high, low
    raise wave.MeasureError(f"{w.path}: no stretch of code {LOOP_CODE}")


def loop_delays(w, found):
    """PUMP delay after the rail crosses each trip on the loop's ramps, in s, as {code: (rise, fall)}.

    Each code's stretch holds one rise of INM through the upper trip, where PUMP must fall, and
    one fall through the lower trip, where PUMP must rise. The rise comes first.
    """
    w.need("inm", "pump", "vin", "hyst0", "hyst1")
    delays = {}
    for start, stop, code in comparator.code_runs(w):
        if stop - start < 2:
            continue
        name = CODES[code]
        if name in delays:
            raise wave.MeasureError(f"{w.path}: code {name} appears twice")
        if name not in found:
            raise wave.MeasureError(f"{w.path}: code {name} has ramps but no trips")
        time, inm = w.time[start:stop], w["inm"][start:stop]
        pump, vin = w["pump"][start:stop], w["vin"][start:stop]
        up = wave.crossings(time, inm, found[name]["upper"], "rise")
        down = wave.crossings(time, inm, found[name]["lower"], "fall")
        if len(up) != 1 or len(down) != 1 or not up[0] < down[0]:
            raise wave.MeasureError(
                f"{w.path}: code {name} crosses its upper trip {len(up)} and its lower trip {len(down)} "
                "times, expected once each, upper first")
        fall = comparator.first_after(comparator.pump_edges(time, pump, vin, "fall"), up[0], down[0])
        rise = comparator.first_after(comparator.pump_edges(time, pump, vin, "rise"), down[0])
        if fall is None or rise is None:
            raise wave.MeasureError(f"{w.path}: code {name}, PUMP does not answer both ramps")
        delays[name] = (rise - down[0], fall - up[0])
    comparator.all_codes(delays, w.path)
    return delays


def on_mask(gate, vin, polarity):
    if polarity == "pfet":
        return gate < vin / 2
    return gate > vin / 2


def effective_resistance(time, volts, amps, on):
    """Resistance that dissipates the same energy at the same current, over the samples where on holds.

    R = integral(v i) / integral(i^2), by the trapezoid rule with the samples outside set to zero.
    """
    power = np.where(on, volts * amps, 0.0)
    square = np.where(on, amps * amps, 0.0)
    denominator = np.trapezoid(square, time)
    if not denominator > 0:
        raise wave.MeasureError("no current through the switch while it is on")
    resistance = float(np.trapezoid(power, time) / denominator)
    if not resistance > 0:
        raise wave.MeasureError(f"switch resistance {resistance:g} ohm is not positive")
    return resistance


def switch_figures(w, start, stop):
    """Effective resistance of each switch over start .. stop, in ohm.

    Series phase: S1 carries the stage's supply current from VIN to CT, S3 the rail current from
    CB to VOUT. Parallel phase: S2 carries the rail current from CT to VOUT, S4 the current that
    the stage's VSS pin gives up from VSS to CB.
    """
    w.need("g1", "g2", "g3", "g4", "ct", "cb", "vout", "vin", "istage", "iout", "ivss")
    part = w.window(start, stop)
    time, vin = part.time, part["vin"]
    terminals = {
        "r1": (vin - part["ct"], part["istage"]),
        "r2": (part["ct"] - part["vout"], part["iout"]),
        "r3": (part["cb"] - part["vout"], part["iout"]),
        "r4": (-part["cb"], -part["ivss"]),
    }
    figures = {}
    for name, (polarity, gate) in SWITCHES.items():
        volts, amps = terminals[name]
        figures[name] = effective_resistance(time, volts, amps, on_mask(part[gate], vin, polarity))
    return figures


def intervals(time, on):
    """Start and stop times of each run of on samples that begins and ends inside the record."""
    edges = np.diff(on.astype(int))
    starts = time[1:][edges == 1]
    stops = time[1:][edges == -1]
    if len(stops) and len(starts) and stops[0] < starts[0]:
        stops = stops[1:]
    count = min(len(starts), len(stops))
    return starts[:count], stops[:count]


def phase_timing(w, start, stop):
    """Phase delay and dead time of the switches against GCLK over start .. stop, in s.

    The series phase conducts while S1 and S3 are both on, the parallel phase while S2 and S4 are.
    The phase delay is the mean time from a GCLK edge to the end of the phase that it stops, and
    the dead time the mean time from a GCLK edge to the start of the phase that it starts, less
    the phase delay. A phase edge counts only if it comes before the next GCLK edge.
    """
    w.need("gclk", "g1", "g2", "g3", "g4", "vin")
    part = w.window(start, stop)
    time, vin = part.time, part["vin"]
    on = {name: on_mask(part[gate], vin, polarity) for name, (polarity, gate) in SWITCHES.items()}
    series = intervals(time, on["r1"] & on["r3"])
    parallel = intervals(time, on["r2"] & on["r4"])
    rises = wave.crossings(time, part["gclk"] - vin / 2, 0.0, "rise")
    falls = wave.crossings(time, part["gclk"] - vin / 2, 0.0, "fall")
    if len(rises) < 2 or len(falls) < 2 or len(series[0]) < 2 or len(parallel[0]) < 2:
        raise wave.MeasureError(f"{w.path}: fewer than two whole pump cycles in {start:g} .. {stop:g} s")

    clock_edges = np.sort(np.concatenate((rises, falls)))

    def after(edges, moments):
        """Mean lag of the first of edges after each moment, taking only those before the next GCLK edge."""
        lags = []
        for moment in moments:
            bound = clock_edges[clock_edges > moment]
            bound = bound[0] if len(bound) else np.inf
            later = edges[(edges >= moment) & (edges < bound)]
            if len(later):
                lags.append(later[0] - moment)
        if not lags:
            raise wave.MeasureError(f"{w.path}: no phase edge follows a GCLK edge")
        return float(np.mean(lags))

    series_start, series_stop = series
    parallel_start, parallel_stop = parallel
    delay = (after(series_stop, falls) + after(parallel_stop, rises)) / 2
    dead = (after(series_start, rises) + after(parallel_start, falls)) / 2 - delay
    if not 0 < dead < delay + 5e-9 or delay <= 0:
        raise wave.MeasureError(f"{w.path}: phase delay {delay:g} s and dead time {dead:g} s are not plausible")
    return delay, dead


def charge(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise wave.MeasureError(f"fewer than two points in {start:g} .. {stop:g} s")
    return float(np.trapezoid(current[inside], time[inside]))


def drive_charges(w, pumping, idle):
    """Charge a switching cycle of non-overlap, drivers and the clock gate's output, and a clock cycle of the clock path, in C.

    pumping and idle are (start, stop) spans, each narrowed to whole cycles of the gated clock
    input CLKG. The cycles are cut a quarter period before its rising edges, where no edge draws
    current. In the idle span GCLK is stopped, so only the clock path runs.
    """
    w.need("gclk", "clkg", "vin", "idrive", "iclock")
    clock = wave.crossings(w.time, w["clkg"] - w["vin"] / 2, 0.0, "rise")
    gated = wave.crossings(w.time, w["gclk"] - w["vin"] / 2, 0.0, "rise")
    if len(clock) < 3:
        raise wave.MeasureError(f"{w.path}: CLKG has fewer than three rising edges")
    quarter = float(np.median(np.diff(clock))) / 4
    current = w["iclock"] + w["idrive"]
    spans = {}
    for name, (start, stop) in (("pumping", pumping), ("idle", idle)):
        edges = clock[(clock - quarter >= start) & (clock - quarter <= stop)]
        if len(edges) < 3:
            raise wave.MeasureError(f"{w.path}: fewer than two clock cycles in the {name} span")
        first, last = float(edges[0]) - quarter, float(edges[-1]) - quarter
        switching = np.count_nonzero((gated >= first) & (gated < last))
        spans[name] = (charge(w.time, current, first, last), len(edges) - 1, switching)
    idle_charge, idle_clocks, idle_switching = spans["idle"]
    pumping_charge, pumping_clocks, pumping_switching = spans["pumping"]
    if idle_switching:
        raise wave.MeasureError(f"{w.path}: GCLK runs in the idle span")
    if pumping_switching < 2:
        raise wave.MeasureError(f"{w.path}: fewer than two switching cycles in the pumping span")
    per_clock = idle_charge / idle_clocks
    per_switching = (pumping_charge - per_clock * pumping_clocks) / pumping_switching
    if not per_switching > 0 or not per_clock > 0:
        raise wave.MeasureError(
            f"{w.path}: drive charge {per_switching:g} C or clock charge {per_clock:g} C is not positive")
    return per_switching, per_clock


def capacitance(time, current, volts, start, stop):
    """Charge drawn over start .. stop divided by the voltage step over the same span, in F."""
    step = float(np.interp(stop, time, volts) - np.interp(start, time, volts))
    if abs(step) < 1e-3:
        raise wave.MeasureError(f"a step of {step:g} V is too small to take a capacitance")
    value = charge(time, current, start, stop) / step
    if not value > 0:
        raise wave.MeasureError(f"capacitance {value:g} F is not positive")
    return value


def error_mv(model_mean_v, transistor_mean_v):
    """Magnitude of the model's mean rail less that of the transistors, in mV."""
    for value in (model_mean_v, transistor_mean_v):
        if value is None or not np.isfinite(value):
            raise wave.MeasureError("a mean rail is missing")
    return 1e3 * abs(model_mean_v - transistor_mean_v)
