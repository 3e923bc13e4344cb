# Row of unit resistors

import numbers
from dataclasses import dataclass, field

from luflad.layout import resistor, rules
from luflad.layout.geometry import grid_um, snap_up

DUMMY = "dummy"


@dataclass
class ResistorRow:
    """A drawn row: each unit by name, the dummies, and the row's extent."""
    length: float
    pitch: float
    units: dict = field(default_factory=dict)
    dummies: list = field(default_factory=list)
    left: float = 0.0
    right: float = 0.0
    bottom: float = 0.0
    top: float = 0.0


def unit_pitch(spacing):
    spacing = grid_um("unit spacing", spacing)
    if spacing < rules.POLY_SPACING:
        raise ValueError(f"unit spacing {spacing} um is below poly.2 ({rules.POLY_SPACING} um)")
    return rules.RESISTOR_WIDTH + spacing


def draw(canvas, unit_value, unit_count, order, dummies=True, spacing=0.56, x=0.0, y=0.0):
    """Draw unit_count units of unit_value ohm in one row, in the given order.

    order names each unit from left to right. With dummies, one more unit is
    drawn at each end of the row. The first unit's marker starts at (x, y).
    """
    if isinstance(unit_count, bool) or not isinstance(unit_count, numbers.Integral) or unit_count < 1:
        raise ValueError(f"unit count must be a whole number of at least 1, got {unit_count!r}")
    if isinstance(order, (str, bytes)) or not hasattr(order, "__iter__"):
        raise ValueError(f"order must be a list of unit names, got {order!r}")
    order = list(order)
    if len(order) != unit_count:
        raise ValueError(f"order names {len(order)} units, the count is {unit_count}")
    if len(set(order)) != len(order) or DUMMY in order:
        raise ValueError("order must name each unit once, and not as 'dummy'")

    # Check the value and the origin by name
    if isinstance(unit_value, bool) or not isinstance(unit_value, numbers.Real):
        raise ValueError(f"unit value must be a number of ohm, got {unit_value!r}")
    length = resistor.unit_length(unit_value)
    pitch = unit_pitch(spacing)
    x, y = grid_um("row x", x), grid_um("row y", y)
    slots = ([DUMMY] if dummies else []) + order + ([DUMMY] if dummies else [])
    row = ResistorRow(length=length, pitch=pitch)

    # Place units left to right
    for index, name in enumerate(slots):
        unit = resistor.draw(canvas, x + index * pitch, y, length)
        if name == DUMMY:
            row.dummies.append(unit)
        else:
            row.units[name] = unit

    # Cover the row with one shape of each implant
    half = rules.RESISTOR_WIDTH / 2
    poly_left, poly_right = x - half, x + (len(slots) - 1) * pitch + half
    poly_bottom, poly_top = y - rules.RESISTOR_TERMINAL, y + length + rules.RESISTOR_TERMINAL
    implants = (("rpm", rules.RPM_ENCLOSURE), ("npc", rules.NPC_ENCLOSURE), ("psdm", rules.PSDM_ENCLOSURE))
    for layer, margin in implants:
        canvas.box(layer, poly_left - margin, poly_bottom - margin, poly_right + margin, poly_top + margin)
    row.left, row.right, row.bottom, row.top = poly_left, poly_right, poly_bottom, poly_top
    return row


def tap_offset():
    """Distance from the row's poly edge to a substrate tap's near edge."""
    return snap_up(max(rules.RESISTOR_TO_DIFF, rules.RPM_ENCLOSURE) + 0.6)
