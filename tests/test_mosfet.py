# MOSFET generator

import math
import re
from collections import defaultdict

import klayout.db as kdb
import pytest

from luflad import extraction
from luflad.layout import geometry, mosfet, mosfet_examples, rules

RUN_LIMIT = 600


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*rules.LAYERS[name])))


def gates(size):
    """Draw a device alone and return its channel boxes in um, left to right."""
    layout = geometry.new_layout()
    device = mosfet.draw(layout, size)
    channel = region(layout, device.cell, "poly") & region(layout, device.cell, "diff")
    boxes = sorted((box.left * rules.DBU, box.bottom * rules.DBU, box.right * rules.DBU, box.top * rules.DBU)
                   for box in (polygon.bbox() for polygon in channel.each()))
    return layout, device, boxes


@pytest.mark.parametrize("kind", sorted(mosfet.KINDS))
def test_smallest_device_of_each_kind(kind):
    size = mosfet.Size(kind, rules.TRANSISTOR_MIN_WIDTH, rules.MIN_LENGTH[kind], 1)
    layout, device, boxes = gates(size)
    print(f"{kind}: channels {boxes}")
    assert len(boxes) == 1
    x1, y1, x2, y2 = boxes[0]
    assert x2 - x1 == pytest.approx(size.length)
    assert y2 - y1 == pytest.approx(size.width)

    # Check the wells and implants that make the kind
    channel = "n" if kind.startswith("n") else "p"
    assert not region(layout, device.cell, "nsdm" if channel == "n" else "psdm").is_empty()
    assert region(layout, device.cell, "nwell").is_empty() == (channel == "n")
    assert region(layout, device.cell, "lvtn").is_empty() == (not kind.endswith("lvt"))


def test_multi_finger_device():
    size = mosfet.Size("nfet_01v8", 8.0, 0.15, 20)
    layout, device, boxes = gates(size)
    pitch = mosfet.column_pitch(size)
    print(f"20 fingers at a {pitch} um pitch, total width {size.total_width} um")
    assert len(boxes) == 20
    assert all(box[2] - box[0] == pytest.approx(0.15) and box[3] - box[1] == pytest.approx(8.0) for box in boxes)
    assert [box[0] for box in boxes] == pytest.approx([boxes[0][0] + index * pitch for index in range(20)])

    # Sources outside, drains between the fingers
    assert len(device.source_columns) == 11 and len(device.drain_columns) == 10
    assert device.drain[0] < device.drain_columns[0] and device.drain[2] > device.drain_columns[-1]
    assert device.source[0] < device.source_columns[0] and device.source[2] > device.source_columns[-1]


def test_odd_finger_count_ends_on_a_drain():
    size = mosfet.Size("pfet_01v8_lvt", 2.0, 0.5, 3)
    _, device, boxes = gates(size)
    print(f"3 fingers: sources at {device.source_columns}, drains at {device.drain_columns}")
    assert len(boxes) == 3
    assert len(device.source_columns) == 2 and len(device.drain_columns) == 2


def test_device_cell_is_drawn_once():
    layout = geometry.new_layout()
    size = mosfet.Size("nfet_01v8", 1.0, 0.15, 2)
    first = mosfet.draw(layout, size)
    second = mosfet.draw(layout, size)
    assert first.cell.cell_index() == second.cell.cell_index()
    assert first.source == second.source and first.drain == second.drain


@pytest.mark.parametrize("size, words", [
    (mosfet.Size("nfet_01v8", 0.415, 0.15, 1), "difftap.2"),
    (mosfet.Size("pfet_01v8", 0.415, 0.15, 1), "difftap.2"),
    (mosfet.Size("nfet_01v8", 0.42, 0.145, 1), "least the kit models"),
    (mosfet.Size("nfet_01v8_lvt", 0.42, 0.145, 1), "least the kit models"),
    (mosfet.Size("pfet_01v8_lvt", 0.42, 0.345, 1), "least the kit models"),
    (mosfet.Size("nfet_01v8", 100.005, 0.15, 1), "model bins"),
    (mosfet.Size("nfet_01v8", 1.0, 100.005, 1), "model bins"),
    (mosfet.Size("nfet_01v8", 0.4225, 0.15, 1), "grid"),
    (mosfet.Size("nfet_01v8", 1.0, 0.152, 1), "grid"),
    (mosfet.Size("nfet_01v8", 1.0, 0.15, 0), "fingers"),
    (mosfet.Size("nfet_01v8", 1.0, 0.15, 201), "fingers"),
    (mosfet.Size("nfet_01v8", 1.0, 0.15, 2.0), "fingers"),
    (mosfet.Size("nfet_01v8", 1.0, 0.15, True), "fingers"),
    (mosfet.Size("nfet_01v8", math.nan, 0.15, 1), "number"),
    (mosfet.Size("nfet_01v8", "1", 0.15, 1), "number"),
    (mosfet.Size("nfet_01v8", True, 0.15, 1), "number"),
    (mosfet.Size("nokit", 1.0, 0.15, 1), "unknown device"),
])
def test_size_past_a_rule_is_refused(size, words):
    with pytest.raises(ValueError, match=re.escape(words)) as error:
        mosfet.draw(geometry.new_layout(), size)
    print(f"{size}: {error.value}")


def test_largest_size_is_drawn():
    size = mosfet.Size("nfet_01v8", 100.0, 0.15, 1)
    _, _, boxes = gates(size)
    assert boxes[0][3] - boxes[0][1] == pytest.approx(100.0)


@pytest.fixture(scope="module")
def extracted_examples(signoff_extract):
    return extraction.read_netlist(signoff_extract("mosfet_examples", RUN_LIMIT).read_text())


def test_extracted_examples_match_the_table(extracted_examples):
    # Sum the extracted fingers by device and gate net
    found = defaultdict(lambda: [0, 0.0, set()])
    for device in extracted_examples.devices:
        gate = device.nodes[1].split("__")[0]
        entry = found[(device.model, gate)]
        entry[0] += 1
        entry[1] += float(device.parameters["w"])
        entry[2].add(float(device.parameters["l"]))

    # Compare each example with what was asked
    for name, size in mosfet_examples.EXAMPLES:
        count, width, lengths = found.pop((size.model, f"G_{name}"))
        print(f"{name}: {count} x {size.model}, W = {width:g} um, L = {sorted(lengths)} um")
        assert count == size.fingers
        assert width == pytest.approx(size.total_width)
        assert len(lengths) == 1 and lengths.pop() == pytest.approx(size.length)
    assert not found, f"devices not in the table: {dict(found)}"


def test_extracted_diffusion_matches_the_shares(extracted_examples):
    # Sum the extracted drain and source areas of each example
    found = defaultdict(float)
    for device in extracted_examples.devices:
        found[device.nodes[1].split("__")[0]] += float(device.parameters["ad"]) + float(device.parameters["as"])

    # Compare with the generator's shares, times the fingers
    for name, size in mosfet_examples.EXAMPLES:
        shares = mosfet.diffusion_shares(size)
        drawn = size.fingers * (shares["ad"] + shares["as"])
        print(f"{name}: extracted {found[f'G_{name}']:.4f} um2 of drain and source, shares give {drawn:.4f} um2")
        assert found[f"G_{name}"] == pytest.approx(drawn, rel=0.01)
