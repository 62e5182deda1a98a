"""The model's fits: synthetic laws with known parameters come back, bad input fails."""

import numpy as np
import pytest

from placid_meas.errors import MeasureError
from placid_meas.modelfit import (
    NODES,
    FitError,
    core_network,
    cubic_for_iip3,
    feedback_law,
    fit_capacitance,
    fit_feedback,
    fit_tracker,
    solve_gamma,
    thermal_voltage,
    tracker_law,
)

UT = thermal_voltage(27)
VREP = 0.69
# RP2, beta, vt, n, theta of a feedback device like MF2 at tt
FEEDBACK = (420.0, 0.45, 0.47, 1.35, 0.25)
# release, width, step, pair slope, sqrt term, MK onset, MK square law, ceiling, knee
TRACKER = (1.565, 0.0015, 0.45, 0.36, 0.05, 0.81, 7.9, 1.769, 0.28)


def vg_grid():
    return np.concatenate([np.full(5, VREP), np.linspace(1.0, 1.85, 27)])


def test_feedback_law_recovered_within_one_percent():
    vg = vg_grid()
    fit = fit_feedback(vg, feedback_law(FEEDBACK, vg, VREP, UT), VREP, UT)
    for name, true in zip(("rp", "beta", "vt", "nslope", "theta"), FEEDBACK):
        assert fit.params[name] == pytest.approx(true, rel=0.01), name
    assert fit.max_error_pct < 0.1


def test_feedback_law_with_a_noisy_grid_still_close():
    vg = vg_grid()
    rng = np.random.default_rng(7)
    g = feedback_law(FEEDBACK, vg, VREP, UT) * (1 + 1e-3 * rng.standard_normal(vg.size))
    fit = fit_feedback(vg, g, VREP, UT)
    assert fit.params["rp"] == pytest.approx(FEEDBACK[0], rel=0.01)
    assert fit.params["vt"] == pytest.approx(FEEDBACK[2], rel=0.01)


def test_tracker_law_recovered_within_one_percent():
    vctl = np.linspace(1.8, 0.0, 181)
    vg = tracker_law(TRACKER, vctl, VREP)
    fit = fit_tracker(vctl, vg, VREP)
    for name in ("vrel", "vmd", "kp", "vk", "kk", "vgc"):
        true = TRACKER[("vrel", "wrel", "vmd", "kp", "kq", "vk", "kk", "vgc", "dlc").index(name)]
        assert fit.params[name] == pytest.approx(true, rel=0.01), name
    assert fit.max_error_v < 1e-4


def test_tracker_that_never_releases_fails():
    vctl = np.linspace(1.8, 0.0, 50)
    with pytest.raises(FitError, match="does not release"):
        fit_tracker(vctl, np.full(vctl.size, VREP), VREP)


@pytest.mark.parametrize(
    "vg, g, message",
    [
        (np.linspace(0.7, 1.8, 20), np.full(20, np.nan), "finite"),
        (np.linspace(0.7, 1.8, 5), np.linspace(1e-3, 1.0, 5), "at least"),
        (np.linspace(0.7, 1.8, 20), np.linspace(2e-3, 3e-3, 20), "rises only"),
        (np.linspace(0.7, 1.8, 20), -np.ones(20), "not positive"),
        (np.linspace(0.7, 1.8, 20), np.ones(19), "one length"),
    ],
)
def test_garbled_feedback_input_fails(vg, g, message):
    with pytest.raises(MeasureError, match=message):
        fit_feedback(vg, g, VREP, UT)


def test_garbled_tracker_input_fails():
    vctl = np.linspace(1.8, 0.0, 40)
    vg = tracker_law(TRACKER, vctl, VREP)
    vg[10] = np.inf
    with pytest.raises(MeasureError):
        fit_tracker(vctl, vg, VREP)


def test_a_law_that_the_tracker_cannot_follow_fails():
    vctl = np.linspace(1.8, 0.0, 181)
    vg = tracker_law(TRACKER, vctl, VREP) + 0.05 * np.sin(40 * vctl) * (vctl < 1.5)
    with pytest.raises(FitError, match="misses VG"):
        fit_tracker(vctl, vg, VREP)


