# Resistor row generator

import klayout.db as kdb
import pytest

from luflad.layout import geometry, resarray, rules


def polygons(layout, cell, name):
    region = kdb.Region(cell.begin_shapes_rec(layout.layer(*rules.LAYERS[name])))
    return sorted((box.left * rules.DBU, box.right * rules.DBU) for box in (p.bbox() for p in region.merged().each()))


def draw(count=4, **options):
    layout = geometry.new_layout()
    canvas = geometry.Canvas(layout, "row")
    order = [f"r{index}" for index in range(count)]
    row = resarray.draw(canvas, 20e3, count, order, **options)
    return layout, canvas.cell, row


def test_row_has_units_and_a_dummy_at_each_end():
    layout, cell, row = draw(count=4)
    poly = polygons(layout, cell, "poly")
    print(f"poly stripes at {poly}")
    assert len(poly) == 6
    assert list(row.units) == ["r0", "r1", "r2", "r3"]
    assert len(row.dummies) == 2
    assert row.dummies[0].x < row.units["r0"].x and row.dummies[1].x > row.units["r3"].x


def test_row_without_dummies():
    layout, cell, row = draw(count=3, dummies=False)
    assert len(polygons(layout, cell, "poly")) == 3
    assert row.dummies == []


def test_units_sit_at_the_pitch_in_order():
    _, _, row = draw(count=4, spacing=0.56)
    xs = [unit.x for unit in row.units.values()]
    assert [b - a for a, b in zip(xs, xs[1:])] == pytest.approx([1.25] * 3)


def test_one_implant_shape_covers_the_row():
    layout, cell, row = draw(count=4)
    for name in ("rpm", "npc", "psdm"):
        assert len(polygons(layout, cell, name)) == 1, name


def test_spacing_just_under_poly_rule_is_refused():
    draw(count=2, spacing=0.21)
    with pytest.raises(ValueError, match="poly.2"):
        draw(count=2, spacing=0.205)


@pytest.mark.parametrize("count", [0, -1, 1.5, True])
def test_bad_unit_count_is_refused(count):
    layout = geometry.new_layout()
    canvas = geometry.Canvas(layout, "row")
    with pytest.raises(ValueError, match="unit count"):
        resarray.draw(canvas, 20e3, count, [])


def test_order_must_match_the_count():
    layout = geometry.new_layout()
    canvas = geometry.Canvas(layout, "row")
    with pytest.raises(ValueError, match="order names 2 units"):
        resarray.draw(canvas, 20e3, 3, ["a", "b"])


def test_order_must_not_repeat_a_name():
    layout = geometry.new_layout()
    canvas = geometry.Canvas(layout, "row")
    with pytest.raises(ValueError, match="each unit once"):
        resarray.draw(canvas, 20e3, 2, ["a", "a"])


def test_bad_unit_value_is_refused():
    layout = geometry.new_layout()
    canvas = geometry.Canvas(layout, "row")
    with pytest.raises(ValueError, match="must be positive"):
        resarray.draw(canvas, 0, 1, ["a"])
