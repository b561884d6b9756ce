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
    """Area (um2) and perimeter (um) of each isolated p-well and of the deep n-well under it."""
    if not kit.WELL_JUNCTIONS:
        return {}
    deep = region(cell, "dnwell")
    pwell = deep - region(cell, "nwell")
    um = kit.DBU_UM
    return {name: {"area_um2": found.area() * um * um, "perimeter_um": found.perimeter() * um}
            for name, found in (("pwell", pwell), ("dnwell", deep)) if not found.is_empty()}


def footprint(cell, kit):
    """The cell's box grown where needed to keep half the deep n-well spacing round each deep n-well."""
    deep = region(cell, "dnwell") if "dnwell" in kit.LAYERS else db.Region()
    boxes = [cell.bbox()]
    for polygon in deep.each():
        box = polygon.bbox()
        boxes.append(grown(Box(box.left, box.bottom, box.right, box.top), kit.RULES["dnwell_space"] // 2))
    return union(*boxes)


def junctions(cell, kit):
    """(instance name, anode, cathode, model, area, perimeter) for each junction."""
    found = geometry(cell, kit)
    lines = []
    if "pwell" in found:
        body = {device.bulk.name for device in cell.devices if device.bulk.name != "vss"}
        if len(body) != 1:
            raise ValueError(f"{cell.name}: an isolated well needs one body net, found {sorted(body)}")
        lines.append(("Xpw", body.pop(), "vdd", kit.WELL_JUNCTIONS["pwell"], found["pwell"]))
    if "dnwell" in found:
        lines.append(("Xdn", "vss", "vdd", kit.WELL_JUNCTIONS["dnwell"], found["dnwell"]))
    return lines


def subcircuit(cell, kit):
    items = junctions(cell, kit)
    nets = sorted({net for item in items for net in item[1:3]} | {"vss"}, key=cell.ports.index)
    lines = [f".subckt {cell.name}_wells {' '.join(nets)}"]
    for name, anode, cathode, model, size in items:
        lines.append(f"{name} {anode} {cathode} {model} area={size['area_um2']:.4f} perim={size['perimeter_um']:.4f}")
    lines.append(f".ends {cell.name}_wells")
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
