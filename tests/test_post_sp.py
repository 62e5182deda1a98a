"""The sp post script on hand-made raws: every row figure from the worst forced Vds case"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_raw

POST = Path(__file__).resolve().parent.parent / "benches" / "post" / "sp.py"
SUPPLY = 1.8
CASES = ("pp", "pn", "np", "nn")
# S21 on top (k >= 24) and at the bottom (k <= 8) of a law linear between, in each case: the
# lowest top (nn) and the smallest range (pp) are in different cases
TOP = {"pp": 20.2, "pn": 20.1, "np": 20.0, "nn": 19.9}
BOTTOM = {"pp": 0.5, "pn": 0.0, "np": 0.0, "nn": 0.0}
# abs(S11) at the ends, the highest in a different case at each end; 0.1 elsewhere, but 0.3 in
# case pn at k = 20
S11_MAX_END = {"pp": 0.15, "pn": 0.18, "np": 0.12, "nn": 0.14}
S11_MIN_END = {"pp": 0.10, "pn": 0.09, "np": 0.13, "nn": 0.11}
VDS = {"p": (0.2e-6, 3e-6), "n": (-0.2e-6, -3e-6)}


def s21_db(k, case):
    fraction = np.clip((k - 8) / 16, 0, 1)
    return BOTTOM[case] + fraction * (TOP[case] - BOTTOM[case])


def s11(k, case):
    if k == 32:
        return S11_MAX_END[case]
    if k == 0:
        return S11_MIN_END[case]
    return 0.3 if (k, case) == (20, "pn") else 0.1


def force_currents(k, case):
    """The forcing currents (A) a deck would store, drawn out of f for p: the largest, 2.4 uA into
    f1, at k = 3 in case nn (the largest into f2, 0.8 uA, is at k = 0)"""
    side = {"p": -1, "n": 1}
    i1 = side[case[0]] * (2.4e-6 if (k, case) == (3, "nn") else 8e-9 + 1e-9 * k)
    i2 = side[case[1]] * (0.8e-6 if k == 0 else 150e-9 + 5e-9 * k)
    return i1, i2


def write_run(folder, wrong_side=None, without_currents=None):
    freq = np.linspace(936e6, 1064e6, 65)
    for k in range(33):
        for case in CASES:
            # port voltages for a 1 V source: S11 = 2 v(p1) - 1, S21 = 2 v(rfout)
            port1 = 0.5 * (1 + s11(k, case))
            port2 = 0.5 * 10 ** (s21_db(k, case) / 20)
            rows = np.column_stack([freq + 0j, np.full(65, port1 + 0j), np.full(65, port2 + 0j), np.zeros(65, complex)])
            write_raw(folder / f"sp_ac_{k}of32_{case}.raw", [{
                "name": "AC Analysis",
                "variables": [("frequency", "frequency"), ("v(p1)", "voltage"), ("v(rfout)", "voltage"),
                              ("v(vss)", "voltage")],
                "rows": rows,
            }])
            mf1 = VDS[case[0]][0]
            mf2 = VDS[case[1]][1] if (k, case) != wrong_side else 0.01e-6 * (1 if case[1] == "n" else -1)
            names = ["vctl", "xdut.xcore.d1", "xdut.xcore.xs2_d2", "xdut.xcore.xs1_f1", "xdut.xcore.xs1.f1",
                     "xdut.xcore.xs2_f2", "xdut.xcore.xs2.f2"]
            values = [SUPPLY * k / 32, 0.7, 0.7, 0.7 - mf1, 0.7 - mf1, 0.7 - mf2, 0.7 - mf2]
            variables = [(f"v({name})", "voltage") for name in names]
            if (k, case) != without_currents:
                variables += [("force_i1", "notype"), ("force_i2", "notype")]
                values += list(force_currents(k, case))
            write_raw(folder / f"sp_op_{k}of32_{case}.raw", [{
                "name": "Operating Point",
                "variables": variables,
                "rows": np.array([values]),
            }])
    write_edge(folder)


# the pad's edge: N2 steps at 0.72 V, and S21 steps 17 dB over a 30 mV tanh about 0.6925 V (midway
# between two points of the deck's 5 mV grid) on a 30 dB/V law
EDGE_V = 0.72
EDGE_STEP_V = 5e-3


def edge_s21_db(vctl):
    return -15.0 + 30.0 * (vctl - 0.55) + 8.5 * (1 + np.tanh((vctl - 0.6925) / 0.015))


def write_edge(folder, supply=SUPPLY, start=None, points=41, skip=(), n2_edge=EDGE_V):
    """The deck's DC sweep of VCTL (N2 through half its swing at n2_edge) and its AC points 5 mV
    apart from 150 mV below the first DC point above the edge; port voltages for a 1 V source."""
    vctl = np.arange(0, supply + 1e-9, EDGE_STEP_V)
    n2 = 0.005 + 1.75 * 0.5 * (1 + np.tanh((vctl - n2_edge) / 0.01))
    n1 = 1.75 - 0.8 * vctl / supply
    write_raw(folder / "sp_edge_dc.raw", [{
        "name": "DC transfer characteristic",
        "variables": [("v(v-sweep)", "voltage"), ("v(vctl)", "voltage"), ("v(xdut.n1)", "voltage"),
                      ("v(xdut.n2)", "voltage"), ("v(vss)", "voltage")],
        "rows": np.column_stack([vctl, vctl, n1, n2, np.zeros_like(vctl)]),
    }])
    first = vctl[np.argmax(n2 > 0.5 * (n2.max() + n2.min()))] - 0.150 if start is None else start
    for index in range(points):
        name = f"sp_edge_{index}.raw"
        if name in skip:
            continue
        volts = first + EDGE_STEP_V * index
        port2 = 0.5 * 10 ** (edge_s21_db(volts) / 20)
        write_raw(folder / name, [{
            "name": "AC Analysis",
            "variables": [("frequency", "frequency"), ("v(p1)", "voltage"), ("v(rfout)", "voltage"),
                          ("v(vss)", "voltage"), ("vctl_set", "notype")],
            "rows": np.array([[1e9 + 0j, 0.55 + 0j, port2 + 0j, 0j, volts + 0j]]),
        }])


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=env, timeout=120)


def figures(stdout):
    """The printed figures, name = number; the log's other lines are text."""
    found = (re.fullmatch(r"(\w+) = (\S+)", line.strip()) for line in stdout.splitlines())
    return {match.group(1): float(match.group(2)) for match in found if match}


