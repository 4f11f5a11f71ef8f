#!/usr/bin/env python3
# rhigh layers for Magic's GDS
#
# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0), so they are added here.

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# Same enclosure of the resistor poly as Magic's pSD (0.18 um)
ENCLOSURE_UM = 0.18


def fix(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"fix_rhigh: {path} should hold exactly one top cell")
    top = tops[0]

    # Magic writes the body on PolyRes and only the heads on GatPoly
    marker = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    bodies = (poly + marker).merged().interacting(marker)
    if bodies.is_empty():
        raise SystemExit(f"fix_rhigh: no resistor poly found in {path}")

    grown = bodies.sized(int(round(ENCLOSURE_UM / layout.dbu))).merged()
    for layer in (NSD, EXTBLOCK):
        top.shapes(layout.layer(*layer)).insert(grown)
    layout.write(path)
    print(f"fix_rhigh: {path}: {bodies.count()} resistor bodies, nSD and EXTBlock added")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: fix_rhigh.py LAYOUT.gds")
    fix(sys.argv[1])
