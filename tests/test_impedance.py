"""Impedance peak of known networks"""

import math

import numpy as np
import pytest

from placid_meas.errors import MeasureError
from placid_meas.impedance import impedance, impedance_peak

FREQ = np.logspace(8, np.log10(5e9), 171)  # 100 per decade, as the stab bench
L, C, R = 2e-9, 25.5e-12, 50.0


def parallel_rlc(freq, r=R, l=L, c=C):
    w = 2 * np.pi * freq
    return 1 / (1 / r + 1 / (1j * w * l) + 1j * w * c)


def test_parallel_rlc_peaks_at_r_and_its_resonance():
    peak = impedance_peak(FREQ, parallel_rlc(FREQ))
    assert peak.ohm == pytest.approx(R, rel=2e-3)
    assert peak.hz == pytest.approx(1 / (2 * math.pi * math.sqrt(L * C)), rel=2e-3)


def test_half_the_resistance_halves_the_peak():
    assert impedance_peak(FREQ, parallel_rlc(FREQ, r=R / 2)).ohm == pytest.approx(R / 2, rel=2e-3)


def test_damped_loop_matches_a_fine_sweep():
    # a series RC across an inductor with series loss: the peak of a 20x finer sweep
    def damped(freq, rd=10.0):
        w = 2 * np.pi * freq
        wire = 0.628 + 1j * w * L
        bypass = rd + 1 / (1j * w * C)
        return wire * bypass / (wire + bypass)

    fine = np.logspace(8, np.log10(5e9), 3401)
    reference = np.abs(damped(fine))
    peak = impedance_peak(FREQ, damped(FREQ))
    assert peak.ohm == pytest.approx(reference.max(), rel=1e-3)
    assert peak.hz == pytest.approx(fine[np.argmax(reference)], rel=0.01)


def test_impedance_of_an_injection():
    np.testing.assert_allclose(impedance([2.0 + 1.0j], 1.0), [2.0 + 1.0j])
    np.testing.assert_allclose(impedance([2.0], 0.5), [4.0])
    with pytest.raises(MeasureError, match="non-zero"):
        impedance([1.0], 0.0)
    with pytest.raises(MeasureError, match="non-finite"):
        impedance([np.nan], 1.0)


def test_peak_at_an_edge_is_refused():
    rising = 1j * 2 * np.pi * FREQ * L
    with pytest.raises(MeasureError, match="highest frequency"):
        impedance_peak(FREQ, rising)
    with pytest.raises(MeasureError, match="lowest frequency"):
        impedance_peak(FREQ, 1 / (1j * 2 * np.pi * FREQ * C))


@pytest.mark.parametrize(
    "freq, z, message",
    [
        (FREQ[:2], np.ones(2), "at least 3"),
        (FREQ, np.ones(FREQ.size - 1), "impedances for"),
        (FREQ[::-1], parallel_rlc(FREQ), "strictly increasing"),
        (FREQ, np.where(FREQ > 1e9, np.nan, 1.0), "non-finite"),
    ],
)
def test_garbled_input_fails(freq, z, message):
    with pytest.raises(MeasureError, match=message):
        impedance_peak(freq, z)
