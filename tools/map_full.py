"""The full large-signal map of one corner, on the transistors: one 1 GHz tone from -40 to 0 dBm in
2 dB steps at VCTL = k/8 of the supply and around the pad's edge

    python tools/map_full.py --corner tt --run build/signoff/placid_gain.sim.map

(`make map-full CORNER=tt` runs the map bench through `signoff sim` first.) The map bench's deck in
that run folder (its corner header, cells, board and kit mode) is copied with its staircase and
control block replaced: 21 levels of 80 ns each (500 ns around the sense's trip), read in the same
two windows as the bench, at
VCTL = k/8 (k = 0 to 8) and at the edge less 15 mV, and plus 0, 15 and 40 mV (the edge
found as the bench finds it). The VCTL points run as separate ngspice processes, --jobs at a time.
It writes docs/records/map_CORNER.md and map_CORNER.csv (columns vctl_v, pin_dbm, out_dbm, pad);
a run that fails still writes its record, stating why, and the command exits 1.
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from placid_meas.errors import MeasureError  # noqa: E402
from placid_meas.largesignal import largest_sag, read_staircase, settle_faults, smallest_vctl_rise  # noqa: E402
from placid_meas.ngspice import run_deck  # noqa: E402
from placid_meas.raw import read_plot  # noqa: E402
from placid_meas.scratch import bench_run, scratch_deck  # noqa: E402

LEVELS = tuple(range(-40, 1, 2))
# 80 ns a level, 500 ns from -22 to -14 dBm, where the sense trips: just over its threshold it
# takes longer to engage than the 40 ns that the windows leave (300 ns still cut it at tt)
DWELLS = tuple(500e-9 if -22 <= level <= -14 else 80e-9 for level in LEVELS)
WINDOW = 20e-9
EIGHTHS = tuple(range(9))
EDGE_OFFSETS_MV = (-15, 0, 15, 40)
NODES = {"d1": "xdut.xcore.d1", "vg": "xdut.vg", "n1": "xdut.n1", "n2": "xdut.n2"}
TIMEOUT_S = 3600
# the map deck's own staircase and its helpers, replaced here
_STAIR = re.compile(r"^(vt\d+\s.*|\.param\s+dwell\b.*|\.func\s+amp\b.*)\n", re.IGNORECASE | re.MULTILINE)


def staircase_lines(levels, dwells_ns):
    """Series sine sources, each adding its step on a zero crossing of the 1 GHz tone (the dwells in
    whole ns)."""
    lines = [".func amp(p) {2*sqrt(0.1*pow(10, p/10))}"]
    nodes = ["src"] + [f"s{index}" for index in range(1, len(levels))] + ["0"]
    previous, start = None, 0.0
    for index, (level, dwell) in enumerate(zip(levels, dwells_ns)):
        step = f"amp({level})" if previous is None else f"amp({level}) - amp({previous})"
        lines.append(f"vt{index + 1} {nodes[index]} {nodes[index + 1]} dc 0 sin(0 {{{step}}} 1g {start:g}n)")
        previous, start = level, start + dwell
    return lines


def edge_control():
    return [
        "set num_threads=1",
        "op",
        "let supply = v(bvdd)",
        "set supply = $&supply",
        "alter vctl dc = $supply",
        "op",
        "let threshold = 0.95*(v(xdut.n2) - v(vss))",
        "set threshold = $&threshold",
        "dc vctl 0.4 1.2 0.005",
        "meas dc pad_edge_v when v(xdut.n2)=$threshold rise=1",
        "echo map_full_supply = $supply",
    ]


def point_control(vctl, stop_ns):
    return [
        "set num_threads=1",
        f"alter vctl dc = {vctl:.6f}",
        f"tran 20p {stop_ns:g}n 0 20p",  # as the map bench: 50 steps a cycle
        "write map_point.raw v(rfout) v(vss) v(xdut.xcore.d1) v(xdut.vg) v(xdut.n1) v(xdut.n2)",
    ]


def printed(log_text, name):
    found = re.search(rf"^\s*{name}\s*=\s*(-?[\d.]+(?:e[-+]?\d+)?)", log_text, re.MULTILINE)
    if not found:
        raise MeasureError(f"the log prints no {name}")
    return float(found.group(1))


def run_point(run, body, folder, vctl):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(run.cells)
    (folder / ".spiceinit").write_text(run.spiceinit)
    stop_ns = sum(DWELLS) * 1e9
    (folder / "point.sp").write_text(scratch_deck(body, "cells.spice", point_control(vctl, stop_ns),
                                                  f"full map at VCTL = {vctl:.4f} V (tools/map_full.py)",
                                                  extra=staircase_lines(LEVELS, [round(d * 1e9) for d in DWELLS])))
    run_deck(folder, "point.sp", TIMEOUT_S)
    plot = read_plot(folder / "map_point.raw", "Transient")
    vss = np.real(plot.get("vss"))
    traces = {"out": np.real(plot.get("rfout")) - vss}
    for name, node in NODES.items():
        traces[name] = np.real(plot.get(node)) - vss
    return read_staircase(plot.scale_values, traces, LEVELS, DWELLS, WINDOW)


def commit_text():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        return "unknown (not a git tree)"
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".", ":(exclude)docs/records"], cwd=ROOT).returncode
    return done.stdout.strip() + ("+dirty" if dirty else "")


def write_record(corner, run, curves, edge, failures):
    records = ROOT / "docs" / "records"
    records.mkdir(parents=True, exist_ok=True)
    date = datetime.now(timezone.utc).strftime("%a %b %d %H:%M:%S UTC %Y")
    lines = [
        f"# Large-signal map, transistors, {corner}",
        "",
        f"Generated by tools/map_full.py (make map-full CORNER={corner}); rerun it to refresh this file, do not edit it "
        "by hand. These are transistor figures: the macro with the drawn core as the map bench's run folder holds it.",
        "",
        "| | |",
        "| --- | --- |",
        f"| date | {date} |",
        f"| commit | {commit_text()} |",
        f"| corner | {run.header.lstrip('* ').strip()} |",
        f"| netlist | core {run.netlist}, the other blocks from their schematics |",
        f"| run folder | {run.folder} |",
        f"| result | {'complete, every point settled' if not failures else 'FAILED'} |",
        "",
    ]
    if failures:
        lines += ["## Failures", ""] + [f"- {failure}" for failure in failures] + [""]
    lines += [
        "## Stimulus",
        "",
        f"One 1 GHz tone, available power from 50 ohm stepped from {LEVELS[0]} to {LEVELS[-1]} dBm in 2 dB steps of "
        f"80 ns (500 ns from -22 to -14 dBm, where the sense trips), each read in the last two {WINDOW * 1e9:g} ns windows of its step (the second kept, the "
        "first for the settling check: output 0.1 dB, d1 and VG 1 mV, the pad's gates 20 mV). The pad's state is 'in' "
        f"where N1 stands above N2. The pad's edge (N2 at 95 % of its top) is at VCTL = {edge:.4f} V." if edge else "",
        "",
    ]
    csv = [f"# generated by tools/map_full.py at {corner} on commit {commit_text()}, {date}", "vctl_v,pin_dbm,out_dbm,pad"]
    if curves:
        vctls = sorted(curves)
        lines += ["## Output (dBm) against input and VCTL", "",
                  "| Pin (dBm) | " + " | ".join(f"{v:.4f} V" for v in vctls) + " |",
                  "| ---: | " + " | ".join("---:" for _ in vctls) + " |"]
        for index, level in enumerate(LEVELS):
            cells = []
            for vctl in vctls:
                reading = curves[vctl][index]
                cells.append(f"{reading.out_dbm:.2f}{' (in)' if reading.state == 'in' else ''}")
            lines.append(f"| {level} | " + " | ".join(cells) + " |")
        for vctl in vctls:
            for reading in curves[vctl]:
                csv.append(f"{vctl:.4f},{reading.level_dbm:g},{reading.out_dbm:.3f},{reading.state}")
        if len(curves) > 1:
            sag = largest_sag(curves)
            rise = smallest_vctl_rise(curves)
            lines += ["", "## Rows of the map", "",
                      f"- largest sag within one pad state: {sag.sag_db:.3f} dB at VCTL {sag.vctl_v:.4f} V "
                      f"({sag.from_dbm:g} to {sag.to_dbm:g} dBm)",
                      f"- smallest rise with VCTL: {rise.rise_db:+.3f} dB at {rise.level_dbm:g} dBm "
                      f"({rise.from_vctl_v:.4f} to {rise.to_vctl_v:.4f} V)"]
    (records / f"map_{corner}.md").write_text("\n".join(lines) + "\n")
    (records / f"map_{corner}.csv").write_text("\n".join(csv) + "\n")
    print(f"wrote docs/records/map_{corner}.md and map_{corner}.csv")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", default="build/signoff/placid_gain.sim.map")
    parser.add_argument("--out", default=None, help="scratch folder (default build/map_full/CORNER)")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    run_root = Path(args.run) if Path(args.run).is_absolute() else ROOT / args.run
    out = Path(args.out) if args.out else ROOT / "build" / "map_full" / args.corner
    failures, curves, edge, run = [], {}, None, None
    try:
        run = bench_run(run_root, "map", args.corner)
        body = _STAIR.sub("", run.deck)
        edge_folder = out / "edge"
        edge_folder.mkdir(parents=True, exist_ok=True)
        (edge_folder / "cells.spice").write_text(run.cells)
        (edge_folder / ".spiceinit").write_text(run.spiceinit)
        (edge_folder / "edge.sp").write_text(scratch_deck(body, "cells.spice", edge_control(),
                                                          "the pad's edge (tools/map_full.py)",
                                                          extra=staircase_lines(LEVELS[:1], [80])))
        log = run_deck(edge_folder, "edge.sp", TIMEOUT_S).read_text()
        edge, supply = printed(log, "pad_edge_v"), printed(log, "map_full_supply")
        points = sorted({round(supply * k / 8, 4) for k in EIGHTHS} | {round(edge + mv / 1e3, 4) for mv in EDGE_OFFSETS_MV})
        print(f"map_full: {args.corner}, edge at {edge:.4f} V, {len(points)} VCTL points, {args.jobs} at a time", flush=True)

        def one(vctl):
            readings = run_point(run, body, out / f"v{vctl:.4f}", vctl)
            print(f"map_full: VCTL {vctl:.4f} V done", flush=True)
            return vctl, readings

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            for vctl, readings in pool.map(one, points):
                curves[vctl] = readings
                failures += [f"VCTL {vctl:.4f} V, {fault}" for fault in settle_faults(readings)]
    except MeasureError as error:
        failures.append(str(error))
    if run is None:
        print(f"map_full: {failures[-1]}", file=sys.stderr)
        return 1
    write_record(args.corner, run, curves, edge, failures)
    if failures:
        print("map_full: FAILED: " + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
