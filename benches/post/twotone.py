"""twotone bench: IIP3 at both ends of control, one tone's compression at both ends, and the
per-level IIP3 at VCTL = k/8 of the supply at a stated output level"""

from dataclasses import dataclass

from placid_meas.bench import CONTROL_STEPS, figure, one_of, run_dir
from placid_meas.cli import main
import numpy as np

from placid_meas.compression import compression_point, smallest_rise
from placid_meas.control import pad_state
from placid_meas.errors import MeasureError
from placid_meas.raw import read_plot
from placid_meas.twotone import PerLevel, iip3_two_levels, levels_for_output, per_level_iip3, tone_powers_dbm, two_tone

F1 = 1000e6
F2 = 1010e6
SETTLE = 20e-9
# the deck's levels_max and levels_min (per tone) and levels_p1db (one tone), in dBm
LEVELS = {"max": (8, (-40, -30)), "min": (0, (-20, -10))}
P1DB_LEVELS = (-60, -40, -33, -30, -27, -24, -21)
P1DB_WINDOW = (20e-9, 40e-9)
# the deck's levels_p1db_min (one tone at minimum gain, up to 0 dBm) and its record window
P1DB_MIN_LEVELS = (-40, -30, -25, -20, -17, -14, -12, -10, -8, -6, -4, -2, 0)
P1DB_MIN_WINDOW = (30e-9, 50e-9)
# nodes whose fundamentals show each stage's share: extracted names, then the schematic's
NODES = {
    "rfa": ("xdut.rfa",),
    "g1": ("xdut.xcore.xs1_g1", "xdut.xcore.xs1.g1"),
    "d1": ("xdut.xcore.d1",),
    "d2": ("xdut.xcore.xs2_d2", "xdut.xcore.xs2.d2"),
}

# IIP3 over control, VCTL = k/8 (the deck's out_level, level_step, cap_out, cap_in, pad_full and
# pad_empty): the higher level puts OUT_LEVEL_DBM per tone at the output through the small-signal
# gain, the lower is LEVEL_STEP_DB under it; the higher is capped at CAP_OUT_DBM, whose two-tone
# envelope peaks 1.5 dB under the level sense's lowest trip, unless the pad is fully in, where
# CAP_IN_DBM caps it
OUT_LEVEL_DBM = -20.0
LEVEL_STEP_DB = 10.0
CAP_OUT_DBM = -27.0
CAP_IN_DBM = -10.0
PAD_FULL, PAD_EMPTY = 0.85, 0.15
# the deck's levels, from its gain as it printed it, against this script's rule
LEVEL_TOLERANCE_DB = 1e-4
OP_NAMES = ("vctl", "xdut.n1", "xdut.n2", "vss", "gain_db", "pin_high", "pin_low", "out_dbm", "cap_dbm",
            "supply_v")


def measure(folder, k, level):
    plot = read_plot(folder / f"twotone_{k}_{level}.raw", "Transient")
    out = plot.get("rfout") - plot.get("vss")
    return two_tone(plot.scale_values, out, F1, F2, float(level), t_start=SETTLE)


def tone_gain_db(folder, level):
    plot = read_plot(folder / f"p1db_{level}.raw", "Transient")
    out = plot.get("rfout") - plot.get("vss")
    power = tone_powers_dbm(plot.scale_values, out, [F1], t_start=P1DB_WINDOW[0], t_stop=P1DB_WINDOW[1])[0]
    return power - level


def report_p1db(folder):
    """Input 1 dB compression at maximum gain, one tone, input as available power."""
    gains = [tone_gain_db(folder, level) for level in P1DB_LEVELS]
    for level, gain in zip(P1DB_LEVELS, gains):
        figure(f"p1db_gain_at_{abs(level)}dbm_db", gain, digits=3)
    result = compression_point(P1DB_LEVELS, gains)
    figure("p1db_small_signal_db", result.small_signal_db, digits=3)
    figure("p1db_drop_at_largest_db", result.drop_at_largest_db, digits=3)
    if result.reached:
        print("p1db_max: one 1 GHz tone at maximum gain; input available power from 50 ohm")
        figure("p1db_max_dbm", result.p_in_dbm, digits=2)
    else:
        print(
            f"p1db_max: not reached; the gain falls {result.drop_at_largest_db:.2f} dB "
            f"by {result.largest_dbm:g} dBm, the largest level, which is only a lower bound"
        )
        figure("p1db_max_above_dbm", result.largest_dbm, digits=2)


def node_trace(plot, names, where):
    """One node's voltage to on-chip VSS; exactly one of its names must be in the record."""
    return np.real(one_of(plot, names, where) - plot.get("vss"))


