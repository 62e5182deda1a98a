"""power bench: supply power at both ends of control, from a transient"""

import numpy as np

from placid_meas.bench import figure, run_dir
from placid_meas.cli import main
from placid_meas.errors import MeasureError
from placid_meas.raw import read_plot

WINDOW = (50e-9, 100e-9)


def mean_power_mw(path):
    plot = read_plot(path, "Transient")
    time = plot.scale_values
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    if inside.sum() < 10:
        raise MeasureError(f"{path}: too few points in the averaging window")
    power = -np.real(plot.get("i(vsup)") * plot.get("bvdd"))[inside]
    return 1e3 * np.trapezoid(power, time[inside]) / (time[inside][-1] - time[inside][0])


@main
def report():
    folder = run_dir()
    at_max = mean_power_mw(folder / "power_8.raw")
    at_min = mean_power_mw(folder / "power_0.raw")
    figure("p_max_gain_mw", at_max, digits=3)
    figure("p_min_gain_mw", at_min, digits=3)
    figure("p_mw", max(at_max, at_min), digits=3)


if __name__ == "__main__":
    report()
