"""placid_meas.linearise: small-signal equivalents of MOS devices, against hand values and against
the kit's devices in ngspice; finding and replacing devices in netlists"""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, write_raw
from placid_meas.errors import MeasureError
from placid_meas.linearise import (
    OP_PARAMS,
    MosOp,
    core_devices,
    linearise,
    match_device,
    op_probe_lines,
    op_vectors,
    read_model_params,
    read_mos_op,
    replace_instance,
)
from placid_meas.raw import read_plot

# ---------------------------------------------------------------------------------------------
# hand values


def hand_op(polarity=1, **changes):
    """A saturated device's operating point in ngspice's terms (forward mode)."""
    values = {param: 0.0 for param in OP_PARAMS}
    values.update(id=2e-3, gm=30e-3, gmbs=5e-3, gds=1e-3, vgs=0.7, vds=0.9, vbs=-0.1,
                  cgso=20e-15, cgdo=21e-15, cgbo=1e-18, capbs=50e-15, capbd=40e-15, nrs=1e-3, nrd=2e-3,
                  rbodymod=1, rbpb=50, rbpd=50, rbps=50, rbdb=50, rbsb=50, rsh=400.0, rdsmod=0)
    # an intrinsic charge matrix whose rows sum to zero, non-reciprocal (cdg != cgd)
    rows = {"g": (100e-15, -5e-15, -80e-15, -15e-15), "d": (-40e-15, 10e-15, 35e-15, -5e-15),
            "b": (-20e-15, -2e-15, -8e-15, 30e-15)}
    for row, terms in rows.items():
        for column, value in zip("gdsb", terms):
            values[f"c{row}{column}"] = value
    values.update(changes)
    return MosOp(polarity=polarity, values=values)


def test_forward_n_known_answer():
    lin = linearise(hand_op(), ("d", "g", "s", "b"))
    assert not lin.mode_reversed
    assert (lin.i0, lin.vgs0, lin.vds0, lin.vbs0) == (2e-3, 0.7, 0.9, -0.1)
    assert lin.r_ends == pytest.approx((0.8, 0.4))
    # the channel current at the operating point, and its slopes
    assert lin.current(0.9, 0.7, 0.0, -0.1) == pytest.approx(2e-3)
    assert lin.current(0.9, 0.71, 0.0, -0.1) - 2e-3 == pytest.approx(30e-3 * 0.01)
    assert lin.current(0.91, 0.7, 0.0, -0.1) - 2e-3 == pytest.approx(1e-3 * 0.01)
    assert lin.current(0.9, 0.7, 0.0, -0.09) - 2e-3 == pytest.approx(5e-3 * 0.01)
    # the charge matrix keeps its non-reciprocal terms: cdg -40 fF against cgd -5 fF
    assert lin.charge[0][1] == pytest.approx(-5e-15)
    assert lin.charge[1][0] == pytest.approx(-40e-15)
    assert lin.overlap == (21e-15, 20e-15, 1e-18)
    assert lin.junction == (40e-15, 50e-15)


def test_reverse_mode_swaps_the_channel_ends():
    # ngspice gives vgs, vds, vbs as written and the rest in the mode frame
    lin = linearise(hand_op(vgs=-0.2, vds=-0.9, vbs=-1.0), ("n1", "g", "n2", "b"))
    assert lin.mode_reversed
    assert lin.vgs0 == pytest.approx(0.7)
    assert lin.vds0 == pytest.approx(0.9)
    assert lin.vbs0 == pytest.approx(-0.1)
    # current flows from n2 (the mode frame's drain) to n1; voltages given in the written order
    assert lin.current(0.0, 0.7, 0.9, -0.1) == pytest.approx(2e-3)
    assert lin.current(0.0, 0.7, 0.91, -0.1) - 2e-3 == pytest.approx(1e-3 * 0.01)
    # the written ends keep their own overlap and junction
    assert lin.overlap[:2] == (21e-15, 20e-15)
    text = "\n".join(lin.lines("q"))
    assert "bq q_s q_d i = 0.002" in text
    assert "cq_jd q_d q_db 4e-14" in text


