"""The attenuator's fits: synthetic laws with known parameters come back, bad input fails."""

import numpy as np
import pytest

from placid_meas.errors import MeasureError
from placid_meas.modelfit import (
    FitError,
    attenuator_network,
    attenuator_s21,
    channel_conductance,
    degenerated_stage_law,
    fit_degenerated_stage,
    fit_linear_capacitance,
    fit_series_arm,
    fit_shunt_switch,
    fit_square_stage,
    soft_floor,
    square_stage_law,
    thermal_voltage,
)
from placid_meas.sparams import db

UT = thermal_voltage(27)
# control stage 1 (N1 from VCTL) and stage 2 (N2 from N1) like the attenuator's at tt
STAGE1 = (1.751, 0.349, 0.052, 4.28, 3.35, 0.387, 0.166)
STAGE2 = (1.742, 0.495, 1.51, 181.0, 0.0123, 0.447)
# RA and MAS (series arm), MAP (shunt switch)
SERIES = (45.2, 0.563, 0.670, 1.85, 1.25)
SWITCH = (0.664, 0.650, 1.53, 1.01)
VCTL = np.linspace(0.0, 1.8, 256)


def n1_n2():
    n1 = degenerated_stage_law(STAGE1, VCTL)
    return n1, square_stage_law(STAGE2, n1, UT)


def test_soft_floor_holds_its_floor_and_passes_high_values():
    assert soft_floor(-10.0, 0.4, 0.1) == pytest.approx(0.4, abs=1e-3)
    assert soft_floor(1.7, 0.4, 0.1) == pytest.approx(1.7, abs=0.01)
    # the knee: half of it above the floor where raw meets the floor
    assert soft_floor(0.4, 0.4, 0.1) == pytest.approx(0.45)


def test_stage1_law_recovered_within_one_percent_in_either_order():
    n1, _ = n1_n2()
    for order in (slice(None), slice(None, None, -1)):
        fit = fit_degenerated_stage(VCTL[order], n1[order])
        for name, true in zip(("vhi", "vt", "w", "k", "a", "vlo", "dl"), STAGE1):
            assert fit.params[name] == pytest.approx(true, rel=0.01), name
        assert fit.max_error_v < 1e-4


def test_stage2_law_recovered_within_one_percent():
    n1, n2 = n1_n2()
    fit = fit_square_stage(n1, n2, UT)
    for name, true in zip(("vhi", "vt", "nslope", "k", "vlo", "dl"), STAGE2):
        assert fit.params[name] == pytest.approx(true, rel=0.01), name
    assert fit.max_error_v < 1e-4


def test_series_arm_recovered_within_one_percent():
    _, n2 = n1_n2()
    g = 1 / SERIES[0] + channel_conductance(SERIES[1:], n2, UT)
    fit = fit_series_arm(n2, g, UT)
    for name, true in zip(("ra", "beta", "vt", "nslope", "theta"), SERIES):
        assert fit.params[name] == pytest.approx(true, rel=0.01), name
    assert fit.max_error_pct < 0.1


def test_shunt_switch_recovered_within_one_percent():
    n1, _ = n1_n2()
    g = channel_conductance(SWITCH, n1, UT)
    fit = fit_shunt_switch(n1, g, UT)
    for name, true in zip(("beta", "vt", "nslope", "theta"), SWITCH):
        assert fit.params[name] == pytest.approx(true, rel=0.01), name
    assert fit.max_error_pct < 0.1


def test_channel_conductance_in_strong_inversion():
    # far above threshold: beta Vov / (1 + theta Vov)
    g = channel_conductance((0.5, 0.5, 1.5, 1.0), 1.5, UT)
    assert g == pytest.approx(0.5 * 1.0 / 2.0, rel=1e-3)


def test_linear_capacitance_recovered():
    n1, n2 = n1_n2()
    c = 60e-15 - 33e-15 * n1 - 17e-15 * n2
    (c0, c1, c2), error = fit_linear_capacitance(n1, n2, c)
    assert (c0, c1, c2) == pytest.approx((60e-15, -33e-15, -17e-15), rel=1e-6)
    assert error < 1e-20


