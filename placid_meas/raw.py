"""Reader for ngspice raw files, binary and ASCII."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from placid_meas.errors import RawError

__all__ = ["Plot", "RawError", "read_raw", "read_plot"]

# keys that may open a plot
_OPENING_KEYS = ("title", "date", "plotname")
_NEXT_PLOT = re.compile(rb"\n[ \t]*(Title|Date|Plotname):", re.IGNORECASE)
_VOLTAGE = re.compile(r"^v\(([^,()]+)\)$")
_CURRENT = re.compile(r"^i\(([^,()]+)\)$")


def _canonical(name: str) -> str:
    """Fold v(x) to x and i(x) to x#branch, case-insensitively."""
    text = "".join(name.split()).lower()
    match = _VOLTAGE.match(text)
    if match:
        return match.group(1)
    match = _CURRENT.match(text)
    if match:
        return match.group(1) + "#branch"
    return text


@dataclass
class Plot:
    """One plot (analysis) of a raw file."""

    title: str
    name: str
    flags: str
    scale: str
    vectors: dict[str, np.ndarray]
    types: dict[str, str] = field(default_factory=dict)
    path: str = ""

    def get(self, name: str) -> np.ndarray:
        """Vector by name: case-insensitive, v(x) = x, i(x) = x#branch."""
        if name in self.vectors:
            return self.vectors[name]
        wanted = _canonical(name)
        hits = [stored for stored in self.vectors if _canonical(stored) == wanted]
        if len(hits) == 1:
            return self.vectors[hits[0]]
        if not hits:
            raise RawError(
                f"{self.path}: plot '{self.name}' has no vector '{name}'; "
                f"it has: {', '.join(self.vectors)}"
            )
        raise RawError(
            f"{self.path}: plot '{self.name}': '{name}' is ambiguous "
            f"between {', '.join(hits)}"
        )

    @property
    def scale_values(self) -> np.ndarray:
        """Scale vector (time, frequency, ...) as real numbers."""
        return np.real(self.vectors[self.scale]).astype(float)

    def __repr__(self) -> str:
        return (
            f"Plot(name={self.name!r}, flags={self.flags!r}, "
            f"points={len(self.vectors[self.scale])}, vectors={list(self.vectors)})"
        )


