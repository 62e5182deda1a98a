"""model bench: the Verilog-A model's parameters from block simulations, and the model against
the transistors, at one corner.

signoff runs this once a corner (command bench, cell vga_core). It simulates, in its run folder,
with the corner's header ($SIGNOFF_HEADER) and the core's netlist ($SIGNOFF_NETLIST, the drawn
core extracted in a sign-off run):

  block 1  tracker.sp      the macro at DC over VCTL: the tracker curve VG(VCTL), VREP, VBP,
                            the supply current with EN high and low; VG's settling after VCTL steps
  block 2  core_y.sp       the core's small-signal network at 1 GHz, in place in the macro (the
                            bias networks, bypass and supply wire as the core sees them, the
                            attenuator's arms apart), at 32 values of VCTL between the compared
                            points, each with its VG
  block 3  pad_y.sp        the input attenuator's network at 1 GHz in place in the macro (series
                            arm, shunt switch, RB, the shunt at RFIN with the level sense's tap),
                            its gates N1 and N2 and its loads' supplies VDDE1 and VDDE2, at 256
                            values of VCTL between the compared points

and fits the model's parameters from them (placid_meas.modelfit). Every block voltage is taken
against on-chip VSS, as the model reads its pins. The level sense is a part of the macro in every
block and comparison, and the model does not carry it: its CEN must read high (untripped) at
every point of blocks 2 and 3, and it stays untripped in the small-signal comparisons and at
maximum gain. The two tones at minimum gain stand above its trip, and it takes N1 to VDD and N2
to VSS within the first 10 ns, where the attenuator is in already. Then the transistors and the
model, in the same board, over VCTL:

  macro_sp.sp / model_sp.sp              S21 and S11 at 1 GHz at 17 control points
  macro_noise.sp / model_noise.sp        NF at 5 control points; gamma from the NF at maximum gain
  macro_twotone.sp / model_twotone.sp    IIP3 at both ends; the cubic from the transistors' IIP3

The model's S21 is never fitted: its parameters come from the three blocks, and the comparison
with the transistors' S21 is the bench's figure s21_err_db. The noise factor and the cubic are
fitted at the ends named above, so nf_err_db (over five points) and the IIP3 errors also check
that the fit holds in the model as simulated. Nothing is kept between runs.
"""

import os
import re
import shutil
from pathlib import Path

import numpy as np

from placid_meas.bench import figure, run_dir
from placid_meas.cli import main
from placid_meas.errors import MeasureError
from placid_meas.modelfit import (
    FitError,
    attenuator_network,
    attenuator_s21,
    channel_conductance,
    control_chain,
    core_network,
    cubic_for_iip3,
    feedback_law,
    fit_capacitance,
    fit_degenerated_stage,
    fit_feedback,
    fit_linear_capacitance,
    fit_series_arm,
    fit_shunt_switch,
    fit_square_stage,
    fit_switched_supply,
    fit_tracker,
    solve_gamma,
    thermal_voltage,
    tracker_law,
)
from placid_meas.ngspice import run_deck
from placid_meas.noise import nf_db
from placid_meas.raw import read_plot
from placid_meas.sparams import db, s11, s21
from placid_meas.twotone import iip3_two_levels, two_tone

DECKS = Path("benches/model")
BLOCKS = ("input_attenuator", "level_sense", "gate_tracker", "bias_cgm", "supply_bypass")
F0 = 1e9
OMEGA = 2 * np.pi * F0
SWEEP = tuple(range(16, -1, -1))  # VCTL = k/16 of the supply
NOISE_POINTS = tuple(range(4, -1, -1))  # VCTL = k/4 of the supply
# two-tone levels per tone (dBm) at each end, VCTL = k of the supply: the twotone bench's levels;
# at minimum gain the attenuator takes 17 dB off the input, and IM3 at -40 dBm would stand near
# the simulator's floor
LEVELS = {"max": (1, (-40, -30)), "min": (0, (-20, -10))}
TONES = (1000e6, 1010e6)
SETTLE = 20e-9
GRID = 32  # VCTL points of core_y.sp
PAD_GRID = 256  # VCTL points of pad_y.sp, k = 16 a + b
# the pad law's S21 (the attenuator alone between 50 ohm) may miss the block's by no more than the
# agreement row allows the whole model
PAD_S21_LIMIT_DB = 1.0
# RB is a fixed poly resistor; its conductance may move this much over the grid
RB_SPREAD_LIMIT = 0.05
# MF1 is drawn 9/5 as wide as MF2 (the law's 1/a); the model holds this ratio
MF_RATIO = 9 / 5
C3_REFERENCE = 1.0  # V^-2, the cubic of the model's first two-tone run
# inner nets of the drawn core: extracted names, then the schematic's
INNER = {
    "extracted": {"g1": "xs1_g1", "f1": "xs1_f1", "d1": "d1", "f2": "xs2_f2", "d2": "xs2_d2"},
    "schematic": {"g1": "xs1.g1", "f1": "xs1.f1", "d1": "d1", "f2": "xs2.f2", "d2": "xs2.d2"},
}
def env(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this as signoff's model bench")
    return value


def ngspice(deck, where):
    """Run one committed deck in a folder; any ngspice error fails the bench."""
    source = DECKS / deck
    if not source.is_file():
        raise MeasureError(f"deck {source} is missing")
    shutil.copy(source, where / deck)
    run_deck(where, deck)


def columns(path, count):
    """wrdata text: each vector as (scale, value) or (scale, re, im) columns."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] % count:
        raise MeasureError(f"{path}: {data.shape[1]} columns for {count} vectors")
    return data


def complex_vectors(path, count):
    data = columns(path, count)
    if data.shape[1] != 3 * count:
        raise MeasureError(f"{path}: expected {3 * count} columns of complex data, got {data.shape[1]}")
    return [data[:, 3 * i + 1] + 1j * data[:, 3 * i + 2] for i in range(count)]


def real_vectors(path, count):
    data = columns(path, count)
    if data.shape[1] != 2 * count:
        raise MeasureError(f"{path}: expected {2 * count} columns, got {data.shape[1]}")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(count)]


def inner_names(netlist):
    text = netlist.read_text()
    body = re.search(r"^\.subckt\s+vga_core\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise MeasureError(f"{netlist} holds no vga_core subcircuit")
    kind = "extracted" if re.search(r"\bxs1_g1\b", body.group(1)) else "schematic"
    return kind, INNER[kind]


def settling_tau(t, vg, t_step):
    """First-order time constant from VG's 10 % to 90 % time after a step at t_step."""
    after = t >= t_step
    t, vg = t[after], vg[after]
    start, end = vg[0], vg[-1]
    if abs(end - start) < 0.1:
        raise FitError(f"tracker step at {t_step * 1e6:g} us moves VG by {end - start:.3f} V only")
    share = (vg - start) / (end - start)
    t10 = t[np.argmax(share >= 0.1)]
    t90 = t[np.argmax(share >= 0.9)]
    if not t90 > t10:
        raise FitError("tracker step: no 10 % to 90 % interval")
    if not np.all(np.abs(share[t >= t[-1] - 0.2e-6] - 1) < 0.02):
        raise FitError(f"tracker step at {t_step * 1e6:g} us: VG has not settled by the end of its window")
    return (t90 - t10) / np.log(9)


def card(params):
    lines = ["* placid_gain_va parameters fitted by benches/model.py", ".model placid_gain_card placid_gain_va ("]
    lines += [f"+ {name}={value:.9g}" for name, value in params.items()]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def run_model(folder, name, deck, params, corner_text):
    where = folder / name
    where.mkdir(exist_ok=True)
    (where / "corner.spice").write_text(corner_text)
    (where / "card.spice").write_text(card(params))
    ngspice(deck, where)
    return where


def sweep_sparams(where):
    result = {}
    for k in SWEEP:
        p1, out, vss = complex_vectors(where / f"sp_{k}.txt", 3)
        result[k] = (float(db(s21(out - vss))[0]), float(db(s11(p1))[0]))
    return result


def noise_figures(where):
    return {k: float(nf_db(read_plot(where / f"noise_{k}.raw", "Noise Spectral Density").get("inoise_spectrum"))[0])
            for k in NOISE_POINTS}


def iip3s(where):
    result = {}
    for end, (k, levels_dbm) in LEVELS.items():
        levels = []
        for level in levels_dbm:
            plot = read_plot(where / f"twotone_{k}_{level}.raw", "Transient")
            out = plot.get("rfout") - plot.get("vss")
            levels.append(two_tone(plot.scale_values, out, *TONES, float(level), t_start=SETTLE))
        result[end] = iip3_two_levels(*levels)
    return result


# the raw names of core_y.sp's nodes, in the order of modelfit.NODES
CORE_NAMES = ("rfin", "xdut.rfa", "xdut.xatt.pb", "n_g1", "n_f1", "n_d1", "n_f2", "n_d2", "rfout")
PAD_NAMES = ("rfin", "xdut.rfa", "xdut.xatt.pb")
GATES = ("xdut.n1", "xdut.n2")
SUPPLIES = ("xdut.xatt.vdde1", "xdut.xatt.vdde2")
# the level sense's output to MC1's source switch: high (untripped) in every DC and small-signal
# block, checked against this share of on-chip VDD
CEN = "xdut.cen"
CEN_HIGH = 0.9


def check_untripped(op, where):
    """The level sense has not tripped at this operating point: CEN near on-chip VDD."""
    vss = float(op.get("vss")[0].real)
    vdd = float(op.get("vdd")[0].real) - vss
    cen = float(op.get(CEN)[0].real) - vss
    if not cen >= CEN_HIGH * vdd:
        raise MeasureError(f"{where}: the level sense reads tripped (CEN {cen:.3f} V of {vdd:.3f} V); the model "
                           "does not carry the sense, so its blocks must run untripped")


def fit_core(folder, vrep, ut):
    """Elements of the core at each point of the grid; the laws and constants of the model."""
    vg, gates, nets = [], [], []
    size = len(CORE_NAMES)
    for k in range(GRID):
        op = read_plot(folder / f"core_op_{k}.raw", "Operating Point")
        check_untripped(op, f"block 2, point {k}")
        vss = float(op.get("vss")[0].real)
        vg.append(float(op.get("xdut.vg")[0].real) - vss)
        gates.append([float(op.get(name)[0].real) - vss for name in GATES])
        z = np.zeros((size, size), complex)
        for n in range(size):
            plot = read_plot(folder / f"core_z_{k}_{n + 1}.raw", "AC Analysis")
            vss = plot.get("vss")[0]
            z[:, n] = [plot.get(name)[0] - vss for name in CORE_NAMES]
        nets.append(core_network(z))
    # lowest VG (maximum gain) first
    order = np.argsort(vg, kind="stable")
    vg = np.array(vg)[order]
    gates = np.array(gates)[order]
    nets = [nets[i] for i in order]

    def series(get):
        return np.array([get(net) for net in nets])

    def mean(get, part="real"):
        values = series(get)
        return float(np.mean(values.real if part == "real" else values.imag / OMEGA))

    p2 = series(lambda n: n.branch[("f2", "d2")].real)
    stage2 = fit_feedback(vg, p2, vrep, ut)
    law = stage2.params
    p1 = series(lambda n: n.branch[("f1", "d1")].real)
    rp1 = 1.0 / p1[0]
    # the core's own MF1 : MF2 ratio, where MF2 carries more than RP2
    mf1 = p1 - 1.0 / rp1
    mf2 = p2 - 1.0 / law["rp"]
    on = mf2 > 1.0 / law["rp"]
    if not np.any(on):
        raise FitError("core network: MF2 never carries more than RP2 over the grid")
    ratio_core = float(np.median(mf1[on] / mf2[on]))

    params = {
        "beta": law["beta"], "vt": law["vt"], "nslope": law["nslope"], "theta": law["theta"], "ratio": MF_RATIO,
        "rs1": 1.0 / mean(lambda n: n.branch[("g1", "f1")]),
        "rp1": rp1,
        "rs2": 1.0 / mean(lambda n: n.branch[("d1", "f2")]),
        "rp2": law["rp"],
        "gm1": mean(lambda n: n.gm1), "gm2": mean(lambda n: n.gm2),
        "cm1": mean(lambda n: n.gm1, "imag"), "cm2": mean(lambda n: n.gm2, "imag"),
        "gd1": mean(lambda n: n.shunt["d1"]), "gd2": mean(lambda n: n.shunt["d2"]),
        "gd12": mean(lambda n: n.branch[("d1", "d2")]),
        "gg1": max(0.0, mean(lambda n: n.shunt["g1"])),
        "gf1": max(0.0, mean(lambda n: n.shunt["f1"])),
        "gf2": max(0.0, mean(lambda n: n.shunt["f2"])),
        "cin": mean(lambda n: n.branch[("rfa", "g1")], "imag"),
        "cout": mean(lambda n: n.branch[("d2", "rfout")], "imag"),
        "grfa": max(0.0, mean(lambda n: n.shunt["rfa"])),
        "crfout": max(0.0, mean(lambda n: n.shunt["rfout"], "imag")),
        "cg1": max(0.0, mean(lambda n: n.shunt["g1"], "imag")),
        "cgd1": max(0.0, mean(lambda n: n.branch[("g1", "d1")], "imag")),
        "cgd2": max(0.0, mean(lambda n: n.branch[("d1", "d2")], "imag")),
        "cx12": max(0.0, mean(lambda n: n.branch[("f1", "f2")], "imag")),
        "cx1o": max(0.0, mean(lambda n: n.branch[("f1", "d2")], "imag")),
    }
    worst_c = 0.0
    for label, get in (("cf1", lambda n: n.shunt["f1"]), ("cd1", lambda n: n.shunt["d1"]),
                       ("cf2", lambda n: n.shunt["f2"]), ("cd2", lambda n: n.shunt["d2"]),
                       ("cp1", lambda n: n.branch[("f1", "d1")]), ("cp2", lambda n: n.branch[("f2", "d2")])):
        coefficients, error = fit_capacitance(vg - vrep, series(get).imag / OMEGA)
        for power, value in enumerate(coefficients):
            params[f"{label}_{power}"] = value
        worst_c = max(worst_c, error)
    # the core's input node: its pin, its wire and the attenuator's switch ends, which move with N1, N2
    coefficients, error = fit_linear_capacitance(gates[:, 0], gates[:, 1], series(lambda n: n.shunt["rfa"]).imag / OMEGA)
    for power, value in enumerate(coefficients):
        params[f"crfa_{power}"] = value
    worst_c = max(worst_c, error)
    spread = series(lambda n: n.gm1).real
    return params, stage2.max_error_pct, ratio_core, float(100 * (spread.max() / spread.min() - 1)), worst_c


def fit_pad(folder, ut):
    """The attenuator's laws from block 3: the loads' supplies VDDE1 and VDDE2 (one law over both)
    and the two control stages over the operating points, the two switches over their gates, RB,
    and the capacitances over N1 and N2; and the composed law's S21 (the attenuator alone between
    50 ohm) against the block's at every point."""
    vctl, n1, n2, vdde1, vdde2, nets = [], [], [], [], [], []
    for k in range(PAD_GRID):
        a, b = divmod(k, 16)
        op = read_plot(folder / f"pad_op_{a}_{b}.raw", "Operating Point")
        check_untripped(op, f"block 3, point {a}_{b}")
        vss = float(op.get("vss")[0].real)
        vctl.append(float(op.get("vctl")[0].real) - vss)
        n1.append(float(op.get(GATES[0])[0].real) - vss)
        n2.append(float(op.get(GATES[1])[0].real) - vss)
        vdde1.append(float(op.get(SUPPLIES[0])[0].real) - vss)
        vdde2.append(float(op.get(SUPPLIES[1])[0].real) - vss)
        z = np.zeros((3, 3), complex)
        for n in range(3):
            plot = read_plot(folder / f"pad_z_{a}_{b}_{n + 1}.raw", "AC Analysis")
            vss = plot.get("vss")[0]
            z[:, n] = [plot.get(name)[0] - vss for name in PAD_NAMES]
        nets.append(attenuator_network(z))
    vctl, n1, n2, vdde1, vdde2 = (np.array(v) for v in (vctl, n1, n2, vdde1, vdde2))
    y = {part: np.array([net[part] for net in nets]) for part in ("series", "rfin", "switch", "pb")}

    supply = fit_switched_supply(vdde1, n1, vdde2, n2)
    stage1 = fit_degenerated_stage(vctl, vdde1, n1)
    stage2 = fit_square_stage(n1, vdde2, n2, ut)
    series = fit_series_arm(n2, y["series"].real, ut)
    switch = fit_shunt_switch(n1, y["switch"].real, ut)
    g_pb = y["pb"].real
    if not g_pb.min() > 0 or g_pb.max() / g_pb.min() - 1 > RB_SPREAD_LIMIT:
        raise FitError(f"attenuator: RB's conductance moves from {g_pb.min():.4g} to {g_pb.max():.4g} S over VCTL")
    rb = 1.0 / float(np.mean(g_pb))

    s1, s2, se, sw = stage1.params, stage2.params, series.params, switch.params
    params = {"vdde0": supply.params["vdde0"], "kmen": supply.params["kmen"],
              "n1off": s1["off"], "n1vt": s1["vt"], "n1w": s1["w"], "n1k": s1["k"], "n1a": s1["a"],
              "n1lo": s1["vlo"], "n1dl": s1["dl"], "n1p": s1["p"],
              "n2vt": s2["vt"], "n2n": s2["nslope"], "n2k": s2["k"], "n2lo": s2["vlo"], "n2dl": s2["dl"],
              "ra": se["ra"], "mas_beta": se["beta"], "mas_vt": se["vt"], "mas_n": se["nslope"],
              "mas_theta": se["theta"],
              "map_beta": sw["beta"], "map_vt": sw["vt"], "map_n": sw["nslope"], "map_theta": sw["theta"],
              "rb": rb, "grfin": max(0.0, float(np.mean(y["rfin"].real)))}
    worst_c = 0.0
    laws = {}
    for label, part in (("cra", "series"), ("cmap", "switch"), ("cpb", "pb"), ("crfin", "rfin")):
        coefficients, error = fit_linear_capacitance(n1, n2, y[part].imag / OMEGA)
        for power, value in enumerate(coefficients):
            params[f"{label}_{power}"] = value
        laws[part] = coefficients
        worst_c = max(worst_c, error)

    # the composed law, as the model solves it: N1 and VDDE1 from VCTL, N2 and VDDE2 from that N1
    n1_law, n2_law, _, _ = control_chain(list(s1.values()), list(s2.values()), list(supply.params.values()), vctl, ut)

    def cap(part):
        c0, c1, c2 = laws[part]
        return 1j * OMEGA * (c0 + c1 * n1_law + c2 * n2_law)

    law = attenuator_s21(1 / se["ra"] + channel_conductance([se[k] for k in ("beta", "vt", "nslope", "theta")], n2_law, ut)
                         + cap("series"),
                         params["grfin"] + cap("rfin"),
                         channel_conductance(list(sw.values()), n1_law, ut) + cap("switch"),
                         1 / rb + cap("pb"))
    block = attenuator_s21(y["series"], y["rfin"], y["switch"], y["pb"])
    miss = np.abs(db(law) - db(block))
    worst = int(np.argmax(miss))
    if miss[worst] > PAD_S21_LIMIT_DB:
        raise FitError(f"attenuator: the law's S21 misses the block's by {miss[worst]:.2f} dB at VCTL = "
                       f"{vctl[worst]:.4f} V (limit {PAD_S21_LIMIT_DB:g} dB)")
    # where the bypass switch turns: N2 through half its swing
    half = 0.5 * (n2.max() + n2.min())
    order = np.argsort(vctl)
    edge = float(vctl[order][np.argmax(n2[order] > half)])
    figures = {
        "pad_vdde1_fit_max_mv": 1e3 * supply.max_error_v_each[0],
        "pad_vdde2_fit_max_mv": 1e3 * supply.max_error_v_each[1],
        "pad_vdde1_sag_mv": 1e3 * float(vdde1.max() - vdde1.min()),
        "pad_vdde2_sag_mv": 1e3 * float(vdde2.max() - vdde2.min()),
        "pad_stage1_fit_max_mv": 1e3 * stage1.max_error_v,
        "pad_stage2_fit_max_mv": 1e3 * stage2.max_error_v,
        "pad_chain_n1_max_mv": 1e3 * float(np.abs(n1_law - n1).max()),
        "pad_series_fit_max_pct": series.max_error_pct,
        "pad_switch_fit_max_pct": switch.max_error_pct,
        "pad_capacitance_fit_max_ff": 1e15 * worst_c,
        "pad_law_s21_err_db": float(miss[worst]),
        "pad_law_s21_err_at_vctl_v": float(vctl[worst]),
        "pad_s21_at_vctl_0_db": float(db(block[order[0]])),
        "pad_s21_at_vctl_vdd_db": float(db(block[order[-1]])),
        "pad_bypass_edge_vctl_v": edge,
        "pad_ra_ohm": se["ra"],
        "pad_rb_ohm": rb,
        "pad_series_at_vctl_vdd_ohm": float(1 / y["series"][order[-1]].real),
        "pad_switch_at_vctl_0_ohm": float(1 / y["switch"][order[0]].real),
    }
    return params, figures


@main
def report():
    folder = run_dir()
    header = Path(env("SIGNOFF_HEADER"))
    netlist = Path(env("SIGNOFF_NETLIST"))
    vdd = float(env("SIGNOFF_VDD"))
    temp = float(env("SIGNOFF_TEMP"))
    ut = thermal_voltage(temp)
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    if header.parent != folder:
        shutil.copy(header, folder / "header.spice")
    if netlist.resolve() != (folder / "cells.spice").resolve():
        shutil.copy(netlist, folder / "cells.spice")

    kind, inner = inner_names(netlist)
    blocks = []
    for block in BLOCKS:
        path = Path("build/netlist") / f"{block}.spice"
        if not path.is_file():
            raise MeasureError(f"{path} is missing: make netlist")
        blocks.append(path.read_text())
    (folder / "blocks.spice").write_text("".join(blocks))
    print(f"blocks: vga_core from {netlist.name} ({kind}); {', '.join(BLOCKS)} from build/netlist (schematic)")

    # block 1: the tracker curve, currents and settling
    ngspice("tracker.sp", folder)
    # the model reads VCTL and VG against its VSS pin: on-chip VSS sits a few mV above the board's
    # ground (the supply current in the ground wire), which the release of the tracker would feel
    vctl, (vg, _, _, _, vss_dc) = real_vectors(folder / "tracker_dc.txt", 5)
    vctl, vg = vctl - vss_dc, vg - vss_dc
    _, (vrep_on, _, isup_on, vss_on) = real_vectors(folder / "tracker_on.txt", 4)
    vrep_on = vrep_on - vss_on
    _, (isup_off,) = real_vectors(folder / "tracker_off.txt", 1)
    figure("vss_above_ground_mv", 1e3 * float(vss_on[0]), digits=3)
    # MS holds VG at VREP at maximum gain: the model's VREP is that VG, MF's zero of Vgs
    vrep = float(vg[vctl.argmax()])
    figure("vg_less_vrep_at_max_gain_mv", 1e3 * (vrep - float(vrep_on[0])), digits=3)
    tracker = fit_tracker(vctl, vg, vrep)
    t, (vg_t, _) = real_vectors(folder / "tracker_step.txt", 2)
    window_up = t <= 2.9e-6
    tau_up = settling_tau(t[window_up], vg_t[window_up], 1.0e-6)
    tau_dn = settling_tau(t, vg_t, 3.0e-6)
    figure("tracker_fit_max_mv", 1e3 * tracker.max_error_v, digits=3)
    figure("tau_up_ns", 1e9 * tau_up, digits=3)
    figure("tau_dn_ns", 1e9 * tau_dn, digits=3)

    # block 2: the core's network in place, over VCTL
    probes = [f"vprobe_{node} n_{node} xdut.xcore.{name} 0" for node, name in inner.items()]
    (folder / "probes.spice").write_text("\n".join(probes) + "\n")
    ngspice("core_y.sp", folder)
    params, feedback_error, ratio_core, gm_spread, cap_error = fit_core(folder, vrep, ut)
    figure("feedback_fit_max_pct", feedback_error, digits=3)
    figure("mf_ratio_core", ratio_core, digits=4)
    figure("gm1_spread_pct", gm_spread, digits=3)
    figure("capacitance_fit_max_ff", 1e15 * cap_error, digits=3)

    # block 3: the attenuator's network in place, over VCTL
    ngspice("pad_y.sp", folder)
    pad_params, pad_figures = fit_pad(folder, ut)
    params.update(pad_params)
    for name, value in pad_figures.items():
        figure(name, value, digits=4)

    tr = tracker.params
    params.update({"vrep": vrep, "vrel": tr["vrel"], "wrel": tr["wrel"], "vmd": tr["vmd"], "kp": tr["kp"],
                   "kq": tr["kq"], "vk": tr["vk"], "kk": tr["kk"], "vgc": tr["vgc"], "dlc": tr["dlc"],
                   "tau_up": tau_up, "tau_dn": tau_dn,
                   "idd": float(isup_off[0] - isup_on[0]),
                   "idd_off": float(-isup_off[0]), "vdd_nom": vdd,
                   "c3max": C3_REFERENCE, "c3min": C3_REFERENCE, "gamma": 1.0})
    corner_text = f".temp {temp:g}\n.param vdd={vdd:g}\n"

    # S21 and S11 over VCTL: transistors, then the model
    ngspice("macro_sp.sp", folder)
    transistors = sweep_sparams(folder)
    model = sweep_sparams(run_model(folder, "model_sp", "model_sp.sp", params, corner_text))
    s21_err = {k: abs(model[k][0] - transistors[k][0]) for k in SWEEP}
    s11_err = {k: abs(model[k][1] - transistors[k][1]) for k in SWEEP}
    worst = max(s21_err, key=s21_err.get)
    for k in SWEEP:
        print(f"vctl {vdd * k / 16:.4f} V: S21 transistors {transistors[k][0]:8.3f} dB  model {model[k][0]:8.3f} dB"
              f"   S11 transistors {transistors[k][1]:8.3f} dB  model {model[k][1]:8.3f} dB")
    figure("s21_err_db", s21_err[worst], digits=3)
    figure("s21_err_at_vctl_v", vdd * worst / 16, digits=4)
    figure("s11_err_db", max(s11_err.values()), digits=3)
    figure("model_s21_max_db", model[16][0], digits=3)
    figure("model_s21_min_db", model[0][0], digits=3)
    figure("model_s11_worst_db", max(m[1] for m in model.values()), digits=3)

    # noise: gamma from the transistors' NF at maximum gain
    ngspice("macro_noise.sp", folder)
    nf_transistors = noise_figures(folder)
    trial = {}
    for gamma in (0.0, 1.0):
        trial[gamma] = noise_figures(run_model(folder, f"model_noise_{gamma:g}", "model_noise.sp",
                                               {**params, "gamma": gamma}, corner_text))[4]
    params["gamma"] = solve_gamma(trial[0.0], trial[1.0], nf_transistors[4])
    nf_model = noise_figures(run_model(folder, "model_noise", "model_noise.sp", params, corner_text))
    figure("gamma", params["gamma"], digits=4)
    figure("nf_err_db", max(abs(nf_model[k] - nf_transistors[k]) for k in NOISE_POINTS), digits=3)
    figure("model_nf_max_db", nf_model[4], digits=3)
    figure("model_nf_min_gain_db", nf_model[0], digits=3)

    # distortion: the cubic at each end from the transistors' IIP3
    ngspice("macro_twotone.sp", folder)
    iip3_transistors = iip3s(folder)
    reference = iip3s(run_model(folder, "model_twotone_ref", "model_twotone.sp", params, corner_text))
    vg_min = float(tracker_law(list(tr.values()), 0.0, vrep))
    g_mf1 = MF_RATIO * (feedback_law([params["rp2"], params["beta"], params["vt"], params["nslope"],
                                      params["theta"]], vg_min, vrep, ut) - 1 / params["rp2"])
    share = float(g_mf1 / (g_mf1 + 1 / params["rp1"]))
    c3max = cubic_for_iip3(C3_REFERENCE, reference["max"], iip3_transistors["max"])
    c3_at_min = cubic_for_iip3(C3_REFERENCE, reference["min"], iip3_transistors["min"])
    c3min = (c3_at_min - c3max * (1 - share)) / share
    if not c3min > 0:
        raise FitError(f"distortion: no positive cubic at minimum gain (c3min = {c3min:.4g})")
    params.update({"c3max": c3max, "c3min": c3min})
    final = iip3s(run_model(folder, "model_twotone", "model_twotone.sp", params, corner_text))
    figure("model_iip3_max_dbm", final["max"], digits=3)
    figure("model_iip3_min_dbm", final["min"], digits=3)
    figure("iip3_max_err_db", abs(final["max"] - iip3_transistors["max"]), digits=3)
    figure("iip3_min_err_db", abs(final["min"] - iip3_transistors["min"]), digits=3)

    (folder / "model_card.spice").write_text(
        f"* placid_gain_va at {env('SIGNOFF_CORNER')} ({vdd:g} V, {temp:g} C), core {kind}\n" + card(params))
    print(f"model card: {folder / 'model_card.spice'}")


if __name__ == "__main__":
    report()
