"""twotone bench: IIP3 at both ends of control, with the slope checked between two levels"""

import sys

from placid_meas.bench import figure, run_dir
from placid_meas.cli import main
from placid_meas.errors import MeasureError
from placid_meas.raw import read_plot
from placid_meas.twotone import iip3_two_levels, two_tone

F1 = 1000e6
F2 = 1010e6
SETTLE = 20e-9
LEVELS = {"max": (8, (-70, -60)), "min": (0, (-40, -30))}


def measure(folder, k, level):
    plot = read_plot(folder / f"twotone_{k}_{level}.raw", "Transient")
    out = plot.get("rfout") - plot.get("vss")
    return two_tone(plot.scale_values, out, F1, F2, float(level), t_start=SETTLE)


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

    if failures:
        raise MeasureError("; ".join(failures))
    figure("iip3_rise_db", iip3["min"] - iip3["max"], digits=2)


if __name__ == "__main__":
    report()
