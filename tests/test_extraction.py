# Extracted netlist reading and nodal analysis

from pathlib import Path

import pytest

from luflad import extraction

CASE = Path(__file__).parent / "cases" / "leg_extracted.spice"


def test_case_netlist_is_read_whole():
    netlist = extraction.read_netlist(CASE.read_text())
    print(f"{netlist.name}: {len(netlist.devices)} units, {len(netlist.wires)} wires")
    assert netlist.name == "leg" and netlist.ports == ["IN", "LEG", "VSS"]
    assert len(netlist.devices) == 4 and len(netlist.wires) == 13 and len(netlist.capacitors) == 1
    device = netlist.devices[2]
    assert device.nodes == ["MID__t2", "LEG__t0", "VSS"]
    assert device.model == "sky130_fd_pr__res_high_po_0p69"
    assert device.parameters == {"l": pytest.approx(41.285)}


def test_continuation_line_joins_its_device():
    netlist = extraction.read_netlist(".subckt c A B\nX0 A B VSS res\n+ l=2.5\n.ends\n")
    assert netlist.devices[0].parameters == {"l": 2.5}


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    ("* only a comment\n", "no .subckt"),
    (".subckt c A B\nR0 A B 1.0\n", "no .ends"),
    (".subckt c A B\nV0 A B 1.0\n.ends\n", "unparsed line"),
    (".subckt c A B\nR0 A B 1.0 2.0\n.ends\n", "unparsed line"),
    (".subckt c A B\nR0 A B ohm\n.ends\n", "unreadable value"),
    (".subckt c A B\nR0 A B -1.0\n.ends\n", "finite positive"),
    (".subckt c A B\nR0 A B nan\n.ends\n", "finite positive"),
    (".subckt c A B\nX0 A B VSS res l=x\n.ends\n", "unreadable value"),
    (".subckt c A B\nX0 l=1\n.ends\n", "without nodes"),
    ("R0 A B 1.0\n.subckt c A B\n.ends\n", "outside the .subckt"),
    (".subckt c A B\n.ends\nR0 A B 1.0\n", "outside the .subckt"),
    (".subckt c A\n.ends\n.subckt d A\n.ends\n", "more than one"),
])
def test_garbled_netlist_is_refused(text, message):
    with pytest.raises(ValueError, match=message):
        extraction.read_netlist(text)


def test_net_follows_wires_only():
    wires = [("A", "A__1", 1.0), ("A__1", "A__2", 1.0), ("B", "B__1", 1.0)]
    assert extraction.net_of(wires, "A") == {"A", "A__1", "A__2"}
    assert extraction.net_of(wires, "C") == {"C"}


# Hand values: 1 + 2 in series with 6 || 3 is 5 ohm; tying C to D shorts the 6.
def test_series_and_parallel_match_hand_values():
    network = [("A", "B", 1.0), ("B", "C", 2.0), ("C", "D", 6.0), ("C", "D", 3.0)]
    value = extraction.resistance(network, "A", "D")
    print(f"resistance A to D = {value:.6f} ohm")
    assert value == pytest.approx(5.0)
    assert extraction.resistance(network, "D", "A") == pytest.approx(5.0)
    assert extraction.resistance(network, "A", "D", tied=[("C", "D")]) == pytest.approx(3.0)


def test_zero_ohm_wire_joins_its_nodes():
    network = [("A", "B", 0.0), ("B", "C", 4.0)]
    assert extraction.resistance(network, "A", "C") == pytest.approx(4.0)


# Hand value of the bridge: the balanced Wheatstone bridge carries nothing, so 2 || 2 = 1 ohm.
def test_balanced_bridge_matches_hand_value():
    network = [("A", "B", 1.0), ("B", "D", 1.0), ("A", "C", 1.0), ("C", "D", 1.0), ("B", "C", 7.0)]
    assert extraction.resistance(network, "A", "D") == pytest.approx(1.0)


def test_same_source_and_sink_is_refused():
    with pytest.raises(ValueError, match="same node"):
        extraction.resistance([("A", "B", 1.0)], "A", "B", tied=[("A", "B")])


def test_unjoined_nodes_are_refused():
    with pytest.raises(ValueError, match="no resistive path"):
        extraction.resistance([("A", "B", 1.0), ("C", "D", 1.0)], "A", "D")


# Hand value: 1 V over 1 kOhm then 3 kOhm to ground leaves 0.75 V between them.
def test_divider_voltage_matches_hand_value():
    voltage = extraction.node_voltages([("A", "M", 1e3), ("M", "G", 3e3)], {"A": 1.0, "G": 0.0})
    assert voltage["M"] == pytest.approx(0.75)
    reversed_order = extraction.node_voltages([("M", "G", 3e3), ("A", "M", 1e3)], {"G": 0.0, "A": 1.0})
    assert reversed_order["M"] == pytest.approx(0.75)


def test_island_without_a_fixed_node_is_refused():
    with pytest.raises(ValueError, match="no resistive path"):
        extraction.node_voltages([("A", "B", 1.0), ("C", "D", 1.0)], {"A": 1.0})
