"""IM3 contributors of the core: each nonlinear device linearised in turn, two tones at both ends.

    python tools/iip3_contributors.py --corner ss_hot [--run build/signoff/placid_gain.sim.twotone]

(`make iip3-contributors CORNER=ss_hot` runs the twotone bench through `signoff sim` first; add
SCHEMATIC=1 for the core's schematic, COMBINE="M2+MF1+MF2 ..." for combinations.) The decks are
scratch copies of the twotone bench's deck in that run folder: the corner's header, models,
temperature and supply, the run's .spiceinit (the kit's compatibility mode) and the run's netlist
of the core, extracted or schematic, as the run had it. In each copy one device of the core (M1,
M2, MF1, MF2, MP1, MP2) or of the input attenuator (its switches MAS and MAP), or none, or all
eight, or a combination given with --combine, is replaced
by its small-signal equivalent at its own operating point at that end of control
(placid_meas.linearise). The level sense, beside the pad on RFIN, N1 and N2, trips at the
minimum-gain levels and is not small-signal there: its case LS lifts its tap's capacitor from RFIN
to VSS, so that it sees no tone, and the case "all" holds the eight linearised and the tap lifted.
The two tones of the bench (1000 and 1010 MHz; -40 and -30 dBm a
tone at maximum gain, VCTL = VDD, and -20 and -10 dBm at minimum gain, VCTL = 0) run at both
ends. The table gives the larger IM3 side and the IIP3 at the lower level (slopes checked over the
two levels) at both ends.

Checks, each failing the command: every device is found and read; each linearised copy holds the
reference's operating point; its small-signal S21 at 1 GHz is within 0.1 dB of the reference's;
with all eight linearised and the tap lifted, IM3 falls more than 40 dB; with none, IM3 and IIP3 equal the bench's in
the run folder within 0.2 dB. MF1 and MF2 sit at a Vds of nanovolts whose sign is the solver's
luck, and the kit's small-signal admittances jump with that sign (design review, part three, W4), so
the S21 check runs with 1 nA forced into f1 and into f2 at each of the four pairs of signs (bench-
side sources, zero in the two-tone runs), and compares a copy with the reference at the pairs
that leave every linearised MF on the side it was linearised on. Scratch files go to
build/contributors/CORNER/.
"""

import argparse
import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from placid_meas.errors import MeasureError  # noqa: E402
from placid_meas.linearise import (  # noqa: E402
    core_devices,
    linearise,
    match_device,
    op_probe_lines,
    read_mos_op,
    replace_instance,
)
from placid_meas.ngspice import run_deck  # noqa: E402
from placid_meas.raw import read_plot  # noqa: E402
from placid_meas.scratch import add_twotone_run_arguments, scratch_deck, subckt_text, twotone_run  # noqa: E402
from placid_meas.sparams import db, s21  # noqa: E402
from placid_meas.twotone import iip3_two_levels, two_tone  # noqa: E402

# the twotone bench's tones, levels and record (benches/twotone.sp, benches/post/twotone.py)
TONES = (1000e6, 1010e6)
# two levels a tone at each end: the pad puts the minimum-gain IM3 under the simulator's floor at -40 dBm
LEVELS = {"max": (-40, -30), "min": (-20, -10)}
SETTLE = 20e-9
TRAN = "tran 5p 120n 0 5p"
ENDS = (("max", 8), ("min", 0))  # VCTL = k/8 of the supply

# the core's nonlinear devices, by their schematic paths under vga_core
DEVICES = {"M1": "xs1.xm1", "M2": "xs2.xm2", "MF1": "xs1.xmf1", "MF2": "xs2.xmf2",
           "MP1": "xs1.xmp1", "MP2": "xs2.xmp2"}
CORE = "vga_core"
CORE_PATH = "xdut.xcore"  # the core's instance in the bench
# the input attenuator's switches, in its own schematic leaf (in the run's cells either way)
PAD_DEVICES = {"MAS": "xmas", "MAP": "xmap"}
PAD = "input_attenuator"
PAD_PATH = "xdut.xatt"
# the level sense's tap: the one capacitor of its leaf on its pin RFIN, lifted to its pin VSS
SENSE = "level_sense"
SENSE_LABEL = "LS"
SENSE_PATH = "xdut.xls"
SCHEMATIC = ROOT / "build" / "netlist" / "vga_core.spice"
EXTRACTED = ROOT / "build" / "extracted" / "vga_core.merged.spice"

