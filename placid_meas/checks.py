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
