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


def test_highpass_at_the_corner_is_minus_3_db():
    corner = 1 / (2 * math.pi * noise.HIGHPASS_TAU)
    assert noise.highpass_gain(corner) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_highpass_tau_from_the_capacitors():
    # 71.3 pF against 0.5 pF and 72 fF of switched wiring at 6.4 MHz
    assert noise.HIGHPASS_TAU == pytest.approx(19.48e-6, rel=1e-3)


def test_referral_raises_20_khz_by_8_percent_and_50_khz_by_1_percent():
    # 2 pi f tau is 2.454 at 20 kHz and 6.136 at 50 kHz
    referred = noise.refer_through_highpass([20e3, 50e3], [1.0, 1.0], tau=19.53e-6)
    assert referred == pytest.approx([1.0799, 1.0132], abs=2e-4)
    assert referred[0] > referred[1] > 1


def test_referred_band_noise_of_flat_density():
    # density**2 * (1 + 1/(2 pi f tau)**2) integrates to B + (1/f1 - 1/f2)/(2 pi tau)**2
    density = np.full(200, 10e-9)
    power = noise.band_power(FREQUENCY, noise.refer_through_highpass(FREQUENCY, density))
    expected = 1e-16 * (30e3 + (1 / 20e3 - 1 / 50e3) / (2 * math.pi * noise.HIGHPASS_TAU) ** 2)
    assert power == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("frequency, tau", [([0.0, 20e3], 19.5e-6), ([20e3], 0.0), ([20e3], -19.5e-6)])
def test_highpass_refuses_zero_and_negative(frequency, tau):
    with pytest.raises(ValueError):
        noise.highpass_gain(frequency, tau)


def test_clocked_weight_is_1037_in_power():
    # fs/(2 pi f) is 50.9 at 20 kHz and 20.4 at 50 kHz
    assert noise.clocked_weight() == pytest.approx(1037.6, rel=1e-3)


SUMMARY = """\
inoise_total = 5.0e-06
inoise_total_n.xota1.xm1.nsg13_lv_pmos = 3.0e-06
inoise_total_n.xota1.xm1.nsg13_lv_pmos_flicker = 0.0e+00
inoise_total_n.xota1.xm1.nsg13_lv_pmos_flicker = 1.8e-06
inoise_total_n.xota1.xm1.nsg13_lv_pmos_igs = 2.4e-06
inoise_total_n.xota1.xr3.nr1 = 4.0e-06
inoise_total_n.xota1.xr3.nr1_body thermal noise = 4.0e-06
inoise_total_rrn = 1.0e-09
"""


def write(tmp_path, text):
    path = tmp_path / "noise_summary.txt"
    path.write_text(text)
    return path


def test_breakdown_by_device_block_and_mechanism(tmp_path):
    total, by_device, by_block, by_mechanism, by_device_mechanism = noise.breakdown(write(tmp_path, SUMMARY))
    assert total == pytest.approx(25e-12)
    assert by_device["xota1.xm1"] == pytest.approx(9e-12)
    assert by_device["xota1.xr3"] == pytest.approx(16e-12)
    assert by_block["xota1"] == pytest.approx(25e-12)
    assert by_block["bench"] == pytest.approx(1e-18)
    assert by_mechanism["flicker"] == pytest.approx(1.8e-6**2)
    assert by_mechanism["gate-leakage shot"] == pytest.approx(2.4e-6**2)
    assert by_mechanism["resistors"] == pytest.approx(16e-12)
    assert noise.summing_node_current(by_device_mechanism) == pytest.approx(2.4e-6**2)


@pytest.mark.parametrize("text, match", [
    (SUMMARY.replace("inoise_total = 5.0e-06\n", ""), "no inoise_total"),
    (SUMMARY.replace("= 3.0e-06", "= three"), "not a number"),
    (SUMMARY.replace("_igs =", "_igx ="), "unknown noise source"),
    (SUMMARY.replace("n.xota1.xr3.nr1 =", "n..nr1 ="), "garbled"),
    ("", "no inoise_total"),
])
def test_garbled_summary_fails(tmp_path, text, match):
    with pytest.raises(ValueError, match=match):
        noise.breakdown(write(tmp_path, text))


def test_missing_summary_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.breakdown(tmp_path / "noise_summary.txt")
