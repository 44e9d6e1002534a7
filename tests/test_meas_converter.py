import os
import subprocess
import sys

import numpy as np
import pytest

from meas import converter, wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VIN = 1.8
US = 1e-6
NS = 1e-9
STOP = 6 * US
EDGE = 0.1 * NS

# rail: linear wake-up from 0 V at EN to 0.70 V at 1.1 us, then a 200 ns triangle
# between 0.69 V and 0.73 V with peaks at 1.175 us + k 200 ns
EN_RISE = 0.1 * US
PEAK = 1.175 * US
TROUGHS = [1.275 * US + k * 200 * NS for k in range(24)]
WAKE_US = 0.68 / 0.70
READY_DELAY = 50 * NS
WINDOW = (1.875 * US, 5.875 * US)

# spikes in wake-up, between the two windows and in regulation
CT_SPIKES = [(0.5 * US, 1.9), (1.5 * US, 2.1), (3.0 * US, 2.0)]
IPIN_SPIKES = [(0.4 * US, 50e-3), (1.5 * US, 80e-3), (3.5 * US, 30e-3)]


def pwl(time, points):
    xs, ys = zip(*points)
    return np.interp(time, xs, ys)


def logic(toggles, high=False):
    points, level = [(0.0, VIN if high else 0.0)], high
    for toggle in toggles:
        points += [(toggle - EDGE / 2, points[-1][1]), (toggle + EDGE / 2, 0.0 if level else VIN)]
        level = not level
    return points + [(STOP, points[-1][1])]


def spiked(points, spikes):
    """A pwl with a triangle of 2 ns base to each (time, peak) of spikes."""
    base = [(t, v) for t, v in points]
    added = []
    for time, peak in spikes:
        level = float(pwl(time, base))
        added += [(time - 1 * NS, level), (time, peak), (time + 1 * NS, level)]
    return sorted(base + added)


def rail(deep=()):
    points = [(0.0, 0.0), (EN_RISE, 0.0), (1.1 * US, 0.70), (PEAK, 0.73)]
    for trough in TROUGHS:
        points += [(trough, 0.68 if trough in deep else 0.69), (trough + 100 * NS, 0.73)]
    return [(t, v) for t, v in points if t <= STOP] + [(STOP, 0.71)]


def pulses(bursts):
    """gclk rising every 20 ns from each start, (start, count) pairs, 10 ns high."""
    toggles = []
    for start, count in bursts:
        for index in range(count):
            rise = start + index * 20 * NS
            toggles += [rise, rise + 10 * NS]
    return logic(toggles)


def case(**change):
    pump = [EN_RISE + 50 * NS, PEAK]
    for trough in TROUGHS:
        pump += [trough, trough + 100 * NS]
    signals = {
        "vout": rail(),
        "vref": [(0.0, 0.70), (STOP, 0.70)],
        "pump": logic([t for t in pump if t < STOP]),
        "gclk": pulses([(0.2 * US, 6)] + [(trough + 5 * NS, 3) for trough in TROUGHS]),
        "ready": logic([PEAK + READY_DELAY]),
        "en": logic([EN_RISE]),
        "cb": [(0.0, 0.0), (0.3 * US, 0.0), (0.31 * US, -0.6), (0.32 * US, 0.0),
               (0.6 * US, 0.0), (0.61 * US, -0.3), (0.62 * US, 0.0),
               (2.0 * US, 0.0), (2.01 * US, -0.9), (2.02 * US, 0.0), (STOP, 0.0)],
        "ct": spiked([(0.0, 1.0), (STOP, 1.0)], CT_SPIKES),
        "g1": [(0.0, 0.0), (STOP, 0.0)],
        "g2": [(0.0, 0.0), (STOP, 0.0)],
        "g3": [(0.0, 1.5), (STOP, 1.5)],
        "g4": [(0.0, VIN), (STOP, VIN)],
        "vin": [(0.0, VIN), (STOP, VIN)],
        "ipin": spiked([(0.0, 0.6e-3), (3.999 * US, 0.6e-3), (4.001 * US, 0.4e-3), (STOP, 0.4e-3)], IPIN_SPIKES),
        "ibias": [(0.0, 5e-6), (STOP, 5e-6)],
        "iload": [(0.0, 1e-3), (STOP, 1e-3)],
    }
    signals.update(change)
    return signals


