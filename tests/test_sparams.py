"""S-parameters from port voltages."""

import numpy as np
import pytest

from placid_meas.errors import MeasureError
from placid_meas.sparams import db, network, s11, s21, worst_in_band


def test_port_formulas():
    # matched port: V = E / 2
    assert s11(0.5) == 0
    assert s11(1.0, e_source=2.0) == 0
    # open port: V = E, short: V = 0
    assert s11(1.0) == pytest.approx(1.0)
    assert s11(0.0) == pytest.approx(-1.0)
    assert s21(0.25) == pytest.approx(0.5)
    assert s21(0.5j, e_source=2.0) == pytest.approx(0.5j)


def test_db():
    np.testing.assert_allclose(db([0.5, 2j, 0.1]), [-6.0206, 6.0206, -20.0], atol=1e-4)
    assert db(0.0) == -np.inf
    with pytest.raises(MeasureError):
        db(np.nan)


def test_network_layout():
    freq = [1e9, 2e9]
    # distinct values so a swapped entry shows
    net = network(freq, forward=([0.6, 0.6], [0.2, 0.3]), reverse=([0.05, 0.04], [0.45, 0.45]), e_source=1.0)
    np.testing.assert_allclose(net.s[:, 0, 0], [0.2, 0.2])
    np.testing.assert_allclose(net.s[:, 1, 0], [0.4, 0.6])
    np.testing.assert_allclose(net.s[:, 0, 1], [0.1, 0.08])
    np.testing.assert_allclose(net.s[:, 1, 1], [-0.1, -0.1])
    np.testing.assert_allclose(net.f, freq)
    np.testing.assert_allclose(net.z0, 50)


def test_network_rejects_bad_input():
    with pytest.raises(MeasureError, match="2 points"):
        network([1e9, 2e9, 3e9], forward=([0.5, 0.5], [0.2, 0.2]), reverse=([0.1, 0.1], [0.5, 0.5]))
    with pytest.raises(MeasureError, match="increasing"):
        network([2e9, 1e9], forward=([0.5, 0.5], [0.2, 0.2]), reverse=([0.1, 0.1], [0.5, 0.5]))
    with pytest.raises(MeasureError, match="emf"):
        network([1e9], forward=([0.5], [0.2]), reverse=([0.1], [0.5]), e_source=0)


def test_worst_in_band():
    freq = np.array([0.5e9, 0.9e9, 1.0e9, 1.1e9, 2.0e9])
    values = np.array([0.9, 0.1, 0.2, 0.05, 0.8])
    assert worst_in_band(freq, values, 0.9e9, 1.1e9) == pytest.approx(db(0.2))
    assert worst_in_band(freq, values, 0.0, 3e9) == pytest.approx(db(0.9))
    with pytest.raises(MeasureError, match="no frequency point"):
        worst_in_band(freq, values, 1.2e9, 1.9e9)
