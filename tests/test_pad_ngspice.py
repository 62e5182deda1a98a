"""ngspice benches of known networks: 6 dB pad, port loads."""

import math

import numpy as np
import pytest

from placid_meas import noise, sparams, stability, twotone
from placid_meas.raw import RawError, read_plot, read_raw

# 6 dB pad: |S21|^2 = 1 / L
LOSS = 10 ** 0.6


def pad_nf_and_s21(raw_path):
    ac = read_plot(raw_path, "AC Analysis")
    density = read_plot(raw_path, "Noise Spectral Density")
    assert ac.scale_values[0] == pytest.approx(1e9)
    assert density.scale_values[0] == pytest.approx(1e9)
    s21_db = sparams.db(sparams.s21(ac.get("p2"), e_source=1.0))[0]
    nf = noise.nf_db(density.get("inoise_spectrum"))[0]
    return s21_db, nf


def test_pad_s21_and_nf_at_290k(run_deck):
    raw_path = run_deck("pad_6db_noise.cir")
    assert [plot.name for plot in read_raw(raw_path)] == ["AC Analysis", "Noise Spectral Density Curves"]
    s21_db, nf = pad_nf_and_s21(raw_path)
    assert s21_db == pytest.approx(-6.0, abs=0.05)
    assert nf == pytest.approx(6.0, abs=0.05)
    # through the output noise and the gain too
    density = read_plot(raw_path, "Noise Spectral Density")
    gain = abs(read_plot(raw_path, "AC").get("v(p2)")[0])
    assert noise.nf_from_onoise(density.get("onoise_spectrum"), gain)[0] == pytest.approx(nf, abs=1e-3)
    assert noise.nf_from_plot(density)[1][0] == pytest.approx(nf, abs=1e-9)


def test_pad_nf_at_105c_keeps_290k_reference(run_deck):
    raw_path = run_deck("pad_6db_noise.cir", {".temp 16.85": ".temp 105"})
    s21_db, nf = pad_nf_and_s21(raw_path)
    assert s21_db == pytest.approx(-6.0, abs=0.05)
    # hot pad: F = 1 + (L - 1) T / T0
    expected = 10 * math.log10(1 + (LOSS - 1) * (105 + 273.15) / 290)
    assert expected - 6.0 == pytest.approx(0.89, abs=0.01)
    assert nf == pytest.approx(expected, abs=0.02)


def test_truncated_ngspice_binary(run_deck):
    raw_path = run_deck("pad_6db_noise.cir")
    data = raw_path.read_bytes()
    raw_path.write_bytes(data[:-3])
    with pytest.raises(RawError, match="truncated binary"):
        read_raw(raw_path)


def test_pad_two_port_and_stability(run_deck):
    plot = read_plot(run_deck("pad_6db_twoport.cir"), "AC Analysis")
    net = sparams.network(
        plot.scale_values,
        forward=(plot.get("p1f"), plot.get("p2f")),
        reverse=(plot.get("p1r"), plot.get("p2r")),
    )
    assert net.f.size == 11
    assert sparams.worst_in_band(net.f, net.s[:, 0, 0], 0.5e9, 1.5e9) < -40
    assert sparams.worst_in_band(net.f, net.s[:, 1, 1], 0.5e9, 1.5e9) < -40
    np.testing.assert_allclose(sparams.db(net.s[:, 1, 0]), -6.0, atol=0.05)
    np.testing.assert_allclose(sparams.db(net.s[:, 0, 1]), -6.0, atol=0.05)
    # K of a matched pad: (1 + |S21|^4) / (2 |S21|^2)
    k, delta = stability.rollett(net)
    np.testing.assert_allclose(k, (1 + LOSS**-2) / (2 / LOSS), atol=0.005)
    np.testing.assert_allclose(delta, 1 / LOSS, atol=0.002)


def test_port_loads_s11(run_deck):
    plot = read_plot(run_deck("port_loads.cir"), "AC Analysis")
    assert sparams.worst_in_band(plot.scale_values, sparams.s11(plot.get("pa")), 0, 2e9) < -40
    # sign: 100 ohm reflects +1/3, 25 ohm -1/3
    np.testing.assert_allclose(sparams.s11(plot.get("pb")), 1 / 3, atol=1e-3)
    np.testing.assert_allclose(sparams.s11(plot.get("pc")), -1 / 3, atol=1e-3)


def test_pad_two_tone_powers(run_deck):
    plot = read_plot(run_deck("pad_6db_tran.cir"), "Transient")
    time = plot.scale_values
    assert np.ptp(np.diff(time)) > 0, "ngspice steps expected non-uniform"
    fund = twotone.tone_powers_dbm(time, plot.get("p2"), [1.00e9, 1.01e9], t_start=5e-9)
    # -20 dBm available per tone, 6 dB pad
    np.testing.assert_allclose(fund, -26.0, atol=0.05)
