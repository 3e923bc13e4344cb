# Via stacks and via arrays

from luflad.layout import rules
from luflad.layout.geometry import snap

METALS = ["met1", "met2", "met3", "met4"]

# Cut layer between each metal and the next: (cut, size, spacing, lower pad, upper pad)
# Pads are (half width in x, half height in y) around the cut's centre; each
# meets the enclosure rules and the metal's least area.
CUTS = {
    "met1": ("via1", rules.VIA1, rules.VIA1_SPACING, (0.16, 0.13), (0.16, 0.13)),
    "met2": ("via2", rules.VIA2, rules.VIA2_SPACING, (0.185, 0.14), (0.25, 0.25)),
    "met3": ("via3", rules.VIA3, rules.VIA3_SPACING, (0.25, 0.25), (0.25, 0.25)),
}


def _span(bottom, top):
    if bottom not in METALS or top not in METALS or METALS.index(bottom) >= METALS.index(top):
        raise ValueError(f"no via stack from {bottom} up to {top}")
    return METALS[METALS.index(bottom):METALS.index(top) + 1]


def stack(canvas, x, y, bottom, top):
    """Draw one cut between each pair of metals from bottom to top, with pads, centred on (x, y)."""
    metals = _span(bottom, top)
    pads = {}
    for lower, upper in zip(metals, metals[1:]):
        cut, size, _, lower_pad, upper_pad = CUTS[lower]
        half = size / 2
        canvas.box(cut, snap(x - half), snap(y - half), snap(x + half), snap(y + half))
        for metal, pad in ((lower, lower_pad), (upper, upper_pad)):
            old = pads.get(metal, (0.0, 0.0))
            pads[metal] = (max(old[0], pad[0]), max(old[1], pad[1]))
    for metal, (half_x, half_y) in pads.items():
        canvas.box(metal, snap(x - half_x), snap(y - half_y), snap(x + half_x), snap(y + half_y))


def array(canvas, box, cut, margin_x, margin_y):
    """Fill box with cuts of one kind, kept margin_x and margin_y inside its edges.

    Neither metal is drawn. Returns the number of cuts.
    """
    size, spacing = {"via1": (rules.VIA1, rules.VIA1_SPACING), "via2": (rules.VIA2, rules.VIA2_SPACING),
                     "via3": (rules.VIA3, rules.VIA3_SPACING), "via4": (rules.VIA4, rules.VIA4_SPACING)}[cut]
    x1, y1, x2, y2 = box
    pitch = size + spacing
    usable_x, usable_y = x2 - x1 - 2 * margin_x, y2 - y1 - 2 * margin_y
    if usable_x < size - 1e-9 or usable_y < size - 1e-9:
        raise ValueError(f"no {cut} fits in {box}")
    columns = int((usable_x - size) / pitch + 1e-9) + 1
    rows = int((usable_y - size) / pitch + 1e-9) + 1
    left = snap(x1 + (x2 - x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap(y1 + (y2 - y1 - (rows - 1) * pitch - size) / 2)
    for row in range(rows):
        for column in range(columns):
            x, y = snap(left + column * pitch), snap(bottom + row * pitch)
            canvas.box(cut, x, y, snap(x + size), snap(y + size))
    return rows * columns