def test_capacitance_exact_at_maximum_gain():
    u = np.concatenate([np.zeros(4), np.linspace(0.3, 1.1, 12)])
    c = 300e-15 + 150e-15 * u - 40e-15 * u**2
    c[:4] += 5e-15  # the maximum-gain points sit off the curve
    (c0, c1, c2), _ = fit_capacitance(u, c)
    assert c0 == pytest.approx(305e-15)
    assert c1 == pytest.approx(150e-15, rel=0.05)


def test_core_network_reads_back_its_elements():
    omega = 2 * np.pi * 1e9
    index = {name: i for i, name in enumerate(NODES)}
    y = np.zeros((len(NODES), len(NODES)), complex)

    def branch(a, b, value):
        i, j = index[a], index[b]
        y[i, i] += value
        y[j, j] += value
        y[i, j] -= value
        y[j, i] -= value

    # the attenuator's arms, which must stay out of the shunt at RFA
    branch("rfin", "rfa", 1 / 45.0)
    branch("rfa", "pb", 1 / 2.9)
    y[index["pb"], index["pb"]] += 1 / 5.5
    branch("rfa", "g1", 1j * omega * 15e-12)
    branch("g1", "f1", 1 / 90.0)
    branch("f1", "d1", 1 / 233.0 + 1j * omega * 120e-15)
    branch("d1", "f2", 1 / 22.0)
    branch("f2", "d2", 1 / 420.0)
    branch("d2", "rfout", 1j * omega * 15e-12)
    for node, shunt in (("rfin", 1.1e-13), ("rfa", 4.4e-13), ("g1", 6e-13), ("f1", 3e-13), ("d1", 1.5e-12), ("f2", 2e-13),
                        ("d2", 8e-13), ("rfout", 1e-13)):
        y[index[node], index[node]] += 1j * omega * shunt
    y[index["d1"], index["d1"]] += 8.4e-3
    y[index["d2"], index["d2"]] += 8.3e-3
    y[index["d1"], index["g1"]] += 0.108
    y[index["d2"], index["d1"]] += 0.107
    net = core_network(np.linalg.inv(y))
    assert net.gm1.real == pytest.approx(0.108)
    assert net.gm2.real == pytest.approx(0.107)
    assert 1 / net.branch[("g1", "f1")].real == pytest.approx(90.0)
    assert net.branch[("f1", "d1")].imag / omega == pytest.approx(120e-15)
    assert net.shunt["d1"].real == pytest.approx(8.4e-3)
    assert net.shunt["g1"].imag / omega == pytest.approx(6e-13)
    assert net.shunt["rfa"].imag / omega == pytest.approx(4.4e-13)
    assert abs(net.shunt["rfa"].real) < 1e-12
    assert net.branch[("rfa", "g1")].imag / omega == pytest.approx(15e-12)
    assert 1 / net.branch[("rfin", "rfa")].real == pytest.approx(45.0)


def test_core_network_refuses_a_bad_matrix():
    with pytest.raises(FitError):
        core_network(np.zeros((7, 7)))
    z = np.eye(len(NODES), dtype=complex)
    z[2, 3] = np.nan
    with pytest.raises(FitError):
        core_network(z)


def test_gamma_from_two_trials():
    # F - 1 = 0.4 + 0.3 gamma: NF at gamma 0 and 1, target at gamma 2.5
    nf = lambda gamma: 10 * np.log10(1.4 + 0.3 * gamma)
    assert solve_gamma(nf(0), nf(1), nf(2.5)) == pytest.approx(2.5)
    with pytest.raises(FitError, match="outside"):
        solve_gamma(nf(0), nf(1), nf(40))
    with pytest.raises(FitError, match="does not rise"):
        solve_gamma(nf(1), nf(0), nf(0.5))


def test_cubic_moves_iip3_by_ten_log():
    assert cubic_for_iip3(1.0, -10.0, -20.0) == pytest.approx(10.0)
    assert cubic_for_iip3(2.0, -10.0, -7.0) == pytest.approx(2.0 * 10**-0.3)
    with pytest.raises(FitError):
        cubic_for_iip3(0.0, -10.0, -7.0)
    with pytest.raises(FitError):
        cubic_for_iip3(1.0, float("nan"), -7.0)
