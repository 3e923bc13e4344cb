# MIM capacitor generator examples

"""One cell holding the generator's smallest, largest and a non-square
capacitor, each with its own labelled plates, so that sign-off checks what
the generator draws."""

from luflad.layout import mim
from luflad.layout.geometry import Canvas, snap

NAME = "mim_examples"

# Each example: name, width and length (um)
EXAMPLES = [
    ("small", 2.0, 2.0),
    ("large", 30.0, 30.0),
    ("oblong", 5.0, 12.0),
]


def ports():
    names = []
    for name, _, _ in EXAMPLES:
        names += [f"TOP_{name.upper()}", f"BOTTOM_{name.upper()}"]
    return names


def build(layout):
    canvas = Canvas(layout, NAME)

    # Place the plates exactly the keepout apart
    x = 0.0
    for name, width, length in EXAMPLES:
        capacitor = mim.draw(canvas, x, 0.0, width, length)
        x = snap(capacitor.outline[2] + mim.keepout() + (capacitor.capm[0] - capacitor.bottom[0]))

        # Label the top plate on met4 and the bottom plate's left rim on met3
        canvas.pin(f"TOP_{name.upper()}", *capacitor.top, metal="met4")
        rim = (capacitor.bottom[0], capacitor.capm[1], capacitor.capm[0], capacitor.capm[3])
        canvas.pin(f"BOTTOM_{name.upper()}", *rim, metal="met3")
    return canvas.cell
