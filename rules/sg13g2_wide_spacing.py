# ============================================================================
# sg13g2_wide_spacing.py
# Wide-metal spacing rules on SG13G2
# ============================================================================

import argparse
import sys

import klayout.db as db

import layout_input

NAME = "sg13g2_wide_spacing"

LAYERS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}
IND = (27, 0)

# rule       layer         space  width    run
RULES = [
    ("M1.e",   "Metal1",     0.22,  0.30,   1.0),
    ("M1.f",   "Metal1",     0.60, 10.00,  10.0),
    ("M2.e",   "Metal2",     0.24,  0.39,   1.0),
    ("M2.f",   "Metal2",     0.60, 10.00,  10.0),
    ("M3.e",   "Metal3",     0.24,  0.39,   1.0),
    ("M3.f",   "Metal3",     0.60, 10.00,  10.0),
    ("M4.e",   "Metal4",     0.24,  0.39,   1.0),
    ("M4.f",   "Metal4",     0.60, 10.00,  10.0),
    ("M5.e",   "Metal5",     0.24,  0.39,   1.0),
    ("M5.f",   "Metal5",     0.60, 10.00,  10.0),
    ("TM2.bR", "TopMetal2",  5.00,  5.00,  50.0),
]


def fail(message):
    layout_input.fail(NAME, message)


def open_top(path, top_name):
    return layout_input.open_top(NAME, path, top_name)


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def check(metal, source, space, width, run, dbu):
    # Opening by half the width keeps only lines strictly wider than the
    # limit, as the kit deck does.
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half)

    # KLayout shielding is turned off because the wide copy of a line shields
    # that line, which drops every gap between two wide lines. Gaps with metal
    # inside them are dropped here instead. The run must exceed the limit, so
    # the projection floor is one dbu above it.
    pairs = metal.separation_check(wide, round(space / dbu), shielded=False,
                                   min_projection=round(run / dbu) + 1)

    # one report per gap
    unique = {}
    for pair in pairs.each():
        if not (db.Region(pair.normalized().polygon(0)) & metal).is_empty():
            continue
        key = frozenset(tuple(sorted(((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)))) for e in (pair.first, pair.second))
        unique.setdefault(key, pair)
    return list(unique.values())


def main():
    parser = argparse.ArgumentParser(
        prog=NAME, usage="python rules/sg13g2_wide_spacing.py LAYOUT.gds [--top CELL]",
        description="Flag spacing beside wide Metal1 to Metal5 and TopMetal2 lines "
                    "(M1.e, M1.f, Mn.e, Mn.f, TM2.bR).")
    parser.add_argument("layout")
    parser.add_argument("--top", metavar="CELL")
    arguments = parser.parse_args()

    layout, top = open_top(arguments.layout, arguments.top)
    metals = {label: region(layout, top, spec) for label, spec in LAYERS.items()}
    absent = [label for label, metal in metals.items() if metal.is_empty()]
    if len(absent) == len(metals):
        fail(f"no metal layer is present in {arguments.layout} ({', '.join(absent)} absent)")
    if absent:
        print(f"absent layers: {', '.join(absent)}")

    # TopMetal2 wide lines are not taken from inductor areas
    sources = dict(metals)
    sources["TopMetal2"] = metals["TopMetal2"] - region(layout, top, IND)

    found = []
    for rule, label, space, width, run in RULES:
        if label in absent:
            continue
        for pair in check(metals[label], sources[label], space, width, run, layout.dbu):
            center = pair.bbox().to_dtype(layout.dbu).center()
            found.append((rule, center.y, center.x, pair.distance() * layout.dbu, space, width))

    for rule, y, x, distance, space, width in sorted(found):
        print(f"{rule} at ({x:.3f}, {y:.3f}) um, space {distance:.3f} um "
              f"below {space:.2f} um beside a line wider than {width:g} um")

    print(f"{NAME}: {len(found)} violations")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
