"""Datasheet generator: its readers on hand-made raw files, its plots on small synthetic data, the
generated blocks of the text on a whole hand-made run folder (its printed figures from the bench
post scripts themselves), and a missing or garbled input stopping it before anything is written."""

import importlib.util
import math
import os
import re
import shutil
import struct
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import write_raw
from test_post_noise_stab import write_noise, write_stab
from test_post_sp import write_edge
from test_post_twotone import CONTROL, RECTIFIER_K, write_over_control

ROOT = Path(__file__).resolve().parents[1]
LABEL = "synthetic run for the test"
CONFIG = ROOT / "signoff" / "placid_gain.toml"


@pytest.fixture(scope="module")
def ds():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def png_size(path):
    """Width and height from a PNG's IHDR chunk."""
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def check_png(path):
    assert path.is_file()
    assert path.stat().st_size < 100_000
    assert png_size(path) == (700, 450)
    assert f"from the {LABEL}".encode() in path.read_bytes()


# ------------------------------------------------------------ a hand-made sp run folder at one corner

V_PORT1 = 0.6  # S11 = 2 V / E - 1 = 0.2, -13.98 dB
VDD = 1.8


def sp_db(k):
    """S21 at VCTL = k/32: 20 dB at k = 32, down by 1.25 dB a step."""
    return 20 - 1.25 * (32 - k)


def sp_gain(k):
    """v(rfout) - v(vss): S21 = 2 V / E."""
    return 0.5 * 10 ** (sp_db(k) / 20)


CASES = ("pp", "pn", "np", "nn")
# the worst case at each point: S21 0.1 dB lower in case nn, S11 higher in case pn
S21_LOWER = {"nn": 0.1}
PORT1_HIGHER = {"pn": 0.05}


def write_sp_corner(folder, skip=()):
    folder.mkdir(parents=True, exist_ok=True)
    freq = np.linspace(936e6, 1064e6, 65)
    for k in range(33):
        for case in CASES:
            name = f"sp_ac_{k}of32_{case}.raw"
            gain = sp_gain(k) * 10 ** (-S21_LOWER.get(case, 0.0) / 20)
            port1 = V_PORT1 + PORT1_HIGHER.get(case, 0.0)
            if name not in skip:
                rows = np.column_stack([freq + 0j, np.full(65, port1 + 0j), np.full(65, gain + 0j),
                                        np.zeros(65, complex)])
                write_raw(folder / name, [{
                    "name": "AC Analysis",
                    "variables": [("frequency", "frequency"), ("v(p1)", "voltage"), ("v(rfout)", "voltage"),
                                  ("v(vss)", "voltage")],
                    "rows": rows,
                }])
            # MF1's and MF2's sources on the side that the case names, as the forcing sets them
            mf1, mf2 = (0.2e-6 if case[0] == "p" else -0.2e-6), (3e-6 if case[1] == "p" else -3e-6)
            names = ["vctl", "xdut.xcore.d1", "xdut.xcore.xs2_d2", "xdut.xcore.xs1_f1", "xdut.xcore.xs1.f1",
                     "xdut.xcore.xs2_f2", "xdut.xcore.xs2.f2"]
            # and the currents that the forcing stores with them
            i1, i2 = (-8e-9 if case[0] == "p" else 8e-9), (-190e-9 if case[1] == "p" else 190e-9)
            write_raw(folder / f"sp_op_{k}of32_{case}.raw", [{
                "name": "Operating Point",
                "variables": [(f"v({name})", "voltage") for name in names] + [("force_i1", "notype"),
                                                                               ("force_i2", "notype")],
                "rows": np.array([[VDD * k / 32, 0.7, 0.7, 0.7 - mf1, 0.7 - mf1, 0.7 - mf2, 0.7 - mf2, i1, i2]]),
            }])
    # and the sweep across the pad's edge
    write_edge(folder)
    (folder / "cells.spice").write_text("* The cells of bench sp\n* vga_core, extracted by the project\n")


def test_read_sp_forms_s21_and_s11_as_the_post_script(ds, tmp_path):
    write_sp_corner(tmp_path)
    law, band = ds.read_sp(tmp_path)
    # the 33 points of the law, k/32
    assert law["vctl"] == pytest.approx([VDD * k / 32 for k in range(32, -1, -1)])
    # the lowest S21 and the highest S11 of the four cases
    assert law["s21_db"] == pytest.approx([sp_db(k) - 0.1 for k in range(32, -1, -1)])
    assert law["s11_db"] == pytest.approx(np.full(33, 20 * np.log10(0.3)))
    assert ds.eighths(law["s21_db"]) == pytest.approx([sp_db(4 * k) - 0.1 for k in range(8, -1, -1)])
    assert set(band) == {8, 0}
    assert band[8]["s11_db"] == pytest.approx(np.full(65, 20 * np.log10(0.3)))
    # the band's curves come from the case of the highest S11 (pn), not of the lowest S21 (nn)
    assert band[0]["s21_db"] == pytest.approx(np.full(65, sp_db(0)))


def test_missing_raw_file_stops_before_anything_is_written(ds, tmp_path, capsys):
    run = tmp_path / "run"
    write_sp_corner(run / "spec" / "sp" / "tt", skip=("sp_ac_12of32_np.raw",))
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ns11,tt,-15.0,dB,schematic\n")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n'
                      '[[spec]]\nname = "s11"\nfigure = "sp.s11_worst_db"\nmax = -8\nunit = "dB"\n')
    md = tmp_path / "datasheet.md"
    md.write_text("<!-- results: generated by tools/datasheet.py -->\n<!-- end results -->\n")
    before = md.read_text()
    out = tmp_path / "png"

    code = ds.main([str(run), "--run-label", LABEL, "--limits", str(limits), "--config", str(CONFIG),
                    "--out", str(out), "--md", str(md)])

    assert code == 2
    assert "sp_ac_12of32_np.raw" in capsys.readouterr().err
    assert not out.exists()
    assert md.read_text() == before


def test_currents_print_in_nanoamps_and_never_as_zero(ds):
    assert ds.nanoamps(0.000256) == "0.256"
    assert ds.nanoamps(0.000072) == "0.072"
    assert ds.nanoamps(0.029) == "29.000"
    assert ds.nanoamps(0.0) == "under 0.001"


def test_run_label_is_required(ds, tmp_path):
    with pytest.raises(SystemExit):
        ds.main([str(tmp_path), "--run-label", "  "])


# ------------------------------------------------------------ plots on synthetic data


def synthetic_sp():
    vctl = VDD * np.arange(32, -1, -1) / 32
    s21_db = np.clip(23 - 40 * (1.6 - vctl), -17, 23)
    freq = np.linspace(936e6, 1064e6, 65)
    band = {k: {"freq": freq, "s21_db": np.full(65, s21_db[32 - 4 * k]), "s11_db": np.full(65, -15.0)} for k in (8, 0)}
    return {"tt": ({"vctl": vctl, "s21_db": s21_db, "s11_db": np.full(33, -15.0)}, band)}


