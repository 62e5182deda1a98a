"""Parameters of the Verilog-A model (model/placid_gain.va) from block simulations.

Each law here is the model's own equation, written once in numpy; the fits take a block
simulation's data and return the law's parameters. A fit that does not converge, leaves a
parameter at its bound, or leaves a residual beyond its limit raises FitError, so the bench
that calls it exits non-zero.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from placid_meas.checks import real_finite
from placid_meas.errors import MeasureError

__all__ = [
    "FitError",
    "TrackerFit",
    "FeedbackFit",
    "CoreNetwork",
    "softplus",
    "tracker_law",
    "fit_tracker",
    "feedback_law",
    "fit_feedback",
    "fit_capacitance",
    "NODES",
    "core_network",
    "channel_conductance",
    "StageFit",
    "SwitchFit",
    "degenerated_stage_law",
    "fit_degenerated_stage",
    "square_stage_law",
    "fit_square_stage",
    "fit_shunt_switch",
    "fit_series_arm",
    "fit_linear_capacitance",
    "soft_floor",
    "switched_supply_law",
    "SupplyFit",
    "fit_switched_supply",
    "control_chain",
    "attenuator_network",
    "attenuator_s21",
    "solve_gamma",
    "cubic_for_iip3",
    "thermal_voltage",
]

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# parameters closer than this share of their range to a bound count as at the bound
BOUND_SHARE = 1e-3


class FitError(MeasureError):
    """A model parameter could not be fitted from its block simulation."""


def thermal_voltage(temp_c: float) -> float:
    """kT/q at a temperature in degrees C."""
    return BOLTZMANN * (float(temp_c) + 273.15) / CHARGE


def softplus(z):
    """ln(1 + e^z) without overflow; the model's own function."""
    z = np.asarray(z, dtype=float)
    return np.where(z > 30, z + np.log1p(np.exp(-np.minimum(z, 700))), np.log1p(np.exp(np.minimum(z, 30))))


def _check_fit(name, result, lower, upper, names, may_rest_at_lower=()):
    """Convergence, and no parameter at a bound; some may rest at their lower bound (zero)."""
    if not result.success:
        raise FitError(f"{name}: the fit did not converge ({result.message})")
    for value, low, high, label in zip(result.x, lower, upper, names):
        span = high - low
        at_lower = value - low < BOUND_SHARE * span and label not in may_rest_at_lower
        if at_lower or high - value < BOUND_SHARE * span:
            raise FitError(f"{name}: parameter {label} = {value:.6g} is at its bound [{low:g}, {high:g}]")


def _data(label, x, y, minimum):
    x = real_finite(f"{label} x", x)
    y = real_finite(f"{label} y", y)
    if x.shape != y.shape or x.ndim != 1:
        raise FitError(f"{label}: x and y must be 1-D arrays of one length, got {x.shape} and {y.shape}")
    if x.size < minimum:
        raise FitError(f"{label}: {x.size} points, at least {minimum} needed")
    return x, y


# --- the tracker curve: VG against VCTL -------------------------------------------------------

TRACKER_NAMES = ("vrel", "wrel", "vmd", "kp", "kq", "vk", "kk", "vgc", "dlc")
# MK's square law is smoothed over a fixed width
TRACKER_WK = 0.02


def tracker_law(params, vctl, vrep):
    """VG for each VCTL: VREP above the release vrel, then the pair and MD (vmd, kp, kq), MK's
    square law below vk (kk), limited softly at the ceiling vgc (knee dlc)."""
    vrel, wrel, vmd, kp, kq, vk, kk, vgc, dlc = params
    vctl = np.asarray(vctl, dtype=float)
    x = wrel * softplus((vrel - vctl) / wrel)
    release = 0.5 * (1 + np.tanh((vrel - vctl) / (2 * wrel)))
    raw = vrep + vmd + kp * x + kq * np.sqrt(x + 1e-12) + kk * (TRACKER_WK * softplus((vk - vctl) / TRACKER_WK)) ** 2
    top = 0.5 * (raw + vgc - np.sqrt((vgc - raw) ** 2 + dlc**2))
    return vrep + release * (top - vrep)