def test_p_device_signs():
    # type-normalised values: Vsg 0.7 V, Vsd 0.9 V; 2 mA flows out of the drain
    lin = linearise(hand_op(polarity=-1), ("d", "g", "s", "b"))
    assert lin.i0 == pytest.approx(-2e-3)
    assert (lin.vgs0, lin.vds0, lin.vbs0) == pytest.approx((-0.7, -0.9, 0.1))
    assert lin.current(-0.9, -0.7, 0.0, 0.1) == pytest.approx(-2e-3)
    # a lower gate draws more current out of the drain
    assert lin.current(-0.9, -0.71, 0.0, 0.1) - (-2e-3) == pytest.approx(-30e-3 * 0.01)


def test_lines_name_every_element_once_and_skip_absent_resistors():
    lin = linearise(hand_op(nrs=0.0, rbodymod=0), ("d", "g", "s", "b"))
    lines = lin.lines("lin_m1")
    names = [line.split()[0] for line in lines]
    assert len(names) == len(set(names))
    assert "rlin_m1_s" not in names and "rlin_m1_d" in names
    assert not any(name.startswith("rlin_m1_p") for name in names)
    # the channel from the drain's inner node to the source net itself
    assert lines[1].startswith("blin_m1 lin_m1_d s i = ")


@pytest.mark.parametrize("change, message", [
    ({"rgatemod": 1.0}, "rgatemod"),
    ({"trnqsmod": 1.0}, "trnqsmod"),
    ({"rdsmod": 1.0}, "rdsmod"),
    ({"rbodymod": 2.0}, "rbodymod"),
    ({"cdg": -80e-15}, "charge row d"),
    ({"rbps": 0.0}, "rbps"),
])
def test_refused_operating_points(change, message):
    with pytest.raises(MeasureError, match=message):
        linearise(hand_op(**change), ("d", "g", "s", "b"))


def test_four_nets_needed():
    with pytest.raises(MeasureError, match="four nets"):
        linearise(hand_op(), ("d", "g", "s"))


# ---------------------------------------------------------------------------------------------
# reading from ngspice's files

SHOWMOD = """ BSIM4v5 models (Berkeley Short Channel IGFET Model-4)
      model xdut.xcore.x1:nlowvt_
        rsh                479.14
     rdsmod                     0
"""


def op_raw(path, label, values, drop=()):
    names = [name for name in op_vectors(label) if name.split("_")[-1] not in drop]
    params = [name[len(f"op_{label}_"):] for name in names]
    rows = np.array([[0.7] + [values[param] for param in params]])
    variables = [("v(d1)", "voltage")] + [(name, "notype") for name in names]
    return write_raw(path, [{"name": "Operating Point", "variables": variables, "rows": rows}])


def test_read_mos_op_round_trip(tmp_path):
    values = hand_op().values
    raw = op_raw(tmp_path / "op.raw", "m1_max", values)
    log = f"some line\nshowmod of m1_max:\n{SHOWMOD}"
    op = read_mos_op(read_plot(raw, "Operating"), log, "M1_max", 1)
    assert op["gm"] == 30e-3 and op["vds"] == 0.9
    assert op["rsh"] == pytest.approx(479.14) and op["rdsmod"] == 0


def test_read_mos_op_missing_value_fails(tmp_path):
    raw = op_raw(tmp_path / "op.raw", "m1_max", hand_op().values, drop=("gds",))
    with pytest.raises(MeasureError, match="no operating-point value gds"):
        read_mos_op(read_plot(raw, "Operating"), f"showmod of m1_max:\n{SHOWMOD}", "m1_max", 1)


def test_read_mos_op_non_finite_fails(tmp_path):
    values = dict(hand_op().values, gm=float("nan"))
    raw = op_raw(tmp_path / "op.raw", "m1_max", values)
    with pytest.raises(MeasureError, match="gm"):
        read_mos_op(read_plot(raw, "Operating"), f"showmod of m1_max:\n{SHOWMOD}", "m1_max", 1)


@pytest.mark.parametrize("log, message", [
    ("no marker here", "0 showmod markers"),
    ("showmod of m1:\n        rsh  ?????????\n     rdsmod  0\n", "reads"),
    ("showmod of m1:\n     rdsmod  0\nshowmod of m2:\n        rsh  400\n", "no rsh"),
    ("showmod of m1:\n rsh 1\nshowmod of m1:\n rsh 2\n", "2 showmod markers"),
])
def test_model_parameters_garbled_fail(log, message):
    with pytest.raises(MeasureError, match=message):
        read_model_params(log, "m1")


