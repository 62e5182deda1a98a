"""The attenuator's fits: synthetic laws with known parameters come back, bad input fails."""

import numpy as np
import pytest

from placid_meas.errors import MeasureError
from placid_meas.modelfit import (
    FitError,
    attenuator_network,
    attenuator_s21,
    channel_conductance,
    control_chain,
    degenerated_stage_law,
    fit_degenerated_stage,
    fit_linear_capacitance,
    fit_series_arm,
    fit_shunt_switch,
    fit_square_stage,
    fit_switched_supply,
    soft_floor,
    square_stage_law,
    switched_supply_law,
    thermal_voltage,
)
from placid_meas.sparams import db

UT = thermal_voltage(27)
# the loads' supplies VDDE1 and VDDE2 (one law for both), control stage 1 (N1 from VCTL) and
# stage 2 (N2 from N1) like the attenuator's at tt
SUPPLY = (1.796, 0.0227)
STAGE1 = (-0.011, 0.347, 0.0506, 4.22, 3.23, 0.381, 0.140, 1.61)
STAGE2 = (0.564, 1.85, 380.0, 0.0127, 0.438)
# RA and MAS (series arm), MAP (shunt switch)
SERIES = (45.2, 0.563, 0.670, 1.85, 1.25)
SWITCH = (0.664, 0.650, 1.53, 1.01)
VCTL = np.linspace(0.0, 1.8, 256)


def n1_n2(vctl=VCTL):
    n1, n2, _, _ = control_chain(STAGE1, STAGE2, SUPPLY, vctl, UT)
    return n1, n2


def chain():
    return control_chain(STAGE1, STAGE2, SUPPLY, VCTL, UT)


def test_soft_floor_holds_its_floor_and_passes_high_values():
    assert soft_floor(-10.0, 0.4, 0.1) == pytest.approx(0.4, abs=1e-3)
    assert soft_floor(1.7, 0.4, 0.1) == pytest.approx(1.7, abs=0.01)
    # the knee: half of it above the floor where raw meets the floor, at any power
    assert soft_floor(0.4, 0.4, 0.1) == pytest.approx(0.45)
    assert soft_floor(0.4, 0.4, 0.1, 1.6) == pytest.approx(0.45)
    # a lower power rounds the corner over a wider span
    assert soft_floor(0.5, 0.4, 0.1, 1.2) > soft_floor(0.5, 0.4, 0.1, 2.0)


def test_control_chain_solves_each_supply_with_its_own_load():
    n1, n2, vdde1, vdde2 = chain()
    assert vdde1 == pytest.approx(switched_supply_law(SUPPLY, n1), abs=1e-9)
    assert vdde2 == pytest.approx(switched_supply_law(SUPPLY, n2), abs=1e-9)
    assert n1 == pytest.approx(degenerated_stage_law(STAGE1, VCTL, vdde1), abs=1e-12)
    assert n2 == pytest.approx(square_stage_law(STAGE2, n1, vdde2, UT), abs=1e-12)
    # each supply sags by tens of mV while its own stage conducts, and at opposite ends of VCTL:
    # VDDE1 is lowest at maximum gain (MC1 on), VDDE2 at minimum gain (MC2 on)
    for vdde in (vdde1, vdde2):
        assert 0.02 < vdde.max() - vdde.min() < 0.05
    assert vdde1[-1] < vdde1[0] - 0.02
    assert vdde2[0] < vdde2[-1] - 0.02
    # with no resistance in MEN1 and MEN2, both supplies are vdde0 and the chain is the two laws in turn
    n1_0, n2_0, vdde1_0, vdde2_0 = control_chain(STAGE1, STAGE2, (SUPPLY[0], 0.0), VCTL, UT)
    assert vdde1_0 == pytest.approx(SUPPLY[0], abs=1e-9)
    assert vdde2_0 == pytest.approx(SUPPLY[0], abs=1e-9)
    assert n2_0 == pytest.approx(square_stage_law(STAGE2, degenerated_stage_law(STAGE1, VCTL, SUPPLY[0]), SUPPLY[0], UT))


def test_switched_supply_recovered_from_both_loads():
    n1, n2, vdde1, vdde2 = chain()
    fit = fit_switched_supply(vdde1, n1, vdde2, n2)
    assert fit.params["vdde0"] == pytest.approx(SUPPLY[0], rel=1e-6)
    assert fit.params["kmen"] == pytest.approx(SUPPLY[1], rel=1e-6)
    assert max(fit.max_error_v_each) < 1e-9


