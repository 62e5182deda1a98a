"""Long records of the Verilog-A model at one corner: a gain-control step, and two-tone records
over level and over control.

    python tools/records.py gain-step    --corner tt --card model/cards/tt.spice --osdi build/model/placid_gain.osdi
    python tools/records.py twotone-long --corner tt --card model/cards/tt.spice --osdi build/model/placid_gain.osdi

(`make gain-step` and `make twotone-long`.) Each record runs one deck of benches/records/ with ngspice
in build/records/CORNER/NAME/, beside the corner's conditions (corner.spice, from
signoff/placid_gain.limits.toml), a copy of the model card (card.spice) and a start-up file that loads
the OSDI library, and writes its figures to docs/records/NAME_CORNER.md (the two-tone record also to
twotone_long_CORNER.csv). A run that fails still writes its record, stating the failure, and the
command exits 1. The figures are the Verilog-A model's, never the transistors'.

Tone powers and IIP3 come from placid_meas.twotone; the envelope of the gain step is the tone's
quadrature components averaged over whole periods with placid_meas.settle.period_mean.
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from placid_meas.bench import CONTROL_STEPS  # noqa: E402
from placid_meas.errors import MeasureError  # noqa: E402
from placid_meas.ngspice import run_deck  # noqa: E402
from placid_meas.raw import read_plot  # noqa: E402
from placid_meas.settle import band_entry, crossing_time, period_mean  # noqa: E402
from placid_meas.sparams import db, s21  # noqa: E402
from placid_meas.twotone import iip3_two_levels, tone_powers_dbm, two_tone  # noqa: E402

DECKS = ROOT / "benches" / "records"
LIMITS = ROOT / "signoff" / "placid_gain.limits.toml"
RECORDS = Path("docs/records")
NGSPICE_TIMEOUT_S = 900

# gain step: the deck's tone and steps (benches/records/gain_step.sp holds the same)
F0 = 1e9
PIN_STEP_DBM = -40.0
SAMPLES_PER_PERIOD = 64  # uniform resampling of the trace for the envelope
PRINT_EVERY = 50e-9  # the envelope as printed in the record, over the whole record
PRINT_FINE = 5e-9  # ... and around each step, from 10 ns before it to 200 ns after
FINE_SPAN = (-10e-9, 200e-9)
FINAL_WINDOW = 200e-9  # the final value of a state: the envelope's mean over its last 200 ns
GUARD = 10e-9  # ... ending this long before the next step's crossing (its edge is 5 ns)
FLAT_DB = 0.01  # largest spread of the envelope over a final window
BANDS_DB = (1.0, 0.1)  # settling bands around the final value
RETURN_DB = 0.05  # the gain after the up step must come back to the gain before the down step
SMALL_SIGNAL_DB = 0.2  # envelope gain against the small-signal S21 at the same end (-40 dBm is far
#                        under compression: a few hundredths of a dB apart)
LEVEL_DB = 0.01  # the tone read back from v(src) against the deck's level
FFT_DB = 0.01  # the envelope's settled gain against the tone power of the same window (placid_meas)

# two-tone records (benches/records/twotone_long.sp holds the same lists)
TONES = (1000e6, 1010e6)
SETTLE = 20e-9
SWEEP_LEVELS = tuple(range(-60, -15, 4))  # dBm per tone, available from 50 ohm
ENDS = (("max", 8), ("min", 0))  # VCTL = k/8 of the supply
PAIR_LEVELS = (-40, -30)  # swept-gain IIP3, the sign-off's pair
# a neighbouring pair is taken as third-order when its higher level is this far or more under the
# small-signal IIP3 (that of the lowest level); a saturating cubic there still grows its tones at
# 0.87 dB/dB and IM3 at 2.86 dB/dB, inside the slope checks of iip3_two_levels
THIRD_ORDER_MARGIN_DB = 15.0

CARD_MODEL = re.compile(r"^\s*\.model\s+placid_gain_card\s+placid_gain_va\b", re.IGNORECASE | re.MULTILINE)
CARD_CORNER = re.compile(r"placid_gain_va at (\S+) \(([-\d.]+) V, ([-\d.]+) C\)")


# ---------------------------------------------------------------------------------------------
# measurements


def envelope(t, v, f0, samples_per_period=SAMPLES_PER_PERIOD, periods=1, every=None):
    """Amplitude of the tone at f0 over sliding windows of whole periods: (centres, amplitude).

    The trace is resampled (cubic spline) onto a uniform grid of samples_per_period points a
    period; at each centre, the in-phase and quadrature components are means over the `periods`
    periods around it (placid_meas.settle.period_mean), so the other harmonics of f0 and a constant
    average out exactly. Centres are the grid points at multiples of `every` seconds from the
    start (one period if None) whose windows lie inside the trace.
    """
    time = np.asarray(t, dtype=float).ravel()
    values = np.asarray(v, dtype=float).ravel()
    if time.size != values.size or time.size < 4:
        raise MeasureError(f"time ({time.size}) and trace ({values.size}) must match, 4 points or more")
    if not (math.isfinite(f0) and f0 > 0) or int(periods) < 1:
        raise MeasureError(f"envelope needs a positive frequency and whole periods, got {f0:g} Hz, {periods}")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    keep = np.append(np.diff(time) > 0, True)  # repeated time points dropped
    time, values = time[keep], values[keep]
    dt = 1.0 / (f0 * samples_per_period)
    width = int(periods) * samples_per_period
    count = int(math.floor((time[-1] - time[0]) / dt + 1e-9)) + 1
    if count < width + 1:
        raise MeasureError(f"trace of {time[-1] - time[0]:g} s is shorter than {periods} period(s)")
    grid = time[0] + dt * np.arange(count)
    uniform = CubicSpline(time, values)(grid)
    # centres on grid points, multiples of the stride, with each window strictly inside the grid
    stride = samples_per_period if every is None else max(1, round(every / dt))
    first = stride * math.ceil((width // 2 + 1) / stride)
    centres = grid[first : count - width // 2 - 1 : stride]
    if centres.size == 0:
        raise MeasureError(f"trace of {time[-1] - time[0]:g} s leaves no room for a window of {periods} period(s)")
    window = width * dt
    phase = 2 * np.pi * f0 * (grid - time[0])
    in_phase = period_mean(grid, uniform * np.cos(phase), window, centres)
    quadrature = period_mean(grid, uniform * np.sin(phase), window, centres)
    return centres, 2.0 * np.hypot(in_phase, quadrature)


def settling_time_db(times, level_db, t_step, t_until, final_db, band_db):
    """Time from t_step until level_db stays within band_db of final_db, up to t_until.

    The level must have left the band after t_step and be inside it at t_until; the last entry
    into the band is interpolated linearly between samples.
    """
    times = np.asarray(times, dtype=float)
    level = np.asarray(level_db, dtype=float)
    inside = (times >= t_step) & (times <= t_until)
    times, level = times[inside], level[inside]
    if times.size < 2:
        raise MeasureError(f"fewer than 2 envelope samples in [{t_step:g}, {t_until:g}] s")
    error = np.abs(level - final_db)
    crossing = band_entry(times, error, band_db)
    if crossing is None:
        raise MeasureError(f"the envelope is within {band_db:g} dB of its final value from the step on: no step seen")
    if math.isinf(crossing):
        raise MeasureError(
            f"the envelope does not settle within {band_db:g} dB by {t_until * 1e6:.3f} us "
            f"({error[-1]:.3f} dB off at the end)"
        )
    return float(crossing - t_step)


def available_dbm(emf_amplitude, r_source=50.0):
    """Available power (dBm) of a source of this emf amplitude behind r_source."""
    return 10.0 * math.log10(emf_amplitude**2 / (8.0 * r_source) / 1e-3)


def gain_db(out_amplitude, emf_amplitude):
    """Transducer gain into 50 ohm from a 50 ohm source: output power over available power."""
    return 20.0 * math.log10(2.0 * out_amplitude / emf_amplitude)


# ---------------------------------------------------------------------------------------------
# gain step


@dataclass
class GainStep:
    failures: list = field(default_factory=list)
    pin_dbm: float | None = None
    t_down: float | None = None
    t_up: float | None = None
    states: dict = field(default_factory=dict)  # name -> (window, gain, spread, gain by FFT)
    small_signal: dict = field(default_factory=dict)  # "max"/"min" -> S21 dB
    settling: dict = field(default_factory=dict)  # (step, band) -> seconds or error text
    samples: list = field(default_factory=list)  # (t, amplitude V, gain dB) every PRINT_EVERY
    fine: dict = field(default_factory=dict)  # step -> the same every PRINT_FINE around it


def small_signal_s21(folder, end):
    plot = read_plot(folder / f"s21_{end}.raw", "AC Analysis")
    return float(db(s21(plot.get("rfout") - plot.get("vss")))[0])


def analyse_gain_step(folder):
    """Envelope, gains, settling times of the gain-step record in folder; failures collected."""
    result = GainStep()
    try:
        plot = read_plot(folder / "gain_step.raw", "Transient")
        time = plot.scale_values
        out = np.real(plot.get("rfout") - plot.get("vss"))
        src = np.real(plot.get("src"))
        vctl = np.real(plot.get("vctl"))
    except MeasureError as error:
        result.failures.append(str(error))
        return result
    for end in ("max", "min"):
        try:
            result.small_signal[end] = small_signal_s21(folder, end)
        except MeasureError as error:
            result.failures.append(f"small-signal S21 at {end} gain: {error}")

    # the steps: VCTL through half its start value, down then up
    half = 0.5 * float(vctl[0])
    try:
        result.t_down = crossing_time(time, vctl, half, rising=False)
        result.t_up = crossing_time(time, vctl, half, rising=True, after=result.t_down)
    except MeasureError as error:
        result.failures.append(f"VCTL step not seen: {error}")
        return result

    centres, amplitude = envelope(time, out, F0)
    _, emf = envelope(time, src, F0)
    if np.any(amplitude <= 0) or np.any(emf <= 0):
        result.failures.append("the envelope or the source's amplitude reaches zero")
        return result
    emf_level = float(np.median(emf))
    result.pin_dbm = available_dbm(emf_level)
    if abs(result.pin_dbm - PIN_STEP_DBM) > LEVEL_DB:
        result.failures.append(
            f"the source gives {result.pin_dbm:.3f} dBm, not the {PIN_STEP_DBM:g} dBm this script reads it at"
        )
    gain = 20.0 * np.log10(2.0 * amplitude / emf_level)

    def rows(start, stop, every):
        wanted = every * np.arange(math.ceil(start / every - 1e-6), math.floor(stop / every + 1e-6) + 1)
        picked = np.unique(np.clip(np.searchsorted(centres, wanted - 1e-13), 0, centres.size - 1))
        return [(float(centres[i]), float(amplitude[i]), float(gain[i])) for i in picked]

    result.samples = rows(PRINT_EVERY, centres[-1], PRINT_EVERY)
    for step, t_step in (("down", result.t_down), ("up", result.t_up)):
        result.fine[step] = rows(t_step + FINE_SPAN[0], t_step + FINE_SPAN[1], PRINT_FINE)

    # the final value of each state, over the last 200 ns before the next step (or the end)
    t_end = float(centres[-1])
    bounds = {"before": result.t_down - GUARD, "between": result.t_up - GUARD, "after": t_end}
    for name, stop in bounds.items():
        window = (stop - FINAL_WINDOW, stop)
        inside = (centres >= window[0]) & (centres <= window[1])
        if np.count_nonzero(inside) < 2:
            result.failures.append(f"gain {name}: no envelope samples in [{window[0]:g}, {window[1]:g}] s")
            continue
        spread = float(np.ptp(gain[inside]))
        mean = float(np.mean(gain[inside]))
        # the same window read by the project's tone power, as a check of the envelope
        try:
            fft = float(tone_powers_dbm(time, out, [F0], t_start=window[0], t_stop=window[1])[0]) - result.pin_dbm
        except MeasureError as error:
            fft = None
            result.failures.append(f"gain {name}: tone power over the window: {error}")
        result.states[name] = (window, mean, spread, fft)
        if fft is not None and abs(fft - mean) > FFT_DB:
            result.failures.append(f"gain {name}: the envelope gives {mean:.4f} dB, the tone power {fft:.4f} dB")
        if spread > FLAT_DB:
            result.failures.append(
                f"gain {name}: the envelope moves {spread:.4f} dB over [{window[0] * 1e6:.3f}, "
                f"{window[1] * 1e6:.3f}] us (allowed {FLAT_DB:g} dB): not settled"
            )

    # settling after each step, to the next state's final value
    steps = {"down": (result.t_down, bounds["between"], "between"), "up": (result.t_up, bounds["after"], "after")}
    for step, (t_step, t_until, state) in steps.items():
        if state not in result.states:
            continue
        final = result.states[state][1]
        for band in BANDS_DB:
            try:
                result.settling[(step, band)] = settling_time_db(centres, gain, t_step, t_until, final, band)
            except MeasureError as error:
                result.settling[(step, band)] = str(error)
                result.failures.append(f"settling after the {step} step, {band:g} dB: {error}")

    # the up step returns to the gain before; each end against its small-signal S21
    if "before" in result.states and "after" in result.states:
        back = result.states["after"][1] - result.states["before"][1]
        if abs(back) > RETURN_DB:
            result.failures.append(f"the gain after the up step is {back:+.3f} dB from the gain before (allowed {RETURN_DB:g} dB)")
    for state, end in (("before", "max"), ("between", "min"), ("after", "max")):
        if state in result.states and end in result.small_signal:
            apart = result.states[state][1] - result.small_signal[end]
            if abs(apart) > SMALL_SIGNAL_DB:
                result.failures.append(
                    f"gain {state} is {apart:+.3f} dB from the small-signal S21 at {end} gain "
                    f"(allowed {SMALL_SIGNAL_DB:g} dB)"
                )
    return result


def card_value(text, name):
    """A parameter's value in a model card, or None."""
    found = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
    return float(found.group(1)) if found else None


