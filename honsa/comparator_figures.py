# ==============================================================================
# comparator_figures.py     Comparator offset and noise for the model
# ==============================================================================
"""Offset and input-referred noise of the comparator, from one transient.

Convention: bs is 1 when x2_p - x2_n exceeds cmp_offset_mv, so the model
decides on the sign of x2 - offset, and a positive offset means that the
comparator needs a positive input to decide 1. The input is the level of the
bench sources, ahead of the 50 kOhm stand-in for OTA2, so the kickback that
the comparator leaves on x2 is part of its offset.

The differential input is a staircase, one level a clock. It rises through
RISING, whose levels lie closer together near zero, and falls back through
the midpoints between them. Each ramp must change the decision exactly once,
which puts its threshold between the two levels around the change. The
offset is the mean of the two thresholds, and cmp_offset_resolution_mv is
how far the true mean can lie from it (a quarter of the two intervals'
widths). cmp_hysteresis_mv is the least difference between the rising and
the falling threshold that the decisions allow, and is zero when the two
intervals overlap.

The noise is an estimate, because devices are silent in a transient. Over
the integration window of each decision, the input pair's own
transconductance and channel thermal noise density (the model's gm and sid,
saved in the same run) give the input-referred variance

    sigma**2 = integral((sid1 + sid2)/2 dt) / integral((gm1 + gm2)/2 dt)**2

that is, the white noise charge that the pair integrates on its drains
against the signal charge, both sides independent. The window starts as
clk passes 10 % of the supply and ends when the common mode of lp and ln has
fallen by the latch PMOS threshold (the model's vth of xm5 at the edge), where
the PMOS turn on and regeneration takes over. cmp_noise_uv is the RMS over
the decisions within NOISE_SPAN of the offset, the first one excepted.
The latch devices and the reset noise of the inner nodes are left out, so
the figure is the input pair's part.
"""

import math
import re
from pathlib import Path

import numpy as np

from .frontend import CLAMP, ERROR, FALLBACK

TCLK       = 156.25e-9
COMMON     = 0.55
RISING     = np.array([-8, -4, -2, -1.2, -0.8, -0.5, -0.3, -0.15, -0.05, 0.05, 0.15, 0.3, 0.5, 0.8, 1.2, 2, 4, 8]) * 1e-3
LEAD       = 1                  # decisions at the first level, after the operating point
CHANGE     = 80e-9              # level changes early in phase 2, as x2 does
EDGE       = 1e-9
GRID       = 0.5e-9             # breakpoint spacing through each decision
WINDOW     = (-1e-9, 9e-9)      # breakpoints, from the fall of ph2
DECISION   = 149.25e-9          # ph2 starts to fall
READ       = 60e-9              # bs after the decision, latched in phase 1
SOURCE_R   = 50e3               # OTA2 output stand-in, as benches/comparator.sp
NOISE_SPAN = 1e-3
LOG        = "comparator_figures.log"
TRACE      = "comparator.txt"
VECTORS    = ("v(bs)", "v(clk)", "v(xcmp.lp)", "v(xcmp.ln)", "v(sp)-v(sn)",
              "@n.xcmp.xm1.nsg13_lv_nmos[gm]", "@n.xcmp.xm2.nsg13_lv_nmos[gm]",
              "@n.xcmp.xm1.nsg13_lv_nmos[sid]", "@n.xcmp.xm2.nsg13_lv_nmos[sid]",
              "@n.xcmp.xm5.nsg13_lv_pmos[vth]")
NAMES      = ("bs", "clk", "lp", "ln", "input", "gm1", "gm2", "sid1", "sid2", "vth")


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def levels():
    """Differential input for each decision, lead first."""
    falling = ((RISING[1:] + RISING[:-1]) / 2)[::-1]
    return np.concatenate([np.full(LEAD, RISING[0]), RISING, falling])


def pwl(values, sign):
    """One side of the input, changing CHANGE into each clock for the decision at its end."""
    points = [(0.0, COMMON + sign * values[0] / 2)]
    for k in range(1, len(values)):
        start = k * TCLK + CHANGE
        points.append((start, COMMON + sign * values[k - 1] / 2))
        points.append((start + EDGE, COMMON + sign * values[k] / 2))
    text = " ".join(f"{time * 1e9:.4f}n {level:.7f}" for time, level in points)
    return f"pwl({text})"