def test_attenuator_network_reads_back_its_arms():
    omega = 2 * np.pi * 1e9
    y = np.zeros((3, 3), complex)

    def branch(i, j, value):
        y[i, i] += value
        y[j, j] += value
        y[i, j] -= value
        y[j, i] -= value

    series = 1 / 45.2 + 1j * omega * 10e-15
    switch = 1 / 2.9 + 1j * omega * 5e-15
    branch(0, 1, series)
    branch(1, 2, switch)
    y[0, 0] += 1j * omega * 110e-15
    y[2, 2] += 1 / 5.55
    # the core's input at RFA, which the attenuator's elements must not hold
    y[1, 1] += 0.02 + 1j * omega * 440e-15
    net = attenuator_network(np.linalg.inv(y))
    assert net["series"] == pytest.approx(series)
    assert net["switch"] == pytest.approx(switch)
    assert net["rfin"] == pytest.approx(1j * omega * 110e-15)
    assert net["pb"] == pytest.approx(1 / 5.55)


def test_attenuator_s21_known_answers():
    zero = np.zeros(1)
    # 50 ohm in series: 2 / 3; 25 ohm to ground (a switch of 0 ohm and RB = 25): 1 / 2
    assert float(db(attenuator_s21(1 / 50, zero, zero, 1 / 5.55)[0])) == pytest.approx(20 * np.log10(2 / 3))
    assert float(db(attenuator_s21(1e9, zero, 1e9, 1 / 25)[0])) == pytest.approx(20 * np.log10(0.5), abs=1e-4)
    # the drawn L-pad, 45 ohm and 8.45 ohm: ABCD [[1 + 45 / 8.45, 45], [1 / 8.45, 1]]
    expected = 2 / (1 + 45 / 8.45 + 45 / 50 + 50 / 8.45 + 1)
    got = attenuator_s21(1 / 45, zero, 1 / 2.9, 1 / 5.55)[0]
    assert abs(got) == pytest.approx(expected, rel=1e-9)
    assert float(db(got)) == pytest.approx(-17.0, abs=0.05)


def test_a_stage_the_law_cannot_follow_fails():
    n1, _ = n1_n2()
    wobbly = n1 + 0.05 * np.sin(30 * VCTL)
    # refused either for its miss or for a parameter driven to its bound
    with pytest.raises(FitError, match="misses|bound"):
        fit_degenerated_stage(VCTL, wobbly)


@pytest.mark.parametrize(
    "vin, vout, message",
    [
        (VCTL, np.full(VCTL.size, np.nan), "finite"),
        (VCTL[:10], np.linspace(1.7, 0.4, 10), "at least"),
        (VCTL, np.linspace(1.7, 1.6, VCTL.size), "does not switch"),
        (VCTL, np.linspace(0.4, 1.7, VCTL.size), "does not invert"),
        (VCTL, np.ones(VCTL.size - 1), "one length"),
    ],
)
def test_garbled_stage_input_fails(vin, vout, message):
    with pytest.raises(MeasureError, match=message):
        fit_degenerated_stage(vin, vout)
    with pytest.raises(MeasureError, match=message):
        fit_square_stage(vin, vout, UT)


@pytest.mark.parametrize(
    "g, message",
    [
        (np.full(VCTL.size, np.nan), "finite"),
        (-np.ones(VCTL.size), "not positive"),
        (np.full(VCTL.size, 0.02), "does not switch"),
    ],
)
def test_garbled_switch_input_fails(g, message):
    _, n2 = n1_n2()
    with pytest.raises(MeasureError, match=message):
        fit_series_arm(n2, g, UT)
    with pytest.raises(MeasureError, match=message):
        fit_shunt_switch(n2, g, UT)


def test_short_switch_input_fails():
    _, n2 = n1_n2()
    g = 1 / SERIES[0] + channel_conductance(SERIES[1:], n2, UT)
    with pytest.raises(MeasureError, match="at least"):
        fit_series_arm(n2[-5:], g[-5:], UT)
    with pytest.raises(MeasureError, match="at least"):
        fit_shunt_switch(n2[-5:], g[-5:], UT)


def test_capacitance_with_gates_that_do_not_move_apart_fails():
    n1, _ = n1_n2()
    with pytest.raises(FitError, match="move apart"):
        fit_linear_capacitance(n1, 2 * n1, 1e-13 * np.ones_like(n1))
    with pytest.raises(MeasureError, match="one length"):
        fit_linear_capacitance(n1, n1[:-1], 1e-13 * np.ones_like(n1))


def test_attenuator_network_refuses_a_bad_matrix():
    with pytest.raises(FitError, match="3 x 3"):
        attenuator_network(np.eye(2))
    z = np.eye(3, dtype=complex)
    z[0, 1] = np.nan
    with pytest.raises(FitError, match="finite"):
        attenuator_network(z)
    with pytest.raises(FitError, match="singular"):
        attenuator_network(np.ones((3, 3)))
