# ==============================================================================
# twiline_tile.py  7T cell and 4 x 4 cell tile layout
# ==============================================================================

import argparse
import os
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
# GDS numbers from the kit's EDI Stream layer mapping table for SG13 and its
# KLayout layer properties, drawing datatype 0 and text datatype 25.

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal2":     (10, 0),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "NWell":      (31, 0),
    "prBoundary": (189, 4),
}
TEXT = 25

# ------------------------------------------------------------------------------
# Cell grid (um)
# ------------------------------------------------------------------------------
# Contacts k0 to k4 and gates A to D along the diffusion, left to right:
# BL (WL) Q (LC, LC_N) QX (QB) VSS/VDD (Q) QB. Gate pitches are wider than the
# contacted minimum where a gate contact sits between two Metal1 lines.

WIDTH  = 3.32
HEIGHT = 3.75

K0, GA, K1, GB, K2, GC, K3, GD, K4 = 0.26, 0.67, 1.035, 1.405, 1.815, 2.10, 2.385, 2.67, 3.06

N_BOTTOM, N_NARROW, N_TOP = 0.65, 0.95, 1.25
P_BOTTOM, P_NARROW, P_TOP = 2.50, 2.70, 3.10
LEVEL1, LEVEL2, LEVEL3    = 1.47, 1.875, 2.28
TIE_X                     = (0.30, 1.10, 1.90, 2.70)

ROWS         = 4
COLUMNS      = 4
FIRST_COLUMN = 12


def box(cell, layout, layer, x1, y1, x2, y2):
    index = layout.layer(*LAYERS[layer])
    cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def square(cell, layout, layer, x, y, size):
    box(cell, layout, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layout, layer, text, x, y):
    number, _ = LAYERS[layer]
    cell.shapes(layout.layer(number, TEXT)).insert(db.DText(text, x, y))


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def draw_cell(layout):
    cell = layout.create_cell("twiline_cell")

    def rect(layer, x1, y1, x2, y2):
        box(cell, layout, layer, x1, y1, x2, y2)

    def cont(x, y):
        square(cell, layout, "Cont", x, y, 0.16)

    def via(layer, x, y):
        square(cell, layout, layer, x, y, 0.19)

    # outline, wells, implant and ties
    rect("prBoundary", 0, 0, WIDTH, HEIGHT)
    rect("NWell", -0.24, 1.87, WIDTH + 0.24, HEIGHT + 0.24)
    rect("pSD", -0.03, -0.03, WIDTH + 0.03, 0.35)
    rect("pSD", 0.705, 2.20, 3.39, 3.40)
    rect("Activ", 0, 0, WIDTH, 0.32)
    rect("Activ", 0, HEIGHT - 0.32, WIDTH, HEIGHT)
    for x in TIE_X:
        cont(x, 0.17)
        cont(x, HEIGHT - 0.17)

    # NMOS diffusion: N1 narrow, N6 N5 N3 wide
    rect("Activ", K0 - 0.15, N_BOTTOM, K1 - 0.15, N_NARROW)
    rect("Activ", K1 - 0.15, N_BOTTOM, K4 + 0.15, N_TOP)

    # PMOS diffusion: P7 wide, P4 P2 narrow with contact pads
    rect("Activ", K1 - 0.15, P_BOTTOM, K2 + 0.15, P_TOP)
    rect("Activ", K1 - 0.15, P_BOTTOM, K4 + 0.15, P_NARROW)
    rect("Activ", K3 - 0.15, P_BOTTOM, K3 + 0.15, 2.90)
    rect("Activ", K4 - 0.15, P_BOTTOM, K4 + 0.15, 2.80)

    # gates
    endcap = 0.18
    half = 0.065
    rect("GatPoly", GA - half, N_BOTTOM - endcap, GA + half, LEVEL1)
    rect("GatPoly", GB - half, N_BOTTOM - endcap, GB + half, LEVEL1)
    rect("GatPoly", GB - half, LEVEL3, GB + half, P_TOP + endcap)
    rect("GatPoly", GC - half, N_BOTTOM - endcap, GC + half, P_NARROW + endcap)
    rect("GatPoly", GD - half, N_BOTTOM - endcap, GD + half, P_NARROW + endcap)
    for x, y in ((GA, LEVEL1), (GB, LEVEL1), (GB, LEVEL3), (GC, LEVEL1), (GD, LEVEL2)):
        square(cell, layout, "GatPoly", x, y, 0.30)
        cont(x, y)

    # diffusion contacts
    for x in (K0, K1, K2, K3, K4):
        cont(x, 0.80)
    for x in (K1, K4):
        cont(x, 2.65)
    cont(K2, 2.75)
    cont(K3, 2.75)

    # rails
    rect("Metal1", 0, 0, WIDTH, 0.30)
    rect("Metal1", K3 - 0.08, 0.30, K3 + 0.08, 0.93)
    rect("Metal1", 0, HEIGHT - 0.30, WIDTH, HEIGHT)
    rect("Metal1", K3 - 0.08, 2.62, K3 + 0.08, HEIGHT - 0.30)

    # Q and QB lines, QB gate to QB at level 1, Q gate to Q at level 2
    rect("Metal1", K1 - 0.08, 0.67, K1 + 0.08, 2.78)
    rect("Metal1", K4 - 0.08, 0.67, K4 + 0.08, 2.78)
    rect("Metal1", GC - 0.13, LEVEL1 - 0.08, K4 + 0.08, LEVEL1 + 0.08)
    rect("Metal1", K1 - 0.08, LEVEL2 - 0.08, GD + 0.13, LEVEL2 + 0.08)

    # via pads: BL, QX below and above, WL and LC at level 1, LC_N bar at level 3
    rect("Metal1", K0 - 0.105, 0.58, K0 + 0.105, 1.02)
    rect("Metal1", K2 - 0.105, 0.58, K2 + 0.105, 1.02)
    rect("Metal1", K2 - 0.105, 2.605, K2 + 0.105, 3.045)
    rect("Metal1", GA - 0.105, 1.18, GA + 0.105, 1.615)
    rect("Metal1", GB - 0.105, 1.18, GB + 0.105, 1.615)
    rect("Metal1", GB - 0.105, 2.135, K3 + 0.105, 2.425)

    # QX jumper and column lines on Metal2
    rect("Metal2", K2 - 0.10, 0.655, K2 + 0.10, 2.895)
    for x in (K0, GB, K3):
        rect("Metal2", x - 0.10, 0, x + 0.10, HEIGHT)
    rect("Metal2", GA - 0.10, 1.095, GA + 0.10, 1.845)
    for x, y in ((K0, 0.80), (K2, 0.80), (K2, 2.75), (GA, LEVEL1), (GB, LEVEL1), (K3, LEVEL3)):
        via("Via1", x, y)

    # wordline on Metal3
    via("Via2", GA, LEVEL1)
    rect("Metal3", 0, LEVEL1 - 0.10, WIDTH, LEVEL1 + 0.10)

    # ports
    label(cell, layout, "Metal2", "BL", K0, 0.40)
    label(cell, layout, "Metal2", "LC", GB, 0.40)
    label(cell, layout, "Metal2", "LC_N", K3, 0.40)
    label(cell, layout, "Metal3", "WL", WIDTH / 2, LEVEL1)
    label(cell, layout, "Metal1", "Q", K1, 2.20)
    label(cell, layout, "Metal1", "QB", K4, 2.20)
    label(cell, layout, "Metal1", "VSS", WIDTH / 2, 0.15)
    label(cell, layout, "Metal1", "VDD", WIDTH / 2, HEIGHT - 0.15)
    return cell


