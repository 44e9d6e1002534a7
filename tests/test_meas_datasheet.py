import math
import os
import shutil

import numpy as np
import pytest

from meas import datasheet, wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VIN = 1.8
NS = 1e-9
UPPER = 0.7038
LOWER = 0.6963


def step_case(fall_ns, rise_ns, overdrives=datasheet.OVERDRIVES_MV):
    """The step run of comp_overdrive, with PUMP answering each step after the given delays."""
    times, levels, falls, rises = [0.0], [0.68], [], []
    start = 0.0
    for index, overdrive in enumerate(overdrives):
        for moment, level in ((1, UPPER - 0.04), (300, UPPER - 0.04), (301, UPPER + overdrive / 1e3),
                              (800, UPPER + overdrive / 1e3), (801, LOWER + 0.04), (1100, LOWER + 0.04),
                              (1101, LOWER - overdrive / 1e3), (1600, LOWER - overdrive / 1e3)):
            times.append((start + moment) * NS)
            levels.append(level)
        # the 1 ns edges cross the trip 40 mV into their swing
        share = 0.04 / (0.04 + overdrive / 1e3)
        falls.append((start + 300 + share + fall_ns[index]) * NS)
        rises.append((start + 1100 + share + rise_ns[index]) * NS)
        start += 1600
    time = np.arange(0, start * NS, 0.05 * NS)
    inm = np.interp(time, times, levels)
    pump = np.full_like(time, VIN)
    for fall, rise in zip(falls, rises):
        pump[(time >= fall) & (time < rise)] = 0.0
    return wave.Wave("step.dat", ["time", "inm", "pump", "vin"],
                     {"time": time, "inm": inm, "pump": pump, "vin": np.full_like(time, VIN)})


def test_overdrive_delays_known_answer():
    # unequal and opposite orders on the two edges, so a swapped edge shows
    fall_ns = [40.0, 30.0, 20.0, 15.0, 10.0, 6.0, 4.0, 3.0]
    rise_ns = [25.0, 21.0, 17.0, 13.0, 9.0, 7.0, 5.0, 4.5]
    found = datasheet.overdrive_delays(step_case(fall_ns, rise_ns), UPPER, LOWER)
    for index, overdrive in enumerate(datasheet.OVERDRIVES_MV):
        assert found[("fall", overdrive)] / NS == pytest.approx(fall_ns[index], abs=0.1)
        assert found[("rise", overdrive)] / NS == pytest.approx(rise_ns[index], abs=0.1)


def test_overdrive_wrong_schedule_fails():
    doubled = [2 * value for value in datasheet.OVERDRIVES_MV]
    with pytest.raises(wave.MeasureError, match="beyond its trip"):
        datasheet.overdrive_delays(step_case([5.0] * 8, [5.0] * 8, doubled), UPPER, LOWER)
    with pytest.raises(wave.MeasureError, match="crosses"):
        datasheet.overdrive_delays(step_case([5.0] * 7, [5.0] * 7, datasheet.OVERDRIVES_MV[:7]), UPPER, LOWER)


def test_overdrive_missing_answer_fails():
    # a delay past the next crossing means PUMP never answered that step
    with pytest.raises(wave.MeasureError, match="never answers"):
        datasheet.overdrive_delays(step_case([5.0] * 7 + [900.0], [5.0] * 8), UPPER, LOWER)


def pole_case(density=10e-9, gain=20.0, pole=1e8):
    frequency = np.logspace(3, 10, 141)
    response = gain / np.sqrt(1 + (frequency / pole) ** 2)
    referred = np.full_like(frequency, density)
    return frequency, referred * response, referred


def test_noise_flat_density_over_a_pole():
    figures = datasheet.noise_figures(*pole_case())
    expected = 10e-9 * math.sqrt(1e8 - datasheet.LOWEST_HZ)
    assert figures["band_mhz"] == pytest.approx(100, rel=0.01)
    assert figures["noise_uv"] == pytest.approx(1e6 * expected, rel=0.01)
    assert figures["jitter_ps"] == pytest.approx(1e12 * expected / 0.5e6, rel=0.01)
    assert figures["peak_gain"] == pytest.approx(20, rel=1e-3)


