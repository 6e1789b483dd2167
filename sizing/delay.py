#!/usr/bin/env python3
# ==============================================================================
# delay.py                  Inverter delay table and clkgen buffer sizes
# ==============================================================================

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice"

CORNERS = {
    "tt":      dict(mos="mos_tt", res="res_typ", cap="cap_typ", vdd=1.20, temp=27),
    "ss_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", vdd=1.08, temp=-10),
    "ss_hot":  dict(mos="mos_ss", res="res_typ", cap="cap_typ", vdd=1.08, temp=70),
    "ff_hot":  dict(mos="mos_ff", res="res_typ", cap="cap_typ", vdd=1.32, temp=70),
}

WIDTHS_N = [0.3, 0.5, 0.8, 1.2]       # um, PMOS twice as wide
LOADS_FF = [10, 25, 40, 60]
FANOUTS  = [1, 4]

CLKGEN_LOADS_FF = {
    "p1": 60, "p1b": 25, "p1d": 90, "p1db": 85, "p2": 60, "p2b": 25, "p2d": 90, "p2db": 85,
    "p1c": 40, "p2c": 40, "dn1": 30, "dn0": 30, "dpb1": 30, "dpb0": 30, "clk": 10, "rst": 20,
}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def mos(name, d, g, s, kind, w):
    junction = f"as={w * 0.34:.4g}p ad={w * 0.34:.4g}p ps={2 * (w + 0.34):.4g}u pd={2 * (w + 0.34):.4g}u"
    body = "vdd" if kind == "pmos" else "0"
    return f"{name} {d} {g} {s} {body} sg13_lv_{kind} w={w:g}u l=0.13u ng=1 {junction}"


def inverter(tag, inp, out, wn):
    return [mos(f"xmp{tag}", out, inp, "vdd", "pmos", 2 * wn),
            mos(f"xmn{tag}", out, inp, "0", "nmos", wn)]


def cases():
    for wn in WIDTHS_N:
        for load in [f"{c}f" for c in LOADS_FF] + [f"fo{f}" for f in FANOUTS]:
            yield wn, load


def deck(corner):
    c = CORNERS[corner]
    lib = f"$PDK_ROOT/{MODELS}/models"
    pdk_root = os.environ["PDK_ROOT"]
    lines = [
        f"* delay_{corner}.sp  Inverter delay sweep",
        f".lib {pdk_root}/{MODELS}/models/cornerMOSlv.lib {c['mos']}",
        f".lib {pdk_root}/{MODELS}/models/cornerRES.lib {c['res']}",
        f".lib {pdk_root}/{MODELS}/models/cornerCAP.lib {c['cap']}",
        f".temp {c['temp']}",
        ".option method=gear reltol=1e-4",
        f"vdd vdd 0 {c['vdd']}",
        f"vin in 0 pulse(0 {c['vdd']} 1n 0.2n 0.2n 5n 10n)",
    ]
    half = c["vdd"] / 2
    lo, hi = 0.1 * c["vdd"], 0.9 * c["vdd"]
    meas = []
    for i, (wn, load) in enumerate(cases()):
        lines += inverter(f"s{i}", "in", f"a{i}", wn)
        lines += inverter(f"d{i}", f"a{i}", f"y{i}", wn)
        if load.startswith("fo"):
            for k in range(int(load[2:])):
                lines += inverter(f"f{i}_{k}", f"y{i}", f"z{i}_{k}", wn)
        else:
            lines.append(f"cl{i} y{i} 0 {load}")
        meas += [
            f"meas tran tpr{i} trig v(a{i}) val={half} fall=1 targ v(y{i}) val={half} rise=1",
            f"meas tran tpf{i} trig v(a{i}) val={half} rise=1 targ v(y{i}) val={half} fall=1",
            f"meas tran tr{i} trig v(y{i}) val={lo} rise=1 targ v(y{i}) val={hi} rise=1",
            f"meas tran tf{i} trig v(y{i}) val={hi} fall=1 targ v(y{i}) val={lo} fall=1",
        ]
    lines += [".tran 5p 11n", ".control", "run"] + meas + [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Run and table
# ------------------------------------------------------------------------------

def spiceinit():
    source = Path(os.environ["PDK_ROOT"]) / MODELS / ".spiceinit"
    osdi = [line for line in source.read_text().splitlines() if line.startswith("osdi")]
    return "\n".join(osdi + ["set num_threads=1"]) + "\n"


def simulate(corner):
    folder = ROOT / "build" / "tables" / f"delay_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck(corner))
    (folder / ".spiceinit").write_text(spiceinit())
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                         capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    values = {m.group(1): float(m.group(2))
              for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M)}
    if run.returncode != 0 or not values:
        sys.exit(f"ngspice failed at {corner}, see {folder / 'run.log'}")
    return values