def test_plots_are_small_and_name_the_run(ds, tmp_path):
    sp = synthetic_sp()
    freq = np.logspace(7, 10, 76)
    stab = {"tt": {k: {"freq": freq, "s21_db": np.full(76, 20.0 if k == 8 else 0.0),
                       "s11_db": np.full(76, -15.0)} for k in (8, 0)}}
    nf = {"tt": np.linspace(3.5, 8.5, 9)}
    pin = np.array([-40.0, -30.0])
    ends = {
        end: {"k": k, "pin": pin, "fund": pin + gain, "im3": 3 * pin - 2 * iip3 + gain, "im3_hz": 990e6,
              "iip3": iip3}
        for end, k, gain, iip3 in (("max", 8, 23.0, -13.5), ("min", 0, 0.0, -5.7))
    }
    compression = {"pin": np.array([-60.0, -40.0, -30.0, -20.0]), "pout": np.array([-37.0, -17.0, -7.5, 1.0])}
    model = {"max": {"pin": np.linspace(-60, -15, 10), "fund": np.linspace(-37, 8, 10),
                     "im3": np.linspace(-130, 5, 10)}}

    ds.plot_sparams_vs_vctl(sp, LABEL, "extracted core", tmp_path / "fig1.png")
    ds.plot_sparams_vs_frequency(stab, sp, -8, LABEL, "extracted core", tmp_path / "fig2.png")
    ds.plot_nf_vs_gain(sp, nf, LABEL, "extracted core", tmp_path / "fig3.png")
    pin_min = np.array([-40.0, -20.0, -10.0, -4.0, 0.0])
    sweeps = {"tt": {"pin": pin_min, "pout": pin_min - 17.4 - np.array([0, 0, 0.1, 0.3, 0.7])},
              "ss_cold": {"pin": pin_min, "pout": np.array([-57.0, -37.5, -29.0, -27.0, -28.0])}}
    large = {"tt": {"p1db_min": (0.0, False), "small_signal": -17.4, "drop_at_largest": 0.7, "rise": 1.6,
                    "rise_from": -4.0, "rise_to": 0.0},
             "ss_cold": {"p1db_min": (-12.0, True), "small_signal": -17.0, "drop_at_largest": 11.0, "rise": -1.0,
                         "rise_from": -4.0, "rise_to": 0.0}}

    ds.plot_sparams_vs_vctl(sp, LABEL, "extracted core", tmp_path / "fig1.png")
    ds.plot_sparams_vs_frequency(stab, sp, -8, LABEL, "extracted core", tmp_path / "fig2.png")
    ds.plot_nf_vs_gain(sp, nf, LABEL, "extracted core", tmp_path / "fig3.png")
    ds.plot_twotone(ends, compression, LABEL, "extracted core", tmp_path / "fig4.png", min_sweep=sweeps["tt"])
    ds.plot_twotone(ends, None, LABEL, "extracted core", tmp_path / "fig4_model.png", model=model)
    ds.plot_min_compression(sweeps, large, LABEL, "extracted core", tmp_path / "fig5.png")
    for name in ("fig1", "fig2", "fig3", "fig4", "fig4_model", "fig5"):
        check_png(tmp_path / f"{name}.png")


# ------------------------------------------------------------ the model hook and the generated text


def test_model_sweep_is_read_and_checked(ds, tmp_path):
    good = tmp_path / "sweep.csv"
    good.write_text("end,pin_dbm,fund_dbm,im3_dbm\nmax,-30,-7,-40\nmax,-40,-17,-70\nmin,-40,-40,-110\n"
                    "min,-30,-30,-80\n")
    sweep = ds.read_model_sweep(good)
    assert sweep["max"]["pin"] == pytest.approx([-40, -30])
    assert sweep["max"]["im3"] == pytest.approx([-70, -40])
    bad = tmp_path / "bad.csv"
    bad.write_text("end,pin_dbm,fund_dbm\nmax,-30,-7\n")
    with pytest.raises(ds.DatasheetError, match="header"):
        ds.read_model_sweep(bad)
    with pytest.raises(ds.DatasheetError, match="no such"):
        ds.read_model_sweep(tmp_path / "absent.csv")


def test_generated_block_is_replaced_and_a_missing_marker_fails(ds):
    text = ("before\n<!-- results: generated by tools/datasheet.py -->\nold table\n<!-- end results -->\n"
            "after\n")
    new = ds.replace_block(text, "results", "new table\n")
    assert new == ("before\n<!-- results: generated by tools/datasheet.py -->\nnew table\n"
                   "<!-- end results -->\nafter\n")
    assert ds.replace_block(new, "results", "new table\n") == new
    with pytest.raises(ds.DatasheetError, match="control"):
        ds.replace_block(text, "control", "x")


# ------------------------------------------------------------ a whole hand-made run folder, two corners

POSTS = ROOT / "benches" / "post"
RUN_CORNERS = ("tt", "ss_cold")
CORNER_VDD = {"tt": 1.8, "ss_cold": 1.62}
CORNER_TEMP = {"tt": 27, "ss_cold": -40}
EXTRACTED = "* The cells of the bench\n* vga_core, extracted by the project\n"