def test_noise_band_ends_above_the_peak():
    frequency = np.logspace(3, 10, 141)
    gain = np.where(frequency < 1e7, 1.0, 5.0) / np.sqrt(1 + (frequency / 4e7) ** 2)
    referred = np.where(frequency < 1e6, 40e-9, 10e-9)
    figures = datasheet.noise_figures(frequency, referred * gain, referred)
    assert figures["peak_mhz"] == pytest.approx(10, rel=0.13)
    # the peak is at 10 MHz, 1.0625 below the pole's low-frequency gain
    top = 4e7 * math.sqrt(2 * 1.0625 - 1)
    assert figures["band_mhz"] == pytest.approx(top / 1e6, rel=0.01)
    # two bands: 40 nV from 0.1 to 1 MHz and 10 nV from 1 MHz to the top
    expected = math.sqrt((40e-9) ** 2 * 0.9e6 + (10e-9) ** 2 * (top - 1e6))
    assert figures["noise_uv"] == pytest.approx(1e6 * expected, rel=0.05)


def test_noise_without_roll_off_fails():
    frequency, output, referred = pole_case(pole=1e12)
    with pytest.raises(wave.MeasureError, match="not fallen"):
        datasheet.noise_figures(frequency, output, referred)


def test_noise_bad_spectrum_fails():
    frequency, output, referred = pole_case()
    output[5] = 0.0
    with pytest.raises(wave.MeasureError, match="zero or negative"):
        datasheet.noise_figures(frequency, output, referred)
    with pytest.raises(wave.MeasureError, match="rising"):
        datasheet.noise_figures(frequency[::-1], output[::-1], referred[::-1])


def test_noise_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "run.log").write_text("pump_v = 2.4e-08\n")
    with pytest.raises(wave.MeasureError, match="no such data file"):
        datasheet.noise()
    shutil.copy(os.path.join(CASES, "datasheet_noise_garbled.txt"), tmp_path / "noise.dat")
    with pytest.raises(wave.MeasureError, match="not finite"):
        datasheet.noise()


def test_pump_state(tmp_path):
    log = tmp_path / "run.log"
    with pytest.raises(wave.MeasureError, match="no such log"):
        datasheet.pump_state(str(log), VIN)
    log.write_text("lower = 0.69\npump_v = 2.4e-08\n")
    assert datasheet.pump_state(str(log), VIN) == pytest.approx(2.4e-8)
    log.write_text("pump_v = 1.79\n")
    with pytest.raises(wave.MeasureError, match="not low"):
        datasheet.pump_state(str(log), VIN)
    log.write_text("pump_v = high\n")
    with pytest.raises(wave.MeasureError, match="not a number"):
        datasheet.pump_state(str(log), VIN)
    log.write_text("lower = 0.69\n")
    with pytest.raises(wave.MeasureError, match="0 lines"):
        datasheet.pump_state(str(log), VIN)


def two_pole_case(frequency, gain=1000.0, first=1e5, second=1e7, source=10e3, load=50e3):
    """Injection results at a break with a source and a load impedance, for a known loop gain."""
    s = 2j * np.pi * frequency
    loop = gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))
    ratio = source / load
    # Middlebrook: Tv = T (1 + Zs/Zl) + Zs/Zl, Ti = T (1 + Zl/Zs) + Zl/Zs
    voltage = loop * (1 + ratio) + ratio
    current = loop * (1 + 1 / ratio) + 1 / ratio
    forward = np.ones_like(s)
    back = -voltage * forward
    share = current / (1 + current)
    return loop, forward, back, share


def test_loop_gain_from_both_injections():
    frequency = np.logspace(3, 9, 121)
    loop, forward, back, share = two_pole_case(frequency)
    assert np.allclose(datasheet.loop_gain(forward, back, share), loop, rtol=1e-9)
    # the voltage test alone overstates this loop
    assert not np.allclose(-back / forward, loop, rtol=0.1)


def test_margin_of_two_poles():
    frequency = np.logspace(3, 10, 281)
    loop, *_ = two_pole_case(frequency)
    gain_db, peak_db, crossing, phase_margin = datasheet.margin(frequency, loop)
    # |T| = 1 where f^2 (1 + f^2 / 1e14) = 1e16, so f = 2.7e7 Hz
    expected = math.sqrt((-1e14 + math.sqrt(1e28 + 4e30)) / 2 * 1e0)
    assert gain_db == pytest.approx(60, abs=0.01) and peak_db == pytest.approx(60, abs=0.01)
    assert crossing == pytest.approx(expected, rel=0.01)
    phase = math.degrees(math.atan(expected / 1e5) + math.atan(expected / 1e7))
    assert phase_margin == pytest.approx(180 - phase, abs=0.5)


