# R-2R ladder layout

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


def test_two_resistor_legs_share_the_row_centre():
    order = r2r_ladder.ORDER
    centre = (len(order) - 1) / 2
    pairs = [f"leg{bit}" for bit in range(r2r_ladder.BITS)] + ["term"]
    for pair in pairs:
        positions = [order.index(pair + "a"), order.index(pair + "b")]
        print(f"{pair}: slots {positions}")
        assert sum(positions) / 2 == centre


def test_unit_count_is_nineteen():
    order = r2r_ladder.ORDER
    assert len(order) == 19 and len(set(order)) == 19
    assert sum(name.startswith("series") for name in order) == 5


def test_each_unit_has_a_net_on_each_side():
    nets = r2r_ladder.connections()
    assert set(nets) == set(r2r_ladder.ORDER)
    for name, sides in nets.items():
        assert set(sides) == {"top", "bottom"}, name
        assert sides["top"] != sides["bottom"], name
