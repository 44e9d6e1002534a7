import os
import re

import pytest

from meas import wave
from model import bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TRIPS = {"00": (0.702, 0.698), "01": (0.704, 0.696), "10": (0.706, 0.694), "11": (0.708, 0.692)}


def pairs(text):
    values = [float(field) for field in text.split()]
    return list(zip(values[0::2], values[1::2]))


def test_delay_stimulus_crosses_each_trip_once_upper_first():
    found = {code: {"upper": upper, "lower": lower} for code, (upper, lower) in TRIPS.items()}
    stimulus = bench.delay_stimulus(found, 1.8)
    points = pairs(stimulus["INM"])
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert float(stimulus["STOP"]) == pytest.approx(times[-1])
    codes = pairs(stimulus["HYST0"]), pairs(stimulus["HYST1"])
    for index, code in enumerate(("00", "01", "10", "11")):
        upper, lower = TRIPS[code]
        start = codes[0][2 * index + 1][0]
        stop = codes[0][2 * index + 2][0] if index < 3 else times[-1]
        assert codes[0][2 * index + 1][1] == (1.8 if index & 1 else 0.0)
        assert codes[1][2 * index + 1][1] == (1.8 if index & 2 else 0.0)
        inside = [(time, level) for time, level in points if start <= time <= stop]
        levels = [level for _, level in inside]
        assert min(levels) == pytest.approx(lower - 0.02) and max(levels) == pytest.approx(upper + 0.02)
        up = [time for (time, level), (_, following) in zip(inside, inside[1:]) if level < upper <= following]
        down = [time for (time, level), (_, following) in zip(inside, inside[1:]) if level > lower >= following]
        assert len(up) == 1 and len(down) == 1 and up[0] < down[0]


def test_cb_wire_read_from_top_netlist():
    lines = bench.top_capacitors({"cb"}).splitlines()
    assert "cw_cb cb 0 2f" in lines
    assert all(" cb " in line for line in lines)


def test_nets_without_capacitors_fail():
    with pytest.raises(wave.MeasureError, match="no capacitors"):
        bench.top_capacitors({"no_such_net"})


def test_parameters_read_back(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text("vin = 1.62\nr1_ohm = 19.66\n")
    assert bench.read_parameters(path) == {"vin": 1.62, "r1_ohm": 19.66}


def test_garbled_or_missing_parameters_fail(tmp_path):
    with pytest.raises(wave.MeasureError, match="not a parameter line"):
        bench.read_parameters(os.path.join(CASES, "model_parameters_garbled.txt"))
    with pytest.raises(wave.MeasureError, match="no such file"):
        bench.read_parameters(tmp_path / "model_parameters.txt")


def test_stdcells_follow_the_top_netlist():
    text = (bench.ROOT / "cells" / "leira.spice").read_text()
    named = set(re.findall(r"\bsky130_fd_sc_hd__(\w+)", text))
    assert named and named <= set(bench.stdcells())
