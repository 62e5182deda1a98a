"""sense bench: the level sense's trip and release in available power, its hold, engage time and
two-tone transitions"""

import numpy as np

from placid_meas.bench import figure, run_dir
from placid_meas.cli import main
from placid_meas.errors import MeasureError
from placid_meas.levelsense import Record, find_release, find_trip, hold_time, staircase, transitions
from placid_meas.raw import read_plot

# the deck's schedule: rising from -22 dBm in 0.5 dB steps of 50 ns (15 levels), -12 dBm for 50 ns,
# falling from -20 dBm in 1 dB steps of 60 ns (13 levels)
RISE = staircase(-22.0, 15, 0.5, 50e-9)
KICK_STOP = 800e-9
FALL = staircase(-20.0, 13, -1.0, 60e-9, start=KICK_STOP)
# k = 0: VCTL = VDD, k = 1: VDD / 2 (rising part only), k = 2: 20 mV above the pad's edge
POINTS = {0: "vdd", 1: "mid", 2: "edge"}
WITH_RELEASE = (0, 2)
HOLD_AFTER = 100e-9
TWO_TONES = (-18, -24)


def record(path):
    plot = read_plot(path, "Transient")
    vss = np.real(plot.get("vss"))
    supply = float(np.real(plot.get("bvdd"))[0])
    return Record(plot.scale_values, np.real(plot.get("xdut.xls.above")) - vss,
                  np.real(plot.get("xdut.n1")) - vss, np.real(plot.get("xdut.n2")) - vss, supply)


@main
def report():
    folder = run_dir()
    trips, hysteresis, engage = [], [], []
    for k, name in POINTS.items():
        stair = record(folder / f"sense_stair_{k}.raw")
        trip = find_trip(stair, RISE)
        if trip.level_dbm is None:
            raise MeasureError(f"{name}: no trip up to {RISE[-1].level_dbm:g} dBm")
        if not trip.pad_out_before:
            raise MeasureError(f"{name}: the pad was in before the trip")
        print(f"sense: {name}, pad out: fires at {trip.level_dbm:g} dBm (0.5 dB steps from {RISE[0].level_dbm:g}), "
              f"pad in {1e9 * trip.engage_s:.1f} ns after that level began")
        figure(f"sense_trip_{name}_dbm", trip.level_dbm, digits=2)
        figure(f"sense_engage_{name}_ns", 1e9 * trip.engage_s, digits=1)
        trips.append(trip.level_dbm)
        engage.append(1e9 * trip.engage_s)
        if k in WITH_RELEASE:
            release = find_release(stair, FALL)
            if release.level_dbm is None:
                raise MeasureError(f"{name}: the comparator still fires at {FALL[-1].level_dbm:g} dBm")
            if not release.pad_in_then:
                raise MeasureError(f"{name}: the pad was not in at the release level {release.level_dbm:g} dBm")
            if release.last_high_s is None:
                print(f"sense: {name}, pad in: quiet from the first level, so the release stands at "
                      f"{release.level_dbm:g} dBm or above and the hysteresis below is an upper bound")
            else:
                print(f"sense: {name}, pad in: quiet from {release.level_dbm:g} dBm (1 dB steps from {FALL[0].level_dbm:g})")
            figure(f"sense_release_{name}_dbm", release.level_dbm, digits=2)
            figure(f"sense_hysteresis_{name}_db", trip.level_dbm - release.level_dbm, digits=2)
            hysteresis.append(trip.level_dbm - release.level_dbm)
    figure("sense_trip_max_dbm", max(trips), digits=2)
    figure("sense_trip_min_dbm", min(trips), digits=2)
    figure("sense_hysteresis_min_db", min(hysteresis), digits=2)
    figure("sense_engage_max_ns", max(engage), digits=1)

    # hold: 100 ns of -10 dBm at VCTL = VDD, then nothing
    hold = record(folder / "sense_hold.raw")
    strong = find_trip(hold, staircase(-10.0, 1, 1.0, HOLD_AFTER))
    if strong.level_dbm is None:
        raise MeasureError("hold: the sense did not fire at -10 dBm")
    figure("sense_engage_strong_ns", 1e9 * strong.engage_s, digits=1)
    figure("sense_hold_us", 1e6 * hold_time(hold, 0.0), digits=3)

    # two tones 10 MHz apart, 1 us from a released start
    counts = []
    for level in TWO_TONES:
        count = transitions(record(folder / f"sense_two_{level}.raw"))
        print(f"sense: two tones at {level} dBm each, 1 us: {count} pad transition(s)")
        figure(f"sense_two_{abs(level)}dbm_transitions", count, digits=0)
        counts.append(count)
    figure("sense_two_transitions_max", max(counts), digits=0)


if __name__ == "__main__":
    report()