def write(folder, signals, name="converter.dat"):
    breaks = [t for points in signals.values() for t, _ in points]
    # a dense stretch that an unweighted mean would over-count
    grid = [np.arange(0, STOP, 1 * NS), np.arange(2.0 * US, 2.1 * US, 0.1 * NS), breaks, [STOP]]
    time = np.unique(np.round(np.concatenate(grid), 15))
    time = time[time <= STOP]
    names = list(signals)
    data = np.column_stack([time] + [pwl(time, signals[key]) for key in names])
    path = os.path.join(folder, name)
    np.savetxt(path, data, fmt="%.12e", header=" ".join(["time"] + names), comments="")
    return path


def measure(folder, **change):
    figures, regulating = converter.measure_run(wave.read(write(folder, case(**change))))
    return figures, regulating


def test_known_answer(tmp_path):
    figures, regulating = measure(tmp_path)
    assert regulating and figures["regulating"]
    assert figures["wake_us"] == pytest.approx(WAKE_US, abs=1e-4)
    assert figures["cb_min_v"] == pytest.approx(-0.6, abs=1e-6)
    assert figures["ready_ok"]
    assert figures["ready_delay_ns"] == pytest.approx(50, abs=0.01)
    assert figures["window_us"] == pytest.approx(4.0, abs=1e-4)
    assert figures["vout_mean_v"] == pytest.approx(0.71, abs=1e-5)
    assert figures["vout_min_v"] == pytest.approx(0.69, abs=1e-6)
    assert figures["ripple_mv"] == pytest.approx(40, abs=0.01)
    # energies in A us, the 2 ns spike of 30 mA in the window adds 29.4 pC
    drawn = VIN * (0.605e-3 * 2.125 + 0.405e-3 * 1.875 + 29.4e-6)
    assert figures["efficiency_pct"] == pytest.approx(100 * 0.71e-3 * 4.0 / drawn, abs=0.01)
    assert figures["pulses_max"] == 3
    assert figures["pump_high_max_ns"] == pytest.approx(100, abs=0.01)


# wake-up ends at 1.0714 us with the rail at 0.68 V, regulation holds the rail at 0.69 to 0.73 V
STRESS = {
    "wake": {"s1_vgs": 1.9, "s1_vgd": 1.8, "s2_vgs": 0.68, "s2_vgd": 1.9,
             "s3_vgs": 2.1, "s3_vgd": 1.5, "s4_vgs": 2.4, "s4_vgd": 1.8, "stress": 2.4},
    "reg": {"s1_vgs": 2.0, "s1_vgd": 1.8, "s2_vgs": 0.73, "s2_vgd": 2.0,
            "s3_vgs": 2.4, "s3_vgd": 0.81, "s4_vgs": 2.7, "s4_vgd": 1.8, "stress": 2.7},
}


@pytest.mark.parametrize("window", ["wake", "reg"])
def test_stress_known_answer(tmp_path, window):
    figures, _ = measure(tmp_path)
    for name, value in STRESS[window].items():
        assert figures[f"{name}_{window}_v"] == pytest.approx(value, abs=1e-6), name


def test_extremes_known_answer(tmp_path):
    figures, _ = measure(tmp_path)
    assert figures["ipin_peak_wake_ma"] == pytest.approx(50, abs=1e-6)
    assert figures["ipin_peak_reg_ma"] == pytest.approx(30, abs=1e-6)
    assert figures["cb_min_run_v"] == pytest.approx(-0.9, abs=1e-6)
    assert figures["ct_max_run_v"] == pytest.approx(2.1, abs=1e-6)


