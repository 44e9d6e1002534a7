import os

import numpy as np
import pytest

from meas import model, wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VIN = 1.8
VREF = 0.7
US = 1e-6
NS = 1e-9
CODE_BITS = {"00": (0, 0), "01": (1, 0), "10": (0, 1), "11": (1, 1)}


def make(columns):
    names = list(columns)
    return wave.Wave("synthetic", names, {name: np.asarray(columns[name], dtype=float) for name in names})


def logic(time, toggles, high=False, edge=0.1 * NS):
    """A logic level at VIN or 0 V that toggles at each time of toggles, with linear edges."""
    points, level = [(time[0], VIN if high else 0.0)], high
    for toggle in toggles:
        points += [(toggle - edge / 2, VIN if level else 0.0), (toggle + edge / 2, 0.0 if level else VIN)]
        level = not level
    points.append((time[-1], VIN if level else 0.0))
    xs, ys = zip(*points)
    return np.interp(time, xs, ys)


def code_columns(time, stretches):
    """hyst0 and hyst1 for (start, code) stretches."""
    hyst0, hyst1 = np.zeros_like(time), np.zeros_like(time)
    for start, code in stretches:
        bit0, bit1 = CODE_BITS[code]
        hyst0[time >= start] = VIN * bit0
        hyst1[time >= start] = VIN * bit1
    return hyst0, hyst1


def quiescent_case(high, low):
    # code 00 first with other currents, then code 01: pump falls at 148 us and rises at 188 us
    time = np.linspace(0, 200 * US, 20001)
    hyst0, hyst1 = code_columns(time, [(0.0, "00"), (100 * US, "01")])
    pump = logic(time, [48 * US, 88 * US, 148 * US, 188 * US], high=True)
    ivin = np.where(pump > VIN / 2, high, low)
    ivin[time < 100 * US] = 1e-3
    return make({"time": time, "ivin": ivin, "pump": pump, "vin": np.full_like(time, VIN),
                 "hyst0": hyst0, "hyst1": hyst1})


@pytest.mark.parametrize("high, low", [(50e-6, 40e-6), (40e-6, 50e-6)])
def test_quiescent_both_states(high, low):
    assert model.quiescent(quiescent_case(high, low)) == pytest.approx((high, low), rel=1e-6)


def test_quiescent_needs_loop_code():
    case = quiescent_case(50e-6, 40e-6)
    case["hyst0"][:] = 0.0
    with pytest.raises(wave.MeasureError, match="code 01"):
        model.quiescent(case)


# rise and fall delays of each code, in ns, unequal so that a swap or a mixed-up code shows
DELAYS = {"00": (9.0, 4.0), "01": (9.5, 4.5), "10": (10.0, 5.0), "11": (11.0, 3.0)}
TRIPS = {"00": (0.702, 0.698), "01": (0.704, 0.696), "10": (0.706, 0.694), "11": (0.708, 0.692)}


def delay_case(delays, answer=True):
    """Each code: INM up at 1.3 mV/ns through its upper trip, then down at 0.5 mV/ns through its lower one."""
    segment = 1000 * NS
    time = np.arange(0, 4 * segment, 0.05 * NS)
    inm = np.zeros_like(time)
    toggles = []
    for index, code in enumerate(model.CODES):
        start = index * segment
        upper, lower = TRIPS[code]
        bottom, top = lower - 0.02, upper + 0.02
        up_end = start + 100 * NS + (top - bottom) / 1.3e6
        down_start = up_end + 200 * NS
        down_end = down_start + (top - bottom) / 0.5e6
        inside = (time >= start) & (time < start + segment)
        inm[inside] = np.interp(time[inside], [start, start + 100 * NS, up_end, down_start, down_end],
                                [bottom, bottom, top, top, bottom])
        crossing_up = start + 100 * NS + (upper - bottom) / 1.3e6
        crossing_down = down_start + (top - lower) / 0.5e6
        rise, fall = delays[code]
        toggles += [crossing_up + fall * NS, crossing_down + rise * NS]
    if not answer:
        toggles = toggles[:-1]
    hyst0, hyst1 = code_columns(time, [(index * segment, code) for index, code in enumerate(model.CODES)])
    columns = {"time": time, "inm": inm, "pump": logic(time, toggles, high=True),
               "vin": np.full_like(time, VIN), "hyst0": hyst0, "hyst1": hyst1}
    found = {code: {"upper": upper, "lower": lower} for code, (upper, lower) in TRIPS.items()}
    return make(columns), found


def test_loop_delays_known_answer():
    case, found = delay_case(DELAYS)
    delays = model.loop_delays(case, found)
    for code, (rise, fall) in DELAYS.items():
        assert delays[code][0] == pytest.approx(rise * NS, abs=0.02 * NS)
        assert delays[code][1] == pytest.approx(fall * NS, abs=0.02 * NS)


def test_loop_delays_without_answer_fail():
    case, found = delay_case(DELAYS, answer=False)
    with pytest.raises(wave.MeasureError, match="11"):
        model.loop_delays(case, found)


def test_effective_resistance_known_answer():
    time = np.linspace(0, 20 * NS, 2001)
    amps = 5e-3 * np.exp(-time / (4 * NS))
    on = time < 10 * NS
    volts = np.where(on, 12.0 * amps, 200.0 * amps)
    assert model.effective_resistance(time, volts, amps, on) == pytest.approx(12.0, rel=1e-9)


