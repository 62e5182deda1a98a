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


# ------------------------------------------------------------ the pad's edge and its steep steps


def pad_n2(vctl, edge=0.72, width=0.01, top=1.75):
    """N2 as the pad's second control stage gives it: near 0 below the edge, near the supply above."""
    return 0.005 + top * 0.5 * (1 + np.tanh((vctl - edge) / width))


@pytest.mark.parametrize("order", ["sorted", "reversed"])
def test_half_swing_crossing_of_a_known_step(order):
    from placid_meas.control import half_swing_crossing

    vctl = np.arange(0, 1.8 + 1e-9, 5e-3)
    n2 = pad_n2(vctl)
    if order == "reversed":
        vctl, n2 = vctl[::-1], n2[::-1]
    # the tanh is odd about the edge, so half its swing sits there; a straight line between the
    # points 5 mV apart lands within a few tenths of a mV
    assert half_swing_crossing(vctl, n2) == pytest.approx(0.72, abs=2e-4)


def test_half_swing_crossing_refuses_a_flat_or_ringing_node_and_garbled_input():
    from placid_meas.control import half_swing_crossing

    vctl = np.arange(0, 1.8 + 1e-9, 5e-3)
    with pytest.raises(MeasureError, match="does not move"):
        half_swing_crossing(vctl, np.full(vctl.size, 0.9))
    with pytest.raises(MeasureError, match="2 times"):
        half_swing_crossing(vctl, pad_n2(vctl) - pad_n2(vctl, edge=1.2))
    n2 = pad_n2(vctl)
    n2[10] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        half_swing_crossing(vctl, n2)
    with pytest.raises(MeasureError, match="node voltages"):
        half_swing_crossing(vctl, pad_n2(vctl)[:-1])
    with pytest.raises(MeasureError, match="at least 3"):
        half_swing_crossing(vctl[:2], pad_n2(vctl[:2]))


def edge_law(vctl):
    """A 17 dB step over a 30 mV tanh about 0.7025 V (midway between two points of a 5 mV grid
    from 0.55 V) on a 30 dB/V law."""
    return -15.0 + 30.0 * (vctl - 0.55) + 8.5 * (1 + np.tanh((vctl - 0.7025) / 0.015))


@pytest.mark.parametrize("order", ["sorted", "reversed"])
def test_steep_steps_of_a_known_step(order):
    from placid_meas.control import steep_steps

    vctl = 0.55 + 5e-3 * np.arange(41)
    gain = edge_law(vctl)
    if order == "reversed":
        vctl, gain = vctl[::-1], gain[::-1]
    steep = steep_steps(vctl, gain, 40.0)
    # the steepest 5 mV step straddles the tanh's middle and takes its chord there
    chord = 8.5 * (np.tanh(0.0025 / 0.015) - np.tanh(-0.0025 / 0.015)) / 5e-3 + 30.0
    assert steep.slope == pytest.approx(chord, rel=1e-9)
    assert steep.at_v == pytest.approx(0.7025, abs=1e-9)
    assert steep.step_db == pytest.approx(chord * 5e-3, rel=1e-9)
    # steeper than 40 dB/V where 8.5 / (0.015 cosh^2) > 10 dB/V, within 40.6 mV of the middle:
    # the 17 steps whose middles lie 0 to 40 mV from it
    slopes = np.abs(np.diff(edge_law(0.55 + 5e-3 * np.arange(41)))) / 5e-3
    assert steep.over == int(np.count_nonzero(slopes > 40.0)) == 17
    assert steep.bounded


def test_steep_steps_at_the_sweep_end_are_only_a_lower_bound():
    from placid_meas.control import steep_steps

    vctl = 0.66 + 5e-3 * np.arange(21)
    steep = steep_steps(vctl, edge_law(vctl), 40.0)
    assert steep.first_over and not steep.last_over
    assert not steep.bounded


def test_steep_steps_refuse_garbled_input():
    from placid_meas.control import steep_steps

    vctl = 0.55 + 5e-3 * np.arange(41)
    gain = edge_law(vctl)
    with pytest.raises(MeasureError, match="share one VCTL"):
        steep_steps(np.append(vctl, vctl[-1]), np.append(gain, gain[-1]))
    with pytest.raises(MeasureError, match="positive slope"):
        steep_steps(vctl, gain, 0.0)
    gain[3] = np.inf
    with pytest.raises(MeasureError, match="non-finite"):
        steep_steps(vctl, gain)
    with pytest.raises(MeasureError, match="41 control voltages for 40 gains"):
        steep_steps(vctl, edge_law(vctl)[:-1])


def test_pad_state_from_its_gates():
    from placid_meas.control import pad_state

    # as the operating points give them at tt: VCTL 0.45, 0.675 and 0.9 V
    assert pad_state(1.614, 0.006, 1.8) == "in"
    assert pad_state(0.742, 0.021, 1.8) == "partial"
    assert pad_state(0.212, 1.756, 1.8) == "out"
    # both gates must be past their marks: MAS on with MAP still half on is the edge
    assert pad_state(0.379, 1.711, 1.98) == "partial"
    # the marks are inclusive
    assert pad_state(0.85 * 1.62, 0.15 * 1.62, 1.62) == "in"


@pytest.mark.parametrize("bad", [float("nan"), None, "high"])
def test_pad_state_refuses_garbled_input(bad):
    from placid_meas.control import pad_state

    with pytest.raises(MeasureError):
        pad_state(bad, 0.01, 1.8)
    with pytest.raises(MeasureError):
        pad_state(1.7, 0.01, bad)
    with pytest.raises(MeasureError, match="supply must be positive"):
        pad_state(1.7, 0.01, 0.0)
