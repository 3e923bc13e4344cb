# Drawing helpers on klayout.db

import math
import numbers

import klayout.db as kdb

from luflad.layout import rules

# Take a value within 10 pm of a grid point as that point, because a
# float32 grid value is up to 4 pm off at 100 um.
GRID_TOLERANCE = 1e-5           # um


def on_grid(value):
    """Whether a number of um lies on the manufacturing grid."""
    steps = value / rules.GRID
    return math.isfinite(steps) and abs(steps - round(steps)) * rules.GRID <= GRID_TOLERANCE


def grid_um(name, value):
    """Return a number of um on the grid as the float nearest its grid point, or refuse it by name."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number of um, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number of um, got {value!s}")
    if not on_grid(value):
        raise ValueError(f"{name} {value!s} um is off the {rules.GRID} um grid")

    # Divide whole steps, so that 1.005 comes back as the literal 1.005
    return round(value / rules.GRID) / round(1 / rules.GRID)


def to_dbu(value):
    """Convert um to database units, refusing points off the manufacturing grid."""
    if not on_grid(value):
        raise ValueError(f"{value} um is off the {rules.GRID} um grid")
    return round(value / rules.DBU)


def snap(value):
    """Round um to the nearest grid point."""
    return round(value / rules.GRID) * rules.GRID


def snap_up(value):
    """Round um up to the next grid point."""
    steps = value / rules.GRID
    return (int(steps) + (steps > int(steps) + 1e-9)) * rules.GRID


class Canvas:
    """One cell of a layout, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        number, datatype = rules.LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {name} box ({x1}, {y1}, {x2}, {y2})")
        shape = kdb.Box(to_dbu(x1), to_dbu(y1), to_dbu(x2), to_dbu(y2))
        self.cell.shapes(self.layer(name)).insert(shape)
        return (x1, y1, x2, y2)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(kdb.Text(text, to_dbu(x), to_dbu(y)))

    def pin(self, text, x1, y1, x2, y2, metal="met1"):
        """Label a port on metal, with a pin shape under the text."""
        self.box(metal, x1, y1, x2, y2)
        self.box(f"{metal}_pin", x1, y1, x2, y2)
        x, y = snap((x1 + x2) / 2), snap((y1 + y2) / 2)
        self.label(f"{metal}_pin", text, x, y)
        self.label(f"{metal}_label", text, x, y)


def new_layout():
    layout = kdb.Layout()
    layout.dbu = rules.DBU
    return layout
