import os
import subprocess
import sys

import numpy as np
import pytest

from meas import sequencer, wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VIN = 1.8
EDGE = 0.1e-9
STOP = 2.4e-6
NS = 1e-9
COLUMNS = ["clk", "en", "pump", "timeout", "ready", "vin"]


def logic(time, toggles, high=False):
    """A VIN-level signal that starts low (or high) and toggles at each time, with 100 ps ramps."""
    xs, ys = [0.0], [VIN if high else 0.0]
    level = high
    for toggle in toggles:
        xs += [toggle - EDGE / 2, toggle + EDGE / 2]
        ys += [ys[-1], 0.0 if level else VIN]
        level = not level
    return np.interp(time, xs + [STOP], ys + [ys[-1]])


def clock(time, last_fall):
    toggles = []
    for rise in np.arange(10, last_fall, 20) * NS:
        toggles += [rise, rise + 10 * NS]
    return logic(time, toggles)


def nominal():
    return {
        "clock_stop": 1600,
        "en": [53],
        "pump": [1003, 1303, 1443, 1620],
        "timeout": [528, 1006, 1922],
        "ready": [1050, 1930],
    }


def write(folder, edges, columns=COLUMNS, name="ready_stop.dat"):
    time = np.unique(np.concatenate((np.arange(0, STOP, 0.05 * NS), [STOP])))
    signals = {"clk": clock(time, edges["clock_stop"]), "vin": np.full_like(time, VIN)}
    for key in ("en", "pump", "timeout", "ready"):
        signals[key] = logic(time, [t * NS for t in edges[key]], high=(key == "pump"))
    data = np.column_stack([time] + [signals[key] for key in columns])
    path = os.path.join(folder, name)
    np.savetxt(path, data, fmt="%.10e", header=" ".join(["time"] + list(columns)), comments="")
    return path


def measure(folder, edges):
    return sequencer.measure_ready_stop(wave.read(write(folder, edges)))


def test_nominal_run(tmp_path):
    figures = measure(tmp_path, nominal())
    assert figures["fall_ns"] == pytest.approx(330, abs=0.1)
    assert figures["timeout_ns"] == pytest.approx(302, abs=0.1)
    assert figures["burst_ns"] == pytest.approx(140, abs=0.1)
    assert figures["ready_kept"]


def test_fall_counts_from_the_last_clock_edge(tmp_path):
    edges = nominal()
    edges["clock_stop"] = 1500
    edges["pump"] = [1003, 1303, 1443, 1520]
    figures = measure(tmp_path, edges)
    assert figures["fall_ns"] == pytest.approx(430, abs=0.1)
    assert figures["timeout_ns"] == pytest.approx(402, abs=0.1)


@pytest.mark.parametrize("pump", [[1003, 1103, 1163, 1303, 1443, 1620], [1003, 1103, 1243, 1383, 1443, 1620]])
def test_longest_burst_either_order(tmp_path, pump):
    edges = nominal()
    edges["pump"] = pump
    assert measure(tmp_path, edges)["burst_ns"] == pytest.approx(140, abs=0.1)


def test_ready_dropped_in_the_burst(tmp_path):
    edges = nominal()
    edges["ready"] = [1050, 1440, 1500, 1930]
    figures = measure(tmp_path, edges)
    assert not figures["ready_kept"]
    assert figures["fall_ns"] == pytest.approx(330, abs=0.1)


def test_ready_held_after_the_stop_fails(tmp_path):
    edges = nominal()
    edges["ready"] = [1050]
    with pytest.raises(wave.MeasureError):
        measure(tmp_path, edges)


def test_pump_low_after_the_stop_fails(tmp_path):
    edges = nominal()
    edges["pump"] = [1003, 1303, 1443]
    with pytest.raises(wave.MeasureError):
        measure(tmp_path, edges)


def test_no_burst_fails(tmp_path):
    edges = nominal()
    edges["pump"] = [1003, 1620]
    with pytest.raises(wave.MeasureError):
        measure(tmp_path, edges)


def test_missing_column(tmp_path):
    path = write(tmp_path, nominal(), columns=["clk", "en", "pump", "ready", "vin"])
    with pytest.raises(wave.MeasureError):
        sequencer.measure_ready_stop(wave.read(path))


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "meas.sequencer", "ready_stop"],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_prints_figures(tmp_path):
    write(tmp_path, nominal())
    result = run_post(tmp_path)
    assert result.returncode == 0
    assert "fall_ns = 330" in result.stdout
    assert "ready_kept = 1" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    with open(os.path.join(CASES, "ready_stop_garbled.txt")) as source:
        (tmp_path / "ready_stop.dat").write_text(source.read())
    assert run_post(tmp_path).returncode == 1
