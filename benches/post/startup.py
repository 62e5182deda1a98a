"""startup bench: reference current after each start, its spread, and the power-down current and
levels at both ends of control"""

import numpy as np

from placid_meas.bench import figure, run_dir
from placid_meas.cli import main
from placid_meas.errors import MeasureError
from placid_meas.raw import read_plot

STARTS = ("fast", "slow", "enable")
# EN held low at both ends of control
OFF_ENDS = ("vctl0", "vctlvdd")
# the nodes that EN low defines, against on-chip VSS: the feedback gates, MS's gate, the replica,
# the tracker's reference, the pad's gates and the tracker's bias detector
OFF_NODES = {"vg": "xdut.vg", "gs": "xdut.xtrk.gs", "vrep": "xdut.vrep", "vref": "xdut.vref",
             "n1": "xdut.n1", "n2": "xdut.n2", "live": "xdut.xtrk.live"}


def settled(path, vector):
    """Mean of a vector over the last tenth of the record."""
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


def off_levels(folder, end):
    """The EN-low levels of OFF_NODES at one end of control, volts against on-chip VSS."""
    path = folder / f"startup_off_{end}.raw"
    vss = settled(path, "vss")
    return {name: settled(path, vector) - vss for name, vector in OFF_NODES.items()}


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
    for end in OFF_ENDS:
        for name, value in off_levels(folder, end).items():
            figure(f"off_{name}_{end}_v", value, digits=4)
    figure("idd_on_ma", -1e3 * settled(folder / "startup_fast.raw", "i(vsup)"), digits=3)


if __name__ == "__main__":
    report()
