"""tools/records.py: the gain step's envelope and settling on hand-made traces, the two-tone pairs'
third-order check, and records that fail for want of a raw file or a card"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from conftest import write_raw
from placid_meas.errors import MeasureError
from placid_meas.ngspice import NGSPICE_ERROR
from placid_meas.twotone import TwoToneResult

TOOL = Path(__file__).resolve().parent.parent / "tools" / "records.py"

F0 = 1e9
TAU = 30e-9
A_HIGH = 0.044  # V at rfout, maximum gain
A_LOW = 0.0031  # V at rfout, minimum gain
EMF = 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (-40 / 10))  # -40 dBm available from 50 ohm


@pytest.fixture(scope="module")
def records():
    spec = importlib.util.spec_from_file_location("records", TOOL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def time_grid(stop, mean_step=20e-12):
    # ngspice-like steps with some jitter
    steps = np.random.default_rng(5).uniform(0.75 * mean_step, 1.25 * mean_step, int(stop / (0.75 * mean_step)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 1e-12], stop)


def stepped_amplitude(time, t_down, t_up):
    """A_HIGH, then an exponential to A_LOW from t_down, then an exponential back from t_up."""
    amplitude = np.full_like(time, A_HIGH)
    down = (time >= t_down) & (time < t_up)
    amplitude[down] = A_LOW + (A_HIGH - A_LOW) * np.exp(-(time[down] - t_down) / TAU)
    up = time >= t_up
    at_up = A_LOW + (A_HIGH - A_LOW) * math.exp(-(t_up - t_down) / TAU)
    amplitude[up] = A_HIGH + (at_up - A_HIGH) * np.exp(-(time[up] - t_up) / (TAU / 3))
    return amplitude


def settle_down(band_db):
    # A_LOW (1 + x) with 20 log10(1 + x) = band: (A_HIGH - A_LOW) exp(-t / TAU) = A_LOW (10^(band/20) - 1)
    return TAU * math.log((A_HIGH - A_LOW) / (A_LOW * (10 ** (band_db / 20) - 1)))


def settle_up(band_db):
    # approaching A_HIGH from below: A_HIGH (1 - x) with 20 log10(1 - x) = -band
    at_up = A_LOW + (A_HIGH - A_LOW) * math.exp(-1e-6 / TAU)
    return TAU / 3 * math.log((A_HIGH - at_up) / (A_HIGH * (1 - 10 ** (-band_db / 20))))


def test_envelope_follows_a_known_amplitude(records):
    time = time_grid(1.5e-6)
    amplitude = stepped_amplitude(time, 0.3e-6, 1.3e-6)
    v = amplitude * np.sin(2 * np.pi * F0 * time + 0.7) + 1e-3  # a constant offset averages out
    centres, found = records.envelope(time, v, F0)
    assert np.allclose(np.diff(centres), 1e-9)
    expected = stepped_amplitude(centres, 0.3e-6, 1.3e-6)
    steady = (centres < 0.3e-6 - 1e-9) | ((centres > 0.7e-6) & (centres < 1.3e-6 - 1e-9))
    np.testing.assert_allclose(found[steady], expected[steady], rtol=2e-6)
    # while the amplitude moves, a one-period window reads it to within (T / TAU) (dA / A) / (4 pi):
    # 2.5e-3 just after the step, 3e-5 where it is 0.1 dB from its end
    moving = (centres > 0.3e-6 + 1e-9) & (centres < 0.7e-6)
    np.testing.assert_allclose(found[moving], expected[moving], rtol=3e-3)


def test_envelope_refuses_a_trace_shorter_than_its_window(records):
    time = np.linspace(0, 0.8e-9, 50)
    with pytest.raises(MeasureError):
        records.envelope(time, np.sin(2 * np.pi * F0 * time), F0)


def test_settling_time_of_a_known_exponential(records):
    times = np.arange(0, 1e-6, 1e-9)
    level = 20 * np.log10(stepped_amplitude(times, 0.1e-6, 2e-6) / A_LOW)
    for band in (1.0, 0.1):
        found = records.settling_time_db(times, level, 0.1e-6, 0.9e-6, 0.0, band)
        assert found == pytest.approx(settle_down(band), abs=0.05e-9)


def test_settling_time_refuses_a_level_that_never_settles_or_never_moves(records):
    times = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(MeasureError, match="does not settle"):
        records.settling_time_db(times, 1.0 - times / 1e-6, 0.0, 0.9e-6, 0.0, 0.01)
    with pytest.raises(MeasureError, match="no step seen"):
        records.settling_time_db(times, np.zeros_like(times), 0.0, 0.9e-6, 0.0, 0.1)


def write_gain_step(folder, t_down=0.5e-6, t_up=1.5e-6, stop=2.5e-6):
    """A hand-made gain-step record: the tone stepped down and up as known exponentials, VCTL's
    5 ns edges centred on the steps, and small-signal S21 equal to the settled gains."""
    time = time_grid(stop)
    amplitude = stepped_amplitude(time, t_down, t_up)
    vctl = np.interp(time, [0, t_down - 2.5e-9, t_down + 2.5e-9, t_up - 2.5e-9, t_up + 2.5e-9, stop],
                     [1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
    rows = np.column_stack([time, amplitude * np.sin(2 * np.pi * F0 * time), np.zeros_like(time),
                            EMF * np.sin(2 * np.pi * F0 * time), vctl])
    variables = [("time", "time"), ("v(rfout)", "voltage"), ("v(vss)", "voltage"), ("v(src)", "voltage"),
                 ("v(vctl)", "voltage")]
    write_raw(folder / "gain_step.raw", [{"name": "Transient Analysis", "variables": variables, "rows": rows}])
    for end, a in (("max", A_HIGH), ("min", A_LOW)):
        ac = np.array([[1e9 + 0j, a / EMF + 0j, 0j]])  # S21 = 2 v(rfout) / 1 V, the tone's gain
        write_raw(folder / f"s21_{end}.raw", [{"name": "AC Analysis", "variables": [
            ("frequency", "frequency"), ("v(rfout)", "voltage"), ("v(vss)", "voltage")], "rows": ac}])


def test_gain_step_record_gives_the_known_gains_and_settling_times(records, tmp_path):
    write_gain_step(tmp_path)
    result = records.analyse_gain_step(tmp_path)
    assert result.failures == []
    assert result.pin_dbm == pytest.approx(-40.0, abs=1e-4)
    high, low = 20 * math.log10(2 * A_HIGH / EMF), 20 * math.log10(2 * A_LOW / EMF)
    assert result.states["before"][1] == pytest.approx(high, abs=1e-3)
    assert result.states["between"][1] == pytest.approx(low, abs=1e-3)
    assert result.states["after"][1] == pytest.approx(high, abs=1e-3)
    assert result.t_down == pytest.approx(0.5e-6, abs=1e-11)
    for band in (1.0, 0.1):
        assert result.settling[("down", band)] == pytest.approx(settle_down(band), abs=0.2e-9)
        assert result.settling[("up", band)] == pytest.approx(settle_up(band), abs=0.2e-9)
    assert [t for t, _, _ in result.samples][:2] == pytest.approx([50e-9, 100e-9])


def test_gain_step_without_its_raw_file_fails(records, tmp_path):
    result = records.analyse_gain_step(tmp_path)
    assert len(result.failures) == 1 and "no such raw file" in result.failures[0]
    body = "\n".join(records.gain_step_body(result))
    assert "missing" in body


def test_gain_step_that_has_not_settled_fails(records, tmp_path):
    # the up step 150 ns before the end: the final window still moves
    write_gain_step(tmp_path, t_down=0.5e-6, t_up=0.6e-6, stop=0.75e-6)
    failures = " ".join(records.analyse_gain_step(tmp_path).failures)
    assert "not settled" in failures


def test_twotone_without_its_raw_files_fails(records, tmp_path):
    result = records.analyse_twotone_long(tmp_path)
    expected = 2 * len(records.SWEEP_LEVELS) + len(records.CONTROL_STEPS)
    assert len(result.failures) == expected
    assert all("no such raw file" in failure for failure in result.failures)


def tone_result(level, iip3, im3_extra=0.0):
    """Two-tone powers of an ideal cubic at gain 20 dB: fundamental 1 dB/dB, IM3 3 dB/dB."""
    fund = level + 20.0
    im3 = fund - 2 * (iip3 - level) + im3_extra
    return TwoToneResult(level, 1000e6, 1010e6, fund, fund, im3, im3, iip3, iip3, iip3, "low")


def test_a_third_order_pair_off_slope_fails_and_a_compressed_pair_only_notes(records):
    levels = list(range(-60, -15, 4))
    # IM3 grows 2 dB/dB from -52 to -48 dBm (a floor-like step), and again from -20 to -16 dBm
    extra = {level: (-4.0 if level <= -52 else 0.0) for level in levels}
    extra[-16] = -4.0
    results = [(level, tone_result(level, -10.0, extra[level])) for level in levels]
    rows, failures = records.pair_rows("max", results, reference_iip3=-10.0)
    expected = {(row.low, row.high): row.expected for row in rows}
    # third-order up to -25 dBm, 15 dB under the IIP3
    assert expected[(-32, -28)] and not expected[(-28, -24)]
    assert len(failures) == 1 and "-52 / -48 dBm" in failures[0] and "IM3" in failures[0]
    last = rows[-1]
    assert (last.low, last.high, last.expected, last.iip3) == (-20, -16, False, None)
    assert last.im3_slope == pytest.approx(2.0)


def test_a_record_without_its_card_is_written_and_fails(records, tmp_path):
    code = records.main(["gain-step", "--corner", "tt", "--card", str(tmp_path / "absent.spice"),
                         "--out", str(tmp_path)])
    assert code == 1
    text = (tmp_path / "gain_step_tt.md").read_text()
    assert "| result | FAILED |" in text and "absent.spice is missing" in text
    assert "Verilog-A model" in text and "Generated by tools/records.py" in text


def test_log_lines_that_fail_a_run(records):
    failing = [
        'Error opening osdi lib "/x/placid_gain.osdi": file too short',
        "unrecognized parameter (betaa) - ignored",
        "Unknown model type placid_gain_va - ignored",
        "    Simulation interrupted due to error!",
    ]
    for line in failing:
        assert NGSPICE_ERROR.search(f"Circuit: x\n{line}\n"), line
    harmless = "Warning : Nodeset on non-existent node - xdut.xbias.n1, ignored\nNote: Compatibility modes selected: hs a\n"
    assert NGSPICE_ERROR.search(harmless) is None
