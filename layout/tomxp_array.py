#!/usr/bin/env python3
"""Draws tomxp_array: 16 x 16 9T cells, the replica column and the dummy ring, on IHP SG13G2.

    python3 layout/tomxp_array.py            writes build/layout/tomxp_array.gds
    python3 layout/tomxp_array.py --png      also doc/array_cell.png and doc/array_corner.png

One core cell (devices, contacts, Metal1 inside the cell) is drawn once. Three small personality
cells put it on its lines: tomxp_cell (a data cell), tomxp_repcell (the replica: latch unpowered,
read stack gated by RRBL, RWL and VDDA) and tomxp_dummy (every pin at VSS). The wells and substrate
are tied in every cell: a p+ tie under the VSS rail, an n+ tie under the VDD rail.

Layers: Metal1 inside the cell and the rails (horizontal), Metal2 the column lines BL, BLB, SBL
(vertical), Metal3 the row lines WL, RWL (horizontal), Metal5 the column select RBL (vertical), over
the cell's read stack where no Metal2 line runs below it: off Metal2, RBL no longer lies 0.32 um
from the next column's BL (6.63 fF) nor beside its own SBL (1.91 fF), review D4; on Metal5 rather
than Metal4 it lies two levels further from the rows' Metal3 lines (12.38 against 12.63 fF: most of
RBL's wiring capacitance is its via stack's pads and gate contact, not its line). Metal4 is empty but
for those pads. Rows are mirrored in y so that two rows share each rail; columns are repeated without
mirroring, so each column has the same track order: BL, [WL via], BLB, SBL, [RWL strap], [RBL via
stack under its Metal5 line].
Units are um; the kit's rule names are given as (Act.b).
"""
import argparse
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/tomxp_array.gds"

L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
     "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
     "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
     "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal5.pin": (67, 2), "prBoundary": (189, 0)}

W = 7.17   # cell pitch along a row: the two inverters (4.66), the read stack (1.98), SBL 0.62 from BLB
H = 2.92   # cell pitch along a column: p+ tie, nMOS, contact band, pMOS, pSD.i margin, n+ tie
ROWS, COLS = 16, 16
VIA = 0.19  # Via1 to Via4 are fixed squares (V1.a)

ly = db.Layout()
ly.dbu = 0.001


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(ly.layer(*L[layer])).insert(db.DBox(x1, y1, x2, y2))


