"""twotone bench: IIP3 at both ends of control, and one tone's compression at both ends"""

from placid_meas.bench import figure, one_of, run_dir
from placid_meas.cli import main
import numpy as np

from placid_meas.compression import compression_point, smallest_rise
from placid_meas.errors import MeasureError
from placid_meas.raw import read_plot
from placid_meas.twotone import iip3_two_levels, tone_powers_dbm, two_tone

F1 = 1000e6
F2 = 1010e6
SETTLE = 20e-9
# the deck's levels_max and levels_min (per tone) and levels_p1db (one tone), in dBm
LEVELS = {"max": (8, (-40, -30)), "min": (0, (-20, -10))}
P1DB_LEVELS = (-60, -40, -33, -30, -27, -24, -21, -18)
P1DB_WINDOW = (20e-9, 40e-9)
# the deck's levels_p1db_min (one tone at minimum gain, up to 0 dBm) and its record window
P1DB_MIN_LEVELS = (-40, -30, -25, -20, -17, -14, -12, -10, -8, -6, -4, -2, 0)
P1DB_MIN_WINDOW = (30e-9, 50e-9)
# nodes whose fundamentals show each stage's share: extracted names, then the schematic's
NODES = {
    "rfa": ("xdut.rfa",),
    "g1": ("xdut.xcore.xs1_g1", "xdut.xcore.xs1.g1"),
    "d1": ("xdut.xcore.d1",),
    "d2": ("xdut.xcore.xs2_d2", "xdut.xcore.xs2.d2"),
}


def measure(folder, k, level):
    plot = read_plot(folder / f"twotone_{k}_{level}.raw", "Transient")
    out = plot.get("rfout") - plot.get("vss")
    return two_tone(plot.scale_values, out, F1, F2, float(level), t_start=SETTLE)


def tone_gain_db(folder, level):
    plot = read_plot(folder / f"p1db_{level}.raw", "Transient")
    out = plot.get("rfout") - plot.get("vss")
    power = tone_powers_dbm(plot.scale_values, out, [F1], t_start=P1DB_WINDOW[0], t_stop=P1DB_WINDOW[1])[0]
    return power - level


def report_p1db(folder):
    """Input 1 dB compression at maximum gain, one tone, input as available power."""
    gains = [tone_gain_db(folder, level) for level in P1DB_LEVELS]
    for level, gain in zip(P1DB_LEVELS, gains):
        figure(f"p1db_gain_at_{abs(level)}dbm_db", gain, digits=3)
    result = compression_point(P1DB_LEVELS, gains)
    figure("p1db_small_signal_db", result.small_signal_db, digits=3)
    figure("p1db_drop_at_largest_db", result.drop_at_largest_db, digits=3)
    if result.reached:
        print("p1db_max: one 1 GHz tone at maximum gain; input available power from 50 ohm")
        figure("p1db_max_dbm", result.p_in_dbm, digits=2)
    else:
        print(
            f"p1db_max: not reached; the gain falls {result.drop_at_largest_db:.2f} dB "
            f"by {result.largest_dbm:g} dBm, the largest level, which is only a lower bound"
        )
        figure("p1db_max_above_dbm", result.largest_dbm, digits=2)


def node_trace(plot, names, where):
    """One node's voltage to on-chip VSS; exactly one of its names must be in the record."""
    return np.real(one_of(plot, names, where) - plot.get("vss"))


