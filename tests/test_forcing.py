"""Forcing currents: read from a case's operating point, refused when missing, garbled or absurd"""

import numpy as np
import pytest

from placid_meas.errors import MeasureError
from placid_meas.forcing import forcing_currents, largest_current

from conftest import write_raw


def forcing_point(path, currents, names=("force_i1", "force_i2")):
    variables = [("v(xdut.xcore.d1)", "voltage")] + [(name, "notype") for name in names]
    return write_raw(path, [{"name": "Operating Point", "variables": variables,
                             "rows": np.array([[0.7] + list(currents)])}])


def test_forcing_currents_in_order(tmp_path):
    path = forcing_point(tmp_path / "op.raw", [-7.5e-9, 190e-9])
    assert forcing_currents(path) == (pytest.approx(-7.5e-9, rel=1e-12), pytest.approx(190e-9, rel=1e-12))


def test_largest_current_over_points_either_sign(tmp_path):
    first = forcing_point(tmp_path / "a.raw", [-7.5e-9, -1.6e-6])
    second = forcing_point(tmp_path / "b.raw", [0.9e-6, 0.2e-6])
    assert largest_current([first, second]) == pytest.approx(1.6e-6, rel=1e-12)
    assert largest_current([second, first]) == pytest.approx(1.6e-6, rel=1e-12)
    assert largest_current([second]) == pytest.approx(0.9e-6, rel=1e-12)
    with pytest.raises(MeasureError, match="no operating points"):
        largest_current([])


@pytest.mark.parametrize("currents, names, message", [
    ([1e-9], ("force_i1",), "no force_i2"),
    ([1e-9, 2e-9], ("force_i2", "other"), "no force_i1"),
    ([float("nan"), 2e-9], ("force_i1", "force_i2"), "force_i1 is not one finite number"),
    ([1e-9, 10.5e-6], ("force_i1", "force_i2"), r"force_i2 is \+10500.0 nA, above the 10000 nA"),
    ([-10.5e-6, 1e-9], ("force_i1", "force_i2"), r"force_i1 is -10500.0 nA"),
])
def test_forcing_currents_refuses_missing_garbled_or_absurd(tmp_path, currents, names, message):
    path = forcing_point(tmp_path / "op.raw", currents, names)
    with pytest.raises(MeasureError, match=message):
        forcing_currents(path)
