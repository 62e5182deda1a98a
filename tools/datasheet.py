"""Datasheet figures and tables of placid-gain from one sign-off run folder

Reads the run's raw files through placid_meas with the bench post scripts' own formulas (the
twotone and stab post scripts are imported, so their FFT windows, tones and port voltages are
the ones the run's figures came from), each bench's printed figures (post.log), and
spec/values.csv with the limits file (and the project's own rows of the configuration) through
tools/results_table.py. Writes eight small PNGs into docs/datasheet/ and the run-dependent text of
docs/datasheet.md between its marker comments.
Everything is read before anything is written, and a missing or unreadable input stops the
script with an error: it never draws an empty plot.

    python tools/datasheet.py [RUN] --run-label "sign-off run of commit abc1234, 2026-12-23"
        [--model-twotone FILE] [--records FOLDER]

FILE is a later level sweep of the Verilog-A model, CSV with the header
end,pin_dbm,fund_dbm,im3_dbm (end is max or min); it is drawn as lines labelled "model".

The IIP3 over control (Figure 7 and its table) sets the transistors' per-level IIP3 at VCTL = k/8
of the supply at every corner, from the twotone bench's printed figures and raws, beside the
Verilog-A model's swept-gain IIP3 from its long record of each corner (--records, default
docs/records: twotone_long_CORNER.md), with the model's difference at each point.

The large-signal map (Figure 8 and its tables), the level sense's table and the wake-up (Figure 9
and its table) come from the map, sense and wake benches' raws through their post scripts'
readers and measures, each printed figure checked against them; the pad's edge in 5 mV steps
from the sp bench's edge raws; the pad's edge of the map and the sense's supply current from what
their decks printed into ngspice's log (run.log).
"""

