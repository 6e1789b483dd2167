# ==============================================================================
# dynamics.py               Loop dynamics of both integrators
# ==============================================================================
"""Coefficients, DAC levels, slewing and settling of both integrators and the
decay of the coupling node, from one short transient of the modulator's
blocks less the comparator, with the decisions forced from the bench.

    python3 -m honsa.dynamics FOLDER
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

TCLK       = 156.25e-9
FULL_SCALE = 0.8
A1         = 0.16
B1         = 0.16
G          = 2e-3
A2         = 0.5
B2         = 0.16
TAU_HP     = 19.53e-6
STEP       = 0.2        # a side, the -6 dBFS peak
STEP_AT    = 10e-9      # into its clock, in phase 1
END_PHASE1 = 71.125e-9  # the corner where vph1 begins to fall
IN_PHASE2  = 114e-9     # Cs1 away from xin
LEAD       = 5          # earliest clock of the step
CLOCKS     = 20
SKIP       = 2          # start-up clocks left out of the fits
MAX_STEP   = 1e-9
SMALLEST   = 0.02       # V, least move read for a decay constant
SLEW_SPAN  = 4e-9       # averaging span of the slew rate

TRACE   = "dynamics.txt"
LOG     = "dynamics.log"
COLUMNS = ("time", "x1", "x2", "xin", "p2", "dac1")


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def ideal_loop(count, step_clock, step=STEP):
    """Decisions (+1 or -1), x1 and x2 of the ideal loop, one a clock, for a
    differential step of 2*step at the source in phase 1 of step_clock."""
    x1 = x2 = 0.0
    bits, first, second = np.empty(count), np.empty(count), np.empty(count)
    for k in range(count):
        bit = 1.0 if x2 >= 0 else -1.0
        bits[k], first[k], second[k] = bit, x1, x2
        since = (k - step_clock) * TCLK + END_PHASE1 - STEP_AT
        u = 2 * step * math.exp(-since / TAU_HP) if k >= step_clock else 0.0
        x1, x2 = (x1 + A1 * u - B1 * FULL_SCALE * bit - G * x2,
                  x2 + A2 * x1 - B2 * FULL_SCALE * bit)
    return bits, first, second


def plan(count=CLOCKS):
    """Decisions and the clock of the step, which takes the first bit 0 from
    LEAD on, so that the step of x1 adds the DAC to the input."""
    bits, _, _ = ideal_loop(count, count)
    step_clock = next(k for k in range(LEAD, count) if bits[k] < 0)
    bits, _, _ = ideal_loop(count, step_clock)
    return bits, step_clock


def stop_time(count=CLOCKS):
    return (count - 1) * TCLK + END_PHASE1 + 2e-9


def pwl(bits, high, invert=False):
    """A bench source that changes on the rising edge of ph1 and shares its breakpoints."""
    level = high if (bits[0] > 0) != invert else 0.0
    points = [f"0 {level:g}"]
    for k, bit in enumerate(bits[1:], 1):
        target = high if (bit > 0) != invert else 0.0
        if target != level:
            points.append(f"{k * TCLK - 1e-9:.8e} {level:g} {k * TCLK:.8e} {target:g}")
            level = target
    return "pwl(" + " ".join(points) + ")"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, netlist, supply, corner="?"):
    bits, step_clock = plan()
    t_step = step_clock * TCLK + STEP_AT
    return f"""* dynamics at {corner}
.include "{header}"
.include "{netlist}"

.param tclk   = {TCLK!r}
.param t_step = {t_step!r}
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
* Inputs crossed: x1_p must fall when vg_p rises.
xota1     vg_n vg_p x1_p x1_n cmfb1 ibias1 vbn1 vdd 0 ota
xcmfb1    x1_p x1_n cmfb1 vcmo vbn1 p1 p1b p2 p2b vdd 0 cmfb
cw_vg_p   vg_p 0 10f                                             $ wire estimate, core to OTA1
cw_vg_n   vg_n 0 10f                                             $ wire estimate, core to OTA1
cw_x1_p   x1_p 0 15f                                             $ wire estimate, to integ2
cw_x1_n   x1_n 0 15f                                             $ wire estimate, to integ2
xint2     x1_p x1_n vg2_p vg2_n x2_p x2_n vcmi vcmd vrefp vrefn
+         p1 p1d p1db p2 p2d p2db dn1 dn0 dpb1 dpb0 rst vdd 0 integ2
xota2     vg2_n vg2_p x2_p x2_n cmfb2 ibias2 vbn2 vdd 0 ota2
xcmfb2    x2_p x2_n cmfb2 vcmo vbn2 p1 p1b p2 p2b vdd 0 cmfb
cx2_p     x2_p 0 15f                                             $ comparator input
cx2_n     x2_n 0 15f
cclk      clk  0 5f                                              $ comparator clock input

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
vstp      step_p lna_p  pwl(0 0 {{t_step}} 0 {{t_step + 1n}} {{step}})
vstn      step_n lna_n  pwl(0 0 {{t_step}} 0 {{t_step + 1n}} {{-step}})
rsp       step_p inp 1k
rsn       step_n inn 1k

