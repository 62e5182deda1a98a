"""Raw file reader: formats, names and failures."""

import numpy as np
import pytest

from conftest import write_raw
from placid_meas.raw import RawError, read_plot, read_raw

FREQ = np.array([1e8, 1e9, 2e9])
AC_ROWS = np.column_stack([FREQ + 0j, [0.5 + 0.1j, 0.4 - 0.2j, 0.3 + 0.3j], [-1e-3j, 2e-3, 3e-3 + 1e-3j]])
TRAN_ROWS = np.column_stack([[0.0, 1e-9, 3e-9, 4e-9], [0.0, 0.1, -0.2, 0.3], [1.8, 1.8, 1.7, 1.8]])

# one AC and one transient plot, old and new vector names
AC_PLOT = {"name": "AC Analysis", "variables": [("frequency", "frequency"), ("v(out)", "voltage"), ("i(vdd)", "current")], "rows": AC_ROWS}
TRAN_PLOT = {"name": "Transient Analysis", "variables": [("time", "time"), ("out", "voltage"), ("vdd#branch", "current")], "rows": TRAN_ROWS}


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_two_plots_round_trip(tmp_path, binary):
    path = write_raw(tmp_path / "two.raw", [AC_PLOT, TRAN_PLOT], binary=binary)
    ac, tran = read_raw(path)
    assert (ac.name, ac.flags, ac.scale, ac.title) == ("AC Analysis", "complex", "frequency", "hand-made")
    assert (tran.name, tran.flags, tran.scale) == ("Transient Analysis", "real", "time")
    np.testing.assert_array_equal(ac.get("v(out)"), AC_ROWS[:, 1])
    np.testing.assert_array_equal(ac.scale_values, FREQ)
    np.testing.assert_array_equal(tran.get("time"), TRAN_ROWS[:, 0])
    assert np.iscomplexobj(ac.get("out")) and not np.iscomplexobj(tran.get("out"))


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_name_folding(tmp_path, binary):
    ac, tran = read_raw(write_raw(tmp_path / "names.raw", [AC_PLOT, TRAN_PLOT], binary=binary))
    for plot, rows in ((ac, AC_ROWS), (tran, TRAN_ROWS)):
        for name in ("out", "OUT", "v(out)", "V(Out)", "v( out )"):
            np.testing.assert_array_equal(plot.get(name), rows[:, 1])
        for name in ("i(vdd)", "I(VDD)", "vdd#branch", "VDD#branch"):
            np.testing.assert_array_equal(plot.get(name), rows[:, 2])


def test_missing_vector_names_it(tmp_path):
    plot = read_raw(write_raw(tmp_path / "a.raw", [AC_PLOT]))[0]
    with pytest.raises(RawError, match=r"no vector 'v\(p2\)'.*frequency, v\(out\), i\(vdd\)") as error:
        plot.get("v(p2)")
    assert "a.raw" in str(error.value)


def test_read_plot_by_name(tmp_path):
    path = write_raw(tmp_path / "two.raw", [AC_PLOT, TRAN_PLOT])
    assert read_plot(path, "transient").name == "Transient Analysis"
    with pytest.raises(RawError, match="no plot named like 'Noise Spectral Density'"):
        read_plot(path, "Noise Spectral Density")
    with pytest.raises(RawError, match="2 plots named like 'Analysis'"):
        read_plot(path, "Analysis")


def test_missing_and_empty_file(tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")
    with pytest.raises(RawError, match="no such raw file"):
        read_plot(tmp_path / "absent.raw", "AC")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(tmp_path / "empty.raw")
    assert issubclass(RawError, ValueError)


@pytest.mark.parametrize("cut", [1, 8, 95])
def test_truncated_binary(tmp_path, cut):
    path = write_raw(tmp_path / "t.raw", [AC_PLOT, TRAN_PLOT])
    path.write_bytes(path.read_bytes()[:-cut])
    with pytest.raises(RawError, match="truncated binary"):
        read_raw(path)


def test_truncated_ascii(tmp_path):
    path = write_raw(tmp_path / "t.raw", [TRAN_PLOT, AC_PLOT], binary=False)
    text = path.read_bytes()
    # whole last point gone
    last_point = text.rfind(b"\n 2\t")
    path.write_bytes(text[:last_point + 1])
    with pytest.raises(RawError, match="truncated ASCII"):
        read_raw(path)
    # cut inside the last number
    path.write_bytes(text.rstrip()[:-4])
    with pytest.raises(RawError, match="truncated ASCII"):
        read_raw(path)
    # first plot short of a value: the second plot starts too early
    first = text.replace(b"\t1.700000000000000e+00\n\n 3", b"\n 3", 1)
    assert first != text
    path.write_bytes(first)
    with pytest.raises(RawError, match="truncated ASCII"):
        read_raw(path)


@pytest.mark.parametrize(
    "old, new, message",
    [
        (b"Variables:\n", b"", "garbled header line .*frequency"),
        (b"Variables:\n" + b"\t0\tfrequency\tfrequency\n\t1\tv(out)\tvoltage\n\t2\ti(vdd)\tcurrent\nBinary:\n", b"", "header ends without a Variables section|garbled"),
        (b"Binary:\n", b"", "header ends without a Values/Binary section|garbled"),
        (b"No. Points: 3", b"No. Points: three", "bad 'No. Points' count"),
        (b"No. Points: 3", b"No. Points: 0", "nothing to measure"),
        (b"No. Variables: 3", b"No. Variables: 4", "variable list is truncated|garbled variable line"),
        (b"Flags: complex", b"Flags: sideways", "unknown flags"),
        (b"Plotname: AC Analysis\n", b"", "no 'Plotname' line"),
        (b"Title: hand-made", b"\x00\x13\x7fgarbage", "garbled header"),
        (b"\t1\tv(out)", b"\t7\tv(out)", "garbled variable line"),
    ],
)
def test_garbled_header(tmp_path, old, new, message):
    path = write_raw(tmp_path / "g.raw", [AC_PLOT])
    text = path.read_bytes()
    assert old in text
    path.write_bytes(text.replace(old, new, 1))
    with pytest.raises(RawError, match=message):
        read_raw(path)


def test_trailing_garbage(tmp_path):
    path = write_raw(tmp_path / "g.raw", [TRAN_PLOT])
    path.write_bytes(path.read_bytes() + b"\xff\xfe junk")
    with pytest.raises(RawError, match="garbled header"):
        read_raw(path)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_non_finite_scale(tmp_path, binary):
    rows = TRAN_ROWS.copy()
    rows[2, 0] = np.nan
    plot = dict(TRAN_PLOT, rows=rows)
    with pytest.raises(RawError, match="non-finite values in the scale 'time'"):
        read_raw(write_raw(tmp_path / "n.raw", [plot], binary=binary))
