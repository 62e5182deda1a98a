"""Device labels of an extracted subcircuit."""

import pytest

from placid_meas.errors import MeasureError
from placid_meas.netlist import device_labels

NETLIST = """* extracted
.subckt other A B
X9 A B sky130_fd_pr__res_generic_po w=1 l=2
.ends
.subckt vga_core RFIN RFOUT VSS
X0 VDD VBP d1 VDD sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29
+ w=5 l=0.5
X1 VSS d1 xs2_d2 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15
X2 xs2_d2 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15
X213 xs1_f1 xs1_g1 sky130_fd_pr__res_generic_po w=2 l=39.94
C5 d1 VSS 1f
.ends
"""


def test_labels_by_model_and_nets():
    labels = device_labels(NETLIST, "vga_core")
    assert labels["x0"] == "pfet_01v8 g=VBP VDD d1"
    assert labels["x213"] == "res_generic_po xs1_f1 xs1_g1"
    assert "x9" not in labels and "c5" not in labels


def test_fingers_share_a_label_either_way_round():
    labels = device_labels(NETLIST, "vga_core")
    assert labels["x1"] == labels["x2"] == "nfet_01v8_lvt g=d1 VSS xs2_d2"


def test_missing_subckt_fails():
    with pytest.raises(MeasureError, match="no .subckt"):
        device_labels(NETLIST, "nokit_core")


def test_unterminated_subckt_fails():
    with pytest.raises(MeasureError, match="no .ends"):
        device_labels(NETLIST.rsplit(".ends", 1)[0], "vga_core")
