"""func bench: tone gain at maximum gain and its drop after VCTL steps to 0 V, read once VG has settled
and the pad is out at maximum gain and in at minimum gain"""

from placid_meas.bench import figure, run_dir
from placid_meas.cli import main
from placid_meas.control import pad_state
from placid_meas.errors import MeasureError
from placid_meas.raw import read_plot
from placid_meas.settle import crossing_time, settling_time, window_settle
from placid_meas.twotone import tone_powers_dbm

F0 = 1e9
PIN_DBM = -40.0
MAX_WINDOW = (3390e-9, 3490e-9)
MIN_WINDOW = (4300e-9, 4400e-9)
# VG is read through means over one period of the tone, which carries onto VG
PERIOD = 1 / F0
# VG must move less than this over a reading window
VG_SETTLED_V = 0.3e-3
# band around VG's value in a window for its settling time
VG_BAND_V = 1e-3
# the pad's gates must move less than this over a reading window, and stand in the state that
# the window reads: out at maximum gain (the level sense has released it), in at minimum gain
PAD_SETTLED_V = 10e-3
PAD_STATE = {"max": "out", "min": "in"}


@main
def report():
    """VG settling time: from EN rising through half the supply until the one-period mean
    of VG stays within 1 mV of its value in the maximum-gain window, up to that window's
    end. After the VCTL step, the same from VCTL falling through half the supply to the
    minimum-gain window's value."""
    plot = read_plot(run_dir() / "func.raw", "Transient")
    time = plot.scale_values
    vg = plot.get("xdut.vg")
    half_supply = 0.5 * float(plot.get("bvdd")[-1])

    # VG in each reading window
    windows = {"max": MAX_WINDOW, "min": MIN_WINDOW}
    settle = {name: window_settle(time, vg, *window, PERIOD) for name, window in windows.items()}
    for name, window in settle.items():
        figure(f"vg_{name}_v", window.mean, digits=5)
        figure(f"vg_spread_{name}_mv", 1e3 * window.spread, digits=4)
        figure(f"vg_drift_{name}_mv", 1e3 * window.deviation, digits=4)
    refused = []
    for name, window in settle.items():
        try:
            window.require(f"VG in the {name}-gain window", VG_SETTLED_V)
        except MeasureError as error:
            refused.append(str(error))
    if refused:
        raise MeasureError("; ".join(refused))

    # the pad's state in each window, from its gates against on-chip VSS
    vss = plot.get("vss")
    gates = {"n1": plot.get("xdut.n1") - vss, "n2": plot.get("xdut.n2") - vss}
    for name, window in windows.items():
        means = {}
        for gate, trace in gates.items():
            reading = window_settle(time, trace, *window, PERIOD)
            reading.require(f"{gate.upper()} in the {name}-gain window", PAD_SETTLED_V)
            means[gate] = reading.mean
            figure(f"{gate}_{name}_v", reading.mean, digits=4)
        state = pad_state(means["n1"], means["n2"], 2 * half_supply)
        if state != PAD_STATE[name]:
            raise MeasureError(f"the pad is {state} in the {name}-gain window (N1 {means['n1']:.3f} V, "
                               f"N2 {means['n2']:.3f} V), not {PAD_STATE[name]}")

    # settling times from enable and from the VCTL step
    t_enable = crossing_time(time, plot.get("en"), half_supply, rising=True)
    t_step = crossing_time(time, plot.get("vctl"), half_supply, rising=False, after=t_enable)
    on = settling_time(time, vg, t_enable, MAX_WINDOW[1], settle["max"].end, VG_BAND_V, PERIOD)
    step = settling_time(time, vg, t_step, MIN_WINDOW[1], settle["min"].end, VG_BAND_V, PERIOD)
    figure("vg_settle_us", 1e6 * on, digits=4)
    figure("vg_step_settle_us", 1e6 * step, digits=4)
    # the level sense releases the pad: N2 rising through half the supply after EN
    release = crossing_time(time, gates["n2"], half_supply, rising=True, after=t_enable)
    figure("pad_release_us", 1e6 * (release - t_enable), digits=4)

    # tone gain in each window
    out = plot.get("rfout") - plot.get("vss")
    gains = []
    for name, (start, stop) in windows.items():
        power = tone_powers_dbm(time, out, [F0], t_start=start, t_stop=stop)[0]
        gains.append(power - PIN_DBM)
        figure(f"gain_{name}_tone_db", gains[-1], digits=3)
    figure("gain_max_db", gains[0], digits=3)
    figure("range_db", gains[0] - gains[1], digits=3)


if __name__ == "__main__":
    report()