@dataclass(frozen=True)
class TrackerFit:
    params: dict
    max_error_v: float
    rms_error_v: float


def fit_tracker(vctl, vg, vrep, max_error_v=0.025):
    """Fit the tracker law to a DC sweep of VCTL. vrep is VG at maximum gain."""
    vctl, vg = _data("tracker curve", vctl, vg, 20)
    vrep = float(vrep)
    order = np.argsort(vctl)
    vctl, vg = vctl[order], vg[order]
    rise = vg - vrep
    if rise.max() < 0.2:
        raise FitError(f"tracker curve: VG rises only {rise.max():.3f} V above VREP; the tracker does not release")
    # the release is the largest step of VG between neighbouring points
    step = np.argmax(np.abs(np.diff(vg)))
    vrel0 = 0.5 * (vctl[step] + vctl[step + 1])
    after = vg[step]
    top = vg.max()
    span = vctl.max() - vctl.min()
    start = [vrel0, 0.002, max(after - vrep, 0.05), 0.4, 0.02, 0.6 * vrel0, 3.0, top + 0.01, 0.1]
    lower = [vctl.min(), 1e-5, 0.0, 0.0, 0.0, vctl.min() - 0.5 * span, 0.0, top - 0.2, 1e-3]
    upper = [vctl.max(), 0.05, 1.0, 3.0, 1.0, vctl.max(), 100.0, top + 0.5, 1.0]
    start = np.clip(start, np.add(lower, 1e-6), np.subtract(upper, 1e-6))
    result = least_squares(lambda p: tracker_law(p, vctl, vrep) - vg, start, bounds=(lower, upper), max_nfev=4000)
    # the release width and the sqrt term may rest at zero in a sharp, linear tracker
    _check_fit("tracker curve", result, lower, upper, TRACKER_NAMES, may_rest_at_lower=("wrel", "kq"))
    error = tracker_law(result.x, vctl, vrep) - vg
    # away from the release step, where one point may sit on the step itself
    away = np.abs(vctl - result.x[0]) > 3 * max(result.x[1], 0.005)
    worst = float(np.abs(error[away]).max())
    if worst > max_error_v:
        raise FitError(f"tracker curve: the law misses VG by {1e3 * worst:.1f} mV (limit {1e3 * max_error_v:.0f} mV)")
    return TrackerFit(dict(zip(TRACKER_NAMES, map(float, result.x))), worst, float(np.sqrt(np.mean(error[away] ** 2))))


# --- the feedback device at Vds = 0 -------------------------------------------------------------

FEEDBACK_NAMES = ("rp", "beta", "vt", "nslope", "theta")


def channel_conductance(params, vgs, ut):
    """A MOS channel's conductance at Vds = 0 against Vgs (EKV form, mobility loss theta)."""
    beta, vt, nslope, theta = params
    nut = 2 * nslope * ut
    q = (np.asarray(vgs, dtype=float) - vt) / nut
    lq = softplus(q)
    vov = nut * lq
    return beta * nut * lq * 0.5 * (1 + np.tanh(q / 2)) / (1 + theta * vov)


def feedback_law(params, vg, vrep, ut):
    """Conductance of RP || MF against VG: 1/rp + MF's channel at Vds = 0 (EKV form)."""
    rp, beta, vt, nslope, theta = params
    return 1.0 / rp + channel_conductance((beta, vt, nslope, theta), np.asarray(vg, dtype=float) - vrep, ut)


@dataclass(frozen=True)
class FeedbackFit:
    params: dict
    max_error_pct: float


