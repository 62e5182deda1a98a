"""Shared helpers: ngspice runs and hand-made raw files."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def run_deck(tmp_path):
    """Copy a deck from tests/cases to tmp_path, edit lines, run ngspice -b."""

    def run(deck: str, replace: dict[str, str] | None = None) -> Path:
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH")
        text = (CASES / deck).read_text()
        for old, new in (replace or {}).items():
            assert old in text, f"{deck} has no line '{old}' to replace"
            text = text.replace(old, new)
        (tmp_path / deck).write_text(text)
        result = subprocess.run(
            ["ngspice", "-b", deck],
            cwd=tmp_path,
            capture_output=True,
            text=True,
            timeout=120,
        )
        log = result.stdout + result.stderr
        assert result.returncode == 0, f"ngspice failed on {deck}:\n{log}"
        raw = tmp_path / deck.replace(".cir", ".raw")
        assert raw.is_file(), f"{deck} wrote no {raw.name}:\n{log}"
        return raw

    return run


def write_raw(path: Path, plots: list[dict], binary: bool = True) -> Path:
    """Write plots in ngspice raw layout.

    Each plot: name, variables [(name, type)], rows (points x variables),
    optional title. Complex rows make a complex plot.
    """
    chunks = []
    for plot in plots:
        rows = np.asarray(plot["rows"])
        is_complex = np.iscomplexobj(rows)
        points, count = rows.shape
        header = [
            f"Title: {plot.get('title', 'hand-made')}",
            "Date: Thu Jan  1 00:00:00  2026",
            f"Plotname: {plot['name']}",
            f"Flags: {'complex' if is_complex else 'real'}",
            f"No. Variables: {count}",
            f"No. Points: {points}",
            "Variables:",
        ]
        header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(plot["variables"])]
        if binary:
            header.append("Binary:")
            chunks.append(("\n".join(header) + "\n").encode())
            if is_complex:
                values = np.empty(rows.shape + (2,))
                values[..., 0], values[..., 1] = rows.real, rows.imag
            else:
                values = rows
            chunks.append(np.ascontiguousarray(values, dtype="<f8").tobytes())
        else:
            header.append("Values:")
            lines = []
            for point, row in enumerate(rows):
                cells = [f"{z.real:.15e},{z.imag:.15e}" if is_complex else f"{z:.15e}" for z in row]
                lines.append(f" {point}\t" + "\n\t".join(cells))
                lines.append("")
            chunks.append(("\n".join(header + lines) + "\n").encode())
    path.write_bytes(b"".join(chunks))
    return path
