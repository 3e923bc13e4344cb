# Amplifier layout

"""Each amplifier is drawn in four rows from the netlist of luflad.amplifier,
from the bottom: the other NMOS, the PMOS, the folding sinks with their
cascodes, and the input pair beside the resistors with the two Miller
capacitors over them. Matched devices are units in ABBA order with a dummy
at each end, inside their own rings. Each other part of a row has a li tap
strip under it, and a PMOS well one over it too.

Nets are joined in the channels between rows. Each net holds one met2 track
in a channel, and every terminal reaches its track straight up or down: a
source or gate bar on a met1 stub, a drain plate or a capacitor plate on a
met3 stub. A net that uses more than one channel, and every port, climbs a
met3 spine in the column to the right of the rows, and the ports leave at
the top edge."""

from dataclasses import dataclass, field

from luflad import amplifier
from luflad.amplifier import Capacitor, Resistor, Transistor
from luflad.layout import mim, mosfet, resarray, rules, vias
from luflad.layout.geometry import Canvas, on_grid, snap, snap_up
from luflad.layout.mosfet import Size

NAMES = tuple(amplifier.SIZES)

# Spacing of elements in a row
GAP = 0.7
WELL_GAP = 1.3                  # nwell.2a between wells of two nets
RESISTOR_GAP = 1.2              # poly.9 and rpm.3 from a resistor row to taps and devices
RING_GAP = 0.6                  # between a matched group and its rings
RESISTOR_SPACING = 0.56

# Rows, channels and stubs
STRIP_ZONE = 1.2                # body strip under a row's elements
STRIP_Y = 0.41                  # the strip's centre above the row's bottom
TRACK = 0.3                     # met2 track width
TRACK_PITCH = 0.6
CHANNEL_MARGIN = 0.5
MET1_STUB = 0.32
MET3_STUB = 0.34
SPINE_PITCH = 0.8
SPINE_MARGIN = 1.5
PIN_LENGTH = 1.0
TOP_MARGIN = 1.0
SPACING = {"met1": 0.17, "met3": 0.3}

# Latch-up: no diffusion 15 um or more from a tap of the other kind (LU.2, LU.3)
LATCHUP_HEIGHT = 14.0           # tallest diffusion with taps only below and above it
LATCHUP_SPAN = 24.0             # widest run of units between two tap columns
FOLD_HEIGHT = 16.0              # tallest finger outside a matched group, with strips below and above
CANDIDATE_STEP = 0.05

# Miller capacitors over the resistors, and their plate connections
MIM_MARGIN = 1.5                # resistor block edge to the bottom plate
MIM_GAP = 2.0                   # between the two bottom plates
TOP_VIA_OFFSET = 1.6            # via3 of the top plate beyond the bottom plate's edge


@dataclass
class Stub:
    """A terminal's way to a channel track."""
    net: str
    layer: str                  # met1 from a bar or pad, met3 from a plate
    low: float                  # range of the stub's centre
    high: float
    start: float                # y where the stub leaves its terminal
    direction: int              # +1 up, -1 down, 0 either
    via: bool = False           # a via2 on the terminal's met2 plate at start
    pad: bool = False           # an mcon and met1 pad on a tap's li at start
    upper: float = None         # start when the stub goes up, for a plate that may go either way
    row: int = 0
    channel: int = 0
    x: float = None


@dataclass
class Element:
    """Something placed in a row: devices, a tap, a resistor block."""
    kind: str                   # 'n', 'p' or 'r'
    body: str                   # net of the well or substrate under it
    width: float
    height: float
    draw: object                # draw(canvas, x, y) -> list of Stub
    taps: bool = True           # whether the row's body strip runs under it


# Rows of each amplifier, by device name; a tuple is a matched group. The folding
# sinks and their cascodes sit right under the input pair, so that the two fold
# nodes, whose poles sit near the crossover, stay in one channel.
ROWS = [
    ["bias_n", "bias_p_sink", "cascode_p_sink", "stack_p_sink", "cascode_n_diode", "floating_mirror_n",
     "class_ab_n", "stack_n_floating", "stack_n_output", "output_n", "clamp_bias_n", "clamp_cascode_n",
     "clamp_class_ab_n", "clamp_gate_n", "inverter_n"],
    ["tail", "bias_p", "cascode_n_source", "stack_n_source", ("top_mirror", "top_output"), "cascode_p_mirror",
     "cascode_p_output", "cascode_p_diode", "output_p", "stack_p_output", "clamp_bias_p", "clamp_cascode_p",
     "clamp_class_ab_p", "clamp_mirror", "clamp_gate_p", "inverter_p", "floating_mirror_p", "class_ab_p",
     "stack_p_floating"],
    [("sink_inn", "sink_inp"), "cascode_n_mirror", "cascode_n_output"],
    [("input_inn", "input_inp"), "resistors"],
]
GUARDED = {("input_inn", "input_inp"), ("sink_inn", "sink_inp"), ("top_mirror", "top_output")}

