# ==============================================================================
# runlog.py                 Refuses runs that stopped or fell back
# ==============================================================================
"""Reads the log of a deck's run and fails when its figures cannot stand.

    python3 -m honsa.runlog [FOLDER]

A transient that stopped early, or whose operating point was found only by
ngspice's transient fallback, leaves a log that still holds measures; the
fallback in particular can leave a latch or a floating node anywhere.
"""

import argparse
import os
import re
import sys
from pathlib import Path

TROUBLE = {
    "the operating point fell back to a transient one": re.compile(r"Transient op started|Transient op finished"),
    "the transient stopped early": re.compile(r"Timestep too small|simulation\(s\) aborted"),
}


def trouble(text):
    """The reasons that void a run, in a fixed order."""
    return [reason for reason, pattern in TROUBLE.items() if pattern.search(text)]


def check(folder, name="run.log"):
    log = Path(folder) / name
    if not log.is_file():
        raise FileNotFoundError(f"no log at {log}")
    text = log.read_text(errors="replace")
    if not text.strip():
        raise ValueError(f"{log} is empty")
    found = trouble(text)
    if found:
        raise ValueError(f"{log}: {'; '.join(found)}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="honsa.runlog")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--log", default="run.log")
    options = parser.parse_args(arguments)
    try:
        check(options.folder, options.log)
    except (OSError, ValueError) as error:
        print(f"runlog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
