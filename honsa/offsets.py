# ==============================================================================
# offsets.py                First integrator offsets and trim weights
# ==============================================================================
"""Levels of the first integrator in the calibration state, from the drift of x1.

Each segment holds a trim code, and its level is the drift of x1 over the
segment referred to the input through a1. In the last segment the clock
generator's cal pin is low, so Cs1 and Cr switch while the core's own short
still holds xin at VCMI.
"""

import math
from pathlib import Path

import numpy as np

from . import spectrum

TCLK    = 156.25e-9
A1      = 0.16
# Segments are kept even, so that the alternating DAC charge cancels in each.
# With 8 clocks a segment instead of 4 the weights moved by at most 0.034 mV
# at tt, for twice the run time.
CLOCKS  = 4
RELEASE = 4             # clocks under the bench's hold
FIRST   = 8             # first clock of the first segment
READ_X1 = 71.125e-9     # end of phase 1, where ph1 starts to fall
READ_VG = 149.25e-9     # end of phase 2, where ph2 starts to fall
CHANGE  = 10e-9         # codes and cal move early in phase 1
LOG     = "offsets.log"

# Input-referred offset a volt of OTA1's offset, from the switched top plates
# with their wiring on the extracted core (Cd1 and the trim with their top
# plate, then Cr and the wiring that switches with Cs1 and Cr), over Cs1.
# The drawn capacitors alone give 1.335 and 0.0125. Read at tt with 1 mV
# forced in series with OTA1's input (bench offsets_forced) against the
# reading at zero (bench offsets): Vos moved by 0.990 mV, R1 by 1.486 mV and
# R2 by 2.672 mV.
K_CAL        = 1.502
K_CONVERSION = 0.197

# Code and state of the clock generator's cal pin, in the order run. Code 0
# goes first, where the settling after the release weighs least.
SEGMENTS = [(0, True), (32, True), (33, True), (34, True), (36, True), (40, True), (48, True), (32, False)]
R1_SEGMENT = 1
R2_SEGMENT = 7


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def start_clock(segment, clocks=CLOCKS):
    return FIRST + segment * clocks


def stop_time(clocks=CLOCKS):
    return start_clock(len(SEGMENTS), clocks) * TCLK + READ_X1 + 10e-9


def x1_times(clocks=CLOCKS):
    """Where x1 is read, one time at each segment boundary."""
    return np.array([start_clock(segment, clocks) * TCLK + READ_X1 for segment in range(len(SEGMENTS) + 1)])


def vg_times(clocks=CLOCKS):
    """Ends of phase 2 in the clocks of the code-32 calibration segment."""
    first = start_clock(R1_SEGMENT, clocks)
    return np.array([(first + k) * TCLK + READ_VG for k in range(clocks)])


def pwl(levels, clocks, supply):
    """A bench source that takes one level a segment, each from early in its first phase 1."""
    points = [f"0 {supply * levels[0]:g}"]
    for segment in range(1, len(levels)):
        if levels[segment] != levels[segment - 1]:
            start = start_clock(segment, clocks) * TCLK + CHANGE
            points.append(f"{start:.8e} {supply * levels[segment - 1]:g} {start + 1e-9:.8e} {supply * levels[segment]:g}")
    return "pwl(" + " ".join(points) + ")"


