"""Figures of the sequencer restart bench and the ready_stop bench."""

import os
import sys

import numpy as np

from meas import wave

COLUMNS = ("clk", "en", "pump", "bias_en", "clken", "ready", "vin")
OUTPUTS = ("bias_en", "clken", "ready")
STOP_COLUMNS = ("clk", "en", "pump", "timeout", "ready", "vin")
CLEAR_S = 2e-9
SETTLE_CYCLES = 32


def edges(data, name, edge):
    return wave.crossings(data.time, data[name] - data["vin"] / 2, 0.0, edge)


def first_after(times, start):
    later = times[times > start]
    return float(later[0]) if len(later) else None


def low_between(data, name, start, stop):
    """True when name stays under vin/2 at every sample in start <= t < stop."""
    keep = (data.time >= start) & (data.time < stop)
    return bool(np.all(data[name][keep] < data["vin"][keep] / 2))


def high_after(data, name, start):
    keep = data.time > start
    return bool(np.all(data[name][keep] >= data["vin"][keep] / 2))


def clock_edges_between(clock, start, stop):
    return int(np.count_nonzero((clock > start) & (clock < stop)))


def cleared(data, fall, next_rise):
    return all(low_between(data, name, fall + CLEAR_S, next_rise) for name in OUTPUTS)


def measure_restart(data):
    data.need(*COLUMNS)

    en_rise = edges(data, "en", "rise")
    en_fall = edges(data, "en", "fall")
    if len(en_rise) != 3 or len(en_fall) != 2:
        raise wave.MeasureError(
            f"{data.path}: EN must rise three times and fall twice, "
            f"rises {len(en_rise)} and falls {len(en_fall)} times")
    short_rise, count_rise, final_rise = en_rise
    short_fall, count_fall = en_fall
    if not short_rise < short_fall < count_rise < count_fall < final_rise:
        raise wave.MeasureError(f"{data.path}: EN edges out of order")

    clock = edges(data, "clk", "rise")
    bias_rise = edges(data, "bias_en", "rise")
    clken_rise = edges(data, "clken", "rise")
    ready_rise = edges(data, "ready", "rise")
    pump_fall = edges(data, "pump", "fall")

    figures = {}
    figures["short_pulse_clean"] = cleared(data, short_fall, count_rise)

    # a fall in the count needs bias_en up and clken still low
    count_bias = first_after(bias_rise, count_rise)
    count_clken = first_after(clken_rise, count_rise)
    in_count = (count_bias is not None and count_bias < count_fall
                and (count_clken is None or count_clken > count_fall))
    figures["midcount_clean"] = in_count and cleared(data, count_fall, final_rise)

    bias = first_after(bias_rise, final_rise)
    clken = first_after(clken_rise, bias) if bias is not None else None
    if bias is not None:
        figures["bias_cycles"] = clock_edges_between(clock, final_rise, bias)
    if clken is not None:
        figures["clken_cycles"] = clock_edges_between(clock, bias, clken)

    pump = first_after(pump_fall, final_rise)
    ready = first_after(ready_rise, final_rise)
    ready_in_order = pump is not None and ready is not None and ready > pump
    if ready_in_order:
        figures["ready_cycles"] = clock_edges_between(clock, pump, ready)
    ready_held = ready_in_order and clken is not None and ready > clken and high_after(data, "ready", ready)

    figures["clean"] = (figures["short_pulse_clean"] and figures["midcount_clean"]
                        and figures.get("bias_cycles") in (2, 3)
                        and figures.get("clken_cycles") == SETTLE_CYCLES
                        and ready_held)
    return figures


def high_spans(data, name):
    """(rise, fall) of every pulse of name that starts and ends inside the data."""
    rises = edges(data, name, "rise")
    falls = edges(data, name, "fall")
    spans = []
    for rise in rises:
        fall = first_after(falls, rise)
        if fall is not None:
            spans.append((float(rise), fall))
    return spans


def measure_ready_stop(data):
    data.need(*STOP_COLUMNS)

    clock = np.sort(np.concatenate((edges(data, "clk", "rise"), edges(data, "clk", "fall"))))
    if len(clock) < 2:
        raise wave.MeasureError(f"{data.path}: CLK does not run")
    stop = float(clock[-1])

    ready_rise = edges(data, "ready", "rise")
    ready_fall = edges(data, "ready", "fall")
    if len(ready_rise) == 0 or ready_rise[0] > stop:
        raise wave.MeasureError(f"{data.path}: READY does not rise before the clock stops")
    up = float(ready_rise[0])

    pump_run = first_after(edges(data, "pump", "rise"), stop)
    if pump_run is None:
        raise wave.MeasureError(f"{data.path}: PUMP does not rise after the clock stops")
    if first_after(edges(data, "pump", "fall"), pump_run) is not None:
        raise wave.MeasureError(f"{data.path}: PUMP falls again after the clock stops")

    bursts = [fall - rise for rise, fall in high_spans(data, "pump") if rise > up and fall < stop]
    if not bursts:
        raise wave.MeasureError(f"{data.path}: no PUMP burst between READY rising and the clock stopping")

    fall = first_after(ready_fall, stop)
    if fall is None:
        raise wave.MeasureError(f"{data.path}: READY does not fall after the clock stops")
    expired = first_after(edges(data, "timeout", "rise"), pump_run)
    if expired is None:
        raise wave.MeasureError(f"{data.path}: TIMEOUT does not rise after PUMP does")

    return {
        "fall_ns": 1e9 * (fall - stop),
        "timeout_ns": 1e9 * (expired - pump_run),
        "burst_ns": 1e9 * max(bursts),
        "ready_kept": first_after(ready_fall, up) > stop,
    }


def ready_stop():
    data = wave.read(os.path.join(wave.run_dir(), "ready_stop.dat"))
    for name, value in measure_ready_stop(data).items():
        wave.emit(name, value)


def restart():
    data = wave.read(os.path.join(wave.run_dir(), "seq_restart.dat"))
    for name, value in measure_restart(data).items():
        wave.emit(name, value)


if __name__ == "__main__":
    sys.exit(wave.main({"restart": restart, "ready_stop": ready_stop}))
