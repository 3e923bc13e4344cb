# R-2R ladder resistor array

from luflad.layout import resarray, routing, rules, tap
from luflad.layout.geometry import Canvas

NAME = "r2r_ladder"
UNIT = 20e3
BITS = 6
PORTS = ["IN"] + [f"LEG{bit}" for bit in range(BITS)] + ["TERM", "VSS"]

# Row order: each 2R pair mirrored about the centre, series arms between
ORDER = ["leg0a", "terma", "leg1a", "series3", "leg2a", "leg3a", "series4", "leg4a", "leg5a",
         "series5",
         "leg5b", "leg4b", "series2", "leg3b", "leg2b", "series1", "leg1b", "termb", "leg0b"]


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
    for bit in range(BITS):
        side = node_side(bit)
        nets[f"leg{bit}a"] = {side: node(bit), other(side): f"MID{bit}"}
        nets[f"leg{bit}b"] = {other(side): f"MID{bit}", side: f"LEG{bit}"}
    for bit in range(1, BITS):
        side = node_side(bit)
        nets[f"series{bit}"] = {side: node(bit), other(side): node(bit - 1)}
    side = node_side(0)
    nets["terma"] = {side: node(0), other(side): "MIDT"}
    nets["termb"] = {other(side): "MIDT", side: "TERM"}
    return nets


def build(layout, order=ORDER, spacing=0.56):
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

    # Route both sides
    nets = connections()
    pin_boxes = {}
    for side in ("top", "bottom"):
        terminals = []
        for name, unit in row.units.items():
            pad = unit.top_pad if side == "top" else unit.bottom_pad
            terminals.append(routing.Terminal(nets[name][side], unit.x, pad))
        for box in taps.values():
            terminals.append(routing.Terminal("VSS", (box[0] + box[2]) / 2, box))
        pins = [port for port in PORTS if any(terminal.net == port for terminal in terminals)]
        if side == "top":
            pins = [port for port in pins if port != "VSS"]
        start = row.top if side == "top" else row.bottom
        _, boxes = routing.route_side(canvas, side, terminals, start, pins=pins, outermost=["VSS"])
        pin_boxes.update(boxes)

    # Label the ports
    for port in PORTS:
        canvas.pin(port, *pin_boxes[port])
    return canvas.cell
