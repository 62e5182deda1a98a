"""The func post script on hand-made traces: settled VG with the pad out passes, slow VG or a pad
still in fails"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_raw

POST = Path(__file__).resolve().parent.parent / "benches" / "post" / "func.py"
SUPPLY = 1.62
STEP_AT = 3.5e-6
GAIN_MAX_DB, GAIN_MIN_DB = 20.0, 1.0
# the level sense releases the pad (N2 up, N1 down in 20 ns) at this time
RELEASE_AT = 1.5e-6


def pad_gates(time, release):
    """N1 and N2: the pad in from the start, out from release (20 ns ramps), in again after the step."""
    out = np.clip((time - release) / 20e-9, 0, 1) * np.clip(1 - (time - STEP_AT) / 20e-9, 0, 1)
    return SUPPLY * (1 - out), SUPPLY * out


def func_raw(folder, tau, release=RELEASE_AT):
    """VG rises from 0 after EN with time constant tau, then to the ceiling after the VCTL step."""
    time = np.arange(0, 4.4e-6 + 1e-13, 50e-12)
    ramp = np.clip(time / 100e-9, 0, 1) * SUPPLY
    vctl = np.where(time < STEP_AT, ramp, np.clip(SUPPLY * (1 - (time - STEP_AT) / 5e-9), 0, SUPPLY))
    rise = 1.381 * (1 - np.exp(-np.clip(time - 50e-9, 0, None) / tau))
    up = 0.18 * (1 - np.exp(-np.clip(time - STEP_AT, 0, None) / tau))
    vg = rise + up + 0.2e-3 * np.sin(2 * np.pi * 1e9 * time)
    # -40 dBm available is 3.16 mV at a matched input; the gain is S21 into 50 ohm
    gain = np.where(time < STEP_AT, 10 ** (GAIN_MAX_DB / 20), 10 ** (GAIN_MIN_DB / 20))
    out = gain * math.sqrt(2 * 50 * 1e-7) * np.cos(2 * np.pi * 1e9 * time)
    n1, n2 = pad_gates(time, release)
    rows = np.column_stack([time, out, np.zeros_like(time), vg, ramp, np.full_like(time, SUPPLY), ramp, vctl, n1, n2])
    names = ["time", "v(rfout)", "v(vss)", "v(xdut.vg)", "v(vdd)", "v(bvdd)", "v(en)", "v(vctl)", "v(xdut.n1)",
             "v(xdut.n2)"]
    plot = {"name": "Transient Analysis", "variables": [(name, "voltage") for name in names], "rows": rows}
    plot["variables"][0] = ("time", "time")
    write_raw(folder / "func.raw", [plot])


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=env, timeout=120)


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def test_settled_vg_gives_the_figures(tmp_path):
    func_raw(tmp_path, tau=100e-9)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["vg_spread_max_mv"] < 0.01 and values["vg_spread_min_mv"] < 0.1
    assert values["vg_max_v"] == pytest.approx(1.381, abs=1e-4)
    # EN crosses half the supply at 50 ns, where VG starts: 1 mV of 1.381 V after tau ln(1381)
    assert values["vg_settle_us"] == pytest.approx(0.1 * math.log(1381), abs=2e-3)
    assert values["vg_step_settle_us"] == pytest.approx(0.1 * math.log(180) - 0.0025, abs=3e-3)
    assert values["gain_max_db"] == pytest.approx(GAIN_MAX_DB, abs=0.01)
    assert values["range_db"] == pytest.approx(GAIN_MAX_DB - GAIN_MIN_DB, abs=0.01)
    # N2 crosses half the supply 10 ns into its ramp, EN at 50 ns
    assert values["pad_release_us"] == pytest.approx(1.46, abs=1e-3)
    assert values["n2_max_v"] == pytest.approx(SUPPLY, abs=1e-3) and values["n1_max_v"] == pytest.approx(0, abs=1e-3)
    assert values["n1_min_v"] == pytest.approx(SUPPLY, abs=1e-3) and values["n2_min_v"] == pytest.approx(0, abs=1e-3)


def test_slow_vg_fails(tmp_path):
    func_raw(tmp_path, tau=400e-9)
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert "not settled" in result.stderr
    assert "gain_max_db" not in result.stdout
    assert "vg_spread_max_mv" in result.stdout


def test_pad_still_in_at_maximum_gain_fails(tmp_path):
    # released only after the maximum-gain window
    func_raw(tmp_path, tau=100e-9, release=3.495e-6)
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert "the pad is in in the max-gain window" in result.stderr
    assert "gain_max_db" not in result.stdout


def test_pad_moving_in_the_window_fails(tmp_path):
    # N2 ramps through the maximum-gain window
    func_raw(tmp_path, tau=100e-9, release=3.40e-6)
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert "not settled" in result.stderr
    assert "gain_max_db" not in result.stdout


def test_missing_pad_gate_fails(tmp_path):
    func_raw(tmp_path, tau=100e-9)
    path = tmp_path / "func.raw"
    path.write_bytes(path.read_bytes().replace(b"v(xdut.n2)", b"v(xdut.nx)"))
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert "gain_max_db" not in result.stdout
