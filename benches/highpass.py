#!/usr/bin/env python3
# ==============================================================================
# highpass.py               Step decay at the coupling node, first integrator
# ==============================================================================
"""Command bench: a 0.2 V differential step at the source, read at xin once a
clock in phase 2, on the first integrator with OTA1, its CMFB, the bias, the
reference ladder and the clock generator, through the front end.

The comparator is left out, so the decisions come from the bench. They are
those of an ideal first-order loop fed with the step as it decays at the
coupling node. The DAC then returns the charge that Cs1 carries from Cc
into Ci1, about 12.5 pC, and x1 stays in range while OTA1 holds the
summing nodes in phase 2 as in the modulator. The pattern follows the
decay, so the deck is written here rather than kept as a file.

    python3 benches/highpass.py
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from honsa import decay, frontend, spectrum  # noqa: E402

TCLK       = 156.25e-9
FULL_SCALE = 0.8
A1         = 0.16
TAU_HP     = 19.53e-6
STEP       = 0.2
T_STEP     = 2e-6
CLOCKS     = 160
SAMPLE     = 114e-9     # mid phase 2, Cs1 away from xin
INPUT_AT   = 71e-9      # end of phase 1, where Cs1 takes its sample


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def loop_bits(count, step=STEP, t_step=T_STEP, tau=TAU_HP):
    """Decisions of an ideal first-order loop for the decaying step, +1 or -1."""
    x1 = 0.0
    bits = np.empty(count)
    for k in range(count):
        bits[k] = 1.0 if x1 >= 0 else -1.0
        t = k * TCLK + INPUT_AT
        u = step * math.exp(-(t - t_step) / tau) if t > t_step else 0.0
        x1 += A1 * (u - FULL_SCALE * bits[k])
    return bits


def pwl(bits, high, invert=False):
    """A bench source that changes on the rising edge of ph1 and shares its breakpoints."""
    level = high if (bits[0] > 0) != invert else 0.0
    points = [f"0 {level:g}"]
    for k, bit in enumerate(bits[1:], 1):
        target = high if (bit > 0) != invert else 0.0
        if target != level:
            start = k * TCLK - 1e-9
            points.append(f"{start:.8e} {level:g} {k * TCLK:.8e} {target:g}")
            level = target
    return "pwl(" + " ".join(points) + ")"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, netlist, supply, corner="?"):
    bits = loop_bits(CLOCKS + 1)
    return f"""* highpass at {corner}
.include "{header}"
.include "{netlist}"

.param tclk   = {TCLK!r}
.param tsmp   = {SAMPLE!r}
.param count  = {CLOCKS}
.param t_step = {T_STEP!r}
.param step   = {STEP}

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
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

* The second integrator stays as the load on x1, held in its reset with x2
* at its common mode, so Cs2 still samples x1 in phase 1. Open loop it would
* ramp into its rails, so OTA2 and its CMFB are left out.
xint2     x1_p x1_n vg2_p vg2_n x2_p x2_n vcmi vcmd vrefp vrefn
+         p1 p1d p1db p2 p2d p2db dn1 dn0 dpb1 dpb0 rst2 vdd 0 integ2
vrst2     rst2   0 {{vdd}}
vx2       x2_p   0 0.55
vib2      ibias2 0 0.6                                           $ OTA2's bias diode
cclk      clk    0 5f                                            $ comparator clock input

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd       vdd       0 {{vdd}}
vrp       vrefp_src 0 0.9
vrn       vrefn_src 0 0.1
rrp       vrefp_src vrefp 20
rrn       vrefn_src vrefn 20

* ------------------------------------------------------------------------------
* Step at the source
* ------------------------------------------------------------------------------
vsp       lna_p  0      0.6
vsn       lna_n  0      0.6
vstp      step_p lna_p  pwl(0 0 {{t_step}} 0 {{t_step + 1n}} {{step/2}})
vstn      step_n lna_n  pwl(0 0 {{t_step}} 0 {{t_step + 1n}} {{-step/2}})
rsp       step_p inp 1k
rsn       step_n inn 1k

* ------------------------------------------------------------------------------
* Clocks and decisions
* ------------------------------------------------------------------------------
* The decisions are those of an ideal first-order loop for the known decay,
* so the DAC returns the charge of the step and x1 stays in range without
* the comparator. bs and bsb change with ph1 rising, while p2d holds the DAC
* selects off. Placed 10 ns later, as the comparator's latch would put them,
* they added 13 % to the run's time points for no change of the figure.
vph1      ph1_src 0 pulse({{vdd}} 0 71.125n 1n 1n 83.125n {{tclk}})
vph2      ph2_src 0 pulse(0 {{vdd}} 77.125n 1n 1n 71.125n {{tclk}})
rph1      ph1_src ph1 1k
rph2      ph2_src ph2 1k
vbs       bs_src  0 {pwl(bits, supply)}
vbsb      bsb_src 0 {pwl(bits, supply, invert=True)}
rbs       bs_src  bs  1k
rbsb      bsb_src bsb 1k

* ------------------------------------------------------------------------------
* Calibration state after done, trim at mid-code
* ------------------------------------------------------------------------------
ven       en    0 {{vdd}}
vcal      cal   0 0
vtrim0    trim0 0 0
vtrim1    trim1 0 0
vtrim2    trim2 0 0
vtrim3    trim3 0 0
vtrim4    trim4 0 0
vtrim5    trim5 0 {{vdd}}

* ------------------------------------------------------------------------------
* Defined start
* ------------------------------------------------------------------------------
* Nodesets from the modulator's bench on the bias cell, OTA1 and the
* reference taps, where ngspice's own start fails at ss_cold.
.ic v(xin_p)=0.3 v(xin_n)=0.3 v(vg_p)=0.3 v(vg_n)=0.3
.ic v(x1_p)=0.55 v(x1_n)=0.55 v(cmfb1)=0.37
.nodeset v(xbias.ngate)=0.3 v(xbias.drain2)=0.34 v(xbias.source)=0.05
.nodeset v(xbias.ncas)=0.61 v(xbias.pgate)={{vdd - 0.52}} v(xbias.kick)=0
.nodeset v(xbias.drain9)=0.29 v(xbias.drain10)=0.3
.nodeset v(ibias1)={{vdd - 0.58}} v(vbn1)=0.38
.nodeset v(xota1.vcn)=0.53 v(xota1.vcp)={{vdd - 0.69}} v(xota1.tail)=0.63
.nodeset v(vcmi)=0.3 v(vcmd)=0.5 v(vtp)=0.533 v(vtn)=0.467 v(vcmo)=0.55
.option itl1=500 itl2=500

.save v(xin_p) v(xin_n) v(x1_p) v(x1_n)
.tran {{tclk}} {{tsmp + (count - 1)*tclk}} {{tsmp}}
.control
run
let x1 = v(x1_p) - v(x1_n)
wrdata x1.txt x1
linearize v(xin_p) v(xin_n)
let xin = v(xin_p) - v(xin_n)
wrdata xin.txt xin
quit
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / "highpass.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                         float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", "?")))
    log = folder / "highpass.log"
    result = frontend.run(path, log)
    if not result.ok:
        print(f"highpass: {result.summary()}", file=sys.stderr)
        return 1
    print(f"# {result.summary()}")

    time, value = spectrum.read_trace(folder / "xin.txt")
    _, x1 = spectrum.read_trace(folder / "x1.txt")
    print(f"tau_us = {decay.decay_tau(time, value, T_STEP + 0.5e-6, time[-1]) * 1e6:.6g}")
    print(f"x1_peak_mv = {np.max(np.abs(x1)) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
