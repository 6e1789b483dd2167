#!/usr/bin/env python3
# ==============================================================================
# ota.py                   OTA1 and OTA2 sizes from the gm/ID tables
# ==============================================================================

import argparse
import math
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLE_W_OVER_L = 10
FINGER_UM = 2.5
KT4 = 4 * 1.380649e-23 * 300.15

# ------------------------------------------------------------------------------
# Design choices
# ------------------------------------------------------------------------------

TAIL      = 18e-6      # OTA1, set by the phase-2 slew charge
BRANCH    = 10e-6      # output cascode branch
IBIAS     = 2e-6       # reference sunk from the ibias pin
BIAS_UNIT = 0.5e-6     # each internal bias branch, small to save supply current
R_SINK    = 4.2e3      # fold sink degeneration, rppd
OTA2_SCALE = 0.25

# role: (kind, L um, gm/ID target, current per device)
ROLES = {
    "input pair":       ("pmos", 0.7, 29.4, TAIL / 2),
    "tail":             ("pmos", 8.0, 8, TAIL),
    "top source":       ("pmos", 8.0, 8, BRANCH),
    "pmos cascode":     ("pmos", 0.5, 16, BRANCH),
    "nmos cascode":     ("nmos", 0.5, 22, BRANCH),
    "fold sink":        ("nmos", 4.0, 18, BRANCH + TAIL / 2),
}

# Cascode gate diodes are sized for a gate voltage, not a gm/ID. The NMOS
# margin also covers the cascode's body effect and its Vgs, which rises faster
# than the diode's towards ss_cold, and keeps OTA2's fold sinks in saturation.
MARGIN_N = 0.12
MARGIN_P = 0.04
DIODE_L = {"nmos": 12.0, "pmos": 8.0}

# Summing-node capacitance of OTA1 in phase 2, without the input pair
C_FEEDBACK = 3.125e-12
C_SUMMING  = 0.5e-12 + 0.5e-12 + 0.168e-12 + 6.25e-15
C_SAMPLE   = 0.5e-12
Q_SLEW     = 0.325e-12
SS_COLD_BIAS = (0.65, 0.75, 0.8)

# ------------------------------------------------------------------------------
# Table lookup
# ------------------------------------------------------------------------------

def load(kind, corner):
    return np.genfromtxt(ROOT / "build" / "tables" / f"{kind}_{corner}.csv",
                         delimiter=",", names=True)


def lookup(table, length, gm_id):
    """Row at the given gm/ID on the strong-inversion side of the peak."""
    rows = table[np.isclose(table["l_um"], length)]
    rows = rows[np.argmax(rows["gm_id"]):]
    order = np.argsort(rows["gm_id"])
    return {name: float(np.interp(gm_id, rows["gm_id"][order], rows[name][order]))
            for name in rows.dtype.names}


def at_density(table, length, id_w):
    """Row at a given current density, for OTA2 on OTA1's widths."""
    rows = table[np.isclose(table["l_um"], length)]
    order = np.argsort(rows["id_w"])
    return {name: float(np.interp(id_w, rows["id_w"][order], rows[name][order]))
            for name in rows.dtype.names}


def diode(table, kind, vgs, current):
    """Width of a long diode that gives vgs at the bias-branch current."""
    rows = table[np.isclose(table["l_um"], DIODE_L[kind])]
    id_w = float(np.interp(vgs, rows["vgs"], rows["id_w"]))
    return {"role": f"{'vcn' if kind == 'nmos' else 'vcp'} diode", "kind": kind,
            "l": DIODE_L[kind], "w": current / id_w * 1e6, "id": current, "gm_id": 0,
            "gm": 0, "vgs": vgs, "vdsat": 0, "gm_gds": 0, "vn": 0, "cgg": 0}


def size(tables, role):
    kind, length, gm_id, current = ROLES[role]
    row = lookup(tables[kind], length, gm_id)
    width = current / row["id_w"] * 1e6
    table_width = TABLE_W_OVER_L * length
    return {
        "role": role, "kind": kind, "l": length, "w": width, "id": current,
        "gm_id": gm_id, "gm": gm_id * current, "vgs": row["vgs"],
        "vdsat": row["vdsat"], "gm_gds": row["gm_gds"],
        "vn": row["vn_band"] * math.sqrt(table_width / width),
        "cgg": row["cgg_w"] * width * 1e-6,
    }

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def noise(devices):
    """Input-referred differential noise over the band, V/rtHz."""
    gm_in = devices["input pair"]["gm"]
    sink = devices["fold sink"]
    top = devices["top source"]
    loop = sink["gm"] * R_SINK
    sink_current = ((sink["gm"] * sink["vn"]) ** 2 + loop ** 2 * KT4 / R_SINK) / (1 + loop) ** 2
    parts = {
        "input pair": devices["input pair"]["vn"] ** 2,
        "fold sink": sink_current / gm_in ** 2,
        "top source": (top["gm"] * top["vn"]) ** 2 / gm_in ** 2,
    }
    return {name: math.sqrt(2 * value) for name, value in parts.items()}