@pytest.fixture(scope="module")
def values(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sp")
    write_run(folder)
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def db20(value):
    return 20 * np.log10(value)


def test_row_figures_take_the_worst_case(values):
    assert values["s21_max_db"] == pytest.approx(19.9, abs=1e-4)
    assert values["s21_min_db"] == pytest.approx(0.5, abs=1e-4)
    # the range of each case, then the smallest: not the lowest top less the highest bottom
    assert values["gain_range_db"] == pytest.approx(19.7, abs=1e-4)
    assert values["s11_max_gain_db"] == pytest.approx(db20(0.18), abs=1e-4)
    assert values["s11_min_gain_db"] == pytest.approx(db20(0.13), abs=1e-4)
    assert values["s11_worst_db"] == pytest.approx(db20(0.18), abs=1e-4)
    assert values["s11_worst_all_db"] == pytest.approx(db20(0.3), abs=1e-4)


def test_each_case_is_printed_at_each_end(values):
    for case in CASES:
        assert values[f"s21_max_{case}_db"] == pytest.approx(TOP[case], abs=1e-4)
        assert values[f"s21_min_{case}_db"] == pytest.approx(BOTTOM[case], abs=1e-4)
        assert values[f"s11_max_gain_{case}_db"] == pytest.approx(db20(S11_MAX_END[case]), abs=1e-4)


def test_spread_between_cases_and_where(values):
    assert values["sign_split_s11_db"] == pytest.approx(db20(0.3) - db20(0.1), abs=1e-3)
    assert values["sign_split_s11_at_v"] == pytest.approx(SUPPLY * 20 / 32, abs=1e-4)
    assert values["sign_split_s21_db"] == pytest.approx(0.5, abs=1e-3)


def test_control_law_over_33_points(values):
    # the steepest case: pn, 20.1 dB over half the supply
    assert values["control_slope_db_per_v"] == pytest.approx(20.1 / (SUPPLY / 2), abs=0.01)
    assert values["control_span_v"] == pytest.approx(0.8 * SUPPLY / 2, abs=1e-3)
    assert values["gain_turnover_db"] == pytest.approx(0.0, abs=1e-6)
    assert values["s21_at_6of8_db"] == pytest.approx(s21_db(24, "nn"), abs=1e-4)
    assert values["vds_forced_max_uv"] == pytest.approx(3.0, abs=1e-3)


def test_largest_forcing_current(values):
    assert values["force_current_max_na"] == pytest.approx(2400.0, abs=1e-3)


def test_a_run_without_its_forcing_currents_fails(tmp_path):
    write_run(tmp_path, without_currents=(20, "np"))
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert "sp_op_20of32_np.raw: no force_i1" in result.stderr


def test_a_run_whose_forcing_missed_its_side_fails(tmp_path):
    write_run(tmp_path, wrong_side=(16, "pn"))
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert "VCTL = 16/32: MF2's Vds" in result.stderr


def test_a_missing_case_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "sp_ac_32of32_nn.raw").unlink()
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert "sp_ac_32of32_nn.raw" in result.stderr


