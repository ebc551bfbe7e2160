#!/usr/bin/env python3
# ============================================================================
# rnv8t_tile.py : drawn 4 x 4 Rnv8T tile and its PNG
# ============================================================================
"""Writes build/layout/rnv8t_tile.gds and, with --png, doc/tile_layout.png.

Usage: $PYTHON_EXE layout/rnv8t_tile.py [GDS] [--png PNG]
"""

import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# device sizes (um), as in cells/rnv8t_cell.spice
# ----------------------------------------------------------------------------
PU_W, PU_L = 0.8, 0.35
PD_W, PD_L = 1.6, 0.13
PG_W, PG_L = 0.8, 0.13
SW_W, SW_L = 1.0, 0.13

# ----------------------------------------------------------------------------
# kit rules used (um)
# ----------------------------------------------------------------------------
CONT = 0.16             # Cnt.a
CONT_SPACE = 0.18       # Cnt.b
CONT_GATE = 0.11        # Cnt.f
ACT_CONT = 0.07         # Cnt.c
ACT_SPACE = 0.21        # Act.b
ACT_EXT = 0.25          # Act.c (0.23) with a margin
POLY_CONT = 0.07        # Cnt.d
CONT_POLY_ACT = 0.14    # Cnt.e
POLY_SPACE = 0.18       # Gat.b
POLY_END = 0.18         # Gat.c
POLY_ACT = 0.07         # Gat.d
NWELL_P = 0.31          # NW.c
NWELL_N = 0.31          # NW.d
NWELL_TIE = 0.24        # NW.e
PSD_GATE = 0.30         # pSD.i
M1_SPACE = 0.18         # M1.b
M1_END = 0.05           # M1.c1, V1.c1
VIA = 0.19              # V1.a, Vn.a
VIA_SIDE = 0.01         # V1.c
MX_SPACE = 0.21         # M2.b, M3.b
MX_PAD = 0.38           # M2.d: 0.144 um2
WIDE_SPACE = 0.24       # M3.e beside a line wider than 0.39 um

# ----------------------------------------------------------------------------
# lines and rails
# ----------------------------------------------------------------------------
# A restore draws VDDA into every cell of a row at once, so both rails are
# drawn far wider than the wordlines; VDDA is shared by the two rows that
# share an NWell and spans both.
VSS_RAIL = 1.10
VDDA_RAIL = 1.90
LINE = 0.30             # wl and swl on Metal3
BITLINE = 0.22          # Metal2
STRAP = 0.30            # Metal4 supply straps over the tie column

# ----------------------------------------------------------------------------
# layers (IHP SG13G2 layer map)
# ----------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
    "metal1_pin": (8, 2), "metal1_text": (8, 25), "psd": (14, 0), "via1": (19, 0),
    "metal2": (10, 0), "metal2_pin": (10, 2), "metal2_text": (10, 25), "via2": (29, 0),
    "metal3": (30, 0), "metal3_pin": (30, 2), "metal3_text": (30, 25), "nwell": (31, 0),
    "via3": (49, 0), "metal4": (50, 0),
}

TILE = 4


