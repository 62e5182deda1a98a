"""Kit check: harmonic and IM3 slopes, the Vds = 0 curvature and the small-signal terms either side
of Vds = 0 of a lone triode device, and a lone small device's IM3 at Vds = 0 and 0.1 V"""

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from placid_meas.admittance import TERMINALS, sign_jumps, terminal_terms
from placid_meas.derivative import curvature_sides
from placid_meas.errors import MeasureError
from placid_meas.raw import read_plot
from placid_meas.twotone import growth_slope, im3_dbc, tone_powers_dbm

DECK = Path(__file__).resolve().parent.parent / "benches" / "kit" / "triode_vds0.sp"
GATES = ("0.45", "1.2")
AMPLITUDES = ("1m", "3.162m", "10m")
LINES = {"fundamental": 1000e6, "second harmonic": 2000e6, "im3": 990e6}
# the deck's DC step is 0.25 mV; also shown at four times that, to show the figures are not noise
SPACINGS = (1, 4)
# the third device's gates and its Vds either side of zero, as the deck writes them
TERM_GATES = ("0", "0.9")
SIDES = {"below": "-1u", "above": "1u"}
SOURCES = ("vad", "vag", "vas", "vab")
Y_FREQ = 100e3
# a term jumps when it changes by more than 1 % of the larger of its two values (or of 1 % of the
# largest term of its kind); a continuous term changes by about 1e-5 over 2 uV
TOLERANCE = 0.01
NAMED = ("gds", "cgs", "cgd", "cdb", "csb")
# the instance's own terms, in BSIM4's frame (source and drain exchanged when Vds < 0)
OP_TERMS = ("gds", "gm", "cgs", "cgd", "cdb", "csb", "cdd", "css")
# a terminal term, the instance's term that holds it below zero, and the sign from the instance's
# dQi/dVj to the term
CROSS_CHECK = (("cgs", "cgd", -1), ("cgd", "cgs", -1), ("cdd", "css", 1))
# the lone 5 / 0.15 um device: its DC Vds and its tone amplitudes (V) as the deck writes them; the
# slope is taken from the smallest to the largest, the middle one shows the line is straight
LONE_VDS = ("0", "0.1")
LONE_AMPLITUDES = {"2m": 2e-3, "8m": 8e-3, "32m": 32e-3}
LONE_TONES = (1000e6, 1010e6)
# the kit's own ngspice settings, as the benches run them
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def admittance(folder, gate, side):
    """The device's 4 x 4 admittance matrix (current into each terminal per volt on each)."""
    y = np.zeros((4, 4), dtype=complex)
    freq = None
    for column, source in enumerate(SOURCES):
        plot = read_plot(Path(folder) / f"triode_y_{gate}_{SIDES[side]}_{source}.raw", "AC Analysis")
        if plot.scale_values.size != 1:
            raise MeasureError(f"triode_y_{gate}_{SIDES[side]}_{source}.raw holds {plot.scale_values.size} frequencies")
        freq = float(plot.scale_values[0])
        for row, each in enumerate(SOURCES):
            # a source's branch current flows from its + node (the terminal) through it
            y[row, column] = -plot.get(f"i({each})")[0]
    if abs(freq - Y_FREQ) > 1e-6 * Y_FREQ:
        raise MeasureError(f"admittance at {freq:g} Hz, not {Y_FREQ:g} Hz")
    return terminal_terms(y, freq)


def instance_terms(folder, gate, side):
    """The BSIM4 instance's own operating-point terms; its Vds must be on the side asked for."""
    plot = read_plot(Path(folder) / f"triode_op_{gate}_{SIDES[side]}.raw", "Operating Point")
    values = {name: float(np.real(plot.get(f"op_{name}")[0])) for name in ("vds",) + OP_TERMS}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasureError(f"gate {gate} V, Vds {SIDES[side]}V: a term of the instance is not finite")
    if (values["vds"] > 0) != (side == "above") or values["vds"] == 0:
        raise MeasureError(f"gate {gate} V: the instance's Vds is {values['vds']:g} V, not {side} zero")
    return values


def show(name, value):
    """A term in S (conductance) or fF (capacitance)."""
    return f"{value:+.4e} S" if name[0] == "g" else f"{1e15 * value:+9.3f} fF"


