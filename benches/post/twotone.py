"""twotone bench: IIP3 at both ends of control, with the slope checked between two levels"""

from placid_meas.bench import figure, run_dir
from placid_meas.cli import main
from placid_meas.raw import read_plot
from placid_meas.twotone import iip3_two_levels, two_tone

F1 = 1000e6
F2 = 1010e6
SETTLE = 20e-9
LEVELS = {"max": (8, (-55, -45)), "min": (0, (-40, -30))}


def measure(folder, k, level):
    plot = read_plot(folder / f"twotone_{k}_{level}.raw", "Transient")
    out = plot.get("rfout") - plot.get("vss")
    return two_tone(plot.scale_values, out, F1, F2, float(level), t_start=SETTLE)


@main
def report():
    folder = run_dir()
    iip3 = {}
    for end, (k, levels) in LEVELS.items():
        low, high = (measure(folder, k, level) for level in levels)
        iip3[end] = iip3_two_levels(low, high)
        figure(f"iip3_{end}_dbm", iip3[end], digits=2)
        figure(f"gain_{end}_tone_db", low.fund_low_dbm - levels[0], digits=2)
    figure("iip3_rise_db", iip3["min"] - iip3["max"], digits=2)


if __name__ == "__main__":
    report()
