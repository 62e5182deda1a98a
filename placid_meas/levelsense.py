"""The level sense's trip, release, hold and transitions from transient records of its comparator
output and of the pad's switch gates"""

import math
from dataclasses import dataclass

import numpy as np

from placid_meas.checks import real_finite
from placid_meas.errors import MeasureError

__all__ = ["Step", "staircase", "Record", "Trip", "Release", "find_trip", "find_release", "hold_time",
           "transitions"]


@dataclass(frozen=True)
class Step:
    """One level of a staircase: available power (dBm) from start to stop (s)."""

    level_dbm: float
    start: float
    stop: float


def staircase(first_dbm, count, step_db, dwell, start=0.0):
    """count levels from first_dbm, step_db apart (negative to step down), dwell seconds each."""
    if count < 1 or not dwell > 0 or not math.isfinite(step_db) or step_db == 0:
        raise MeasureError(f"a staircase needs levels, a step and a dwell (count {count}, step {step_db}, dwell {dwell})")
    return [Step(first_dbm + index * step_db, start + index * dwell, start + (index + 1) * dwell)
            for index in range(count)]


class Record:
    """A transient record of the comparator output and the pad's gates, against on-chip VSS."""

    def __init__(self, time, above, n1, n2, supply_v):
        self.time = real_finite("time", time)
        if self.time.ndim != 1 or self.time.size < 8 or np.any(np.diff(self.time) <= 0):
            raise MeasureError("time must rise strictly, 8 points or more")
        self.above = self._trace("ABOVE", above)
        self.n1 = self._trace("N1", n1)
        self.n2 = self._trace("N2", n2)
        self.supply_v = float(supply_v)
        if not self.supply_v > 0:
            raise MeasureError(f"supply {supply_v} V is not positive")

    def _trace(self, name, values):
        values = real_finite(name, values)
        if values.shape != self.time.shape:
            raise MeasureError(f"{name} has {values.shape} points, time {self.time.shape}")
        return values

    @property
    def pad_in(self):
        """True where the shunt switch's gate stands above the bypass's."""
        return self.n1 > self.n2

    @property
    def high(self):
        """True where the comparator says the held peak stands over the threshold."""
        return self.above > self.supply_v / 2

    def covers(self, stop):
        if self.time[-1] < stop - 1e-12:
            raise MeasureError(f"the record ends at {self.time[-1]:g} s, before {stop:g} s")


@dataclass(frozen=True)
class Trip:
    """The first level at which the comparator fired, and the time from that level's start until
    the pad was in; level_dbm is None when it never fired."""

    level_dbm: float | None
    engage_s: float | None
    pad_out_before: bool


@dataclass(frozen=True)
class Release:
    """The first falling level from which the comparator stayed low, and whether the pad was still
    in then; level_dbm is None when it never stayed low within the staircase."""

    level_dbm: float | None
    pad_in_then: bool
    last_high_s: float | None


def find_trip(record: Record, steps) -> Trip:
    """Trip on a rising staircase: the level whose dwell holds the comparator's first firing."""
    record.covers(steps[-1].stop)
    levels = [step.level_dbm for step in steps]
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("a trip staircase must rise")
    inside = (record.time >= steps[0].start) & (record.time <= steps[-1].stop)
    fired = inside & record.high
    if not fired.any():
        return Trip(None, None, bool(not record.pad_in[inside].any()))
    first = record.time[np.argmax(fired)]
    step = next(s for s in steps if s.start <= first < s.stop + 1e-15)
    before = record.time < step.start
    pad_out_before = bool(not record.pad_in[before & (record.time >= steps[0].start)].any())
    after = record.time >= step.start
    if not (after & record.pad_in).any():
        raise MeasureError(f"the comparator fired at {step.level_dbm:g} dBm but the pad never came in")
    engaged = record.time[np.argmax(after & record.pad_in)]
    return Trip(step.level_dbm, engaged - step.start, pad_out_before)


def find_release(record: Record, steps) -> Release:
    """Release on a falling staircase: the first level from which the comparator stays low to the
    end of the staircase."""
    record.covers(steps[-1].stop)
    levels = [step.level_dbm for step in steps]
    if np.any(np.diff(levels) >= 0):
        raise MeasureError("a release staircase must fall")
    inside = (record.time >= steps[0].start) & (record.time <= steps[-1].stop)
    fired = inside & record.high
    if not fired.any():
        first = steps[0]
        last_high = None
    else:
        last_high = float(record.time[np.nonzero(fired)[0][-1]])
        later = [s for s in steps if s.start > last_high]
        if not later:
            return Release(None, bool(record.pad_in[inside][-1]), last_high)
        first = later[0]
    at = (record.time >= first.start) & (record.time <= first.stop)
    return Release(first.level_dbm, bool(record.pad_in[at].all()), last_high)


def hold_time(record: Record, after: float) -> float:
    """Time from the comparator's last firing after `after` to the pad's release for good."""
    later = record.time >= after
    fired = later & record.high
    if not fired.any():
        raise MeasureError("the comparator never fired")
    last_high = record.time[np.nonzero(fired)[0][-1]]
    tail = record.time > last_high
    if record.pad_in[-1]:
        raise MeasureError(f"the pad is still in at the record's end, {1e9 * (record.time[-1] - last_high):.0f} ns "
                           "after the comparator's last firing")
    still_in = tail & record.pad_in
    released = record.time[np.nonzero(still_in)[0][-1] + 1] if still_in.any() else record.time[np.argmax(tail)]
    return float(released - last_high)


def transitions(record: Record) -> int:
    """How many times the pad changed state over the record."""
    return int(np.count_nonzero(np.diff(record.pad_in.astype(int))))
