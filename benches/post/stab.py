"""stab bench: Rollett K and abs(Delta) at both ends, the output after a VCTL step, and the supply
impedance; each end with MF1's and MF2's Vds forced to either side of zero, every figure the worst
of the four cases"""

import numpy as np

from placid_meas.bench import figure, forced_vds, run_dir
from placid_meas.cli import main
from placid_meas.errors import MeasureError
from placid_meas.forcing import largest_current
from placid_meas.impedance import impedance, impedance_peak
from placid_meas.raw import read_plot
from placid_meas.signs import CASES, check_forced, worst_case, worst_of_cases
from placid_meas.sparams import network
from placid_meas.stability import rollett
from placid_meas.twotone import tone_powers_dbm

WINDOW = (120e-9, 220e-9)
RING_BAND = (100e6, 10e9)
ENDS = (("max", 8), ("min", 0))
# a Vds of the wrong side this far from zero is the circuit's own offset (mismatch), not the forcing's
SETTLED_V = 0.1e-6


def raw_name(part, k, case):
    """A raw file of end k (VCTL = k/8 of the supply) in one case: part is op, fwd, rev or zsup."""
    return f"stab_{part}_{k}of8_{case}.raw"


def ports(path):
    plot = read_plot(path, "AC Analysis")
    return plot.scale_values, (plot.get("p1"), plot.get("rfout") - plot.get("vss"))


def two_port(folder, k, case):
    """The two-port from the forward and reverse runs of one end in one case."""
    freq, forward = ports(folder / raw_name("fwd", k, case))
    freq_rev, reverse = ports(folder / raw_name("rev", k, case))
    if not np.allclose(freq, freq_rev):
        raise MeasureError("stab: forward and reverse sweeps differ")
    return network(freq, forward=forward, reverse=reverse)


def stability(folder, k, case):
    """Smallest K and largest abs(Delta) over the sweep, of one end in one case."""
    rollett_k, delta = rollett(two_port(folder, k, case))
    return float(rollett_k.min()), float(delta.max())


def check_cases(folder, k):
    """Each case's forcing must have set the sides it names."""
    vds = {}
    for case in CASES:
        each = forced_vds(folder / raw_name("op", k, case))
        vds[case] = (each.mf1, each.mf2)
    check_forced(vds, SETTLED_V, f"VCTL = {k}/8")


@main
def report():
    folder = run_dir()
    k_min = []
    delta_max = []

    # K and Delta from the forward and reverse runs, the worst case at each end
    for end, k in ENDS:
        check_cases(folder, k)
        cases = {case: stability(folder, k, case) for case in CASES}
        for case in CASES:
            figure(f"k_min_{end}_{case}", cases[case][0])
        for case in CASES:
            figure(f"delta_max_{end}_{case}", cases[case][1])
        end_k = worst_of_cases({case: cases[case][0] for case in CASES}, "lower", f"K at the {end} end")
        end_delta = worst_of_cases({case: cases[case][1] for case in CASES}, "higher", f"Delta at the {end} end")
        figure(f"k_min_{end}", end_k)
        figure(f"delta_max_{end}", end_delta)
        k_min.append(end_k)
        delta_max.append(end_delta)
    figure("k_min", min(k_min))
    figure("delta_max", max(delta_max))
    # the largest current the calibrated forcing used, into f1 or f2
    ops = [folder / raw_name("op", k, case) for _, k in ENDS for case in CASES]
    figure("force_current_max_na", 1e9 * largest_current(ops), digits=3)

    # on-chip supply impedance, vdd to vss, from the 1 A injection at both ends of control, the
    # highest peak of the cases
    peaks = []
    for end, k in ENDS:
        found = {}
        for case in CASES:
            plot = read_plot(folder / raw_name("zsup", k, case), "AC Analysis")
            found[case] = impedance_peak(plot.scale_values, impedance(plot.get("vdd") - plot.get("vss"), 1.0))
        peak = found[worst_case({case: found[case].ohm for case in CASES}, "higher", f"supply peak at the {end} end")]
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