def amplitude(level_dbm):
    """Peak voltage of an available power into 50 ohm, as the post scripts' gains take it."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def cubic_for(a1, iip3_dbm):
    """a3 of y = a1 x + a3 x^3 whose two-tone IIP3 is iip3_dbm: a1 A = (3/4) |a3| A^3 there."""
    return -4 * a1 / (3 * amplitude(iip3_dbm) ** 2)


# maximum gain 20 dB with IIP3 -13 dBm; minimum gain -20 dB with IIP3 +12 dBm
MAX_LAW = (10.0, cubic_for(10.0, -13.0))
MIN_LAW = (0.1, cubic_for(0.1, 12.0))
# one tone at minimum gain: at tt the two-tone law, which compresses 0.566 dB by 0 dBm; at ss_cold a
# cubic that compresses 1 dB at -12 dBm, peaks at -7.1 dBm and nulls at -2.4 dBm
A3_FALLING = -0.1 * (1 - 10 ** (-1 / 20)) / (0.75 * amplitude(-12.0) ** 2)
ONE_TONE_MIN = {"tt": MIN_LAW, "ss_cold": (0.1, A3_FALLING)}
# one tone at maximum gain: at tt the two-tone law, which compresses 1 dB at -22.6 dBm; at ss_cold a
# cubic of IIP3 -5 dBm, which falls only 0.22 dB by -21 dBm, the sweep's top
ONE_TONE_MAX = {"tt": MAX_LAW, "ss_cold": (10.0, cubic_for(10.0, -5.0))}
# d1's DC falls with the power at the pad: -3 mV at 0 dBm
D1_SHIFT_PER_V2 = -0.03
# EN-low currents (uA, as the startup bench prints them) at VCTL = 0 and VCTL = vdd
IDD_OFF = {"tt": (0.000256, 0.000245), "ss_cold": (0.000072, 0.0)}


def run_post(name, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(POSTS / f"{name}.py")], capture_output=True, text=True, env=env,
                            timeout=300)
    assert result.returncode == 0, f"{name} post script: {result.stderr}"
    (folder / "post.log").write_text(result.stdout)


def write_twotone(folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    variables = [("time", "time"), ("v(rfout)", "voltage"), ("v(vss)", "voltage")]
    # two tones, 120 ns
    time = np.arange(0, 120e-9 + 1e-13, 5e-12)
    for k, levels, (a1, a3) in ((8, (-40, -30), MAX_LAW), (0, (-20, -10), MIN_LAW)):
        for level in levels:
            x = amplitude(level) * (np.cos(2 * np.pi * 1000e6 * time) + np.cos(2 * np.pi * 1010e6 * time))
            write_raw(folder / f"twotone_{k}_{level}.raw", [{
                "name": "Transient Analysis", "variables": variables,
                "rows": np.column_stack([time, a1 * x + a3 * x**3, np.zeros_like(time)])}])
    # one tone at maximum gain, 40 ns
    time = np.arange(0, 40e-9 + 1e-13, 5e-12)
    a1, a3 = ONE_TONE_MAX[corner]
    for level in (-60, -40, -33, -30, -27, -24, -21):
        x = amplitude(level) * np.cos(2 * np.pi * 1e9 * time)
        write_raw(folder / f"p1db_{level}.raw", [{
            "name": "Transient Analysis", "variables": variables,
            "rows": np.column_stack([time, a1 * x + a3 * x**3, np.zeros_like(time)])}])
    # one tone at minimum gain with the nodes, 50 ns
    time = np.arange(0, 50e-9 + 1e-13, 5e-12)
    a1, a3 = ONE_TONE_MIN[corner]
    nodes = ("xdut.rfa", "xdut.xcore.xs1_g1", "xdut.xcore.d1", "xdut.xcore.xs2_d2")
    for level in (-40, -30, -25, -20, -17, -14, -12, -10, -8, -6, -4, -2, 0):
        x = amplitude(level) * np.cos(2 * np.pi * 1e9 * time)
        dc = {name: 0.7 for name in nodes}
        dc["xdut.xcore.d1"] += D1_SHIFT_PER_V2 * amplitude(level) ** 2
        columns = [time, a1 * x + a3 * x**3, np.zeros_like(time)] + [dc[name] + 0.1 * x for name in nodes]
        write_raw(folder / f"p1dbmin_{level}.raw", [{
            "name": "Transient Analysis",
            "variables": variables + [(f"v({name})", "voltage") for name in nodes],
            "rows": np.column_stack(columns)}])
    # the per-level IIP3 over control, VCTL = k/8
    write_over_control(folder, supply=CORNER_VDD[corner])
    run_post("twotone", folder)


def write_printed(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    (folder / "post.log").write_text("".join(f"{line}\n" for line in lines))


def printed_figures(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


# ------------------------------------------------------------ the map, the level sense and the wake, hand-made

# the map: the pad's edge as the deck prints it, and each point's gain with the pad out and in (None:
# in from the lowest level); the pad comes in at MAP_TRIP_DBM wherever it starts out; at k = 3 the
# output at 0 dBm falls MAP_SAG_DB under its value at -5 dBm
MAP_EDGE_V = {"tt": 0.7623, "ss_cold": 0.7721}
MAP_GAINS = {"k0": (None, -17.5), "k1": (None, -17.2), "k2": (7.0, -10.0), "k3": (17.0, 0.0), "k4": (22.0, 5.0),
             "edge": (4.0, -13.0)}
MAP_TRIP_DBM = -15
MAP_SAG_DB = 0.5
MAP_LEVELS = (-40, -25, -20, -15, -10, -5, 0)
MAP_DWELLS = (80e-9, 80e-9, 80e-9, 80e-9, 240e-9, 240e-9, 240e-9)


def map_output_dbm(name, level):
    out_gain, in_gain = MAP_GAINS[name]
    if out_gain is not None and level < MAP_TRIP_DBM:
        return level + out_gain
    if name == "k3" and level == 0:
        return -5 + in_gain - MAP_SAG_DB
    return level + in_gain


def map_vctl(corner, k):
    return CORNER_VDD[corner] * k / 4 if k < 5 else MAP_EDGE_V[corner] + 0.02


def write_map(folder, corner):
    """The map bench's six staircases, its deck's log and the post script's log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    vdd = CORNER_VDD[corner]
    time = np.arange(0, sum(MAP_DWELLS) + 1e-13, 50e-12)
    ends = np.cumsum(MAP_DWELLS)
    index = np.minimum(np.searchsorted(ends, time, side="right"), len(MAP_LEVELS) - 1)
    names = ["v(bvdd)", "v(rfout)", "v(vss)", "v(vctl)", "v(xdut.xcore.d1)", "v(xdut.vg)", "v(xdut.n1)", "v(xdut.n2)"]
    for k, name in enumerate(("k0", "k1", "k2", "k3", "k4", "edge")):
        out = np.array([amplitude(map_output_dbm(name, level)) for level in MAP_LEVELS])[index]
        pad_in = np.array([MAP_GAINS[name][0] is None or level >= MAP_TRIP_DBM for level in MAP_LEVELS])[index]
        flat = np.ones_like(time)
        columns = [vdd * flat, out * np.sin(2 * np.pi * 1e9 * time), 0 * flat, map_vctl(corner, k) * flat, 0.70 * flat,
                   1.2 * flat, np.where(pad_in, 0.99 * vdd, 0.2), np.where(pad_in, 0.004, 0.99 * vdd)]
        write_raw(folder / f"map_{k}.raw", [{"name": "Transient Analysis",
                                             "variables": [("time", "time")] + [(n, "voltage") for n in names],
                                             "rows": np.column_stack([time] + columns)}])
    (folder / "run.log").write_text(
        f"pad_edge_v          =  {MAP_EDGE_V[corner]:.6e}\n"
        f"map: the pads edge at VCTL = {MAP_EDGE_V[corner]:g} V, the point above it at {MAP_EDGE_V[corner] + 0.02:g} V\n")
    run_post("map", folder)


# the level sense: per corner, at each staircase k (VCTL = VDD, VDD / 2, above the edge) the index of
# the rising level in which the comparator first fires and the pad's delay from that level's start;
# the index of the falling level from which it stays quiet; the hold; the two tones' transitions; the
# sense's current as the deck prints it
SENSE = {
    "tt": {"trip": {0: 5, 1: 8, 2: 8}, "engage_ns": {0: 20, 1: 25, 2: 40}, "quiet": {0: 8, 2: 6}, "hold_ns": 1200,
           "two": {-18: 1, -24: 0}, "idd_ua": 512.5},
    "ss_cold": {"trip": {0: 5, 1: 7, 2: 7}, "engage_ns": {0: 30, 1: 15, 2: 45}, "quiet": {0: 9, 2: 9},
                "hold_ns": 1500, "two": {-18: 1, -24: 1}, "idd_ua": 430.0},
}
SENSE_STEP = 1e-9


def sense_record(path, supply, stop, above_spans, pad_spans):
    """ABOVE high and the pad in over the given (start, stop) spans, low and out elsewhere."""
    time = np.arange(0.0, stop + SENSE_STEP / 2, SENSE_STEP)
    above = np.zeros_like(time)
    pad = np.zeros_like(time, dtype=bool)
    for start, end in above_spans:
        above[(time >= start - 1e-15) & (time < end - 1e-15)] = supply
    for start, end in pad_spans:
        pad[(time >= start - 1e-15) & (time < end - 1e-15)] = True
    flat = np.ones_like(time)
    columns = [supply * flat, 0 * flat, 0 * flat, supply * flat, np.where(pad, 0.99 * supply, 0.2),
               np.where(pad, 0.004, 0.99 * supply), above, 0.5 * flat]
    names = ["v(bvdd)", "v(vss)", "v(rfin)", "v(vctl)", "v(xdut.n1)", "v(xdut.n2)", "v(xdut.xls.above)", "v(xdut.xls.tmr)"]
    write_raw(path, [{"name": "Transient Analysis", "variables": [("time", "time")] + [(n, "voltage") for n in names],
                      "rows": np.column_stack([time] + columns)}])


