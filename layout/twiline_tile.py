# ==============================================================================
# twiline_tile.py  7T cell, column periphery and tile layout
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
    "SalBlock":   (28, 0),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "NWell":      (31, 0),
    "MIM":        (36, 0),
    "Via3":       (49, 0),
    "Metal4":     (50, 0),
    "Via4":       (66, 0),
    "Metal5":     (67, 0),
    "EXTBlock":   (111, 0),
    "TopVia1":    (125, 0),
    "TopMetal1":  (126, 0),
    "PolyRes":    (128, 0),
    "Vmim":       (129, 0),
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

# QX jumper and LC_N gate contact. The jumper sits near the middle between LC
# and LC_N and is no longer than its vias need, and the LC_N contact sits right
# of LC, so that the loop-gate lines, which swing on every write, see little of
# QX and Q.
QX_X, QX_LOW, QX_HIGH     = 1.86, 1.065, 2.735
GB_N, BAR                 = 1.605, 2.33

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
    rect("Activ", K3 - 0.15, P_BOTTOM, K3 + 0.15, 3.22)
    rect("Activ", K4 - 0.15, P_BOTTOM, K4 + 0.15, 2.80)

    # gates
    endcap = 0.18
    half = 0.065
    rect("GatPoly", GA - half, N_BOTTOM - endcap, GA + half, LEVEL1)
    rect("GatPoly", GB - half, N_BOTTOM - endcap, GB + half, LEVEL1)
    rect("GatPoly", GB - half, LEVEL3, GB + half, P_TOP + endcap)
    rect("GatPoly", GB - half, LEVEL3 - 0.15, GB_N, LEVEL3 + 0.15)
    rect("GatPoly", GC - half, N_BOTTOM - endcap, GC + half, P_NARROW + endcap)
    rect("GatPoly", GD - half, N_BOTTOM - endcap, GD + half, P_NARROW + endcap)
    for x, y in ((GA, LEVEL1), (GB, LEVEL1), (GB_N, LEVEL3), (GC, LEVEL1), (GD, LEVEL2)):
        square(cell, layout, "GatPoly", x, y, 0.30)
        cont(x, y)

    # diffusion contacts
    for x in (K0, K1, K2, K3, K4):
        cont(x, 0.80)
    for x in (K1, K4):
        cont(x, 2.65)
    cont(K2, 2.75)
    cont(K3, 3.07)

    # rails
    rect("Metal1", 0, 0, WIDTH, 0.30)
    rect("Metal1", K3 - 0.08, 0.30, K3 + 0.08, 0.93)
    rect("Metal1", 0, HEIGHT - 0.30, WIDTH, HEIGHT)
    rect("Metal1", K3 - 0.08, 2.94, K3 + 0.08, HEIGHT - 0.30)

    # Q and QB lines, QB gate to QB at level 1, Q gate to Q at level 2
    rect("Metal1", K1 - 0.08, 0.67, K1 + 0.08, 2.78)
    rect("Metal1", K4 - 0.08, 0.67, K4 + 0.08, 2.78)
    rect("Metal1", GC - 0.13, LEVEL1 - 0.08, K4 + 0.08, LEVEL1 + 0.08)
    rect("Metal1", K1 - 0.08, LEVEL2 - 0.08, GD + 0.13, LEVEL2 + 0.08)

    # via pads: BL, QX below and above, WL and LC at level 1, LC_N bar
    rect("Metal1", K0 - 0.105, 0.58, K0 + 0.105, 1.02)
    rect("Metal1", K2 - 0.105, 0.58, QX_X + 0.105, QX_LOW + 0.145)
    rect("Metal1", K2 - 0.105, QX_HIGH - 0.145, QX_X + 0.105, 3.045)
    rect("Metal1", GA - 0.105, 1.18, GA + 0.105, 1.615)
    rect("Metal1", GB - 0.105, 1.18, GB + 0.105, 1.615)
    rect("Metal1", GB_N - 0.105, LEVEL3 - 0.13, GB_N + 0.105, LEVEL3 + 0.13)
    rect("Metal1", GB_N - 0.105, BAR - 0.08, K3, BAR + 0.08)
    rect("Metal1", K3 - 0.145, BAR - 0.105, K3 + 0.145, BAR + 0.105)

    # QX jumper and column lines on Metal2
    rect("Metal2", QX_X - 0.10, QX_LOW - 0.145, QX_X + 0.10, QX_HIGH + 0.145)
    for x in (K0, GB, K3):
        rect("Metal2", x - 0.10, 0, x + 0.10, HEIGHT)
    rect("Metal2", GA - 0.10, 1.095, GA + 0.10, 1.845)
    for x, y in ((K0, 0.80), (QX_X, QX_LOW), (QX_X, QX_HIGH), (GA, LEVEL1), (GB, LEVEL1), (K3, BAR)):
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
    cell_labels(tile, layout)
    return tile


def cell_labels(tile, layout):
    for row in range(ROWS):
        y = (row + 1) * HEIGHT - LEVEL1 if row % 2 else row * HEIGHT + LEVEL1
        label(tile, layout, "Metal3", f"WL{row}", COLUMNS * WIDTH / 2, y)
    for column in range(COLUMNS):
        number = FIRST_COLUMN + column
        x = column * WIDTH
        label(tile, layout, "Metal2", f"BL{number}", x + K0, ROWS * HEIGHT / 2)
        label(tile, layout, "Metal2", f"LC{number}", x + GB, ROWS * HEIGHT / 2)
        label(tile, layout, "Metal2", f"LC_N{number}", x + K3, ROWS * HEIGHT / 2)


# ------------------------------------------------------------------------------
# Periphery devices (um)
# ------------------------------------------------------------------------------
# Widths follow the schematics in cells/. A device drawn in fingers keeps its
# total width here, so a change is one edit.

LENGTH             = 0.13

PRECHARGE_WIDTH    = 1.0

INVERTER_N         = 0.3
NAND_N             = 1.0
NAND_P             = 0.6    # XPU1, XPU2 and XPI, which share one stack
PULLUP_WIDTH       = 5.0
PULLUP_FINGERS     = 4
PULLDOWN_WIDTH     = 1.5
LOOP_N             = 0.6    # XNC1, XNC2 and XNC3, which share one stack
LOOP_P             = 0.6    # XPC1, XPC2 and XPC3, which share one stack

