# ==============================================================================
# conversion.py             Figures of a modulator transient
# ==============================================================================
"""Reads the bitstream that a bench wrote and prints its figures.

    python3 -m honsa.conversion sndr FOLDER --tone 40625 [--plot spectrum.png]
    python3 -m honsa.conversion gain FOLDER --tone 40634.92 --amplitude 0.4
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import spectrum

CLOCK_HZ = 6.4e6
FULL_SCALE = 0.8


def bits(folder):
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(supply):
        raise ValueError("SIGNOFF_VDD is not set, so the logic threshold is unknown")
    spectrum.check_finished(folder)
    _, levels = spectrum.read_trace(Path(folder) / "bs.txt")
    return spectrum.to_bits(levels, supply / 2)


def plot(samples, tone, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    count = len(samples)
    window = np.hanning(count)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    tone_bin = int(round(tone * count / CLOCK_HZ))
    reference = power[tone_bin - 2:tone_bin + 3].sum()
    frequency = np.arange(len(power)) * CLOCK_HZ / count
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / reference + 1e-30), linewidth=0.7)
    axes.axvspan(20e3, 50e3, color="0.9")
    axes.set_xlim(CLOCK_HZ / count, CLOCK_HZ / 2)
    axes.set_ylim(-140, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBc")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="honsa.conversion")
    parser.add_argument("figure", choices=["sndr", "gain"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--tone", type=float, required=True)
    parser.add_argument("--amplitude", type=float, help="differential peak of the source tone, V")
    parser.add_argument("--plot", help="PNG of the spectrum")
    options = parser.parse_args(arguments)

    samples = bits(options.folder)
    if options.figure == "sndr":
        print(f"sndr_db = {spectrum.sndr_db(samples, CLOCK_HZ, options.tone):.3f}")
        if options.plot:
            plot(samples, options.tone, options.plot)
    else:
        if options.amplitude is None:
            parser.error("gain needs --amplitude")
        gain = spectrum.tone_gain_db(samples, CLOCK_HZ, options.tone, FULL_SCALE, options.amplitude)
        print(f"tone_gain_db = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
