# MOSFET generator

import math
import re
from collections import defaultdict

import klayout.db as kdb
import numpy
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


@pytest.mark.parametrize("width, length, words", [
    (1.0004, 0.15, "width 1.0004 um is off the 0.005 um grid"),
    (1.0049, 0.15, "width 1.0049 um is off the 0.005 um grid"),
    (1.0, 0.1504, "length 0.1504 um is off the 0.005 um grid"),
    (numpy.float32(1.0004), 0.15, "width 1.0004 um is off the 0.005 um grid"),
])
def test_size_just_off_the_grid_is_refused(width, length, words):
    size = mosfet.Size("nfet_01v8", width, length, 1)
    with pytest.raises(ValueError, match=re.escape(f"nfet_01v8 {words}")) as error:
        mosfet.draw(geometry.new_layout(), size)
    print(f"{width}/{length}: {error.value}")

    # Check the shares refuse it too
    with pytest.raises(ValueError, match="off the"):
        mosfet.diffusion_shares(size)


@pytest.mark.parametrize("width, length, name", [
    (1.005, 0.15, "nfet_01v8_w1p005_l0p15_f1"),
    (1.0, 0.155, "nfet_01v8_w1_l0p155_f1"),
])
def test_size_on_the_next_grid_point_is_drawn(width, length, name):
    size = mosfet.Size("nfet_01v8", width, length, 1)
    _, device, boxes = gates(size)
    print(f"{name}: channel {boxes[0]}, shares {mosfet.diffusion_shares(size)}")
    assert device.cell.name == name
    assert boxes[0][2] - boxes[0][0] == pytest.approx(length)
    assert boxes[0][3] - boxes[0][1] == pytest.approx(width)


def test_numpy_numbers_are_taken_as_python_ones():
    plain = mosfet.Size("nfet_01v8", 1.0, 0.15, 2)
    size = mosfet.Size("nfet_01v8", numpy.float32(1.0), numpy.float64(0.15), numpy.int64(2))
    print(f"{size} against {plain}")
    assert size == plain
    assert (type(size.width), type(size.length), type(size.fingers)) == (float, float, int)

    # Draw both into one layout and expect one cell
    layout = geometry.new_layout()
    assert mosfet.draw(layout, size).cell.cell_index() == mosfet.draw(layout, plain).cell.cell_index()
    assert mosfet.diffusion_shares(size) == mosfet.diffusion_shares(plain)


@pytest.mark.parametrize("kind, width, length", [
    ("nfet_01v8", 1.005, 0.15),
    ("nfet_01v8", 0.42, 0.15),
    ("nfet_01v8", 99.995, 0.15),
    ("pfet_01v8_lvt", 0.42, 0.35),
])
def test_float32_grid_value_is_its_grid_point(kind, width, length):
    # float32(0.42) is 0.4199999869, which must not fall under difftap.2
    size = mosfet.Size(kind, numpy.float32(width), numpy.float32(length), 1)
    print(f"float32 {width}/{length} -> {size.width!r}/{size.length!r}")
    assert size.width == width and size.length == length
    assert mosfet.draw(geometry.new_layout(), size).cell.name == mosfet.cell_name(mosfet.Size(kind, width, length))


@pytest.mark.parametrize("fingers", [numpy.float64(2.0), numpy.bool_(True), None, "2"])
def test_fingers_that_are_not_whole_numbers_are_refused(fingers):
    with pytest.raises(ValueError, match="fingers") as error:
        mosfet.draw(geometry.new_layout(), mosfet.Size("nfet_01v8", 1.0, 0.15, fingers))
    print(f"{fingers!r}: {error.value}")


def placed_alone(x=0.0, y=0.0, **options):
    layout = geometry.new_layout()
    canvas = geometry.Canvas(layout, "top")
    device = mosfet.draw(layout, mosfet.Size("nfet_01v8", 1.0, 0.15, 1))
    return device, mosfet.place(canvas, device, x, y, **options)


@pytest.mark.parametrize("rotation, diffusion", [
    (0, (0.005, -0.005, 0.725, 0.995)),
    (1, (-0.995, -0.005, 0.005, 0.715)),
    (2, (-0.715, -1.005, 0.005, -0.005)),
    (numpy.int64(3), (0.005, -0.725, 1.005, -0.005)),
])
def test_place_turns_by_quarter_turns(rotation, diffusion):
    _, placed = placed_alone(0.005, -0.005, rotation=rotation)
    print(f"rotation {rotation}: diffusion at {placed.diffusion}")
    assert placed.diffusion == pytest.approx(diffusion)


@pytest.mark.parametrize("x, y, words", [
    (0.0013, 0.0, "placement x 0.0013 um is off the 0.005 um grid"),
    (0.0049, 0.0, "placement x 0.0049 um is off the 0.005 um grid"),
    (0.0, 0.0051, "placement y 0.0051 um is off the 0.005 um grid"),
    (math.inf, 0.0, "placement x must be a finite number of um, got inf"),
    (0.0, math.nan, "placement y must be a finite number of um, got nan"),
    (0.0, -math.inf, "placement y must be a finite number of um, got -inf"),
    (None, 0.0, "placement x must be a number of um, got None"),
    ("0", 0.0, "placement x must be a number of um, got '0'"),
    (0.0, False, "placement y must be a number of um, got False"),
])
def test_place_refuses_an_origin_off_the_grid(x, y, words):
    with pytest.raises(ValueError, match=re.escape(words)) as error:
        placed_alone(x, y)
    print(f"({x}, {y}): {error.value}")


@pytest.mark.parametrize("rotation", [1.5, 1.0, 4, -1, math.inf, math.nan, True, None, "1", numpy.float64(1.0)])
def test_place_refuses_a_rotation_that_is_not_a_quarter_turn(rotation):
    with pytest.raises(ValueError, match=re.escape(f"rotation must be a whole number of quarter turns from 0 to 3, "
                                                   f"got {rotation!r}")) as error:
        placed_alone(rotation=rotation)
    print(f"rotation {rotation!r}: {error.value}")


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
