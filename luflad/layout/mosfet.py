# MOSFET generator

"""Multi-finger 1.8 V transistors drawn in klayout.db.

A device is drawn once into its own cell and placed by instance. In the
cell's own coordinates the diffusion runs from (0, 0) to (diffusion width,
W), with the gate fingers upright across it. Contact columns alternate
source, drain, source and so on from the left. Every column carries licons,
li, mcons and a met1 strip. The sources are joined by a met1 bar below the
diffusion, the drains by a met2 plate over the diffusion on via1s, and the
gates by a poly bar above the diffusion, contacted up to a met1 bar. A
PMOS brings an n-well around its own diffusion. No body tap is drawn: the
caller places the substrate and n-well taps.
"""

import numbers
from dataclasses import dataclass

import klayout.db as kdb

from luflad.layout import rules
from luflad.layout.geometry import grid_um, on_grid, snap, snap_up, to_dbu

KINDS = {
    "nfet_01v8": {"channel": "n", "lvt": False},
    "pfet_01v8": {"channel": "p", "lvt": False},
    "nfet_01v8_lvt": {"channel": "n", "lvt": True},
    "pfet_01v8_lvt": {"channel": "p", "lvt": True},
}
MAX_SIZE = 100.0                # um, the kit's model bins end here
MAX_FINGERS = 200
SOURCE_BAR = 0.32               # met1 bar height under the diffusion


@dataclass(frozen=True)
class Size:
    """A device kind with its finger width, gate length and finger count, in um."""
    kind: str
    width: float
    length: float
    fingers: int = 1

    def __post_init__(self):
        # Hold numpy and other real numbers as Python ones, a float32 grid value as its grid point
        for name in ("width", "length"):
            value = getattr(self, name)
            if isinstance(value, numbers.Real) and not isinstance(value, bool) and on_grid(value):
                object.__setattr__(self, name, grid_um(name, value))
        if isinstance(self.fingers, numbers.Integral) and not isinstance(self.fingers, bool):
            object.__setattr__(self, "fingers", int(self.fingers))

    @property
    def total_width(self):
        return self.width * self.fingers

    @property
    def model(self):
        return f"sky130_fd_pr__{self.kind}"


@dataclass
class Device:
    """A drawn device cell and its terminals in the cell's coordinates."""
    cell: object
    size: Size
    source: tuple               # met1 bar
    drain: tuple                # met2 plate
    gate: tuple                 # met1 bar
    diffusion: tuple
    outline: tuple              # every drawn shape, wells and implants included
    source_columns: list        # x of each source strip's centre
    drain_columns: list


def check(size):
    """Refuse a size that the rules or the kit's models do not allow."""
    if size.kind not in KINDS:
        raise ValueError(f"unknown device {size.kind!r}; known: {', '.join(KINDS)}")
    for name, value in (("width", size.width), ("length", size.length)):
        grid_um(f"{size.kind} {name}", value)
    if (isinstance(size.fingers, bool) or not isinstance(size.fingers, numbers.Integral)
            or not 1 <= size.fingers <= MAX_FINGERS):
        raise ValueError(f"{size.kind} fingers must be a whole number from 1 to {MAX_FINGERS}, got {size.fingers!r}")
    if size.width < rules.TRANSISTOR_MIN_WIDTH - 1e-9:
        raise ValueError(f"{size.kind} finger width {size.width} um is below difftap.2 "
                         f"({rules.TRANSISTOR_MIN_WIDTH} um)")
    least = rules.MIN_LENGTH[size.kind]
    if size.length < least - 1e-9:
        raise ValueError(f"{size.kind} length {size.length} um is below the least the kit models ({least} um)")
    if size.width > MAX_SIZE or size.length > MAX_SIZE:
        raise ValueError(f"{size.kind} {size.width}/{size.length} um is past the kit's model bins "
                         f"({MAX_SIZE} um)")


def cell_name(size):
    def text(value):
        return f"{value:g}".replace(".", "p")
    return f"{size.kind}_w{text(size.width)}_l{text(size.length)}_f{size.fingers}"


def column_pitch(size):
    return snap_up(size.length + 2 * rules.LICON_TO_GATE + rules.LICON)


