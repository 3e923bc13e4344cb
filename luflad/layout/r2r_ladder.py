# R-2R ladder resistor array

from dataclasses import dataclass

from luflad.layout import resarray, routing, rules, tap
from luflad.layout.geometry import Canvas, snap

NAME = "r2r_ladder"
UNIT = 20e3
BITS = 6
PORTS = ["IN"] + [f"LEG{bit}" for bit in range(BITS)] + ["TERM", "VSS"]
SPACING = 0.56
TRACK_WIDTH = rules.MET_WIDTH

# Positions outward from the row centre, each a mirrored pair of units.
# The b halves of the 2R legs fill the inner block and the a halves repeat
# its pattern nine positions out, so every MID route spans the same length.
BLOCK = ["leg5", "leg4", "series5", "leg3", "leg2", "series3", "leg1", "leg0", "term"]
OUTER = ["series1"]
SERIES_IN_OUTER_BLOCK = {"series5": "series4", "series3": "series2"}


def positions():
    """The group half at each mirrored position, from the centre outward."""
    inner = [name if name.startswith("series") else f"{name}b" for name in BLOCK]
    outer = [SERIES_IN_OUTER_BLOCK.get(name, f"{name}a") for name in BLOCK]
    return inner + outer + OUTER


def order():
    """Unit names from left to right: each position's first unit left, second right."""
    names = positions()
    left = [f"{name}_1" for name in reversed(names)]
    right = [f"{name}_2" for name in names]
    return left + right


ORDER = order()


def node(bit):
    """Ladder node at a leg's upper end; node 5 is the input."""
    return "IN" if bit == BITS - 1 else f"N{bit}"


def node_side(bit):
    # Series arms alternate their orientation, so node sides alternate too.
    return "bottom" if bit % 2 else "top"


def other(side):
    return "top" if side == "bottom" else "bottom"


def connections():
    """The net on each side of each unit, as {unit: {side: net}}."""
    nets = {}
    for copy in (1, 2):
        for bit in range(BITS):
            side = node_side(bit)
            nets[f"leg{bit}a_{copy}"] = {side: node(bit), other(side): f"MID{bit}"}
            nets[f"leg{bit}b_{copy}"] = {other(side): f"MID{bit}", side: f"LEG{bit}"}
        for bit in range(1, BITS):
            side = node_side(bit)
            nets[f"series{bit}_{copy}"] = {side: node(bit), other(side): node(bit - 1)}
        side = node_side(0)
        nets[f"terma_{copy}"] = {side: node(0), other(side): "MIDT"}
        nets[f"termb_{copy}"] = {other(side): "MIDT", side: "TERM"}
    return nets


def pin_columns(row, pins):
    """Put the pins in the gaps nearest the row centre, in the order given.

    The row holds an even number of units, so its centre is a gap too.
    """
    centre = (row.left + row.right) / 2
    offsets = sorted({index * row.pitch * sign for index in range(len(pins)) for sign in (-1, 1)},
                     key=lambda offset: (abs(offset), offset))
    return {pin: snap(centre + offset) for pin, offset in zip(pins, offsets)}


@dataclass
class Drawing:
    """The drawn cell with its row and the route of each side."""
    cell: object
    row: resarray.ResistorRow
    routes: dict


def build(layout, **options):
    return draw(layout, **options).cell


def draw(layout, order=ORDER, spacing=SPACING, track_width=TRACK_WIDTH):
    canvas = Canvas(layout, NAME)
    row = resarray.draw(canvas, UNIT, len(order), order, dummies=True, spacing=spacing)

    # Add substrate taps beside the dummies
    offset = resarray.tap_offset() + rules.LICON / 2 + rules.TAP_LICON_ENCLOSURE
    taps = {
        "left": tap.draw_vertical(canvas, row.left - offset, row.bottom, row.top),
        "right": tap.draw_vertical(canvas, row.right + offset, row.bottom, row.top),
    }

    # Tie dummies to the taps
    for unit in row.dummies:
        near = taps["left"] if unit.x < (row.left + row.right) / 2 else taps["right"]
        for pad in (unit.bottom_pad, unit.top_pad):
            canvas.box("met1", min(pad[0], near[0]), pad[1], max(pad[2], near[2]), pad[3])

    # Route both sides, signal pins at the centre
    nets = connections()
    routes = {}
    for side in ("top", "bottom"):
        terminals = []
        for name, unit in row.units.items():
            pad = unit.top_pad if side == "top" else unit.bottom_pad
            terminals.append(routing.Terminal(nets[name][side], unit.x, pad))
        for box in taps.values():
            terminals.append(routing.Terminal("VSS", (box[0] + box[2]) / 2, box))
        pins = [port for port in PORTS if port != "VSS" and any(t.net == port for t in terminals)]
        columns = pin_columns(row, pins)
        if side == "bottom":
            pins.append("VSS")
        start = row.top if side == "top" else row.bottom
        routes[side] = routing.route_side(canvas, side, terminals, start, pins=pins, outermost=["VSS"],
                                          pin_columns=columns, track_width=track_width)

    # Label the ports
    for port in PORTS:
        box = routes["top"].pins.get(port) or routes["bottom"].pins[port]
        canvas.pin(port, *box)
    return Drawing(canvas.cell, row, routes)
