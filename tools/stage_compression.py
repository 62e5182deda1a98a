"""Compression by stage at minimum gain: one 1 GHz tone from -40 to 0 dBm, node by node.

    python tools/stage_compression.py --corner tt [--run build/signoff/placid_gain.sim.twotone]

(`make stage-compression CORNER=tt` runs the twotone bench through `signoff sim` first.) A scratch
analysis for the design notes, on a scratch copy of the twotone bench's deck in that run folder
(the corner's header, models, supply, .spiceinit and the run's core, extracted or schematic). At
VCTL = 0, one tone at 1000 MHz from 50 ohm, -40 to 0 dBm available in 5 dB steps; for each level
the output's fundamental (dBm into 50 ohm), and the fundamental (mV peak) and DC shift from the
operating point (mV) of g1 (stage 1's gate), d1 (stage 1's drain, stage 2's gate) and d2 (stage
2's drain). Each stage's share of the compression is its voltage gain's change from the lowest
level: the input (g1 against the source's EMF), stage 1 (d1 / g1), stage 2 (d2 / d1) and the
output (rfout / d2); the four add up to the change of the whole gain. Stage 2's phase shows
whether it has passed its null. Node voltages are taken
against the on-chip ground vss, as the output is (the ground wire's 1 nH moves vss at 1 GHz). Each
record runs 110 ns; the figures are those of 90 to 110 ns, and a level whose output fundamental or
node DC still moves between 70 to 90 ns and 90 to 110 ns (more than 0.05 dB or 1 mV) is marked
and fails the command.
"""

import argparse
import math
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from placid_meas.errors import MeasureError  # noqa: E402
from placid_meas.ngspice import run_deck  # noqa: E402
from placid_meas.raw import read_plot  # noqa: E402
from placid_meas.scratch import add_twotone_run_arguments, scratch_deck, twotone_run  # noqa: E402
from placid_meas.twotone import tone_phasors  # noqa: E402

F0 = 1000e6
LEVELS = tuple(range(-40, 1, 5))  # dBm available from 50 ohm
RECORD = "tran 5p 110n 0 5p"
WINDOWS = ((70e-9, 90e-9), (90e-9, 110e-9))  # the settling check's window, then the figures'
SETTLED_DB = 0.05
SETTLED_V = 1e-3
NGSPICE_TIMEOUT_S = 1800
# inner nets of the core, as the bench names them (extracted, then schematic)
NODES = {
    "extracted": {"g1": "xdut.xcore.xs1_g1", "d1": "xdut.xcore.d1", "d2": "xdut.xcore.xs2_d2"},
    "schematic": {"g1": "xdut.xcore.xs1.g1", "d1": "xdut.xcore.d1", "d2": "xdut.xcore.xs2.d2"},
}


def emf_amplitude(level_dbm: float) -> float:
    """Peak EMF of a 50-ohm source with this available power."""
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def control(nodes: dict) -> list:
    probes = " ".join(f"v({node})" for node in nodes.values())
    lines = ["alter vctl dc = 0", "alter @vt2[sin] = [ 0 0 1010meg ]", "op", f"write rest.raw {probes} v(vss)"]
    for level in LEVELS:
        lines += [f"alter @vt1[sin] = [ 0 {emf_amplitude(level)!r} 1000meg ]", RECORD,
                  f"write tone_{level}.raw v(rfout) v(vss) {probes}", "destroy all"]
    return lines


def level_figures(plot, nodes, rest, window):
    """Output phasor (rfout - vss) and each node's phasor and DC shift (against vss) over one window."""
    t = plot.scale_values
    vss = plot.get("vss")
    out, _ = tone_phasors(t, plot.get("rfout") - vss, [F0], t_start=window[0], t_stop=window[1])
    figures = {"out": (out[0], 0.0)}
    for name, node in nodes.items():
        phasor, mean = tone_phasors(t, plot.get(node) - vss, [F0], t_start=window[0], t_stop=window[1])
        figures[name] = (phasor[0], mean - rest[name])
    return figures


def dbm(phasor: complex) -> float:
    return 10 * math.log10(abs(phasor) ** 2 / (2 * 50) / 1e-3)


