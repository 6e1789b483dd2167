# ==============================================================================
# spectrum.py               SNDR and tone gain of a bitstream
# ==============================================================================
"""In-band SNDR and tone gain of a modulator record.

Both use a Hann window. The tone occupies its bin and two on each side; the
noise of the band is the mean of the remaining band bins times the number of
band bins, so the tone's own bins count as noise of the same density.
"""

import math
import re
from pathlib import Path

import numpy as np

TONE_HALF_WIDTH = 2


def check_finished(folder):
    """linearize pads an aborted transient out to its stop time, so the run log decides."""
    log = Path(folder) / "run.log"
    if log.is_file() and re.search(r"simulation\(s\) aborted|Timestep too small", log.read_text(errors="replace")):
        raise ValueError(f"the transient in {folder} stopped early, so its trace is padded")


def read_trace(path):
    """Two columns (time, value) as ngspice's wrdata writes them."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no trace at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: expected time and value, got {line!r}")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line!r}") from None
    if not rows:
        raise ValueError(f"{path} holds no samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    return data[:, 0], data[:, 1]


def to_bits(levels, threshold):
    """Logic levels as +1 and -1; a level near the threshold is an unsettled decision."""
    levels = np.asarray(levels, dtype=float)
    margin = np.abs(levels - threshold)
    if np.any(margin < 0.2 * threshold):
        worst = int(np.argmin(margin))
        raise ValueError(f"sample {worst} sits at {levels[worst]:.3f} V, too near the threshold {threshold:.3f} V")
    return np.where(levels > threshold, 1.0, -1.0)


def band_bins(count, fs, band):
    low, high = band
    if not 0 < low < high <= fs / 2:
        raise ValueError(f"band {band} does not fit below fs/2 = {fs / 2:g}")
    resolution = fs / count
    return np.arange(math.ceil(low / resolution), math.floor(high / resolution) + 1)


def sndr_parts(samples, fs, tone_hz, band=(20e3, 50e3)):
    """Tone power and in-band noise power of a record, for a tone that lies on a bin."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 64:
        raise ValueError(f"{count} samples are too few for a spectrum")
    tone_bin = tone_hz * count / fs
    if abs(tone_bin - round(tone_bin)) > 1e-6:
        raise ValueError(f"the tone at {tone_hz:g} Hz is not coherent with {count} samples at {fs:g} Hz")
    tone_bin = int(round(tone_bin))
    bins = band_bins(count, fs, band)
    if tone_bin not in bins:
        raise ValueError(f"the tone at {tone_hz:g} Hz lies outside the band {band}")

    window = np.hanning(count)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    tone = np.abs(bins - tone_bin) <= TONE_HALF_WIDTH
    if np.count_nonzero(~tone) < 2:
        raise ValueError("the band holds too few bins beside the tone")
    signal = power[bins[tone]].sum()
    noise = power[bins[~tone]].mean() * len(bins)
    if noise <= 0:
        raise ValueError("the band holds no noise at all, so the record cannot be a modulator's")
    return signal, noise


def sndr_db(samples, fs, tone_hz, band=(20e3, 50e3)):
    """SNDR in dB over the band, for a tone that lies on a bin."""
    signal, noise = sndr_parts(samples, fs, tone_hz, band)
    return 10 * math.log10(signal / noise)


def tone_amplitude(samples, fs, tone_hz):
    """Peak amplitude of the tone, from a Hann-weighted least-squares fit with an offset."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 16:
        raise ValueError(f"{count} samples are too few for a fit")
    time = np.arange(count) / fs
    phase = 2 * math.pi * tone_hz * time
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(count)])
    weight = np.sqrt(np.hanning(count + 2)[1:-1])
    solution, *_ = np.linalg.lstsq(basis * weight[:, None], samples * weight, rcond=None)
    return math.hypot(solution[0], solution[1])


def tone_gain_db(samples, fs, tone_hz, full_scale, amplitude_in):
    """Gain from a source tone of amplitude_in to a bitstream of +-1 that stands for +-full_scale."""
    if amplitude_in <= 0 or full_scale <= 0:
        raise ValueError("amplitude and full scale must be positive")
    return 20 * math.log10(tone_amplitude(samples, fs, tone_hz) * full_scale / amplitude_in)