def fit_feedback(vg, g_branch, vrep, ut, max_error_pct=5.0, label="feedback conductance"):
    """Fit RP || MF's conductance (S) over a grid of VG; relative error, as the gain follows it."""
    vg, g = _data(label, vg, g_branch, 8)
    if np.any(g <= 0):
        raise FitError(f"{label}: a branch conductance is not positive")
    order = np.argsort(vg)
    vg, g = vg[order], g[order]
    if g[-1] < 10 * g[0]:
        raise FitError(f"{label}: rises only from {g[0]:.4g} to {g[-1]:.4g} S over the grid")
    rp0 = 1.0 / g[0]
    # threshold guess: where MF's share reaches the resistor's
    vt0 = float(np.interp(2 * g[0], g, vg)) - vrep
    slope = (g[-1] - g[-2]) / (vg[-1] - vg[-2])
    start = [rp0, max(slope, 1e-3), vt0, 1.3, 0.3]
    lower = [0.5 * rp0, 1e-4, vt0 - 0.4, 0.8, 0.0]
    upper = [2.0 * rp0, 100.0, vt0 + 0.4, 4.0, 5.0]
    start = np.clip(start, np.add(lower, 1e-9), np.subtract(upper, 1e-9))
    result = least_squares(
        lambda p: np.log(feedback_law(p, vg, vrep, ut)) - np.log(g), start, bounds=(lower, upper), max_nfev=4000
    )
    # no mobility loss is a fair answer
    _check_fit(label, result, lower, upper, FEEDBACK_NAMES, may_rest_at_lower=("theta",))
    error = 100 * np.abs(feedback_law(result.x, vg, vrep, ut) / g - 1)
    if error.max() > max_error_pct:
        raise FitError(f"{label}: the law misses by {error.max():.1f} % (limit {max_error_pct:g} %)")
    return FeedbackFit(dict(zip(FEEDBACK_NAMES, map(float, result.x))), float(error.max()))


def fit_capacitance(u, c, degree=2, at_zero=1e-3):
    """c = c0 + c1 u + c2 u^2, u = VG - VREP; returns ((c0, c1, c2), largest error in F).

    Where the data hold points at u = 0 (the maximum-gain end, where the tracker holds VG at
    VREP over a range of VCTL), c0 is their mean and c1, c2 come from the rest by least
    squares, so the law is exact where the gain is highest."""
    u, c = _data("capacitance", u, c, degree + 2)
    matrix = np.vander(u, degree + 1, increasing=True)
    zero = np.abs(u) < at_zero
    if zero.any() and (~zero).sum() >= degree:
        c0 = float(np.mean(c[zero]))
        rest, *_ = np.linalg.lstsq(matrix[~zero, 1:], c[~zero] - c0, rcond=None)
        coefficients = np.concatenate([[c0], rest])
    else:
        coefficients, *_ = np.linalg.lstsq(matrix, c, rcond=None)
    return tuple(map(float, coefficients)), float(np.abs(matrix @ coefficients - c).max())


# --- the core's network from its impedance matrix -----------------------------------------------

# the core's seven nodes from its input RFA to RFOUT, and the attenuator's outer ends RFIN and PB, so
# that the attenuator's arms stand as branches of their own and not in the shunt at RFA
NODES = ("rfin", "rfa", "pb", "g1", "f1", "d1", "f2", "d2", "rfout")


@dataclass(frozen=True)
class CoreNetwork:
    """Elements of the core's small-signal network at one VG, at angular frequency omega."""

    branch: dict  # admittance between two nodes, (a, b) -> complex S
    shunt: dict  # admittance from a node to ground, node -> complex S
    gm1: complex
    gm2: complex


