"""sp bench: S21 and S11 over the control range, each point with MF1's and MF2's Vds forced to
either side of zero; every figure of a row is the worst of the four cases; and the steepest S21
slope in 5 mV steps across the pad's edge"""

from dataclasses import dataclass

import numpy as np

from placid_meas.bench import LAW_STEPS, at_frequency, check_bias_running, figure, forced_vds, op_value, run_dir
from placid_meas.cli import main
from placid_meas.errors import MeasureError
from placid_meas.control import control_slope, control_span, half_swing_crossing, steep_steps
from placid_meas.forcing import largest_current
from placid_meas.raw import read_plot
from placid_meas.signs import CASES, case_spread, check_forced, worst_case, worst_of_cases
from placid_meas.sparams import db, s11, s21, worst_in_band

F0 = 1e9
BAND = (936e6, 1064e6)
MAX_END, MIN_END = LAW_STEPS[0], LAW_STEPS[-1]
# the k/8 points of the control curve among the k/32 ones
EIGHTHS = tuple(range(8, -1, -1))
# a Vds of the wrong side this far from zero is the circuit's own offset (mismatch), not the
# forcing's; the forcing puts each device 2 uV from zero
SETTLED_V = 0.1e-6
# the pad's edge: the deck's DC sweep of VCTL, its N2 (MAS's gate), and S21 at 1 GHz at EDGE_POINTS
# points EDGE_STEP_V apart from 150 mV below the edge to 50 mV above; the steep steps counted
EDGE_DC = "sp_edge_dc.raw"
PAD_N2 = "xdut.n2"
EDGE_POINTS = 41
EDGE_STEP_V = 5e-3
EDGE_SPAN_V = (0.150, 0.050)
STEEP_DB_PER_V = 40.0


def raw_names(k, case):
    """The operating point and AC raw files of control point k (VCTL = k/32 of the supply) in one case."""
    return f"sp_op_{k}of32_{case}.raw", f"sp_ac_{k}of32_{case}.raw"


@dataclass(frozen=True)
class Point:
    """One control point in one case."""

    vctl: float
    s21_db: float
    s11_db: float
    vds_mf1: float
    vds_mf2: float
    offset: float


def read_point(folder, k, case):
    """S21 at 1 GHz, worst S11 in band, VCTL, MF1's and MF2's Vds and d2 - d1."""
    op_name, ac_name = raw_names(k, case)
    ac = read_plot(folder / ac_name, "AC Analysis")
    freq = ac.scale_values
    port1 = ac.get("p1")
    port2 = ac.get("rfout") - ac.get("vss")
    op = folder / op_name
    check_bias_running(op)
    vds = forced_vds(op)
    return Point(
        vctl=op_value(op, "vctl"),
        s21_db=float(db(at_frequency(freq, s21(port2), F0))),
        s11_db=worst_in_band(freq, s11(port1), *BAND),
        vds_mf1=vds.mf1,
        vds_mf2=vds.mf2,
        offset=vds.offset,
    )


def read_cases(folder):
    """Every point in every case; each case's forcing must have set the sides it names."""
    points = {case: {k: read_point(folder, k, case) for k in LAW_STEPS} for case in CASES}
    for k in LAW_STEPS:
        check_forced({case: (points[case][k].vds_mf1, points[case][k].vds_mf2) for case in CASES},
                     SETTLED_V, f"VCTL = {k}/32")
    return points


def law(points):
    """Slope, span and turnover (largest rise of S21 as VCTL falls) of one case's control law."""
    vctl = [points[k].vctl for k in LAW_STEPS]
    gain = [points[k].s21_db for k in LAW_STEPS]
    turnover = max(0.0, max(low - high for high, low in zip(gain[:-1], gain[1:])))
    return control_slope(vctl, gain), control_span(vctl, gain), turnover


def edge_name(index):
    return f"sp_edge_{index}.raw"


def read_edge(folder):
    """The pad's edge from the DC sweep (N2 through half its swing), and VCTL and S21 at 1 GHz at
    each point of the sweep across it, which must be EDGE_STEP_V apart and straddle the edge."""
    dc = read_plot(folder / EDGE_DC, "DC")
    n2 = np.real(dc.get(PAD_N2) - dc.get("vss"))
    edge = half_swing_crossing(np.real(dc.get("vctl")), n2)
    vctl, gain = [], []
    for index in range(EDGE_POINTS):
        ac = read_plot(folder / edge_name(index), "AC Analysis")
        setting = np.real(ac.get("vctl_set"))
        if setting.size != 1:
            raise MeasureError(f"{edge_name(index)}: vctl_set has {setting.size} values, not one")
        vctl.append(float(setting[0]))
        gain.append(float(db(at_frequency(ac.scale_values, s21(ac.get("rfout") - ac.get("vss")), F0))))
    steps = np.diff(vctl)
    if np.any(np.abs(steps - EDGE_STEP_V) > 1e-6 * EDGE_STEP_V):
        raise MeasureError(f"the edge sweep's steps run from {1e3 * steps.min():.4f} to {1e3 * steps.max():.4f} mV, "
                           f"not {1e3 * EDGE_STEP_V:g} mV")
    below, above = EDGE_SPAN_V
    if not (vctl[0] <= edge - below + EDGE_STEP_V and vctl[-1] >= edge + above - EDGE_STEP_V):
        raise MeasureError(f"the edge sweep from {vctl[0]:.4f} to {vctl[-1]:.4f} V does not hold "
                           f"{1e3 * below:g} mV below and {1e3 * above:g} mV above the edge at {edge:.4f} V")
    return edge, np.array(vctl), np.array(gain)


