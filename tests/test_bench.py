"""Post-script helpers: grid look-up, figure printing, run folder"""

import numpy as np
import pytest

from placid_meas.bench import at_frequency, check_bias_running, figure, forced_vds, op_value, run_dir
from placid_meas.errors import MeasureError

from conftest import write_raw


def test_at_frequency_takes_the_exact_grid_point():
    freq = np.linspace(936e6, 1064e6, 65)
    values = np.arange(65.0)
    assert at_frequency(freq, values, 1e9) == 32.0


def test_at_frequency_refuses_a_missing_point():
    freq = np.array([0.99e9, 1.01e9])
    with pytest.raises(MeasureError, match="no sweep point"):
        at_frequency(freq, [1.0, 2.0], 1e9)


def test_figure_prints_name_equals_number(capsys):
    figure("s21_max_db", 18.81666)
    assert capsys.readouterr().out == "s21_max_db = 18.8167\n"


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_figure_refuses_a_non_finite_value(value):
    with pytest.raises(MeasureError, match="not finite"):
        figure("nf_max_db", value)


def test_run_dir_needs_the_signoff_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        run_dir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "missing"))
    with pytest.raises(MeasureError, match="does not exist"):
        run_dir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_dir() == tmp_path


def operating_point(tmp_path, d1_volts):
    plot = {
        "name": "Operating Point",
        "variables": [("v(v-sweep)", "voltage"), ("v(xdut.xcore.d1)", "voltage")],
        "rows": [[0.0, d1_volts]],
    }
    return write_raw(tmp_path / "op.raw", [plot])


def test_check_bias_running_passes_a_live_operating_point(tmp_path):
    check_bias_running(operating_point(tmp_path, 0.685))


def test_check_bias_running_refuses_the_zero_current_state(tmp_path):
    with pytest.raises(MeasureError, match="bias is off"):
        check_bias_running(operating_point(tmp_path, 0.002))


def test_op_value_takes_the_one_name_of_a_pair_that_exists(tmp_path):
    path = operating_point(tmp_path, 0.685)
    assert op_value(path, ("xdut.xcore.xs2_d1", "xdut.xcore.d1")) == pytest.approx(0.685)


def test_op_value_refuses_a_pair_with_no_name_found(tmp_path):
    path = operating_point(tmp_path, 0.685)
    with pytest.raises(MeasureError, match="0 of the names"):
        op_value(path, ("xdut.xcore.xs2_d2", "xdut.xcore.xs2.d2"))


def test_real_pair_checks_length_count_and_values():
    from placid_meas.checks import real_pair

    x, y = real_pair([1, 2, 3], [4.0, 5.0, 6.0], "levels", "gains", 3, "a sweep")
    assert x.tolist() == [1.0, 2.0, 3.0] and y.tolist() == [4.0, 5.0, 6.0]
    with pytest.raises(MeasureError, match="3 levels for 2 gains"):
        real_pair([1, 2, 3], [4, 5], "levels", "gains", 3, "a sweep")
    with pytest.raises(MeasureError, match="a sweep needs at least 3 levels, got 2"):
        real_pair([1, 2], [4, 5], "levels", "gains", 3, "a sweep")
    with pytest.raises(MeasureError, match="non-finite"):
        real_pair([1, float("nan"), 3], [4, 5, 6], "levels", "gains", 3, "a sweep")


def forced_point(tmp_path, names, values):
    plot = {
        "name": "Operating Point",
        "variables": [(f"v({name})", "voltage") for name in names],
        "rows": [list(values)],
    }
    return write_raw(tmp_path / "op.raw", [plot])


def test_forced_vds_on_the_extracted_names(tmp_path):
    # both names of f1 and f2 are there (one dangling on 1 ohm); d2's name says which is the core's
    names = ["xdut.xcore.d1", "xdut.xcore.xs2_d2", "xdut.xcore.xs1_f1", "xdut.xcore.xs1.f1",
             "xdut.xcore.xs2_f2", "xdut.xcore.xs2.f2"]
    path = forced_point(tmp_path, names, [0.7, 0.7 + 2e-6, 0.7 - 0.25e-6, 0.5, 0.7 + 8e-6, 0.5])
    vds = forced_vds(path)
    assert vds.mf1 == pytest.approx(0.25e-6, abs=1e-12)
    assert vds.mf2 == pytest.approx(-6e-6, abs=1e-12)
    assert vds.offset == pytest.approx(2e-6, abs=1e-12)


def test_forced_vds_on_the_schematic_names(tmp_path):
    names = ["xdut.xcore.d1", "xdut.xcore.xs2.d2", "xdut.xcore.xs1_f1", "xdut.xcore.xs1.f1",
             "xdut.xcore.xs2_f2", "xdut.xcore.xs2.f2"]
    path = forced_point(tmp_path, names, [0.7, 0.7, 0.5, 0.7 + 0.25e-6, 0.5, 0.7 - 3e-6])
    vds = forced_vds(path)
    assert (vds.mf1, vds.mf2) == (pytest.approx(-0.25e-6, abs=1e-12), pytest.approx(3e-6, abs=1e-12))


@pytest.mark.parametrize("names, message", [
    (["xdut.xcore.d1", "xdut.xcore.xs1_f1", "xdut.xcore.xs2_f2"], "0 of the names"),
    (["xdut.xcore.d1", "xdut.xcore.xs2_d2", "xdut.xcore.xs2.d2", "xdut.xcore.xs1_f1", "xdut.xcore.xs2_f2"],
     "2 of the names"),
    (["xdut.xcore.d1", "xdut.xcore.xs2_d2", "xdut.xcore.xs1_f1"], "xs2_f2"),
])
def test_forced_vds_refuses_missing_or_doubled_names(tmp_path, names, message):
    path = forced_point(tmp_path, names, [0.7] * len(names))
    with pytest.raises(MeasureError, match=message):
        forced_vds(path)
