"""Two-tone IIP3 of a known cubic.

Convention: pin_dbm is the available power P of each tone from a 50-ohm
source; the DUT input is matched, so its port voltage is half the emf,
amplitude A = sqrt(2 * 50 * P) per tone.  For y = a1 x + a3 x^3 the
fundamental grows as a1 A and IM3 as (3/4) |a3| A^3; they meet at
A_iip3^2 = (4/3) |a1 / a3|, so IIP3 = 10 log10((4/3) |a1/a3| / (2 * 50) / 1 mW).
"""

import math

import numpy as np
import pytest

from placid_meas.errors import MeasureError
from placid_meas.twotone import iip3_two_levels, tone_powers_dbm, two_tone

F1, F2 = 1.00e9, 1.01e9
SETTLE, WINDOW = 5e-9, 100e-9  # one period of the 10 MHz spacing
A1, A3 = 10.0, -1000.0


def expected_iip3(a1, a3):
    return 10 * math.log10((4 / 3) * abs(a1 / a3) / (2 * 50) / 1e-3)


def amplitude(pin_dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def time_grid(uniform=False):
    # ngspice-like: steps between 1 and 9 ps
    if uniform:
        return np.arange(0, SETTLE + WINDOW + 1e-12, 5e-12)
    steps = np.random.default_rng(7).uniform(1e-12, 9e-12, 25000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    # ngspice lands on tstop exactly
    return np.append(time[time < SETTLE + WINDOW - 0.5e-12], SETTLE + WINDOW)


def cubic(time, pin_dbm, a1=A1, a3=A3):
    x = amplitude(pin_dbm) * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    return a1 * x + a3 * x**3


def test_expected_value():
    assert expected_iip3(A1, A3) == pytest.approx(-8.751, abs=1e-3)


def test_single_tone_power():
    time = time_grid()
    volts = 0.3 * np.cos(2 * np.pi * F1 * time + 0.4)
    power = tone_powers_dbm(time, volts, [F1], t_start=SETTLE)[0]
    assert power == pytest.approx(10 * math.log10(0.3**2 / 100 / 1e-3), abs=1e-3)


@pytest.mark.parametrize("uniform", [True, False], ids=["uniform", "non-uniform"])
@pytest.mark.parametrize("order", [(F1, F2), (F2, F1)], ids=["f1-first", "f2-first"])
def test_cubic_iip3(uniform, order):
    time = time_grid(uniform)
    result = two_tone(time, cubic(time, -40), *order, -40, t_start=SETTLE)
    assert result.iip3_dbm == pytest.approx(expected_iip3(A1, A3), abs=0.1)
    assert result.iip3_low_dbm == pytest.approx(result.iip3_high_dbm, abs=0.01)
    # fundamental: 20 dB gain on -40 dBm
    assert result.fund_low_dbm == pytest.approx(-20, abs=0.05)


def test_order_does_not_matter():
    time = time_grid()
    volts = cubic(time, -40)
    assert two_tone(time, volts, F1, F2, -40, t_start=SETTLE) == two_tone(time, volts, F2, F1, -40, t_start=SETTLE)


def test_factor_two_in_a3_moves_3db():
    time = time_grid()
    base = two_tone(time, cubic(time, -40), F1, F2, -40, t_start=SETTLE).iip3_dbm
    doubled = two_tone(time, cubic(time, -40, a3=2 * A3), F1, F2, -40, t_start=SETTLE).iip3_dbm
    assert base - doubled == pytest.approx(10 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("side", ["low", "high"])
def test_unequal_sidebands_pick_worst(side):
    # extra term at one IM3 frequency, in phase with the cubic's: that IM3 triples
    time = time_grid()
    im3 = 2 * F1 - F2 if side == "low" else 2 * F2 - F1
    extra = 2 * 0.75 * A3 * amplitude(-40) ** 3 * np.cos(2 * np.pi * im3 * time)
    volts = cubic(time, -40) + extra
    for order in ((F1, F2), (F2, F1)):
        result = two_tone(time, volts, *order, -40, t_start=SETTLE)
        assert result.worst_side == side
        # IM3 up 20 log10(3) dB, IIP3 down half of it
        assert result.iip3_dbm == pytest.approx(expected_iip3(A1, A3) - 10 * math.log10(3), abs=0.1)
        other = result.iip3_high_dbm if side == "low" else result.iip3_low_dbm
        assert other == pytest.approx(expected_iip3(A1, A3), abs=0.1)


def test_two_levels_pass_on_cubic():
    time = time_grid()
    low = two_tone(time, cubic(time, -40), F1, F2, -40, t_start=SETTLE)
    high = two_tone(time, cubic(time, -30), F2, F1, -30, t_start=SETTLE)
    assert iip3_two_levels(high, low) == low.iip3_dbm
    assert iip3_two_levels(low, high) == pytest.approx(expected_iip3(A1, A3), abs=0.1)


def test_two_levels_reject_slope_one_spur():
    # a spur that grows 1 dB/dB is not IM3
    time = time_grid()

    def spurious(pin_dbm):
        x = amplitude(pin_dbm)
        tones = np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time)
        spurs = np.cos(2 * np.pi * (2 * F1 - F2) * time) + np.cos(2 * np.pi * (2 * F2 - F1) * time)
        return two_tone(time, A1 * x * tones + 1e-3 * x * spurs, F1, F2, pin_dbm, t_start=SETTLE)

    with pytest.raises(MeasureError, match="IM3 low slope 1.00"):
        iip3_two_levels(spurious(-40), spurious(-30))


def test_two_levels_reject_same_level():
    time = time_grid()
    result = two_tone(time, cubic(time, -40), F1, F2, -40, t_start=SETTLE)
    with pytest.raises(MeasureError, match="apart"):
        iip3_two_levels(result, result)


def test_tone_off_bin_raises():
    time = time_grid()
    with pytest.raises(MeasureError, match="not on an FFT bin"):
        tone_powers_dbm(time, cubic(time, -40), [1.0005e9], t_start=SETTLE)
    with pytest.raises(MeasureError, match="periods of the tone spacing"):
        two_tone(time, cubic(time, -40), F1, 1.015e9, -40, t_start=SETTLE)


def test_bad_trace_raises():
    time = time_grid()
    volts = cubic(time, -40)
    volts[100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        two_tone(time, volts, F1, F2, -40, t_start=SETTLE)
    with pytest.raises(MeasureError, match="not inside the trace"):
        two_tone(time, cubic(time, -40), F1, F2, -40, t_start=SETTLE, t_stop=SETTLE + 2 * WINDOW)
    with pytest.raises(MeasureError, match="no signal"):
        tone_powers_dbm(time, np.zeros_like(time), [F1], t_start=SETTLE)


def test_tone_phasors_known_answer():
    from placid_meas.twotone import tone_phasors

    # uneven steps as ngspice takes them; window of 20 periods of 1 GHz
    rng = np.random.default_rng(3)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(3e-12, 6e-12, 12000))])
    t = np.append(t[t < 30e-9], 30e-9)
    v = 0.3 + 0.05 * np.cos(2 * np.pi * 1e9 * (t - 10e-9) + 0.4) + 0.01 * np.sin(2 * np.pi * 2e9 * (t - 10e-9))
    phasors, mean = tone_phasors(t, v, [1e9, 2e9, 3e9], t_start=10e-9, t_stop=30e-9)
    assert abs(phasors[0]) == pytest.approx(0.05, rel=1e-4)
    assert np.angle(phasors[0]) == pytest.approx(0.4, abs=1e-3)
    assert phasors[1] == pytest.approx(-0.01j, abs=1e-6)
    assert abs(phasors[2]) < 1e-6
    assert mean == pytest.approx(0.3, abs=1e-6)
    # a negative DC and a doubled tone, so neither a sign nor a factor of two hides
    phasors, mean = tone_phasors(t, -2 * (v - 0.3) - 0.1, [1e9], t_start=10e-9, t_stop=30e-9)
    assert abs(phasors[0]) == pytest.approx(0.1, rel=1e-4)
    assert mean == pytest.approx(-0.1, abs=1e-6)


