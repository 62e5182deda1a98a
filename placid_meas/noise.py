"""Noise figure from ngspice .noise results, referred to T0 = 290 K."""

import numpy as np

from placid_meas.checks import real_finite
from placid_meas.errors import MeasureError

__all__ = ["BOLTZMANN", "T0", "nf_db", "nf_from_onoise", "nf_from_plot"]

BOLTZMANN = 1.380649e-23
T0 = 290.0


def _positive(label: str, values) -> np.ndarray:
    if np.asarray(values).size == 0:
        raise MeasureError(f"{label} is empty")
    array = real_finite(label, values)
    if np.any(array <= 0):
        raise MeasureError(f"{label} must be positive, got min {array.min():g}")
    return array


def nf_db(inoise_v_rthz, r_source=50.0, t0=T0):
    """NF in dB from input-referred noise (V/sqrt(Hz) at the source emf).

    F = 1 + inoise^2 / (4 k T0 Rs): the DUT noise comes at the simulation
    temperature, the reference is the source resistor at t0.
    """
    inoise = _positive("input-referred noise", inoise_v_rthz)
    r_source = float(_positive("source resistance", r_source))
    t0 = float(_positive("reference temperature", t0))
    factor = 1.0 + inoise**2 / (4.0 * BOLTZMANN * t0 * r_source)
    return (10.0 * np.log10(factor))[()]


def nf_from_onoise(onoise, gain, r_source=50.0, t0=T0):
    """NF in dB from output noise (V/sqrt(Hz)) and gain |v(out) / e_source|."""
    onoise = _positive("output noise", onoise)
    gain = _positive("gain", np.abs(np.asarray(gain)))
    return nf_db(onoise / gain, r_source=r_source, t0=t0)


def nf_from_plot(plot, r_source=50.0, t0=T0):
    """(frequency, NF dB) from a 'Noise Spectral Density Curves' plot."""
    if "noise spectral density" not in plot.name.lower():
        raise MeasureError(f"{plot.path}: plot '{plot.name}' is not a noise spectral density")
    name = next(
        (stored for stored in plot.vectors if stored.lower() == "inoise_spectrum"),
        "inoise_spectrum",
    )
    inoise = np.real(plot.get(name))
    kind = plot.types.get(name, "")
    # sqrnoise writes V^2/Hz
    if kind == "voltage^2-density":
        inoise = np.sqrt(_positive("input-referred noise", inoise))
    elif kind != "voltage-density":
        raise MeasureError(f"{plot.path}: unknown unit '{kind}' of {name}")
    return plot.scale_values, nf_db(inoise, r_source=r_source, t0=t0)
