# ==============================================================================
# frontend.py               ngspice runs that retry from the accepted step
# ==============================================================================
"""Runs an ngspice deck through libngspice and repairs retried steps.

When Newton fails, ngspice 45 divides the step by 8 and starts the retry from
the iterate that failed. OSDI devices linearize at that iterate, so a NaN left
by a diverged attempt is inherited by every smaller retry until the step
reaches delmin and the run stops with "timestep too small". The synchronous
callback of the shared library is called at every accepted and every retried
step. At each accepted step the solution arrays CKTrhs and CKTrhsOld are
copied, and before a retry both are put back, so the retry starts from the
last accepted solution.

The library exports only its ngSpice_* functions, so the circuit structure is
reached through the CKTdelta pointer that the callback receives. The offsets in
LAYOUT belong to ngspice 45 built with the predictor. They are checked at the
first callback, and the run is refused when any check fails.

    python3 -m honsa.frontend DECK [--log FILE]
"""

import argparse
import ctypes
import dataclasses
import math
import multiprocessing
import os
import re
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

LIBRARY = "libngspice.so.0"
VERSION = "ngspice-45"
REFUSED = 3


@dataclasses.dataclass(frozen=True)
class Layout:
    """Byte offsets of the CKTcircuit fields that the repair uses."""

    time:        int = 80
    delta:       int = 88
    temperature: int = 152
    method:      int = 296
    rhs:         int = 336
    rhs_old:     int = 344
    equations:   int = 480      # CKTmaxEqNum, the equation count plus one
    delmin:      int = 648
    final_time:  int = 664
    max_step:    int = 680


LAYOUT = Layout()


@dataclasses.dataclass
class Result:
    deck: str
    log: str
    ok: bool = False
    reason: str = ""
    refused: bool = False
    transients: list = dataclasses.field(default_factory=list)   # (final time, last accepted time)
    repaired: int = 0
    nan_events: int = 0
    retries: list = dataclasses.field(default_factory=list)      # (time, failed step, NaN seen), first 100
    accepted: int = 0
    equations: int = 0
    clamped: bool = False
    seconds: float = 0.0

    def summary(self):
        name = Path(self.deck).name
        if self.refused:
            return f"{name}: refused, {self.reason}"
        if not self.ok:
            return f"{name}: failed, {self.reason} (log {self.log})"
        final = self.transients[-1][0]
        events = "NaN event" if self.nan_events == 1 else "NaN events"
        steps = "retried step" if self.repaired == 1 else "retried steps"
        return (f"{name}: ran to its stop time, {final * 1e6:.8g} us, with {self.repaired} {steps} repaired, "
                f"{self.nan_events} {events}, {self.accepted} accepted steps, {self.seconds:.1f} s")


class Refusal(Exception):
    pass


# ------------------------------------------------------------------------------
# Log checks
# ------------------------------------------------------------------------------

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"[Tt]imestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                   r"^Too (few|many) parameters for subcircuit")
CLAMP = re.compile(r"[Tt]imestep too small|simulation\(s\) aborted")
FALLBACK = re.compile(r"Transient op (started|finished)")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


def verdict(result, lines, layout=LAYOUT):
    """Set ok and reason from the transients and the lines ngspice printed."""
    if any(FALLBACK.search(line) for line in lines):
        result.reason = "the operating point fell back to a transient one (Transient op)"
        return
    if not result.transients:
        errors = [line.strip() for line in lines if ERROR.search(line)]
        result.reason = f"no transient ran ({errors[0]})" if errors else "the deck ran no transient"
        return
    for final, last in result.transients:
        if last - final > 1e-9 * final:
            result.refused = True
            result.reason = f"the run went past TSTOP as read at byte {layout.final_time} ({last:.6g} s, {final:.6g} s)"
            return
        if final - last > 1e-9 * final:
            result.reason = f"the transient stopped at {last:.6g} s of {final:.6g} s"
            return
    errors = [line.strip() for line in lines if ERROR.search(line)]
    result.clamped = any(CLAMP.search(line) for line in errors)
    errors = [line for line in errors if not CLAMP.search(line)]
    if errors:
        result.reason = f"ngspice printed: {errors[0][:160]}"
        return
    result.ok = True


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