def gain_step_body(result: GainStep, card_text=""):
    taus = [card_value(card_text, name) for name in ("tau_up", "tau_dn")]
    lines = [
        "## Stimulus",
        "",
        f"One 1 GHz tone at {PIN_STEP_DBM:g} dBm available from 50 ohm"
        + (f" (read back from the source: {result.pin_dbm:.3f} dBm)" if result.pin_dbm is not None else "")
        + "; VCTL from its driver through the board's 1 kohm, from the supply (maximum gain) to 0 V at 1 us and "
        "back at 3 us, 5 ns edges; the record ends at 5 us. Steps are timed where VCTL crosses half the supply"
        + (f": down at {result.t_down * 1e6:.4f} us, up at {result.t_up * 1e6:.4f} us." if result.t_up else "."),
        "",
        "The card's tracker time constants: "
        + (f"tau_up = {taus[0] * 1e9:.1f} ns (VG rising, the down step), tau_dn = {taus[1] * 1e9:.1f} ns (VG falling, the up step)."
           if None not in taus else "not found in the card."),
        "",
        "Envelope: the 1 GHz amplitude at rfout, from the tone's in-phase and quadrature parts averaged over one "
        "whole period (1 ns) around each sample. Gain: output power into 50 ohm over the available input power.",
        "",
        "## Gain",
        "",
        "| state | window (us) | gain (dB) | spread in window (dB) | gain by tone power (dB) | small-signal S21, same end (dB) |",
        "| --- | --- | ---: | ---: | ---: | ---: |",
    ]
    ends = {"before": "max", "between": "min", "after": "max"}
    for name in ("before", "between", "after"):
        if name not in result.states:
            lines.append(f"| {name} | — | missing | — | — | — |")
            continue
        (start, stop), gain, spread, fft = result.states[name]
        s21_text = f"{result.small_signal[ends[name]]:.3f}" if ends[name] in result.small_signal else "missing"
        fft_text = "missing" if fft is None else f"{fft:.3f}"
        lines.append(f"| {name} | {start * 1e6:.3f} to {stop * 1e6:.3f} | {gain:.3f} | {spread:.4f} | {fft_text} | {s21_text} |")
    if "before" in result.states and "between" in result.states:
        lines += ["", f"Gain range of the step: {result.states['before'][1] - result.states['between'][1]:.3f} dB."]
    lines += [
        "",
        "Gain by tone power: the same window read by placid_meas.twotone.tone_powers_dbm, a check of the envelope. "
        "The small-signal S21 is an AC analysis of the same deck at VCTL = supply and 0 V; the envelope gain sits "
        "under it by the tone's own compression.",
        "",
        "## Settling",
        "",
        "From the step's crossing until the envelope stays within the band of the next state's final value.",
        "",
        "| step | " + " | ".join(f"{band:g} dB (ns)" for band in BANDS_DB) + " |",
        "| --- | " + " | ".join("---:" for _ in BANDS_DB) + " |",
    ]
    for step in ("down", "up"):
        cells = []
        for band in BANDS_DB:
            value = result.settling.get((step, band))
            cells.append("missing" if value is None else (value if isinstance(value, str) else f"{value * 1e9:.1f}"))
        lines.append(f"| {step} | " + " | ".join(cells) + " |")
    for step in ("down", "up"):
        lines += [
            "",
            f"## Envelope around the {step} step, every {PRINT_FINE * 1e9:g} ns",
            "",
            "| t (us) | amplitude (mV) | gain (dB) |",
            "| ---: | ---: | ---: |",
        ]
        lines += [f"| {t * 1e6:.3f} | {a * 1e3:.4f} | {g:.3f} |" for t, a, g in result.fine.get(step, [])]
        if not result.fine.get(step):
            lines.append("| — | missing | missing |")
    lines += [
        "",
        f"## Envelope every {PRINT_EVERY * 1e9:g} ns",
        "",
        "| t (us) | amplitude (mV) | gain (dB) |",
        "| ---: | ---: | ---: |",
    ]
    lines += [f"| {t * 1e6:.3f} | {a * 1e3:.4f} | {g:.3f} |" for t, a, g in result.samples]
    if not result.samples:
        lines.append("| — | missing | missing |")
    return lines


