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
