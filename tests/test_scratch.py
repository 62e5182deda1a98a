"""placid_meas.scratch: scratch decks from a signoff sim run folder, and what they refuse"""

import pytest

from placid_meas.errors import MeasureError
from placid_meas.scratch import bench_run, netlist_kind, scratch_deck, subckt_text

DECK = """* run at ss, 1.62 V, 105 C, res high, cap high
.include /kit/models.spice
.temp 105
.param vdd=1.62
.include cells.spice
xdut rfin rfout vdd vss placid_gain
.control
set levels = ( -40 -30 )
.endc
vsup vdd 0 {vdd}
.control
op
tran 5p 120n
.endc
.param vdd=1.62
.end
"""

EXTRACTED = """* vga_core, extracted by the project
.subckt vga_core RFIN RFOUT VDD VSS
X1 VSS g1 d1 VSS sky130_fd_pr__nfet_01v8_lvt w=500 l=0.15
Cw0 RFIN RFOUT 1f
.ends vga_core
"""

SCHEMATIC = """.subckt gain_stage1 RFIN D1 VSS
XM1 D1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=500
.ends
.subckt vga_core RFIN RFOUT VDD VSS
xs1 RFIN D1 VSS gain_stage1
.ends vga_core
"""

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def test_scratch_deck_keeps_the_netlist_and_swaps_the_control():
    text = scratch_deck(DECK, "cells_m1.spice", ["op", "write a.raw"], "M1 linearised", ["ifo 0 f1 dc 0"])
    lines = text.splitlines()
    assert lines[0] == "* run at ss, 1.62 V, 105 C, res high, cap high"
    assert lines[1] == "* M1 linearised"
    assert ".include cells_m1.spice" in lines and ".include cells.spice" not in lines
    assert "tran 5p 120n" not in text and "set levels" not in text
    assert "vsup vdd 0 {vdd}" in lines and ".temp 105" in lines
    assert lines[-6:] == ["ifo 0 f1 dc 0", ".control", "op", "write a.raw", ".endc", ".end"]
    assert text.count(".end\n") == 1


@pytest.mark.parametrize("deck, message", [
    (DECK.replace(".include cells.spice\n", ""), "cells.spice"),
    (DECK.replace(".include cells.spice\n", ".include cells.spice\n.include cells.spice\n"), "cells.spice"),
    (DECK.replace(".end\n", ".end\n.end\n"), "2 .end lines"),
    (DECK.replace("tran 5p 120n\n.endc\n", "tran 5p 120n\n"), "pair"),
])
def test_scratch_deck_refuses_an_odd_deck(deck, message):
    with pytest.raises(MeasureError, match=message):
        scratch_deck(deck, "cells.spice", ["op"], "title")


def test_scratch_deck_needs_a_control_block():
    with pytest.raises(MeasureError, match="control"):
        scratch_deck(DECK, "cells.spice", [], "title")


def test_netlist_kind():
    assert netlist_kind(EXTRACTED) == "extracted"
    assert netlist_kind(SCHEMATIC) == "schematic"
    with pytest.raises(MeasureError, match="no MOS"):
        netlist_kind(".subckt vga_core A B\nR1 A B 1k\n.ends\n")
    mixed = SCHEMATIC.replace("xs1 RFIN", "X9 D1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\nxs1 RFIN")
    with pytest.raises(MeasureError, match="both"):
        netlist_kind(mixed)


def make_run(root, deck=DECK, cells=EXTRACTED, spiceinit=SPICEINIT):
    folder = root / "spec" / "twotone" / "ss_hot"
    folder.mkdir(parents=True)
    (root / "spice").mkdir()
    for path, text in ((folder / "run.sp", deck), (folder / "cells.spice", cells), (root / "spice" / ".spiceinit", spiceinit)):
        if text is not None:
            path.write_text(text)
    return root


def test_bench_run_reads_a_run_folder(tmp_path):
    run = bench_run(make_run(tmp_path), "twotone", "ss_hot")
    assert run.netlist == "extracted"
    assert run.header.startswith("* run at ss, 1.62 V, 105 C")
    assert run.mode == ["ng_nomodcheck", "norefvalue", "numdgt=10", "ngbehavior=hsa"]
    assert run.folder == tmp_path / "spec" / "twotone" / "ss_hot"


@pytest.mark.parametrize("changes, message", [
    ({"cells": None}, "cells.spice is missing"),
    ({"deck": None}, "run.sp is missing"),
    ({"spiceinit": "set num_threads=1\n"}, "ngbehavior"),
    ({"deck": DECK.replace("* run at", "run at", 1)}, "header"),
])
def test_bench_run_refuses_an_incomplete_folder(tmp_path, changes, message):
    with pytest.raises(MeasureError, match=message):
        bench_run(make_run(tmp_path, **changes), "twotone", "ss_hot")


def test_bench_run_wrong_corner_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        bench_run(make_run(tmp_path), "twotone", "tt")


def test_subckt_text_ignores_comments_and_spacing():
    spaced = EXTRACTED.replace("X1 VSS", "X1   VSS").replace("Cw0", "* a comment\nCw0")
    assert subckt_text(spaced, "vga_core") == subckt_text(EXTRACTED, "vga_core")
    # signoff writes the schematic's cards in lower case with their continuations joined
    rewritten = EXTRACTED.replace("w=500 l=0.15", "W=500\n+ L=0.15")
    assert subckt_text(rewritten, "vga_core") == subckt_text(EXTRACTED, "vga_core")
    assert subckt_text(EXTRACTED.replace(".ends vga_core", ".ends"), "vga_core") == subckt_text(EXTRACTED, "vga_core")
    assert subckt_text(EXTRACTED.replace("1f", "2f"), "vga_core") != subckt_text(EXTRACTED, "vga_core")
    with pytest.raises(MeasureError, match="no .subckt"):
        subckt_text(EXTRACTED, "gain_stage1")
    with pytest.raises(MeasureError, match="twice"):
        subckt_text(EXTRACTED + EXTRACTED, "vga_core")
    with pytest.raises(MeasureError, match="no .ends"):
        subckt_text(EXTRACTED.replace(".ends vga_core", ""), "vga_core")


def test_scratch_deck_drops_save_cards():
    deck = DECK.replace(".include cells.spice\n", ".include cells.spice\n.save v(rfout) v(vss)\n+ v(d1)\n.SAVE v(x)\n")
    text = scratch_deck(deck, "cells.spice", ["op"], "every node")
    assert ".save" not in text.lower() and "+ v(d1)" not in text
    assert ".include cells.spice" in text


def test_twotone_run_arguments_and_folders(tmp_path):
    import argparse

    from placid_meas.scratch import add_twotone_run_arguments, twotone_run

    parser = argparse.ArgumentParser()
    add_twotone_run_arguments(parser, "tool")
    args = parser.parse_args(["--corner", "ss_hot", "--run", "runs/x"])
    with pytest.raises(MeasureError):
        twotone_run(args, tmp_path, "tool")  # no run folder there: refused, not skipped
    args = parser.parse_args(["--corner", "ss_hot", "--run", str(tmp_path / "absent"), "--out", "o"])
    with pytest.raises(MeasureError):
        twotone_run(args, tmp_path, "tool")
