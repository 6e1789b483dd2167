# ==============================================================================
# decay.py                  Decay constant of a step response
# ==============================================================================
"""Fits value = amplitude*exp(-(t - start)/tau) + offset over a window.

    python3 -m honsa.decay FOLDER --start 2.5e-6 --stop 52e-6
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import spectrum


def _residual(time, value, tau):
    basis = np.column_stack([np.exp(-(time - time[0]) / tau), np.ones(len(time))])
    solution, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return float(np.sum((basis @ solution - value) ** 2)), solution


def decay_tau(time, value, start, stop):
    """Time constant in seconds of the part of the record between start and stop."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    time, value = time[inside], value[inside]
    if len(time) < 8:
        raise ValueError(f"only {len(time)} samples between {start:g} and {stop:g} s")
    span = time[-1] - time[0]
    change = abs(value[0] - value[-1])
    if change < 1e-6:
        raise ValueError("the record does not decay")

    # Golden-section search on log(tau), from a twentieth to twenty times the span.
    low, high = math.log(span / 20), math.log(span * 20)
    ratio = (math.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    fa, fb = _residual(time, value, math.exp(a))[0], _residual(time, value, math.exp(b))[0]
    for _ in range(80):
        if fa < fb:
            high, b, fb = b, a, fa
            a = high - ratio * (high - low)
            fa = _residual(time, value, math.exp(a))[0]
        else:
            low, a, fa = a, b, fb
            b = low + ratio * (high - low)
            fb = _residual(time, value, math.exp(b))[0]
    tau = math.exp((low + high) / 2)
    if not math.log(span / 20) + 0.01 < math.log(tau) < math.log(span * 20) - 0.01:
        raise ValueError(f"no decay constant between {span / 20:g} and {span * 20:g} s fits")
    _, (amplitude, _) = _residual(time, value, tau)
    if abs(amplitude) < 0.5 * change:
        raise ValueError("the fitted exponential does not carry the change of the record")
    return tau


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="honsa.decay")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--trace", default="xin.txt")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    options = parser.parse_args(arguments)
    spectrum.check_finished(options.folder)
    time, value = spectrum.read_trace(Path(options.folder) / options.trace)
    print(f"tau_us = {decay_tau(time, value, options.start, options.stop) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
