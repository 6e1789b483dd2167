#!/usr/bin/env python3
# ==============================================================================
# accuracy.py               Integrator outputs at two simulator settings
# ==============================================================================
"""Command bench: the modulator's blocks less the comparator, with the
decisions forced from the bench, at the sign-off settings and at a tight
reference. Prints the RMS difference of x1 between the two runs, sampled
once a clock at the end of phase 1: at the corner where the bench's phase 1
begins to fall, a breakpoint of its source, so that both runs hold a time
point there and neither sample is interpolated between steps.

The decisions are those of the ideal loop for the same -6 dBFS tone, so x1
stays in its range over the record although the loop is open. The second
integrator is held in its reset: open loop, any small difference of x1 from
the ideal trajectory would ramp x2 into its rails within tens of clocks.
With the decisions forced, both runs integrate the same charges and any
difference is the simulator's own.

The bound is a tenth of the in-band noise that x1 carries in this open
loop: the budgeted 50 uV at the input through a1/(1 - z^-1), whose RMS over
20 to 50 kHz is 5.15, that is 258 uV, so 26 uV. The difference is taken in
band from a Hann-windowed periodogram (200 clocks resolve one bin there),
as it is and less the part that follows x1 or its running sum and a
straight line.

    python3 benches/accuracy.py [--clocks 200] [--max-step 7e-9] [--reference "method=gear reltol=1e-5 trtol=7"]

The largest step applies to the run at the sign-off settings alone.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from honsa import frontend, spectrum  # noqa: E402

TCLK       = 156.25e-9
FULL_SCALE = 0.8
AMPLITUDE  = 0.2
LEAD       = 8
TONE_HZ    = 40625.0
TAU_HP     = 19.53e-6
SAMPLE     = 71.125e-9  # the corner where vph1 begins to fall

NOISE_IN_UV = 50.0
BAND        = (20e3, 50e3)


def ideal_bits(count, tone_hz, amplitude, tau=TAU_HP):
    """Decisions of the ideal loop (a1 = b1 = 0.16, a2 = 0.5, b2 = 0.16, g = 2e-3), +1 or -1.

    The input is the tone as the coupling node carries it in steady state,
    with the gain and phase lead of the high-pass.
    """
    wtau = 2 * math.pi * tone_hz * tau
    gain, lead = wtau / math.hypot(1, wtau), math.atan2(1, wtau)
    x1 = x2 = 0.0
    bits = np.empty(count)
    for k in range(count):
        bit = 1.0 if x2 >= 0 else -1.0
        bits[k] = bit
        u = 2 * amplitude * gain * math.cos(2 * math.pi * tone_hz * (k * TCLK + 70e-9) + lead)
        x1, x2 = (x1 + 0.16 * u - 0.16 * bit * FULL_SCALE - 2e-3 * x2,
                  x2 + 0.5 * x1 - 0.16 * bit * FULL_SCALE)
    return bits


def pwl(bits, high, invert=False):
    """A bench source that changes early in phase 1 of each clock, as bs does."""
    points = ["0 0"]
    level = 0.0
    for k, bit in enumerate(bits):
        target = high if (bit > 0) != invert else 0.0
        start = k * TCLK + 10e-9
        points.append(f"{start:.6e} {level:g} {start + 1e-9:.6e} {target:g}")
        level = target
    return "pwl(" + " ".join(points) + ")"


def deck(header, netlist, options, bits, supply, name, max_step=None):
    stop = (len(bits) - 1) * TCLK + SAMPLE
    limit = f" {max_step!r}" if max_step else ""
    return f"""* accuracy, {name}
.include "{header}"
.include "{netlist}"
.option {options}

.param tclk = {TCLK!r}
xref      vrefp vrefn vcmi vcmd vcmo vtp vtn 0 refgen
xbias     en ibias1 ibias2 vdd 0 bias
xclk      ph1 ph2 bs bsb en cal p1 p1b p1d p1db p2 p2b p2d p2db p1c p2c
+         dn1 dn0 dpb1 dpb0 clk rst vdd 0 clkgen
xint1     inp inn xin_p xin_n vg_p vg_n x1_p x1_n x2_p x2_n vcmi vcmd vrefp vrefn
+         vtp vtn p1 p1d p1db p2 p2d p2db p1c p2c dn1 dn0 dpb1 dpb0
+         trim0 trim1 trim2 trim3 trim4 trim5 cal rst vdd 0 integ1_core
xota1     vg_n vg_p x1_p x1_n cmfb1 ibias1 vbn1 vdd 0 ota
* Wiring between the core and OTA1 and to integ2, as in honsa_dsm
cw_vg_p   vg_p 0 10f                                             $ wire estimate
cw_vg_n   vg_n 0 10f                                             $ wire estimate
cw_x1_p   x1_p 0 15f                                             $ wire estimate, to integ2
cw_x1_n   x1_n 0 15f                                             $ wire estimate, to integ2
xcmfb1    x1_p x1_n cmfb1 vcmo vbn1 p1 p1b p2 p2b vdd 0 cmfb
xint2     x1_p x1_n vg2_p vg2_n x2_p x2_n vcmi vcmd vrefp vrefn
+         p1 p1d p1db p2 p2d p2db dn1 dn0 dpb1 dpb0 rst2 vdd 0 integ2
xota2     vg2_n vg2_p x2_p x2_n cmfb2 ibias2 vbn2 vdd 0 ota2
xcmfb2    x2_p x2_n cmfb2 vcmo vbn2 p1 p1b p2 p2b vdd 0 cmfb
cx2_p     x2_p 0 15f                                             $ comparator input
cx2_n     x2_n 0 15f
cclk      clk  0 5f                                              $ comparator clock input