# checks
OP_TOLERANCE_V = 50e-6  # node voltages of a linearised copy against the reference's
GAIN_TOLERANCE_DB = 0.1  # small-signal S21, one device linearised, against the reference
VANISH_DB = 40.0  # IM3 with all eight linearised, under the reference's
BENCH_TOLERANCE_DB = 0.2  # no device linearised, against the bench's own run
NGSPICE_TIMEOUT_S = 1800
# the triode devices and the inner net (their end away from the stage's drain) that the S21 check
# forces, schematic names under vga_core
FORCED = {"MF1": "xs1.f1", "MF2": "xs2.f2"}
FORCE_A = 1e-9
SIGNS = ((1, 1), (1, -1), (-1, 1), (-1, -1))  # forced into (f1, f2), in units of FORCE_A


@dataclass(frozen=True)
class Target:
    """Where a device of the core is, in the run's netlist."""

    label: str
    subckt: str  # the subcircuit whose line is replaced
    instance: str  # its instance line's name there
    nets: tuple  # (d, g, s, b) as written on that line
    polarity: int
    op_path: str  # ngspice's name of the model instance, for @...[param]
    flat_nets: tuple  # (d, g, s, b) as the bench names the nodes, e.g. xdut.xcore.d1


def find_targets(cells: str, netlist: str) -> list:
    """The core's six devices and the attenuator's two in the run's cells, by the schematic's connections; a device that is not
    found, or found twice, fails."""
    schematic = core_devices(SCHEMATIC.read_text(), CORE)
    targets = []
    for label, path in DEVICES.items():
        if path not in schematic:
            raise MeasureError(f"{label}: no device {path} under {CORE} in {SCHEMATIC}")
        device = schematic[path]
        if netlist == "extracted":
            found = match_device(cells, CORE, device)
            subckt, instance, nets = CORE, found.name, found.nets
            op_path = f"{CORE_PATH}.{found.name}"
            flat = tuple(f"{CORE_PATH}.{net}" for net in nets)
        else:
            # the schematic: the device sits in the leaf that its path names
            leaf_instance, local = path.split(".")
            leaf = _leaf_of(cells, leaf_instance)
            found = core_devices(cells, leaf).get(local)
            if found is None or found.model != device.model:
                raise MeasureError(f"{label}: no {device.model} {local} in .subckt {leaf} of the run's cells")
            subckt, instance, nets = leaf, local, found.nets
            op_path = f"{CORE_PATH}.{path}"
            flat = tuple(f"{CORE_PATH}.{net}" for net in device.nets)
        model_instance = "m" + device.model  # the kit's MOS subcircuits name their model line so
        targets.append(Target(label, subckt, instance, nets, device.polarity,
                              f"m.{op_path}.{model_instance}", flat))
    pad = core_devices(cells, PAD)
    for label, local in PAD_DEVICES.items():
        if local not in pad:
            raise MeasureError(f"{label}: no device {local} in .subckt {PAD} of the run's cells")
        device = pad[local]
        targets.append(Target(label, PAD, local, device.nets, device.polarity,
                              f"m.{PAD_PATH}.{local}.m{device.model}",
                              tuple(f"{PAD_PATH}.{net}" for net in device.nets)))
    return targets


def forced_nodes(targets, netlist: str) -> dict:
    """The bench's names of the nets that the S21 check forces, each one a channel end of its
    triode device; a net that is not, fails."""
    nodes = {}
    by_label = {t.label: t for t in targets}
    for label, net in FORCED.items():
        node = f"{CORE_PATH}.{net if netlist == 'schematic' else net.replace('.', '_')}"
        target = by_label[label]
        if node not in (target.flat_nets[0], target.flat_nets[2]):
            raise MeasureError(f"{node} is not a channel end of {label} ({', '.join(target.flat_nets)})")
        nodes[label] = node
    return nodes