def grid(count):
    """Breakpoints every GRID through the decisions, held as vertices of an idle source."""
    offsets = np.arange(WINDOW[0], WINDOW[1] + GRID / 2, GRID)
    times = (np.arange(count)[:, None] * TCLK + DECISION + offsets).ravel()
    vertices = " ".join(f"{time * 1e9:.3f}n 0" for time in times)
    return f"pwl(0 0 {vertices})"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, netlist, supply, corner):
    values = levels()
    stop = len(values) * TCLK + READ + 10e-9
    columns = " ".join(VECTORS)
    saved = columns.replace("v(sp)-v(sn)", "v(sp) v(sn)")
    return f"""* comparator offset and noise at {corner}
.include "{header}"
.include "{netlist}"
.param tclk = {TCLK!r}

* ------------------------------------------------------------------------------
* Supplies and phases
* ------------------------------------------------------------------------------
vdd   vdd     0  {supply}
ven   en      0  {supply}
vcal  cal     0  0

vph1  ph1_src 0  pulse({supply} 0 71.125n 1n 1n 83.125n {{tclk}})
vph2  ph2_src 0  pulse(0 {supply} 77.125n 1n 1n 71.125n {{tclk}})
rph1  ph1_src ph1  1k                                    $ clock driver resistance
rph2  ph2_src ph2  1k

* ------------------------------------------------------------------------------
* Input staircase, 0.55 V common mode
* ------------------------------------------------------------------------------
vsp   sp      0  {pwl(values, 1)}
vsn   sn      0  {pwl(values, -1)}
rsp   sp      x2_p  {SOURCE_R:g}                          $ OTA output stand-in
rsn   sn      x2_n  {SOURCE_R:g}
cx2p  x2_p    0  100f                                    $ Ci2 into its summing node, CMFB, Cr and wire estimate
cx2n  x2_n    0  100f

* Breakpoints every {GRID * 1e9:g} ns hold the step short while the latch
* regenerates, and steps run up to 7 ns elsewhere. With 7 ns allowed through
* the decisions as well, the ramps changed their decision three times.
vgrid grid    0  {grid(len(values))}
rgrid grid    0  1meg

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
xclk  ph1 ph2 bs bsb en cal p1 p1b p1d p1db p2 p2b p2d p2db p1c p2c
+     dn1 dn0 dpb1 dpb0 clk rst vdd 0  clkgen
xcmp  x2_p x2_n clk p1 bs bsb vdd 0  comparator

* Switch gates plus wire estimate, as benches/comparator.sp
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
cclk  clk  0  5f
cbs   bs   0  5f
cbsb  bsb  0  5f

.tran {{tclk}} {stop!r} 0 7n
.control
echo tran_stop = {stop!r}
save {saved}
run
wrdata {TRACE} {columns}
quit
.endc
.end
"""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def traces(path):
    """Time and the traced vectors, from wrdata's pairs of columns."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no trace at {path}")
    text = path.read_text()
    width = 2 * len(VECTORS)
    columns = len(text.split("\n", 1)[0].split())
    try:
        data = np.array(text.split(), dtype=float)
    except ValueError:
        raise ValueError(f"{path} holds a word that is not a number") from None
    if columns != width or len(data) % width or len(data) < 4 * width:
        raise ValueError(f"{path} holds {columns} columns and {len(data)} values, not {len(VECTORS)} traces")
    data = data.reshape(-1, width)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]) or np.any(np.diff(time) <= 0):
        raise ValueError(f"{path} has time columns that differ or do not rise")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(NAMES)}


def crossings(time, value, level, rising):
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop."""
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def threshold(inputs, bits):
    """Interval (low, high) that holds the threshold of a monotonic ramp with one change of decision."""
    changes = np.nonzero(bits[1:] != bits[:-1])[0]
    if len(changes) != 1:
        raise ValueError(f"the ramp from {inputs[0] * 1e3:+.3f} to {inputs[-1] * 1e3:+.3f} mV changed its decision "
                         f"{len(changes)} times, not once")
    k = changes[0]
    if bits[k + 1] != (inputs[-1] > inputs[0]):
        raise ValueError(f"the decision goes against the input between {inputs[k] * 1e3:+.3f} and "
                         f"{inputs[k + 1] * 1e3:+.3f} mV")
    return tuple(sorted((inputs[k], inputs[k + 1])))


