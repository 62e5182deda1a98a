"""The twotone post script's compression part on hand-made single-tone traces"""

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import write_raw
from placid_meas.errors import MeasureError

POST = Path(__file__).resolve().parent.parent / "benches" / "post" / "twotone.py"


def load_post():
    spec = importlib.util.spec_from_file_location("twotone_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_sweep(folder, levels, a1, a3):
    time = np.arange(0, 40e-9 + 1e-13, 5e-12)
    for level in levels:
        x = math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10)) * np.cos(2 * np.pi * 1e9 * time)
        rows = np.column_stack([time, a1 * x + a3 * x**3, np.zeros_like(time)])
        plot = {
            "name": "Transient Analysis",
            "variables": [("time", "time"), ("v(rfout)", "voltage"), ("v(vss)", "voltage")],
            "rows": rows,
        }
        write_raw(folder / f"p1db_{level}.raw", [plot])


def printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}, lines


def test_compressing_sweep_prints_p1db(tmp_path, capsys):
    post = load_post()
    write_sweep(tmp_path, post.P1DB_LEVELS, 10.0, -7.2e3)
    post.report_p1db(tmp_path)
    values, lines = printed(capsys)
    # 1 dB below the gain at the lowest level: (3/4) |a3 / a1| A^2 = 1 - 10^(-1/20)
    amp_sq = (1 - 10 ** (-1 / 20)) / (0.75 * 7.2e2)
    assert values["p1db_max_dbm"] == pytest.approx(10 * math.log10(amp_sq / 100 / 1e-3), abs=0.02)
    assert values["p1db_small_signal_db"] == pytest.approx(20.0, abs=0.01)
    assert "p1db_max_above_dbm" not in values
    assert any("one 1 GHz tone" in line for line in lines)


def test_linear_sweep_prints_only_a_bound(tmp_path, capsys):
    post = load_post()
    write_sweep(tmp_path, post.P1DB_LEVELS, 10.0, 0.0)
    post.report_p1db(tmp_path)
    values, lines = printed(capsys)
    assert values["p1db_max_above_dbm"] == max(post.P1DB_LEVELS)
    assert "p1db_max_dbm" not in values
    assert any("not reached" in line for line in lines)


def test_missing_level_fails(tmp_path):
    post = load_post()
    write_sweep(tmp_path, post.P1DB_LEVELS[:-1], 10.0, -7.2e3)
    with pytest.raises(MeasureError, match="no such raw file"):
        post.report_p1db(tmp_path)


def write_min_sweep(folder, levels, law, names=("xdut.rfa", "xdut.xcore.xs1_g1", "xdut.xcore.d1", "xdut.xcore.xs2_d2")):
    """Minimum-gain records: rfout is law(x); each node carries x and a DC of 0.7 V."""
    time = np.arange(0, 50e-9 + 1e-13, 5e-12)
    for level in levels:
        x = math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10)) * np.cos(2 * np.pi * 1e9 * time)
        columns = [time, law(x), np.zeros_like(time)] + [0.7 + x for _ in names]
        variables = [("time", "time"), ("v(rfout)", "voltage"), ("v(vss)", "voltage")]
        variables += [(f"v({name})", "voltage") for name in names]
        plot = {"name": "Transient Analysis", "variables": variables, "rows": np.column_stack(columns)}
        write_raw(folder / f"p1dbmin_{level}.raw", [plot])


def test_minimum_gain_sweep_prints_p1db_and_rise(tmp_path, capsys):
    post = load_post()
    # gain 0.1 (-20 dB) into a tanh limiter, which compresses and never turns over; the knee is
    # placed so that its fundamental falls 1 dB at -8 dBm
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

    def loss(ratio):
        fundamental = 2 * np.mean(np.tanh(ratio * np.cos(phase)) * np.cos(phase)) / ratio
        return 20 * np.log10(fundamental) + 1.0

    knee = math.sqrt(2 * 50 * 1e-3 * 10 ** (-0.8)) / brentq(loss, 0.1, 5.0)
    write_min_sweep(tmp_path, post.P1DB_MIN_LEVELS, lambda x: 0.1 * knee * np.tanh(x / knee))
    post.report_p1db_min(tmp_path)
    values, _ = printed(capsys)
    assert values["p1db_min_small_signal_db"] == pytest.approx(-20.0, abs=0.01)
    assert values["p1db_min_dbm"] == pytest.approx(-8.0, abs=0.5)
    assert values["out_rise_min_db"] > 0
    assert values["d1_dc_shift_at_0dbm_mv"] == pytest.approx(0.0, abs=0.01)