def test_supply_that_rises_with_load_current_fails():
    n1, n2, vdde1, vdde2 = chain()
    with pytest.raises(FitError, match="rise"):
        fit_switched_supply(2 * SUPPLY[0] - vdde1, n1, 2 * SUPPLY[0] - vdde2, n2)
    with pytest.raises(MeasureError, match="at least"):
        fit_switched_supply(vdde1[:5], n1[:5], vdde2[:5], n2[:5])


def test_supply_that_follows_the_other_load_fails():
    # the old one-switch law, VDDE2 lowered by both loads' current: the shared law misses it
    n1, n2, vdde1, _ = chain()
    vdde0, kmen = SUPPLY
    shared = (vdde0 + kmen * (n1 + n2)) / (1 + 2 * kmen)
    with pytest.raises(FitError, match="misses VDDE"):
        fit_switched_supply(vdde1, n1, shared, n2)


@pytest.mark.parametrize(
    "which, message",
    [("nan", "finite"), ("short", "one length"), ("still", "drop moves")],
)
def test_garbled_supply_input_fails(which, message):
    n1, n2, vdde1, vdde2 = chain()
    if which == "nan":
        vdde2 = vdde2.copy()
        vdde2[7] = np.nan
    elif which == "short":
        n2 = n2[:-1]
    else:
        # RL2 carrying no current over the grid: N2 stays at its supply
        n2 = vdde2.copy()
    with pytest.raises(MeasureError, match=message):
        fit_switched_supply(vdde1, n1, vdde2, n2)


def test_stage1_law_recovered_within_one_percent_in_either_order():
    n1, _, vdde, _ = chain()
    for order in (slice(None), slice(None, None, -1)):
        fit = fit_degenerated_stage(VCTL[order], vdde[order], n1[order])
        for name, true in zip(("off", "vt", "w", "k", "a", "vlo", "dl", "p"), STAGE1):
            assert fit.params[name] == pytest.approx(true, rel=0.01), name
        assert fit.max_error_v < 1e-4


def test_stage2_law_recovered_within_one_percent():
    n1, n2, _, vdde = chain()
    fit = fit_square_stage(n1, vdde, n2, UT)
    for name, true in zip(("vt", "nslope", "k", "vlo", "dl"), STAGE2):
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
    n1, _, vdde, _ = chain()
    wobbly = n1 + 0.05 * np.sin(30 * VCTL)
    # refused either for its miss or for a parameter driven to its bound
    with pytest.raises(FitError, match="misses|bound"):
        fit_degenerated_stage(VCTL, vdde, wobbly)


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
    vdde = np.full(vin.size, 1.76)
    with pytest.raises(MeasureError, match=message):
        fit_degenerated_stage(vin, vdde, vout)
    with pytest.raises(MeasureError, match=message):
        fit_square_stage(vin, vdde, vout, UT)


def test_stage_with_its_supply_below_its_output_fails():
    n1, n2, vdde1, vdde2 = chain()
    with pytest.raises(FitError, match="below the output"):
        fit_degenerated_stage(VCTL, vdde1 - 0.3, n1)
    with pytest.raises(FitError, match="below the output"):
        fit_square_stage(n1, vdde2 - 0.3, n2, UT)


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


def test_stage2_whose_input_never_turns_it_off_recovered():
    # N1's floor above MC2's threshold (ff_hot): N2 never reaches the supply of its load
    n1 = np.linspace(0.43, 1.93, 200)
    vdde = np.full(n1.size, 1.93)
    law = (0.49, 1.65, 210.0, 0.019, 0.52)
    fit = fit_square_stage(n1, vdde, square_stage_law(law, n1, vdde, UT), UT)
    for name, true in zip(("vt", "nslope", "k", "vlo", "dl"), law):
        assert fit.params[name] == pytest.approx(true, rel=0.01), name


def test_off_switch_a_few_microsiemens_below_zero_is_accepted():
    n1, _ = n1_n2()
    g = channel_conductance(SWITCH, n1, UT) - 2e-5
    fit = fit_shunt_switch(n1, g, UT)
    assert fit.params["vt"] == pytest.approx(SWITCH[1], abs=0.02)
    with pytest.raises(FitError, match="not positive"):
        fit_shunt_switch(n1, channel_conductance(SWITCH, n1, UT) - 1e-3, UT)
