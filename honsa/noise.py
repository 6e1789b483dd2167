# ==============================================================================
# noise.py                  Input-referred noise over the band
# ==============================================================================
"""Adds the sampled kT/C noise to the held-phase .noise result.

ngspice has no periodic noise analysis, so the figure is an estimate: the
circuit part is .noise with the switches held in phase 2, referred to the
input through the coupling network's high-pass as well, and the kT/C part is
computed from the capacitor values.

    python3 -m honsa.noise FOLDER
    python3 -m honsa.noise --breakdown FOLDER
"""

import argparse
import math
import os
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from . import runlog, spectrum

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 6.4e6
BAND = (20e3, 50e3)

# Switched capacitors of the first integrator, per side
CS1 = 0.5e-12
CC = 71.3e-12

# Wiring that the drawn core switches with Cs1's bottom plate (extracted)
CS1_WIRING = 72e-15
SWITCHED = {"Cs1": 0.5e-12, "Cd1": 0.5e-12, "Cr": 6.25e-15, "trim": 63 * 2.66e-15}

# Cs1 is a switched-capacitor resistor 1/(fs*Cs1) against Cc
HIGHPASS_TAU = CC / (CLOCK_HZ * (CS1 + CS1_WIRING))

# ------------------------------------------------------------------------------
# Noise sources of the PSP and resistor models, by mechanism
# ------------------------------------------------------------------------------
MOS_SOURCES = {
    "flicker":  "flicker",
    "idid":     "channel thermal",
    "ididedge": "channel thermal",
    "igs":      "gate-leakage shot",
    "igd":      "gate-leakage shot",
    "igig":     "induced gate",
    "ibs":      "junction shot",
    "ibd":      "junction shot",
    "rgate":    "MOS series resistance",
    "rsource":  "MOS series resistance",
    "rdrain":   "MOS series resistance",
    "rbulk":    "MOS series resistance",
    "rwell":    "MOS series resistance",
    "rjuns":    "MOS series resistance",
    "rjund":    "MOS series resistance",
}
MOS_MODELS = ("nsg13_lv_nmos", "nsg13_lv_pmos")

# Devices with a terminal on a first-integrator summing node
SUMMING_NODE = ("xota1.xm1", "xota1.xm2", "xint1.xms1g_p", "xint1.xms1g_n", "xint1.xmdtg_p",
                "xint1.xmdtg_n", "xint1.xmcrg_p", "xint1.xmcrg_n", "xint1.xmrg_p", "xint1.xmrg_n")
CURRENT_MECHANISMS = ("gate-leakage shot", "junction shot")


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


def highpass_gain(frequency, tau=HIGHPASS_TAU):
    """Magnitude of the first-order high-pass from the source to the coupling node."""
    frequency = np.asarray(frequency, dtype=float)
    if not tau > 0:
        raise ValueError(f"time constant {tau} s is not positive")
    if np.any(frequency <= 0):
        raise ValueError("frequencies must be positive")
    product = 2 * math.pi * frequency * tau
    return product / np.sqrt(1 + product**2)


def refer_through_highpass(frequency, density, tau=HIGHPASS_TAU):
    """Density at the source, from density at the coupling node."""
    return np.asarray(density, dtype=float) / highpass_gain(frequency, tau)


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


def clocked_weight(band=BAND, clock=CLOCK_HZ):
    """Band power of a white summing-node current, held phase over clocked integrator.

    Held, the current reaches the input through 1/(2 pi f Cs1); clocked, it
    is integrated for a clock and reaches it through 1/(fs Cs1).
    """
    low, high = band
    if not 0 < low < high:
        raise ValueError(f"band {band} is empty")
    return clock**2 / (4 * math.pi**2 * low * high)


# ------------------------------------------------------------------------------
# Per-device summary of the noise2 plot
# ------------------------------------------------------------------------------