def test_tone_phasors_refuse_off_bin_and_empty():
    from placid_meas.twotone import tone_phasors

    t = np.linspace(0, 30e-9, 6001)
    v = np.cos(2 * np.pi * 1e9 * t)
    with pytest.raises(MeasureError, match="not on an FFT bin"):
        tone_phasors(t, v, [1.01e9], t_start=10e-9, t_stop=30e-9)
    with pytest.raises(MeasureError, match="no frequency"):
        tone_phasors(t, v, [], t_start=10e-9, t_stop=30e-9)
    with pytest.raises(MeasureError, match="not inside"):
        tone_phasors(t, v, [1e9], t_start=10e-9, t_stop=40e-9)


# ------------------------------------------------------------ per-level IIP3, the level rule, dBc


def rectifier(time, pin_dbm, a1=A1, c=30.0):
    """y = a1 x + c x abs(x): not analytic at x = 0, so every product grows 2 dB/dB."""
    x = amplitude(pin_dbm) * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    return a1 * x + c * x * np.abs(x)


@pytest.mark.parametrize("tones", [(F1, F2), (F2, F1)], ids=["f1-first", "f2-first"])
@pytest.mark.parametrize("levels", [(-40, -30), (-30, -40)], ids=["low-first", "high-first"])
def test_per_level_iip3_of_a_cubic(tones, levels):
    from placid_meas.twotone import per_level_iip3

    time = time_grid()
    a, b = (two_tone(time, cubic(time, level), *tones, level, t_start=SETTLE) for level in levels)
    result = per_level_iip3(a, b)
    assert (result.low.pin_dbm, result.high.pin_dbm, result.step_db) == (-40, -30, 10)
    assert result.iip3_low_level_dbm == pytest.approx(expected_iip3(A1, A3), abs=0.1)
    # at -30 dBm the cubic is a few hundredths of a dB into compression
    assert result.iip3_high_level_dbm == pytest.approx(expected_iip3(A1, A3), abs=0.2)
    assert result.fund_slope == pytest.approx(1.0, abs=0.02)
    assert result.im3_slope_low == pytest.approx(3.0, abs=0.05)
    assert result.im3_slope_high == pytest.approx(3.0, abs=0.05)


