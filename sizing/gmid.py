#!/usr/bin/env python3
# ==============================================================================
# gmid.py                  gm/ID tables of the sg13_lv devices
# ==============================================================================

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Corners and sweep
# ------------------------------------------------------------------------------

CORNERS = {
    "tt":      ("mos_tt", 27),
    "ss_cold": ("mos_ss", -10),
    "ss_hot":  ("mos_ss", 70),
    "ff_hot":  ("mos_ff", 70),
}

LENGTHS_UM = [0.13, 0.5, 0.7, 1.0, 2.0, 4.0, 8.0, 12.0]
W_OVER_L   = 10
FINGER_UM  = 2.5
VDS        = 0.3
VGS_STEP   = 0.005
VGS_MAX    = 1.2
BAND_HZ    = (20e3, 50e3)
SPOT_HZ    = 1e3

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
OPVARS  = ["ids", "gm", "gds", "vth", "vdss", "cgg", "sfl", "sid"]

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def instance(kind, index, length):
    """Probe name and netlist lines of one swept device."""
    width = W_OVER_L * length
    # The PSP binning drifts with finger width, so every table uses the
    # finger width of the OTA layout.
    fingers = max(1, round(width / FINGER_UM))
    junction = f"as={width * 0.34:.4g}p ad={width * 0.34:.4g}p " \
               f"ps={2 * (width + 0.34):.4g}u pd={2 * (width + 0.34):.4g}u"
    model = DEVICES[kind]
    name = f"xm{kind[0]}{index}"
    if kind == "nmos":
        line = f"{name} dn g 0 0 {model} w={width:.4g}u l={length:.4g}u ng={fingers} {junction}"
    else:
        line = f"{name} dp gp sp sp {model} w={width:.4g}u l={length:.4g}u ng={fingers} {junction}"
    probe = f"@n.{name}.n{model}"
    return probe, line


def write_deck(folder, corner):
    section, temp = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [
        f"* gmid sweep at {corner}",
        f".lib {models}/cornerMOSlv.lib {section}",
        f".temp {temp}",
        f".param vsup={VGS_MAX}",
        "",
        "* bias",
        "vg  g  0 0",
        f"vdn dn 0 {VDS}",
        "vsp sp 0 {vsup}",
        f"vdp dp 0 {{vsup - {VDS}}}",
        "egp gp 0 value={vsup - v(g)}",
        "",
        "* devices",
    ]
    probes = []
    for kind in DEVICES:
        for index, length in enumerate(LENGTHS_UM):
            probe, line = instance(kind, index, length)
            lines.append(line)
            probes.append((kind, length, probe))
    vectors = " ".join(f"{probe}[{var}]" for _, _, probe in probes for var in OPVARS)
    lines += [
        "",
        ".control",
        f"save {vectors}",
        f"dc vg 0 {VGS_MAX} {VGS_STEP}",
        f"wrdata sweep.txt {vectors}",
        ".endc",
        ".end",
    ]
    (folder / "gmid.sp").write_text("\n".join(lines) + "\n")
    return probes

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def tables(folder, probes):
    raw = np.loadtxt(folder / "sweep.txt")
    vgs = raw[:, 0]
    data = raw[:, 1::2]
    f_low, f_high = BAND_HZ
    columns = ("l_um,vgs,id_a,gm_id,id_w,gm_gds,vth,vdsat,cgg_w,"
               "vn_1k,vn_band")
    rows = {kind: [] for kind in DEVICES}
    for number, (kind, length, _) in enumerate(probes):
        block = data[:, number * len(OPVARS):(number + 1) * len(OPVARS)]
        ids, gm, gds, vth, vdss, cgg, sfl, sid = (np.abs(block[:, k]) for k in range(len(OPVARS)))
        width = W_OVER_L * length * 1e-6
        valid = (ids > 1e-12) & (gm > 0) & (gds > 0)
        # Flicker of sfl/f averaged over the band, plus white noise.
        band_flicker = sfl * np.log(f_high / f_low) / (f_high - f_low)
        with np.errstate(divide="ignore", invalid="ignore"):
            vn_1k = np.sqrt(sfl / SPOT_HZ + sid) / gm
            vn_band = np.sqrt(band_flicker + sid) / gm
        for k in np.flatnonzero(valid):
            rows[kind].append((length, vgs[k], ids[k], gm[k] / ids[k], ids[k] / width,
                               gm[k] / gds[k], vth[k], vdss[k], cgg[k] / width,
                               vn_1k[k], vn_band[k]))
    return columns, rows


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of sg13_lv_nmos and sg13_lv_pmos")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    args = parser.parse_args()

    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    folder = ROOT / "build" / "tables" / f"run_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice loads the PSP model from the kit's start-up file in the run folder.
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    probes = write_deck(folder, args.corner)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "gmid.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / "gmid.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "sweep.txt").exists():
        sys.exit(f"ngspice failed, see {folder / 'gmid.log'}")

    columns, rows = tables(folder, probes)
    for kind, table in rows.items():
        path = ROOT / "build" / "tables" / f"{kind}_{args.corner}.csv"
        np.savetxt(path, np.array(table), delimiter=",", header=columns, comments="", fmt="%.6g")
        print(f"wrote {path.relative_to(ROOT)} ({len(table)} rows)")


if __name__ == "__main__":
    main()
