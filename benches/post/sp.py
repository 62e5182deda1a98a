"""sp bench: S21 and S11 over the control range"""

import numpy as np

from placid_meas.bench import CONTROL_STEPS, D1, D2, at_frequency, check_bias_running, figure, op_value, run_dir
from placid_meas.cli import main
from placid_meas.control import control_slope, control_span
from placid_meas.raw import read_plot
from placid_meas.sparams import db, s11, s21, worst_in_band

F0 = 1e9
BAND = (936e6, 1064e6)


@main
def report():
    folder = run_dir()
    s21_db = {}
    s11_db = {}
    vctl = {}
    offset_mv = []

    # read each control point
    for k in CONTROL_STEPS:
        ac = read_plot(folder / f"sp_ac_{k}.raw", "AC Analysis")
        freq = ac.scale_values
        port1 = ac.get("p1")
        port2 = ac.get("rfout") - ac.get("vss")
        s21_db[k] = float(db(at_frequency(freq, s21(port2), F0)))
        s11_db[k] = worst_in_band(freq, s11(port1), *BAND)
        op = folder / f"sp_op_{k}.raw"
        check_bias_running(op)
        vctl[k] = op_value(op, "vctl")
        offset_mv.append(1e3 * abs(op_value(op, D2) - op_value(op, D1)))

    # figures at the ends of control
    figure("s21_max_db", s21_db[8])
    figure("s21_min_db", s21_db[0])
    figure("gain_range_db", s21_db[8] - s21_db[0])
    figure("s11_worst_db", max(s11_db[8], s11_db[0]))
    figure("s11_max_gain_db", s11_db[8])
    figure("s11_min_gain_db", s11_db[0])
    figure("s11_worst_all_db", max(s11_db.values()))

    # the control curve, VCTL = k/8 of the supply
    for k in CONTROL_STEPS:
        figure(f"s21_at_{k}of8_db", s21_db[k])
    rises = [s21_db[k - 1] - s21_db[k] for k in CONTROL_STEPS[:-1]]
    figure("gain_turnover_db", max(0.0, max(rises)))
    figure("vds_mf2_mv", max(offset_mv), digits=3)

    # control law: steepest slope between neighbouring points, and VCTL from 10 % to 90 % of the range
    points = [vctl[k] for k in CONTROL_STEPS]
    gains = [s21_db[k] for k in CONTROL_STEPS]
    figure("control_slope_db_per_v", control_slope(points, gains), digits=2)
    span = control_span(points, gains)
    figure("control_v10_v", span.v_low, digits=3)
    figure("control_v90_v", span.v_high, digits=3)
    figure("control_span_v", span.span, digits=3)


if __name__ == "__main__":
    report()
