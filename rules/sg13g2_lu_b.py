# ============================================================================
# sg13g2_lu_b.py
# LU.b latch-up distance on SG13G2
# ============================================================================

import argparse
import math
import sys

import klayout.db as db

import layout_input

NAME        = "sg13g2_lu_b"
RULE        = "LU.b"
LIMIT       = 20.0
SIDES       = 256

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)


def fail(message):
    layout_input.fail(NAME, message)


def open_top(path, top_name):
    return layout_input.open_top(NAME, path, top_name)


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def disc(radius):
    # The flats lie on the circle and the vertices outside it, which lets
    # N+ exactly 20 um away along an axis pass.
    outer = radius / math.cos(math.pi / SIDES)
    angles = [(k + 0.5) * 2 * math.pi / SIDES for k in range(SIDES)]
    return db.Polygon([db.Point(round(outer * math.cos(a)), round(outer * math.sin(a))) for a in angles])


def main():
    parser = argparse.ArgumentParser(
        prog=NAME, usage="python rules/sg13g2_lu_b.py LAYOUT.gds [--top CELL]",
        description=f"Flag N+ Activ in PWell farther than {LIMIT:g} um from every pSD PWell tie (LU.b).")
    parser.add_argument("layout")
    parser.add_argument("--top", metavar="CELL")
    arguments = parser.parse_args()

    layout, top = open_top(arguments.layout, arguments.top)
    layers = {spec: region(layout, top, spec) for spec in (ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK, DIGISUB)}
    if layers[ACTIV].is_empty():
        fail(f"Activ {ACTIV[0]}/{ACTIV[1]} is absent from {arguments.layout}")
    if layers[PSD].is_empty():
        print("absent layers: pSD, so the layout has no substrate tie")

    # wells and ties as the kit derives them, with a one dbu DigiSub outline
    digisub_gap = layers[DIGISUB] - layers[DIGISUB].sized(-1)
    pwell = db.Region(top.bbox()) - layers[PWELL_BLOCK] - layers[NWELL] - digisub_gap
    nactiv = layers[ACTIV] - (layers[PSD] + layers[NSD_BLOCK])
    ties = (layers[ACTIV] & layers[PSD]) & pwell
    nplus = nactiv & pwell

    # N+ beyond reach
    reach = ties.minkowski_sum(disc(LIMIT / layout.dbu)).merged()
    beyond = nplus - reach

    found = []
    for polygon in beyond.each():
        shape = polygon.to_dtype(layout.dbu)
        center = shape.bbox().center()
        found.append((center.y, center.x, shape.area()))
    for y, x, area in sorted(found):
        print(f"{RULE} at ({x:.3f}, {y:.3f}) um, {area:.3f} um2 of N+ Activ beyond {LIMIT:g} um from a tie")

    print(f"{NAME}: {len(found)} violations")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