def write_sense(folder, corner):
    """The sense bench's records, its deck's log and the post script's log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    case, vdd = SENSE[corner], CORNER_VDD[corner]
    for k in (0, 1, 2):
        stop = 750e-9 if k == 1 else 1580e-9
        start = 50e-9 * case["trip"][k]
        above = [(start + 5e-9, min(stop, 800e-9))]
        if k != 1:
            above += [(800e-9 + 60e-9 * j, 810e-9 + 60e-9 * j) for j in range(case["quiet"][k])]
        sense_record(folder / f"sense_stair_{k}.raw", vdd, stop, above, [(start + 1e-9 * case["engage_ns"][k], stop + 1e-9)])
    sense_record(folder / "sense_hold.raw", vdd, 3e-6, [(5e-9, 100e-9)], [(8e-9, 100e-9 + 1e-9 * case["hold_ns"])])
    for level, count in case["two"].items():
        sense_record(folder / f"sense_two_{level}.raw", vdd, 1e-6, [(295e-9, 1e-6)] if count else [],
                     [(300e-9, 1.1e-6)] if count else [])
    (folder / "run.log").write_text(f"No. of Data Rows : 1\nsense_idd_ua = {case['idd_ua']:.10e}\n"
                                    "pad_edge_v          =  7.620000e-01\n")
    run_post("sense", folder)


# the wake: per corner and end, the output's level over time (start, dBm), EN rising through half the
# supply at 50.5 ns, LIVE at 300 ns; at tt the maximum-gain end overshoots 2 dB from 300 to 350 ns
WAKE = {
    "tt": {"vctl0": ((0.0, -39.5), (200e-9, -27.5)), "vctlvdd": ((0.0, -39.5), (250e-9, -30.0), (300e-9, -3.8),
                                                                  (350e-9, -5.8))},
    "ss_cold": {"vctl0": ((0.0, -39.9), (300e-9, -32.0), (400e-9, -25.5)),
                "vctlvdd": ((0.0, -39.9), (300e-9, -20.0), (450e-9, -6.6))},
}
WAKE_VG = {"vctl0": 1.76, "vctlvdd": 0.70}


def write_wake(folder, corner):
    """The wake bench's two records, its deck and the post script's log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    vdd = CORNER_VDD[corner]
    time = np.arange(0, 1.5e-6 + 1e-13, 50e-12)
    names = ["v(rfout)", "v(vss)", "v(bvdd)", "v(en)", "v(xdut.xtrk.live)", "v(xdut.vg)", "v(xdut.n1)", "v(xdut.n2)",
             "v(xdut.xls.tmr)"]
    for end, raw in (("vctl0", "wake_0.raw"), ("vctlvdd", "wake_1.raw")):
        level = np.zeros_like(time)
        for start, dbm in WAKE[corner][end]:
            level[time >= start - 1e-15] = dbm
        out = np.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10)) * np.cos(2 * np.pi * 1e9 * time)
        flat = np.ones_like(time)
        columns = [out, 0 * flat, vdd * flat, vdd * np.clip((time - 50e-9) / 1e-9, 0, 1),
                   vdd * np.clip((time - 300e-9) / 1e-9, 0, 1), WAKE_VG[end] * flat, 0.99 * vdd * flat, 0.004 * flat,
                   0.0004 * flat]
        write_raw(folder / raw, [{"name": "Transient Analysis", "variables": [("time", "time")] + [(n, "voltage") for n in names],
                                  "rows": np.column_stack([time] + columns)}])
    # the EN-low pulse at VCTL = 0: EN low from 700 to 706 ns, LIVE low from 703 to 1000 ns, the
    # output 10 dB down from 710 to 740 ns and at its settled level otherwise once awake
    time = np.arange(0, 1.8e-6 + 1e-13, 50e-12)
    level = np.zeros_like(time)
    for start, dbm in WAKE[corner]["vctl0"]:
        level[time >= start - 1e-15] = dbm
    level[(time >= 710e-9) & (time < 740e-9)] -= 10.0
    out = np.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10)) * np.cos(2 * np.pi * 1e9 * time)
    flat = np.ones_like(time)

    def step(at):
        return np.clip((time - at) / 1e-9, 0, 1)

    columns = [out, 0 * flat, vdd * flat, vdd * (step(50e-9) - step(700e-9) + step(706e-9)),
               vdd * (step(300e-9) - step(703e-9) + step(1000e-9)), WAKE_VG["vctl0"] * flat, 0.99 * vdd * flat,
               0.004 * flat, 0.0004 * flat]
    write_raw(folder / "wake_2.raw", [{"name": "Transient Analysis", "variables": [("time", "time")] + [(n, "voltage") for n in names],
                                       "rows": np.column_stack([time] + columns)}])
    (folder / "run.sp").write_text("placid_gain wake (hand-made)\n.param pin=-10 ctl=0\n.param amp={2*sqrt(2*50*1e-3*pow(10, pin/10))}\n")
    run_post("wake", folder)


def build_run(root):
    """A run folder at tt and ss_cold, every bench that the datasheet reads, printed figures from the
    post scripts on the hand-made raws (startup, func and power from printed lines alone; the map's
    edge and the sense's current in their decks' logs)."""
    spec = root / "run" / "spec"
    for corner in RUN_CORNERS:
        sp = spec / "sp" / corner
        write_sp_corner(sp)
        (sp / "cells.spice").write_text(EXTRACTED)
        run_post("sp", sp)
        write_noise(spec / "noise" / corner)
        run_post("noise", spec / "noise" / corner)
        write_stab(spec / "stab" / corner)
        (spec / "stab" / corner / "cells.spice").write_text(EXTRACTED)
        run_post("stab", spec / "stab" / corner)
        write_twotone(spec / "twotone" / corner, corner)
        off0, offvdd = IDD_OFF[corner]
        write_printed(spec / "startup" / corner, [
            "iref_min_ua = 76.103", "iref_spread_pct = 0.000", f"idd_off_vctl0_ua = {off0:.6f}",
            f"idd_off_vctlvdd_ua = {offvdd:.6f}", f"idd_off_ua = {max(off0, offvdd):.6f}", "idd_on_ma = 16.252"])
        write_printed(spec / "func" / corner, ["vg_settle_us = 0.2284", "vg_step_settle_us = 0.1905"])
        write_map(spec / "map" / corner, corner)
        write_sense(spec / "sense" / corner, corner)
        write_wake(spec / "wake" / corner, corner)
    write_printed(spec / "power" / "tt", ["p_mw = 29.132"])

    # values.csv: each row's figure as the benches printed it
    rows = {"s21_max": ("sp", "s21_max_db", "dB"), "gain_range": ("sp", "gain_range_db", "dB"),
            "s11": ("sp", "s11_worst_db", "dB"), "nf_max": ("noise", "nf_max_db", "dB"),
            "idd_off": ("startup", "idd_off_ua", "uA"), "min_gain_output_rises": ("twotone", "out_rise_min_db", "dB"),
            "p1db_min": ("twotone", "p1db_min_dbm", "dBm"), "map_out_sag": ("map", "map_out_sag_db", "dB"),
            "map_vctl_rise": ("map", "map_vctl_rise_min_db", "dB"), "sense_trip_high": ("sense", "sense_trip_max_dbm", "dBm"),
            "sense_trip_low": ("sense", "sense_trip_min_dbm", "dBm"),
            "sense_hysteresis": ("sense", "sense_hysteresis_min_db", "dB"),
            "sense_engage": ("sense", "sense_engage_max_ns", "ns"),
            "sense_two_tones": ("sense", "sense_two_transitions_max", ""),
            "wake_overshoot": ("wake", "wake_overshoot_db", "dB")}
    lines = ["row,where,value,unit,netlist"]
    for corner in RUN_CORNERS:
        for row, (bench, name, unit) in rows.items():
            value = printed_figures(spec / bench / corner / "post.log")[name]
            lines.append(f"{row},{corner},{value},{unit},core extracted")
    lines.append("power,tt,29.132,mW,core extracted")
    (spec / "values.csv").write_text("\n".join(lines) + "\n")

    limits = root / "limits.toml"
    limits.write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n'
        '[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.62\ntemp = -40\nres = "high"\ncap = "high"\n\n'
        '[[spec]]\nname = "s21_max"\nfigure = "sp.s21_max_db"\nmin = 10\nunit = "dB"\n\n'
        '[[spec]]\nname = "gain_range"\nfigure = "sp.gain_range_db"\nmin = 12\nunit = "dB"\n\n'
        '[[spec]]\nname = "s11"\nfigure = "sp.s11_worst_db"\nmax = -8\nunit = "dB"\n\n'
        '[[spec]]\nname = "nf_max"\nfigure = "noise.nf_max_db"\nmax = 6\nunit = "dB"\n\n'
        '[[spec]]\nname = "power"\nfigure = "power.p_mw"\nmax = 35\nunit = "mW"\ncorners = ["tt"]\n')
    return root / "run", limits


