# ==============================================================================
# decks.py                  Block decks run inside a command bench
# ==============================================================================
"""Runs a module's deck in a subfolder of the bench's folder and reads it.

A module gives deck(header, netlist, supply, corner), read(folder) and LOG,
the name of the log that read expects.
Transients go through the front end; other analyses through ngspice in
batch mode. Either way a run that stopped early, or whose operating point
fell back to a transient one, raises.
"""

import subprocess
from pathlib import Path

from . import frontend, runlog


def transient(part, module, folder, header, netlist, supply, corner):
    place = Path(folder) / part
    place.mkdir(parents=True, exist_ok=True)
    path = place / f"{part}.sp"
    path.write_text(module.deck(header, netlist, supply, corner))
    result = frontend.run(path, place / module.LOG)
    if not result.ok:
        raise RuntimeError(f"{part}: {result.summary()}")
    print(f"# {part}: {result.summary()}")
    return module.read(place)


def batch(part, module, folder, header, netlist, supply, corner):
    place = Path(folder) / part
    place.mkdir(parents=True, exist_ok=True)
    path = place / f"{part}.sp"
    path.write_text(module.deck(header, netlist, supply, corner))
    status = subprocess.run(["ngspice", "-b", path.name, "-o", module.LOG], cwd=place,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise RuntimeError(f"{part}: ngspice exited with {status}")
    runlog.check(place, module.LOG)
    return module.read(place)
