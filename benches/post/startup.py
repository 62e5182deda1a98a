"""startup bench: reference current after each start, its spread, and the power-down current at both ends of control"""

import numpy as np

from placid_meas.bench import figure, run_dir
from placid_meas.cli import main
from placid_meas.errors import MeasureError
from placid_meas.raw import read_plot

STARTS = ("fast", "slow", "enable")
# EN held low at both ends of control
OFF_ENDS = ("vctl0", "vctlvdd")


def settled(path, vector):
    """Mean of a current over the last tenth of the record."""
    plot = read_plot(path, "Transient")
    time = plot.scale_values
    values = np.real(plot.get(vector))
    tail = time >= time[-1] - 0.1 * (time[-1] - time[0])
    if tail.sum() < 5:
        raise MeasureError(f"{path}: too few points at the end of the record")
    return float(np.mean(values[tail]))


def power_down(folder):
    """Supply current with EN low at each end of control, uA, and the larger of the two."""
    currents = {end: -1e6 * settled(folder / f"startup_off_{end}.raw", "i(vsup)") for end in OFF_ENDS}
    return currents, max(currents.values())


@main
def report():
    folder = run_dir()
    iref = {case: 1e6 * settled(folder / f"startup_{case}.raw", "i(vmon)") for case in STARTS}
    for case, value in iref.items():
        figure(f"iref_{case}_ua", value, digits=3)
    values = np.array(list(iref.values()))
    figure("iref_min_ua", values.min(), digits=3)
    figure("iref_spread_pct", 100 * (values.max() - values.min()) / values.mean(), digits=3)
    off, worst = power_down(folder)
    for end, value in off.items():
        figure(f"idd_off_{end}_ua", value, digits=6)
    figure("idd_off_ua", worst, digits=6)
    figure("idd_on_ma", -1e3 * settled(folder / "startup_fast.raw", "i(vsup)"), digits=3)


if __name__ == "__main__":
    report()
