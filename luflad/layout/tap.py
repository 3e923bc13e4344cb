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


def draw_horizontal(canvas, kind, y, left, right):
    """Draw a tap centred on y from left to right; return its met1 box.

    kind is 'p' for a substrate tap or 'n' for an n-well tap, which is drawn
    with its own n-well around it.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"tap kind must be 'p' or 'n', got {kind!r}")
    height = rules.LICON + 2 * rules.TAP_LICON_ENCLOSURE
    half = height / 2
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.box("tap", left, y - half, right, y + half)
    canvas.box(implant, left - rules.PSDM_TAP_ENCLOSURE, y - half - rules.PSDM_TAP_ENCLOSURE,
               right + rules.PSDM_TAP_ENCLOSURE, y + half + rules.PSDM_TAP_ENCLOSURE)
    if kind == "n":
        canvas.box("nwell", left - rules.NWELL_NTAP_ENCLOSURE, y - half - rules.NWELL_NTAP_ENCLOSURE,
                   right + rules.NWELL_NTAP_ENCLOSURE, y + half + rules.NWELL_NTAP_ENCLOSURE)

    # Place licons and mcons along the strip
    usable_left, usable_right = left + rules.TAP_LICON_ENCLOSURE, right - rules.TAP_LICON_ENCLOSURE
    for size, spacing, layer in ((rules.LICON, rules.LICON_SPACING, "licon"), (rules.MCON, rules.MCON_SPACING, "mcon")):
        pitch = size + spacing
        count = int((usable_right - usable_left - size) / pitch + 1e-9) + 1
        first = snap(usable_left + (usable_right - usable_left - (count - 1) * pitch - size) / 2)
        for index in range(count):
            x = first + index * pitch
            canvas.box(layer, x, y - size / 2, x + size, y + size / 2)
    li_half = rules.LICON / 2
    canvas.box("li", left + rules.TAP_LICON_ENCLOSURE - rules.LI_ENCLOSURE, y - li_half,
               right - rules.TAP_LICON_ENCLOSURE + rules.LI_ENCLOSURE, y + li_half)
    metal = rules.MET_WIDTH / 2
    return canvas.box("met1", left, y - metal, right, y + metal)
