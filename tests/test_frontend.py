# ==============================================================================
# test_frontend.py          Front end against the ngspice binary
# ==============================================================================
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from honsa import frontend

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


@pytest.fixture
def folder(tmp_path, monkeypatch):
    """A run folder; the kit's OSDI start-up file is found through SPICE_USERINIT_DIR, as under signoff."""
    startup = tmp_path / "startup"
    startup.mkdir()
    osdi = sorted((KIT / "osdi").glob("*.osdi"))
    assert osdi, f"no OSDI models under {KIT}"
    (startup / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(startup))
    run = tmp_path / "run"
    run.mkdir()
    return run


def deck(folder, case, vectors):
    lines = [
        f"* {case} at tt",
        f".lib {KIT}/models/cornerMOSlv.lib mos_tt",
        f".lib {KIT}/models/cornerRES.lib res_typ",
        f".lib {KIT}/models/cornerCAP.lib cap_typ",
        ".temp 27",
        f".include {CASES / case}",
        ".control",
        f"save {vectors}",
        "run",
        f"wrdata trace.txt {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    path = folder / "run.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def binary(path):
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    return done.stdout + done.stderr


def trace(folder, name):
    (folder / "trace.txt").rename(folder / name)
    return np.loadtxt(folder / name)


# ------------------------------------------------------------------------------
# Against the binary
# ------------------------------------------------------------------------------

def test_clean_deck_gives_the_binary_trace(folder):
    path = deck(folder, "inverter.spice", "v(out) v(mid)")
    binary(path)
    expected = trace(folder, "binary.txt")

    result = frontend.run(path)
    assert result.ok, result.reason
    assert result.repaired == 0 and result.nan_events == 0
    got = trace(folder, "frontend.txt")
    assert got.shape == expected.shape
    assert np.array_equal(got[:, 0], expected[:, 0])

    # The library ends 1.1 delmin short of TSTOP, so only the last sample may move, and by far less than 1 nV.
    assert np.array_equal(got[:-1], expected[:-1])
    assert np.max(np.abs(got[-1] - expected[-1])) < 1e-9


def test_stop_case_stops_in_the_binary_and_runs_through(folder):
    path = deck(folder, "comparator_stop.spice", "v(bs)")
    log = binary(path)
    stop = re.search(r"Timestep too small; time = (\S+),", log)
    assert stop, "the binary did not stop"
    clock = int((float(stop[1]) - 5e-9) / 156.25e-9)
    assert clock == 30

    result = frontend.run(path)
    assert result.ok, result.reason
    final, last = result.transients[-1]
    assert final == pytest.approx(5e-9 + 40 * 156.25e-9)
    assert last == pytest.approx(final, rel=1e-9)
    assert result.repaired >= 1 and result.nan_events >= 1
    assert trace(folder, "frontend.txt")[-1, 0] == pytest.approx(final, rel=1e-9)


# ------------------------------------------------------------------------------
# Refusals and failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("field, offset", [("time", 96), ("delta", 96), ("temperature", 168), ("method", 304),
                                           ("rhs", 328), ("equations", 484)])
def test_wrong_layout_is_refused(folder, field, offset):
    path = deck(folder, "inverter.spice", "v(out)")
    result = frontend.run(path, layout=dataclasses.replace(frontend.LAYOUT, **{field: offset}))
    assert result.refused and not result.ok
    assert "refused" in result.summary()


def test_missing_startup_file_is_refused(folder, monkeypatch, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(empty))
    monkeypatch.setenv("HOME", str(empty))
    result = frontend.run(deck(folder, "inverter.spice", "v(out)"))
    assert result.refused and ".spiceinit" in result.reason


def test_startup_file_without_osdi_is_refused(folder, tmp_path):
    (tmp_path / "startup" / ".spiceinit").write_text("set num_threads=1\n")
    result = frontend.run(deck(folder, "inverter.spice", "v(out)"))
    assert result.refused and "OSDI" in result.reason


def test_missing_deck_fails(folder):
    result = frontend.run(folder / "absent.sp")
    assert not result.ok and "no deck" in result.reason


def test_command_line_prints_one_summary_line(folder):
    path = deck(folder, "inverter.spice", "v(out)")
    done = subprocess.run([sys.executable, "-m", "honsa.frontend", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert len(done.stdout.splitlines()) == 1
    assert "=" not in done.stdout and "imestep" not in done.stdout
    assert "Initial Transient Solution" in path.with_suffix(".log").read_text()


# ------------------------------------------------------------------------------
# Verdict on the printed lines
# ------------------------------------------------------------------------------

CLAMP_LINES = ['doAnalyses: TRAN:  Timestep too small; time = 6.255e-06, timestep = 4.1e-23: trouble with node "x"',
               "run simulation(s) aborted"]


def judged(transients, lines):
    result = frontend.Result(deck="case.sp", log="case.log", transients=transients)
    frontend.verdict(result, lines)
    return result


def test_clamp_at_the_stop_time_passes():
    result = judged([(6.255e-6, 6.255e-6 - 1.1e-21)], CLAMP_LINES)
    assert result.ok and result.clamped


def test_stop_inside_the_record_fails():
    result = judged([(6.255e-6, 4.69479e-6)], CLAMP_LINES)
    assert not result.ok and "4.69479e-06" in result.reason


def test_stop_in_an_earlier_transient_fails():
    result = judged([(1e-6, 0.5e-6), (1e-6, 1e-6)], [])
    assert not result.ok


def test_transient_operating_point_fails():
    result = judged([(1e-6, 1e-6)], ["Transient op started", "Transient op finished successfully"])
    assert not result.ok and "Transient op" in result.reason


def test_error_line_fails():
    result = judged([(1e-6, 1e-6)], ["Error: unknown subckt: xdut"])
    assert not result.ok and "unknown subckt" in result.reason


def test_no_transient_fails():
    assert not judged([], []).ok


def test_time_past_the_stop_time_is_refused():
    result = judged([(1e-10, 2e-7)], [])
    assert result.refused and not result.ok
