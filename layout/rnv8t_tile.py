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
M1_END = 0.05           # M1.c1
VIA = 0.19              # V1.a, Vn.a
MX_SPACE = 0.21         # M2.b, M3.b
WIDE_SPACE = 0.24       # M3.e beside a line wider than 0.39 um

# ----------------------------------------------------------------------------
# supply rails (Metal3)
# ----------------------------------------------------------------------------
# A restore draws VDDA into every cell of a row at once, so both rails are
# drawn far wider than the wordlines; VDDA is shared by the two rows that
# share an NWell and spans both.
VSS_RAIL = 1.30
VDDA_RAIL = 2.60
LINE = 0.30             # wl and swl on Metal3
BITLINE = 0.24          # Metal2
STRAP = 0.30            # Metal2 supply straps in the tie column

# ----------------------------------------------------------------------------
# layers (IHP SG13G2 layer map)
# ----------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
    "metal1_pin": (8, 2), "metal1_text": (8, 25), "psd": (14, 0), "via1": (19, 0),
    "metal2": (10, 0), "metal2_pin": (10, 2), "metal2_text": (10, 25), "via2": (29, 0),
    "metal3": (30, 0), "metal3_pin": (30, 2), "metal3_text": (30, 25), "nwell": (31, 0),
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

    def via_stack(self, xc, yc, top, pad=True):
        """Via1 (and Via2 when top is metal3) centred at xc, yc, on a Metal2 pad."""
        half = VIA / 2
        self.box("via1", xc - half, yc - half, xc + half, yc + half)
        if pad:
            self.box("metal2", xc - 0.19, yc - 0.19, xc + 0.19, yc + 0.19)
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
# Three rows of diffusion, current along x and every gate vertical: the
# switch pair at the bottom, access and pull-down pairs in the middle, the
# pull-up pair in the NWell at the top. Each half is the mirror of the other.

# columns of the left half
X_ACT = ACT_SPACE / 2
C_BL = X_ACT + ACT_CONT
G_WL = C_BL + CONT + CONT_GATE
# the pull-down diffusion starts POLY_ACT right of the access gate's end cap
X_PD = G_WL + PG_L + POLY_ACT
C_Q = X_PD + ACT_CONT
G_PD = C_Q + CONT + CONT_GATE
G_PU = G_PD + PD_L / 2 - PU_L / 2
C_QP = G_PU - CONT_GATE - CONT
X_P = C_QP - ACT_CONT

# cross-coupling contacts on the gates, right of the q column
GL_M1 = C_Q + CONT + M1_SPACE
GL_CONT = GL_M1 + M1_END
GL_POLY = GL_CONT - POLY_CONT
HALF = max(GL_POLY + CONT + 2 * POLY_CONT + POLY_SPACE / 2,
           G_PU + PU_L + CONT_GATE + CONT / 2,
           G_PD + PD_L + CONT_GATE + CONT / 2)
WIDTH = round(2 * HALF, 2)
XC = WIDTH / 2


def mirror(x):
    return WIDTH - x


# rows (y)
SWL_PAD = 0.09                          # poly pad of swl, from the cell edge
SWL_LINE_TOP = SWL_PAD + CONT + 2 * POLY_CONT
S_BOT = SWL_LINE_TOP + POLY_ACT
S_TOP = S_BOT + SW_W
WL_LINE = S_TOP + POLY_END + POLY_SPACE
WL_LINE_TOP = WL_LINE + PG_L
N_BOT = WL_LINE_TOP + POLY_SPACE + POLY_END
N_TOP = N_BOT + PD_W
Q_WIRE = N_TOP - 0.16
GATE_CONT = N_TOP + M1_SPACE
P_BOT = N_TOP + NWELL_N + NWELL_P
QB_WIRE = GATE_CONT + CONT + M1_SPACE
P_TOP = P_BOT + PU_W
HEIGHT = round(P_TOP + POLY_END + POLY_SPACE / 2, 2)