def nm(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def contacts(self, x0, y0, y1, limit=None):
        """A column of contacts at x0, filling y0..y1 from the bottom, centred."""
        count = max(1, int((y1 - y0 + CONT_SPACE + 1e-9) // (CONT + CONT_SPACE)))
        if limit:
            count = min(count, limit)
        span = count * CONT + (count - 1) * CONT_SPACE
        start = round((y0 + (y1 - y0 - span) / 2) / 0.005) * 0.005
        for index in range(count):
            y = start + index * (CONT + CONT_SPACE)
            self.box("cont", x0, y, x0 + CONT, y + CONT)
        return start, start + span

    def via_stack(self, xc, yc, top, pad=(MX_PAD, MX_PAD)):
        """Via1 (and Via2 when top is metal3) centred at xc, yc, on a Metal2 pad."""
        half = VIA / 2
        self.box("via1", xc - half, yc - half, xc + half, yc + half)
        if pad:
            self.box("metal2", xc - pad[0] / 2, yc - pad[1] / 2, xc + pad[0] / 2, yc + pad[1] / 2)
        if top == "metal3":
            self.box("via2", xc - half, yc - half, xc + half, yc + half)

    def label(self, layer, name, x, y, size=0.1):
        pin = self.layout.layer(*LAYERS[f"{layer}_pin"])
        text = self.layout.layer(*LAYERS[f"{layer}_text"])
        self.cell.shapes(pin).insert(db.Box(nm(x - size), nm(y - size), nm(x + size), nm(y + size)))
        self.cell.shapes(text).insert(db.Text(name, db.Trans(nm(x), nm(y))))


# ----------------------------------------------------------------------------
# cell geometry
# ----------------------------------------------------------------------------
# The latch and switch gates are vertical. Each half holds an access strip
# at the cell's outer edge, crossed by the horizontal wordline poly, with the
# bitline contact on the row boundary shared with the mirrored row. Above it
# the switch sits in line, and the q diffusion runs up between the switch
# and pull-down gates to its contacts at the top of the pull-down, whose
# source is the VSS contact shared by both halves at the centre. The
# pull-ups lie in the NWell that the mirrored row above shares. One half is
# the mirror of the other.

# columns of the left half
X_ACT = ACT_SPACE / 2                   # outer edge of the access strip
C_OUT = X_ACT + ACT_CONT                # bitline and ml contacts
G_SW = C_OUT + CONT + CONT_GATE
X_QSIDE = G_SW + SW_L + POLY_ACT        # q diffusion beside the switch gate's end cap
STRIP_RIGHT = X_ACT + PG_W
# the pull-down drain reaches back to the switch gate's end cap (Act.c)
G_PD = X_QSIDE + 0.235
C_MID = G_PD + PD_L + CONT_GATE         # VSS and VDDA contacts
G_PU = G_PD + PD_L - PU_L
C_QP = G_PU - CONT_GATE - CONT
X_P = C_QP - ACT_CONT
SWL_POLY = 0.065                        # half width of the switch-wordline poly on the edge
X_QTOP = SWL_POLY + POLY_ACT            # q diffusion above the switch
C_Q = (X_QTOP + ACT_CONT, G_PD - CONT_GATE - 0.05 - CONT)     # storage-node contacts

# cross-coupling: a contact on each gate in the NWell gap, the q riser to
# the pull-up drain to its left
GATE_CONT = G_PD
GATE_PAD = (GATE_CONT - POLY_CONT, GATE_CONT + CONT + POLY_CONT)
RISER = (GATE_CONT - M1_SPACE - CONT, GATE_CONT - M1_SPACE)
HALF = max(C_MID + CONT / 2, GATE_PAD[1] + POLY_SPACE / 2)
WIDTH = round(2 * HALF, 2)
XC = WIDTH / 2
BL_X = 0.465                            # bitline centre, clear of the edge pad and the q jumper


def mirror(x):
    return WIDTH - x


# rows (y), from the shared bitline contact at the bottom edge
WL_LINE = CONT / 2 + CONT_GATE
WL_TOP = WL_LINE + PG_L
STRIP_TOP = WL_TOP + ACT_EXT
SW_BOT = STRIP_TOP + POLY_ACT + POLY_END
SW_TOP = SW_BOT + SW_W
SWL_PIECE = (SW_TOP + POLY_ACT, SW_TOP + POLY_ACT + 0.13)
Q_BOT = SWL_PIECE[1] + POLY_ACT        # q diffusion above the switch-wordline poly
PD_BOT = max(STRIP_TOP + POLY_ACT + POLY_END, Q_BOT + ACT_CONT + CONT + ACT_CONT - PD_W)
N_TOP = PD_BOT + PD_W
GATE_Y = N_TOP + 0.21                   # gate contacts in the NWell gap
SWL_Y = N_TOP + 0.20                    # switch-wordline contact, on the cell edge
P_BOT = N_TOP + NWELL_N + NWELL_P
P_TOP = P_BOT + PU_W
HEIGHT = round(P_TOP + POLY_END + POLY_SPACE / 2, 2)

# Metal1 of the cross-coupling
Q_CONT_Y = Q_BOT + ACT_CONT
BAR = (Q_CONT_Y - M1_END, Q_CONT_Y + CONT + M1_END)     # q bar over the top contacts
GATE_M1 = (GATE_Y - M1_END, GATE_Y + CONT + M1_END)
JUMP_VIA_X = GATE_CONT + CONT + M1_SPACE + VIA_SIDE     # q jumper via on the right gate
QB_WIRE = (GATE_M1[1] + 0.025 + M1_SPACE, GATE_M1[1] + 0.025 + M1_SPACE + CONT)

# rails (y in the cell)
WL_Y = (WL_LINE + WL_TOP) / 2
VSS_Y = 1.35


def draw_cell(draw):
    # --- diffusion
    for flip in (False, True):
        def box(layer, x0, y0, x1, y1):
            if flip:
                x0, x1 = mirror(x0), mirror(x1)
            draw.box(layer, x0, y0, x1, y1)

        # access strip, across the bottom edge into the mirrored row
        box("activ", X_ACT, -(CONT / 2 + ACT_CONT), STRIP_RIGHT, STRIP_TOP)
        # q bridge from the access drain up into the pull-down
        box("activ", X_QSIDE, STRIP_TOP - 0.07, G_PD - POLY_ACT, PD_BOT + 0.07)
        # switch, sharing the q diffusion with the pull-down
        box("activ", X_ACT, SW_BOT, X_QSIDE + 0.05, SW_TOP)
        # q diffusion above the switch, for the storage-node contacts
        box("activ", X_QTOP, Q_BOT, X_QSIDE + 0.05, N_TOP)
    draw.box("activ", X_QSIDE, PD_BOT, mirror(X_QSIDE), N_TOP)
    draw.box("activ", X_P, P_BOT, mirror(X_P), P_TOP)
    # past the cell edge, for the pull-ups in the tile's last column
    draw.box("nwell", -0.05, N_TOP + NWELL_N, WIDTH + 0.05, HEIGHT)
    draw.box("psd", 0, P_BOT - PSD_GATE, WIDTH, HEIGHT)

    # --- poly
    # wordline across the row, one line through every cell of the tile
    draw.box("gatpoly", -0.08, WL_LINE, WIDTH + 0.08, WL_TOP)
    for flip in (False, True):
        def box(layer, x0, y0, x1, y1):
            if flip:
                x0, x1 = mirror(x0), mirror(x1)
            draw.box(layer, x0, y0, x1, y1)

        # switch gate, out to the cell edge and up the edge to the contact in
        # the NWell gap that it shares with the mirrored neighbour
        box("gatpoly", G_SW, SW_BOT - POLY_END, G_SW + SW_L, SWL_PIECE[1])
        box("gatpoly", -SWL_POLY, SWL_PIECE[0], G_SW + SW_L, SWL_PIECE[1])
        box("gatpoly", -SWL_POLY, SWL_PIECE[0], SWL_POLY, SWL_Y)
        box("gatpoly", -0.15, SWL_Y - POLY_CONT, 0.15, SWL_Y + CONT + POLY_CONT)
        box("cont", -CONT / 2, SWL_Y, CONT / 2, SWL_Y + CONT)
        # pull-down and pull-up, one line widening in the NWell gap
        box("gatpoly", G_PD, STRIP_TOP + POLY_ACT, G_PD + PD_L, P_BOT - POLY_END)
        box("gatpoly", G_PU, P_BOT - POLY_END, G_PD + PD_L, P_TOP + POLY_END)
        box("gatpoly", GATE_PAD[0], GATE_Y - POLY_CONT, GATE_PAD[1], GATE_Y + CONT + POLY_CONT)
        box("cont", GATE_CONT, GATE_Y, GATE_CONT + CONT, GATE_Y + CONT)

    # --- diffusion contacts and first metal
    for flip in (False, True):
        def box(layer, x0, y0, x1, y1):
            if flip:
                x0, x1 = mirror(x0), mirror(x1)
            draw.box(layer, x0, y0, x1, y1)

        def contacts(x0, y0, y1, limit=None):
            if flip:
                x0 = mirror(x0) - CONT
            return draw.contacts(x0, y0, y1, limit)

        # bitline, two contacts on the row boundary
        for x in (C_OUT, C_OUT + CONT + CONT_SPACE):
            box("cont", x, -CONT / 2, x + CONT, CONT / 2)
        box("metal1", C_OUT - M1_END, -0.105, C_OUT + 2 * CONT + CONT_SPACE + M1_END, 0.105)
        # memristor terminal (ml, mr)
        low, high = contacts(C_OUT, SW_BOT + ACT_CONT, SW_TOP - ACT_CONT)
        box("metal1", C_OUT, low - M1_END, C_OUT + CONT, high + M1_END)
        # storage node: two contacts above the switch, riser to the pull-up drain
        for x in C_Q:
            box("cont", x, Q_CONT_Y, x + CONT, Q_CONT_Y + CONT)
        box("metal1", C_Q[0], BAR[0], C_Q[1] + CONT, BAR[1])
        low, high = contacts(C_QP, P_BOT + ACT_CONT, P_TOP - ACT_CONT)
        box("metal1", C_QP, low - M1_END, RISER[1], high + M1_END)
        box("metal1", RISER[0], BAR[0], RISER[1], high + M1_END)
        # switch-wordline contact pad on the edge
        box("metal1", -0.145, SWL_Y - 0.07, 0.145, SWL_Y + CONT + 0.09)

    # cross-coupling: q reaches the right gate through a Metal2 jumper over
    # the bar, qb reaches the left gate above the gate contacts; the left and
    # right devices stay mirror images
    jump_left = BL_X + BITLINE / 2 + MX_SPACE + 0.005
    draw.box("metal1", C_Q[1], BAR[0], jump_left + VIA + M1_END, BAR[1])
    draw.box("via1", jump_left, BAR[0] + 0.025, jump_left + VIA, BAR[0] + 0.025 + VIA)
    right = mirror(GATE_CONT + CONT)
    via_y = GATE_Y + CONT / 2 - VIA / 2
    draw.box("metal1", JUMP_VIA_X - VIA_SIDE, GATE_M1[0] - 0.035, right + CONT, GATE_M1[1] + 0.025)
    draw.box("via1", JUMP_VIA_X, via_y, JUMP_VIA_X + VIA, via_y + VIA)
    draw.box("metal2", jump_left - 0.005, BAR[0] + 0.025 - M1_END, JUMP_VIA_X + VIA + 0.005, via_y + VIA + M1_END)
    draw.box("metal1", GATE_CONT, GATE_M1[0], GATE_CONT + CONT, QB_WIRE[1])
    draw.box("metal1", GATE_CONT, QB_WIRE[0], mirror(RISER[0]), QB_WIRE[1])

    # VSS between the pull-downs, kept below the q bar
    low, high = draw.contacts(XC - CONT / 2, PD_BOT + ACT_CONT, BAR[0] - M1_SPACE - M1_END)
    draw.box("metal1", XC - CONT / 2, low - M1_END, XC + CONT / 2, high + M1_END)
    draw.box("metal1", XC - 0.105, VSS_Y - 0.145, XC + 0.105, VSS_Y + 0.145)
    # VDDA between the pull-ups, above the qb wire, up to the shared via on the edge
    low, high = draw.contacts(XC - CONT / 2, QB_WIRE[1] + M1_SPACE + M1_END, P_TOP - ACT_CONT, limit=1)
    draw.box("metal1", XC - CONT / 2, low - M1_END, XC + CONT / 2, HEIGHT)
    draw.box("metal1", XC - 0.105, HEIGHT - 0.145, XC + 0.105, HEIGHT + 0.145)

    # --- Metal2 and Metal3
    for x in (BL_X, mirror(BL_X)):
        draw.via_stack(x, 0, "metal2", pad=None)
        draw.box("metal2", x - BITLINE / 2, -VIA / 2 - M1_END, x + BITLINE / 2, HEIGHT)
    swl_y = SWL_Y + CONT / 2
    for x in (0, WIDTH):
        draw.via_stack(x, swl_y, "metal3", pad=(0.24, 0.60))
    draw.via_stack(XC, VSS_Y, "metal3")
    draw.via_stack(XC, HEIGHT, "metal3")
    return {"swl": swl_y, "wl": WL_Y, "vss": VSS_Y, "vdda": HEIGHT}


# ----------------------------------------------------------------------------
# tie column
# ----------------------------------------------------------------------------
# One substrate tie and one NWell tie a row, at the tile's left edge, each
# with its via stack to the row's rail. The wordline poly is contacted here
# only; it runs through the four cells of the row. The rails of the four rows
# are joined by Metal4 straps over the column, because the wordline and tie
# pads leave no room for Metal2 ones.
WL_CONT_X = -0.30                       # wordline contact centre
TIE_X0, TIE_X1 = -0.585, -0.285         # tie diffusion, one contact wide
TIE_WIDTH = 0.90
VSS_STRAP = -TIE_WIDTH + 0.05 + STRAP / 2
VDDA_STRAP = VSS_STRAP + STRAP + MX_SPACE


def draw_tie(draw, rails):
    # wordline contact on the end of the row's poly
    draw.box("gatpoly", WL_CONT_X, WL_LINE, 0, WL_TOP)
    draw.box("gatpoly", WL_CONT_X - 0.15, WL_Y - 0.15, WL_CONT_X + 0.15, WL_Y + 0.15)
    draw.box("cont", WL_CONT_X - CONT / 2, WL_Y - CONT / 2, WL_CONT_X + CONT / 2, WL_Y + CONT / 2)
    draw.box("metal1", WL_CONT_X - 0.145, WL_Y - 0.16, WL_CONT_X + 0.145, WL_Y + 0.16)
    draw.via_stack(WL_CONT_X, WL_Y, "metal3", pad=None)
    draw.box("metal2", WL_CONT_X - 0.10, WL_Y - 0.145, BL_X - BITLINE / 2 - MX_SPACE, WL_Y + 0.145)

    # substrate tie beside the pull-down
    tie_x = (TIE_X0 + TIE_X1) / 2
    y0, y1 = PD_BOT, N_TOP - 0.10
    draw.box("activ", TIE_X0, y0, TIE_X1, y1)
    draw.box("psd", TIE_X0 - 0.10, y0 - 0.10, TIE_X1 + 0.10, y1 + 0.10)
    low, high = draw.contacts(tie_x - CONT / 2, y0 + ACT_CONT, y1 - ACT_CONT)
    draw.box("metal1", tie_x - 0.105, low - M1_END, tie_x + 0.105, high + M1_END)
    draw.via_stack(tie_x, rails["vss"], "metal3")

    # NWell tie, kept clear of the cells' pSD
    y0, y1 = N_TOP + NWELL_N + NWELL_TIE, HEIGHT - ACT_SPACE / 2
    draw.box("activ", TIE_X0, y0, TIE_X1, y1)
    low, high = draw.contacts(tie_x - CONT / 2, y0 + ACT_CONT, y1 - ACT_CONT)
    draw.box("metal1", tie_x - 0.105, low - M1_END, tie_x + 0.105, HEIGHT + 0.145)
    draw.via_stack(tie_x, rails["vdda"], "metal3")
    draw.box("nwell", -TIE_WIDTH, N_TOP + NWELL_N, 0, HEIGHT)

    # Metal4 straps land on the rails
    for x, y in ((VSS_STRAP, rails["vss"]), (VDDA_STRAP, rails["vdda"])):
        draw.box("via3", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


# ----------------------------------------------------------------------------
# tile
# ----------------------------------------------------------------------------
def build():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rnv8t_cell")
    rails = draw_cell(Drawing(layout, cell))
    tie = layout.create_cell("rnv8t_tie")
    draw_tie(Drawing(layout, tie), rails)
    top = layout.create_cell("rnv8t_tile")
    draw = Drawing(layout, top)
    tile_width = TILE * WIDTH
    tile_height = TILE * HEIGHT
    # the lines run past the last column's edge vias
    line_end = tile_width + 0.15

    # cells and ties, every odd column mirrored in x and every odd row in y
    for row in range(TILE):
        flip_y = row % 2 == 1
        y = (row + 1) * HEIGHT if flip_y else row * HEIGHT
        mirror_y = db.Trans.M0 if flip_y else db.Trans.R0
        top.insert(db.CellInstArray(tie.cell_index(), db.Trans(mirror_y, 0, nm(y))))
        for column in range(TILE):
            flip_x = column % 2 == 1
            x = (column + 1) * WIDTH if flip_x else column * WIDTH
            rotation = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                        (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(flip_x, flip_y)]
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, nm(x), nm(y))))

    def row_y(row, y):
        return (row + 1) * HEIGHT - y if row % 2 else row * HEIGHT + y

    def column_x(column, x):
        return (column + 1) * WIDTH - x if column % 2 else column * WIDTH + x

    # Metal3 lines across the tile, ties included
    for row in range(TILE):
        for name, width in (("swl", LINE), ("wl", LINE), ("vss", VSS_RAIL)):
            y = row_y(row, rails[name])
            draw.box("metal3", -TIE_WIDTH, y - width / 2, line_end, y + width / 2)
            if name != "vss":
                draw.label("metal3", f"{name}{row}", -TIE_WIDTH + 0.25, y)
    for pair in range(TILE // 2):
        y = (2 * pair + 1) * HEIGHT
        draw.box("metal3", -TIE_WIDTH, y - VDDA_RAIL / 2, line_end, y + VDDA_RAIL / 2)
    draw.label("metal3", "vss", -TIE_WIDTH + 0.25, row_y(0, rails["vss"]))
    draw.label("metal3", "vdda", -TIE_WIDTH + 0.25, HEIGHT)

    # supply straps
    for x in (VSS_STRAP, VDDA_STRAP):
        draw.box("metal4", x - STRAP / 2, 0, x + STRAP / 2, tile_height)

    # bitlines and memristor terminals
    for column in range(TILE):
        draw.label("metal2", f"bl{column}", column_x(column, BL_X), 0.6)
        draw.label("metal2", f"blb{column}", column_x(column, WIDTH - BL_X), 0.6)
        for row in range(TILE):
            index = row * TILE + column
            y = row_y(row, (SW_BOT + N_TOP) / 2)
            draw.label("metal1", f"ml{index}", column_x(column, C_OUT + CONT / 2), y, size=0.06)
            draw.label("metal1", f"mr{index}", column_x(column, WIDTH - C_OUT - CONT / 2), y, size=0.06)
    return layout, top


def write_png(layout, top, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.active_cellview().cell = top
    view.max_hier()
    caption = lay.Annotation()
    caption.p1 = db.DPoint(-TIE_WIDTH, -0.8)
    caption.p2 = db.DPoint(TILE * WIDTH, -0.8)
    caption.style = lay.Annotation.StyleLine
    caption.fmt = (f"rnv8t_tile, drawn layout from layout/rnv8t_tile.py: "
                   f"{TILE * WIDTH + TIE_WIDTH:.2f} x {TILE * HEIGHT:.2f} um")
    view.insert_annotation(caption)
    view.zoom_fit()
    view.save_image(str(path), 760, 1060)


def main():
    arguments = sys.argv[1:]
    png = None
    if "--png" in arguments:
        at = arguments.index("--png")
        png = Path(arguments[at + 1])
        del arguments[at:at + 2]
    gds = Path(arguments[0]) if arguments else ROOT / "build/layout/rnv8t_tile.gds"
    layout, top = build()
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    if png:
        write_png(layout, top, png)
    area = (TILE * WIDTH + TIE_WIDTH) * TILE * HEIGHT
    print(f"cell {WIDTH:.2f} x {HEIGHT:.2f} um = {WIDTH * HEIGHT:.2f} um2, tile {area:.1f} um2")


if __name__ == "__main__":
    main()
