"""twotone bench: IIP3 at both ends of control, and the input 1 dB compression at maximum gain"""

from placid_meas.bench import figure, run_dir
from placid_meas.cli import main
from placid_meas.compression import compression_point
from placid_meas.errors import MeasureError
from placid_meas.raw import read_plot
from placid_meas.twotone import iip3_two_levels, tone_powers_dbm, two_tone

F1 = 1000e6
F2 = 1010e6
SETTLE = 20e-9
# the deck's levels_max and levels_min (per tone) and levels_p1db (one tone), in dBm
LEVELS = {"max": (8, (-40, -30)), "min": (0, (-40, -30))}
P1DB_LEVELS = (-60, -40, -33, -30, -27, -24, -21, -18)
P1DB_WINDOW = (20e-9, 40e-9)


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

    if failures:
        raise MeasureError("; ".join(failures))
    figure("iip3_rise_db", iip3["min"] - iip3["max"], digits=2)


if __name__ == "__main__":
    report()