vdd       vdd       0 {{vdd}}
vrp       vrefp_src 0 0.9
vrn       vrefn_src 0 0.1
rrp       vrefp_src vrefp 20
rrn       vrefn_src vrefn 20
vsp       lna_p  0  sin(0.6 {AMPLITUDE} {TONE_HZ} 0 0 90)
vsn       lna_n  0  sin(0.6 {AMPLITUDE} {TONE_HZ} 0 0 270)
rsp       lna_p inp 1k
rsn       lna_n inn 1k
vph1      ph1_src 0 pulse({{vdd}} 0 71.125n 1n 1n 83.125n {{tclk}})
vph2      ph2_src 0 pulse(0 {{vdd}} 77.125n 1n 1n 71.125n {{tclk}})
rph1      ph1_src ph1 1k
rph2      ph2_src ph2 1k
vbs       bs_src  0 {pwl(bits, supply)}
vbsb      bsb_src 0 {pwl(bits, supply, invert=True)}
rbs       bs_src  bs  1k
rbsb      bsb_src bsb 1k
ven       en    0 {{vdd}}
vrst2     rst2  0 {{vdd}}
vcal      cal   0 0
vtrim0    trim0 0 0
vtrim1    trim1 0 0
vtrim2    trim2 0 0
vtrim3    trim3 0 0
vtrim4    trim4 0 0
vtrim5    trim5 0 {{vdd}}

* Cc at the steady charge of the high-pass, as in the modulator's bench
.param wtau = {{6.283185307*{TONE_HZ}*19.53u}}
.param xin0 = {{{AMPLITUDE}*wtau*wtau/(1 + wtau*wtau)}}
.ic v(xin_p)={{0.3 + xin0}} v(xin_n)={{0.3 - xin0}}
.ic v(vg_p)=0.3 v(vg_n)=0.3 v(vg2_p)=0.3 v(vg2_n)=0.3
.ic v(x1_p)=0.55 v(x1_n)=0.55 v(x2_p)=0.55 v(x2_n)=0.55
.ic v(cmfb1)=0.37 v(cmfb2)=0.24

.save v(x1_p) v(x1_n)
.tran {TCLK!r} {stop!r} {SAMPLE!r}{limit}
.control
run
linearize v(x1_p) v(x1_n)
let x1 = v(x1_p) - v(x1_n)
wrdata {name}_x1.txt x1
quit
.endc
.end
"""


def noise_gain(a1=0.16, fs=1 / TCLK, band=BAND, points=3001):
    """RMS over the band of |a1/(1 - z^-1)|, for white noise at the input."""
    frequency = np.linspace(*band, points)
    gain = a1 / (2 * np.sin(np.pi * frequency / fs))
    return float(np.sqrt(np.mean(gain ** 2)))


def in_band(values, fs=1 / TCLK, band=BAND):
    """RMS of a record's part between the band edges, from a Hann-windowed periodogram."""
    values = np.asarray(values, dtype=float)
    if len(values) < 16:
        raise ValueError(f"{len(values)} samples are too few")
    window = np.hanning(len(values))
    spectrum = np.abs(np.fft.rfft((values - values.mean()) * window)) ** 2 * 2 / (np.sum(window ** 2) * len(values))
    frequency = np.fft.rfftfreq(len(values), 1 / fs)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not np.any(inside):
        raise ValueError("no bin of the record falls in the band")
    return float(np.sqrt(spectrum[inside].sum()))


def differences(trace, reference, skip):
    """In-band RMS of trace - reference, as it is and less its fit to 1, the
    clock count, the reference and its running sum.

    A part that follows x1 or its running sum is a gain or a leak of the
    integrator, which the loop does not see, and a straight line is an offset.
    """
    trace, reference = np.asarray(trace, dtype=float)[skip:], np.asarray(reference, dtype=float)[skip:]
    if len(trace) != len(reference) or len(trace) < 16:
        raise ValueError(f"records of {len(trace)} and {len(reference)} samples cannot be compared")
    difference = trace - reference
    basis = np.column_stack([np.ones(len(trace)), np.arange(len(trace)), reference, np.cumsum(reference)])
    solution, *_ = np.linalg.lstsq(basis, difference, rcond=None)
    return in_band(difference), in_band(difference - basis @ solution)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="benches/accuracy.py")
    parser.add_argument("--clocks", type=int, default=200)
    parser.add_argument("--reference", default="method=gear reltol=1e-5 trtol=7")
    parser.add_argument("--max-step", type=float, help="largest time step of the sign-off run, in seconds")
    options = parser.parse_args(arguments)

    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    bits = ideal_bits(LEAD + options.clocks, TONE_HZ, AMPLITUDE)
    traces = {}
    for name, extra in (("signoff", ""), ("reference", options.reference)):
        path = folder / f"accuracy_{name}.sp"
        path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], extra or "seed=1",
                             bits, supply, name, None if extra else options.max_step))
        result = frontend.run(path)
        if not result.ok:
            print(f"accuracy: {result.summary()}", file=sys.stderr)
            return 1
        print(f"# {result.summary()}")
        traces[name] = spectrum.read_trace(folder / f"{name}_x1.txt")[1]

    whole, rest = differences(traces["signoff"], traces["reference"], LEAD)
    print(f"x1_difference_uv = {whole * 1e6:.4g}")
    print(f"x1_difference_less_gain_uv = {rest * 1e6:.4g}")
    print(f"x1_bound_uv = {0.1 * NOISE_IN_UV * noise_gain():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
