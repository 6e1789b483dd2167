#!/usr/bin/env python3
# ==============================================================================
# integ1_core.py            First integrator core, drawn with gdstk
# ==============================================================================
"""Writes build/layout/integ1_core.gds.

    python3 layout/integ1_core.py [--out build/layout/integ1_core.gds] [--png doc/layout.png]

With --png it also writes a picture of the layout in the kit's colours.

The kit's PCells (MIM units, MOSFETs) are generated one at a time by KLayout
and placed as cells; every wire is drawn here. Units are in micrometres.
"""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25), M5: (67, 25), TM1: (126, 25)}

VIA = 0.19          # Via1 to Via4, one size only
PAD = 0.31          # Metal1 around a lone Via1, for the 0.09 um2 area rule
STACK = 0.39        # Metal4 between stacked Via3 and Via4, for 0.144 um2
WIRE = 0.2          # Metal2 to Metal4 risers, tracks and trunks
TRACK = 0.6         # track pitch in channels
TRUNK = 0.6         # trunk pitch

# ------------------------------------------------------------------------------
# Capacitor units, per side
# ------------------------------------------------------------------------------
# MIM is 1.5 fF/um2 plus 0.08 fF per um of w + l. Every capacitor of a kind is
# built from one unit, so edge capacitance scales with the count.
MAIN_UNIT = 6.40     # 62.46 fF: Cs1 and Cd1 8 units, Ci1 50 units
TRIM_UNIT = 1.225    # 2.45 fF and 0.21 fF of its own fringe: trim bits of 1 to 32 units
CR_UNIT = 1.99       # 6.26 fF: Cr, its own pair
CC_UNIT = 72.6       # 7.92 pF: Cc, 9 units (one MIM may cover at most 5625 um2)
CC_GAP = 2.0

# ------------------------------------------------------------------------------
# Common-centroid maps
# ------------------------------------------------------------------------------
# Main array, 12 x 11 units inside a ring of dummies. Every group is symmetric
# about both centre lines, so a linear gradient moves all six alike. p and n
# alternate in pairs of Ci1 rows and in pairs of Cs1 and Cd1 units, which
# keeps the two sides' top plates apart: every top plate on a summing node
# that faces the other side's adds to both summing nodes.
# S/s Cs1, D/d Cd1, I/i Ci1 (upper case p side), . dummy.
MAIN_MAP = """
    .............
    .iiiiiiiiiii.
    .iiiiiiiiiii.
    .IIIIIIIIIII.
    .IIIIIIIIIII.
    .IDDddIddDDI.
    .iSSssissSSi.
    .iSSssissSSi.
    .IDDddIddDDI.
    .IIIIIIIIIII.
    .IIIIIIIIIII.
    .iiiiiiiiiii.
    .iiiiiiiiiii.
    .............
"""

# Trim array of one side, 8 x 8 units inside a ring; the n side is its mirror
# image. Bits 2 to 5 are symmetric about both centre lines, bit 1 sits on a
# diagonal pair and bit 0 on one cell beside the centre, opposite an inner
# dummy.
TRIM_MAP = """
    ..........
    .55555555.
    .55555555.
    .44444444.
    .33210233.
    .332.1233.
    .44444444.
    .55555555.
    .55555555.
    ..........
"""

MAIN_GROUPS = {"S": ("cst_p", "csb_p"), "s": ("cst_n", "csb_n"), "D": ("dtop_p", "dbot_p"),
               "d": ("dtop_n", "dbot_n"), "I": ("vg_p", "x1_p"), "i": ("vg_n", "x1_n"), ".": (None, None)}
TRIM_GROUPS = {".": (None, None)} | {str(b): ("dtop", f"tbot{b}") for b in range(6)}

# Track order under a unit row, for the nets that the row holds. Top plates
# run at the unit's middle, beside the islands. Bottom plates run 1.5 um
# apart and at least 1.4 um from them, and x1 takes the last place, because
# every femtofarad on Cs1's bottom plate is switched against the coupling
# capacitor and shortens the high-pass time constant.
TOP_ORDER = ["vg_p", "vg_n", "cst_p", "cst_n", "dtop_p", "dtop_n"]
BOTTOM_ORDER = ["x1_p", "x1_n", "csb_p", "csb_n", "dbot_p", "dbot_n"]
BOTTOM_SLOTS = [-0.3, 1.2, 5.6]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------
PCELL_SCRIPT = """
import pya
layout = pya.Layout()
layout.technology_name = "sg13g2"
cell = layout.create_cell({name!r}, "SG13_dev", {params!r})
cell.name = {key!r}
top = layout.create_cell("top")
top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
layout.write({path!r})
"""


class Kit:
    """PCells of SG13_dev, each generated by its own KLayout run."""

    def __init__(self, folder):
        self.folder, self.cells = Path(folder), {}
        self.folder.mkdir(parents=True, exist_ok=True)

    def cell(self, name, **params):
        key = name + "_" + "_".join(f"{k}{v}".replace(".", "p").replace("u", "") for k, v in sorted(params.items()))
        if key in self.cells:
            return self.cells[key]
        path = self.folder / f"{key}.gds"
        if path.is_file():
            path.unlink()
        script = self.folder / f"{key}.py"
        script.write_text(PCELL_SCRIPT.format(name=name, params=params, key=key, path=str(path)))
        if not (KIT / "tech" / "sg13g2.lyt").is_file():
            raise FileNotFoundError(f"no IHP SG13G2 KLayout technology under {KIT}")
        environment = dict(os.environ, KLAYOUT_PATH=str(KIT))
        run = subprocess.run(["klayout", "-zz", "-r", str(script)], env=environment, capture_output=True, text=True)
        if run.returncode or not path.is_file():
            raise RuntimeError(f"PCell {key}: klayout exited {run.returncode}\n{run.stderr[-2000:]}")
        source = gdstk.read_gds(str(path))
        found = [c for c in source.cells if c.name == key]
        if len(found) != 1:
            raise RuntimeError(f"PCell {key}: {path} holds no cell of that name")
        cell = found[0].flatten()
        self.cells[key] = cell
        return cell