import argparse
import csv
import importlib.util
import io
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402  (matplotlib's own dependency)

from placid_meas.bench import CONTROL_STEPS, LAW_STEPS, at_frequency, check_bias_running, op_value  # noqa: E402
from placid_meas.compression import compression_point, smallest_rise  # noqa: E402
from placid_meas.control import pad_state as control_pad_state  # noqa: E402
from placid_meas.errors import MeasureError  # noqa: E402
from placid_meas.raw import read_plot  # noqa: E402
from placid_meas.signs import CASES, worst_case, worst_of_cases  # noqa: E402
from placid_meas.sparams import db, network, s11, s21, worst_in_band  # noqa: E402
from placid_meas.twotone import iip3_two_levels, tone_powers_dbm  # noqa: E402
from placid_meas.wake import mean_dbm  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import results_table  # noqa: E402

GENERATOR = "tools/datasheet.py"
MAX_END, MIN_END = CONTROL_STEPS[0], CONTROL_STEPS[-1]

# every PNG: 700 x 450 px
FIGSIZE = (7.0, 4.5)
DPI = 100
PALETTE = 64
CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:green"}
END_COLOURS = {"max": "tab:blue", "min": "tab:orange"}
FIG2_SPAN_HZ = (0.8e9, 1.2e9)

PNG_NAMES = {
    "fig1": "fig1_sparams_vs_vctl.png",
    "fig2": "fig2_sparams_vs_frequency.png",
    "fig3": "fig3_nf_vs_gain.png",
    "fig4": "fig4_twotone.png",
    "fig5": "fig5_min_gain_compression.png",
    "fig7": "fig7_iip3_over_control.png",
    "fig8": "fig8_large_signal_map.png",
    "fig9": "fig9_wake.png",
}


class DatasheetError(Exception):
    """An input of the datasheet is missing or does not hold what the datasheet needs."""


def load_post(name):
    """A bench post script as a module, for its constants and measuring functions."""
    path = ROOT / "benches" / "post" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"post_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SP_POST = load_post("sp")
NOISE_POST = load_post("noise")
STAB_POST = load_post("stab")
TWOTONE_POST = load_post("twotone")
MAP_POST = load_post("map")
SENSE_POST = load_post("sense")
WAKE_POST = load_post("wake")


# ---------------------------------------------------------------- the run folder


class Run:
    """A sign-off run folder: spec/BENCH/CORNER/ with raw files and post.log, and spec/values.csv;
    the locked limits, and the project's own rows from the configuration that includes them."""

    def __init__(self, folder, label, limits_path, config_path):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        self.label = label
        if not self.spec.is_dir():
            raise DatasheetError(f"{self.spec} does not exist: not a sign-off run folder")
        limits = Path(limits_path)
        if not limits.is_file():
            raise DatasheetError(f"{limits} does not exist")
        self.limits = results_table.read_limits(limits)
        config = Path(config_path)
        if not config.is_file():
            raise DatasheetError(f"{config} does not exist")
        try:
            self.project_rows = tomllib.loads(config.read_text()).get("spec", [])
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{config}: {error}") from None
        self.rows = self.limits["spec"] + self.project_rows
        self.corners = [corner["name"] for corner in self.limits["corner"]]
        try:
            self.figures = results_table.read_figures(self.spec / "values.csv")
        except FileNotFoundError as error:
            raise DatasheetError(str(error)) from None

    def corner_dir(self, bench, corner):
        path = self.spec / bench / corner
        if not path.is_dir():
            raise DatasheetError(f"{path} does not exist: the run has no {bench} bench at {corner}")
        return path

    def bench_corners(self, bench):
        """The corners at which the configuration runs a bench: those of the rows it feeds."""
        corners = []
        for row in self.rows:
            if row["figure"].split(".")[0] == bench:
                corners += [c for c in row.get("corners", self.corners) if c not in corners]
        return [c for c in self.corners if c in corners] or list(self.corners)

    def netlist(self, bench):
        """What the bench simulated, in the datasheet's words."""
        kind = results_table.netlist_of(self.spec, bench)
        if kind.startswith("model vs "):
            return "Verilog-A model against the " + ("extracted core" if kind.endswith("core extracted") else "schematic")
        if kind == "core extracted":
            return "extracted core"
        if kind == "schematic":
            return "schematic"
        raise DatasheetError(f"{self.spec / bench} holds no run's cells.spice: the {bench} bench did not run")

    def log(self, bench, corner):
        """What a bench's post script printed at one corner."""
        log = self.corner_dir(bench, corner) / "post.log"
        if not log.is_file():
            raise DatasheetError(f"{log} is missing")
        return log.read_text()

    def printed(self, bench, corner):
        """The figures a bench's post script printed at one corner, name = number."""
        values = {}
        for line in self.log(bench, corner).splitlines():
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise DatasheetError(f"{self.spec / bench / corner / 'post.log'}: {line.strip()!r} is not "
                                         "a number") from None
        return values

    def printed_figure(self, bench, corner, name):
        values = self.printed(bench, corner)
        if name not in values:
            raise DatasheetError(f"{self.spec / bench / corner / 'post.log'} has no figure {name}")
        return values[name]

    def deck_printed(self, bench, corner, name):
        """A figure that the bench's deck printed into ngspice's log (run.log), name = number, once."""
        log = self.corner_dir(bench, corner) / "run.log"
        if not log.is_file():
            raise DatasheetError(f"{log} is missing")
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log.read_text(), re.MULTILINE)
        if len(found) != 1:
            raise DatasheetError(f"{log}: the deck printed {name} {len(found)} times, not once")
        try:
            return float(found[0])
        except ValueError:
            raise DatasheetError(f"{log}: {name} = {found[0]!r} is not a number") from None

    def deck_param(self, bench, corner, name):
        """A .param of the deck as the run simulated it (run.sp)."""
        deck = self.corner_dir(bench, corner) / "run.sp"
        if not deck.is_file():
            raise DatasheetError(f"{deck} is missing")
        found = re.findall(rf"^\.param\b.*?\b{re.escape(name)}\s*=\s*(-?[0-9.]+(?:e-?[0-9]+)?)\b",
                           deck.read_text(), re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise DatasheetError(f"{deck}: the deck sets .param {name} {len(found)} times, not once")
        return float(found[0])


# ---------------------------------------------------------------- readers of the raw files


def read_sp(folder):
    """S21 and S11 at 1 GHz and VCTL at each control point of the law, k/32 of the supply for k = 32
    down to 0, and S21 and S11 over the band at both ends (keyed by the ends' k/8, 8 and 0), from
    the sp bench's raws, formed as benches/post/sp.py forms them: at each point the worst of MF's
    four forced Vds cases (the lowest S21, the highest S11), and over the band the case whose
    in-band S11 is the highest, as the s11 row takes it."""
    law = {"vctl": [], "s21_db": [], "s11_db": []}
    band = {}
    for k32 in LAW_STEPS:
        s21_at, s11_at, curves, in_band = {}, {}, {}, {}
        for case in CASES:
            op_name, ac_name = SP_POST.raw_names(k32, case)
            ac = read_plot(folder / ac_name, "AC Analysis")
            freq = ac.scale_values
            port1 = ac.get("p1")
            port2 = ac.get("rfout") - ac.get("vss")
            check_bias_running(folder / op_name)
            s21_at[case] = float(db(at_frequency(freq, s21(port2), SP_POST.F0)))
            s11_at[case] = float(db(at_frequency(freq, s11(port1), SP_POST.F0)))
            curves[case] = {"freq": freq, "s21_db": db(s21(port2)), "s11_db": db(s11(port1))}
            in_band[case] = worst_in_band(freq, s11(port1), *SP_POST.BAND)
        law["vctl"].append(op_value(folder / SP_POST.raw_names(k32, CASES[0])[0], "vctl"))
        law["s21_db"].append(worst_of_cases(s21_at, "lower", f"S21 at {k32}/32"))
        law["s11_db"].append(worst_of_cases(s11_at, "higher", f"S11 at {k32}/32"))
        if k32 in (4 * MAX_END, 4 * MIN_END):
            band[k32 // 4] = curves[worst_case(in_band, "higher", f"S11 in band at {k32}/32")]
    return {key: np.array(values) for key, values in law.items()}, band


def eighths(values):
    """The k/8 points (k = 8 down to 0) of a law sampled at k/32."""
    values = np.asarray(values)
    if len(values) != len(LAW_STEPS):
        raise DatasheetError(f"a law of {len(values)} points, not the {len(LAW_STEPS)} of k/32")
    return values[::4]


def read_stab(folder, k):
    """S21 and S11 in dB against frequency at control point k, from the stab bench's forward and
    reverse raws, as benches/post/stab.py forms its two-port, in the forced Vds case of the lowest
    K at that end."""
    case = worst_case({each: STAB_POST.stability(folder, k, each)[0] for each in CASES}, "lower", f"K at {k}/8")
    two_port = STAB_POST.two_port(folder, k, case)
    return {"freq": two_port.f, "s21_db": db(two_port.s[:, 1, 0]), "s11_db": db(two_port.s[:, 0, 0])}


def read_nf(folder):
    """NF at 1 GHz at each control point, as benches/post/noise.py reads it: the highest of MF's
    four forced Vds cases."""
    values = []
    for k in CONTROL_STEPS:
        by_case = {case: NOISE_POST.read_case(folder, k, case)[0] for case in CASES}
        values.append(worst_of_cases(by_case, "higher", f"NF at {k}/8"))
    return np.array(values)


def read_twotone(folder):
    """Both ends of control: the two levels' fundamental and IM3 on the side that sets IIP3 at the
    lower level, and the IIP3, with benches/post/twotone.py's own measure and slope check; and the
    one-tone compression sweep at maximum gain."""
    ends = {}
    for end, (k, levels) in TWOTONE_POST.LEVELS.items():
        results = sorted((TWOTONE_POST.measure(folder, k, level) for level in levels),
                         key=lambda result: result.pin_dbm)
        side = results[0].worst_side
        ends[end] = {
            "k": k,
            "pin": np.array([r.pin_dbm for r in results]),
            "fund": np.array([getattr(r, f"fund_{side}_dbm") for r in results]),
            "im3": np.array([getattr(r, f"im3_{side}_dbm") for r in results]),
            "im3_hz": getattr(results[0], f"im3_{side}_hz"),
            "iip3": iip3_two_levels(*results),
        }
    levels = np.array(TWOTONE_POST.P1DB_LEVELS, dtype=float)
    gains = np.array([TWOTONE_POST.tone_gain_db(folder, level) for level in TWOTONE_POST.P1DB_LEVELS])
    compression = {"pin": levels, "pout": levels + gains}
    return ends, compression


def read_min_sweep(folder):
    """The one-tone sweep at minimum gain: the output's power at 1 GHz at each input level, as
    benches/post/twotone.py reads it (its levels, tone and record window)."""
    levels = TWOTONE_POST.P1DB_MIN_LEVELS
    start, stop = TWOTONE_POST.P1DB_MIN_WINDOW
    outputs = []
    for level in levels:
        plot = read_plot(folder / f"p1dbmin_{level}.raw", "Transient")
        out = np.real(plot.get("rfout") - plot.get("vss"))
        outputs.append(tone_powers_dbm(plot.scale_values, out, [TWOTONE_POST.F1], t_start=start, t_stop=stop)[0])
    return {"pin": np.array(levels, dtype=float), "pout": np.array(outputs)}


# the post script's digits for each figure that the large-signal block checks against the raws
PRINTED_DIGITS = {"p1db_min_small_signal_db": 3, "out_rise_min_db": 3, "p1db_min_drop_at_0dbm_db": 3,
                  "p1db_min_dbm": 2}
NOT_REACHED = {"max": "p1db_max: not reached", "min": "p1db_min: not reached"}


def p1db_max_of(run, corner):
    """The input 1 dB compression point at maximum gain as the twotone bench printed it: (dBm, reached);
    where the sweep stops before the gain falls 1 dB, its largest level, a lower bound."""
    reached = NOT_REACHED["max"] not in run.log("twotone", corner)
    return run.printed_figure("twotone", corner, "p1db_max_dbm" if reached else "p1db_max_above_dbm"), reached


def agrees(printed, value, digits):
    """A figure printed with digits decimals agrees with the value formed again from the raws."""
    return abs(printed - value) <= 0.6 * 10.0 ** -digits


def large_signal(run, corner, sweep):
    """One corner's large-signal figures: the twotone bench's printed ones, with the minimum-gain
    sweep formed again from its raws (sweep, from read_min_sweep) and checked against them, and
    where the output stops rising.

    p1db_max and p1db_min are (dBm, reached); a sweep that does not compress 1 dB gives its
    largest level, a lower bound, as the post script says in its log ("not reached")."""
    where = run.spec / "twotone" / corner / "post.log"
    printed, log = run.printed("twotone", corner), run.log("twotone", corner)

    def get(name):
        if name not in printed:
            raise DatasheetError(f"{where} has no figure {name}")
        return printed[name]

    # maximum gain: p1db_max_dbm where it compresses, p1db_max_above_dbm where it does not
    reached_max = NOT_REACHED["max"] not in log
    p1db_max = get("p1db_max_dbm" if reached_max else "p1db_max_above_dbm")

    # minimum gain: the raws again, through the post script's own measures
    gains = sweep["pout"] - sweep["pin"]
    again = compression_point(sweep["pin"], gains)
    rise = smallest_rise(sweep["pin"], sweep["pout"])
    formed = {"p1db_min_small_signal_db": again.small_signal_db, "out_rise_min_db": rise.smallest_db,
              "p1db_min_drop_at_0dbm_db": again.drop_at_largest_db,
              "p1db_min_dbm": again.p_in_dbm if again.reached else again.largest_dbm}
    for name, value in formed.items():
        if not agrees(get(name), value, PRINTED_DIGITS[name]):
            raise DatasheetError(f"{where}: {name} = {get(name):g}, but its raws give {value:.4f}: the log and "
                                 "the raws are not of one run")
    reached_min = NOT_REACHED["min"] not in log
    if reached_min != again.reached:
        raise DatasheetError(f"{where} says the minimum-gain sweep {'compresses' if reached_min else 'does not compress'}"
                             f" 1 dB, but its raws drop {again.drop_at_largest_db:.3f} dB by {again.largest_dbm:g} dBm")

    # the highest level up to which every step of the output rises
    steps = np.diff(sweep["pout"])
    falls = np.nonzero(steps <= 0)[0]
    rising_to = float(sweep["pin"][falls[0]]) if falls.size else float(sweep["pin"][-1])
    return {
        "p1db_max": (p1db_max, reached_max),
        "p1db_min": (get("p1db_min_dbm"), reached_min),
        "drop_at_largest": get("p1db_min_drop_at_0dbm_db"),
        "largest_dbm": again.largest_dbm,
        "small_signal": get("p1db_min_small_signal_db"),
        "rise": get("out_rise_min_db"),
        "rise_from": rise.from_dbm,
        "rise_to": rise.to_dbm,
        "rising_to": rising_to,
        "iip3_max": get("iip3_max_dbm"),
        "iip3_min": get("iip3_min_dbm"),
        "iip3_rise": get("iip3_rise_db"),
        "d1_shift": get("d1_dc_shift_at_0dbm_mv"),
    }


def read_model_sweep(path):
    """A level sweep of the Verilog-A model: CSV end,pin_dbm,fund_dbm,im3_dbm, end max or min."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such model sweep file")
    sweep = {}
    with path.open() as handle:
        # lines that start with '#' name the generator
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        wanted = {"end", "pin_dbm", "fund_dbm", "im3_dbm"}
        if not reader.fieldnames or not wanted <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: header must hold {', '.join(sorted(wanted))}")
        for record in reader:
            end = record["end"].strip()
            if end not in ("max", "min"):
                raise DatasheetError(f"{path}: end must be max or min, got {end!r}")
            entry = sweep.setdefault(end, {"pin": [], "fund": [], "im3": []})
            for key in ("pin", "fund", "im3"):
                entry[key].append(float(record[f"{key}_dbm"]))
    if not sweep:
        raise DatasheetError(f"{path}: no rows")
    for entry in sweep.values():
        if len(entry["pin"]) < 2:
            raise DatasheetError(f"{path}: a model sweep needs at least two levels an end")
        order = np.argsort(entry["pin"])
        for key in entry:
            entry[key] = np.array(entry[key])[order]
    return sweep


# the figures that the twotone post script prints at each k/8 point, and their digits
CONTROL_FIGURES = {"vctl": ("vctl_k{k}_v", 4), "gain": ("gain_k{k}_db", 3), "pin_high": ("pin_k{k}_high_dbm", 3),
                   "pin_low": ("pin_k{k}_low_dbm", 3), "iip3_high": ("iip3_k{k}_dbm", 2),
                   "iip3_low": ("iip3_k{k}_low_dbm", 2), "im3_slope_low": ("im3_slope_k{k}_low", 3),
                   "im3_slope_high": ("im3_slope_k{k}_high", 3), "fund_slope": ("fund_slope_k{k}", 3),
                   "pad_in": ("pad_in_k{k}", 0), "pad_out": ("pad_out_k{k}", 0)}
# the model's long record: its heading, the swept-gain table's heading and its columns
RECORD_NAME = "twotone_long_{corner}.md"
RECORD_SECTION = "## Swept-gain IIP3"
RECORD_COLUMNS = ["k", "VCTL (V)", "gain (dB)", "IIP3 (dBm)", "IM3 slope (worse side)", "note"]
RECORD_COMPLETE = "complete, every figure produced"
# a VCTL of the record against the transistors' at the same k
VCTL_TOLERANCE_V = 1e-3


def read_over_control(run, corner):
    """The transistors' per-level IIP3 at each k/8 point at one corner: the twotone bench's printed
    figures, each checked against its raws as benches/post/twotone.py forms them."""
    where = run.spec / "twotone" / corner / "post.log"
    printed = run.printed("twotone", corner)
    folder = run.corner_dir("twotone", corner)
    points = {}
    for k in CONTROL_STEPS:
        values = {}
        for key, (name, _) in CONTROL_FIGURES.items():
            name = name.format(k=k)
            if name not in printed:
                raise DatasheetError(f"{where} has no figure {name}")
            values[key] = printed[name]
        again = TWOTONE_POST.read_control_point(folder, k)
        formed = {"vctl": again.vctl, "gain": again.gain_db, "pin_high": again.levels.high.pin_dbm,
                  "pin_low": again.levels.low.pin_dbm, "iip3_high": again.levels.high.iip3_dbm,
                  "iip3_low": again.levels.low.iip3_dbm, "im3_slope_low": again.levels.im3_slope_low,
                  "im3_slope_high": again.levels.im3_slope_high, "fund_slope": again.levels.fund_slope,
                  "pad_in": 1.0 if again.pad == "in" else 0.0, "pad_out": 1.0 if again.pad == "out" else 0.0}
        for key, value in formed.items():
            name, digits = CONTROL_FIGURES[key]
            if not agrees(values[key], value, digits):
                raise DatasheetError(f"{where}: {name.format(k=k)} = {values[key]:g}, but its raws give {value:.4f}: the "
                                     "log and the raws are not of one run")
        values["pad"] = again.pad
        points[k] = values
    return points


def record_cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_model_control(path, corner, vdd):
    """The Verilog-A model's swept-gain IIP3 from its long record at one corner: the record's date,
    commit and card, and by k its VCTL, gain, IIP3 and IM3 slope. The record must be complete, of
    this corner, and hold every k/8 point once with a number in each column."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such model record (make twotone-long CORNER={corner})")
    lines = path.read_text().splitlines()
    facts = {}
    for line in lines:
        cells = record_cells(line) if line.startswith("|") else []
        if len(cells) == 2 and cells[0] in ("date", "commit", "corner", "card", "result"):
            facts.setdefault(cells[0], cells[1])
    for key in ("date", "commit", "corner", "card", "result"):
        if key not in facts:
            raise DatasheetError(f"{path}: the record's header has no {key}")
    if facts["result"] != RECORD_COMPLETE:
        raise DatasheetError(f"{path}: the record's result is {facts['result']!r}, not complete")
    if facts["corner"].split(":")[0].strip() != corner:
        raise DatasheetError(f"{path}: a record of {facts['corner']}, not of {corner}")
    if RECORD_SECTION not in lines:
        raise DatasheetError(f"{path}: no section '{RECORD_SECTION}'")
    start = lines.index(RECORD_SECTION)
    table = []
    for line in lines[start + 1:]:
        if line.startswith("## "):
            break
        if line.startswith("|"):
            table.append(record_cells(line))
    if len(table) < 2 or table[0] != RECORD_COLUMNS:
        raise DatasheetError(f"{path}: the swept-gain table's columns are not {', '.join(RECORD_COLUMNS)}")
    section = "\n".join(lines[start + 1:])
    pair = re.search(r"the pair (-?\d+(?:\.\d+)?) / (-?\d+(?:\.\d+)?) dBm", section)
    if not pair:
        raise DatasheetError(f"{path}: the swept-gain section names no pair of levels")
    rows = {}
    for cells in table[2:]:
        if len(cells) != len(RECORD_COLUMNS):
            raise DatasheetError(f"{path}: swept-gain row {' | '.join(cells)!r} has {len(cells)} cells")
        try:
            k = int(cells[0])
            vctl, gain, iip3, slope = (float(cell) for cell in cells[1:5])
        except ValueError:
            raise DatasheetError(f"{path}: swept-gain row for k = {cells[0]} holds no number where one is needed: "
                                 f"{' | '.join(cells)}") from None
        if k in rows:
            raise DatasheetError(f"{path}: k = {k} twice in the swept-gain table")
        if abs(vctl - vdd * k / 8) > VCTL_TOLERANCE_V:
            raise DatasheetError(f"{path}: k = {k} at VCTL {vctl:g} V, not {vdd * k / 8:g} V of {corner}'s supply")
        rows[k] = {"vctl": vctl, "gain": gain, "iip3": iip3, "im3_slope": slope}
    missing = [k for k in CONTROL_STEPS if k not in rows]
    if missing:
        raise DatasheetError(f"{path}: the swept-gain table lacks k = {', '.join(str(k) for k in missing)}")
    return {"path": path, "date": facts["date"], "commit": facts["commit"], "card": facts["card"], "rows": rows,
            "pair": (float(pair.group(1)), float(pair.group(2)))}


# ---------------------------------------------------------------- the pad's edge, the map, the level sense, the wake


def check_formed(where, printed, formed, digits):
    """Each formed figure against the one printed under its name; digits by name."""
    for name, value in formed.items():
        if name not in printed:
            raise DatasheetError(f"{where} has no figure {name}")
        if not agrees(printed[name], value, digits[name]):
            raise DatasheetError(f"{where}: {name} = {printed[name]:g}, but its raws give {value:.4f}: the log and "
                                 "the raws are not of one run")


# the sp bench's figures across the pad's edge, and their digits
EDGE_DIGITS = {"pad_edge_v": 4, "edge_slope_max_db_per_v": 1, "edge_slope_max_at_v": 4, "edge_step_max_db": 3,
               "edge_step_min_db": 4}


def read_edge(run, corner):
    """The pad's edge in 5 mV steps of VCTL at one corner: the sp bench's printed figures, each
    checked against its edge raws as benches/post/sp.py forms them."""
    where = run.spec / "sp" / corner / "post.log"
    edge, vctl, gain = SP_POST.read_edge(run.corner_dir("sp", corner))
    steep = SP_POST.steep_steps(vctl, gain, SP_POST.STEEP_DB_PER_V)
    formed = {"pad_edge_v": edge, "edge_slope_max_db_per_v": steep.slope, "edge_slope_max_at_v": steep.at_v,
              "edge_step_max_db": steep.step_db, "edge_step_min_db": float(np.min(np.diff(gain)))}
    count = f"edge_steps_over_{SP_POST.STEEP_DB_PER_V:g}" + ("" if steep.bounded else "_at_least")
    formed[count] = float(steep.over)
    printed = run.printed("sp", corner)
    check_formed(where, printed, formed, {**EDGE_DIGITS, count: 0})
    return {"edge": edge, "slope": steep.slope, "at": steep.at_v, "step": steep.step_db,
            "smallest_step": formed["edge_step_min_db"], "over": steep.over, "bounded": steep.bounded,
            "threshold": SP_POST.STEEP_DB_PER_V, "from_v": float(vctl[0]), "to_v": float(vctl[-1]),
            "step_v": SP_POST.EDGE_STEP_V}


# a reading of the map bench's log: VCTL (V), input (dBm), output (dBm), the pad's state
MAP_LINE = re.compile(r"^map:\s+(\d+\.\d{4})\s+(-?\d+(?:\.\d+)?)\s+(-?\d+\.\d{2})\s+(in|out);?\s", re.MULTILINE)
MAP_DIGITS = {"map_vctl_edge_v": 4, "map_out_sag_db": 3, "map_vctl_rise_min_db": 3, "map_settle_out_db": 4,
              "map_settle_vg_mv": 4, "map_settle_d1_mv": 4}
# the deck's point above the edge, and how far its mean VCTL (the input's ripple on it) may stand off
EDGE_ABOVE_V = 0.02
EDGE_ABOVE_TOLERANCE_V = 1e-3


def trip_of(readings):
    """Where the pad's state changes along one staircase: (first level with the pad in after a pad-out
    level, or None; True when the pad is in from the first level; levels where it is out again
    after being in)."""
    states = [reading.state for reading in readings]
    if states[0] == "in":
        trip, from_start = None, True
    else:
        from_start = False
        trip = next((reading.level_dbm for reading in readings if reading.state == "in"), None)
    first_in = states.index("in") if "in" in states else len(states)
    back_out = [reading.level_dbm for reading in readings[first_in:] if reading.state == "out"]
    return trip, from_start, back_out


def read_map(run, corner):
    """The large-signal map at one corner: each VCTL point's staircase from its raw file, read by
    benches/post/map.py's own reader, each reading and figure that the post script printed checked
    against it, and the pad's edge as the deck printed it."""
    where = run.spec / "map" / corner / "post.log"
    folder = run.corner_dir("map", corner)
    curves, names = {}, {}
    for point, name in MAP_POST.POINTS.items():
        vctl, readings = MAP_POST.read_point(folder / f"map_{point}.raw")
        if vctl in curves:
            raise DatasheetError(f"{folder}: two points at VCTL {vctl} V")
        if [reading.level_dbm for reading in readings] != [float(level) for level in MAP_POST.LEVELS]:
            raise DatasheetError(f"{folder / f'map_{point}.raw'}: its levels are not the bench's")
        curves[vctl], names[vctl] = readings, name
    faults = [f"VCTL {vctl:.4f} V, {fault}" for vctl in sorted(curves) for fault in MAP_POST.settle_faults(curves[vctl])]
    if faults:
        raise DatasheetError(f"{folder}: the map's readings have not settled: " + "; ".join(faults))

    # the reading lines of the log, each against the raws
    log = run.log("map", corner)
    lines = {}
    for match in MAP_LINE.finditer(log):
        key = (match.group(1), float(match.group(2)))
        if key in lines:
            raise DatasheetError(f"{where}: the reading at VCTL {key[0]} V, {key[1]:g} dBm stands twice")
        lines[key] = (float(match.group(3)), match.group(4))
    for vctl, readings in curves.items():
        for reading in readings:
            key = (f"{vctl:.4f}", reading.level_dbm)
            if key not in lines:
                raise DatasheetError(f"{where} has no reading at VCTL {key[0]} V, {key[1]:g} dBm")
            out, state = lines[key]
            if not agrees(out, reading.out_dbm, 2) or state != reading.state:
                raise DatasheetError(f"{where}: at VCTL {key[0]} V, {key[1]:g} dBm the log reads {out:.2f} dBm, pad "
                                     f"{state}, but its raws give {reading.out_dbm:.4f} dBm, pad {reading.state}: the "
                                     "log and the raws are not of one run")
    if len(lines) != sum(len(readings) for readings in curves.values()):
        raise DatasheetError(f"{where} holds {len(lines)} readings, its raws {sum(map(len, curves.values()))}")

    sag = MAP_POST.largest_sag(curves)
    rise = MAP_POST.smallest_vctl_rise(curves)
    every = [reading for readings in curves.values() for reading in readings]
    above = next(vctl for vctl, name in names.items() if name == "edge")
    formed = {"map_vctl_edge_v": above, "map_out_sag_db": sag.sag_db, "map_vctl_rise_min_db": rise.rise_db,
              "map_settle_out_db": max(abs(r.out_change_db) for r in every),
              "map_settle_vg_mv": 1e3 * max(abs(r.vg_change_v) for r in every),
              "map_settle_d1_mv": 1e3 * max(abs(r.d1_change_v) for r in every)}
    digits = dict(MAP_DIGITS)
    for vctl, name in names.items():
        at_top = curves[vctl][-1]
        formed[f"map_out_0dbm_{name}_dbm"] = at_top.out_dbm
        digits[f"map_out_0dbm_{name}_dbm"] = 3
    check_formed(where, run.printed("map", corner), formed, digits)

    edge = run.deck_printed("map", corner, "pad_edge_v")
    if abs(above - edge - EDGE_ABOVE_V) > EDGE_ABOVE_TOLERANCE_V:
        raise DatasheetError(f"{folder}: the point above the edge ran at VCTL {above:.4f} V, but the deck's edge is "
                             f"{edge:.4f} V, and the point stands {1e3 * EDGE_ABOVE_V:g} mV above it")
    points = {}
    for vctl in sorted(curves):
        readings = curves[vctl]
        trip, from_start, back_out = trip_of(readings)
        points[names[vctl]] = {"vctl": vctl, "readings": readings, "trip": trip, "in_from_start": from_start,
                               "back_out": back_out}
    return {"points": points, "sag": sag, "rise": rise, "edge": edge, "above": above,
            "settle_out": formed["map_settle_out_db"]}


# the sense bench's figures and their digits, by the ending of their names
def sense_digits(name):
    if name.endswith("_transitions") or name.endswith("transitions_max"):
        return 0
    if name.endswith("_ns"):
        return 1
    if name.endswith("_us"):
        return 3
    return 2


SENSE_BOUND = "the release stands at"


def read_sense(run, corner):
    """The level sense at one corner: trip, release, engage time, hold and two-tone transitions from
    the sense bench's raws through benches/post/sense.py's records and schedule, each checked
    against the figure it printed; and the sense's supply current as the deck printed it."""
    where = run.spec / "sense" / corner / "post.log"
    folder = run.corner_dir("sense", corner)
    post = SENSE_POST
    formed, bounds = {}, {}
    trips, hysteresis, engage = [], [], []
    for k, name in post.POINTS.items():
        stair = post.record(folder / f"sense_stair_{k}.raw")
        trip = post.find_trip(stair, post.RISE)
        if trip.level_dbm is None:
            raise DatasheetError(f"{folder / f'sense_stair_{k}.raw'}: no trip up to {post.RISE[-1].level_dbm:g} dBm")
        if not trip.pad_out_before:
            raise DatasheetError(f"{folder / f'sense_stair_{k}.raw'}: the pad was in before the trip")
        formed[f"sense_trip_{name}_dbm"] = trip.level_dbm
        formed[f"sense_engage_{name}_ns"] = 1e9 * trip.engage_s
        trips.append(trip.level_dbm)
        engage.append(1e9 * trip.engage_s)
        if k in post.WITH_RELEASE:
            release = post.find_release(stair, post.FALL)
            if release.level_dbm is None or not release.pad_in_then:
                raise DatasheetError(f"{folder / f'sense_stair_{k}.raw'}: no release with the pad in on the way down")
            formed[f"sense_release_{name}_dbm"] = release.level_dbm
            formed[f"sense_hysteresis_{name}_db"] = trip.level_dbm - release.level_dbm
            hysteresis.append(trip.level_dbm - release.level_dbm)
            bounds[name] = release.last_high_s is None
    formed["sense_trip_max_dbm"] = max(trips)
    formed["sense_trip_min_dbm"] = min(trips)
    formed["sense_hysteresis_min_db"] = min(hysteresis)
    formed["sense_engage_max_ns"] = max(engage)
    hold = post.record(folder / "sense_hold.raw")
    strong = post.find_trip(hold, post.staircase(-10.0, 1, 1.0, post.HOLD_AFTER))
    if strong.level_dbm is None:
        raise DatasheetError(f"{folder / 'sense_hold.raw'}: the sense did not fire")
    formed["sense_engage_strong_ns"] = 1e9 * strong.engage_s
    formed["sense_hold_us"] = 1e6 * post.hold_time(hold, 0.0)
    counts = {}
    for level in post.TWO_TONES:
        counts[level] = post.transitions(post.record(folder / f"sense_two_{level}.raw"))
        formed[f"sense_two_{abs(level)}dbm_transitions"] = float(counts[level])
    formed["sense_two_transitions_max"] = float(max(counts.values()))
    check_formed(where, run.printed("sense", corner), formed, {name: sense_digits(name) for name in formed})
    log = run.log("sense", corner)
    for name, bound in bounds.items():
        says = f"sense: {name}, pad in: quiet from the first level, so {SENSE_BOUND}" in log
        if says != bound:
            raise DatasheetError(f"{where} {'says' if says else 'does not say'} that the release at {name} is only a "
                                 f"bound, but its raws {'do not' if says else 'do'} make it one")
    return {"figures": formed, "release_bound": bounds, "two_tones": counts,
            "idd_ua": run.deck_printed("sense", corner, "sense_idd_ua")}


# a window of the wake bench's log: the end, the window's start (ns) and its power (dBm)
WAKE_LINE = re.compile(r"^wake (\w+):\s+(-?\d+)\s+(-?\d+\.\d{3})\s*$", re.MULTILINE)
WAKE_DIGITS = {"settled": 3, "overshoot": 3, "settle": 4, "live": 4, "vg": 4, "n1": 4, "n2": 4}


def read_wake(run, corner):
    """The wake-up at one corner, both ends of control: the output in 10 ns windows from the wake
    bench's raws through benches/post/wake.py's reader and measures, its settled nodes, and each
    window and figure that the post script printed checked against them."""
    where = run.spec / "wake" / corner / "post.log"
    folder = run.corner_dir("wake", corner)
    post = WAKE_POST
    log = run.log("wake", corner)
    windows = {}
    for match in WAKE_LINE.finditer(log):
        windows.setdefault(match.group(1), []).append((float(match.group(2)), float(match.group(3))))
    formed, digits, ends = {}, {}, {}
    for end, name in post.ENDS.items():
        record = post.read_end(folder / name)
        time = record["time"]
        t_enable = post.crossing_time(time, record["en"], 0.5 * record["supply"], rising=True)
        starts, powers = post.window_powers(time, record["out"], post.F0, post.WINDOW_S)
        record_s = float(time[-1] - time[0])
        late_from, late_to = starts[-post.LATE - post.APART], starts[-1] + post.WINDOW_S
        nodes = {}
        for node, label, tolerance in post.NODES:
            reading = post.window_settle(time, record[node], late_from, late_to, post.PERIOD)
            reading.require(f"{folder / name}: {label} at {end}", tolerance)
            nodes[node] = reading.mean
        result = post.wake(starts, powers, t_enable, post.WINDOW_S, post.LATE, post.APART, post.BAND_DB,
                           post.AGREE_DB)
        live = post.crossing_time(time, record["live"], 0.5 * record["supply"], rising=True, after=t_enable)
        printed_windows = windows.get(end, [])
        if len(printed_windows) != starts.size:
            raise DatasheetError(f"{where} holds {len(printed_windows)} windows at {end}, its raws {starts.size}")
        for (start_ns, power), start, again in zip(printed_windows, starts, powers):
            if abs(start_ns - 1e9 * start) > 0.6 or not agrees(power, again, 3):
                raise DatasheetError(f"{where}: the window from {start_ns:g} ns at {end} reads {power:.3f} dBm, but its "
                                     f"raws give {again:.4f} dBm from {1e9 * start:.1f} ns: the log and the raws are not "
                                     "of one run")
        values = {"settled": result.settled_dbm, "overshoot": result.overshoot_db, "settle": 1e6 * result.settle,
                  "live": 1e6 * (live - t_enable), "vg": nodes["xdut.vg"], "n1": nodes["xdut.n1"],
                  "n2": nodes["xdut.n2"]}
        units = {"settled": "dbm", "overshoot": "db", "settle": "us", "live": "us", "vg": "v", "n1": "v", "n2": "v"}
        for key, value in values.items():
            formed[f"wake_{key}_{end}_{units[key]}"] = value
            digits[f"wake_{key}_{end}_{units[key]}"] = WAKE_DIGITS[key]
        ends[end] = {"after_enable": starts - t_enable, "powers": powers, "settled": result.settled_dbm,
                     "overshoot": result.overshoot_db, "settle": result.settle, "live": live - t_enable,
                     "peak_after": result.peak_start - t_enable, "vg": nodes["xdut.vg"],
                     "pad": control_pad_state(nodes["xdut.n1"], nodes["xdut.n2"], record["supply"]),
                     "from_below": bool(powers.max() <= result.settled_dbm + 5e-4),
                     "enable_low": mean_dbm(powers[starts + post.WINDOW_S <= t_enable])
                     if np.any(starts + post.WINDOW_S <= t_enable) else None}
    formed["wake_overshoot_db"] = max(end["overshoot"] for end in ends.values())
    formed["wake_settle_us"] = 1e6 * max(end["settle"] for end in ends.values())
    digits.update({"wake_overshoot_db": 3, "wake_settle_us": 4})
    check_formed(where, run.printed("wake", corner), formed, digits)
    return {"ends": ends, "level_dbm": run.deck_param("wake", corner, "pin"), "record_s": record_s}


def collect(run, records):
    """Every number the figures draw, read before any file is written."""
    data = {"sp": {}, "stab": {}, "nf": {}}
    for corner in run.corners:
        data["sp"][corner] = read_sp(run.corner_dir("sp", corner))
        data["nf"][corner] = read_nf(run.corner_dir("noise", corner))
        data["stab"][corner] = {k: read_stab(run.corner_dir("stab", corner), k) for k in (MAX_END, MIN_END)}
    data["twotone"] = read_twotone(run.corner_dir("twotone", "tt"))
    data["min_sweep"] = {corner: read_min_sweep(run.corner_dir("twotone", corner))
                         for corner in run.bench_corners("twotone")}
    data["large"] = {corner: large_signal(run, corner, sweep) for corner, sweep in data["min_sweep"].items()}
    data["control"] = {corner: read_over_control(run, corner) for corner in run.bench_corners("twotone")}
    vdd = {corner["name"]: float(corner["vdd"]) for corner in run.limits["corner"]}
    data["model_control"] = {corner: read_model_control(Path(records) / RECORD_NAME.format(corner=corner), corner,
                                                        vdd[corner])
                             for corner in data["control"]}
    for corner, points in data["control"].items():
        for k, point in points.items():
            model_vctl = data["model_control"][corner]["rows"][k]["vctl"]
            if abs(point["vctl"] - model_vctl) > VCTL_TOLERANCE_V:
                raise DatasheetError(f"{corner}, k = {k}: the transistors ran at VCTL {point['vctl']:g} V, the model's "
                                     f"record at {model_vctl:g} V")
    data["edge"] = {corner: read_edge(run, corner) for corner in run.bench_corners("sp")}
    data["map"] = {corner: read_map(run, corner) for corner in run.bench_corners("map")}
    data["sense"] = {corner: read_sense(run, corner) for corner in run.bench_corners("sense")}
    data["wake"] = {corner: read_wake(run, corner) for corner in run.bench_corners("wake")}
    data["netlist"] = {bench: run.netlist(bench) for bench in ("sp", "stab", "noise", "twotone", "map", "sense", "wake")}
    data["s11_limit"] = next(row["max"] for row in run.limits["spec"] if row["name"] == "s11")
    return data


# ---------------------------------------------------------------- figures


def netlist_words(kind):
    if kind == "extracted core":
        return "extracted core (the drawn vga_core extracted, the other blocks schematic)"
    return "schematic (every block)"


def new_figure(title, label, netlist, ncols, nrows=1):
    """A figure with its title (one or two lines), the run's label and netlist under it, and a footer."""
    figure, axes = plt.subplots(nrows, ncols, figsize=FIGSIZE, dpi=DPI)
    figure.suptitle(title, fontsize=10, y=0.985, va="top")
    below = 0.9 if "\n" not in title else 0.86
    figure.text(0.5, below, f"{label}; {netlist_words(netlist)}", ha="center", fontsize=7.5)
    figure.text(0.005, 0.005, f"generated by {GENERATOR} (make datasheet)", fontsize=6, color="0.4")
    return figure, np.atleast_1d(axes).ravel()


def save(figure, path, label, top=0.86, bottom=0.12, left=0.09, hspace=0.2):
    """PNG with an adaptive palette of PALETTE colours (a third of the size of full colour, the same
    to the eye), and a Comment saying what made it from which run."""
    figure.subplots_adjust(left=left, right=0.98, top=top, bottom=bottom, wspace=0.28, hspace=hspace)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE, method=Image.Quantize.MEDIANCUT)
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", f"generated by {GENERATOR} from the {label}")
    path.parent.mkdir(parents=True, exist_ok=True)
    image.save(path, format="png", optimize=True, pnginfo=info)