INPUT_WIDTH        = 22.0
INPUT_LENGTH       = 0.18
INPUT_FINGERS      = 8
TAIL_WIDTH         = 2.0
CROSS_N_WIDTH      = 6.0
CROSS_N_FINGERS    = 3
CROSS_P_WIDTH      = 3.0
CROSS_P_FINGERS    = 2
CROSS_LENGTH       = 0.25
RESET_WIDTH        = 0.3
OUTPUT_N           = 0.4
OUTPUT_P           = 0.8
SWITCH_WIDTH       = 0.5
RESISTOR_WIDTH     = 0.5
RESISTOR_LENGTH    = 38.0
RESISTOR_SEGMENTS  = 4
MIM_WIDTH          = 3.80
MIM_LENGTH         = 5.24

SA_WIDTH = 2 * WIDTH


def snap(value):
    return round(value / 0.005) * 0.005


class Sketch:
    def __init__(self, layout, name, width):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.width = width

    def rect(self, layer, x1, y1, x2, y2):
        box(self.cell, self.layout, layer, snap(min(x1, x2)), snap(min(y1, y2)),
            snap(max(x1, x2)), snap(max(y1, y2)))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        label(self.cell, self.layout, layer, name, x, y)

    def jog(self, y, *xs):
        self.rect("Metal1", min(xs) - 0.145, y - 0.105, max(xs) + 0.145, y + 0.105)

    def track(self, x, *ys, layer="Metal2"):
        self.rect(layer, x - 0.10, min(ys) - 0.145, x + 0.10, max(ys) + 0.145)

    def drop(self, x, y):
        self.square("Via1", x, y, 0.19)

    # Via1 and Via2 stack on a narrow upright Metal2 pad, so that the pad fits
    # between two tracks at the minimum pitch.
    def up(self, x, y, top="Metal3"):
        self.square("Via1", x, y, 0.19)
        self.rect("Metal2", x - 0.10, y - 0.37, x + 0.10, y + 0.37)
        self.square("Via2", x, y, 0.19)
        if top == "Metal4":
            self.rect("Metal3", x - 0.10, y - 0.37, x + 0.10, y + 0.37)
            self.square("Via3", x, y, 0.19)

    def spine(self, x, *ys):
        self.rect("GatPoly", x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)

    def gate_contact(self, x, y):
        self.square("GatPoly", x, y, 0.30)
        self.square("Cont", x, y, 0.16)
        self.square("Metal1", x, y, 0.31)

    def line(self, name, y, layer="Metal3"):
        self.rect(layer, 0, y - 0.10, self.width, y + 0.10)
        self.text(layer, name, 0.20, y)

    def tie(self, y, kind, offset=0.0):
        self.rect("Activ", 0, y, self.width, y + 0.32)
        if kind == "p":
            self.rect("pSD", -0.03, y - 0.03, self.width + 0.03, y + 0.35)
        x = 0.30 + offset
        while x < self.width - 0.20:
            self.square("Cont", x, y + 0.16, 0.16)
            x += 0.80
        self.rect("Metal1", 0, y, self.width, y + 0.31)
        return y + 0.16


class Stack:
    """Fingers with horizontal gates, stacked in y, and their node rows."""

    def __init__(self, sketch, x1, width, y0, nodes, sides, length=LENGTH, pmos=False,
                 left=None, right=None):
        pitch = length + 0.38
        self.x1, self.x2 = x1, snap(x1 + width)
        self.left = snap(x1 - 0.51) if left is None else left
        self.right = snap(self.x2 + 0.51) if right is None else right
        self.nodes = nodes
        self.n = [snap(y0 + 0.15 + k * pitch) for k in range(len(nodes))]
        self.g = [snap(y + pitch / 2) for y in self.n[:-1]]
        self.bottom = y0
        self.top = snap(self.n[-1] + 0.15)
        sketch.rect("Activ", self.x1, y0, self.x2, self.top)

        count = int((width - 0.30) / 0.34 + 1e-6) + 1
        first = snap(x1 + width / 2 - (count - 1) * 0.17)
        self.contacts = [snap(first + 0.34 * k) for k in range(count)]
        for y in self.n:
            for x in self.contacts:
                sketch.square("Cont", x, y, 0.16)
            reach = max((self.contacts[-1] - self.contacts[0]) / 2 + 0.13, 0.22)
            sketch.rect("Metal1", self.middle - reach, y - 0.105, self.middle + reach, y + 0.105)

        for y, side in zip(self.g, sides):
            start = self.left - 0.15 if side == "L" else self.x1 - 0.18
            end = self.right + 0.15 if side == "R" else self.x2 + 0.18
            sketch.rect("GatPoly", start, y - length / 2, end, y + length / 2)
        if pmos:
            sketch.rect("pSD", self.x1 - 0.30, y0 - 0.18, self.x2 + 0.30, self.top + 0.18)

    def rows(self, net):
        return [y for y, name in zip(self.n, self.nodes) if name == net]

    @property
    def middle(self):
        return snap((self.x1 + self.x2) / 2)


class Column:
    """Stacks of one width placed above each other, with their rows and gates in one list."""

    def __init__(self, stacks):
        self.n = [y for stack in stacks for y in stack.n]
        self.g = [y for stack in stacks for y in stack.g]
        self.nodes = [name for stack in stacks for name in stack.nodes]
        self.left, self.right = stacks[0].left, stacks[0].right
        self.contacts = stacks[0].contacts
        self.bottom, self.top = stacks[0].bottom, stacks[-1].top

    def rows(self, net):
        return [y for y, name in zip(self.n, self.nodes) if name == net]


# ------------------------------------------------------------------------------
# Precharge
# ------------------------------------------------------------------------------

def draw_precharge(layout):
    s = Sketch(layout, "twiline_precharge", WIDTH)
    rail = s.tie(0.24, "n")
    device = Stack(s, 0.91, PRECHARGE_WIDTH, 0.77, ["VDD", "BL"], "R", pmos=True)
    height = snap(device.top + 0.31)
    s.rect("NWell", -0.24, 0, WIDTH + 0.24, height)
    s.rect("prBoundary", 0, 0, WIDTH, height)

    # source to rail, drain to BL
    s.rect("Metal1", device.middle - 0.10, rail, device.middle + 0.10, device.n[0])
    s.jog(device.n[1], K0, device.contacts[0])
    s.drop(K0, device.n[1])
    s.rect("Metal2", K0 - 0.10, 0, K0 + 0.10, height)

    # gate from PRE_N
    s.spine(device.right, device.n[0], device.g[0])
    s.gate_contact(device.right, device.n[0])
    s.up(device.right, device.n[0])
    s.line("PRE_N", device.n[0])

    s.text("Metal2", "BL", K0, height / 2)
    s.text("Metal1", "VDD", WIDTH / 2, rail)
    return s.cell, {"height": height, "rail": rail, "pre_n": device.n[0]}