def side(voltages: dict, target: Target, node: str) -> int:
    """+1 when the forced end of a triode device sits above its other end, else -1."""
    d, _, s, _ = target.flat_nets
    other = s if node == d else d
    return 1 if voltages[node] > voltages[other] else -1


def _leaf_of(cells: str, instance: str) -> str:
    """The subcircuit that an instance line of the core calls."""
    for line in subckt_text(cells, CORE).splitlines():
        words = line.split()
        if words[0].lower() == instance:
            return [word for word in words[1:] if "=" not in word][-1].lower()
    raise MeasureError(f"no instance {instance} in .subckt {CORE} of the run's cells")


@dataclass(frozen=True)
class Lift:
    """The level sense's tap in the run's cells, and its line with the RFIN end moved to VSS."""

    label: str
    subckt: str
    instance: str
    line: str

    def lines(self) -> list:
        return [f"* {self.label}: the level sense's tap lifted from RFIN to VSS (it sees no tone)", self.line]


def find_tap(cells: str) -> Lift:
    """The one capacitor of the level sense's leaf with an end on its pin RFIN; none or several
    fail."""
    text = subckt_text(cells, SENSE)
    hits = []
    for line in text.splitlines()[1:-1]:
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0].startswith("x") and len(nodes) == 3 and "cap" in nodes[-1] and "rfin" in nodes[:2]:
            hits.append(words)
    if len(hits) != 1:
        raise MeasureError(f"{len(hits)} capacitors on RFIN in .subckt {SENSE}; its one tap is needed")
    words = hits[0]
    lifted = [("vss" if index in (1, 2) and word == "rfin" else word) for index, word in enumerate(words)]
    return Lift(SENSE_LABEL, SENSE, words[0], " ".join(lifted))


def check_current_build(cells: str, netlist: str) -> str:
    """The run's core must be the one built here; returns the file it was compared with."""
    if netlist == "extracted":
        ours = EXTRACTED
        names = [CORE]
    else:
        ours = SCHEMATIC
        names = [CORE, "gain_stage1", "gain_stage2"]
    if not ours.is_file():
        raise MeasureError(f"{ours} is missing: run `make netlist extracted` first")
    for name in names:
        if subckt_text(cells, name) != subckt_text(ours.read_text(), name):
            raise MeasureError(f".subckt {name} of the run's cells differs from {ours}: "
                               "run `signoff sim` again on this build")
    return str(ours.relative_to(ROOT))


# ---------------------------------------------------------------------------------------------
# decks


def op_control(targets, k_ends) -> list:
    """Control block: the operating point at each end, with every device's parameters."""
    lines = ["op", "let supply = v(bvdd)", "set supply = $&supply"]
    for end, k in k_ends:
        lines += [f"let vc = $supply*{k}/8", "alter vctl dc = $&vc", "op"]
        for target in targets:
            lines += op_probe_lines(f"{target.label}_{end}", target.op_path)
        lines += [f"write op_{end}.raw"]
    return lines


def force_lines(nodes: dict) -> list:
    """Bench-side current sources into the forced nets, zero unless altered."""
    return [f"ifo_{label.lower()} 0 {node} dc 0" for label, node in nodes.items()]


def case_control(vctl: float, nodes: dict, probes, levels) -> list:
    """Control block of one case at one end: operating point, 1 GHz S21 (unforced, then at each
    pair of forced signs, with the probed node voltages), two tones at two levels."""
    lines = [f"alter vctl dc = {vctl!r}", "op", "write case_op.raw",
             "alter vt1 acmag = 1", "ac lin 1 1g 1g", "write case_ac.raw v(rfout) v(vss)"]
    sources = [f"ifo_{label.lower()}" for label in nodes]
    for signs in SIGNS:
        tag = "".join("p" if sign > 0 else "n" for sign in signs)
        lines += [f"alter {source} dc = {sign * FORCE_A!r}" for source, sign in zip(sources, signs)]
        lines += ["op", f"write case_op_{tag}.raw " + " ".join(f"v({node})" for node in probes),
                  "ac lin 1 1g 1g", f"write case_ac_{tag}.raw v(rfout) v(vss)"]
    lines += [f"alter {source} dc = 0" for source in sources] + ["alter vt1 acmag = 0"]
    for level in levels:
        amp = 2 * math.sqrt(0.1 * 10 ** (level / 10))
        lines += [f"alter @vt1[sin] = [ 0 {amp!r} {TONES[0]:.0f} ]",
                  f"alter @vt2[sin] = [ 0 {amp!r} {TONES[1]:.0f} ]",
                  TRAN, f"write case_{level}.raw v(rfout) v(vss)", "destroy all"]
    return lines


