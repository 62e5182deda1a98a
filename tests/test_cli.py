"""Post-script exit handling."""

import subprocess
import sys

import pytest

from placid_meas.cli import fail, main
from placid_meas.errors import MeasureError
from placid_meas.raw import RawError


def test_fail_exits_2(capsys):
    with pytest.raises(SystemExit) as stop:
        fail("no IM3")
    assert stop.value.code == 2
    assert "error: no IM3" in capsys.readouterr().err


@pytest.mark.parametrize("error", [RawError("bad raw"), MeasureError("bad slope")])
def test_main_turns_errors_into_exit_2(capsys, error):
    @main
    def post():
        raise error

    with pytest.raises(SystemExit) as stop:
        post()
    assert stop.value.code == 2
    assert str(error) in capsys.readouterr().err


def test_main_passes_results():
    @main
    def post(value):
        return value * 2

    assert post(21) == 42


def test_post_script_on_missing_raw(tmp_path):
    script = tmp_path / "post.py"
    script.write_text(
        "import sys\n"
        "from placid_meas.cli import main\n"
        "from placid_meas.raw import read_plot\n"
        "@main\n"
        "def run():\n"
        "    read_plot(sys.argv[1], 'AC Analysis')\n"
        "    print('measured')\n"
        "run()\n"
    )
    result = subprocess.run(
        [sys.executable, str(script), str(tmp_path / "absent.raw")],
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode == 2
    assert "absent.raw: no such raw file" in result.stderr
    assert "measured" not in result.stdout