# ------------------------------------------------------------------------------
# Write driver
# ------------------------------------------------------------------------------
# Drawn with VSS at y = 0, which faces the cells once the column mirrors it.
# Loop-gate drivers sit next to the cells so that LC and LC_N stay short, the
# bitline driver, its NAND and the data inverter follow. In the loop-gate
# drivers DIN runs on the left spine and LO on the right, and the LC_N
# inverter's gates lie at the outer ends of both stacks, each with its own
# contact to LC beyond the stack. DIN reaches the NAND on Metal3 at the DIN
# pin's x, because a Metal2 track beside the bitline added 1 fF to it.

def draw_wdrv(layout):
    s = Sketch(layout, "twiline_wdrv", WIDTH)
    x1, left, right = 0.91, 0.40, 2.92
    din_n, vdd, pu_n, vss = 0.69, 1.895, 2.70, 3.13
    din_x = 1.30

    # loop-gate NAND and LC_N inverter
    rail = s.tie(0, "p", offset=0.40)
    lc_low = 0.645
    n3 = Stack(s, x1, LOOP_N, 0.935, ["LC_N", "VSS", "MC", "LC"], "LLR", left=left, right=right)
    lo = snap(n3.top + 0.31)
    p3 = Stack(s, x1, LOOP_P, n3.top + 0.89, ["VDD", "LC", "VDD", "LC_N"], "LRR", pmos=True,
               left=left, right=right)
    lc_high = snap(p3.n[-1] + 0.44)
    tie = s.tie(p3.top + 0.625, "n")

    # bitline pull-up, NAND and data inverter
    pull = Stack(s, x1, PULLUP_WIDTH / PULLUP_FINGERS, tie + 0.16 + 0.25,
                 ["VDD", "BL", "VDD", "BL", "VDD"][:PULLUP_FINGERS + 1], "R" * PULLUP_FINGERS,
                 pmos=True, left=left, right=right)
    gates = Stack(s, x1, NAND_P, pull.top + 0.21, ["DIN_N", "VDD", "PU_N", "VDD"], "LLR", pmos=True,
                  left=left, right=right)
    din = snap(gates.top + 0.31)
    inverter = Stack(s, x1, INVERTER_N, gates.top + 0.62, ["DIN_N", "VSS"], "L", left=left, right=right)
    nand = Stack(s, x1, NAND_N, inverter.top + 0.21, ["VSS", "MU", "PU_N"], "LR", left=left, right=right)
    down = Stack(s, x1, PULLDOWN_WIDTH, nand.top + 0.21, ["VSS", "PD", "BL"], "LR", left=left, right=right)
    we = snap(down.top + 0.40)
    height = snap(down.top + 0.80)
    s.rect("NWell", -0.24, lo, WIDTH + 0.24, din)
    s.rect("prBoundary", 0, 0, WIDTH, height)

    # LO on the right spine, up to its line beside the LC track
    s.spine(right, n3.g[2], p3.g[1])
    s.gate_contact(right, lo)
    s.jog(lo, vdd, right)
    s.up(vdd, lo)
    s.line("LO", lo)

    # DIN on the left spine, down from the pin on Metal3
    s.spine(left, n3.g[1], lc_high)
    s.gate_contact(left, lc_high)
    s.jog(lc_high, left, din_n)
    s.up(din_n, lc_high)
    s.rect("Metal3", din_n - 0.145, lc_high - 0.10, din_x + 0.10, lc_high + 0.10)
    s.rect("Metal3", din_x - 0.10, lc_high - 0.10, din_x + 0.10, din)

    # LC into the inverter gates at both ends
    s.spine(left, lc_low, n3.g[0])
    s.gate_contact(left, lc_low)
    s.jog(lc_low, left, GB)
    s.drop(GB, lc_low)
    s.spine(right, p3.g[2], lc_high)
    s.gate_contact(right, lc_high)
    s.jog(lc_high, GB, right)
    s.drop(GB, lc_high)

    # PU_N into the pull-up
    s.spine(right, pull.g[0], pull.g[-1])
    s.gate_contact(right, pull.n[1])
    s.jog(pull.n[1], right, pu_n)
    s.drop(pu_n, pull.n[1])

    # DIN and WE, and DIN_N into the pull-down
    s.spine(left, gates.g[0], nand.g[0])
    s.gate_contact(left, din)
    s.jog(din, left, 1.30)
    s.up(1.30, din)
    s.rect("Metal3", 1.20, din - 0.37, 1.40, din + 0.37)
    s.text("Metal3", "DIN", 1.30, din)
    s.spine(right, gates.g[2], we)
    s.gate_contact(right, we)
    s.up(right, we)
    s.line("WE", we)
    s.spine(left, down.g[0], down.n[1])
    s.gate_contact(left, down.n[1])
    s.jog(down.n[1], left, din_n)
    s.drop(din_n, down.n[1])

    # node rows to tracks
    connections = [
        (n3, "LC_N", K3), (n3, "VSS", vss), (n3, "LC", GB),
        (p3, "VDD", vdd), (p3, "LC", GB), (p3, "LC_N", K3),
        (pull, "VDD", vdd), (pull, "BL", K0),
        (gates, "DIN_N", din_n), (gates, "VDD", vdd), (gates, "PU_N", pu_n),
        (inverter, "DIN_N", din_n), (inverter, "VSS", vss),
        (nand, "VSS", vss), (nand, "PU_N", pu_n),
        (down, "VSS", vss), (down, "BL", K0),
    ]
    for stack, net, x in connections:
        for y in stack.rows(net):
            s.jog(y, x, min(stack.contacts, key=lambda c: abs(c - x)))
            s.drop(x, y)
    s.drop(vss, rail)
    s.drop(vdd, tie)

    s.rect("Metal2", K0 - 0.10, 0, K0 + 0.10, height)
    s.rect("Metal2", GB - 0.10, 0, GB + 0.10, lc_high + 0.145)
    s.rect("Metal2", K3 - 0.10, 0, K3 + 0.10, p3.rows("LC_N")[0] + 0.145)
    s.track(vss, rail, down.n[0])
    s.track(vdd, p3.n[0], gates.n[-1])
    s.track(din_n, gates.n[0], down.n[1])
    s.track(pu_n, pull.n[1], nand.n[-1])

    s.text("Metal2", "BL", K0, 0.40)
    s.text("Metal2", "LC", GB, 0.40)
    s.text("Metal2", "LC_N", K3, 0.40)
    s.text("Metal1", "VSS", WIDTH / 2, rail)
    s.text("Metal1", "VDD", WIDTH / 2, tie)
    return s.cell, {"height": height, "rail": rail, "tie": tie, "din": din, "lo": lo, "we": we}


