# ==============================================================================
# test_spectrum.py          SNDR and tone gain against known answers
# ==============================================================================
import math

import numpy as np
import pytest

from honsa import spectrum

FS = 6.4e6
COUNT = 1 << 16
TONE_BIN = 410
TONE = TONE_BIN * FS / COUNT


def band_noise_db(sigma):
    bins = spectrum.band_bins(COUNT, FS, (20e3, 50e3))
    return 10 * math.log10(sigma**2 * len(bins) / (COUNT / 2))


def tone(amplitude, frequency=TONE, count=COUNT):
    return amplitude * np.cos(2 * math.pi * frequency * np.arange(count) / FS)


def second_order_bits(level, frequency, count):
    """An ideal second-order loop (a1 = b1 = 0.5, a2 = 1, b2 = 1), bits of +-1."""
    first = second = 0.0
    out = np.empty(count)
    for n in range(count):
        bit = 1.0 if second >= 0 else -1.0
        out[n] = bit
        first += 0.5 * (level * math.cos(2 * math.pi * frequency * n / FS) - bit)
        second += first - bit
    return out


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------
def test_sndr_of_tone_in_white_noise():
    random = np.random.default_rng(20261220)
    sigma = 1e-3
    samples = tone(0.5) + random.normal(0, sigma, COUNT)
    expected = 10 * math.log10(0.5**2 / 2) - band_noise_db(sigma)
    assert spectrum.sndr_db(samples, FS, TONE) == pytest.approx(expected, abs=0.4)


def test_noise_twice_as_strong_reads_3_db_lower():
    random = np.random.default_rng(7)
    noise = random.normal(0, 1e-3, COUNT)
    once = spectrum.sndr_db(tone(0.5) + noise, FS, TONE)
    twice = spectrum.sndr_db(tone(0.5) + math.sqrt(2) * noise, FS, TONE)
    assert once - twice == pytest.approx(3.01, abs=0.05)


def test_spur_outside_band_is_ignored_and_inside_counts():
    random = np.random.default_rng(11)
    base = tone(0.5) + random.normal(0, 1e-4, COUNT)
    clean = spectrum.sndr_db(base, FS, TONE)
    below = spectrum.sndr_db(base + tone(0.01, 90 * FS / COUNT), FS, TONE)
    above = spectrum.sndr_db(base + tone(0.01, 560 * FS / COUNT), FS, TONE)
    inside = spectrum.sndr_db(base + tone(0.01, 250 * FS / COUNT), FS, TONE)
    assert below == pytest.approx(clean, abs=0.5)
    assert above == pytest.approx(clean, abs=0.5)
    # One spur bin spread over the band estimate: noise mean times band bins.
    assert inside < clean - 10


def test_second_order_loop_lands_near_its_textbook_sqnr():
    count = 1 << 14
    frequency = 103 * FS / count
    samples = second_order_bits(0.5, frequency, count)
    value = spectrum.sndr_db(samples, FS, frequency)
    assert 55 < value < 95


def test_incoherent_tone_is_refused():
    with pytest.raises(ValueError, match="coherent"):
        spectrum.sndr_db(tone(0.5), FS, TONE + 100)


def test_tone_outside_band_is_refused():
    with pytest.raises(ValueError, match="outside"):
        spectrum.sndr_db(tone(0.5, 1000 * FS / COUNT), FS, 1000 * FS / COUNT)


# ------------------------------------------------------------------------------
# Tone gain
# ------------------------------------------------------------------------------
def test_tone_gain_of_exact_quarter_scale_is_zero_db():
    samples = tone(0.25, TONE, 4096)
    assert spectrum.tone_gain_db(samples, FS, TONE, 0.8, 0.2) == pytest.approx(0.0, abs=1e-6)


def test_tone_gain_catches_half_amplitude():
    samples = tone(0.125, TONE, 4096)
    assert spectrum.tone_gain_db(samples, FS, TONE, 0.8, 0.2) == pytest.approx(-6.02, abs=0.01)


def test_tone_gain_of_a_real_bitstream_over_two_periods():
    frequency = 2 * FS / 315
    samples = second_order_bits(0.5, frequency, 315)
    assert spectrum.tone_gain_db(samples, FS, frequency, 0.8, 0.4) == pytest.approx(0.0, abs=0.5)


def test_gain_ignores_sign_of_stream():
    samples = tone(0.25, TONE, 4096)
    assert spectrum.tone_gain_db(-samples, FS, TONE, 0.8, 0.2) == pytest.approx(0.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Reading traces
# ------------------------------------------------------------------------------
def test_trace_reads_two_columns(tmp_path):
    path = tmp_path / "bs.txt"
    path.write_text(" 1.0e-6  1.2\n 2.0e-6  0.0\n")
    time, value = spectrum.read_trace(path)
    assert list(time) == [1e-6, 2e-6] and list(value) == [1.2, 0.0]


def test_missing_trace_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spectrum.read_trace(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["1.0 1.2 3.0\n", "1.0 high\n", "", "1.0 nan\n"])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "bs.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        spectrum.read_trace(path)


def test_bits_follow_threshold_both_ways():
    assert list(spectrum.to_bits([1.2, 0.0, 1.1, 0.05], 0.6)) == [1, -1, 1, -1]
    assert list(spectrum.to_bits([0.0, 1.2], 0.6)) == [-1, 1]


def test_unsettled_bit_fails():
    with pytest.raises(ValueError, match="threshold"):
        spectrum.to_bits([1.2, 0.62, 0.0], 0.6)
