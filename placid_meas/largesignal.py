"""One-tone level map: readings of a level staircase, the pad's state, the output's sag within a
pad state and its rise with VCTL"""

import math
from dataclasses import dataclass

import numpy as np

from placid_meas.checks import real_finite
from placid_meas.errors import MeasureError
from placid_meas.twotone import tone_phasors

__all__ = ["Reading", "SettleLimits", "Sag", "Rise", "staircase_windows", "read_staircase",
           "settle_faults", "largest_sag", "smallest_vctl_rise", "pad_state"]


@dataclass(frozen=True)
class Reading:
    """One level of a staircase: the output tone (dBm into 50 ohm) and node DC levels (V) in the
    second of two windows, with each one's change from the first window."""

    level_dbm: float
    out_dbm: float
    out_change_db: float
    d1_v: float
    d1_change_v: float
    vg_v: float
    vg_change_v: float
    n1_v: float
    n1_change_v: float
    n2_v: float
    n2_change_v: float

    @property
    def state(self) -> str:
        return pad_state(self.n1_v, self.n2_v)


@dataclass(frozen=True)
class SettleLimits:
    """Largest changes between the two windows of a level that still count as settled."""

    out_db: float = 0.1
    d1_v: float = 1e-3
    vg_v: float = 1e-3
    gate_v: float = 0.02


@dataclass(frozen=True)
class Sag:
    """Largest fall of the output below its highest earlier level within one pad state."""

    sag_db: float
    vctl_v: float
    from_dbm: float
    to_dbm: float


@dataclass(frozen=True)
class Rise:
    """Smallest rise of the output between neighbouring VCTL points at one input level."""

    rise_db: float
    level_dbm: float
    from_vctl_v: float
    to_vctl_v: float


def pad_state(n1_v: float, n2_v: float) -> str:
    """'in' when the shunt switch's gate N1 stands above the bypass's gate N2, else 'out'."""
    n1, n2 = float(n1_v), float(n2_v)
    if not (math.isfinite(n1) and math.isfinite(n2)):
        raise MeasureError(f"pad gates not finite (N1 {n1}, N2 {n2})")
    return "in" if n1 > n2 else "out"


def staircase_windows(index: int, dwell: float, window: float):
    """The two reading windows at the end of level `index`: (start, stop) of each."""
    if index < 0:
        raise MeasureError(f"level index {index} is negative")
    if not (window > 0 and dwell >= 2 * window):
        raise MeasureError(f"two windows of {window:g} s do not fit in a dwell of {dwell:g} s")
    end = (index + 1) * dwell
    return (end - 2 * window, end - window), (end - window, end)