def test_minimum_gain_output_that_falls_gives_a_negative_rise(tmp_path, capsys):
    post = load_post()
    # a cubic compresses 1 dB at -12 dBm here and turns over about 5 dB above that
    a3 = -0.1 * (1 - 10 ** (-1 / 20)) / (0.75 * 2 * 50 * 1e-3 * 10 ** (-1.2))
    write_min_sweep(tmp_path, post.P1DB_MIN_LEVELS, lambda x: 0.1 * x + a3 * x**3)
    post.report_p1db_min(tmp_path)
    values, _ = printed(capsys)
    assert values["out_rise_min_db"] < 0


def test_minimum_gain_sweep_without_a_node_fails(tmp_path):
    post = load_post()
    write_min_sweep(tmp_path, post.P1DB_MIN_LEVELS, lambda x: 0.1 * x, names=("xdut.rfa", "xdut.xcore.d1", "xdut.xcore.xs2_d2"))
    with pytest.raises(MeasureError, match="not one"):
        post.report_p1db_min(tmp_path)


# ------------------------------------------------------------ IIP3 over control, VCTL = k/8

SUPPLY = 1.8
# per k: the small-signal gain (dB), the cubic's IIP3 (dBm), N1 and N2 (V): the pad fully in at
# k <= 2, on its edge at k = 3, out above; at RECTIFIER_K a term in x abs(x) in place of the cubic
CONTROL = {
    8: (22.7, -13.0, 0.193, 1.755), 7: (22.5, -13.0, 0.193, 1.755), 6: (20.0, -22.0, 0.195, 1.755),
    5: (13.6, -7.0, 0.198, 1.755), 4: (7.3, -5.0, 0.212, 1.756), 3: (-9.0, 6.0, 0.742, 0.021),
    2: (-17.0, 11.0, 1.614, 0.006), 1: (-17.2, 11.2, 1.751, 0.005), 0: (-17.3, 11.2, 1.751, 0.005),
}
RECTIFIER_K = 6
RECTIFIER_C = 3.0


def tone_amplitude(level):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))


def control_levels(k, out_dbm=-20.0):
    """The deck's rule: -20 dBm out per tone, capped at -27 dBm unless the pad is in (-10 dBm)."""
    gain = CONTROL[k][0]
    cap = -10.0 if k <= 2 else -27.0
    high = min(out_dbm - gain, cap)
    return high, high - 10.0, cap


def control_law(k):
    """The output for an input x at control point k: a1 x + a3 x^3 with the point's IIP3, or at
    RECTIFIER_K a1 (x + c x abs(x)), whose products all grow 2 dB/dB."""
    gain, iip3 = CONTROL[k][:2]
    a1 = 10 ** (gain / 20)
    if k == RECTIFIER_K:
        return lambda x: a1 * x + a1 * RECTIFIER_C * x * np.abs(x)
    a3 = -4 * a1 / (3 * tone_amplitude(iip3) ** 2)
    return lambda x: a1 * x + a3 * x**3


def write_control_point(folder, k, levels=None, op_drop=(), cap=None, out_dbm=-20.0, supply=SUPPLY):
    high, low, rule_cap = control_levels(k)
    high, low = levels if levels is not None else (high, low)
    gain, _, n1, n2 = CONTROL[k]
    values = {"vctl": supply * k / 8, "xdut.n1": n1 + 0.005, "xdut.n2": n2 + 0.005, "vss": 0.005,
              "gain_db": gain, "pin_high": high, "pin_low": low, "out_dbm": out_dbm,
              "cap_dbm": rule_cap if cap is None else cap, "supply_v": supply}
    names = [name for name in values if name not in op_drop]
    variables = [(f"v({name})" if name in ("vctl", "xdut.n1", "xdut.n2", "vss") else name,
                  "voltage" if name in ("vctl", "xdut.n1", "xdut.n2", "vss") else "notype")
                 for name in names]
    write_raw(folder / f"twotone_op_k{k}.raw", [{"name": "Operating Point", "variables": variables,
                                                 "rows": np.array([[values[name] for name in names]])}])
    time = np.arange(0, 120e-9 + 1e-13, 5e-12)
    law = control_law(k)
    for side, level in (("high", high), ("low", low)):
        x = tone_amplitude(level) * (np.cos(2 * np.pi * 1000e6 * time) + np.cos(2 * np.pi * 1010e6 * time))
        write_raw(folder / f"twotone_k{k}_{side}.raw", [{
            "name": "Transient Analysis",
            "variables": [("time", "time"), ("v(rfout)", "voltage"), ("v(vss)", "voltage")],
            "rows": np.column_stack([time, law(x), np.zeros_like(time)])}])


def write_over_control(folder, supply=SUPPLY):
    """Every k/8 point as the deck writes it, on the laws of CONTROL (the pads' states hold at any
    supply from 1.62 to 1.98 V)."""
    for k in CONTROL:
        write_control_point(folder, k, supply=supply)