def writable(start, end):
    """Whether [start, end) lies in one readable and writable mapping of this process."""
    for line in Path("/proc/self/maps").read_text().splitlines():
        span, permissions = line.split()[:2]
        low, high = (int(bound, 16) for bound in span.split("-"))
        if low <= start and end <= high:
            return permissions.startswith("rw")
    return False


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
SYNC = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.c_void_p, ctypes.c_double, ctypes.c_int, ctypes.c_int,
                        ctypes.c_int, ctypes.c_void_p)


class Simulator:
    """One libngspice instance in this process; the process runs one deck."""

    def __init__(self, log_fd, result, layout=LAYOUT):
        self.log_fd = log_fd
        self.result = result
        self.layout = layout
        self.lines = []
        self.proposed = None
        self.accepted = 0
        self.quiet = False
        self.library = ctypes.CDLL(LIBRARY)
        self.usable_size = ctypes.CDLL(None).malloc_usable_size
        self.usable_size.restype = ctypes.c_size_t
        self.usable_size.argtypes = [ctypes.c_void_p]
        self.callbacks = [SEND_CHAR(self.print), SEND_STAT(lambda *_: 0), EXIT(self.exit), SYNC(self.step)]
        self.connection = None

    def print(self, text, ident, user):
        line = text.decode(errors="replace")
        for stream in ("stdout ", "stderr "):
            if line.startswith(stream):
                line = line[len(stream):]
                break
        self.lines.append(line)
        if not self.quiet:
            os.write(self.log_fd, (line + "\n").encode())
        return 0

    def exit(self, status, immediate, quitting, ident, user):
        return 0

    def command(self, text):
        return self.library.ngSpice_Command(text.encode())

    def start(self):
        # ngSpice_nospiceinit crashes this build, so the library starts in an empty
        # folder with HOME pointing there, and finds no .spiceinit of its own.
        home = os.environ.get("HOME")
        with tempfile.TemporaryDirectory() as empty:
            os.environ["HOME"] = empty
            os.chdir(empty)
            self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None, None, None)
        if home is not None:
            os.environ["HOME"] = home
        self.library.ngSpice_Init_Sync(None, None, self.callbacks[3], None, None)
        if not any(VERSION in line for line in self.lines):
            raise Refusal(f"the library is not {VERSION}: {' '.join(self.lines[:3])}")

    def startup(self, deck):
        """Read signoff's start-up file, which the shared library does not look for in SPICE_USERINIT_DIR."""
        folders = [os.environ.get("SPICE_USERINIT_DIR"), Path(deck).parent, Path.home()]
        found = [Path(folder) / ".spiceinit" for folder in folders if folder and (Path(folder) / ".spiceinit").is_file()]
        if not found:
            raise Refusal("no .spiceinit in SPICE_USERINIT_DIR, the deck's folder or the home folder")
        for line in found[0].read_text().splitlines():
            line = line.strip()
            if line and line[0] not in "*#.":
                self.command(line)
        start = len(self.lines)
        self.quiet = True
        self.command("devhelp")
        self.quiet = False
        if not any("loaded with OSDI" in line for line in self.lines[start:]):
            raise Refusal(f"no OSDI model is loaded after {found[0]}")
        return found[0]

    # --------------------------------------------------------------------------
    # Synchronous callback
    # --------------------------------------------------------------------------

    def begin(self, time, pointer):
        """New transient: views into the circuit and buffers for its solution."""
        layout = self.layout
        base = pointer - layout.delta
        if not self.result.transients:
            self.check(time, pointer)
        view = ctypes.c_double.from_address
        self.delta = view(pointer)
        self.rhs = ctypes.c_void_p.from_address(base + layout.rhs)
        self.rhs_old = ctypes.c_void_p.from_address(base + layout.rhs_old)
        self.count = ctypes.c_int.from_address(base + layout.equations).value
        self.bytes = 8 * self.count
        self.delmin = view(base + layout.delmin).value
        self.final = view(base + layout.final_time).value
        self.saved = np.zeros((3, self.count))
        self.saved_rhs, self.saved_old, self.scratch = (int(row.ctypes.data) for row in self.saved)
        self.current = [self.final, 0.0]
        self.result.transients.append(self.current)
        self.result.equations = self.count - 1
        self.keep()
        self.proposed = self.delta.value
        self.accept = self.first_accept

    def check(self, time, pointer):
        layout = self.layout
        base = pointer - layout.delta
        view = ctypes.c_double.from_address
        stored = view(base + layout.time).value
        if stored != time:
            raise Refusal(f"CKTtime at byte {layout.time} reads {stored:g}, the callback gives {time:g}")
        delta = view(pointer).value
        if not (0 < delta < math.inf):
            raise Refusal(f"CKTdelta reads {delta:g}")
        temperatures = [float(match[1]) for line in self.lines for match in [TEMPERATURE.search(line)] if match]
        if not temperatures:
            raise Refusal("ngspice printed no analysis temperature")
        kelvin = view(base + layout.temperature).value
        if abs(kelvin - (temperatures[-1] + 273.15)) > 1e-6:
            raise Refusal(f"CKTtemp at byte {layout.temperature} reads {kelvin:g} K, the deck runs at {temperatures[-1]:g} C")
        method = ctypes.c_int.from_address(base + layout.method).value
        if method not in (1, 2):
            raise Refusal(f"CKTintegrateMethod at byte {layout.method} reads {method}")
        count = ctypes.c_int.from_address(base + layout.equations).value
        if not 2 <= count < 10_000_000:
            raise Refusal(f"CKTmaxEqNum at byte {layout.equations} reads {count}")
        for name, offset in (("CKTrhs", layout.rhs), ("CKTrhsOld", layout.rhs_old)):
            address = ctypes.c_void_p.from_address(base + offset).value
            if not address:
                raise Refusal(f"{name} at byte {offset} is null")
            if address % 8 or not writable(address - 16, address + 8 * count):
                raise Refusal(f"{name} at byte {offset} reads {address:#x}, which is no array of this process")
            size = self.usable_size(address)
            if not 8 * count <= size <= 8 * count + 4096 + 64:
                raise Refusal(f"{name} holds {size} bytes, not {count} doubles")
        self.compare_solution(ctypes.c_void_p.from_address(base + layout.rhs_old).value, count)
        final = view(base + layout.final_time).value
        maximum = view(base + layout.max_step).value
        delmin = view(base + layout.delmin).value
        if not (0 < delmin < maximum <= final < math.inf and time < final):
            raise Refusal(f"delmin, TMAX and TSTOP read {delmin:g}, {maximum:g} and {final:g}")

    def compare_solution(self, address, count):
        """Every value of the printed initial solution must be in CKTrhsOld (printed to 6 digits)."""
        try:
            first = max(i for i, line in enumerate(self.lines) if "Initial Transient Solution" in line)
        except ValueError:
            return
        printed = []
        for line in self.lines[first + 1:]:
            words = line.split()
            if len(words) == 2 and not set(words[1]) <= set("-"):
                try:
                    printed.append(float(words[1]))
                except ValueError:
                    pass
        solution = np.ctypeslib.as_array(ctypes.cast(address, ctypes.POINTER(ctypes.c_double)), (count,))
        for value in printed:
            if not np.any(np.abs(solution - value) <= 1e-5 * abs(value) + 1e-15):
                raise Refusal(f"CKTrhsOld at byte {self.layout.rhs_old} does not hold the initial solution ({value:g})")

    def step(self, time, pointer, old_delta, redo, ident, location, user):
        try:
            if location == 0:
                if time == 0.0:
                    self.begin(time, pointer)
                return 0
            if not redo:
                self.accept(time, old_delta)
                return 0
            if self.final - time > 2 * self.delmin:
                self.retry(time, old_delta)
            if self.accept == self.first_accept:
                self.proposed = self.delta.value
            return 0
        except Refusal as refusal:
            self.refuse(refusal)
        except Exception as error:
            self.refuse(Refusal(f"the callback failed: {type(error).__name__}: {error}"))

    def first_accept(self, time, old_delta):
        if old_delta != self.proposed:
            raise Refusal(f"the first step taken is {old_delta:g}, CKTdelta read {self.proposed:g}")
        self.accept = self.plain_accept
        self.plain_accept(time, old_delta)

    def plain_accept(self, time, old_delta):
        copy = ctypes.memmove
        copy(self.saved_rhs, self.rhs.value, self.bytes)
        copy(self.saved_old, self.rhs_old.value, self.bytes)
        self.current[1] = time
        self.accepted += 1

    def keep(self):
        ctypes.memmove(self.saved_rhs, self.rhs.value, self.bytes)
        ctypes.memmove(self.saved_old, self.rhs_old.value, self.bytes)

    def retry(self, time, old_delta):
        """time is the last accepted time again. Near TSTOP the library's own clamp fails steps, so step() skips it."""
        delta = self.delta.value
        failed = delta == old_delta / 8 or delta != delta or (delta == self.delmin and old_delta / 8 < self.delmin)
        if not failed:
            return
        poisoned = self.poisoned()
        ctypes.memmove(self.rhs.value, self.saved_rhs, self.bytes)
        ctypes.memmove(self.rhs_old.value, self.saved_old, self.bytes)
        self.result.repaired += 1
        self.result.nan_events += poisoned
        if len(self.result.retries) < 100:
            self.result.retries.append((time, old_delta, poisoned))

    def poisoned(self):
        for pointer in (self.rhs.value, self.rhs_old.value):
            ctypes.memmove(self.scratch, pointer, self.bytes)
            if not np.isfinite(self.saved[2, 1:]).all():
                return True
        return False

    def refuse(self, refusal):
        """A callback cannot stop ngspice, so the process ends here."""
        self.result.accepted = self.accepted
        message = f"frontend: refused, {refusal}"
        os.write(self.log_fd, (message + "\n").encode())
        self.result.refused = True
        self.result.reason = str(refusal)
        self.connection.send(dataclasses.asdict(self.result))
        os._exit(REFUSED)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def child(connection, deck, log, layout):
    result = Result(deck=str(deck), log=str(log))
    log_fd = os.open(log, os.O_WRONLY | os.O_CREAT | os.O_TRUNC, 0o644)
    os.dup2(log_fd, 1)
    os.dup2(log_fd, 2)
    try:
        simulator = Simulator(log_fd, result, layout)
        simulator.connection = connection
        simulator.start()
        os.chdir(deck.parent)
        simulator.startup(deck)
        began = time.perf_counter()
        simulator.command(f"source {deck}")
        has_control = re.search(r"(?im)^\s*\.control\b", deck.read_text(errors="replace"))
        if not result.transients and not has_control:
            simulator.command("run")
        result.seconds = time.perf_counter() - began
        result.accepted = simulator.accepted
        verdict(result, simulator.lines, layout)
    except Refusal as refusal:
        os.write(log_fd, f"frontend: refused, {refusal}\n".encode())
        result.refused = True
        result.reason = str(refusal)
    except Exception as error:
        result.reason = f"{type(error).__name__}: {error}"
    result.transients = [tuple(pair) for pair in result.transients]
    connection.send(dataclasses.asdict(result))
    os._exit(0)


