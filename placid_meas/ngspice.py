"""Running a committed ngspice deck in a run folder of its own, outside signoff's benches."""

import re
import subprocess
from pathlib import Path

from placid_meas.errors import MeasureError

__all__ = ["NGSPICE_ERROR", "run_deck"]

# an ngspice log line that voids a run; a card parameter that a model does not know is one
# (ngspice would only warn and keep the model's default)
NGSPICE_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|Unable to open input file|^Too (few|many) parameters|"
    r"unknown model|could not find a valid modelname|unrecognized parameter",
    re.MULTILINE | re.IGNORECASE,
)


def run_deck(folder, deck, timeout_s=None):
    """ngspice -b on a deck already in folder, its log beside it; any error in the log, a non-zero
    exit, a missing ngspice or a time-out fails the run with MeasureError."""
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    try:
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=timeout_s)
    except FileNotFoundError:
        raise MeasureError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran past {timeout_s} s on {deck}; see {log}") from None
    text = log.read_text(errors="replace")
    found = NGSPICE_ERROR.search(text)
    if done.returncode != 0 or found:
        if found:
            start = text.rfind("\n", 0, found.start()) + 1
            end = text.find("\n", found.end())
            reason = text[start : end if end >= 0 else len(text)].strip()
        else:
            reason = f"exit code {done.returncode}"
        raise MeasureError(f"ngspice failed on {deck} in {folder}: {reason}; see {log}")
    return log
