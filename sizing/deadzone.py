#!/usr/bin/env python3
# ==============================================================================
# deadzone.py               Search counts with and without the resonator
# ==============================================================================
"""Ideal loop of the architecture (a1 = b1 = 0.16, a2 = 0.5, b2 = 0.16) with a
DC input, integrator leakage from a finite OTA gain, and the sinc-squared
count of the search (a triangle of 1023 taps over the last decisions).

Prints, for the resonator active (g = 2e-3) and idle (g = 0), how many of
200 trials end with a count of the wrong sign or exactly zero, for offsets
spread over -1 to 1 mV and random initial integrator states (fixed seed).
"""

import numpy as np

FULL_SCALE = 0.8
TRIANGLE = np.convolve(np.ones(512), np.ones(512))
SEED = 1


def count(offset_mv, g, leak, start, clocks=1100):
    x1, x2 = start
    bits = np.empty(clocks)
    for k in range(clocks):
        bit = 1.0 if x2 >= 0 else -1.0
        bits[k] = bit
        x1, x2 = (leak * x1 + 0.16 * offset_mv * 1e-3 - 0.16 * bit * FULL_SCALE - g * x2,
                  leak * x2 + 0.5 * x1 - 0.16 * bit * FULL_SCALE)
    return float(TRIANGLE @ bits[clocks - len(TRIANGLE):])


def main():
    random = np.random.default_rng(SEED)
    for gain_db in (50, 70):
        leak = 1 - 1.38 / 10 ** (gain_db / 20)
        for g in (2e-3, 0.0):
            wrong = zero = trials = 0
            for offset in np.linspace(-1, 1, 41):
                if abs(offset) < 1e-9:
                    continue
                for _ in range(5):
                    result = count(offset, g, leak, random.normal(0, 0.05, 2))
                    trials += 1
                    zero += result == 0
                    wrong += result != 0 and np.sign(result) != np.sign(offset)
            print(f"OTA gain {gain_db} dB, g = {g:g}: wrong sign {wrong} of {trials}, zero {zero}")


if __name__ == "__main__":
    main()