def _spread(start, stop, cut, spacing):
    """Bottoms of as many cuts as fit from start to stop, centred."""
    pitch = cut + spacing
    count = int((stop - start - cut) / pitch + 1e-9) + 1
    if count < 1:
        return []
    first = snap(start + (stop - start - (count - 1) * pitch - cut) / 2)
    return [first + index * pitch for index in range(count)]


def draw(layout, size):
    """Draw the device in its own cell, or return the one already drawn."""
    check(size)
    name = cell_name(size)
    existing = layout.cell(name)
    if existing is not None:
        return _terminals(existing, size)
    cell = layout.create_cell(name)

    def box(layer, x1, y1, x2, y2):
        number, datatype = rules.LAYERS[layer]
        cell.shapes(layout.layer(number, datatype)).insert(
            kdb.Box(to_dbu(snap(x1)), to_dbu(snap(y1)), to_dbu(snap(x2)), to_dbu(snap(y2))))

    geometry = _geometry(size)
    half = rules.LICON / 2
    strip = geometry["strip"]

    # Diffusion and implant
    diff_x2, width = geometry["diffusion"][2], size.width
    box("diff", 0, 0, diff_x2, width)
    implant = "nsdm" if KINDS[size.kind]["channel"] == "n" else "psdm"
    box(implant, -rules.IMPLANT_ENCLOSURE, -rules.IMPLANT_ENCLOSURE,
        diff_x2 + rules.IMPLANT_ENCLOSURE, width + rules.IMPLANT_ENCLOSURE)
    if KINDS[size.kind]["channel"] == "p":
        box("nwell", *geometry["nwell"])
    if KINDS[size.kind]["lvt"]:
        box("lvtn", *geometry["lvtn"])

    # Contact columns
    licons = geometry["licons"]
    li_low, li_high = geometry["li"]
    mcons = _spread(li_low + rules.MET1_MCON_ENCLOSURE, li_high - rules.MET1_MCON_ENCLOSURE, rules.MCON,
                    rules.MCON_SPACING)
    for index, x in enumerate(geometry["columns"]):
        for y in licons:
            box("licon", x - half, y, x + half, y + rules.LICON)
        box("li", x - half, li_low, x + half, li_high)
        for y in mcons:
            box("mcon", x - half, y, x + half, y + rules.MCON)
        low = geometry["source"][1] if index % 2 == 0 else strip[0]
        box("met1", x - geometry["strip_half"], low, x + geometry["strip_half"], strip[1])
        if index % 2:
            for y in geometry["vias"]:
                box("via1", x - rules.VIA1 / 2, y, x + rules.VIA1 / 2, y + rules.VIA1)

    # Source bar and drain plate
    box("met1", *geometry["source"])
    if geometry["drain"]:
        box("met2", *geometry["drain"])

    # Gate fingers, poly bar and its contacts
    bar = geometry["poly_bar"]
    for x in geometry["gates"]:
        box("poly", x, -rules.GATE_ENDCAP, x + size.length, bar[1])
    box("poly", *bar)
    poly_licon_y = width + rules.POLY_LICON_TO_DIFF
    for x in geometry["gate_contacts"]:
        box("licon", x - half, poly_licon_y, x + half, poly_licon_y + rules.LICON)
        box("mcon", x - half, poly_licon_y, x + half, poly_licon_y + rules.MCON)
    box("npc", *geometry["npc"])
    box("li", *geometry["gate_li"])
    box("met1", *geometry["gate"])
    return _terminals(cell, size)