def sources(clocks, supply):
    lines = []
    for bit in range(6):
        levels = [(code >> bit) & 1 for code, _ in SEGMENTS]
        lines.append(f"vtrim{bit}    trim{bit}_src 0 {pwl(levels, clocks, supply)}")
    for bit in range(6):
        lines.append(f"rtrim{bit}    trim{bit}_src trim{bit} 1k")
    lines.append(f"vcalclk   calclk_src 0 {pwl([int(cal) for _, cal in SEGMENTS], clocks, supply)}")
    lines.append("rcalclk   calclk_src calclk 1k")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, netlist, supply, corner="?", clocks=CLOCKS, forced=0.0):
    if clocks % 2:
        raise ValueError(f"{clocks} clocks a segment leave the DAC charge of one decision")
    return f"""* offsets at {corner}
.include "{header}"
.include "{netlist}"

* The levels are drifts of x1 of about 0.1 mV a clock, on nodes near 0.5 V,
* which the sign-off reltol of 1e-3 resolves only to about 0.5 mV.
.option reltol=1e-4

.param tclk  = {TCLK!r}
.param trel  = {{{RELEASE}*tclk + 10n}}
.param tstop = {stop_time(clocks)!r}

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xref      vrefp vrefn vcmi vcmd vcmo vtp vtn 0 refgen
xbias     en ibias1 ibias2 vdd 0 bias
xclk      ph1 ph2 bs bsb en calclk p1 p1b p1d p1db p2 p2b p2d p2db p1c p2c
+         dn1 dn0 dpb1 dpb0 clk rst vdd 0 clkgen
xint1     inp inn xin_p xin_n vg_p vg_n x1_p x1_n x2_p x2_n vcmi vcmd vrefp vrefn
+         vtp vtn p1 p1d p1db p2 p2d p2db p1c p2c dn1 dn0 dpb1 dpb0
+         trim0 trim1 trim2 trim3 trim4 trim5 cal rst vdd 0 integ1_core
xota1     vg_n_ota vg_p x1_p x1_n cmfb1 ibias1 vbn1 vdd 0 ota
* An offset forced in series with OTA1's input, zero in the readings
vforce    vg_n_ota vg_n {forced!r}
* Wiring between the core and OTA1 and to integ2, as in honsa_dsm
cw_vg_p   vg_p 0 10f                                             $ wire estimate
cw_vg_n   vg_n 0 10f                                             $ wire estimate
cw_x1_p   x1_p 0 15f                                             $ wire estimate, to integ2
cw_x1_n   x1_n 0 15f                                             $ wire estimate, to integ2
xcmfb1    x1_p x1_n cmfb1 vcmo vbn1 p1 p1b p2 p2b vdd 0 cmfb

* The second integrator loads x1 from its reset, with x2 at its common mode.
* Open loop it would ramp into its rails and put its summing-node difference
* on Cs2, so OTA2 and its CMFB are left out.
xint2     x1_p x1_n vg2_p vg2_n x2_p x2_n vcmi vcmd vrefp vrefn
+         p1 p1d p1db p2 p2d p2db dn1 dn0 dpb1 dpb0 rst2 vdd 0 integ2
vrst2     rst2   0 {{vdd}}
vx2       x2_p   0 0.55
vib2      ibias2 0 0.6                                           $ OTA2's bias diode
cclk      clk    0 5f                                            $ comparator clock input

* ------------------------------------------------------------------------------
* Supplies, references, input at rest
* ------------------------------------------------------------------------------
vdd       vdd       0 {{vdd}}
vrp       vrefp_src 0 0.9
vrn       vrefn_src 0 0.1
rrp       vrefp_src vrefp 20
rrn       vrefn_src vrefn 20
vlna      lna 0 0.6
rsp       lna inp 1k
rsn       lna inn 1k

* ------------------------------------------------------------------------------
* Clocks and alternating decisions
* ------------------------------------------------------------------------------
vph1      ph1_src 0 pulse({{vdd}} 0 71.125n 1n 1n 83.125n {{tclk}})
vph2      ph2_src 0 pulse(0 {{vdd}} 77.125n 1n 1n 71.125n {{tclk}})
rph1      ph1_src ph1 1k
rph2      ph2_src ph2 1k
vbs       bs_src  0 pulse(0 {{vdd}} 10n 1n 1n {{tclk - 1n}} {{2*tclk}})
vbsb      bsb_src 0 pulse({{vdd}} 0 10n 1n 1n {{tclk - 1n}} {{2*tclk}})
rbs       bs_src  bs  1k
rbsb      bsb_src bsb 1k

* ------------------------------------------------------------------------------
* Calibration state and trim codes
* ------------------------------------------------------------------------------
* The core's cal pin stays high throughout. The clock generator's cal pin
* falls for the last segment, so that Cs1 and Cr switch against the held xin.
ven       en_src  0 {{vdd}}
ren       en_src  en  1k
vcal      cal_src 0 {{vdd}}
rcal      cal_src cal 1k
{sources(clocks, supply)}

* ------------------------------------------------------------------------------
* Defined start
* ------------------------------------------------------------------------------
* Nodesets and hold as in the offset bench, whose mismatch samples all find
* the operating point from them. For the first clocks the summing nodes sit
* at 0.3 V, the outputs are shorted and a continuous source of the CMFB's
* law closes the common-mode loop. The integrator's reset is not used,
* because it ties the summing nodes to VCMI, which the cal short loads with
* the coupling capacitors.
.nodeset v(xbias.ngate)=0.3 v(xbias.pgate)={{vdd - 0.53}} v(xbias.ncas)=0.66 v(cmfb1)=0.38
.nodeset v(xbias.drain2)=0.32 v(xbias.source)=0.058 v(xbias.drain9)=0.28 v(xbias.drain10)=0.28
.nodeset v(ibias1)={{vdd - 0.48}} v(vbn1)=0.37 v(xota1.vcn)=0.51 v(xota1.vcp)={{vdd - 0.69}} v(xota1.tail)={{vdd - 0.58}}
.nodeset v(xota1.foldp)=0.21 v(xota1.foldn)=0.21 v(xota1.srcp)=0.085 v(xota1.srcn)=0.085 v(xota1.fcas)=0.2 v(xota1.nrep)=0.082
.nodeset v(xota1.topp)={{vdd - 0.25}} v(xota1.topn)={{vdd - 0.25}} v(xcmfb1.topp)=0.548 v(xcmfb1.topn)=0.548 v(xcmfb1.bot)=0.37
.nodeset v(p1)={{vdd}} v(p1b)=0 v(p1d)={{vdd}} v(p1db)=0 v(p1c)={{vdd}} v(xclk.m1)={{vdd}} v(xclk.r1)={{vdd}}
.nodeset v(p2)=0 v(p2b)={{vdd}} v(p2d)=0 v(p2db)={{vdd}} v(p2c)=0 v(xclk.m2)=0 v(xclk.r2)=0
.nodeset v(xclk.calb)=0 v(xclk.sc1)=0.04 v(xclk.sc2)={{vdd - 0.04}} v(xclk.sd1)=0.04 v(xclk.sd0)=0
.nodeset v(dn1)=0 v(dn0)=0 v(dpb1)={{vdd}} v(dpb0)={{vdd}} v(clk)={{vdd}} v(rst)=0
.nodeset v(vcmi)=0.3 v(vcmd)=0.5 v(vtp)=0.532 v(vtn)=0.468 v(vcmo)=0.5525
.nodeset v(xin_p)=0.3 v(xin_n)=0.3
.ic v(x1_p)=0.55 v(x1_n)=0.55 v(vg_p)=0.3 v(vg_n)=0.3

vhold     hold 0 pwl(0 {{vdd}} {{trel}} {{vdd}} {{trel + 1n}} 0)
vsum      sum  0 0.3
ssum_p    vg_p sum  hold 0 bench_switch
ssum_n    vg_n sum  hold 0 bench_switch
sx1       x1_p x1_n hold 0 bench_switch
bcm1      cm1  0 v = v(vbn1) + 0.5*(v(x1_p) + v(x1_n)) - v(vcmo)
scm1      cm1  cmfb1 hold 0 bench_switch
.model bench_switch sw vt={{vdd/2}} vh=0.05 ron=1k roff=1e14
.option itl1=500 itl2=500

* ------------------------------------------------------------------------------
* Run and traces
* ------------------------------------------------------------------------------
* ngspice skips the .meas lines of a run whose last step is clamped at the
* stop time, so the traces are written from the control block and read at
* breakpoints of the phase sources, where the run has a time point.
.save v(x1_p) v(x1_n) v(vg_p) v(vg_n)
.tran 20n {{tstop}}
.control
run
let x1 = v(x1_p) - v(x1_n)
let vg = v(vg_p) - v(vg_n)
wrdata x1.txt x1
wrdata vg.txt vg
quit
.endc
.end
"""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def weights(levels):
    """Signed weights of the six trim bits in mV from the levels at codes 0, 32, 33, 34, 36, 40 and 48."""
    middle = levels[32]
    result = {f"trim_w{bit}_mv": levels[32 + (1 << bit)] - middle for bit in range(5)}
    result["trim_w5_mv"] = middle - levels[0]
    return result