def test_per_level_iip3_keeps_a_slope_of_two():
    from placid_meas.twotone import per_level_iip3

    time = time_grid()
    low, high = (two_tone(time, rectifier(time, level), F1, F2, level, t_start=SETTLE) for level in (-50, -40))
    result = per_level_iip3(high, low)
    # products of a function of degree two grow exactly 2 dB/dB; the per-level IIP3 then rises
    # half a dB per dB, 5 dB over the 10 dB step
    assert result.im3_slope_low == pytest.approx(2.0, abs=0.01)
    assert result.im3_slope_high == pytest.approx(2.0, abs=0.01)
    assert result.fund_slope == pytest.approx(1.0, abs=0.01)
    assert result.iip3_high_level_dbm - result.iip3_low_level_dbm == pytest.approx(5.0, abs=0.05)
    # the two-level check refuses that pair
    with pytest.raises(MeasureError, match="IM3 low slope 2.00"):
        iip3_two_levels(low, high)


def test_per_level_iip3_refuses_one_level_and_other_tones():
    from placid_meas.twotone import per_level_iip3

    time = time_grid()
    result = two_tone(time, cubic(time, -40), F1, F2, -40, t_start=SETTLE)
    with pytest.raises(MeasureError, match="apart"):
        per_level_iip3(result, result)
    spaced = np.arange(0, SETTLE + 2 * WINDOW + 1e-12, 5e-12)
    other = two_tone(spaced, cubic(spaced, -30), F1, 1.005e9, -30, t_start=SETTLE)
    with pytest.raises(MeasureError, match="different tones"):
        per_level_iip3(result, other)


