# Track routing beside a row of devices

from dataclasses import dataclass

from luflad.layout import rules

TRACK_GAP = 0.5
PIN_LENGTH = 0.6


@dataclass
class Terminal:
    """A met1 pad of one device, and the net it belongs to."""
    net: str
    x: float
    pad: tuple


def route_side(canvas, side, terminals, start, pins=(), outermost=()):
    """Join the pads of each net on one side of a row with a met2 track.

    side is 'top' or 'bottom', start is the row's outer edge on that side.
    Every pad gets a met1 stub out to its net's track, or on to the cell's
    edge where its net is in pins. Nets named in outermost get the tracks
    farthest from the row. Returns the edge and each pin's box.
    """
    if side not in ("top", "bottom"):
        raise ValueError(f"side must be 'top' or 'bottom', got {side!r}")
    direction = 1 if side == "top" else -1
    half = rules.MET_WIDTH / 2
    pitch = rules.MET_WIDTH + rules.MET_SPACING

    # Assign a track to every net with two or more pads
    by_net = {}
    for terminal in terminals:
        by_net.setdefault(terminal.net, []).append(terminal)
    missing = [net for net in pins if net not in by_net]
    if missing:
        raise ValueError(f"pins {missing} have no pad on the {side} side")
    joined = [net for net, group in by_net.items() if len(group) > 1]
    joined = [net for net in joined if net not in outermost] + [net for net in outermost if net in joined]
    centre = {net: start + direction * (TRACK_GAP + half + index * pitch) for index, net in enumerate(joined)}
    edge = start + direction * (TRACK_GAP + len(joined) * pitch + PIN_LENGTH)

    # Draw stubs and vias
    pin_boxes = {}
    for net, group in by_net.items():
        for position, terminal in enumerate(group):
            pad_edge = terminal.pad[3] if direction > 0 else terminal.pad[1]
            reach = None
            if net in centre:
                reach = centre[net] + direction * half
                canvas.box("via1", terminal.x - rules.VIA1 / 2, centre[net] - rules.VIA1 / 2,
                           terminal.x + rules.VIA1 / 2, centre[net] + rules.VIA1 / 2)
            if net in pins and position == 0:
                reach = edge
            if reach is None:
                raise ValueError(f"net {net} has one pad on the {side} side and no pin")
            low, high = sorted((pad_edge, reach))
            canvas.box("met1", terminal.x - half, low, terminal.x + half, high)
            if reach == edge:
                low, high = sorted((edge, edge - direction * PIN_LENGTH))
                pin_boxes[net] = (terminal.x - half, low, terminal.x + half, high)

    # Draw tracks
    for net, y in centre.items():
        xs = [terminal.x for terminal in by_net[net]]
        canvas.box("met2", min(xs) - half, y - half, max(xs) + half, y + half)
    return edge, pin_boxes