def ratio_db(a: complex, b: complex) -> float:
    return 20 * math.log10(abs(a) / abs(b))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    add_twotone_run_arguments(parser, "stage_compression")
    args = parser.parse_args(argv)
    started = time.monotonic()

    run, out = twotone_run(args, ROOT, "stage_compression")
    nodes = NODES[run.netlist]
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(run.spiceinit)
    (out / "cells.spice").write_text(run.cells)
    (out / "tones.sp").write_text(scratch_deck(run.deck, "cells.spice", control(nodes),
                                               "one 1 GHz tone at minimum gain, -40 to 0 dBm"))
    run_deck(out, "tones.sp", timeout_s=NGSPICE_TIMEOUT_S)

    rest_plot = read_plot(out / "rest.raw", "Operating Point")
    rest_vss = float(np.real(rest_plot.get("vss")[0]))
    rest = {name: float(np.real(rest_plot.get(node)[0])) - rest_vss for name, node in nodes.items()}
    rows, unsettled = [], []
    for level in LEVELS:
        plot = read_plot(out / f"tone_{level}.raw", "Transient")
        early, late = (level_figures(plot, nodes, rest, window) for window in WINDOWS)
        moved_db = abs(dbm(late["out"][0]) - dbm(early["out"][0]))
        moved_v = max(abs(late[name][1] - early[name][1]) for name in nodes)
        if moved_db > SETTLED_DB or moved_v > SETTLED_V:
            unsettled.append(f"{level} dBm (output {moved_db:.3f} dB, DC {moved_v * 1e3:.2f} mV between windows)")
        rows.append((level, late, moved_db > SETTLED_DB or moved_v > SETTLED_V))

    print(f"Compression by stage at minimum gain (VCTL = 0), {args.corner}, "
          f"{datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC")
    print(f"  netlist: the core {run.netlist}, as in {run.folder / 'cells.spice'}; corner: {run.header.lstrip('* ')}; "
          f"mode: {', '.join(run.mode)}")
    print(f"  operating point against vss: g1 {rest['g1'] * 1e3:.1f} mV, d1 {rest['d1'] * 1e3:.1f} mV, d2 {rest['d2'] * 1e3:.1f} mV")
    print()
    print("| in (dBm) | out (dBm) | gain (dB) | g1 (mV) | d1 (mV) | d2 (mV) | input (dB) | stage 1 (dB) | "
          "stage 2 (dB) | stage 2 (deg) | output (dB) | DC g1 (mV) | DC d1 (mV) | DC d2 (mV) |")
    print("|" + "---|" * 14)
    first = None
    for level, f, moved in rows:
        emf = emf_amplitude(level)
        gains = {"gain": dbm(f["out"][0]) - level, "input": ratio_db(f["g1"][0], emf),
                 "stage 1": ratio_db(f["d1"][0], f["g1"][0]), "stage 2": ratio_db(f["d2"][0], f["d1"][0]),
                 "output": ratio_db(f["out"][0], f["d2"][0])}
        phase = math.degrees(np.angle(f["d2"][0] / f["d1"][0]))
        if first is None:
            first = gains
            first_phase = phase
        change = {key: value - first[key] for key, value in gains.items()}
        cells = [f"{level}{' *' if moved else ''}", f"{dbm(f['out'][0]):.2f}", f"{gains['gain']:.2f}"]
        cells += [f"{abs(f[name][0]) * 1e3:.2f}" for name in nodes]
        if level == LEVELS[0]:
            cells += [f"{gains[key]:.2f}" for key in ("input", "stage 1", "stage 2")]
            cells += [f"{phase:.1f}", f"{gains['output']:.2f}"]
        else:
            cells += [f"{change[key]:+.2f}" for key in ("input", "stage 1", "stage 2")]
            # phase change wrapped to (-180, 180]
            turn = (phase - first_phase + 180) % 360 - 180
            cells += [f"{turn:+.1f}", f"{change['output']:+.2f}"]
        cells += [f"{f[name][1] * 1e3:+.2f}" for name in nodes]
        print("| " + " | ".join(cells) + " |")
    print()
    print(f"At {LEVELS[0]} dBm the stage columns are each part's small-signal voltage gain (and stage 2's phase, "
          "d2 against d1); below it, the change from there (the dB changes add up to the change of the whole gain). DC: shift from the operating point without the "
          "tone. Node voltages against vss. Figures over 90 to 110 ns of each record.")
    if unsettled:
        print("* not settled: " + "; ".join(unsettled))
    print(f"{len(LEVELS)} records in one ngspice run, {time.monotonic() - started:.0f} s; scratch in {out}")
    return 1 if unsettled else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"stage_compression: {error}", file=sys.stderr)
        sys.exit(1)
