"""The startup post script on hand-made records: reference currents and the power-down current"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_raw

POST = Path(__file__).resolve().parent.parent / "benches" / "post" / "startup.py"
IREF_UA = {"fast": 76.0, "slow": 75.0, "enable": 77.0}
IDD_ON_MA = 16.2
# EN-low levels at each end of control, volts against ground, and on-chip VSS's own level
OFF_LEVELS = {
    "vctl0": {"xdut.vg": 1.80, "xdut.xtrk.gs": 1.79, "xdut.vrep": 0.002, "xdut.vref": 1.78,
              "xdut.n1": 1.77, "xdut.n2": 0.001, "xdut.xtrk.live": 0.0005},
    "vctlvdd": {"xdut.vg": 1.60, "xdut.xtrk.gs": 1.59, "xdut.vrep": 0.02, "xdut.vref": 1.58,
                "xdut.n1": 1.57, "xdut.n2": 0.01, "xdut.xtrk.live": 0.005},
}
VSS_V = 0.001


def record(path, names, finals):
    """A 30 us transient whose vectors settle from 0 to their final values by 20 us."""
    time = np.linspace(0, 30e-6, 601)
    ramp = np.clip(time / 20e-6, 0, 1)
    rows = np.column_stack([time] + [final * ramp for final in finals])
    variables = [("time", "time")] + [(name, "current") for name in names]
    write_raw(path, [{"name": "Transient Analysis", "variables": variables, "rows": rows}])


def write_records(folder, off_vctl0_ua, off_vctlvdd_ua):
    # the supply source's current is negative while the macro draws current
    for case, iref in IREF_UA.items():
        record(folder / f"startup_{case}.raw", ["i(vmon)", "i(vsup)"], [iref * 1e-6, -IDD_ON_MA * 1e-3])
    for end, current in (("vctl0", off_vctl0_ua), ("vctlvdd", off_vctlvdd_ua)):
        levels = OFF_LEVELS[end]
        names = ["i(vsup)", "v(vss)"] + [f"v({name})" for name in levels]
        record(folder / f"startup_off_{end}.raw", names, [-current * 1e-6, VSS_V] + list(levels.values()))


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=env, timeout=120)


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


@pytest.mark.parametrize("vctl0, vctlvdd", [(95.6, 0.2), (0.2, 95.6)])
def test_power_down_is_the_larger_end(tmp_path, vctl0, vctlvdd):
    write_records(tmp_path, vctl0, vctlvdd)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["idd_off_vctl0_ua"] == pytest.approx(vctl0, abs=1e-3)
    assert values["idd_off_vctlvdd_ua"] == pytest.approx(vctlvdd, abs=1e-3)
    assert values["idd_off_ua"] == pytest.approx(95.6, abs=1e-3)


def test_reference_and_supply_currents(tmp_path):
    write_records(tmp_path, 0.5, 0.3)
    values = figures(run_post(tmp_path).stdout)
    assert values["iref_fast_ua"] == pytest.approx(76.0, abs=1e-3)
    assert values["iref_min_ua"] == pytest.approx(75.0, abs=1e-3)
    assert values["iref_spread_pct"] == pytest.approx(100 * 2 / 76, abs=1e-3)
    assert values["idd_on_ma"] == pytest.approx(IDD_ON_MA, abs=1e-3)


def test_missing_end_of_control_fails(tmp_path):
    write_records(tmp_path, 0.5, 0.3)
    (tmp_path / "startup_off_vctl0.raw").unlink()
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert "startup_off_vctl0.raw" in result.stderr
    assert "idd_off_ua" not in result.stdout


def test_truncated_record_fails(tmp_path):
    write_records(tmp_path, 0.5, 0.3)
    path = tmp_path / "startup_off_vctlvdd.raw"
    path.write_bytes(path.read_bytes()[:-100])
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert "idd_off_ua" not in result.stdout


def test_power_down_levels_against_on_chip_vss(tmp_path):
    write_records(tmp_path, 0.5, 0.3)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    short = {"xdut.vg": "vg", "xdut.xtrk.gs": "gs", "xdut.vrep": "vrep", "xdut.vref": "vref", "xdut.n1": "n1",
             "xdut.n2": "n2", "xdut.xtrk.live": "live"}
    for end, levels in OFF_LEVELS.items():
        for node, level in levels.items():
            # the mean of the last tenth of a ramp that ends at 20 us of 30 us is its final value
            assert values[f"off_{short[node]}_{end}_v"] == pytest.approx(level - VSS_V, abs=1e-4)


def test_missing_power_down_node_fails(tmp_path):
    write_records(tmp_path, 0.5, 0.3)
    path = tmp_path / "startup_off_vctlvdd.raw"
    path.write_bytes(path.read_bytes().replace(b"v(xdut.xtrk.gs)", b"v(xdut.xtrk.gx)"))
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert "off_gs_vctlvdd_v" not in result.stdout
