# ============================================================================
# build.py
# Views of every built cell of a kit
# ============================================================================

import re
import shutil
import tempfile
from pathlib import Path

from grats import kits
from grats.circuits import driver, tswitch
from grats.views import gds, lef, spice, wells

SUPPORTED_PORTS = {(4, 4)}


class BuildError(ValueError):
    pass


def parse_ports(text):
    match = re.fullmatch(r"([1-9][0-9]*)x([1-9][0-9]*)", text or "")
    if not match:
        raise BuildError(f"malformed --ports '{text}' (expected ROWSxCOLUMNS, such as 4x4)")
    ports = int(match[1]), int(match[2])
    if ports not in SUPPORTED_PORTS:
        raise BuildError(f"--ports {text} is not built (only 4x4)")
    return ports


def cells(kit):
    found = [tswitch.build(kit)]
    if "driver" in kit.CELLS:
        found.append(driver.build(kit))
    if "switch_cell" in kit.CELLS:
        found.append(driver.build_switch_cell(kit))
    moved = []
    for cell in found:
        bbox = cell.bbox()
        moved.append(cell.moved(-bbox.x0, -bbox.y0))
    return moved


def build(kit_name, ports_text, out):
    try:
        kit = kits.load(kit_name)
    except kits.KitError as error:
        raise BuildError(str(error)) from None
    parse_ports(ports_text)
    if not kit.BUILT:
        raise BuildError(f"{kit_name}: no cell of this kit is built yet")

    # write into a scratch folder, then move in, so a failure leaves nothing
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    written = []
    with tempfile.TemporaryDirectory(dir=out.parent, prefix=".grats-") as scratch:
        scratch = Path(scratch)
        for folder in ("gds", "spice", "lef"):
            (scratch / folder).mkdir()
        for cell in cells(kit):
            gds.write(cell, scratch / "gds" / f"{cell.name}.gds", kit)
            spice.write(cell, scratch / "spice" / f"{cell.name}.spice", kit)
            lef.write(cell, scratch / "lef" / f"{cell.name}.lef", kit)
            wells.write(cell, scratch / "spice" / f"{cell.name}_wells.spice", kit)
        for path in sorted(scratch.rglob("*")):
            if path.is_file():
                target = out / path.relative_to(scratch)
                target.parent.mkdir(parents=True, exist_ok=True)
                shutil.move(path, target)
                written.append(target)
    return written