def test_levels_for_output():
    from placid_meas.twotone import levels_for_output

    # 22.7 dB of gain: -15 dBm out asks -37.7 dBm in, under the cap
    assert levels_for_output(22.7, -15, -24) == pytest.approx((-37.7, -47.7))
    # 7 dB of gain would ask -22 dBm: the cap sets -24 dBm
    assert levels_for_output(7.0, -15, -24) == pytest.approx((-24.0, -34.0))
    # a loss, behind the engaged pad, under its own cap
    assert levels_for_output(-17.4, -15, -10, step_db=5) == pytest.approx((-10.0, -15.0))


@pytest.mark.parametrize("bad", [float("nan"), None, "twenty", float("inf")])
def test_levels_for_output_refuses_garbled_input(bad):
    from placid_meas.twotone import levels_for_output

    with pytest.raises(MeasureError, match="gain"):
        levels_for_output(bad, -15, -24)
    with pytest.raises(MeasureError, match="cap"):
        levels_for_output(10.0, -15, bad)
    with pytest.raises(MeasureError, match="step"):
        levels_for_output(10.0, -15, -24, step_db=0)


@pytest.mark.parametrize("tones", [(F1, F2), (F2, F1)], ids=["f1-first", "f2-first"])
def test_im3_dbc_and_growth_of_a_cubic(tones):
    from placid_meas.twotone import growth_slope, im3_dbc

    time = time_grid()
    # a current of a device: any unit; the cubic's IM3 is (3/4) |a3| A^3 against a1 A
    small, large = (im3_dbc(time, 1e-3 * cubic(time, level), *tones, t_start=SETTLE) for level in (-50, -40))
    expected = 20 * math.log10(0.75 * abs(A3) * amplitude(-50) ** 2 / A1)
    assert small == pytest.approx((expected, expected), abs=0.05)
    slope = growth_slope(amplitude(-50), small[0], amplitude(-40), large[0])
    assert slope == pytest.approx(3.0, abs=0.02)
    # order of the two levels does not matter
    assert growth_slope(amplitude(-40), large[1], amplitude(-50), small[1]) == pytest.approx(slope, abs=0.02)


def test_growth_of_a_rectifier_is_two():
    from placid_meas.twotone import growth_slope, im3_dbc

    time = time_grid()
    small, large = (im3_dbc(time, rectifier(time, level), F1, F2, t_start=SETTLE) for level in (-50, -40))
    assert growth_slope(2.0, small[0], 2.0 * 10 ** 0.5, large[0]) == pytest.approx(2.0, abs=0.01)


def test_im3_dbc_and_growth_refuse_garbled_input():
    from placid_meas.twotone import growth_slope, im3_dbc

    time = time_grid()
    trace = cubic(time, -40)
    trace[50] = np.inf
    with pytest.raises(MeasureError, match="non-finite"):
        im3_dbc(time, trace, F1, F2, t_start=SETTLE)
    with pytest.raises(MeasureError, match="distinct"):
        im3_dbc(time, cubic(time, -40), F1, F1, t_start=SETTLE)
    with pytest.raises(MeasureError, match="settling"):
        im3_dbc(time, cubic(time, -40), F1, F2, t_start=None)
    with pytest.raises(MeasureError, match="distinct positive"):
        growth_slope(0.0, -60, 1e-3, -50)
    with pytest.raises(MeasureError, match="distinct positive"):
        growth_slope(1e-3, -60, 1e-3, -50)
    with pytest.raises(MeasureError, match="finite"):
        growth_slope(1e-3, float("nan"), 2e-3, -50)
    with pytest.raises(MeasureError, match="numbers"):
        growth_slope(1e-3, None, 2e-3, -50)
