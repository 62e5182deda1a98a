"""Input 1 dB compression point of known single-tone laws.

Convention as in the two-tone tests: a level P is the available power from a
50-ohm source into a matched input, so the port amplitude is A = sqrt(2 * 50 * P).
"""

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from placid_meas.compression import compression_point, smallest_rise
from placid_meas.errors import MeasureError
from placid_meas.twotone import tone_powers_dbm

A1 = 10.0
A3 = -1.15e5  # puts P1dB near -39 dBm
LOSS_1DB = 1 - 10 ** (-1 / 20)
LEVELS = np.arange(-70.0, -19.0, 3.0)


def amplitude(pin_dbm):
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (np.asarray(pin_dbm) / 10))


def dbm(amp):
    return 10 * math.log10(amp**2 / (2 * 50) / 1e-3)


def cubic_gain_db(levels, a1=A1, a3=A3):
    amp = amplitude(levels)
    return 20 * np.log10(np.abs(a1 + 0.75 * a3 * amp**2))


def cubic_p1db(a1=A1, a3=A3):
    return dbm(math.sqrt(LOSS_1DB / (0.75 * abs(a3 / a1))))


def abs_law_gain_db(levels, a1=A1, b=-300.0):
    # y = a1 x + b x abs(x): the fundamental of x abs(x) is 8 / (3 pi) A^2
    amp = amplitude(levels)
    return 20 * np.log10(np.abs(a1 + b * 8 / (3 * math.pi) * amp))


def tanh_fundamental(amp, points=4096):
    theta = 2 * np.pi * np.arange(points) / points
    return 2 * np.mean(np.tanh(amp * np.cos(theta)) * np.cos(theta))


def tanh_gain_db(levels, scale=50.0):
    # y = tanh(scale x), unity small-signal gain after dividing by scale
    return np.array([20 * math.log10(tanh_fundamental(scale * a) / (scale * a)) for a in amplitude(levels)])


def test_cubic_gives_its_analytic_point():
    assert cubic_p1db() == pytest.approx(-39.0, abs=0.3)
    result = compression_point(LEVELS, cubic_gain_db(LEVELS))
    assert result.reached
    assert result.small_signal_db == pytest.approx(20.0, abs=0.01)
    assert result.p_in_dbm == pytest.approx(cubic_p1db(), abs=0.01)


def test_abs_law_gives_its_analytic_point():
    expected = dbm(LOSS_1DB / (8 / (3 * math.pi) * 300.0 / A1))
    result = compression_point(np.arange(-90.0, -19.0, 4.0), abs_law_gain_db(np.arange(-90.0, -19.0, 4.0)))
    assert result.p_in_dbm == pytest.approx(expected, abs=0.03)


def test_tanh_gives_its_point():
    amp = brentq(lambda a: 20 * math.log10(tanh_fundamental(a) / a) + 1, 0.1, 2.0)
    expected = dbm(amp / 50.0)
    result = compression_point(LEVELS, tanh_gain_db(LEVELS))
    assert result.p_in_dbm == pytest.approx(expected, abs=0.05)


def test_factor_two_in_the_cubic_moves_3db():
    base = compression_point(LEVELS, cubic_gain_db(LEVELS)).p_in_dbm
    doubled = compression_point(LEVELS, cubic_gain_db(LEVELS, a3=2 * A3)).p_in_dbm
    assert base - doubled == pytest.approx(10 * math.log10(2), abs=0.02)


def test_waveforms_through_the_fft():
    time = np.arange(0, 40e-9 + 1e-13, 5e-12)
    gains = []
    for level in LEVELS:
        x = amplitude(level) * np.cos(2 * np.pi * 1e9 * time + 0.3)
        out = A1 * x + A3 * x**3
        gains.append(tone_powers_dbm(time, out, [1e9], t_start=20e-9)[0] - level)
    result = compression_point(LEVELS, gains)
    assert result.p_in_dbm == pytest.approx(cubic_p1db(), abs=0.02)


def test_linear_curve_is_not_reached():
    levels = np.array([-60.0, -50.0, -40.0, -30.0, -20.0])
    result = compression_point(levels, np.full(5, 18.0) - [0.0, 0.01, 0.05, 0.2, 0.6])
    assert not result.reached
    assert result.p_in_dbm is None
    assert result.largest_dbm == -20.0
    assert result.drop_at_largest_db == pytest.approx(0.6)


def test_expansion_does_not_count_as_compression():
    levels = np.array([-60.0, -50.0, -40.0, -30.0])
    result = compression_point(levels, [18.0, 18.1, 19.5, 20.0])
    assert not result.reached
    assert result.drop_at_largest_db == pytest.approx(-2.0)


def test_compressed_lowest_level_fails():
    with pytest.raises(MeasureError, match="not small-signal"):
        compression_point([-40.0, -37.0, -34.0], [18.0, 17.5, 16.8])


@pytest.mark.parametrize(
    "levels, gains, message",
    [
        ([-60.0, -50.0], [18.0, 18.0], "at least 3"),
        ([-60.0, -40.0, -50.0], [18.0, 17.0, 16.0], "rise strictly"),
        ([-60.0, -50.0, -50.0], [18.0, 17.0, 16.0], "rise strictly"),
        ([-60.0, -50.0, -40.0], [18.0, float("nan"), 16.0], "non-finite"),
        ([-60.0, float("nan"), -40.0], [18.0, 18.0, 16.0], "non-finite"),
        ([-60.0, -50.0, -40.0], [18.0, 18.0], "3 levels for 2 gains"),
    ],
)
def test_garbled_input_fails(levels, gains, message):
    with pytest.raises(MeasureError, match=message):
        compression_point(levels, gains)


def test_smallest_rise_finds_the_fall():
    rise = smallest_rise([-20, -10, -5, 0], [-30.0, -20.5, -18.0, -19.0])
    assert rise.smallest_db == pytest.approx(-1.0)
    assert (rise.from_dbm, rise.to_dbm) == (-5, 0)
    assert not rise.monotonic


def test_smallest_rise_of_a_rising_output_in_both_orders_of_steps():
    # unequal steps, the smaller first and then last
    assert smallest_rise([0, 1, 2], [0.0, 0.2, 1.2]).smallest_db == pytest.approx(0.2)
    assert smallest_rise([0, 1, 2], [0.0, 1.0, 1.2]).smallest_db == pytest.approx(0.2)
    assert smallest_rise([0, 1, 2], [0.0, 1.0, 1.2]).monotonic


def test_smallest_rise_refuses_bad_input():
    with pytest.raises(MeasureError):
        smallest_rise([0, 0, 1], [0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        smallest_rise([0], [0.0])
    with pytest.raises(MeasureError):
        smallest_rise([0, 1], [0.0, float("nan")])
