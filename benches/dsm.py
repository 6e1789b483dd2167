#!/usr/bin/env python3
# ==============================================================================
# dsm.py                    Long transients of honsa_dsm
# ==============================================================================
"""Command benches on the whole modulator, run through the ngspice front end.

    python3 benches/dsm.py conversion     2048 clocks at a -6 dBFS tone: SNDR, power
    python3 benches/dsm.py agreement      two tone periods: tone gain, x1 RMS against the model's

--options adds simulator options after the sign-off ones, which they
override (the reference record runs at reltol 1e-4 and trtol 7).

Each writes its deck in $SIGNOFF_DIR around benches/dsm_stimulus.inc, with
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, and exits non-zero when the run does
not reach its stop time or its operating point fell back to a transient one.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from honsa import conversion, dynamics, frontend, model, ota_curve, spectrum  # noqa: E402
from honsa.decks import batch, transient  # noqa: E402

CLOCK_HZ   = 6.4e6
FULL_SCALE = 0.8
AMPLITUDE  = 0.2        # per side, -6 dBFS

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
# conversion: 13 cycles in 2048 clocks put the tone on bin 13 (40.625 kHz).
# agreement: the tone makes exactly two periods in 315 clocks. The run goes
# one clock further, so that x1 can be read at the end of phase 1 of the 315
# clocks that follow the first decision, where the run has no earlier point.
# The stimulus's step source is held at zero, past the end of both records.
RECORDS = {
    "conversion": dict(lead=16, clocks=2048, tone=40625.0, amp=AMPLITUDE, step=0.0, t_step=1.0),
    "agreement":  dict(lead=24, clocks=316, tone=2 * CLOCK_HZ / 315, amp=AMPLITUDE, step=0.0, t_step=1.0),
}

SAVES = {
    "conversion": "v(bs) i(vdd) i(vrp) i(vrn)",
    "agreement":  "v(bs) v(xdut.x1_p) v(xdut.x1_n)",
}

# ngspice skips the .meas lines of a run whose last step is clamped at the
# stop time, which the front end accepts as complete. The power is therefore
# measured in the control block, before linearize replaces the plot.
CONTROL = {
    "conversion": """meas tran idd avg i(vdd) from={start!r} to={stop!r}
meas tran irp avg i(vrp) from={start!r} to={stop!r}
meas tran irn avg i(vrn) from={start!r} to={stop!r}
let power_uw = -1e6*({supply}*idd + 0.9*irp + 0.1*irn)
print power_uw
linearize v(bs)
wrdata bs.txt v(bs)""",
    "agreement": """let x1 = v(xdut.x1_p) - v(xdut.x1_n)
wrdata x1.txt x1
linearize v(bs)
wrdata bs.txt v(bs)""",
}

TCLK = 1 / CLOCK_HZ
FIRST_SAMPLE = 114e-9   # tsmp after the lead-in, as in dsm_stimulus.inc
PHASE1_END = 71.125e-9  # vph1 begins to fall
PERIODS_CLOCKS = 315


def deck(bench, header, netlist, supply, max_step=None, options=""):
    record = RECORDS[bench]
    start = record["lead"] * TCLK + FIRST_SAMPLE
    stop = start + (record["clocks"] - 1) * TCLK
    control = CONTROL[bench].format(start=start, stop=stop, supply=supply)
    limit = f" {max_step!r}" if max_step else ""
    stimulus = (ROOT / "benches" / "dsm_stimulus.inc").read_text()
    stimulus = stimulus.replace(".include ../spice/honsa_dsm.spice", f'.include "{ROOT}/spice/honsa_dsm.spice"')
    return f"""* {bench} at {os.environ.get('SIGNOFF_CORNER', '?')}
.include "{header}"
{f".option {options}" if options else ""}
.include "{netlist}"
.param ftone   = {record['tone']!r}
.param amp     = {record['amp']}
.param vcm_lna = 0.6
.param lead    = {record['lead']}
.param count   = {record['clocks']}
.param step    = {record['step']}
.param t_step  = {record['t_step']!r}
{stimulus}
.save {SAVES[bench]}
.tran {{tclk}} {{tsmp + (count - 1)*tclk}} {{tsmp}}{limit}
.control
run
{control}
quit
.endc
.end
"""


def measured(log, name):
    """A value that a .meas printed, as ngspice writes it in the log."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", Path(log).read_text(errors="replace"))
    if len(found) != 1:
        raise ValueError(f"{log}: expected one value of {name}, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{log}: {name} is {value}")
    return value


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def bits(folder, supply, count):
    _, levels = spectrum.read_trace(folder / "bs.txt")
    result = spectrum.to_bits(levels, supply / 2)
    if len(result) != count:
        raise ValueError(f"expected {count} decisions, read {len(result)}")
    return result