def core_network(z_matrix):
    """Read the model's elements from the impedance matrix over NODES (in that order).

    Y = Z^-1. A passive branch between i and j is -Y[i, j]; stage k's transconductance is
    Y[d, in] - Y[in, d] (its reverse branch is the passive part); a node's shunt to ground is its
    row sum less the transconductance that the row holds.
    """
    z = np.asarray(z_matrix, dtype=complex)
    size = len(NODES)
    if z.shape != (size, size) or not np.all(np.isfinite(z)):
        raise FitError(f"core network: impedance matrix must be {size} x {size} and finite, got {z.shape}")
    try:
        y = np.linalg.inv(z)
    except np.linalg.LinAlgError as error:
        raise FitError(f"core network: impedance matrix is singular ({error})") from None
    index = {name: number for number, name in enumerate(NODES)}
    g, d1, d2 = index["g1"], index["d1"], index["d2"]
    gm1 = y[d1, g] - y[g, d1]
    gm2 = y[d2, d1] - y[d1, d2]
    branch = {}
    for a in range(size):
        for b in range(a + 1, size):
            branch[(NODES[a], NODES[b])] = -y[a, b]
    shunt = {name: y[index[name]].sum() for name in NODES}
    shunt["d1"] -= gm1
    shunt["d2"] -= gm2
    return CoreNetwork(branch, shunt, gm1, gm2)


# --- the input attenuator: its two control stages, its two switches, its capacitances ----------


def soft_floor(raw, low, knee, power=2.0):
    """raw held softly above low (an inverter's output at its low rail): a p-norm corner of width
    knee, low + (r + (|r|^p + knee^p)^(1/p)) / 2 with r = raw - low; p = 2 is a hyperbola."""
    r = np.asarray(raw, dtype=float) - low
    return low + 0.5 * (r + (np.abs(r) ** power + knee**power) ** (1.0 / power))


# RL1 hangs from VDDE1 behind MEN1, RL2 from VDDE2 behind MEN2; each switch's resistance over its
# load's (kmen) lowers that supply by its own load's current only: VDDEk = vdde0 - kmen (VDDEk - Nk).
# MEN1 and MEN2 are drawn alike, and so are RL1 and RL2: one vdde0 and one kmen serve both loads
SUPPLY_NAMES = ("vdde0", "kmen")


def switched_supply_law(params, n):
    """VDDEk for a given Nk, its own load's output: (vdde0 + kmen Nk) / (1 + kmen)."""
    vdde0, kmen = params
    return (vdde0 + kmen * np.asarray(n, dtype=float)) / (1 + kmen)


STAGE1_NAMES = ("off", "vt", "w", "k", "a", "vlo", "dl", "p")


def degenerated_stage_law(params, vctl, vdde):
    """N1 against VCTL: MC1 with source resistor RC1 (behind MCE, on while CEN is high, whose
    channel the fit lumps in RC1) into load RL1 (k = RL1 / RC1) from its supply VDDE1. Its
    overdrive x is smoothed through threshold over w; a square-law device with beta RC1 = 2 a
    drops u = x - (sqrt(1 + 4 a x) - 1) / (2 a) across RC1; N1 falls k u from VDDE1 + off (off: the
    leakage that N1 carries with MC1 off) and rests on vlo, the divider of RL1 and RC1 with MC1 in
    triode, through a corner of width dl and power p."""
    off, vt, w, k, a, vlo, dl, p = params
    x = w * softplus((np.asarray(vctl, dtype=float) - vt) / w)
    u = x - (np.sqrt(1 + 4 * a * x) - 1) / (2 * a)
    return soft_floor(np.asarray(vdde, dtype=float) + off - k * u, vlo, dl, p)


STAGE2_NAMES = ("vt", "nslope", "k", "vlo", "dl")


def square_stage_law(params, n1, vdde, ut):
    """N2 against N1: MC2, no source resistor, into load RL2 from its supply VDDE2; its current k x^2 / RL2
    with the overdrive x smoothed through threshold (EKV, slope factor nslope); N2 rests on vlo
    through a hyperbola of width dl."""
    vt, nslope, k, vlo, dl = params
    nut = 2 * nslope * ut
    x = nut * softplus((np.asarray(n1, dtype=float) - vt) / nut)
    return soft_floor(np.asarray(vdde, dtype=float) - k * x * x, vlo, dl)


