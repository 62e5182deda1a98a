"""Worst over the forced sides of MF1's and MF2's Vds"""

import itertools

import numpy as np
import pytest

from placid_meas.errors import MeasureError
from placid_meas.signs import CASES, case_spread, check_forced, worst_case, worst_of_cases

VALUES = (23.30, 23.20, 23.18, 23.08)


@pytest.mark.parametrize("order", list(itertools.permutations(VALUES)))
def test_worst_of_unequal_values_in_every_order(order):
    by_case = dict(zip(CASES, order))
    assert worst_of_cases(by_case, "lower") == 23.08
    assert worst_of_cases(by_case, "higher") == 23.30
    assert by_case[worst_case(by_case, "lower")] == 23.08
    assert by_case[worst_case(by_case, "higher")] == 23.30


def test_two_cases_differ_by_a_small_amount_either_way():
    for first, second in ((-15.48, -14.84), (-14.84, -15.48)):
        by_case = {"pp": -16.0, "pn": first, "np": second, "nn": -16.0}
        assert worst_of_cases(by_case, "higher") == -14.84


@pytest.mark.parametrize("by_case, message", [
    ({"pp": 1.0, "pn": 2.0, "np": 3.0}, "not each of"),
    ({"pp": 1.0, "pn": 2.0, "np": 3.0, "nn": 4.0, "xx": 5.0}, "not each of"),
    ({"pp": 1.0, "pn": float("nan"), "np": 3.0, "nn": 4.0}, "non-finite"),
    ({"pp": 1.0, "pn": None, "np": 3.0, "nn": 4.0}, "not one number"),
    ({"pp": 1.0, "pn": [2.0, 3.0], "np": 3.0, "nn": 4.0}, "not one number"),
])
def test_a_missing_or_garbled_case_fails(by_case, message):
    with pytest.raises(MeasureError, match=message):
        worst_of_cases(by_case, "lower")


def test_the_direction_must_be_named():
    with pytest.raises(MeasureError, match="worse must be"):
        worst_of_cases(dict(zip(CASES, VALUES)), "worst")


def test_case_spread_finds_the_largest_spread_and_where():
    by_case = {"pp": [23.3, 20.0, 0.0], "pn": [23.2, 19.0, 0.1], "np": [23.2, 20.5, 0.0], "nn": [23.1, 20.2, 0.0]}
    spread, index = case_spread(by_case)
    assert (spread, index) == (pytest.approx(1.5), 1)


@pytest.mark.parametrize("by_case, message", [
    ({"pp": [1.0, 2.0], "pn": [1.0], "np": [1.0, 2.0], "nn": [1.0, 2.0]}, "points"),
    ({"pp": [], "pn": [], "np": [], "nn": []}, "no points"),
    ({"pp": [1.0], "pn": [1.0], "np": [1.0]}, "not each of"),
])
def test_case_spread_refuses_unequal_or_missing_cases(by_case, message):
    with pytest.raises(MeasureError, match=message):
        case_spread(by_case)


# MF1's and MF2's Vds in volts, as the forcing gives them at maximum gain at tt
FORCED = {"pp": (0.23e-6, 2.66e-6), "pn": (0.23e-6, -6.23e-6), "np": (-0.23e-6, 6.23e-6), "nn": (-0.23e-6, -2.66e-6)}


def test_forced_sides_pass():
    check_forced(FORCED, 0.1e-6)


def test_a_wrong_side_near_zero_fails():
    wrong = dict(FORCED, nn=(-0.23e-6, 0.05e-6))
    with pytest.raises(MeasureError, match="MF2's Vds.*case nn is not on the side"):
        check_forced(wrong, 0.1e-6)


def test_a_wrong_side_far_from_zero_among_cases_of_both_sides_fails():
    # case nn run with pp's forcing: MF1 and MF2 both on the other side, microvolts from zero
    wrong = dict(FORCED, nn=FORCED["pp"])
    with pytest.raises(MeasureError, match="MF1's Vds.*case nn"):
        check_forced(wrong, 0.1e-6)


def test_an_offset_within_the_settled_margin_fails():
    # MF2 on one side in every case but within 0.1 uV of zero: not an offset of the circuit's
    near = {case: (vds[0], 0.05e-6 + 0.01e-6 * index) for index, (case, vds) in enumerate(FORCED.items())}
    with pytest.raises(MeasureError, match="MF2's Vds"):
        check_forced(near, 0.1e-6)


def test_an_offset_of_the_circuit_may_hold_one_side():
    # mismatch: MF2 sits 2.8 mV below zero whatever the forcing
    offset = {case: (vds[0], -2.8e-3 + vds[1]) for case, vds in FORCED.items()}
    check_forced(offset, 0.1e-6)


def test_an_unmoved_device_fails():
    still = {case: (vds[0], 1e-13) for case, vds in FORCED.items()}
    with pytest.raises(MeasureError, match="did not move"):
        check_forced(still, 0.1e-6)


@pytest.mark.parametrize("bad, message", [
    ({"pp": (1e-6,), "pn": (1e-6, 1e-6), "np": (-1e-6, 1e-6), "nn": (-1e-6, -1e-6)}, "not 2"),
    ({"pp": (1e-6, 1e-6), "pn": (1e-6, -1e-6), "np": (-1e-6, 1e-6)}, "not each of"),
    ({"pp": (np.nan, 1e-6), "pn": (1e-6, -1e-6), "np": (-1e-6, 1e-6), "nn": (-1e-6, -1e-6)}, "non-finite"),
])
def test_garbled_forced_values_fail(bad, message):
    with pytest.raises(MeasureError, match=message):
        check_forced(bad, 0.1e-6)