def test_margin_rejects_bad_loops():
    frequency = np.logspace(3, 10, 281)
    loop, *_ = two_pole_case(frequency)
    with pytest.raises(wave.MeasureError, match="not negative feedback"):
        datasheet.margin(frequency, -loop)
    gain_db, peak_db, crossing, phase_margin = datasheet.margin(frequency, loop / 1e4)
    assert (gain_db, crossing, phase_margin) == (pytest.approx(-20, abs=0.01), None, None)
    with pytest.raises(wave.MeasureError, match="still above"):
        datasheet.margin(frequency[:100], loop[:100])
    loop[7] = np.nan
    with pytest.raises(wave.MeasureError, match="not finite"):
        datasheet.margin(frequency, loop)


NETLIST = """.subckt hyst_mirror VSS IBIAS HYST0 HYST1 ITH IBP VBN
X20 VBN IBIAS VSS sky130_fd_pr__res_high_po_0p35 l=3.5
X1 VSS VBN IBP VSS sky130_fd_pr__nfet_01v8 w=1 l=4
.ends hyst_mirror
.subckt comparator VIN VSS INP INM PUMP PUMPB IBP ITH PD PDB
X9 VSS n1 n2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
X21 n1 n2 tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X71 VSS n2 PUMP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
.ends comparator
"""


def test_margin_takes_the_last_crossing():
    # a loop that rises through unity, peaks and falls again
    frequency = np.logspace(3, 10, 281)
    s = 2j * np.pi * frequency
    loop = 0.5 * (1 + s / (2 * np.pi * 1e5)) / ((1 + s / (2 * np.pi * 1e7)) ** 2)
    gain_db, peak_db, crossing, phase_margin = datasheet.margin(frequency, loop)
    assert gain_db == pytest.approx(-6.02, abs=0.01) and peak_db > 0
    # well above the poles |T| = 0.5e9 / f, with a zero and two poles, so about 90 degrees are left
    assert crossing == pytest.approx(5e8, rel=0.02)
    phase = math.degrees(math.atan(crossing / 1e5) - 2 * math.atan(crossing / 1e7))
    assert phase_margin == pytest.approx(180 + phase, abs=0.2)
    assert phase_margin == pytest.approx(92.3, abs=0.5)


def test_opened_netlist():
    text = datasheet.opened_netlist(NETLIST)
    assert "X9 VSS loop_load n2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5" in text
    assert "X20 loop_source IBIAS VSS sky130_fd_pr__res_high_po_0p35 l=3.5" in text
    assert "X21 n1 n2 tail VSS" in text and "X1 VSS VBN IBP VSS" in text
    comparator = text[text.index(".subckt comparator"):]
    assert comparator.index("vloop loop_load n1 dc 0 ac {vac_comparator}") < comparator.index(".ends comparator")
    assert "iloop 0 VBN dc 0 ac {iac_mirror}" in text[:text.index(".ends hyst_mirror")]


def test_opened_netlist_needs_exactly_one_device():
    with pytest.raises(wave.MeasureError, match="2 devices of comparator"):
        datasheet.opened_netlist(NETLIST.replace("X71 VSS n2 PUMP", "X72 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5\nX71 VSS n2 PUMP"))
    with pytest.raises(wave.MeasureError, match="0 devices of hyst_mirror"):
        datasheet.opened_netlist(NETLIST.replace("res_high_po_0p35", "res_xhigh"))
    with pytest.raises(wave.MeasureError, match="0 subcircuits comparator"):
        datasheet.opened_netlist(NETLIST.replace("comparator", "other"))
    with pytest.raises(wave.MeasureError, match="second line"):
        datasheet.opened_netlist(NETLIST.replace("w=2 l=0.5", "w=2\n+ l=0.5"))


def test_loop_needs_its_inputs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(wave.MeasureError, match="SIGNOFF_HEADER names no file"):
        datasheet.loop()
    with pytest.raises(wave.MeasureError, match="no such data file"):
        datasheet._injections(str(tmp_path), "mirror")