def report_terms(folder):
    """Which small-signal terms jump between Vds = -1 uV and +1 uV, at each gate voltage."""
    print(f"small-signal terms of a lone 250 um device (nf 50, L 0.15, MF2's extracted junction areas), "
          f"source and body at 0 V, Vds = -1 and +1 uV; terminals {', '.join(TERMINALS)} as wired")
    for gate in TERM_GATES:
        below, above = admittance(folder, gate, "below"), admittance(folder, gate, "above")
        jumps = sign_jumps(below, above, TOLERANCE)
        print(f"gate {gate} V: admittance matrix at {Y_FREQ / 1e3:g} kHz; a jump beyond {100 * TOLERANCE:g} % is marked")
        for jump in jumps:
            mark = "  JUMPS" if jump.jumps else ""
            print(f"gate {gate} V:   {jump.term:5s} {show(jump.term, jump.below)} at -1 uV, "
                  f"{show(jump.term, jump.above)} at +1 uV, {100 * jump.relative:7.3f} %{mark}")
        named = {jump.term: jump for jump in jumps if jump.term in NAMED}
        print(f"gate {gate} V: of gds, Cgs, Cgd, Cdb, Csb these jump: "
              f"{', '.join(name for name in NAMED if named[name].jumps) or 'none'}; "
              f"continuous: {', '.join(name for name in NAMED if not named[name].jumps) or 'none'}")
        print(f"gate {gate} V: every term that jumps: {', '.join(jump.term for jump in jumps if jump.jumps) or 'none'}")

        # the instance's report is in BSIM4's frame, which exchanges source and drain below zero
        own = {side: instance_terms(folder, gate, side) for side in SIDES}
        text = ", ".join(f"{name} {show(name, own['below'][name])} / {show(name, own['above'][name])}" for name in OP_TERMS)
        print(f"gate {gate} V: the instance's own terms, -1 / +1 uV (source and drain exchanged below zero): {text}")
        for name, swapped, sign in CROSS_CHECK:
            from_instance = sign * (own["above"][name] - own["below"][swapped])
            print(f"gate {gate} V: jump of {name} from the instance's terms {1e15 * from_instance:+.3f} fF, "
                  f"from the matrix {1e15 * (above[name] - below[name]):+.3f} fF")


def report_lone(folder):
    """The lone 5 / 0.15 um device: each IM3 product of its drain current in dBc at each tone
    amplitude, at Vds = 0 and 0.1 V, and its growth in dB/dB from the smallest to the largest."""
    print("lone nfet_01v8_lvt 5 / 0.15 um, Vgs 0.45 V, source 0.5 V, body 0 V: two tones at 1000 and 1010 MHz "
          "across drain and source; drain current's IM3 at 990 / 1020 MHz against its nearer tone")
    names = list(LONE_AMPLITUDES)
    small, large = names[0], names[-1]
    for vds in LONE_VDS:
        dbc = {}
        for name in names:
            plot = read_plot(Path(folder) / f"lone_{vds}_{name}.raw", "Transient")
            dbc[name] = im3_dbc(plot.scale_values, np.real(plot.get("i(vd5)")), *LONE_TONES, t_start=20e-9)
        for name in names:
            print(f"lone Vds {vds} V: {1e3 * LONE_AMPLITUDES[name]:g} mV per tone: IM3 {dbc[name][0]:.2f} / "
                  f"{dbc[name][1]:.2f} dBc")
        slopes = [growth_slope(LONE_AMPLITUDES[small], dbc[small][side], LONE_AMPLITUDES[large], dbc[large][side])
                  for side in (0, 1)]
        lower = [growth_slope(LONE_AMPLITUDES[small], dbc[small][side], LONE_AMPLITUDES[names[1]], dbc[names[1]][side])
                 for side in (0, 1)]
        mv = {name: f"{1e3 * LONE_AMPLITUDES[name]:g} mV" for name in names}
        print(f"lone Vds {vds} V: IM3 slope {slopes[0]:.2f} / {slopes[1]:.2f} dB/dB from {mv[small]} to {mv[large]} "
              f"per tone ({lower[0]:.2f} / {lower[1]:.2f} from {mv[small]} to {mv[names[1]]})")
        # the figures: the worse side, the product that is larger at the small level
        side = 0 if dbc[small][0] >= dbc[small][1] else 1
        tag = vds.replace(".", "p")
        print(f"lone_im3_slope_vds{tag} = {slopes[side]:.3f}")
        print(f"lone_im3_dbc_vds{tag}_{small}v = {dbc[small][side]:.2f}")
        print(f"lone_im3_dbc_vds{tag}_{large}v = {dbc[large][side]:.2f}")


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
        try:
            report_lone(folder)
            report_terms(folder)
        except MeasureError as error:
            sys.exit(f"triode_check: {error}")


if __name__ == "__main__":
    main()
