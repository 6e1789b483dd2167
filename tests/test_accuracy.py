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

CLOCKS = np.arange(2000)


def tone(frequency, amplitude):
    return amplitude * np.sin(2 * np.pi * frequency * CLOCKS * accuracy.TCLK)


def test_in_band_tone_is_read_at_its_rms():
    assert accuracy.in_band(tone(40e3, 1e-5)) == pytest.approx(1e-5 / np.sqrt(2), rel=0.02)


def test_out_of_band_tone_and_offset_are_not_read():
    values = tone(400e3, 1e-3) + 5e-3
    assert accuracy.in_band(values) < 1e-3 * 0.01


def test_gain_and_offset_are_removed_but_not_noise():
    reference = tone(32e3, 0.1)
    trace = reference * (1 + 3e-3) + 1e-4 * np.cumsum(reference) + 2e-4 + 1e-6 * CLOCKS
    whole, rest = accuracy.differences(trace, reference, 0)
    assert whole > 100e-6 and rest < 1e-7
    extra = tone(40e3, 2e-5)
    whole, rest = accuracy.differences(reference + extra, reference, 0)
    assert rest == pytest.approx(whole, rel=0.3)


def test_difference_is_the_same_in_both_orders():
    reference = tone(32e3, 0.1)
    trace = reference + tone(40e3, 2e-5)
    assert accuracy.differences(trace, reference, 0)[0] == pytest.approx(accuracy.differences(reference, trace, 0)[0])


def test_records_of_other_lengths_fail():
    with pytest.raises(ValueError):
        accuracy.differences(np.zeros(50), np.zeros(60), 0)


def test_noise_gain_of_the_integrator():
    # a1/(2 sin(pi f/fs)) is about a1 fs/(2 pi f): 8.2 at 20 kHz and 3.3 at 50 kHz
    assert accuracy.noise_gain() == pytest.approx(5.15, abs=0.02)


def test_ideal_loop_keeps_its_bits_balanced():
    bits = accuracy.ideal_bits(2048, accuracy.TONE_HZ, accuracy.AMPLITUDE)
    assert set(np.unique(bits)) == {-1.0, 1.0}
    assert abs(bits.mean()) < 0.05