def _supply_root(supply, output, low, high, steps=60):
    """VDDEk, the root of VDDEk = switched_supply_law(output(VDDEk)), by bisection: VDDEk less the
    law rises with VDDEk, since the stage's output follows its supply with a slope of 1 or less."""
    for _ in range(steps):
        middle = 0.5 * (low + high)
        above = middle > switched_supply_law(supply, output(middle))
        high, low = np.where(above, middle, high), np.where(above, low, middle)
    return 0.5 * (low + high)


def control_chain(stage1, stage2, supply, vctl, ut):
    """N1, N2, VDDE1 and VDDE2 for each VCTL, as the model solves them: VDDE1 from N1(VCTL, VDDE1)
    alone, then VDDE2 from N2(N1, VDDE2) alone, each supply carrying its own load only."""
    vctl = np.atleast_1d(np.asarray(vctl, dtype=float))
    vdde0 = supply[0]
    low, high = np.full(vctl.shape, vdde0 - 1.0), np.full(vctl.shape, vdde0 + 0.5)
    vdde1 = _supply_root(supply, lambda v: degenerated_stage_law(stage1, vctl, v), low, high)
    n1 = degenerated_stage_law(stage1, vctl, vdde1)
    vdde2 = _supply_root(supply, lambda v: square_stage_law(stage2, n1, v, ut), low, high)
    return n1, square_stage_law(stage2, n1, vdde2, ut), vdde1, vdde2


@dataclass(frozen=True)
class StageFit:
    params: dict
    max_error_v: float


def _fit_stage(label, names, law, vout, start, lower, upper, max_error_v, may_rest_at_lower=()):
    start = np.clip(start, np.add(lower, 1e-9), np.subtract(upper, 1e-9))
    result = least_squares(lambda p: law(p) - vout, start, bounds=(lower, upper), max_nfev=8000)
    _check_fit(label, result, lower, upper, names, may_rest_at_lower)
    worst = float(np.abs(law(result.x) - vout).max())
    if worst > max_error_v:
        raise FitError(f"{label}: the law misses by {1e3 * worst:.1f} mV (limit {1e3 * max_error_v:.0f} mV)")
    return StageFit(dict(zip(names, map(float, result.x))), worst)


def _stage_data(label, vin, vdde, vout):
    vin, vout = _data(label, vin, vout, 20)
    _, vdde = _data(label, vin, vdde, 20)
    order = np.argsort(vin, kind="stable")
    vin, vdde, vout = vin[order], vdde[order], vout[order]
    span = vout.max() - vout.min()
    if span < 0.5:
        raise FitError(f"{label}: the output moves {span:.3f} V only; the stage does not switch")
    if np.corrcoef(vin, vout)[0, 1] > 0:
        raise FitError(f"{label}: the output rises with the input; the stage does not invert")
    if np.any(vdde < vout.max() - 0.1):
        raise FitError(f"{label}: its supply ({vdde.min():.4g} V) lies below the output's top ({vout.max():.4g} V)")
    # the input where the output has fallen a tenth of its swing: near threshold
    fallen = vout < vout.max() - 0.1 * span
    return vin, vdde, vout, float(vin[np.argmax(fallen)])


@dataclass(frozen=True)
class SupplyFit:
    params: dict
    max_error_v: float  # the larger of the two loads' misses
    max_error_v_each: tuple  # (VDDE1's, VDDE2's)