# ---------------------------------------------------------------------------------------------
# two-tone records


@dataclass
class PairRow:
    end: str
    low: int
    high: int
    fund_slope: float
    im3_slope: float  # the worse side (further from 3)
    expected: bool
    iip3: float | None
    note: str


def read_two_tone(path, level):
    plot = read_plot(path, "Transient")
    out = plot.get("rfout") - plot.get("vss")
    return two_tone(plot.scale_values, out, *TONES, float(level), t_start=SETTLE)


def im3_dbm(result):
    return max(result.im3_low_dbm, result.im3_high_dbm)


def pair_rows(end, results, reference_iip3, margin=THIRD_ORDER_MARGIN_DB):
    """Neighbouring-level pairs of one sweep: slopes, IIP3, and whether they should be third-order.

    results: (level, TwoToneResult) in rising level. Returns (rows, failures): an expected
    third-order pair that iip3_two_levels refuses is a failure; another pair is only noted.
    """
    rows, failures = [], []
    for (low_level, low), (high_level, high) in zip(results, results[1:]):
        step = high_level - low_level
        fund = (high.fund_low_dbm - low.fund_low_dbm) / step
        sides = ((high.im3_low_dbm - low.im3_low_dbm) / step, (high.im3_high_dbm - low.im3_high_dbm) / step)
        worse = max(sides, key=lambda slope: abs(slope - 3.0))
        expected = high_level <= reference_iip3 - margin
        try:
            iip3, note = iip3_two_levels(low, high), ""
        except MeasureError as error:
            iip3, note = None, str(error).split(": ", 1)[-1]
            if expected:
                failures.append(f"{end} gain, {low_level} / {high_level} dBm, a third-order pair: {note}")
        rows.append(PairRow(end, low_level, high_level, fund, worse, expected, iip3, note))
    return rows, failures


