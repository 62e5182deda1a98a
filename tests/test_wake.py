"""Wake-up windows on a known tone: overshoot, settling time and the settled check"""

import math

import numpy as np
import pytest

from placid_meas.errors import MeasureError
from placid_meas.wake import mean_dbm, wake, window_powers

F0 = 1e9
SETTLED_DBM = -27.5
T_ENABLE = 50e-9
# (from, dB against settled) on 10 ns boundaries: off, then 4 dB over for 50 ns with 6 dB from 120 to
# 130 ns, then 3 dB under
SCHEDULE = ((0.0, -20.0), (100e-9, 4.0), (120e-9, 6.0), (130e-9, 4.0), (150e-9, -3.0), (300e-9, 0.0))


def amplitude(dbm):
    # peak volts of a tone of dbm into 50 ohm
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (np.asarray(dbm) / 10))


def tone(schedule=SCHEDULE, stop=1e-6, drift_db=0.0):
    """A 1 GHz tone whose level steps as the schedule says, on an ngspice-like grid; drift_db adds a
    ramp in dB from 600 ns to the end."""
    steps = np.random.default_rng(11).uniform(15e-12, 25e-12, int(stop / 15e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < stop - 1e-12], stop)
    level = np.full_like(time, np.nan)
    for start, offset in schedule:
        level[time >= start] = SETTLED_DBM + offset
    level += drift_db * np.clip((time - 600e-9) / (stop - 600e-9), 0, None)
    return time, amplitude(level) * np.cos(2 * np.pi * F0 * time + 0.3)


def test_windows_read_the_known_levels():
    starts, powers = window_powers(*tone(), F0)
    assert starts.size == 100
    assert starts[10] == pytest.approx(100e-9)
    # the spline across a step moves the windows beside it by up to 0.05 dB
    np.testing.assert_allclose(powers[:10], SETTLED_DBM - 20, atol=0.1)
    np.testing.assert_allclose(powers[[10, 11, 13, 14]], SETTLED_DBM + 4, atol=0.1)
    assert powers[12] == pytest.approx(SETTLED_DBM + 6, abs=0.1)
    np.testing.assert_allclose(powers[15:30], SETTLED_DBM - 3, atol=0.1)
    np.testing.assert_allclose(powers[30:], SETTLED_DBM, atol=0.01)


def test_known_overshoot_and_settling():
    result = wake(*window_powers(*tone(), F0), T_ENABLE)
    assert result.settled_dbm == pytest.approx(SETTLED_DBM, abs=0.01)
    # over, not the 20 dB under before EN: the sign counts
    assert result.overshoot_db == pytest.approx(6.0, abs=0.02)
    assert result.peak_start == pytest.approx(120e-9)
    # the last window more than 1 dB off ends at 300 ns
    assert result.settle == pytest.approx(300e-9 - T_ENABLE, abs=1e-12)


def test_a_wake_from_below_has_no_overshoot():
    schedule = ((0.0, -20.0), (100e-9, -6.0), (200e-9, -0.5), (250e-9, 0.0))
    result = wake(*window_powers(*tone(schedule), F0), T_ENABLE)
    assert 0.0 <= result.overshoot_db < 0.02
    assert result.settle == pytest.approx(200e-9 - T_ENABLE, abs=1e-12)


def test_mean_is_of_power():
    assert mean_dbm([0.0, 10.0]) == pytest.approx(10 * math.log10(5.5))
    assert mean_dbm([10.0, 0.0]) == pytest.approx(10 * math.log10(5.5))


def test_a_drifting_end_is_not_settled():
    # 0.3 dB of drift over the last 400 ns: the two late groups are 0.15 dB apart
    with pytest.raises(MeasureError, match="not settled"):
        wake(*window_powers(*tone(drift_db=0.3), F0), T_ENABLE)


@pytest.mark.parametrize("start, message", [(750e-9, "has not settled"), (850e-9, "inside the late windows")])
def test_a_late_excursion_is_not_settled(start, message):
    # 3 dB for 10 ns in the earlier group, or between the two groups
    schedule = SCHEDULE + ((start, 3.0), (start + 10e-9, 0.0))
    with pytest.raises(MeasureError, match=message):
        wake(*window_powers(*tone(schedule), F0), T_ENABLE)


def test_no_excursion_after_enable_is_refused():
    schedule = ((0.0, 0.0),)
    with pytest.raises(MeasureError, match="no settling seen"):
        wake(*window_powers(*tone(schedule), F0), T_ENABLE)


def test_garbled_input_fails():
    time, volts = tone()
    with pytest.raises(MeasureError):
        window_powers(time[:3], volts[:3], F0)
    with pytest.raises(MeasureError):
        window_powers(time, volts, F0, window=0.0)
    # a window that holds no whole number of periods
    with pytest.raises(MeasureError, match="bin"):
        window_powers(time, volts, F0, window=10.5e-9)
    bad = volts.copy()
    bad[5000] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        window_powers(time, bad, F0)
    starts, powers = window_powers(time, volts, F0)
    with pytest.raises(MeasureError, match="window starts"):
        wake(starts[:-1], powers, T_ENABLE)
    with pytest.raises(MeasureError, match="too few"):
        wake(starts[:20], powers[:20], T_ENABLE)
    with pytest.raises(MeasureError, match="enable"):
        wake(starts, powers, 900e-9)
    with pytest.raises(MeasureError, match="no window"):
        mean_dbm([])
