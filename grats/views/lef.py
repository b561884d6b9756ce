# ============================================================================
# views/lef.py
# LEF abstract of a drawn cell
# ============================================================================

SUPPLIES = {"vss": "GROUND", "vdd": "POWER", "vhv": "POWER"}


def _rect(box, dbu):
    return f"RECT {box.x0 * dbu:.3f} {box.y0 * dbu:.3f} {box.x1 * dbu:.3f} {box.y1 * dbu:.3f} ;"


def abstract(cell, kit):
    dbu = kit.DBU_UM
    names = getattr(kit, "LEF_LAYERS", {})
    bbox = cell.bbox()
    if (bbox.x0, bbox.y0) != (0, 0):
        raise ValueError(f"{cell.name} does not start at the origin")
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell.name} ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {bbox.x1 * dbu:.3f} BY {bbox.y1 * dbu:.3f} ;"]

    # pins: all metal of the port's net
    ports = set(cell.ports)
    for port in cell.ports:
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;", "    PORT"]
        for metal in kit.METALS:
            boxes = [s.box for s in cell.shapes if s.layer == metal and s.net is not None and s.net.name == port]
            if boxes:
                lines.append(f"      LAYER {names.get(metal, metal)} ;")
                lines += [f"        {_rect(box, dbu)}" for box in boxes]
        lines += ["    END", f"  END {port}"]

    # everything else
    others = [s for s in cell.shapes if s.layer in kit.METALS and (s.net is None or s.net.name not in ports)]
    if others:
        lines.append("  OBS")
        for metal in kit.METALS:
            boxes = [s.box for s in others if s.layer == metal]
            if boxes:
                lines.append(f"    LAYER {names.get(metal, metal)} ;")
                lines += [f"      {_rect(box, dbu)}" for box in boxes]
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY"]
    return lines


def write(cell, path, kit):
    path.write_text("\n".join(abstract(cell, kit)) + "\n")
    return path
