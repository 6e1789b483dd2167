# ==============================================================================
# test_accuracy.py          Comparison of integrator records
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("accuracy", ROOT / "benches" / "accuracy.py")
accuracy = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(accuracy)


def test_alternation_and_offset_are_not_counted():
    clocks = np.arange(100)
    reference = 0.05 * np.sin(2 * np.pi * clocks / 160)
    other = reference + 1e-3 + 2e-4 * (-1) ** clocks
    raw, paired = accuracy.differences(other, reference, 0)
    assert raw == pytest.approx(np.sqrt(1e-3 ** 2 + 2e-4 ** 2), rel=1e-6)
    assert paired == pytest.approx(0, abs=1e-12)


def test_in_band_difference_is_counted_in_both_orders():
    clocks = np.arange(200)
    reference = np.zeros(200)
    other = 1e-5 * np.sin(2 * np.pi * 40e3 * clocks * accuracy.TCLK)
    first = accuracy.differences(other, reference, 0)[1]
    second = accuracy.differences(reference, other, 0)[1]
    assert first == pytest.approx(second)
    assert first == pytest.approx(1e-5 / np.sqrt(2), rel=0.05)


def test_records_of_other_lengths_fail():
    with pytest.raises(ValueError):
        accuracy.differences(np.zeros(50), np.zeros(60), 0)


def test_noise_gain_of_the_integrator():
    # a1/(2 sin(pi f/fs)) is about a1 fs/(2 pi f): 8.2 at 20 kHz and 3.3 at 50 kHz
    assert accuracy.noise_gain() == pytest.approx(5.15, abs=0.02)


def test_ideal_loop_keeps_its_integrators_in_range():
    bits = accuracy.ideal_bits(2048, accuracy.TONE_HZ, accuracy.AMPLITUDE)
    assert set(np.unique(bits)) == {-1.0, 1.0}
    mean = bits.mean()
    assert abs(mean) < 0.05