def test_print_order(tmp_path):
    figures, _ = measure(tmp_path)
    stress = [f"{switch}_{kind}" for switch in ("s1", "s2", "s3", "s4") for kind in ("vgs", "vgd")] + ["stress"]
    assert list(figures) == (["wake_us", "cb_min_v"] + [f"{name}_wake_v" for name in stress]
                             + ["ipin_peak_wake_ma", "ready_ok", "ready_delay_ns", "vout_mean_v", "vout_min_v",
                                "ripple_mv", "efficiency_pct", "pulses_max", "pump_high_max_ns",
                                "window_us"]
                             + [f"{name}_reg_v" for name in stress]
                             + ["ipin_peak_reg_ma", "cb_min_run_v", "ct_max_run_v", "regulating"])


@pytest.mark.parametrize("first, second", [(2.9, 3.1), (3.1, 2.9)])
def test_stress_either_order(tmp_path, first, second):
    ct = spiked([(0.0, 1.0), (STOP, 1.0)], [(2.5 * US, first), (4.5 * US, second)])
    figures, _ = measure(tmp_path, ct=ct)
    assert figures["s2_vgd_reg_v"] == pytest.approx(3.1, abs=1e-6)
    assert figures["s1_vgs_reg_v"] == pytest.approx(3.1, abs=1e-6)
    assert figures["stress_reg_v"] == pytest.approx(3.1, abs=1e-6)
    assert figures["stress_wake_v"] == pytest.approx(2.4, abs=1e-6)


@pytest.mark.parametrize("first, second", [(-0.9, -0.5), (-0.5, -0.9)])
def test_cb_dip_in_regulation_either_order(tmp_path, first, second):
    cb = [(0.0, 0.0), (2.5 * US, 0.0), (2.51 * US, first), (2.52 * US, 0.0),
          (4.5 * US, 0.0), (4.51 * US, second), (4.52 * US, 0.0), (STOP, 0.0)]
    figures, _ = measure(tmp_path, cb=cb)
    assert figures["s4_vgs_reg_v"] == pytest.approx(2.7, abs=1e-6)
    assert figures["s3_vgs_reg_v"] == pytest.approx(2.4, abs=1e-6)
    assert figures["cb_min_run_v"] == pytest.approx(-0.9, abs=1e-6)
    assert figures["cb_min_v"] == pytest.approx(0.0, abs=1e-6)


def test_gate_above_rail_counts(tmp_path):
    # g4 overshooting to 2.2 V while cb sits at vout makes gate to ground the worst
    g4 = spiked([(0.0, VIN), (STOP, VIN)], [(4.0 * US, 2.2)])
    figures, _ = measure(tmp_path, g4=g4)
    assert figures["s4_vgd_reg_v"] == pytest.approx(2.2, abs=1e-6)
    assert figures["s4_vgs_reg_v"] == pytest.approx(2.7, abs=1e-6)


@pytest.mark.parametrize("first, second", [(30e-3, 20e-3), (20e-3, 30e-3)])
def test_pin_peak_either_order(tmp_path, first, second):
    ipin = spiked([(0.0, 0.6e-3), (STOP, 0.6e-3)], [(0.4 * US, 50e-3), (2.5 * US, first), (4.5 * US, second)])
    figures, _ = measure(tmp_path, ipin=ipin)
    assert figures["ipin_peak_reg_ma"] == pytest.approx(30, abs=1e-6)
    assert figures["ipin_peak_wake_ma"] == pytest.approx(50, abs=1e-6)


@pytest.mark.parametrize("first, second", [(-0.6, -0.3), (-0.3, -0.6)])
def test_cb_min_either_order(tmp_path, first, second):
    cb = [(0.0, 0.0), (0.3 * US, 0.0), (0.31 * US, first), (0.32 * US, 0.0),
          (0.6 * US, 0.0), (0.61 * US, second), (0.62 * US, 0.0), (STOP, 0.0)]
    figures, _ = measure(tmp_path, cb=cb)
    assert figures["cb_min_v"] == pytest.approx(-0.6, abs=1e-6)
    assert figures["s4_vgs_wake_v"] == pytest.approx(2.4, abs=1e-6)


