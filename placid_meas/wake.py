"""Wake-up with a tone present: the output in short windows against its settled level"""

import math
from dataclasses import dataclass

import numpy as np

from placid_meas.checks import real_finite
from placid_meas.errors import MeasureError
from placid_meas.twotone import tone_powers_dbm

__all__ = ["WINDOW_S", "window_powers", "mean_dbm", "Wake", "wake"]

# one window: ten periods of a 1 GHz tone, one DFT bin
WINDOW_S = 10e-9


def window_powers(t, v, frequency, window=WINDOW_S, r_load=50.0):
    """Power (dBm into r_load) of one tone in consecutive windows from the trace's start; a part
    window at the end is left out. Returns (window starts in s, powers in dBm)."""
    time = real_finite("time", t).ravel()
    if time.size < 4:
        raise MeasureError(f"a trace of {time.size} points has no windows")
    window = float(window)
    if not (math.isfinite(window) and window > 0):
        raise MeasureError(f"window must be positive, got {window}")
    count = math.floor((time[-1] - time[0]) / window * (1 + 1e-9))
    if count < 1:
        raise MeasureError(f"the trace ({time[-1] - time[0]:g} s) is shorter than one {window:g} s window")
    starts = time[0] + window * np.arange(count)
    powers = np.array([tone_powers_dbm(time, v, [frequency], r_load, t_start=start, t_stop=start + window)[0]
                       for start in starts])
    return starts, powers


def mean_dbm(powers) -> float:
    """Mean power of windows, in dBm, averaged in milliwatts."""
    powers = real_finite("powers", powers).ravel()
    if powers.size == 0:
        raise MeasureError("no window to average")
    return float(10 * np.log10(np.mean(10 ** (powers / 10))))


@dataclass(frozen=True)
class Wake:
    """A wake-up read in windows: settled is the mean of the last windows, earlier that of as many
    windows a little before; overshoot is the largest window against settled; settle is the time
    from enable to the end of the last window more than the band away from settled."""

    settled_dbm: float
    earlier_dbm: float
    overshoot_db: float
    peak_start: float
    settle: float


def wake(starts, powers, t_enable, window=WINDOW_S, late=10, apart=20, band_db=1.0, agree_db=0.05) -> Wake:
    """The wake figures from window starts and powers (window_powers).

    settled: the mean of the last 'late' windows; earlier: the mean of the 'late' windows that start
    'apart' windows before them. The two must agree within agree_db, and no window from the earlier
    group on may leave the band, else the record has not settled. The output must have been outside
    the band after enable, else no settling is seen."""
    starts = real_finite("window starts", starts).ravel()
    powers = real_finite("powers", powers).ravel()
    if starts.size != powers.size:
        raise MeasureError(f"{starts.size} window starts for {powers.size} powers")
    if np.any(np.diff(starts) <= 0):
        raise MeasureError("window starts must rise")
    if not (late >= 1 and apart >= late):
        raise MeasureError(f"late ({late}) must be 1 or more and apart ({apart}) at least late")
    if starts.size < late + apart + 1:
        raise MeasureError(f"{starts.size} windows are too few for two late groups of {late}, {apart} apart")
    t_enable = float(t_enable)
    if not (starts[0] <= t_enable < starts[-late - apart]):
        raise MeasureError(f"enable at {t_enable:g} s is not before the late windows")

    settled = mean_dbm(powers[-late:])
    earlier = mean_dbm(powers[-late - apart:-apart])
    if not abs(settled - earlier) <= agree_db:
        raise MeasureError(
            f"the output has not settled: {earlier:.3f} dBm from {1e9 * starts[-late - apart]:g} ns and "
            f"{settled:.3f} dBm from {1e9 * starts[-late]:g} ns, {abs(settled - earlier):.3f} dB apart "
            f"(allowed {agree_db:g} dB)")
    peak = int(np.argmax(powers))

    outside = np.nonzero(np.abs(powers - settled) > band_db)[0]
    if outside.size == 0 or starts[outside[-1]] + window <= t_enable:
        raise MeasureError(f"the output is within {band_db:g} dB of its settled level from enable on: no settling seen")
    last = int(outside[-1])
    if last >= starts.size - late - apart:
        raise MeasureError(
            f"the window from {1e9 * starts[last]:g} ns is {powers[last] - settled:+.2f} dB from the settled "
            f"level, inside the late windows: not settled")
    return Wake(
        settled_dbm=settled,
        earlier_dbm=earlier,
        overshoot_db=float(powers[peak] - settled),
        peak_start=float(starts[peak]),
        settle=float(starts[last] + window - t_enable),
    )
