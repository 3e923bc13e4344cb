# Unit resistor sizing

import math
import re

import numpy
import pytest

from luflad.layout import geometry, resistor, rules


# Hand calculation from the kit's high_po model at 30 C, w = 0.69 um:
#   weff = 0.69 - 0.001 = 0.689 um
#   heads = 345.8312 / (0.689 + 0.1558) = 409.3646 ohm
#   l = (R - 409.3646) x 0.689 / 325 - 0.247
@pytest.mark.parametrize("value, length", [
    (20e3, 41.285),   # (20000 - 409.3646) x 0.689 / 325 - 0.247 = 41.2851
    (5e3, 9.485),     # (5000 - 409.3646) x 0.689 / 325 - 0.247 = 9.4851
    (1e3, 1.005),     # (1000 - 409.3646) x 0.689 / 325 - 0.247 = 1.0051
])
def test_unit_length_matches_hand_calculation(value, length):
    print(f"{value:.0f} ohm -> l = {resistor.unit_length(value)} um")
    assert resistor.unit_length(value) == pytest.approx(length, abs=1e-9)


def test_resistance_inverts_length():
    # 409.3646 + 325 x (41.285 + 0.247) / 0.689 = 19999.93 ohm
    assert resistor.resistance(41.285) == pytest.approx(19999.93, abs=0.01)


def test_shortest_unit_edge():
    # The 0.5 um shortest unit is 409.3646 + 325 x 0.747 / 0.689 = 761.72 ohm.
    assert resistor.unit_length(762) == pytest.approx(0.5)
    with pytest.raises(ValueError, match="below the shortest unit"):
        resistor.unit_length(761)


@pytest.mark.parametrize("value", [0, 0.0, -20e3, -1e-9])
def test_unit_length_refuses_zero_and_negative(value):
    with pytest.raises(ValueError, match="must be positive"):
        resistor.unit_length(value)


@pytest.mark.parametrize("value", [None, "20k", [20e3], True])
def test_unit_length_refuses_non_numbers(value):
    with pytest.raises(TypeError, match="must be a number"):
        resistor.unit_length(value)


def test_resistance_refuses_zero_length():
    with pytest.raises(ValueError, match="must be positive"):
        resistor.resistance(0)


@pytest.mark.parametrize("value", [math.inf, -math.inf, math.nan])
def test_unit_length_refuses_values_that_are_not_finite(value):
    with pytest.raises(ValueError, match=f"unit value must be a finite number of ohm, got {value}") as error:
        resistor.unit_length(value)
    print(f"{value}: {error.value}")


def test_longest_unit_edge():
    # 409.3646 + 325 x (100 + 0.247) / 0.689 = 47695.69 ohm, and 100.005 um is 47698.04 ohm
    longest = resistor.resistance(resistor.MAX_LENGTH)
    print(f"longest unit: {resistor.MAX_LENGTH} um, {longest:.2f} ohm")
    assert longest == pytest.approx(47695.69, abs=0.01)
    assert resistor.unit_length(longest) == pytest.approx(100.0)
    with pytest.raises(ValueError, match=re.escape("unit value 47698 ohm needs a unit 100.005 um long, past the "
                                                   "longest (100 um, 47696 ohm)")):
        resistor.unit_length(47698.04)


def test_huge_value_is_refused_with_its_length():
    with pytest.raises(ValueError, match=re.escape("unit value 1e+09 ohm needs a unit 2.12e+06 um long")) as error:
        resistor.unit_length(1e9)
    print(error.value)


@pytest.mark.parametrize("value", [numpy.float64(20e3), numpy.float32(20e3), numpy.int64(20000)])
def test_unit_length_takes_numpy_numbers(value):
    print(f"{value!r} -> l = {resistor.unit_length(value)} um")
    assert resistor.unit_length(value) == pytest.approx(41.285, abs=1e-9)


def draw_unit(length):
    layout = geometry.new_layout()
    canvas = geometry.Canvas(layout, "unit")
    return resistor.draw(canvas, 0.0, 0.0, length)


def test_unit_of_each_extreme_length_is_drawn():
    for length in (rules.RESISTOR_MIN_LENGTH, resistor.MAX_LENGTH):
        unit = draw_unit(length)
        print(f"{length} um unit: poly {unit.poly}")
        assert unit.poly[3] - unit.poly[1] == pytest.approx(length + 2 * rules.RESISTOR_TERMINAL)


@pytest.mark.parametrize("length, words", [
    (0.495, "unit length 0.495 um is below 0.5 um"),
    (100.005, "unit length 100.005 um is past the longest unit (100 um)"),
    (1.0004, "unit length 1.0004 um is off the 0.005 um grid"),
    (math.inf, "unit length must be a finite number of um, got inf"),
    (math.nan, "unit length must be a finite number of um, got nan"),
    (None, "unit length must be a number of um, got None"),
])
def test_unit_length_past_a_bound_is_not_drawn(length, words):
    with pytest.raises(ValueError, match=re.escape(words)) as error:
        draw_unit(length)
    print(f"{length}: {error.value}")