# Input units of two fingers share one drain, which halves the junction on the fold nodes
UNIT_FINGERS = {("input_inn", "input_inp"): 2}


def abba(count):
    """Unit order of two devices of count units each, A and B; only an even count is common-centroid."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 2 or count % 2:
        raise ValueError(f"a matched pair needs an even count of units on each side, got {count!r}")
    pattern = []
    for index in range(count):
        pattern += ["A", "B"] if index % 2 == 0 else ["B", "A"]
    return pattern


def device_stubs(placed, drain, gate, source):
    """Stubs of a placed MOSFET's three bars."""
    half = MET1_STUB / 2
    stubs = [Stub(source, "met1", placed.source[0] + half, placed.source[2] - half, placed.source[1], -1),
             Stub(gate, "met1", placed.gate[0] + half, placed.gate[2] - half, placed.gate[3], +1)]
    plate = placed.drain
    margin = rules.VIA2 / 2 + rules.MET2_VIA2_ENCLOSURE
    end = rules.VIA2 / 2 + rules.MET2_VIA2_END
    stubs.append(Stub(drain, "met3", plate[0] + margin, plate[2] - margin, snap(plate[1] + end), 0, via=True,
                      upper=snap(plate[3] - end)))
    return stubs


def folded(size):
    """The size drawn with its fingers split until none is taller than FOLD_HEIGHT; netgen merges them back."""
    parts = 1
    while size.width / parts > FOLD_HEIGHT or not on_grid(size.width / parts):
        parts += 1
    return Size(size.kind, snap(size.width / parts), size.length, size.fingers * parts)


def device_element(layout, transistor):
    device = mosfet.draw(layout, folded(transistor.size))
    outline = device.outline
    kind = "n" if transistor.size.kind.startswith("n") else "p"

    def draw(canvas, x, y):
        placed = mosfet.place(canvas, device, snap(x - outline[0]), snap(y - outline[1]))
        return device_stubs(placed, transistor.drain, transistor.gate, transistor.source)
    body = "VSS" if kind == "n" else transistor.body
    return Element(kind, body, snap(outline[2] - outline[0]), snap(outline[3] - outline[1]), draw)