def report_p1db_min(folder):
    """One tone at minimum gain up to 0 dBm: compression, the output's smallest rise, and each
    node's fundamental and DC shift, so each stage's share of the compression can be read."""
    outputs = []
    print("p1db_min: level (dBm), output (dBm); fundamentals (mV peak) and DC shifts (mV) of rfa, g1, d1, d2")
    first_dc = None
    for level in P1DB_MIN_LEVELS:
        plot = read_plot(folder / f"p1dbmin_{level}.raw", "Transient")
        time = plot.scale_values
        out = np.real(plot.get("rfout") - plot.get("vss"))
        window = dict(t_start=P1DB_MIN_WINDOW[0], t_stop=P1DB_MIN_WINDOW[1])
        outputs.append(tone_powers_dbm(time, out, [F1], **window)[0])
        amplitudes, dcs = [], []
        inside = (time >= P1DB_MIN_WINDOW[0]) & (time <= P1DB_MIN_WINDOW[1])
        for names in NODES.values():
            trace = node_trace(plot, names, f"p1dbmin_{level}.raw")
            power = tone_powers_dbm(time, trace, [F1], **window)[0]
            amplitudes.append(1e3 * np.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10)))
            dcs.append(1e3 * np.trapezoid(trace[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
        first_dc = dcs if first_dc is None else first_dc
        shifts = [dc - dc0 for dc, dc0 in zip(dcs, first_dc)]
        print(
            f"p1db_min: {level:4d} {outputs[-1]:8.2f}; "
            + " ".join(f"{name} {amp:6.1f}" for name, amp in zip(NODES, amplitudes))
            + "; "
            + " ".join(f"{name} {shift:+6.1f}" for name, shift in zip(NODES, shifts))
        )
    figure("d1_dc_shift_at_0dbm_mv", shifts[2], digits=2)
    gains = [output - level for output, level in zip(outputs, P1DB_MIN_LEVELS)]
    figure("p1db_min_small_signal_db", gains[0], digits=3)
    rise = smallest_rise(P1DB_MIN_LEVELS, outputs)
    print(f"p1db_min: the output's smallest step is {rise.smallest_db:+.3f} dB, from {rise.from_dbm:g} to {rise.to_dbm:g} dBm")
    figure("out_rise_min_db", rise.smallest_db, digits=3)
    result = compression_point(P1DB_MIN_LEVELS, gains)
    figure("p1db_min_drop_at_0dbm_db", result.drop_at_largest_db, digits=3)
    if result.reached:
        figure("p1db_min_dbm", result.p_in_dbm, digits=2)
    else:
        print(
            f"p1db_min: not reached; the gain falls {result.drop_at_largest_db:.2f} dB by 0 dBm, the largest level, "
            "so p1db_min_dbm below is that level, a lower bound"
        )
        figure("p1db_min_dbm", result.largest_dbm, digits=2)


@main
def report():
    folder = run_dir()
    iip3 = {}
    failures = []
    for end, (k, (level_low, level_high)) in LEVELS.items():
        low = measure(folder, k, level_low)
        high = measure(folder, k, level_high)
        step = level_high - level_low

        # slopes of the fundamental and of the larger IM3 side, for the log
        im3_low = max(low.im3_low_dbm, low.im3_high_dbm)
        im3_high = max(high.im3_low_dbm, high.im3_high_dbm)
        figure(f"fund_slope_{end}", (high.fund_low_dbm - low.fund_low_dbm) / step, digits=3)
        figure(f"im3_slope_{end}", (im3_high - im3_low) / step, digits=3)
        figure(f"gain_{end}_tone_db", low.fund_low_dbm - level_low, digits=2)
        try:
            iip3[end] = iip3_two_levels(low, high)
        except MeasureError as error:
            failures.append(f"{end} gain: {error}")
            continue
        figure(f"iip3_{end}_dbm", iip3[end], digits=2)

    # compression at maximum gain, printed even when an IIP3 is refused
    try:
        report_p1db(folder)
    except MeasureError as error:
        failures.append(f"P1dB at maximum gain: {error}")

    # one tone at minimum gain up to 0 dBm
    try:
        report_p1db_min(folder)
    except MeasureError as error:
        failures.append(f"minimum-gain compression: {error}")

    if failures:
        raise MeasureError("; ".join(failures))
    figure("iip3_rise_db", iip3["min"] - iip3["max"], digits=2)


if __name__ == "__main__":
    report()