def test_probe_lines_refuse_odd_labels():
    assert op_probe_lines("M1_max", "m.x1.mfoo")[0] == "let op_m1_max_id = @m.x1.mfoo[id]"
    with pytest.raises(MeasureError):
        op_probe_lines("m1 max", "m.x1.mfoo")


# ---------------------------------------------------------------------------------------------
# against the kit's devices: the equivalent's terminal admittances at 1 GHz equal the device's


def kit_models() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    if not (folder / "models_fet.spice").is_file():
        pytest.fail(f"no kit models in {folder}")
    return folder


def run_lone(folder: Path, element_lines, voltages, probe=None):
    """Run tests/cases/mos_lone.cir with the given device lines; returns (log, DC terminal
    currents, Y at 1 GHz)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = (CASES / "mos_lone.cir").read_text().replace("PDK/", f"{kit_models()}/")
    for name, value in voltages.items():
        text = text.replace(f" {name}\n", f" {value!r}\n")
    text = text.replace("DEVICE", "\n".join(element_lines))
    if probe:
        text = text.replace("PROBES", "\n".join(op_probe_lines("x1", probe)))
        text = text.replace("PROBE_VECTORS", " ".join(op_vectors("x1")))
    else:
        text = text.replace("PROBES", "").replace("PROBE_VECTORS", "")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "mos_lone.cir").write_text(text)
    done = subprocess.run(["ngspice", "-b", "mos_lone.cir"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "rror" not in log, log[-2000:]
    op = read_plot(folder / "mos_lone_op.raw", "Operating")
    dc = np.array([float(np.real(op.get(f"i({sense})")[0])) for sense in ("vd", "vg", "vs", "vb")])
    y = np.zeros((4, 4), complex)
    for column, source in enumerate(("vd", "vg", "vs", "vb")):
        plot = read_plot(folder / f"mos_lone_{source}.raw", "AC")
        for row, sense in enumerate(("vd", "vg", "vs", "vb")):
            y[row, column] = -plot.get(f"i({sense})")[0]
    return log, dc, y


LONE = {
    "n saturated": ("x1 d g s b sky130_fd_pr__nfet_01v8_lvt", 1, dict(VD=0.9, VG=0.75, VS=0.05, VB=0.0)),
    "n saturated, written reversed": ("x1 s g d b sky130_fd_pr__nfet_01v8_lvt", 1, dict(VD=0.9, VG=0.75, VS=0.05, VB=0.0)),
    "p saturated, written reversed": ("x1 d g s b sky130_fd_pr__pfet_01v8", -1, dict(VD=1.8, VG=0.5, VS=0.8, VB=1.8)),
    "n triode, vds +10 uV": ("x1 d g s b sky130_fd_pr__nfet_01v8_lvt", 1, dict(VD=0.70001, VG=1.6, VS=0.7, VB=0.2)),
    "n triode, vds -10 uV": ("x1 d g s b sky130_fd_pr__nfet_01v8_lvt", 1, dict(VD=0.69999, VG=1.6, VS=0.7, VB=0.2)),
}
SIZE = "w=50 l=0.15 nf=10 ad=7 as=7 pd=60 ps=60 nrd=0.02 nrs=0.01"


@pytest.mark.parametrize("case", list(LONE))
def test_equivalent_matches_the_kit_device(tmp_path, case):
    line, polarity, voltages = LONE[case]
    if "pfet" in line:
        size = SIZE.replace("l=0.15", "l=0.5")
    else:
        size = SIZE
    words = line.split()
    model = words[-1]
    device_folder = tmp_path / "device"
    device_folder.mkdir()
    log, dc_device, y_device = run_lone(device_folder, [f"{line} {size}"], voltages, probe=f"m.x1.m{model}")
    op = read_mos_op(read_plot(device_folder / "mos_lone_op.raw", "Operating"), log, "x1", polarity)
    lin = linearise(op, tuple(words[1:5]))
    assert lin.mode_reversed == (case in ("n saturated, written reversed", "p saturated, written reversed")
                                 or "-10 uV" in case)
    linear_folder = tmp_path / "linear"
    linear_folder.mkdir()
    _, dc_linear, y_linear = run_lone(linear_folder, lin.lines("x1"), voltages)
    # the same DC currents at the same terminal voltages (the junctions' leakage is left out)
    assert np.abs(dc_linear - dc_device).max() < 1e-6 * np.abs(dc_device).max() + 1e-12
    scale = np.abs(y_device).max()
    assert scale > 1e-4  # a live device, not an open circuit
    assert np.abs(y_linear - y_device).max() < 1e-6 * scale
    # the capacitive part alone, which the conductances dwarf
    c_scale = np.abs(y_device.imag).max()
    assert np.abs(y_linear.imag - y_device.imag).max() < 1e-5 * c_scale


# ---------------------------------------------------------------------------------------------
# netlists

SCHEMATIC = """* two leaves and their parent
.subckt leaf1 IN D VDD VSS
XM1 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' m=1
XMP D VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1
XR G IN sky130_fd_pr__res_generic_po W=2 L=10
.ends
.subckt top IN OUT VDD VSS
xs1 IN MID VDD VSS leaf1
xs2 MID OUT VDD VSS leaf1
.ends top
"""

EXTRACTED = """* the same, drawn: the extraction writes some channels the other way round
.subckt top IN OUT VDD VSS
X3 VSS xs1_g MID VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X7 VDD VSS MID VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
X9 OUT xs2_g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X11 VDD VSS OUT VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
.ends top
"""


def test_core_devices_flatten_the_leaves():
    devices = core_devices(SCHEMATIC, "top")
    assert set(devices) == {"xs1.xm1", "xs1.xmp", "xs2.xm1", "xs2.xmp"}
    assert devices["xs1.xm1"].nets == ("mid", "xs1.g", "vss", "vss")
    assert devices["xs2.xm1"].nets == ("out", "xs2.g", "vss", "vss")
    assert devices["xs2.xmp"].polarity == -1


def test_match_device_by_connections_either_way_round():
    devices = core_devices(SCHEMATIC, "top")
    assert match_device(EXTRACTED, "top", devices["xs1.xm1"]).name == "x3"
    assert match_device(EXTRACTED, "top", devices["xs2.xm1"]).name == "x9"
    assert match_device(EXTRACTED, "top", devices["xs1.xmp"]).name == "x7"


def test_match_device_missing_or_twice_fails():
    devices = core_devices(SCHEMATIC, "top")
    missing = EXTRACTED.replace("X9 OUT xs2_g", "X9 OUT xs2_h")
    with pytest.raises(MeasureError, match="0 devices"):
        match_device(missing, "top", devices["xs2.xm1"])
    twice = EXTRACTED.replace(".ends top", "X12 MID xs1_g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n.ends top")
    with pytest.raises(MeasureError, match="2 devices"):
        match_device(twice, "top", devices["xs1.xm1"])


def test_core_devices_garbled_fails():
    with pytest.raises(MeasureError, match="no .subckt"):
        core_devices(SCHEMATIC, "absent")
    with pytest.raises(MeasureError, match="no .ends"):
        core_devices(SCHEMATIC.replace(".ends top", ""), "top")
    with pytest.raises(MeasureError, match="gives 3 nets"):
        core_devices(SCHEMATIC.replace("xs2 MID OUT VDD VSS leaf1", "xs2 MID OUT VDD leaf1"), "top")


def test_replace_instance_in_one_subckt_with_its_continuation():
    text = replace_instance(SCHEMATIC, "leaf1", "XM1", ["* replaced", "bq D VSS i = 1m"])
    assert "XM1" not in text and "as='int" not in text
    assert "* replaced\nbq D VSS i = 1m\nXMP" in text
    # an instance of the same name in another subcircuit stays
    doubled = SCHEMATIC + SCHEMATIC.replace("leaf1", "leaf2").replace(".subckt top", ".subckt top2")
    text = replace_instance(doubled, "leaf2", "XM1", ["bq D VSS i = 1m"])
    assert text.count("XM1 D G VSS VSS") == 1


def test_replace_instance_missing_fails():
    with pytest.raises(MeasureError, match="0 instance lines XM9"):
        replace_instance(SCHEMATIC, "leaf1", "XM9", ["bq D VSS i = 1m"])
    with pytest.raises(MeasureError, match="0 instance lines XM1"):
        replace_instance(SCHEMATIC, "top", "XM1", ["bq D VSS i = 1m"])
