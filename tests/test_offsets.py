# ==============================================================================
# test_offsets.py           Offsets and trim weights from hand-made traces
# ==============================================================================
import re
import shutil
from pathlib import Path

import pytest

from honsa import offsets

CASES = Path(__file__).resolve().parent / "cases"

# Levels written into tests/cases/offsets, two clocks a segment
LEVELS = {0: -20.0, 32: 0.6, 33: 1.2, 34: 1.8, 36: 3.0, 40: 5.4, 48: 10.2}
KNOWN = {"r1_mv": 0.6, "trim_w0_mv": 0.6, "trim_w1_mv": 1.2, "trim_w2_mv": 2.4, "trim_w3_mv": 4.8,
         "trim_w4_mv": 9.6, "trim_w5_mv": 20.6, "vos1_mv": 0.5, "r2_mv": 0.9,
         "q_cal_mv": 0.6 - 1.502 * 0.5, "q_cs1_mv": 0.3 - 1.197 * 0.5}


def copy(name, folder):
    shutil.copytree(CASES / name, folder, dirs_exist_ok=True)
    return folder


def negate(path):
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    path.write_text("".join(f" {time} {-float(value):.10e}\n" for time, value in lines))


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_known_case():
    assert offsets.read(CASES / "offsets", clocks=2) == pytest.approx(KNOWN, abs=1e-6)


def test_rising_x1_reads_positive(tmp_path):
    negate(copy("offsets", tmp_path) / "x1.txt")
    figures = offsets.read(tmp_path, clocks=2)
    for name in ("r1_mv", "r2_mv", "trim_w0_mv", "trim_w5_mv"):
        assert figures[name] == pytest.approx(-KNOWN[name], abs=1e-6)
    assert figures["vos1_mv"] == pytest.approx(KNOWN["vos1_mv"], abs=1e-6)


def test_offset_of_ota1_reads_with_its_sign(tmp_path):
    negate(copy("offsets", tmp_path) / "vg.txt")
    figures = offsets.read(tmp_path, clocks=2)
    assert figures["vos1_mv"] == pytest.approx(-0.5, abs=1e-6)
    assert figures["q_cal_mv"] == pytest.approx(0.6 + 1.502 * 0.5, abs=1e-6)


def test_case_read_with_other_segments_fails():
    with pytest.raises(ValueError, match="stopped early"):
        offsets.read(CASES / "offsets", clocks=4)
    with pytest.raises(ValueError, match="other segments"):
        offsets.read(CASES / "offsets_short", clocks=1)


def test_garbled_trace_fails():
    with pytest.raises(ValueError, match="expected time and value"):
        offsets.read(CASES / "offsets_garbled", clocks=2)


def test_run_that_stopped_early_fails():
    with pytest.raises(ValueError, match="stopped early"):
        offsets.read(CASES / "offsets_short", clocks=2)


def test_missing_trace_fails(tmp_path):
    (copy("offsets", tmp_path) / "vg.txt").unlink()
    with pytest.raises(FileNotFoundError):
        offsets.read(tmp_path, clocks=2)


def test_missing_log_fails(tmp_path):
    (copy("offsets", tmp_path) / "offsets.log").unlink()
    with pytest.raises(FileNotFoundError):
        offsets.read(tmp_path, clocks=2)


def test_transient_operating_point_fails(tmp_path):
    log = copy("offsets", tmp_path) / "offsets.log"
    log.write_text(log.read_text() + "\nTransient op started\n")
    with pytest.raises(ValueError, match="fell back"):
        offsets.read(tmp_path, clocks=2)


# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

def test_weights_from_levels():
    weights = offsets.weights(LEVELS)
    assert weights == pytest.approx({"trim_w0_mv": 0.6, "trim_w1_mv": 1.2, "trim_w2_mv": 2.4,
                                     "trim_w3_mv": 4.8, "trim_w4_mv": 9.6, "trim_w5_mv": 20.6})


def test_derived_charges():
    assert offsets.derived(1.0, 2.0, 0.0) == pytest.approx({"q_cal_mv": 1.0, "q_cs1_mv": 1.0})
    assert offsets.derived(1.502, 2.699, 1.0) == pytest.approx({"q_cal_mv": 0.0, "q_cs1_mv": 0.0}, abs=1e-9)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def level_at(source, time):
    """Level of a bench pwl source at a time between its corners."""
    words = [float(word) for word in re.search(r"pwl\(([^)]*)\)", source)[1].split()]
    times, levels = words[0::2], words[1::2]
    return [level for corner, level in zip(times, levels) if corner <= time][-1]


def test_codes_and_cal_by_segment():
    text = offsets.deck("/h/header.spice", "/h/cells.spice", 1.2, "tt", clocks=4)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
    for segment, (code, cal) in enumerate(offsets.SEGMENTS):
        middle = (offsets.start_clock(segment, 4) + 2) * offsets.TCLK
        read = sum(1 << bit for bit in range(6) if level_at(lines[f"vtrim{bit}"], middle) > 0.6)
        assert read == code
        assert (level_at(lines["vcalclk"], middle) > 0.6) == cal


def test_codes_change_early_in_phase_one():
    text = offsets.deck("/h/header.spice", "/h/cells.spice", 1.2, clocks=4)
    corners = [float(word) for word in re.search(r"vtrim0 .*pwl\(([^)]*)\)", text)[1].split()[2::2]]
    assert corners[0] == pytest.approx(offsets.start_clock(2) * offsets.TCLK + 10e-9)
    assert corners[1] - corners[0] == pytest.approx(1e-9)


def test_deck_holds_header_netlist_and_tolerance():
    text = offsets.deck("/h/header.spice", "/h/cells.spice", 1.2)
    assert '.include "/h/header.spice"' in text and '.include "/h/cells.spice"' in text
    assert ".option reltol=1e-4" in text
    assert " ota2\n" not in text and " comparator\n" not in text
    assert "xclk      ph1 ph2 bs bsb en calclk" in text and " cal rst vdd 0 integ1_core" in text


def test_odd_segment_is_refused():
    with pytest.raises(ValueError):
        offsets.deck("/h/header.spice", "/h/cells.spice", 1.2, clocks=3)
