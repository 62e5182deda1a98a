"""Readable names for the devices of an extracted subcircuit."""

import re

from placid_meas.errors import MeasureError

__all__ = ["device_labels"]

# devices with three named terminals before the body
_MOS = ("nfet", "pfet")


def device_labels(text: str, subckt: str) -> dict[str, str]:
    """Instance name (lower case) -> 'model net net ...' for each X line of one .subckt.

    A MOS device is labelled by its gate and its two channel ends in name order, a two-terminal
    device by both ends in name order, so the fingers and strips of one schematic device share
    a label whichever way the extraction turned them.
    """
    lines = _joined(text)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(subckt)}\b", line, re.IGNORECASE)), None)
    if start is None:
        raise MeasureError(f"no .subckt {subckt} in the netlist")
    labels = {}
    for line in lines[start + 1:]:
        if re.match(r"\.ends\b", line, re.IGNORECASE):
            return labels
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        words = [field for field in fields[1:] if "=" not in field]
        if len(words) < 3:
            raise MeasureError(f"device line too short: {line[:60]!r}")
        model = words[-1].split("__")[-1]
        nets = words[:-1]
        if any(model.startswith(kind) for kind in _MOS):
            nets = [f"g={nets[1]}"] + sorted((nets[0], nets[2]))
        else:
            nets = sorted(nets)
        labels[fields[0].lower()] = " ".join([model] + nets)
    raise MeasureError(f".subckt {subckt} has no .ends")


def _joined(text: str) -> list[str]:
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines
