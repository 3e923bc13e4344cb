# Substrate tap strip

from luflad.layout import rules
from luflad.layout.geometry import snap


def draw_vertical(canvas, x, bottom, top):
    """Draw a p+ substrate tap centred on x from bottom to top; return its met1 box."""
    width = rules.LICON + 2 * rules.TAP_LICON_ENCLOSURE
    half = width / 2
    canvas.box("tap", x - half, bottom, x + half, top)
    canvas.box("psdm", x - half - rules.PSDM_TAP_ENCLOSURE, bottom - rules.PSDM_TAP_ENCLOSURE,
               x + half + rules.PSDM_TAP_ENCLOSURE, top + rules.PSDM_TAP_ENCLOSURE)

    # Place licons along the strip
    pitch = rules.LICON + rules.LICON_SPACING
    usable = top - bottom - 2 * rules.TAP_LICON_ENCLOSURE
    count = int((usable - rules.LICON) / pitch + 1e-9) + 1
    first = snap(bottom + (top - bottom - (count - 1) * pitch - rules.LICON) / 2)
    for index in range(count):
        y = first + index * pitch
        canvas.box("licon", x - rules.LICON / 2, y, x + rules.LICON / 2, y + rules.LICON)
    li_half = rules.LICON / 2 + rules.LI_ENCLOSURE
    canvas.box("li", x - li_half, bottom, x + li_half, top)

    # Place mcons along the li
    pitch = rules.MCON + rules.MCON_SPACING
    count = int((usable - rules.MCON) / pitch + 1e-9) + 1
    first = snap(bottom + (top - bottom - (count - 1) * pitch - rules.MCON) / 2)
    for index in range(count):
        y = first + index * pitch
        canvas.box("mcon", x - rules.MCON / 2, y, x + rules.MCON / 2, y + rules.MCON)
    metal = rules.MET_WIDTH / 2
    return canvas.box("met1", x - metal, bottom, x + metal, top)
