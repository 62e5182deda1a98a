"""Gain-control law: steepest slope and the span of control"""

from dataclasses import dataclass

import numpy as np

from placid_meas.checks import real_pair
from placid_meas.errors import MeasureError

__all__ = ["ControlSpan", "control_slope", "control_span"]


def _law(vctl, gain_db):
    """Control points sorted by VCTL; at least 3, distinct, finite."""
    vctl, gain = real_pair(vctl, gain_db, "control voltages", "gains", 3, "a control law")
    order = np.argsort(vctl, kind="stable")
    vctl, gain = vctl[order], gain[order]
    if np.any(np.diff(vctl) <= 0):
        raise MeasureError("two control points share one VCTL")
    return vctl, gain


def control_slope(vctl, gain_db) -> float:
    """Largest abs(dS21/dVCTL) between neighbouring control points, in dB/V."""
    vctl, gain = _law(vctl, gain_db)
    return float(np.max(np.abs(np.diff(gain) / np.diff(vctl))))


@dataclass(frozen=True)
class ControlSpan:
    """VCTL where the gain is low_fraction and high_fraction of the range below its maximum."""

    v_low: float
    v_high: float
    range_db: float

    @property
    def span(self) -> float:
        return abs(self.v_high - self.v_low)


def control_span(vctl, gain_db, low_fraction=0.1, high_fraction=0.9) -> ControlSpan:
    """Span of VCTL over which the gain falls from low_fraction to high_fraction of its range.

    The range is the gain at the maximum-gain end of VCTL (whichever end gives more)
    less the gain at the other end. Walking from the maximum-gain end, each level is
    where the gain first falls to it, interpolated straight in dB against VCTL.
    """
    vctl, gain = _law(vctl, gain_db)
    if not 0 < low_fraction < high_fraction < 1:
        raise MeasureError(f"fractions must satisfy 0 < {low_fraction} < {high_fraction} < 1")
    if gain[-1] < gain[0]:
        vctl, gain = vctl[::-1], gain[::-1]
    # now gain[-1] is the maximum-gain end; walk from it
    vctl, gain = vctl[::-1], gain[::-1]
    top, bottom = gain[0], gain[-1]
    range_db = top - bottom
    if not range_db > 0:
        raise MeasureError("the gain is the same at both ends of control")

    def where(fraction):
        level = top - fraction * range_db
        below = np.nonzero(gain <= level)[0]
        index = int(below[0])
        g0, g1 = gain[index - 1], gain[index]
        return float(vctl[index - 1] + (level - g0) / (g1 - g0) * (vctl[index] - vctl[index - 1]))

    return ControlSpan(where(low_fraction), where(high_fraction), float(range_db))
