"""tools/iip3_contributors.py: the core's six devices found in its extraction and schematic by the
schematic's connections, the input attenuator's two switches with the level sense beside them, a
missing device or net failing, and the sides of the triode devices"""

import importlib.util
from pathlib import Path

import pytest

from placid_meas.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "iip3_contributors.py"
SCHEMATIC = ROOT / "build" / "netlist" / "vga_core.spice"

# the drawn core's devices as the merged extraction writes them: Magic's instance names and net
# names, some channels written source first, a dummy on VREP, and a wire capacitor
EXTRACTED = """* vga_core, extracted
.subckt vga_core RFIN RFOUT VG VREP VBP VDD VSS
X0 xs2_d2 VG xs2_f2 VREP sky130_fd_pr__nfet_01v8_lvt ad=77.5 pd=531 as=41.25 ps=266.5 w=250 l=0.15 nf=50
X1 VSS xs1_g1 d1 VSS sky130_fd_pr__nfet_01v8_lvt ad=82.5 pd=566 as=83.95 ps=577.16 w=500 l=0.15 nf=200
X2 d1 VG xs1_f1 VREP sky130_fd_pr__nfet_01v8_lvt ad=139.5 pd=955.8 as=74.25 ps=479.7 w=450 l=0.15 nf=90
X4 VDD VBP xs2_d2 VDD sky130_fd_pr__pfet_01v8 ad=72.5 pd=529 as=73.95 ps=539.58 w=500 l=0.5 nf=100
X5 VDD VBP d1 VDD sky130_fd_pr__pfet_01v8 ad=72.5 pd=529 as=73.95 ps=539.58 w=500 l=0.5 nf=100
X6 VSS d1 xs2_d2 VSS sky130_fd_pr__nfet_01v8_lvt ad=82.5 pd=566 as=83.95 ps=577.16 w=500 l=0.15 nf=200
X62 VREP VREP VREP VREP sky130_fd_pr__nfet_01v8_lvt ad=4.75 pd=31.9 as=9.5 ps=63.8 w=20 l=0.15 nf=4
X19 xs2_f2 d1 sky130_fd_pr__res_generic_po w=2 l=39.05 m=44 mult=44
Cw0 RFIN RFOUT 1.1581e-15
.ends vga_core
"""


# the input attenuator's leaf as the run's cells carry it, switches only
PAD = """.subckt input_attenuator RFIN RFA VCTL EN CEN N1 N2 VDD VSS
XRA RFA RFIN sky130_fd_pr__res_generic_po W=2 L=40 m=22
XMAS RFIN N2 RFA VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=225 nf=45
XMAP RFA N1 PB VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=300 nf=60
.ends
"""

# the level sense's leaf beside it: its own devices on RFIN, N1 and N2, one named as one of the
# attenuator's control devices (MC1), none of them a target
SENSE = """.subckt level_sense RFIN N1 N2 CEN EN VBN VBP VREP VDD VSS
XCT RFIN SN sky130_fd_pr__cap_mim_m3_1 W=5 L=4 MF=1 m=1
XMA1 DA SN TL1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=7.5 nf=3
XMC1 DC DBR TL3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=7.5 nf=3
XMO1 N1 CEN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMO2 N2 TRIP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends
"""
MACRO = ROOT / "build" / "netlist"