# ------------------------------------------------------------------------------
# Sense amplifier
# ------------------------------------------------------------------------------
# Two column pitches wide. The input pair, the cross pair and the pull-ups are
# each one stack on the centre line in ABBA order with a dummy at each end, so
# the two devices of each pair share one centroid. The output inverters and
# the reset devices are mirrored about the centre line, the BL side on the
# left. The reference resistor lies below, the MIM above the input pair.

def latch_pair(s, stack, outer, near_track, far_track, a_gates, b_gates, b_row, a_row, flip=False):
    """Gates of an ABBA latch stack: A on the outer spine, which crosses to the far track on
    Metal3, and B on the inner spine, which reaches the near track on Metal1. flip puts both
    spines on the right."""
    inner = stack.right if flip else stack.left
    outer = SA_WIDTH - outer if flip else outer
    for k in a_gates:
        y = stack.g[k]
        s.rect("GatPoly", min(outer, inner) - 0.15, y - CROSS_LENGTH / 2, max(outer, inner) + 0.15,
               y + CROSS_LENGTH / 2)
    s.spine(inner, stack.g[b_gates[0]], stack.g[b_gates[1]])
    s.gate_contact(inner, stack.n[b_row])
    s.jog(stack.n[b_row], inner, near_track)
    s.drop(near_track, stack.n[b_row])
    y = stack.n[a_row]
    s.spine(outer, stack.g[a_gates[0]], stack.g[a_gates[1]])
    s.gate_contact(outer, y)
    s.up(outer, y)
    s.rect("Metal3", min(outer, far_track) - 0.145, y - 0.10, max(outer, far_track) + 0.145, y + 0.10)
    s.square("Via2", far_track, y, 0.19)


