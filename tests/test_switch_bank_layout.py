# Switch bank layout

import klayout.db as kdb
import pytest

from luflad.layout import geometry, rules, switch_bank
from luflad.switch_sizes import BITS, PORTS

PLAN_SIZE = (60.0, 25.0)
PIN_METAL = {"S": "met5", "G": "met5", "TERM": "met3", **{f"LEG{bit}": "met3" for bit in range(BITS)}}


@pytest.fixture(scope="module")
def drawn():
    print("drawing switch_bank")
    layout = geometry.new_layout()
    cell = switch_bank.build(layout)
    return layout, cell


def test_every_port_is_labelled_on_its_metal(drawn):
    layout, cell = drawn
    for port in PORTS:
        metal = PIN_METAL.get(port, "met1")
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
