"""Settling of a slow node: period means, window checks, settling time"""

import math

import numpy as np
import pytest

from placid_meas.errors import MeasureError
from placid_meas.settle import crossing_time, period_mean, settling_time, window_settle

TAU = 100e-9
T0 = 50e-9
FINAL = 1.381
STEP = 0.3  # volts to go at T0
PERIOD = 1e-9


def time_grid(stop=2e-6):
    # ngspice-like 20 ps steps with some jitter
    steps = np.random.default_rng(3).uniform(15e-12, 25e-12, int(stop / 15e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 1e-12], stop)


def exponential(time, ripple=0.0):
    # settles from FINAL - STEP at T0 with TAU, carrying a 1 GHz ripple of the given amplitude
    rise = np.where(time > T0, STEP * np.exp(-(time - T0) / TAU), STEP)
    return FINAL - rise + ripple * np.sin(2 * np.pi * 1e9 * time)


def test_period_mean_removes_the_tone_and_keeps_the_exponential():
    time = time_grid()
    at = np.array([300e-9, 600e-9])
    means = period_mean(time, exponential(time, ripple=0.2e-3), PERIOD, at)
    np.testing.assert_allclose(means, exponential(at), atol=2e-6)


def test_known_exponential_settles_at_the_known_time():
    time = time_grid()
    values = exponential(time, ripple=0.2e-3)
    expected = TAU * math.log(STEP / 1e-3)  # 570 ns
    found = settling_time(time, values, T0, 2e-6, FINAL, 1e-3, PERIOD)
    assert found == pytest.approx(expected, abs=1e-9)
    # a tolerance ten times larger is 230 ns earlier
    assert settling_time(time, values, T0, 2e-6, FINAL, 10e-3, PERIOD) == pytest.approx(expected - TAU * math.log(10), abs=1e-9)


def test_falling_exponential_settles_the_same():
    time = time_grid()
    values = 2 * FINAL - exponential(time)
    assert settling_time(time, values, T0, 2e-6, FINAL, 1e-3, PERIOD) == pytest.approx(TAU * math.log(STEP / 1e-3), abs=1e-9)


def test_a_trace_that_never_settles_fails():
    time = time_grid()
    drift = FINAL - 0.3 + 0.1 * time / 1e-6
    with pytest.raises(MeasureError, match="does not settle"):
        settling_time(time, drift, T0, 2e-6, FINAL, 1e-3, PERIOD)


def test_a_trace_that_never_moves_fails():
    time = time_grid()
    with pytest.raises(MeasureError, match="no settling seen"):
        settling_time(time, np.full(time.size, FINAL), T0, 2e-6, FINAL, 1e-3, PERIOD)


def test_window_of_a_settled_trace():
    time = time_grid()
    window = window_settle(time, exponential(time, ripple=0.2e-3), 1.8e-6, 1.9e-6, PERIOD)
    assert window.mean == pytest.approx(FINAL, abs=1e-6)
    assert window.spread < 1e-6 and window.deviation < 1e-6
    window.require("VG", 0.3e-3)


def test_window_still_moving_is_refused():
    time = time_grid()
    # from 0.4 to 0.5 us the exponential still moves 5.7 mV
    window = window_settle(time, exponential(time), 0.4e-6, 0.5e-6, PERIOD)
    first, last = 0.4e-6 + PERIOD / 2, 0.5e-6 - PERIOD / 2
    expected = STEP * (math.exp(-(first - T0) / TAU) - math.exp(-(last - T0) / TAU))
    assert expected == pytest.approx(5.7e-3, abs=0.05e-3)
    assert window.spread == pytest.approx(expected, rel=1e-3)
    assert window.deviation == pytest.approx(expected, rel=1e-3)
    assert window.end == pytest.approx(FINAL - STEP * math.exp(-(last - T0) / TAU), abs=1e-7)
    with pytest.raises(MeasureError, match="not settled"):
        window.require("VG", 0.3e-3)


def test_raw_ripple_alone_would_fail_without_the_period_mean():
    time = time_grid()
    values = exponential(time, ripple=0.2e-3)
    inside = (time >= 1.8e-6) & (time <= 1.9e-6)
    assert np.ptp(values[inside]) > 0.3e-3
    assert window_settle(time, values, 1.8e-6, 1.9e-6, PERIOD).spread < 0.01e-3


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_time(rising):
    time = np.linspace(0, 100e-9, 101)
    ramp = np.clip(time / 100e-9, 0, 1) * 1.8
    values = ramp if rising else 1.8 - ramp
    assert crossing_time(time, values, 0.9, rising=rising) == pytest.approx(50e-9, rel=1e-9)
    with pytest.raises(MeasureError, match="does not"):
        crossing_time(time, values, 0.9, rising=not rising)


def test_garbled_input_fails():
    time = time_grid(200e-9)
    values = exponential(time)
    bad = values.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        window_settle(time, bad, 100e-9, 150e-9, PERIOD)
    with pytest.raises(MeasureError, match="monotonic"):
        window_settle(time[::-1], values, 100e-9, 150e-9, PERIOD)
    with pytest.raises(MeasureError, match="outside the trace"):
        window_settle(time, values, 150e-9, 250e-9, PERIOD)
    with pytest.raises(MeasureError, match="empty window"):
        window_settle(time, values, 150e-9, 100e-9, PERIOD)
    with pytest.raises(MeasureError, match="must match"):
        settling_time(time, values[:-1], T0, 190e-9, FINAL, 1e-3, PERIOD)