@dataclass
class TwoToneLong:
    failures: list = field(default_factory=list)
    sweeps: dict = field(default_factory=dict)  # end -> [(level, TwoToneResult)]
    reference: dict = field(default_factory=dict)  # end -> small-signal IIP3
    pairs: dict = field(default_factory=dict)  # end -> [PairRow]
    fit_slope: dict = field(default_factory=dict)  # end -> (slope, levels) over the third-order pairs
    curve: list = field(default_factory=list)  # (k, gain, iip3 or None, im3 slope, note)


def analyse_twotone_long(folder):
    result = TwoToneLong()
    for end, k in ENDS:
        sweep = []
        for level in SWEEP_LEVELS:
            try:
                sweep.append((level, read_two_tone(folder / f"sweep_{k}_{level}.raw", level)))
            except MeasureError as error:
                result.failures.append(f"{end} gain, {level} dBm: {error}")
        result.sweeps[end] = sweep
        if len(sweep) != len(SWEEP_LEVELS):
            continue
        result.reference[end] = sweep[0][1].iip3_dbm
        rows, failures = pair_rows(end, sweep, result.reference[end])
        result.pairs[end] = rows
        result.failures += failures
        third = sorted({level for row in rows if row.expected for level in (row.low, row.high)})
        if len(third) >= 2:
            levels = np.array(third, dtype=float)
            im3 = np.array([im3_dbm(r) for level, r in sweep if level in third])
            result.fit_slope[end] = (float(np.polyfit(levels, im3, 1)[0]), (third[0], third[-1]))
        else:
            result.failures.append(f"{end} gain: fewer than two levels in the third-order regime")

    for k in CONTROL_STEPS:
        try:
            low, high = (read_two_tone(folder / f"pair_{k}_{level}.raw", level) for level in PAIR_LEVELS)
        except MeasureError as error:
            result.failures.append(f"swept gain, k = {k}: {error}")
            result.curve.append((k, None, None, None, str(error)))
            continue
        step = PAIR_LEVELS[1] - PAIR_LEVELS[0]
        slope = max(((high.im3_low_dbm - low.im3_low_dbm) / step, (high.im3_high_dbm - low.im3_high_dbm) / step),
                    key=lambda value: abs(value - 3.0))
        gain = low.fund_low_dbm - PAIR_LEVELS[0]
        try:
            result.curve.append((k, gain, iip3_two_levels(low, high), slope, ""))
        except MeasureError as error:
            note = str(error).split(": ", 1)[-1]
            result.failures.append(f"swept gain, k = {k}, {PAIR_LEVELS[0]} / {PAIR_LEVELS[1]} dBm: {note}")
            result.curve.append((k, gain, None, slope, note))
    return result


