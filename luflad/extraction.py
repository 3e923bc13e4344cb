# Extracted netlist reading and wire resistance

import math
from dataclasses import dataclass, field

import numpy
import scipy.linalg


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict


@dataclass
class Netlist:
    """One flat subcircuit: its ports, its devices and its wire resistors."""
    name: str
    ports: list
    devices: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def _value(text, line):
    try:
        number = float(text)
    except ValueError:
        raise ValueError(f"unreadable value {text!r} in: {line}") from None
    if not math.isfinite(number) or number < 0:
        raise ValueError(f"value {text!r} is not a finite positive number in: {line}")
    return number


def read_netlist(text):
    """Read one flat .subckt as signoff extract writes it.

    Devices are X lines with nodes, a model and key=value parameters; wires
    are R lines and capacitors C lines, each with two nodes and a value. A
    line of any other kind is refused, so that nothing is dropped unseen.
    """
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)

    netlist = None
    ended = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if netlist is not None:
                raise ValueError("the netlist holds more than one .subckt")
            if len(words) < 2:
                raise ValueError(f"a .subckt without a name: {line}")
            netlist = Netlist(words[1], words[2:])
            continue
        if netlist is None or ended:
            raise ValueError(f"line outside the .subckt: {line}")
        if keyword == ".ends":
            ended = True
        elif keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise ValueError(f"a device without nodes and a model: {line}")
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key.lower()] = _value(value, line)
            netlist.devices.append(Device(words[0], positional[:-1], positional[-1], parameters))
        elif keyword[0] in "rc" and len(words) == 4:
            element = (words[1], words[2], _value(words[3], line))
            (netlist.wires if keyword[0] == "r" else netlist.capacitors).append(element)
        else:
            raise ValueError(f"unparsed line: {line}")
    if netlist is None:
        raise ValueError("the netlist has no .subckt")
    if not ended:
        raise ValueError(f"the .subckt {netlist.name} has no .ends")
    return netlist


def net_of(wires, node):
    """Every node that wire resistors join to node, node included."""
    neighbours = {}
    for a, b, _ in wires:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    found, waiting = {node}, [node]
    while waiting:
        for other in neighbours.get(waiting.pop(), ()):
            if other not in found:
                found.add(other)
                waiting.append(other)
    return found


def node_voltages(resistors, fixed):
    """Voltage at every node of a resistor network whose fixed nodes are held.

    resistors holds (node, node, ohm), each above 0 ohm; fixed maps node to volt.
    """
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} | set(fixed))
    inner = [node for node in nodes if node not in fixed]
    index = {node: position for position, node in enumerate(inner)}
    conductance = numpy.zeros((len(inner), len(inner)))
    current = numpy.zeros(len(inner))
    for a, b, value in resistors:
        for near, far in ((a, b), (b, a)):
            if near in index:
                conductance[index[near], index[near]] += 1 / value
                if far in index:
                    conductance[index[near], index[far]] -= 1 / value
                else:
                    current[index[near]] += fixed[far] / value
    if inner and numpy.linalg.matrix_rank(conductance) < len(inner):
        raise ValueError("no resistive path joins every node of the network to a fixed node")
    voltage = dict(fixed)
    if inner:
        voltage.update(zip(inner, scipy.linalg.solve(conductance, current)))
    return voltage


def resistance(resistors, source, sink, tied=()):
    """Resistance between two nodes of a resistor network, by nodal analysis.

    resistors holds (node, node, ohm); a resistor of 0 ohm joins its nodes.
    Each group in tied is joined into one node; source and sink may name a
    group's first node.
    """
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(a, b):
        parent[find(a)] = find(b)

    for group in tied:
        group = list(group)
        for node in group[1:]:
            join(node, group[0])
    for a, b, value in resistors:
        if value == 0:
            join(a, b)

    elements = [(find(a), find(b), value) for a, b, value in resistors if value > 0 and find(a) != find(b)]
    source, sink = find(source), find(sink)
    if source == sink:
        raise ValueError("source and sink are the same node")

    # Hold the source at 1 V and the sink at 0 V, sum the source's current
    voltage = node_voltages(elements, {source: 1.0, sink: 0.0})
    current = sum((1.0 - voltage[b if a == source else a]) / value
                  for a, b, value in elements if source in (a, b))
    if not current > 0:
        raise ValueError(f"no resistive path joins {source} to {sink}")
    return 1.0 / current
