"""Merge the parallel fingers and strips of an extracted netlist into multi-finger devices"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = ("nfet", "pfet")
SUMMED = ("w", "ad", "as", "pd", "ps")


def parse(line):
    """(name, nets, model, parameters) of one X line."""
    fields = line.split()
    words = [field for field in fields[1:] if "=" not in field]
    parameters = OrderedDict()
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            parameters[key.lower()] = float(value)
    return fields[0], words[:-1], words[-1], parameters


def merge(text):
    """The netlist with every set of parallel MOS fingers and resistor strips as one device.

    MOS fingers with the same model, gate, channel ends, body and L become one device with the
    summed W, junction areas and perimeters and nf = the number of fingers, as a schematic draws
    it; strips of one resistor become one instance with m and mult = the number of strips, so
    value and mismatch scale as for the strips. Every other line is kept as it is.
    """
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)

    groups = OrderedDict()
    kept = []
    for line in lines:
        if not re.match(r"x", line, re.IGNORECASE):
            kept.append(line)
            continue
        name, nets, model, parameters = parse(line)
        kind = model.split("__")[-1]
        if kind.startswith(MOS) and len(nets) == 4:
            drain, gate, source, body = nets
            swapped = drain > source
            if swapped:
                drain, source = source, drain
                for first, second in (("ad", "as"), ("pd", "ps")):
                    parameters[first], parameters[second] = parameters.get(second, 0.0), parameters.get(first, 0.0)
            key = ("mos", model, drain, gate, source, body, parameters.get("l"), parameters.get("w"))
        elif kind.startswith("res_") and len(nets) == 2:
            key = ("res", model, *sorted(nets), parameters.get("l"), parameters.get("w"))
        else:
            kept.append(line)
            continue
        if key not in groups:
            groups[key] = {"name": name, "nets": nets if key[0] == "res" else [key[2], key[3], key[4], key[5]],
                           "model": model, "parameters": parameters, "count": 0, "sums": dict.fromkeys(SUMMED, 0.0)}
            kept.append(key)
        group = groups[key]
        group["count"] += 1
        for field in SUMMED:
            group["sums"][field] += parameters.get(field, 0.0)

    out = []
    for item in kept:
        if not isinstance(item, tuple):
            out.append(item)
            continue
        group = groups[item]
        parameters = dict(group["parameters"])
        count = group["count"]
        if item[0] == "mos":
            parameters.update({field: group["sums"][field] for field in SUMMED})
            parameters["nf"] = count
        elif count > 1:
            parameters["m"] = count
            parameters["mult"] = count
        values = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
        out.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} {values}")
    return "\n".join(out) + "\n"


def main(source, target):
    text = Path(source).read_text()
    merged = merge(text)
    before = sum(1 for line in text.splitlines() if re.match(r"x", line, re.IGNORECASE))
    after = sum(1 for line in merged.splitlines() if re.match(r"x", line, re.IGNORECASE))
    if before == 0:
        sys.exit(f"merge_fingers: {source} has no devices")
    header = f"* {Path(source).name} with its parallel fingers and strips merged by tools/merge_fingers.py\n"
    Path(target).write_text(header + merged)
    print(f"merge_fingers: {before} devices in {source}, {after} in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    main(*sys.argv[1:])