* ------------------------------------------------------------------------------
* Clocks and decisions
* ------------------------------------------------------------------------------
* The decisions are those of the ideal loop for the step, so both
* integrators stay in range without the comparator.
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
* Nodesets of the settling bench, with which Newton finds the operating
* point at every corner.
.nodeset v(xbias.ngate)=0.3   v(xbias.drain2)=0.34  v(xbias.source)=0.05 v(xbias.ncas)=0.61
.nodeset v(xbias.pgate)={{vdd - 0.52}} v(xbias.kick)=0  v(xbias.drain9)=0.29 v(xbias.drain10)=0.3
.nodeset v(ibias1)={{vdd - 0.58}} v(ibias2)={{vdd - 0.46}} v(vbn1)=0.38 v(vbn2)=0.26
.nodeset v(xota1.vcn)=0.53 v(xota1.vcp)={{vdd - 0.69}} v(xota1.tail)=0.63 v(xota1.nrep)=0.08
.nodeset v(xota2.vcn)=0.49 v(xota2.vcp)={{vdd - 0.6}} v(xota2.tail)=0.59
.nodeset v(vcmi)=0.3  v(vcmd)=0.5  v(vtp)=0.533 v(vtn)=0.467 v(vcmo)=0.55
.ic v(vg_p)=0.3 v(vg_n)=0.3 v(vg2_p)=0.3 v(vg2_n)=0.3
.ic v(x1_p)=0.55 v(x1_n)=0.55 v(x2_p)=0.55 v(x2_n)=0.55 v(xin_p)=0.3 v(xin_n)=0.3
.ic v(cmfb1)=0.37 v(cmfb2)=0.25
.option itl1=500 itl2=500

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The step is held to 1 ns so that the phase-2 waveforms are resolved.
.save v(x1_p) v(x1_n) v(x2_p) v(x2_n) v(xin_p) v(xin_n) v(p2)
.save v(xint1.dbot_p) v(xint1.dbot_n)
.tran {{tclk}} {stop_time()!r} 0 {MAX_STEP!r}
.control
run
let x1   = v(x1_p) - v(x1_n)
let x2   = v(x2_p) - v(x2_n)
let xin  = v(xin_p) - v(xin_n)
let p2   = v(p2)
let dac1 = v(xint1.dbot_p) - v(xint1.dbot_n)
set wr_singlescale
set wr_vecnames
wrdata {TRACE} x1 x2 xin p2 dac1
quit
.endc
.end
"""


# ------------------------------------------------------------------------------
# Run checks
# ------------------------------------------------------------------------------

STOP     = re.compile(r"[Tt]imestep too small(?:; time = ([-+0-9.eE]+))?")
FALLBACK = re.compile(r"Transient op (started|finished)")


def read_traces(path):
    """Columns of the wrdata file by name; every row must hold one finite number a column."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no trace at {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise ValueError(f"{path}: the first line must name the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: expected {len(COLUMNS)} columns, got {line!r}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line!r}") from None
    if len(rows) < 100:
        raise ValueError(f"{path} holds {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return {name: data[:, i] for i, name in enumerate(COLUMNS)}


def check_log(path, stop):
    """A stop inside the record or a transient operating point fails; a clamp at the stop time does not."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no run log at {path}")
    for line in path.read_text(errors="replace").splitlines():
        if FALLBACK.search(line):
            raise ValueError(f"{path}: the operating point fell back to a transient one")
        match = STOP.search(line)
        if match and match[1]:
            if float(match[1]) < stop * (1 - 1e-6):
                raise ValueError(f"{path}: the transient stopped at {match[1]} s of {stop:g} s")


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def crossings(time, value, level, rising):
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase2_windows(time, p2, count):
    """Rise and fall of p2 at half its swing, for each clock that holds both."""
    level = 0.5 * (np.max(p2) + np.min(p2))
    rises, falls = crossings(time, p2, level, True), crossings(time, p2, level, False)
    windows = {}
    for rise in rises:
        k = int(rise // TCLK)
        after = falls[falls > rise]
        if k < count and len(after) and after[0] < (k + 1) * TCLK + 0.5 * TCLK:
            windows[k] = (rise, after[0])
    if len(windows) < count - 2:
        raise ValueError(f"p2 opens {len(windows)} phase-2 windows in {count} clocks")
    return windows


def least_squares(basis, target):
    """Coefficients, their standard errors and the RMS residual."""
    solution, *_ = np.linalg.lstsq(basis, target, rcond=None)
    residual = target - basis @ solution
    freedom = len(target) - basis.shape[1]
    if freedom < 2:
        raise ValueError(f"{len(target)} moves cannot fit {basis.shape[1]} coefficients")
    variance = residual @ residual / freedom
    errors = np.sqrt(np.diag(variance * np.linalg.inv(basis.T @ basis)))
    return solution, errors, float(np.sqrt(np.mean(residual ** 2)))


def exponential(time, value, low=0.2e-9, high=200e-9):
    """tau of value = offset + amplitude*exp(-time/tau), searched between low and high."""
    if len(time) < 6:
        raise ValueError(f"only {len(time)} samples for a decay")

    def residual(log_tau):
        basis = np.column_stack([np.exp(-(time - time[0]) / math.exp(log_tau)), np.ones(len(time))])
        solution, *_ = np.linalg.lstsq(basis, value, rcond=None)
        return float(np.sum((basis @ solution - value) ** 2))

    # Golden-section search on log(tau)
    a_low, a_high = math.log(low), math.log(high)
    ratio = (math.sqrt(5) - 1) / 2
    a, b = a_high - ratio * (a_high - a_low), a_low + ratio * (a_high - a_low)
    fa, fb = residual(a), residual(b)
    for _ in range(80):
        if fa < fb:
            a_high, b, fb = b, a, fa
            a = a_high - ratio * (a_high - a_low)
            fa = residual(a)
        else:
            a_low, a, fa = a, b, fb
            b = a_low + ratio * (a_high - a_low)
            fb = residual(b)
    tau = math.exp((a_low + a_high) / 2)
    if not low * 1.05 < tau < high / 1.05:
        raise ValueError(f"no decay constant between {low:g} and {high:g} s fits")
    return tau


def window_trace(trace, name, window, start_level, move, resolution=0.1e-9):
    """The output in phase 2 on a fine grid, as the part of the move made (0 to |move|)."""
    grid = np.arange(window[0], window[1] + resolution / 2, resolution)
    made = np.sign(move) * (np.interp(grid, trace["time"], trace[name]) - start_level)
    return grid - window[0], made


def slew_rate(elapsed, made):
    """Steepest mean slope over SLEW_SPAN toward the target."""
    span = int(round(SLEW_SPAN / (elapsed[1] - elapsed[0])))
    if len(made) <= span:
        raise ValueError("phase 2 is shorter than the slew span")
    return float(np.max(made[span:] - made[:-span]) / (elapsed[span] - elapsed[0]))


def decay_constant(elapsed, made, move, below=0.3):
    """tau of the part of phase 2 where the output is within below*|move| of its end."""
    inside = made >= made[-1] - below * abs(move)
    first = np.argmax(inside)
    return exponential(elapsed[first:], made[first:])


def kick(elapsed, made):
    """Largest excursion against the move, and when the output is back at its start."""
    lowest = int(np.argmin(made))
    if made[lowest] >= 0:
        return 0.0, 0.0
    back = np.nonzero(made[lowest:] >= 0)[0]
    if not len(back):
        raise ValueError("the output does not return to its start in phase 2")
    return float(made[lowest]), float(elapsed[lowest + back[0]])


def predicted_left(move, slew, tau, window):
    """Move left at the end of phase 2 by the model: slewing down to slew*tau, then exp(-t/tau)."""
    move = abs(move)
    knee = slew * tau
    if move <= knee:
        return move * math.exp(-window / tau)
    slewing = (move - knee) / slew
    if slewing >= window:
        return move - slew * window
    return knee * math.exp(-(window - slewing) / tau)


def integrator_dynamics(trace, name, samples, moves, clocks, windows):
    """Slew rate and kick from the largest move, tau from the smallest and from the largest's tail."""
    usable = [k for k in clocks if k in windows and abs(moves[k]) >= SMALLEST]
    if not usable:
        raise ValueError(f"no move of {name} of {SMALLEST * 1e3:g} mV or more in a phase-2 window")
    large = max(usable, key=lambda k: abs(moves[k]))
    small = min(usable, key=lambda k: abs(moves[k]))
    move = abs(moves[large])
    elapsed, made = window_trace(trace, name, windows[large], samples[large], moves[large])
    slew = slew_rate(elapsed, made)
    tail = decay_constant(elapsed, made, move)
    against, delay = kick(elapsed, made)
    elapsed_small, made_small = window_trace(trace, name, windows[small], samples[small], moves[small])
    tau = decay_constant(elapsed_small, made_small, moves[small], below=0.6)
    end = np.interp(windows[large][1], trace["time"], trace[name])
    window = windows[large][1] - windows[large][0]
    return {
        "large": large, "slew": slew, "tau": tau, "tail": tail, "kick": against / move, "delay": delay,
        "measured": np.sign(moves[large]) * (samples[large + 1] - end) / move,
        "predicted": predicted_left(move, slew, tau, window) / move,
        "delayed": predicted_left(move, slew, tau, window - delay) / move,
    }


def coefficients(x1, x2, xin, bits):
    """Fits of the settled moves, one sample a clock at the end of phase 1."""
    clocks = np.arange(SKIP, len(bits) - 1)
    ones = np.ones(len(clocks))
    fit1, errors1, residual1 = least_squares(
        np.column_stack([xin[clocks], bits[clocks], x2[clocks], ones]), np.diff(x1)[clocks])
    fit2, errors2, residual2 = least_squares(
        np.column_stack([x1[clocks], bits[clocks], ones]), np.diff(x2)[clocks])
    return {
        "a1":               fit1[0],
        "dac1_mv":          -1e3 * fit1[1],
        "g":                -fit1[2],
        "g_error":          errors1[2],
        "offset1_mv":       1e3 * fit1[3],
        "fit1_residual_uv": 1e6 * residual1,
        "a2":               fit2[0],
        "dac2_mv":          -1e3 * fit2[1],
        "offset2_mv":       1e3 * fit2[2],
        "fit2_residual_uv": 1e6 * residual2,
    }


def figures(trace, bits, step_clock):
    """Figures of one record; bits and step_clock as plan() gives them."""
    count = len(bits)
    time = trace["time"]
    if time[-1] < stop_time(count) - 1e-12:
        raise ValueError(f"the record ends at {time[-1]:g} s, before {stop_time(count):g} s")
    ends = np.arange(count) * TCLK + END_PHASE1
    x1, x2, xin = (np.interp(ends, time, trace[name]) for name in ("x1", "x2", "xin"))
    clocks = np.arange(SKIP, count - 1)
    moves1, moves2 = np.diff(x1), np.diff(x2)
    values = coefficients(x1, x2, xin, bits)

    # DAC levels
    windows = phase2_windows(time, trace["p2"], count)
    level = {bit: [np.interp(windows[k][1], time, trace["dac1"]) for k in clocks if k in windows and bits[k] == bit]
             for bit in (1.0, -1.0)}
    if not level[1.0] or not level[-1.0]:
        raise ValueError("the record holds no phase 2 of one of the decisions")

    # Slewing and settling
    first = integrator_dynamics(trace, "x1", x1, moves1, clocks, windows)
    second = integrator_dynamics(trace, "x2", x2, moves2, clocks, windows)
    width = np.mean([fall - rise for rise, fall in windows.values()])

    # Coupling node
    read = np.interp(np.arange(count) * TCLK + IN_PHASE2, time, trace["xin"])
    pairs = np.array([k for k in range(1, count - 1) if k + 1 != step_clock])
    slope, _ = np.polyfit(read[pairs], read[pairs + 1], 1)

    return values | {
        "vdac1_bit1_v":          float(np.mean(level[1.0])),
        "vdac1_bit0_v":          float(np.mean(level[-1.0])),
        "step1_mv":              1e3 * moves1[first["large"]],
        "sr1_v_us":              1e-6 * first["slew"],
        "tau1_ns":               1e9 * first["tau"],
        "tau1_tail_ns":          1e9 * first["tail"],
        "kick1_pct":             100 * first["kick"],
        "delay1_ns":             1e9 * first["delay"],
        "settle1_measured_pct":  100 * first["measured"],
        "settle1_predicted_pct": 100 * first["predicted"],
        "settle1_delayed_pct":   100 * first["delayed"],
        "step2_mv":              1e3 * moves2[second["large"]],
        "sr2_v_us":              1e-6 * second["slew"],
        "tau2_ns":               1e9 * second["tau"],
        "tau2_tail_ns":          1e9 * second["tail"],
        "kick2_pct":             100 * second["kick"],
        "delay2_ns":             1e9 * second["delay"],
        "settle2_measured_pct":  100 * second["measured"],
        "settle2_predicted_pct": 100 * second["predicted"],
        "settle2_delayed_pct":   100 * second["delayed"],
        "t2_ns":                 1e9 * width,
        "alpha":                 1 - slope,
    }


def read(folder):
    """Figures of a run folder; raises on a missing, garbled or short record and on a stopped run."""
    folder = Path(folder)
    bits, step_clock = plan()
    check_log(folder / LOG, stop_time())
    values = figures(read_traces(folder / TRACE), bits, step_clock)
    return {name: float(value) for name, value in values.items()}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="honsa.dynamics")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(arguments)
    for name, value in read(options.folder).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