def figures(bench, folder, log, supply):
    record = RECORDS[bench]
    if bench == "conversion":
        samples = bits(folder, supply, record["clocks"])
        conversion.plot(samples, record["tone"], folder / "spectrum.png")
        return {"sndr_db": spectrum.sndr_db(samples, CLOCK_HZ, record["tone"]),
                "power_uw": measured(log, "power_uw")}
    samples = bits(folder, supply, record["clocks"])[:PERIODS_CLOCKS]
    time, x1 = spectrum.read_trace(folder / "x1.txt")
    integ1 = x1_at_phase1_end(time, x1, record["lead"] + 1, PERIODS_CLOCKS)
    return {"tone_gain_db": spectrum.tone_gain_db(samples, CLOCK_HZ, record["tone"], FULL_SCALE, 2 * record["amp"]),
            "integ1_rms_mv": math.sqrt(np.mean(integ1 ** 2)) * 1e3}


def x1_at_phase1_end(time, x1, first, count):
    """x1 where ph1 begins to fall in each clock, a breakpoint of its source, so a time point of the run."""
    wanted = (first + np.arange(count)) * TCLK + PHASE1_END
    if wanted[0] < time[0] or wanted[-1] > time[-1]:
        raise ValueError(f"the x1 trace spans {time[0]:.4e} to {time[-1]:.4e} s, short of the clocks read")
    return np.interp(wanted, time, x1)


# ------------------------------------------------------------------------------
# The model on the same input
# ------------------------------------------------------------------------------
# x1's RMS rests on the loop's gains, the DAC, the settling and the coupling
# network, which the dynamics deck reads, and on the OTAs' gain, which the
# curve deck reads. Offsets, noise and the comparator stay ideal.
TAU_HP = 19.53e-6       # as in dsm_stimulus.inc, for the charge on Cc at the start


def model_x1(folder, header, netlist, supply, corner):
    record = RECORDS["agreement"]
    found = {"dynamics": transient("dynamics", dynamics, folder, header, netlist, supply, corner),
             "curves": batch("curves", ota_curve, folder, header, netlist, supply, corner)}
    parameters = model.parameters(**found)
    wtau = 2 * math.pi * record["tone"] * TAU_HP
    xin0 = 2 * record["amp"] * wtau**2 / (1 + wtau**2)
    _, states = model.run(model.build(folder / "build"), folder, "agreement_model", PERIODS_CLOCKS, parameters,
                          lead=record["lead"] + 1, amp=2 * record["amp"], freq=record["tone"], xin0=xin0,
                          x2_0=0.002, states=True)
    return states["x1"]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="benches/dsm.py")
    parser.add_argument("bench", choices=sorted(RECORDS))
    parser.add_argument("--max-step", type=float, help="largest time step in seconds, the fourth .tran argument")
    parser.add_argument("--options", default="", help="ngspice options that override the sign-off ones")
    options = parser.parse_args(arguments)

    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    path = folder / f"{options.bench}.sp"
    path.write_text(deck(options.bench, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], supply,
                         options.max_step, options.options))
    log = folder / f"{options.bench}.log"
    result = frontend.run(path, log)
    if not result.ok:
        print(f"{options.bench}: {result.summary()}", file=sys.stderr)
        return 1
    print(f"# {result.summary()}")
    found = figures(options.bench, folder, log, supply)
    if options.bench == "agreement":
        try:
            x1 = model_x1(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], supply,
                          os.environ.get("SIGNOFF_CORNER", "?"))
        except (OSError, ValueError, RuntimeError) as error:
            print(f"agreement: model: {error}", file=sys.stderr)
            return 1
        found["model_integ1_rms_mv"] = math.sqrt(np.mean(x1 ** 2)) * 1e3
        found["integ1_rms_error_pct"] = 100 * abs(found["model_integ1_rms_mv"] / found["integ1_rms_mv"] - 1)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
