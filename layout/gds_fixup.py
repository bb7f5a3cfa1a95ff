"""Add the marker layers that Magic leaves out of its poly resistors.

Magic writes rhigh and rppd without EXTBlock (111/0) and rhigh without nSD
(7/0), so from the GDS alone an rhigh reads as an rppd and both fail the
kit's rules. The kit's own cells draw nSD over the rhigh's poly, 0.18 um
beyond it, and EXTBlock over that and the salicide block. This adds the
same shapes to every resistor cell that Magic generated, found by its name.

usage: $PYTHON_EXE layout/gds_fixup.py CELL.gds
"""
import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE = 0.18
ADDED = {"rhigh": (NSD, EXTBLOCK), "rppd": (EXTBLOCK,)}


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def fix_resistor(layout, cell, added):
    # Magic's pSD also covers a guard ring, so the marks follow the poly instead
    poly = region(layout, cell, GATPOLY) + region(layout, cell, POLYRES)
    if region(layout, cell, POLYRES).is_empty():
        raise SystemExit(f"gds_fixup: resistor cell {cell.name} has no PolyRes body")
    implant = poly.merged().sized(int(ENCLOSURE / layout.dbu))
    shapes = {NSD: implant, EXTBLOCK: (implant + region(layout, cell, SALBLOCK)).merged()}
    for layer in added:
        target = cell.shapes(layout.layer(*layer))
        target.clear()
        target.insert(shapes[layer])


def main(path):
    layout = db.Layout()
    layout.read(path)
    fixed = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind in ADDED:
            fix_resistor(layout, cell, ADDED[kind])
            fixed += 1
    layout.write(path)
    print(f"gds_fixup: {path}: {fixed} resistor cells marked")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: gds_fixup.py CELL.gds")
    main(sys.argv[1])
