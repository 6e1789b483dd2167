#!/usr/bin/env python3
# ==============================================================================
# agreement.py              Two tone periods of honsa_dsm at a corner
# ==============================================================================
"""Command bench: runs the whole modulator on transistors for two periods of
the tone and prints the tone gain from the source to the bitstream and the
RMS of the first integrator's output.

The tone makes exactly two periods in 315 clocks, so the fit window is whole.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from honsa import spectrum  # noqa: E402

CLOCKS = 315
TONE_HZ = 2 * 6.4e6 / CLOCKS
AMPLITUDE = 0.2
LEAD = 24


def deck(header, netlist):
    stimulus = (ROOT / "benches" / "dsm_stimulus.inc").read_text()
    stimulus = stimulus.replace(".include ../spice/honsa_dsm.spice", f'.include "{ROOT}/spice/honsa_dsm.spice"')
    return f"""* agreement at {os.environ.get('SIGNOFF_CORNER', '?')}
.include "{header}"
.include "{netlist}"
.param ftone   = {TONE_HZ!r}
.param amp     = {AMPLITUDE}
.param vcm_lna = 0.6
.param lead    = {LEAD}
.param step    = 0
.param t_step  = 1
{stimulus}
.save v(bs) v(xdut.x1_p) v(xdut.x1_n)
.tran {{tclk}} {{tsmp + {CLOCKS - 1}*tclk}} {{tsmp}}
.control
run
linearize v(bs) v(xdut.x1_p) v(xdut.x1_n)
wrdata bs.txt v(bs)
let x1 = v(xdut.x1_p) - v(xdut.x1_n)
wrdata x1.txt x1
quit
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "agreement.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    with open(folder / "agreement.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "agreement.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "agreement.log").read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(error|timestep too small|aborted).*$", text)
    if done.returncode != 0 or trouble:
        print(f"ngspice failed (exit {done.returncode}): {trouble[:2]}", file=sys.stderr)
        return 1

    supply = float(os.environ["SIGNOFF_VDD"])
    _, levels = spectrum.read_trace(folder / "bs.txt")
    bits = spectrum.to_bits(levels, supply / 2)
    if len(bits) != CLOCKS:
        print(f"expected {CLOCKS} decisions, read {len(bits)}", file=sys.stderr)
        return 1
    _, x1 = spectrum.read_trace(folder / "x1.txt")
    gain = spectrum.tone_gain_db(bits, 6.4e6, TONE_HZ, 0.8, 2 * AMPLITUDE)
    print(f"tone_gain_db = {gain:.4f}")
    print(f"integ1_rms_mv = {math.sqrt(np.mean(x1 ** 2)) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
