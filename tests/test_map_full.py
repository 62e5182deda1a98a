"""The full map tool's staircase and its edit of the map bench's deck."""

import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("map_full", ROOT / "tools" / "map_full.py")
map_full = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(map_full)


def test_staircase_steps_add_up_to_each_level_in_phase():
    lines = map_full.staircase_lines([-40, -38, -36], [80, 80, 300])
    assert lines[0].startswith(".func amp(p)")
    assert lines[1] == "vt1 src s1 dc 0 sin(0 {amp(-40)} 1g 0n)"
    assert lines[2] == "vt2 s1 s2 dc 0 sin(0 {amp(-38) - amp(-40)} 1g 80n)"
    assert lines[3] == "vt3 s2 0 dc 0 sin(0 {amp(-36) - amp(-38)} 1g 160n)"
    assert map_full.staircase_lines([-20, -18, -16], [300, 300, 80])[3].endswith("1g 600n)")


def test_the_map_decks_own_staircase_is_removed_whole():
    deck = (ROOT / "benches" / "map.sp").read_text()
    body = map_full._STAIR.sub("", deck)
    assert not re.search(r"^vt\d", body, re.MULTILINE)
    assert ".param dwell" not in body and ".func amp" not in body
    assert "rsrc src p1 50" in body


def test_levels_cover_the_map_in_2_db_steps():
    assert map_full.LEVELS[0] == -40 and map_full.LEVELS[-1] == 0 and len(map_full.LEVELS) == 21