def write_case(folder: Path, run, cells: str, control, title, extra=()) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(run.spiceinit)
    (folder / "cells.spice").write_text(cells)
    (folder / "case.sp").write_text(scratch_deck(run.deck, "cells.spice", control, title, extra))
    return folder


# ---------------------------------------------------------------------------------------------
# measurement


@dataclass
class EndResult:
    im3_dbm: dict  # level -> larger IM3 side, dBm
    fund_dbm: dict  # level -> lower tone, dBm
    im3_slope: float  # larger side, dB/dB between the two levels
    iip3_dbm: float  # at -40 dBm, worst side
    slope_note: str  # empty when the slopes pass iip3_two_levels
    s21_db: float  # unforced
    s21_deg: float
    forced: dict  # signs -> (S21 dB, S21 deg, {device: side})
    op_shift_v: float


def measure_tones(folder: Path, stem, levels) -> tuple:
    """Two-tone results at both levels from raws named stem(level)."""
    results = {}
    for level in levels:
        plot = read_plot(folder / stem(level), "Transient")
        out = plot.get("rfout") - plot.get("vss")
        results[level] = two_tone(plot.scale_values, out, *TONES, float(level), t_start=SETTLE)
    low, high = results[levels[0]], results[levels[1]]
    try:
        iip3_two_levels(low, high)
        note = ""
    except MeasureError as error:
        note = str(error)
    return results, note


def op_voltages(path: Path) -> dict:
    """Node voltages of an operating-point raw, by the bench's node names."""
    plot = read_plot(path, "Operating Point")
    voltages = {}
    for name, values in plot.vectors.items():
        if plot.types.get(name) != "voltage" or "#" in name:
            continue
        node = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
        voltages[node.lower()] = float(np.real(values[0]))
    return voltages


def s21_of(path: Path) -> complex:
    ac = read_plot(path, "AC")
    return complex(s21(ac.get("rfout") - ac.get("vss"), e_source=1.0)[0])


def sign_tag(signs) -> str:
    return "".join("p" if sign > 0 else "n" for sign in signs)


def measure_case(folder: Path, reference_op: dict, targets, nodes, levels) -> EndResult:
    results, note = measure_tones(folder, lambda level: f"case_{level}.raw", levels)
    gain = s21_of(folder / "case_ac.raw")
    voltages = op_voltages(folder / "case_op.raw")
    common = [name for name in reference_op if name in voltages]
    if len(common) < 10:
        raise MeasureError(f"{folder}: only {len(common)} node voltages in common with the reference")
    shift = max(abs(voltages[name] - reference_op[name]) for name in common)
    forced = {}
    by_label = {t.label: t for t in targets}
    for signs in SIGNS:
        tag = sign_tag(signs)
        forced_voltages = op_voltages(folder / f"case_op_{tag}.raw")
        sides = {label: side(forced_voltages, by_label[label], node) for label, node in nodes.items()}
        value = s21_of(folder / f"case_ac_{tag}.raw")
        forced[signs] = (float(db(value)), float(np.degrees(np.angle(value))), sides)
    low, high = results[levels[0]], results[levels[1]]
    im3 = {level: max(r.im3_low_dbm, r.im3_high_dbm) for level, r in results.items()}
    return EndResult(
        im3_dbm=im3,
        fund_dbm={level: r.fund_low_dbm for level, r in results.items()},
        im3_slope=(im3[high.pin_dbm] - im3[low.pin_dbm]) / (high.pin_dbm - low.pin_dbm),
        iip3_dbm=low.iip3_dbm,
        slope_note=note,
        s21_db=float(db(gain)),
        s21_deg=float(np.degrees(np.angle(gain))),
        forced=forced,
        op_shift_v=shift,
    )


