#!/usr/bin/env python3
# ==============================================================================
# dynamics.py               Loop dynamics of both integrators
# ==============================================================================
"""Command bench: the modulator's blocks less the comparator, with the
decisions of the ideal loop forced from the bench and a -6 dBFS step at the
source, through the front end. Prints the figures of honsa.dynamics.

    python3 benches/dynamics.py
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from honsa import dynamics, frontend  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / "dynamics.sp"
    path.write_text(dynamics.deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                  float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", "?")))
    result = frontend.run(path, folder / dynamics.LOG)
    if not result.ok:
        print(f"dynamics: {result.summary()}", file=sys.stderr)
        return 1
    print(f"# {result.summary()}")

    try:
        values = dynamics.read(folder)
    except (OSError, ValueError) as error:
        print(f"dynamics: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if values["g_error"] > abs(values["g"]) / 3:
        print(f"# g is not resolved: {values['g']:.3g} with a standard error of {values['g_error']:.2g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