def test_the_pads_edge_in_5_mv_steps(values):
    # N2's tanh is odd about 0.72 V; its straight-line crossing lands within a few tenths of a mV
    assert values["pad_edge_v"] == pytest.approx(EDGE_V, abs=3e-4)
    # the steepest step straddles the tanh's middle, 0.6925 V, and takes its chord there
    chord = 8.5 * (np.tanh(0.0025 / 0.015) - np.tanh(-0.0025 / 0.015)) / EDGE_STEP_V + 30.0
    assert values["edge_slope_max_db_per_v"] == pytest.approx(chord, abs=0.06)
    assert values["edge_slope_max_at_v"] == pytest.approx(0.6925, abs=1e-4)
    assert values["edge_step_max_db"] == pytest.approx(chord * EDGE_STEP_V, abs=1e-3)
    assert values["edge_step_min_db"] > 0
    # within 40.6 mV of the middle: 17 steps, all inside the sweep from 0.575 to 0.775 V
    assert values["edge_steps_over_40"] == 17
    assert "edge_steps_over_40_at_least" not in values


def test_an_edge_sweep_that_cuts_the_step_gives_a_lower_bound(tmp_path):
    write_run(tmp_path)
    # the sweep starts 20 mV later but still holds 150 mV below the edge less one step: refused
    write_edge(tmp_path, start=0.6)
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert "does not hold 150 mV below" in result.stderr


def test_an_edge_sweep_steep_at_its_end_counts_only_a_lower_bound(tmp_path):
    write_run(tmp_path)
    # N2 steps 130 mV above S21's step: the sweep, 150 mV below N2's edge, starts inside the steep part
    for path in tmp_path.glob("sp_edge_*.raw"):
        path.unlink()
    write_edge(tmp_path, n2_edge=0.8225)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert "edge_steps_over_40" not in printed
    assert 1 <= printed["edge_steps_over_40_at_least"] < 17
    assert "first step is steeper than 40 dB/V" in result.stdout


def test_a_missing_edge_point_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "sp_edge_17.raw").unlink()
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert "sp_edge_17.raw" in result.stderr


def test_an_edge_sweep_off_its_grid_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "sp_edge_20.raw"
    write_raw(path, [{
        "name": "AC Analysis",
        "variables": [("frequency", "frequency"), ("v(p1)", "voltage"), ("v(rfout)", "voltage"),
                      ("v(vss)", "voltage"), ("vctl_set", "notype")],
        "rows": np.array([[1e9 + 0j, 0.55 + 0j, 0.5 + 0j, 0j, 0.6731 + 0j]]),
    }])
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert "not 5 mV" in result.stderr