@pytest.mark.parametrize("trough", [TROUGHS[4], TROUGHS[20]])
def test_rail_min_either_end(tmp_path, trough):
    figures, _ = measure(tmp_path, vout=rail(deep=(trough,)))
    assert figures["vout_min_v"] == pytest.approx(0.68, abs=1e-6)
    assert figures["ripple_mv"] == pytest.approx(50, abs=0.01)


def test_rail_min_outside_window_ignored(tmp_path):
    figures, _ = measure(tmp_path, vout=rail(deep=(TROUGHS[1],)))
    assert figures["vout_min_v"] == pytest.approx(0.69, abs=1e-6)


@pytest.mark.parametrize("early, late", [(4, 2), (2, 4)])
def test_longest_burst_either_order(tmp_path, early, late):
    bursts = [(trough + 5 * NS, 3) for trough in TROUGHS]
    bursts[5] = (TROUGHS[5] + 5 * NS, early)
    bursts[15] = (TROUGHS[15] + 5 * NS, late)
    assert measure(tmp_path, gclk=pulses(bursts))[0]["pulses_max"] == 4


@pytest.mark.parametrize("early, late", [(140, 120), (120, 140)])
def test_longest_pump_high_either_order(tmp_path, early, late):
    pump = [EN_RISE + 50 * NS, PEAK]
    for index, trough in enumerate(TROUGHS):
        width = {5: early, 15: late}.get(index, 100)
        pump += [trough, trough + width * NS]
    figures, _ = measure(tmp_path, pump=logic([t for t in pump if t < STOP]))
    assert figures["pump_high_max_ns"] == pytest.approx(140, abs=0.01)


def test_pump_high_outside_window_ignored(tmp_path):
    # the wake-up pulse of EN_RISE + 50 ns to PEAK is over 1 us long, before the window
    figures, _ = measure(tmp_path)
    assert figures["pump_high_max_ns"] < 200


def test_burst_gap():
    period = converter.PERIOD_S
    edges = np.array([0, 1, 2, 3.6, 4.6, 4.6 + 1.4]) * period
    assert converter.longest_burst(edges, 1.5 * period) == 3
    assert converter.longest_burst(np.array([]), 1.5 * period) == 0


def test_ready_late(tmp_path):
    figures, _ = measure(tmp_path, ready=logic([PEAK + 6 * 20 * NS]))
    assert not figures["ready_ok"]
    assert figures["ready_delay_ns"] == pytest.approx(120, abs=0.01)


def test_ready_before_pump_falls(tmp_path):
    figures, _ = measure(tmp_path, ready=logic([PEAK - 30 * NS]))
    assert not figures["ready_ok"]
    assert figures["ready_delay_ns"] == pytest.approx(-30, abs=0.01)


def test_ready_drops(tmp_path):
    figures, _ = measure(tmp_path, ready=logic([PEAK + READY_DELAY, 4 * US, 4.1 * US]))
    assert not figures["ready_ok"]


def test_pump_fall_below_vref_skipped(tmp_path):
    pump = [EN_RISE + 50 * NS, 0.5 * US, 0.55 * US, PEAK]
    for trough in TROUGHS:
        pump += [trough, trough + 100 * NS]
    figures, _ = measure(tmp_path, pump=logic(pump))
    assert figures["ready_ok"]
    assert figures["ready_delay_ns"] == pytest.approx(50, abs=0.01)


def test_window_waits_for_ready(tmp_path):
    figures, _ = measure(tmp_path, ready=logic([1.5 * US]), pump=logic([EN_RISE + 50 * NS, 1.45 * US] + [
        t for trough in TROUGHS for t in (trough, trough + 100 * NS)]))
    # 1.5 us + 0.5 us puts the first rising edge at 2.075 us
    assert figures["window_us"] == pytest.approx(5.875 - 2.075, abs=1e-4)


