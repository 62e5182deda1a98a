"""What the level sense costs a bench's figures: its deck rerun without the sense

    python tools/sense_cost.py --bench sp --corner tt --run build/signoff/placid_gain.sim.sp

(`make sense-cost BENCH=sp CORNER=tt` runs the bench through `signoff sim` first.) The bench's deck in
that run folder is copied with the level sense's instance replaced by CEN tied to the supply (the
sense's output while it has not tripped), rerun with ngspice in the same folder layout, and read by
the bench's own post script; the figures named below are printed from both runs with their
difference. A scratch analysis for the design notes; the sign-off runs the macro with the sense.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from placid_meas.errors import MeasureError  # noqa: E402
from placid_meas.scratch import bench_run  # noqa: E402

FIGURES = {
    "sp": ("s21_max_db", "s11_max_gain_db", "s11_worst_db", "s11_worst_all_db"),
    "noise": ("nf_max_db", "nf_slope"),
}
_SENSE = re.compile(r"^xls\s+RFIN\s+N1\s+N2\s+CEN\s+.*\blevel_sense\s*$", re.IGNORECASE | re.MULTILINE)
_FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)\s*$", re.MULTILINE)


def without_sense(deck: str) -> str:
    """The deck with the level sense's instance replaced by CEN tied to the supply."""
    text, count = _SENSE.subn("vcen_tie CEN VSS {vdd}", deck)
    if count != 1:
        raise MeasureError(f"the deck holds {count} level_sense instances on RFIN, not one")
    return text


def figures(log: str) -> dict[str, float]:
    """Every 'name = number' line of a post script's output."""
    found = {name: float(value) for name, value in _FIGURE.findall(log)}
    if not found:
        raise MeasureError("the post script printed no figure")
    return found


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bench", required=True, choices=sorted(FIGURES))
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", default=None, help="a `signoff sim ... BENCH` run folder (default build/signoff/placid_gain.sim.BENCH)")
    parser.add_argument("--out", default=None, help="scratch folder (default build/sense_cost/BENCH/CORNER)")
    args = parser.parse_args()
    run_root = Path(args.run) if args.run else ROOT / "build" / "signoff" / f"placid_gain.sim.{args.bench}"
    out = Path(args.out) if args.out else ROOT / "build" / "sense_cost" / args.bench / args.corner
    try:
        run = bench_run(run_root, args.bench, args.corner)
        with_sense = figures((run.folder / "post.log").read_text() if (run.folder / "post.log").is_file() else "")
        if out.exists():
            shutil.rmtree(out)
        out.mkdir(parents=True)
        (out / "run.sp").write_text(without_sense(run.deck))
        (out / "cells.spice").write_text(run.cells)
        (out / ".spiceinit").write_text(run.spiceinit)
        print(f"sense cost: {args.bench} at {args.corner}, rerunning {run.folder / 'run.sp'} without the sense in {out}", flush=True)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True, timeout=3600)
        (out / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"ngspice exited {result.returncode}; see {out / 'run.log'}")
        post = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / f"{args.bench}.py")], cwd=ROOT,
                              env={**os.environ, "SIGNOFF_DIR": str(out)}, capture_output=True, text=True, timeout=600)
        (out / "post.log").write_text(post.stdout + post.stderr)
        if post.returncode != 0:
            raise MeasureError(f"the post script exited {post.returncode}; see {out / 'post.log'}")
        without = figures(post.stdout)
        print(f"{'figure':20s} {'with the sense':>15s} {'without':>10s} {'cost':>8s}")
        for name in FIGURES[args.bench]:
            if name not in with_sense or name not in without:
                raise MeasureError(f"figure {name} is missing from one of the runs")
            print(f"{name:20s} {with_sense[name]:15.3f} {without[name]:10.3f} {with_sense[name] - without[name]:+8.3f}")
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sense cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