def fit_switched_supply(vdde1, n1, vdde2, n2, max_error_v=0.005):
    """vdde0 and kmen of switched_supply_law from both loads' supplies and outputs at each point:
    one linear least squares of VDDEk = vdde0 - kmen (VDDEk - Nk) over both loads' points, each
    load's miss then checked on its own."""
    label = "attenuator supplies VDDE1, VDDE2"
    vdde1, n1 = _data(label, vdde1, n1, 8)
    vdde2, n2 = _data(label, vdde2, n2, 8)
    drops = []
    for name, vdde, n in (("RL1", vdde1, n1), ("RL2", vdde2, n2)):
        drop = vdde - n
        if np.ptp(drop) < 0.1:
            raise FitError(f"{label}: {name}'s drop moves {np.ptp(drop):.3f} V only over the grid")
        drops.append(drop)
    load = np.concatenate(drops)
    vdde = np.concatenate([vdde1, vdde2])
    (vdde0, kmen), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(load), -load]), vdde, rcond=None)
    if not kmen >= 0:
        raise FitError(f"{label}: the supplies rise with their loads' current (kmen = {kmen:.4g})")
    each = tuple(float(np.abs(switched_supply_law((vdde0, kmen), n) - v).max()) for v, n in ((vdde1, n1), (vdde2, n2)))
    for name, worst in zip(("VDDE1", "VDDE2"), each):
        if worst > max_error_v:
            raise FitError(f"{label}: the law misses {name} by {1e3 * worst:.1f} mV (limit {1e3 * max_error_v:.0f} mV)")
    return SupplyFit({"vdde0": float(vdde0), "kmen": float(kmen)}, max(each), each)


def fit_degenerated_stage(vctl, vdde, n1, max_error_v=0.02):
    """Fit the first control stage (degenerated_stage_law) to N1 over VCTL and its supply VDDE1."""
    label = "attenuator stage 1"
    vctl, vdde, n1, v10 = _stage_data(label, vctl, vdde, n1)
    bottom = n1.min()
    start = [0.0, v10 - 0.05, 0.03, 3.0, 5.0, bottom, 0.1, 2.0]
    lower = [-0.2, vctl.min() - 0.5, 1e-3, 0.1, 1e-2, bottom - 0.3, 1e-3, 1.0]
    upper = [0.2, vctl.max(), 0.3, 50.0, 100.0, bottom + 0.3, 1.5, 6.0]
    return _fit_stage(label, STAGE1_NAMES, lambda p: degenerated_stage_law(p, vctl, vdde), n1, start, lower, upper,
                      max_error_v)


def fit_square_stage(n1, vdde, n2, ut, max_error_v=0.06):
    """Fit the second control stage (square_stage_law) to N2 over N1 and its supply VDDE2. Where N1
    rests on its floor MC2 may still conduct (ff_hot), so N2 need not reach VDDE2. The gain is about 15 at
    the edge, so the limit in N2 is a few millivolts in N1."""
    label = "attenuator stage 2"
    n1, vdde, n2, v10 = _stage_data(label, n1, vdde, n2)
    bottom = n2.min()
    start = [v10 - 0.05, 1.5, 50.0, bottom, 0.1]
    lower = [n1.min() - 0.5, 0.8, 1.0, bottom - 0.3, 1e-3]
    upper = [n1.max(), 4.0, 2000.0, bottom + 0.3, 1.5]
    return _fit_stage(label, STAGE2_NAMES, lambda p: square_stage_law(p, n1, vdde, ut), n2, start, lower, upper,
                      max_error_v)


SWITCH_NAMES = ("beta", "vt", "nslope", "theta")
SERIES_NAMES = ("ra",) + SWITCH_NAMES


@dataclass(frozen=True)
class SwitchFit:
    params: dict
    max_error_pct: float


def _switch_start(label, vgs, g, base):
    """Threshold where the channel carries a twentieth of its largest conductance; beta from the
    slope over the top fifth of the gate range."""
    channel = g - base
    if channel.max() <= 0:
        raise FitError(f"{label}: the switch never conducts")
    vt0 = float(vgs[np.argmax(channel > 0.05 * channel.max())])
    top = vgs >= vgs.max() - 0.2 * (vgs.max() - vgs.min())
    spread = np.ptp(vgs[top])
    slope = np.ptp(channel[top]) / spread if spread > 0 else 0.0
    return vt0, max(slope, 1e-3)


