"""Scratch analysis decks made from a bench's deck in a `signoff sim` run folder.

signoff writes, for a bench at a corner, build/signoff/CONFIG.sim.BENCH/spec/BENCH/CORNER/run.sp
(the corner's header, `.include cells.spice`, the top level, the board and the bench) and
cells.spice (the blocks: the core extracted, or its schematic with --schematic), and the kit's
compatibility mode in build/signoff/CONFIG.sim.BENCH/spice/.spiceinit. A scratch deck keeps all of
that, with its own cells file and control block in place of the bench's.
"""

import re
from dataclasses import dataclass
from pathlib import Path

from placid_meas.errors import MeasureError
from placid_meas.linearise import core_devices
from placid_meas.netlist import _joined

__all__ = ["BenchRun", "bench_run", "netlist_kind", "scratch_deck", "subckt_text"]

# a .save card and its continuation lines: a scratch copy saves every node
_SAVE = re.compile(r"^\.save\b[^\n]*\n(?:\+[^\n]*\n)*", re.IGNORECASE | re.MULTILINE)
_CONTROL = re.compile(r"^\.control\b.*?^\.endc\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)
_CELLS = re.compile(r"^\.include\s+cells\.spice\s*$", re.IGNORECASE | re.MULTILINE)
_END = re.compile(r"^\.end\s*$", re.IGNORECASE | re.MULTILINE)
_MODE = re.compile(r"^\s*set\s+(ngbehavior\s*=\s*\S+|ng_nomodcheck|norefvalue|numdgt\s*=\s*\S+)\s*$",
                   re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class BenchRun:
    """One bench at one corner of a `signoff sim` run."""

    folder: Path  # spec/BENCH/CORNER, with the bench's raw files and post.log
    deck: str  # run.sp
    cells: str  # cells.spice
    spiceinit: str  # the run's .spiceinit
    header: str  # run.sp's first line, e.g. '* run at ss, 1.62 V, 105 C, res high, cap high'
    netlist: str  # 'extracted' or 'schematic'

    @property
    def mode(self) -> list[str]:
        """The compatibility settings of the run's .spiceinit, as written."""
        return [match.group(1) for match in _MODE.finditer(self.spiceinit)]


def _read(path: Path) -> str:
    if not path.is_file():
        raise MeasureError(f"{path} is missing: run `signoff sim` for this bench and corner first")
    return path.read_text()


def netlist_kind(cells: str, core: str = "vga_core") -> str:
    """'extracted' when the core's MOS devices sit in its own subcircuit, 'schematic' when they
    sit in the leaves it instantiates; anything else fails."""
    devices = core_devices(cells, core)
    if not devices:
        raise MeasureError(f"the cells hold no MOS device under .subckt {core}")
    nested = {"." in name for name in devices}
    if nested == {False}:
        return "extracted"
    if nested == {True}:
        return "schematic"
    raise MeasureError(f".subckt {core} holds MOS devices both at its own level and in its leaves")


def bench_run(run_root, bench: str, corner: str) -> BenchRun:
    """The deck, cells and mode of one bench at one corner of a `signoff sim` run folder."""
    root = Path(run_root)
    folder = root / "spec" / bench / corner
    deck = _read(folder / "run.sp")
    cells = _read(folder / "cells.spice")
    spiceinit = _read(root / "spice" / ".spiceinit")
    if not re.search(r"^\s*set\s+ngbehavior\s*=", spiceinit, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"{root / 'spice' / '.spiceinit'} sets no ngbehavior")
    header = deck.splitlines()[0].strip() if deck.strip() else ""
    if not header.startswith("*"):
        raise MeasureError(f"{folder / 'run.sp'} does not open with signoff's header comment")
    if len(_CELLS.findall(deck)) != 1:
        raise MeasureError(f"{folder / 'run.sp'} has not exactly one `.include cells.spice`")
    return BenchRun(folder=folder, deck=deck, cells=cells, spiceinit=spiceinit, header=header,
                    netlist=netlist_kind(cells))


def add_twotone_run_arguments(parser, out_name: str) -> None:
    """The command-line arguments of a tool that works on a `signoff sim ... twotone` run folder:
    the corner, the run folder and the tool's scratch folder (build/OUT_NAME/CORNER by default)."""
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", default="build/signoff/placid_gain.sim.twotone",
                        help="a `signoff sim ... twotone` run folder at that corner")
    parser.add_argument("--out", default=None, help=f"scratch folder (default build/{out_name}/CORNER)")


def twotone_run(args, root: Path, out_name: str) -> tuple[BenchRun, Path]:
    """The twotone bench's run at the corner that add_twotone_run_arguments' arguments name,
    relative paths taken from the project's root, and the scratch folder."""
    run_root = Path(args.run) if Path(args.run).is_absolute() else root / args.run
    out = Path(args.out) if args.out else root / "build" / out_name / args.corner
    return bench_run(run_root, "twotone", args.corner), out


def scratch_deck(deck: str, cells_file: str, control: list[str], title: str, extra=()) -> str:
    """The bench's deck with its control blocks, .save cards and .end dropped, its cells included
    from cells_file, the extra (bench-side) lines and the given control block added; the title
    becomes a comment after the header line (the header stays the deck's title)."""
    if not control:
        raise MeasureError("a scratch deck needs a control block")
    text = _SAVE.sub("", _CONTROL.sub("", deck))
    if re.search(r"^\.(control|endc)\b", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError("the deck's .control and .endc lines do not pair")
    text, count = _CELLS.subn(f".include {cells_file}", text)
    if count != 1:
        raise MeasureError("the deck has not exactly one `.include cells.spice`")
    text, count = _END.subn("", text)
    if count != 1:
        raise MeasureError(f"the deck has {count} .end lines, not one")
    first, _, rest = text.partition("\n")
    lines = [first, f"* {title}", rest.rstrip("\n"), *extra, ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def subckt_text(text: str, name: str) -> str:
    """One subcircuit's cards, from .subckt to .ends, with continuations joined, comments and
    blank lines dropped, spacing and letter case made uniform (for comparing two netlists of the
    same block; SPICE ignores case)."""
    lines = []
    inside = False
    for line in _joined(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            if inside or lines:
                raise MeasureError(f".subckt {name} appears twice")
            inside = True
        if inside:
            if words[0] == ".ends":
                # '.ends' and '.ends NAME' close alike
                lines.append(".ends")
                inside = False
            else:
                lines.append(" ".join(words))
    if not lines:
        raise MeasureError(f"no .subckt {name}")
    if inside:
        raise MeasureError(f".subckt {name} has no .ends")
    return "\n".join(lines)
