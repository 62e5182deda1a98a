"""Kit check: harmonic and IM3 slopes of a lone triode device at Vds = 0"""

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from placid_meas.raw import read_plot
from placid_meas.twotone import tone_powers_dbm

DECK = Path(__file__).resolve().parent.parent / "benches" / "kit" / "triode_vds0.sp"
GATES = ("0.45", "1.2")
AMPLITUDES = ("1m", "3.162m", "10m")
LINES = {"fundamental": 1000e6, "second harmonic": 2000e6, "im3": 990e6}


def main():
    if shutil.which("ngspice") is None:
        sys.exit("triode_check: ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        # point the deck at this machine's kit
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        text = DECK.read_text().replace("/opt/pdk/", pdk_root.rstrip("/") + "/")
        (Path(folder) / DECK.name).write_text(text)
        print(f"triode_check: running {DECK.name}", flush=True)
        subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, check=True, capture_output=True)
        for gate in GATES:
            powers = []
            for amplitude in AMPLITUDES:
                plot = read_plot(Path(folder) / f"triode_{gate}_{amplitude}.raw", "Transient")
                powers.append(tone_powers_dbm(plot.scale_values, plot.get("d"), list(LINES.values()), t_start=20e-9))
            powers = np.array(powers)
            slopes = (powers[-1] - powers[0]) / 20.0
            text = ", ".join(f"{name} {slope:.2f} dB/dB" for name, slope in zip(LINES, slopes))
            print(f"gate {gate} V: {text}")


if __name__ == "__main__":
    main()
