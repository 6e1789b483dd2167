# ==============================================================================
# test_noise.py             Band noise and kT/C against hand figures
# ==============================================================================
import math

import numpy as np
import pytest

from honsa import noise

FREQUENCY = np.logspace(math.log10(20e3), math.log10(50e3), 200)


def test_flat_density_integrates_to_root_bandwidth():
    power = noise.band_power(FREQUENCY, np.full(200, 10e-9))
    assert math.sqrt(power) == pytest.approx(10e-9 * math.sqrt(30e3), rel=1e-3)


def test_flicker_density_integrates_to_log_ratio():
    # density**2 = K/f integrates to K*ln(50/20)
    density = np.sqrt(1e-12 / FREQUENCY)
    assert noise.band_power(FREQUENCY, density) == pytest.approx(1e-12 * math.log(2.5), rel=1e-3)


def test_spectrum_short_of_band_fails():
    with pytest.raises(ValueError, match="band"):
        noise.band_power(FREQUENCY[FREQUENCY < 40e3], np.full(np.count_nonzero(FREQUENCY < 40e3), 1e-8))


def test_falling_frequencies_fail():
    with pytest.raises(ValueError, match="rise"):
        noise.band_power(FREQUENCY[::-1], np.full(200, 1e-8))


def test_ktc_at_70_c_is_29_uv():
    assert math.sqrt(noise.ktc_power(70)) * 1e6 == pytest.approx(28.9, abs=0.3)


def test_ktc_grows_with_temperature_both_ways():
    cold, hot = noise.ktc_power(-10), noise.ktc_power(70)
    assert hot / cold == pytest.approx(343.15 / 263.15, rel=1e-9)
    assert cold < hot


def test_ktc_doubles_when_sampling_cap_halves_alone():
    half = dict(noise.SWITCHED, Cs1=0.25e-12)
    base = noise.ktc_power(27)
    # Total switched C drops by 0.25 pF while Cs1 squared drops by four.
    expected = base * (sum(half.values()) / sum(noise.SWITCHED.values())) * 4
    assert noise.ktc_power(27, half, 0.25e-12) == pytest.approx(expected, rel=1e-9)
