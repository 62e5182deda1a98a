"""Tone powers, IM3 and IIP3 from a transient output voltage."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from placid_meas.checks import real_finite
from placid_meas.errors import MeasureError

__all__ = [
    "TwoToneResult",
    "tone_powers_dbm",
    "tone_phasors",
    "two_tone",
    "iip3_two_levels",
    "PerLevel",
    "per_level_iip3",
    "levels_for_output",
    "im3_dbc",
    "growth_slope",
    "BIN_TOLERANCE",
]

# largest allowed distance of a tone from its FFT bin, in bins
BIN_TOLERANCE = 1e-3


@dataclass(frozen=True)
class TwoToneResult:
    """Two-tone powers in dBm into r_load; 'low' and 'high' name the sides."""

    pin_dbm: float
    f_low: float
    f_high: float
    fund_low_dbm: float
    fund_high_dbm: float
    im3_low_dbm: float
    im3_high_dbm: float
    iip3_low_dbm: float
    iip3_high_dbm: float
    iip3_dbm: float
    worst_side: str

    @property
    def im3_low_hz(self) -> float:
        return 2.0 * self.f_low - self.f_high

    @property
    def im3_high_hz(self) -> float:
        return 2.0 * self.f_high - self.f_low


class _Spectrum:
    """Uniform resampling of a window and its DFT."""

    def __init__(self, t, v, frequencies, t_start, t_stop, n_samples):
        time = _real("time", t)
        values = _real("voltage", v)
        if time.ndim != 1 or time.shape != values.shape or time.size < 4:
            raise MeasureError(
                f"time ({time.shape}) and voltage ({values.shape}) must be "
                "1-D of the same length, at least 4 points"
            )
        if np.any(np.diff(time) < 0):
            raise MeasureError("time is not monotonic")
        if t_start is None:
            raise MeasureError("t_start (settling time) must be given")
        t_stop = float(time[-1]) if t_stop is None else float(t_stop)
        t_start = float(t_start)
        slack = 1e-9 * (time[-1] - time[0])
        if not (time[0] - slack <= t_start < t_stop <= time[-1] + slack):
            raise MeasureError(
                f"window [{t_start:g}, {t_stop:g}] s is not inside the trace "
                f"[{time[0]:g}, {time[-1]:g}] s"
            )

        # trace around the window, repeated time points dropped
        first = max(int(np.searchsorted(time, t_start, side="right")) - 4, 0)
        last = min(int(np.searchsorted(time, t_stop, side="left")) + 4, time.size)
        time, values = time[first:last], values[first:last]
        keep = np.append(np.diff(time) > 0, True)
        time, values = time[keep], values[keep]
        if time.size < 4:
            raise MeasureError("fewer than 4 time points in the window")

        # at least 16 samples per period of the highest tone
        self.duration = t_stop - t_start
        if n_samples is None:
            n_samples = max(1024, time.size, math.ceil(16 * max(frequencies) * self.duration))
        self.n_samples = int(n_samples)
        grid = t_start + np.arange(self.n_samples) * (self.duration / self.n_samples)
        uniform = CubicSpline(time, values)(grid)
        self.spectrum = np.fft.rfft(uniform)

    def bin_of(self, frequency: float) -> int:
        position = frequency * self.duration
        index = round(position)
        if abs(position - index) > BIN_TOLERANCE:
            raise MeasureError(
                f"{frequency:g} Hz is not on an FFT bin of the {self.duration:g} s "
                f"window (bin {position:.4f}); use tones that are multiples "
                f"of {1.0 / self.duration:g} Hz"
            )
        if not 0 < index < self.n_samples / 2:
            raise MeasureError(
                f"{frequency:g} Hz is outside (0, Nyquist) for "
                f"{self.n_samples} samples over {self.duration:g} s"
            )
        return index

    def phasor(self, frequency: float) -> complex:
        """Peak amplitude and phase (cosine reference at the window's start) of one tone."""
        return complex(2.0 * self.spectrum[self.bin_of(frequency)] / self.n_samples)

    def mean(self) -> float:
        return float(self.spectrum[0].real / self.n_samples)

    def power_dbm(self, frequency: float, r_load: float) -> float:
        amplitude = 2.0 * abs(self.spectrum[self.bin_of(frequency)]) / self.n_samples
        power = amplitude**2 / (2.0 * r_load)
        if not power > 0:
            raise MeasureError(f"no signal at {frequency:g} Hz (exact zero)")
        return 10.0 * math.log10(power / 1e-3)


def _real(label, values) -> np.ndarray:
    return real_finite(label, values, " (a transient trace)")


def _check_load(r_load) -> float:
    r_load = float(r_load)
    if not (math.isfinite(r_load) and r_load > 0):
        raise MeasureError(f"r_load must be positive, got {r_load}")
    return r_load


def tone_powers_dbm(t, v, freqs, r_load=50.0, *, t_start, t_stop=None, n_samples=None):
    """Power (dBm) into r_load at each frequency, one coherent FFT bin each.

    The trace is resampled (cubic spline) onto n_samples uniform points over
    [t_start, t_stop); every frequency must be a multiple of 1 / (t_stop - t_start).
    """
    r_load = _check_load(r_load)
    frequencies = [float(f) for f in np.atleast_1d(freqs)]
    if not frequencies:
        raise MeasureError("no frequency given")
    spectrum = _Spectrum(t, v, frequencies, t_start, t_stop, n_samples)
    return np.array([spectrum.power_dbm(f, r_load) for f in frequencies])


def tone_phasors(t, v, freqs, *, t_start, t_stop=None, n_samples=None):
    """Peak phasors (volts, cosine phase at t_start) of the tones at freqs, and the mean (DC) over
    the window: (array of complex, float). Each frequency must be a multiple of
    1 / (t_stop - t_start), as in tone_powers_dbm."""
    frequencies = [float(f) for f in np.atleast_1d(freqs)]
    if not frequencies:
        raise MeasureError("no frequency given")
    spectrum = _Spectrum(t, v, frequencies, t_start, t_stop, n_samples)
    return np.array([spectrum.phasor(f) for f in frequencies]), spectrum.mean()


def two_tone(t, v, f1, f2, pin_dbm, r_load=50.0, *, t_start, t_stop=None, n_samples=None):
    """Fundamental and IM3 powers and IIP3 (dBm) of a two-tone transient.

    pin_dbm is the available power of each tone from the 50-ohm source.
    Each side gives IIP3 = Pin + (P_fund - P_im3) / 2 with its nearer tone;
    the result is the lower (worst) side, the same for either tone order.
    """
    f_low, f_high = sorted((float(f1), float(f2)))
    if not f_low > 0 or f_low == f_high:
        raise MeasureError(f"tones must be positive and distinct, got {f1:g} and {f2:g} Hz")
    if not 2.0 * f_low - f_high > 0:
        raise MeasureError(f"lower IM3 2*{f_low:g} - {f_high:g} Hz is not positive")
    pin_dbm = float(pin_dbm)
    if not math.isfinite(pin_dbm):
        raise MeasureError("pin_dbm must be finite")
    r_load = _check_load(r_load)
    tones = [f_low, f_high, 2.0 * f_low - f_high, 2.0 * f_high - f_low]

    spectrum = _Spectrum(t, v, tones, t_start, t_stop, n_samples)

    # window: whole periods of the tone spacing
    periods = spectrum.duration * (f_high - f_low)
    if abs(periods - round(periods)) > BIN_TOLERANCE or round(periods) < 1:
        raise MeasureError(
            f"window holds {periods:.4f} periods of the tone spacing "
            f"{f_high - f_low:g} Hz, not a whole number"
        )
    fund_low, fund_high, im3_low, im3_high = (spectrum.power_dbm(f, r_load) for f in tones)

    # IIP3 per side, worst side wins
    iip3_low = pin_dbm + (fund_low - im3_low) / 2.0
    iip3_high = pin_dbm + (fund_high - im3_high) / 2.0
    worst = "low" if iip3_low <= iip3_high else "high"
    return TwoToneResult(
        pin_dbm=pin_dbm,
        f_low=f_low,
        f_high=f_high,
        fund_low_dbm=fund_low,
        fund_high_dbm=fund_high,
        im3_low_dbm=im3_low,
        im3_high_dbm=im3_high,
        iip3_low_dbm=iip3_low,
        iip3_high_dbm=iip3_high,
        iip3_dbm=min(iip3_low, iip3_high),
        worst_side=worst,
    )


def iip3_two_levels(
    level_a: TwoToneResult,
    level_b: TwoToneResult,
    fund_slope=(0.75, 1.25),
    im3_slope=(2.5, 3.5),
    min_step_db=1.0,
) -> float:
    """IIP3 (dBm) at the lower of two input levels, after checking the slopes.

    Fundamentals must grow 1 +- 0.25 dB/dB and both IM3 sides 3 +- 0.5 dB/dB,
    else MeasureError: a bench at the wrong level gives no figure.
    """
    low, high = sorted((level_a, level_b), key=lambda level: level.pin_dbm)
    step = high.pin_dbm - low.pin_dbm
    if step < min_step_db:
        raise MeasureError(
            f"input levels {low.pin_dbm:g} and {high.pin_dbm:g} dBm are less than "
            f"{min_step_db:g} dB apart"
        )
    if (low.f_low, low.f_high) != (high.f_low, high.f_high):
        raise MeasureError("the two levels use different tones")

    # slopes in dB/dB
    slopes = {
        "fundamental low": (high.fund_low_dbm - low.fund_low_dbm) / step,
        "fundamental high": (high.fund_high_dbm - low.fund_high_dbm) / step,
        "IM3 low": (high.im3_low_dbm - low.im3_low_dbm) / step,
        "IM3 high": (high.im3_high_dbm - low.im3_high_dbm) / step,
    }
    bad = []
    for label, slope in slopes.items():
        lower, upper = fund_slope if label.startswith("fundamental") else im3_slope
        if not lower <= slope <= upper:
            bad.append(f"{label} slope {slope:.2f} dB/dB outside [{lower}, {upper}]")
    if bad:
        raise MeasureError(
            f"two-tone levels {low.pin_dbm:g} / {high.pin_dbm:g} dBm: " + "; ".join(bad)
        )
    return low.iip3_dbm


@dataclass(frozen=True)
class PerLevel:
    """Two levels' per-level IIP3 and the slopes between them, in dB/dB; no slope is refused."""

    low: TwoToneResult
    high: TwoToneResult
    fund_slope: float  # the lower tone's fundamental
    im3_slope_low: float  # the product at 2 f_low - f_high
    im3_slope_high: float  # the product at 2 f_high - f_low

    @property
    def step_db(self) -> float:
        return self.high.pin_dbm - self.low.pin_dbm

    @property
    def iip3_low_level_dbm(self) -> float:
        return self.low.iip3_dbm

    @property
    def iip3_high_level_dbm(self) -> float:
        return self.high.iip3_dbm


def per_level_iip3(level_a: TwoToneResult, level_b: TwoToneResult, min_step_db=1.0) -> PerLevel:
    """Per-level IIP3 (Pin + (P_fund - P_im3) / 2, the worse side) at each of two levels, with the
    fundamental's and both IM3 products' slopes between them.

    A device that is not analytic where it sits (a MOS at Vds = 0) grows IM3 at 2 dB/dB: its IIP3
    depends on the level, and the figure is the one at a stated level with its slope beside it.
    """
    low, high = sorted((level_a, level_b), key=lambda level: level.pin_dbm)
    step = high.pin_dbm - low.pin_dbm
    if not step >= min_step_db:
        raise MeasureError(
            f"input levels {low.pin_dbm:g} and {high.pin_dbm:g} dBm are less than {min_step_db:g} dB apart"
        )
    if (low.f_low, low.f_high) != (high.f_low, high.f_high):
        raise MeasureError("the two levels use different tones")
    return PerLevel(
        low=low,
        high=high,
        fund_slope=(high.fund_low_dbm - low.fund_low_dbm) / step,
        im3_slope_low=(high.im3_low_dbm - low.im3_low_dbm) / step,
        im3_slope_high=(high.im3_high_dbm - low.im3_high_dbm) / step,
    )


def levels_for_output(gain_db, out_dbm, cap_dbm, step_db=10.0) -> tuple[float, float]:
    """(higher, lower) per-tone input levels in dBm: the higher puts out_dbm per tone at the output
    through the small-signal gain, unless that is above cap_dbm, which then sets it; the lower is
    step_db under it."""
    values = {"gain": gain_db, "output level": out_dbm, "cap": cap_dbm, "step": step_db}
    for label, value in values.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"{label} must be a number, got {value!r}") from None
        if not math.isfinite(number):
            raise MeasureError(f"{label} must be finite, got {number}")
        values[label] = number
    if not values["step"] > 0:
        raise MeasureError(f"the step between the levels must be positive, got {values['step']:g} dB")
    higher = min(values["output level"] - values["gain"], values["cap"])
    return higher, higher - values["step"]


