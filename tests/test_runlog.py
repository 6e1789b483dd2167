# ==============================================================================
# test_runlog.py            Refusal of stopped and fallen-back runs
# ==============================================================================
import pytest

from honsa import runlog

CLEAN = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nvos_mv = 4.2e-01\n"


def test_clean_log_passes(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN)
    runlog.check(tmp_path)
    assert runlog.main([str(tmp_path)]) == 0


@pytest.mark.parametrize("line, reason", [
    ("Note: Transient op started", "fell back"),
    ("Note: Transient op finished successfully", "fell back"),
    ('doAnalyses: TRAN:  Timestep too small; time = 6.8e-05', "stopped early"),
    ("run simulation(s) aborted", "stopped early"),
])
def test_troubled_log_fails(tmp_path, line, reason):
    (tmp_path / "run.log").write_text(CLEAN + line + "\n")
    with pytest.raises(ValueError, match=reason):
        runlog.check(tmp_path)
    assert runlog.main([str(tmp_path)]) == 1


def test_both_reasons_in_order(tmp_path):
    (tmp_path / "run.log").write_text("Timestep too small\nTransient op started\n")
    assert runlog.trouble((tmp_path / "run.log").read_text()) == [
        "the operating point fell back to a transient one", "the transient stopped early"]


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        runlog.check(tmp_path)
    assert runlog.main([str(tmp_path)]) == 1


def test_empty_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("  \n")
    with pytest.raises(ValueError, match="empty"):
        runlog.check(tmp_path)