def extent(cell, layer):
    """Bounding box of a layer's shapes in a cell, as (x0, y0, x1, y1)."""
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    if not boxes:
        raise ValueError(f"{cell.name} has nothing on {layer}")
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def shapes(cell, layer):
    return sorted((p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer),
                  key=lambda b: (b[0][0], b[0][1]))


# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------
# Each entry: name, width, outer net, gate net, inner net, with the p-side
# and n-side nets. The outer terminal is the one farther from the centre
# line; the n half is the mirror image of the p half. Lengths are 0.13 um
# except where given.
ROWS = [
    ("summing", "nmos", "vss", [
        ("mrg",  1.0,  ("vg_p", "rst", "vcmi"),      ("vg_n", "rst", "vcmi")),
        ("mcrg", 0.15, ("vg_p", "p2c", "crt_p"),     ("vg_n", "p2c", "crt_n")),
        ("ms1g", 0.5,  ("vg_p", "p2c", "cst_p"),     ("vg_n", "p2c", "cst_n")),
        ("mdtg", 0.5,  ("vg_p", "p2", "dtop_p"),     ("vg_n", "p2", "dtop_n")),
        ("ms1r", 1.0,  ("vcmi", "p1c", "cst_p"),     ("vcmi", "p1c", "cst_n")),
        ("mcrr", 0.3,  ("vcmi", "p1c", "crt_p"),     ("vcmi", "p1c", "crt_n")),
        ("mdtr", 1.0,  ("vcmi", "p1", "dtop_p"),     ("vcmi", "p1", "dtop_n")),
    ], [("mrx", 1.0, ("x1_p", "rst", "x1_n"))]),
    ("plates", "nmos", "vss", [
        ("mcal", 1.0,  ("xin_p", "cal", "vcmi"),     ("xin_n", "cal", "vcmi")),
        ("ms1i", 2.5,  ("xin_p", "p1d", "csb_p"),    ("xin_n", "p1d", "csb_n")),
        ("ms1c", 1.0,  ("vcmi", "p2d", "csb_p"),     ("vcmi", "p2d", "csb_n")),
        ("mdm",  3.75, ("vcmd", "p1d", "dbot_p"),    ("vcmd", "p1d", "dbot_n")),
        ("mdn",  0.63, ("vrefn", "dn0", "dbot_p"),   ("vrefn", "dn1", "dbot_n")),
        ("mcrs", 0.3,  ("x2_n", "p1d", "crb_p"),     ("x2_p", "p1d", "crb_n")),
        ("mt1r", 0.63, ("vcmd", "p1d", "rail1_p"),   ("vcmd", "p1d", "rail1_n")),
        ("mt1l", 0.63, ("vtn", "p2d", "rail1_p"),    ("vtp", "p2d", "rail1_n")),
        ("mt0r", 0.63, ("vcmd", "p1d", "rail0_p"),   ("vcmd", "p1d", "rail0_n")),
        ("mt0l", 0.63, ("vtp", "p2d", "rail0_p"),    ("vtn", "p2d", "rail0_n")),
    ], [("mcrq", 0.3, ("crb_p", "p2d", "crb_n"))]),
    ("trim", "nmos", "vss", [
        entry for bit, width in reversed(list(enumerate((0.15, 0.19, 0.38, 0.75, 1.5, 3.0)))) for entry in (
            (f"mb{bit}1", width, ("rail1_p", f"trim{bit}", f"tbot{bit}_p"), ("rail1_n", f"trim{bit}", f"tbot{bit}_n")),
            (f"mb{bit}0", width, ("rail0_p", f"bitb{bit}", f"tbot{bit}_p"), ("rail0_n", f"bitb{bit}", f"tbot{bit}_n")))
    ], [(f"mi{bit}", 0.3, (f"bitb{bit}", f"trim{bit}", "vss")) for bit in range(6)]),
    ("supply", "pmos", "vdd", [
        ("ms1ip", 2.5,  ("xin_p", "p1db", "csb_p"),  ("xin_n", "p1db", "csb_n")),
        ("mdmp",  1.25, ("vcmd", "p1db", "dbot_p"),  ("vcmd", "p1db", "dbot_n")),
        ("mdp",   1.25, ("vrefp", "dpb1", "dbot_p"), ("vrefp", "dpb0", "dbot_n")),
        ("mcrsp", 0.3,  ("x2_n", "p1db", "crb_p"),   ("x2_p", "p1db", "crb_n")),
    ], [("mcrqp", 0.3, ("crb_p", "p2db", "crb_n"))] + [(f"mip{bit}", 0.3, (f"bitb{bit}", f"trim{bit}", "vdd")) for bit in range(6)]),
    ("rails", "pmos", "vcmd", [
        ("mt1rp", 2.5, ("vcmd", "p1db", "rail1_p"),  ("vcmd", "p1db", "rail1_n")),
        ("mt1lp", 2.5, ("vtn", "p2db", "rail1_p"),   ("vtp", "p2db", "rail1_n")),
        ("mt0rp", 2.5, ("vcmd", "p1db", "rail0_p"),  ("vcmd", "p1db", "rail0_n")),
        ("mt0lp", 2.5, ("vtp", "p2db", "rail0_p"),   ("vtn", "p2db", "rail0_n")),
    ], []),
    ("pseudo", "pmos", "prm", [
        ("mpr1", (0.3, 5.0), ("xin_p", "xin_p", "prm_p"), ("xin_n", "xin_n", "prm_n")),
        ("mpr2", (0.3, 5.0), ("vcmi", "vcmi", "prm_p"),   ("vcmi", "vcmi", "prm_n")),
    ], []),
]