def im3_dbc(t, x, f1, f2, *, t_start, t_stop=None, n_samples=None) -> tuple[float, float]:
    """Each IM3 product of a two-tone trace (any quantity: a current, a voltage) against its nearer
    tone, in dBc: (2 f_low - f_high against f_low, 2 f_high - f_low against f_high)."""
    f_low, f_high = sorted((float(f1), float(f2)))
    if not f_low > 0 or f_low == f_high or not 2.0 * f_low - f_high > 0:
        raise MeasureError(f"tones {f1:g} and {f2:g} Hz must be positive, distinct and give a positive lower IM3")
    tones = [f_low, f_high, 2.0 * f_low - f_high, 2.0 * f_high - f_low]
    fund_low, fund_high, im3_low, im3_high = tone_powers_dbm(t, x, tones, t_start=t_start, t_stop=t_stop,
                                                             n_samples=n_samples)
    return float(im3_low - fund_low), float(im3_high - fund_high)


def growth_slope(amplitude_a, dbc_a, amplitude_b, dbc_b) -> float:
    """Growth of a product in dB per dB of its tones, from its level in dBc at two tone amplitudes
    (any unit, one for both): 1 + the change in dBc over the change in the tones' level."""
    values = [amplitude_a, dbc_a, amplitude_b, dbc_b]
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise MeasureError(f"amplitudes and levels must be numbers, got {values!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"amplitudes and levels must be finite, got {values}")
    amplitude_a, dbc_a, amplitude_b, dbc_b = values
    if not (amplitude_a > 0 and amplitude_b > 0) or amplitude_a == amplitude_b:
        raise MeasureError(f"two distinct positive amplitudes are needed, got {amplitude_a:g} and {amplitude_b:g}")
    return 1.0 + (dbc_b - dbc_a) / (20.0 * math.log10(amplitude_b / amplitude_a))
