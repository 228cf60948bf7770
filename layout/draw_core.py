#!/usr/bin/env python3
"""Draws the three drawn blocks of vastapline (core, cbank, fbank) with the IHP SG13G2 kit's PCells.

Run from the project's root:  python3 layout/draw_core.py [--png] [cell ...]
(any Python 3 with the klayout module from PyPI, as CI installs it; $PYTHON_EXE has it too).
Writes build/gds/{cell}.gds; with --png also doc/layout_{cell}.png (klayout.lay, the kit's colours).

Coordinates are in nm (the kit's database unit). Every device is a kit PCell (library SG13_dev);
the script adds only poly, contact, via and metal shapes to wire them, and the taps.
"""
import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

OUT = Path("build/gds")

# GDS layers (layer, datatype)
GATPOLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
M1, M2, M3, M4 = (8, 0), (10, 0), (30, 0), (50, 0)
V1, V2, V3 = (19, 0), (29, 0), (49, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2)}
TXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}
CUT = 160    # Cont (Cnt.a)
VIA = 190    # Via1, Via2 (V1.a, V2.a)


class Block:
    """One top cell and its helpers: boxes, PCell instances, via stacks, port labels."""

    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(name)
        self.name = name
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.ly.layer(*layer)).insert(
            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, **params):
        """A PCell variant of SG13_dev (made once; IHP's PCells are run one at a time)."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
            if cell is None:
                raise SystemExit(f"SG13_dev has no PCell {name}")
            self.variants[key] = cell
        return self.variants[key]

    def place(self, child, x, y, cell=None, mirror_x=False, rot=0):
        trans = db.Trans(rot, mirror_x, x, y)
        (cell or self.top).insert(db.CellInstArray(child.cell_index(), trans))

    def cont(self, cx, cy, cell=None):
        h = CUT // 2
        self.box(CONT, cx - h, cy - h, cx + h, cy + h, cell)

    def via(self, layer, cx, cy, cell=None):
        h = VIA // 2
        self.box(layer, cx - h, cy - h, cx + h, cy + h, cell)

    def port(self, layer, text, x1, y1, x2, y2):
        """A port: metal, its pin shape and its label, in the top cell."""
        self.box(layer, x1, y1, x2, y2)
        self.box(PIN[layer], x1, y1, x2, y2)
        self.top.shapes(self.ly.layer(*TXT[layer])).insert(db.Text(text, (x1 + x2) // 2, (y1 + y2) // 2))

    def write(self):
        OUT.mkdir(parents=True, exist_ok=True)
        path = OUT / f"{self.name}.gds"
        self.ly.write(str(path))
        print(f"wrote {path}: {self.top.bbox().width() / 1000:.2f} x {self.top.bbox().height() / 1000:.2f} um")


# ================================================================================================
# Bank unit (cbank and fbank): one sg13_lv_nmos PCell, w = 0.8u (2 x 0.4u), l = 0.3u, ng = 2:
#   S | gate p | D | gate n | S    all three diffusions on the unit's node s (one Metal1 bar);
# gate p goes up to its contact on the p axis, gate n down to the n axis. The PCell's two fingers are
# the schematic's two devices XP and XN of the unit (parallel fingers of one bit merge in LVS: bit k
# is 2^k units). Unit frame (nm): Activ 0..1660 x 0..400; gate p at x 340..640, gate n at 1020..1320.
# Rows alternate with a mirrored copy (about y = 200), so two rows share each gate contact and bus:
# a p bus has only p gates' rows beside it and an n bus only n, so op never runs beside on.
# ================================================================================================
UNIT_W, UNIT_L = "0.8u", "0.3u"      # two fingers of the schematic's 0.4u/0.3u
UNIT_PITCH_X = 1900                  # Activ 1660 + Act.b 0.21 (rounded up)
ROW_PITCH = 1020                     # mirrored rows share the gate contacts on the p and n axes
GATE_P, GATE_N = (340, 640), (1020, 1320)
P_AXIS, N_AXIS = 710, -310           # gate contacts (and buses); Cnt.e and M1.b to the strips
BUS_HALF = 100                       # buses: 200 nm of Metal2
S_Y = 200                            # the s bar's centre line (the same in a mirrored row)


def unit_cell(blk, kind):
    """kind 'unit': Via1 on both gate contacts (to the buses); 'dummy': every terminal on the cell's
    own Metal1 (gate pads tied to the outer strips), no via."""
    c = blk.ly.create_cell(f"bank_{kind}")
    blk.place(blk.pcell("nmos", w=UNIT_W, l=UNIT_L, ng=2), 0, 0, c)
    blk.box(M1, 5, 95, 1655, 305, c)              # S, D, S joined on Metal1 (M1.d: no lone strip)
    for (g1, g2), axis, sign in ((GATE_P, P_AXIS, 1), (GATE_N, N_AXIS, -1)):
        xc = (g1 + g2) // 2
        edge = 400 if sign > 0 else 0             # Activ edge on that side
        blk.box(GATPOLY, g1, edge, g2, axis + sign * 150, c)      # finger out to its contact
        blk.cont(xc, axis, c)                                       # Cnt.e: 230 from Activ
        blk.box(M1, xc - 110, axis - 205, xc + 110, axis + 205, c)  # 0.09 um2 (M1.d)
        if kind == "unit":
            blk.via(V1, xc, axis, c)
    if kind == "dummy":                           # up to the axes, where a mirrored dummy's meet
        blk.box(M1, 70, 505, 600, P_AXIS, c)
        blk.box(M1, 70, 400, 230, P_AXIS, c)
        blk.box(M1, 1060, N_AXIS, 1590, -105, c)
        blk.box(M1, 1430, N_AXIS, 1590, 0, c)
    return c


def s_tap(blk, x, y):
    """The unit's node s (its Metal1 bar at y) up to a Metal3 line at x: Via1, a Metal2 landing
    (0.145 um2, M2.d) and Via2."""
    blk.via(V1, x, y)
    blk.box(M2, x - 220, y - 165, x + 220, y + 165)
    blk.via(V2, x, y)


DUMMY_ROW_GAP = 600                  # dummy rows: their gate pads clear of the lone buses (and Gat.b)


def bank_rows(blk, unit, dummy, x0, rows_y, kinds, orient):
    """Places units: kinds[r][c] is 'u', 'd' or '-' (an empty slot), orient[r] 'n' (normal) or 'm'
    (mirrored about the unit's y = 200), row r's frame at rows_y[r]. Returns each row's p and n axes."""
    axes = []
    for r, row in enumerate(kinds):
        y = rows_y[r]
        for c, k in enumerate(row):
            if k == "-":
                continue
            cell = unit if k == "u" else dummy
            if orient[r] == "n":
                blk.place(cell, x0 + c * UNIT_PITCH_X, y)
            else:
                blk.place(cell, x0 + c * UNIT_PITCH_X, y + 2 * S_Y, mirror_x=True)
        p, n = (y + P_AXIS, y + N_AXIS) if orient[r] == "n" else (y + 2 * S_Y - P_AXIS, y + 2 * S_Y - N_AXIS)
        axes.append((p, n))
    return axes


def ptap_ring(blk, x1, y1, x2, y2, width=500):
    """Substrate ring of four ptap1 PCells whose outer edges are (x1, y1, x2, y2), with Metal1 over
    each side 300 wide (Via1 lands on it)."""
    w = width
    horiz = blk.pcell("ptap1", w=f"{(x2 - x1) / 1000:g}u", l=f"{w / 1000:g}u")
    vert = blk.pcell("ptap1", w=f"{w / 1000:g}u", l=f"{(y2 - y1 - 2 * w) / 1000:g}u")
    blk.place(horiz, x1, y1)
    blk.place(horiz, x1, y2 - w)
    blk.place(vert, x1, y1 + w)
    blk.place(vert, x2 - w, y1 + w)
    m = (w - 300) // 2
    blk.box(M1, x1 + m, y1 + m, x2 - m, y1 + w - m)
    blk.box(M1, x1 + m, y2 - w + m, x2 - m, y2 - m)
    blk.box(M1, x1 + m, y1 + m, x1 + w - m, y2 - m)
    blk.box(M1, x2 - w + m, y1 + m, x2 - m, y2 - m)


# Inverter drivers (cbank). Frame: NMOS Activ bottom at y = 0, PMOS Activ bottom at DRV_YP, gate
# contact at x = -310 on a poly branch at DRV_YM, output (the middle or right strip, x 580..740)
# up on Metal3, input down on Metal2. vss rail (ptap) below, vreg rail (ntap) above.
DRV_YP, DRV_YM = 1900, 1300
DRV_VSS = (-1200, -700)              # ptap Activ
DRV_NTAP = (4700, 5700)              # ntap Activ (1 um: NBL.a)
DRV_BOTTOM = -1700                   # input lines end here (ports)


def inverter(blk, x, wn, wp, ng, out_top):
    """One inverter at x (NMOS/PMOS PCells, l = 0.13u). Returns (input x, output x)."""
    wn_f = round(float(wn[:-1]) * 1000 / ng)
    wp_f = round(float(wp[:-1]) * 1000 / ng)
    blk.place(blk.pcell("nmos", w=wn, l="0.13u", ng=ng), x, 0)
    blk.place(blk.pcell("pmos", w=wp, l="0.13u", ng=ng), x, DRV_YP)
    for i in range(ng):
        g1 = x + 340 + 510 * i
        blk.box(GATPOLY, g1, wn_f, g1 + 130, DRV_YP)
    blk.box(GATPOLY, x - 460, DRV_YM - 150, x + 470 + 510 * (ng - 1), DRV_YM + 150)
    blk.cont(x - 310, DRV_YM)
    blk.box(M1, x - 460, DRV_YM - 160, x - 160, DRV_YM + 160)       # 0.096 um2 (M1.d)
    blk.via(V1, x - 310, DRV_YM)
    blk.box(M2, x - 410, DRV_BOTTOM, x - 210, DRV_YM + 145)          # input line
    # output: each drain strip (x 580..740, then every 1020) joined from NMOS to PMOS on Metal1, up
    # to a Metal2 bar through Via1, then Via2 and Metal3 up from the first
    for i in range(1, ng + 1, 2):
        dx = x + 510 * (i - 1)
        blk.box(M1, dx + 580, wn_f, dx + 740, DRV_YP)
        blk.box(M1, dx + 555, DRV_YM - 145, dx + 765, DRV_YM + 145)
        blk.via(V1, dx + 660, DRV_YM)
    blk.box(M2, x + 555, DRV_YM - 345, x + 765, DRV_YM + 345)       # 0.145 um2 (M2.d)
    if ng > 2:
        blk.box(M2, x + 555, DRV_YM - 145, x + 765 + 510 * (ng - 2), DRV_YM + 145)
    blk.via(V2, x + 660, DRV_YM)
    blk.box(M3, x + 560, DRV_YM - 145, x + 760, out_top)
    # sources to the rails
    for i in range(0, ng + 1, 2):
        sx = x + 70 + 510 * i
        blk.box(M1, sx, DRV_VSS[1] - 100, sx + 160, 0)
        blk.box(M1, sx, DRV_YP + wp_f, sx + 160, DRV_NTAP[0] + 100)
    return x - 310, x + 660


# ================================================================================================
# cbank: 7 binary bits of the unit in one array, 8 rows x 16 columns, in a ring of dummy units.
# Columns carry one bit each (bit 6: 8 columns, bit 5: 4, bit 4: 2) in mirror pairs about the centre,
# so every bit's centroid is the array's centre in x, and a full column is centred in y; the two
# centre columns hold bit 3 (4 + 4), bit 2 (2 + 2), bit 1 (1 + 1) and bit 0, in rows symmetric about
# the middle; the 128th slot stays empty (its gate contacts would be those of its neighbours above
# and below, on op and on, so a dummy there could not be tied to vss). Each column's bit lines run
# down on Metal3 to seven Metal2 straps under the array, which the seven inverters (on vreg) below
# drive. op's buses are fed from a Metal3 spine on the left, on's from one on the right; every bus
# spans the array.
# ================================================================================================
CB_ROWS, CB_COLS = 8, 16
#               column: 0  1  2  3  4  5  6  7    8    9 10 11 12 13 14 15
CB_COLUMN_BIT = [6, 5, 6, 4, 6, 5, 6, "L", "R", 6, 5, 6, 4, 6, 5, 6]
#                     row: 0  1  2  3     4  5  6  7   (None: the empty slot)
CB_CENTRE = {"L": [3, 3, 2, 1, 0, 2, 3, 3], "R": [3, 3, 2, None, 1, 2, 3, 3]}
# Metal3 bit lines in a column: x offset in the unit frame -> bit (1-bit columns: over the middle strip)
CB_CENTRE_LINES = {"L": {150: 0, 560: 1, 970: 2, 1380: 3}, "R": {150: 3, 560: 2, 970: 1}}
# Drivers (the schematic's sizes): bit -> (nmos w, pmos w, ng)
CB_DRIVER = {0: ("1.2u", "0.6u", 2), 1: ("1.2u", "0.6u", 2), 2: ("1.2u", "0.6u", 2),
             3: ("4u", "2u", 4), 4: ("4u", "2u", 4), 5: ("8u", "4u", 8), 6: ("8u", "4u", 8)}
STRAP_PITCH = 600
MID_GAP = 1840                       # rows 4 and 5: their lone buses (on, op) 620 apart; a vss shield
                                     # between them gave 1.6 fF more differential load (extraction, tt)


def draw_cbank():
    blk = Block("cbank")
    unit, dummy = unit_cell(blk, "unit"), unit_cell(blk, "dummy")
    px = UNIT_PITCH_X
    ncol, nrow = CB_COLS + 2, CB_ROWS + 2                  # with the dummy ring
    strap_y = {b: DRV_NTAP[1] + 240 + 450 + STRAP_PITCH * (6 - b) for b in range(7)}
    ring_gap, ring_w = 800, 500
    ry1 = strap_y[0] + 500                                 # ring's outer bottom edge
    ax, ay = 0, ry1 + ring_w + 400 + 515                   # frame of dummy column 0, dummy row 0
    bit_at = {}                                            # (column, row) of the full grid -> bit
    for c, what in enumerate(CB_COLUMN_BIT):
        for r in range(CB_ROWS):
            bit_at[(c + 1, r + 1)] = what if isinstance(what, int) else CB_CENTRE[what][r]
    kinds = [["d" if (c, r) not in bit_at else "u" if bit_at[(c, r)] is not None else "-"
              for c in range(ncol)] for r in range(nrow)]
    # Rows 1-4 and 5-8 are two mirrored stacks: 1-4 share p at (1,2), (3,4) and n at (2,3), with n
    # alone below 1 and above 4; 5-8 share n at (5,6), (7,8) and p at (6,7), with p alone below 5 and
    # above 8. So op and on have five buses each (three shared, two alone). The dummy rows face the
    # lone buses with their other gate pads.
    orient = ["n", "n", "m", "n", "m", "m", "n", "m", "n", "n"]
    gaps = [DUMMY_ROW_GAP + ROW_PITCH, ROW_PITCH, ROW_PITCH, ROW_PITCH, MID_GAP, ROW_PITCH, ROW_PITCH,
            ROW_PITCH, DUMMY_ROW_GAP + ROW_PITCH]
    rows_y = [ay]
    for g in gaps:
        rows_y.append(rows_y[-1] + g)
    axes = bank_rows(blk, unit, dummy, ax, rows_y, kinds, orient)
    x0, x1 = ax, ax + (ncol - 1) * px + 1660               # array Activ
    yb, yt = axes[0][1] - 205, axes[-1][0] + 205           # outer gate pads (dummy rows)
    rx1, rx2, ry2 = x0 - ring_gap - ring_w, x1 + ring_gap + ring_w, yt + 400 + ring_w
    ptap_ring(blk, rx1, ry1, rx2, ry2, ring_w)
    # dummies to the ring: outer columns through their s bar, outer rows through their outer gate pads
    for y in rows_y:
        blk.box(M1, rx1 + 100, y + 95, x0 + 45, y + 305)
        blk.box(M1, x1 - 45, y + 95, rx2 - 100, y + 305)
    for c in range(ncol):
        x = ax + c * px
        blk.box(M1, x + 1060, ry1 + ring_w - 100, x + 1280, yb + 10)
        blk.box(M1, x + 380, yt - 10, x + 600, ry2 - ring_w + 100)
    # buses (Metal2) on the active rows' axes: op from the left spine, on from the right one
    spine_op = (rx1 - 1500, rx1 - 700)
    spine_on = (rx2 + 700, rx2 + 1500)
    bx1, bx2 = x0 - 400, x1 + 400
    p_axes = sorted({p for p, n in axes[1:-1]})
    n_axes = sorted({n for p, n in axes[1:-1]})
    for ys, (xa, xb), spine in ((p_axes, (spine_op[0], bx2), spine_op), (n_axes, (bx1, spine_on[1]), spine_on)):
        for y in ys:
            blk.box(M2, xa, y - BUS_HALF, xb, y + BUS_HALF)
            xc = (spine[0] + spine[1]) // 2
            blk.via(V2, xc - 205, y)
            blk.via(V2, xc + 205, y)
    top = ry2 + 1000
    blk.box(M3, spine_op[0], p_axes[0] - BUS_HALF, spine_op[1], top)
    blk.box(M3, spine_on[0], n_axes[0] - BUS_HALF, spine_on[1], top)
    blk.port(M3, "op", spine_op[0], top - 800, spine_op[1], top)
    blk.port(M3, "on", spine_on[0], top - 800, spine_on[1], top)
    # bit lines (Metal3) down to the straps; each unit's s bar up to its line
    lines = {}                                             # (column, bit) -> x
    for c in range(1, ncol - 1):
        what = CB_COLUMN_BIT[c - 1]
        if isinstance(what, int):
            lines[(c, what)] = ax + c * px + 830
        else:
            for off, b in CB_CENTRE_LINES[what].items():
                lines[(c, b)] = ax + c * px + off
    line_x, strap_x = [], {b: [] for b in range(7)}
    top_y = max(p_axes + n_axes) + BUS_HALF + 300          # every line crosses all ten buses
    for (c, b), x in lines.items():
        for r in range(1, nrow - 1):
            if bit_at[(c, r)] == b:
                s_tap(blk, x, rows_y[r] + S_Y)
        blk.box(M3, x - 100, strap_y[b] - 145, x + 100, top_y)
        blk.via(V2, x, strap_y[b])
        line_x.append(x)
        strap_x[b].append(x)
    # drivers under the straps, spread along the array, clear of the bit lines' x
    out_x = []
    x_free = x0 + 1000                                     # left edge of the next driver's room
    for b in range(7):
        wn, wp, ng = CB_DRIVER[b]
        x = x_free + 460
        while any(abs(x + 660 - lx) < 410 for lx in line_x):
            x += 100
        x_free = x + 230 + 510 * ng + 600
        xin, xout = inverter(blk, x, wn, wp, ng, strap_y[b] + 145)
        blk.via(V2, xout, strap_y[b])
        blk.port(M2, f"c{b}", xin - 100, DRV_BOTTOM, xin + 100, DRV_BOTTOM + 300)
        strap_x[b].append(xout)
    for b in range(7):
        blk.box(M2, min(strap_x[b]) - 150, strap_y[b] - 150, max(strap_x[b]) + 150, strap_y[b] + 150)
    # rails: vss (ptap) under the NMOS, vreg (ntap in the PMOS well) above the PMOS
    vss_tap = blk.pcell("ptap1", w=f"{(rx2 - rx1) / 1000:g}u", l="0.5u")
    blk.place(vss_tap, rx1, DRV_VSS[0])
    blk.box(M1, rx1, DRV_VSS[0] + 100, rx2, DRV_VSS[1] - 100)
    ntap = blk.pcell("ntap1", w=f"{(rx2 - rx1) / 1000:g}u", l="1u")
    blk.place(ntap, rx1, DRV_NTAP[0])
    blk.box(M1, rx1, DRV_NTAP[0] + 80, rx2, DRV_NTAP[1] - 80)
    blk.box(NWELL, rx1 - 240, DRV_YP - 310, rx2 + 240, DRV_NTAP[1] + 240)
    blk.port(M1, "vreg", rx1, DRV_NTAP[0] + 80, rx1 + 2000, DRV_NTAP[1] - 80)
    # vss rail to the ring: Metal2 at both ends, outside the straps
    for xa in (rx1 + 50, rx2 - 450):
        blk.box(M2, xa, DRV_VSS[0] + 100, xa + 400, ry1 + ring_w - 100)
        blk.box(M1, xa, ry1 + 100, xa + 400, ry1 + 400)
        for yv in (DRV_VSS[0] + 250, ry1 + 250):
            blk.via(V1, xa + 200, yv)
    blk.port(M1, "vss", rx1 + 100, ry2 - 400, rx1 + 2000, ry2 - 100)
    blk.write()
    return blk

# ================================================================================================
# fbank: 63 unary units in one row, each on its own line f[j], with one dummy unit at each end (the
# schematic's XDP0/XDN0 and XDP1/XDN1, all terminals on vss). tp's bus (Metal2) runs above the row,
# tn's below; each unit's line f[j] leaves on Metal3 over its middle strip, from above the tp bus
# (so that it crosses both buses once) down through the ring to its port at the bottom edge.
# ================================================================================================
FB_UNITS = 63


def draw_fbank():
    blk = Block("fbank")
    unit, dummy = unit_cell(blk, "unit"), unit_cell(blk, "dummy")
    px = UNIT_PITCH_X
    ring_gap, ring_w = 800, 500
    port_y = (0, 600)                                      # f[j] ports (Metal3) at the bottom edge
    ry1 = port_y[1] + 300                                  # ring's outer bottom edge
    ax, ay = 0, ry1 + ring_w + 400 + 515
    kinds = [["d"] + ["u"] * FB_UNITS + ["d"]]
    axes = bank_rows(blk, unit, dummy, ax, [ay], kinds, ["n"])
    (p_axis, n_axis), = axes
    ncol = FB_UNITS + 2
    x0, x1 = ax, ax + (ncol - 1) * px + 1660
    rx1, rx2, ry2 = x0 - ring_gap - ring_w, x1 + ring_gap + ring_w, p_axis + 205 + 400 + ring_w
    ptap_ring(blk, rx1, ry1, rx2, ry2, ring_w)
    blk.box(M1, rx1 + 100, ay + 95, x0 + 45, ay + 305)    # end dummies to the ring
    blk.box(M1, x1 - 45, ay + 95, rx2 - 100, ay + 305)
    # buses: tp from its port on the left, tn from its port on the right, equally long
    pw = 1200
    blk.box(M2, rx1 - pw, p_axis - BUS_HALF, x1 + 400, p_axis + BUS_HALF)
    blk.box(M2, x0 - 400, n_axis - BUS_HALF, rx2 + pw, n_axis + BUS_HALF)
    blk.port(M2, "tp", rx1 - pw, p_axis - BUS_HALF, rx1 - pw + 600, p_axis + BUS_HALF)
    blk.port(M2, "tn", rx2 + pw - 600, n_axis - BUS_HALF, rx2 + pw, n_axis + BUS_HALF)
    top_y = p_axis + BUS_HALF + 300
    for j in range(FB_UNITS):
        x = ax + (j + 1) * px + 830
        s_tap(blk, x, ay + S_Y)
        blk.box(M3, x - 100, port_y[0], x + 100, top_y)
        blk.port(M3, f"f{j}", x - 100, port_y[0], x + 100, port_y[1])
    blk.port(M1, "vss", rx1 + 100, ry2 - 400, rx1 + 2000, ry2 - 100)
    blk.write()
    return blk


# ================================================================================================
# core: the cross-coupled pair (XM1 drain op, XM2 drain on) interdigitated in one row of fingers with
# shared drains, its gate resistors (XRG1a/b above the pair, XRG2a/b below), the tail (boost XMB and
# main mirror XMT side by side in one row) under it on a Metal4 tail plate, the power-down switches
# (XMS, XMSP, XMC, XMCA) under the tail's vss plate. Every size of the core is one of the constants
# below (circuits/core.spice is the reference); the script derives the rest from them and from the
# kit's PCells.
# Symmetry: everything that carries op, on, g1 or g2 is drawn once, for XM1's side (cell core_half:
# XM1's drain vias and gate contacts, the g1 bus, the op bus, XRG1a/b and their strap to the on bus)
# and placed twice, the second time turned by a half turn about the pair's centre. The half turn maps
# every XM1 finger onto an XM2 finger, so it maps op onto on and g1 onto g2 with every wire.
# ================================================================================================
PAIR_FINGERS = 36          # fingers per device (XM1, XM2: w = 72u, ng = 36)
PAIR_FINGER_W = 2.0        # um per finger
PAIR_L = 0.13              # um
PAIR_DUMMIES = 2           # dummy fingers at each end of the pair's row (gate, source, drain on tail)
RG_UNITS = 2               # rppd units in parallel per gate (XRG1a/b, XRG2a/b)
RG_W, RG_L = 4.65, 0.5     # each unit (rppd, um)
RG_GAP = 1.0               # um between the two units' bodies (the on/op strap runs over the gap)
BOOST_FINGERS = 60         # XMB: w = 120u, ng = 60 (gate nb_amp)
MAIN_FINGERS = 8           # XMT: w = 16u, ng = 8 (gate tailg)
TAIL_FINGER_W = 2.0        # um per finger, both tail devices
TAIL_L = 0.26              # um
TAIL_DUMMIES = 2           # dummy fingers at each end of the tail's row (all on vss)
SW_W, SW_L = 2.0, 0.13     # XMS (nmos), nb_core to the main tail gate tailg
SWP_W = 2.0                # XMSP (pmos, n-well on nb_core)
CLAMP_W = 1.0              # XMC (nmos), tailg to vss
CLAMPA_W = 1.0             # XMCA (nmos), nb_amp to vss
# ------------------------------------------------------------------------------------------------
DRAIN_H = 300              # op, on buses (Metal2) over the pair's fingers' edges
TAIL_H = 600               # tail bars (Metal3) over the rows' middles
TAIL_CLEAR = 3000          # from XRG2's lowest shape to the tail row's gate line (nb_amp)
VSS_BELOW = 2000           # the vss plate (Metal2 + Metal3) reaches this far under the tail row
MARGIN_LINE = 1000         # nb_amp (left) and tailg (right) run down on Metal3 this far beside the tail


def um(v):
    return f"{v:g}u"


def finger_geometry(blk, cell):
    """Strips (x1, x2) of Metal1 over the diffusions and gates (x1, x2) of a MOS PCell, left to right."""
    m1, gp = blk.ly.layer(*M1), blk.ly.layer(*GATPOLY)
    strips = sorted({(s.bbox().left, s.bbox().right) for s in cell.shapes(m1).each() if s.is_box() or s.is_polygon()})
    gates = sorted({(s.bbox().left, s.bbox().right) for s in cell.shapes(gp).each() if s.is_box() or s.is_polygon()})
    return strips, gates


def gate_contact(blk, gx, y_cont, side, cell=None):
    """Poly from a finger (gx = (x1, x2)) out to a contact centred at y_cont, above ('up') or below
    ('down') the Activ: a 300 x 300 poly pad and the contact. Returns the contact's x; the caller
    lays the Metal1 over it."""
    xc = (gx[0] + gx[1]) // 2
    blk.box(GATPOLY, xc - 150, y_cont - 150, xc + 150, y_cont + 150, cell)
    if side == "up":
        blk.box(GATPOLY, gx[0], y_cont - 300, gx[1], y_cont, cell)
    else:
        blk.box(GATPOLY, gx[0], y_cont, gx[1], y_cont + 300, cell)
    blk.cont(xc, y_cont, cell)
    return xc


def strip_via(blk, sx, y, x0=0, up=False, cell=None):
    """Via1 on a Metal1 strip (widened to 210 x 290 around it); with up, on to Metal3 through a
    Metal2 landing of 290 x 500 (M2.d) and Via2. Returns the via's x."""
    xc = x0 + (sx[0] + sx[1]) // 2
    blk.box(M1, xc - 105, y - 145, xc + 105, y + 145, cell)
    blk.via(V1, xc, y, cell)
    if up:
        blk.box(M2, xc - 145, y - 250, xc + 145, y + 250, cell)
        blk.via(V2, xc, y, cell)
    return xc


def draw_core():
    blk = Block("core")
    assert PAIR_FINGERS % 2 == 0, "XM1 and XM2 alternate by drain: an even count lets a half turn swap them"
    assert (BOOST_FINGERS + MAIN_FINGERS) % 2 == 0, "the tail row's outer strips are sources (vss), like its dummies"
    W = round(PAIR_FINGER_W * 1000)
    assert W == round(TAIL_FINGER_W * 1000), "the tail plate's bars sit at the same height in both rows"
    y_lo, y_mid, y_hi = 100 + DRAIN_H // 2, W // 2, W - 100 - DRAIN_H // 2
    up_c, dn_c = W + 310, -310                      # gate contact centres above and below a row

    # --- the pair: one PCell of 2 x PAIR_FINGERS + 2 x PAIR_DUMMIES fingers, at the origin ---------
    d = PAIR_DUMMIES
    n_pair = 2 * PAIR_FINGERS + 2 * d
    pair = blk.pcell("nmos", w=um(PAIR_FINGER_W * n_pair), l=um(PAIR_L), ng=n_pair)
    blk.place(pair, 0, 0)
    strips, gates = finger_geometry(blk, pair)
    lp = strips[-1][1] + 70                         # the row's Activ: 0 .. lp
    cx = lp // 2
    assert lp % 2 == 0
    # the half turn about the pair's centre: (x, y) -> (lp - x, W - y)
    half_turn = db.Trans(2, False, lp, W)

    # --- the tail row (geometry first: the ring and the op/on ports follow from its width) ----------
    td = TAIL_DUMMIES
    n_tail = BOOST_FINGERS + MAIN_FINGERS + 2 * td
    tail = blk.pcell("nmos", w=um(TAIL_FINGER_W * n_tail), l=um(TAIL_L), ng=n_tail)
    tstrips, tgates = finger_geometry(blk, tail)
    lt = tstrips[-1][1] + 70
    assert (lp - lt) % 2 == 0
    tx = (lp - lt) // 2                             # centred under the pair
    x_na, x_tg = tx - MARGIN_LINE, tx + lt + MARGIN_LINE    # nb_amp and tailg lines down the margins
    rw_ = 500                                       # ring width
    r_x1 = x_na - 800 - rw_
    r_x2 = lp - r_x1                                # the ring is symmetric about the pair's centre in x
    x_port = r_x1 - 1200                            # op's port (on's under the half turn)

    # --- XM1's side: cell core_half ------------------------------------------------------------
    half = blk.ly.create_cell("core_half")
    a_x = []
    for u in range(0, PAIR_FINGERS, 2):             # units u: fingers d+2u, d+2u+1 around a drain
        strip_via(blk, strips[d + 2 * u + 1], y_lo, cell=half)                  # drain on op
        for f in (d + 2 * u, d + 2 * u + 1):
            a_x.append(gate_contact(blk, gates[f], up_c, "up", half))
    blk.box(M1, min(a_x) - 130, up_c - 130, max(a_x) + 130, up_c + 130, half)   # g1 bus
    # the left dummies: gates contacted above, tied to the outer strip (tail)
    xs = [gate_contact(blk, gates[f], up_c, "up", half) for f in range(d)]
    sx = strips[0]
    blk.box(M1, min(xs + [sx[0]]) - 80, up_c - 130, max(xs) + 80, up_c + 130, half)
    blk.box(M1, sx[0], W - 10, sx[1], up_c, half)
    # op bus (Metal2) along the fingers' lower edge, from its port (left, outside the ring)
    blk.box(M2, x_port, y_lo - DRAIN_H // 2, lp + 200, y_lo + DRAIN_H // 2, half)
    # XRG1a/b (on to g1) above the g1 bus, side by side about the pair's centre line
    rg = blk.pcell("rppd", w=um(RG_W), l=um(RG_L))
    rb = rg.bbox()                                  # terminals: Metal1 bars below and above the body
    rw, rl = round(RG_W * 1000), round(RG_L * 1000)
    gap = round(RG_GAP * 1000)
    r_left = cx - (RG_UNITS * rw + (RG_UNITS - 1) * gap) // 2
    r1y = up_c + 130 + 600 - rb.bottom              # pSD 600 above the g1 bus
    yt = r1y + rl + 280                             # the far terminals' bar centre
    for k in range(RG_UNITS):
        rx = r_left + k * (rw + gap)
        blk.place(rg, rx, r1y, half)
        blk.box(M1, rx + 20, up_c, rx + rw - 20, r1y - 130, half)              # low terminal to g1
        for j in range(5):
            blk.via(V1, rx + 400 + j * ((rw - 800) // 40 * 10), yt, half)
    blk.box(M2, r_left + 20, yt - 145, r_left + RG_UNITS * rw + (RG_UNITS - 1) * gap - 20, yt + 145, half)
    # the far terminals to on: Metal3 strap over the gap, down to the on bus (drawn by the turned half)
    for dx in (-410, 0, 410):
        blk.via(V2, cx + dx, yt, half)
        blk.via(V2, cx + dx, y_hi, half)
    blk.box(M3, cx - 555, y_hi - 145, cx + 555, yt + 145, half)
    blk.place(half, 0, 0)
    blk.top.insert(db.CellInstArray(half.cell_index(), half_turn))
    blk.port(M2, "op", x_port, y_lo - DRAIN_H // 2, x_port + 600, y_lo + DRAIN_H // 2)
    blk.port(M2, "on", lp - x_port - 600, y_hi - DRAIN_H // 2, lp - x_port, y_hi + DRAIN_H // 2)
    r_top = r1y + rb.top                            # XRG1's highest shape; XRG2's lowest is W - r_top

    # --- the tail node: sources and dummies' strips up to a Metal3 bar, Via3 to the Metal4 plate ------
    for s in range(n_pair + 1):
        if s < d or s > n_pair - d or (s - d) % 2 == 0:
            x = strip_via(blk, strips[s], y_mid, up=True)
            blk.via(V3, x, y_mid)
    blk.box(M3, 0, y_mid - TAIL_H // 2, lp, y_mid + TAIL_H // 2)

    # --- the tail row: d d | XMB | XMT | d d, its gates contacted above, dummies' below ------------
    t0 = (W - r_top) - TAIL_CLEAR - (W + 460)
    t0 -= t0 % 10
    blk.place(tail, tx, t0)
    tup, tdn = t0 + up_c, t0 + dn_c
    for s in range(n_tail + 1):
        if s <= td or s >= n_tail - td or (s - td) % 2 == 0:
            strip_via(blk, tstrips[s], t0 + y_lo, tx)                          # vss: to the plate
        else:
            x = strip_via(blk, tstrips[s], t0 + y_mid, tx, up=True)            # tail
            blk.via(V3, x, t0 + y_mid)
    blk.box(M3, tx, t0 + y_mid - TAIL_H // 2, tx + lt, t0 + y_mid + TAIL_H // 2)
    g = [(tx + a, tx + b) for a, b in tgates]
    b_x = [gate_contact(blk, g[f], tup, "up") for f in range(td, td + BOOST_FINGERS)]
    m_x = [gate_contact(blk, g[f], tup, "up") for f in range(td + BOOST_FINGERS, n_tail - td)]
    blk.box(M1, min(b_x) - 150, tup - 130, max(b_x) + 150, tup + 130)            # nb_amp gate bus
    blk.box(M1, min(m_x) - 150, tup - 130, max(m_x) + 150, tup + 130)            # tailg gate bus
    blk.box(M2, x_na - 150, tup - 150, max(b_x) + 130, tup + 150)                # nb_amp, to the left
    blk.box(M2, min(m_x) - 130, tup - 150, x_tg + 150, tup + 150)                # tailg, to the right
    for x in b_x[::4] + m_x[::2]:
        blk.via(V1, x, tup)
    for fs in (range(td), range(n_tail - td, n_tail)):                           # dummies: vss
        xs = [gate_contact(blk, g[f], tdn, "down") for f in fs]
        blk.box(M1, min(xs) - 150, tdn - 130, max(xs) + 150, tdn + 130)           # V1.c1: 55 at the ends
        for x in xs:
            blk.via(V1, x, tdn)
    # the Metal4 tail plate: over both rows and the resistors, symmetric about the pair's centre in x
    blk.box(M4, tx, t0 + y_mid - TAIL_H // 2 - 50, tx + lt, r_top + 1000)

    # --- vss: Metal2 plate from the tail row's sources down under the row, out to the ring; Metal3 on it
    vb = t0 - VSS_BELOW
    blk.box(M2, r_x1 + 100, vb, r_x2 - 100, t0 + 400)
    blk.box(M3, tx, vb, tx + lt, t0 + 400)
    for x in range(tx + 300, tx + lt - 200, 800):
        for y in range(vb + 250, t0 - 500, 600):
            blk.via(V2, x, y)

    # --- power-down switches under the vss plate: XMCA on the left, XMS, XMC, XMSP on the right ------
    sw_top = vb - 1200                              # Activ tops of the switches
    xs0 = tx + lt - 9600
    sw = [("XMCA", "nmos", CLAMPA_W, tx + 1500), ("XMS", "nmos", SW_W, xs0),
          ("XMC", "nmos", CLAMP_W, xs0 + 2500), ("XMSP", "pmos", SWP_W, xs0 + 6500)]
    geo = {}
    for name, kind, w, x in sw:
        h = round(w * 1000)
        cell = blk.pcell(kind, w=um(w), l=um(SW_L), ng=1)
        blk.place(cell, x, sw_top - h)
        st, gt = finger_geometry(blk, cell)
        geo[name] = (x, sw_top - h, st, gt, h)
    # drains: tailg (XMS, XMC, XMSP) on Metal2 to the tailg line; nb_amp (XMCA) to the nb_amp line
    y_tg = sw_top - 500
    tg_x = [strip_via(blk, geo[n][2][1], y_tg, geo[n][0]) for n in ("XMS", "XMC", "XMSP")]
    blk.box(M2, min(tg_x) - 145, y_tg - 145, x_tg + 150, y_tg + 145)
    ca_x = strip_via(blk, geo["XMCA"][2][1], y_tg, geo["XMCA"][0])
    blk.box(M2, x_na - 150, y_tg - 145, ca_x + 145, y_tg + 145)
    for x in (x_na, x_tg):
        blk.via(V2, x, tup)
        blk.via(V2, x, y_tg)
    blk.box(M3, x_tg - 150, y_tg - 150, x_tg + 150, tup + 150)                   # tailg, down
    # sources of the clamps up to the vss plate
    for n in ("XMCA", "XMC"):
        x, yb, st, _, h = geo[n]
        xc = x + (st[0][0] + st[0][1]) // 2
        blk.box(M1, x + st[0][0], yb + h - 10, x + st[0][1], vb + 300)
        blk.box(M1, xc - 105, vb + 5, xc + 105, vb + 300)
        blk.via(V1, xc, vb + 150)
    # gates: contacts below each device, Via1 to Metal2
    gv = {}
    for name in geo:
        x, yb, st, gt, h = geo[name]
        gc = x + (gt[0][0] + gt[0][1]) // 2
        blk.box(GATPOLY, gc - 150, yb - 500, gc + 150, yb - 200)
        blk.box(GATPOLY, x + gt[0][0], yb - 200, x + gt[0][1], yb)
        blk.cont(gc, yb - 350)
        blk.box(M1, gc - 155, yb - 800, gc + 155, yb - 190)
        blk.via(V1, gc, yb - 650)
        gv[name] = (gc, yb - 650)
    y_low = min(v[1] for v in gv.values()) - 600    # core_enb (Metal3) joins XMCA, XMC and XMSP here
    # nb_core: the sources of XMS and XMSP and XMSP's well tap, on Metal3
    x_ms, yb_ms, st_ms, _, _ = geo["XMS"]
    x_mp, yb_mp, st_mp, _, _ = geo["XMSP"]
    y_nb = sw_top - 1500
    ntap_x = x_mp + st_mp[-1][1] + 70 + 900
    blk.place(blk.pcell("ntap1", w="1u", l=um(SWP_W)), ntap_x, yb_mp)
    blk.box(NWELL, x_mp - 310, yb_mp - 310, ntap_x + 1000 + 240, sw_top + 310)
    nb_x = [strip_via(blk, st, y_nb, x) for x, st in ((x_ms, st_ms[0]), (x_mp, st_mp[0]))]
    blk.box(M1, ntap_x + 100, y_nb - 145, ntap_x + 900, y_nb + 145)
    blk.via(V1, ntap_x + 500, y_nb)
    nb_x.append(ntap_x + 500)
    for xv in nb_x:
        blk.box(M2, xv - 220, y_nb - 165, xv + 220, y_nb + 165)
        blk.via(V2, xv, y_nb)
    blk.box(M3, min(nb_x) - 100, y_nb - 145, max(nb_x) + 100, y_nb + 145)
    # the ring
    r_y2 = r_top + 2000 + rw_
    r_y1 = y_low - 150 - 600 - rw_
    ptap_ring(blk, r_x1, r_y1, r_x2, r_y2, rw_)
    for y in range(vb + 250, t0 + 300, 600):         # the vss plate onto the ring's sides
        blk.via(V1, r_x1 + rw_ // 2, y)
        blk.via(V1, r_x2 - rw_ // 2, y)
    # ports at the bottom edge, outside the ring
    yp = r_y1 - 800
    (g_ca, v_ca), (g_ms, v_ms), (g_mc, v_mc), (g_mp, v_mp) = (gv[n] for n in ("XMCA", "XMS", "XMC", "XMSP"))
    blk.box(M2, g_ms - 100, yp, g_ms + 100, v_ms + 145)
    blk.port(M2, "core_en", g_ms - 100, yp, g_ms + 100, yp + 400)
    for gx_, vy in ((g_ca, v_ca), (g_mc, v_mc), (g_mp, v_mp)):
        blk.box(M2, gx_ - 145, y_low - 145, gx_ + 145, vy + 145)
        blk.via(V2, gx_, y_low)
    blk.box(M3, g_ca - 145, y_low - 145, g_mp + 145, y_low + 145)
    xe = (g_ca + g_ms) // 2
    blk.box(M3, xe - 100, yp, xe + 100, y_low)
    blk.port(M3, "core_enb", xe - 100, yp, xe + 100, yp + 400)
    xn = max(nb_x)
    blk.box(M3, xn - 100, yp, xn + 100, y_nb + 145)
    blk.port(M3, "nb_core", xn - 100, yp, xn + 100, yp + 400)
    blk.box(M3, x_na - 150, yp, x_na + 150, tup + 150)                           # nb_amp, down
    blk.port(M3, "nb_amp", x_na - 150, yp, x_na + 150, yp + 400)
    blk.port(M3, "vss", tx, vb, tx + 2000, t0 - 200)
    blk.write()
    return blk


def snapshot(name, width=1000):
    """doc/layout_{name}.png from build/gds/{name}.gds, in the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(OUT / f"{name}.gds"), True)
    view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.bbox()
    height = max(120, round(width * box.height() / box.width()))
    view.save_image(f"doc/layout_{name}.png", width, height)
    print(f"wrote doc/layout_{name}.png")


def main(args):
    png = "--png" in args
    names = [a for a in args if a != "--png"] or ["cbank", "fbank", "core"]
    draw = {"cbank": draw_cbank, "fbank": draw_fbank, "core": draw_core}
    for name in names:
        if name not in draw:
            raise SystemExit(f"no cell {name}; cells: {', '.join(draw)}")
        draw[name]()
        if png:
            snapshot(name, 1600 if name == "fbank" else 1000)


if __name__ == "__main__":
    main(sys.argv[1:])
