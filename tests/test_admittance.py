"""Small-signal terms from a four-terminal admittance matrix, and their jumps across Vds = 0"""

import numpy as np
import pytest

from placid_meas.admittance import TERM_NAMES, terminal_terms, sign_jumps
from placid_meas.errors import MeasureError

FREQ = 100e3
OMEGA = 2 * np.pi * FREQ
D, G, S, B = range(4)


def matrix(conductance, capacitance):
    return np.asarray(conductance, dtype=float) + 1j * OMEGA * np.asarray(capacitance, dtype=float)


def plain_device(cgs=80e-15, cgd=55e-15, gds=0.1, gm=2e-3):
    """Conductances and plain capacitors between terminals, in the order d, g, s, b."""
    g = np.zeros((4, 4))
    g[D, D], g[D, S], g[S, D], g[S, S] = gds, -gds, -gds, gds
    g[D, G], g[S, G] = gm, -gm
    c = np.zeros((4, 4))
    for i, j, value in ((G, S, cgs), (G, D, cgd), (D, B, 150e-15), (S, B, 96e-15)):
        c[i, j] -= value
        c[j, i] -= value
        c[i, i] += value
        c[j, j] += value
    return g, c


def test_terms_of_plain_capacitors_and_conductances():
    terms = terminal_terms(matrix(*plain_device()), FREQ)
    assert set(terms) == set(TERM_NAMES)
    assert terms["gds"] == pytest.approx(0.1, rel=1e-12)
    assert terms["gm"] == pytest.approx(2e-3, rel=1e-12)
    # a plain capacitor reads positive between its terminals
    assert terms["cgs"] == pytest.approx(80e-15, rel=1e-9)
    assert terms["cgd"] == pytest.approx(55e-15, rel=1e-9)
    assert terms["cdb"] == pytest.approx(150e-15, rel=1e-9)
    assert terms["csb"] == pytest.approx(96e-15, rel=1e-9)
    assert terms["cgg"] == pytest.approx(135e-15, rel=1e-9)
    assert terms["cds"] == pytest.approx(0.0, abs=1e-24)


def test_frequency_scales_the_capacitances():
    y = matrix(*plain_device())
    assert terminal_terms(y, 2 * FREQ)["cgs"] == pytest.approx(40e-15, rel=1e-9)


@pytest.mark.parametrize("y, freq, message", [
    (np.zeros((3, 4)), FREQ, "not 4 x 4"),
    (np.full((4, 4), np.nan), FREQ, "non-finite"),
    (np.zeros((4, 4)), 0.0, "not positive"),
])
def test_garbled_matrix_is_refused(y, freq, message):
    with pytest.raises(MeasureError, match=message):
        terminal_terms(y, freq)


def swapped(y):
    """The same device with its drain and source exchanged."""
    order = [S, G, D, B]
    return y[np.ix_(order, order)]


@pytest.mark.parametrize("order", ["below first", "above first"])
def test_a_device_whose_drain_and_source_trade_places_at_zero(order):
    # at Vds = 0 gm is near zero and changes sign with the exchange
    below = terminal_terms(swapped(matrix(*plain_device(gm=4e-7))), FREQ)
    above = terminal_terms(matrix(*plain_device(gm=4e-7)), FREQ)
    assert below["gm"] == pytest.approx(-above["gm"])
    if order == "above first":
        below, above = above, below
    jumps = {jump.term: jump for jump in sign_jumps(below, above)}
    flagged = {name for name, jump in jumps.items() if jump.jumps}
    # every capacitance that touches the drain or the source but is not symmetric in them
    assert flagged == {"cgs", "cgd", "cdg", "csg", "cdd", "css", "cdb", "csb", "cbd", "cbs"}
    assert jumps["cgs"].relative == pytest.approx(25 / 80, rel=1e-9)
    assert jumps["cdb"].relative == pytest.approx(54 / 150, rel=1e-9)
    assert not jumps["gds"].jumps and not jumps["cgg"].jumps and not jumps["gm"].jumps


def test_a_term_through_zero_is_not_a_jump():
    # gm changes sign with Vds; against 1 % of gds it is small
    jumps = {jump.term: jump for jump in sign_jumps({"gds": 0.1, "gm": -4e-7}, {"gds": 0.1, "gm": 4e-7})}
    assert not jumps["gm"].jumps
    assert jumps["gm"].relative == pytest.approx(8e-7 / 1e-3, rel=1e-9)


def test_tolerance_decides():
    below = {"gds": 0.1, "cgs": 100e-15}
    above = {"gds": 0.1, "cgs": 102e-15}
    assert [jump.jumps for jump in sign_jumps(below, above, tolerance=0.01)] == [False, True]
    assert [jump.jumps for jump in sign_jumps(below, above, tolerance=0.05)] == [False, False]


@pytest.mark.parametrize("below, above, message", [
    ({"gds": 0.1}, {"gds": 0.1, "cgs": 1e-15}, "differ"),
    ({}, {}, "no terms"),
    ({"gds": float("nan")}, {"gds": 0.1}, "not finite"),
    ({"xyz": 1.0}, {"xyz": 1.0}, "neither"),
])
def test_bad_terms_are_refused(below, above, message):
    with pytest.raises(MeasureError, match=message):
        sign_jumps(below, above)
