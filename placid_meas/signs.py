"""Worst over the forced signs of Vds across the feedback devices

MF1 and MF2 sit at Vds = 0, where the kit's small-signal admittances are not continuous, so a
bench runs each point four times, with bench-side currents into their source nets that put each
device's Vds nanovolts to microvolts above zero (p) or below it (n), and each figure takes the
worst of the four. A case is named by MF1's sign, then MF2's: pn is MF1 above zero, MF2 below.
"""

from collections.abc import Mapping, Sequence

import numpy as np

from placid_meas.checks import real_finite
from placid_meas.errors import MeasureError

__all__ = ["CASES", "DEVICES", "worst_case", "worst_of_cases", "case_spread", "check_forced"]

DEVICES = ("MF1", "MF2")
CASES = ("pp", "pn", "np", "nn")
_WORSE = ("higher", "lower")


def _number(value, what: str) -> float:
    """One real, finite number."""
    if value is None or np.size(value) != 1:
        raise MeasureError(f"{what} is not one number")
    return float(real_finite(what, value).reshape(-1)[0])


def _cases(by_case: Mapping, what: str) -> None:
    """Every case, and no other."""
    if set(by_case) != set(CASES):
        raise MeasureError(f"{what}: values for cases {', '.join(sorted(map(str, by_case)))}, "
                           f"not each of {', '.join(CASES)}")


def worst_case(by_case: Mapping[str, float], worse: str, what: str = "figure") -> str:
    """The case whose value is worst; worse = "higher" or "lower" says which way is worse. Of equal
    values the first in CASES."""
    if worse not in _WORSE:
        raise MeasureError(f"{what}: worse must be one of {', '.join(_WORSE)}, not {worse!r}")
    _cases(by_case, what)
    values = [_number(by_case[case], f"{what} in case {case}") for case in CASES]
    pick = np.argmax(values) if worse == "higher" else np.argmin(values)
    return CASES[int(pick)]


def worst_of_cases(by_case: Mapping[str, float], worse: str, what: str = "figure") -> float:
    """The worst of the cases' values (worse = "higher" or "lower")."""
    return _number(by_case[worst_case(by_case, worse, what)], what)


def case_spread(by_case: Mapping[str, Sequence[float]], what: str = "figure") -> tuple[float, int]:
    """Largest spread (highest less lowest of the cases) over points taken in every case, and the
    index of the point where it is."""
    _cases(by_case, what)
    rows = [real_finite(f"{what} in case {case}", by_case[case]).ravel() for case in CASES]
    if len({row.size for row in rows}) != 1:
        raise MeasureError(f"{what}: the cases hold {', '.join(str(row.size) for row in rows)} points")
    if rows[0].size == 0:
        raise MeasureError(f"{what}: no points")
    table = np.vstack(rows)
    spread = table.max(axis=0) - table.min(axis=0)
    index = int(np.argmax(spread))
    return float(spread[index]), index


def check_forced(vds_by_case: Mapping[str, Sequence[float]], settled: float, what: str = "point") -> None:
    """Each case's Vds of MF1 and MF2 (volts) must carry the sides that the case names, device by
    device, unless that device sits on one side in every case, at least settled from zero: an
    offset that large is the circuit's own (mismatch), and the forcing cannot move it across. A
    device whose Vds the forcing did not move at all fails."""
    _cases(vds_by_case, what)
    for index, device in enumerate(DEVICES):
        values = {}
        for case in CASES:
            pair = np.asarray(vds_by_case[case])
            if pair.shape != (len(DEVICES),):
                raise MeasureError(f"{what}: case {case} holds {pair.size} values of Vds, not {len(DEVICES)}")
            values[case] = _number(pair[index], f"{what}: {device}'s Vds in case {case}")
        if len(set(values.values())) == 1:
            raise MeasureError(f"{what}: {device}'s Vds is {values[CASES[0]] * 1e6:+.6f} uV in every case: "
                               "the forcing did not move it")
        wrong = [case for case, value in values.items() if value == 0 or (value > 0) != (case[index] == "p")]
        if not wrong:
            continue
        if all(value >= settled for value in values.values()) or all(value <= -settled for value in values.values()):
            continue
        text = ", ".join(f"{case} {values[case] * 1e6:+.4f}" for case in CASES)
        raise MeasureError(f"{what}: {device}'s Vds (uV) is {text}: case {wrong[0]} is not on the side it "
                           f"names, and the cases are not all on one side, {settled * 1e6:g} uV or more from zero")