# Ports of the cell, in the schematic's order
PORTS = ("lna_p lna_n xin_p xin_n vg_p vg_n x1_p x1_n x2_p x2_n vcmi vcmd vrefp vrefn vtp vtn "
         "p1 p1d p1db p2 p2d p2db p1c p2c dn1 dn0 dpb1 dpb0 trim0 trim1 trim2 trim3 trim4 trim5 "
         "cal rst vdd vss").split()

# Inner nets that benches probe or set, labelled as ports are
PROBED = "cst_p cst_n csb_p csb_n dtop_p dtop_n dbot_p dbot_n crt_p crt_n".split()

# Nets of the first row that run in a channel below it
SUMMING = {"vg_p", "vg_n", "cst_p", "cst_n", "dtop_p", "dtop_n", "crt_p", "crt_n"}

# Zone trunks beside the rows, from the inside out, so that the summing nodes
# have the shortest tracks
ZONE_ORDER = ["vg", "cst", "dtop", "csb", "x1", "dbot"]

# Order of a channel's tracks, from the row outward; the other nets follow in
# alphabetical order.
PRIORITY = ["vg_p", "vg_n", "vss", "x1_p", "x1_n", "cst_p", "cst_n", "dtop_p", "dtop_n", "crt_p", "crt_n"]


def twin_nets():
    """{p-side net: n-side net} from the mirrored device pairs."""
    twins = {}
    for _, _, _, pairs, _ in ROWS:
        for _, _, p_nets, n_nets in pairs:
            for p_net, n_net in zip(p_nets, n_nets):
                if p_net != n_net:
                    twins[p_net], twins[n_net] = n_net, p_net
    return twins


# ------------------------------------------------------------------------------
# Cells drawn here around the PCells
# ------------------------------------------------------------------------------
class Slot:
    def __init__(self, cell, terminals, pitch, height):
        self.cell, self.terminals, self.pitch, self.height = cell, terminals, pitch, height


def mos_slot(cells, kit, kind, width, length):
    """A MOSFET turned so that its gate runs along x, with its three terminals
    brought to Via1 points: outer (x = -1.0), inner (x = -0.5) and gate."""
    name = f"slot_{kind}_w{width}_l{length}".replace(".", "p")
    if name in cells:
        return cells[name]
    device = kit.cell(kind, w=f"{width}u", l=f"{length}u")
    across = extent(device, ACTIV)[3]
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device, (across, 0), rotation=1.5707963267948966))

    def turned(b):
        (x0, y0), (x1, y1) = b
        return (round(across - y1, 3), round(x0, 3), round(across - y0, 3), round(x1, 3))

    strips = sorted({turned(b) for b in shapes(device, M1)}, key=lambda b: b[1])
    inner, outer = strips[0], strips[-1]
    x0, y0, x1, y1 = extent(device, GATPOLY)
    gate = turned(((x0, y0), (x1, y1)))
    y_gate = (gate[1] + gate[3]) / 2
    x_gate = across + 0.38

    # gate contact beyond the active area
    box(cell, GATPOLY, gate[2] - 0.01, gate[1], across + 0.53, gate[3])
    box(cell, GATPOLY, across + 0.23, y_gate - 0.15, across + 0.53, y_gate + 0.15)
    square(cell, CONT, x_gate, y_gate, 0.16)
    square(cell, M1, x_gate, y_gate, PAD)
    square(cell, V1, x_gate, y_gate, VIA)

    # source and drain strips carried out to their risers
    terminals = {"gate": (x_gate, y_gate)}
    for key, strip, x in (("inner", inner, -0.5), ("outer", outer, -1.0)):
        y = (strip[1] + strip[3]) / 2
        box(cell, M1, x - PAD / 2, strip[1], strip[0] + 0.01, strip[3])
        square(cell, M1, x, y, PAD)
        square(cell, V1, x, y, VIA)
        terminals[key] = (x, y)
    cells[name] = Slot(cell, terminals, snap(across + 1.9), max(outer[3], gate[3]))
    return cells[name]


# ------------------------------------------------------------------------------
# Capacitor units
# ------------------------------------------------------------------------------
class Unit:
    """One MIM unit whose top plate comes out on TopMetal1 to a short Metal5
    island 1 um beside the bottom plate, where the plate-to-plate fringe is
    small. Positions are relative to the MIM's lower left corner."""

    def __init__(self, kit, name, size, island_half=0.31, row_gap=1.64):
        mim = kit.cell("cmim", w=f"{size}u", l=f"{size}u")
        self.cell = gdstk.Cell(name)
        self.cell.add(gdstk.Reference(mim))
        self.plate = extent(mim, M5)
        self.size, self.middle = size, snap(size / 2)
        island0 = self.plate[2] + 1.0
        self.island_x = snap(island0 + 0.31)
        box(self.cell, M5, island0, self.middle - island_half, island0 + 0.62, self.middle + island_half)
        square(self.cell, TV1, self.island_x, self.middle, 0.42)
        top_metal = extent(mim, TM1)
        box(self.cell, TM1, top_metal[0], self.middle - 0.82, self.island_x + 0.63, self.middle + 0.82)
        self.right = self.island_x + 0.63
        # The next unit's TopMetal1 keeps 1.64 um from this one's patch.
        self.pitch_x = snap(self.right + 1.64 - top_metal[0])
        self.pitch_y = snap(max(top_metal[3] - top_metal[1], 1.64) + row_gap)
        self.plate_x = snap(self.plate[0] + 0.3)