def _window_mean(time, values, start, stop):
    inside = (time >= start - 1e-15) & (time <= stop + 1e-15)
    if inside.sum() < 8:
        raise MeasureError(f"fewer than 8 points between {start:g} and {stop:g} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def read_staircase(time, traces, levels_dbm, dwell, window, frequency=1e9, r_load=50.0):
    """Readings of a staircase whose level i holds for dwell (one for every level, or one each),
    level after level from time 0.

    traces maps 'out', 'd1', 'vg', 'n1' and 'n2' to voltages against on-chip VSS on the time
    points; each level is read in two windows at the end of its dwell."""
    time = real_finite("time", time)
    if time.ndim != 1 or time.size < 16 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly, 16 points or more")
    needed = ("out", "d1", "vg", "n1", "n2")
    arrays = {}
    for name in needed:
        if name not in traces:
            raise MeasureError(f"trace {name} is missing")
        values = real_finite(name, traces[name])
        if values.shape != time.shape:
            raise MeasureError(f"trace {name} has {values.shape}, time {time.shape}")
        arrays[name] = values
    levels = [float(level) for level in levels_dbm]
    if not levels or any(not math.isfinite(level) for level in levels):
        raise MeasureError("no finite levels given")
    dwells = np.broadcast_to(np.asarray(dwell, dtype=float), (len(levels),)) if np.ndim(dwell) == 0 else \
        np.asarray(dwell, dtype=float)
    if dwells.shape != (len(levels),):
        raise MeasureError(f"{dwells.size} dwells for {len(levels)} levels")
    ends = np.cumsum(dwells)
    if time[-1] < ends[-1] - 1e-12:
        raise MeasureError(f"the record ends at {time[-1]:g} s, before the last level's dwell ends")

    readings = []
    for index, level in enumerate(levels):
        first, second = staircase_windows(0, dwells[index], window)
        first = (first[0] + ends[index] - dwells[index], first[1] + ends[index] - dwells[index])
        second = (second[0] + ends[index] - dwells[index], second[1] + ends[index] - dwells[index])
        powers = []
        for start, stop in (first, second):
            phasor, _ = tone_phasors(time, arrays["out"], [frequency], t_start=start, t_stop=stop)
            amplitude = abs(phasor[0])
            if amplitude <= 0:
                raise MeasureError(f"no output tone at {level:g} dBm")
            powers.append(10 * math.log10(amplitude ** 2 / (2 * r_load) / 1e-3))
        means = {name: [_window_mean(time, arrays[name], *w) for w in (first, second)]
                 for name in ("d1", "vg", "n1", "n2")}
        readings.append(Reading(
            level_dbm=level, out_dbm=powers[1], out_change_db=powers[1] - powers[0],
            d1_v=means["d1"][1], d1_change_v=means["d1"][1] - means["d1"][0],
            vg_v=means["vg"][1], vg_change_v=means["vg"][1] - means["vg"][0],
            n1_v=means["n1"][1], n1_change_v=means["n1"][1] - means["n1"][0],
            n2_v=means["n2"][1], n2_change_v=means["n2"][1] - means["n2"][0],
        ))
    return readings


def settle_faults(readings, limits: SettleLimits = SettleLimits()):
    """Each level that had not settled between its two windows, as a sentence."""
    faults = []
    for reading in readings:
        checks = (
            ("output", abs(reading.out_change_db), limits.out_db, "dB"),
            ("d1", abs(reading.d1_change_v), limits.d1_v, "V"),
            ("VG", abs(reading.vg_change_v), limits.vg_v, "V"),
            ("N1", abs(reading.n1_change_v), limits.gate_v, "V"),
            ("N2", abs(reading.n2_change_v), limits.gate_v, "V"),
        )
        for name, change, limit, unit in checks:
            if change > limit:
                faults.append(f"{reading.level_dbm:g} dBm: {name} moved {change:.4g} {unit} between the windows "
                              f"(at most {limit:g})")
        first_state = pad_state(reading.n1_v - reading.n1_change_v, reading.n2_v - reading.n2_change_v)
        if first_state != reading.state:
            faults.append(f"{reading.level_dbm:g} dBm: the pad changed state between the windows")
    return faults


def largest_sag(curves) -> Sag:
    """Largest fall of the output below its highest earlier level within one unbroken pad state,
    over every VCTL point; curves maps VCTL (V) to its readings in rising input order. An output
    that never falls gives a sag of 0, named at the first level."""
    if not curves:
        raise MeasureError("no VCTL point given")
    worst = None
    for vctl, readings in curves.items():
        _check_rising(readings, vctl)
        peak = None
        for reading in readings:
            if peak is None or reading.state != peak.state or reading.out_dbm >= peak.out_dbm:
                peak = reading
            sag = peak.out_dbm - reading.out_dbm
            if worst is None or sag > worst.sag_db:
                worst = Sag(sag, float(vctl), peak.level_dbm, reading.level_dbm)
    return worst


def smallest_vctl_rise(curves) -> Rise:
    """Smallest rise of the output from one VCTL point to the next higher one, at each input level
    that every point shares; curves maps VCTL (V) to its readings."""
    if len(curves) < 2:
        raise MeasureError("fewer than two VCTL points")
    points = sorted((float(vctl), readings) for vctl, readings in curves.items())
    vctls = [vctl for vctl, _ in points]
    if np.any(np.diff(vctls) <= 0):
        raise MeasureError("two VCTL points coincide")
    level_lists = [[reading.level_dbm for reading in readings] for _, readings in points]
    if any(levels != level_lists[0] for levels in level_lists):
        raise MeasureError("the VCTL points do not share their input levels")
    worst = None
    for index, level in enumerate(level_lists[0]):
        for (low_vctl, low), (high_vctl, high) in zip(points, points[1:]):
            rise = high[index].out_dbm - low[index].out_dbm
            if worst is None or rise < worst.rise_db:
                worst = Rise(rise, level, low_vctl, high_vctl)
    return worst


def _check_rising(readings, vctl):
    levels = [reading.level_dbm for reading in readings]
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise MeasureError(f"VCTL {vctl}: input levels must rise strictly, two or more")
