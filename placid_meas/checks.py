"""Input checks shared by the measurements"""

import numpy as np

from placid_meas.errors import MeasureError


def real_finite(label: str, values, kind: str = "") -> np.ndarray:
    """A real, finite float array; complex input must have a zero imaginary part."""
    array = np.asarray(values)
    if np.iscomplexobj(array):
        if np.any(array.imag != 0):
            raise MeasureError(f"{label} must be real{kind}")
        array = array.real
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{label} has non-finite values")
    return array


def real_pair(x, y, x_name: str, y_name: str, minimum: int, what: str):
    """Two real, finite, flat arrays of one length, at least minimum long.

    x_name and y_name are plural nouns for the messages, e.g. "levels" and "gains".
    """
    x = real_finite(x_name, x).ravel()
    y = real_finite(y_name, y).ravel()
    if x.size != y.size:
        raise MeasureError(f"{x.size} {x_name} for {y.size} {y_name}")
    if x.size < minimum:
        raise MeasureError(f"{what} needs at least {minimum} {x_name}, got {x.size}")
    return x, y
