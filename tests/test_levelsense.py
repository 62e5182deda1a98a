"""The level sense's trip, release, hold and transitions from hand-made records."""

import re
from pathlib import Path

import numpy as np
import pytest

from placid_meas.errors import MeasureError
from placid_meas.levelsense import Record, find_release, find_trip, hold_time, staircase, transitions

SUPPLY = 1.8
STEP = 1e-9
ROOT = Path(__file__).resolve().parents[1]


def record(stop, above_spans, pad_spans):
    """ABOVE high and the pad in over the given (start, stop) spans, low and out elsewhere."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    above = np.zeros_like(time)
    pad = np.zeros_like(time, dtype=bool)
    for start, end in above_spans:
        above[(time >= start) & (time < end)] = SUPPLY
    for start, end in pad_spans:
        pad[(time >= start) & (time < end)] = True
    n1 = np.where(pad, SUPPLY, 0.2)
    n2 = np.where(pad, 0.0, 1.75)
    return Record(time, above, n1, n2, SUPPLY)


RISE = staircase(-22.0, 15, 0.5, 50e-9)


def test_staircase_levels_and_times():
    fall = staircase(-20.0, 3, -1.0, 60e-9, start=800e-9)
    assert [s.level_dbm for s in fall] == [-20.0, -21.0, -22.0]
    assert fall[1].start == pytest.approx(860e-9) and fall[2].stop == pytest.approx(980e-9)
    with pytest.raises(MeasureError):
        staircase(-20.0, 0, 1.0, 60e-9)


def test_trip_is_the_level_where_the_comparator_first_fires():
    # fires 12 ns into the seventh level (-19 dBm), the pad in 20 ns after that level began
    rec = record(800e-9, [(312e-9, 800e-9)], [(320e-9, 800e-9)])
    trip = find_trip(rec, RISE)
    assert trip.level_dbm == -19.0
    assert trip.engage_s == pytest.approx(20e-9, abs=1.5e-9)
    assert trip.pad_out_before


def test_a_slow_pad_counts_from_the_firing_level_not_the_next():
    # fires in the -19 dBm level, the pad comes in 70 ns after that level began (past its dwell)
    rec = record(800e-9, [(305e-9, 800e-9)], [(370e-9, 800e-9)])
    trip = find_trip(rec, RISE)
    assert trip.level_dbm == -19.0
    assert trip.engage_s == pytest.approx(70e-9, abs=1.5e-9)


def test_no_firing_gives_no_trip_and_a_dead_pad_fails():
    assert find_trip(record(800e-9, [], []), RISE).level_dbm is None
    with pytest.raises(MeasureError, match="never came in"):
        find_trip(record(800e-9, [(305e-9, 800e-9)], []), RISE)
    with pytest.raises(MeasureError):
        find_trip(record(700e-9, [], []), RISE)
    with pytest.raises(MeasureError):
        find_trip(record(800e-9, [], []), list(reversed(RISE)))


def test_release_is_the_first_level_from_which_the_comparator_stays_low():
    fall = staircase(-20.0, 13, -1.0, 60e-9, start=800e-9)
    # pulses in the first six levels, quiet from the seventh (-26 dBm) on; the pad stays in
    spans = [(800e-9 + j * 60e-9, 800e-9 + j * 60e-9 + 10e-9) for j in range(6)]
    rec = record(1580e-9, spans, [(300e-9, 1580e-9)])
    release = find_release(rec, fall)
    assert release.level_dbm == -26.0 and release.pad_in_then
    # the same with the pad already out there: flagged
    rec = record(1580e-9, spans, [(300e-9, 1000e-9)])
    assert not find_release(rec, fall).pad_in_then
    # still firing at the last level: no release
    rec = record(1580e-9, [(800e-9, 1580e-9)], [(300e-9, 1580e-9)])
    assert find_release(rec, fall).level_dbm is None


def test_hold_runs_from_the_last_firing_to_the_release():
    rec = record(3000e-9, [(5e-9, 100e-9)], [(8e-9, 1300e-9)])
    assert hold_time(rec, 0.0) == pytest.approx(1200e-9, abs=2e-9)
    with pytest.raises(MeasureError, match="still in"):
        hold_time(record(3000e-9, [(5e-9, 100e-9)], [(8e-9, 3001e-9)]), 0.0)
    with pytest.raises(MeasureError, match="never fired"):
        hold_time(record(3000e-9, [], []), 0.0)


def test_transitions_count_each_change_of_the_pad():
    assert transitions(record(1000e-9, [], [(100e-9, 1001e-9)])) == 1
    assert transitions(record(1000e-9, [], [(100e-9, 200e-9), (300e-9, 400e-9)])) == 4
    assert transitions(record(1000e-9, [], [])) == 0


def test_garbled_records_fail():
    time = np.arange(0.0, 100e-9, 1e-9)
    with pytest.raises(MeasureError):
        Record(time, np.zeros(5), np.zeros_like(time), np.zeros_like(time), SUPPLY)
    with pytest.raises(MeasureError):
        Record(time, np.full_like(time, np.nan), np.zeros_like(time), np.zeros_like(time), SUPPLY)
    with pytest.raises(MeasureError):
        Record(time[::-1], np.zeros_like(time), np.zeros_like(time), np.zeros_like(time), SUPPLY)


def test_post_script_schedule_matches_the_deck():
    deck = (ROOT / "benches" / "sense.sp").read_text()
    post = (ROOT / "benches" / "post" / "sense.py").read_text()
    params = dict(re.findall(r"(\w+)=(-?[\d.]+n?)", re.search(r"^\.param dwell_up.*$", deck, re.M).group(0)))
    assert params == {"dwell_up": "50n", "up0": "-22", "nup": "15", "step_up": "0.5", "kick": "-12",
                      "dwell_down": "60n", "down0": "-20", "ndown": "13", "step_down": "1"}
    assert "RISE = staircase(-22.0, 15, 0.5, 50e-9)" in post
    assert "FALL = staircase(-20.0, 13, -1.0, 60e-9, start=KICK_STOP)" in post
    assert "KICK_STOP = 800e-9" in post