def window(time, trace, edge, supply):
    """Start and end of the integration before the decision at edge."""
    near = (time > edge - 20e-9) & (time < edge + 5e-9)
    start = crossings(time[near], trace["clk"][near], 0.1 * supply, True)
    start = start[start <= edge]
    if not len(start):
        raise ValueError(f"clk does not rise through 10 % of the supply before {edge * 1e9:.2f} ns")
    threshold = abs(float(np.interp(edge, time, trace["vth"])))
    common = (trace["lp"] + trace["ln"]) / 2
    after = (time > edge) & (time < edge + TCLK / 2)
    stop = crossings(time[after], common[after], supply - threshold, False)
    if not len(stop):
        raise ValueError(f"lp and ln never fell by the PMOS threshold after {edge * 1e9:.2f} ns")
    return start[-1], stop[0]


def check_log(path):
    """Stop time of the run; refuses errors, a fallback and a stop before it."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no log at {path}")
    lines = path.read_text(errors="replace").splitlines()
    if any(FALLBACK.search(line) for line in lines):
        raise ValueError(f"{path}: the operating point fell back to a transient one")
    errors = [line.strip() for line in lines
              if (ERROR.search(line) and not CLAMP.search(line)) or "frontend: refused" in line]
    if errors:
        raise ValueError(f"{path}: {errors[0][:160]}")
    stops = [float(match[1]) for line in lines for match in [re.match(r"\s*tran_stop = (\S+)", line)] if match]
    if len(stops) != 1:
        raise ValueError(f"{path} holds {len(stops)} stop times, not one")

    # The shared library can clamp the last step at the stop time and say
    # "timestep too small" there; only a stop inside the record counts.
    for line in lines:
        match = re.search(r"[Tt]imestep too small; time = ([-+.\deE]+)", line)
        if match and float(match[1]) < stops[0] * (1 - 1e-6):
            raise ValueError(f"{path}: the transient stopped at {float(match[1]):g} s of {stops[0]:g} s")
    return stops[0]


def read(folder):
    """Offset, its resolution, hysteresis and the noise estimate from a run folder."""
    folder = Path(folder)
    stop = check_log(folder / LOG)
    time, trace = traces(folder / TRACE)
    if time[-1] < stop * (1 - 1e-6):
        raise ValueError(f"the trace ends at {time[-1]:g} s, before the stop time {stop:g} s")

    # decisions
    supply = float(np.max(trace["clk"]))
    edges = crossings(time, trace["clk"], supply / 2, True)
    edges = edges[edges + READ < time[-1]]
    if len(edges) < 4:
        raise ValueError(f"the trace holds {len(edges)} decisions")
    inputs = np.interp(edges - 2e-9, time, trace["input"])
    levels = np.interp(edges + READ, time, trace["bs"])
    unsettled = np.nonzero(np.abs(levels - supply / 2) < 0.4 * supply)[0]
    if len(unsettled):
        raise ValueError(f"bs sits at {levels[unsettled[0]]:.3f} V after decision {unsettled[0]}")
    bits = levels > supply / 2

    # offset
    top = int(np.argmax(inputs))
    if not 0 < top < len(inputs) - 1:
        raise ValueError("the input does not rise and then fall")
    up = threshold(inputs[:top + 1], bits[:top + 1])
    down = threshold(inputs[top:], bits[top:])
    offset = (sum(up) + sum(down)) / 4
    resolution = (up[1] - up[0] + down[1] - down[0]) / 4
    hysteresis = max(up[0] - down[1], 0) - max(down[0] - up[1], 0)

    # noise
    variances, windows = [], []
    for edge, value in zip(edges[1:], inputs[1:]):
        if abs(value - offset) > NOISE_SPAN:
            continue
        start, stop = window(time, trace, edge, supply)
        transconductance = integral(time, (trace["gm1"] + trace["gm2"]) / 2, start, stop)
        density = integral(time, (trace["sid1"] + trace["sid2"]) / 2, start, stop)
        if not (transconductance > 0 and density > 0):
            raise ValueError(f"no transconductance or noise in the window at {edge * 1e9:.2f} ns")
        variances.append(density / transconductance**2)
        windows.append(stop - start)
    if not variances:
        raise ValueError(f"no decision within {NOISE_SPAN * 1e3:g} mV of the offset")

    return {"cmp_offset_mv": offset * 1e3,
            "cmp_offset_resolution_mv": resolution * 1e3,
            "cmp_hysteresis_mv": hysteresis * 1e3,
            "cmp_noise_uv": math.sqrt(np.mean(variances)) * 1e6,
            "cmp_window_ns": float(np.mean(windows)) * 1e9,
            "decisions": len(edges)}
