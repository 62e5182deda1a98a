"""The noise and stab post scripts on hand-made raws: every figure from the worst forced Vds case"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_raw
from placid_meas.noise import BOLTZMANN, T0
from placid_meas.sparams import network
from placid_meas.stability import rollett

POSTS = Path(__file__).resolve().parent.parent / "benches" / "post"
CASES = ("pp", "pn", "np", "nn")
VDS = {"p": (0.2e-6, 3e-6), "n": (-0.2e-6, -3e-6)}


def force_currents(k, case):
    """The forcing currents (A) a deck would store: drawn out of f for p; the largest, 1.5 uA
    into f2, at k = 0 in case pn, and the largest into f1, 0.9 uA, at k = 0 in case np"""
    side = {"p": -1, "n": 1}
    i1 = side[case[0]] * (0.9e-6 if k == 0 else 8e-9 * (k + 1))
    i2 = side[case[1]] * (1.5e-6 if (k, case) == (0, "pn") else 150e-9 + 10e-9 * k)
    return i1, i2


def write_op(path, case, currents=(-8e-9, -150e-9)):
    names = ["xdut.xcore.d1", "xdut.xcore.xs2_d2", "xdut.xcore.xs1_f1", "xdut.xcore.xs1.f1",
             "xdut.xcore.xs2_f2", "xdut.xcore.xs2.f2"]
    mf1, mf2 = VDS[case[0]][0], VDS[case[1]][1]
    values = [0.7, 0.7, 0.7 - mf1, 0.7 - mf1, 0.7 - mf2, 0.7 - mf2]
    variables = [(f"v({name})", "voltage") for name in names]
    if currents is not None:
        variables += [("force_i1", "notype"), ("force_i2", "notype")]
        values += list(currents)
    write_raw(path, [{"name": "Operating Point", "variables": variables, "rows": np.array([values])}])


def run_post(name, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POSTS / f"{name}.py")], capture_output=True, text=True, env=env,
                          timeout=120)


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


# ---------------------------------------------------------------- noise

# gain falls 2.5 dB a step from 20 dB; NF 3 dB at maximum gain, rising by SLOPE dB per dB of gain
# lost, plus the case's offset: the highest NF at maximum gain (np) is not the steepest case (pp)
NF_TOP = {"pp": 3.0, "pn": 3.1, "np": 3.2, "nn": 3.05}
SLOPE = {"pp": 0.4, "pn": 0.3, "np": 0.3, "nn": 0.3}


def nf(k, case):
    return NF_TOP[case] + SLOPE[case] * 2.5 * (8 - k)


def write_noise(folder, skip=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("* cells\n.subckt gate_tracker a b\n.ends\n")
    for k in range(9):
        for case in CASES:
            write_op(folder / f"noise_op_{k}of8_{case}.raw", case, force_currents(k, case))
            gain = 10 ** ((20 - 2.5 * (8 - k)) / 20)
            write_raw(folder / f"noise_ac_{k}of8_{case}.raw", [{
                "name": "AC Analysis",
                "variables": [("frequency", "frequency"), ("v(p1)", "voltage"), ("v(rfout)", "voltage"),
                              ("v(vss)", "voltage")],
                "rows": np.array([[1e9 + 0j, 0.5 + 0j, gain / 2 + 0j, 0j]]),
            }])
            inoise = np.sqrt((10 ** (nf(k, case) / 10) - 1) * 4 * BOLTZMANN * T0 * 50)
            # two contributors; case np's output noise is mostly the bypass resistor's
            share = 0.8 if case == "np" else 0.2
            onoise = inoise * gain / 2
            name = f"noise_{k}of8_{case}.raw"
            if name == skip:
                continue
            write_raw(folder / name, [{
                "name": "Noise Spectral Density Curves",
                "variables": [("frequency", "frequency"), ("inoise_spectrum", "voltage"),
                              ("onoise_spectrum", "voltage"), ("onoise_r.xdut.xbyp.xrbp", "voltage"),
                              ("onoise_m.xdut.xbias.xmn3", "voltage")],
                "rows": np.array([[1e9, inoise, onoise, onoise * np.sqrt(share), onoise * np.sqrt(1 - share)]]),
            }])


def test_noise_takes_the_worst_case(tmp_path):
    write_noise(tmp_path)
    result = run_post("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["nf_max_db"] == pytest.approx(3.2, abs=1e-4)
    assert values["nf_min_gain_db"] == pytest.approx(max(nf(0, case) for case in CASES), abs=1e-4)
    assert values["nf_at_4of8_db"] == pytest.approx(max(nf(4, case) for case in CASES), abs=1e-4)
    assert values["nf_slope"] == pytest.approx(0.4, abs=1e-4)
    for case in CASES:
        assert values[f"nf_max_{case}_db"] == pytest.approx(NF_TOP[case], abs=1e-4)
    spread = max(nf(0, case) for case in CASES) - min(nf(0, case) for case in CASES)
    assert values["sign_split_nf_db"] == pytest.approx(spread, abs=1e-3)
    assert values["force_current_max_na"] == pytest.approx(1500.0, abs=1e-3)
    # contributors of the case with the highest NF at maximum gain
    assert values["noise_share_xbyp_xrbp_pct"] == pytest.approx(80.0, abs=0.01)


def test_noise_without_forcing_currents_fails(tmp_path):
    write_noise(tmp_path)
    write_op(tmp_path / "noise_op_3of8_np.raw", "np", currents=None)
    result = run_post("noise", tmp_path)
    assert result.returncode == 2
    assert "noise_op_3of8_np.raw: no force_i1" in result.stderr


def test_noise_missing_case_fails(tmp_path):
    write_noise(tmp_path, skip="noise_8of8_nn.raw")
    result = run_post("noise", tmp_path)
    assert result.returncode == 2
    assert "noise_8of8_nn.raw" in result.stderr


# ---------------------------------------------------------------- stab

FREQ = np.logspace(7, 10, 76)
# reverse isolation per case at maximum gain: the most (least K) in case pn
S12 = {"pp": 0.010, "pn": 0.030, "np": 0.015, "nn": 0.020}
# supply impedance peaks per case at maximum gain: the highest in case nn
Z_PEAK = {"pp": 9.0, "pn": 9.5, "np": 8.0, "nn": 10.5}


def s_matrix(k, case):
    s21 = 10.0 if k == 8 else 0.9
    s12 = S12[case] if k == 8 else 0.01
    return 0.2, s12, s21, 0.3


def write_stab(folder):
    folder.mkdir(parents=True, exist_ok=True)
    variables = [("frequency", "frequency"), ("v(p1)", "voltage"), ("v(rfout)", "voltage"), ("v(vss)", "voltage")]
    zero = np.zeros_like(FREQ, dtype=complex)
    for k in (8, 0):
        for case in CASES:
            write_op(folder / f"stab_op_{k}of8_{case}.raw", case, force_currents(k, case))
            s11, s12, s21, s22 = (np.full_like(FREQ, value, dtype=complex) for value in s_matrix(k, case))
            # 1 V emf behind 50 ohm at the driven port, 50 ohm at the other
            forward = np.column_stack([FREQ + 0j, (1 + s11) / 2, s21 / 2, zero])
            reverse = np.column_stack([FREQ + 0j, s12 / 2, (1 + s22) / 2, zero])
            for part, rows in (("fwd", forward), ("rev", reverse)):
                write_raw(folder / f"stab_{part}_{k}of8_{case}.raw",
                          [{"name": "AC Analysis", "variables": variables, "rows": rows}])
            fz = np.logspace(8, np.log10(5e9), 171)
            peak = Z_PEAK[case] if k == 8 else 7.0
            z = peak / (1 + 4j * (fz / 8e8 - 8e8 / fz))
            write_raw(folder / f"stab_zsup_{k}of8_{case}.raw", [{
                "name": "AC Analysis",
                "variables": [("frequency", "frequency"), ("v(vdd)", "voltage"), ("v(vss)", "voltage")],
                "rows": np.column_stack([fz + 0j, z, np.zeros_like(z)]),
            }])
    time = np.arange(0, 220e-9 + 1e-13, 20e-12)
    out = 1e-6 * np.sin(2 * np.pi * 1e9 * time)
    write_raw(folder / "stab_step.raw", [{
        "name": "Transient Analysis",
        "variables": [("time", "time"), ("v(rfout)", "voltage"), ("v(vss)", "voltage"), ("v(xdut.vg)", "voltage")],
        "rows": np.column_stack([time, out, np.zeros_like(time), np.full_like(time, 0.5)]),
    }])


def k_min(k, case):
    s11, s12, s21, s22 = s_matrix(k, case)
    full = np.full_like(FREQ, 1.0, dtype=complex)
    two_port = network(FREQ, forward=((1 + s11 * full) / 2, s21 * full / 2), reverse=(s12 * full / 2, (1 + s22 * full) / 2))
    return float(rollett(two_port)[0].min())


def test_stab_takes_the_worst_case(tmp_path):
    write_stab(tmp_path)
    result = run_post("stab", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = {case: k_min(8, case) for case in CASES}
    assert min(expected.values()) == expected["pn"]
    for case in CASES:
        assert values[f"k_min_max_{case}"] == pytest.approx(expected[case], rel=1e-3)
    assert values["k_min_max"] == pytest.approx(expected["pn"], rel=1e-3)
    assert values["k_min"] == pytest.approx(min(expected["pn"], k_min(0, "pp")), rel=1e-3)
    assert values["zsupply_peak_max_ohm"] == pytest.approx(10.5, rel=1e-3)
    assert values["zsupply_peak_ohm"] == pytest.approx(10.5, rel=1e-3)
    assert values["force_current_max_na"] == pytest.approx(1500.0, abs=1e-3)


def test_stab_refuses_a_current_above_the_limit(tmp_path):
    write_stab(tmp_path)
    write_op(tmp_path / "stab_op_8of8_pp.raw", "pp", currents=(-8e-9, -12e-6))
    result = run_post("stab", tmp_path)
    assert result.returncode == 2
    assert "force_i2 is -12000.0 nA, above the 10000 nA" in result.stderr


def test_stab_wrong_side_fails(tmp_path):
    write_stab(tmp_path)
    write_op(tmp_path / "stab_op_0of8_nn.raw", "pp")
    result = run_post("stab", tmp_path)
    assert result.returncode == 2
    assert "VCTL = 0/8" in result.stderr
