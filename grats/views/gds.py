# ============================================================================
# views/gds.py
# GDS of a drawn cell through klayout.db
# ============================================================================

import klayout.db as db


def layout(cell, kit):
    target = db.Layout()
    target.dbu = kit.DBU_UM
    top = target.create_cell(cell.name)
    index = {}

    def layer(spec):
        if spec not in index:
            index[spec] = target.layer(*spec)
        return index[spec]

    for shape in cell.shapes:
        box = shape.box
        top.shapes(layer(kit.LAYERS[shape.layer] if isinstance(shape.layer, str) else shape.layer)).insert(db.Box(box.x0, box.y0, box.x1, box.y1))

    # pins: a pin shape and a label at its centre
    for pin in cell.pins:
        box = pin.box
        top.shapes(layer(kit.PINS[pin.layer])).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        x, y = box.centre
        top.shapes(layer(kit.LABELS[pin.layer])).insert(db.Text(pin.net.name, db.Trans(x, y)))
    return target


def write(cell, path, kit):
    layout(cell, kit).write(str(path))
    return path