def _geometry(size):
    """Every coordinate of the device, in um from the diffusion's lower left."""
    pitch = column_pitch(size)
    edge = rules.DIFF_LICON_ENCLOSURE + rules.LICON / 2
    columns = [snap(edge + index * pitch) for index in range(size.fingers + 1)]
    gates = [snap(x + rules.LICON / 2 + rules.LICON_TO_GATE) for x in columns[:-1]]
    diff_x2 = snap(columns[-1] + edge)
    width = size.width

    # li and met1 strips, at least long enough for their area rules
    licons = _spread(rules.DIFF_LICON_ENCLOSURE, width - rules.DIFF_LICON_ENCLOSURE, rules.LICON,
                     rules.LICON_SPACING)
    li_low = licons[0] - rules.LI_ENCLOSURE
    li_high = licons[-1] + rules.LICON + rules.LI_ENCLOSURE
    strip_half = (rules.VIA1 + 2 * rules.MET1_VIA1_ENCLOSURE) / 2
    least = snap_up(max(rules.MET1_MIN_AREA / (2 * strip_half), rules.VIA1 + 2 * rules.MET1_VIA1_END))
    strip_low, strip_high = li_low, li_high
    if strip_high - strip_low < least:
        middle = width / 2
        strip_low, strip_high = snap(middle - least / 2), snap(middle - least / 2) + least
    strip_low, strip_high = snap(strip_low), snap(strip_high)

    # Vias from the drain strips to the drain plate
    vias = _spread(strip_low + rules.MET1_VIA1_END, strip_high - rules.MET1_VIA1_END, rules.VIA1,
                   rules.VIA1_SPACING)
    drain_columns = columns[1::2]
    drain = None
    if drain_columns:
        drain = (drain_columns[0] - rules.VIA1 / 2 - rules.MET2_VIA1_END, vias[0] - rules.MET2_VIA1_END,
                 drain_columns[-1] + rules.VIA1 / 2 + rules.MET2_VIA1_END,
                 vias[-1] + rules.VIA1 + rules.MET2_VIA1_END)
        if (drain[2] - drain[0]) * (drain[3] - drain[1]) < rules.MET2_MIN_AREA:
            grow = snap_up(rules.MET2_MIN_AREA / (drain[3] - drain[1]) - (drain[2] - drain[0])) / 2
            drain = (snap(drain[0] - grow), drain[1], snap_up(drain[2] + grow), drain[3])

    # Source bar under the diffusion
    source_top = min(strip_low, 0.0) - rules.MET1_MIN_SPACING
    source_columns = columns[0::2]
    source = (source_columns[0] - strip_half, snap(source_top - SOURCE_BAR), source_columns[-1] + strip_half,
              snap(source_top))

    # Gate bar above the diffusion
    contact_y = width + rules.POLY_LICON_TO_DIFF
    gate_contacts = [snap(x + size.length / 2) for x in gates]
    bar = (min(gates[0], snap(gate_contacts[0] - rules.LICON / 2 - rules.POLY_LICON_ENCLOSURE)),
           snap(width + rules.GATE_ENDCAP),
           max(gates[-1] + size.length, snap(gate_contacts[-1] + rules.LICON / 2 + rules.POLY_LICON_ENCLOSURE)),
           snap(contact_y + rules.LICON + rules.POLY_LICON_ENCLOSURE))
    npc = (snap(gate_contacts[0] - rules.LICON / 2 - rules.NPC_POLY_LICON_ENCLOSURE),
           snap(contact_y - rules.NPC_POLY_LICON_ENCLOSURE),
           snap(gate_contacts[-1] + rules.LICON / 2 + rules.NPC_POLY_LICON_ENCLOSURE),
           snap(contact_y + rules.LICON + rules.NPC_POLY_LICON_ENCLOSURE))
    gate_li = (snap(gate_contacts[0] - rules.LICON / 2 - rules.LI_ENCLOSURE), contact_y,
               snap(gate_contacts[-1] + rules.LICON / 2 + rules.LI_ENCLOSURE), contact_y + rules.LICON)
    gate = (snap(gate_contacts[0] - rules.MCON / 2 - rules.MET1_MCON_ENCLOSURE),
            snap(contact_y - rules.MET1_MCON_SIDE),
            snap(gate_contacts[-1] + rules.MCON / 2 + rules.MET1_MCON_ENCLOSURE),
            snap(contact_y + rules.MCON + rules.MET1_MCON_SIDE))
    if (gate[2] - gate[0]) * (gate[3] - gate[1]) < rules.MET1_MIN_AREA:
        grow = snap_up(rules.MET1_MIN_AREA / (gate[3] - gate[1]) - (gate[2] - gate[0])) / 2
        gate = (snap(gate[0] - grow), gate[1], snap_up(gate[2] + grow), gate[3])

    # Wells and threshold implant
    nwell = (-rules.NWELL_PDIFF_ENCLOSURE, -rules.NWELL_PDIFF_ENCLOSURE, diff_x2 + rules.NWELL_PDIFF_ENCLOSURE,
             width + rules.NWELL_PDIFF_ENCLOSURE)
    lvtn = (-rules.LVTN_GATE_ENCLOSURE, -rules.GATE_ENDCAP - rules.LVTN_GATE_ENCLOSURE,
            diff_x2 + rules.LVTN_GATE_ENCLOSURE, width + rules.GATE_ENDCAP + rules.LVTN_GATE_ENCLOSURE)
    return {"columns": columns, "gates": gates, "licons": licons, "diffusion": (0.0, 0.0, diff_x2, width),
            "li": (li_low, li_high), "strip": (strip_low, strip_high), "strip_half": strip_half, "vias": vias,
            "drain": drain,
            "source": source, "poly_bar": bar, "gate_contacts": gate_contacts, "npc": npc, "gate_li": gate_li,
            "gate": gate, "nwell": nwell, "lvtn": lvtn}


