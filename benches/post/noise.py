"""noise bench: noise figure at 1 GHz, its slope against gain and its contributors"""

import re

import numpy as np

from placid_meas.bench import CONTROL_STEPS, figure, run_dir
from placid_meas.cli import main
from placid_meas.errors import MeasureError
from placid_meas.netlist import device_labels
from placid_meas.noise import nf_db
from placid_meas.raw import read_plot
from placid_meas.sparams import db, s21

CONTRIBUTORS = 8
CORE = "xcore"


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
    nf = {}
    gain = {}

    # noise figure and gain at each control point
    for k in CONTROL_STEPS:
        density = read_plot(folder / f"noise_{k}.raw", "Noise Spectral Density")
        nf[k] = float(nf_db(density.get("inoise_spectrum"))[0])
        ac = read_plot(folder / f"noise_ac_{k}.raw", "AC Analysis")
        gain[k] = float(db(s21(ac.get("rfout") - ac.get("vss")))[0])

    figure("nf_max_db", nf[8])
    figure("nf_min_gain_db", nf[0])
    for k in CONTROL_STEPS:
        figure(f"nf_at_{k}of8_db", nf[k])

    # largest rise of NF per dB of gain reduction between neighbouring points
    slopes = []
    for high, low in zip(CONTROL_STEPS[:-1], CONTROL_STEPS[1:]):
        drop = gain[high] - gain[low]
        if drop > 0.5:
            slopes.append((nf[low] - nf[high]) / drop)
    if not slopes:
        raise MeasureError("noise: no control step lowers the gain by 0.5 dB or more")
    figure("nf_slope", max(slopes))

    # contributors at maximum gain, as shares of the output noise power
    density = read_plot(folder / "noise_8.raw", "Noise Spectral Density")
    total = float(density.get("onoise_spectrum")[0]) ** 2
    shares = device_totals(density.vectors, core_labels(folder / "cells.spice"))
    if not shares or total <= 0:
        raise MeasureError("noise: no per-device contributions in noise_8.raw")
    ranked = sorted(shares.items(), key=lambda item: -item[1])
    for device, power in ranked[:CONTRIBUTORS]:
        label = re.sub(r"\W+", "_", device).strip("_")
        figure(f"noise_share_{label}_pct", 100 * power / total, digits=2)


if __name__ == "__main__":
    report()