def plot_sparams_vs_vctl(sp, label, netlist, path):
    """Figure 1: S21 and S11 at 1 GHz against VCTL at the law's k/32 points, one curve per corner."""
    title = "Figure 1. S21 and S11 at 1 GHz against VCTL (sp bench, worst of MF1's and MF2's four Vds cases)"
    figure, (left, right) = new_figure(title, label, netlist, 2)
    for corner, (law, _) in sp.items():
        colour = CORNER_COLOURS.get(corner)
        left.plot(law["vctl"], law["s21_db"], "o-", ms=2.5, lw=1.2, color=colour, label=corner)
        right.plot(law["vctl"], law["s11_db"], "o-", ms=2.5, lw=1.2, color=colour, label=corner)
    left.set_ylabel("S21 at 1 GHz (dB)")
    right.set_ylabel("S11 at 1 GHz (dB)")
    for axis in (left, right):
        axis.set_xlabel(f"VCTL (V), k/{LAW_STEPS[0]} of the corner's VDD")
        axis.grid(alpha=0.3)
    left.legend(fontsize=8, loc="upper left")
    save(figure, path, label)


def plot_sparams_vs_frequency(stab, sp, s11_limit, label, netlist, path, corner="tt"):
    """Figure 2: S21 and S11 over 0.8 to 1.2 GHz at both ends of control; the named corner bold,
    the others light; the sp bench's finer in-band sweep at that corner as a thin line."""
    title = "Figure 2. S21 and S11 against frequency at maximum and minimum gain (stab and sp benches)"
    figure, (left, right) = new_figure(title, label, netlist, 2)
    lo, hi = FIG2_SPAN_HZ
    ends = (("max", MAX_END, "maximum gain"), ("min", MIN_END, "minimum gain"))
    for axis, key in ((left, "s21_db"), (right, "s11_db")):
        axis.axvspan(SP_POST.BAND[0] / 1e9, SP_POST.BAND[1] / 1e9, color="0.92", zorder=0)
        for other, per_end in stab.items():
            if other == corner:
                continue
            for end, k, _ in ends:
                curve = per_end[k]
                keep = (curve["freq"] > 0.6 * lo) & (curve["freq"] < 1.4 * hi)
                axis.plot(curve["freq"][keep] / 1e9, curve[key][keep], "-", lw=0.8,
                          color=END_COLOURS[end], alpha=0.3)
        for end, k, words in ends:
            curve = stab[corner][k]
            keep = (curve["freq"] > 0.6 * lo) & (curve["freq"] < 1.4 * hi)
            axis.plot(curve["freq"][keep] / 1e9, curve[key][keep], "o-", ms=4, lw=1.5,
                      color=END_COLOURS[end], label=f"{corner}, {words}")
            fine = sp[corner][1][k]
            axis.plot(fine["freq"] / 1e9, fine[key], "-", lw=0.8, color="black")
        axis.set_xlim(lo / 1e9, hi / 1e9)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3)
    right.axhline(s11_limit, color="tab:red", ls="--", lw=1)
    right.text(lo / 1e9 + 0.01, s11_limit - 0.6, f"S11 row limit, {s11_limit:g} dB in band",
               fontsize=7, color="tab:red", va="top")
    left.set_ylabel("S21 (dB)")
    right.set_ylabel("S11 (dB)")
    left.plot([], [], "-", lw=0.8, color="0.6", label="other corners (light)")
    left.plot([], [], "-", lw=0.8, color="black", label=f"sp bench, {corner}, band")
    left.legend(fontsize=7, loc="center left")
    save(figure, path, label)


