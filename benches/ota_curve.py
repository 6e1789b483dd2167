#!/usr/bin/env python3
# ==============================================================================
# ota_curve.py              OTA1 and OTA2 static error against swing
# ==============================================================================
"""Command bench: one DC deck with OTA1 and OTA2, their CMFB held in the
sharing phase, fed from the bias cell and the reference ladder. It prints
the input that holds each output level from -0.6 to +0.6 V, less the one
that holds 0 V, and the gain at 0 V (honsa/ota_curve.py), and fails when a
level is out of reach.

    python3 benches/ota_curve.py
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from honsa import ota_curve  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / "ota_curve.sp"
    path.write_text(ota_curve.deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                   os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_CORNER"]))
    run = subprocess.run(["ngspice", "-b", path.name, "-o", ota_curve.LOG], cwd=folder,
                         stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if run.returncode:
        print(f"ota_curve: ngspice ended with code {run.returncode}, see {folder / ota_curve.LOG}", file=sys.stderr)
        return 1

    try:
        figures = ota_curve.read(folder)
    except (OSError, ValueError) as error:
        print(f"ota_curve: {error}", file=sys.stderr)
        return 1
    missing = figures.pop("missing")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in missing:
        print(f"ota_curve: {line}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
