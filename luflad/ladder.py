# R-2R ladder current reduction

import math
import re

from luflad import extraction
from luflad.inputs import finite_numbers
from luflad.linearity import from_levels

BITS = 6
LEGS = [f"ileg{bit}" for bit in range(BITS)]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Take the figures named from lines 'name = value' of a run's output.

    A name that is missing, printed twice or not a finite number is an error.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        name, value = match[1], match[2]
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"{name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the output has no {', '.join(missing)}")
    return found


def _check(currents):
    currents = finite_numbers(currents, "leg currents", "leg current")
    if len(currents) != BITS:
        raise ValueError(f"need {BITS} leg currents, LSB first; got {len(currents)}")
    for bit, current in enumerate(currents):
        if current <= 0:
            raise ValueError(f"leg {bit} current {current} must be positive")
    return currents


def levels(currents):
    """Output current at each code: the sum of the legs whose bit is set."""
    currents = _check(currents)
    return [sum(current for bit, current in enumerate(currents) if code >> bit & 1)
            for code in range(2 ** BITS)]


def step_error_lsb(currents, code=2 ** (BITS - 1)):
    """Error of the step from code - 1 to code, in LSB.

    The LSB is the average step between the end codes, so an exactly binary
    ladder gives zero.
    """
    if not 1 <= code < 2 ** BITS:
        raise ValueError(f"code {code} has no step below it")
    level = levels(currents)
    lsb = (level[-1] - level[0]) / (2 ** BITS - 1)
    return (level[code] - level[code - 1]) / lsb - 1


def halving_ratios(currents):
    """Each leg's current over the next higher leg's, ideally 0.5."""
    currents = _check(currents)
    return [currents[bit] / currents[bit + 1] for bit in range(BITS - 1)]


def linearity(currents):
    """DNL and INL at each code, in LSB of the end-point line.

    DNL[n] is the step from code n - 1 to n, so DNL[0] is 0; INL[n] is the
    level's distance from the line through codes 0 and 63.
    """
    result = from_levels(levels(currents), BITS)
    return list(result.dnl), list(result.inl)


def _terminals(device):
    return device.nodes[:2]


def leg_wiring(netlist, port, unit):
    """Route and head resistance that extraction adds to the 2R leg ending at port.

    The leg is found from its port: the two units on the port's net, then the
    two units that share their far net. Each unit counts as unit ohm. The
    units' far ends are tied, so that the ladder node's own wiring is left
    out. The heads are the wire resistors that end on a unit's terminal
    (contact slot, li and mcons); the route is the rest, from the port to
    the units' met1 pads. Returns (route, heads) in ohm. Magic lumps some
    route into the resistors that end on a terminal, so only their sum is
    the same from one layout to the next.
    """
    wires = netlist.wires
    port_net = extraction.net_of(wires, port)
    outer = [device for device in netlist.devices if set(_terminals(device)) & port_net]
    if len(outer) != 2:
        raise ValueError(f"{port} reaches {len(outer)} units, a 2R leg has 2")
    middle = [node for device in outer for node in _terminals(device) if node not in port_net]
    if len(middle) != 2 or middle[1] not in extraction.net_of(wires, middle[0]):
        raise ValueError(f"the units on {port} do not share a middle net")
    middle_net = extraction.net_of(wires, middle[0])
    inner = [device for device in netlist.devices
             if device not in outer and set(_terminals(device)) & middle_net]
    if len(inner) != 2:
        raise ValueError(f"the middle net of {port} reaches {len(inner)} more units, a 2R leg has 2")
    far = [node for device in inner for node in _terminals(device) if node not in middle_net]
    if len(far) != 2:
        raise ValueError(f"the inner units of {port} are not each joined once to the middle net")

    # Build the leg's network, units as plain resistors
    nets = port_net | middle_net
    leg_wires = [wire for wire in wires if wire[0] in nets or wire[1] in nets]
    units = [(*_terminals(device), unit) for device in outer + inner]
    ends = {node for device in outer + inner for node in _terminals(device)}
    total = extraction.resistance(leg_wires + units, far[0], port, tied=[far]) - unit

    # Short the heads to leave the route
    route_wires = [(a, b, 0.0 if a in ends or b in ends else value) for a, b, value in leg_wires]
    route = extraction.resistance(route_wires + units, far[0], port, tied=[far]) - unit
    return route, total - route
