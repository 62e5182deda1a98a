"""func bench: tone gain at maximum gain, and its drop after VCTL steps to 0 V"""

import numpy as np

from placid_meas.bench import figure, run_dir
from placid_meas.cli import main
from placid_meas.raw import read_plot
from placid_meas.twotone import tone_powers_dbm

F0 = 1e9
PIN_DBM = -40.0
MAX_WINDOW = (1000e-9, 1100e-9)
MIN_WINDOW = (1300e-9, 1400e-9)


@main
def report():
    plot = read_plot(run_dir() / "func.raw", "Transient")
    time = plot.scale_values
    out = plot.get("rfout") - plot.get("vss")
    gains = []
    for name, (start, stop) in (("max", MAX_WINDOW), ("min", MIN_WINDOW)):
        power = tone_powers_dbm(time, out, [F0], t_start=start, t_stop=stop)[0]
        gains.append(power - PIN_DBM)
        figure(f"gain_{name}_tone_db", gains[-1], digits=3)
    figure("gain_max_db", gains[0], digits=3)
    figure("range_db", gains[0] - gains[1], digits=3)


if __name__ == "__main__":
    report()