def plot_nf_vs_gain(sp, nf, label, netlist, path):
    """Figure 3: NF at 1 GHz against S21 at 1 GHz at the noise bench's k/8 control points, one curve
    per corner; S21 from the sp bench's law at the same points."""
    figure, (axis,) = new_figure("Figure 3. Noise figure against gain at 1 GHz over VCTL (noise and sp benches, worst Vds case)",
                                 label, netlist, 1)
    for corner, (law, _) in sp.items():
        colour = CORNER_COLOURS.get(corner)
        gain = eighths(law["s21_db"])
        axis.plot(gain, nf[corner], "o-", ms=3.5, lw=1.3, color=colour, label=corner)
        axis.plot(gain[0], nf[corner][0], "s", ms=6, mfc="none", color=colour)
    axis.set_xlabel("S21 at 1 GHz (dB), sp bench")
    axis.set_ylabel("NF at 1 GHz (dB), 290 K, noise bench")
    axis.plot([], [], "s", ms=6, mfc="none", color="0.3", label="maximum gain (VCTL = VDD)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, path, label)


def plot_twotone(ends, compression, label, netlist, path, corner="tt", model=None, model_name="", min_sweep=None):
    """Figure 4: output fundamental and IM3 (each tone, on the side that sets IIP3) against the input
    level of each tone at both ends of control, with lines of slope 1 and 3 through the lower
    level's points to their intercept; compression and min_sweep, the one-tone sweeps at maximum
    and minimum gain, as triangles. model, from read_model_sweep, adds that level sweep as lines
    marked "model"."""
    points = f"{netlist_words(netlist).split(' (')[0]}, two levels per end"
    title = f"Figure 4. Two tones at 1000 and 1010 MHz, {corner}: points {points}"
    if model:
        title = (f"Figure 4. Two tones at 1000 and 1010 MHz, {corner}\npoints: {points}; "
                 f"dashed lines marked model: Verilog-A model{model_name}")
    figure, axes = new_figure(title, label, netlist, 2)
    for axis, (end, words) in zip(axes, (("max", "maximum gain"), ("min", "minimum gain"))):
        end_data = ends[end]
        pin, fund, im3, iip3 = end_data["pin"], end_data["fund"], end_data["im3"], end_data["iip3"]
        oip3 = fund[0] + (iip3 - pin[0])
        x_line = np.array([-65.0, iip3])
        axis.plot(x_line, fund[0] + (x_line - pin[0]), "-", lw=1, color="tab:blue")
        axis.plot(x_line, im3[0] + 3 * (x_line - pin[0]), "-", lw=1, color="tab:red")
        axis.plot(pin, fund, "o", ms=6, color="tab:blue", label="fundamental, each tone")
        axis.plot(pin, im3, "s", ms=6, color="tab:red", label=f"IM3 at {end_data['im3_hz'] / 1e6:.0f} MHz")
        axis.plot(iip3, oip3, "x", ms=8, mew=2, color="black")
        axis.text(0.04, 0.96, f"IIP3 {iip3:.1f} dBm\nOIP3 {oip3:.1f} dBm\n(x: the intercept)",
                  transform=axis.transAxes, ha="left", va="top", fontsize=7.5)
        one_tone = compression if end == "max" else min_sweep
        if one_tone is not None:
            axis.plot(one_tone["pin"], one_tone["pout"], "^", ms=4, mfc="none", color="0.35",
                      label="one tone (compression sweep)")
        if model and end in model:
            sweep = model[end]
            axis.plot(sweep["pin"], sweep["fund"], "--", lw=1.2, color="tab:cyan", label="model, fundamental")
            axis.plot(sweep["pin"], sweep["im3"], "--", lw=1.2, color="tab:pink", label="model, IM3")
        axis.set_title(f"{words} (VCTL = {end_data['k']}/8 VDD)", fontsize=9)
        # the intercept at minimum gain lies above 0 dBm behind the input attenuator
        axis.set_xlim(-65, max(0.0, 5 * np.ceil((iip3 + 3) / 5)))
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("output into 50 ohm (dBm)")
    figure.supxlabel("input level of each tone (dBm, available from 50 ohm)", fontsize=10, y=0.03)
    # the IM3 lines run on below the frame; the lowest measured point sets the floor
    low = min(min(ends[e]["im3"]) for e in ends) - 50
    for axis in axes:
        axis.set_ylim(low, max(ends[e]["fund"].max() for e in ends) + 35)
    axes[0].legend(fontsize=7, loc="lower right")
    if model or min_sweep is not None:
        axes[1].legend(fontsize=7, loc="lower right")
    save(figure, path, label, top=0.81 if not model else 0.77, bottom=0.15, left=0.11)


def plot_min_compression(sweeps, large, label, netlist, path):
    """Figure 5: output against input of the one-tone sweep at minimum gain, one curve per corner,
    with a dotted line of slope 1 through the lowest level and each corner's 1 dB compression point
    (filled), or, where the sweep does not compress 1 dB, an open marker at its largest level: the
    lower bound."""
    title = "Figure 5. One 1 GHz tone at minimum gain (VCTL = 0): output against input (twotone bench)"
    figure, (axis,) = new_figure(title, label, netlist, 1)
    for corner, sweep in sweeps.items():
        colour = CORNER_COLOURS.get(corner)
        figures = large[corner]
        p1db, reached = figures["p1db_min"]
        pin, pout = sweep["pin"], sweep["pout"]
        axis.plot(pin, pin + figures["small_signal"], ":", lw=0.9, color=colour)
        if reached:
            words = f"P1dB {p1db:.1f} dBm"
            axis.plot(p1db, p1db + figures["small_signal"] - 1, "o", ms=7, color=colour, zorder=3)
        else:
            words = f"P1dB above {p1db:g} dBm (drop {figures['drop_at_largest']:.2f} dB there)"
            axis.plot(pin[-1], pout[-1], ">", ms=8, mfc="white", mew=1.5, color=colour, zorder=3)
        if figures["rise"] <= 0:
            words += f"; falls {-figures['rise']:.2f} dB from {figures['rise_from']:g} to {figures['rise_to']:g} dBm"
        axis.plot(pin, pout, "o-", ms=3, lw=1.3, color=colour, label=f"{corner}: {words}")
    axis.plot([], [], ":", lw=0.9, color="0.3", label="slope 1 through the lowest level")
    axis.plot([], [], "o", ms=7, color="0.3", label="1 dB compression")
    axis.plot([], [], ">", ms=8, mfc="white", mew=1.5, color="0.3", label="largest level, not compressed 1 dB")
    axis.set_xlabel("input (dBm, available from 50 ohm)")
    axis.set_ylabel("output at 1 GHz into 50 ohm (dBm)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper left")
    save(figure, path, label, left=0.1)


def plot_iip3_over_control(control, model, label, netlist, path):
    """Figure 7: gain and per-level IIP3 against VCTL at the k/8 points, one colour per corner: the
    transistors' IIP3 at the bench's higher level (filled) and 10 dB under it (open), and the
    Verilog-A model's swept-gain record (dashed)."""
    title = ("Figure 7. Gain and IIP3 against VCTL (twotone bench, per-level IIP3 at k/8 of VDD)\n"
             "dashed: Verilog-A model, long two-tone records")
    figure, (left, right) = new_figure(title, label, netlist, 2)
    for corner, points in control.items():
        colour = CORNER_COLOURS.get(corner)
        ks = sorted(points)
        vctl = [points[k]["vctl"] for k in ks]
        rows = model[corner]["rows"]
        left.plot(vctl, [points[k]["gain"] for k in ks], "o-", ms=3.5, lw=1.3, color=colour, label=corner)
        left.plot([rows[k]["vctl"] for k in ks], [rows[k]["gain"] for k in ks], "x--", ms=4, lw=1, color=colour)
        right.plot(vctl, [points[k]["iip3_high"] for k in ks], "o-", ms=3.5, lw=1.3, color=colour)
        right.plot(vctl, [points[k]["iip3_low"] for k in ks], "o:", ms=3.5, mfc="white", lw=0.9, color=colour)
        right.plot([rows[k]["vctl"] for k in ks], [rows[k]["iip3"] for k in ks], "x--", ms=4, lw=1, color=colour)
    out = TWOTONE_POST.OUT_LEVEL_DBM
    right.plot([], [], "o-", ms=3.5, color="0.3", label=f"transistors, {out:g} dBm out per tone (or the cap)")
    right.plot([], [], "o:", ms=3.5, mfc="white", color="0.3", label=f"transistors, {TWOTONE_POST.LEVEL_STEP_DB:g} dB lower")
    pairs = sorted({record["pair"] for record in model.values()})
    right.plot([], [], "x--", ms=4, color="0.3",
               label="model, " + ", ".join(f"{low:g} / {high:g}" for low, high in pairs) + " dBm per tone")
    left.set_ylabel("gain at 1 GHz (dB)")
    right.set_ylabel("IIP3 (dBm)")
    for axis in (left, right):
        axis.set_xlabel("VCTL (V), k/8 of the corner's VDD")
        axis.grid(alpha=0.3)
    left.legend(fontsize=7, loc="upper left")
    # room above the curves for the legend
    bottom, top = right.get_ylim()
    right.set_ylim(bottom, top + 0.4 * (top - bottom))
    right.legend(fontsize=6.5, loc="upper right")
    save(figure, path, label, top=0.8)


# the map's points in the order of VCTL from the top, each with its colour and words
MAP_POINT_STYLE = {"k4": ("tab:blue", "k = 4, VDD"), "k3": ("tab:green", "k = 3"), "k2": ("tab:orange", "k = 2"),
                   "edge": ("tab:red", "edge + 20 mV"), "k1": ("tab:purple", "k = 1"), "k0": ("black", "k = 0")}


def plot_map(maps, label, netlist, path):
    """Figure 8: output against input of one 1 GHz tone at each VCTL point of the map bench, one
    panel per corner; the pad-out part of each curve solid, the pad-in part dashed, the first
    level with the pad in (the trip) a star."""
    title = ("Figure 8. Large-signal map (map bench): one 1 GHz tone stepped up\n"
             "at VCTL = k/4 of VDD and 20 mV above the pad's edge, one panel per corner")
    figure, axes = new_figure(title, label, netlist, 2, nrows=(len(maps) + 1) // 2)
    for axis, (corner, corner_map) in zip(axes, maps.items()):
        for name in MAP_POINT_STYLE:
            if name not in corner_map["points"]:
                raise DatasheetError(f"the map at {corner} has no point {name}")
        for name, (colour, _) in MAP_POINT_STYLE.items():
            point = corner_map["points"][name]
            pin = np.array([reading.level_dbm for reading in point["readings"]])
            pout = np.array([reading.out_dbm for reading in point["readings"]])
            state_in = np.array([reading.state == "in" for reading in point["readings"]])
            # each step drawn in the style of the state it ends in
            for index in range(1, pin.size):
                style = "--" if state_in[index] else "-"
                axis.plot(pin[index - 1:index + 1], pout[index - 1:index + 1], style, lw=1.1, color=colour)
            axis.plot(pin[~state_in], pout[~state_in], "o", ms=3, color=colour)
            axis.plot(pin[state_in], pout[state_in], "o", ms=3, mfc="white", color=colour)
            if point["trip"] is not None:
                at = int(np.nonzero(pin == point["trip"])[0][0])
                axis.plot(pin[at], pout[at], "*", ms=9, color=colour, mec="black", mew=0.6, zorder=4)
        axis.set_title(f"{corner}: edge {corner_map['edge']:.3f} V, point above {corner_map['above']:.3f} V",
                       fontsize=8, pad=2)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    for axis in axes[len(maps):]:
        axis.set_visible(False)
    lows = [reading.out_dbm for m in maps.values() for p in m["points"].values() for reading in p["readings"]]
    for axis in axes:
        # room under the curves for the legends
        axis.set_ylim(5 * np.floor(min(lows) / 5) - 12, 5 * np.ceil(max(lows) / 5) + 2)
    handles = [axes[0].plot([], [], "-", lw=1.5, color=colour, label=words)[0]
               for colour, words in MAP_POINT_STYLE.values()]
    styles = [axes[0].plot([], [], "o-", ms=3, lw=1.1, color="0.3", label="pad out")[0],
              axes[0].plot([], [], "o--", ms=3, mfc="white", lw=1.1, color="0.3", label="pad in")[0],
              axes[0].plot([], [], "*", ms=9, color="0.6", mec="black", mew=0.6, label="first level with the pad in")[0]]
    if len(maps) > 1:
        axes[0].legend(handles=handles, fontsize=6, loc="lower right", ncol=2, handlelength=1.5, columnspacing=0.8)
        axes[1].legend(handles=styles, fontsize=6, loc="lower right")
    else:
        axes[0].legend(handles=handles + styles, fontsize=6, loc="lower right", ncol=3, handlelength=1.5,
                       columnspacing=0.8)
    figure.supxlabel("input (dBm, available from 50 ohm)", fontsize=8, y=0.01)
    figure.supylabel("output at 1 GHz into 50 ohm (dBm)", fontsize=8, x=0.01)
    save(figure, path, label, top=0.79, bottom=0.1 if len(maps) > 2 else 0.13, left=0.08, hspace=0.34)


def plot_wake(wakes, label, netlist, path):
    """Figure 9: the output's 1 GHz power in 10 ns windows against time after EN rises, at VCTL = 0
    and at VCTL = VDD, one curve per corner, with each corner's settled level dotted and its
    settling time to 1 dB a tick."""
    level = sorted({wake["level_dbm"] for wake in wakes.values()})
    title = (f"Figure 9. Wake-up (wake bench): EN rises on a steady supply with a "
             f"{', '.join(f'{value:g}' for value in level)} dBm 1 GHz tone;\n"
             f"the output in {1e9 * WAKE_POST.WINDOW_S:g} ns windows, one curve per corner")
    figure, axes = new_figure(title, label, netlist, 2)
    shown = 0.0
    for axis, (end, words) in zip(axes, (("vctl0", "VCTL = 0 (minimum gain)"), ("vctlvdd", "VCTL = VDD (maximum gain)"))):
        for corner, wake in wakes.items():
            colour = CORNER_COLOURS.get(corner)
            data = wake["ends"][end]
            after = 1e6 * data["after_enable"]
            axis.step(after, data["powers"], where="post", lw=1.1, color=colour,
                      label=f"{corner}: {data['settled']:.2f} dBm, {1e6 * data['settle']:.2f} us")
            axis.axhline(data["settled"], ls=":", lw=0.9, color=colour)
            axis.plot(1e6 * data["settle"], data["settled"], "|", ms=12, mew=1.6, color=colour)
            shown = max(shown, 1e6 * data["settle"])
        axis.axvline(0, color="0.5", lw=0.8)
        axis.set_title(words, fontsize=9)
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6.5, loc="lower right", title="settled; within 1 dB from EN after", title_fontsize=6.5)
    # the rise, and a stretch of the settled output after it; the dotted lines are the settled levels
    for axis in axes:
        axis.set_xlim(-0.05, min(1e6 * max(after), max(1.0, 2 * shown)))
    axes[0].set_ylabel(f"output at 1 GHz into 50 ohm (dBm)", fontsize=8)
    figure.supxlabel("time after EN rises through half the supply (us)", fontsize=8, y=0.03)
    save(figure, path, label, top=0.8, bottom=0.13)


# ---------------------------------------------------------------- generated text


def replace_block(text, name, body):
    """Replace what stands between <!-- NAME: generated by ... --> and <!-- end NAME -->."""
    start = f"<!-- {name}: generated by {GENERATOR} -->"
    end = f"<!-- end {name} -->"
    pattern = re.compile(re.escape(start) + r"\n.*?" + re.escape(end), re.DOTALL)
    if len(pattern.findall(text)) != 1:
        raise DatasheetError(f"the datasheet must hold one '{start}' ... '{end}' pair")
    return pattern.sub(lambda _: f"{start}\n{body.rstrip()}\n{end}", text)


def number(value, digits=4):
    """digits significant figures, trailing zeros kept from 1 up (23.00, not 23; 0.034, not 0.03400)."""
    text = f"{value:#.{digits}g}" if abs(value) >= 1 else f"{value:.{digits}g}"
    return text.rstrip(".")


def nanoamps(value_ua):
    """A current printed in uA with 6 decimals, in nA with 3: the print's own resolution, and never
    a zero where the print held less than its last digit."""
    value = 1e3 * value_ua
    return f"{value:.3f}" if abs(value) >= 0.0005 else "under 0.001"


def p1db_words(value, reached, unit=" dBm"):
    """An input 1 dB compression point, or the largest level of a sweep that did not reach it."""
    return f"{value:.2f}{unit}" if reached else f"above {value:g}{unit}"


def source_line(run, what):
    return f"*Generated by {GENERATOR} (make datasheet) from {what} of the {run.label}.*\n\n"


def conditions_block(run):
    lines = ["| corner | devices | VDD | temperature | resistors | capacitors |", "|---|---|---|---|---|---|"]
    for corner in run.limits["corner"]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                     f"{corner.get('res', 'nominal')} | {corner.get('cap', 'nominal')} |")
    vdd = [corner["vdd"] for corner in run.limits["corner"]]
    temp = [corner["temp"] for corner in run.limits["corner"]]
    return (f"*Generated by {GENERATOR} (make datasheet) from the corners of the locked limits.*\n\n"
            + "\n".join(lines)
            + f"\n\nThe locked corners span VDD {min(vdd):g} to {max(vdd):g} V and {min(temp):g} to "
            f"{max(temp):g} C.\n")


