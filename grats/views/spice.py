# ============================================================================
# views/spice.py
# SPICE subcircuit of a described cell
# ============================================================================


def _number(value):
    return f"{value:.6g}"


def device_line(device, kit):
    nets = " ".join(net.name for net in (device.drain, device.gate, device.source, device.bulk))
    unit = getattr(kit, "SPICE_UNIT", "")
    return (f"X{device.name} {nets} {device.model} w={_number(device.width)}{unit} "
            f"l={_number(device.length)}{unit} {getattr(kit, 'FINGERS', 'nf')}={device.fingers}")


def subcircuit(cell, kit):
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += [device_line(device, kit) for device in cell.devices]
    lines += [f"X{inst.name} {' '.join(net.name for net in inst.nets)} {inst.cell.name}" for inst in cell.instances]
    lines.append(f".ends {cell.name}")
    return lines


def write(cell, path, kit, generator="grats build"):
    rule = "* " + "=" * 74
    header = [rule, f"* {path.name}", f"* {cell.name} on {kit.NAME}, written by {generator}", rule, ""]
    path.write_text("\n".join(header + subcircuit(cell, kit)) + "\n")
    return path
