# ==============================================================================
# ota_curve.py              Static transfer of OTA1 and OTA2 for the model
# ==============================================================================
"""Static error of both OTAs against their differential output.

For each OTA, the figure at an output level is the differential input
inp - inn, on the OTA instance's own pins, that holds outp - outn at that
level, less the input that holds it at 0 V. In honsa_dsm, both OTAs are
wired with crossed inputs (inp on vg_n and vg2_n), so the summing-node
difference vg_p - vg_n (vg2_p - vg2_n) is the negative of the figure.

The input is found from two DC sweeps that start at rest and run outward,
one to each sign, so that every point starts from its neighbour's solution.
The level is interpolated linearly between the sweep points around its
crossing. A level that the output does not reach within the sweep is
reported as out of reach, with the reachable range, and never
extrapolated.
"""

import math
import re
from pathlib import Path

import numpy as np

from . import runlog
from .frontend import ERROR

LEVELS = np.round(np.arange(-0.6, 0.61, 0.1), 1)
SWEEP  = 10e-3          # each sweep runs from rest to +-SWEEP
STEP   = 10e-6
EXTENT = 0.65           # the output must rise with the input up to this level
OTAS   = ("ota1", "ota2")
FILES  = {"pos": "ota_curve_pos.txt", "neg": "ota_curve_neg.txt"}
LOG    = "ota_curve.log"
LIMIT  = re.compile(r"[Ii]teration limit reached")


def level_name(level):
    return f"{'p' if level >= 0 else 'm'}{abs(round(level * 10)):02d}"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, netlist, supply, corner):
    return f"""* OTA static transfer at {corner}
.include "{header}"
.include "{netlist}"

* ------------------------------------------------------------------------------
* Supplies, bias and references
* ------------------------------------------------------------------------------
vdd    vdd   0 {supply}
vrp    vrefp_src 0 0.9
vrn    vrefn_src 0 0.1
rrp    vrefp_src vrefp 20
rrn    vrefn_src vrefn 20

xref   vrefp vrefn vcmi vcmd vcmo vtp vtn 0 refgen
xbias  vdd ib1 ib2 vdd 0 bias

* CMFB held in its sharing phase
vp1    p1    0 0
vp1b   p1b   0 {supply}
vp2    p2    0 {supply}
vp2b   p2b   0 0

* ------------------------------------------------------------------------------
* Differential input about VCMI
* ------------------------------------------------------------------------------
vin    ind   0 dc 0 ac 1
einp   i1p   vcmi ind 0  0.5
einn   i1n   vcmi ind 0 -0.5
einp2  i2p   vcmi ind 0  0.5
einn2  i2n   vcmi ind 0 -0.5

* ------------------------------------------------------------------------------
* OTA1 with CMFB and phase-1 load
* ------------------------------------------------------------------------------
xota1  i1p i1n o1p o1n cm1 ib1 vbn1 vdd 0 ota
xcm1   o1p o1n cm1 vcmo vbn1 p1 p1b p2 p2b vdd 0 cmfb
xl1p   o1p 0 cap_cmim w=12.6u l=12.6u                $ Cs2 0.25 pF
xl1n   o1n 0 cap_cmim w=12.6u l=12.6u                $ Cs2 0.25 pF
cw1p   o1p 0 20f                                     $ wire estimate
cw1n   o1n 0 20f                                     $ wire estimate

* ------------------------------------------------------------------------------
* OTA2 with CMFB and comparator load
* ------------------------------------------------------------------------------
xota2  i2p i2n o2p o2n cm2 ib2 vbn2 vdd 0 ota2
xcm2   o2p o2n cm2 vcmo vbn2 p1 p1b p2 p2b vdd 0 cmfb
xl2p   o2p 0 cap_cmim w=3.6u l=3.6u                  $ comparator 15 fF and Cr 6 fF
xl2n   o2n 0 cap_cmim w=3.6u l=3.6u                  $ comparator 15 fF and Cr 6 fF
cw2p   o2p 0 20f                                     $ wire estimate
cw2n   o2n 0 20f                                     $ wire estimate

* ------------------------------------------------------------------------------
* Operating point of the cmfb nodes
* ------------------------------------------------------------------------------
* The cmfb node has only capacitors at DC, so a unity-gain behavioural loop
* sets it through a 1 TH inductor, as in the OTA bench. The inductor is a
* short in the sweeps and open at the 10 Hz of the gain.
bfix1  fx1   0 v = v(vbn1) + (0.5*(v(o1p)+v(o1n)) - v(vcmo))
lfix1  fx1   cm1 1t
bfix2  fx2   0 v = v(vbn2) + (0.5*(v(o2p)+v(o2n)) - v(vcmo))
lfix2  fx2   cm2 1t
.nodeset v(vrefp)=0.9 v(vrefn)=0.1 v(vcmi)=0.3 v(vcmd)=0.5 v(vtp)=0.532 v(vtn)=0.468 v(vcmo)=0.55
.nodeset v(xbias.ngate)=0.27 v(xbias.pgate)=0.69 v(xbias.ncas)=0.55 v(xbias.source)=0.056
.nodeset v(xbias.drain2)=0.32 v(xbias.kick)=0.003 v(xbias.drain9)=0.27 v(xbias.drain10)=0.28
.nodeset v(o1p)=0.54 v(o1n)=0.54 v(o2p)=0.54 v(o2n)=0.54 v(cm1)=0.36 v(cm2)=0.27 v(vbn1)=0.38 v(vbn2)=0.29
.nodeset v(xota1.foldp)=0.23 v(xota1.foldn)=0.23 v(xota2.foldp)=0.2 v(xota2.foldn)=0.2
.nodeset v(xota1.topp)={{vdd-0.25}} v(xota1.topn)={{vdd-0.25}} v(xota2.topp)={{vdd-0.19}} v(xota2.topn)={{vdd-0.19}}
.nodeset v(xota1.tail)={{vdd-0.6}} v(xota2.tail)={{vdd-0.55}} v(xota1.vcn)=0.53 v(xota2.vcn)=0.49
.nodeset v(xota1.vcp)={{vdd-0.69}} v(xota2.vcp)={{vdd-0.6}}

.control
op

* ------------------------------------------------------------------------------
* Sweeps from rest
* ------------------------------------------------------------------------------
dc vin 0 {SWEEP!r} {STEP!r}
let od1 = v(o1p)-v(o1n)
let od2 = v(o2p)-v(o2n)
wrdata {FILES['pos']} od1 od2
dc vin 0 {-SWEEP!r} {-STEP!r}
let od1 = v(o1p)-v(o1n)
let od2 = v(o2p)-v(o2n)
wrdata {FILES['neg']} od1 od2
quit
.endc
.end
"""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def check_log(folder):
    """The run's log must hold no error, no fallback and both sweeps."""
    runlog.check(folder, LOG)
    text = (Path(folder) / LOG).read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line) or LIMIT.search(line)]
    if errors:
        raise ValueError(f"{Path(folder) / LOG}: {errors[0][:160]}")
    if len(re.findall(r"No\. of Data Rows", text)) < 3:
        raise ValueError(f"{Path(folder) / LOG} does not hold the operating point and both sweeps")