# ------------------------------------------------------------------------------
# Tile of cells
# ------------------------------------------------------------------------------
# Odd rows are mirrored in y, so that rows share their VDD and VSS rails and
# ties. The rails are joined by a Metal2 strap on each side.

def draw_tile(layout, cell):
    tile = layout.create_cell("twiline_tile_cells")
    for row in range(ROWS):
        for column in range(COLUMNS):
            x = column * WIDTH
            if row % 2:
                place = db.DCplxTrans(1, 0, True, x, (row + 1) * HEIGHT)
            else:
                place = db.DCplxTrans(1, 0, False, x, row * HEIGHT)
            tile.insert(db.DCellInstArray(cell.cell_index(), place))

    right = COLUMNS * WIDTH
    top = ROWS * HEIGHT
    box(tile, layout, "prBoundary", -0.75, 0, right + 0.75, top)

    # supply straps
    for strap, x1, x2, rails in (("VSS", -0.75, 0, range(0, ROWS + 1, 2)),
                                 ("VDD", right, right + 0.75, range(1, ROWS + 1, 2))):
        for rail in rails:
            y = rail * HEIGHT
            y1 = max(y - 0.30, 0)
            y2 = min(y + 0.30, top)
            box(tile, layout, "Metal1", x1, y1, x2, y2)
            square(tile, layout, "Via1", (x1 + x2) / 2, (y1 + y2) / 2, 0.19)
        box(tile, layout, "Metal2", x1 + 0.20, 0, x2 - 0.20, top)
        label(tile, layout, "Metal2", strap, (x1 + x2) / 2, top / 2)

    # ports
    for row in range(ROWS):
        y = (row + 1) * HEIGHT - LEVEL1 if row % 2 else row * HEIGHT + LEVEL1
        label(tile, layout, "Metal3", f"WL{row}", right / 2, y)
    for column in range(COLUMNS):
        number = FIRST_COLUMN + column
        x = column * WIDTH
        label(tile, layout, "Metal2", f"BL{number}", x + K0, top / 2)
        label(tile, layout, "Metal2", f"LC{number}", x + GB, top / 2)
        label(tile, layout, "Metal2", f"LC_N{number}", x + K3, top / 2)
    return tile


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def picture(gds, png, pixels=800):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    properties = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), pixels, pixels)
    print(f"{png}: {pixels} x {pixels} pixels")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--png", help="also draw the tile into this PNG")
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)

    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_cell(layout)
    tile = draw_tile(layout, cell)

    for top in (cell, tile):
        path = folder / f"{top.name}.gds"
        options = db.SaveLayoutOptions()
        options.add_cell(top.cell_index())
        layout.write(str(path), options)
        print(f"{path}: {top.dbbox().width():.3f} x {top.dbbox().height():.3f} um")

    if arguments.png:
        picture(folder / f"{tile.name}.gds", arguments.png)


if __name__ == "__main__":
    main()