def group_element(layout, first, second, body, guarded, fingers=1):
    """Two devices of one size as units of a few fingers in ABBA order, a dummy at each end, optionally ringed.

    A ringed group of tall units gets tap columns between its units, placed
    symmetrically about the middle so that the pattern stays common-centroid."""
    if first.size.fingers % fingers:
        raise ValueError(f"{first.name} has {first.size.fingers} fingers, not a multiple of {fingers}")
    unit = Size(first.size.kind, first.size.width, first.size.length, fingers)
    device = mosfet.draw(layout, unit)
    outline = device.outline
    unit_width = snap(outline[2] - outline[0])
    order = ["dummy"] + abba(first.size.fingers // fingers) + ["dummy"]
    kind = "n" if unit.kind.startswith("n") else "p"
    if guarded and unit.width > LATCHUP_HEIGHT:
        order = with_columns(order, unit_width + GAP)
    column_width = snap(TAP_WIDTH + GAP)
    lefts, x = [], 0.0
    for name in order:
        lefts.append(x)
        x = snap(x + (column_width if name == "column" else unit_width + GAP))
    inner_width = snap(x - GAP)
    margin = sum(ring_widths(kind)) if guarded else 0.0
    height = snap(outline[3] - outline[1])

    def draw(canvas, x, y):
        stubs = []
        left, bottom = snap(x + margin), snap(y + margin)
        columns = []
        for name, offset in zip(order, lefts):
            ux = snap(left + offset)
            if name == "column":
                columns.append(ux)
                continue
            placed = mosfet.place(canvas, device, snap(ux - outline[0]), snap(bottom - outline[1]))
            part = {"A": first, "B": second}.get(name)
            if part is None:
                stubs += device_stubs(placed, body, body, body)
            else:
                stubs += device_stubs(placed, part.drain, part.gate, part.source)
        inner = (left, bottom, snap(left + inner_width), snap(bottom + height))
        if kind == "p":
            canvas.box("nwell", *inner)
        if guarded:
            stubs += draw_rings(canvas, inner, body, columns, kind)
        return stubs
    return Element(kind, body, snap(inner_width + 2 * margin), snap(height + 2 * margin), draw, taps=not guarded)


def with_columns(order, pitch):
    """The unit order with tap columns at places symmetric about the middle, so that no run of units
    between columns is wider than LATCHUP_SPAN."""
    sections = 1
    while True:
        cuts = sorted({round(len(order) * index / sections) for index in range(1, sections)})
        ends = [0] + cuts + [len(order)]
        if max(end - start for start, end in zip(ends, ends[1:])) * pitch <= LATCHUP_SPAN:
            break
        sections += 1
    result = list(order)
    for index in reversed(cuts):
        result.insert(index, "column")
    return result


# Taps and guard rings

TAP_WIDTH = rules.LICON + 2 * rules.TAP_LICON_ENCLOSURE
TAP_CONTACT_PITCH = rules.LICON + rules.LICON_SPACING

# Tap li reaches metal at least this often, so that no tap is kilohms from its rail
PAD_PITCH = 10.0


def ring_widths(kind):
    """Room taken on each side by the rings of a group of one kind, from the inside out.

    A PMOS group has an n-tap ring on its body inside its well and a
    substrate ring outside; an NMOS group has the substrate ring alone."""
    outer = snap_up(TAP_WIDTH + rules.PSDM_TAP_ENCLOSURE)
    if kind == "n":
        return (snap_up(RING_GAP) + outer,)
    return snap_up(RING_GAP + TAP_WIDTH + rules.NWELL_NTAP_ENCLOSURE), snap_up(rules.NWELL_TO_PTAP + 0.2) + outer


def tap_line(canvas, kind, x1, y1, x2, y2, li=True):
    """A tap from (x1, y1) to (x2, y2), either wide or tall, with licons and, unless told not to, its li."""
    canvas.box("tap", x1, y1, x2, y2)
    implant = "psdm" if kind == "p" else "nsdm"
    grow = rules.PSDM_TAP_ENCLOSURE
    canvas.box(implant, x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    pitch = TAP_CONTACT_PITCH
    horizontal = x2 - x1 >= y2 - y1
    length = (x2 - x1) if horizontal else (y2 - y1)
    usable = length - 2 * rules.TAP_LICON_ENCLOSURE
    count = int((usable - rules.LICON) / pitch + 1e-9) + 1
    first = snap((length - (count - 1) * pitch - rules.LICON) / 2)
    for index in range(count):
        offset = snap(first + index * pitch)
        if horizontal:
            cx, cy = x1 + offset, snap((y1 + y2) / 2 - rules.LICON / 2)
        else:
            cx, cy = snap((x1 + x2) / 2 - rules.LICON / 2), y1 + offset
        canvas.box("licon", cx, cy, snap(cx + rules.LICON), snap(cy + rules.LICON))
    enclosure = rules.TAP_LICON_ENCLOSURE - rules.LI_ENCLOSURE
    if not li:
        return
    if horizontal:
        middle = snap((y1 + y2) / 2)
        canvas.box("li", x1 + enclosure, snap(middle - rules.LICON / 2), x2 - enclosure,
                   snap(middle + rules.LICON / 2))
    else:
        middle = snap((x1 + x2) / 2)
        canvas.box("li", snap(middle - rules.LICON / 2), y1 + enclosure, snap(middle + rules.LICON / 2),
                   y2 - enclosure)


def draw_rings(canvas, inner, body, columns, group_kind):
    """The group's rings, each with pads to its tracks: for a PMOS group an n-tap ring on its body inside
    its well and a substrate ring outside, for an NMOS group the substrate ring alone.

    The n-tap ring also runs up each column between the units, so that no
    p-diffusion is 15 um or more from an n-tap (LU.3)."""
    if group_kind == "n":
        rings = [("p", "VSS", RING_GAP)]
    else:
        rings = [("n", body, RING_GAP), ("p", "VSS", ring_widths("p")[0] + rules.NWELL_TO_PTAP + 0.2)]
    stubs = []
    half = rules.LICON / 2
    for kind, net, offset in rings:
        x1, y1 = snap(inner[0] - offset - TAP_WIDTH), snap(inner[1] - offset - TAP_WIDTH)
        x2, y2 = snap(inner[2] + offset + TAP_WIDTH), snap(inner[3] + offset + TAP_WIDTH)
        inner_low, inner_high = snap(y1 + TAP_WIDTH), snap(y2 - TAP_WIDTH)
        tap_line(canvas, kind, x1, y1, x2, inner_low, li=False)
        tap_line(canvas, kind, x1, inner_high, x2, y2, li=False)
        sides = [x1, snap(x2 - TAP_WIDTH)] + (list(columns) if kind == "n" else [])
        for left in sides:
            tap_line(canvas, kind, left, inner_low, snap(left + TAP_WIDTH), inner_high, li=False)

        # Join the li of the pieces at their centres
        bottom, top = snap(y1 + TAP_WIDTH / 2), snap(y2 - TAP_WIDTH / 2)
        ends = rules.TAP_LICON_ENCLOSURE - rules.LI_ENCLOSURE
        for y in (bottom, top):
            canvas.box("li", snap(x1 + ends), snap(y - half), snap(x2 - ends), snap(y + half))
        for left in sides:
            x = snap(left + TAP_WIDTH / 2)
            canvas.box("li", snap(x - half), snap(bottom - half), snap(x + half), snap(top + half))
        if kind == "n":
            grow = rules.NWELL_NTAP_ENCLOSURE
            canvas.box("nwell", x1 - grow, y1 - grow, x2 + grow, y2 + grow)

        # Strap the sides and columns on met1, which no stub crosses; pad the bottom and top to tracks
        for left in sides:
            strap(canvas, snap(left + TAP_WIDTH / 2), bottom, top)
        stubs += pad_stubs(net, snap(x1 + 1.0), snap(x2 - 1.0), bottom, -1)
        stubs += pad_stubs(net, snap(x1 + 1.0), snap(x2 - 1.0), top, +1)
    return stubs


def pad_stubs(net, low, high, y, direction):
    """Pads on a tap's li at least every PAD_PITCH, each free to sit anywhere in its own stretch."""
    count = max(1, -int(-(high - low) // PAD_PITCH))
    step = (high - low) / count
    return [Stub(net, "met1", snap(low + index * step), snap(low + (index + 1) * step), y, direction, pad=True)
            for index in range(count)]


def strap(canvas, x, bottom, top):
    """A met1 strap on a vertical tap's li from bottom to top, with mcons along it."""
    half = rules.MCON / 2 + rules.MET1_MCON_SIDE
    canvas.box("met1", snap(x - half), snap(bottom - rules.MCON / 2 - rules.MET1_MCON_ENCLOSURE), snap(x + half),
               snap(top + rules.MCON / 2 + rules.MET1_MCON_ENCLOSURE))
    pitch = rules.MCON + rules.MCON_SPACING
    count = int((top - bottom) / pitch + 1e-9) + 1
    first = snap(bottom + (top - bottom - (count - 1) * pitch) / 2)
    for index in range(count):
        y = snap(first + index * pitch)
        canvas.box("mcon", snap(x - rules.MCON / 2), snap(y - rules.MCON / 2), snap(x + rules.MCON / 2),
                   snap(y + rules.MCON / 2))


# Resistors with the Miller capacitors over them

def resistor_element(resistors, capacitors):
    """The resistor units in one row, each series chain folded so that its inner nodes share a side."""
    length = resistors[0].length
    pitch = resarray.unit_pitch(RESISTOR_SPACING)
    side = max(capacitor.side for capacitor in capacitors)
    least = side + 2 * rules.MET3_CAPM_ENCLOSURE + 2 * MIM_MARGIN
    units = len(resistors) + 2
    while (units - 1) * pitch + rules.RESISTOR_WIDTH < least:
        units += 1
    left_dummies = (units - len(resistors)) // 2

    # Orient each unit so that a chain's shared node sits on the same side as its neighbour's
    first_at_bottom = []
    for index, unit in enumerate(resistors):
        chained = index > 0 and resistors[index - 1].last == unit.first
        first_at_bottom.append(not first_at_bottom[-1] if chained else True)
    width = snap((units - 1) * pitch + rules.RESISTOR_WIDTH + 2 * rules.RPM_ENCLOSURE)
    height = snap(length + 2 * rules.RESISTOR_TERMINAL + 2 * rules.RPM_ENCLOSURE)

    def draw(canvas, x, y):
        slots = [f"slot{index}" for index in range(units)]
        body_low = snap(y + rules.RPM_ENCLOSURE + rules.RESISTOR_TERMINAL)
        row = resarray.draw(canvas, amplifier.UNIT_RESISTANCE, units, slots, dummies=False,
                            spacing=RESISTOR_SPACING, x=snap(x + rules.RPM_ENCLOSURE + rules.RESISTOR_WIDTH / 2),
                            y=body_low)

        # Pads of each unit; the spare slots are dummies on VSS
        stubs = []
        for index, slot in enumerate(slots):
            unit = row.units[slot]
            position = index - left_dummies
            if not 0 <= position < len(resistors):
                tie_dummy(canvas, unit, snap(y - STRIP_ZONE + STRIP_Y))
                continue
            part = resistors[position]
            bottom, top = (part.first, part.last) if first_at_bottom[position] else (part.last, part.first)
            stubs.append(Stub(bottom, "met1", unit.x, unit.x, unit.bottom_pad[1], -1))
            stubs.append(Stub(top, "met1", unit.x, unit.x, unit.top_pad[3], +1))

        # Miller capacitors over the lower and the upper half of the bodies
        centre_x = snap(x + width / 2)
        middle = snap(body_low + length / 2)
        for index, capacitor in enumerate(capacitors):
            capm_x = snap(centre_x - capacitor.side / 2)
            if index == 0:
                drawn = mim.draw(canvas, capm_x, snap(middle - MIM_GAP / 2 - capacitor.side), capacitor.side,
                                 capacitor.side)
                stubs += capacitor_stubs(canvas, drawn, capacitor, -1)
            else:
                drawn = mim.draw(canvas, capm_x, snap(middle + MIM_GAP / 2), capacitor.side, capacitor.side)
                stubs += capacitor_stubs(canvas, drawn, capacitor, +1)
        return stubs
    return Element("r", "VSS", width, height, draw)


def tie_dummy(canvas, unit, strip_y):
    """Short a dummy unit's two heads on met1 along its body and tie them down to the row's substrate strip."""
    half = rules.MET_WIDTH / 2
    canvas.box("met1", snap(unit.x - half), snap(strip_y - rules.MCON / 2 - rules.MET1_MCON_ENCLOSURE),
               snap(unit.x + half), unit.top_pad[3])
    canvas.box("mcon", snap(unit.x - rules.MCON / 2), snap(strip_y - rules.MCON / 2), snap(unit.x + rules.MCON / 2),
               snap(strip_y + rules.MCON / 2))


def capacitor_stubs(canvas, drawn, capacitor, direction):
    """The bottom plate leaves on its own met3, the top plate on met4 down to a via3 beyond the plate."""
    bottom = drawn.bottom
    edge = bottom[1] if direction < 0 else bottom[3]
    half = MET3_STUB / 2
    left_third = snap(bottom[0] + (bottom[2] - bottom[0]) / 3)
    stubs = [Stub(capacitor.bottom, "met3", snap(bottom[0] + half + 0.2), snap(left_third - half), edge, direction)]

    # Top plate: a met4 strip from the plate out past the bottom plate, then via3 to met3
    top = drawn.top
    strip_x = snap(bottom[2] - (bottom[2] - bottom[0]) / 4)
    via_y = snap(edge + direction * TOP_VIA_OFFSET)
    strip_half = 0.35
    low, high = sorted((snap((top[1] + top[3]) / 2), via_y))
    canvas.box("met4", snap(strip_x - strip_half), snap(low - strip_half), snap(strip_x + strip_half),
               snap(high + strip_half))
    vias.stack(canvas, strip_x, via_y, "met3", "met4")
    stubs.append(Stub(capacitor.top, "met3", strip_x, strip_x, via_y, direction))
    return stubs


# Rows

def row_elements(layout, name):
    """The elements of each row, from the amplifier's netlist."""
    size = amplifier.SIZES[name]
    parts = [item for item in amplifier.parts(name, size, amplifier.SHARED) if not isinstance(item, str)]
    transistors = {item.name: item for item in parts if isinstance(item, Transistor)}
    resistors = [item for item in parts if isinstance(item, Resistor)]
    capacitors = [item for item in parts if isinstance(item, Capacitor)]
    used = set()
    rows = []
    for row in ROWS:
        elements = []
        for entry in row:
            if entry == "resistors":
                elements.append(resistor_element(resistors, capacitors))
            elif isinstance(entry, tuple):
                first, second = (transistors[key] for key in entry)
                body = "VSS" if first.size.kind.startswith("n") else first.body
                elements.append(group_element(layout, first, second, body, entry in GUARDED,
                                              UNIT_FINGERS.get(entry, 1)))
                used.update(entry)
            else:
                elements.append(device_element(layout, transistors[entry]))
                used.add(entry)
        rows.append(elements)
    missing = sorted(set(transistors) - used)
    if missing:
        raise ValueError(f"{name}: the floorplan places no {', '.join(missing)}")
    return rows


def gap(left, right):
    if "r" in (left.kind, right.kind):
        return RESISTOR_GAP
    if left.kind == right.kind == "p" and left.body != right.body:
        return WELL_GAP
    return GAP


def strip_segments(elements, positions):
    """Runs of neighbouring elements that share one body strip: (kind, net, left, right, top)."""
    segments = []
    for element, x in zip(elements, positions):
        if not element.taps:
            segments.append(None)
            continue
        kind = "n" if element.kind == "p" else "p"
        last = segments[-1] if segments else None
        if last and last[0] == kind and last[1] == element.body:
            segments[-1] = (kind, element.body, last[2], snap(x + element.width), max(last[4], element.height))
        else:
            segments.append((kind, element.body, x, snap(x + element.width), element.height))
    return [segment for segment in segments if segment]


def draw_strip(canvas, segment, row_y, elements_top):
    """One body strip segment with the stub of its pad. An n-tap segment gets its well and a second strip
    over the elements, so that no p-diffusion is 15 um or more from an n-tap."""
    kind, net, left, right, _ = segment
    inset = rules.NWELL_NTAP_ENCLOSURE + 0.05 if kind == "n" else 0.0
    middles = [snap(row_y + STRIP_Y)]
    if kind == "n":
        middles.append(snap(elements_top + STRIP_ZONE - STRIP_Y))
    stubs = []
    for middle, direction in zip(middles, (-1, +1)):
        tap_line(canvas, kind, snap(left + inset), snap(middle - TAP_WIDTH / 2), snap(right - inset),
                 snap(middle + TAP_WIDTH / 2))
        stubs += pad_stubs(net, snap(left + inset + 0.4), snap(right - inset - 0.4), middle, direction)
    if kind == "n":
        grow = TAP_WIDTH / 2 + rules.NWELL_NTAP_ENCLOSURE
        canvas.box("nwell", left, snap(middles[0] - grow), right, snap(middles[1] + grow))
    return stubs


# Channels

@dataclass
class Channel:
    bottom: float = 0.0
    levels: dict = field(default_factory=dict)  # net -> level
    count: int = 0

    @property
    def height(self):
        return 2 * CHANNEL_MARGIN + max(self.count, 1) * TRACK_PITCH

    def track(self, net):
        return snap(self.bottom + CHANNEL_MARGIN + TRACK / 2 + self.levels[net] * TRACK_PITCH)


def assign_levels(channel, stubs, spined):
    """Give each net of a channel a level: nets reached from below lowest, from above highest."""
    spans, sides = {}, {}
    for stub in stubs:
        low, high = spans.get(stub.net, (stub.low, stub.high))
        spans[stub.net] = (min(low, stub.low), max(high, stub.high))
        sides.setdefault(stub.net, set()).add(stub.direction)
    for net in spans:
        if net in spined:
            spans[net] = (spans[net][0], float("inf"))
    classes = [[net for net in spans if sides[net] == {+1}], [net for net in spans if len(sides[net]) == 2],
               [net for net in spans if sides[net] == {-1}]]
    level = 0
    for members in classes:
        ends = []
        for net in sorted(members, key=lambda item: spans[item][0]):
            low, high = spans[net]
            for index, end in enumerate(ends):
                if end + 1.0 < low:
                    ends[index] = high
                    channel.levels[net] = level + index
                    break
            else:
                ends.append(high)
                channel.levels[net] = level + len(ends) - 1
        level += len(ends)
    channel.count = level


def stub_box(stub, x, track):
    """The stub's metal from its terminal to its track, with the via pads at both ends."""
    half = (MET1_STUB if stub.layer == "met1" else MET3_STUB) / 2
    end = 0.17 if stub.layer == "met1" else 0.2
    reach = end if (stub.via or stub.pad) else 0.0
    if track < stub.start:
        return (snap(x - half), snap(track - end), snap(x + half), snap(stub.start + reach))
    return (snap(x - half), snap(stub.start - reach), snap(x + half), snap(track + end))


def clashes(box, layer, net, placed):
    """Whether a stub's box comes too near another's; stubs of one net may only share a column."""
    spacing = SPACING[layer]
    for other_box, other_layer, other_net in placed:
        if other_layer != layer or (other_net == net and other_box[0] == box[0]):
            continue
        if (box[0] < other_box[2] + spacing and other_box[0] < box[2] + spacing
                and box[1] < other_box[3] + spacing and other_box[1] < box[3] + spacing):
            return True
    return False


def choose_positions(stubs, channels):
    """Place each stub at the free x nearest its range's middle; fixed stubs first."""
    placed = []
    for stub in sorted(stubs, key=lambda item: item.high - item.low):
        track = channels[stub.channel].track(stub.net)
        middle = (stub.low + stub.high) / 2
        count = int((stub.high - stub.low) / CANDIDATE_STEP + 1e-9)
        candidates = sorted({snap(stub.low + index * CANDIDATE_STEP) for index in range(count + 1)} | {snap(middle)},
                            key=lambda x: abs(x - middle))
        for x in candidates:
            box = stub_box(stub, x, track)
            if not clashes(box, stub.layer, stub.net, placed):
                stub.x = x
                placed.append((box, stub.layer, stub.net))
                break
        else:
            raise ValueError(f"no free place for the {stub.layer} stub of {stub.net} from y = {stub.start} "
                             f"to channel {stub.channel}, x {stub.low} to {stub.high}")


def cut(canvas, layer, x, y):
    """A lone via cut centred on (x, y); the wires around it enclose it."""
    half = {"via1": rules.VIA1, "via2": rules.VIA2}[layer] / 2
    canvas.box(layer, snap(x - half), snap(y - half), snap(x + half), snap(y + half))


def draw_stub(canvas, stub, track):
    box = stub_box(stub, stub.x, track)
    canvas.box(stub.layer, *box)
    cut(canvas, "via1" if stub.layer == "met1" else "via2", stub.x, track)
    if stub.via:
        cut(canvas, "via2", stub.x, stub.start)
        canvas.box("met2", snap(stub.x - 0.14), snap(stub.start - 0.185), snap(stub.x + 0.14),
                   snap(stub.start + 0.185))
    if stub.pad:
        half = rules.MCON / 2
        canvas.box("mcon", snap(stub.x - half), snap(stub.start - half), snap(stub.x + half),
                   snap(stub.start + half))


def settle(stub, channel, direction):
    stub.channel, stub.direction = channel, direction
    if direction > 0 and stub.upper is not None:
        stub.start = stub.upper


def build(layout, name):
    """Draw one amplifier into its own cell."""
    canvas = Canvas(layout, name)
    rows = row_elements(layout, name)

    # Place each row's elements from the left
    positions = []
    for elements in rows:
        x, row_positions = 0.0, []
        for index, element in enumerate(elements):
            if index:
                x = snap(x + gap(elements[index - 1], element))
            row_positions.append(x)
            x = snap(x + element.width)
        positions.append(row_positions)
    right = max(row_positions[-1] + elements[-1].width for row_positions, elements in zip(positions, rows))

    # Draw rows bottom up into a scratch cell to learn the stubs, then into place once channels are known
    scratch = Canvas(layout, f"{name}_scratch")
    stubs_by_row = []
    heights, tops = [], []
    for row, (elements, row_positions) in enumerate(zip(rows, positions)):
        stubs = []
        for element, x in zip(elements, row_positions):
            stubs += element.draw(scratch, x, STRIP_ZONE)
        elements_top = snap(STRIP_ZONE + max(element.height for element in elements))
        segments = strip_segments(elements, row_positions)
        for segment in segments:
            stubs += draw_strip(scratch, segment, 0.0, elements_top)
        for stub in stubs:
            stub.row = row
        stubs_by_row.append(stubs)
        wells = any(segment[0] == "n" for segment in segments)
        heights.append(snap(elements_top + (STRIP_ZONE if wells else 0.0)))
        tops.append(elements_top)
    layout.delete_cell(scratch.cell.cell_index())
    all_stubs = [stub for stubs in stubs_by_row for stub in stubs]

    # Send each stub to a channel; a plate goes where its net has other stubs, else up
    fixed = {}
    for stub in all_stubs:
        if stub.direction:
            stub.channel = stub.row + (1 if stub.direction > 0 else 0)
            fixed.setdefault(stub.net, set()).add(stub.channel)
    for stub in all_stubs:
        if not stub.direction:
            below, above = stub.row, stub.row + 1
            stub.channel = below if below in fixed.get(stub.net, ()) and above not in fixed.get(stub.net, ()) \
                else above
            settle(stub, stub.channel, -1 if stub.channel == below else +1)
            fixed.setdefault(stub.net, set()).add(stub.channel)

    # Spined nets: more than one channel, or a port
    spined = sorted({net for net, channels in fixed.items() if len(channels) > 1} | set(amplifier.PORTS),
                    key=lambda net: (net in amplifier.PORTS, net))
    lonely = [net for net in fixed if net not in spined and sum(stub.net == net for stub in all_stubs) < 2]
    if lonely:
        raise ValueError(f"{name}: nets with one terminal: {', '.join(sorted(lonely))}")

    # Levels and heights of the channels, then each row's place
    channels = [Channel() for _ in range(len(rows) + 1)]
    for index, channel in enumerate(channels):
        assign_levels(channel, [stub for stub in all_stubs if stub.channel == index], spined)
    y = 0.0
    row_y = []
    for index, channel in enumerate(channels):
        channel.bottom = y
        y = snap(y + channel.height)
        if index < len(rows):
            row_y.append(y)
            y = snap(y + heights[index])
    top = snap(y + TOP_MARGIN + PIN_LENGTH)

    # Draw the rows in place
    placed_stubs = []
    for row, (elements, row_positions) in enumerate(zip(rows, positions)):
        stubs = []
        for element, x in zip(elements, row_positions):
            stubs += element.draw(canvas, x, snap(row_y[row] + STRIP_ZONE))
        for segment in strip_segments(elements, row_positions):
            stubs += draw_strip(canvas, segment, row_y[row], snap(row_y[row] + tops[row]))
        for stub, planned in zip(stubs, stubs_by_row[row]):
            stub.row = row
            settle(stub, planned.channel, planned.direction)
        placed_stubs += stubs

    # Stubs and tracks
    choose_positions(placed_stubs, channels)
    spine_left = snap(right + SPINE_MARGIN)
    spine_x = {net: snap(spine_left + index * SPINE_PITCH) for index, net in enumerate(spined)}
    for stub in placed_stubs:
        draw_stub(canvas, stub, channels[stub.channel].track(stub.net))
    for index, channel in enumerate(channels):
        for net in channel.levels:
            xs = [stub.x for stub in placed_stubs if stub.channel == index and stub.net == net]
            if net in spine_x:
                xs.append(spine_x[net])
            y = channel.track(net)
            canvas.box("met2", snap(min(xs) - 0.3), snap(y - TRACK / 2), snap(max(xs) + 0.3), snap(y + TRACK / 2))

    # Spines, and the ports' pins at the top edge
    half = MET3_STUB / 2
    for net, x in spine_x.items():
        ys = [channel.track(net) for channel in channels if net in channel.levels]
        if not ys:
            raise ValueError(f"{name}: port {net} has no terminal")
        high = top if net in amplifier.PORTS else max(ys) + 0.2
        canvas.box("met3", snap(x - half), snap(min(ys) - 0.2), snap(x + half), snap(high))
        for y in ys:
            cut(canvas, "via2", x, y)
        if net in amplifier.PORTS:
            canvas.pin(net, snap(x - half), snap(top - PIN_LENGTH), snap(x + half), top, metal="met3")
    return canvas.cell


def builder(name):
    def build_one(layout):
        return build(layout, name)
    return build_one
