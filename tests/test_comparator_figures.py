# ==============================================================================
# test_comparator_figures.py  Comparator offset and noise from a known trace
# ==============================================================================
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from honsa import comparator_figures

CASE = Path(__file__).resolve().parent / "cases" / "comparator_figures"

# The case decides -2, -1, -0.2, 0.6, 2, 1.2, 0.2, -0.6 and -1.6 mV against a
# threshold of 0.3 mV. The rising ramp changes between -0.2 and 0.6 mV and the
# falling one between 1.2 and 0.2 mV, so the offset reads (0.2 + 0.7)/2 and
# its resolution (0.8 + 1.0)/4. Each window runs from clk at 10 % (0.4 ns
# ahead of the edge) to lp and ln 0.4 V down (2.5 ns after it), with gm at
# 50 uS and sid at 6e-25 A2/Hz on both devices: sqrt(6e-25/(50e-6**2*2.9e-9)).
OFFSET_MV     = 0.45
RESOLUTION_MV = 0.45
WINDOW_NS     = 2.9
NOISE_UV      = math.sqrt(6e-25 / (50e-6**2 * 2.9e-9)) * 1e6


def copy(tmp_path):
    for path in CASE.iterdir():
        shutil.copy(path, tmp_path)
    return tmp_path


def rewrite(folder, change):
    """Apply change to the case's columns (time, value pairs) and write them back."""
    path = folder / comparator_figures.TRACE
    data = np.loadtxt(path)
    change(data)
    np.savetxt(path, data, fmt="% .10e")


def test_known_case():
    figures = comparator_figures.read(CASE)
    assert figures["cmp_offset_mv"] == pytest.approx(OFFSET_MV, abs=1e-9)
    assert figures["cmp_offset_resolution_mv"] == pytest.approx(RESOLUTION_MV, abs=1e-9)
    assert figures["cmp_hysteresis_mv"] == 0
    assert figures["cmp_window_ns"] == pytest.approx(WINDOW_NS, rel=1e-6)
    assert figures["cmp_noise_uv"] == pytest.approx(NOISE_UV, rel=1e-6)
    assert figures["decisions"] == 9


def test_input_falling_first_fails(tmp_path):
    folder = copy(tmp_path)

    def mirror(data):
        data[:, 9] = -data[:, 9]

    rewrite(folder, mirror)
    with pytest.raises(ValueError, match="rise and then fall"):
        comparator_figures.read(folder)


def test_inverted_decisions_fail(tmp_path):
    folder = copy(tmp_path)

    def invert(data):
        data[:, 1] = data[:, 3].max() - data[:, 1]

    rewrite(folder, invert)
    with pytest.raises(ValueError, match="against the input"):
        comparator_figures.read(folder)


def test_doubled_transconductance_halves_noise(tmp_path):
    folder = copy(tmp_path)

    def double(data):
        data[:, [11, 13]] *= 2

    rewrite(folder, double)
    assert comparator_figures.read(folder)["cmp_noise_uv"] == pytest.approx(NOISE_UV / 2, rel=1e-6)


def test_offset_follows_the_input_sign(tmp_path):
    folder = copy(tmp_path)

    def shift(data):
        data[:, 9] -= 1e-3

    rewrite(folder, shift)
    assert comparator_figures.read(folder)["cmp_offset_mv"] == pytest.approx(OFFSET_MV - 1, abs=1e-9)


def test_missing_trace_fails(tmp_path):
    folder = copy(tmp_path)
    (folder / comparator_figures.TRACE).unlink()
    with pytest.raises(FileNotFoundError):
        comparator_figures.read(folder)


def test_garbled_trace_fails(tmp_path):
    folder = copy(tmp_path)
    path = folder / comparator_figures.TRACE
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:len(lines[40]) // 2]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="columns"):
        comparator_figures.read(folder)


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 7.1e-07, timestep = 1.25e-20",
                                  "Note: Transient op started",
                                  "frontend: refused, CKTdelta reads nan",
                                  "Error: no such vector sp"])
def test_failed_run_fails(tmp_path, line):
    folder = copy(tmp_path)
    log = folder / comparator_figures.LOG
    log.write_text(log.read_text() + line + "\n")
    with pytest.raises(ValueError):
        comparator_figures.read(folder)


def test_clamp_at_the_stop_time_passes(tmp_path):
    folder = copy(tmp_path)
    log = folder / comparator_figures.LOG
    log.write_text(log.read_text() + "doAnalyses: TRAN:  Timestep too small; time = 1.48625e-06, timestep = 1e-20\n"
                   "tran simulation(s) aborted\n")
    assert comparator_figures.read(folder)["cmp_offset_mv"] == pytest.approx(OFFSET_MV, abs=1e-9)


def test_trace_short_of_the_stop_time_fails(tmp_path):
    folder = copy(tmp_path)
    log = folder / comparator_figures.LOG
    log.write_text(log.read_text().replace("tran_stop = 1.48625e-06", "tran_stop = 1.6e-06"))
    with pytest.raises(ValueError, match="before the stop time"):
        comparator_figures.read(folder)


def test_missing_log_fails(tmp_path):
    folder = copy(tmp_path)
    (folder / comparator_figures.LOG).unlink()
    with pytest.raises(FileNotFoundError):
        comparator_figures.read(folder)


def test_deck_carries_the_staircase():
    text = comparator_figures.deck("header.spice", "cells.spice", "1.2", "tt")
    levels = comparator_figures.levels()
    assert levels[0] < 0 < levels.max() and levels[-1] < 0
    assert len(levels) == comparator_figures.LEAD + 2 * len(comparator_figures.RISING) - 1
    assert 'wrdata comparator.txt' in text and ".include \"cells.spice\"" in text
    assert f"{comparator_figures.COMMON + levels[0] / 2:.7f}" in text
