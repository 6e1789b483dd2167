# ==============================================================================
# test_dsm.py               Figures read from the modulator's runs
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("dsm", ROOT / "benches" / "dsm.py")
dsm = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dsm)


def test_measure_is_read_once(tmp_path):
    log = tmp_path / "conversion.log"
    log.write_text("idd = -5.7e-05\npower_uw            =  6.89100e+01\n")
    assert dsm.measured(log, "power_uw") == pytest.approx(68.91)


@pytest.mark.parametrize("text", ["", "power_uw = 1\npower_uw = 2\n", "power_uw = nan\n"])
def test_missing_repeated_or_garbled_measure_fails(tmp_path, text):
    log = tmp_path / "conversion.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        dsm.measured(log, "power_uw")


def test_decision_count_is_checked(tmp_path):
    levels = 1.2 * (np.arange(10) % 2)
    (tmp_path / "bs.txt").write_text("".join(f"{k * 1e-7:.6e} {v:.3f}\n" for k, v in enumerate(levels)))
    assert list(dsm.bits(tmp_path, 1.2, 10)[:3]) == [-1, 1, -1]
    with pytest.raises(ValueError, match="expected 12"):
        dsm.bits(tmp_path, 1.2, 12)


def test_deck_carries_header_netlist_and_record():
    text = dsm.deck("conversion", "/h/header.spice", "/h/cells.spice", 1.2)
    assert '.include "/h/header.spice"' in text and '.include "/h/cells.spice"' in text
    assert ".param count   = 2048" in text and "power_uw" in text
    assert "../spice/honsa_dsm.spice" not in text
    assert "{tsmp}\n" in text


def test_power_window_is_the_record():
    text = dsm.deck("conversion", "/h/header.spice", "/h/cells.spice", 1.08, max_step=7e-9)
    line = next(line for line in text.splitlines() if line.startswith("meas tran idd"))
    start, stop = (float(field.split("=")[1]) for field in line.split()[-2:])
    assert start == pytest.approx(16 * 156.25e-9 + 114e-9)
    assert stop - start == pytest.approx(2047 * 156.25e-9)
    assert "-1e6*(1.08*idd" in text
    assert "{tsmp} 7e-09\n" in text


def test_x1_is_read_where_phase_one_ends():
    """A ramp in time reads back its value at k tclk + 71.125 ns; a short trace fails."""
    time = np.linspace(0, 10e-6, 20001)
    x1 = 1e5 * time
    values = dsm.x1_at_phase1_end(time, x1, 3, 5)
    expected = 1e5 * ((3 + np.arange(5)) * dsm.TCLK + 71.125e-9)
    assert values == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ValueError):
        dsm.x1_at_phase1_end(time, x1, 60, 10)
