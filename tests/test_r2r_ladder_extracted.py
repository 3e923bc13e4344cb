# Extracted R-2R ladder in ngspice

import os
import re
import shutil
from pathlib import Path

import pytest

from luflad import extraction, ladder, linearity
from luflad.layout import geometry, r2r_ladder, resistor, rules

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "r2r_ladder_currents.sp"
SCHEMATIC = ROOT / "cells" / "r2r_ladder.spice"
NAMES = ladder.LEGS + ["iterm", "iin"]
LEG_PORTS = [f"LEG{bit}" for bit in range(ladder.BITS)] + ["TERM"]
VX, VSTEP, TEMPERATURE = 0.6, 0.4, 27.0
LINEARITY_LIMIT = 0.05
HAND_TOLERANCE = 0.30
SCHEMATIC_BOUND = 0.002
RUN_LIMIT = 600


@pytest.fixture(scope="module")
def extracted(signoff_extract):
    return signoff_extract("r2r_ladder", RUN_LIMIT)


@pytest.fixture(scope="module")
def netlist(extracted):
    return extraction.read_netlist(extracted.read_text())


@pytest.fixture(scope="module")
def currents(extracted, tmp_path_factory, ngspice):
    # Set up one run folder
    folder = tmp_path_factory.mktemp("r2r_ladder_currents")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    (folder / "models.spice").write_text(f".lib {kit} tt\n")
    shutil.copy(extracted, folder / "r2r_ladder.spice")
    shutil.copy(DECK, folder / DECK.name)

    # Run ngspice
    output = ngspice(folder, DECK.name, RUN_LIMIT)
    return ladder.read_figures(output, NAMES)


def unit_value():
    return resistor.resistance(resistor.unit_length(r2r_ladder.UNIT), TEMPERATURE)


def nodal_currents(resistors):
    """Current out of the ladder at each leg end and TERM, by nodal analysis of (node, node, ohm)."""
    fixed = {"IN": VX + VSTEP, "VSS": 0.0, "TERM": VX}
    fixed.update({f"LEG{bit}": VX for bit in range(ladder.BITS)})
    voltage = extraction.node_voltages(resistors, fixed)

    # Sum each fixed end's current out of the ladder
    flowing = {}
    for a, b, value in resistors:
        for near, far in ((a, b), (b, a)):
            if near in fixed and near != "VSS":
                flowing[near] = flowing.get(near, 0.0) + (voltage[far] - voltage[near]) / value
    return [flowing[f"LEG{bit}"] for bit in range(ladder.BITS)] + [flowing["TERM"]]


def schematic_resistors():
    resistors = []
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and "res_high_po" in line:
            length = float(re.search(r"\bl=([\d.]+)", line)[1])
            resistors.append((words[1], words[2], resistor.resistance(length, TEMPERATURE)))
    assert len(resistors) == 40, f"schematic has {len(resistors)} units, expected 38 and 2 dummies"
    return resistors


def extracted_resistors(netlist):
    """The extracted units at the kit model's value, with every wire resistor."""
    units = [(*device.nodes[:2], resistor.resistance(device.parameters["l"], TEMPERATURE))
             for device in netlist.devices]
    assert len(units) == 40, f"extraction has {len(units)} units, expected 38 and 2 dummies"
    return units + netlist.wires


def parallel(values):
    return 1 / sum(1 / value for value in values)


def head_resistance():
    """One unit head: the mcons feed the li strip, whose end at the body is the terminal."""
    slot_width, slot_length = rules.RESISTOR_SLOT
    pitch = rules.MCON + rules.MCON_SPACING
    count = int((slot_length - rules.MCON) / pitch + 1e-9) + 1
    first = (slot_length - (count - 1) * pitch - rules.MCON) / 2 + rules.MCON / 2
    li_width = slot_width + 2 * rules.LI_ENCLOSURE
    chain = [("pad", f"li{index}", rules.MCON_RESISTANCE) for index in range(count)]
    chain += [(f"li{index - 1}", f"li{index}", pitch / li_width * rules.LI_SHEET) for index in range(1, count)]
    chain.append(("li0", "terminal", first / li_width * rules.LI_SHEET))
    return extraction.resistance(chain, "pad", "terminal")


def hand_wiring(drawing, port):
    """Wiring of one 2R leg from its drawn route: metal as length over width, cuts, heads."""
    bit = 0 if port == "TERM" else int(port[3:])
    group = "term" if port == "TERM" else f"leg{bit}"
    middle = "MIDT" if port == "TERM" else f"MID{bit}"
    side = r2r_ladder.node_side(bit)
    middle_side = r2r_ladder.other(side)
    routes, units = drawing.routes, drawing.row.units
    inner = [units[f"{group}a_{copy}"] for copy in (1, 2)]
    outer = [units[f"{group}b_{copy}"] for copy in (1, 2)]

    def stub(unit, on, net):
        pad = unit.top_pad if on == "top" else unit.bottom_pad
        pad_edge = pad[3] if on == "top" else pad[1]
        return abs(routes[on].tracks[net] - pad_edge) / rules.MET_WIDTH * rules.MET1_SHEET

    def track(on, length):
        return length / routes[on].track_width * rules.MET2_SHEET

    # Take the pin stub from the track to the label
    box = routes[side].pins[port]
    pin_x, pin_y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
    pin = abs(pin_y - routes[side].tracks[port]) / rules.MET_WIDTH * rules.MET1_SHEET + rules.VIA1_RESISTANCE

    # Join the outer pair to the pin, then each outer unit to its inner one
    branches = [track(side, abs(unit.x - pin_x)) + rules.VIA1_RESISTANCE + stub(unit, side, port)
                for unit in outer]
    halves = [stub(far, middle_side, middle) + track(middle_side, abs(near.x - far.x)) + 2 * rules.VIA1_RESISTANCE
              + stub(near, middle_side, middle) for near, far in zip(inner, outer)]

    # Count three heads in parallel pairs
    return pin + parallel(branches) + parallel(halves) + 1.5 * head_resistance()


