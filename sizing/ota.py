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

TAIL      = 22e-6      # OTA1, linear part of the phase-2 settling
BRANCH    = 12e-6      # output cascode branch, the phase-2 slew current
IBIAS     = 2e-6       # reference sunk from the ibias pin
BIAS_UNIT = 0.5e-6     # each internal bias branch, small to save supply current
R_SINK    = 3.48e3     # fold sink degeneration, rppd, 80 mV
RPPD_SQUARE  = 260.0
RHIGH_SQUARE = 1360.0

# role: (kind, L um, gm/ID target, current per device)
ROLES = {
    "input pair":       ("pmos", 0.7, 29.4, TAIL / 2),
    "tail":             ("pmos", 8.0, 10, TAIL),
    "top source":       ("pmos", 8.0, 10, BRANCH),   # room for the cascode at 1.08 V, 70 C
    "pmos cascode":     ("pmos", 0.5, 20, BRANCH),
    "nmos cascode":     ("nmos", 0.5, 25, BRANCH),
    "fold sink":        ("nmos", 4.0, 18, BRANCH + TAIL / 2),
}

# vcn comes from a replica of the NMOS cascode on a level resistor, so the
# fold node sits at the resistor's drop. The replica lands 10 to 20 mV above
# it, which is the only margin the sink gets. vcp still comes from a long
# diode sized for a gate voltage.
MARGIN_N = 0.0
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


# ------------------------------------------------------------------------------
# OTA2
# ------------------------------------------------------------------------------
# Same topology, sized for its own job. In band, its input noise reaches x1 as
# (Cs2 + Cd2)/Cs2 of itself and the modulator input through |1 - 1/z|/b1 of
# that, so the pair is sized for current and capacitance, not for noise.

OTA2_TAIL   = 4.5e-6
OTA2_BRANCH = 2.5e-6
OTA2_IBIAS  = 0.5e-6
OTA2_UNIT   = 0.125e-6
OTA2_ROLES = {
    "input pair":       ("pmos", 0.7, 25, OTA2_TAIL / 2),
    "tail":             ("pmos", 4.0, 10, OTA2_TAIL),
    "top source":       ("pmos", 4.0, 10, OTA2_BRANCH),
    "pmos cascode":     ("pmos", 0.5, 20, OTA2_BRANCH),
    "nmos cascode":     ("nmos", 1.0, 25, OTA2_BRANCH),
    "fold sink":        ("nmos", 4.0, 18, OTA2_BRANCH + OTA2_TAIL / 2),
}
OTA2_FOLD = 0.19
C_S2, C_D2, C_I2 = 0.25e-12, 0.08e-12, 0.5e-12
B1 = 0.16
FS = 6.4e6
BAND = (20e3, 50e3)


def ota2(tables):
    roles = dict(ROLES)
    ROLES.update(OTA2_ROLES)
    devices = {role: size(tables, role) for role in OTA2_ROLES}
    ROLES.clear()
    ROLES.update(roles)
    top, cascode = devices["top source"], devices["pmos cascode"]
    devices["vcp diode"] = diode(tables["pmos"], "pmos",
                                 top["vdsat"] + MARGIN_P + cascode["vgs"], OTA2_UNIT)
    return devices


def ota2_report(devices, corner):
    report(f"OTA2 at {corner}", devices)
    gm_in = devices["input pair"]["gm"]
    parts = {
        "input pair": devices["input pair"]["vn"],
        "fold sink": devices["fold sink"]["gm"] * devices["fold sink"]["vn"] / gm_in,
        "top source": devices["top source"]["gm"] * devices["top source"]["vn"] / gm_in,
    }
    total = math.sqrt(2 * sum(value ** 2 for value in parts.values()))
    f_rms = math.sqrt((BAND[1] ** 3 - BAND[0] ** 3) / (3 * (BAND[1] - BAND[0])))
    weight = (C_S2 + C_D2) / C_S2 * 2 * math.sin(math.pi * f_rms / FS) / B1
    band = total * math.sqrt(BAND[1] - BAND[0])
    print(f"\n  band noise {total * 1e9:.0f} nV/rtHz, {band * 1e6:.1f} uVrms, "
          f"{weight:.2f} of it at the modulator input ({band * weight * 1e6:.1f} uVrms)")

    c_in = devices["input pair"]["cgg"]
    beta = C_I2 / (C_I2 + C_S2 + C_D2 + c_in)
    charge = C_S2 * 0.18 + C_D2 * 0.4
    slew = OTA2_TAIL / 2
    print(f"  input capacitance {c_in * 1e15:.0f} fF per side, phase-2 feedback factor {beta:.2f}")
    print(f"  phase-2 charge {charge * 1e15:.0f} fC a side, {charge / slew * 1e9:.0f} ns of slew at tt, "
          + ", ".join(f"{charge / (slew * k) * 1e9:.0f} ns" for k in SS_COLD_BIAS)
          + " at the ss_cold bias")

    cascode = devices["nmos cascode"]
    r_fold = OTA2_FOLD / OTA2_UNIT
    print(f"  vcn replica {cascode['w'] * OTA2_UNIT / cascode['id']:.2f} um on "
          f"{r_fold / 1e6:.2f} Mohm, rhigh 0.5 um wide and {r_fold / RHIGH_SQUARE * 0.5:.0f} um long")
    supply = OTA2_IBIAS + OTA2_TAIL + 2 * OTA2_BRANCH + 3 * OTA2_UNIT
    print(f"  supply {supply * 1e6:.2f} uA with the ibias reference")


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
    devices["vcp diode"] = diode(tables["pmos"], "pmos", vcp_drop, BIAS_UNIT)
    report(f"OTA1 at {args.corner}", devices)
    cascode = devices["nmos cascode"]
    r_fold = fold / BIAS_UNIT
    print(f"\n  vcn replica {cascode['w'] * BIAS_UNIT / cascode['id']:.2f} um on "
          f"{r_fold / 1e3:.0f} kohm, rppd 0.5 um wide and "
          f"{r_fold / RPPD_SQUARE * 0.5:.0f} um long")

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

    ota2_report(ota2(tables), args.corner)


if __name__ == "__main__":
    main()
