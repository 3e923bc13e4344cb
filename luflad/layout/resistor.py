# High-resistance poly unit

import math
import numbers
from dataclasses import dataclass

from luflad.layout import rules
from luflad.layout.geometry import grid_um, snap

# The kit's high_po models give no longest l, so a unit is held to the
# MOSFET generator's 100 um layout bound (about 47.7 kohm).
MAX_LENGTH = 100.0              # um


def effective_width():
    return rules.RESISTOR_WIDTH + rules.WIDTH_OFFSET


def end_resistance():
    """Both heads of one unit, in ohm."""
    return rules.HEAD_SHEET / (effective_width() + rules.HEAD_WIDTH_OFFSET)


def resistance(length, temperature=rules.MODEL_TNOM):
    """Kit model value of a unit of device length l (um), in ohm."""
    if not length > 0:
        raise ValueError(f"resistor length must be positive, got {length}")
    body = rules.SHEET_RESISTANCE * (length + rules.LENGTH_OFFSET) / effective_width()
    delta = temperature - rules.MODEL_TNOM
    return end_resistance() + body * (1 + rules.BODY_TC1 * delta + rules.BODY_TC2 * delta ** 2)


def unit_length(value):
    """Device length l (um) of one unit that gives the value asked for (ohm).

    The length is the resistor marker's, which is what Magic extracts as l:
    the body between the contact heads plus 0.08 um at each end.
    """
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TypeError(f"unit value must be a number of ohm, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"unit value must be a finite number of ohm, got {value}")
    if not value > 0:
        raise ValueError(f"unit value must be positive, got {value} ohm")
    length = (float(value) - end_resistance()) * effective_width() / rules.SHEET_RESISTANCE
    length -= rules.LENGTH_OFFSET
    if length < rules.RESISTOR_MIN_LENGTH:
        shortest = resistance(rules.RESISTOR_MIN_LENGTH)
        raise ValueError(f"unit value {value} ohm is below the shortest unit ({shortest:.0f} ohm)")
    if snap(length) > MAX_LENGTH:
        longest = resistance(MAX_LENGTH)
        raise ValueError(f"unit value {value:g} ohm needs a unit {length:g} um long, past the longest "
                         f"({MAX_LENGTH:g} um, {longest:.0f} ohm)")
    return snap(length)


@dataclass
class Unit:
    """Where one drawn unit sits and where its two metal pads are."""
    x: float
    bottom_pad: tuple
    top_pad: tuple
    poly: tuple


def _head(canvas, x, slot_bottom):
    """Draw one contact head: licon slot, li and met1 pad with mcons."""
    slot_width, slot_length = rules.RESISTOR_SLOT
    canvas.box("licon", x - slot_width / 2, slot_bottom, x + slot_width / 2, slot_bottom + slot_length)

    li_half = slot_width / 2 + rules.LI_ENCLOSURE
    canvas.box("li", x - li_half, slot_bottom - rules.LI_ENCLOSURE,
               x + li_half, slot_bottom + slot_length + rules.LI_ENCLOSURE)

    # Place mcons along the slot
    pitch = rules.MCON + rules.MCON_SPACING
    count = int((slot_length - rules.MCON) / pitch + 1e-9) + 1
    span = (count - 1) * pitch + rules.MCON
    first = snap(slot_bottom + (slot_length - span) / 2)
    for index in range(count):
        y = first + index * pitch
        canvas.box("mcon", x - rules.MCON / 2, y, x + rules.MCON / 2, y + rules.MCON)

    half = rules.MET_WIDTH / 2
    return canvas.box("met1", x - half, first - rules.MET1_MCON_ENCLOSURE,
                      x + half, first + span + rules.MET1_MCON_ENCLOSURE)


def draw(canvas, x, y, length):
    """Draw one unit centred on x, its marker from y to y + length.

    Implants (rpm, psdm, npc) are left to the caller, which covers a whole
    row with one shape of each.
    """
    grid_um("unit length", length)
    if length < rules.RESISTOR_MIN_LENGTH:
        raise ValueError(f"unit length {length} um is below {rules.RESISTOR_MIN_LENGTH} um")
    if length > MAX_LENGTH:
        raise ValueError(f"unit length {length} um is past the longest unit ({MAX_LENGTH:g} um)")
    half = rules.RESISTOR_WIDTH / 2
    terminal = rules.RESISTOR_TERMINAL
    poly = canvas.box("poly", x - half, y - terminal, x + half, y + length + terminal)
    canvas.box("poly_resistor", x - half, y, x + half, y + length)

    # Draw heads, slots ending where the marker starts
    bottom = _head(canvas, x, y - rules.RESISTOR_SLOT[1])
    top = _head(canvas, x, y + length)
    return Unit(x, bottom, top, poly)
