# ==============================================================================
# test_model_bench.py       Noise split and sweep of the model bench
# ==============================================================================
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_noise_is_split_by_block(tmp_path):
    """OTA1 30 uV, OTA2 1 uV and the bias 20 uV of a 50 uV total (the total is the deck's own sum)."""
    shutil.copy(CASES / "model_noise" / "noise_summary.txt", tmp_path)
    found = bench.NoiseDeck.read(tmp_path)
    assert found["ota1"] == pytest.approx(9e-10)
    assert found["ota2"] == pytest.approx(1e-12)
    assert found["rest"] == pytest.approx(25e-10 - 9e-10 - 1e-12)


def test_noise_without_an_ota_fails(tmp_path):
    text = (CASES / "model_noise" / "noise_summary.txt").read_text()
    (tmp_path / "noise_summary.txt").write_text("\n".join(line for line in text.splitlines() if "xota2" not in line))
    with pytest.raises(ValueError):
        bench.NoiseDeck.read(tmp_path)
    with pytest.raises(FileNotFoundError):
        bench.NoiseDeck.read(tmp_path / "missing")


def test_noise_deck_includes_models_and_cells():
    deck = bench.noise_deck("/h/header.spice", "/h/cells.spice", 1.2, "tt")
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == '.include "/h/header.spice"' and lines[2] == '.include "/h/cells.spice"'
    assert "noise v(x1_p,x1_n) vrp" in deck