def draw_sa(layout):
    s = Sketch(layout, "twiline_sa", SA_WIDTH)
    middle = WIDTH
    t_left, x1_track, l_track, vdd_track = 1.80, 2.30, 0.90, 1.60
    ground_x, supply_x = 5.00, 5.74

    def mx(side, x):
        return snap(SA_WIDTH - x) if side else x

    def mirrored(side, x1, width, y0, nodes, sides, **options):
        if side:
            x1 = SA_WIDTH - x1 - width
            sides = sides.translate(str.maketrans("LR", "RL"))
            options["left"], options["right"] = (
                mx(1, options["right"]) if "right" in options else None,
                mx(1, options["left"]) if "left" in options else None)
        return Stack(s, snap(x1), width, y0, nodes, sides, **options)

    # Reference resistor in straight segments, joined alternately below and
    # above. Keep the count even so that both ends come out at the top.
    body = RESISTOR_LENGTH / RESISTOR_SEGMENTS
    low, high = 0.70, snap(0.70 + body)
    half = RESISTOR_WIDTH / 2
    centres = [snap(middle + (k - (RESISTOR_SEGMENTS - 1) / 2) * 1.32) for k in range(RESISTOR_SEGMENTS)]
    for x in centres:
        s.rect("GatPoly", x - half, low - 0.43, x + half, high + 0.43)
        s.rect("PolyRes", x - half, low, x + half, high)
        s.rect("SalBlock", x - half - 0.20, low, x + half + 0.20, high)
        for y in (low - 0.28, high + 0.28):
            s.square("Cont", x, y, 0.16)
            s.rect("Metal1", x - half + 0.02, y - 0.15, x + half - 0.02, y + 0.15)
    s.rect("pSD", centres[0] - half - 0.18, low - 0.61, centres[-1] + half + 0.18, high + 0.61)
    s.rect("EXTBlock", centres[0] - half - 0.20, low - 0.61, centres[-1] + half + 0.20, high + 0.61)
    for k in range(RESISTOR_SEGMENTS - 1):
        y = low - 0.28 if k % 2 == 0 else high + 0.28
        s.rect("Metal1", centres[k], y - 0.15, centres[k + 1], y + 0.15)
    head = high + 0.28
    limit = high + 0.61

    # VR switch in its own well, open while SAE is high
    switch = Stack(s, middle - SWITCH_WIDTH / 2, SWITCH_WIDTH, limit + 0.49, ["VF", "VR"], "L", pmos=True)
    low_tie = s.tie(switch.top + 0.21, "n")
    s.rect("NWell", -0.24, limit + 0.18, SA_WIDTH + 0.24, low_tie + 0.16 + 0.24)
    vref = snap(limit + 0.10)
    s.rect("Metal1", centres[0] - 0.15, head, centres[0] + 0.15, vref + 0.145)
    s.up(centres[0], vref)
    s.line("VREF", vref)
    s.drop(centres[-1], head)
    s.track(centres[-1], head, switch.n[0])
    s.drop(centres[-1], switch.n[0])
    s.jog(switch.n[0], switch.contacts[-1], centres[-1])
    s.drop(middle, switch.n[1])
    s.spine(switch.left, switch.g[0], switch.n[1])
    s.gate_contact(switch.left, switch.n[1])
    s.jog(switch.n[1], switch.left, 2.00)
    s.up(2.00, switch.n[1])
    s.rect("Metal3", 0.255, switch.n[1] - 0.10, 2.145, switch.n[1] + 0.10)
    s.square("Via3", 0.40, switch.n[1], 0.19)

    # tail
    rail = s.tie(low_tie + 0.64, "p")
    tail = Stack(s, middle - TAIL_WIDTH / 2, TAIL_WIDTH, rail + 0.16 + 0.21, ["VSS", "T"], "L")
    s.rect("Metal1", middle - 0.15, rail, middle + 0.15, tail.n[0])
    below = snap(tail.top + 0.40)

    # input pair
    pairs = "ABBA" * (INPUT_FINGERS // 4)
    fingers = "".join(device * 2 for device in pairs)
    nodes, sides = ["T", "T"], "L"
    for k, device in enumerate(fingers):
        nodes.append(("X1" if device == "A" else "X2") if k % 2 == 0 else "T")
        sides += "L" if device == "A" else "R"
    nodes.append("T")
    sides += "R"
    pair = Stack(s, middle - INPUT_WIDTH / INPUT_FINGERS / 2, INPUT_WIDTH / INPUT_FINGERS,
                 tail.top + 0.80, nodes, sides, length=INPUT_LENGTH)
    above = snap(pair.top + 0.40)
    a_gates = [y for y, side in zip(pair.g[1:-1], sides[1:-1]) if side == "L"]
    b_gates = [y for y, side in zip(pair.g[1:-1], sides[1:-1]) if side == "R"]
    s.spine(pair.left, a_gates[0], above)
    s.spine(pair.right, below, b_gates[-1])
    s.gate_contact(pair.left, above)
    s.jog(above, pair.left, middle)
    s.drop(middle, above)
    s.gate_contact(pair.right, below)
    s.jog(below, middle, pair.right)
    s.drop(middle, below)
    for x, gate, rows in ((pair.left, pair.g[0], pair.n[:2]), (pair.right, pair.g[-1], pair.n[-2:])):
        s.gate_contact(x, gate)
        s.rect("Metal1", x - 0.155, rows[0] - 0.105, x + 0.155, rows[1] + 0.105)
        for y in rows:
            s.jog(y, x, pair.middle)
    t_right = mx(1, t_left)
    for stack in (tail, pair):
        for y in stack.rows("T"):
            s.jog(y, t_left, t_right)
            s.drop(t_left, y)
            s.drop(t_right, y)
    for y in pair.rows("X1"):
        s.jog(y, x1_track, pair.contacts[0])
        s.drop(x1_track, y)
    for y in pair.rows("X2"):
        s.jog(y, mx(1, x1_track), pair.contacts[-1])
        s.drop(mx(1, x1_track), y)
    s.track(t_left, tail.n[1], pair.n[-1])
    s.track(t_right, tail.n[1], pair.n[-1])
    s.track(middle, switch.n[1], below)

    # SAE into the tail
    s.spine(tail.left, tail.g[0], below)
    s.gate_contact(tail.left, below)
    s.jog(below, tail.left, 1.10)
    s.up(1.10, below)
    s.line("SAE", below)

    # Cross pair and pull-ups, each one stack in the middle in ABBA order with
    # a dummy at each end. M3 and M4 share no node, so the cross pair's
    # diffusion is broken between their fingers. The cross pair's dummies sit
    # between two rows of one latch node with their gates on VSS, because a
    # dummy from L or R to VSS leaks through every hold. The middle of the
    # pull-up stack is a VDD row between two dummies.
    outer = 0.40
    finger = CROSS_N_WIDTH / 2
    left = snap(middle - finger / 2)
    lower = Stack(s, left, finger, snap(pair.top + 0.80), ["L", "L", "X1"], "RL", length=CROSS_LENGTH)
    centre = Stack(s, left, finger, snap(lower.top + 0.21), ["X2", "R", "R", "R", "X2"], "LRRL",
                   length=CROSS_LENGTH)
    cross = Column([lower, centre,
                    Stack(s, left, finger, snap(centre.top + 0.21), ["X1", "L", "L"], "LR", length=CROSS_LENGTH)])
    latch_pair(s, cross, outer, l_track, mx(1, l_track), (1, 6), (2, 5), 4, 6)
    s.spine(cross.right, cross.n[0], cross.n[-1])
    low, high = cross.n[0], cross.n[-1]
    for y in (low, high):
        s.gate_contact(cross.right, y)
    s.up(cross.right, low, "Metal4")
    s.rect("Metal4", ground_x - 0.10, low - 0.145, cross.right + 0.10, low + 0.145)
    s.up(cross.right, high)
    for net, track in (("X1", x1_track), ("X2", mx(1, x1_track)), ("L", l_track), ("R", mx(1, l_track))):
        for y in cross.rows(net):
            s.jog(y, track, min(cross.contacts, key=lambda c: abs(c - track)))
            s.drop(track, y)

    # The taller latch put the output NMOS beyond LU.b's 20 um from the tail's
    # tie, so a second substrate tie sits below them.
    substrate = s.tie(snap(cross.top + 0.21), "p")

    # output inverters, each side mirrored
    for side, out in ((0, "OUT"), (1, "OUTB")):
        def x(value):
            return mx(side, value)

        drive = mirrored(side, 1.20, OUTPUT_N, substrate + 0.16 + 0.21, ["VSS", out], "L", left=0.69)
        well = snap(drive.top + 0.31)
        load = mirrored(side, 1.20, OUTPUT_P, drive.top + 0.62, [out, "VDD"], "L", pmos=True, left=0.69)
        for y in load.rows("VDD"):
            s.jog(y, x(vdd_track), min(load.contacts, key=lambda c: abs(c - x(vdd_track))))
            s.drop(x(vdd_track), y)
        s.spine(x(0.69), drive.g[0], load.g[0])
        s.gate_contact(x(0.69), well)
        s.jog(well, x(0.69), x(l_track))
        s.drop(x(l_track), well)
        s.rect("Metal1", x(1.30), drive.n[1], x(1.50), load.n[0])

    # The pull-ups are the cross pair's mirror image, with their spines on the
    # right, so that L and R each take one long gate route.
    finger = CROSS_P_WIDTH / 2
    pull = Stack(s, snap(middle - finger / 2), finger, snap(load.top + 0.21),
                 ["VDD", "R", "VDD", "L", "VDD", "L", "VDD", "R", "VDD"], "LRRLLRRL",
                 length=CROSS_LENGTH, pmos=True)
    latch_pair(s, pull, outer, mx(1, l_track), l_track, (1, 6), (2, 5), 3, 4, flip=True)
    s.spine(pull.left, pull.n[0], pull.n[-1])
    for y in pull.n[::4]:
        s.gate_contact(pull.left, y)
    for net, track in (("VDD", vdd_track), ("L", l_track), ("R", mx(1, l_track))):
        for y in pull.rows(net):
            s.jog(y, track, min(pull.contacts, key=lambda c: abs(c - track)))
            s.drop(track, y)

    # reset, each side mirrored
    for side, own, latch in ((0, "X1", "L"), (1, "X2", "R")):
        def x(value):
            return mx(side, value)

        reset = mirrored(side, vdd_track - RESET_WIDTH / 2, RESET_WIDTH, pull.top + 0.21,
                         [own, "VDD", latch], "LL", pmos=True, left=0.94)
        top_channel = snap(reset.top + 0.40)
        for stack, net, track in ((reset, own, x1_track), (reset, "VDD", vdd_track), (reset, latch, l_track)):
            for y in stack.rows(net):
                nearest = min(stack.contacts, key=lambda c: abs(c - x(track)))
                s.jog(y, x(track), nearest)
                s.drop(x(track), y)

        # reset gates from the upper SAE line
        s.spine(x(0.94), reset.g[0], top_channel)
        s.gate_contact(x(0.94), top_channel)
        s.jog(top_channel, x(0.94), x(0.40))
        s.up(x(0.40), top_channel)

        s.track(x(x1_track), pair.n[1], reset.n[0])
        s.track(x(l_track), cross.n[0] if latch == "L" else cross.n[1], reset.n[2])
        s.track(x(vdd_track), load.n[1], top_channel + 0.80 + 0.16)

    # one implant over every PMOS, because the stacks' own lie too close
    s.rect("pSD", 1.20 - 0.30, load.bottom - 0.18, mx(1, 1.20 - 0.30), reset.top + 0.18)

    ground = drive.n[0]
    s.rect("Metal1", middle - 0.15, substrate, middle + 0.15, ground + 0.105)
    s.rect("Metal3", cross.right - 0.10, high - 0.145, cross.right + 0.10, ground + 0.10)
    s.jog(ground, 1.40, mx(1, 1.40))
    s.up(mx(1, snap(x1_track + 0.51)), ground)
    s.line("VSS", ground)
    s.line("SAE", top_channel)
    s.text("Metal1", "OUT", 1.40, (drive.n[1] + load.n[0]) / 2)

    top_tie = s.tie(top_channel + 0.80, "n")
    for side in (0, 1):
        s.drop(mx(side, vdd_track), top_tie)
    height = snap(top_tie + 0.16 + 0.24)
    s.rect("NWell", -0.24, well, SA_WIDTH + 0.24, height)
    s.rect("prBoundary", 0, 0, SA_WIDTH, height)

    # BL from the A gates up to the top tie on Metal5, where the column pair
    # takes it. A Metal4 plane on VSS lies between it and the latch stacks,
    # because on Metal2 over them BL took 2 fF from X1 and X2, which fall in
    # every decision while VR sees no such wire.
    take = height - 0.45
    s.rect("Metal2", middle - 0.10, above - 0.37, middle + 0.10, above + 0.37)
    s.rect("Metal2", middle - 0.17, take - 0.22, middle + 0.17, take + 0.22)
    for via, metal in (("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", None)):
        s.square(via, middle, above, 0.19)
        s.square(via, middle, take, 0.19)
        if metal:
            s.rect(metal, middle - 0.37, above - 0.10, middle + 0.37, above + 0.10)
            s.rect(metal, middle - 0.17, take - 0.22, middle + 0.17, take + 0.22)
    s.rect("Metal5", middle - 0.10, above - 0.145, middle + 0.10, height - 0.30)
    s.text("Metal2", "BL", middle, take)
    shield = mx(1, ground_x - 0.10 - 0.24)
    s.rect("Metal4", shield, cross.bottom, mx(1, shield), pull.top + 0.20)
    s.rect("Metal4", mx(1, shield), cross.n[0] - 0.145, ground_x, cross.n[0] + 0.145)

    # supplies and SAE joined on Metal4
    s.up(ground_x, rail, "Metal4")
    s.square("Via3", ground_x, ground, 0.19)
    s.rect("Metal4", ground_x - 0.10, rail - 0.37, ground_x + 0.10, ground + 0.145)
    s.up(supply_x, low_tie, "Metal4")
    s.up(supply_x, top_tie, "Metal4")
    s.rect("Metal4", supply_x - 0.10, low_tie - 0.37, supply_x + 0.10, top_tie + 0.37)
    s.square("Via3", 0.40, below, 0.19)
    s.square("Via3", 0.40, top_channel, 0.19)
    s.rect("Metal3", 0.30, top_channel - 0.37, 0.50, top_channel + 0.37)
    s.rect("Metal4", 0.30, switch.n[1] - 0.145, 0.50, top_channel + 0.145)

    # reference MIM over the input pair, top plate down to VR
    contact = snap(below - 0.75)
    s.square("Via2", middle, contact, 0.19)
    s.rect("Metal3", middle - 0.10, contact - 0.37, middle + 0.10, contact + 0.37)
    s.square("Via3", middle, contact, 0.19)
    s.rect("Metal4", middle - 0.10, contact - 0.37, middle + 0.10, contact + 0.37)
    s.square("Via4", middle, contact, 0.19)
    s.square("Metal5", middle, contact, 0.62)
    s.square("TopVia1", middle, contact, 0.42)
    bottom = snap(contact + 0.31 + 0.21 + 0.60)
    s.rect("MIM", middle - MIM_WIDTH / 2, bottom, middle + MIM_WIDTH / 2, bottom + MIM_LENGTH)
    s.rect("Metal5", middle - MIM_WIDTH / 2 - 0.60, bottom - 0.60, middle + MIM_WIDTH / 2 + 0.60,
           bottom + MIM_LENGTH + 0.60)
    rows = int((MIM_LENGTH - 0.72 + 0.84) / 1.26 + 1e-6)
    start = snap(bottom + MIM_LENGTH / 2 - (rows - 1) * 0.63)
    for k in range(rows):
        s.square("Vmim", middle, start + 1.26 * k, 0.42)
    s.rect("TopMetal1", middle - 0.84, contact - 0.63, middle + 0.84, start + 1.26 * (rows - 1) + 0.63)
    y = bottom
    while y + 0.2 < bottom + MIM_LENGTH:
        s.square("Via4", ground_x, y + 0.1, 0.19)
        y += 0.60

    s.text("Metal1", "VDD", 0.20, top_tie)
    s.text("Metal1", "VSS", 0.20, rail)
    return s.cell, {"height": height, "sae": below, "vref": vref, "ground": ground, "out": (1.40, (drive.n[1] + load.n[0]) / 2),
                    "ground_x": ground_x, "ground_low": rail - 0.37, "ground_high": ground + 0.145,
                    "supply_x": supply_x, "supply_low": low_tie - 0.37, "sae_high": top_channel + 0.145,
                    "plate": (bottom - 0.60, bottom + MIM_LENGTH + 0.60)}


# ------------------------------------------------------------------------------
# Column pair
# ------------------------------------------------------------------------------
# Two columns share one unit two pitches wide. Write drivers and precharge
# devices sit side by side below their cells, then a routing channel and the
# two amplifiers stacked, the upper one flipped in y so that both take their
# bitline at the shared edge. Column A feeds the upper amplifier and column B
# the lower one. The origin is the lower left corner of column A's cells.

# Track B keeps 0.6 um from the amplifier's VSS strap. Its mirror of track A,
# 4.53 um, lay 0.27 um from the strap and added about 4 fF to the bitline.
CHANNEL   = 2.40
TAKE_IN   = 0.45
TRACK_A   = 2.11
TRACK_B   = 4.20
OUT_TRACK = 0.40
VREF_X    = 6.24
GROUND_X  = 6.45


def draw_pair(layout, wdrv, precharge, sa):
    (wdrv, w), (precharge, p), (sa, a) = wdrv, precharge, sa
    s = Sketch(layout, "twiline_column_pair", SA_WIDTH)
    height = a["height"]
    p_y = -w["height"] - p["height"]
    top = p_y - CHANNEL
    edge = top - height
    bottom = edge - height

    def upper(y):
        return snap(top - y)

    def lower(y):
        return snap(bottom + y)

    for x in (0, WIDTH):
        s.cell.insert(db.DCellInstArray(wdrv.cell_index(), db.DCplxTrans(1, 0, True, x, 0)))
        s.cell.insert(db.DCellInstArray(precharge.cell_index(), db.DCplxTrans(x, p_y)))
    s.cell.insert(db.DCellInstArray(sa.cell_index(), db.DCplxTrans(1, 0, True, 0, top)))
    s.cell.insert(db.DCellInstArray(sa.cell_index(), db.DCplxTrans(0, bottom)))
    s.rect("prBoundary", 0, bottom, SA_WIDTH, 0)

    # Dummy of the left neighbour's edge track. In the row, column A of every
    # unit but the first runs beside the last Metal2 track of the write driver
    # to its left, so the track is drawn here as well, where it falls on that
    # neighbour's own. Column 0 and the unit alone then load their bitline the
    # same way.
    track = layout.layer(*LAYERS["Metal2"])
    last = max(shape.dbox.center().x for shape in wdrv.shapes(track).each())
    shift = db.DCplxTrans(1, 0, True, WIDTH - SA_WIDTH, 0)
    for shape in wdrv.shapes(track).each():
        if abs(shape.dbox.center().x - last) < 0.001:
            s.cell.shapes(track).insert(shape.dbox.transformed(shift))
    last += WIDTH - SA_WIDTH
    s.rect("Metal1", last - 0.145, -w["rail"] - 0.15, 0, -w["rail"] + 0.16)
    s.drop(last, -w["rail"])

    # via stack with upright pads on the metals between its ends
    def stack(x, y, lowest, highest, half=0.37):
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        first, last = metals.index(lowest), metals.index(highest)
        for k in range(first, last):
            s.square(f"Via{k + 1}", x, y, 0.19)
            if k > first:
                s.rect(metals[k], x - 0.10, y - half, x + 0.10, y + half)

    # precharge rails and the write drivers' VDD tie
    supply = WIDTH + 1.895
    s.rect("Metal1", 0, p_y - 0.90, SA_WIDTH, p_y + 0.40)
    stack(supply, p_y - 0.50, "Metal1", "Metal4")
    for k in ("Via2", "Via3"):
        s.square(k, supply, -w["tie"], 0.19)
    s.rect("Metal3", supply - 0.10, -w["tie"] - 0.37, supply + 0.10, -w["tie"] + 0.37)
    s.rect("Metal4", supply - 0.10, p_y - 0.645, supply + 0.10, -w["tie"] + 0.37)
    s.rect("Metal4", supply - 0.10, p_y - 0.645, a["supply_x"] + 0.10, p_y - 0.355)
    s.rect("Metal4", a["supply_x"] - 0.10, upper(a["supply_low"]), a["supply_x"] + 0.10, p_y - 0.355)

    # VSS from the rail of row 0 to the upper amplifier's ground strap
    ground = 1.895
    s.up(ground, -w["rail"], "Metal4")
    s.rect("Metal4", ground - 0.10, p_y - 1.345, ground + 0.10, -w["rail"] + 0.37)
    s.rect("Metal4", ground - 0.10, p_y - 1.345, a["ground_x"] + 0.10, p_y - 1.055)
    s.rect("Metal4", a["ground_x"] - 0.10, upper(a["ground_low"]), a["ground_x"] + 0.10, p_y - 1.055)

    # amplifiers joined across the shared edge: VSS, VDD, SAE and VREF
    for y in (upper(a["ground"]), lower(a["ground"])):
        s.square("Via3", GROUND_X, y, 0.19)
    s.rect("Metal4", GROUND_X - 0.10, lower(a["ground"]) - 0.145, GROUND_X + 0.10, upper(a["ground"]) + 0.145)
    for layer in ("Metal2", "Metal3", "Metal4"):
        s.rect(layer, a["supply_x"] - 0.10, edge - 0.20, a["supply_x"] + 0.10, edge + 0.20)
    s.rect("Metal4", 0.30, lower(a["sae_high"]), 0.50, upper(a["sae_high"]))
    for y in (upper(a["vref"]), lower(a["vref"])):
        s.square("Via3", VREF_X, y, 0.19)
        s.rect("Metal4", VREF_X - 0.10, y - 0.37, VREF_X + 0.10, y + 0.37)
        s.square("Via4", VREF_X, y, 0.19)
    s.rect("Metal5", VREF_X - 0.10, lower(a["vref"]) - 0.145, VREF_X + 0.10, upper(a["vref"]) + 0.145)

    # Bitlines. Both leave Metal2 in the channel and run down through the
    # upper amplifier on Metal5, under its MIM plate on Metal4, and return to
    # Metal2 at the shared edge. The shorter run goes on past its turn, so
    # that both bitlines carry the same length of each metal, because about
    # 1 fF moves the amplifier's mean offset by 7 mV.
    channel = p_y - 1.95
    hop = (upper(a["plate"][1] + 0.40), upper(a["plate"][0] - 0.40))
    turns = [[K0, TRACK_A, edge + TAKE_IN], [WIDTH + K0, TRACK_B, edge - TAKE_IN]]
    lengths = [abs(track - column) + channel - turn + abs(track - WIDTH) for column, track, turn in turns]
    for run, length in zip(turns, lengths):
        run.append(run[2] - (max(lengths) - length))
    for column, track, turn, end in turns:
        s.rect("Metal2", column - 0.10, channel - 0.145, column + 0.10, p_y)
        stack(column, channel, "Metal2", "Metal5")
        s.rect("Metal5", min(column, track) - 0.145, channel - 0.145, max(column, track) + 0.145,
               channel + 0.145)
        s.rect("Metal5", track - 0.10, hop[1] - 0.145, track + 0.10, channel + 0.145)
        s.rect("Metal4", track - 0.10, hop[0] - 0.145, track + 0.10, hop[1] + 0.145)
        for y in hop:
            s.square("Via4", track, y, 0.19)
        s.rect("Metal5", track - 0.10, end - 0.145, track + 0.10, hop[0] + 0.145)
        stack(WIDTH, turn, "Metal2", "Metal5", half=0.22)
        for layer in ("Metal3", "Metal4"):
            s.rect(layer, WIDTH - 0.17, turn - 0.22, WIDTH + 0.17, turn + 0.22)
        s.rect("Metal5", min(WIDTH, track) - 0.145, turn - 0.145, max(WIDTH, track) + 0.145,
               turn + 0.145)

    # outputs down to the bottom edge, A on Metal5 beside the lower MIM, B on Metal4
    # The OUT line is 0.2 um wide, too narrow to enclose Via1, so each via
    # sits on a Metal1 pad.
    out_x, out_y = a["out"]
    for y in (upper(out_y), lower(out_y)):
        s.square("Metal1", out_x, y, 0.29)
    y = upper(out_y)
    stack(out_x, y, "Metal1", "Metal5")
    s.rect("Metal5", OUT_TRACK - 0.10, y - 0.145, out_x + 0.145, y + 0.145)
    s.rect("Metal5", OUT_TRACK - 0.10, bottom, OUT_TRACK + 0.10, y + 0.145)
    y = lower(out_y)
    stack(out_x, y, "Metal1", "Metal4")
    s.rect("Metal4", out_x - 0.10, bottom, out_x + 0.10, y + 0.37)

    # ports
    marks = {"din": -w["din"], "we": -w["we"], "lo": -w["lo"], "pre_n": p_y + p["pre_n"],
             "sae": lower(a["sae"]), "vref": lower(a["vref"]), "tie": -w["tie"],
             "rail": -w["rail"], "bottom": bottom}
    for side, x in (("A", 0), ("B", WIDTH)):
        s.text("Metal2", f"BL_{side}", x + K0, -0.40)
        s.text("Metal2", f"LC_{side}", x + GB, -0.40)
        s.text("Metal2", f"LC_N_{side}", x + K3, -0.40)
        s.text("Metal3", f"DIN_{side}", x + 1.30, marks["din"])
    s.text("Metal5", "OUT_A", OUT_TRACK, bottom + 0.20)
    s.text("Metal4", "OUT_B", out_x, bottom + 0.20)
    for name in ("we", "lo", "pre_n", "sae", "vref"):
        s.text("Metal3", name.upper(), 1.00, marks[name])
    s.text("Metal1", "VDD", 1.00, marks["tie"])
    s.text("Metal1", "VSS", 1.00, marks["rail"])
    return s.cell, marks


def pair_labels(cell, layout, x, marks, first):
    for side, offset in (("A", 0), ("B", WIDTH)):
        number = first + (side == "B")
        label(cell, layout, "Metal3", f"DIN{number}", x + offset + 1.30, marks["din"])
    label(cell, layout, "Metal5", f"OUT{first}", x + OUT_TRACK, marks["bottom"] + 0.20)
    label(cell, layout, "Metal4", f"OUT{first + 1}", x + 1.40, marks["bottom"] + 0.20)


# ------------------------------------------------------------------------------
# Periphery row
# ------------------------------------------------------------------------------
# Eight pairs abutted, the periphery of all 16 columns, drawn to show that the
# units abut cleanly. Lines and rails join across the units.

def draw_periphery_row(layout, pair):
    pair, marks = pair
    row = layout.create_cell("twiline_periphery_row")
    units = 8
    for unit in range(units):
        row.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(unit * SA_WIDTH, 0)))
    box(row, layout, "prBoundary", 0, marks["bottom"], units * SA_WIDTH, 0)
    for unit in range(units):
        x = unit * SA_WIDTH
        pair_labels(row, layout, x, marks, 2 * unit)
        for offset, number in ((0, 2 * unit), (WIDTH, 2 * unit + 1)):
            label(row, layout, "Metal2", f"BL{number}", x + offset + K0, -0.40)
            label(row, layout, "Metal2", f"LC{number}", x + offset + GB, -0.40)
            label(row, layout, "Metal2", f"LC_N{number}", x + offset + K3, -0.40)
    for name in ("we", "lo", "pre_n", "sae", "vref"):
        label(row, layout, "Metal3", name.upper(), 1.00, marks[name])
    label(row, layout, "Metal1", "VDD", 1.00, marks["tie"])
    label(row, layout, "Metal1", "VSS", 1.00, marks["rail"])
    return row


