# ============================================================================
# layout/__init__.py
# Kit-neutral drawing interface and grid helpers
# ============================================================================

import importlib
from dataclasses import dataclass

from grats.model import Box

GRID = 5


def snap(value, grid=GRID):
    return int(round(value / grid)) * grid


def cuts(start, stop, size, space, grid=GRID):
    """Cut positions (low edges) centred in [start, stop] at the densest pitch."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        raise ValueError(f"no room for a {size} nm cut in {stop - start} nm")
    span = count * size + (count - 1) * space
    first = snap(start + (stop - start - span) / 2, grid)
    return [first + i * (size + space) for i in range(count)]


def nm(um):
    """um to nm, refusing a value off the 5 nm grid."""
    value = round(um * 1000)
    if abs(um * 1000 - value) > 1e-6 or value % GRID:
        raise ValueError(f"{um} um is off the {GRID} nm grid")
    return value


def grown(box, margin):
    return Box(box.x0 - margin, box.y0 - margin, box.x1 + margin, box.y1 + margin)


def union(*boxes):
    return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
               max(b.x1 for b in boxes), max(b.y1 for b in boxes))


def frame(outer, inner):
    """Four boxes covering outer less inner: bottom, top, left, right."""
    return [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
            Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]


# ----------------------------------------------------------------------------
# What every kit's drawer returns
# ----------------------------------------------------------------------------

@dataclass
class Row:
    """A row of fingers on one gate bar, below or above the diffusion."""
    diffusion: Box
    sources: list      # (x centre, net) per S/D region, left to right
    bar: Box
    contact_top: int   # first-metal reach of the S/D contacts
    contact_bottom: int

    @property
    def extent(self):
        return union(self.diffusion, self.bar)


@dataclass
class Ring:
    """A closed tap ring; rail is its first-metal strip on the bottom side."""
    outer: Box
    inner: Box
    rail: Box


@dataclass
class NWell(Ring):
    """An n-tap ring in its n-well; space is the n-well's spacing to any other n-well."""
    well: Box
    space: int


@dataclass
class Well:
    """An isolated p-well: its body ring, the isolation ring and the deep well."""
    body: Ring
    isolation: Ring
    deep: Box
    outer: Box         # outer edge of the isolation well


def drawer(kit, cell):
    """The drawer of kit for cell, with the interface above."""
    return importlib.import_module(f"grats.layout.{kit.LAYOUT}").Drawer(cell)
