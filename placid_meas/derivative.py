"""One-sided second derivatives of a swept curve"""

from dataclasses import dataclass

import numpy as np

from placid_meas.checks import real_pair
from placid_meas.errors import MeasureError

__all__ = ["SideCurvature", "curvature_sides"]


@dataclass(frozen=True)
class SideCurvature:
    """d2y/dx2 just below and just above a point, and the sweep step (spacing) used."""

    below: float
    above: float
    step: float

    @property
    def jump(self) -> float:
        return self.above - self.below


def curvature_sides(x, y, at=0.0, spacing=1) -> SideCurvature:
    """Second differences that touch the point at but do not cross it.

    With h the sweep step times spacing: below = (y(at - 2h) - 2 y(at - h) + y(at)) / h^2,
    above = (y(at) - 2 y(at + h) + y(at + 2h)) / h^2. Each is exact for a quadratic
    on its own side, so a term in x abs(x) shows as a jump between them. The sweep
    must be uniform around at (either direction) and hold at as a point.
    """
    x, y = real_pair(x, y, "sweep points", "values", 5, "a curvature")
    steps = np.diff(x)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("sweep must be strictly monotonic")
    if steps[0] < 0:
        x, y, steps = x[::-1], y[::-1], -steps[::-1]
    spacing = int(spacing)
    if spacing < 1:
        raise MeasureError(f"spacing must be 1 or more, got {spacing}")

    # the point itself and a uniform step around it
    centre = int(np.argmin(np.abs(x - at)))
    step = float(np.median(steps))
    if abs(x[centre] - at) > 1e-3 * step:
        raise MeasureError(f"no sweep point at {at:g} (nearest {x[centre]:g})")
    reach = 2 * spacing
    if centre - reach < 0 or centre + reach >= x.size:
        raise MeasureError(f"the sweep does not reach {reach} steps either side of {at:g}")
    local = steps[centre - reach:centre + reach]
    if np.ptp(local) > 1e-3 * step:
        raise MeasureError(f"sweep is not uniform around {at:g}")
    h = step * spacing
    below = (y[centre - reach] - 2 * y[centre - spacing] + y[centre]) / h**2
    above = (y[centre] - 2 * y[centre + spacing] + y[centre + reach]) / h**2
    return SideCurvature(float(below), float(above), float(h))