def stack(top, x, y, upper=M5):
    """Via3, and Via4 when the upper metal is Metal5, from a Metal3 track."""
    square(top, V3, x, y, VIA)
    square(top, M4, x, y, STACK)
    if upper == M5:
        square(top, V4, x, y, VIA)


class Trunk:
    """A vertical Metal4 wire of one net, tied by Via3 to tracks on its way."""

    def __init__(self, net, x):
        self.net, self.x, self.ys = net, snap(x), []


def bridge_dummies(top, unit, rows, origin, reflect=False):
    """Ties every dummy's plates to each other and to its neighbours on Metal5,
    so the ring is one net; returns the centre of the top row's middle dummy."""
    x_first, y_top = origin
    sign = -1 if reflect else 1
    plate0, _, plate1, _ = unit.plate

    def place(r, c):
        return x_first + sign * c * unit.pitch_x, y_top - r * unit.pitch_y

    def span(x0, x1, x):
        a, b = x + sign * x0, x + sign * x1
        return min(a, b), max(a, b)

    for r, line in enumerate(rows):
        for c, key in enumerate(line):
            if key != ".":
                continue
            x, y = place(r, c)
            x0, x1 = span(plate1 - 0.01, unit.island_x - 0.3, x)
            box(top, M5, x0, y + unit.middle - 0.3, x1, y + unit.middle + 0.3)
            if c + 1 < len(line) and line[c + 1] == ".":
                x0, x1 = span(unit.island_x, unit.pitch_x + plate0 + 0.01, x)
                box(top, M5, x0, y + unit.middle - 0.3, x1, y + unit.middle + 0.3)
            if r + 1 < len(rows) and rows[r + 1][c] == ".":
                x0, x1 = span(plate0, plate1, x)
                box(top, M5, x0, y - unit.pitch_y + unit.plate[3] - 0.01, x1, y + unit.plate[1] + 0.01)
    return place(0, len(rows[0]) // 2)


def draw_main_array(top, unit, rows, x_centre, y_bottom, left, right, trunk_pitch):
    """Cs1, Cd1 and Ci1 from one unit; returns the edge trunks, the vss tie
    point and the array's top."""
    count = len(rows[0])
    x_first = snap(x_centre - (count - 1) * unit.pitch_x / 2 - (unit.right + unit.plate[0]) / 2)
    x_last = x_first + (count - 1) * unit.pitch_x
    y_top = y_bottom + (len(rows) - 1) * unit.pitch_y
    trunks = {net: Trunk(net, x_first + unit.plate[0] - 1.5 - k * trunk_pitch) for k, net in enumerate(left)}
    trunks |= {net: Trunk(net, x_last + unit.right + 1.5 + k * trunk_pitch) for k, net in enumerate(right)}

    for r, line in enumerate(rows):
        y_mim = y_top - r * unit.pitch_y
        for c, key in enumerate(line):
            top.add(gdstk.Reference(unit.cell, (snap(x_first + c * unit.pitch_x), snap(y_mim))))
        groups = {MAIN_GROUPS[key] for key in line if key != "."}
        tops = [net for net in TOP_ORDER if net in {g[0] for g in groups}]
        bottoms = [net for net in BOTTOM_ORDER if net in {g[1] for g in groups}]
        # p-side tracks from the bottom of the island, n-side ones from its
        # top, so that the widest gap falls between the two sides
        p_tops, n_tops = [net for net in tops if net.endswith("_p")], [net for net in tops if net.endswith("_n")]
        slot = {net: unit.middle - 0.9 + 0.6 * k for k, net in enumerate(p_tops)}
        slot |= {net: unit.middle + 0.9 - 0.6 * (len(n_tops) - 1 - k) for k, net in enumerate(n_tops)}
        slot |= {net: BOTTOM_SLOTS[k] for k, net in enumerate(sorted(bottoms, key=lambda n: n.startswith("x1")))}
        reach = {}
        for c, key in enumerate(line):
            if key == ".":
                continue
            x_mim = x_first + c * unit.pitch_x
            for net, dx in zip(MAIN_GROUPS[key], (unit.island_x, unit.plate_x)):
                stack(top, x_mim + dx, y_mim + slot[net])
                reach.setdefault(net, []).append(x_mim + dx)
        for net, xs in reach.items():
            y = y_mim + slot[net]
            trunk = trunks[net]
            box(top, M3, min(xs + [trunk.x]) - 0.15, y - WIRE / 2, max(xs + [trunk.x]) + 0.15, y + WIRE / 2)
            square(top, V3, trunk.x, y, VIA)
            trunk.ys.append(y)
    tie = bridge_dummies(top, unit, rows, (x_first, y_top))
    return trunks, tie, y_top + unit.plate[3], (x_first + unit.plate[0], x_last + unit.right)


def draw_trim_array(top, unit, rows, x_inner, y_bottom, side, trunk_pitch):
    """One side's trim array, placed outward from x_inner and mirrored for the
    n side. Bottom plates run on Metal3 tracks to trunks on the inner edge;
    top plates join on Metal4 lines up each column and a Metal3 header under
    the bottom ring. Returns the trunks, the header's end and a ring point."""
    sign = -1 if side == "p" else 1
    count = len(rows[0])
    if side == "p":
        x_first = x_inner - unit.right - (count - 1) * unit.pitch_x
    else:
        x_first = x_inner - unit.plate[0]
    y_top = y_bottom + (len(rows) - 1) * unit.pitch_y
    inner_edge = x_first + (count - 1) * unit.pitch_x + unit.right if side == "p" else x_first + unit.plate[0]
    nets = [f"tbot{bit}_{side}" for bit in range(6)]
    trunks = {net: Trunk(net, inner_edge - sign * (1.5 + k * trunk_pitch)) for k, net in enumerate(nets)}

    def x_of(c):
        return x_first + c * unit.pitch_x

    header_y = y_bottom + 0.2
    columns = {}
    for r, line in enumerate(rows):
        y_mim = y_top - r * unit.pitch_y
        for c, key in enumerate(line):
            top.add(gdstk.Reference(unit.cell, (snap(x_of(c)), snap(y_mim))))
        bits = sorted({int(key) for key in line if key != "."})
        slot = {bit: unit.plate[1] + 0.3 + 0.45 * k for k, bit in enumerate(bits)}
        reach = {}
        for c, key in enumerate(line):
            if key == "." and 0 < r < len(rows) - 1 and 0 < c < count - 1:
                # an inner dummy reaches the ring's outer column on its own track
                y = y_mim + unit.plate[1] + 0.3 + 0.45 * len(bits)
                outer = 0 if side == "p" else count - 1
                ends = [x_of(c) + unit.plate_x, x_of(outer) + unit.plate_x]
                for x in ends:
                    stack(top, x, y)
                box(top, M3, min(ends) - 0.15, y - WIRE / 2, max(ends) + 0.15, y + WIRE / 2)
            if key == ".":
                continue
            bit = int(key)
            stack(top, x_of(c) + unit.plate_x, y_mim + slot[bit])
            reach.setdefault(bit, []).append(x_of(c) + unit.plate_x)
            square(top, V4, x_of(c) + unit.island_x, y_mim + unit.middle, VIA)
            columns.setdefault(c, []).append(y_mim + unit.middle)
        for bit, xs in reach.items():
            y = y_mim + slot[bit]
            trunk = trunks[f"tbot{bit}_{side}"]
            box(top, M3, min(xs + [trunk.x]) - 0.15, y - WIRE / 2, max(xs + [trunk.x]) + 0.15, y + WIRE / 2)
            square(top, V3, trunk.x, y, VIA)
            trunk.ys.append(y)

    # top plates
    for c, ys in columns.items():
        x = x_of(c) + unit.island_x
        box(top, M4, x - WIRE / 2, header_y - 0.145, x + WIRE / 2, max(ys) + 0.145)
        square(top, V3, x, header_y, VIA)
    xs = [x_of(c) + unit.island_x for c in columns]
    dtop = Trunk(f"dtop_{side}", inner_edge - sign * (1.5 + len(nets) * trunk_pitch))
    box(top, M3, min(xs + [dtop.x]) - 0.15, header_y - WIRE / 2, max(xs + [dtop.x]) + 0.15, header_y + WIRE / 2)
    square(top, V3, dtop.x, header_y, VIA)
    dtop.ys.append(header_y)
    trunks[dtop.net] = dtop

    # the ring reaches vss from its top row
    bridge_dummies(top, unit, rows, (x_first, y_top))
    vss = Trunk("vss", inner_edge - sign * (1.5 + (len(nets) + 1) * trunk_pitch))
    x_ring = x_of(count - 1 if side == "p" else 0) + unit.plate_x
    stack(top, x_ring, y_top + unit.middle)
    box(top, M3, min(x_ring, vss.x) - 0.15, y_top + unit.middle - WIRE / 2, max(x_ring, vss.x) + 0.15,
        y_top + unit.middle + WIRE / 2)
    square(top, V3, vss.x, y_top + unit.middle, VIA)
    vss.ys.append(y_top + unit.middle)
    trunks["vss"] = vss
    return trunks, y_top + unit.plate[3]


def parse_map(text):
    rows = [line.strip() for line in text.strip().splitlines()]
    if len({len(row) for row in rows}) != 1:
        raise ValueError("map rows differ in length")
    return rows


def check_centroids(rows, groups):
    """Every group of more than one unit has its centroid on the array's centre."""
    centre = ((len(rows) - 1) / 2, (len(rows[0]) - 1) / 2)
    found = {}
    for r, line in enumerate(rows):
        for c, key in enumerate(line):
            found.setdefault(key, []).append((r, c))
    for key, cells in found.items():
        if key not in groups:
            raise ValueError(f"map key {key!r} names no group")
        middle = (sum(r for r, _ in cells) / len(cells), sum(c for _, c in cells) / len(cells))
        if key != "." and len(cells) > 1 and max(abs(a - b) for a, b in zip(middle, centre)) > 1e-9:
            raise ValueError(f"group {key!r} has its centroid at {middle}, not {centre}")
    return {key: len(cells) for key, cells in found.items()}


# ------------------------------------------------------------------------------
# Rows of switches and their channels
# ------------------------------------------------------------------------------
def tap_strip(top, well, x0, x1, y, kind):
    """A substrate or well tie along a row, with Via1 points at both ends."""
    box(top, ACTIV, x0, y, x1, y + 0.3)
    box(top, M1, x0, y, x1, y + 0.3)
    if kind == "nmos":
        box(top, PSD, x0 - 0.1, y - 0.1, x1 + 0.1, y + 0.4)
    count = int((x1 - x0 - 0.3) / 0.5)
    for k in range(count + 1):
        square(top, CONT, x0 + 0.23 + k * 0.5, y + 0.15, 0.16)
    points = [(x0 + 0.23, y + 0.15), (x1 - 0.23, y + 0.15)]
    for x, y_point in points:
        square(top, V1, x, y_point, VIA)
    return points


class Channel:
    """Horizontal Metal3 tracks above a row, one a net, twins sharing a height."""

    def __init__(self, name, twins, pitch=TRACK):
        self.name, self.twins, self.points, self.index, self.y, self.pitch = name, twins, {}, {}, None, pitch

    def add(self, net, x):
        self.points.setdefault(net, []).append(x)

    def assign(self, y):
        def key(net):
            twin = self.twins.get(net)
            if twin not in self.points:
                return net
            a, b = self.span(net), self.span(twin)
            return net if a[0] < b[1] + 0.5 and b[0] < a[1] + 0.5 else min(net, twin)

        def rank(name):
            return (PRIORITY.index(name) if name in PRIORITY else len(PRIORITY), name)

        keys = sorted({key(net) for net in self.points}, key=rank)
        self.index = {net: keys.index(key(net)) for net in self.points}
        self.y = y
        return y + self.pitch * (len(keys) - 1)

    def span(self, net):
        """Ends of a track, at least 0.8 um long for the Metal3 area rule."""
        x0, x1 = min(self.points[net]) - 0.15, max(self.points[net]) + 0.15
        grow = max(0.0, 0.8 - (x1 - x0)) / 2
        return x0 - grow, x1 + grow

    def track_y(self, net):
        return self.y + self.pitch * self.index[net]

    def draw(self, top):
        for net in self.points:
            x0, x1 = self.span(net)
            y = self.track_y(net)
            box(top, M3, x0, y - WIRE / 2, x1, y + WIRE / 2)


def riser(top, x, y0, y1):
    """Metal2 from a Via1 point up or down to a Via2 on a track."""
    box(top, M2, x - WIRE / 2, min(y0, y1) - 0.145, x + WIRE / 2, max(y0, y1) + 0.145)
    square(top, V2, x, y1, VIA)


def place_row(top, cells, kit, row, y_base, gap=0.6):
    """Places one row of slots mirrored about x = 0; returns its risers as
    (net, x, y) and the height of its devices."""
    name, kind, body, pairs, centre = row
    slots = []
    for entry in pairs:
        size = entry[1] if isinstance(entry[1], tuple) else (entry[1], 0.13)
        slots.append((mos_slot(cells, kit, kind, *size), entry))
    middle = [(mos_slot(cells, kit, kind, entry[1], 0.13), entry) for entry in centre]

    risers = []

    def put(slot, x, nets, mirrored):
        if mirrored:
            top.add(gdstk.Reference(slot.cell, (snap(x), snap(y_base)), rotation=3.141592653589793, x_reflection=True))
        else:
            top.add(gdstk.Reference(slot.cell, (snap(x), snap(y_base))))
        for terminal, net in zip(("outer", "gate", "inner"), nets):
            dx, dy = slot.terminals[terminal]
            risers.append((net, snap(x - dx if mirrored else x + dx), snap(y_base + dy)))

    # centre slots, then each half outward
    width = sum(slot.pitch for slot, _ in middle)
    x = -width / 2 + 1.15
    for slot, entry in middle:
        put(slot, x, entry[2], False)
        x += slot.pitch
    x_inner = max(width / 2, 0.6) + gap
    x = -x_inner
    for slot, entry in reversed(slots):
        x -= slot.pitch - 1.15
        put(slot, x, entry[2], False)
        put(slot, -x, entry[3], True)
        x -= 1.15
    edge = -x + 0.8
    height = max(slot.height for slot, _ in slots + middle)

    # substrate or well ties under the row
    y_tap = y_base - 1.0
    wells = {"nmos": None, "pmos": body}[kind]
    if kind == "pmos" and body == "prm":
        for sign, net in ((-1, "prm_p"), (1, "prm_n")):
            x0, x1 = sorted((sign * edge, sign * (x_inner - 0.4)))
            for point in tap_strip(top, net, x0, x1, y_tap, kind):
                risers.append((net, snap(point[0]), snap(point[1])))
            box(top, NWELL, x0 - 0.5, y_tap - 0.31, x1 + 0.5, y_base + height + 0.31)
    else:
        for point in tap_strip(top, body, -edge, edge, y_tap, kind):
            risers.append((body, snap(point[0]), snap(point[1])))
        if wells:
            box(top, NWELL, -edge - 0.5, y_tap - 0.31, edge + 0.5, y_base + height + 0.31)
    return risers, height, edge


# ------------------------------------------------------------------------------
# Coupling capacitors
# ------------------------------------------------------------------------------
def coupling_array(top, kit, x0, y0, plate_net, tap_x):
    """3 x 3 units on one Metal5 sheet (the LNA side) under one TopMetal1
    sheet (xin), which comes down to a Metal5 island at tap_x."""
    unit = kit.cell("cmim", w=f"{CC_UNIT}u", l=f"{CC_UNIT}u")
    size = 3 * CC_UNIT + 2 * CC_GAP
    for i in range(3):
        for j in range(3):
            top.add(gdstk.Reference(unit, (snap(x0 + i * (CC_UNIT + CC_GAP)), snap(y0 + j * (CC_UNIT + CC_GAP)))))
    box(top, M5, x0 - 0.6, y0 - 0.6, x0 + size + 0.6, y0 + size + 0.6)
    box(top, TM1, x0 - 0.02, y0 - 0.02, x0 + size + 0.02, y0 + size + 0.02)
    box(top, TM1, tap_x - 0.82, y0 - 2.9, tap_x + 0.82, y0 + 1.0)
    box(top, M5, tap_x - 0.31, y0 - 2.9, tap_x + 0.31, y0 - 1.2)
    square(top, TV1, tap_x, y0 - 1.75, 0.42)
    square(top, V4, tap_x, y0 - 2.6, VIA)
    square(top, M4, tap_x, y0 - 2.6, STACK)
    label(top, M5, plate_net, x0 + size / 2, y0 + size / 2)
    return y0 - 2.6, y0 + size


# ------------------------------------------------------------------------------
# The core
# ------------------------------------------------------------------------------
def mirrored(nets):
    return [net[:-2] + "_n" if net.endswith("_p") else net for net in nets]


def build(out):
    library = gdstk.Library("integ1_core")
    kit = Kit(out.parent / "pcells")
    cells = {}
    top = gdstk.Cell("integ1_core")
    twins = twin_nets()

    # main array: Cs1, Cd1 and Ci1 of both sides
    rows = parse_map(MAIN_MAP)
    check_centroids(rows, MAIN_GROUPS)
    # Rows 3.3 um apart rather than 1.64, for less fringe between the plates
    # of neighbouring rows
    unit = Unit(kit, "unit_main", MAIN_UNIT, island_half=1.05, row_gap=3.3)
    left = ["vg_p", "x1_p", "cst_p", "csb_p", "dtop_p", "dbot_p"]
    edge, main_tie, y_main, main_edges = draw_main_array(top, unit, rows, 0.0, 0.6, left, mirrored(left), 2.0)

    # Cr, a mirrored pair over the main array
    trunks = []
    unit_cr = Unit(kit, "unit_cr", CR_UNIT)
    y_cr = y_main + 2.5
    for sign, side in ((-1, "p"), (1, "n")):
        x_mim = sign * 24.0
        if sign < 0:
            top.add(gdstk.Reference(unit_cr.cell, (x_mim, y_cr)))
        else:
            top.add(gdstk.Reference(unit_cr.cell, (x_mim, y_cr), rotation=3.141592653589793, x_reflection=True))
        for net, dx, dy, x_trunk in ((f"crb_{side}", unit_cr.plate_x, 0.0, 26.0),
                                     (f"crt_{side}", unit_cr.island_x, unit_cr.middle, 17.0)):
            x, y_point = x_mim - sign * dx, y_cr + dy
            stack(top, x, y_point)
            trunk = Trunk(net, sign * x_trunk)
            box(top, M3, min(x, trunk.x) - 0.15, y_point - WIRE / 2, max(x, trunk.x) + 0.15, y_point + WIRE / 2)
            square(top, V3, trunk.x, y_point, VIA)
            trunk.ys.append(y_point)
            trunks.append(trunk)

    # the dummy rings reach vss through one trunk from the top of the main ring
    vss = Trunk("vss", main_tie[0] + unit.plate_x)
    y_tie = main_tie[1] + unit.middle
    square(top, V4, vss.x, y_tie, VIA)
    vss.ys.append(y_tie)
    trunks.append(vss)

    # where each net meets a row: summing-node nets of the first row run
    # below it, away from the clocks above
    places = {}
    for k, (_, kind, body, pairs, centre) in enumerate(ROWS):
        nets = [net for entry in pairs for net in entry[2] + entry[3]] + [net for entry in centre for net in entry[2]]
        nets += ["prm_p", "prm_n"] if body == "prm" else [body]
        for net in nets:
            places.setdefault(net, set()).add(("below", k) if k == 0 and net in SUMMING else ("above", k))

    # zone trunks beside the rows: the array nets, which jog in from the array
    # edges, then the other nets of one side that meet two rows
    on_p = {net for row in ROWS for entry in row[3] for net in entry[2]}
    elsewhere = {net for row in ROWS for entry in row[3] for net in entry[3]} \
        | {net for row in ROWS for entry in row[4] for net in entry[2]}
    fixed = {trunk.net for trunk in trunks}
    side_nets = [net + "_p" for net in ZONE_ORDER if net + "_p" in places or net + "_p" in edge]
    side_nets += sorted(net for net in places if len(places[net]) > 1 and net not in fixed and net not in side_nets
                        and net in twins and net in on_p and net not in elsewhere)
    side_nets.insert(len(ZONE_ORDER), "xin_p")
    if "x2_n" in side_nets:
        side_nets.remove("x2_n")
        side_nets.append("x2_n")
    zone = {}
    for k, net in enumerate(side_nets):
        other = twins.get(net, net[:-2] + "_n")
        zone[net] = Trunk(net, -45.0 - 1.2 * k)
        zone[other] = Trunk(other, 45.0 + 1.2 * k)
    trunks += zone.values()
    spine = [net for net in sorted(places) if len(places[net]) > 1 and net not in fixed and net not in zone
             and (net in on_p or net not in twins)]
    for k, net in enumerate(spine):
        trunks.append(Trunk(net, (-1) ** k * (0.9 + TRUNK * (k // 2))))

    # jogs from the array edges to the zone
    jog = Channel("jog", twins, pitch=0.9)
    for net, trunk in edge.items():
        jog.add(net, trunk.x)
        jog.add(net, zone[net].x)
    y = jog.assign(y_cr + unit_cr.plate[3] + 2.0)
    for net, trunk in edge.items():
        for end in (trunk, zone[net]):
            square(top, V3, end.x, jog.track_y(net), VIA)
            end.ys.append(jog.track_y(net))
    jog.draw(top)
    for trunk in edge.values():
        box(top, M4, trunk.x - WIRE / 2, min(trunk.ys) - 0.145, trunk.x + WIRE / 2, max(trunk.ys) + 0.145)

    # trim arrays beside the switch rows, each side on its own, so that their
    # bottom plates reach the trim switches on short wires
    rows = parse_map(TRIM_MAP)
    check_centroids(rows, TRIM_GROUPS)
    unit_trim = Unit(kit, "unit_trim", TRIM_UNIT)
    x_trim = max(trunk.x for trunk in trunks) + 10.0
    for sign, side in ((-1, "p"), (1, "n")):
        side_rows = rows if side == "p" else [line[::-1] for line in rows]
        found, trim_top = draw_trim_array(top, unit_trim, side_rows, sign * x_trim, y + 1.0 - unit_trim.plate[1],
                                          side, 1.0)
        trunks += found.values()

    # rows, each with its channel above and the first with one below
    labelled = {}
    y += 1.0
    for k, row in enumerate(ROWS):
        if row[0] == "trim":
            # the trim channel's tracks cross the trim trunks above the arrays
            y = max(y, trim_top - 2.0)
        below = Channel(row[0] + "_below", twins) if k == 0 else None
        if below:
            nets = sorted({net for net, kind in places.items() if ("below", k) in kind})
            for net in nets:
                below.add(net, 0.0)
            y = below.assign(y + 0.6)
        y_base = y + 1.9
        risers, height, edge_x = place_row(top, cells, kit, row, y_base, gap=2.5 if row[2] == "prm" else 0.6)
        channel = Channel(row[0], twins)
        for net, x, _ in risers:
            (below if below and net in SUMMING else channel).add(net, x)
        if below:
            for net in nets:
                below.points[net].remove(0.0)
        for where, target in (("above", channel), ("below", below)):
            if target is None:
                continue
            for trunk in trunks:
                if (where, k) in places.get(trunk.net, ()):
                    target.add(trunk.net, trunk.x)
        y = channel.assign(y_base + height + 0.8)
        for net, x, y_point in risers:
            target = below if below and net in SUMMING else channel
            riser(top, x, y_point, target.track_y(net))
        for where, target in (("above", channel), ("below", below)):
            if target is None:
                continue
            for trunk in trunks:
                if (where, k) in places.get(trunk.net, ()):
                    square(top, V3, trunk.x, target.track_y(trunk.net), VIA)
                    trunk.ys.append(target.track_y(trunk.net))
            target.draw(top)
            for net in target.points:
                labelled.setdefault(net, (target.span(net)[0] + 0.15, target.track_y(net)))

    # coupling capacitors over the rows, p and n side by side
    y_cc = y + 8.0
    for sign, side in ((-1, "p"), (1, "n")):
        x0 = -4.0 - 3 * CC_UNIT - 2 * CC_GAP if sign < 0 else 4.0
        y_tap, _ = coupling_array(top, kit, x0, y_cc, f"lna_{side}", zone[f"xin_{side}"].x)
        zone[f"xin_{side}"].ys.append(y_tap)

    # trunks
    for trunk in trunks:
        if len(trunk.ys) < 2:
            raise ValueError(f"trunk of {trunk.net} at x = {trunk.x} reaches {len(trunk.ys)} point")
        box(top, M4, trunk.x - WIRE / 2, min(trunk.ys) - 0.145, trunk.x + WIRE / 2, max(trunk.ys) + 0.145)

    # ports and probed nets
    for net in PORTS + PROBED:
        if net.startswith("lna"):
            continue
        if net not in labelled:
            raise ValueError(f"{net} has no track to carry its label")
        label(top, M3, net, *labelled[net])

    library.add(top, *top.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    return (x1 - x0) * (y1 - y0)


PICTURE_SCRIPT = """
import pya
view = pya.LayoutView()
view.load_layout({gds!r}, 0)
view.load_layer_props({colours!r})
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image({png!r}, {width}, {height})
"""


def picture(gds, png, width=900, height=900):
    """A PNG of the layout, drawn by KLayout with the kit's layer colours."""
    colours = str(KIT / "tech" / "sg13g2.lyp")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "picture.py"
        script.write_text(PICTURE_SCRIPT.format(gds=str(gds), colours=colours, png=str(png), width=width, height=height))
        run = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True)
    if run.returncode or not Path(png).is_file():
        raise RuntimeError(f"picture: klayout exited {run.returncode}\n{run.stderr[-2000:]}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="layout/integ1_core.py")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "layout" / "integ1_core.gds")
    parser.add_argument("--png", type=Path, help="also write a picture of the layout")
    options = parser.parse_args(arguments)
    area = build(options.out)
    print(f"{options.out}: {area:.0f} um2")
    if options.png:
        picture(options.out, options.png)
        print(f"{options.png}: picture of the layout")
    return 0


if __name__ == "__main__":
    sys.exit(main())
