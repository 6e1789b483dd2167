# ==============================================================================
# test_conversion.py        Bitstream reading of a conversion run
# ==============================================================================
import pytest

from honsa import conversion


def write_run(folder, log):
    (folder / "bs.txt").write_text("".join(f"{n * 1e-7:.6e} {1.2 * (n % 2):.3f}\n" for n in range(64)))
    (folder / "run.log").write_text(log)


def test_bits_of_a_finished_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_run(tmp_path, "No. of Data Rows : 100\n")
    assert list(conversion.bits(tmp_path)[:4]) == [-1, 1, -1, 1]


def test_aborted_run_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_run(tmp_path, 'doAnalyses: TRAN:  Timestep too small; time = 6.8e-05\nrun simulation(s) aborted\n')
    with pytest.raises(ValueError, match="stopped early"):
        conversion.bits(tmp_path)


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write_run(tmp_path, "")
    with pytest.raises(ValueError, match="SIGNOFF_VDD"):
        conversion.bits(tmp_path)