def test_effective_resistance_without_current_fails():
    time = np.linspace(0, 20 * NS, 201)
    with pytest.raises(wave.MeasureError, match="no current"):
        model.effective_resistance(time, np.ones_like(time), np.zeros_like(time), time > 0)


def stage_case(series_on=2.1, series_off=1.1, parallel_on=2.0, parallel_off=1.0):
    """GCLK in single-cycle bursts every 80 ns, and gates that follow it with the given lags in ns."""
    time = np.arange(0, 400 * NS, 0.01 * NS)
    rises = np.arange(30 * NS, 380 * NS, 80 * NS)
    falls = rises + 10 * NS
    gclk = logic(time, sorted(np.concatenate((rises, falls))))
    series = logic(time, sorted(np.concatenate((rises + series_on * NS, falls + series_off * NS))))
    parallel = logic(time, sorted(np.concatenate((rises + parallel_off * NS, falls + parallel_on * NS))), high=True)
    return make({"time": time, "gclk": gclk, "g1": VIN - series, "g2": parallel, "g3": series,
                 "g4": parallel, "vin": np.full_like(time, VIN)})


def test_phase_timing_known_answer():
    delay, dead = model.phase_timing(stage_case(), 0, 400 * NS)
    assert delay == pytest.approx(1.05 * NS, abs=0.01 * NS)
    assert dead == pytest.approx(1.0 * NS, abs=0.01 * NS)


def test_phase_timing_takes_the_later_gate():
    case = stage_case()
    late = logic(case.time, sorted(np.concatenate((np.arange(30, 380, 80) + 3.1, np.arange(40, 380, 80) + 1.1)) * NS))
    case = make({**{name: case[name] for name in case.names}, "g3": late})
    delay, dead = model.phase_timing(case, 0, 400 * NS)
    assert dead == pytest.approx(1.5 * NS, abs=0.01 * NS)


def test_phase_timing_without_cycles_fails():
    case = stage_case()
    with pytest.raises(wave.MeasureError, match="whole pump cycles"):
        model.phase_timing(case, 0, 60 * NS)


def drive_case(per_switching, per_clock):
    """CLKG every 20 ns, GCLK on one edge in four until 800 ns, with charge pulses on each edge."""
    time = np.arange(0, 1200 * NS, 0.02 * NS)
    clock = np.arange(10 * NS, 1200 * NS, 20 * NS)
    gated = clock[(np.arange(len(clock)) % 4 == 1) & (clock < 800 * NS)]
    pulse = 0.5 * NS

    def pulses(edges, total):
        current = np.zeros_like(time)
        for edge in edges:
            current[(time >= edge) & (time < edge + pulse)] += total / pulse
        return current

    return make({"time": time, "gclk": logic(time, sorted(np.concatenate((gated, gated + 10 * NS)))),
                 "clkg": logic(time, sorted(np.concatenate((clock, clock + 10 * NS)))),
                 "vin": np.full_like(time, VIN), "iclock": pulses(clock, per_clock),
                 "idrive": pulses(gated, per_switching)})


@pytest.mark.parametrize("per_switching, per_clock", [(2.5e-12, 0.05e-12), (0.05e-12, 2.5e-12)])
def test_drive_charges_known_answer(per_switching, per_clock):
    found = model.drive_charges(drive_case(per_switching, per_clock), (100 * NS, 790 * NS), (850 * NS, 1190 * NS))
    assert found == pytest.approx((per_switching, per_clock), rel=0.01)


def test_drive_charges_need_an_idle_span():
    with pytest.raises(wave.MeasureError, match="idle"):
        model.drive_charges(drive_case(2.5e-12, 0.05e-12), (100 * NS, 790 * NS), (500 * NS, 790 * NS))


def test_capacitance_known_answer():
    time = np.linspace(0, 40 * NS, 4001)
    volts = np.interp(time, [10 * NS, 20 * NS], [0.0, 0.7])
    current = 0.9e-12 * np.gradient(volts, time)
    assert model.capacitance(time, current, volts, 5 * NS, 35 * NS) == pytest.approx(0.9e-12, rel=1e-3)


def test_capacitance_needs_a_step():
    time = np.linspace(0, 40 * NS, 401)
    with pytest.raises(wave.MeasureError, match="too small"):
        model.capacitance(time, np.zeros_like(time), np.full_like(time, 0.7), 5 * NS, 35 * NS)


@pytest.mark.parametrize("model_v, transistor_v", [(0.7031, 0.7009), (0.7009, 0.7031)])
def test_error_is_a_magnitude(model_v, transistor_v):
    assert model.error_mv(model_v, transistor_v) == pytest.approx(2.2, abs=1e-9)


@pytest.mark.parametrize("value", [None, float("nan")])
def test_error_without_a_mean_fails(value):
    with pytest.raises(wave.MeasureError, match="missing"):
        model.error_mv(value, 0.70)


def test_garbled_or_missing_data_fail(tmp_path):
    with pytest.raises(wave.MeasureError, match="not a number"):
        wave.read(os.path.join(CASES, "model_garbled.txt"))
    with pytest.raises(wave.MeasureError, match="no such"):
        wave.read(os.path.join(tmp_path, "stage.dat"))


def test_switches_need_their_columns():
    case = stage_case()
    with pytest.raises(wave.MeasureError, match="missing columns"):
        model.switch_figures(case, 0, 400 * NS)
