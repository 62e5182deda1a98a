"""The sense-cost tool's deck edit and figure reading."""

import importlib.util
from pathlib import Path

import pytest

from placid_meas.errors import MeasureError

SPEC = importlib.util.spec_from_file_location("sense_cost", Path(__file__).resolve().parents[1] / "tools" / "sense_cost.py")
sense_cost = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sense_cost)

DECK = """* run at tt
.subckt placid_gain RFIN RFOUT VCTL EN VDD VSS
xatt RFIN RFA VCTL EN CEN N1 N2 VDD VSS input_attenuator
xls RFIN N1 N2 CEN EN VBN VBP VREP VDD VSS level_sense
.ends placid_gain
"""


def test_the_sense_gives_way_to_a_tie_of_cen():
    text = sense_cost.without_sense(DECK)
    assert "level_sense" not in text
    assert "vcen_tie CEN VSS {vdd}" in text
    assert "xatt RFIN RFA VCTL EN CEN N1 N2 VDD VSS input_attenuator" in text


def test_a_deck_without_one_sense_fails():
    with pytest.raises(MeasureError):
        sense_cost.without_sense(DECK.replace("xls RFIN", "* xls RFIN"))
    with pytest.raises(MeasureError):
        sense_cost.without_sense(DECK + "xls RFIN N1 N2 CEN EN VBN VBP VREP VDD VSS level_sense\n")


def test_figures_are_read_from_name_equals_number_lines():
    log = "sp: note\ns11_max_gain_db = -13.17\nnf_max_db = 3.892e0\nbad line = x\n"
    assert sense_cost.figures(log) == {"s11_max_gain_db": -13.17, "nf_max_db": 3.892}
    with pytest.raises(MeasureError):
        sense_cost.figures("nothing here\n")
