"""Gain-control law: steepest slope and span of a known law"""

import numpy as np
import pytest

from placid_meas.control import control_slope, control_span
from placid_meas.errors import MeasureError

SUPPLY = 1.8
VCTL = SUPPLY * np.arange(9) / 8


def test_linear_law():
    gain = -5.0 + 12.5 * VCTL  # -5 to 17.5 dB
    assert control_slope(VCTL, gain) == pytest.approx(12.5, rel=1e-9)
    span = control_span(VCTL, gain)
    assert span.range_db == pytest.approx(22.5)
    assert (span.v_low, span.v_high) == pytest.approx((0.9 * SUPPLY, 0.1 * SUPPLY), rel=1e-9)
    assert span.span == pytest.approx(0.8 * SUPPLY, rel=1e-9)


@pytest.mark.parametrize("direction", ["rising", "falling"])
@pytest.mark.parametrize("order", ["sorted", "reversed", "shuffled"])
def test_either_direction_and_order(direction, order):
    gain = 20.0 - 25.0 * (VCTL if direction == "falling" else SUPPLY - VCTL)
    index = {"sorted": np.arange(9), "reversed": np.arange(9)[::-1], "shuffled": np.array([4, 0, 8, 2, 6, 1, 7, 3, 5])}[order]
    assert control_slope(VCTL[index], gain[index]) == pytest.approx(25.0, rel=1e-9)
    span = control_span(VCTL[index], gain[index])
    assert span.span == pytest.approx(0.8 * SUPPLY, rel=1e-9)
    # the 10 % point sits next to the maximum-gain end
    near_max = 0.1 * SUPPLY if direction == "falling" else 0.9 * SUPPLY
    assert span.v_low == pytest.approx(near_max, rel=1e-9)


def test_steep_law_in_the_upper_half():
    # as the first cut at tt: flat below half the supply, 47 dB/V at the steepest
    gain = np.array([-2.3, -2.3, -2.3, -2.2, -1.9, 3.7, 14.3, 17.7, 18.8])
    assert control_slope(VCTL, gain) == pytest.approx((14.3 - 3.7) / 0.225, rel=1e-9)
    span = control_span(VCTL, gain)
    low = 18.8 - 0.1 * 21.1
    high = 18.8 - 0.9 * 21.1
    v_low = VCTL[6] + (low - 14.3) / (17.7 - 14.3) * 0.225
    v_high = VCTL[4] + (high - -1.9) / (3.7 - -1.9) * 0.225
    assert (span.v_low, span.v_high) == pytest.approx((v_low, v_high), rel=1e-9)
    assert span.span == pytest.approx(v_low - v_high, rel=1e-9)


def test_factor_two_in_the_slope_shows():
    assert control_slope(VCTL, 40.0 * VCTL) == pytest.approx(2 * control_slope(VCTL, 20.0 * VCTL))
    assert control_span(VCTL, 40.0 * VCTL).span == pytest.approx(control_span(VCTL, 20.0 * VCTL).span)


@pytest.mark.parametrize(
    "vctl, gain, message",
    [
        ([0.0, 1.8], [0.0, 18.0], "at least 3"),
        ([0.0, 0.9, 0.9], [0.0, 9.0, 18.0], "share one VCTL"),
        ([0.0, 0.9, 1.8], [0.0, float("nan"), 18.0], "non-finite"),
        ([0.0, 0.9, 1.8], [0.0, 9.0], "3 control voltages for 2"),
    ],
)
def test_bad_law_fails(vctl, gain, message):
    with pytest.raises(MeasureError, match=message):
        control_slope(vctl, gain)
    with pytest.raises(MeasureError, match=message):
        control_span(vctl, gain)


def test_law_with_equal_ends_has_no_span():
    with pytest.raises(MeasureError, match="same at both ends"):
        control_span([0.0, 0.9, 1.8], [5.0, 9.0, 5.0])
