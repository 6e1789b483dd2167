# ==============================================================================
# test_layout.py            Capacitor maps of the drawn core
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("integ1_core", Path(__file__).parent.parent / "layout" / "integ1_core.py")
core = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(core)


def test_main_map_holds_the_units_of_each_capacitor():
    counts = core.check_centroids(core.parse_map(core.MAIN_MAP), core.MAIN_GROUPS)
    assert {key: counts[key] for key in "SsDdIi"} == {"S": 8, "s": 8, "D": 8, "d": 8, "I": 50, "i": 50}
    assert counts["."] == 14 * 13 - 132


def test_trim_map_holds_binary_bits():
    counts = core.check_centroids(core.parse_map(core.TRIM_MAP), core.TRIM_GROUPS)
    assert [counts[str(bit)] for bit in range(6)] == [1, 2, 4, 8, 16, 32]
    assert counts["."] == 10 * 10 - 63


def test_off_centre_group_is_refused():
    rows = core.parse_map(core.MAIN_MAP)
    moved = [rows[0]] + [rows[1].replace("i", "S", 1)] + rows[2:]
    with pytest.raises(ValueError, match="centroid"):
        core.check_centroids(moved, core.MAIN_GROUPS)


def test_unknown_key_and_ragged_map_are_refused():
    with pytest.raises(ValueError, match="names no group"):
        core.check_centroids(["..", ".x"], core.MAIN_GROUPS)
    with pytest.raises(ValueError, match="differ in length"):
        core.parse_map("...\n..\n")