def fit_shunt_switch(n1, g_channel, ut, floor_s=5e-3, max_error_pct=10.0):
    """Fit MAP's channel (channel_conductance) to its conductance over its gate N1. The error of a
    point is taken against g + floor_s: below a few mS the arm, with RB in series, moves the
    attenuator by hundredths of a dB, and there its absolute error is what counts."""
    label = "attenuator shunt switch"
    n1, g = _data(label, n1, g_channel, 8)
    # an off switch may read a few uS below zero (its gate node, eliminated, couples RFA to PB)
    if np.any(g <= -0.01 * floor_s):
        raise FitError(f"{label}: a conductance is not positive ({g.min():.3g} S)")
    order = np.argsort(n1, kind="stable")
    n1, g = n1[order], g[order]
    if g.max() < 20 * floor_s or g.max() < 100 * g.min():
        raise FitError(f"{label}: rises only from {g.min():.4g} to {g.max():.4g} S; the switch does not switch")
    vt0, slope = _switch_start(label, n1, g, 0.0)
    start = [slope, vt0, 1.5, 0.5]
    lower = [1e-4, vt0 - 0.5, 0.8, 0.0]
    upper = [100.0, vt0 + 0.5, 4.0, 10.0]
    start = np.clip(start, np.add(lower, 1e-9), np.subtract(upper, 1e-9))
    result = least_squares(lambda p: (channel_conductance(p, n1, ut) - g) / (g + floor_s), start,
                           bounds=(lower, upper), max_nfev=8000)
    _check_fit(label, result, lower, upper, SWITCH_NAMES, may_rest_at_lower=("theta",))
    error = 100 * np.abs((channel_conductance(result.x, n1, ut) - g) / (g + floor_s))
    if error.max() > max_error_pct:
        raise FitError(f"{label}: the law misses by {error.max():.1f} % (limit {max_error_pct:g} %)")
    return SwitchFit(dict(zip(SWITCH_NAMES, map(float, result.x))), float(error.max()))


def fit_series_arm(n2, g_series, ut, max_error_pct=5.0):
    """Fit the series arm, RA in parallel with MAS's channel (1 / ra + channel_conductance), to its
    conductance over MAS's gate N2; relative error, as the attenuator's loss follows it."""
    label = "attenuator series arm"
    n2, g = _data(label, n2, g_series, 8)
    if np.any(g <= 0):
        raise FitError(f"{label}: a conductance is not positive")
    order = np.argsort(n2, kind="stable")
    n2, g = n2[order], g[order]
    if g.max() < 3 * g.min():
        raise FitError(f"{label}: rises only from {g.min():.4g} to {g.max():.4g} S; the bypass does not switch")
    # RA from the points where MAS is off: the lowest fifth of the gate range
    off = n2 <= n2.min() + 0.2 * (n2.max() - n2.min())
    ra0 = 1.0 / float(np.median(g[off]))
    vt0, slope = _switch_start(label, n2, g, 1.0 / ra0)

    def law(p):
        return 1.0 / p[0] + channel_conductance(p[1:], n2, ut)

    start = [ra0, slope, vt0, 1.5, 0.5]
    lower = [0.5 * ra0, 1e-4, vt0 - 0.5, 0.8, 0.0]
    upper = [2.0 * ra0, 100.0, vt0 + 0.5, 4.0, 10.0]
    start = np.clip(start, np.add(lower, 1e-9), np.subtract(upper, 1e-9))
    result = least_squares(lambda p: np.log(law(p)) - np.log(g), start, bounds=(lower, upper), max_nfev=8000)
    _check_fit(label, result, lower, upper, SERIES_NAMES, may_rest_at_lower=("theta",))
    error = 100 * np.abs(law(result.x) / g - 1)
    if error.max() > max_error_pct:
        raise FitError(f"{label}: the law misses by {error.max():.1f} % (limit {max_error_pct:g} %)")
    return SwitchFit(dict(zip(SERIES_NAMES, map(float, result.x))), float(error.max()))


