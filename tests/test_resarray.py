# Resistor row generator

import math
import re

import klayout.db as kdb
import numpy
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


def refusal(words, unit_value=20e3, count=2, order=("a", "b"), **options):
    layout = geometry.new_layout()
    canvas = geometry.Canvas(layout, "row")
    with pytest.raises(ValueError, match=re.escape(words)) as error:
        resarray.draw(canvas, unit_value, count, order, **options)
    print(f"{words}: {error.value}")


@pytest.mark.parametrize("value, words", [
    (math.inf, "unit value must be a finite number of ohm, got inf"),
    (-math.inf, "unit value must be a finite number of ohm, got -inf"),
    (math.nan, "unit value must be a finite number of ohm, got nan"),
    (None, "unit value must be a number of ohm, got None"),
    ("20k", "unit value must be a number of ohm, got '20k'"),
    (True, "unit value must be a number of ohm, got True"),
    (761, "unit value 761 ohm is below the shortest unit"),
    (47698.04, "unit value 47698 ohm needs a unit 100.005 um long, past the longest (100 um, 47696 ohm)"),
    (1e9, "unit value 1e+09 ohm needs a unit 2.12e+06 um long"),
])
def test_unit_value_past_a_bound_is_refused(value, words):
    refusal(words, unit_value=value)


def test_longest_unit_is_drawn():
    layout = geometry.new_layout()
    canvas = geometry.Canvas(layout, "row")
    row = resarray.draw(canvas, 47695.69, 1, ["a"])
    print(f"47695.69 ohm: units {row.length} um long, row from {row.bottom} to {row.top} um")
    assert row.length == pytest.approx(100.0)


@pytest.mark.parametrize("spacing, words", [
    (0.563, "unit spacing 0.563 um is off the 0.005 um grid"),
    (0.5649, "unit spacing 0.5649 um is off the 0.005 um grid"),
    (math.inf, "unit spacing must be a finite number of um, got inf"),
    (math.nan, "unit spacing must be a finite number of um, got nan"),
    (None, "unit spacing must be a number of um, got None"),
    ("0.56", "unit spacing must be a number of um, got '0.56'"),
])
def test_bad_spacing_is_refused_by_name(spacing, words):
    refusal(words, spacing=spacing)


@pytest.mark.parametrize("spacing, pitch", [(0.565, 1.255), (numpy.float32(0.56), 1.25)])
def test_spacing_on_the_grid_sets_the_pitch(spacing, pitch):
    _, _, row = draw(count=4, spacing=spacing)
    xs = [unit.x for unit in row.units.values()]
    print(f"spacing {spacing}: pitch {row.pitch} um, units at {xs}")
    assert row.pitch == pytest.approx(pitch, abs=1e-12)
    assert [b - a for a, b in zip(xs, xs[1:])] == pytest.approx([pitch] * 3)


@pytest.mark.parametrize("origin, words", [
    ({"x": 0.0013}, "row x 0.0013 um is off the 0.005 um grid"),
    ({"x": 0.0049}, "row x 0.0049 um is off the 0.005 um grid"),
    ({"y": -0.0051}, "row y -0.0051 um is off the 0.005 um grid"),
    ({"x": math.inf}, "row x must be a finite number of um, got inf"),
    ({"y": math.nan}, "row y must be a finite number of um, got nan"),
    ({"x": None}, "row x must be a number of um, got None"),
    ({"y": "0"}, "row y must be a number of um, got '0'"),
])
def test_bad_origin_is_refused_by_name(origin, words):
    refusal(words, **origin)


def test_origin_on_the_grid_moves_the_row():
    _, _, row = draw(count=2, x=0.005, y=-0.005)
    _, _, home = draw(count=2)
    print(f"row at (0.005, -0.005): first unit at x = {row.units['r0'].x}, bottom {row.bottom}")
    assert row.units["r0"].x == pytest.approx(home.units["r0"].x + 0.005)
    assert row.bottom == pytest.approx(home.bottom - 0.005)


@pytest.mark.parametrize("count", [None, "2", 2.0])
def test_unit_count_that_is_not_whole_is_refused(count):
    refusal("unit count must be a whole number of at least 1", count=count)


def test_numpy_unit_count_is_accepted():
    layout = geometry.new_layout()
    canvas = geometry.Canvas(layout, "row")
    row = resarray.draw(canvas, numpy.float64(20e3), numpy.int64(2), ["a", "b"])
    print(f"numpy count: units {list(row.units)}")
    assert list(row.units) == ["a", "b"]


@pytest.mark.parametrize("order", [None, 3, "ab"])
def test_order_that_is_not_a_list_is_refused(order):
    refusal(f"order must be a list of unit names, got {order!r}", order=order)
