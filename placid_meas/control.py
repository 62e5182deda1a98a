"""Gain-control law: steepest slope and the span of control"""

from dataclasses import dataclass

import numpy as np

from placid_meas.checks import real_pair
from placid_meas.errors import MeasureError

__all__ = ["ControlSpan", "control_slope", "control_span", "half_swing_crossing", "SteepSteps", "steep_steps", "pad_state"]


def _law(vctl, gain_db, y_name="gains", what="a control law"):
    """Control points sorted by VCTL; at least 3, distinct, finite."""
    vctl, gain = real_pair(vctl, gain_db, "control voltages", y_name, 3, what)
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


def half_swing_crossing(vctl, node) -> float:
    """VCTL where a switching node crosses half its swing, (max + min) / 2, interpolated straight
    between the two points either side; the node must cross it exactly once."""
    vctl, node = _law(vctl, node, "node voltages", "a DC sweep")
    swing = float(node.max() - node.min())
    if not swing > 0:
        raise MeasureError("the node does not move over the sweep")
    half = 0.5 * float(node.max() + node.min())
    above = node > half
    changes = np.nonzero(np.diff(above.astype(int)))[0]
    if changes.size != 1:
        raise MeasureError(f"the node crosses half its swing ({half:.4g}) {changes.size} times, not once")
    index = int(changes[0])
    v0, v1, n0, n1 = vctl[index], vctl[index + 1], node[index], node[index + 1]
    return float(v0 + (half - n0) / (n1 - n0) * (v1 - v0))


@dataclass(frozen=True)
class SteepSteps:
    """The steepest step of a law sampled in small steps of VCTL, and how many exceed a slope."""

    slope: float  # dB/V, abs, of the steepest step
    at_v: float  # the middle of that step
    step_db: float  # its change in dB
    over: int  # steps steeper than the threshold
    threshold: float  # dB/V
    first_over: bool  # the sweep's first step is steeper than the threshold
    last_over: bool  # ... its last step

    @property
    def bounded(self) -> bool:
        """Whether the steep steps all lie inside the sweep: neither end is steep, so the count is
        whole; else it is only a lower bound."""
        return not (self.first_over or self.last_over)


def steep_steps(vctl, gain_db, threshold_db_per_v=40.0) -> SteepSteps:
    """Steepest abs(dS21/dVCTL) between neighbouring points, where (the step's middle) and by how
    much, and the number of steps steeper than threshold_db_per_v."""
    vctl, gain = _law(vctl, gain_db)
    threshold = float(threshold_db_per_v)
    if not (np.isfinite(threshold) and threshold > 0):
        raise MeasureError(f"the threshold must be a positive slope, got {threshold_db_per_v!r}")
    slopes = np.abs(np.diff(gain) / np.diff(vctl))
    index = int(np.argmax(slopes))
    over = slopes > threshold
    return SteepSteps(
        slope=float(slopes[index]),
        at_v=float(0.5 * (vctl[index] + vctl[index + 1])),
        step_db=float(gain[index + 1] - gain[index]),
        over=int(np.count_nonzero(over)),
        threshold=threshold,
        first_over=bool(over[0]),
        last_over=bool(over[-1]),
    )


def pad_state(n1, n2, supply, full=0.85, empty=0.15) -> str:
    """The input attenuator's state from its gates against on-chip VSS: "in" with the shunt switch's
    gate N1 at full of the supply or above and the bypass's gate N2 at empty or below, "out" the
    other way round, else "partial" (on its edge)."""
    try:
        n1, n2, supply, full, empty = (float(value) for value in (n1, n2, supply, full, empty))
    except (TypeError, ValueError):
        raise MeasureError(f"N1, N2 and the supply must be numbers, got {n1!r}, {n2!r}, {supply!r}") from None
    if not all(np.isfinite(value) for value in (n1, n2, supply, full, empty)):
        raise MeasureError(f"N1 {n1}, N2 {n2} and the supply {supply} must be finite")
    if not supply > 0 or not 0 < empty < full < 1:
        raise MeasureError(f"the supply must be positive and 0 < {empty} < {full} < 1")
    if n1 >= full * supply and n2 <= empty * supply:
        return "in"
    if n2 >= full * supply and n1 <= empty * supply:
        return "out"
    return "partial"
