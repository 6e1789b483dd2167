# ==============================================================================
# test_decay.py             Decay constant against known exponentials
# ==============================================================================
import numpy as np
import pytest

from honsa import decay

TAU = 19.5e-6
TIME = np.arange(400) * 156.25e-9


def test_known_decay_with_offset_and_ripple():
    value = 0.19 * np.exp(-TIME / TAU) + 0.002 + 1e-4 * np.cos(np.arange(400))
    assert decay.decay_tau(TIME, value, 0.5e-6, 55e-6) == pytest.approx(TAU, rel=0.01)


def test_half_the_constant_reads_half():
    value = 0.19 * np.exp(-TIME / (TAU / 2))
    assert decay.decay_tau(TIME, value, 0.5e-6, 55e-6) == pytest.approx(TAU / 2, rel=0.01)


def test_falling_and_rising_steps_agree():
    falling = 0.1 * np.exp(-TIME / TAU)
    rising = -falling + 0.05
    assert decay.decay_tau(TIME, falling, 0, 55e-6) == pytest.approx(decay.decay_tau(TIME, rising, 0, 55e-6), rel=1e-6)


def test_window_outside_record_fails():
    with pytest.raises(ValueError, match="samples"):
        decay.decay_tau(TIME, np.exp(-TIME / TAU), 80e-6, 90e-6)


def test_flat_record_fails():
    with pytest.raises(ValueError):
        decay.decay_tau(TIME, np.full(400, 0.3), 0, 55e-6)


def test_ramp_is_no_decay():
    with pytest.raises(ValueError):
        decay.decay_tau(TIME, 0.1 - 1e3 * TIME, 0, 55e-6)