def twotone_body(result: TwoToneLong, vdd):
    lines = [
        "## Stimulus",
        "",
        f"Two tones at {TONES[0] / 1e6:g} and {TONES[1] / 1e6:g} MHz, each at the level given, available from 50 ohm; "
        f"each record {SETTLE * 1e9:g} ns to settle, then 100 ns (one period of the tone spacing) read by "
        "placid_meas.twotone. IM3 is the larger of the products at 990 and 1020 MHz; the fundamental is the "
        "1000 MHz tone. Per-level IIP3: Pin + (fundamental - IM3) / 2, worse side.",
        "",
        f"A pair of neighbouring levels is taken as third-order when its higher level is {THIRD_ORDER_MARGIN_DB:g} dB "
        "or more under the small-signal IIP3 (that of the lowest level). Its IIP3 is the lower level's, given only "
        "when iip3_two_levels accepts the pair (fundamentals 0.75 to 1.25 dB/dB, both IM3 sides 2.5 to 3.5 dB/dB); "
        "a third-order pair that it refuses fails the record.",
    ]
    for end, k in ENDS:
        lines += ["", f"## Level sweep at {end}imum gain (VCTL = {vdd * k / 8:g} V)", ""]
        sweep = result.sweeps.get(end, [])
        if end in result.reference:
            lines.append(f"Small-signal IIP3 (lowest level): {result.reference[end]:.3f} dBm.")
        if end in result.fit_slope:
            slope, (first, last) = result.fit_slope[end]
            lines.append(f"IM3 slope, least squares over the third-order levels {first} to {last} dBm: {slope:.3f} dB/dB.")
        lines += [
            "",
            "| Pin (dBm) | gain (dB) | fund 1000 MHz (dBm) | fund 1010 MHz (dBm) | IM3 990 MHz (dBm) | IM3 1020 MHz (dBm) | IIP3 at level (dBm) |",
            "| ---: | ---: | ---: | ---: | ---: | ---: | ---: |",
        ]
        for level, r in sweep:
            lines.append(
                f"| {level} | {r.fund_low_dbm - level:.3f} | {r.fund_low_dbm:.3f} | {r.fund_high_dbm:.3f} | "
                f"{r.im3_low_dbm:.2f} | {r.im3_high_dbm:.2f} | {r.iip3_dbm:.3f} |"
            )
        missing = [level for level in SWEEP_LEVELS if level not in {lv for lv, _ in sweep}]
        for level in missing:
            lines.append(f"| {level} | missing | | | | | |")
        lines += [
            "",
            "| pair (dBm) | fund slope | IM3 slope (worse side) | third-order | IIP3 (dBm) | note |",
            "| --- | ---: | ---: | --- | ---: | --- |",
        ]
        for row in result.pairs.get(end, []):
            iip3 = f"{row.iip3:.3f}" if row.iip3 is not None else "—"
            verdict = "yes" if row.expected else "no"
            note = row.note if row.note else ""
            if row.expected and row.iip3 is None:
                note = "FAILED: " + note
            lines.append(f"| {row.low} / {row.high} | {row.fund_slope:.3f} | {row.im3_slope:.3f} | {verdict} | {iip3} | {note} |")
    lines += [
        "",
        "## Swept-gain IIP3",
        "",
        f"VCTL = k/8 of the supply; the pair {PAIR_LEVELS[0]} / {PAIR_LEVELS[1]} dBm at each (the sign-off's pair), "
        f"checked by iip3_two_levels; gain from the 1000 MHz tone at {PAIR_LEVELS[0]} dBm.",
        "",
        "| k | VCTL (V) | gain (dB) | IIP3 (dBm) | IM3 slope (worse side) | note |",
        "| ---: | ---: | ---: | ---: | ---: | --- |",
    ]
    for k, gain, iip3, slope, note in result.curve:
        lines.append(
            f"| {k} | {vdd * k / 8:.4f} | {'missing' if gain is None else f'{gain:.3f}'} | "
            f"{'—' if iip3 is None else f'{iip3:.3f}'} | {'—' if slope is None else f'{slope:.3f}'} | "
            f"{('FAILED: ' + note) if note else ''} |"
        )
    return lines


