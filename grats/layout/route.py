# ============================================================================
# layout/route.py
# Net tracks above a line of devices
# ============================================================================

from dataclasses import dataclass

from grats.model import Box, Net


@dataclass(frozen=True)
class Terminal:
    """Where a net leaves a device: x of its first-metal strap and the strap's low end."""
    x: int
    y: int
    net: Net


def row_terminals(row, skip=()):
    """Terminals of every S/D region of a row, less the nets in skip."""
    return [Terminal(x, row.contact_bottom, net) for x, net in row.sources if net not in skip]


def pad_terminal(pad, net):
    return Terminal((pad.x0 + pad.x1) // 2, pad.y0, net)


def tracks(draw, terminals, y0, width=500, space=500, reach=400):
    """Second-metal tracks from y0 up, one per net, strapped and via'd to every terminal of its net.

    Nets are taken in the order of their first terminal, and each goes on the lowest track whose nets it
    clears by space; returns {net: track box}.
    """
    order = []
    for terminal in terminals:
        if terminal.net not in order:
            order.append(terminal.net)
    columns = sorted(terminal.x for terminal in terminals)
    if any(later - earlier < draw.strap_width + draw.strap_space for earlier, later in zip(columns, columns[1:])):
        raise ValueError("two terminal straps would touch")

    found, ends = {}, []
    for net in order:
        xs = [terminal.x for terminal in terminals if terminal.net == net]
        x0, x1 = min(xs) - reach, max(xs) + reach
        k = next((k for k, end in enumerate(ends) if end + space <= x0), len(ends))
        if k == len(ends):
            ends.append(x1)
        else:
            ends[k] = x1
        y = y0 + k * (width + space)
        found[net] = draw.bus(Box(x0, y, x1, y + width), net)
    for terminal in terminals:
        track = found[terminal.net]
        if terminal.y >= track.y0:
            raise ValueError(f"a terminal of {terminal.net.name} starts above its track")
        draw.strap(terminal.x, terminal.y, track.y1, terminal.net)
        draw.via_column(terminal.x, track.y0, track.y1, terminal.net)
    return found
