"""wake bench: the 1 GHz output in 10 ns windows after EN rises, against its settled level, at both ends of control"""

import numpy as np

from placid_meas.bench import figure, run_dir
from placid_meas.cli import main
from placid_meas.control import pad_state
from placid_meas.errors import MeasureError
from placid_meas.raw import read_plot
from placid_meas.settle import crossing_time, window_settle
from placid_meas.wake import WINDOW_S, mean_dbm, wake, window_powers

F0 = 1e9
PERIOD = 1 / F0
# the deck's records: VCTL = 0 V, then VCTL = VDD
ENDS = {"vctl0": "wake_0.raw", "vctlvdd": "wake_1.raw"}
# each group of late windows, and how far apart the two start (windows of 10 ns): the last 100 ns
# against 100 ns from 200 ns before the end
LATE, APART = 10, 20
BAND_DB = 1.0
AGREE_DB = 0.05
# the nodes that must have settled over the late windows (name in the record, label, volts)
NODES = (("xdut.vg", "VG", 1e-3), ("xdut.n1", "N1", 10e-3), ("xdut.n2", "N2", 10e-3),
         ("xdut.xls.tmr", "the sense's timer", 10e-3))


def read_end(path):
    plot = read_plot(path, "Transient")
    time = plot.scale_values
    vss = np.real(plot.get("vss"))
    supply = float(np.real(plot.get("bvdd"))[-1])
    record = {"time": time, "out": np.real(plot.get("rfout")) - vss, "en": np.real(plot.get("en")),
              "live": np.real(plot.get("xdut.xtrk.live")) - vss, "supply": supply}
    for name, _, _ in NODES:
        record[name] = np.real(plot.get(name)) - vss
    return record


def print_windows(tag, event, starts, powers):
    """The window trace, before any check can refuse it"""
    print(f"wake {tag}: {event}; 1 GHz output (dBm) in {1e9 * WINDOW_S:g} ns windows from their start (ns)")
    for start, power in zip(starts, powers):
        print(f"wake {tag}: {1e9 * start:6.0f} {power:8.3f}")


def settled_nodes(record, starts, where):
    """Every slow node settled over the late windows: their means by name"""
    late_from = starts[-LATE - APART]
    late_to = starts[-1] + WINDOW_S
    means = {}
    for name, label, tolerance in NODES:
        reading = window_settle(record["time"], record[name], late_from, late_to, PERIOD)
        reading.require(f"{label} {where}", tolerance)
        means[name] = reading.mean
    return means


def report_end(end, record):
    time = record["time"]
    t_enable = crossing_time(time, record["en"], 0.5 * record["supply"], rising=True)
    starts, powers = window_powers(time, record["out"], F0, WINDOW_S)
    print_windows(end, f"EN rises through half the supply at {1e9 * t_enable:.2f} ns", starts, powers)
    nodes = settled_nodes(record, starts, f"at {end}")

    result = wake(starts, powers, t_enable, WINDOW_S, LATE, APART, BAND_DB, AGREE_DB)
    pad = pad_state(nodes["xdut.n1"], nodes["xdut.n2"], record["supply"])
    print(f"wake {end}: settled {result.settled_dbm:.3f} dBm (from {1e9 * starts[-LATE]:g} ns), "
          f"{result.earlier_dbm:.3f} dBm from {1e9 * starts[-LATE - APART]:g} ns; largest window from "
          f"{1e9 * result.peak_start:g} ns; pad {pad}, timer {nodes['xdut.xls.tmr']:.4f} V")
    live = crossing_time(time, record["live"], 0.5 * record["supply"], rising=True, after=t_enable)
    figure(f"wake_settled_{end}_dbm", result.settled_dbm, digits=3)
    figure(f"wake_overshoot_{end}_db", result.overshoot_db, digits=3)
    figure(f"wake_settle_{end}_us", 1e6 * result.settle, digits=4)
    figure(f"wake_live_{end}_us", 1e6 * (live - t_enable), digits=4)
    figure(f"wake_vg_{end}_v", nodes["xdut.vg"], digits=4)
    figure(f"wake_n1_{end}_v", nodes["xdut.n1"], digits=4)
    figure(f"wake_n2_{end}_v", nodes["xdut.n2"], digits=4)
    return result


# the EN-low pulse on the running macro at VCTL = 0 V: its record, and the window before the pulse
# against which the output must also agree (the same state)
PULSE = "wake_2.raw"
BEFORE_S = 100e-9


def report_pulse(record):
    """The output around a short EN-low pulse: the largest 10 ns window from the pulse on against
    the settled output (the last 100 ns, checked against 100 ns from 200 ns before the end, and
    against the 100 ns before the pulse), and how long after EN falls LIVE falls through half
    the supply."""
    time = record["time"]
    half = 0.5 * record["supply"]
    t_enable = crossing_time(time, record["en"], half, rising=True)
    t_fall = crossing_time(time, record["en"], half, rising=False, after=t_enable)
    t_back = crossing_time(time, record["en"], half, rising=True, after=t_fall)
    starts, powers = window_powers(time, record["out"], F0, WINDOW_S)
    print_windows("pulse", f"EN falls through half the supply at {1e9 * t_fall:.2f} ns and rises at "
                  f"{1e9 * t_back:.2f} ns", starts, powers)
    settled_nodes(record, starts, "after the pulse")
    settled = mean_dbm(powers[-LATE:])
    earlier = mean_dbm(powers[-LATE - APART:-APART])
    before = mean_dbm(powers[(starts >= t_fall - BEFORE_S - WINDOW_S) & (starts + WINDOW_S <= t_fall)])
    for label, level in (("200 ns before the end", earlier), ("before the pulse", before)):
        if not abs(level - settled) <= AGREE_DB:
            raise MeasureError(f"pulse: the output {label}, {level:.3f} dBm, is not the settled "
                               f"{settled:.3f} dBm within {AGREE_DB} dB")
    after = powers[starts + WINDOW_S > t_fall]
    overshoot = max(0.0, float(np.max(after)) - settled)
    figure("wake_pulse_settled_dbm", settled, digits=3)
    figure("wake_pulse_overshoot_db", overshoot, digits=3)
    try:
        live_low = crossing_time(time, record["live"], half, rising=False, after=t_fall)
    except MeasureError:
        print("wake pulse: LIVE does not fall through half the supply after EN falls")
        return
    figure("wake_pulse_live_fall_ns", 1e9 * (live_low - t_fall), digits=3)


@main
def report():
    folder = run_dir()
    results = {end: report_end(end, read_end(folder / name)) for end, name in ENDS.items()}
    figure("wake_overshoot_db", max(result.overshoot_db for result in results.values()), digits=3)
    figure("wake_settle_us", 1e6 * max(result.settle for result in results.values()), digits=4)
    report_pulse(read_end(folder / PULSE))


if __name__ == "__main__":
    report()