def twotone_csv(result: TwoToneLong, generated):
    rows = [f"# {generated}", "end,pin_dbm,fund_dbm,im3_dbm"]
    for end, _ in ENDS:
        for level, r in result.sweeps.get(end, []):
            rows.append(f"{end},{level},{r.fund_low_dbm:.4f},{im3_dbm(r):.4f}")
    return "\n".join(rows) + "\n"


# ---------------------------------------------------------------------------------------------
# runs and records


def corner_conditions(name, limits=LIMITS):
    """(vdd, temp) of a corner of the specification."""
    corners = {c["name"]: c for c in tomllib.loads(Path(limits).read_text()).get("corner", [])}
    if name not in corners:
        raise MeasureError(f"corner {name} is not in {limits}: {', '.join(corners)}")
    return float(corners[name]["vdd"]), float(corners[name]["temp"])


def git(*args):
    done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout.strip()


def commit_text():
    """Short commit, '+dirty' when tracked files differ from it (docs/records, the outputs, aside)."""
    code, head = git("rev-parse", "--short", "HEAD")
    if code != 0:
        return "unknown (not a git tree)"
    code, _ = git("diff", "--quiet", "HEAD", "--", ".", ":(exclude)docs/records")
    return head + ("+dirty" if code != 0 else "")


