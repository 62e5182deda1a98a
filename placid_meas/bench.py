"""Helpers shared by the bench post scripts."""

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from placid_meas.errors import MeasureError, RawError
from placid_meas.raw import read_plot

__all__ = [
    "D1", "D2", "F1", "F2", "run_dir", "figure", "at_frequency", "op_value", "check_bias_running",
    "CONTROL_STEPS", "LAW_STEPS", "ForcedVds", "forced_vds",
]

# VCTL = k/8 of the supply, k = 8 (maximum gain) down to 0 (minimum gain)
CONTROL_STEPS = tuple(range(8, -1, -1))
# VCTL = k/32 of the supply, for the control law's slope, span and turnover
LAW_STEPS = tuple(range(32, -1, -1))

# the interstage node d1 and stage 2's drain d2 inside the drawn core (both labelled in its layout);
# d2 is a leaf's inner net, xs2_d2 in the extracted core and xs2.d2 in its schematic
D1 = "xdut.xcore.d1"
D2 = ("xdut.xcore.xs2_d2", "xdut.xcore.xs2.d2")
# MF1's and MF2's sources, named the same two ways; a forcing bench ties the name that the netlist
# lacks to the other by 1 ohm, so both names are in its operating points and d2 chooses
F1 = ("xdut.xcore.xs1_f1", "xdut.xcore.xs1.f1")
F2 = ("xdut.xcore.xs2_f2", "xdut.xcore.xs2.f2")

# d1 sits at Vgs(M1), 0.63 to 0.73 V, whenever the bias runs
BIAS_RUNNING_V = 0.3


def run_dir() -> Path:
    """The bench's run folder, where the deck wrote its raw files."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set: run this from a signoff bench")
    path = Path(folder)
    if not path.is_dir():
        raise MeasureError(f"run folder {path} does not exist")
    return path


def figure(name: str, value: float, digits: int = 4) -> None:
    """Print one figure as 'name = number'; a non-finite value is an error."""
    number = float(value)
    if not np.isfinite(number):
        raise MeasureError(f"figure {name} is not finite ({number})")
    print(f"{name} = {number:.{digits}f}", flush=True)


def at_frequency(freq, values, f_hz: float, tolerance: float = 1e-6):
    """Value at an exact grid frequency; the sweep must contain that point."""
    freq = np.asarray(freq, dtype=float)
    index = int(np.argmin(np.abs(freq - f_hz)))
    if abs(freq[index] - f_hz) > tolerance * f_hz:
        raise MeasureError(f"no sweep point at {f_hz:g} Hz (nearest {freq[index]:g} Hz)")
    return np.asarray(values)[index]


def op_value(path: Path, name: str | tuple[str, ...]) -> float:
    """One node voltage from an operating-point raw file; a tuple names one node that exactly one
    of its names finds."""
    plot = read_plot(path, "Operating Point")
    names = (name,) if isinstance(name, str) else tuple(name)
    found = []
    for each in names:
        try:
            found.append(plot.get(each))
        except RawError:
            continue
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} of the names {', '.join(names)} found, not one")
    values = found[0]
    if values.size != 1:
        raise MeasureError(f"{path}: {name} has {values.size} points, not one")
    return float(np.real(values[0]))


def check_bias_running(path: Path) -> None:
    """Refuse an operating point in the bias's zero-current state."""
    d1 = op_value(path, D1)
    if d1 < BIAS_RUNNING_V:
        raise MeasureError(f"{path}: d1 is {d1:.3f} V, the bias is off in this operating point")


@dataclass(frozen=True)
class ForcedVds:
    """Vds of MF1 (drain d1, source f1) and MF2 (drain d2, source f2), and d2 - d1, in volts."""

    mf1: float
    mf2: float
    offset: float


def forced_vds(path: Path) -> ForcedVds:
    """MF1's and MF2's Vds from an operating point; the netlist's naming (extracted or schematic)
    is the one under which d2 is found, and f1 and f2 are read under the same one."""
    plot = read_plot(path, "Operating Point")
    styles = []
    for index, name in enumerate(D2):
        try:
            plot.get(name)
        except RawError:
            continue
        styles.append(index)
    if len(styles) != 1:
        raise MeasureError(f"{path}: {len(styles)} of the names {', '.join(D2)} found, not one")
    style = styles[0]
    d1, d2 = op_value(path, D1), op_value(path, D2[style])
    f1, f2 = op_value(path, F1[style]), op_value(path, F2[style])
    return ForcedVds(mf1=d1 - f1, mf2=d2 - f2, offset=d2 - d1)