@pytest.fixture(scope="module")
def tool():
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing: run `make netlist` first")
    spec = importlib.util.spec_from_file_location("iip3_contributors", TOOL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_eight_devices_in_the_extraction(tool):
    targets = tool.find_targets(EXTRACTED + PAD, "extracted")
    assert [t.label for t in targets] == ["M1", "M2", "MF1", "MF2", "MP1", "MP2", "MAS", "MAP"]
    by_label = {t.label: t for t in targets}
    assert [by_label[label].instance for label in ("M1", "M2", "MF1", "MF2", "MP1", "MP2")] == \
        ["x1", "x6", "x2", "x0", "x5", "x4"]
    # M1: gate on the stage's input, channel between d1 and ground, whichever way it was written
    m1 = by_label["M1"]
    assert m1.subckt == "vga_core" and m1.nets[1] == "xs1_g1"
    assert sorted((m1.nets[0], m1.nets[2])) == ["d1", "vss"]
    assert m1.op_path == f"m.xdut.xcore.{m1.instance}.msky130_fd_pr__nfet_01v8_lvt"
    assert by_label["MP2"].polarity == -1 and by_label["MP2"].op_path.endswith(".msky130_fd_pr__pfet_01v8")
    assert len({t.instance for t in targets}) == 8
    mas = by_label["MAS"]
    assert (mas.subckt, mas.instance, mas.nets[1]) == ("input_attenuator", "xmas", "n2")
    assert mas.op_path == "m.xdut.xatt.xmas.msky130_fd_pr__nfet_01v8_lvt"
    nodes = tool.forced_nodes(targets, "extracted")
    assert nodes == {"MF1": "xdut.xcore.xs1_f1", "MF2": "xdut.xcore.xs2_f2"}


def test_eight_devices_in_the_schematic(tool):
    targets = tool.find_targets(SCHEMATIC.read_text() + PAD, "schematic")
    by_label = {t.label: t for t in targets}
    assert (by_label["M2"].subckt, by_label["M2"].instance) == ("gain_stage2", "xm2")
    assert by_label["M2"].op_path == "m.xdut.xcore.xs2.xm2.msky130_fd_pr__nfet_01v8_lvt"
    assert by_label["MF1"].flat_nets[2] == "xdut.xcore.xs1.f1"
    nodes = tool.forced_nodes(targets, "schematic")
    assert nodes["MF2"] == "xdut.xcore.xs2.f2"


def test_a_device_missing_from_the_extraction_fails(tool):
    # M2's gate moved off d1: the extraction no longer has the schematic's M2
    broken = EXTRACTED.replace("X6 VSS d1 xs2_d2", "X6 VSS d9 xs2_d2")
    with pytest.raises(MeasureError, match="xs2.xm2"):
        tool.find_targets(broken + PAD, "extracted")


def test_a_switch_missing_from_the_attenuator_fails(tool):
    with pytest.raises(MeasureError, match="MAP"):
        tool.find_targets(EXTRACTED + PAD.replace("XMAP ", "XMAQ "), "extracted")


def test_a_device_missing_from_the_schematic_fails(tool):
    broken = SCHEMATIC.read_text().replace("XMF1 ", "XMF9 ") + PAD
    with pytest.raises(MeasureError, match="MF1"):
        tool.find_targets(broken, "schematic")


def test_sides_of_the_triode_devices(tool):
    targets = {t.label: t for t in tool.find_targets(EXTRACTED + PAD, "extracted")}
    mf2 = targets["MF2"]
    d, _, s, _ = mf2.flat_nets
    voltages = {d: 0.7, s: 0.7 + 1e-6}
    forced = "xdut.xcore.xs2_f2"
    assert tool.side(voltages, mf2, forced) == 1
    voltages[s] = 0.7 - 1e-6
    assert tool.side(voltages, mf2, forced) == -1


def test_levels_are_the_benchs(tool):
    spec = importlib.util.spec_from_file_location("twotone_post", ROOT / "benches" / "post" / "twotone.py")
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    assert {end: tuple(levels) for end, (_, levels) in post.LEVELS.items()} == tool.LEVELS


def test_the_level_sense_beside_the_pad_adds_no_target(tool):
    alone = tool.find_targets(EXTRACTED + PAD, "extracted")
    both = tool.find_targets(EXTRACTED + SENSE + PAD, "extracted")
    assert [(t.label, t.subckt, t.instance, t.nets) for t in both] == \
        [(t.label, t.subckt, t.instance, t.nets) for t in alone]


def test_eight_devices_in_the_built_leaves(tool):
    # the macro's own leaves as make netlist writes them: the attenuator with CEN, N1 and N2 as
    # ports and the level sense's devices in the same cells
    leaves = ""
    for cell in ("input_attenuator", "level_sense", "gate_tracker", "bias_cgm", "supply_bypass"):
        path = MACRO / f"{cell}.spice"
        if not path.is_file():
            pytest.fail(f"{path} is missing: run `make netlist` first")
        leaves += path.read_text()
    for core, kind in ((EXTRACTED, "extracted"), (SCHEMATIC.read_text(), "schematic")):
        targets = tool.find_targets(core + leaves, kind)
        assert [t.label for t in targets] == ["M1", "M2", "MF1", "MF2", "MP1", "MP2", "MAS", "MAP"]
        by_label = {t.label: t for t in targets}
        assert (by_label["MAS"].instance, by_label["MAS"].nets) == ("xmas", ("rfin", "n2", "rfa", "vss"))
        assert (by_label["MAP"].instance, by_label["MAP"].nets) == ("xmap", ("rfa", "n1", "pb", "vss"))
        assert by_label["MAP"].op_path == "m.xdut.xatt.xmap.msky130_fd_pr__nfet_01v8_lvt"


def test_the_level_sense_tap_is_lifted_to_vss(tool):
    tap = tool.find_tap(EXTRACTED + SENSE + PAD)
    assert (tap.label, tap.subckt, tap.instance) == ("LS", "level_sense", "xct")
    assert tap.line.split()[:4] == ["xct", "vss", "sn", "sky130_fd_pr__cap_mim_m3_1"]
    lifted = tool.replace_instance(EXTRACTED + SENSE + PAD, tap.subckt, tap.instance, tap.lines())
    assert "XCT RFIN SN" not in lifted and "xct vss sn" in lifted
    # the pad's own RFIN is untouched
    assert "XMAS RFIN N2 RFA VSS" in lifted


def test_the_built_level_sense_has_one_tap(tool):
    path = MACRO / "level_sense.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make netlist` first")
    tap = tool.find_tap(path.read_text())
    assert tap.line.split()[1:3] == ["vss", "sn"]


def test_a_level_sense_without_its_tap_or_with_two_fails(tool):
    with pytest.raises(MeasureError, match="0 capacitors on RFIN"):
        tool.find_tap(SENSE.replace("XCT RFIN SN", "XCT RFX SN"))
    second = SENSE.replace("XMA1 ", "XCT2 RFIN SN2 sky130_fd_pr__cap_mim_m3_1 W=5 L=4 MF=1 m=1\nXMA1 ")
    with pytest.raises(MeasureError, match="2 capacitors on RFIN"):
        tool.find_tap(second)
    with pytest.raises(MeasureError, match="no .subckt level_sense"):
        tool.find_tap(EXTRACTED + PAD)