def draw_cell(draw):
    # --- diffusion
    # switch row, one piece a side
    draw.box("activ", X_ACT, S_BOT, C_Q + CONT + ACT_CONT, S_TOP)
    draw.box("activ", mirror(X_ACT), S_BOT, mirror(C_Q + CONT + ACT_CONT), S_TOP)
    # access and pull-down row, one piece with the pull-downs twice as wide
    draw.box("activ", X_ACT, N_BOT, mirror(X_ACT), N_BOT + PG_W)
    draw.box("activ", X_PD, N_BOT, mirror(X_PD), N_TOP)
    # pull-up row
    draw.box("activ", X_P, P_BOT, mirror(X_P), P_TOP)
    draw.box("nwell", 0, N_TOP + NWELL_N, WIDTH, HEIGHT)
    draw.box("psd", 0, P_BOT - PSD_GATE, WIDTH, HEIGHT)

    # --- gates
    for flip in (False, True):
        def box(layer, x0, y0, x1, y1):
            if flip:
                x0, x1 = mirror(x0), mirror(x1)
            draw.box(layer, x0, y0, x1, y1)

        # switch, down to the swl line
        box("gatpoly", G_WL, SWL_LINE_TOP - 0.13, G_WL + SW_L, S_TOP + POLY_END)
        # access, down to the wl line
        box("gatpoly", G_WL, WL_LINE, G_WL + PG_L, N_BOT + PG_W + POLY_END)
        # pull-down and pull-up, one line widening in the NWell gap
        box("gatpoly", G_PD, N_BOT - POLY_END, G_PD + PD_L, P_BOT - POLY_END)
        box("gatpoly", G_PU, P_BOT - POLY_END, G_PU + PU_L, P_TOP + POLY_END)
        # contact pad on the gate, in the NWell gap, merged with the pull-up
        box("gatpoly", GL_POLY, GATE_CONT - POLY_CONT, GL_POLY + CONT + 2 * POLY_CONT, P_BOT - POLY_END)
        box("cont", GL_CONT, GATE_CONT, GL_CONT + CONT, GATE_CONT + CONT)

    # wordline and switch-wordline poly across the cell, contacted at the centre
    draw.box("gatpoly", G_WL, SWL_LINE_TOP - 0.13, mirror(G_WL), SWL_LINE_TOP)
    draw.box("gatpoly", XC - 0.15, SWL_PAD, XC + 0.15, SWL_LINE_TOP)
    draw.box("cont", XC - CONT / 2, SWL_PAD + POLY_CONT, XC + CONT / 2, SWL_PAD + POLY_CONT + CONT)
    draw.box("gatpoly", G_WL, WL_LINE, mirror(G_WL), WL_LINE_TOP)
    wl_pad = WL_LINE_TOP - 0.30
    draw.box("gatpoly", XC - 0.15, wl_pad, XC + 0.15, WL_LINE_TOP)
    draw.box("cont", XC - CONT / 2, wl_pad + POLY_CONT, XC + CONT / 2, wl_pad + POLY_CONT + CONT)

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

        # memristor terminal (ml, mr)
        low, high = contacts(C_BL, S_BOT + ACT_CONT, S_TOP - ACT_CONT)
        box("metal1", C_BL, low - M1_END, C_BL + CONT, high + M1_END)
        # bitline, with the via to Metal2
        low, high = contacts(C_BL, N_BOT + ACT_CONT, N_BOT + PG_W - ACT_CONT)
        box("metal1", C_BL - 0.035, low - M1_END, C_BL + CONT + 0.035, high + M1_END)
        # storage node: switch, access and pull-down drains, pull-up drain
        contacts(C_Q, S_BOT + ACT_CONT, S_TOP - ACT_CONT)
        contacts(C_Q, N_BOT + ACT_CONT, N_TOP - ACT_CONT)
        low, high = contacts(C_QP, P_BOT + ACT_CONT, P_TOP - ACT_CONT)
        box("metal1", C_Q, S_BOT + ACT_CONT - M1_END, C_Q + CONT, high + M1_END)
        box("metal1", C_QP, P_BOT, C_Q + CONT, high + M1_END)
        # gate contact pad
        box("metal1", GL_M1, GATE_CONT, GL_CONT + CONT + M1_END, GATE_CONT + CONT)

    # cross-coupling: q low across the pull-down row's top, qb through the
    # pull-up row's bottom; the two never cross
    draw.box("metal1", C_Q, Q_WIRE, mirror(GL_M1), N_TOP)
    draw.box("metal1", mirror(GL_M1), Q_WIRE, mirror(GL_CONT + CONT + M1_END), GATE_CONT + CONT)
    draw.box("metal1", GL_M1, GATE_CONT, GL_CONT + CONT + M1_END, QB_WIRE + 0.16)
    draw.box("metal1", GL_M1, QB_WIRE, mirror(C_Q), QB_WIRE + 0.16)

    # VSS between the pull-downs, kept below the q wire
    low, high = draw.contacts(XC - CONT / 2, N_BOT + 0.16, Q_WIRE - M1_SPACE - M1_END)
    draw.box("metal1", XC - CONT / 2 - 0.035, low - M1_END, XC + CONT / 2 + 0.035, high + M1_END)
    vss_y = (low + high) / 2
    # VDDA between the pull-ups, above the qb wire
    low, high = draw.contacts(XC - CONT / 2, QB_WIRE + 0.16 + M1_SPACE + M1_END, P_TOP - ACT_CONT)
    vdda_y = HEIGHT - MX_SPACE / 2 - 0.19
    draw.box("metal1", XC - CONT / 2 - 0.035, low - M1_END, XC + CONT / 2 + 0.035, vdda_y + VIA / 2 + M1_END)

    # wordline and switch-wordline pads
    swl_top = SWL_PAD + 0.46
    draw.box("metal1", XC - 0.15, SWL_PAD, XC + 0.15, swl_top)
    swl_y = swl_top - 0.15
    draw.box("metal1", XC - 0.15, wl_pad, XC + 0.15, WL_LINE_TOP)
    wl_y = WL_LINE_TOP - 0.15

    # --- Metal2 and Metal3
    bl_y = N_BOT + PG_W / 2
    for x in (C_BL + CONT / 2, mirror(C_BL + CONT / 2)):
        draw.via_stack(x, bl_y, "metal2", pad=False)
        draw.box("metal2", x - BITLINE / 2, 0, x + BITLINE / 2, HEIGHT)
    for y in (swl_y, wl_y, vss_y, vdda_y):
        draw.via_stack(XC, y, "metal3")
    return {"swl": swl_y, "wl": wl_y, "vss": vss_y, "vdda": vdda_y}


