# ============================================================================
# views/spice.py
# SPICE subcircuit of a described cell
# ============================================================================


def _number(value):
    return f"{value:.6g}"


def device_line(device):
    nets = " ".join(net.name for net in (device.drain, device.gate, device.source, device.bulk))
    return (f"X{device.name} {nets} {device.model} "
            f"w={_number(device.width)} l={_number(device.length)} nf={device.fingers}")


def subcircuit(cell):
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += [device_line(device) for device in cell.devices]
    lines += [f"X{inst.name} {' '.join(net.name for net in inst.nets)} {inst.cell.name}" for inst in cell.instances]
    lines.append(f".ends {cell.name}")
    return lines


def write(cell, path, kit):
    rule = "* " + "=" * 74
    header = [rule, f"* {path.name}", f"* {cell.name} on {kit.NAME}, written by grats build", rule, ""]
    path.write_text("\n".join(header + subcircuit(cell)) + "\n")
    return path