def report_p1db_min(folder):
    """One tone at minimum gain up to 0 dBm: compression, the output's smallest rise, and each
    node's fundamental and DC shift, so each stage's share of the compression can be read."""
    outputs = []
    print("p1db_min: level (dBm), output (dBm); fundamentals (mV peak) and DC shifts (mV) of rfa, g1, d1, d2")
    first_dc = None
    for level in P1DB_MIN_LEVELS:
        plot = read_plot(folder / f"p1dbmin_{level}.raw", "Transient")
        time = plot.scale_values
        out = np.real(plot.get("rfout") - plot.get("vss"))
        window = dict(t_start=P1DB_MIN_WINDOW[0], t_stop=P1DB_MIN_WINDOW[1])
        outputs.append(tone_powers_dbm(time, out, [F1], **window)[0])
        amplitudes, dcs = [], []
        inside = (time >= P1DB_MIN_WINDOW[0]) & (time <= P1DB_MIN_WINDOW[1])
        for names in NODES.values():
            trace = node_trace(plot, names, f"p1dbmin_{level}.raw")
            power = tone_powers_dbm(time, trace, [F1], **window)[0]
            amplitudes.append(1e3 * np.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10)))
            dcs.append(1e3 * np.trapezoid(trace[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
        first_dc = dcs if first_dc is None else first_dc
        shifts = [dc - dc0 for dc, dc0 in zip(dcs, first_dc)]
        print(
            f"p1db_min: {level:4d} {outputs[-1]:8.2f}; "
            + " ".join(f"{name} {amp:6.1f}" for name, amp in zip(NODES, amplitudes))
            + "; "
            + " ".join(f"{name} {shift:+6.1f}" for name, shift in zip(NODES, shifts))
        )
    figure("d1_dc_shift_at_0dbm_mv", shifts[2], digits=2)
    gains = [output - level for output, level in zip(outputs, P1DB_MIN_LEVELS)]
    figure("p1db_min_small_signal_db", gains[0], digits=3)
    rise = smallest_rise(P1DB_MIN_LEVELS, outputs)
    print(f"p1db_min: the output's smallest step is {rise.smallest_db:+.3f} dB, from {rise.from_dbm:g} to {rise.to_dbm:g} dBm")
    figure("out_rise_min_db", rise.smallest_db, digits=3)
    result = compression_point(P1DB_MIN_LEVELS, gains)
    figure("p1db_min_drop_at_0dbm_db", result.drop_at_largest_db, digits=3)
    if result.reached:
        figure("p1db_min_dbm", result.p_in_dbm, digits=2)
    else:
        print(
            f"p1db_min: not reached; the gain falls {result.drop_at_largest_db:.2f} dB by 0 dBm, the largest level, "
            "so p1db_min_dbm below is that level, a lower bound"
        )
        figure("p1db_min_dbm", result.largest_dbm, digits=2)


@dataclass(frozen=True)
class ControlPoint:
    """One point of the IIP3 over control: its operating point, levels and two-tone results."""

    k: int
    vctl: float
    n1: float
    n2: float
    pad: str
    gain_db: float
    cap_dbm: float
    levels: PerLevel


def read_control_point(folder, k):
    """VCTL = k/8: the pad's state, the small-signal gain and the levels that the deck wrote, the
    levels checked against this script's rule, and both levels' two-tone results."""
    name = f"twotone_op_k{k}.raw"
    op = read_plot(folder / name, "Operating Point")
    values = {}
    for each in OP_NAMES:
        vector = np.real(op.get(each))
        if vector.size != 1:
            raise MeasureError(f"{name}: {each} has {vector.size} values, not one")
        values[each] = float(vector[0])
    supply = values["supply_v"]
    n1, n2 = values["xdut.n1"] - values["vss"], values["xdut.n2"] - values["vss"]
    pad = pad_state(n1, n2, supply, PAD_FULL, PAD_EMPTY)
    cap = CAP_IN_DBM if pad == "in" else CAP_OUT_DBM
    if values["out_dbm"] != OUT_LEVEL_DBM or values["cap_dbm"] != cap:
        raise MeasureError(f"{name}: the deck aims at {values['out_dbm']:g} dBm under a cap of {values['cap_dbm']:g} "
                           f"dBm, this script at {OUT_LEVEL_DBM:g} under {cap:g} dBm (pad {pad})")
    high, low = levels_for_output(values["gain_db"], OUT_LEVEL_DBM, cap, LEVEL_STEP_DB)
    if abs(values["pin_high"] - high) > LEVEL_TOLERANCE_DB or abs(values["pin_low"] - low) > LEVEL_TOLERANCE_DB:
        raise MeasureError(f"{name}: the deck's levels {values['pin_high']:.4f} / {values['pin_low']:.4f} dBm are not "
                           f"the rule's {high:.4f} / {low:.4f} dBm for a gain of {values['gain_db']:.4f} dB")
    results = []
    for side, level in (("high", values["pin_high"]), ("low", values["pin_low"])):
        plot = read_plot(folder / f"twotone_k{k}_{side}.raw", "Transient")
        out = plot.get("rfout") - plot.get("vss")
        results.append(two_tone(plot.scale_values, out, F1, F2, level, t_start=SETTLE))
    return ControlPoint(k=k, vctl=values["vctl"], n1=n1, n2=n2, pad=pad, gain_db=values["gain_db"], cap_dbm=cap,
                        levels=per_level_iip3(*results))


def report_over_control(folder):
    """The per-level IIP3 at each k/8 with its slopes, levels and the pad's state."""
    print(f"over control: VCTL at k/8 of the supply; the higher level puts {OUT_LEVEL_DBM:g} dBm per tone at the output "
          f"through the small-signal gain (one AC point at 1 GHz), capped at {CAP_OUT_DBM:g} dBm per tone unless the "
          f"pad is fully in ({CAP_IN_DBM:g} dBm there); the lower is {LEVEL_STEP_DB:g} dB under it. Per-level IIP3: "
          "Pin + (Pfund - PIM3) / 2, worse side; slopes in dB/dB between the levels, IM3 at 990 (low) and 1020 MHz "
          "(high), the fundamental at 1000 MHz; iip3_kK_dbm is at the higher level, iip3_kK_low_dbm at the lower")
    for k in CONTROL_STEPS:
        point = read_control_point(folder, k)
        per = point.levels
        high, low = per.high, per.low
        capped = " (capped)" if per.high.pin_dbm == point.cap_dbm else ""
        print(f"over control: k {k}, VCTL {point.vctl:.4f} V, pad {point.pad} (N1 {point.n1:.3f} V, N2 {point.n2:.3f} V); "
              f"gain {point.gain_db:.2f} dB; {high.pin_dbm:.2f}{capped} / {low.pin_dbm:.2f} dBm per tone; output "
              f"{high.fund_low_dbm:.2f} / {low.fund_low_dbm:.2f} dBm; IM3 {high.im3_low_dbm:.2f}, {high.im3_high_dbm:.2f} / "
              f"{low.im3_low_dbm:.2f}, {low.im3_high_dbm:.2f} dBm; IIP3 {high.iip3_dbm:.2f} / {low.iip3_dbm:.2f} dBm; "
              f"slopes IM3 {per.im3_slope_low:.2f}, {per.im3_slope_high:.2f}, fundamental {per.fund_slope:.3f}")
        figure(f"vctl_k{k}_v", point.vctl, digits=4)
        figure(f"gain_k{k}_db", point.gain_db, digits=3)
        figure(f"pin_k{k}_high_dbm", high.pin_dbm, digits=3)
        figure(f"pin_k{k}_low_dbm", low.pin_dbm, digits=3)
        figure(f"out_k{k}_dbm", high.fund_low_dbm, digits=3)
        figure(f"iip3_k{k}_dbm", high.iip3_dbm, digits=2)
        figure(f"iip3_k{k}_low_dbm", low.iip3_dbm, digits=2)
        figure(f"im3_slope_k{k}_low", per.im3_slope_low, digits=3)
        figure(f"im3_slope_k{k}_high", per.im3_slope_high, digits=3)
        figure(f"fund_slope_k{k}", per.fund_slope, digits=3)
        figure(f"pad_n1_k{k}_v", point.n1, digits=4)
        figure(f"pad_n2_k{k}_v", point.n2, digits=4)
        figure(f"pad_in_k{k}", 1 if point.pad == "in" else 0, digits=0)
        figure(f"pad_out_k{k}", 1 if point.pad == "out" else 0, digits=0)


@main
def report():
    folder = run_dir()
    iip3 = {}
    failures = []
    for end, (k, (level_low, level_high)) in LEVELS.items():
        low = measure(folder, k, level_low)
        high = measure(folder, k, level_high)
        step = level_high - level_low

        # slopes of the fundamental and of the larger IM3 side, for the log
        im3_low = max(low.im3_low_dbm, low.im3_high_dbm)
        im3_high = max(high.im3_low_dbm, high.im3_high_dbm)
        figure(f"fund_slope_{end}", (high.fund_low_dbm - low.fund_low_dbm) / step, digits=3)
        figure(f"im3_slope_{end}", (im3_high - im3_low) / step, digits=3)
        figure(f"gain_{end}_tone_db", low.fund_low_dbm - level_low, digits=2)
        try:
            iip3[end] = iip3_two_levels(low, high)
        except MeasureError as error:
            failures.append(f"{end} gain: {error}")
            continue
        figure(f"iip3_{end}_dbm", iip3[end], digits=2)

    # compression at maximum gain, printed even when an IIP3 is refused
    try:
        report_p1db(folder)
    except MeasureError as error:
        failures.append(f"P1dB at maximum gain: {error}")

    # one tone at minimum gain up to 0 dBm
    try:
        report_p1db_min(folder)
    except MeasureError as error:
        failures.append(f"minimum-gain compression: {error}")

    # the per-level IIP3 over control
    try:
        report_over_control(folder)
    except MeasureError as error:
        failures.append(f"IIP3 over control: {error}")

    if failures:
        raise MeasureError("; ".join(failures))
    figure("iip3_rise_db", iip3["min"] - iip3["max"], digits=2)


if __name__ == "__main__":
    report()
