# ----------------------------------------------------------------
# lu_b.py  every part of N+ within 20 um of a tie
# ----------------------------------------------------------------
"""Latch-up rule LU.b measured on every part of every N+ area.

The PDK's deck keeps an N+ area that touches the grown tie zone anywhere, so
a long strip with one end near a tie passes it. Here the grown zone is taken
away from the N+ area, and whatever is left is out of reach of every tie.

Usage: python3 layout/lu_b.py GDS [CELL]
"""
import math
import sys

import klayout.db as db

# Layers (GDS layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

REACH_UM = 20.0

# The reach is a polygon inscribed in the 20 um circle, so it falls short of
# 20 um by at most 1 - cos(pi / SIDES) of it (24 nm) and errs toward a flag.
SIDES = 64


class LayoutError(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def reach(dbu):
    radius = REACH_UM / dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                       round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return db.Polygon(points)


def out_of_reach(layout, cell):
    """N+ in the p-well that lies farther than 20 um from every p+ tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    extent = db.Region(cell.bbox()).sized(round(REACH_UM / layout.dbu))
    pwell = extent - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)

    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    if ties.is_empty():
        return nplus
    zone = ties.minkowski_sum(reach(layout.dbu)).merged()
    return (nplus - zone).merged()


def load(path, name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise LayoutError(f"{path}: {problem}") from None
    cell = layout.cell(name) if name else layout.top_cell()
    if cell is None:
        raise LayoutError(f"{path}: no cell {name!r}" if name else f"{path}: no single top cell")
    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def main(argv):
    if len(argv) not in (2, 3):
        sys.stderr.write("usage: python3 layout/lu_b.py GDS [CELL]\n")
        return 2
    try:
        layout, cell = load(argv[1], argv[2] if len(argv) == 3 else None)
    except LayoutError as problem:
        sys.stderr.write(f"lu_b: {problem}\n")
        return 1
    if region(layout, cell, ACTIV).is_empty():
        sys.stderr.write(f"lu_b: {cell.name} has no Activ, so nothing was measured\n")
        return 1

    bad = out_of_reach(layout, cell)
    area = bad.area() * layout.dbu ** 2
    print(f"lu_b {cell.name}: {bad.count()} N+ parts beyond {REACH_UM:g} um of a tie, {area:.3f} um2")
    for polygon in bad.each():
        box = polygon.bbox()
        print(f"  at ({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f}) to "
              f"({box.right * layout.dbu:.2f}, {box.top * layout.dbu:.2f}) um")
    return 1 if bad.count() else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
