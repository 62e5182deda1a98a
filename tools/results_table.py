"""Results table for the README from a sign-off run's spec/values.csv

The readers and the judgement of a row are functions, so the datasheet generator
(tools/datasheet.py) uses the same parse of values.csv and of the limits file.
"""

import csv
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def netlist_of(spec_dir, bench):
    """What the bench simulated: the drawn core extracted, or every block from its schematic;
    the model bench compares the Verilog-A model with that netlist."""
    runs = sorted((spec_dir / bench).glob("*/cells.spice"))
    if not runs:
        return "not run"
    text = runs[0].read_text()
    netlist = "core extracted" if re.search(r"^\* vga_core, extracted", text, re.MULTILINE) else "schematic"
    return f"model vs {netlist}" if bench == "model" else netlist


def read_limits(limits_path="signoff/placid_gain.limits.toml"):
    """The whole limits file: its [[corner]] and [[spec]] tables."""
    return tomllib.loads(Path(limits_path).read_text())


def read_figures(values_path):
    """Each row's figures by corner from values.csv; mismatch samples fall under their corner."""
    values_file = Path(values_path)
    if not values_file.is_file():
        raise FileNotFoundError(f"{values_file} is missing; run signoff first")
    figures = {}
    with values_file.open() as handle:
        for record in csv.DictReader(handle):
            # a mismatch sample, or a point of a row's "at" grid (temp=..., vdd=...), falls under its corner
            corner = record["where"].split(" sample")[0].split(" ")[0]
            figures.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return figures


@dataclass
class RowResult:
    """One [[spec]] row judged at each corner: the worst sample a corner, the margin to the limit
    (positive when met) and the corner with the least margin."""

    name: str
    label: str
    bound: str
    unit: str
    measured: bool
    values: dict = field(default_factory=dict)
    margins: dict = field(default_factory=dict)
    worst_corner: str = ""
    result: str = "not measured"

    @property
    def worst_value(self):
        return self.values.get(self.worst_corner)

    @property
    def worst_margin(self):
        return self.margins.get(self.worst_corner)


def at_words(row):
    """' (worst over temp -40 to 105, vdd 1.62 to 1.98)' for a row run over an "at" grid"""
    if "at" not in row:
        return ""
    spans = []
    for key, values in row["at"].items():
        values = values if isinstance(values, list) else [values]
        spans.append(f"{key} {min(values):g}" + (f" to {max(values):g}" if len(values) > 1 else ""))
    return f" (worst over {', '.join(spans)})"


def judge(row, figures, corners=CORNERS):
    """A row of the limits file against the run's figures."""
    name = row["name"]
    is_min = "min" in row
    limit = row["min"] if is_min else row["max"]
    worst = min if is_min else max
    judged = RowResult(
        name=name,
        label=name + (f" ({row['samples']} samples)" if "samples" in row else "") + at_words(row),
        bound=f"min {limit}" if is_min else f"max {limit}",
        unit=row.get("unit", ""),
        measured=name in figures,
    )
    for corner in corners:
        values = figures.get(name, {}).get(corner)
        if not values:
            continue
        value = worst(values)
        judged.values[corner] = value
        judged.margins[corner] = value - limit if is_min else limit - value
    if judged.margins:
        judged.worst_corner = min(judged.margins, key=judged.margins.get)
    if judged.measured:
        met = all(margin >= 0 for margin in judged.margins.values())
        judged.result = ("stretch, " if row.get("stretch") else "") + ("met" if met else "missed")
    return judged


def main(values_path="build/signoff/placid_gain/spec/values.csv",
         limits_path="signoff/placid_gain.limits.toml"):
    try:
        figures = read_figures(values_path)
    except FileNotFoundError as error:
        sys.exit(f"results_table: {error}")
    spec_dir = Path(values_path).parent
    rows = read_limits(limits_path)["spec"]

    print("| row | limit | " + " | ".join(CORNERS) + " | netlist | result |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|")
    for row in rows:
        judged = judge(row, figures)
        cells = []
        for corner in CORNERS:
            if corner not in judged.values:
                cells.append("-" if judged.measured or row.get("corners") else "not measured")
                continue
            missed = "" if judged.margins[corner] >= 0 else " (missed)"
            cells.append(f"{judged.values[corner]:.4g}{missed}")
        netlist = netlist_of(spec_dir, row["figure"].split(".")[0])
        print(f"| {judged.label} | {judged.bound} {judged.unit} | " + " | ".join(cells)
              + f" | {netlist} | {judged.result} |")


if __name__ == "__main__":
    main(*sys.argv[1:])
