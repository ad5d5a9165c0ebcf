# ==============================================================================
# rules.py  latch-up reach and wide-metal spacing on a GDS
# ==============================================================================
"""Measure LU.b and the wide-metal spacing rules of SG13G2 on a GDS.

Usage: python3 -m twiline.rules FILE.gds [--cell NAME]

Exit status 0 when both rules hold, 1 on a violation, 2 when the file or a
layer that the rules need is missing or can't be read.
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
# GDS numbers from the kit's EDI Stream layer mapping table for SG13, drawing
# datatype 0.

ACTIV = ("Activ", 1, 0)
PSD   = ("pSD", 14, 0)
NWELL = ("NWell", 31, 0)
CONT  = ("Cont", 6, 0)

METALS = [
    ("Metal1",    8,   0),
    ("Metal2",    10,  0),
    ("Metal3",    30,  0),
    ("Metal4",    50,  0),
    ("Metal5",    67,  0),
    ("TopMetal2", 134, 0),
]
REQUIRED = [ACTIV, PSD, CONT, METALS[0]]

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------
# SG13G2 layout rules, sections 5.16, 5.17, 5.25 and 7.2. A wide-metal row is
# (rule, layer, line wider than, parallel run above, minimum space) in um.

LATCHUP_REACH = 20.0

WIDE_RULES = [
    ("M1.e",   "Metal1",    0.30, 1.0,  0.22),
    ("M1.f",   "Metal1",    10.0, 10.0, 0.60),
    ("M2.e",   "Metal2",    0.39, 1.0,  0.24),
    ("M2.f",   "Metal2",    10.0, 10.0, 0.60),
    ("M3.e",   "Metal3",    0.39, 1.0,  0.24),
    ("M3.f",   "Metal3",    10.0, 10.0, 0.60),
    ("M4.e",   "Metal4",    0.39, 1.0,  0.24),
    ("M4.f",   "Metal4",    10.0, 10.0, 0.60),
    ("M5.e",   "Metal5",    0.39, 1.0,  0.24),
    ("M5.f",   "Metal5",    10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0,  50.0, 5.0),
]

# The reach is grown with a 128-sided polygon around the circle, so a point
# up to 6 nm beyond 20 um still counts as reached.
CIRCLE_SIDES = 128
WORST_TOLERANCE = 0.005
MAX_BISECTIONS = 40
MAX_LISTED = 10


class LayoutError(Exception):
    """A file or layer that the rules can't be measured on."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load(path, cell_name=None):
    """Return (layout, top cell) from a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({str(error).splitlines()[0][:80]})")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
    return layout, tops[0]


def region(layout, cell, layer):
    """Merged shapes of one layer under the cell, or None when it has none."""
    _, number, datatype = layer
    index = layout.find_layer(number, datatype)
    if index is None:
        return None
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return None if shapes.is_empty() else shapes


def um(value, layout):
    return value * layout.dbu


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def circle(radius):
    outer = radius / math.cos(math.pi / CIRCLE_SIDES)
    points = [db.Point(round(outer * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(outer * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    if radius <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(circle(radius))


def latchup(layout, cell):
    """Return (worst distance in um or None, findings) for LU.b."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD) or db.Region()
    nwell = region(layout, cell, NWELL) or db.Region()
    cont = region(layout, cell, CONT) or db.Region()

    nplus = activ - psd - nwell
    ties = (activ & psd - nwell).interacting(cont)
    if nplus.is_empty():
        return None, []
    if ties.is_empty():
        return math.inf, [f"LU.b: no contacted substrate tie for {nplus.count()} N+ areas outside NWell"]

    dbu = layout.dbu
    reach = round(LATCHUP_REACH / dbu)
    far = uncovered(nplus, ties, reach)
    findings = [f"LU.b: N+ beyond {LATCHUP_REACH:g} um of a substrate tie at "
                f"({um(part.bbox().center().x, layout):.3f}, {um(part.bbox().center().y, layout):.3f})"
                for part in list(far.each())[:MAX_LISTED]]

    # bisect for the farthest N+ point, with the reach as one bound
    low, high = (reach, None) if findings else (0, reach)
    if high is None:
        high = 2 * reach
        for _ in range(MAX_BISECTIONS):
            if uncovered(nplus, ties, high).is_empty():
                break
            low, high = high, 2 * high
    for _ in range(MAX_BISECTIONS):
        if high - low <= WORST_TOLERANCE / dbu:
            break
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return um(high, layout), findings


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def wide_spacing(metal, layout, width, run, space):
    """Edge pairs closer than space beside parts of metal wider than width."""
    dbu = layout.dbu
    half = round(width / dbu / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []
    limit = round(space / dbu)
    longer = round(run / dbu) + 1
    options = dict(metrics=db.Metrics.Projection, min_projection=longer)

    # the wide part against the rest, then wide parts against each other
    pairs = list(wide.separation_check(metal - wide, limit, **options).each())
    pairs += list(wide.space_check(limit, **options).each())
    return pairs


def metal_rules(layout, cell):
    """Return (rows, findings), a row (rule, layer, worst space, count) per rule."""
    rows, findings = [], []
    metals = {name: region(layout, cell, (name, number, datatype)) for name, number, datatype in METALS}
    for rule, layer, width, run, space in WIDE_RULES:
        metal = metals[layer]
        if metal is None:
            rows.append((rule, layer, None, None))
            continue
        pairs = wide_spacing(metal, layout, width, run, space)
        worst = min((um(pair.distance(), layout) for pair in pairs), default=None)
        rows.append((rule, layer, worst, len(pairs)))
        for pair in pairs[:MAX_LISTED]:
            center = pair.bbox().center()
            findings.append(f"{rule}: {um(pair.distance(), layout):.3f} um beside a {layer} line wider than "
                            f"{width:g} um at ({um(center.x, layout):.3f}, {um(center.y, layout):.3f}), "
                            f"minimum {space:g} um")
    return rows, findings


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def check(path, cell_name=None):
    """Print the findings and return the exit status."""
    try:
        layout, cell = load(path, cell_name)
        missing = [name for name, number, datatype in REQUIRED
                   if region(layout, cell, (name, number, datatype)) is None]
        if missing:
            raise LayoutError(f"{path}: no shapes on {', '.join(missing)} under {cell.name}")
    except LayoutError as error:
        print(f"Error: {error}")
        return 2

    print(f"{path} ({cell.name})")
    worst, latchup_findings = latchup(layout, cell)
    if worst is None:
        print("LU.b: no N+ active outside NWell")
    else:
        print(f"LU.b: farthest N+ active from a substrate tie {worst:.3f} um, limit {LATCHUP_REACH:g} um")
        print(f"lu_b_worst_um = {worst:.3f}")

    rows, metal_findings = metal_rules(layout, cell)
    print("rule    layer      violations  worst space (um)")
    for rule, layer, space, count in rows:
        if count is None:
            print(f"{rule:<7} {layer:<10} {'-':>10}  not drawn")
        else:
            print(f"{rule:<7} {layer:<10} {count:>10}  {'-' if space is None else f'{space:.3f}'}")

    print(f"wide_space_violations = {sum(count or 0 for *_, count in rows)}")

    findings = latchup_findings + metal_findings
    for finding in findings:
        print(finding)
    print("FAIL" if findings else "PASS")
    return 1 if findings else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m twiline.rules")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)
    return check(arguments.gds, arguments.cell)


if __name__ == "__main__":
    sys.exit(main())