def via(cell, layer, x, y):
    box(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def cont(cell, x1, y1):
    """A 0.16 um contact (Cnt.a) with its lower left corner at x1, y1."""
    box(cell, "Cont", x1, y1, x1 + 0.16, y1 + 0.16)


# ---------------------------------------------------------------- core cell
core = ly.create_cell("tomxp_core")
N0 = 0.66   # nMOS Activ bottom: poly WL pads below it (Cnt.e 0.14) and 0.18 Metal1 to the VSS rail
P0 = 2.265  # pMOS channel bottom: the QB poly contact below it keeps Cnt.e, Metal1 pads keep M1.b
R = 5.27    # read stack's left edge: 0.61 past the latch (Act.b needs 0.21), so that SBL lies 0.62 from BLB

# rails and ties: Activ strips shared with the mirrored row, contacts every 0.42 um (Cnt.b, LU.c)
for yy in (0.0, H):                                       # p+ tie under VSS, n+ tie under VDD
    box(core, "Activ", 0, yy - 0.15, W, yy + 0.15)        # 0.30: a contact and Cnt.c both sides
    box(core, "Metal1", 0, yy - 0.14, W, yy + 0.14)       # 0.28: under 0.30, so M1.e does not apply
    for k in range(17):
        cont(core, 0.13 + 0.42 * k, yy - 0.08)
box(core, "pSD", -0.03, -0.18, W + 0.03, 0.18)             # p+ tie: pSD.c1 0.03, overlaps its neighbour
box(core, "NWell", -0.30, 1.70, W + 0.30, H + 0.39)       # NW.e 0.24 past the tie at an outer row; NW.d to nMOS
box(core, "pSD", 0.61, 1.96, 4.19, 2.72)                  # pSD.i: 0.30 around the pMOS gates; pSD.d1 to the n+ tie

# nMOS strip: BL | ax_q (WL) | Q | pd_q (QB) | VSS | pd_qb (Q) | QB | ax_qb (WL) | BLB
box(core, "Activ", 0.30, N0, 0.94, N0 + 0.40)             # access: w = 0.40
box(core, "Activ", 0.94, N0, 3.86, N0 + 0.60)             # pull-downs: w = 0.60, widened 0.24 before the gates (Act.c)
box(core, "Activ", 3.86, N0, 4.66, N0 + 0.40)             # access: w = 0.40
for x in (0.37, 0.88, 3.76, 4.43):                        # BL, Q, QB, BLB: 0.11 from the gates (Cnt.f)
    cont(core, x, N0 + 0.12)
for x in (1.42, 3.22):                                    # the pull-downs' VSS
    cont(core, x, N0 + 0.22)
# pMOS strip, dog-bone: 0.30 pads at the contacts (Cnt.c), 0.15 channel; pads 0.07 from the gates (Gat.d)
box(core, "Activ", 0.81, P0, 3.99, P0 + 0.15)             # pull-ups: w = 0.15, the narrowest Activ (Act.a)
for x in (0.81, 2.25, 3.69):                              # Q, VDD, QB pads
    box(core, "Activ", x, P0 - 0.075, x + 0.30, P0 + 0.225)
    cont(core, x + 0.07, P0 - 0.005)
# read stack: SBL | RWL | X | RBL | Y | QB | VSS, l = 0.25. The row's RWL device sits on SBL, so that
# only the selected row's device touches it (review D1). RWL and RBL devices w = 0.20 (their gates are
# the lines' load), the QB device w = 0.30: the strip is 0.20 wide from 0.07 past the SBL contact's
# pad (Gat.d, as the pMOS dog-bone) to 0.07 past the RBL gate, then 0.30 under the QB gate and the VSS
# contact; the step lies 0.23 before the QB gate (Act.c), so the Y gap is 0.30 and the X gap 0.25.
# The SBL contact sits 0.03 left of where it was, so that its pad keeps Cnt.c and ends 0.07 before RWL
box(core, "Activ", R - 0.03, N0, R + 1.98, N0 + 0.20)
box(core, "Activ", R - 0.03, N0, R + 0.27, N0 + 0.30)     # SBL contact pad (Cnt.c)
box(core, "Activ", R + 1.16, N0, R + 1.98, N0 + 0.30)     # QB device and VSS contact
cont(core, R + 0.04, N0 + 0.07)                           # SBL
cont(core, R + 1.75, N0 + 0.07)                           # VSS

# poly. Access gates l = 0.13 with their WL pads below the strip
for x in (0.64, 4.03):
    box(core, "GatPoly", x, 0.48, x + 0.13, N0 + 0.40 + 0.18)   # Gat.c end cap 0.18
    box(core, "GatPoly", x - 0.085, 0.29, x + 0.215, 0.59)      # pad: Cnt.d 0.07, Gat.d 0.07 to the strip
    cont(core, x - 0.015, 0.36)
# QB: pd_q (l = 0.13) and pu_q (l = 1.0) on one poly; contacted to the right at y = 1.92
box(core, "GatPoly", 1.18, 0.48, 1.31, P0 - 0.18)
box(core, "GatPoly", 1.18, P0 - 0.18, 2.18, P0 + 0.15 + 0.18)
box(core, "GatPoly", 1.18, 1.77, 1.71, P0 - 0.18)
cont(core, 1.48, 1.84)
# Q: pd_qb and pu_qb; contacted to the left at y = 1.48, so that the Q and QB wires do not cross
box(core, "GatPoly", 3.49, 0.48, 3.62, P0 - 0.18)
box(core, "GatPoly", 2.62, P0 - 0.18, 3.62, P0 + 0.15 + 0.18)
box(core, "GatPoly", 3.09, 1.33, 3.62, 1.63)
cont(core, 3.16, 1.40)
# read gates: RWL contacted below the stack, RBL above it, QB higher still (staggered for Gat.b)
box(core, "GatPoly", R + 0.34, 0.29, R + 0.59, N0 + 0.30 + 0.18)
box(core, "GatPoly", R + 0.34, 0.29, R + 0.66, 0.59)
cont(core, R + 0.43, 0.36)
box(core, "GatPoly", R + 0.84, 0.48, R + 1.09, 1.33)
box(core, "GatPoly", R + 0.815, 1.03, R + 1.115, 1.33)
cont(core, R + 0.885, 1.10)
box(core, "GatPoly", R + 1.39, 0.48, R + 1.64, 2.07)
box(core, "GatPoly", R + 1.365, 1.77, R + 1.665, 2.07)
cont(core, R + 1.435, 1.84)

# Metal1
box(core, "Metal1", 0.88, N0 + 0.07, 1.04, P0 + 0.205)    # Q: nMOS drain to pMOS drain
box(core, "Metal1", 0.88, 1.35, 3.37, 1.61)               # Q to the Q gate's contact
box(core, "Metal1", 3.76, N0 + 0.07, 3.92, P0 + 0.205)    # QB: nMOS drain to pMOS drain
box(core, "Metal1", 1.43, 1.79, 3.92, 2.05)               # QB to the QB gate's contact
for x in (1.42, 3.22):                                    # pull-down sources to the VSS rail
    box(core, "Metal1", x, 0, x + 0.16, N0 + 0.43)
box(core, "Metal1", 1.395, 0.0, 1.605, 0.59)              # a Via1 landing on VSS (dummy and replica ties), V1.c1
box(core, "Metal1", R + 1.75, 0, R + 1.91, N0 + 0.28)     # read stack source to the VSS rail
box(core, "Metal1", 2.25, 2.26, 2.55, 2.56)               # pMOS source pad (0.09 um2, M1.d)
box(core, "Metal1", 0.37, N0 + 0.07, 0.53, 1.395)         # BL drain, up and left to its Via1
box(core, "Metal1", 0.095, 1.105, 0.53, 1.395)
box(core, "Metal1", 4.43, 0.715, 4.705, 1.05)             # BLB drain and its Via1
box(core, "Metal1", R + 0.015, 0.68, R + 0.255, 1.145)    # SBL drain and its Via1, 0.21 from BLB's (M1.b)
for x in (0.705, 4.095):                                  # WL pads, wide for M1.d
    box(core, "Metal1", x - 0.225, 0.335, x + 0.225, 0.545)
box(core, "Metal1", R + 0.38, 0.335, R + 1.065, 0.545)    # RWL pad, 0.184 from the SBL pad's corner, on to its Via1
box(core, "Metal1", R + 0.835, 1.075, R + 1.615, 1.285)   # RBL pad, on to its Via1; 0.19 from the VSS strap's corner

# via points: (x, y) of each pin's Via1
# RWL's Via1 and Metal2 strap 0.57 from the SBL track (at 0.21, the strap put 0.39 fF a row on SBL);
# RBL's via stack 0.26 from that strap and 0.34 from the next column's BL (M2.b 0.21)
V_BL, V_BLB, V_SBL, V_RBL = (0.20, 1.25), (4.60, 0.86), (R + 0.15, 1.00), (R + 1.47, 1.18)
V_WL = [(0.705, 0.44), (4.095, 0.44)]
V_RWL, V_VDD, V_VSS = (R + 0.92, 0.44), (2.40, 2.41), (1.50, 0.44)
X_BL, X_BLB, X_SBL = 0.20, 4.60, R + 0.15     # Metal2 column tracks, 0.21 from any pad (M2.b)
X_RBL = V_RBL[0]
# RBL's Metal5 track, over its via stack: the nearest Metal2 lines below it are the RWL strap (0.35 um
# to the side) and the next column's BL (0.43), three levels down; the rows' Metal3 lines cross it
# two levels down
Y_WL, Y_RWL = 0.44, 1.70    # Metal3 row tracks: RWL 1.06 from WL (18.6 fF extracted, not 21.7 at 1.18)


def read_lines(c):
    """The read stack's SBL, RWL and RBL (RSBL, RWL and RRBL in the replica) on their lines. RWL: Via1
    on its pad below the stack, a Metal2 strap up beside the SBL track, Via2 onto the Metal3 row line.
    RBL: Via1 to Via4 stacked on its pad above the stack, on 0.38 um Metal2, Metal3 and Metal4 pads
    (M2.d, M3.d, M4.d), under the Metal5 line. The Metal3 and Metal4 pads sit 0.09 below the via
    (0.32 from the RWL line and 0.36 from WL, against 0.23 and 0.45 centred): RBL 0.15 fF and RWL
    0.35 fF less, the pads' coupling shared between two static lines."""
    via(c, "Via1", *V_SBL)
    x, y = V_RWL
    via(c, "Via1", x, y)
    box(c, "Metal2", x - 0.10, y - 0.145, x + 0.10, Y_RWL + 0.145)
    via(c, "Via2", x, Y_RWL)
    x, y = V_RBL
    for v in ("Via1", "Via2", "Via3", "Via4"):
        via(c, v, x, y)
    box(c, "Metal2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    for m in ("Metal3", "Metal4"):
        box(c, m, x - 0.19, y - 0.28, x + 0.19, y + 0.10)


def personality(name, data):
    """The core with its pins joined: data cells to their lines; otherwise the ties of dummy and replica."""
    c = ly.create_cell(name)
    c.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
    box(c, "prBoundary", 0, 0, W, H)
    if data:
        box(c, "Metal1", 2.32, 2.56, 2.48, H)             # pMOS sources to the VDD rail
        box(c, "Metal1", 3.92, 1.79, R + 1.645, 2.05)     # latch QB to the read stack's QB gate
        for v in (V_BL, V_BLB, *V_WL):
            via(c, "Via1", *v)
        for x, y in V_WL:                                 # Via1 + Via2 stacks on 0.38 um pads (M2.d)
            box(c, "Metal2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
            via(c, "Via2", x, y)
        read_lines(c)
        return c
    # dummy and replica: BL, BLB, both WL gates and the pMOS sources to VSS on one Metal2 bar
    for v in (V_BL, V_BLB, *V_WL, V_VDD, V_VSS):
        via(c, "Via1", *v)
    box(c, "Metal2", 0.10, 0.34, X_BLB + 0.10, 0.54)
    box(c, "Metal2", X_BL - 0.10, 0.34, X_BL + 0.10, V_BL[1] + 0.145)
    box(c, "Metal2", X_BLB - 0.10, 0.34, X_BLB + 0.10, V_BLB[1] + 0.145)
    box(c, "Metal2", 2.30, 0.34, 2.50, V_VDD[1] + 0.145)
    return c


cell = personality("tomxp_cell", True)
rep = personality("tomxp_repcell", False)
read_lines(rep)                                           # RSBL, RRBL and the row's RWL, as in a data cell
box(rep, "Metal1", R + 1.435, 1.79, R + 1.595, H)         # the read stack's QB gate to VDDA
dummy = personality("tomxp_dummy", False)
for v in (V_SBL, V_RBL, V_RWL):                           # SBL, RBL, RWL to VSS too
    via(dummy, "Via1", *v)
box(dummy, "Metal2", 4.60, 0.34, V_RWL[0] + 0.145, 0.54)   # the VSS bar on to the RWL pad's via
box(dummy, "Metal2", X_SBL - 0.10, 0.34, X_SBL + 0.10, 1.28)
box(dummy, "Metal2", X_SBL - 0.10, 1.08, V_RBL[0] + 0.145, 1.28)  # and over to the RBL pad's via
box(dummy, "Metal1", 3.92, 1.79, R + 1.645, 2.05)         # the same read gate wiring as a data cell

# ---------------------------------------------------------------- array
top = ly.create_cell("tomxp_array")
NS_X, NS_Y = COLS + 3, ROWS + 2          # slots: dummy, 16 columns, replica, dummy; dummy row, 16 rows, dummy row


def place(c, sx, sy):
    """Slot (sx, sy). Even slot rows are mirrored: rails alternate VDD (even multiples of H) and VSS."""
    x, y = sx * W, sy * H
    t = db.DTrans(db.DTrans.M0, x, y + H) if sy % 2 == 0 else db.DTrans(x, y)
    top.insert(db.DCellInstArray(c.cell_index(), t))


for sy in range(NS_Y):
    for sx in range(NS_X):
        real_row = 1 <= sy <= ROWS
        kind = dummy if not real_row or sx in (0, NS_X - 1) else rep if sx == COLS + 1 else cell
        place(kind, sx, sy)


def local_y(sy, y):
    return sy * H + (H - y if sy % 2 == 0 else y)


def pin(layer, name, x1, y1, x2, y2, at):
    box(top, layer, x1, y1, x2, y2)
    box(top, layer + ".pin", x1, y1, x2, y2)
    top.shapes(ly.layer(*L[layer + ".pin"])).insert(db.DText(name, db.DTrans(*at)))


y0, y1 = H, (ROWS + 1) * H               # column lines run over the 16 rows only
for c in range(COLS + 1):
    x = (c + 1) * W
    names = {"BL": f"BL{c}", "BLB": f"BLB{c}", "SBL": f"SBL{c}", "RBL": f"RBL{c}"} if c < COLS else \
        {"SBL": "RSBL", "RBL": "RRBL"}
    for key, name in names.items():
        xt = x + {"BL": X_BL, "BLB": X_BLB, "SBL": X_SBL, "RBL": X_RBL}[key]
        pin("Metal5" if key == "RBL" else "Metal2", name, xt - 0.10, y0, xt + 0.10, y1, (xt, y0 + 0.2))
for r in range(ROWS):
    sy = r + 1
    for name, yy, last in ((f"WL{r}", Y_WL, COLS), (f"RWL{r}", Y_RWL, COLS + 1)):
        yc = local_y(sy, yy)
        # from the array's decoder-side edge, over the left dummy (no via there)
        pin("Metal3", name, 0.10, yc - 0.10, (last + 1) * W - 0.10, yc + 0.10, (0.3, yc))

# supply straps left of the array: every VSS rail (odd multiples of H) and VDD rail (even) joined
XS_VSS, XS_VDD = -0.80, -1.80                  # 0.70 straps, 0.30 apart (M2.e)
for k in range(NS_Y + 1):
    yc, xs = k * H, XS_VSS if k % 2 else XS_VDD
    box(top, "Metal1", xs - 0.35, yc - 0.14, 0, yc + 0.14)
    for dx in (-0.205, 0.205):                            # two vias 0.22 apart (V1.b)
        via(top, "Via1", xs + dx, yc)
pin("Metal2", "VSS", XS_VSS - 0.35, H - 0.30, XS_VSS + 0.35, NS_Y * H - H + 0.30, (XS_VSS, H))
pin("Metal2", "VDDA", XS_VDD - 0.35, -0.30, XS_VDD + 0.35, NS_Y * H + 0.30, (XS_VDD, 0))


def png(path, region, scale):
    """A picture of region (um) at scale pixels per um, in the kit's layer colours."""
    import os
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_box(region)
    view.save_image(str(path), int(region.width() * scale), int(region.height() * scale))


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--png", action="store_true", help="also write doc/array_cell.png and doc/array_corner.png")
    args = ap.parse_args()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(GDS))
    size = top.dbbox()
    print(f"wrote {GDS.relative_to(ROOT)}: cell {W} x {H} um, array {size.width():.2f} x {size.height():.2f} um")
    if args.png:
        png(ROOT / "doc/array_cell.png", db.DBox(W - 0.3, H - 0.3, 2 * W + 0.3, 2 * H + 0.3), 110)  # row 0, column 0
        png(ROOT / "doc/array_corner.png", db.DBox(-2.3, -0.5, 3 * W, 4 * H), 40)  # straps, dummies, rows 0-2
