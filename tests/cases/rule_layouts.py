# ============================================================================
# rule_layouts.py
# Small SG13G2 layouts for the rule script tests
# ============================================================================

import math
import random
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent

ACTIV     = (1, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
IND       = (27, 0)

METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3,
          "Metal4": METAL4, "Metal5": METAL5, "TopMetal2": TOPMETAL2}


def write(name, shapes, offset=None):
    # With an offset the shapes go into a child cell placed at that point,
    # so reported places must come out in top cell coordinates.
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    holder = top
    if offset is not None:
        holder = layout.create_cell("CHILD")
        top.insert(db.DCellInstArray(holder.cell_index(), db.DTrans(db.DVector(*offset))))
    for spec, box in shapes:
        holder.shapes(layout.layer(*spec)).insert(box)
    path = HERE / f"{name}.gds"
    layout.write(str(path))
    return path


def label(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def tie(x=0.0, y=0.0):
    return [(ACTIV, db.DBox(x, y, x + 1, y + 1)), (PSD, db.DBox(x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def nplus(left, bottom, width=1.0, height=1.0):
    return (ACTIV, db.DBox(left, bottom, left + width, bottom + height))


def lu_b_gap(distance, offset=None):
    """Tie at the origin and a 1 um N+ square whose near edge is `distance` um to its right."""
    name = f"lu_b_gap_{label(distance)}" + ("_nested" if offset else "")
    return write(name, tie() + [nplus(1 + distance, 0)], offset)


def lu_b_pair(right, left):
    """N+ squares `right` um right and `left` um left of one tie."""
    return write(f"lu_b_pair_{label(right)}_{label(left)}",
                 tie() + [nplus(1 + right, 0), nplus(-left - 1, 0)])


def lu_b_strip():
    """One N+ strip reaching from 10 um to 30 um right of the tie."""
    return write("lu_b_strip", tie() + [nplus(11, 0, width=20)])


def lu_b_diagonal(distance=21.0, angle=22.5):
    """N+ square `distance` um from the tie corner along `angle` degrees."""
    x = 1 + distance * math.cos(math.radians(angle))
    y = 1 + distance * math.sin(math.radians(angle))
    return write("lu_b_diagonal", tie() + [nplus(round(x, 3), round(y, 3))])


def lu_b_wells():
    """N+ inside NWell far from the tie, and N+ near a pSD area in NWell only."""
    shapes = tie()
    shapes += [(NWELL, db.DBox(25, -5, 45, 6)), nplus(31, 0)]
    shapes += [(NWELL, db.DBox(60, -5, 70, 6)), (ACTIV, db.DBox(62, 0, 63, 1)), (PSD, db.DBox(61.8, -0.2, 63.2, 1.2))]
    shapes += [nplus(72, 0)]
    return write("lu_b_wells", shapes)


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def spacing(metal, width, space, run, narrow=0.2, inductor=False, offset=None):
    """A wide line of `width` and a narrow line `space` away over `run` um."""
    spec = METALS[metal]
    shapes = [(spec, db.DBox(0, 0, width, run + 2)),
              (spec, db.DBox(width + space, 1, width + space + narrow, 1 + run))]
    if inductor:
        shapes.append((IND, db.DBox(-1, -1, width + 1, run + 3)))
    name = f"spacing_{metal}_{label(width)}_{label(space)}_{label(run)}"
    name += ("_ind" if inductor else "") + ("_nested" if offset else "")
    return write(name, shapes, offset)


def spacing_pair(right, left, width=0.4, run=5.0):
    """Narrow Metal1 lines `right` and `left` um either side of one wide line."""
    shapes = [(METAL1, db.DBox(0, 0, width, run + 2)),
              (METAL1, db.DBox(width + right, 1, width + right + 0.2, 1 + run)),
              (METAL1, db.DBox(-left - 0.2, 1, -left, 1 + run))]
    return write(f"spacing_pair_{label(right)}_{label(left)}", shapes)


def two_wide(width=0.4, space=0.21, run=5.0):
    """Two wide Metal1 lines facing each other."""
    shapes = [(METAL1, db.DBox(0, 0, width, run)),
              (METAL1, db.DBox(width + space, 0, 2 * width + space, run))]
    return write("spacing_two_wide", shapes)


def shielded(space=0.18, narrow=0.16):
    """Two narrow Metal1 lines in a row beside a 10.5 um line over an 11 um run."""
    shapes = [(METAL1, db.DBox(0, 0, 10.5, 13))]
    for k in range(2):
        left = 10.5 + space + k * (narrow + space)
        shapes.append((METAL1, db.DBox(left, 1, left + narrow, 12)))
    return write("spacing_shielded", shapes)


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------

def only(spec, name):
    """A single square on one layer."""
    return write(name, [(spec, db.DBox(0, 0, 1, 1))])


def garbled():
    path = HERE / "garbled.gds"
    path.write_bytes(random.Random(13).randbytes(4096))
    return path


def no_top():
    path = HERE / "no_top.gds"
    db.Layout().write(str(path))
    return path


def two_tops():
    """Two top cells, each holding a tie and a Metal1 square."""
    layout = db.Layout()
    for name in ("ONE", "TWO"):
        cell = layout.create_cell(name)
        for spec in (ACTIV, PSD, METAL1):
            cell.shapes(layout.layer(*spec)).insert(db.DBox(0, 0, 1, 1))
    path = HERE / "two_tops.gds"
    layout.write(str(path))
    return path
