# Track routing beside a row of devices

from dataclasses import dataclass

from luflad.layout import rules

TRACK_GAP = 0.5
PIN_LENGTH = 0.6


@dataclass
class Route:
    """One routed side: its outer edge, each pin's box and each track's centre."""
    edge: float
    pins: dict
    tracks: dict
    track_width: float


@dataclass
class Terminal:
    """A met1 pad of one device, and the net it belongs to."""
    net: str
    x: float
    pad: tuple


def _via(canvas, x, y):
    half = rules.VIA1 / 2
    canvas.box("via1", x - half, y - half, x + half, y + half)


def route_side(canvas, side, terminals, start, pins=(), outermost=(), pin_columns=None,
               track_width=rules.MET_WIDTH):
    """Join the pads of each net on one side of a row with a met2 track.

    side is 'top' or 'bottom', start is the row's outer edge on that side.
    Every pad gets a met1 stub out to its net's track. A net in pins leaves
    for the cell's edge on a met1 stub, at its column in pin_columns if one
    is given, else on its first pad's stub. Nets named in outermost get the
    tracks farthest from the row.
    """
    if side not in ("top", "bottom"):
        raise ValueError(f"side must be 'top' or 'bottom', got {side!r}")
    if track_width < rules.MET_WIDTH:
        raise ValueError(f"track width {track_width} um is below {rules.MET_WIDTH} um")
    pin_columns = dict(pin_columns or {})
    strays = [net for net in pin_columns if net not in pins]
    if strays:
        raise ValueError(f"pin columns given for {strays}, which are not pins")
    direction = 1 if side == "top" else -1
    half = rules.MET_WIDTH / 2
    track_half = track_width / 2
    pitch = track_width + rules.MET_SPACING

    # Assign a track to every net with two or more pads, or a pin column
    by_net = {}
    for terminal in terminals:
        by_net.setdefault(terminal.net, []).append(terminal)
    missing = [net for net in pins if net not in by_net]
    if missing:
        raise ValueError(f"pins {missing} have no pad on the {side} side")
    joined = [net for net, group in by_net.items() if len(group) > 1 or net in pin_columns]
    joined = [net for net in joined if net not in outermost] + [net for net in outermost if net in joined]
    centre = {net: start + direction * (TRACK_GAP + track_half + index * pitch)
              for index, net in enumerate(joined)}
    edge = start + direction * (TRACK_GAP + len(joined) * pitch + PIN_LENGTH)

    # Draw stubs and vias
    pin_boxes = {}
    for net, group in by_net.items():
        for position, terminal in enumerate(group):
            pad_edge = terminal.pad[3] if direction > 0 else terminal.pad[1]
            reach = None
            if net in centre:
                reach = centre[net] + direction * half
                _via(canvas, terminal.x, centre[net])
            if net in pins and net not in pin_columns and position == 0:
                reach = edge
            if reach is None:
                raise ValueError(f"net {net} has one pad on the {side} side and no pin")
            low, high = sorted((pad_edge, reach))
            canvas.box("met1", terminal.x - half, low, terminal.x + half, high)
            if reach == edge:
                low, high = sorted((edge, edge - direction * PIN_LENGTH))
                pin_boxes[net] = (terminal.x - half, low, terminal.x + half, high)

    # Draw pin stubs from their tracks
    for net, x in pin_columns.items():
        _via(canvas, x, centre[net])
        low, high = sorted((centre[net] - direction * half, edge))
        canvas.box("met1", x - half, low, x + half, high)
        low, high = sorted((edge, edge - direction * PIN_LENGTH))
        pin_boxes[net] = (x - half, low, x + half, high)

    # Draw tracks
    for net, y in centre.items():
        xs = [terminal.x for terminal in by_net[net]]
        if net in pin_columns:
            xs.append(pin_columns[net])
        canvas.box("met2", min(xs) - track_half, y - track_half, max(xs) + track_half, y + track_half)
    return Route(edge, pin_boxes, centre, track_width)
