"""Gain compression point from a single-tone level sweep"""

import math
from dataclasses import dataclass

import numpy as np

from placid_meas.checks import real_pair
from placid_meas.errors import MeasureError

__all__ = ["Compression", "compression_point", "Rise", "smallest_rise"]


@dataclass(frozen=True)
class Compression:
    """Result of a level sweep; p_in_dbm is None when the sweep never compresses that far."""

    drop_db: float
    small_signal_db: float
    p_in_dbm: float | None
    largest_dbm: float
    drop_at_largest_db: float

    @property
    def reached(self) -> bool:
        return self.p_in_dbm is not None


def compression_point(levels_dbm, gains_db, drop_db=1.0, flat_db=0.2) -> Compression:
    """Input level where the gain has fallen drop_db below the gain at the lowest level.

    levels_dbm must rise strictly, at least 3 of them. The two lowest levels must give
    gains within flat_db of each other, or the lowest is not small-signal. Between
    the two levels that bracket the first crossing, the fractional loss of voltage
    gain, 1 - 10^(-drop/20), is interpolated as a power of the input power
    (straight on log loss against dBm): exact for a compression that follows one
    power of the amplitude, a cubic term (loss in P) or a v abs(v) term (loss in
    sqrt(P)). Where the lower point shows no loss, the drop is interpolated
    straight in dB.
    """
    levels, gains = real_pair(levels_dbm, gains_db, "levels", "gains", 3, "a compression sweep")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("input levels must rise strictly")
    drop_db = float(drop_db)
    if not (math.isfinite(drop_db) and drop_db > 0):
        raise MeasureError(f"drop_db must be positive, got {drop_db}")

    # small-signal gain from the lowest level, which must be flat with the next
    small = float(gains[0])
    if abs(gains[1] - small) > flat_db:
        raise MeasureError(
            f"gain moves {gains[1] - small:+.2f} dB between {levels[0]:g} and {levels[1]:g} dBm: "
            "the lowest level is not small-signal"
        )
    drops = small - gains
    largest = float(levels[-1])
    beyond = np.nonzero(drops >= drop_db)[0]
    if beyond.size == 0:
        return Compression(drop_db, small, None, largest, float(drops[-1]))

    # bracket of the first crossing
    above = int(beyond[0])
    below = above - 1
    loss = 1.0 - 10.0 ** (-np.array([drops[below], drops[above], drop_db]) / 20.0)
    if loss[0] > 0:
        fraction = math.log(loss[2] / loss[0]) / math.log(loss[1] / loss[0])
    else:
        fraction = (drop_db - drops[below]) / (drops[above] - drops[below])
    p_in = levels[below] + fraction * (levels[above] - levels[below])
    return Compression(drop_db, small, float(p_in), largest, float(drops[-1]))


@dataclass(frozen=True)
class Rise:
    """Smallest change of output power between neighbouring input levels, and where it occurs."""

    smallest_db: float
    from_dbm: float
    to_dbm: float

    @property
    def monotonic(self) -> bool:
        return self.smallest_db > 0


def smallest_rise(levels_dbm, outputs_dbm) -> Rise:
    """The output's smallest step as the input steps up; negative where the output falls.

    levels_dbm must rise strictly, at least 2 of them.
    """
    levels, outputs = real_pair(levels_dbm, outputs_dbm, "levels", "outputs", 2, "a level sweep")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("input levels must rise strictly")
    steps = np.diff(outputs)
    worst = int(np.argmin(steps))
    return Rise(float(steps[worst]), float(levels[worst]), float(levels[worst + 1]))