def report_edge(folder):
    """The steepest S21 slope across the pad's edge and the steps steeper than STEEP_DB_PER_V."""
    edge, vctl, gain = read_edge(folder)
    print(f"edge: N2 crosses half its swing at VCTL {edge:.4f} V; S21 at 1 GHz, unforced, in "
          f"{1e3 * EDGE_STEP_V:g} mV steps from {vctl[0]:.3f} to {vctl[-1]:.3f} V")
    slopes = np.diff(gain) / np.diff(vctl)
    for index, (volts, value) in enumerate(zip(vctl, gain)):
        after = f", {slopes[index]:+7.1f} dB/V to the next" if index < slopes.size else ""
        print(f"edge: {volts:.4f} V {value:+8.3f} dB{after}")
    steep = steep_steps(vctl, gain, STEEP_DB_PER_V)
    figure("pad_edge_v", edge, digits=4)
    figure("edge_slope_max_db_per_v", steep.slope, digits=1)
    figure("edge_slope_max_at_v", steep.at_v, digits=4)
    figure("edge_step_max_db", steep.step_db, digits=3)
    # S21 must rise with VCTL through the step; the smallest step says whether it does
    figure("edge_step_min_db", float(np.min(np.diff(gain))), digits=4)
    if steep.bounded:
        figure(f"edge_steps_over_{STEEP_DB_PER_V:g}", steep.over, digits=0)
    else:
        print(f"edge: the sweep's {'first' if steep.first_over else 'last'} step is steeper than "
              f"{STEEP_DB_PER_V:g} dB/V, so the count below is only a lower bound")
        figure(f"edge_steps_over_{STEEP_DB_PER_V:g}_at_least", steep.over, digits=0)


@main
def report():
    folder = run_dir()
    points = read_cases(folder)

    def at(k, name):
        return {case: getattr(points[case][k], name) for case in CASES}

    # each end in every case
    for label, k, quantity in (("s21_max", MAX_END, "s21_db"), ("s21_min", MIN_END, "s21_db"),
                               ("s11_max_gain", MAX_END, "s11_db"), ("s11_min_gain", MIN_END, "s11_db")):
        for case in CASES:
            figure(f"{label}_{case}_db", getattr(points[case][k], quantity))

    # figures of the rows: the worst case
    figure("s21_max_db", worst_of_cases(at(MAX_END, "s21_db"), "lower", "S21 at maximum gain"))
    figure("s21_min_db", worst_of_cases(at(MIN_END, "s21_db"), "higher", "S21 at minimum gain"))
    ranges = {case: points[case][MAX_END].s21_db - points[case][MIN_END].s21_db for case in CASES}
    figure("gain_range_db", worst_of_cases(ranges, "lower", "gain range"))
    s11_max = worst_of_cases(at(MAX_END, "s11_db"), "higher", "S11 at maximum gain")
    s11_min = worst_of_cases(at(MIN_END, "s11_db"), "higher", "S11 at minimum gain")
    figure("s11_worst_db", max(s11_max, s11_min))
    figure("s11_max_gain_db", s11_max)
    figure("s11_min_gain_db", s11_min)
    s11_all = {case: max(point.s11_db for point in points[case].values()) for case in CASES}
    figure("s11_worst_all_db", worst_of_cases(s11_all, "higher", "S11 over the control range"))

    # the size of the effect: the largest spread between the cases over the control range
    vctl = [points[CASES[0]][k].vctl for k in LAW_STEPS]
    for quantity, name in (("s21_db", "s21"), ("s11_db", "s11")):
        split, index = case_spread({case: [getattr(points[case][k], quantity) for k in LAW_STEPS] for case in CASES},
                                   name)
        figure(f"sign_split_{name}_db", split, digits=3)
        figure(f"sign_split_{name}_at_v", vctl[index], digits=4)

    # the control curve at k/8 of the supply, the lowest S21 of the cases
    for eighth in EIGHTHS:
        figure(f"s21_at_{eighth}of8_db", worst_of_cases(at(4 * eighth, "s21_db"), "lower", f"S21 at {eighth}/8"))

    # control law over VCTL = k/32: slope and turnover the largest of the cases, span the
    # smallest, with the 10 % and 90 % points of the case whose span it is
    laws = {case: law(points[case]) for case in CASES}
    figure("gain_turnover_db", worst_of_cases({case: laws[case][2] for case in CASES}, "higher", "turnover"))
    figure("control_slope_db_per_v",
           worst_of_cases({case: laws[case][0] for case in CASES}, "higher", "control slope"), digits=2)
    span = laws[worst_case({case: laws[case][1].span for case in CASES}, "lower", "control span")][1]
    figure("control_v10_v", span.v_low, digits=3)
    figure("control_v90_v", span.v_high, digits=3)
    figure("control_span_v", span.span, digits=3)

    # stage 2's offset from stage 1, d2 - d1: the forcing's share cancels in the mean of the cases
    offsets = [abs(sum(points[case][k].offset for case in CASES) / len(CASES)) for k in LAW_STEPS]
    figure("vds_mf2_mv", 1e3 * max(offsets), digits=3)
    # the forced Vds, smallest and largest magnitude of either device
    every = [abs(value) for case in CASES for point in points[case].values() for value in (point.vds_mf1, point.vds_mf2)]
    figure("vds_forced_min_uv", 1e6 * min(every), digits=4)
    figure("vds_forced_max_uv", 1e6 * max(every), digits=4)
    # the largest current the calibrated forcing used, into f1 or f2
    ops = [folder / raw_names(k, case)[0] for case in CASES for k in LAW_STEPS]
    figure("force_current_max_na", 1e9 * largest_current(ops), digits=3)

    # the pad's edge in 5 mV steps
    report_edge(folder)


if __name__ == "__main__":
    report()
