#!/usr/bin/env python3
# ==============================================================================
# soak.py                   Comparator soak on seeded random inputs
# ==============================================================================
"""Command bench: the clock generator and the comparator decide a seeded
random pattern of small differences, run through the ngspice front end, and
the bench prints the decisions against the input sign, the outputs left
between the rails while the DAC selects are active, and the decision time.

Each difference is applied early in phase 2, when the second integrator
moves x2 in the modulator, and held for one clock. The comparator decides on
it as phase 2 ends, and bs must hold the decision while the DAC selects are
active in phase 2 of the next clock. The first LEAD decisions are not judged,
because the operating point leaves the StrongARM and the output latch
balanced between the rails.

The random pattern (log-uniform from 3 uV to 30 mV) is the default. The
sequence pattern alternates a large difference with a small one a clock
later, as x2 lands near zero after a DAC step, and selects its own seed.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from honsa import frontend  # noqa: E402
from sizing import soak_pattern  # noqa: E402

PATTERNS = {"random": "comparator-soak", "sequences": "comparator-soak-sequences"}
TCLK     = 156.25e-9
LEAD     = 4            # clocks before the first judged decision
CHANGE   = 80e-9        # after the phase-1 edge, 2.4 ns into phase 2
SMALLEST = 1e-3         # smaller differences are not judged for sign
LOW, HIGH = 0.1, 0.9    # settled output levels, fraction of the supply


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, netlist, decisions, options, kind="random", max_step=None):
    stop = (LEAD + decisions + 2) * TCLK - 2e-9
    sources = soak_pattern.sources(PATTERNS[kind], LEAD + decisions + 2, TCLK + CHANGE, kind=kind)
    extra = f".option {options}\n" if options else ""
    limit = f" 0 {max_step!r}" if max_step else ""
    return f"""* soak at {os.environ.get('SIGNOFF_CORNER', '?')}, {decisions} decisions, {kind} pattern
.include "{header}"
.include "{netlist}"
{extra}.param tclk = {TCLK!r}

* ------------------------------------------------------------------------------
* Supplies and phases
* ------------------------------------------------------------------------------
vdd   vdd     0  {{vdd}}
ven   en      0  {{vdd}}
vcal  cal     0  0

* As the modulator's bench: phase 1 high at the start, 1 ns edges, 5 ns gaps.
vph1  ph1_src 0  pulse({{vdd}} 0 71.125n 1n 1n 83.125n {{tclk}})
vph2  ph2_src 0  pulse(0 {{vdd}} 77.125n 1n 1n 71.125n {{tclk}})
rph1  ph1_src ph1  1k                                    $ clock driver resistance
rph2  ph2_src ph2  1k

* ------------------------------------------------------------------------------
* Comparator inputs, 0.55 V common mode
* ------------------------------------------------------------------------------
{sources}rxp   xp_src  x2_p 20k                                    $ OTA2 output resistance
rxn   xn_src  x2_n 20k

* The far plates of the loads sit at levels that OTA2 and its CMFB hold in the
* modulator. Neither is part of this bench, so sources hold them.
vvg2  vg2     0  0.3                                     $ OTA2 summing nodes at VCMI
vcm2  cmfb2   0  0.4                                     $ CMFB sense node
vcmi  vcmi    0  0.3                                     $ Cr top plate, VCMI

* Second integrator output load, per side as integ2, cmfb and integ1_core
xci2_p   vg2   x2_p  cap_cmim w=18.2u l=18.2u                                     $ Ci2, 0.5 pF
xci2_n   vg2   x2_n  cap_cmim w=18.2u l=18.2u                                     $ Ci2, 0.5 pF
xcs_p    x2_p  cmfb2 cap_cmim w=6.3u l=6.3u                                       $ CMFB sense, 61 fF
xcs_n    x2_n  cmfb2 cap_cmim w=6.3u l=6.3u                                       $ CMFB sense, 61 fF
xcr_p    vcmi  crb_p cap_cmim w=1.773u l=1.773u                                   $ Cr, 5 fF
xcr_n    vcmi  crb_n cap_cmim w=1.773u l=1.773u                                   $ Cr, 5 fF
xmcrs_p  crb_p p1d  x2_n 0   sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  $ as integ1_core, Cr samples x2 in phase 1
xmcrsp_p crb_p p1db x2_n vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  $ as integ1_core
xmcrs_n  crb_n p1d  x2_p 0   sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  $ as integ1_core
xmcrsp_n crb_n p1db x2_p vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  $ as integ1_core
xmcrq    crb_p p2d  crb_n 0  sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  $ as integ1_core, plates shorted in phase 2
xmcrqp   crb_p p2db crb_n vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ as integ1_core
cw_x2_p  x2_p  0  10f                                    $ wire estimate, as integ2
cw_x2_n  x2_n  0  10f                                    $ wire estimate, as integ2

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
xclk  ph1 ph2 bs bsb en cal p1 p1b p1d p1db p2 p2b p2d p2db p1c p2c
+     dn1 dn0 dpb1 dpb0 clk rst vdd 0  clkgen
xcmp  x2_p x2_n clk p1 bs bsb vdd 0  comparator

