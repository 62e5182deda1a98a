"""S-parameters from ngspice AC node voltages."""

import numpy as np
import skrf

from placid_meas.errors import MeasureError

__all__ = ["s11", "s21", "network", "db", "worst_in_band"]


def _complex(label: str, values) -> np.ndarray:
    array = np.asarray(values, dtype=complex)
    if array.size == 0:
        raise MeasureError(f"{label} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{label} has non-finite values")
    return array


def _emf(e_source) -> complex:
    value = complex(e_source)
    if not np.isfinite(value) or value == 0:
        raise MeasureError(f"source emf must be finite and non-zero, got {e_source}")
    return value


def s11(v_port, e_source=1.0):
    """Reflection at a port driven by emf E through Z0: 2 V/E - 1."""
    return (2.0 * _complex("port voltage", v_port) / _emf(e_source) - 1.0)[()]


def s21(v_out, e_source=1.0):
    """Transmission into a Z0 load from emf E through Z0: 2 V/E."""
    return (2.0 * _complex("output voltage", v_out) / _emf(e_source))[()]


def network(freq_hz, forward, reverse, e_source=1.0, z0=50.0) -> skrf.Network:
    """Two-port from a forward run (port 1 driven) and a reverse run (port 2 driven).

    forward and reverse are (v1, v2): the port 1 and port 2 node voltages.
    """
    freq = np.asarray(freq_hz)
    if np.iscomplexobj(freq):
        if np.any(freq.imag != 0):
            raise MeasureError("frequency has an imaginary part")
        freq = freq.real
    freq = freq.astype(float).ravel()
    if freq.size == 0 or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise MeasureError("frequency must be finite and positive")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be strictly increasing")
    if not (np.isfinite(z0) and z0 > 0):
        raise MeasureError(f"z0 must be positive, got {z0}")
    emf = _emf(e_source)

    # port voltages, one per frequency
    runs = {}
    for run, pair in (("forward", forward), ("reverse", reverse)):
        if len(pair) != 2:
            raise MeasureError(f"{run} must be (v1, v2)")
        for port, values in zip(("v1", "v2"), pair):
            array = _complex(f"{run} {port}", values).ravel()
            if array.shape != freq.shape:
                raise MeasureError(
                    f"{run} {port} has {array.size} points, frequency has {freq.size}"
                )
            runs[run, port] = array

    # S matrix
    s = np.empty((freq.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 2.0 * runs["forward", "v1"] / emf - 1.0
    s[:, 1, 0] = 2.0 * runs["forward", "v2"] / emf
    s[:, 0, 1] = 2.0 * runs["reverse", "v1"] / emf
    s[:, 1, 1] = 2.0 * runs["reverse", "v2"] / emf - 1.0
    frequency = skrf.Frequency.from_f(freq, unit="hz")
    return skrf.Network(frequency=frequency, s=s, z0=z0)


def db(x):
    """20 log10 |x|; an exact zero gives -inf."""
    magnitude = np.abs(np.asarray(x, dtype=complex))
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("dB of a non-finite value")
    with np.errstate(divide="ignore"):
        return (20.0 * np.log10(magnitude))[()]


def worst_in_band(freq, s, f_lo, f_hi) -> float:
    """Largest dB value of s over f_lo <= f <= f_hi."""
    freq = np.real(np.asarray(freq)).astype(float).ravel()
    values = np.asarray(s).ravel()
    if freq.shape != values.shape:
        raise MeasureError(f"{values.size} values for {freq.size} frequencies")
    if not f_lo <= f_hi:
        raise MeasureError(f"empty band [{f_lo}, {f_hi}]")
    inside = (freq >= f_lo) & (freq <= f_hi)
    if not np.any(inside):
        raise MeasureError(f"no frequency point in the band [{f_lo:g}, {f_hi:g}] Hz")
    return float(np.max(db(values[inside])))
