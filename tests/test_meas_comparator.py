import os
import shutil
import sys

import numpy as np
import pytest

from meas import comparator, wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VIN = 1.8
VREF = 0.7
US = 1e-6
NS = 1e-9
CODE_BITS = {"00": (0, 0), "01": (1, 0), "10": (0, 1), "11": (1, 1)}

# trips of the ramp cases, relative to VREF in mV; code 10 has the centre furthest out
TRIPS = {"00": (2.1, -1.9), "01": (3.9, -4.1), "10": (5.6, -6.6), "11": (8.2, -7.8)}


def write(folder, name, columns):
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def edge(time, moment, before, after, width):
    """A linear edge of the given width centred on moment."""
    return np.interp(time, [moment - width / 2, moment + width / 2], [before, after])


def ramp_segment(start, code, upper, lower, span=0.02, length=80 * US, points=8001):
    """INM up through upper and back down through lower, PUMP falling and rising at the trips."""
    time = start + np.linspace(0, length, points)
    half = length / 2
    inm = np.interp(time, [start, start + half, start + length], [VREF - span, VREF + span, VREF - span])
    rate = 2 * span / half
    fall = start + (upper - (VREF - span)) / rate
    rise = start + half + ((VREF + span) - lower) / rate
    pump = np.where(time < (fall + rise) / 2, edge(time, fall, VIN, 0.0, 0.2 * US), edge(time, rise, 0.0, VIN, 0.2 * US))
    bit0, bit1 = CODE_BITS[code]
    return {"time": time, "inm": inm, "vref": np.full_like(time, VREF), "pump": pump,
            "vin": np.full_like(time, VIN), "hyst0": np.full_like(time, VIN * bit0),
            "hyst1": np.full_like(time, VIN * bit1)}


def join(segments, names):
    return {name: np.concatenate([segment[name] for segment in segments]) for name in names}


RAMP_NAMES = ["time", "inm", "vref", "pump", "vin", "hyst0", "hyst1"]


def ramp_case(trips, codes=("00", "01", "10", "11")):
    segments = []
    for index, code in enumerate(codes):
        upper, lower = trips[code]
        start = index * 100 * US
        segments.append(ramp_segment(start, code, VREF + upper / 1e3, VREF + lower / 1e3))
    return join(segments, RAMP_NAMES)


def run(handler, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    handler()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_hysteresis_known_trips(tmp_path, monkeypatch, capsys):
    write(tmp_path, "hyst.dat", ramp_case(TRIPS))
    figures = run(comparator.hyst, tmp_path, monkeypatch, capsys)
    assert figures["hyst00_mv"] == pytest.approx(4.0, abs=1e-3)
    assert figures["hyst01_mv"] == pytest.approx(8.0, abs=1e-3)
    assert figures["hyst10_mv"] == pytest.approx(12.2, abs=1e-3)
    assert figures["hyst11_mv"] == pytest.approx(16.0, abs=1e-3)
    assert figures["monotonic"] == 1
    assert figures["centre_mv"] == pytest.approx(-0.5, abs=1e-3)
    assert figures["upper11_mv"] == pytest.approx(8.2, abs=1e-3)
    assert figures["lower00_mv"] == pytest.approx(-1.9, abs=1e-3)


def test_centre_keeps_sign_of_largest(tmp_path, monkeypatch, capsys):
    trips = dict(TRIPS, **{"01": (4.8, -3.2)})
    write(tmp_path, "hyst.dat", ramp_case(trips))
    assert run(comparator.hyst, tmp_path, monkeypatch, capsys)["centre_mv"] == pytest.approx(0.8, abs=1e-3)


def test_not_monotonic(tmp_path, monkeypatch, capsys):
    trips = dict(TRIPS, **{"10": (3.5, -3.5)})
    write(tmp_path, "hyst.dat", ramp_case(trips))
    assert run(comparator.hyst, tmp_path, monkeypatch, capsys)["monotonic"] == 0


def test_codes_switching_together(tmp_path, monkeypatch, capsys):
    # between codes 01 and 10 both inputs move at once, and two samples catch them both above half
    columns = ramp_case(TRIPS)
    joint = np.flatnonzero(columns["time"] >= 200 * US)[0]
    columns["hyst0"][joint - 2], columns["hyst1"][joint - 2] = 0.8 * VIN, 0.6 * VIN
    columns["hyst0"][joint - 1], columns["hyst1"][joint - 1] = 0.6 * VIN, 0.8 * VIN
    write(tmp_path, "hyst.dat", columns)
    figures = run(comparator.hyst, tmp_path, monkeypatch, capsys)
    assert figures["hyst10_mv"] == pytest.approx(12.2, abs=1e-3)


def test_missing_code_fails(tmp_path, monkeypatch):
    write(tmp_path, "hyst.dat", ramp_case(TRIPS, codes=("00", "01", "11")))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wave.MeasureError, match="10"):
        comparator.hyst()