@pytest.fixture(scope="module")
def over_control(tmp_path_factory):
    import contextlib
    import io

    folder = tmp_path_factory.mktemp("over_control")
    write_over_control(folder)
    post = load_post()
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        post.report_over_control(folder)
    lines = out.getvalue().splitlines()
    found = (re.fullmatch(r"(\w+) = (\S+)", line.strip()) for line in lines)
    return {match.group(1): float(match.group(2)) for match in found if match}, lines


def test_over_control_prints_every_point(over_control):
    values, lines = over_control
    for k, (gain, iip3, _, _) in CONTROL.items():
        high, low, cap = control_levels(k)
        assert values[f"vctl_k{k}_v"] == pytest.approx(SUPPLY * k / 8, abs=1e-4)
        assert values[f"gain_k{k}_db"] == pytest.approx(gain, abs=1e-3)
        assert (values[f"pin_k{k}_high_dbm"], values[f"pin_k{k}_low_dbm"]) == pytest.approx((high, low), abs=1e-3)
        if k == RECTIFIER_K:
            assert values[f"fund_slope_k{k}"] == pytest.approx(1.0, abs=0.01)
            continue
        # the cubic's two-tone compression at each level, 1 - 3 (A / A_iip3)^2
        squeeze = {level: 20 * math.log10(1 - 3 * 10 ** ((level - iip3) / 10)) for level in (high, low)}
        assert values[f"fund_slope_k{k}"] == pytest.approx(1 + (squeeze[high] - squeeze[low]) / 10, abs=2e-3)
        # a cubic: the same IIP3 at both levels, IM3 3 dB/dB on both sides
        assert values[f"iip3_k{k}_dbm"] == pytest.approx(iip3, abs=0.1)
        assert values[f"iip3_k{k}_low_dbm"] == pytest.approx(iip3, abs=0.1)
        assert values[f"im3_slope_k{k}_low"] == pytest.approx(3.0, abs=0.02)
        assert values[f"im3_slope_k{k}_high"] == pytest.approx(3.0, abs=0.02)
        # the output per tone: -20 dBm through the gain unless capped, less that compression
        assert values[f"out_k{k}_dbm"] == pytest.approx(high + gain + squeeze[high], abs=0.01)
    # k = 4 asks -27.3 dBm, under the cap; k = 3 (the pad's edge) would ask -11 dBm: -27; k = 2 (in)
    # would ask -3 dBm: -10
    assert values["pin_k4_high_dbm"] == pytest.approx(-27.3, abs=1e-3)
    assert values["pin_k3_high_dbm"] == -27.0 and values["pin_k2_high_dbm"] == -10.0
    assert (values["pad_in_k2"], values["pad_out_k2"]) == (1, 0)
    assert (values["pad_in_k3"], values["pad_out_k3"]) == (0, 0)
    assert (values["pad_in_k4"], values["pad_out_k4"]) == (0, 1)
    # N1 and N2 against on-chip vss
    assert values["pad_n1_k3_v"] == pytest.approx(0.742, abs=1e-6)
    assert any("k 3, VCTL 0.6750 V, pad partial" in line and "(capped)" in line for line in lines)
    assert any("-20 dBm per tone at the output" in line and "-27 dBm" in line for line in lines)


def test_over_control_keeps_a_slope_of_two(over_control):
    values, _ = over_control
    k = RECTIFIER_K
    assert values[f"im3_slope_k{k}_low"] == pytest.approx(2.0, abs=0.01)
    assert values[f"im3_slope_k{k}_high"] == pytest.approx(2.0, abs=0.01)
    # the per-level IIP3 rises half a dB per dB: 5 dB over the 10 dB step
    assert values[f"iip3_k{k}_dbm"] - values[f"iip3_k{k}_low_dbm"] == pytest.approx(5.0, abs=0.05)


def test_over_control_refuses_levels_off_the_rule(tmp_path):
    post = load_post()
    write_over_control(tmp_path)
    write_control_point(tmp_path, 5, levels=(-33.0, -43.0))
    with pytest.raises(MeasureError, match="not the rule's"):
        post.report_over_control(tmp_path)


def test_over_control_refuses_a_cap_of_the_other_state(tmp_path):
    post = load_post()
    write_over_control(tmp_path)
    write_control_point(tmp_path, 3, cap=-10.0)
    with pytest.raises(MeasureError, match="pad partial"):
        post.report_over_control(tmp_path)


def test_over_control_refuses_a_missing_record_or_value(tmp_path):
    post = load_post()
    write_over_control(tmp_path)
    (tmp_path / "twotone_k7_low.raw").unlink()
    with pytest.raises(MeasureError, match="twotone_k7_low.raw"):
        post.report_over_control(tmp_path)
    write_control_point(tmp_path, 7, op_drop=("gain_db",))
    with pytest.raises(MeasureError, match="gain_db"):
        post.report_over_control(tmp_path)
