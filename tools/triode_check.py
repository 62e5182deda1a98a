"""Kit check: harmonic and IM3 slopes and the Vds = 0 curvature of a lone triode device"""

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from placid_meas.derivative import curvature_sides
from placid_meas.raw import read_plot
from placid_meas.twotone import tone_powers_dbm

DECK = Path(__file__).resolve().parent.parent / "benches" / "kit" / "triode_vds0.sp"
GATES = ("0.45", "1.2")
AMPLITUDES = ("1m", "3.162m", "10m")
LINES = {"fundamental": 1000e6, "second harmonic": 2000e6, "im3": 990e6}
# the deck's DC step is 0.25 mV; also shown at four times that, to show the figures are not noise
SPACINGS = (1, 4)
# the kit's own ngspice settings, as the benches run them
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def main():
    if shutil.which("ngspice") is None:
        sys.exit("triode_check: ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        # point the deck at this machine's kit
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        text = DECK.read_text().replace("/opt/pdk/", pdk_root.rstrip("/") + "/")
        (Path(folder) / DECK.name).write_text(text)
        (Path(folder) / ".spiceinit").write_text(SPICEINIT)
        print(f"triode_check: running {DECK.name}", flush=True)
        run = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True)
        if run.returncode != 0:
            sys.exit(f"triode_check: ngspice failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        if "hs a" not in run.stdout + run.stderr:
            sys.exit("triode_check: ngspice did not take the kit's compatibility mode (hsa)")
        for gate in GATES:
            powers = []
            for amplitude in AMPLITUDES:
                plot = read_plot(Path(folder) / f"triode_{gate}_{amplitude}.raw", "Transient")
                powers.append(tone_powers_dbm(plot.scale_values, plot.get("d"), list(LINES.values()), t_start=20e-9))
            powers = np.array(powers)
            slopes = (powers[-1] - powers[0]) / 20.0
            text = ", ".join(f"{name} {slope:.2f} dB/dB" for name, slope in zip(LINES, slopes))
            print(f"gate {gate} V: {text}")

            # drain current (into the drain) against Vds; second differences either side of 0
            sweep = read_plot(Path(folder) / f"triode_dc_{gate}.raw", "DC")
            drain = -np.real(sweep.get("i(vds)"))
            volts = sweep.scale_values
            centre = int(np.argmin(np.abs(volts)))
            conductance = (drain[centre + 1] - drain[centre - 1]) / (volts[centre + 1] - volts[centre - 1])
            print(f"gate {gate} V: dI/dVds {1e3 * conductance:.3f} mS at Vds = 0")
            for spacing in SPACINGS:
                sides = curvature_sides(sweep.scale_values, drain, at=0.0, spacing=spacing)
                print(
                    f"gate {gate} V: d2I/dVds2 {sides.below:+.4f} S/V just below Vds = 0, "
                    f"{sides.above:+.4f} S/V just above (jump {sides.jump:+.4f} S/V; "
                    f"second differences over {1e3 * sides.step:g} mV steps)"
                )


if __name__ == "__main__":
    main()
