# R-2R ladder layout

import re

import gdstk
import pytest

from luflad.layout import geometry, r2r_ladder, rules


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    print("writing r2r_ladder.gds")
    path = tmp_path_factory.mktemp("gds") / "r2r_ladder.gds"
    layout = geometry.new_layout()
    r2r_ladder.build(layout)
    layout.write(str(path))
    return gdstk.read_gds(str(path))


def test_every_port_is_labelled_on_its_metal(library):
    cell = library.top_level()[0]
    metal, pin = rules.LAYERS["met1"], rules.LAYERS["met1_pin"]
    labels = {label.text: label.origin for label in cell.get_labels(depth=0)
              if (label.layer, label.texttype) == pin}
    metal_shapes = [polygon for polygon in cell.get_polygons(depth=0)
                    if (polygon.layer, polygon.datatype) == metal]
    for port in r2r_ladder.PORTS:
        assert port in labels, f"{port} has no label on the met1 pin layer"
        assert any(polygon.contain(labels[port]) for polygon in metal_shapes), f"{port} label is off met1"
    print(f"ports labelled: {sorted(labels)}")


def groups():
    """Each resistor group and its units' slots in the row."""
    found = {}
    for slot, name in enumerate(r2r_ladder.ORDER):
        found.setdefault(re.match(r"leg\d|term|series\d", name)[0], []).append(slot)
    return found


def test_every_group_is_centred_on_the_row():
    centre = (len(r2r_ladder.ORDER) - 1) / 2
    for group, slots in groups().items():
        print(f"{group}: slots {slots}")
        assert sum(slots) / len(slots) == centre, group


def test_unit_count_is_thirty_eight():
    order = r2r_ladder.ORDER
    assert len(order) == 38 and len(set(order)) == 38
    sizes = {group: len(slots) for group, slots in groups().items()}
    assert sizes == {**{f"leg{bit}": 4 for bit in range(6)}, "term": 4,
                     **{f"series{bit}": 2 for bit in range(1, 6)}}


def test_each_unit_has_a_net_on_each_side():
    nets = r2r_ladder.connections()
    assert set(nets) == set(r2r_ladder.ORDER)
    for name, sides in nets.items():
        assert set(sides) == {"top", "bottom"}, name
        assert sides["top"] != sides["bottom"], name


def test_middle_routes_are_equal():
    drawing = r2r_ladder.draw(geometry.new_layout())
    units = drawing.row.units
    spans = set()
    for group in [f"leg{bit}" for bit in range(6)] + ["term"]:
        for copy in (1, 2):
            spans.add(round(abs(units[f"{group}a_{copy}"].x - units[f"{group}b_{copy}"].x), 6))
    print(f"middle route spans: {sorted(spans)} um")
    assert len(spans) == 1


def test_signal_pins_sit_at_the_row_centre():
    drawing = r2r_ladder.draw(geometry.new_layout())
    centre = (drawing.row.left + drawing.row.right) / 2
    for side, route in drawing.routes.items():
        for port, box in route.pins.items():
            if port != "VSS":
                offset = (box[0] + box[2]) / 2 - centre
                print(f"{port} on the {side}: {offset:+.3f} um from the centre")
                assert abs(offset) <= 2.5 * drawing.row.pitch


# The plan's first estimate of the ladder is 70 x 60 um.
def test_cell_size_against_the_plan(library):
    cell = library.top_level()[0]
    (left, bottom), (right, top) = cell.bounding_box()
    width, height = right - left, top - bottom
    print(f"r2r_ladder: {width:.2f} x {height:.2f} um = {width * height:.1f} um2, plan 70 x 60 um = 4200 um2")
    assert width * height <= 70 * 60
