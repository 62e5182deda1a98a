"""Rollett K and |Delta| of known two-ports."""

import numpy as np
import pytest
import skrf

from placid_meas.errors import MeasureError
from placid_meas.stability import rollett


def two_port(s11, s12, s21, s22, points=3):
    s = np.tile(np.array([[s11, s12], [s21, s22]], dtype=complex), (points, 1, 1))
    return skrf.Network(frequency=skrf.Frequency(0.5, 1.5, points, unit="ghz"), s=s, z0=50)


def test_matched_pad():
    # Delta = -0.25, K = (1 + 0.0625) / (2 * 0.25)
    k, delta = rollett(two_port(0, 0.5, 0.5, 0))
    np.testing.assert_allclose(delta, 0.25, rtol=1e-12)
    np.testing.assert_allclose(k, 2.125, rtol=1e-12)


@pytest.mark.parametrize(
    "s12, s21, k_expected, delta_expected",
    [
        # Delta = 0.30 - 0.5 = -0.2;  K = (1 - 0.36 - 0.25 + 0.04) / (2 * 0.5)
        (0.1, 5.0, 0.43, 0.2),
        # S12 sign flipped: Delta = 0.8;  K = (0.39 + 0.64) / 1.0
        (-0.1, 5.0, 1.03, 0.8),
        # same magnitudes in quadrature: S12 S21 = -0.5, as above
        (0.1j, 5.0j, 1.03, 0.8),
    ],
    ids=["active", "s12-sign-flipped", "quadrature"],
)
def test_active_two_port(s12, s21, k_expected, delta_expected):
    net = two_port(0.6, s12, s21, 0.5)
    k, delta = rollett(net)
    np.testing.assert_allclose(k, k_expected, rtol=1e-12)
    np.testing.assert_allclose(delta, delta_expected, rtol=1e-12)
    np.testing.assert_allclose(k, net.stability, rtol=1e-12)
    # plain arrays as well as Networks
    k_array, delta_array = rollett(net.s[0])
    assert k_array[0] == pytest.approx(k_expected) and delta_array[0] == pytest.approx(delta_expected)


def test_potentially_unstable_is_flagged():
    k, delta = rollett(two_port(0.6, 0.1, 5.0, 0.5))
    assert np.all(k < 1) and np.all(delta < 1)


def test_bad_input_raises():
    with pytest.raises(MeasureError, match="S12 S21 = 0"):
        rollett(two_port(0.1, 0.0, 2.0, 0.1))
    with pytest.raises(MeasureError, match="two-port"):
        rollett(np.zeros((3, 3, 3)))
    with pytest.raises(MeasureError, match="non-finite"):
        rollett(np.array([[np.nan, 0.1], [2.0, 0.1]]))
