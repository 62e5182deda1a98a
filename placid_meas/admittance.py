"""Small-signal terms of a four-terminal device from its admittance matrix, and their jumps

Y[i, j] is the current into terminal i per volt on terminal j, the others held, in the order
TERMINALS. At a frequency where the device is quasi-static, Y = G + j omega C with C[i, j] =
dQi/dVj, so the terms are read as in BSIM: gds = G[d, d], gm = G[d, g], gmbs = G[d, b]; a
capacitance between two terminals Cij = -C[i, j] (Cgs = -dQg/dVs, positive for a plain
capacitor), and a terminal's own Cii = C[i, i].
"""

from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

from placid_meas.errors import MeasureError

__all__ = ["TERMINALS", "TERM_NAMES", "Jump", "terminal_terms", "sign_jumps"]

TERMINALS = ("d", "g", "s", "b")
CONDUCTANCES = {"gds": ("d", "d"), "gm": ("d", "g"), "gmbs": ("d", "b")}
TERM_NAMES = tuple(CONDUCTANCES) + tuple(
    f"c{i}{j}" for i in TERMINALS for j in TERMINALS
)


def terminal_terms(y, freq_hz: float) -> dict[str, float]:
    """Conductances (S) and capacitances (F) from a 4 x 4 admittance matrix at freq_hz."""
    y = np.asarray(y)
    if y.shape != (4, 4):
        raise MeasureError(f"an admittance matrix of shape {y.shape}, not 4 x 4")
    if not np.all(np.isfinite(y)):
        raise MeasureError("the admittance matrix has non-finite entries")
    freq = float(freq_hz)
    if not np.isfinite(freq) or freq <= 0:
        raise MeasureError(f"frequency {freq_hz} is not positive")
    omega = 2 * np.pi * freq
    index = {name: position for position, name in enumerate(TERMINALS)}
    terms = {name: float(np.real(y[index[i], index[j]])) for name, (i, j) in CONDUCTANCES.items()}
    for i in TERMINALS:
        for j in TERMINALS:
            value = float(np.imag(y[index[i], index[j]])) / omega
            terms[f"c{i}{j}"] = value if i == j else -value
    return terms


@dataclass(frozen=True)
class Jump:
    """One term on both sides of Vds = 0."""

    term: str
    below: float
    above: float
    relative: float
    jumps: bool


def sign_jumps(below: Mapping[str, float], above: Mapping[str, float], tolerance: float = 0.01,
               floor: float = 0.01) -> list[Jump]:
    """Each term's change from just below Vds = 0 to just above, relative to the larger of its two
    magnitudes, or to floor times the largest term of its kind (conductance or capacitance) where
    that is larger, so that a term passing through zero (gm at Vds = 0) is not read as a jump. A
    term jumps when the relative change exceeds tolerance."""
    if set(below) != set(above):
        raise MeasureError(f"terms differ between the two sides: {sorted(set(below) ^ set(above))}")
    if not below:
        raise MeasureError("no terms")
    if not 0 < tolerance < 1 or not 0 <= floor < 1:
        raise MeasureError(f"tolerance {tolerance} and floor {floor} must lie in (0, 1) and [0, 1)")
    for side, values in (("below", below), ("above", above)):
        bad = [name for name, value in values.items() if not np.isfinite(value)]
        if bad:
            raise MeasureError(f"terms {', '.join(bad)} are not finite {side} Vds = 0")
    scale = {}
    for kind in ("g", "c"):
        magnitudes = [abs(values[name]) for values in (below, above) for name in values if name[0] == kind]
        scale[kind] = floor * max(magnitudes) if magnitudes else 0.0
    result = []
    for name in below:
        if name[0] not in scale:
            raise MeasureError(f"term {name} is neither a conductance (g...) nor a capacitance (c...)")
        low, high = float(below[name]), float(above[name])
        reference = max(abs(low), abs(high), scale[name[0]])
        relative = abs(high - low) / reference if reference > 0 else 0.0
        result.append(Jump(name, low, high, relative, relative > tolerance))
    return result