def limit_words(row):
    """A row's bound in words with its unit: at least -10 dBm, at most 1 uA."""
    judged = results_table.judge(row, {}, ())
    unit = f" {judged.unit}" if judged.unit else ""
    return judged.bound.replace("min ", "at least ").replace("max ", "at most ") + unit


# the cases a row's bench runs, where the locked row's words do not name them
ROW_CASES = {
    "startup_alive": "(1 us and 100 us ramps with EN tied to VDD, and EN raised after a 1 us ramp)",
}


def row_words(row):
    """The row's words from its limits file, with the cases that its bench runs"""
    about = row.get("about", "")
    cases = ROW_CASES.get(row.get("name", ""))
    return f"{about} {cases}" if cases else about


def results_table_lines(run, rows):
    lines = ["| row | what it measures | limit | tt | worst | at | margin at the worst | result |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        judged = results_table.judge(row, run.figures, run.corners)
        unit = f" {judged.unit}" if judged.unit else ""
        limit = limit_words(row)
        if not judged.values:
            lines.append(f"| {judged.label} | {row_words(row)} | {limit} | not measured | "
                         "not measured | - | - | not measured |")
            continue
        typical = number(judged.values["tt"]) if "tt" in judged.values else "-"
        where = judged.worst_corner + (f", worst of {row['samples']} samples" if "samples" in row else "")
        margin = f"{judged.worst_margin:+#.3g}".rstrip(".") + unit
        lines.append(f"| {judged.label} | {row_words(row)} | {limit} | {typical} | "
                     f"{number(judged.worst_value)} | {where} | {margin} | {judged.result} |")
    return "\n".join(lines)


def results_block(run):
    own = ""
    if run.project_rows:
        own = ("\n\nThe project's own rows, judged by the same sign-off beside the specification's (they are "
               "not in the locked limits):\n\n" + results_table_lines(run, run.project_rows))
    return (source_line(run, "spec/values.csv, judged against the locked limits and the project's own rows,")
            + results_table_lines(run, run.limits["spec"])
            + own
            + "\n\nThe margin is the distance from the limit at the corner with the least of it, positive "
            "inside the limit. " + netlist_sentence(run) + "\n")


def netlist_sentence(run):
    """Which netlist the simulated rows ran on; the model's row names its own comparison."""
    kinds = {}
    for row in run.rows:
        if row["name"] in run.figures:
            kinds.setdefault(run.netlist(row["figure"].split(".")[0]), []).append(row["name"])
    model = {kind: names for kind, names in kinds.items() if kind.startswith("Verilog-A model")}
    plain = sorted(kind for kind in kinds if kind not in model)
    sentence = "Every other row that was simulated ran on the " if model else "Every row that was simulated ran on the "
    sentence += " and ".join(plain) + "." if plain else ""
    for kind, names in model.items():
        sentence = f"{', '.join(names)} compares the {kind}. " + sentence
    return sentence


def worst_printed_figure(run, bench, name, pick=max):
    """A bench's printed figure at the corner that pick chooses over the run's corners: (value, corner)"""
    values = {corner: run.printed_figure(bench, corner, name) for corner in run.bench_corners(bench)}
    corner = pick(values, key=values.get)
    return values[corner], corner


def summary_block(run):
    """Key figures for the general description: the rows' worst and typical values, and printed figures."""
    judged = {row["name"]: results_table.judge(row, run.figures, run.corners) for row in run.limits["spec"]}

    def spread(name):
        values = judged[name].values
        if not values:
            raise DatasheetError(f"values.csv has no figure of the row {name}")
        low, high = min(values.values()), max(values.values())
        return low, high, values.get("tt"), judged[name].unit

    def worst_printed(bench, name, pick=max):
        return worst_printed_figure(run, bench, name, pick)

    s21_lo, s21_hi, s21_tt, unit = spread("s21_max")
    rng_lo, _, rng_tt, _ = spread("gain_range")
    _, s11_hi, _, _ = spread("s11")
    _, nf_hi, nf_tt, _ = spread("nf_max")
    iip3_max, iip3_max_corner = worst_printed("twotone", "iip3_max_dbm", min)
    iip3_min, iip3_min_corner = worst_printed("twotone", "iip3_min_dbm", min)
    p1db_max = {corner: p1db_max_of(run, corner) for corner in run.bench_corners("twotone")}
    max_reached = {corner: value for corner, (value, reached) in p1db_max.items() if reached}
    top = max(TWOTONE_POST.P1DB_LEVELS)
    if max_reached:
        low = min(max_reached, key=max_reached.get)
        max_low_words = f"{max_reached[low]:.1f} dBm at {low}"
    else:
        max_low_words = f"above {top:g} dBm, the sweep's top, at every corner"
    tt_value, tt_reached = p1db_max.get("tt", (None, False))
    max_tt_words = (f"{tt_value:.1f} dBm at tt" if tt_reached else f"above {top:g} dBm at tt (the sweep's top)") \
        if tt_value is not None else "not run at tt"
    min_reached = {corner: run.printed_figure("twotone", corner, "p1db_min_dbm")
                   for corner in run.bench_corners("twotone") if NOT_REACHED["min"] not in run.log("twotone", corner)}
    if min_reached:
        min_corner = min(min_reached, key=min_reached.get)
        min_words = f"{min_reached[min_corner]:.1f} dBm or more ({min_corner})"
    else:
        largest = max(TWOTONE_POST.P1DB_MIN_LEVELS)
        min_words = f"above {largest:g} dBm, the largest level swept, at every corner"
    power = judged["power"].values["tt"]
    off, off_corner = worst_printed("startup", "idd_off_ua")
    settle, settle_corner = worst_printed("func", "vg_settle_us")
    wake, wake_corner = worst_printed("wake", "wake_settle_us")
    trip_high, _ = worst_printed("sense", "sense_trip_max_dbm")
    trip_low, _ = worst_printed("sense", "sense_trip_min_dbm", min)
    hold_high, _ = worst_printed("sense", "sense_hold_us")
    hold_low, _ = worst_printed("sense", "sense_hold_us", min)
    bullets = [
        f"S21 at 1 GHz, maximum gain: {s21_lo:.1f} to {s21_hi:.1f} {unit} over the locked corners ({s21_tt:.1f} {unit} at tt)",
        f"gain range: {rng_lo:.1f} dB or more ({rng_tt:.1f} dB at tt)",
        f"S11 from 936 to 1064 MHz at both ends of control: {s11_hi:.1f} dB or lower",
        f"noise figure at maximum gain: {nf_tt:.2f} dB at tt, {nf_hi:.2f} dB at the worst corner",
        f"IIP3 at tt, from two tones: {run.printed_figure('twotone', 'tt', 'iip3_max_dbm'):.1f} dBm at maximum "
        f"gain, {run.printed_figure('twotone', 'tt', 'iip3_min_dbm'):.1f} dBm at minimum gain (lowest over the "
        f"corners {iip3_max:.1f} dBm at {iip3_max_corner} and {iip3_min:.1f} dBm at {iip3_min_corner})",
        f"input 1 dB compression at maximum gain: {max_tt_words}, {max_low_words}",
        f"input 1 dB compression at minimum gain: {min_words}",
        f"supply power at tt: {power:.1f} mW; with EN low, {nanoamps(off)} nA or less at either end of control "
        f"({off_corner})",
        f"start-up from EN: {settle:.2f} us with EN rising with the supply ramp"
        + (f" ({settle_corner})" if settle_corner != wake_corner else "")
        + f", {wake:.2f} us to within 1 dB with EN raised on a steady supply ({wake_corner})",
        f"level sense: above the pad's edge the input attenuator engages at {trip_low:g} to {trip_high:g} dBm in, "
        f"and stays in for {hold_low:.1f} to {hold_high:.1f} us after the input falls",
    ]
    return (source_line(run, "spec/values.csv and the benches' printed figures")
            + "".join(f"- {bullet}\n" for bullet in bullets)
            + f"\nSimulated on the {netlist_words(run.netlist('sp'))}.\n")


def corner_table(run, bench, columns):
    """A table of a bench's printed figures by corner; columns: (heading, figure name, digits)."""
    lines = ["| corner | " + " | ".join(heading for heading, _, _ in columns) + " |",
             "|---|" + "---|" * len(columns)]
    values = {}
    for corner in run.bench_corners(bench):
        printed = run.printed(bench, corner)
        row = []
        for _, name, digits in columns:
            if name not in printed:
                raise DatasheetError(f"{run.spec / bench / corner / 'post.log'} has no figure {name}")
            values.setdefault(name, {})[corner] = printed[name]
            row.append(f"{printed[name]:.{digits}f}")
        lines.append(f"| {corner} | " + " | ".join(row) + " |")
    return "\n".join(lines), values


def characteristics_block(run):
    parts = [source_line(run, "the figures that the benches printed (post.log)")]
    table = [
        ("sp", [("S21 max (dB)", "s21_max_db", 2), ("S21 min (dB)", "s21_min_db", 2),
                ("range (dB)", "gain_range_db", 2), ("S11 worst in band, both ends (dB)", "s11_worst_db", 2),
                (f"S11 worst in band, all {len(LAW_STEPS)} points (dB)", "s11_worst_all_db", 2)]),
        ("noise", [("NF, maximum gain (dB)", "nf_max_db", 2), ("NF, minimum gain (dB)", "nf_min_gain_db", 2)]),
        ("twotone", [("IIP3, maximum gain (dBm)", "iip3_max_dbm", 2), ("IIP3, minimum gain (dBm)", "iip3_min_dbm", 2)]),
        ("stab", [("K, smallest", "k_min", 2), ("supply impedance peak (ohm)", "zsupply_peak_ohm", 2),
                  ("at (MHz)", "zsupply_peak_mhz", 0)]),
        ("startup", [("supply current, enabled (mA)", "idd_on_ma", 2)]),
        ("power", [("supply power (mW)", "p_mw", 2)]),
    ]
    for bench, columns in table:
        text, _ = corner_table(run, bench, columns)
        if bench == "twotone":
            text = with_p1db_max_column(run, text)
        parts.append(f"{bench} bench, {run.netlist(bench)}:\n\n{text}\n\n")
    return "".join(parts)


def with_p1db_max_column(run, table):
    """The twotone table with the input P1dB at maximum gain added, a lower bound where the sweep
    stops before the gain falls 1 dB."""
    lines = table.splitlines()
    lines[0] += " input P1dB, maximum gain (dBm) |"
    lines[1] += "---|"
    for index, line in enumerate(lines[2:], start=2):
        corner = line.split("|")[1].strip()
        value, reached = p1db_max_of(run, corner)
        lines[index] += f" {p1db_words(value, reached, unit='')}{'' if reached else ' (lower bound)'} |"
    return "\n".join(lines)


def control_block(run):
    columns = [("S21 at VCTL = VDD (dB)", "s21_max_db", 2), ("S21 at VCTL = 0 (dB)", "s21_min_db", 2),
               ("steepest slope (dB/V)", "control_slope_db_per_v", 1), ("10 % of the range at (V)", "control_v10_v", 3),
               ("90 % at (V)", "control_v90_v", 3), ("span (V)", "control_span_v", 3)]
    text, values = corner_table(run, "sp", columns)
    _, turnover = corner_table(run, "sp", [("", "gain_turnover_db", 4)])
    rise = max(turnover["gain_turnover_db"].values())
    if rise < 1e-4:
        shape = ("The gain falls monotonically as VCTL falls at every corner: it rises by under 0.0001 dB between "
                 "neighbouring control points.")
    elif rise < 0.01:
        shape = (f"The gain falls as VCTL falls at every corner, but for rises of up to {rise:.4f} dB between "
                 "neighbouring control points.")
    else:
        shape = f"The gain turns over as VCTL falls: it rises by up to {rise:.3f} dB between neighbouring points."
    slope = values["control_slope_db_per_v"]
    span = values["control_span_v"]
    steepest = max(slope, key=slope.get)
    narrowest = min(span, key=span.get)
    return (source_line(run, "the sp bench's printed figures")
            + text
            + f"\n\nOver the {len(LAW_STEPS)} control points, k/{LAW_STEPS[0]} of VDD, the steepest slope between "
            f"neighbouring points is {slope[steepest]:.1f} dB/V at "
            f"{steepest} ({slope['tt']:.1f} dB/V at tt); the narrowest span from 10 % to 90 % of the range "
            f"is {span[narrowest]:.3f} V at {narrowest} ({span['tt']:.3f} V at tt). {shape} Simulated on the "
            f"{run.netlist('sp')}.\n")


def powerdown_block(run):
    """EN low at both ends of control, in nA, against the project's idd_off row."""
    ends = (("idd_off_vctl0_ua", "VCTL = 0"), ("idd_off_vctlvdd_ua", "VCTL = VDD"))
    lines = ["| corner | supply current, EN low, VCTL = 0 (nA) | supply current, EN low, VCTL = VDD (nA) | "
             "supply current, enabled (mA) |", "|---|---|---|---|"]
    worst = {}
    for corner in run.bench_corners("startup"):
        printed = {name: run.printed_figure("startup", corner, name)
                   for name in ("idd_off_vctl0_ua", "idd_off_vctlvdd_ua", "idd_off_ua", "idd_on_ma")}
        larger = max(ends, key=lambda end: printed[end[0]])
        if not agrees(printed["idd_off_ua"], printed[larger[0]], 6):
            raise DatasheetError(f"{run.spec / 'startup' / corner / 'post.log'}: idd_off_ua = "
                                 f"{printed['idd_off_ua']:g} is not the larger of its two ends")
        worst[corner] = (printed[larger[0]], larger[1])
        lines.append(f"| {corner} | {nanoamps(printed['idd_off_vctl0_ua'])} | {nanoamps(printed['idd_off_vctlvdd_ua'])} "
                     f"| {printed['idd_on_ma']:.2f} |")
    corner = max(worst, key=lambda name: worst[name][0])
    value, end = worst[corner]
    row = next((row for row in run.rows if row["figure"] == "startup.idd_off_ua"), None)
    if row is None:
        raise DatasheetError("no row of the limits or of the configuration judges startup.idd_off_ua")
    return (source_line(run, "the startup bench's printed figures")
            + "\n".join(lines)
            + f"\n\nWith EN low the macro draws {nanoamps(value)} nA or less at either end of control ({corner}, "
            f"{end}); the {row['name']} row asks for {limit_words(row)} at every corner, at the larger of the two "
            f"ends. Simulated on the {run.netlist('startup')}.\n")


def large_block(run, large):
    """Input compression at both ends, where the minimum-gain output stops rising, the IIP3s and
    d1's DC shift at 0 dBm, per corner; large holds large_signal's figures by corner."""
    top = max(TWOTONE_POST.P1DB_MIN_LEVELS)
    lines = ["| corner | input P1dB, maximum gain (dBm) | input P1dB, minimum gain (dBm) | gain drop at "
             f"{top:g} dBm, minimum gain (dB) | output rises up to (dBm) | smallest rise (dB) | IIP3, maximum gain "
             "(dBm) | IIP3, minimum gain (dBm) | IIP3 rise (dB) | d1 DC shift at "
             f"{top:g} dBm (mV) |", "|---|" + "---|" * 9]
    for corner, f in large.items():
        rises = "whole sweep" if f["rise"] > 0 else "falls above"
        lines.append(
            f"| {corner} | {p1db_words(*f['p1db_max'], unit='')} | "
            f"{p1db_words(*f['p1db_min'], unit='') + ('' if f['p1db_min'][1] else ' (lower bound)')} | "
            f"{f['drop_at_largest']:.2f} | {f['rising_to']:g} ({rises}) | {f['rise']:+.3f} "
            f"({f['rise_from']:g} to {f['rise_to']:g}) | {f['iip3_max']:.2f} | {f['iip3_min']:.2f} | "
            f"{f['iip3_rise']:.2f} | {f['d1_shift']:+.2f} |")
    levels_max, levels_min = TWOTONE_POST.P1DB_LEVELS, TWOTONE_POST.P1DB_MIN_LEVELS
    sentences = [
        f"One 1 GHz tone, its level the available power from 50 ohm, swept from {min(levels_max):g} to "
        f"{max(levels_max):g} dBm at maximum gain and from {min(levels_min):g} to {max(levels_min):g} dBm at "
        "minimum gain (VCTL = 0), where the input attenuator is engaged (Figure 5)."]
    bound = [corner for corner, f in large.items() if not f["p1db_min"][1]]
    reached = {corner: f["p1db_min"][0] for corner, f in large.items() if f["p1db_min"][1]}
    if bound:
        drop = max(bound, key=lambda corner: large[corner]["drop_at_largest"])
        every = "every corner" if len(bound) == len(large) else ", ".join(bound)
        sentences.append(
            f"At {every} the minimum-gain sweep does not compress 1 dB: the gain has fallen "
            f"{large[drop]['drop_at_largest']:.2f} dB or less by {top:g} dBm ({drop}), its largest level, so the "
            f"input P1dB there is above {top:g} dBm, and {top:g} dBm is only a lower bound.")
    if reached:
        low = min(reached, key=reached.get)
        sentences.append(f"Where it compresses, the lowest input P1dB at minimum gain is {reached[low]:.2f} dBm ({low}).")
    falling = {corner: f for corner, f in large.items() if f["rise"] <= 0}
    if not falling:
        low = min(large, key=lambda corner: large[corner]["rise"])
        sentences.append(
            f"The output rises at every step of the minimum-gain sweep at every corner, up to {top:g} dBm: the "
            f"smallest rise between neighbouring levels is {large[low]['rise']:+.3f} dB ({low}, from "
            f"{large[low]['rise_from']:g} to {large[low]['rise_to']:g} dBm).")
    for corner, f in falling.items():
        sentences.append(
            f"At {corner} the output falls as the input rises: by {-f['rise']:.3f} dB from {f['rise_from']:g} to "
            f"{f['rise_to']:g} dBm, and it rises only up to {f['rising_to']:g} dBm.")
    shift = max(large, key=lambda corner: abs(large[corner]["d1_shift"]))
    sentences.append(
        f"M1's rectification moves the DC of d1, which is M2's gate, by up to {large[shift]['d1_shift']:+.2f} mV at "
        f"{top:g} dBm ({shift}).")
    rows = " and ".join(f"{row['name']} ({limit_words(row)})" for row in run.rows
                        if row["figure"] in ("twotone.p1db_min_dbm", "twotone.out_rise_min_db"))
    if rows:
        sentences.append(f"The project's rows {rows} judge these figures (see *Results against the specification*).")
    sentences.append(
        "The Verilog-A model does not carry stage 2's large-signal limit: its only distortion is one cubic "
        "(stage 1's saturating transconductance, fitted to the transistors' IIP3 at each end of control), so "
        f"these figures are the transistors', simulated on the {run.netlist('twotone')}.")
    return (source_line(run, "the twotone bench's printed figures and its minimum-gain raws")
            + "\n".join(lines) + "\n\n" + " ".join(sentences) + "\n")


PAD_WORDS = {"in": "in", "out": "out", "partial": "edge"}


def control_iip3_block(run, control, model):
    """The transistors' per-level IIP3 at each k/8 point and corner beside the model's swept-gain
    record, with the model's difference from the transistors at each point."""
    post = TWOTONE_POST
    parts = [source_line(run, "the twotone bench's printed figures and raws")]
    parts.append(
        f"Two tones at 1000 and 1010 MHz at VCTL = k/8 of VDD. The higher input level puts {post.OUT_LEVEL_DBM:g} dBm "
        f"per tone at the output through the point's small-signal gain, capped at {post.CAP_OUT_DBM:g} dBm per tone "
        f"where the input attenuator is not fully in (6 dB under the level sense's -18 dBm trip) and at "
        f"{post.CAP_IN_DBM:g} dBm where it is; the lower level is {post.LEVEL_STEP_DB:g} dB under it. IIP3 is per level, "
        "Pin + (Pfund - PIM3) / 2 on the worse IM3 side; the slopes are in dB/dB between the two levels. The model's "
        "columns are from its long two-tone record at each corner (one cubic; its IIP3 from the pair of levels that "
        "the record names, its gain from the lower one), named under each table; model - transistors is the model's "
        "figure less the transistors' at the same k.\n\n")
    differences = []
    for corner, points in control.items():
        record = model[corner]
        low, high = record["pair"]
        parts.append(f"{corner}: the model's figures from {record['path'].name}, made {record['date']} on commit "
                     f"{record['commit']} with the card {record['card']}; its pair {low:g} / {high:g} dBm per "
                     "tone.\n\n")
        lines = ["| k | VCTL (V) | pad | input per tone, higher / lower (dBm) | gain (dB) | gain, model (dB) | "
                 "gain, model - transistors (dB) | IIP3 at the higher level (dBm) | IIP3 at the lower level (dBm) | "
                 "IM3 slope, 990 / 1020 MHz | fundamental slope | IIP3, model (dBm) | IIP3, model - transistors, "
                 "higher / lower level (dB) |", "|---|" + "---|" * 12]
        for k in sorted(points, reverse=True):
            point, row = points[k], record["rows"][k]
            high, low = row["iip3"] - point["iip3_high"], row["iip3"] - point["iip3_low"]
            differences.append((abs(high), high, corner, k))
            lines.append(
                f"| {k} | {point['vctl']:.3f} | {PAD_WORDS[point['pad']]} | {point['pin_high']:.2f} / {point['pin_low']:.2f} "
                f"| {point['gain']:.2f} | {row['gain']:.2f} | {row['gain'] - point['gain']:+.2f} | "
                f"{point['iip3_high']:.2f} | {point['iip3_low']:.2f} | {point['im3_slope_low']:.2f} / "
                f"{point['im3_slope_high']:.2f} | {point['fund_slope']:.3f} | {row['iip3']:.2f} | {high:+.2f} / {low:+.2f} |")
        parts.append("\n".join(lines) + "\n\n")
    worst = max(differences)
    lowest = min(((point["iip3_high"], corner, k) for corner, points in control.items() for k, point in points.items()))
    slopes = [slope for points in control.values() for point in points.values()
              for slope in (point["im3_slope_low"], point["im3_slope_high"])]
    parts.append(
        f"The transistors' lowest IIP3 at the higher level is {lowest[0]:.2f} dBm ({lowest[1]}, k = {lowest[2]}); the "
        f"IM3 slopes run from {min(slopes):.2f} to {max(slopes):.2f} dB/dB over the points. The model's IIP3 differs "
        f"from the transistors' at the higher level by up to {worst[1]:+.2f} dB ({worst[2]}, k = {worst[3]}). The "
        f"transistors were simulated on the {run.netlist('twotone')}.\n")
    return "".join(parts)


def row_of(run, figure):
    """The row of the limits or of the configuration that judges a bench's figure."""
    row = next((row for row in run.rows if row["figure"] == figure), None)
    if row is None:
        raise DatasheetError(f"no row of the limits or of the configuration judges {figure}")
    return row


def rows_words(run, figures):
    """'a (at most 1 dB), b (at least 5 dB) and c (at least 0 dB)' for the rows that judge the figures."""
    words = [f"{row['name']} ({limit_words(row)})" for row in (row_of(run, figure) for figure in figures)]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def edge_block(run, edges):
    """The pad's edge in 5 mV steps at every corner, from the sp bench."""
    first = next(iter(edges.values()))
    threshold = first["threshold"]
    lines = ["| corner | pad's edge, N2 at half its swing (V) | steepest slope (dB/V) | at VCTL (V) | that step (dB) | "
             f"steps steeper than {threshold:g} dB/V | smallest step (dB) |", "|---|" + "---|" * 6]
    for corner, edge in edges.items():
        count = f"{edge['over']}" if edge["bounded"] else f"{edge['over']} or more"
        lines.append(f"| {corner} | {edge['edge']:.4f} | {edge['slope']:.1f} | {edge['at']:.4f} | {edge['step']:.3f} | "
                     f"{count} | {edge['smallest_step']:+.4f} |")
    steepest = max(edges, key=lambda corner: edges[corner]["slope"])
    gentlest = min(edges, key=lambda corner: edges[corner]["slope"])
    sentences = [
        f"S21 at 1 GHz, unforced, at VCTL steps of {1e3 * first['step_v']:g} mV across the edge, from "
        f"{1e3 * SP_POST.EDGE_SPAN_V[0]:g} mV below it to {1e3 * SP_POST.EDGE_SPAN_V[1]:g} mV above; the edge is where "
        "N2, the bypass switch's gate, crosses half its swing in the bench's DC sweep of VCTL. A slope is a step's "
        "change of S21 over its change of VCTL.",
        f"The steepest slope is {edges[steepest]['slope']:.1f} dB/V ({steepest}, at {edges[steepest]['at']:.4f} V, "
        f"{edges[steepest]['step']:.3f} dB in one step)"
        + (f", and {edges[gentlest]['slope']:.1f} dB/V at the least steep corner ({gentlest})."
           if edges[gentlest]["slope"] < edges[steepest]["slope"] else ".")]
    falling = {corner: edge for corner, edge in edges.items() if edge["smallest_step"] <= 0}
    if falling:
        sentences.append("S21 falls as VCTL rises across the edge at " + ", ".join(
            f"{corner} (by {-edge['smallest_step']:.4f} dB in one step)" for corner, edge in falling.items()) + ".")
    else:
        sentences.append("S21 rises at every step across the edge at every corner.")
    sentences.append(f"Simulated on the {run.netlist('sp')}.")
    return (source_line(run, "the sp bench's printed figures and its raws across the pad's edge")
            + "\n".join(lines) + "\n\n" + " ".join(sentences) + "\n")


def sense_block(run, senses):
    """The level sense at every corner: trips, releases, hysteresis, engage time, hold, two tones and
    its supply current."""
    post = SENSE_POST
    two = " / ".join(f"{level:g}" for level in post.TWO_TONES)
    lines = ["| corner | trip at VCTL = VDD (dBm) | trip at VDD / 2 (dBm) | trip 20 mV above the edge (dBm) | release at "
             "VDD (dBm) | release above the edge (dBm) | hysteresis, the smaller (dB) | engage, the slowest (ns) | "
             f"engage at -10 dBm (ns) | hold (us) | pad transitions, two tones at {two} dBm each | supply current (uA) |",
             "|---|" + "---|" * 11]
    for corner, sense in senses.items():
        f = sense["figures"]

        def release(name):
            return f"{f[f'sense_release_{name}_dbm']:.1f}" + (" or above" if sense["release_bound"][name] else "")

        counts = " / ".join(str(sense["two_tones"][level]) for level in post.TWO_TONES)
        lines.append(
            f"| {corner} | {f['sense_trip_vdd_dbm']:.1f} | {f['sense_trip_mid_dbm']:.1f} | {f['sense_trip_edge_dbm']:.1f} | "
            f"{release('vdd')} | {release('edge')} | {f['sense_hysteresis_min_db']:.1f} | {f['sense_engage_max_ns']:.1f} | "
            f"{f['sense_engage_strong_ns']:.1f} | {f['sense_hold_us']:.3f} | {counts} | {sense['idd_ua']:.1f} |")
    rise, fall = post.RISE, post.FALL
    sentences = [
        f"One 1 GHz tone, its level the available power from 50 ohm, steps up from {rise[0].level_dbm:g} to "
        f"{rise[-1].level_dbm:g} dBm in {rise[1].level_dbm - rise[0].level_dbm:g} dB steps of "
        f"{1e9 * (rise[0].stop - rise[0].start):g} ns with the pad out, at VCTL = VDD, VDD / 2 and 20 mV above the pad's "
        f"edge, and (at VDD and above the edge) down from {fall[0].level_dbm:g} to {fall[-1].level_dbm:g} dBm in "
        f"{abs(fall[1].level_dbm - fall[0].level_dbm):g} dB steps of {1e9 * (fall[0].stop - fall[0].start):g} ns with "
        "the pad in. The trip is the level in whose step the comparator first fires, the release the first level from "
        "which it stays quiet, and the engage time runs from the start of the tripping level to the pad in. The hold "
        f"runs from the comparator's last firing in {1e9 * post.HOLD_AFTER:g} ns of -10 dBm to the pad's release. "
        "Two tones 10 MHz apart, 1 us each at VCTL = VDD, count the pad's transitions. The supply current is the "
        "sense's own with the pad released, from the deck's operating point at VCTL = VDD."]
    trips = [sense["figures"][f"sense_trip_{name}_dbm"] for sense in senses.values() for name in post.POINTS.values()]
    releases = [sense["figures"][f"sense_release_{post.POINTS[k]}_dbm"] for sense in senses.values()
                for k in post.WITH_RELEASE]
    least = min(senses, key=lambda corner: senses[corner]["figures"]["sense_hysteresis_min_db"])
    slow = max(senses, key=lambda corner: senses[corner]["figures"]["sense_engage_max_ns"])
    holds = {corner: sense["figures"]["sense_hold_us"] for corner, sense in senses.items()}
    idd = {corner: sense["idd_ua"] for corner, sense in senses.items()}
    sentences.append(
        f"Over the corners and the three points the sense trips at {min(trips):g} to {max(trips):g} dBm and releases at "
        f"{min(releases):g} to {max(releases):g} dBm; the hysteresis is "
        f"{senses[least]['figures']['sense_hysteresis_min_db']:g} dB or more ({least}); the pad is in "
        f"{senses[slow]['figures']['sense_engage_max_ns']:.1f} ns or less after the tripping level begins ({slow}); once "
        f"the input falls away the pad stays in for {min(holds.values()):.2f} to {max(holds.values()):.2f} us "
        f"({min(holds, key=holds.get)} to {max(holds, key=holds.get)}). The sense draws {min(idd.values()):.0f} to "
        f"{max(idd.values()):.0f} uA ({min(idd, key=idd.get)} to {max(idd, key=idd.get)}).")
    bound = [f"{corner} ({', '.join(name for name, b in sense['release_bound'].items() if b)})"
             for corner, sense in senses.items() if any(sense["release_bound"].values())]
    if bound:
        sentences.append("At " + ", ".join(bound) + " the comparator was quiet from the first falling level, so the "
                         "release stands there or above and the hysteresis is an upper bound.")
    figures = ("sense.sense_trip_max_dbm", "sense.sense_trip_min_dbm", "sense.sense_hysteresis_min_db",
               "sense.sense_engage_max_ns", "sense.sense_two_transitions_max")
    sentences.append(f"The rows {rows_words(run, figures)} judge these figures (see *Results against the "
                     f"specification*). The Verilog-A model does not carry the level sense, so these figures are the "
                     f"transistors', simulated on the {run.netlist('sense')}.")
    return (source_line(run, "the sense bench's printed figures and raws, and the sense's current as its deck printed it,")
            + "\n".join(lines) + "\n\n" + " ".join(sentences) + "\n")


def pad_in_words(point):
    """Where the pad comes in along one staircase, for the map's table."""
    if point["in_from_start"]:
        words = f"{point['readings'][0].level_dbm:g} (whole sweep)"
    elif point["trip"] is None:
        words = "out throughout"
    else:
        words = f"{point['trip']:g}"
    if point["back_out"]:
        words += "; out again at " + ", ".join(f"{level:g}" for level in point["back_out"])
    return words


MAP_POINT_WORDS = {"k4": "k = 4 (VDD)", "k3": "k = 3", "k2": "k = 2", "edge": "20 mV above the edge", "k1": "k = 1",
                   "k0": "k = 0"}


def map_block(run, maps, senses=None):
    """The large-signal map at every corner: the rows' figures, the pad's edge and, at each point, where
    the pad comes in and the output at the lowest and highest levels; senses, the level sense's
    figures (read_sense) by corner, to set the map's trips beside the sense's."""
    post = MAP_POST
    top = max(post.LEVELS)
    parts = [source_line(run, "the map bench's printed figures and raws, and the pad's edge as its deck printed it,")]
    for corner, corner_map in maps.items():
        sag, rise = corner_map["sag"], corner_map["rise"]
        sag_words = (f"largest sag within one pad state {sag.sag_db:.3f} dB (VCTL {sag.vctl_v:.4f} V, {sag.from_dbm:g} to "
                     f"{sag.to_dbm:g} dBm)" if sag.sag_db > 0 else "the output never falls as the input steps up within "
                     "one pad state")
        parts.append(
            f"{corner}: the pad's edge at VCTL {corner_map['edge']:.4f} V (N2 at 95 % of its top in the deck's DC "
            f"sweep), the point above it at {corner_map['above']:.4f} V; {sag_words}; the smallest rise of the "
            f"output as VCTL steps up is {rise.rise_db:+.3f} dB ({rise.level_dbm:g} dBm, VCTL {rise.from_vctl_v:.4f} to "
            f"{rise.to_vctl_v:.4f} V).\n\n")
        lines = [f"| point | VCTL (V) | pad in from (dBm) | output at {min(post.LEVELS):g} dBm (dBm) | highest output, "
                 f"pad out (dBm) | output at {top:g} dBm (dBm) | pad at {top:g} dBm |", "|---|" + "---|" * 6]
        for name, point in sorted(corner_map["points"].items(), key=lambda item: -item[1]["vctl"]):
            readings = point["readings"]
            out = [reading for reading in readings if reading.state == "out"]
            highest = max(out, key=lambda reading: reading.out_dbm) if out else None
            highest_words = f"{highest.out_dbm:.2f} (at {highest.level_dbm:g})" if highest else "-"
            lines.append(f"| {MAP_POINT_WORDS.get(name, name)} | {point['vctl']:.4f} | {pad_in_words(point)} | "
                         f"{readings[0].out_dbm:.2f} | {highest_words} | {readings[-1].out_dbm:.2f} | "
                         f"{readings[-1].state} |")
        parts.append("\n".join(lines) + "\n\n")
    dwells = sorted(set(post.DWELLS))
    dwell_words = " and ".join(f"{1e9 * dwell:g} ns" for dwell in dwells)
    trips = sorted({point["trip"] for corner_map in maps.values() for point in corner_map["points"].values()
                    if point["trip"] is not None})
    sag_corner = max(maps, key=lambda corner: maps[corner]["sag"].sag_db)
    rise_corner = min(maps, key=lambda corner: maps[corner]["rise"].rise_db)
    sentences = [
        f"One 1 GHz tone, its level the available power from 50 ohm, stepped through "
        f"{', '.join(f'{level:g}' for level in post.LEVELS)} dBm, each level held {dwell_words} "
        f"(the longer from {post.LEVELS[post.DWELLS.index(dwells[-1])]:g} dBm) and read in the last "
        f"{1e9 * post.WINDOW:g} ns of its dwell, at VCTL = k/4 of the corner's VDD (k = 0 to 4) and 20 mV above the pad's "
        "edge (Figure 8); the pad's state is read from its gates N1 and N2."]
    if trips:
        words = f"Where the pad is out at the lowest level, it comes in at {' or '.join(f'{t:g}' for t in trips)} dBm"
        sense_trips = [sense["figures"][f"sense_trip_{name}_dbm"] for sense in (senses or {}).values()
                       for name in SENSE_POST.POINTS.values()]
        below = [level for level in post.LEVELS if level < min(trips)]
        if sense_trips and max(sense_trips) <= min(trips) and (not below or min(sense_trips) > max(below)):
            words += (f", the first level of the map's grid over the level sense's trips ({min(sense_trips):g} to "
                      f"{max(sense_trips):g} dBm, see *Level sense*)")
        sentences.append(words + ".")
    sentences.append(
        f"The rows {rows_words(run, ('map.map_out_sag_db', 'map.map_vctl_rise_min_db'))} judge the largest sag, "
        f"{maps[sag_corner]['sag'].sag_db:.3f} dB ({sag_corner}), and the smallest rise, "
        f"{maps[rise_corner]['rise'].rise_db:+.3f} dB ({rise_corner}). Each reading moved "
        f"{max(m['settle_out'] for m in maps.values()):.3f} dB or less between its last two windows. The Verilog-A "
        "model carries neither the level sense nor stage 2's large-signal limit, so these figures are the "
        f"transistors', simulated on the {run.netlist('map')}.")
    parts.append(" ".join(sentences) + "\n")
    return "".join(parts)


WAKE_ENDS = (("vctl0", "VCTL = 0"), ("vctlvdd", "VCTL = VDD"))


def wake_block(run, wakes):
    """The wake-up with a tone present at every corner: settled output, overshoot and settling time at
    both ends of control."""
    post = WAKE_POST
    lines = ["| corner | settled output, VCTL = 0 (dBm) | settled output, VCTL = VDD (dBm) | largest window over it, "
             "VCTL = 0 / VDD (dB) | within 1 dB from EN, VCTL = 0 (us) | within 1 dB from EN, VCTL = VDD (us) | LIVE after "
             "EN, VCTL = 0 / VDD (us) | output with EN low, VCTL = 0 / VDD (dBm) | pad, settled |", "|---|" + "---|" * 8]
    for corner, wake in wakes.items():
        e0, e1 = wake["ends"]["vctl0"], wake["ends"]["vctlvdd"]

        def low(end):
            return f"{end['enable_low']:.1f}" if end["enable_low"] is not None else "-"

        pad = e0["pad"] if e0["pad"] == e1["pad"] else f"{e0['pad']} / {e1['pad']}"
        lines.append(f"| {corner} | {e0['settled']:.3f} | {e1['settled']:.3f} | {e0['overshoot']:.3f} / "
                     f"{e1['overshoot']:.3f} | {1e6 * e0['settle']:.3f} | {1e6 * e1['settle']:.3f} | "
                     f"{1e6 * e0['live']:.3f} / {1e6 * e1['live']:.3f} | {low(e0)} / {low(e1)} | {pad} |")
    levels = sorted({wake["level_dbm"] for wake in wakes.values()})
    record = max(wake["record_s"] for wake in wakes.values())
    every = [(end["overshoot"], corner, words) for corner, wake in wakes.items() for key, words in WAKE_ENDS
             for end in (wake["ends"][key],)]
    worst = max(every)
    slowest = max((end["settle"], corner, words) for corner, wake in wakes.items() for key, words in WAKE_ENDS
                  for end in (wake["ends"][key],))
    window = post.WINDOW_S
    sentences = [
        f"EN rises on a steady supply with a {', '.join(f'{level:g}' for level in levels)} dBm 1 GHz tone from the board's "
        f"50 ohm source, {1e6 * record:.1f} us at VCTL = 0 and at VCTL = VDD; the output's power is read in "
        f"{1e9 * window:g} ns windows (Figure 9). The settled output is the mean of the last {1e9 * post.LATE * window:g} "
        f"ns, checked within {post.AGREE_DB:g} dB against {1e9 * post.LATE * window:g} ns from "
        f"{1e9 * post.APART * window:g} ns earlier, with VG, N1, N2 and the sense's timer settled; the largest window is "
        f"taken against it, and the settling time runs from EN to the end of the last window more than "
        f"{post.BAND_DB:g} dB from it."]
    if worst[0] < 5e-4:
        lows = [end["enable_low"] for wake in wakes.values() for end in wake["ends"].values()
                if end["enable_low"] is not None]
        span = f", from {min(lows):.1f} to {max(lows):.1f} dBm with EN low," if lows else ""
        sentences.append(f"No window stands above the settled output at either end at any corner: the output rises to "
                         f"its settled level from below{span} so the macro only under-gains while it wakes.")
    else:
        sentences.append(f"The largest window stands {worst[0]:.3f} dB over the settled output ({worst[1]}, {worst[2]}).")
    if all(end["pad"] == "in" for wake in wakes.values() for end in wake["ends"].values()):
        sentences.append("The tone stands over the level sense's trip, so the pad is in at both ends once settled, and "
                         "VCTL = VDD settles at the core's maximum gain behind the pad.")
    sentences.append(
        f"The output is within {post.BAND_DB:g} dB of its settled level {1e6 * slowest[0]:.3f} us after EN at the latest "
        f"({slowest[1]}, {slowest[2]}). The row {rows_words(run, ('wake.wake_overshoot_db',))} judges the larger "
        f"overshoot of the two ends. Simulated on the {run.netlist('wake')}.")
    return (source_line(run, "the wake bench's printed figures and raws") + "\n".join(lines) + "\n\n"
            + " ".join(sentences) + "\n")


def startup_block(run):
    text, values = corner_table(run, "func", [("VG settled after EN rises (us)", "vg_settle_us", 3),
                                              ("VG settled after VCTL falls to 0 V (us)", "vg_step_settle_us", 3)])
    on = values["vg_settle_us"]
    step = values["vg_step_settle_us"]
    worst = max(on, key=on.get)
    worst_step = max(step, key=step.get)
    wake, wake_corner = worst_printed_figure(run, "wake", "wake_settle_us")
    return (source_line(run, "the func and wake benches' printed figures")
            + text
            + f"\n\nThe start-up time is {on[worst]:.2f} us from EN with EN rising with the supply ramp, set by "
            f"{worst}; with EN raised on a steady supply the output is within 1 dB of its settled level "
            f"{wake:.2f} us after EN ({wake_corner}, the wake bench's table below). A step of VCTL from VDD "
            f"to 0 V settles in {step[worst_step]:.2f} us or less ({worst_step}). Simulated on the "
            f"{run.netlist('func')}.\n")


def levels_words(levels):
    """-40 and -30"""
    return " and ".join(f"{level:g}" for level in levels)


def figure_caption(run, number_, what, bench_words, netlist):
    return (f"*Figure {number_}: {what}. From the {bench_words} of the {run.label}, {netlist_words(netlist)}. "
            f"Generated by {GENERATOR} (make datasheet).*\n")


def fig7_block(run, model, netlist):
    """Figure 7's picture and caption; the picture stands inside the generated block, so the sheet
    shows none until a run has drawn it."""
    records = ", ".join(f"{record['path'].name} (commit {record['commit']})" for record in model.values())
    return (f"![Figure 7: gain and IIP3 against VCTL over the corners](datasheet/{PNG_NAMES['fig7']})\n\n"
            + figure_caption(run, 7, "gain at 1 GHz and per-level IIP3 against VCTL at k/8 of VDD, one colour per "
                             f"corner; filled points at {TWOTONE_POST.OUT_LEVEL_DBM:g} dBm per tone out (or the cap), "
                             f"open points {TWOTONE_POST.LEVEL_STEP_DB:g} dB lower; dashed lines the Verilog-A model's "
                             f"swept-gain IIP3 from its long records, {records}", "twotone bench", netlist))


def fig8_block(run, maps, netlist):
    """Figure 8's picture and caption, inside the generated block."""
    return (f"![Figure 8: output against input at each VCTL point of the map bench](datasheet/{PNG_NAMES['fig8']})\n\n"
            + figure_caption(run, 8, "output at 1 GHz against input of one tone stepped from "
                             f"{min(MAP_POST.LEVELS):g} to {max(MAP_POST.LEVELS):g} dBm at each VCTL point of the map "
                             "bench, k/4 of VDD (k = 0 to 4) and 20 mV above the pad's edge, one panel per corner; solid "
                             "where the pad is out, dashed where it is in, a star at the first level with the pad in "
                             "(the level sense's trip on the map's level grid); each panel names the pad's edge and "
                             "the point above it", "map bench", netlist))


def fig9_block(run, wakes, netlist):
    """Figure 9's picture and caption, inside the generated block."""
    levels = ", ".join(f"{level:g}" for level in sorted({wake["level_dbm"] for wake in wakes.values()}))
    window = WAKE_POST.WINDOW_S
    return (f"![Figure 9: the output after EN rises at both ends of control](datasheet/{PNG_NAMES['fig9']})\n\n"
            + figure_caption(run, 9, f"the output's power at 1 GHz in {1e9 * window:g} ns windows against time after "
                             f"EN rises on a steady supply with a {levels} dBm tone present, at VCTL = 0 and at "
                             "VCTL = VDD, one curve per corner; dotted lines are the settled outputs (the mean of the "
                             f"last {1e9 * WAKE_POST.LATE * window:g} ns of the record), ticks the times from which each "
                             f"stays within {WAKE_POST.BAND_DB:g} dB of it", "wake bench", netlist))


def update_text(run, data, md_path, model_path=None):
    text = md_path.read_text()
    nl = data["netlist"]
    model_words = (f" Lines marked model: the Verilog-A model's level sweep, {model_path} (make twotone-long; the"
                   f" record beside it names its date, commit and card)" if model_path else "")
    blocks = {
        "summary": summary_block(run),
        "conditions": conditions_block(run),
        "results": results_block(run),
        "characteristics": characteristics_block(run),
        "control": control_block(run),
        "powerdown": powerdown_block(run),
        "large": large_block(run, data["large"]),
        "startup": startup_block(run),
        "iip3_control": control_iip3_block(run, data["control"], data["model_control"]),
        "fig7": fig7_block(run, data["model_control"], nl["twotone"]),
        "edge": edge_block(run, data["edge"]),
        "sense": sense_block(run, data["sense"]),
        "map": map_block(run, data["map"], data["sense"]),
        "wake": wake_block(run, data["wake"]),
        "fig8": fig8_block(run, data["map"], nl["map"]),
        "fig9": fig9_block(run, data["wake"], nl["wake"]),
        "fig1": figure_caption(run, 1, f"S21 and S11 at 1 GHz against VCTL at the {len(LAW_STEPS)} control "
                               f"points k/{LAW_STEPS[0]} of VDD, one curve per corner, each point the worst of MF1's "
                               "and MF2's four forced Vds cases", "sp bench", nl["sp"]),
        "fig2": figure_caption(run, 2, "S21 and S11 from 0.8 to 1.2 GHz at maximum and minimum gain; tt bold "
                               "(stab bench points, 25 a decade), the other corners light, the sp bench's 2 MHz "
                               "steps over 936 to 1064 MHz (shaded) in thin black", "stab and sp benches",
                               nl["stab"]),
        "fig3": figure_caption(run, 3, "noise figure against S21 at 1 GHz over the nine control points k/8 "
                               "of VDD, one curve per corner; the open square is maximum gain", "noise and sp benches",
                               nl["noise"]),
        "fig4": figure_caption(run, 4, "output fundamental and IM3 against the input level of each tone at tt, "
                               f"two levels per end ({levels_words(TWOTONE_POST.LEVELS['max'][1])} dBm per tone at "
                               f"maximum gain, {levels_words(TWOTONE_POST.LEVELS['min'][1])} dBm at minimum gain), "
                               "with lines of slope 1 and 3 through the lower level to the intercept; triangles are "
                               "the one-tone compression sweeps at each end"
                               + ("." + model_words if model_path else ""), "twotone bench", nl["twotone"]),
        "fig5": figure_caption(run, 5, "output at 1 GHz against input of one tone at minimum gain (VCTL = 0), "
                               f"{min(TWOTONE_POST.P1DB_MIN_LEVELS):g} to {max(TWOTONE_POST.P1DB_MIN_LEVELS):g} dBm, "
                               "one curve per corner, with a dotted line of slope 1 through the lowest level; a "
                               "filled circle marks the 1 dB compression point, an open triangle the largest level "
                               "where the sweep does not compress 1 dB (the P1dB is above it)", "twotone bench",
                               nl["twotone"]),
    }
    for name, body in blocks.items():
        text = replace_block(text, name, body)
    return text


# ---------------------------------------------------------------- main


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default="build/signoff/placid_gain", help="sign-off run folder")
    parser.add_argument("--run-label", required=True,
                        help='names the run on every figure, e.g. "sign-off run of commit abc1234, 2026-12-23"')
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "placid_gain.limits.toml"))
    parser.add_argument("--config", default=str(ROOT / "signoff" / "placid_gain.toml"),
                        help="the sign-off configuration, for the project's own rows")
    parser.add_argument("--out", default=str(ROOT / "docs" / "datasheet"), help="folder of the PNGs")
    parser.add_argument("--md", default=str(ROOT / "docs" / "datasheet.md"),
                        help="datasheet whose generated blocks are rewritten; empty for none")
    parser.add_argument("--model-twotone", default="", help="the Verilog-A model's level sweep, CSV")
    parser.add_argument("--records", default=str(ROOT / "docs" / "records"),
                        help="folder of the model's long records, twotone_long_CORNER.md")
    args = parser.parse_args(argv)
    if not args.run_label.strip():
        parser.error("--run-label must name the run")

    try:
        run = Run(args.run, args.run_label.strip(), args.limits, args.config)
        model = read_model_sweep(args.model_twotone) if args.model_twotone else None
        data = collect(run, args.records)
        md_path = Path(args.md) if args.md else None
        text = update_text(run, data, md_path, args.model_twotone) if md_path else None
    except (DatasheetError, MeasureError, OSError, KeyError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    nl = data["netlist"]
    plot_sparams_vs_vctl(data["sp"], run.label, nl["sp"], out / PNG_NAMES["fig1"])
    plot_sparams_vs_frequency(data["stab"], data["sp"], data["s11_limit"], run.label, nl["stab"],
                              out / PNG_NAMES["fig2"])
    plot_nf_vs_gain(data["sp"], data["nf"], run.label, nl["noise"], out / PNG_NAMES["fig3"])
    plot_twotone(*data["twotone"], run.label, nl["twotone"], out / PNG_NAMES["fig4"], model=model,
                 min_sweep=data["min_sweep"].get("tt"))
    plot_min_compression(data["min_sweep"], data["large"], run.label, nl["twotone"], out / PNG_NAMES["fig5"])
    plot_iip3_over_control(data["control"], data["model_control"], run.label, nl["twotone"], out / PNG_NAMES["fig7"])
    plot_map(data["map"], run.label, nl["map"], out / PNG_NAMES["fig8"])
    plot_wake(data["wake"], run.label, nl["wake"], out / PNG_NAMES["fig9"])
    if text is not None:
        md_path.write_text(text)
    for name in PNG_NAMES.values():
        path = out / name
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    if text is not None:
        print(f"wrote the generated blocks of {md_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
