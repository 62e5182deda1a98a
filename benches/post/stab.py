"""stab bench: Rollett K and abs(Delta) at both ends, the output after a VCTL step, and the supply impedance"""

import numpy as np

from placid_meas.bench import figure, run_dir
from placid_meas.cli import main
from placid_meas.errors import MeasureError
from placid_meas.impedance import impedance, impedance_peak
from placid_meas.raw import read_plot
from placid_meas.sparams import network
from placid_meas.stability import rollett
from placid_meas.twotone import tone_powers_dbm

WINDOW = (120e-9, 220e-9)
RING_BAND = (100e6, 10e9)


def ports(path):
    plot = read_plot(path, "AC Analysis")
    return plot.scale_values, (plot.get("p1"), plot.get("rfout") - plot.get("vss"))


@main
def report():
    folder = run_dir()
    k_min = []
    delta_max = []

    # K and Delta from the forward and reverse runs
    for end, k in (("max", 8), ("min", 0)):
        freq, forward = ports(folder / f"stab_fwd_{k}.raw")
        freq_rev, reverse = ports(folder / f"stab_rev_{k}.raw")
        if not np.allclose(freq, freq_rev):
            raise MeasureError("stab: forward and reverse sweeps differ")
        rollett_k, delta = rollett(network(freq, forward=forward, reverse=reverse))
        figure(f"k_min_{end}", rollett_k.min())
        figure(f"delta_max_{end}", delta.max())
        k_min.append(rollett_k.min())
        delta_max.append(delta.max())
    figure("k_min", min(k_min))
    figure("delta_max", max(delta_max))

    # on-chip supply impedance, vdd to vss, from the 1 A injection at both ends of control
    peaks = []
    for end, k in (("max", 8), ("min", 0)):
        plot = read_plot(folder / f"stab_zsup_{k}.raw", "AC Analysis")
        peak = impedance_peak(plot.scale_values, impedance(plot.get("vdd") - plot.get("vss"), 1.0))
        figure(f"zsupply_peak_{end}_ohm", peak.ohm, digits=3)
        figure(f"zsupply_peak_{end}_mhz", peak.hz / 1e6, digits=1)
        peaks.append(peak)
    worst = max(peaks, key=lambda peak: peak.ohm)
    figure("zsupply_peak_ohm", worst.ohm, digits=3)
    figure("zsupply_peak_mhz", worst.hz / 1e6, digits=1)

    # largest output line, 100 MHz to 10 GHz, 100 to 200 ns after the VCTL step (dBm in 50 ohm)
    step = read_plot(folder / "stab_step.raw", "Transient")
    out = step.get("rfout") - step.get("vss")
    span = WINDOW[1] - WINDOW[0]
    lines = np.arange(round(RING_BAND[0] * span), round(RING_BAND[1] * span) + 1) / span
    powers = tone_powers_dbm(step.scale_values, out, lines, t_start=WINDOW[0], t_stop=WINDOW[1])
    figure("ring_db", float(np.max(powers)), digits=2)


if __name__ == "__main__":
    report()
