# ============================================================================
# layout/sky130.py
# Own SKY130 drawing primitives, nm on a 5 nm grid
# ============================================================================

from grats.kits import sky130A as kit
from grats.layout import NWell, Ring, Row, Well, cuts, frame, grown, snap
from grats.model import Box

R = kit.RULES


class Drawer:
    sd_width = 360
    bar_gap = 270
    bar_height = 330
    strap_width = 260
    strap_space = R["met1_space"]

    def __init__(self, cell):
        self.cell = cell

    # ------------------------------------------------------------------------
    # Cuts and straps
    # ------------------------------------------------------------------------

    def cut_column(self, layer, x_centre, y0, y1, size, space, net=None):
        x0 = snap(x_centre - size / 2)
        return [self.cell.add(layer, Box(x0, y, x0 + size, y + size), net) for y in cuts(y0, y1, size, space)]

    def cut_row(self, layer, y_centre, x0, x1, size, space, net=None):
        y0 = snap(y_centre - size / 2)
        return [self.cell.add(layer, Box(x, y0, x + size, y0 + size), net) for x in cuts(x0, x1, size, space)]

    def strap(self, x_centre, y0, y1, net):
        half = self.strap_width // 2
        return self.cell.add("met1", Box(x_centre - half, y0, x_centre + half, y1), net)

    def via_column(self, x_centre, y0, y1, net):
        """Vias where a met1 strap crosses a met2 bus spanning [y0, y1]."""
        return self.cut_column("via", x_centre, y0 + R["via_end"], y1 - R["via_end"], R["via"], R["via_space"], net)

    def li_contacts(self, x_centre, y0, y1, net):
        """li1 strap with mcons over [y0, y1], met1 left to the caller.

        The mcons keep the met1 end enclosure from both ends, so a strap that stops at either end holds them.
        """
        half = R["li_width"] // 2
        end = R["met1_mcon_end"]
        self.cell.add("li1", Box(x_centre - half, y0, x_centre + half, y1), net)
        self.cut_column("mcon", x_centre, y0 + end, y1 - end, R["mcon"], R["mcon_space"], net)

    # ------------------------------------------------------------------------
    # Device rows
    # ------------------------------------------------------------------------

    def row(self, x0, y0, finger_width, sd_nets, gate_net, length, bar_left=0, bar_right=0,
            model=kit.SWITCH, bar="below"):
        """Fingers left to right; S/D region k carries sd_nets[k].

        The gate bar lies below or above the diffusion, or bar is the bar of another row on the
        same gate net, which the fingers reach and which is lengthened to span them.
        """
        if model not in kit.ROWS:
            raise ValueError(f"no SKY130 row for the model '{model}'")
        polarity, thick = kit.ROWS[model]
        minimum = R["hv_gate_length_min"] if thick else R["gate_length_min"]
        if length < minimum:
            raise ValueError(f"gate length {length} nm under the {minimum} nm minimum of {model}")
        if finger_width < R["finger_width_min"]:
            raise ValueError(f"finger width {finger_width} nm under the kit minimum")
        pitch = self.sd_width + length
        regions = len(sd_nets)
        x1 = x0 + regions * self.sd_width + (regions - 1) * length
        y1 = y0 + finger_width
        diffusion = self.cell.add("diff", Box(x0, y0, x1, y1))
        enclosure = R["implant_enclosure"]
        implant = "nsdm" if polarity == "n" else "psdm"
        self.cell.add(implant, Box(x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure))

        # gate bar and fingers
        left, right = x0 + self.sd_width - bar_left, x1 - self.sd_width + bar_right
        shared = isinstance(bar, Box)
        if bar == "below":
            bar_top = y0 - self.bar_gap
            bar = Box(left, bar_top - self.bar_height, right, bar_top)
            self.cell.add("poly", bar, gate_net)
        elif bar == "above":
            bar_bottom = y1 + self.bar_gap
            bar = Box(left, bar_bottom, right, bar_bottom + self.bar_height)
            self.cell.add("poly", bar, gate_net)
        elif shared:
            if bar.y0 < y1 + self.bar_gap and bar.y1 > y0 - self.bar_gap:
                raise ValueError(f"the shared gate bar {bar} is within {self.bar_gap} nm of the diffusion")
            span = Box(min(bar.x0, left), bar.y0, max(bar.x1, right), bar.y1)
            if span != bar:
                half = R["li_width"] // 2
                centre = bar.y0 + self.bar_height // 2
                self.cell.add("poly", span, gate_net)
                self.cell.add("li1", Box(span.x0, centre - half, span.x1, centre + half), gate_net)
            bar = span
        else:
            raise ValueError(f"no gate bar placement '{bar}'")
        if bar.y1 <= y0:
            reach = (bar.y1, y1 + R["poly_past_diff"])
        else:
            reach = (y0 - R["poly_past_diff"], bar.y0)
        for j in range(regions - 1):
            gx = x0 + self.sd_width + j * pitch
            self.cell.add("poly", Box(gx, reach[0], gx + length, reach[1]), gate_net)

        # S/D contacts
        sources = []
        inner0, inner1 = y0 + R["li_end"], y1 - R["li_end"]
        for k, net in enumerate(sd_nets):
            xc = x0 + k * pitch + self.sd_width // 2
            licons = self.cut_column("licon", xc, inner0, inner1, R["licon"], R["licon_space"], net)
            top, bottom = licons[-1].y1 + R["li_end"], licons[0].y0 - R["li_end"]
            self.li_contacts(xc, bottom, top, net)
            sources.append((xc, net))

        # gate bar contacts, drawn once by the row that owns the bar
        if not shared:
            centre = bar.y0 + self.bar_height // 2
            end = R["licon_poly_end"]
            licons = self.cut_row("licon", centre, bar.x0 + end, bar.x1 - end, R["licon"], R["licon_space"], gate_net)
            half = R["li_width"] // 2
            self.cell.add("li1", Box(bar.x0, centre - half, bar.x1, centre + half), gate_net)
            npc = R["npc_enclosure"]
            self.cell.add("npc", Box(licons[0].x0 - npc, licons[0].y0 - npc, licons[-1].x1 + npc, licons[0].y1 + npc))
        row = Row(diffusion, sources, bar, top, bottom)

        # thick oxide over the whole row, and the n-tip implant of a thick NMOS
        if thick:
            self.cell.add("hvi", grown(row.extent, R["hvi_enclosure"]))
            if polarity == "n":
                self.cell.add("hvntm", grown(row.extent, R["hvntm_enclosure"]))
        if model in kit.VT_IMPLANTS:
            self.cell.add(kit.VT_IMPLANTS[model], grown(row.extent, R["lvtn_enclosure"]))
        return row

    def gate_strap(self, row, net):
        """li1 from every S/D region of net to the row's gate bar, for a diode or a gate-to-drain tie."""
        half = R["li_width"] // 2
        centre = row.bar.y0 + self.bar_height // 2
        below = row.bar.y1 <= row.diffusion.y0
        found = False
        for xc, region in row.sources:
            if region != net:
                continue
            found = True
            if below:
                self.cell.add("li1", Box(xc - half, centre - half, xc + half, row.contact_bottom + R["li_width"]), net)
            else:
                self.cell.add("li1", Box(xc - half, row.contact_top - R["li_width"], xc + half, centre + half), net)

            # a region past the end of the bar gets a run along its centre line
            if xc - half < row.bar.x0 or xc + half > row.bar.x1:
                self.cell.add("li1", Box(min(xc - half, row.bar.x0), centre - half,
                                         max(xc + half, row.bar.x1), centre + half), net)
        if not found:
            raise ValueError(f"the row has no S/D region on {net.name}")

    def gate_pad(self, row, side, net):
        """mcon and a met1 pad on the end of a gate bar (side 'left' or 'right')."""
        centre = row.bar.y0 + self.bar_height // 2
        size = R["mcon"]
        x0 = row.bar.x0 + R["licon_poly_end"] if side == "left" else row.bar.x1 - R["licon_poly_end"] - size
        self.cell.add("mcon", Box(x0, centre - size // 2, x0 + size, centre - size // 2 + size), net)
        return self.cell.add("met1", Box(x0 - 60, centre - 205, x0 + size + 140 + 60, centre + 205), net) \
            if side == "left" else self.cell.add("met1", Box(x0 - 140 - 60, centre - 205, x0 + size + 60, centre + 205), net)

    # ------------------------------------------------------------------------
    # Buses and pins
    # ------------------------------------------------------------------------

    def bus(self, box, net):
        return self.cell.add("met2", box, net)

    def pin(self, net, role, box):
        self.cell.pin(net, kit.ROLES[role], box)

    # ------------------------------------------------------------------------
    # Tap rings
    # ------------------------------------------------------------------------

    def tap_ring(self, inner, net, implant="psdm", rail="bottom", width=340):
        """Closed tap ring outside inner, licons and li1 all round, met1 on one side (or none)."""
        outer = grown(inner, width)
        for side in frame(outer, inner):
            self.cell.add("tap", side, net)
        enclosure = R["implant_enclosure"]
        for box in frame(grown(outer, enclosure), grown(inner, -enclosure)):
            self.cell.add(implant, box)

        # contacts along the centre line
        mid = width // 2
        half = R["li_width"] // 2
        left, right = outer.x0 + mid, outer.x1 - mid
        bottom, top = outer.y0 + mid, outer.y1 - mid
        size, space = R["licon"], R["licon_space"]
        # the end cuts keep licon.7 along the side that runs into the corner
        end = R["licon_tap_end"]
        self.cut_row("licon", bottom, outer.x0 + end, outer.x1 - end, size, space, net)
        self.cut_row("licon", top, outer.x0 + end, outer.x1 - end, size, space, net)
        self.cut_column("licon", left, bottom + half + space, top - half - space, size, space, net)
        self.cut_column("licon", right, bottom + half + space, top - half - space, size, space, net)
        for box in (Box(left - half - R["li_end"], bottom - half, right + half + R["li_end"], bottom + half),
                    Box(left - half - R["li_end"], top - half, right + half + R["li_end"], top + half),
                    Box(left - half, bottom - half, left + half, top + half),
                    Box(right - half, bottom - half, right + half, top + half)):
            self.cell.add("li1", box, net)
        return Ring(outer, inner, self._rail(outer, net, rail, width) if rail else None)

    def _rail(self, outer, net, side, width):
        """met1 with mcons along the bottom or left side of a ring."""
        end = R["met1_mcon_end"]
        half = R["mcon"] // 2 + end
        if side == "bottom":
            centre = outer.y0 + width // 2
            x0, x1 = outer.x0 + width, outer.x1 - width
            self.cut_row("mcon", centre, x0, x1, R["mcon"], R["mcon_space"], net)
            return self.cell.add("met1", Box(x0 - end, centre - half, x1 + end, centre + half), net)
        if side == "left":
            centre = outer.x0 + width // 2
            y0, y1 = outer.y0 + width, outer.y1 - width
            self.cut_column("mcon", centre, y0, y1, R["mcon"], R["mcon_space"], net)
            return self.cell.add("met1", Box(centre - half, y0 - end, centre + half, y1 + end), net)
        raise ValueError(f"no rail side '{side}'")

    # ------------------------------------------------------------------------
    # n-wells and thick oxide
    # ------------------------------------------------------------------------

    def nwell(self, inner, net, thick=False, rail="bottom"):
        """n-tap ring on net round inner, in an n-well of its own; a thick well lies under hvi."""
        ring = self.tap_ring(inner, net, implant="nsdm", rail=rail)
        enclosure = R["hv_nwell_enclosure"] if thick else R["nwell_tap_enclosure"]
        well = self.cell.add("nwell", grown(ring.outer, enclosure), net)
        if thick:
            self.thick_oxide(well)
        return NWell(ring.outer, ring.inner, ring.rail, well, R["hv_nwell_space"] if thick else R["nwell_space"])

    def thick_oxide(self, box):
        """hvi over box, to join the thick-oxide areas of rows and wells into one."""
        return self.cell.add("hvi", box)

    # ------------------------------------------------------------------------
    # Isolated p-well
    # ------------------------------------------------------------------------

    def isolated_well(self, inner, body, isolation):
        """p-tap ring on body round inner, in a p-well over deep n-well, n-well ring and n-tap on isolation."""
        body_ring = self.tap_ring(inner, body, rail=None)
        hole = grown(body_ring.outer, R["tap_to_nwell"])
        ring_width = R["nwell_in_dnwell"] + R["nwell_out_dnwell"]
        nwell = grown(hole, ring_width)
        for side in frame(nwell, hole):
            self.cell.add("nwell", side)
        deep = grown(hole, R["nwell_in_dnwell"])
        self.cell.add("dnwell", deep)
        tap = 340
        enclosure = snap((ring_width - tap) / 2)
        isolation_ring = self.tap_ring(grown(hole, enclosure), isolation, implant="nsdm", rail="left", width=tap)
        return Well(body_ring, isolation_ring, deep, nwell)

    def body_tie(self, row, ring, net):
        """li1 from every S/D region of net up to the top side of the body ring."""
        half = R["li_width"] // 2
        top = ring.outer.y1 - (ring.outer.y1 - ring.inner.y1) // 2 + half
        for xc, region in row.sources:
            if region == net:
                self.cell.add("li1", Box(xc - half, row.contact_top - R["li_width"], xc + half, top), net)