# ----------------------------------------------------------------------------
# tie column
# ----------------------------------------------------------------------------
# One substrate tie and one NWell tie a row, at the tile's left edge, with
# the Metal2 straps that join the rows' VSS and VDDA rails.
TIE_WIDTH = 1.40
TIE_X0, TIE_X1 = -1.10, -0.42           # tie diffusion
VSS_STRAP = -1.10                       # strap centres
VDDA_STRAP = VSS_STRAP + STRAP + MX_SPACE


def draw_tie(draw, rails):
    # substrate tie beside the pull-down row
    y0, y1 = N_BOT, N_TOP - 0.10
    draw.box("activ", TIE_X0, y0, TIE_X1, y1)
    draw.box("psd", TIE_X0 - 0.10, y0 - 0.10, TIE_X1 + 0.10, y1 + 0.10)
    for x in (TIE_X0 + ACT_CONT, TIE_X0 + ACT_CONT + CONT + CONT_SPACE):
        draw.contacts(x, y0 + ACT_CONT, y1 - ACT_CONT)
    draw.box("metal1", VSS_STRAP - 0.12, y0 + 0.02, TIE_X1 - 0.03, y1 - 0.02)
    draw.via_stack(VSS_STRAP, rails["vss"], "metal3", pad=False)

    # NWell tie, kept clear of the cells' pSD
    y0, y1 = N_TOP + NWELL_N + NWELL_TIE, HEIGHT - ACT_SPACE / 2
    draw.box("activ", TIE_X0, y0, TIE_X1, y1)
    for x in (TIE_X0 + ACT_CONT, TIE_X0 + ACT_CONT + CONT + CONT_SPACE):
        draw.contacts(x, y0 + ACT_CONT, y1 - ACT_CONT)
    draw.box("metal1", TIE_X0 + 0.03, y0 + 0.02, VDDA_STRAP + VIA / 2 + M1_END, y1 - 0.02)
    draw.via_stack(VDDA_STRAP, rails["vdda"], "metal3", pad=False)
    draw.box("nwell", -TIE_WIDTH, N_TOP + NWELL_N, 0, HEIGHT)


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
            draw.box("metal3", -TIE_WIDTH, y - width / 2, tile_width, y + width / 2)
            if name != "vss":
                draw.label("metal3", f"{name}{row}", -TIE_WIDTH + 0.25, y)
    for pair in range(TILE // 2):
        y = (2 * pair + 1) * HEIGHT
        draw.box("metal3", -TIE_WIDTH, y - VDDA_RAIL / 2, tile_width, y + VDDA_RAIL / 2)
    draw.label("metal3", "vss", -TIE_WIDTH + 0.25, row_y(0, rails["vss"]))
    draw.label("metal3", "vdda", -TIE_WIDTH + 0.25, HEIGHT)

    # supply straps
    for x in (VSS_STRAP, VDDA_STRAP):
        draw.box("metal2", x - STRAP / 2, 0, x + STRAP / 2, tile_height)

    # bitlines and memristor terminals
    bitline = C_BL + CONT / 2
    for column in range(TILE):
        draw.label("metal2", f"bl{column}", column_x(column, bitline), 0.25)
        draw.label("metal2", f"blb{column}", column_x(column, WIDTH - bitline), 0.25)
        for row in range(TILE):
            index = row * TILE + column
            y = row_y(row, (S_BOT + S_TOP) / 2)
            draw.label("metal1", f"ml{index}", column_x(column, bitline), y, size=0.06)
            draw.label("metal1", f"mr{index}", column_x(column, WIDTH - bitline), y, size=0.06)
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
