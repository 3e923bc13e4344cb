# Amplifier layout

import klayout.db as kdb
import pytest

from luflad import amplifier
from luflad.layout import geometry, opamp, rules
from luflad.layout.mosfet import Size


@pytest.fixture(scope="module", params=opamp.NAMES)
def drawn(request):
    name = request.param
    print(f"drawing {name}")
    layout = geometry.new_layout()
    cell = opamp.build(layout, name)
    return name, layout, cell


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*rules.LAYERS[name]))).merged()


def um(box):
    return tuple(value * rules.DBU for value in (box.left, box.bottom, box.right, box.top))


# Unit order

@pytest.mark.parametrize("count", [2, 4, 6, 8])
def test_unit_order_is_common_centroid(count):
    order = opamp.abba(count)
    centroids = {side: sum(index for index, name in enumerate(order) if name == side) / count for side in "AB"}
    print(f"{count} units a side: {''.join(order)}, centroids {centroids}")
    assert order.count("A") == order.count("B") == count
    assert centroids["A"] == centroids["B"]


@pytest.mark.parametrize("count", [1, 3, 0, -2, 2.0, True, "4"])
def test_unit_order_refuses_an_odd_or_garbled_count(count):
    with pytest.raises(ValueError, match="even count"):
        opamp.abba(count)
    print(f"refused {count!r}")


# Folding

@pytest.mark.parametrize("width, expected", [(16.0, (16.0, 1)), (16.01, (8.005, 2)), (16.005, (5.335, 3)), (32.0, (16.0, 2)),
                                             (48.0, (16.0, 3)), (8.0, (8.0, 1))])
def test_folding_keeps_fingers_under_the_latch_up_height(width, expected):
    folded = opamp.folded(Size("pfet_01v8_lvt", width, 1.0, 1))
    print(f"{width} um drawn as {folded.fingers} of {folded.width} um")
    assert (folded.width, folded.fingers) == expected
    assert folded.width * folded.fingers == pytest.approx(width)


# Router parts

def test_clash_just_inside_and_outside_the_spacing():
    spacing = opamp.SPACING["met1"]
    placed = [((0.0, 0.0, 0.32, 5.0), "met1", "a")]
    touching = (0.32 + spacing - 0.005, 0.0, 0.64 + spacing, 5.0)
    clear = (0.32 + spacing, 0.0, 0.64 + spacing, 5.0)
    print(f"spacing {spacing} um: 5 nm short clashes, at the spacing clear; one net shares only a column")
    assert opamp.clashes(touching, "met1", "b", placed)
    assert not opamp.clashes(clear, "met1", "b", placed)
    assert opamp.clashes(touching, "met1", "a", placed)
    assert not opamp.clashes((0.0, 3.0, 0.32, 9.0), "met1", "a", placed)
    assert not opamp.clashes(touching, "met3", "b", placed)


def test_stub_with_no_free_place_is_refused():
    channel = opamp.Channel(levels={"a": 0, "b": 1}, count=2)
    first = opamp.Stub("a", "met1", 1.0, 1.0, 5.0, -1, channel=0)
    second = opamp.Stub("b", "met1", 1.1, 1.1, 5.0, -1, channel=0)
    with pytest.raises(ValueError, match="no free place"):
        opamp.choose_positions([first, second], [channel])
    third = opamp.Stub("b", "met1", 1.1, 3.0, 5.0, -1, channel=0)
    opamp.choose_positions([first, third], [channel])
    print(f"stubs placed at {first.x} and {third.x}")
    assert third.x - first.x >= opamp.MET1_STUB + opamp.SPACING["met1"]


def test_levels_put_nets_from_below_lowest():
    channel = opamp.Channel()
    stubs = [opamp.Stub("above", "met1", 0.0, 1.0, 9.0, -1), opamp.Stub("below", "met1", 0.0, 1.0, 1.0, +1),
             opamp.Stub("both", "met1", 0.0, 1.0, 1.0, +1), opamp.Stub("both", "met1", 0.0, 1.0, 9.0, -1)]
    opamp.assign_levels(channel, stubs, spined=[])
    print(f"levels {channel.levels}")
    assert channel.levels["below"] < channel.levels["both"] < channel.levels["above"]


def test_floorplan_missing_a_device_is_refused(monkeypatch):
    rows = [[entry for entry in row if entry != "inverter_n"] for row in opamp.ROWS]
    monkeypatch.setattr(opamp, "ROWS", rows)
    with pytest.raises(ValueError, match="places no inverter_n"):
        opamp.build(geometry.new_layout(), "opamp_a1")
    print("a floorplan without inverter_n is refused")


# Drawn cells

def test_ports_are_labelled_on_met3_at_the_top_edge(drawn):
    name, layout, cell = drawn
    top = um(cell.bbox())[3]
    labels = {shape.text.string: shape.text.trans.disp for shape in
              cell.shapes(layout.layer(*rules.LAYERS["met3_pin"])).each() if shape.is_text()}
    print(f"{name}: ports {sorted(labels)}")
    assert sorted(labels) == sorted(amplifier.PORTS)
    metal = region(layout, cell, "met3")
    for port, point in labels.items():
        assert top - point.y * rules.DBU <= opamp.PIN_LENGTH
        assert not metal.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).is_empty(), port


def test_miller_capacitors_sit_over_the_resistors(drawn):
    name, layout, cell = drawn
    capacitors = list(region(layout, cell, "capm").each())
    resistors = region(layout, cell, "rpm")
    print(f"{name}: {len(capacitors)} capm, {[um(polygon.bbox()) for polygon in capacitors]}")
    assert len(capacitors) == 2
    assert (kdb.Region(capacitors) - resistors).is_empty()


GROUPS = [(("input_inn", "input_inp"), 2), (("sink_inn", "sink_inp"), 1), (("top_mirror", "top_output"), 2)]


@pytest.mark.parametrize("group, rings", GROUPS, ids=["input", "sinks", "top"])
def test_matched_groups_sit_in_closed_rings(drawn, group, rings):
    name, layout, cell = drawn
    parts = {item.name: item for item in amplifier.parts(name, amplifier.SIZES[name], amplifier.SHARED)
             if isinstance(item, amplifier.Transistor)}
    size = parts[group[0]].size
    units = 2 * size.fingers // opamp.UNIT_FINGERS.get(group, 1) + 2
    unit = opamp.mosfet.draw(geometry.new_layout(), Size(size.kind, size.width, size.length,
                                                         opamp.UNIT_FINGERS.get(group, 1)))
    width, height = (round((unit.diffusion[index + 2] - unit.diffusion[index]) / rules.DBU) for index in (0, 1))
    diffusions = [polygon.bbox() for polygon in region(layout, cell, "diff").each()
                  if polygon.bbox().width() == width and polygon.bbox().height() == height]

    # Count the closed tap rings that hold exactly this group's units and dummies
    holding = 0
    for ring in region(layout, cell, "tap").each():
        if ring.holes() == 0:
            continue
        inside = [box for box in diffusions if ring.bbox().contains(box.p1) and ring.bbox().contains(box.p2)]
        holding += len(inside) == units
    print(f"{name} {group[0]}: {units} units and dummies, {holding} closed rings round them")
    assert holding == rings
