# Switch bank layout

import dataclasses

import klayout.db as kdb
import pytest

from luflad.layout import geometry, rules, switch_bank
from luflad.switch_sizes import BITS, PORTS, SIZES

PLAN_SIZE = (60.0, 25.0)
PIN_METAL = {"S": "met5", "G": "met5", "VDD": "met1", "VSS": "met1", "TERM": "met4", "PD": "met3",
             **{f"LEG{bit}": "met4" for bit in range(BITS)}, **{f"CODE{bit}": "met3" for bit in range(BITS)}}
EDGE = {"bottom": ["TERM"] + [f"LEG{bit}" for bit in range(BITS)],
        "top": ["PD"] + [f"CODE{bit}" for bit in range(BITS)]}


@pytest.fixture(scope="module")
def drawn():
    print("drawing switch_bank")
    layout = geometry.new_layout()
    cell = switch_bank.build(layout)
    return layout, cell


def test_every_port_is_labelled_on_its_metal(drawn):
    layout, cell = drawn
    for port in PORTS:
        metal = PIN_METAL[port]
        labels = [shape.text for shape in cell.shapes(layout.layer(*rules.LAYERS[f"{metal}_pin"])).each()
                  if shape.is_text() and shape.text.string == port]
        assert len(labels) == 1, f"{port} has {len(labels)} labels on {metal}"
        point = labels[0].trans.disp
        shapes = kdb.Region(cell.shapes(layout.layer(*rules.LAYERS[metal])))
        assert shapes.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count() >= 1, \
            f"{port} label is off {metal}"
    print(f"ports labelled: {PORTS}")


def gate_instances(layout, cell):
    gate = layout.cell(switch_bank.GATE)
    return [instance for instance in cell.each_inst() if instance.cell_index == gate.cell_index()]


def test_thirteen_identical_gates(drawn):
    layout, cell = drawn
    instances = gate_instances(layout, cell)
    mirrored = [instance for instance in instances if instance.dcplx_trans.is_mirror()]
    print(f"{len(instances)} gates, {len(mirrored)} of them mirrored as S gates")
    assert len(instances) == 2 * BITS + 1
    assert len(mirrored) == BITS


def pin_x(layout, cell, port):
    for shape in cell.shapes(layout.layer(*rules.LAYERS[f"{PIN_METAL[port]}_pin"])).each():
        if shape.is_text() and shape.text.string == port:
            return shape.text.trans.disp.x * rules.DBU
    raise AssertionError(f"no {port} label")


@pytest.mark.parametrize("port, mirror", [("S", True), ("G", False)])
def test_gates_sit_symmetric_about_their_bus_pin(drawn, port, mirror):
    layout, cell = drawn
    centre = pin_x(layout, cell, port)
    middle = layout.cell(switch_bank.GATE).dbbox().center().x
    offsets = sorted(round(instance.dcplx_trans.disp.x + middle - centre, 3)
                     for instance in gate_instances(layout, cell) if instance.dcplx_trans.is_mirror() == mirror)
    print(f"{port} gates at {offsets} um from the {port} pin")
    assert offsets == pytest.approx(sorted(-offset for offset in offsets), abs=0.01)
    assert max(abs(offset) for offset in offsets) <= 3.5 * switch_bank.SLICE_PITCH


def test_cell_size_against_the_plan(drawn):
    _, cell = drawn
    box = cell.dbbox()
    area = box.width() * box.height()
    plan = PLAN_SIZE[0] * PLAN_SIZE[1]
    print(f"switch_bank {box.width():.2f} x {box.height():.2f} um = {area:.0f} um2, plan {plan:.0f} um2")
    assert area < 2 * plan


def pin_box(layout, cell, port):
    metal = PIN_METAL[port]
    for shape in cell.shapes(layout.layer(*rules.LAYERS[f"{metal}_pin"])).each():
        if not shape.is_text() and shape.dbox.contains(pin_point(layout, cell, port)):
            return shape.dbox
    raise AssertionError(f"no {port} pin shape")


def pin_point(layout, cell, port):
    for shape in cell.shapes(layout.layer(*rules.LAYERS[f"{PIN_METAL[port]}_pin"])).each():
        if shape.is_text() and shape.text.string == port:
            return kdb.DPoint(shape.text.trans.disp.x * rules.DBU, shape.text.trans.disp.y * rules.DBU)
    raise AssertionError(f"no {port} label")


@pytest.mark.parametrize("side", sorted(EDGE))
def test_leg_and_logic_pins_reach_their_edge(drawn, side):
    layout, cell = drawn
    box = cell.dbbox()
    for port in EDGE[side]:
        pin = pin_box(layout, cell, port)
        edge = box.bottom if side == "bottom" else box.top
        reach = pin.bottom if side == "bottom" else pin.top
        print(f"{port}: pin {pin} on {PIN_METAL[port]}, {side} edge at {edge:.3f} um")
        assert reach == pytest.approx(edge, abs=1e-3)


def test_cell_starts_at_the_origin(drawn):
    _, cell = drawn
    box = cell.dbbox()
    print(f"switch_bank box {box}")
    assert (box.left, box.bottom) == pytest.approx((0.0, 0.0))


@pytest.mark.parametrize("key, change", [("switch_n", {"width": 6.0}), ("inverter_n", {"fingers": 4}),
                                         ("switch_p", {"length": 0.18})])
def test_size_table_the_floorplan_does_not_fit_is_refused(key, change):
    sizes = dict(SIZES)
    sizes[key] = dataclasses.replace(SIZES[key], **change)
    with pytest.raises(ValueError, match=key) as error:
        switch_bank.build(geometry.new_layout(), sizes)
    print(f"{key} {change}: {str(error.value)[-60:]}")
