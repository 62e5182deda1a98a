"""map bench: the output over input level and VCTL, one 1 GHz tone"""

import numpy as np

from placid_meas.bench import figure, run_dir
from placid_meas.cli import main
from placid_meas.errors import MeasureError
from placid_meas.largesignal import largest_sag, read_staircase, settle_faults, smallest_vctl_rise
from placid_meas.raw import read_plot

# the deck's staircase: levels (dBm, available from 50 ohm), their dwells, and the two 20 ns reading
# windows at the end of each dwell
LEVELS = (-40, -25, -20, -15, -10, -5, 0)
DWELLS = (80e-9, 80e-9, 80e-9, 80e-9, 240e-9, 240e-9, 240e-9)
WINDOW = 20e-9
# k/4 of the supply for k = 0 to 4, and k = 5 just above the pad's edge
POINTS = {0: "k0", 1: "k1", 2: "k2", 3: "k3", 4: "k4", 5: "edge"}
NODES = {"d1": "xdut.xcore.d1", "vg": "xdut.vg", "n1": "xdut.n1", "n2": "xdut.n2"}


def read_point(path):
    """VCTL (V, as applied) and the staircase's readings of one raw file."""
    plot = read_plot(path, "Transient")
    vss = np.real(plot.get("vss"))
    traces = {"out": np.real(plot.get("rfout")) - vss}
    for name, node in NODES.items():
        traces[name] = np.real(plot.get(node)) - vss
    # VCTL, as the board applies it: its mean over the record (it carries the input's ripple
    # through the pad's gate capacitances, tens of mV at 0 dBm in)
    vctl = float(np.mean(np.real(plot.get("vctl"))))
    return round(vctl, 4), read_staircase(plot.scale_values, traces, LEVELS, DWELLS, WINDOW)


def report_map(curves, names):
    """The whole map, each point's settling check, and the rows' figures."""
    print("map: one 1 GHz tone, " + ", ".join(f"{level} dBm for {dwell * 1e9:g} ns" for level, dwell in zip(LEVELS, DWELLS))
          + f"; each level read in the last two {WINDOW * 1e9:g} ns windows of its dwell, the second kept")
    print("map: VCTL (V), input (dBm), output (dBm), pad, d1 (V), VG (V), N1 (V), N2 (V); "
          "changes from the first window: output (dB), d1 (mV), VG (mV)")
    faults = []
    for vctl in sorted(curves):
        for reading in curves[vctl]:
            print(f"map: {vctl:6.4f} {reading.level_dbm:4g} {reading.out_dbm:8.2f} {reading.state:>3} "
                  f"{reading.d1_v:7.4f} {reading.vg_v:7.4f} {reading.n1_v:6.3f} {reading.n2_v:6.3f}; "
                  f"{reading.out_change_db:+.3f} {1e3 * reading.d1_change_v:+.3f} {1e3 * reading.vg_change_v:+.3f}")
        faults += [f"VCTL {vctl:.4f} V, {fault}" for fault in settle_faults(curves[vctl])]
    largest = max(abs(r.out_change_db) for readings in curves.values() for r in readings)
    figure("map_settle_out_db", largest, digits=4)
    figure("map_settle_vg_mv", 1e3 * max(abs(r.vg_change_v) for rs in curves.values() for r in rs), digits=4)
    figure("map_settle_d1_mv", 1e3 * max(abs(r.d1_change_v) for rs in curves.values() for r in rs), digits=4)

    for vctl in sorted(curves):
        at_0dbm = [r for r in curves[vctl] if r.level_dbm == 0]
        print(f"map: at 0 dBm in, VCTL {vctl:.4f} V: output {at_0dbm[0].out_dbm:.2f} dBm, pad {at_0dbm[0].state}")
    for vctl, name in names.items():
        figure(f"map_out_0dbm_{name}_dbm", curves[vctl][-1].out_dbm, digits=3)
    figure("map_vctl_edge_v", [vctl for vctl, name in names.items() if name == "edge"][0], digits=4)

    sag = largest_sag(curves)
    print(f"map: the largest sag within one pad state is {sag.sag_db:.3f} dB at VCTL {sag.vctl_v:.4f} V, "
          f"from {sag.from_dbm:g} to {sag.to_dbm:g} dBm")
    rise = smallest_vctl_rise(curves)
    print(f"map: the smallest rise with VCTL is {rise.rise_db:+.3f} dB at {rise.level_dbm:g} dBm, "
          f"from VCTL {rise.from_vctl_v:.4f} to {rise.to_vctl_v:.4f} V")
    figure("map_out_sag_db", sag.sag_db, digits=3)
    figure("map_vctl_rise_min_db", rise.rise_db, digits=3)
    if faults:
        raise MeasureError("readings not settled: " + "; ".join(faults))


@main
def report():
    folder = run_dir()
    curves, names = {}, {}
    for point, name in POINTS.items():
        vctl, readings = read_point(folder / f"map_{point}.raw")
        if vctl in curves:
            raise MeasureError(f"two points at VCTL {vctl} V")
        curves[vctl] = readings
        names[vctl] = name
    report_map(curves, names)


if __name__ == "__main__":
    report()