def bench_figures(run) -> dict:
    """The bench's own IM3 and IIP3 from its raws, and its printed IIP3, at both ends."""
    printed = {}
    post = run.folder / "post.log"
    if not post.is_file():
        raise MeasureError(f"{post} is missing")
    for line in post.read_text().splitlines():
        name, _, value = line.partition("=")
        printed[name.strip()] = value.strip()
    figures = {}
    for end, k in ENDS:
        results, _ = measure_tones(run.folder, lambda level, k=k: f"twotone_{k}_{level}.raw", LEVELS[end])
        key = f"iip3_{end}_dbm"
        if key not in printed:
            raise MeasureError(f"{post} prints no {key}")
        low = results[LEVELS[end][0]]
        figures[end] = {"im3": max(low.im3_low_dbm, low.im3_high_dbm), "iip3": low.iip3_dbm,
                        "printed_iip3": float(printed[key])}
    return figures


# ---------------------------------------------------------------------------------------------


def git_state() -> str:
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "xschem", "spice", "layout"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return commit + (" with uncommitted circuit changes" if dirty else "")


def linearised_in(case: str, labels) -> list:
    """The devices that a case linearises: none, one, several joined by '+', or all."""
    if case == "none":
        return []
    if case == "all":
        return list(labels)
    return case.split("+")


def sides_summary(results, end, cases) -> str:
    """S21 by the sides of the triode devices, over the forced runs in which both are the kit's
    devices (unforced, the side read from the operating point at nanovolts need not be the one
    that the AC analysis, which solves it again, starts from)."""
    by_state = {}
    for case in cases:
        if case == "all" or any(label in FORCED for label in case.split("+")):
            continue
        r = results[end, case]
        for sides, value in ((value[2], value[0]) for value in r.forced.values()):
            by_state.setdefault(tuple(sides[label] for label in FORCED), []).append(value)
    parts = []
    for state in sorted(by_state, reverse=True):
        values = by_state[state]
        signs = ", ".join("+" if sign > 0 else "-" for sign in state)
        span = f"{min(values):.3f}" if max(values) - min(values) < 0.0005 else f"{min(values):.3f} to {max(values):.3f}"
        parts.append(f"({signs}) {span} dB")
    return (f"S21 by the sides of {', '.join(FORCED)} (+: the f end above the drain end) over "
            f"{sum(len(v) for v in by_state.values())} forced runs: " + "; ".join(parts))


