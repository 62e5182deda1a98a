"""Rollett stability factor of a two-port."""

import numpy as np
import skrf

from placid_meas.errors import MeasureError

__all__ = ["rollett"]


def rollett(network_or_s) -> tuple[np.ndarray, np.ndarray]:
    """(K, |Delta|) over frequency from an skrf Network or S array (..., 2, 2).

    K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|),
    Delta = S11 S22 - S12 S21.
    """
    if isinstance(network_or_s, skrf.Network):
        s = network_or_s.s
    else:
        s = np.asarray(network_or_s, dtype=complex)
    if s.ndim == 2:
        s = s[np.newaxis]
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasureError(f"need a two-port S array (F, 2, 2), got shape {s.shape}")
    if not np.all(np.isfinite(s)):
        raise MeasureError("S-parameters have non-finite values")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("K is undefined where S12 S21 = 0 (reverse or forward run missing?)")
    k = (1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2.0 * loop)
    return k, np.abs(delta)
