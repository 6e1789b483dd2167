# ==============================================================================
# test_ota_curve.py         OTA static error from known sweeps
# ==============================================================================
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from honsa import ota_curve

CASES = Path(__file__).resolve().parent / "cases"

# Sweeps in 50 uV steps to +-10 mV of outp - outn = 0.9 tanh((vin - 20 uV)/1 mV)
# for OTA1 and 0.8 tanh((vin + 30 uV)/2 mV) for OTA2. Less the input at 0 V,
# the level L needs 1 mV atanh(L/0.9) and 2 mV atanh(L/0.8); the gains at 0 V
# are 900 and 400. In the saturated case OTA2 reaches only 0.55 V.
SCALES = {"ota1": (0.9, 1e-3), "ota2": (0.8, 2e-3)}


def expected(name, level):
    amplitude, scale = SCALES[name]
    return scale * math.atanh(level / amplitude) * 1e6


def copy(tmp_path, case="ota_curve"):
    for path in (CASES / case).iterdir():
        shutil.copy(path, tmp_path)
    return tmp_path


def test_known_case():
    figures = ota_curve.read(CASES / "ota_curve")
    assert figures.pop("missing") == []
    for name in ota_curve.OTAS:
        for level in ota_curve.LEVELS:
            value = figures[f"{name}_vin_uv_{ota_curve.level_name(level)}"]
            assert value == pytest.approx(expected(name, level), abs=2)
    assert figures["ota1_gain_db"] == pytest.approx(20 * math.log10(900), abs=0.01)
    assert figures["ota2_gain_db"] == pytest.approx(20 * math.log10(400), abs=0.01)
    assert figures["ota1_vin_uv_m06"] < 0 < figures["ota1_vin_uv_p06"]


def test_names_of_levels():
    assert [ota_curve.level_name(level) for level in ota_curve.LEVELS[[0, 5, 6, 7, 12]]] == \
        ["m06", "m01", "p00", "p01", "p06"]


def test_saturated_levels_are_reported_not_filled():
    figures = ota_curve.read(CASES / "ota_curve_saturated")
    missing = figures.pop("missing")
    assert len(missing) == 2 and all(line.startswith("ota2 output") for line in missing)
    assert "ota2_vin_uv_p06" not in figures and "ota2_vin_uv_m06" not in figures
    assert figures["ota2_reach_high_v"] == pytest.approx(0.55, abs=1e-3)
    assert figures["ota2_vin_uv_p05"] == pytest.approx(2e3 * math.atanh(0.5 / 0.55), abs=20)
    assert figures["ota1_vin_uv_p06"] == pytest.approx(expected("ota1", 0.6), abs=2)


def test_inverted_output_fails(tmp_path):
    folder = copy(tmp_path)
    for name in ota_curve.FILES.values():
        data = np.loadtxt(folder / name)
        data[:, 1] = -data[:, 1]
        np.savetxt(folder / name, data, fmt="% .10e")
    with pytest.raises(ValueError, match="ota1: the output does not rise"):
        ota_curve.read(folder)


def test_short_sweep_fails(tmp_path):
    folder = copy(tmp_path)
    path = folder / ota_curve.FILES["pos"]
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:150]))
    with pytest.raises(ValueError, match="ends at"):
        ota_curve.read(folder)


def test_garbled_sweep_fails(tmp_path):
    folder = copy(tmp_path)
    path = folder / ota_curve.FILES["neg"]
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        ota_curve.read(folder)


def test_missing_sweep_fails(tmp_path):
    folder = copy(tmp_path)
    (folder / ota_curve.FILES["neg"]).unlink()
    with pytest.raises(FileNotFoundError):
        ota_curve.read(folder)


@pytest.mark.parametrize("line", ["Error: circuit not parsed.", "Note: Transient op started",
                                  "doAnalyses: iteration limit reached", "run simulation(s) aborted"])
def test_failed_run_fails(tmp_path, line):
    folder = copy(tmp_path)
    log = folder / ota_curve.LOG
    log.write_text(log.read_text() + line + "\n")
    with pytest.raises(ValueError):
        ota_curve.read(folder)


def test_log_without_sweeps_fails(tmp_path):
    folder = copy(tmp_path)
    log = folder / ota_curve.LOG
    log.write_text(log.read_text().replace("No. of Data Rows : 201\n", "", 1))
    with pytest.raises(ValueError, match="both sweeps"):
        ota_curve.read(folder)
