# ==============================================================================
# noise.py                  Input-referred noise over the band
# ==============================================================================
"""Adds the sampled kT/C noise to the held-phase .noise result.

ngspice has no periodic noise analysis, so the figure is an estimate: the
circuit part is .noise with the switches held in phase 2, and the kT/C part is
computed from the capacitor values.

    python3 -m honsa.noise FOLDER
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import spectrum

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 6.4e6
BAND = (20e3, 50e3)

# Switched capacitors of the first integrator, per side
CS1 = 0.5e-12
SWITCHED = {"Cs1": 0.5e-12, "Cd1": 0.5e-12, "Cr": 6.25e-15, "trim": 63 * 2.66e-15}


def band_power(frequency, density, band=BAND):
    """Integral of density**2 (V/rtHz) over the band, trapezoidal in log-spaced points."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    low, high = band
    if not low < high:
        raise ValueError(f"band {band} is empty")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise ValueError(f"the spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, not the band {band}")
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    power = density[inside] ** 2
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency[inside])))


def ktc_power(temperature_c, switched=SWITCHED, sampling=CS1, band=BAND):
    """In-band kT/C power referred to the differential input.

    Each capacitor takes kT/C in both phases on both sides; its charge noise
    reaches the input through Cs1, and spreads evenly up to fs/2.
    """
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise ValueError(f"{temperature_c} C is below absolute zero")
    total = sum(switched.values())
    return 4 * BOLTZMANN * kelvin * total / sampling**2 * (band[1] - band[0]) / (CLOCK_HZ / 2)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="honsa.noise")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--temp", type=float, default=None, help="C; default SIGNOFF_TEMP")
    options = parser.parse_args(arguments)
    temperature = options.temp if options.temp is not None else float(os.environ["SIGNOFF_TEMP"])

    frequency, density = spectrum.read_trace(Path(options.folder) / "inoise.txt")
    circuit = band_power(frequency, density)
    sampled = ktc_power(temperature)
    print(f"vn_circuit_uvrms = {math.sqrt(circuit) * 1e6:.3f}")
    print(f"vn_ktc_uvrms = {math.sqrt(sampled) * 1e6:.3f}")
    print(f"vn_uvrms = {math.sqrt(circuit + sampled) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