* Clock generator loads, switch gates plus wire estimate, as benches/clkgen.sp
cp1   p1   0  60f
cp1b  p1b  0  25f
cp1d  p1d  0  90f
cp1db p1db 0  85f
cp2   p2   0  60f
cp2b  p2b  0  25f
cp2d  p2d  0  90f
cp2db p2db 0  85f
cp1c  p1c  0  40f
cp2c  p2c  0  40f
cdn1  dn1  0  30f
cdn0  dn0  0  30f
cdpb1 dpb1 0  30f
cdpb0 dpb0 0  30f
crst  rst  0  20f
cclk  clk  0  5f                                         $ wire estimate
cbs   bs   0  5f                                         $ wire estimate
cbsb  bsb  0  5f                                         $ wire estimate

.tran {{tclk}} {stop!r}{limit}
.control
save v(bs) v(bsb) v(clk) v(p2d)
run
wrdata soak.txt v(bs) v(bsb) v(clk) v(p2d)
quit
.endc
.end
"""


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def read(path):
    """Time and the four traces from wrdata's pairs of columns."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no trace at {path}")
    text = path.read_text()
    columns = len(text.split("\n", 1)[0].split())
    try:
        data = np.array(text.split(), dtype=float)
    except ValueError:
        raise ValueError(f"{path} holds a word that is not a number") from None
    if columns != 8 or len(data) % 8 or len(data) < 16:
        raise ValueError(f"{path} holds {columns} columns and {len(data)} values, not four traces")
    data = data.reshape(-1, 8)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    return tuple(np.ascontiguousarray(data[:, column]) for column in (0, 1, 3, 5, 7))


def crossings(time, value, level, rising):
    """Times where value crosses level in one direction, by linear interpolation."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def windows(time, select, supply):
    """Intervals in which the DAC select clock p2d is above half the supply."""
    starts = crossings(time, select, supply / 2, True)
    ends = crossings(time, select, supply / 2, False)
    following = np.searchsorted(ends, starts)
    return [(start, ends[index]) for start, index in zip(starts, following) if index < len(ends)]


def judge(time, bs, bsb, clock, select, supply, differences, first=LEAD + 1, misses=None):
    """Figures of a soak; differences[k] decides the bit read in the DAC window of clock first + k.

    The index k of every wrong decision is appended to misses when a list is given.
    """
    spans = {int(start // TCLK): (start, end) for start, end in windows(time, select, supply)}
    missing = [first + k for k in range(len(differences)) if first + k not in spans]
    if missing:
        raise ValueError(f"no DAC window in clock {missing[0]} ({len(missing)} missing)")
    wrong = unsettled = 0
    for k, difference in enumerate(differences):
        start, end = spans[first + k]
        inside = slice(*np.searchsorted(time, [start, end]))
        levels = np.concatenate([np.interp([start, end], time, bs), bs[inside],
                                 np.interp([start, end], time, bsb), bsb[inside]])
        if np.any((levels > LOW * supply) & (levels < HIGH * supply)):
            unsettled += 1
        bit = np.interp((start + end) / 2, time, bs) > supply / 2
        if abs(difference) >= SMALLEST and bit != (difference > 0):
            wrong += 1
            if misses is not None:
                misses.append(k)

    edges = crossings(time, clock, supply / 2, True)
    delays = []
    for rising in (True, False):
        settled = crossings(time, bs, (HIGH if rising else LOW) * supply, rising)
        for middle in crossings(time, bs, supply / 2, rising):
            if middle < first * TCLK:
                continue
            before = edges[edges < middle]
            after = settled[settled >= middle]
            if len(before) and len(after):
                delays.append(after[0] - before[-1])
    if not delays:
        raise ValueError("bs never changed, so no decision time can be read")
    return dict(wrong_decisions=wrong, unsettled_outputs=unsettled, decision_time_ns=max(delays) * 1e9,
                decisions=len(differences))


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--decisions", type=int, default=200)
    parser.add_argument("--options", default="", help="extra .option settings, as reltol=1e-3")
    parser.add_argument("--pattern", choices=sorted(PATTERNS), default="random")
    parser.add_argument("--max-step", type=float, help="largest time step in seconds, the fourth .tran argument")
    args = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / "soak.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], args.decisions, args.options,
                         args.pattern, args.max_step))
    result = frontend.run(path)
    if not result.ok:
        print(result.summary(), file=sys.stderr)
        return 1
    print(result.summary())

    supply = float(os.environ["SIGNOFF_VDD"])
    pattern = soak_pattern.pattern(args.pattern, PATTERNS[args.pattern], LEAD + args.decisions + 2)
    differences = pattern[LEAD:LEAD + args.decisions]
    misses = []
    try:
        figures = judge(*read(folder / "soak.txt"), supply, differences, misses=misses)
    except ValueError as error:
        print(f"soak: {error}", file=sys.stderr)
        return 1
    for k in misses:
        print(f"wrong decision in clock {LEAD + 1 + k}: {differences[k] * 1e3:.3f} mV"
              f" after {pattern[LEAD + k - 1] * 1e3:.3f} mV")
    print(f"seconds per clock: {result.seconds / (LEAD + args.decisions + 2):.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