def fit_linear_capacitance(n1, n2, c):
    """c = c0 + c1 N1 + c2 N2, least squares; returns ((c0, c1, c2), largest error in F). The
    attenuator's capacitances move as its switches' channels form, with their gates N1 and N2."""
    n1, c = _data("attenuator capacitance", n1, c, 4)
    n2, _ = _data("attenuator capacitance", n2, c, 4)
    matrix = np.column_stack([np.ones_like(n1), n1, n2])
    if np.linalg.matrix_rank(matrix, tol=1e-6) < 3:
        raise FitError("attenuator capacitance: N1 and N2 do not move apart over the grid")
    coefficients, *_ = np.linalg.lstsq(matrix, c, rcond=None)
    return tuple(map(float, coefficients)), float(np.abs(matrix @ coefficients - c).max())


def attenuator_network(z_matrix):
    """The attenuator's elements from its impedance matrix over RFIN, RFA and PB (in that order):
    the series arm -Y[RFIN, RFA], MAP -Y[RFA, PB], the shunts at RFIN and at PB (RB) as row sums.
    The shunt at RFA also holds the core's input and is not returned."""
    z = np.asarray(z_matrix, dtype=complex)
    if z.shape != (3, 3) or not np.all(np.isfinite(z)):
        raise FitError(f"attenuator network: impedance matrix must be 3 x 3 and finite, got {z.shape}")
    try:
        y = np.linalg.inv(z)
    except np.linalg.LinAlgError as error:
        raise FitError(f"attenuator network: impedance matrix is singular ({error})") from None
    return {"series": -y[0, 1], "rfin": y[0].sum(), "switch": -y[1, 2], "pb": y[2].sum()}


def attenuator_s21(y_series, y_in, y_switch, y_pb, z0=50.0):
    """S21 between z0 ports of the attenuator: the series arm from RFIN to RFA, a shunt at RFIN, and
    the shunt arm from RFA through the switch (y_switch) to PB and RB (y_pb) to ground."""
    y_series, y_in, y_switch, y_pb = (np.asarray(v, dtype=complex) for v in (y_series, y_in, y_switch, y_pb))
    arm = y_switch * y_pb / (y_switch + y_pb)
    y11, y12, y22 = y_series + y_in, -y_series, y_series + arm
    return -2 * y12 * z0 / ((1 + y11 * z0) * (1 + y22 * z0) - y12 * y12 * z0 * z0)


# --- noise and distortion -----------------------------------------------------------------------


def solve_gamma(nf_at_zero_db, nf_at_one_db, nf_target_db, bounds=(0.2, 10.0)):
    """The drain-noise factor gamma that gives the target NF, from the model's NF at gamma = 0
    and gamma = 1: F - 1 is linear in gamma."""
    f0, f1, ft = (10 ** (float(v) / 10) for v in (nf_at_zero_db, nf_at_one_db, nf_target_db))
    slope = f1 - f0
    if not np.isfinite(slope) or slope <= 0:
        raise FitError("noise: the model's NF does not rise with gamma")
    gamma = (ft - f0) / slope
    if not bounds[0] < gamma < bounds[1]:
        raise FitError(f"noise: gamma = {gamma:.3g} lies outside ({bounds[0]:g}, {bounds[1]:g})")
    return float(gamma)


def cubic_for_iip3(c3_reference, iip3_reference_dbm, iip3_target_dbm):
    """The cubic coefficient that moves the model's IIP3 to the target: in the third-order
    regime IM3 grows with the coefficient, so IIP3 in dBm falls by 10 log10 of its ratio."""
    c3_reference = float(c3_reference)
    if not c3_reference > 0:
        raise FitError("distortion: the reference cubic coefficient must be positive")
    shift = float(iip3_reference_dbm) - float(iip3_target_dbm)
    if not np.isfinite(shift):
        raise FitError("distortion: an IIP3 is not finite")
    return c3_reference * 10 ** (shift / 10)
