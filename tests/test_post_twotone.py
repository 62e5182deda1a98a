"""The twotone post script's compression part on hand-made single-tone traces"""

import importlib.util
import math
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
