"""The level map's readings, settling check, sag within a pad state and rise with VCTL."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from placid_meas.errors import MeasureError
from placid_meas.largesignal import (Reading, SettleLimits, largest_sag, pad_state, read_staircase,
                                     settle_faults, smallest_vctl_rise, staircase_windows)

DWELL = 80e-9
WINDOW = 20e-9
STEP = 10e-12
ROOT = Path(__file__).resolve().parents[1]


def amplitude(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def staircase(out_dbm, pad=("out",), drift_vg=0.0):
    """A record with the output tone at out_dbm[i] during level i, node DC levels flat."""
    time = np.arange(0, len(out_dbm) * DWELL + STEP / 2, STEP)
    index = np.minimum((time // DWELL).astype(int), len(out_dbm) - 1)
    amp = np.array([amplitude(p) for p in out_dbm])[index]
    states = [pad[min(i, len(pad) - 1)] for i in range(len(out_dbm))]
    n1 = np.array([1.7 if s == "in" else 0.2 for s in states])[index]
    n2 = np.array([0.0 if s == "in" else 1.75 for s in states])[index]
    traces = {
        "out": amp * np.sin(2 * np.pi * 1e9 * time),
        "d1": np.full_like(time, 0.70),
        "vg": 1.2 + drift_vg * time / DWELL,
        "n1": n1,
        "n2": n2,
    }
    return time, traces


def reading(level, out, state="out"):
    n1, n2 = (1.7, 0.0) if state == "in" else (0.2, 1.75)
    return Reading(level, out, 0.0, 0.7, 0.0, 1.2, 0.0, n1, 0.0, n2, 0.0)


def test_readings_give_each_level_its_tone_and_state():
    outs = [-30.0, -15.0, -3.5]
    time, traces = staircase(outs, pad=("out", "out", "in"))
    readings = read_staircase(time, traces, [-40, -25, -10], DWELL, WINDOW)
    assert [r.level_dbm for r in readings] == [-40, -25, -10]
    for r, expected in zip(readings, outs):
        assert r.out_dbm == pytest.approx(expected, abs=0.01)
        assert r.out_change_db == pytest.approx(0.0, abs=0.01)
        assert r.d1_v == pytest.approx(0.70)
    assert [r.state for r in readings] == ["out", "out", "in"]
    assert settle_faults(readings) == []


def test_windows_sit_at_the_end_of_each_dwell():
    first, second = staircase_windows(2, DWELL, WINDOW)
    assert first == pytest.approx((200e-9, 220e-9))
    assert second == pytest.approx((220e-9, 240e-9))
    with pytest.raises(MeasureError):
        staircase_windows(0, 30e-9, WINDOW)


def test_a_drifting_gate_fails_the_settling_check():
    time, traces = staircase([-30.0, -20.0], drift_vg=4e-3)
    readings = read_staircase(time, traces, [-40, -30], DWELL, WINDOW)
    faults = settle_faults(readings, SettleLimits(vg_v=0.5e-3))
    assert len(faults) == 2 and all("VG moved" in fault for fault in faults)
    assert settle_faults(readings, SettleLimits(vg_v=2e-3)) == []


def test_missing_or_short_records_fail():
    time, traces = staircase([-30.0, -20.0])
    with pytest.raises(MeasureError, match="vg"):
        read_staircase(time, {k: v for k, v in traces.items() if k != "vg"}, [-40, -30], DWELL, WINDOW)
    with pytest.raises(MeasureError, match="before the last level"):
        read_staircase(time, traces, [-40, -30, -20], DWELL, WINDOW)
    garbled = dict(traces, out=traces["out"][:-5])
    with pytest.raises(MeasureError):
        read_staircase(time, garbled, [-40, -30], DWELL, WINDOW)
    with pytest.raises(MeasureError):
        pad_state(float("nan"), 1.0)


def test_sag_is_the_fall_below_the_highest_earlier_level_within_one_state():
    curve = [reading(-40, -20.0), reading(-30, -10.0), reading(-20, -10.4), reading(-10, -11.0),
             reading(0, -9.0)]
    sag = largest_sag({1.2: curve})
    assert sag.sag_db == pytest.approx(1.0)
    assert (sag.from_dbm, sag.to_dbm, sag.vctl_v) == (-30, -10, 1.2)


def test_a_change_of_state_starts_the_sag_afresh():
    curve = [reading(-30, -5.0), reading(-20, -3.0), reading(-15, -14.0, "in"), reading(-10, -10.0, "in")]
    assert largest_sag({1.8: curve}).sag_db == pytest.approx(0.0)
    worse = [reading(-30, -5.0), reading(-20, -3.0), reading(-15, -14.0, "in"), reading(-10, -14.7, "in")]
    assert largest_sag({1.8: worse}).sag_db == pytest.approx(0.7)


def test_the_largest_sag_is_found_in_either_order_of_points():
    small = [reading(-20, -3.0), reading(-10, -3.2)]
    large = [reading(-20, -3.0), reading(-10, -5.0)]
    assert largest_sag({0.9: small, 1.8: large}).vctl_v == 1.8
    assert largest_sag({0.9: large, 1.8: small}).vctl_v == 0.9
    rising = [reading(-20, -8.0), reading(-10, -2.0)]
    assert largest_sag({1.2: rising}).sag_db == 0.0
    with pytest.raises(MeasureError):
        largest_sag({1.2: [reading(-10, 0.0), reading(-20, 1.0)]})


def test_rise_with_vctl_is_the_smallest_step_up_at_one_level():
    curves = {
        1.8: [reading(-40, -17.0), reading(0, 0.1)],
        0.0: [reading(-40, -57.0, "in"), reading(0, -18.1, "in")],
        0.9: [reading(-40, -32.0), reading(0, -21.9)],
    }
    rise = smallest_vctl_rise(curves)
    assert rise.rise_db == pytest.approx(-3.8)
    assert (rise.level_dbm, rise.from_vctl_v, rise.to_vctl_v) == (0, 0.0, 0.9)
    swapped = {0.0: curves[0.0], 0.9: curves[0.9], 1.8: curves[1.8]}
    assert smallest_vctl_rise(swapped) == rise


def test_rise_refuses_points_that_do_not_share_levels():
    with pytest.raises(MeasureError):
        smallest_vctl_rise({0.0: [reading(-40, -50.0)], 0.9: [reading(-30, -40.0)]})
    with pytest.raises(MeasureError):
        smallest_vctl_rise({0.0: [reading(-40, -50.0)]})


def test_post_script_levels_match_the_deck():
    deck = (ROOT / "benches" / "map.sp").read_text()
    post = (ROOT / "benches" / "post" / "map.py").read_text()
    steps = re.findall(r"^vt\d+ \S+ \S+ dc 0 sin\(0 \{amp\((-?\d+)\).*1g (\d+)n?\)$", deck, re.MULTILINE)
    levels = tuple(int(level) for level, _ in steps)
    assert f"LEVELS = {levels}" in post
    starts = [int(start) for _, start in steps]
    dwells = re.search(r"^DWELLS = \((.*)\)$", post, re.MULTILINE).group(1)
    ends = np.cumsum([float(d) for d in dwells.split(",")]) * 1e9
    assert starts == [0] + [round(end) for end in ends[:-1]]
    stop = re.search(r"^\s*tran \d+p (\d+)n", deck, re.MULTILINE).group(1)
    assert int(stop) == round(ends[-1])


def test_levels_may_dwell_for_different_times():
    outs = [-30.0, -15.0, -3.5]
    time = np.arange(0, 460e-9 + STEP / 2, STEP)
    ends = np.array([80e-9, 380e-9, 460e-9])
    index = np.searchsorted(ends, time, side="right").clip(max=2)
    amp = np.array([amplitude(p) for p in outs])[index]
    traces = {"out": amp * np.sin(2 * np.pi * 1e9 * time), "d1": np.full_like(time, 0.7),
              "vg": np.full_like(time, 1.2), "n1": np.full_like(time, 0.2), "n2": np.full_like(time, 1.75)}
    readings = read_staircase(time, traces, [-40, -25, -10], [80e-9, 300e-9, 80e-9], WINDOW)
    assert [round(r.out_dbm, 2) for r in readings] == outs
    with pytest.raises(MeasureError):
        read_staircase(time, traces, [-40, -25, -10], [80e-9, 300e-9], WINDOW)
