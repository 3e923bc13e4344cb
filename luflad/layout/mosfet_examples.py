# MOSFET generator examples

"""One cell holding the generator's smallest device of each kind and two
multi-finger devices, each with its own labelled terminals, so that sign-off
checks what the generator draws."""

from luflad.layout import mosfet, rules, tap
from luflad.layout.geometry import Canvas, snap

NAME = "mosfet_examples"
GAP = 1.5

# Each example: name and size
EXAMPLES = [
    ("n1", mosfet.Size("nfet_01v8", 0.42, 0.15, 1)),
    ("n2", mosfet.Size("nfet_01v8_lvt", 0.42, 0.15, 1)),
    ("n3", mosfet.Size("nfet_01v8", 1.0, 0.15, 4)),
    ("p1", mosfet.Size("pfet_01v8", 0.42, 0.15, 1)),
    ("p2", mosfet.Size("pfet_01v8_lvt", 0.42, 0.35, 1)),
    ("p3", mosfet.Size("pfet_01v8_lvt", 2.0, 0.5, 3)),
]


def ports():
    names = []
    for name, _ in EXAMPLES:
        names += [f"D_{name}", f"G_{name}", f"S_{name}"]
    return names + ["VDD", "VSS"]


def build(layout):
    canvas = Canvas(layout, NAME)
    placed = {}
    x = 0.0
    for name, size in EXAMPLES:
        if name == "p1":
            # Leave room between the p-substrate and n-well parts
            x += rules.NWELL_TO_NDIFF + rules.NWELL_PDIFF_ENCLOSURE + GAP
        device = mosfet.draw(layout, size)
        item = mosfet.place(canvas, device, snap(x - device.outline[0]), 0.0)
        placed[name] = item
        x = item.outline[2] + GAP

    # Body taps under the devices
    bottom = min(item.outline[1] for item in placed.values()) - 1.0
    n_items = [item for name, item in placed.items() if name.startswith("n")]
    p_items = [item for name, item in placed.items() if name.startswith("p")]
    ptap = tap.draw_horizontal(canvas, "p", bottom, n_items[0].outline[0], n_items[-1].outline[2])
    ntap = tap.draw_horizontal(canvas, "n", bottom, p_items[0].outline[0] + 0.5, p_items[-1].outline[2] - 0.5)
    canvas.box("nwell", p_items[0].outline[0], bottom, p_items[-1].outline[2], max(i.outline[3] for i in p_items))
    canvas.pin("VSS", *ptap)
    canvas.pin("VDD", *ntap)

    # Label each terminal
    for name, item in placed.items():
        canvas.pin(f"S_{name}", *item.source)
        canvas.pin(f"D_{name}", *item.drain, metal="met2")
        canvas.pin(f"G_{name}", *item.gate)
    return canvas.cell
