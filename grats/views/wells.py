# ============================================================================
# views/wells.py
# Isolated-well junctions of a drawn cell, for the benches
# ============================================================================

import klayout.db as db

from grats.layout import grown, union
from grats.model import Box


def region(cell, layer):
    found = db.Region()
    for shape in cell.shapes:
        if shape.layer == layer:
            box = shape.box
            found.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    return found.merged()


def geometry(cell, kit):
    """Area (um2) and perimeter (um) of the isolated p-wells and of the deep n-wells under them, merged."""
    if not kit.WELL_JUNCTIONS:
        return {}
    deep = region(cell, "dnwell")
    pwell = deep - region(cell, "nwell")
    um = kit.DBU_UM
    return {name: {"area_um2": found.area() * um * um, "perimeter_um": found.perimeter() * um}
            for name, found in (("pwell", pwell), ("dnwell", deep)) if not found.is_empty()}


def tap_nets(cell, area, inside):
    """Nets of the tap shapes that lie inside area (or only touch it, with inside False)."""
    found = set()
    for shape in cell.shapes:
        if shape.layer == "tap" and shape.net is not None:
            box = shape.box
            piece = db.Region(db.Box(box.x0, box.y0, box.x1, box.y1))
            if (not (piece - area).is_empty()) if inside else (piece & area).is_empty():
                continue
            found.add(shape.net.name)
    return found


def footprint(cell, kit):
    """The cell's box grown where needed to keep half the deep n-well spacing round each deep n-well."""
    deep = region(cell, "dnwell") if "dnwell" in kit.LAYERS else db.Region()
    boxes = [cell.bbox()]
    for polygon in deep.each():
        box = polygon.bbox()
        boxes.append(grown(Box(box.left, box.bottom, box.right, box.top), kit.RULES["dnwell_space"] // 2))
    return union(*boxes)


def junctions(cell, kit):
    """(instance name, anode, cathode, model, size) for each p-well and each deep n-well, left to right."""
    if not kit.WELL_JUNCTIONS:
        return []
    um = kit.DBU_UM
    nwell = region(cell, "nwell")
    deeps = sorted(region(cell, "dnwell").each(), key=lambda polygon: polygon.bbox().left)
    lines = []
    for k, polygon in enumerate(deeps):
        deep = db.Region(polygon)
        pwell = deep - nwell
        suffix = "" if len(deeps) == 1 else str(k + 1)
        body = tap_nets(cell, pwell, inside=True)
        isolation = tap_nets(cell, deep & nwell, inside=False) - body
        if len(body) != 1 or len(isolation) != 1:
            raise ValueError(f"{cell.name}: deep n-well {k + 1} needs one body and one isolation net, found "
                             f"{sorted(body)} and {sorted(isolation)}")
        body, isolation = body.pop(), isolation.pop()
        for name, anode, found in ((f"Xpw{suffix}", body, pwell), (f"Xdn{suffix}", "vss", deep)):
            size = {"area_um2": found.area() * um * um, "perimeter_um": found.perimeter() * um}
            model = kit.WELL_JUNCTIONS["pwell" if name.startswith("Xpw") else "dnwell"]
            lines.append((name, anode, isolation, model, size))
    return lines


def subcircuit(cell, kit):
    """The junctions on the cell's ports as CELL_wells, and those on inner nets as CELL_wells_inside.

    A bench hangs the first on the cell's ports. The second holds the nets that only the cell reaches.
    """
    items = junctions(cell, kit)
    outside = [item for item in items if all(net in cell.ports for net in item[1:3])]
    inside = [item for item in items if item not in outside]
    lines = []
    for name, found, order in ((f"{cell.name}_wells", outside, cell.ports.index),
                               (f"{cell.name}_wells_inside", inside, None)):
        if name.endswith("_inside") and not found:
            continue
        nets = {net for item in found for net in item[1:3]} | ({"vss"} if order else set())
        nets = sorted(nets, key=order) if order else sorted(nets)
        lines.append(f".subckt {name} {' '.join(nets)}")
        for item_name, anode, cathode, model, size in found:
            lines.append(f"{item_name} {anode} {cathode} {model} "
                         f"area={size['area_um2']:.4f} perim={size['perimeter_um']:.4f}")
        lines.append(f".ends {name}")
    return lines


def write(cell, path, kit):
    rule = "* " + "=" * 74
    um = kit.DBU_UM
    bbox, room = cell.bbox(), footprint(cell, kit)
    header = [rule, f"* {path.name}",
              f"* well junctions of {cell.name} on {kit.NAME}, measured on the drawn layout by grats build",
              rule, "",
              f"* cell {bbox.width * um:.3f} x {bbox.height * um:.3f} um, "
              f"footprint {room.width * um:.3f} x {room.height * um:.3f} um at the deep n-well spacing", ""]
    path.write_text("\n".join(header + subcircuit(cell, kit)) + "\n")
    return path
