# ============================================================================
# layout/sg13g2.py
# SG13G2 drawing on the kit's SG13_dev PCells
# ============================================================================

import contextlib
import io
import os
import shutil
import sys
import tempfile
import klayout.db as db

from grats.kits import ihp_sg13g2 as kit
from grats.layout import Ring, Row, cuts, frame, grown, snap
from grats.model import Box

R = kit.RULES
KEPT = {(1, 0), (5, 0), (6, 0), (8, 0), (51, 0)}
LAYER_NAMES = {spec: name for name, spec in kit.LAYERS.items()}


_LIBRARY = []


def pcell_library():
    """The kit's SG13_dev library, loaded once from $PDK_ROOT."""
    if not _LIBRARY:
        root = os.path.expandvars(kit.KLAYOUT)
        if not os.path.isdir(root):
            raise RuntimeError(f"the SG13G2 KLayout folder {root} is missing")
        for folder in ("python", "python/pycell4klayout-api/source/python"):
            path = os.path.join(root, folder)
            if path not in sys.path:
                sys.path.append(path)

        # The kit writes each preprocessed PCell module to a fixed name under
        # tempfile.gettempdir() and deletes it after import, so two processes
        # loading it at once remove each other's files. Each load gets a folder
        # of its own. The kit also prints a warning per missing optional package.
        scratch = tempfile.mkdtemp(prefix="grats-pcell-")
        shared = tempfile.tempdir
        tempfile.tempdir = scratch
        try:
            with contextlib.redirect_stdout(io.StringIO()):
                import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared
            shutil.rmtree(scratch, ignore_errors=True)
        library = db.Library.library_by_name("SG13_dev")
        if library is None:
            raise RuntimeError("the SG13_dev PCell library did not load")
        _LIBRARY.append(library)
    return _LIBRARY[0]


