"""Results table for the README from a sign-off run's spec/values.csv"""

import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def netlist_of(spec_dir, bench):
    """What the bench simulated: the drawn core extracted, or every block from its schematic."""
    runs = sorted((spec_dir / bench).glob("*/cells.spice"))
    if not runs:
        return "not run"
    text = runs[0].read_text()
    if re.search(r"^\* vga_core, extracted", text, re.MULTILINE):
        return "core extracted"
    return "schematic"


def main(values_path="build/signoff/placid_gain/spec/values.csv",
         limits_path="signoff/placid_gain.limits.toml"):
    values_file = Path(values_path)
    if not values_file.is_file():
        sys.exit(f"results_table: {values_file} is missing; run signoff first")
    rows = tomllib.loads(Path(limits_path).read_text())["spec"]

    # collect each row's figures by corner; mismatch samples keep their worst
    figures = {}
    with values_file.open() as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(" sample")[0]
            figures.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))

    print("| row | limit | " + " | ".join(CORNERS) + " | netlist | result |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|")
    for row in rows:
        name = row["name"]
        unit = row.get("unit", "")
        bound = f"min {row['min']}" if "min" in row else f"max {row['max']}"
        worst = min if "min" in row else max
        cells = []
        met = True
        measured = name in figures
        for corner in CORNERS:
            values = figures.get(name, {}).get(corner)
            if not values:
                cells.append("-" if measured or row.get("corners") else "not measured")
                continue
            value = worst(values)
            ok = value >= row["min"] if "min" in row else value <= row["max"]
            met &= ok
            cells.append(f"{value:.4g}" + ("" if ok else " (missed)"))
        if not measured:
            result = "not measured"
        elif row.get("stretch"):
            result = "stretch, met" if met else "stretch, missed"
        else:
            result = "met" if met else "missed"
        label = name + (f" ({row['samples']} samples)" if "samples" in row else "")
        netlist = netlist_of(values_file.parent, row["figure"].split(".")[0])
        print(f"| {label} | {bound} {unit} | " + " | ".join(cells) + f" | {netlist} | {result} |")


if __name__ == "__main__":
    main(*sys.argv[1:])