def run(deck, log=None, layout=LAYOUT):
    """Run deck in a child process and return its Result; log defaults to the deck's name with .log."""
    deck = Path(deck).resolve()
    log = Path(log).resolve() if log else deck.with_suffix(".log")
    if not deck.is_file():
        return Result(deck=str(deck), log=str(log), reason=f"no deck at {deck}")
    context = multiprocessing.get_context("fork")
    receiver, sender = context.Pipe(duplex=False)
    process = context.Process(target=child, args=(sender, deck, log, layout))
    process.start()
    sender.close()
    try:
        fields = receiver.recv()
    except EOFError:
        fields = None
    process.join()
    if fields is None:
        return Result(deck=str(deck), log=str(log), reason=f"the simulator process ended with code {process.exitcode}")
    fields["transients"] = [tuple(pair) for pair in fields["transients"]]
    return Result(**fields)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m honsa.frontend", description=__doc__.split("\n\n")[0])
    parser.add_argument("deck", type=Path)
    parser.add_argument("--log", type=Path, help="ngspice output (default: next to the deck, with .log)")
    args = parser.parse_args(argv)

    result = run(args.deck, args.log)
    if result.ok:
        print(result.summary())
        return 0
    print(result.summary(), file=sys.stderr)
    return REFUSED if result.refused else 1


if __name__ == "__main__":
    sys.exit(main())