def sweep(path, sign):
    """Input and both differential outputs of one sweep from rest, as wrdata wrote them."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no sweep at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise ValueError(f"{path}:{number}: expected four columns, got {line!r}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line!r}") from None
    data = np.array(rows)
    if len(data) < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds {len(data)} rows or a value that is not finite")
    if np.any(data[:, 0] != data[:, 2]):
        raise ValueError(f"{path}: the input columns differ")
    vin = data[:, 0]
    steps = np.diff(vin) * sign
    if vin[0] != 0 or np.any(steps <= 0) or np.ptp(steps) > 1e-3 * np.mean(steps):
        raise ValueError(f"{path}: the input does not run from 0 in even steps of sign {sign:+d}")
    if not math.isclose(abs(vin[-1]), SWEEP, rel_tol=1e-6):
        raise ValueError(f"{path}: the sweep ends at {vin[-1] * 1e3:g} mV, not at {sign * SWEEP * 1e3:g} mV")
    return vin, data[:, 1], data[:, 3]


def crossing(vin, vout, level):
    """Input at which vout crosses level, interpolated; None when it never does."""
    above = vout >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if len(index) == 0:
        return None
    if len(index) > 1:
        raise ValueError(f"the output crosses {level:+.2f} V {len(index)} times")
    k = index[0]
    return float(vin[k] + (level - vout[k]) * (vin[k + 1] - vin[k]) / (vout[k + 1] - vout[k]))


def read(folder):
    """Static error at each level in microvolts, the gain at 0 V and what was out of reach."""
    folder = Path(folder)
    check_log(folder)
    pos = sweep(folder / FILES["pos"], 1)
    neg = sweep(folder / FILES["neg"], -1)
    figures, missing = {}, []
    for column, name in enumerate(OTAS, 1):
        vin = np.concatenate([neg[0][:0:-1], pos[0]])
        vout = np.concatenate([neg[column][:0:-1], pos[column]])
        inside = (np.abs(vout[1:]) <= EXTENT) & (np.abs(vout[:-1]) <= EXTENT)
        if np.any(np.diff(vout)[inside] <= 0):
            raise ValueError(f"{name}: the output does not rise with the input at every point within {EXTENT} V")
        rest = crossing(vin, vout, 0.0)
        if rest is None:
            raise ValueError(f"{name}: the output does not pass 0 V")

        # gain at 0 V output
        k = int(np.searchsorted(vin, rest))
        slope = (vout[k] - vout[k - 1]) / (vin[k] - vin[k - 1])
        figures[f"{name}_gain_db"] = 20 * math.log10(slope)

        for level in LEVELS:
            found = crossing(vin, vout, level) if level else rest
            if found is None:
                missing.append(f"{name} output {level:+.1f} V out of reach, "
                               f"the sweep to +-{SWEEP * 1e3:g} mV reaches {vout[0]:+.4f} to {vout[-1]:+.4f} V")
                continue
            figures[f"{name}_vin_uv_{level_name(level)}"] = (found - rest) * 1e6
        figures[f"{name}_reach_low_v"] = float(vout[0])
        figures[f"{name}_reach_high_v"] = float(vout[-1])
    figures["missing"] = missing
    return figures