def derived(r1, r2, vos):
    """Charge terms that the offset of OTA1 does not explain, input-referred in mV.

    R1 = K_CAL Vos + q_cal in the calibration state, and with Cs1 and Cr
    switching R2 = R1 + (1 + K_CONVERSION) Vos + q_cs1, where Cs1's own share
    is the one that the coupling node cancels in conversion.
    """
    return {"q_cal_mv": r1 - K_CAL * vos,
            "q_cs1_mv": r2 - r1 - (1 + K_CONVERSION) * vos}


def sample(path, times, stop):
    """Values of a trace at the given times, which lie on time points of the run."""
    time, value = spectrum.read_trace(path)
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time does not rise")
    if time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"{path} ends at {time[-1]:.6g} s, before {stop:.6g} s: the run stopped early")
    if time[-1] > stop * (1 + 1e-9):
        raise ValueError(f"{path} ends at {time[-1]:.6g} s, after {stop:.6g} s: the run had other segments")
    return np.interp(times, time, value)


def read(folder, clocks=CLOCKS):
    """Figures in mV from a run folder holding x1.txt, vg.txt and offsets.log."""
    folder = Path(folder)
    log = folder / LOG
    if not log.is_file():
        raise FileNotFoundError(f"no log at {log}")
    text = log.read_text(errors="replace")
    if "Transient op" in text:
        raise ValueError(f"{log}: the operating point fell back to a transient one")

    stop = stop_time(clocks)
    x1 = sample(folder / "x1.txt", x1_times(clocks), stop)
    vg = sample(folder / "vg.txt", vg_times(clocks), stop)
    drift = 1000 * np.diff(x1) / (clocks * A1)

    levels = {code: drift[segment] for segment, (code, cal) in enumerate(SEGMENTS) if cal}
    r1 = drift[R1_SEGMENT]
    r2 = drift[R2_SEGMENT]
    vos = 1000 * float(np.mean(vg))
    figures = {"r1_mv": r1, **weights(levels), "vos1_mv": vos, "r2_mv": r2, **derived(r1, r2, vos)}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
    return {name: float(value) for name, value in figures.items()}