def card_facts(card, corner, vdd, temp):
    """(first comment line, whether committed, problems) of a model card."""
    problems = []
    if not card.is_file():
        return "", "missing", [f"model card {card} is missing"]
    text = card.read_text()
    first = next((line.strip() for line in text.splitlines() if line.strip().startswith("*")), "")
    if not CARD_MODEL.search(text):
        problems.append(f"{card} holds no '.model placid_gain_card placid_gain_va'")
    stated = CARD_CORNER.search(first)
    if stated:
        name, card_vdd, card_temp = stated.group(1), float(stated.group(2)), float(stated.group(3))
        if name != corner or abs(card_vdd - vdd) > 1e-6 or abs(card_temp - temp) > 1e-6:
            problems.append(f"{card} was fitted at {name} ({card_vdd:g} V, {card_temp:g} C), not at {corner} ({vdd:g} V, {temp:g} C)")
    try:
        relative = card.resolve().relative_to(ROOT)
    except ValueError:
        return first, "outside the project, not a committed file", problems
    tracked, _ = git("ls-files", "--error-unmatch", str(relative))
    if tracked != 0:
        return first, "not a committed file", problems
    changed, _ = git("diff", "--quiet", "HEAD", "--", str(relative))
    return first, ("committed" if changed == 0 else "committed, but modified in the work tree"), problems


