#!/usr/bin/env python3
# ==============================================================================
# offsets.py                First integrator offsets and trim weights
# ==============================================================================
"""Command bench: one transient of the first integrator in the calibration
state, through the front end, read by honsa.offsets.

    python3 benches/offsets.py [--clocks N] [--forced VOLTS]
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from honsa import frontend, offsets  # noqa: E402


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="benches/offsets.py")
    parser.add_argument("--clocks", type=int, default=offsets.CLOCKS, help="clocks a segment, even")
    parser.add_argument("--forced", type=float, default=0.0, help="offset in series with OTA1's input, V")
    options = parser.parse_args(arguments)

    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / "offsets.sp"
    path.write_text(offsets.deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                 float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", "?"),
                                 options.clocks, options.forced))
    result = frontend.run(path, folder / offsets.LOG)
    if not result.ok:
        print(f"offsets: {result.summary()}", file=sys.stderr)
        return 1
    print(f"# {result.summary()}")

    for name, value in offsets.read(folder, options.clocks).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
