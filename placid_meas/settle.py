"""Settling of a slow node in a transient: period means, window checks and settling time"""

import math
from dataclasses import dataclass

import numpy as np

from placid_meas.checks import real_finite
from placid_meas.errors import MeasureError

__all__ = ["band_entry", "WindowSettle", "period_mean", "crossing_time", "window_settle", "settling_time"]


def _trace(t, v):
    time = real_finite("time", t).ravel()
    values = real_finite("trace", v).ravel()
    if time.size != values.size or time.size < 4:
        raise MeasureError(f"time ({time.size}) and trace ({values.size}) must match, 4 points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, values


def _positive(label, value) -> float:
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{label} must be positive, got {value}")
    return value


def period_mean(t, v, period, at):
    """Mean of v over [at - period/2, at + period/2], for each time in at.

    Centred, so a slow exponential is not delayed; one period of a tone on the
    node averages that tone out. Every interval must lie inside the trace.
    """
    time, values = _trace(t, v)
    period = _positive("period", period)
    at = real_finite("averaging times", at)
    if np.any(at - period / 2 < time[0]) or np.any(at + period / 2 > time[-1]):
        raise MeasureError(f"averaging interval of {period:g} s runs outside the trace")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    upper = np.interp(at + period / 2, time, integral)
    lower = np.interp(at - period / 2, time, integral)
    return (upper - lower) / period


def crossing_time(t, v, level, rising=True, after=None) -> float:
    """First time after 'after' that v crosses level in the given direction, interpolated."""
    time, values = _trace(t, v)
    start = time[0] if after is None else float(after)
    above = values >= level if rising else values <= level
    for index in np.nonzero(above[1:] & ~above[:-1])[0] + 1:
        if time[index] < start:
            continue
        v0, v1 = values[index - 1], values[index]
        return float(time[index - 1] + (level - v0) / (v1 - v0) * (time[index] - time[index - 1]))
    direction = "rise through" if rising else "fall through"
    raise MeasureError(f"trace does not {direction} {level:g} after {start:g} s")


@dataclass(frozen=True)
class WindowSettle:
    """A node over a reading window, from its period means.

    The means are centred from start + period/2 to stop - period/2. spread is
    their max minus min; deviation is their largest distance from the last, the
    value at the window's end.
    """

    start: float
    stop: float
    mean: float
    end: float
    spread: float
    deviation: float

    def require(self, label: str, tolerance: float) -> None:
        """Refuse the window unless spread and deviation are within tolerance."""
        worst = max(self.spread, self.deviation)
        if not worst <= tolerance:
            raise MeasureError(
                f"{label} is not settled over [{self.start * 1e9:g}, {self.stop * 1e9:g}] ns: "
                f"spread {1e3 * self.spread:.3f} mV, {1e3 * self.deviation:.3f} mV from its end value, "
                f"allowed {1e3 * tolerance:g} mV"
            )


def window_settle(t, v, start, stop, period) -> WindowSettle:
    """Period means of v over [start, stop], and how far they move."""
    time, values = _trace(t, v)
    start, stop = float(start), float(stop)
    if not start < stop:
        raise MeasureError(f"empty window [{start:g}, {stop:g}] s")
    period = _positive("period", period)
    # centres of the period means, so that they use the trace from start to stop
    first, last = start + period / 2, stop - period / 2
    inside = time[(time > first) & (time < last)]
    if inside.size < 4:
        raise MeasureError(f"fewer than 4 time points in [{start:g}, {stop:g}] s")
    means = period_mean(time, values, period, np.concatenate([[first], inside, [last]]))
    end = float(means[-1])
    return WindowSettle(
        start=start,
        stop=stop,
        mean=float(np.mean(means)),
        end=end,
        spread=float(np.ptp(means)),
        deviation=float(np.max(np.abs(means - end))),
    )


def settling_time(t, v, t_from, t_until, final, tolerance, period) -> float:
    """Time from t_from until the period mean of v stays within tolerance of final up to t_until.

    The means are centred from t_from + period/2 to t_until - period/2. The mean
    must be inside the band at the last of them and have been outside it at some
    time after t_from; the crossing into the band for good is interpolated.
    """
    time, values = _trace(t, v)
    tolerance = _positive("tolerance", tolerance)
    period = _positive("period", period)
    t_from, t_until = float(t_from), float(t_until)
    if not t_from < t_until:
        raise MeasureError(f"empty interval [{t_from:g}, {t_until:g}] s")
    # centres of the period means, so that they use the trace from t_from to t_until
    first = max(t_from, time[0]) + period / 2
    last_centre = t_until - period / 2
    if not first < last_centre:
        raise MeasureError(f"[{t_from:g}, {t_until:g}] s is shorter than one period of {period:g} s")
    grid = time[(time > first) & (time < last_centre)]
    grid = np.concatenate([[first], grid, [last_centre]])
    error = np.abs(period_mean(time, values, period, grid) - float(final))
    crossing = band_entry(grid, error, tolerance)
    if crossing is None:
        raise MeasureError(
            f"trace is within {1e3 * tolerance:g} mV of {final:g} from {first:g} s on: no settling seen"
        )
    if math.isinf(crossing):
        raise MeasureError(
            f"trace does not settle within {1e3 * tolerance:g} mV of {final:g} by {t_until:g} s "
            f"({1e3 * error[-1]:.3f} mV off at the end)"
        )
    return float(crossing - t_from)


def band_entry(times, error, band):
    """The time from which error stays within band, interpolated between the samples around its
    last excursion: None when it never leaves the band, inf when it is still outside at the end."""
    outside = np.nonzero(np.asarray(error) > band)[0]
    if outside.size == 0:
        return None
    last = int(outside[-1])
    if last == len(times) - 1:
        return math.inf
    e0, e1 = error[last], error[last + 1]
    return float(times[last] + (e0 - band) / (e0 - e1) * (times[last + 1] - times[last]))