def gain_checks(results, cases, op_sides, failures) -> list:
    """S21 of each one-device copy against the reference at the forced pairs of signs that keep
    every linearised triode device on the side it was linearised on."""
    lines = []
    for end, _ in ENDS:
        ref = results[end, "none"]
        lines.append(f"  {end} gain, reference S21 {ref.s21_db:.3f} dB unforced; " + sides_summary(results, end, cases))
        for case in cases[1:-1]:
            r = results[end, case]
            done = "lifted" if case == SENSE_LABEL else "linearised"
            linearised = [label for label in case.split("+") if label in op_sides[end]]
            usable = [signs for signs in SIGNS
                      if all(ref.forced[signs][2][label] == op_sides[end][label] for label in linearised)
                      and r.forced[signs][2] == ref.forced[signs][2]]
            if not usable:
                failures.append(f"{end} gain, {case}: no forced pair of signs matches the reference's sides")
                lines.append(f"  {end} gain, {case} {done}: no forced pair of signs to compare  FAILED")
                continue
            diffs = [r.forced[signs][0] - ref.forced[signs][0] for signs in usable]
            phases = [r.forced[signs][1] - ref.forced[signs][1] for signs in usable]
            worst = max(diffs, key=abs)
            ok = abs(worst) <= GAIN_TOLERANCE_DB and r.op_shift_v <= OP_TOLERANCE_V
            tags = ", ".join(sign_tag(signs) for signs in usable)
            lines.append(f"  {end} gain, {case} {done}: S21 within {worst:+.4f} dB and "
                         f"{max(phases, key=abs):+.2f} deg at forced signs {tags} (unforced "
                         f"{r.s21_db - ref.s21_db:+.3f} dB); operating point within {r.op_shift_v * 1e6:.2f} uV"
                         + ("" if ok else "  FAILED"))
            if not ok:
                failures.append(f"{end} gain, {case} {done}: S21 {worst:+.3f} dB, op shift {r.op_shift_v:.3g} V")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    add_twotone_run_arguments(parser, "contributors")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (at most 2 here)")
    parser.add_argument("--combine", action="append", default=[], metavar="A+B",
                        help="also linearise these devices together, e.g. M2+MF1+MF2 (repeatable)")
    args = parser.parse_args(argv)
    started = time.monotonic()
    failures = []

    run, out = twotone_run(args, ROOT, "contributors")
    compared = check_current_build(run.cells, run.netlist)
    targets = find_targets(run.cells, run.netlist)
    tap = find_tap(run.cells)
    nodes = forced_nodes(targets, run.netlist)
    by_label = {t.label: t for t in targets}
    probes = []
    for label, node in nodes.items():
        d, _, s_, _ = by_label[label].flat_nets
        probes += [node, s_ if node == d else d]
    print(f"IM3 contributors at {args.corner}, {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC, commit {git_state()}")
    print(f"  netlist: the core {run.netlist} ({compared}, as in {run.folder / 'cells.spice'}); "
          "attenuator, level sense, gate tracker, bias and bypass from their schematics")
    print(f"  corner: {run.header.lstrip('* ')} (the run's header, models and supply)")
    print(f"  mode: the run's .spiceinit: {', '.join(run.mode)}")
    print("  devices: " + ", ".join(f"{t.label} = {t.op_path.split('.', 1)[1].rsplit('.', 1)[0]}" for t in targets)
          + f"; {tap.label} = the tap {SENSE_PATH}.{tap.instance} lifted to VSS")

    # operating points at both ends
    op_folder = write_case(out / "op", run, run.cells, op_control(targets, ENDS),
                           "operating points of the core's devices at both ends of control")
    log = run_deck(op_folder, "case.sp", timeout_s=NGSPICE_TIMEOUT_S).read_text(errors="replace")
    linear, reference_op, vctl, op_sides = {}, {}, {}, {}
    for end, k in ENDS:
        plot = read_plot(op_folder / f"op_{end}.raw", "Operating Point")
        reference_op[end] = op_voltages(op_folder / f"op_{end}.raw")
        op_sides[end] = {label: side(reference_op[end], by_label[label], node) for label, node in nodes.items()}
        vctl[end] = float(np.real(plot.get("bvdd")[0])) * k / 8
        for target in targets:
            op = read_mos_op(plot, log, f"{target.label}_{end}", target.polarity)
            linear[end, target.label] = linearise(op, target.nets)

    # the cases: none, each device alone, the tap lifted, any combinations asked for, all; at each end
    labels = [t.label for t in targets] + [tap.label]
    for combination in args.combine:
        unknown = [label for label in combination.split("+") if label not in labels]
        if unknown or len(combination.split("+")) < 2:
            raise MeasureError(f"--combine {combination}: give two or more of {', '.join(labels)} joined by '+'")
    cases = ["none"] + labels + list(args.combine) + ["all"]
    jobs = []
    for end, _ in ENDS:
        for case in cases:
            cells = run.cells
            for target in targets:
                if target.label not in linearised_in(case, labels):
                    continue
                lines = [f"* {target.label} replaced by its small-signal equivalent at VCTL = {vctl[end]:g} V"]
                lines += linear[end, target.label].lines(f"lin_{target.label.lower()}")
                cells = replace_instance(cells, target.subckt, target.instance, lines)
            if tap.label in linearised_in(case, labels):
                cells = replace_instance(cells, tap.subckt, tap.instance, tap.lines())
            title = f"two tones at VCTL = {vctl[end]:g} V, linearised: {case}"
            folder = write_case(out / f"{end}_{case.lower().replace('+', '_')}", run, cells, case_control(vctl[end], nodes, probes, LEVELS[end]),
                                title, force_lines(nodes))
            jobs.append((end, case, folder))

    def simulate(job):
        end, case, folder = job
        run_deck(folder, "case.sp", timeout_s=NGSPICE_TIMEOUT_S)
        return end, case, measure_case(folder, reference_op[end], targets, nodes, LEVELS[end])

    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        results = {(end, case): result for end, case, result in pool.map(simulate, jobs)}

    # table
    print()
    print("| linearised | IM3 max (dBm) | IIP3 max (dBm) | IM3 min (dBm) | IIP3 min (dBm) | rise (dB) |")
    print("|---|---|---|---|---|---|")
    notes = []
    for case in cases:
        row = [case]
        for end, _ in ENDS:
            r = results[end, case]
            mark = ""
            if r.slope_note and case != "all":
                notes.append(f"{case}, {end} gain: {r.slope_note}")
                mark = f" [{len(notes)}]"
            row += [f"{r.im3_dbm[LEVELS[end][0]]:.2f}", f"{r.iip3_dbm:.2f}{mark}"]
        rise = results["min", case].iip3_dbm - results["max", case].iip3_dbm
        row.append(f"{rise:.2f}")
        print("| " + " | ".join(row) + " |")
    print()
    print(f"IM3: the larger side at {LEVELS['max'][0]} dBm a tone at maximum gain and {LEVELS['min'][0]} dBm at "
          "minimum gain, at the output into 50 ohm. IIP3: at that level, worst side, as the bench takes it.")
    print(f"{tap.label}: the level sense's tap lifted from RFIN to VSS, not linearised (the sense trips at the "
          "minimum-gain levels).")
    for number, note in enumerate(notes, 1):
        print(f"[{number}] slopes outside the bench's checks: {note}")
    print()
    print(f"| linearised | gain max (dB) | IM3 at {LEVELS['max'][1]} max (dBm) | IM3 slope max | gain min (dB) | "
          f"IM3 at {LEVELS['min'][1]} min (dBm) | IM3 slope min |")
    print("|---|---|---|---|---|---|---|")
    for case in cases:
        row = [case]
        for end, _ in ENDS:
            r = results[end, case]
            low, high = LEVELS[end]
            row += [f"{r.fund_dbm[low] - low:.2f}", f"{r.im3_dbm[high]:.2f}", f"{r.im3_slope:.2f}"]
        print("| " + " | ".join(row) + " |")
    print("gain: lower tone's output at the lower level less the input; slope: larger IM3 side, dB/dB over the two levels")

    # checks
    print()
    print("checks:")
    for line in gain_checks(results, cases, op_sides, failures):
        print(line)
    bench = bench_figures(run)
    for end, _ in ENDS:
        ref = results[end, "none"]
        every = results[end, "all"]
        fall = ref.im3_dbm[LEVELS[end][0]] - every.im3_dbm[LEVELS[end][0]]
        ok = fall > VANISH_DB and every.op_shift_v <= OP_TOLERANCE_V
        print(f"  {end} gain, all eight linearised and the tap lifted: IM3 {every.im3_dbm[LEVELS[end][0]]:.1f} dBm, {fall:.1f} dB under "
              f"the reference; operating point within {every.op_shift_v * 1e6:.2f} uV" + ("" if ok else "  FAILED"))
        if not ok:
            failures.append(f"{end} gain, all linearised: IM3 {fall:.1f} dB down, op shift {every.op_shift_v:.3g} V")
        b = bench[end]
        diffs = (ref.im3_dbm[LEVELS[end][0]] - b["im3"], ref.iip3_dbm - b["iip3"], ref.iip3_dbm - b["printed_iip3"])
        ok = max(abs(x) for x in diffs) <= BENCH_TOLERANCE_DB
        print(f"  {end} gain, none linearised against the bench's run: IM3 {diffs[0]:+.3f} dB, IIP3 "
              f"{diffs[1]:+.3f} dB (printed {b['printed_iip3']:.2f} dBm, {diffs[2]:+.3f} dB)" + ("" if ok else "  FAILED"))
        if not ok:
            failures.append(f"{end} gain: none linearised differs from the bench by {max(diffs, key=abs):+.3f} dB")

    print()
    print(f"{len(jobs) + 1} ngspice runs, {max(1, min(args.jobs, 2))} at a time, {time.monotonic() - started:.0f} s; "
          f"scratch in {out}")
    if failures:
        print("FAILED: " + "; ".join(failures))
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"iip3_contributors: {error}", file=sys.stderr)
        sys.exit(1)
