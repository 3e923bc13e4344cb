# Unit resistor sizing

import pytest

from luflad.layout import resistor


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