def _terminals(cell, size):
    geometry = _geometry(size)
    shapes = [geometry["diffusion"], geometry["source"], geometry["gate"], geometry["npc"], geometry["poly_bar"]]
    shapes.append(geometry["nwell"] if KINDS[size.kind]["channel"] == "p" else
                  (-rules.IMPLANT_ENCLOSURE, -rules.IMPLANT_ENCLOSURE,
                   geometry["diffusion"][2] + rules.IMPLANT_ENCLOSURE, size.width + rules.IMPLANT_ENCLOSURE))
    if KINDS[size.kind]["lvt"]:
        shapes.append(geometry["lvtn"])
    outline = (min(s[0] for s in shapes), min(s[1] for s in shapes), max(s[2] for s in shapes),
               max(s[3] for s in shapes))
    columns = geometry["columns"]

    def snapped(box):
        return None if box is None else tuple(snap(value) for value in box)
    return Device(cell, size, snapped(geometry["source"]), snapped(geometry["drain"]), snapped(geometry["gate"]),
                  snapped(geometry["diffusion"]), snapped(outline), [snap(x) for x in columns[0::2]],
                  [snap(x) for x in columns[1::2]])


@dataclass
class Placed:
    """A placed device and its terminals in the parent's coordinates."""
    device: Device
    source: tuple
    drain: tuple
    gate: tuple
    diffusion: tuple
    outline: tuple
    transform: object


def place(canvas, device, x, y, rotation=0, mirror=False):
    """Place a device cell at (x, y) with rotation in quarter turns and a mirror about the x axis."""
    x, y = grid_um("placement x", x), grid_um("placement y", y)
    if isinstance(rotation, bool) or not isinstance(rotation, numbers.Integral) or not 0 <= rotation <= 3:
        raise ValueError(f"rotation must be a whole number of quarter turns from 0 to 3, got {rotation!r}")
    transform = kdb.DCplxTrans(1.0, 90.0 * int(rotation), mirror, x, y)
    canvas.cell.insert(kdb.DCellInstArray(device.cell.cell_index(), transform))

    def moved(box):
        if box is None:
            return None
        moved_box = transform * kdb.DBox(*box)
        return (snap(moved_box.left), snap(moved_box.bottom), snap(moved_box.right), snap(moved_box.top))
    return Placed(device, moved(device.source), moved(device.drain), moved(device.gate), moved(device.diffusion),
                  moved(device.outline), transform)


def diffusion_shares(size):
    """Drain and source area (um2) and perimeter (um) of one finger, as drawn.

    Each contact column runs from gate to gate, or from a gate to the
    diffusion's end. Its perimeter counts all four edges, as Magic's
    extraction does. The totals are shared evenly among the fingers, as
    for m fingers.
    """
    check(size)
    geometry = _geometry(size)
    ends = [0.0] + [edge for x in geometry["gates"] for edge in (x, x + size.length)] + [geometry["diffusion"][2]]
    totals = {"d": [0.0, 0.0], "s": [0.0, 0.0]}
    for index in range(size.fingers + 1):
        width = ends[2 * index + 1] - ends[2 * index]
        entry = totals["s" if index % 2 == 0 else "d"]
        entry[0] += width * size.width
        entry[1] += 2 * (width + size.width)
    return {"ad": round(totals["d"][0] / size.fingers, 4), "as": round(totals["s"][0] / size.fingers, 4),
            "pd": round(totals["d"][1] / size.fingers, 4), "ps": round(totals["s"][1] / size.fingers, 4)}