def read_raw(path: str | Path) -> list[Plot]:
    """All plots of an ngspice raw file, binary or ASCII, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data.strip():
        raise RawError(f"{path}: raw file is empty")
    plots: list[Plot] = []
    position = 0
    while True:
        position = _skip_blank(data, position)
        if position >= len(data):
            break
        plot, position = _read_one(data, position, path, len(plots) + 1)
        plots.append(plot)
    return plots


def read_plot(path: str | Path, name_contains: str) -> Plot:
    """The one plot whose Plotname contains the text (case-insensitive)."""
    plots = read_raw(path)
    hits = [plot for plot in plots if name_contains.lower() in plot.name.lower()]
    names = ", ".join(repr(plot.name) for plot in plots)
    if not hits:
        raise RawError(f"{path}: no plot named like '{name_contains}'; plots: {names}")
    if len(hits) > 1:
        raise RawError(
            f"{path}: {len(hits)} plots named like '{name_contains}' ({names}); "
            "use read_raw and pick one"
        )
    return hits[0]


def _skip_blank(data: bytes, position: int) -> int:
    while position < len(data) and data[position] in b" \t\r\n":
        position += 1
    return position


def _next_line(data: bytes, position: int, path: Path) -> tuple[str, int]:
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    try:
        line = data[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawError(f"{path}: garbled header at byte {position}") from None
    return line, end + 1


def _read_one(data: bytes, position: int, path: Path, number: int) -> tuple[Plot, int]:
    where = f"{path}: plot {number}"
    header: dict[str, str] = {}
    names: list[str] = []
    types: list[str] = []
    section = ""

    # header lines
    first = True
    while not section:
        if position >= len(data):
            missing = "Variables" if not names else "Values/Binary"
            raise RawError(f"{where}: header ends without a {missing} section")
        start = position
        line, position = _next_line(data, position, path)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or (first and key not in _OPENING_KEYS):
            raise RawError(f"{where}: garbled header line at byte {start}: {line[:60]!r}")
        first = False
        if key == "variables":
            count = _count(header, "no. variables", where)
            pending = [value] if value.strip() else []
            while len(pending) < count:
                if position >= len(data):
                    raise RawError(f"{where}: variable list is truncated")
                line, position = _next_line(data, position, path)
                if line.strip():
                    pending.append(line)
            for index, entry in enumerate(pending):
                fields = entry.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawError(f"{where}: garbled variable line {entry.strip()!r}")
                names.append(fields[1])
                types.append(fields[2])
        elif key in ("values", "binary"):
            if not names:
                raise RawError(f"{where}: no Variables section before {key.title()}")
            section = key
        else:
            header[key] = value.strip()

    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in header:
            raise RawError(f"{where}: header has no '{required.title()}' line")
    n_vars = _count(header, "no. variables", where)
    n_points = _count(header, "no. points", where)
    flags = header["flags"].lower().split()
    if "unpadded" in flags:
        raise RawError(f"{where}: unpadded raw files are not supported")
    is_complex = "complex" in flags
    if not is_complex and "real" not in flags:
        raise RawError(f"{where}: unknown flags '{header['flags']}'")
    if len(names) != n_vars:
        raise RawError(f"{where}: {len(names)} variables listed, header says {n_vars}")

    # data section
    if section == "binary":
        table, position = _binary(data, position, n_points, n_vars, is_complex, where)
    else:
        table, position = _ascii(data, position, n_points, n_vars, is_complex, where)

    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index].copy())
    scale = names[0]
    if not np.all(np.isfinite(vectors[scale])):
        raise RawError(f"{where}: non-finite values in the scale '{scale}'")
    plot = Plot(
        title=header.get("title", ""),
        name=header["plotname"],
        flags="complex" if is_complex else "real",
        scale=scale,
        vectors=vectors,
        types=dict(zip(names, types)),
        path=str(path),
    )
    return plot, position


def _count(header: dict[str, str], key: str, where: str) -> int:
    if key not in header:
        raise RawError(f"{where}: header has no '{key.title()}' line")
    try:
        value = int(header[key])
    except ValueError:
        raise RawError(f"{where}: bad '{key.title()}' count '{header[key]}'") from None
    if value < 1:
        raise RawError(f"{where}: '{key.title()}' is {value}; nothing to measure")
    return value


def _binary(data, position, n_points, n_vars, is_complex, where):
    width = 16 if is_complex else 8
    size = n_points * n_vars * width
    if len(data) - position < size:
        raise RawError(
            f"{where}: truncated binary data: {len(data) - position} bytes, "
            f"{n_points} points x {n_vars} variables need {size}"
        )
    values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(n_points, n_vars), position + size


def _ascii(data, position, n_points, n_vars, is_complex, where):
    match = _NEXT_PLOT.search(data, position)
    end = match.start() + 1 if match else len(data)
    if match is None and not data.endswith(b"\n"):
        raise RawError(f"{where}: truncated ASCII data (no final newline)")
    try:
        tokens = data[position:end].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawError(f"{where}: garbled ASCII data") from None
    stride = n_vars + 1
    if len(tokens) < n_points * stride:
        raise RawError(
            f"{where}: truncated ASCII data: {len(tokens)} entries, "
            f"{n_points} points x {n_vars} variables need {n_points * stride}"
        )
    if len(tokens) > n_points * stride:
        raise RawError(
            f"{where}: {len(tokens)} ASCII entries, more than "
            f"{n_points} points x {n_vars} variables"
        )
    rows = [tokens[point * stride:(point + 1) * stride] for point in range(n_points)]
    for point, row in enumerate(rows):
        if row[0] != str(point):
            raise RawError(f"{where}: ASCII point {point} is numbered {row[0]}")
    cells = [cell for row in rows for cell in row[1:]]
    try:
        if is_complex:
            if any(cell.count(",") != 1 for cell in cells):
                raise RawError(f"{where}: ASCII value without 're,im' form in a complex plot")
            pairs = np.array(",".join(cells).split(","), dtype=float)
            table = (pairs[0::2] + 1j * pairs[1::2]).reshape(n_points, n_vars)
        else:
            table = np.array(cells, dtype=float).reshape(n_points, n_vars)
    except ValueError as error:
        if isinstance(error, RawError):
            raise
        raise RawError(f"{where}: garbled ASCII value ({error})") from None
    return table, end
