"""Noise figure referred to 290 K."""

import math

import numpy as np
import pytest

from placid_meas.errors import MeasureError
from placid_meas.noise import BOLTZMANN, nf_db, nf_from_onoise, nf_from_plot
from placid_meas.raw import Plot

SOURCE_NOISE = math.sqrt(4 * BOLTZMANN * 290 * 50)


def test_source_own_noise_is_3db():
    assert nf_db(SOURCE_NOISE) == pytest.approx(10 * math.log10(2), abs=1e-12)
    assert nf_db(SOURCE_NOISE) == pytest.approx(3.01, abs=0.005)


def test_known_factors():
    # F = 1 + n^2 (twice, nine times the source power)
    np.testing.assert_allclose(
        nf_db(np.array([1.0, 3.0]) * SOURCE_NOISE),
        [10 * math.log10(2), 10 * math.log10(10)],
        rtol=1e-12,
    )
    # 200 ohm source: same density is a quarter of its noise
    assert nf_db(SOURCE_NOISE, r_source=200) == pytest.approx(10 * math.log10(1.25), abs=1e-12)


def test_from_output_noise():
    assert nf_from_onoise(0.5 * SOURCE_NOISE, 0.5) == pytest.approx(nf_db(SOURCE_NOISE), abs=1e-12)
    assert nf_from_onoise(2 * SOURCE_NOISE, 2 - 0j) == pytest.approx(nf_db(SOURCE_NOISE), abs=1e-12)
    # gain from a complex AC ratio: magnitude
    assert nf_from_onoise(SOURCE_NOISE, 0.6 + 0.8j) == pytest.approx(nf_db(SOURCE_NOISE), abs=1e-12)


@pytest.mark.parametrize("bad", [float("nan"), -1e-9, 0.0, float("inf"), [1e-9, float("nan")]])
def test_rejects_bad_noise(bad):
    with pytest.raises(MeasureError):
        nf_db(bad)


def test_rejects_bad_gain():
    for gain in (0.0, float("nan")):
        with pytest.raises(MeasureError, match="gain"):
            nf_from_onoise(1e-9, gain)


@pytest.mark.parametrize("kind, scale", [("voltage-density", 1), ("voltage^2-density", 2)], ids=["V/rtHz", "sqrnoise"])
def test_from_plot_units(kind, scale):
    density = SOURCE_NOISE**scale
    plot = Plot(
        title="pad",
        name="Noise Spectral Density Curves",
        flags="real",
        scale="frequency",
        vectors={"frequency": np.array([1e9]), "inoise_spectrum": np.array([density])},
        types={"frequency": "frequency", "inoise_spectrum": kind},
    )
    freq, nf = nf_from_plot(plot)
    assert freq[0] == 1e9 and nf[0] == pytest.approx(10 * math.log10(2), abs=1e-9)
    with pytest.raises(MeasureError, match="not a noise spectral density"):
        nf_from_plot(Plot("pad", "AC Analysis", "complex", "frequency", {"frequency": np.array([1e9])}))
