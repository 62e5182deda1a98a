"""noise bench: noise figure at 1 GHz, its slope against gain and its contributors; each point with
MF1's and MF2's Vds forced to either side of zero, every figure the worst of the four cases"""

import re

import numpy as np

from placid_meas.bench import CONTROL_STEPS, figure, forced_vds, run_dir
from placid_meas.cli import main
from placid_meas.errors import MeasureError
from placid_meas.forcing import largest_current
from placid_meas.netlist import device_labels
from placid_meas.noise import nf_db
from placid_meas.raw import read_plot
from placid_meas.signs import CASES, case_spread, check_forced, worst_case, worst_of_cases
from placid_meas.sparams import db, s21

CONTRIBUTORS = 8
CORE = "xcore"
# a Vds of the wrong side this far from zero is the circuit's own offset (mismatch), not the forcing's
SETTLED_V = 0.1e-6


def raw_names(k, case):
    """Operating point, AC and noise raw files of control point k (VCTL = k/8 of the supply) in one case."""
    return tuple(f"noise{part}_{k}of8_{case}.raw" for part in ("_op", "_ac", ""))


def read_case(folder, k, case):
    """NF and S21 (dB) at 1 GHz, and MF1's and MF2's Vds, at one point in one case."""
    op_name, ac_name, noise_name = raw_names(k, case)
    density = read_plot(folder / noise_name, "Noise Spectral Density")
    nf = float(nf_db(density.get("inoise_spectrum"))[0])
    ac = read_plot(folder / ac_name, "AC Analysis")
    gain = float(db(s21(ac.get("rfout") - ac.get("vss")))[0])
    vds = forced_vds(folder / op_name)
    return nf, gain, (vds.mf1, vds.mf2)


def nf_slope(nf, gain):
    """Largest rise of NF per dB of gain reduction between neighbouring points of one case."""
    slopes = []
    for high, low in zip(CONTROL_STEPS[:-1], CONTROL_STEPS[1:]):
        drop = gain[high] - gain[low]
        if drop > 0.5:
            slopes.append((nf[low] - nf[high]) / drop)
    if not slopes:
        raise MeasureError("noise: no control step lowers the gain by 0.5 dB or more")
    return max(slopes)


def device_totals(vectors, extracted=None):
    """Each noise generator's total: a vector that no other vector prefixes with '.' or '_'.

    extracted maps the drawn core's instance names to labels, so its fingers and strips add up
    under the device they belong to.
    """
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(name != other and name.startswith(other) and name[len(other)] in "._" for other in names):
            continue
        parts = re.split(r"[._]", name, maxsplit=1)[1]
        path = [part for part in parts.split(".") if part.startswith("x") and part != "xdut"]
        label = ".".join(path) if path else parts
        if extracted and len(path) == 2 and path[0] == CORE and path[1] in extracted:
            label = f"{CORE} {extracted[path[1]]}"
        totals[label] = totals.get(label, 0.0) + float(vectors[name][0]) ** 2
    return totals


def core_labels(cells):
    """Labels of the drawn core's devices when the run simulates its extraction, else none."""
    if not cells.is_file():
        raise MeasureError(f"{cells} is missing: the run's netlists cannot be read")
    text = cells.read_text()
    if not re.search(r"^\.subckt\s+vga_core\b", text, re.IGNORECASE | re.MULTILINE):
        return {}
    labels = device_labels(text, "vga_core")
    # a schematic core keeps its own instance names
    return {} if any(name == "xs1" for name in labels) else labels


@main
def report():
    folder = run_dir()
    nf = {case: {} for case in CASES}
    gain = {case: {} for case in CASES}

    # noise figure and gain at each control point in each case; the forcing must have set the sides
    for k in CONTROL_STEPS:
        vds = {}
        for case in CASES:
            nf[case][k], gain[case][k], vds[case] = read_case(folder, k, case)
        check_forced(vds, SETTLED_V, f"VCTL = {k}/8")

    for case in CASES:
        figure(f"nf_max_{case}_db", nf[case][CONTROL_STEPS[0]])
    for case in CASES:
        figure(f"nf_min_gain_{case}_db", nf[case][CONTROL_STEPS[-1]])
    worst = {k: worst_of_cases({case: nf[case][k] for case in CASES}, "higher", f"NF at {k}/8") for k in CONTROL_STEPS}
    figure("nf_max_db", worst[CONTROL_STEPS[0]])
    figure("nf_min_gain_db", worst[CONTROL_STEPS[-1]])
    for k in CONTROL_STEPS:
        figure(f"nf_at_{k}of8_db", worst[k])
    split, index = case_spread({case: [nf[case][k] for k in CONTROL_STEPS] for case in CASES}, "NF")
    figure("sign_split_nf_db", split, digits=3)
    figure("sign_split_nf_at_k", CONTROL_STEPS[index], digits=0)

    # largest rise of NF per dB of gain reduction, each case's law, the largest of the cases
    figure("nf_slope", worst_of_cases({case: nf_slope(nf[case], gain[case]) for case in CASES}, "higher", "NF slope"))

    # the largest current the calibrated forcing used, into f1 or f2
    ops = [folder / raw_names(k, each)[0] for each in CASES for k in CONTROL_STEPS]
    figure("force_current_max_na", 1e9 * largest_current(ops), digits=3)

    # contributors at maximum gain, in the case with the highest NF there, as shares of the output noise power
    case = worst_case({each: nf[each][CONTROL_STEPS[0]] for each in CASES}, "higher", "NF at maximum gain")
    name = raw_names(CONTROL_STEPS[0], case)[2]
    density = read_plot(folder / name, "Noise Spectral Density")
    total = float(density.get("onoise_spectrum")[0]) ** 2
    shares = device_totals(density.vectors, core_labels(folder / "cells.spice"))
    if not shares or total <= 0:
        raise MeasureError(f"noise: no per-device contributions in {name}")
    ranked = sorted(shares.items(), key=lambda item: -item[1])
    for device, power in ranked[:CONTRIBUTORS]:
        label = re.sub(r"\W+", "_", device).strip("_")
        figure(f"noise_share_{label}_pct", 100 * power / total, digits=2)


if __name__ == "__main__":
    report()