def table(corner, values):
    rows = []
    for i, (wn, load) in enumerate(cases()):
        rows.append(dict(corner=corner, wn_um=wn, wp_um=2 * wn, load=load,
                         load_ff=float(load[:-1]) if load.endswith("f") else np.nan,
                         tpd_rise_ns=values[f"tpr{i}"] * 1e9, tpd_fall_ns=values[f"tpf{i}"] * 1e9,
                         t_rise_ns=values[f"tr{i}"] * 1e9, t_fall_ns=values[f"tf{i}"] * 1e9))

    # fanout loads as equivalent capacitance, from the average delay
    for wn in WIDTHS_N:
        caps = [r for r in rows if r["wn_um"] == wn and r["load"].endswith("f")]
        load = np.array([r["load_ff"] for r in caps])
        delay = np.array([r["tpd_rise_ns"] + r["tpd_fall_ns"] for r in caps])
        slope, offset = np.polyfit(load, delay, 1)
        for r in rows:
            if r["wn_um"] == wn and r["load"].startswith("fo"):
                r["load_ff"] = round((r["tpd_rise_ns"] + r["tpd_fall_ns"] - offset) / slope, 2)
    return rows


def choose(rows, edge_ns):
    print(f"\nbuffer widths for edges under {edge_ns:g} ns at {rows[0]['corner']} (NMOS, PMOS twice)")
    for net, load in CLKGEN_LOADS_FF.items():
        pick = None
        for wn in WIDTHS_N:
            caps = [r for r in rows if r["wn_um"] == wn and r["load"].endswith("f")]
            x = [r["load_ff"] for r in caps]
            edge = max(np.interp(load, x, [r["t_rise_ns"] for r in caps]),
                       np.interp(load, x, [r["t_fall_ns"] for r in caps]))
            if edge <= edge_ns:
                pick = (wn, edge)
                break
        if pick:
            print(f"  {net:5s} {load:3d} fF   wn = {pick[0]:.1f} um   edge {pick[1]:.2f} ns")
        else:
            print(f"  {net:5s} {load:3d} fF   wider than {WIDTHS_N[-1]} um needed")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=["tt", "ss_cold"], choices=sorted(CORNERS))
    parser.add_argument("--edge", type=float, default=1.0, help="10-90 % edge target in ns")
    args = parser.parse_args()

    out = ROOT / "build" / "tables"
    out.mkdir(parents=True, exist_ok=True)
    for corner in args.corner:
        rows = table(corner, simulate(corner))
        path = out / f"inverter_delay_{corner}.csv"
        with open(path, "w", newline="") as f:
            writer = csv.DictWriter(f, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        print(f"{path.relative_to(ROOT)}")
        print(f"  {'wn':>4s} {'load':>5s} {'ff':>6s} {'tpdr':>6s} {'tpdf':>6s} {'tr':>6s} {'tf':>6s}")
        for r in rows:
            print(f"  {r['wn_um']:4.1f} {r['load']:>5s} {r['load_ff']:6.1f} {r['tpd_rise_ns']:6.3f} "
                  f"{r['tpd_fall_ns']:6.3f} {r['t_rise_ns']:6.3f} {r['t_fall_ns']:6.3f}")
        choose(rows, args.edge)


if __name__ == "__main__":
    main()
