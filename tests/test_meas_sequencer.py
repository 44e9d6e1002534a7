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
STOP = 1.8e-6
NS = 1e-9


def logic(time, toggles, high=False):
    """A VIN-level signal that starts low (or high) and toggles at each time, with 100 ps ramps."""
    xs, ys = [0.0], [VIN if high else 0.0]
    level = high
    for toggle in toggles:
        xs += [toggle - EDGE / 2, toggle + EDGE / 2]
        ys += [ys[-1], 0.0 if level else VIN]
        level = not level
    return np.interp(time, xs + [STOP], ys + [ys[-1]])


def clock(time):
    # high for 5 ns in 20 ns, so that counting falling edges gives other answers
    toggles = []
    for rise in np.arange(10, 1800, 20) * NS:
        toggles += [rise, rise + 5 * NS]
    return logic(time, toggles)


def nominal():
    return {
        "en": [87, 93, 205, 555, 705],
        "pump": [145, 645, 1440, 1600, 1640],
        "bias_en": [231.5, 556.5, 731.5],
        "clken": [1371.5],
        "ready": [1491.5],
    }


def write(folder, edges, columns=None, name="seq_restart.dat"):
    time = np.unique(np.concatenate((np.arange(0, STOP, 0.05 * NS), [STOP])))
    signals = {"clk": clock(time), "vin": np.full_like(time, VIN)}
    for key, toggles in edges.items():
        signals[key] = logic(time, [t * NS for t in toggles], high=(key == "pump"))
    names = columns or ["clk", "en", "pump", "bias_en", "clken", "ready", "vin"]
    data = np.column_stack([time] + [signals[key] for key in names])
    path = os.path.join(folder, name)
    np.savetxt(path, data, fmt="%.10e", header=" ".join(["time"] + names), comments="")
    return path


def measure(folder, edges):
    return sequencer.measure_restart(wave.read(write(folder, edges)))


def test_nominal_sequence(tmp_path):
    figures = measure(tmp_path, nominal())
    assert figures["short_pulse_clean"] and figures["midcount_clean"]
    assert figures["bias_cycles"] == 2
    assert figures["clken_cycles"] == 32
    assert figures["ready_cycles"] == 3
    assert figures["clean"]


def test_counts_follow_the_edges(tmp_path):
    edges = nominal()
    edges["bias_en"][2] = 751.5
    edges["clken"] = [1071.5]
    figures = measure(tmp_path, edges)
    assert figures["bias_cycles"] == 3
    assert figures["clken_cycles"] == 16
    assert not figures["clean"]


def test_long_count_fails(tmp_path):
    edges = nominal()
    edges["clken"] = [1391.5]
    figures = measure(tmp_path, edges)
    assert figures["clken_cycles"] == 33
    assert not figures["clean"]


def test_output_cleared_within_two_ns_is_clean(tmp_path):
    edges = nominal()
    edges["bias_en"] = [91.5, 94.5] + edges["bias_en"]
    figures = measure(tmp_path, edges)
    assert figures["short_pulse_clean"]
    assert figures["clean"]


@pytest.mark.parametrize("output", ["bias_en", "clken", "ready"])
def test_slow_clear_after_short_pulse(tmp_path, output):
    edges = nominal()
    edges[output] = [91.5, 96.0] + edges[output]
    figures = measure(tmp_path, edges)
    assert not figures["short_pulse_clean"]
    assert figures["midcount_clean"]
    assert not figures["clean"]


def test_output_rising_later_after_short_pulse(tmp_path):
    edges = nominal()
    edges["clken"] = [150, 160] + edges["clken"]
    assert not measure(tmp_path, edges)["short_pulse_clean"]


@pytest.mark.parametrize("output", ["bias_en", "ready"])
def test_slow_clear_in_count(tmp_path, output):
    edges = nominal()
    if output == "bias_en":
        edges["bias_en"][1] = 558.0
    else:
        edges["ready"] = [400, 558.0] + edges["ready"]
    figures = measure(tmp_path, edges)
    assert figures["short_pulse_clean"]
    assert not figures["midcount_clean"]
    assert not figures["clean"]


def test_fall_after_count_is_not_midcount(tmp_path):
    edges = nominal()
    edges["clken"] = [500, 556.5] + edges["clken"]
    assert not measure(tmp_path, edges)["midcount_clean"]


def test_ready_must_hold(tmp_path):
    edges = nominal()
    edges["ready"] = [1491.5, 1700]
    figures = measure(tmp_path, edges)
    assert figures["ready_cycles"] == 3
    assert not figures["clean"]


def test_ready_never_rises(tmp_path):
    edges = nominal()
    edges["ready"] = []
    figures = measure(tmp_path, edges)
    assert "ready_cycles" not in figures
    assert not figures["clean"]


def test_wrong_enable_pattern(tmp_path):
    edges = nominal()
    edges["en"] = [87, 93, 705]
    with pytest.raises(wave.MeasureError):
        measure(tmp_path, edges)


def test_missing_column(tmp_path):
    path = write(tmp_path, nominal(), columns=["clk", "en", "pump", "bias_en", "clken", "vin"])
    with pytest.raises(wave.MeasureError):
        sequencer.measure_restart(wave.read(path))


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "meas.sequencer", "restart"],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_prints_figures(tmp_path):
    write(tmp_path, nominal())
    result = run_post(tmp_path)
    assert result.returncode == 0
    assert "clken_cycles = 32" in result.stdout
    assert "clean = 1" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    with open(os.path.join(CASES, "sequencer_garbled.txt")) as source:
        (tmp_path / "seq_restart.dat").write_text(source.read())
    assert run_post(tmp_path).returncode == 1
