#!/usr/bin/env python3
# ==============================================================================
# comparator_figures.py     Comparator offset and noise estimate
# ==============================================================================
"""Command bench: the comparator and the clock generator decide a staircase
about zero, through the ngspice front end, and the bench prints the offset,
its resolution, the hysteresis and the noise estimate of honsa/comparator_figures.py.

    python3 benches/comparator_figures.py
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from honsa import comparator_figures, frontend  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / "comparator_figures.sp"
    path.write_text(comparator_figures.deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                            os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_CORNER"]))
    result = frontend.run(path, folder / comparator_figures.LOG)
    if not result.ok:
        print(result.summary(), file=sys.stderr)
        return 1
    print(result.summary())

    try:
        figures = comparator_figures.read(folder)
    except (OSError, ValueError) as error:
        print(f"comparator_figures: {error}", file=sys.stderr)
        return 1
    print("cmp_noise_uv is an estimate: the input pair's thermal noise over its integration window")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