# ------------------------------------------------------------------------------
# Full tile
# ------------------------------------------------------------------------------
# The cells with the pair of columns 14 and 15 below them. The pair's VSS
# reaches the strap through the rail of row 0, its VDD through the write
# drivers' tie and an extension of the VDD strap.

def draw_full_tile(layout, cells, pair):
    pair, marks = pair
    tile = layout.create_cell("twiline_tile")
    x = (COLUMNS - 2) * WIDTH
    right = COLUMNS * WIDTH
    top = ROWS * HEIGHT
    bottom = marks["bottom"]
    tile.insert(db.DCellInstArray(cells.cell_index(), db.DTrans(0, 0)))
    tile.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(x, 0)))
    box(tile, layout, "prBoundary", -0.75, bottom, right + 0.75, top)

    # VDD strap down to the write drivers' tie
    y = marks["tie"]
    box(tile, layout, "Metal1", right, y - 0.15, right + 0.75, y + 0.15)
    square(tile, layout, "Via1", right + 0.375, y, 0.19)
    box(tile, layout, "Metal2", right + 0.20, y - 0.15, right + 0.55, 0)

    cell_labels(tile, layout)
    pair_labels(tile, layout, x, marks, FIRST_COLUMN + COLUMNS - 2)
    for name in ("we", "lo", "pre_n", "sae", "vref"):
        label(tile, layout, "Metal3", name.upper(), x + 1.00, marks[name])
    label(tile, layout, "Metal2", "VDD", right + 0.375, top / 2)
    label(tile, layout, "Metal2", "VSS", -0.375, top / 2)
    return tile


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def picture(gds, png, pixels=1200):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    bounds = view.cellview(0).cell.dbbox()
    width = max(200, round(pixels * bounds.width() / bounds.height()))
    properties = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, pixels)
    print(f"{png}: {width} x {pixels} pixels")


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
    cells = draw_tile(layout, cell)
    precharge = draw_precharge(layout)
    wdrv = draw_wdrv(layout)
    sa = draw_sa(layout)
    pair = draw_pair(layout, wdrv, precharge, sa)
    row = draw_periphery_row(layout, pair)
    tile = draw_full_tile(layout, cells, pair)

    for top in (cell, cells, precharge[0], wdrv[0], sa[0], pair[0], row, tile):
        path = folder / f"{top.name}.gds"
        options = db.SaveLayoutOptions()
        options.add_cell(top.cell_index())
        layout.write(str(path), options)
        print(f"{path}: {top.dbbox().width():.3f} x {top.dbbox().height():.3f} um")

    if arguments.png:
        picture(folder / f"{tile.name}.gds", arguments.png)


if __name__ == "__main__":
    main()
