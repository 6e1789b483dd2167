#!/usr/bin/env python3
# ==============================================================================
# model_check.py            Model against the whole transistor record at tt
# ==============================================================================
"""Command bench, outside CI (make model-check): the model without its noise
on the conversion record's input, against that record's bitstream at the
sign-off settings and at the reference setting.

    python3 benches/model_check.py [--signoff BS] [--reference BS]

The two bitstreams are the ones that `signoff sim ... conversion` and
`... conversion_reference` left under build/signoff, unless given. The
parameters come from this run's own block decks at the corner.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from honsa import model, spectrum  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import model as model_bench  # noqa: E402

CLOCK_HZ = 6.4e6
TONE     = 40625.0      # 13 cycles in 2048 clocks
CLOCKS   = 2048
LEAD     = 16
AMP      = 0.4          # differential peak, -6 dBFS
TAU_HP   = 19.53e-6     # as in dsm_stimulus.inc
RECORDS  = {
    "signoff":   ROOT / "build/signoff/honsa.sim.conversion/spec/conversion/tt/bs.txt",
    "reference": ROOT / "build/signoff/honsa.sim.conversion_reference/spec/conversion_reference/tt/bs.txt",
}


def transistor_bits(path, supply):
    _, levels = spectrum.read_trace(path)
    bits = spectrum.to_bits(levels, supply / 2)
    if len(bits) != CLOCKS:
        raise ValueError(f"{path}: {len(bits)} decisions, expected {CLOCKS}")
    return bits


def density(bits):
    window = np.hanning(len(bits))
    power = np.abs(np.fft.rfft((bits - bits.mean()) * window)) ** 2
    tone_bin = int(round(TONE * len(bits) / CLOCK_HZ))
    return np.arange(len(power)) * CLOCK_HZ / len(bits), power / power[tone_bin - 2:tone_bin + 3].sum()


def plot(records, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for label, bits in records.items():
        frequency, power = density(bits)
        axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.6, label=label)
    axes.axvspan(20e3, 50e3, color="0.92")
    axes.set_xlim(CLOCK_HZ / CLOCKS, CLOCK_HZ / 2)
    axes.set_ylim(-140, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBc")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="benches/model_check.py")
    parser.add_argument("--signoff", type=Path, default=RECORDS["signoff"])
    parser.add_argument("--reference", type=Path, default=RECORDS["reference"])
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "model_check.png")
    options = parser.parse_args(arguments)

    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    supply = float(os.environ["SIGNOFF_VDD"])
    try:
        records = {"transistors, sign-off settings": transistor_bits(options.signoff, supply),
                   "transistors, reference setting": transistor_bits(options.reference, supply)}
        found = model_bench.readings(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], supply,
                                     corner, float(os.environ["SIGNOFF_TEMP"]))
        parameters = model.parameters(**found)
        quiet = dict(parameters, n_ota1=0.0, n_ota2=0.0, n_rest=0.0, n_ktc=0.0, cmp_noise=0.0)
        wtau = 2 * math.pi * TONE * TAU_HP
        binary = model.build(folder / "build")
        common = dict(lead=LEAD, amp=AMP, freq=TONE, xin0=AMP * wtau**2 / (1 + wtau**2), x2_0=0.002)
        records["model without noise"], _ = model.run(binary, folder, "quiet", CLOCKS, quiet, **common)
        records["model with noise"], _ = model.run(binary, folder, "noisy", CLOCKS, parameters, **common,
                                                   seeds={source: model.seed(f"model check {source}")
                                                          for source in ("ota1", "ota2", "rest", "ktc", "cmp")})

        # The spread of one record: the quiet model in eight phases of the
        # tone, each with Cc at its steady charge
        gain, lead = wtau / math.sqrt(1 + wtau**2), math.atan(1 / wtau)
        spread = []
        for step in range(8):
            phase = 2 * math.pi * step / 8
            bits, _ = model.run(binary, folder, f"phase{step}", CLOCKS, quiet, lead=LEAD, amp=AMP, freq=TONE,
                                phase=phase, xin0=AMP * gain * math.cos(phase + lead), x2_0=0.002)
            spread.append(spectrum.sndr_db(bits, CLOCK_HZ, TONE))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        return 1

    names = {"transistors, sign-off settings": "signoff", "transistors, reference setting": "reference",
             "model without noise": "model_quiet", "model with noise": "model_noisy"}
    for label, bits in records.items():
        print(f"{names[label]}_sndr_db = {spectrum.sndr_db(bits, CLOCK_HZ, TONE):.3f}")
    quiet_bits, reference_bits = records["model without noise"], records["transistors, reference setting"]
    print(f"model_quiet_phases_min_db = {min(spread):.3f}")
    print(f"model_quiet_phases_max_db = {max(spread):.3f}")
    print(f"first_difference_clock = {int(np.argmax(quiet_bits != reference_bits)) if np.any(quiet_bits != reference_bits) else CLOCKS}")
    plot(records, options.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