# the model's long records: its swept-gain IIP3 1.5 dB above the transistors' laws, its gain 0.2 dB
# under them
MODEL_IIP3_ABOVE = 1.5
MODEL_GAIN_BELOW = 0.2


def load_records():
    spec = importlib.util.spec_from_file_location("records", ROOT / "tools" / "records.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_records(folder, corners=RUN_CORNERS, failures=(), drop_k=None):
    """A long two-tone record at each corner, written by tools/records.py's own header and body
    with its swept-gain curve set to the hand-made values."""
    records = load_records()
    folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        vdd, temp = CORNER_VDD[corner], CORNER_TEMP[corner]
        result = records.TwoToneLong()
        result.curve = [(k, CONTROL[k][0] - MODEL_GAIN_BELOW, CONTROL[k][1] + MODEL_IIP3_ABOVE, 2.99, "")
                        for k in range(8, -1, -1) if k != drop_k]
        args = SimpleNamespace(corner=corner, card=f"model/cards/{corner}.spice", osdi="build/model/placid_gain.osdi")
        lines = records.header("Two-tone records", f"make twotone-long CORNER={corner}", args, vdd, temp,
                               "* a hand-made card", "committed", list(failures), "twotone_long.sp")
        lines += records.twotone_body(result, vdd)
        (folder / f"twotone_long_{corner}.md").write_text("\n".join(lines) + "\n")
    return folder


@pytest.fixture(scope="module")
def fake_run(tmp_path_factory):
    root = tmp_path_factory.mktemp("fake")
    run, limits = build_run(root)
    write_records(root / "records")
    return run, limits


def records_of(run):
    return run.parent / "records"


def generate(ds, run, limits, folder, records=None):
    """Run the generator on a copy of the datasheet; the exit code, the PNG folder and the text."""
    md = folder / "datasheet.md"
    shutil.copy(ROOT / "docs" / "datasheet.md", md)
    out = folder / "png"
    code = ds.main([str(run), "--run-label", LABEL, "--limits", str(limits), "--config", str(CONFIG),
                    "--out", str(out), "--md", str(md), "--records", str(records or records_of(run))])
    return code, out, md


def block(text, name):
    start = text.index(f"<!-- {name}: generated by tools/datasheet.py -->")
    return text[start:text.index(f"<!-- end {name} -->", start)]


def table_row(text, corner):
    line = next(line for line in text.splitlines() if line.startswith(f"| {corner} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_whole_run_gives_every_block_and_figure(ds, fake_run, tmp_path):
    run, limits = fake_run
    code, out, md = generate(ds, run, limits, tmp_path)
    assert code == 0
    for name in ds.PNG_NAMES.values():
        check_png(out / name)
    text = md.read_text()
    # the text between the blocks is kept
    assert "The law moves with the corner (Figure 1)." in text

    large = block(text, "large")
    for corner in RUN_CORNERS:
        printed = printed_figures(run / "spec" / "twotone" / corner / "post.log")
        cells = table_row(large, corner)
        if corner == "tt":
            assert cells[1] == f"{printed['p1db_max_dbm']:.2f}"
        else:
            assert cells[1] == "above -21" and "p1db_max_dbm" not in printed
        assert cells[6:10] == [f"{printed['iip3_max_dbm']:.2f}", f"{printed['iip3_min_dbm']:.2f}",
                               f"{printed['iip3_rise_db']:.2f}", f"{printed['d1_dc_shift_at_0dbm_mv']:+.2f}"]
        assert cells[3] == f"{printed['p1db_min_drop_at_0dbm_db']:.2f}"
        assert cells[5].startswith(f"{printed['out_rise_min_db']:+.3f} ")
        # known answers: the laws' intercepts and d1's shift
        assert printed["iip3_max_dbm"] == pytest.approx(-13.0, abs=0.1)
        assert printed["iip3_min_dbm"] == pytest.approx(12.0, abs=0.1)
        assert printed["d1_dc_shift_at_0dbm_mv"] == pytest.approx(-3.0, abs=0.01)

    # tt: the sweep does not compress 1 dB by 0 dBm and the output rises all the way
    tt = table_row(large, "tt")
    assert tt[2] == "above 0 (lower bound)"
    assert tt[3] == f"{-20 * math.log10(1 - 0.75 * abs(MIN_LAW[1] / MIN_LAW[0]) * amplitude(0) ** 2):.2f}"
    assert tt[4] == "0 (whole sweep)"
    assert "At tt the minimum-gain sweep does not compress 1 dB" in large

    # ss_cold: 1 dB at -12 dBm, rising up to -8 dBm, falling most from -4 to -2 dBm, into the null
    cold = table_row(large, "ss_cold")
    assert float(cold[2]) == pytest.approx(-12.0, abs=0.02)
    assert cold[4] == "-8 (falls above)"
    printed = printed_figures(run / "spec" / "twotone" / "ss_cold" / "post.log")
    assert printed["out_rise_min_db"] < -5
    assert (f"At ss_cold the output falls as the input rises: by {-printed['out_rise_min_db']:.3f} dB from -4 to "
            "-2 dBm, and it rises only up to -8 dBm.") in large
    assert "rises at every step" not in large
    assert "min_gain_output_rises (at least 0 dB)" in large and "p1db_min (at least -10 dBm)" in large
    assert "Verilog-A model does not carry stage 2's large-signal limit" in large

    # power-down: both ends in nA, none printed as zero, and the project row's limit
    power = block(text, "powerdown")
    assert table_row(power, "tt")[1:3] == ["0.256", "0.245"]
    assert table_row(power, "ss_cold")[1:3] == ["0.072", "under 0.001"]
    assert "| 0.000 |" not in power
    assert "0.256 nA or less at either end of control (tt, VCTL = 0)" in power
    assert "the idd_off row asks for at most 1 uA" in power

    # the maximum-gain compression: reached at tt, a lower bound at the sweep's top at ss_cold
    tt_p1db = printed_figures(run / "spec" / "twotone" / "tt" / "post.log")["p1db_max_dbm"]
    assert tt_p1db == pytest.approx(-22.6, abs=0.1)
    assert (f"input 1 dB compression at maximum gain: {tt_p1db:.1f} dBm at tt, {tt_p1db:.1f} dBm at tt"
            in block(text, "summary"))
    characteristics = block(text, "characteristics")
    assert table_row(characteristics[characteristics.index("twotone bench"):], "tt")[3] == f"{tt_p1db:.2f}"
    assert table_row(characteristics[characteristics.index("twotone bench"):], "ss_cold")[3] == "above -21 (lower bound)"

    # the 33-point law in the control block and Figure 1's caption
    assert "Over the 33 control points, k/32 of VDD" in block(text, "control")
    assert "at the 33 control points k/32 of VDD" in block(text, "fig1")
    assert "-20 and -10 dBm at minimum gain" in block(text, "fig4")
    assert "generated by" in block(text, "fig5")
    # the project's own rows are judged
    assert "| p1db_min |" in block(text, "results")


def copy_run(fake_run, tmp_path):
    run, limits = fake_run
    copy = tmp_path / "run"
    shutil.copytree(run, copy)
    shutil.copytree(records_of(run), records_of(copy))
    return copy, limits


def assert_nothing_written(ds, run, limits, tmp_path, capsys, *names):
    md = tmp_path / "datasheet.md"
    shutil.copy(ROOT / "docs" / "datasheet.md", md)
    out = tmp_path / "png"
    code = ds.main([str(run), "--run-label", LABEL, "--limits", str(limits), "--config", str(CONFIG),
                    "--out", str(out), "--md", str(md), "--records", str(records_of(run))])
    err = capsys.readouterr().err
    assert code == 2
    for name in names:
        assert name in err
    assert not out.exists()
    assert md.read_text() == (ROOT / "docs" / "datasheet.md").read_text()
    return err


def test_missing_min_gain_raw_stops_the_generator(ds, fake_run, tmp_path, capsys):
    run, limits = copy_run(fake_run, tmp_path)
    (run / "spec" / "twotone" / "ss_cold" / "p1dbmin_-10.raw").unlink()
    assert_nothing_written(ds, run, limits, tmp_path, capsys, "ss_cold/p1dbmin_-10.raw")


@pytest.mark.parametrize("name", ["out_rise_min_db", "p1db_min_dbm", "d1_dc_shift_at_0dbm_mv"])
def test_missing_printed_figure_stops_the_generator(ds, fake_run, tmp_path, capsys, name):
    run, limits = copy_run(fake_run, tmp_path)
    log = run / "spec" / "twotone" / "tt" / "post.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith(name)))
    assert_nothing_written(ds, run, limits, tmp_path, capsys, "twotone/tt/post.log", name)


def test_printed_figure_that_its_raws_do_not_give_stops_the_generator(ds, fake_run, tmp_path, capsys):
    run, limits = copy_run(fake_run, tmp_path)
    log = run / "spec" / "twotone" / "ss_cold" / "post.log"
    log.write_text(re.sub(r"p1db_min_dbm = \S+", "p1db_min_dbm = -11.00", log.read_text()))
    assert_nothing_written(ds, run, limits, tmp_path, capsys, "p1db_min_dbm", "not of one run")


def test_log_that_hides_a_lower_bound_stops_the_generator(ds, fake_run, tmp_path, capsys):
    run, limits = copy_run(fake_run, tmp_path)
    log = run / "spec" / "twotone" / "tt" / "post.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "not reached" not in line))
    assert_nothing_written(ds, run, limits, tmp_path, capsys, "says the minimum-gain sweep compresses 1 dB",
                           "raws drop 0.566 dB")


def test_power_down_larger_end_must_be_the_printed_figure(ds, fake_run, tmp_path, capsys):
    run, limits = copy_run(fake_run, tmp_path)
    log = run / "spec" / "startup" / "tt" / "post.log"
    log.write_text(log.read_text().replace("idd_off_ua = 0.000256", "idd_off_ua = 0.000245"))
    assert_nothing_written(ds, run, limits, tmp_path, capsys, "idd_off_ua", "not the larger")


# ------------------------------------------------------------ the IIP3 over control beside the model


def control_rows(text, corner):
    """The rows of one corner's table in the iip3_control block, by k."""
    body = block(text, "iip3_control")
    part = body[body.index(f"{corner}: the model's figures from"):]
    rows = {}
    for line in part.splitlines()[1:]:
        if line.startswith("| ") and line[2].isdigit():
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[int(cells[0])] = cells
        elif rows and not line.startswith("|"):
            break
    return rows


def test_iip3_over_control_beside_the_model(ds, fake_run, tmp_path):
    run, limits = fake_run
    code, out, md = generate(ds, run, limits, tmp_path)
    assert code == 0
    check_png(out / ds.PNG_NAMES["fig7"])
    text = md.read_text()
    body = block(text, "iip3_control")
    assert "-20 dBm per tone at the output" in body and "-27 dBm" in body and "-10 dBm where it is" in body
    for corner in RUN_CORNERS:
        assert f"{corner}: the model's figures from twotone_long_{corner}.md" in body
        rows = control_rows(text, corner)
        assert sorted(rows) == list(range(9))
        printed = printed_figures(run / "spec" / "twotone" / corner / "post.log")
        for k, cells in rows.items():
            gain, iip3 = CONTROL[k][:2]
            assert float(cells[1]) == pytest.approx(CORNER_VDD[corner] * k / 8, abs=1e-3)
            assert cells[2] == {0: "in", 1: "in", 2: "in", 3: "edge"}.get(k, "out")
            assert cells[3] == f"{printed[f'pin_k{k}_high_dbm']:.2f} / {printed[f'pin_k{k}_low_dbm']:.2f}"
            # the model's gain 0.2 dB under the transistors', its IIP3 as its record holds it
            assert float(cells[6]) == pytest.approx(-MODEL_GAIN_BELOW, abs=0.006)
            assert float(cells[11]) == pytest.approx(iip3 + MODEL_IIP3_ABOVE, abs=0.006)
            higher, lower = (float(value) for value in cells[12].split(" / "))
            assert higher == pytest.approx(float(cells[11]) - printed[f"iip3_k{k}_dbm"], abs=0.006)
            assert lower == pytest.approx(float(cells[11]) - printed[f"iip3_k{k}_low_dbm"], abs=0.006)
            if k != RECTIFIER_K:
                # a cubic: the transistors' per-level IIP3 is the law's, less half its fundamental's
                # two-tone compression, 1 - 3 (A / A_iip3)^2; the model stands 1.5 dB above the law
                squeeze = 20 * math.log10(1 - 3 * 10 ** ((printed[f"pin_k{k}_high_dbm"] - iip3) / 10))
                assert higher == pytest.approx(MODEL_IIP3_ABOVE - squeeze / 2, abs=0.02)
                assert cells[9] == f"{printed[f'im3_slope_k{k}_low']:.2f} / {printed[f'im3_slope_k{k}_high']:.2f}"
    # the degree-two term at k = 6 gives slopes of 2 and the points' range says so
    assert "IM3 slopes run from 2.00 to 3.00 dB/dB" in body
    assert "its pair -40 / -30 dBm per tone" in body
    assert "Figure 7" in block(text, "fig7") and "fig7_iip3_over_control.png" in block(text, "fig7")


def test_a_missing_model_record_stops_the_generator(ds, fake_run, tmp_path, capsys):
    run, limits = copy_run(fake_run, tmp_path)
    (records_of(run) / "twotone_long_ss_cold.md").unlink()
    assert_nothing_written(ds, run, limits, tmp_path, capsys, "twotone_long_ss_cold.md", "no such model record")


@pytest.mark.parametrize("garble, message", [
    ("failed", "not complete"),
    ("no_k", "lacks k = 3"),
    ("other_corner", "not of ss_cold"),
    ("no_number", "holds no number"),
    ("no_table", "no section"),
])
def test_a_garbled_model_record_stops_the_generator(ds, fake_run, tmp_path, capsys, garble, message):
    run, limits = copy_run(fake_run, tmp_path)
    path = records_of(run) / "twotone_long_ss_cold.md"
    if garble == "failed":
        write_records(records_of(run), corners=("ss_cold",), failures=("swept gain, k = 3: a refused pair",))
    elif garble == "no_k":
        write_records(records_of(run), corners=("ss_cold",), drop_k=3)
    elif garble == "other_corner":
        path.write_text(path.read_text().replace("| corner | ss_cold:", "| corner | tt:"))
    elif garble == "no_number":
        text = path.read_text()
        row = next(line for line in text.splitlines() if line.startswith("| 5 | 1.0125 |"))
        cells = row.split("|")
        cells[4] = " — "
        path.write_text(text.replace(row, "|".join(cells)))
    elif garble == "no_table":
        path.write_text(path.read_text().replace("## Swept-gain IIP3", "## Swept gain"))
    assert_nothing_written(ds, run, limits, tmp_path, capsys, "twotone_long_ss_cold.md", message)


def test_missing_control_figure_stops_the_generator(ds, fake_run, tmp_path, capsys):
    run, limits = copy_run(fake_run, tmp_path)
    log = run / "spec" / "twotone" / "tt" / "post.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("iip3_k4_dbm")))
    assert_nothing_written(ds, run, limits, tmp_path, capsys, "twotone/tt/post.log", "iip3_k4_dbm")


def test_control_figure_that_its_raws_do_not_give_stops_the_generator(ds, fake_run, tmp_path, capsys):
    run, limits = copy_run(fake_run, tmp_path)
    log = run / "spec" / "twotone" / "ss_cold" / "post.log"
    log.write_text(re.sub(r"iip3_k6_low_dbm = \S+", "iip3_k6_low_dbm = -30.00", log.read_text()))
    assert_nothing_written(ds, run, limits, tmp_path, capsys, "iip3_k6_low_dbm", "not of one run")


def test_plot_of_iip3_over_control_is_small_and_names_the_run(ds, tmp_path):
    control = {"tt": {k: {"vctl": 1.8 * k / 8, "gain": CONTROL[k][0], "iip3_high": CONTROL[k][1],
                          "iip3_low": CONTROL[k][1] - 3} for k in range(9)}}
    model = {"tt": {"rows": {k: {"vctl": 1.8 * k / 8, "gain": CONTROL[k][0] - 0.2, "iip3": CONTROL[k][1] + 2}
                             for k in range(9)}, "pair": (-40.0, -30.0)}}
    ds.plot_iip3_over_control(control, model, LABEL, "extracted core", tmp_path / "fig7.png")
    check_png(tmp_path / "fig7.png")


# ------------------------------------------------------------ the pad's edge, the map, the level sense, the wake


def corner_part(text, name, corner, heading="the pad's edge at VCTL"):
    """One corner's part of a generated block whose corners each open with '{corner}: {heading}'."""
    body = block(text, name)
    start = body.index(f"{corner}: {heading}")
    later = [body.index(f"{other}: {heading}") for other in RUN_CORNERS if f"{other}: {heading}" in body[start + 1:]
             and body.index(f"{other}: {heading}") > start]
    return body[start:min(later)] if later else body[start:]


def point_row(text, point):
    line = next(line for line in text.splitlines() if line.startswith(f"| {point} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_the_pads_edge_map_sense_and_wake_give_their_known_answers(ds, fake_run, tmp_path):
    run, limits = fake_run
    code, out, md = generate(ds, run, limits, tmp_path)
    assert code == 0
    for name in ("fig8", "fig9"):
        check_png(out / ds.PNG_NAMES[name])
    text = md.read_text()

    # the pad's edge: N2 at 0.72 V, the steepest step midway between two points at 0.6925 V, 17 steps
    # over 40 dB/V (as the sp post script's own test has it)
    edge = table_row(block(text, "edge"), "tt")
    assert float(edge[1]) == pytest.approx(0.72, abs=3e-4)
    assert edge[3] == "0.6925" and edge[5] == "17" and float(edge[6]) > 0
    assert float(edge[4]) == pytest.approx(float(edge[2]) * 0.005, abs=2e-3)
    assert "S21 rises at every step across the edge at every corner." in block(text, "edge")

    # the map: the deck's edge, each point's trip, its outputs, the sag at k = 3 and the rise k = 0 to 1
    for corner in RUN_CORNERS:
        part = corner_part(text, "map", corner)
        assert part.startswith(f"{corner}: the pad's edge at VCTL {MAP_EDGE_V[corner]:.4f} V")
        assert f"the point above it at {MAP_EDGE_V[corner] + 0.02:.4f} V" in part
        assert f"largest sag within one pad state 0.500 dB (VCTL {CORNER_VDD[corner] * 3 / 4:.4f} V, -5 to 0 dBm)" in part
        assert f"+0.300 dB (-40 dBm, VCTL 0.0000 to {CORNER_VDD[corner] / 4:.4f} V)" in part
        assert point_row(part, "k = 3") == [f"k = 3", f"{CORNER_VDD[corner] * 3 / 4:.4f}", "-15", "-23.00",
                                            "-3.00 (at -20)", "-5.50", "in"]
        assert point_row(part, "k = 4 (VDD)")[2:6] == ["-15", "-18.00", "2.00 (at -20)", "5.00"]
        assert point_row(part, "20 mV above the edge")[1] == f"{MAP_EDGE_V[corner] + 0.02:.4f}"
        assert point_row(part, "k = 0")[2:5] == ["-40 (whole sweep)", "-57.50", "-"]
    body = block(text, "map")
    assert "it comes in at -15 dBm, the first level of the map's grid over the level sense's trips (-19.5 to -18 dBm" in body
    assert "map_out_sag (at most 1 dB) and map_vctl_rise (at least 0 dB) judge the largest sag, 0.500 dB" in body
    assert "carries neither the level sense nor stage 2's large-signal limit" in body

    # the level sense: trips, releases, hysteresis, engage times, hold, two tones and the deck's current
    sense = block(text, "sense")
    tt = table_row(sense, "tt")
    assert tt[1:9] == ["-19.5", "-18.0", "-18.0", "-28.0", "-26.0", "8.0", "40.0", "8.0"]
    assert float(tt[9]) == pytest.approx(1.2, abs=2e-3)
    assert tt[10:] == ["1 / 0", "512.5"]
    cold = table_row(sense, "ss_cold")
    assert cold[1:9] == ["-19.5", "-18.5", "-18.5", "-29.0", "-29.0", "9.5", "45.0", "8.0"]
    assert cold[10:] == ["1 / 1", "430.0"]
    assert "trips at -19.5 to -18 dBm and releases at -29 to -26 dBm; the hysteresis is 8 dB or more (tt)" in sense
    assert "The sense draws 430 to 512 uA (ss_cold to tt)" in sense
    assert "sense_hysteresis (at least 5 dB)" in sense
    assert "above the pad's edge the input attenuator engages at -19.5 to -18 dBm in" in block(text, "summary")

    # the wake: settled levels, the 2 dB overshoot at tt's maximum gain, settling times from EN at 50.5 ns
    wake = block(text, "wake")
    tt = table_row(wake, "tt")
    assert tt[1:3] == ["-27.500", "-5.800"]
    low, high = (float(value) for value in tt[3].split(" / "))
    assert low == pytest.approx(0.0, abs=0.01) and high == pytest.approx(2.0, abs=0.02)
    assert float(tt[4]) == pytest.approx(0.1495, abs=1e-3) and float(tt[5]) == pytest.approx(0.2995, abs=1e-3)
    assert tt[6] == "0.250 / 0.250" and tt[7] == "-39.5 / -39.5" and tt[8] == "in"
    cold = table_row(wake, "ss_cold")
    assert cold[1:3] == ["-25.500", "-6.600"]
    assert float(cold[5]) == pytest.approx(0.3995, abs=1e-3)
    assert "with a -10 dBm 1 GHz tone" in wake
    assert "The largest window stands 2.0" in wake and "(tt, VCTL = VDD)" in wake
    assert "wake_overshoot (at most 1 dB)" in wake

    # the figures' captions name the bench and the netlist; the rows are judged
    for name, bench in (("fig8", "map bench"), ("fig9", "wake bench")):
        caption = block(text, name)
        assert f"datasheet/{ds.PNG_NAMES[name]}" in caption
        assert f"From the {bench} of the {LABEL}, extracted core" in caption
    results = block(text, "results")
    for row in ("map_out_sag", "sense_trip_high", "sense_hysteresis", "wake_overshoot"):
        assert f"| {row} |" in results and f"| {row} | not measured" not in results


def replace_line(path, start, new):
    """The log's one line that starts with start, replaced by new (None: removed)."""
    lines = path.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(start)]
    assert len(found) == 1, f"{path}: {len(found)} lines start with {start!r}"
    if new is None:
        del lines[found[0]]
    else:
        lines[found[0]] = new
    path.write_text("\n".join(lines) + "\n")


def garble(spec, case):
    """Each way a record of the map, sense, wake or edge can be missing, garbled or of another corner."""
    tt, cold = (lambda bench: spec / bench / "tt"), (lambda bench: spec / bench / "ss_cold")
    if case == "map_missing":
        (cold("map") / "map_3.raw").unlink()
    elif case == "map_printed":
        replace_line(cold("map") / "post.log", "map_out_0dbm_k2_dbm", "map_out_0dbm_k2_dbm = 1.000")
    elif case == "map_reading":
        replace_line(tt("map") / "post.log", "map: 0.9000  -20", "map: 0.9000  -20   -12.00 out  0.7000  1.2000  0.200  1.782; "
                     "+0.000 +0.000 +0.000")
    elif case == "map_other_corner":
        shutil.copy(tt("map") / "map_2.raw", cold("map") / "map_2.raw")
    elif case == "map_edge":
        replace_line(cold("map") / "run.log", "pad_edge_v", None)
    elif case == "map_truncated":
        path = tt("map") / "map_4.raw"
        path.write_bytes(path.read_bytes()[:-5000])
    elif case == "sense_missing":
        (cold("sense") / "sense_hold.raw").unlink()
    elif case == "sense_printed":
        replace_line(tt("sense") / "post.log", "sense_hold_us", "sense_hold_us = 0.500")
    elif case == "sense_other_corner":
        shutil.copy(tt("sense") / "sense_stair_2.raw", cold("sense") / "sense_stair_2.raw")
    elif case == "sense_current":
        replace_line(tt("sense") / "run.log", "sense_idd_ua", None)
    elif case == "sense_bound":
        log = tt("sense") / "post.log"
        log.write_text(log.read_text() + "sense: vdd, pad in: quiet from the first level, so the release stands at "
                       "-20 dBm or above and the hysteresis below is an upper bound\n")
    elif case == "wake_missing":
        (cold("wake") / "wake_1.raw").unlink()
    elif case == "wake_truncated":
        path = tt("wake") / "wake_0.raw"
        path.write_bytes(path.read_bytes()[:-5000])
    elif case == "wake_other_corner":
        shutil.copy(tt("wake") / "wake_1.raw", cold("wake") / "wake_1.raw")
    elif case == "wake_window":
        replace_line(tt("wake") / "post.log", "wake vctlvdd:    320", "wake vctlvdd:    320  -5.800")
    elif case == "wake_level":
        (tt("wake") / "run.sp").write_text("placid_gain wake (hand-made)\n")
    elif case == "edge_printed":
        replace_line(cold("sp") / "post.log", "edge_slope_max_db_per_v", "edge_slope_max_db_per_v = 300.0")
    elif case == "edge_missing":
        (tt("sp") / "sp_edge_7.raw").unlink()


@pytest.mark.parametrize("case, names", [
    ("map_missing", ("ss_cold/map_3.raw",)),
    ("map_printed", ("map/ss_cold/post.log", "map_out_0dbm_k2_dbm", "not of one run")),
    ("map_reading", ("map/tt/post.log", "VCTL 0.9000 V, -20 dBm", "not of one run")),
    ("map_other_corner", ("map/ss_cold/post.log", "no reading at VCTL 0.9000 V")),
    ("map_edge", ("map/ss_cold/run.log", "pad_edge_v 0 times")),
    ("map_truncated", ("tt/map_4.raw",)),
    ("sense_missing", ("ss_cold/sense_hold.raw",)),
    ("sense_printed", ("sense/tt/post.log", "sense_hold_us", "not of one run")),
    ("sense_other_corner", ("sense/ss_cold/post.log", "sense_trip_edge_dbm", "not of one run")),
    ("sense_current", ("sense/tt/run.log", "sense_idd_ua 0 times")),
    ("sense_bound", ("sense/tt/post.log", "release at vdd is only a bound")),
    ("wake_missing", ("ss_cold/wake_1.raw",)),
    ("wake_truncated", ("tt/wake_0.raw",)),
    ("wake_other_corner", ("wake/ss_cold/post.log", "the window from 0 ns at vctlvdd", "not of one run")),
    ("wake_window", ("wake/tt/post.log", "the window from 320 ns at vctlvdd", "not of one run")),
    ("wake_level", ("wake/tt/run.sp", ".param pin 0 times")),
    ("edge_printed", ("sp/ss_cold/post.log", "edge_slope_max_db_per_v", "not of one run")),
    ("edge_missing", ("tt/sp_edge_7.raw",)),
])
def test_a_missing_garbled_or_other_corners_record_stops_the_generator(ds, fake_run, tmp_path, capsys, case, names):
    run, limits = copy_run(fake_run, tmp_path)
    garble(run / "spec", case)
    assert_nothing_written(ds, run, limits, tmp_path, capsys, *names)


def test_the_trip_along_a_staircase(ds):
    def readings(states):
        return [SimpleNamespace(level_dbm=float(level), state=state) for level, state in zip(MAP_LEVELS, states)]

    assert ds.trip_of(readings(["out", "out", "out", "in", "in", "in", "in"])) == (-15.0, False, [])
    assert ds.trip_of(readings(["in"] * 7)) == (None, True, [])
    assert ds.trip_of(readings(["out"] * 7)) == (None, False, [])
    assert ds.trip_of(readings(["out", "in", "in", "out", "in", "in", "in"])) == (-25.0, False, [-15.0])