class Drawer:
    bar_height = 300
    strap_width = 260
    strap_space = R["metal1_space"]

    def __init__(self, cell):
        self.cell = cell

    # ------------------------------------------------------------------------
    # Kit PCell, copied flat into the cell
    # ------------------------------------------------------------------------

    def row(self, x0, y0, finger_width, sd_nets, gate_net, length, bar_left=0, bar_right=0, model=kit.SWITCH,
            bar="below"):
        """sg13_lv_nmos PCell at (x0, y0); S/D strip k carries sd_nets[k]. The gate bar lies below."""
        if model != kit.NMOS:
            raise NotImplementedError(f"only {kit.NMOS} rows are drawn on SG13G2 yet, not {model}")
        if bar != "below":
            raise NotImplementedError("SG13G2 rows have their gate bar below the diffusion only")
        pcell_library()
        if finger_width % 10:
            raise ValueError(f"finger width {finger_width} nm is off the PCell's 10 nm grid")
        fingers = len(sd_nets) - 1
        scratch = db.Layout()
        scratch.technology_name = kit.TECHNOLOGY
        with contextlib.redirect_stdout(io.StringIO()):
            device = scratch.create_cell("nmos", "SG13_dev", {"model": model, "w": f"{finger_width * fingers / 1000:g}u",
                                                              "l": f"{length / 1000:g}u", "ng": str(fingers)})
        if device is None:
            raise RuntimeError("the SG13_dev nmos PCell could not be placed")
        shift = db.Trans(x0, y0)
        found = {}
        for index in scratch.layer_indexes():
            info = scratch.get_info(index)
            spec = (info.layer, info.datatype)
            if spec not in KEPT:
                continue
            region = db.Region(device.begin_shapes_rec(index)).merged().transformed(shift)
            found[spec] = sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)

        strips = found[kit.LAYERS["metal1"]]
        if len(strips) != fingers + 1:
            raise RuntimeError(f"the PCell gave {len(strips)} S/D strips for {fingers} fingers")
        for spec, boxes in found.items():
            for k, box in enumerate(boxes):
                net = sd_nets[k] if spec == kit.LAYERS["metal1"] else None
                net = gate_net if spec == kit.LAYERS["gatpoly"] else net
                self.cell.add(LAYER_NAMES.get(spec, spec), Box(box.left, box.bottom, box.right, box.top), net)
        activ = found[kit.LAYERS["activ"]]
        gates = found[kit.LAYERS["gatpoly"]]

        # gate bar under the finger ends
        bottom = min(gate.bottom for gate in gates)
        bar = self.cell.add("gatpoly", Box(gates[0].left - bar_left, bottom - self.bar_height,
                                           gates[-1].right + bar_right, bottom), gate_net)
        return Row(Box(activ[0].left, activ[0].bottom, activ[-1].right, activ[-1].top),
                   [((b.left + b.right) // 2, net) for b, net in zip(strips, sd_nets)], bar,
                   max(b.top for b in strips), min(b.bottom for b in strips))

    # ------------------------------------------------------------------------
    # Gates, straps and vias
    # ------------------------------------------------------------------------

    def gate_pad(self, row, side, net):
        """Cont and a Metal1 pad on one end of a gate bar."""
        bar = row.bar
        size, enclosure = R["cont"], R["cont_poly_enc"]
        x0 = bar.x0 + enclosure if side == "left" else bar.x1 - enclosure - size
        y0 = bar.y0 + (self.bar_height - size) // 2
        self.cell.add("cont", Box(x0, y0, x0 + size, y0 + size), net)
        end = R["metal1_cont_end"]
        return self.cell.add("metal1", Box(x0 - end, y0 - 120, x0 + size + end + 100, y0 + size + 120), net) \
            if side == "left" else self.cell.add("metal1", Box(x0 - end - 100, y0 - 120, x0 + size + end, y0 + size + 120), net)

    def strap(self, x_centre, y0, y1, net):
        half = self.strap_width // 2
        return self.cell.add("metal1", Box(x_centre - half, y0, x_centre + half, y1), net)

    def via_column(self, x_centre, y0, y1, net):
        size = R["via1"]
        x0 = snap(x_centre - size / 2)
        end = R["metal2_via1_end"]
        for y in cuts(y0 + end, y1 - end, size, R["via1_space"]):
            self.cell.add("via1", Box(x0, y, x0 + size, y + size), net)

    def bus(self, box, net):
        return self.cell.add("metal2", box, net)

    def pin(self, net, role, box):
        self.cell.pin(net, kit.ROLES[role], box)

    # ------------------------------------------------------------------------
    # Tap rings
    # ------------------------------------------------------------------------

    def tap_ring(self, inner, net, implant="psd", rail="bottom", width=360):
        """Closed p+ tap ring outside inner with Metal1 all round; rail is its bottom or left side."""
        if implant != "psd":
            raise NotImplementedError("only p+ tap rings are drawn on SG13G2 yet")
        outer = grown(inner, width)
        for side in frame(outer, inner):
            self.cell.add("activ", side, net)
        enclosure = R["psd_activ_enc"]
        for box in frame(grown(outer, enclosure), grown(inner, -enclosure)):
            self.cell.add("psd", box)

        # contacts and Metal1 along the centre line
        mid = width // 2
        size, space = R["cont"], R["cont_space"]
        left, right = outer.x0 + mid, outer.x1 - mid
        bottom, top = outer.y0 + mid, outer.y1 - mid
        half = size // 2
        for y in (bottom, top):
            for x in cuts(left - half, right + half, size, space):
                self.cell.add("cont", Box(x, y - half, x + size, y + half), net)
        for x in (left, right):
            for y in cuts(bottom + half + space, top - half - space, size, space):
                self.cell.add("cont", Box(x - half, y, x + half, y + size), net)
        metal = half + R["metal1_cont_end"]
        sides = {"bottom": Box(left - metal, bottom - metal, right + metal, bottom + metal),
                 "top": Box(left - metal, top - metal, right + metal, top + metal),
                 "left": Box(left - metal, bottom - metal, left + metal, top + metal),
                 "right": Box(right - metal, bottom - metal, right + metal, top + metal)}
        for box in sides.values():
            self.cell.add("metal1", box, net)
        return Ring(outer, inner, sides[rail] if rail else None)

    def gate_strap(self, row, net):
        raise NotImplementedError("gate straps are not drawn on SG13G2 yet")

    def nwell(self, inner, net, thick=False, rail="bottom"):
        raise NotImplementedError("n-wells are not drawn on SG13G2 yet")

    def thick_oxide(self, box):
        raise NotImplementedError("the SG13G2 thick-oxide marker is not drawn yet")

    def isolated_well(self, inner, body, isolation):
        raise NotImplementedError("the SG13G2 isolated p-well is not drawn yet")

    def body_tie(self, row, ring, net):
        raise NotImplementedError("the SG13G2 isolated p-well is not drawn yet")
