#!/usr/bin/env python3
# ==============================================================================
# model.py                  Modulator model at one corner
# ==============================================================================
"""Command bench: the block runs that give the model its parameters at this
corner, then the model's tone records.

    python3 benches/model.py [--records 8] [--clocks 16384]

Every parameter comes from a deck that this run simulates in its own folder
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; nothing is read from another
bench. The SNDR row is the records pooled at -6 dBFS near 40 kHz; the peak
is the best pooled figure over the input levels of LEVELS.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from honsa import comparator_figures, dynamics, model, noise, offsets, ota_curve  # noqa: E402
from honsa.decks import batch, transient  # noqa: E402

LEVELS = (-20.0, -12.0, -6.0, -4.0, -3.0, -2.5, -2.0, -1.5, -1.0)   # dBFS, peak sweep
SWEEP_RECORDS = 2


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def noise_deck(header, netlist, supply, corner):
    """The noise bench's deck, with the models and the cells included."""
    body = (ROOT / "benches" / "noise.sp").read_text().split("\n", 1)[1]
    return f"* noise for the model at {corner}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"


class NoiseDeck:
    LOG = "run.log"
    deck = staticmethod(noise_deck)

    @staticmethod
    def read(folder):
        """Band power at the coupling node of OTA1, OTA2 and the rest, V**2."""
        total, _, by_block, _, _ = noise.breakdown(Path(folder) / "noise_summary.txt")
        ota1 = by_block.get("xota1")
        ota2 = by_block.get("xota2")
        if ota1 is None or ota2 is None:
            raise ValueError(f"{folder}: the noise summary holds no xota1 or xota2")
        return {"ota1": ota1, "ota2": ota2, "rest": total - ota1 - ota2}


def readings(folder, header, netlist, supply, corner, temperature):
    found = {
        "offsets":    transient("offsets", offsets, folder, header, netlist, supply, corner),
        "dynamics":   transient("dynamics", dynamics, folder, header, netlist, supply, corner),
        "comparator": transient("comparator", comparator_figures, folder, header, netlist, supply, corner),
        "curves":     batch("curves", ota_curve, folder, header, netlist, supply, corner),
        "noise":      batch("noise", NoiseDeck, folder, header, netlist, supply, corner),
    }
    found["noise"]["ktc"] = noise.ktc_power(temperature)
    return found


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="benches/model.py")
    parser.add_argument("--records", type=int, default=8, help="records at -6 dBFS")
    parser.add_argument("--clocks", type=int, default=16384, help="clocks a record, after 1024 of lead-in")
    options = parser.parse_args(arguments)

    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        found = readings(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                         float(os.environ["SIGNOFF_VDD"]), corner, float(os.environ["SIGNOFF_TEMP"]))
        parameters = model.parameters(**found)
        binary = model.build(folder / "build")
        sndr, each = model.sndr_records(binary, folder, parameters, -6.0, options.records, options.clocks,
                                        label=f"{corner} sndr")
        sweep = {}
        for level in LEVELS:
            sweep[level], _ = model.sndr_records(binary, folder, parameters, level, SWEEP_RECORDS, options.clocks,
                                                 label=f"{corner} sweep")
    except (OSError, ValueError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    with open(folder / "sweep.txt", "w") as table:
        for level, value in sweep.items():
            table.write(f"{level:g} {value:.3f}\n")
    peak = max(sweep, key=sweep.get)
    print(f"sndr_db = {sndr:.3f}")
    print(f"sndr_min_db = {min(each):.3f}")
    print(f"sndr_max_db = {max(each):.3f}")
    print(f"records = {options.records}")
    print(f"record_clocks = {options.clocks}")
    print(f"peak_sndr_db = {sweep[peak]:.3f}")
    print(f"peak_level_dbfs = {peak:g}")
    for name, value in model.describe(parameters).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