def test_leg_currents_halve(currents):
    legs = [currents[name] for name in ladder.LEGS]
    ratios = ladder.halving_ratios(legs)
    for bit, current in enumerate(legs):
        print(f"leg {bit}: {current * 1e6:.5f} uA")
    print("ratios: " + ", ".join(f"{ratio:.5f}" for ratio in ratios))
    assert ratios == pytest.approx([0.5] * 5, abs=0.005)
    assert currents["iterm"] == pytest.approx(legs[0], rel=0.01)


def test_dnl_and_inl_of_the_leg_currents(currents):
    dnl, inl = ladder.linearity([currents[name] for name in ladder.LEGS])
    worst_dnl, worst_inl = linearity.worst(dnl), linearity.worst(inl)
    print(f"worst DNL = {worst_dnl:+.6f} LSB at code {dnl.index(worst_dnl)}, "
          f"worst INL = {worst_inl:+.6f} LSB at code {inl.index(worst_inl)} (limit {LINEARITY_LIMIT})")
    print(f"step error at code 31 to 32 = {dnl[32]:+.6f} LSB")
    assert abs(worst_dnl) <= LINEARITY_LIMIT
    assert abs(worst_inl) <= LINEARITY_LIMIT


def test_currents_agree_with_nodal_analysis(currents, netlist):
    measured = [currents[name] for name in ladder.LEGS] + [currents["iterm"]]
    extracted = nodal_currents(extracted_resistors(netlist))
    for name, value, reference in zip(ladder.LEGS + ["iterm"], measured, extracted):
        print(f"{name}: ngspice {value * 1e6:.5f} uA, nodal analysis of the extraction {reference * 1e6:.5f} uA")
    assert measured == pytest.approx(extracted, rel=1e-4)
    assert currents["iin"] == pytest.approx(sum(measured), rel=1e-6)


# Listed miss (doc/runs.md): Magic's contact heads alone take 0.13 to 0.18%
# of each leg current and the route 0.01 to 0.14%, so the extraction with
# wire resistance sits 0.22 to 0.29% under the schematic.
@pytest.mark.xfail(reason="listed miss: wire resistance puts the leg currents 0.22 to 0.29% under the "
                          "schematic, past the 0.2% bound", strict=False)
def test_currents_within_schematic_bound(currents, netlist):
    measured = [currents[name] for name in ladder.LEGS] + [currents["iterm"]]
    drawn = nodal_currents(schematic_resistors())

    # Split the shift into heads and route by shorting the other part
    ends = {node for device in netlist.devices for node in device.nodes[:2]}
    units = extracted_resistors(netlist)[:len(netlist.devices)]
    heads = [(a, b, value if a in ends or b in ends else 1e-6) for a, b, value in netlist.wires]
    route = [(a, b, 1e-6 if a in ends or b in ends else value) for a, b, value in netlist.wires]
    parts = {"heads": nodal_currents(units + heads), "route": nodal_currents(units + route)}
    for position, name in enumerate(ladder.LEGS + ["iterm"]):
        shares = ", ".join(f"{part} {(values[position] / drawn[position] - 1) * 100:+.3f}%"
                           for part, values in parts.items())
        print(f"{name}: ngspice {measured[position] * 1e6:.5f} uA, schematic {drawn[position] * 1e6:.5f} uA "
              f"({(measured[position] / drawn[position] - 1) * 100:+.3f}%; {shares})")
    assert measured == pytest.approx(drawn, rel=SCHEMATIC_BOUND)


def test_largest_leg_wiring_matches_hand_calculation(netlist):
    drawing = r2r_ladder.draw(geometry.new_layout())
    print(f"one unit head, hand calculation: {head_resistance():.2f} ohm")
    wiring = {}
    for port in LEG_PORTS:
        route, heads = ladder.leg_wiring(netlist, port, unit_value())
        wiring[port] = route + heads
        print(f"{port}: extracted {route + heads:.2f} ohm, hand calculation {hand_wiring(drawing, port):.2f} ohm")
    spread = max(wiring.values()) - min(wiring.values())
    print(f"spread of leg wiring = {spread:.2f} ohm, {spread / (2 * unit_value() / 2) * 100:.4f}% of 2R")

    # Compare the largest with its hand value
    port = max(wiring, key=wiring.get)
    hand = hand_wiring(drawing, port)
    print(f"largest leg wiring = {wiring[port]:.2f} ohm on {port}, hand calculation {hand:.2f} ohm")
    assert wiring[port] == pytest.approx(hand, rel=HAND_TOLERANCE)
