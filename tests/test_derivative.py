"""One-sided second derivatives of a swept curve"""

import numpy as np
import pytest

from placid_meas.derivative import curvature_sides
from placid_meas.errors import MeasureError

SWEEP = np.linspace(-50e-3, 50e-3, 401)  # 0.25 mV steps, as the kit check


def curve(v, g=0.5, d=-0.1, c=-0.05):
    # I = g v + d v^2 + c v abs(v): d2I/dv2 = 2 d - 2 c below 0, 2 d + 2 c above
    return g * v + d * v**2 + c * v * np.abs(v)


def test_abs_term_shows_as_a_jump():
    result = curvature_sides(SWEEP, curve(SWEEP))
    assert result.step == pytest.approx(0.25e-3)
    assert result.below == pytest.approx(-0.1, abs=1e-6)
    assert result.above == pytest.approx(-0.3, abs=1e-6)
    assert result.jump == pytest.approx(-0.2, abs=1e-6)


def test_sign_and_spacing():
    result = curvature_sides(SWEEP, curve(SWEEP, d=0.2, c=0.1), spacing=4)
    assert result.step == pytest.approx(1e-3)
    assert (result.below, result.above) == pytest.approx((0.2, 0.6), abs=1e-6)


def test_smooth_cubic_has_no_jump():
    result = curvature_sides(SWEEP, 2.0 * SWEEP + 30.0 * SWEEP**3)
    # 180 v at v = -/+ h
    assert result.below == pytest.approx(-180 * 0.25e-3, rel=1e-3)
    assert result.above == pytest.approx(180 * 0.25e-3, rel=1e-3)


def test_descending_sweep_gives_the_same():
    up = curvature_sides(SWEEP, curve(SWEEP))
    down = curvature_sides(SWEEP[::-1], curve(SWEEP)[::-1])
    assert (down.below, down.above) == pytest.approx((up.below, up.above), rel=1e-9)


def test_point_off_grid_and_far_centre():
    with pytest.raises(MeasureError, match="no sweep point"):
        curvature_sides(SWEEP + 0.1e-3, curve(SWEEP))
    with pytest.raises(MeasureError, match="does not reach"):
        curvature_sides(SWEEP, curve(SWEEP), at=50e-3)


@pytest.mark.parametrize(
    "x, y, message",
    [
        (SWEEP[:4], SWEEP[:4], "at least 5"),
        (SWEEP, SWEEP[:-1], "401 sweep points for 400"),
        (np.r_[SWEEP[:10], SWEEP[9:]], np.r_[SWEEP[:10], SWEEP[9:]], "monotonic"),
        (SWEEP, np.where(SWEEP == SWEEP[200], np.nan, SWEEP), "non-finite"),
        (np.r_[np.linspace(-5e-3, 0, 6), [0.1e-3, 0.6e-3, 1.1e-3]], np.zeros(9), "not uniform"),
    ],
)
def test_garbled_sweep_fails(x, y, message):
    with pytest.raises(MeasureError, match=message):
        curvature_sides(x, y)
