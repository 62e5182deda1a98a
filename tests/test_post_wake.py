"""The wake post script on hand-made records: the worst end, settled nodes, missing and garbled records"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_raw

POST = Path(__file__).resolve().parent.parent / "benches" / "post" / "wake.py"
SUPPLY = 1.8
VSS_V = 0.002
NAMES = ["v(rfout)", "v(vss)", "v(bvdd)", "v(en)", "v(xdut.xtrk.live)", "v(xdut.vg)", "v(xdut.n1)", "v(xdut.n2)",
         "v(xdut.xls.tmr)"]
# over: 6 dB from 100 to 150 ns, within 1 dB from 250 ns; under: from below, within 1 dB from 400 ns
OVER = {"settled": -27.5, "schedule": ((0.0, -12.0), (100e-9, 6.0), (150e-9, -3.0), (250e-9, 0.0)), "vg": 1.76}
UNDER = {"settled": -5.8, "schedule": ((0.0, -34.0), (300e-9, -10.0), (400e-9, 0.0)), "vg": 0.70}


def record(path, case, vg_drift=0.0):
    """1 us with EN rising at 50 ns (crossing half the supply at 50.5 ns) and LIVE at 300 ns; the
    output steps as the case's schedule says; VG ramps vg_drift volts over the last 300 ns."""
    time = np.arange(0, 1e-6 + 1e-13, 20e-12)
    level = np.zeros_like(time)
    for start, offset in case["schedule"]:
        level[time >= start - 1e-15] = case["settled"] + offset
    out = np.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10)) * np.cos(2 * np.pi * 1e9 * time)
    en = SUPPLY * np.clip((time - 50e-9) / 1e-9, 0, 1)
    live = SUPPLY * np.clip((time - 300e-9) / 1e-9, 0, 1)
    vg = case["vg"] + vg_drift * np.clip((time - 700e-9) / 300e-9, 0, 1)
    flat = np.ones_like(time)
    columns = [out + VSS_V, VSS_V * flat, SUPPLY * flat, en, live + VSS_V, vg + VSS_V, 1.79 * flat + VSS_V,
               0.004 * flat + VSS_V, 0.0004 * flat + VSS_V]
    variables = [("time", "time")] + [(name, "voltage") for name in NAMES]
    write_raw(path, [{"name": "Transient Analysis", "variables": variables, "rows": np.column_stack([time] + columns)}])


def pulse_record(path, over_db=0.0, live_fall_ns=5.0, before_db=0.0):
    """1.8 us at VCTL = 0: EN rises at 50 ns, falls at 700 ns and rises again at 706 ns; LIVE is
    high from 300 ns, falls live_fall_ns after EN and rises again at 1000 ns; the output sits at
    OVER's settled level, before_db off it before the pulse, over_db above it from 750 to 800 ns
    and dips 10 dB from 710 to 740 ns."""
    time = np.arange(0, 1.8e-6 + 1e-13, 20e-12)
    settled = OVER["settled"]
    level = np.full_like(time, settled - 12.0)
    level[time >= 300e-9 - 1e-15] = settled + before_db
    level[time >= 700e-9 - 1e-15] = settled
    level[(time >= 710e-9 - 1e-15) & (time < 740e-9 - 1e-15)] = settled - 10.0
    level[(time >= 750e-9 - 1e-15) & (time < 800e-9 - 1e-15)] = settled + over_db
    out = np.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10)) * np.cos(2 * np.pi * 1e9 * time)
    en = SUPPLY * (np.clip((time - 50e-9) / 1e-9, 0, 1) - np.clip((time - 700e-9) / 1e-9, 0, 1)
                   + np.clip((time - 706e-9) / 1e-9, 0, 1))
    live_fall = 700e-9 + live_fall_ns * 1e-9
    live = SUPPLY * (np.clip((time - 300e-9) / 1e-9, 0, 1) - np.clip((time - live_fall) / 1e-9, 0, 1)
                     + np.clip((time - 1000e-9) / 1e-9, 0, 1))
    flat = np.ones_like(time)
    columns = [out + VSS_V, VSS_V * flat, SUPPLY * flat, en, live + VSS_V, OVER["vg"] * flat + VSS_V,
               1.79 * flat + VSS_V, 0.004 * flat + VSS_V, 0.0004 * flat + VSS_V]
    variables = [("time", "time")] + [(name, "voltage") for name in NAMES]
    write_raw(path, [{"name": "Transient Analysis", "variables": variables, "rows": np.column_stack([time] + columns)}])


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=env, timeout=120)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