def prepare(folder, deck, card, osdi, vdd, temp):
    """A clean run folder: start-up file, corner, card and deck."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(
        f"* written by tools/records.py\nosdi {osdi.resolve()}\nset ngbehavior=hsa\nset num_threads=1\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n"
    )
    (folder / "corner.spice").write_text(f"* written by tools/records.py\n.temp {temp:g}\n.param vdd={vdd:g}\n")
    shutil.copy(card, folder / "card.spice")
    shutil.copy(DECKS / deck, folder / deck)


def run_ngspice(folder, deck):
    """ngspice -b on the deck in its folder; any error in the log fails the run."""
    run_deck(folder, deck, NGSPICE_TIMEOUT_S)


def header(title, target, args, vdd, temp, card_first, card_state, failures, deck):
    date = datetime.now(timezone.utc).strftime("%a %b %d %H:%M:%S UTC %Y")
    status = "complete, every figure produced" if not failures else "FAILED"
    lines = [
        f"# {title}, Verilog-A model, {args.corner}",
        "",
        f"Generated by tools/records.py ({target}); rerun it to refresh this file, do not edit it by hand. These are "
        "figures of the Verilog-A model (module placid_gain_va, model/placid_gain.va) with the card below, in the "
        "benches' board; they are not transistor figures.",
        "",
        "| | |",
        "| --- | --- |",
        f"| date | {date} |",
        f"| commit | {commit_text()} |",
        f"| corner | {args.corner}: {vdd:g} V, {temp:g} C |",
        f"| card | {args.card} ({card_state}) |",
        f"| card's first line | `{card_first}` |" if card_first else "| card's first line | none |",
        f"| model | {args.osdi} |",
        f"| deck | benches/records/{deck} |",
        f"| result | {status} |",
    ]
    if failures:
        lines += ["", "## Failures", ""] + [f"- {failure}" for failure in failures]
    return lines + [""]


def record(args):
    vdd, temp = corner_conditions(args.corner)
    name = args.record.replace("-", "_")
    deck = f"{name}.sp"
    target = f"make {args.record} CORNER={args.corner} CARD={args.card}"
    card = Path(args.card)
    card_first, card_state, failures = card_facts(card, args.corner, vdd, temp)
    folder = ROOT / "build" / "records" / args.corner / name
    osdi = Path(args.osdi)

    if not failures and not osdi.is_file():
        failures.append(f"{osdi} is missing: make model")
    ran = False
    if not failures:
        try:
            prepare(folder, deck, card, osdi, vdd, temp)
            run_ngspice(folder, deck)
            ran = True
        except MeasureError as error:
            failures.append(str(error))

    outputs = Path(args.out)
    outputs.mkdir(parents=True, exist_ok=True)
    if args.record == "gain-step":
        result = GainStep()
        if ran:
            try:
                result = analyse_gain_step(folder)
            except MeasureError as error:
                result.failures.append(str(error))
        failures += result.failures
        body = gain_step_body(result, card.read_text() if card.is_file() else "")
        for step in ("down", "up"):
            for band in BANDS_DB:
                value = result.settling.get((step, band))
                if isinstance(value, float):
                    print(f"settle_{step}_{str(band).replace('.', 'p')}db_ns = {value * 1e9:.1f}")
        for state, (_, gain, _, _) in result.states.items():
            print(f"gain_{state}_db = {gain:.3f}")
        title = "Gain-control step"
    else:
        result = TwoToneLong()
        if ran:
            try:
                result = analyse_twotone_long(folder)
            except MeasureError as error:
                result.failures.append(str(error))
        failures += result.failures
        body = twotone_body(result, vdd)
        csv = outputs / f"{name}_{args.corner}.csv"
        csv.write_text(twotone_csv(result, f"generated by tools/records.py ({target}); Verilog-A model, "
                                           f"not transistors; fund = 1000 MHz tone, im3 = larger IM3 side, dBm"))
        for end in result.fit_slope:
            print(f"im3_slope_{end} = {result.fit_slope[end][0]:.3f}")
        for k, gain, iip3, _, _ in result.curve:
            if iip3 is not None:
                print(f"iip3_k{k}_dbm = {iip3:.3f}  (gain {gain:.3f} dB)")
        print(f"csv: {csv}")
        title = "Two-tone records"

    path = outputs / f"{name}_{args.corner}.md"
    path.write_text("\n".join(header(title, target, args, vdd, temp, card_first, card_state, failures, deck) + body) + "\n")
    print(f"record: {path}")
    for failure in failures:
        print(f"records: FAILED: {failure}", file=sys.stderr)
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("record", choices=("gain-step", "twotone-long"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--card", help="model card, default model/cards/CORNER.spice")
    parser.add_argument("--osdi", default="build/model/placid_gain.osdi")
    parser.add_argument("--out", default=str(RECORDS), help="folder of the records (docs/records)")
    args = parser.parse_args(argv)
    if args.card is None:
        args.card = f"model/cards/{args.corner}.spice"
    try:
        return record(args)
    except MeasureError as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
