"""Impedance from a current injection, and its peak over frequency"""

from dataclasses import dataclass

import numpy as np

from placid_meas.checks import real_finite
from placid_meas.errors import MeasureError

__all__ = ["Peak", "impedance", "impedance_peak"]


def impedance(v_ac, i_ac=1.0):
    """Complex impedance V / I of an AC current injection of complex amplitude i_ac."""
    volts = np.asarray(v_ac, dtype=complex)
    if volts.size == 0 or not np.all(np.isfinite(volts)):
        raise MeasureError("injection voltage is empty or has non-finite values")
    current = complex(i_ac)
    if not np.isfinite(current) or current == 0:
        raise MeasureError(f"injected current must be finite and non-zero, got {i_ac}")
    return volts / current


@dataclass(frozen=True)
class Peak:
    """Largest abs(Z) and its frequency."""

    ohm: float
    hz: float


def impedance_peak(freq, z) -> Peak:
    """Largest abs(Z) inside a sweep, refined by a parabola through the three points around it.

    The parabola is in abs(Z) against log frequency. A largest value at either end
    of the sweep is not a peak, so it fails.
    """
    freq = real_finite("frequency", freq).ravel()
    magnitude = np.abs(np.asarray(z, dtype=complex)).ravel()
    if magnitude.size != freq.size:
        raise MeasureError(f"{magnitude.size} impedances for {freq.size} frequencies")
    if freq.size < 3:
        raise MeasureError(f"need at least 3 frequencies, got {freq.size}")
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("impedance has non-finite values")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and strictly increasing")
    top = int(np.argmax(magnitude))
    if top in (0, freq.size - 1):
        edge = "lowest" if top == 0 else "highest"
        raise MeasureError(
            f"the largest impedance, {magnitude[top]:.3g} ohm, is at the {edge} frequency "
            f"{freq[top]:.4g} Hz: no peak inside the sweep"
        )

    # vertex of the parabola through the three points in log frequency
    x = np.log(freq[top - 1:top + 2])
    y = magnitude[top - 1:top + 2]
    a, b, c = np.polyfit(x, y, 2)
    if not a < 0:
        return Peak(float(y[1]), float(freq[top]))
    vertex = -b / (2 * a)
    return Peak(float(c - b * b / (4 * a)), float(np.exp(vertex)))