@pytest.mark.parametrize("first, second", [(OVER, UNDER), (UNDER, OVER)])
def test_the_worst_end_in_either_order(tmp_path, first, second):
    record(tmp_path / "wake_0.raw", first)
    record(tmp_path / "wake_1.raw", second)
    pulse_record(tmp_path / "wake_2.raw")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for end, case in (("vctl0", first), ("vctlvdd", second)):
        assert values[f"wake_settled_{end}_dbm"] == pytest.approx(case["settled"], abs=0.01)
        assert values[f"wake_vg_{end}_v"] == pytest.approx(case["vg"], abs=1e-4)
        assert values[f"wake_live_{end}_us"] == pytest.approx(0.25, abs=1e-3)
    over = "vctl0" if first is OVER else "vctlvdd"
    under = "vctlvdd" if first is OVER else "vctl0"
    assert values[f"wake_overshoot_{over}_db"] == pytest.approx(6.0, abs=0.02)
    assert 0 <= values[f"wake_overshoot_{under}_db"] < 0.02
    # the last window more than 1 dB off ends at 250 ns (over) and 400 ns (under), EN at 50.5 ns
    assert values[f"wake_settle_{over}_us"] == pytest.approx(0.1995, abs=2e-4)
    assert values[f"wake_settle_{under}_us"] == pytest.approx(0.3495, abs=2e-4)
    assert values["wake_overshoot_db"] == pytest.approx(6.0, abs=0.02)
    assert values["wake_settle_us"] == pytest.approx(0.3495, abs=2e-4)
    # the window trace is in the log
    assert "wake vctl0:    120  -21.500" in result.stdout or "wake vctlvdd:    120  -21.500" in result.stdout


def test_a_node_still_moving_fails(tmp_path):
    record(tmp_path / "wake_0.raw", OVER)
    record(tmp_path / "wake_1.raw", UNDER, vg_drift=3e-3)
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert "VG at vctlvdd is not settled" in result.stderr
    assert "wake_overshoot_db" not in result.stdout


@pytest.mark.parametrize("written, missing, withheld", [
    (("wake_0.raw",), "wake_1.raw", "wake_overshoot_db"),
    (("wake_0.raw", "wake_1.raw"), "wake_2.raw", "wake_pulse_overshoot_db"),
])
def test_missing_record_fails(tmp_path, written, missing, withheld):
    for name, case in zip(written, (OVER, UNDER)):
        record(tmp_path / name, case)
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert missing in result.stderr
    assert withheld not in result.stdout


def test_truncated_record_fails(tmp_path):
    record(tmp_path / "wake_0.raw", OVER)
    record(tmp_path / "wake_1.raw", UNDER)
    path = tmp_path / "wake_1.raw"
    path.write_bytes(path.read_bytes()[:-1000])
    result = run_post(tmp_path)
    assert result.returncode == 2
    assert "wake_overshoot_db" not in result.stdout


def post_with_pulse(folder, **pulse):
    """Both ends' records (VCTL = 0 over, VCTL = VDD under), the pulse record, and the post's run"""
    record(folder / "wake_0.raw", OVER)
    record(folder / "wake_1.raw", UNDER)
    pulse_record(folder / "wake_2.raw", **pulse)
    return run_post(folder)


@pytest.mark.parametrize("over_db, expected", [(0.0, 0.0), (8.0, 8.0)])
def test_pulse_overshoot_and_live(tmp_path, over_db, expected):
    result = post_with_pulse(tmp_path, over_db=over_db, live_fall_ns=5.0)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["wake_pulse_settled_dbm"] == pytest.approx(OVER["settled"], abs=0.01)
    assert values["wake_pulse_overshoot_db"] == pytest.approx(expected, abs=0.02)
    assert values["wake_pulse_live_fall_ns"] == pytest.approx(5.0, abs=0.1)


def test_pulse_state_not_regained_fails(tmp_path):
    result = post_with_pulse(tmp_path, before_db=0.5)
    assert result.returncode == 2
    assert "before the pulse" in result.stderr
    assert "wake_pulse_overshoot_db" not in result.stdout