def test_not_regulating(tmp_path, monkeypatch, capsys):
    pump = [EN_RISE + 50 * NS, PEAK, TROUGHS[0], TROUGHS[0] + 100 * NS, 3 * US, 3.1 * US, 4 * US]
    write(tmp_path, case(pump=logic(pump)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wave.MeasureError):
        converter.run()
    printed = capsys.readouterr().out
    assert "ready_ok = 1" in printed
    assert "regulating = 0" in printed
    # the span runs from the first rising edge at 3 us to the end of the data
    assert "window_us = 3" in printed


def test_rail_never_wakes(tmp_path):
    with pytest.raises(wave.MeasureError):
        measure(tmp_path, vout=[(0.0, 0.0), (STOP, 0.6)])


def test_no_enable(tmp_path):
    with pytest.raises(wave.MeasureError):
        measure(tmp_path, en=[(0.0, 0.0), (STOP, 0.0)])


@pytest.mark.parametrize("column", ["ibias", "ct", "g1", "g2", "g3", "g4"])
def test_missing_column(tmp_path, column):
    signals = case()
    del signals[column]
    with pytest.raises(wave.MeasureError):
        converter.measure_run(wave.read(write(tmp_path, signals)))


def powerdown_case(folder, ipin_first=10e-6, ipin_second=2e-6):
    signals = {
        "vin": [(0.0, VIN), (2 * US, VIN)],
        "ipin": [(0.0, ipin_first), (0.999 * US, ipin_first), (1.001 * US, ipin_second), (2 * US, ipin_second)],
        "ibias": [(0.0, 0.5e-6), (2 * US, 0.5e-6)],
    }
    time = np.linspace(0, 2 * US, 2001)
    data = np.column_stack([time] + [pwl(time, points) for points in signals.values()])
    path = os.path.join(folder, "powerdown.dat")
    np.savetxt(path, data, fmt="%.12e", header="time vin ipin ibias", comments="")
    return path


def test_powerdown_second_half(tmp_path):
    figures = converter.measure_powerdown(wave.read(powerdown_case(tmp_path)))
    assert figures["iin_ua"] == pytest.approx(2.5, abs=0.01)
    assert figures["ipin_ua"] == pytest.approx(2.0, abs=0.01)
    assert figures["ibias_ua"] == pytest.approx(0.5, abs=1e-6)


def run_post(folder, command):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "meas.converter", command],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_powerdown_prints(tmp_path):
    powerdown_case(tmp_path)
    result = run_post(tmp_path, "powerdown")
    assert result.returncode == 0
    assert "iin_ua = 2.5" in result.stdout


def test_run_prints(tmp_path):
    write(tmp_path, case())
    result = run_post(tmp_path, "run")
    assert result.returncode == 0
    assert "regulating = 1" in result.stdout


def test_not_regulating_exit_status(tmp_path):
    write(tmp_path, case(pump=logic([EN_RISE + 50 * NS, PEAK])))
    result = run_post(tmp_path, "run")
    assert result.returncode == 1
    assert "regulating = 0" in result.stdout


@pytest.mark.parametrize("command", ["run", "powerdown"])
def test_missing_file_fails(tmp_path, command):
    result = run_post(tmp_path, command)
    assert result.returncode == 1
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    with open(os.path.join(CASES, "converter_garbled.txt")) as source:
        (tmp_path / "converter.dat").write_text(source.read())
    assert run_post(tmp_path, "run").returncode == 1


def test_powerdown_missing_column(tmp_path):
    (tmp_path / "powerdown.dat").write_text("time vin ipin\n0 1.8 1e-6\n1e-9 1.8 1e-6\n")
    assert run_post(tmp_path, "powerdown").returncode == 1