def test_chattering_edge_fails(tmp_path, monkeypatch):
    columns = ramp_case(TRIPS)
    glitch = np.flatnonzero(columns["time"] > 20 * US)[:3]
    columns["pump"][glitch[1]] = 0.0
    write(tmp_path, "hyst.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wave.MeasureError, match="falling"):
        comparator.hyst()


def step_segment(start, code, upper, lower, delays):
    """One code of the step run, with PUMP answering each step and ramp after the given delay.

    delays: rise (INM through the lower trip), fall (10 mV past the upper), fall12 (12 mV past it),
    ramp_lower (down through the lower trip at 0.5 mV/ns), ramp_upper (up through the upper at 1.3 mV/ns).
    The segment ends with the move towards the next code, which crosses the lower trip again.
    """
    time = start + np.arange(0, 2500 * NS, 0.1 * NS)
    down_ramp = (upper + 0.012 - (lower - 0.02)) / 0.5e6
    up_ramp = (upper + 0.02 - (lower - 0.02)) / 1.3e6
    points = [(start, upper - 0.04)]
    for moment, level in [(400, upper + 0.01), (600, lower + 0.04), (1000, lower - 0.01), (1200, upper - 0.038),
                          (1500, upper + 0.012)]:
        points += [(start + moment * NS, points[-1][1]), (start + (moment + 1) * NS, level)]
    points += [(start + 1700 * NS, upper + 0.012), (start + 1700 * NS + down_ramp, lower - 0.02),
               (start + 2000 * NS, lower - 0.02), (start + 2000 * NS + up_ramp, upper + 0.02),
               (start + 2400 * NS, upper + 0.02), (start + 2401 * NS, VREF - 0.045), (start + 2500 * NS, VREF - 0.045)]
    inm = np.interp(time, *zip(*points))
    # INM passes each trip 0.8 ns (0.76 ns for the 12 mV step) into its 1 ns edge
    lower_crossing = start + 1700 * NS + (upper + 0.012 - lower) / 0.5e6
    upper_crossing = start + 2000 * NS + (upper - (lower - 0.02)) / 1.3e6
    moments = [(start + 400.8 * NS + delays["fall"], 0.0), (start + 1000.8 * NS + delays["rise"], VIN),
               (start + 1500.76 * NS + delays["fall12"], 0.0), (lower_crossing + delays["ramp_lower"], VIN),
               (upper_crossing + delays["ramp_upper"], 0.0), (start + 2404 * NS, VIN)]
    pump = np.full_like(time, VIN)
    level = VIN
    for moment, after in moments:
        if np.isnan(moment):
            continue
        pump = np.where(time >= moment - 0.5 * NS, edge(time, moment, level, after, 0.5 * NS), pump)
        level = after
    bit0, bit1 = CODE_BITS[code]
    return {"time": time, "inm": inm, "pump": pump, "vin": np.full_like(time, VIN),
            "hyst0": np.full_like(time, VIN * bit0), "hyst1": np.full_like(time, VIN * bit1)}


def delay_case(folder, delays):
    write(folder, "delay_ramp.dat", ramp_case(TRIPS))
    segments = []
    for index, code in enumerate(("00", "01", "10", "11")):
        upper, lower = TRIPS[code]
        segments.append(step_segment(index * 2500 * NS, code, VREF + upper / 1e3, VREF + lower / 1e3,
                                     delays[code]))
    columns = join(segments, ["time", "inm", "pump", "vin", "hyst0", "hyst1"])
    write(folder, "delay_step.dat", columns)


def uniform(rise, fall, fall12, ramp_lower=6.0, ramp_upper=2.5):
    return {code: {"rise": rise * NS, "fall": fall * NS, "fall12": fall12 * NS, "ramp_lower": ramp_lower * NS,
                   "ramp_upper": ramp_upper * NS} for code in CODE_BITS}


def test_delay_known_answer(tmp_path, monkeypatch, capsys):
    delay_case(tmp_path, uniform(3.0, 4.0, 3.5))
    figures = run(comparator.delay, tmp_path, monkeypatch, capsys)
    assert figures["delay_ns"] == pytest.approx(4.0, abs=0.01)
    assert figures["upper12_ns"] == pytest.approx(3.5, abs=0.01)
    assert figures["rise01_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["fall11_ns"] == pytest.approx(4.0, abs=0.01)
    assert figures["ramp_upper_ns"] == pytest.approx(2.5, abs=0.01)
    assert figures["ramp_lower_ns"] == pytest.approx(6.0, abs=0.01)
    assert figures["ramp_upper10_ns"] == pytest.approx(2.5, abs=0.01)
    assert figures["ramp_lower00_ns"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("code, edge_name, worst", [("00", "rise", 7.0), ("11", "fall", 6.5), ("10", "rise", 5.5)])
def test_delay_takes_worst_code_and_edge(tmp_path, monkeypatch, capsys, code, edge_name, worst):
    delays = uniform(3.0, 4.0, 3.5)
    delays[code] = dict(delays[code], **{edge_name: worst * NS})
    delay_case(tmp_path, delays)
    assert run(comparator.delay, tmp_path, monkeypatch, capsys)["delay_ns"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("code", ["00", "11"])
def test_upper12_takes_worst_code(tmp_path, monkeypatch, capsys, code):
    delays = uniform(3.0, 4.0, 3.5)
    delays[code] = dict(delays[code], fall12=4.6 * NS)
    delay_case(tmp_path, delays)
    figures = run(comparator.delay, tmp_path, monkeypatch, capsys)
    assert figures["upper12_ns"] == pytest.approx(4.6, abs=0.01)
    assert figures["delay_ns"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("code, name, worst, other", [("00", "ramp_upper", 4.2, "ramp_lower"),
                                                      ("11", "ramp_upper", 4.2, "ramp_lower"),
                                                      ("00", "ramp_lower", 9.1, "ramp_upper"),
                                                      ("11", "ramp_lower", 9.1, "ramp_upper")])
def test_ramp_takes_worst_code(tmp_path, monkeypatch, capsys, code, name, worst, other):
    delays = uniform(3.0, 4.0, 3.5, ramp_lower=6.0, ramp_upper=2.5)
    delays[code] = dict(delays[code], **{name: worst * NS})
    delay_case(tmp_path, delays)
    figures = run(comparator.delay, tmp_path, monkeypatch, capsys)
    assert figures[f"{name}_ns"] == pytest.approx(worst, abs=0.01)
    assert figures[f"{other}_ns"] == pytest.approx({"ramp_lower": 6.0, "ramp_upper": 2.5}[other], abs=0.01)
    assert figures["delay_ns"] == pytest.approx(4.0, abs=0.01)


def test_delay_without_answer_fails(tmp_path, monkeypatch):
    delay_case(tmp_path, uniform(3.0, 4.0, 3.5))
    step = wave.read(os.path.join(tmp_path, "delay_step.dat"))
    columns = {name: step[name] for name in step.names}
    columns["pump"] = np.full_like(step.time, VIN)
    write(tmp_path, "delay_step.dat", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wave.MeasureError, match="never answers"):
        comparator.delay()


def test_ramp_without_answer_fails(tmp_path, monkeypatch):
    # PUMP stays low through both ramps and rises only on the way to the next code
    delay_case(tmp_path, uniform(3.0, 4.0, 3.5, ramp_lower=np.nan))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wave.MeasureError, match="ramp_lower"):
        comparator.delay()


def test_step_data_missing_or_garbled_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path, "delay_ramp.dat", ramp_case(TRIPS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["comparator", "delay"])
    assert wave.main({"delay": comparator.delay}) == 1
    shutil.copy(os.path.join(CASES, "comparator_garbled.txt"), os.path.join(tmp_path, "delay_step.dat"))
    assert wave.main({"delay": comparator.delay}) == 1
    assert "measurement failed" in capsys.readouterr().err


@pytest.mark.parametrize("upper, lower, expected", [(5.5, -2.5, 1.5), (2.0, -6.0, -2.0)])
def test_offset_signed(tmp_path, monkeypatch, capsys, upper, lower, expected):
    write(tmp_path, "offset.dat", ramp_case({"01": (upper, lower)}, codes=("01",)))
    figures = run(comparator.offset, tmp_path, monkeypatch, capsys)
    assert figures["offset_mv"] == pytest.approx(expected, abs=1e-3)


def test_offset_needs_code_01(tmp_path, monkeypatch):
    write(tmp_path, "offset.dat", ramp_case(TRIPS, codes=("00",)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wave.MeasureError, match="code 01"):
        comparator.offset()


def icmr_case(folder, knee, slope, start=0.3):
    """Common mode swept from start to 1.575 V, tail current falling or rising linearly past the knee.

    The supply current falls four times as steeply, so a measure that read it would be wrong.
    """
    time = np.linspace(0, 26 * US, 2601)
    common = np.interp(time, [0, 26 * US], [start, 1.575])
    itail = 30e-6 + slope * np.clip(common - knee, 0, None)
    ivin = 50e-6 + 4 * slope * np.clip(common - knee + 0.1, 0, None)
    write(folder, "icmr.dat", {"time": time, "inp": common + 0.025, "inm": common - 0.025, "itail": itail,
                               "vtail": common + 0.5, "ivin": ivin,
                               "pump": np.full_like(time, VIN), "vin": np.full_like(time, VIN)})


@pytest.mark.parametrize("slope", [-100e-6, 100e-6])
def test_headroom_known_answer(tmp_path, monkeypatch, capsys, slope):
    # 10% of 30 uA is reached 30 mV past the knee at 100 uA/V, in either direction,
    # on the mean of the inputs and not on INP
    icmr_case(tmp_path, 0.6, slope)
    figures = run(comparator.icmr, tmp_path, monkeypatch, capsys)
    assert figures["vcm_max_v"] == pytest.approx(0.63, abs=1e-4)
    assert figures["itail_035_ua"] == pytest.approx(30.0, abs=1e-3)
    assert figures["itail_070_ua"] == pytest.approx(30.0 + 1e6 * slope * 0.1, abs=1e-3)
    assert figures["tail_loss_070_pct"] == pytest.approx(-100 * slope * 0.1 / 30e-6, abs=1e-3)


def test_headroom_beyond_sweep(tmp_path, monkeypatch, capsys):
    icmr_case(tmp_path, 1.56, -100e-6)
    assert run(comparator.icmr, tmp_path, monkeypatch, capsys)["vcm_max_v"] == pytest.approx(1.575, abs=1e-6)


def test_headroom_sweep_must_hold_start(tmp_path, monkeypatch):
    icmr_case(tmp_path, 1.0, -100e-6, start=0.4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wave.MeasureError, match="0.35"):
        comparator.icmr()


def test_headroom_needs_tail_current(tmp_path, monkeypatch):
    icmr_case(tmp_path, 1.0, -100e-6)
    data = np.loadtxt(os.path.join(tmp_path, "icmr.dat"), skiprows=1)
    write(tmp_path, "icmr.dat", {"time": data[:, 0], "inp": data[:, 1], "inm": data[:, 2], "ivin": data[:, 5]})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wave.MeasureError, match="itail"):
        comparator.icmr()


def current_case(folder, high, low, high_first=True):
    time = np.linspace(0, 6 * US, 6001)
    first, second = (VIN, 0.0) if high_first else (0.0, VIN)
    pump = edge(time, 3 * US, first, second, 0.2 * NS)
    level = np.where(time < 3 * US, high if high_first else low, low if high_first else high)
    # a 30 ns kick at the switch, which the settled windows leave out
    ivin = level + 20e-6 * ((time > 2.99 * US) & (time < 3.02 * US))
    write(folder, "current.dat", {"time": time, "ivin": ivin, "pump": pump, "vin": np.full_like(time, VIN)})


@pytest.mark.parametrize("high, low, high_first", [(40e-6, 38e-6, True), (36e-6, 41e-6, True),
                                                   (40e-6, 38e-6, False)])
def test_current_both_states(tmp_path, monkeypatch, capsys, high, low, high_first):
    current_case(tmp_path, high, low, high_first)
    figures = run(comparator.current, tmp_path, monkeypatch, capsys)
    assert figures["i_high_ua"] == pytest.approx(high * 1e6, abs=1e-6)
    assert figures["i_low_ua"] == pytest.approx(low * 1e6, abs=1e-6)
    assert figures["i_ua"] == pytest.approx(max(high, low) * 1e6, abs=1e-6)


@pytest.mark.parametrize("subcommand, name", [("hyst", "hyst.dat"), ("delay", "delay_ramp.dat"),
                                              ("offset", "offset.dat"), ("icmr", "icmr.dat"),
                                              ("current", "current.dat")])
def test_missing_and_garbled_data_fail(tmp_path, monkeypatch, capsys, subcommand, name):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["comparator", subcommand])
    handlers = {"hyst": comparator.hyst, "delay": comparator.delay, "offset": comparator.offset,
                "icmr": comparator.icmr, "current": comparator.current}
    assert wave.main(handlers) == 1
    shutil.copy(os.path.join(CASES, "comparator_garbled.txt"), os.path.join(tmp_path, name))
    assert wave.main(handlers) == 1
    assert "measurement failed" in capsys.readouterr().err