def report(label, devices):
    print(f"\n{label}")
    print(f"  {'device':14s} {'type':5s} {'W um':>8s} {'L um':>5s} {'ID uA':>6s} "
          f"{'gm/ID':>6s} {'gm uS':>6s} {'Vgs':>6s} {'Vdsat':>6s} {'gm/gds':>7s} "
          f"{'vn nV':>6s} {'Cgg fF':>7s} {'ng':>3s}")
    for d in devices.values():
        print(f"  {d['role']:14s} {d['kind']:5s} {d['w']:8.2f} {d['l']:5.2f} "
              f"{d['id'] * 1e6:6.2f} {d['gm_id']:6.1f} {d['gm'] * 1e6:6.1f} "
              f"{d['vgs']:6.3f} {d['vdsat']:6.3f} {d['gm_gds']:7.0f} "
              f"{d['vn'] * 1e9:6.1f} {d['cgg'] * 1e15:7.1f} {max(1, round(d['w'] / FINGER_UM)):3d}")


def ota2(tables, devices):
    """OTA1's devices at a quarter of the current."""
    scaled = {}
    for role, d in devices.items():
        current = d["id"] * OTA2_SCALE
        row = at_density(tables[d["kind"]], d["l"], current / (d["w"] * 1e-6))
        scaled[role] = dict(d, id=current, gm_id=row["gm_id"], gm=row["gm_id"] * current,
                            vgs=row["vgs"], vdsat=row["vdsat"], gm_gds=row["gm_gds"],
                            vn=row["vn_band"] * math.sqrt(TABLE_W_OVER_L * d["l"] / d["w"]))
    return scaled


def main():
    parser = argparse.ArgumentParser(description="OTA sizes from the gm/ID tables")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    tables = {kind: load(kind, args.corner) for kind in ("nmos", "pmos")}
    devices = {role: size(tables, role) for role in ROLES}

    # Cascode gates
    sink, top = devices["fold sink"], devices["top source"]
    fold = sink["id"] * R_SINK + sink["vdsat"] + MARGIN_N
    vcn = fold + devices["nmos cascode"]["vgs"]
    vcp_drop = top["vdsat"] + MARGIN_P + devices["pmos cascode"]["vgs"]
    devices["vcn diode"] = diode(tables["nmos"], "nmos", vcn, BIAS_UNIT)
    devices["vcp diode"] = diode(tables["pmos"], "pmos", vcp_drop, BIAS_UNIT)
    report(f"OTA1 at {args.corner}", devices)

    # Mirrors and replica
    unit = top["w"] * BIAS_UNIT / top["id"]
    replica = sink["w"] * BIAS_UNIT / sink["id"]
    r_replica = R_SINK * sink["id"] / (2 * BIAS_UNIT)
    print(f"\n  pmos mirror unit {unit:.2f} um for {BIAS_UNIT * 1e6:.1f} uA: diode x"
          f"{IBIAS / BIAS_UNIT:.0f}, tail x{TAIL / BIAS_UNIT:.0f}, top x{BRANCH / BIAS_UNIT:.0f}")
    print(f"  sink replica {replica:.2f} um (two devices), shared resistor {r_replica / 1e3:.1f} kohm")
    supply = TAIL + 2 * BRANCH + 3 * BIAS_UNIT
    print(f"  supply {supply * 1e6:.1f} uA, {(supply + IBIAS) * 1e6:.1f} uA with the ibias reference")
    print(f"  fold node {fold:.2f} V, vcn {vcn:.2f} V, vcp VDD - {vcp_drop:.2f} V")

    parts = noise(devices)
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    print("\n  band noise, input-referred, differential")
    for name, value in parts.items():
        print(f"    {name:12s} {value * 1e9:6.1f} nV/rtHz")
    print(f"    {'total':12s} {total * 1e9:6.1f} nV/rtHz (target 23)")

    c_in = devices["input pair"]["cgg"]
    weight = (C_FEEDBACK + C_SUMMING + c_in) / C_SAMPLE
    beta = C_FEEDBACK / (C_FEEDBACK + C_SUMMING + c_in)
    print(f"\n  input capacitance {c_in * 1e15:.0f} fF per side, noise weight "
          f"{weight:.1f}, phase-2 feedback factor {beta:.2f}")

    slew = TAIL / 2
    print(f"  slew current {slew * 1e6:.1f} uA per side, {Q_SLEW / slew * 1e9:.0f} ns for "
          f"{Q_SLEW * 1e12:.2f} pC at tt, "
          + ", ".join(f"{Q_SLEW / (slew * k) * 1e9:.0f} ns" for k in SS_COLD_BIAS)
          + " at the ss_cold bias")
    out_low = fold + devices["nmos cascode"]["vdsat"]
    out_high = top["vdsat"] + devices["pmos cascode"]["vdsat"]
    print(f"  output from {out_low:.2f} V to VDD - {out_high:.2f} V in saturation")
    print(f"  input pair source {0.30 + devices['input pair']['vgs']:.2f} V, "
          f"tail Vdsat {devices['tail']['vdsat']:.2f} V")

    second = ota2(tables, {role: devices[role] for role in ROLES})
    report(f"OTA2 at {args.corner}, same widths at a quarter of the current", second)
    print(f"\n  slew current {TAIL / 2 * OTA2_SCALE * 1e6:.2f} uA per side")


if __name__ == "__main__":
    main()
