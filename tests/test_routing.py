# Track routing and drawing helpers

import pytest

from luflad.layout import geometry, routing, rules


def canvas():
    return geometry.Canvas(geometry.new_layout(), "routed")


def pad(x):
    return (x - 0.16, 0.0, x + 0.16, 1.0)


def shapes(item, name):
    layer = item.layout.layer(*rules.LAYERS[name])
    return [shape.box for shape in item.cell.shapes(layer).each()]


def test_two_pads_share_one_track_and_a_pin_reaches_the_edge():
    item = canvas()
    terminals = [routing.Terminal("A", 0.0, pad(0.0)), routing.Terminal("A", 2.0, pad(2.0)),
                 routing.Terminal("B", 1.0, pad(1.0))]
    route = routing.route_side(item, "top", terminals, 1.0, pins=["B"])
    print(f"edge at {route.edge} um, pins {route.pins}")
    assert len(shapes(item, "met2")) == 1
    assert len(shapes(item, "via1")) == 2
    assert route.edge == pytest.approx(1.0 + routing.TRACK_GAP + 0.6 + routing.PIN_LENGTH)
    assert route.pins["B"][3] == pytest.approx(route.edge)


def test_bottom_side_runs_downwards():
    item = canvas()
    terminals = [routing.Terminal("A", 0.0, pad(0.0)), routing.Terminal("A", 2.0, pad(2.0))]
    route = routing.route_side(item, "bottom", terminals, 0.0)
    assert route.edge < 0


def test_outermost_net_takes_the_last_track():
    item = canvas()
    terminals = [routing.Terminal(net, x, pad(x)) for net, x in
                 (("VSS", 0.0), ("VSS", 3.0), ("A", 1.0), ("A", 2.0))]
    routing.route_side(item, "top", terminals, 1.0, outermost=["VSS"])
    tracks = sorted(shapes(item, "met2"), key=lambda box: box.bottom)
    assert tracks[-1].left == geometry.to_dbu(-0.16)


def test_pin_column_leaves_its_track_between_the_pads():
    item = canvas()
    terminals = [routing.Terminal("A", 0.0, pad(0.0)), routing.Terminal("A", 2.5, pad(2.5))]
    route = routing.route_side(item, "top", terminals, 1.0, pins=["A"], pin_columns={"A": 1.25})
    print(f"pin box {route.pins['A']}, track at {route.tracks['A']} um")
    assert len(shapes(item, "via1")) == 3
    assert (route.pins["A"][0] + route.pins["A"][2]) / 2 == pytest.approx(1.25)
    assert route.pins["A"][3] == pytest.approx(route.edge)
    assert route.tracks["A"] == pytest.approx(1.0 + routing.TRACK_GAP + 0.16)


def test_wide_track_keeps_the_spacing():
    item = canvas()
    terminals = [routing.Terminal(net, x, pad(x)) for net, x in
                 (("A", 0.0), ("A", 3.0), ("B", 1.0), ("B", 2.0))]
    route = routing.route_side(item, "top", terminals, 1.0, track_width=0.6)
    gap = abs(route.tracks["B"] - route.tracks["A"]) - 0.6
    print(f"track gap {gap:.3f} um")
    assert gap == pytest.approx(rules.MET_SPACING)


def test_narrow_track_is_refused():
    with pytest.raises(ValueError, match="track width"):
        routing.route_side(canvas(), "top", [], 1.0, track_width=0.3)


def test_pin_column_of_a_net_that_is_no_pin_is_refused():
    terminals = [routing.Terminal("A", 0.0, pad(0.0)), routing.Terminal("A", 2.5, pad(2.5))]
    with pytest.raises(ValueError, match="not pins"):
        routing.route_side(canvas(), "top", terminals, 1.0, pin_columns={"A": 1.25})


def test_lone_pad_without_a_pin_is_refused():
    with pytest.raises(ValueError, match="one pad"):
        routing.route_side(canvas(), "top", [routing.Terminal("A", 0.0, pad(0.0))], 1.0)


def test_pin_without_a_pad_is_refused():
    with pytest.raises(ValueError, match="no pad"):
        routing.route_side(canvas(), "top", [], 1.0, pins=["A"])


def test_unknown_side_is_refused():
    with pytest.raises(ValueError, match="side"):
        routing.route_side(canvas(), "left", [], 1.0)


def test_off_grid_point_is_refused():
    geometry.to_dbu(0.005)
    with pytest.raises(ValueError, match="off the"):
        geometry.to_dbu(0.0025)


def test_empty_box_is_refused():
    with pytest.raises(ValueError, match="empty"):
        canvas().box("met1", 1.0, 0.0, 1.0, 1.0)


def test_snap_up_rounds_to_the_next_grid_point():
    assert geometry.snap_up(1.081) == pytest.approx(1.085)
    assert geometry.snap_up(1.08) == pytest.approx(1.08)