def read_summary(path):
    """Integrated input noise (V) of every device and of every source in it.

    Reads ngspice's "print all" of the noise2 plot. A source line follows its
    device's line and extends its name by an underscore and the source.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no noise summary at {path}")
    total, devices, sources = None, {}, defaultdict(dict)
    device = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.rpartition(" = ")
        try:
            value = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line!r}") from None
        if not equals or not math.isfinite(value) or value < 0:
            raise ValueError(f"{path}:{number}: expected name = value, got {line!r}")
        name = name.strip()
        if name == "inoise_total":
            total = value
        elif name.startswith("inoise_total_"):
            key = name[len("inoise_total_"):]
            if device is not None and key.startswith(device + "_"):
                source = key[len(device) + 1:]
                sources[device][source] = sources[device].get(source, 0.0) + value**2
            else:
                device = key
                devices[key] = value
    if total is None:
        raise ValueError(f"{path} holds no inoise_total")
    if not devices:
        raise ValueError(f"{path} holds no device")
    return total, devices, dict(sources)


def device_name(key):
    """Instance path of a summary key: n.xota1.xm1.nsg13_lv_pmos is xota1.xm1.

    The kit's devices sit one level inside their own subcircuit, behind a
    prefix that names the simulator's device type. A bench's own element has
    neither.
    """
    if not key or any(not part for part in key.split(".")):
        raise ValueError(f"device {key!r} is garbled")
    parts = key.split(".")
    if len(parts) == 1:
        return key
    if len(parts) < 3:
        raise ValueError(f"device {key!r} has no instance path")
    return ".".join(parts[1:-1])


def mechanism(key, source):
    model = key.split(".")[-1]
    if model not in MOS_MODELS:
        return "resistors"
    if source not in MOS_SOURCES:
        raise ValueError(f"unknown noise source {source!r} of {key}")
    return MOS_SOURCES[source]


def breakdown(path):
    """Band power (V**2) by device, by block and by mechanism, and the total."""
    total, devices, sources = read_summary(path)
    by_device, by_block, by_mechanism = defaultdict(float), defaultdict(float), defaultdict(float)
    by_device_mechanism = defaultdict(float)
    for key, value in devices.items():
        name = device_name(key)
        by_device[name] += value**2
        by_block[name.split(".")[0] if "." in name else "bench"] += value**2
        for source, power in sources.get(key, {}).items():
            kind = mechanism(key, source)
            by_mechanism[kind] += power
            by_device_mechanism[name, kind] += power
    return total**2, dict(by_device), dict(by_block), dict(by_mechanism), dict(by_device_mechanism)


def summing_node_current(by_device_mechanism):
    """Band power of the shot noise that the summing-node devices inject."""
    return sum(power for (name, kind), power in by_device_mechanism.items()
               if name in SUMMING_NODE and kind in CURRENT_MECHANISMS)


def print_breakdown(folder, count=15):
    total, by_device, by_block, by_mechanism, by_device_mechanism = breakdown(Path(folder) / "noise_summary.txt")

    def row(name, power, share=True):
        print(f"{name:<28} {math.sqrt(power) * 1e6:8.2f} uV" + (f" {100 * power / total:6.1f} %" if share else ""))

    print(f"{'circuit, before high-pass':<28} {math.sqrt(total) * 1e6:8.2f} uV")
    print("\nblock")
    for name, power in sorted(by_block.items(), key=lambda item: -item[1]):
        row(name, power)
    print("\ndevice")
    for name, power in sorted(by_device.items(), key=lambda item: -item[1])[:count]:
        row(name, power)
    print("\nmechanism")
    for name, power in sorted(by_mechanism.items(), key=lambda item: -item[1]):
        row(name, power)
    print("\nsumming-node current")
    current = summing_node_current(by_device_mechanism)
    row("held phase", current)
    row("clocked, estimate", current / clocked_weight())
    row("circuit with it clocked", total - current + current / clocked_weight(), share=False)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="honsa.noise")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--temp", type=float, default=None, help="C; default SIGNOFF_TEMP")
    parser.add_argument("--breakdown", action="store_true", help="print the per-device summary instead")
    options = parser.parse_args(arguments)
    if options.breakdown:
        print_breakdown(options.folder)
        return 0
    temperature = options.temp if options.temp is not None else float(os.environ["SIGNOFF_TEMP"])

    runlog.check(options.folder)
    frequency, density = spectrum.read_trace(Path(options.folder) / "inoise.txt")
    circuit = band_power(frequency, refer_through_highpass(frequency, density))
    sampled = ktc_power(temperature)
    print(f"vn_circuit_uvrms = {math.sqrt(circuit) * 1e6:.3f}")
    print(f"vn_ktc_uvrms = {math.sqrt(sampled) * 1e6:.3f}")
    print(f"vn_uvrms = {math.sqrt(circuit + sampled) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
