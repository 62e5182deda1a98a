"""Currents of the calibrated Vds forcing

A forcing deck (benches/include/force_mf.spice) solves, at each control point, for the currents
into MF1's and MF2's source nets that put each device's Vds on the side its case names, and
stores them at each case's operating point as force_i1 and force_i2 (amperes). It refuses any
above FORCE_LIMIT_A; so does this reader.
"""

from pathlib import Path

import numpy as np

from placid_meas.errors import MeasureError, RawError
from placid_meas.raw import read_plot

__all__ = ["FORCE_LIMIT_A", "FORCE_CURRENTS", "forcing_currents", "largest_current"]

FORCE_LIMIT_A = 10e-6
FORCE_CURRENTS = ("force_i1", "force_i2")


def forcing_currents(path: Path) -> tuple[float, float]:
    """The currents into f1 and f2 (amperes) with which a forcing deck ran one case's operating
    point; a missing or garbled one, or one above FORCE_LIMIT_A, fails."""
    plot = read_plot(path, "Operating Point")
    currents = []
    for name in FORCE_CURRENTS:
        try:
            values = np.asarray(plot.get(name))
        except RawError as error:
            raise MeasureError(f"{path}: no {name}: the deck did not store its forcing currents") from error
        if values.size != 1 or not np.isfinite(values).all():
            raise MeasureError(f"{path}: {name} is not one finite number")
        current = float(np.real(values.reshape(-1)[0]))
        if abs(current) > FORCE_LIMIT_A:
            raise MeasureError(f"{path}: {name} is {current * 1e9:+.1f} nA, above the {FORCE_LIMIT_A * 1e9:g} nA "
                               "that a forcing deck may use")
        currents.append(current)
    return currents[0], currents[1]


def largest_current(paths) -> float:
    """The largest magnitude (amperes) of the forcing currents over operating points; none fails."""
    magnitudes = [abs(current) for path in paths for current in forcing_currents(path)]
    if not magnitudes:
        raise MeasureError("no operating points to take the forcing currents from")
    return max(magnitudes)
