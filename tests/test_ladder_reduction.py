# Ladder current reduction

from pathlib import Path

import pytest

from luflad import extraction, ladder, linearity

CASE = Path(__file__).parent / "cases" / "leg_extracted.spice"

BINARY = [2.0 ** bit for bit in range(6)]


def with_msb_error(error):
    """Binary legs with the MSB leg (1 + error) times its ideal current."""
    return BINARY[:5] + [32 * (1 + error)]


def test_binary_ladder_has_no_step_error():
    assert ladder.step_error_lsb(BINARY) == pytest.approx(0, abs=1e-12)
    assert ladder.halving_ratios(BINARY) == pytest.approx([0.5] * 5)


# Hand calculation: with legs 1, 2, 4, 8, 16 and 32(1 + e), the step from
# code 31 to 32 is 1 + 32e and the end-point LSB is (63 + 32e) / 63, so the
# error is 63(1 + 32e) / (63 + 32e) - 1.
@pytest.mark.parametrize("error, expected", [
    (0.001, 0.031476),
    (0.0016, 0.050346),     # just past +0.05 LSB
    (0.00158, 0.049718),    # just inside +0.05 LSB
    (-0.0016, -0.050428),   # just past -0.05 LSB
    (-0.00158, -0.049797),  # just inside -0.05 LSB
])
def test_step_error_matches_hand_calculation(error, expected):
    assert ladder.step_error_lsb(with_msb_error(error)) == pytest.approx(expected, abs=2e-6)


def test_step_error_sign_follows_msb():
    assert ladder.step_error_lsb(with_msb_error(0.01)) > 0
    assert ladder.step_error_lsb(with_msb_error(-0.01)) < 0


def test_levels_sum_the_set_bits():
    level = ladder.levels(BINARY)
    assert level[0] == 0 and level[31] == 31 and level[32] == 32 and level[63] == 63


@pytest.mark.parametrize("currents, message", [
    ([1, 2, 4, 8, 16], "need 6 leg currents"),
    ([], "leg currents are empty"),
    ([1, 2, 4, 8, 16, float("nan")], "not a finite number"),
    ([1, 2, 4, 8, 16, "32"], "not a finite number"),
    ([1, 2, 4, 8, 0, 32], "must be positive"),
    ([1, 2, -4, 8, 16, 32], "must be positive"),
])
def test_bad_currents_are_refused(currents, message):
    with pytest.raises(ValueError, match=message):
        ladder.step_error_lsb(currents)


OUTPUT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ileg0 = 3.1297E-07
ileg1 = 6.25941E-07
"""


def test_read_figures_takes_named_values():
    figures = ladder.read_figures(OUTPUT, ["ileg0", "ileg1"])
    assert figures == {"ileg0": 3.1297e-07, "ileg1": 6.25941e-07}


def test_read_figures_refuses_a_missing_name():
    with pytest.raises(ValueError, match="no ileg2"):
        ladder.read_figures(OUTPUT, ["ileg0", "ileg2"])


@pytest.mark.parametrize("text, message", [
    ("ileg0 = 3.1e-7x\n", "not a number"),
    ("ileg0 = nan\n", "not finite"),
    ("ileg0 = 1\nileg0 = 2\n", "printed twice"),
    ("", "no ileg0"),
])
def test_read_figures_refuses_garbled_output(text, message):
    with pytest.raises(ValueError, match=message):
        ladder.read_figures(text, ["ileg0"])


def test_binary_ladder_is_linear():
    dnl, inl = ladder.linearity(BINARY)
    assert len(dnl) == len(inl) == 64
    assert max(map(abs, dnl)) == pytest.approx(0, abs=1e-12)
    assert max(map(abs, inl)) == pytest.approx(0, abs=1e-12)


# Hand calculation: with the MSB leg 32(1 + e) the end-point LSB is
# (63 + 32e) / 63, so INL[31] = 31 x 63 / (63 + 32e) - 31, and DNL[32] is the
# step error above. At e = 0.0032 INL[31] is -0.050306, just past -0.05 LSB.
# INL[32] = 32 x 31e / (63 + 32e) is the same size with the other sign.
@pytest.mark.parametrize("error, dnl_32, inl_31", [
    (0.0016, 0.050346, -0.025173),
    (0.0032, 0.100611, -0.050306),
    (0.00317, 0.099669, -0.049835),
])
def test_linearity_matches_hand_calculation(error, dnl_32, inl_31):
    dnl, inl = ladder.linearity(with_msb_error(error))
    print(f"e = {error}: DNL[32] = {dnl[32]:+.6f} LSB, INL[31] = {inl[31]:+.6f} LSB")
    assert dnl[32] == pytest.approx(dnl_32, abs=2e-6)
    assert inl[31] == pytest.approx(inl_31, abs=2e-6)
    assert linearity.worst(dnl) == pytest.approx(dnl_32, abs=2e-6)
    # Accept either sign, because INL[32] is exactly -INL[31] and rounding picks one
    assert linearity.worst(inl) in (inl[31], inl[32])
    assert abs(linearity.worst(inl)) == pytest.approx(-inl_31, abs=2e-6)
    assert inl[0] == 0 and inl[63] == pytest.approx(0, abs=1e-12)


def test_linearity_refuses_bad_currents():
    with pytest.raises(ValueError, match="need 6 leg currents"):
        ladder.linearity(BINARY[:5])
    with pytest.raises(ValueError, match="must be positive"):
        ladder.linearity(BINARY[:5] + [-32.0])


# Hand values of tests/cases/leg_extracted.spice with units u: outer pair
# (u + 6) || (u + 8) with heads, (u + 4) || (u + 6) without; inner pair
# (u + 4) / 2 with heads, (u + 3) / 2 without; 2 ohm at the port.
@pytest.mark.parametrize("unit", [1.0, 20e3])
def test_leg_wiring_matches_hand_values(unit):
    netlist = extraction.read_netlist(CASE.read_text())
    route, heads = ladder.leg_wiring(netlist, "LEG", unit)
    total = 2 + (unit + 6) * (unit + 8) / (2 * unit + 14) + (unit + 4) / 2 - unit
    hand_route = 2 + (unit + 4) * (unit + 6) / (2 * unit + 10) + (unit + 3) / 2 - unit
    print(f"unit {unit:g} ohm: route {route:.6f} ohm (hand {hand_route:.6f}), heads {heads:.6f} ohm")
    assert route == pytest.approx(hand_route, abs=1e-6)
    assert route + heads == pytest.approx(total, abs=1e-6)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("X3 MID__t3 LEG__t1", "X3 MID__t3 OTHER"), "reaches 1 units"),
    (lambda text: text.replace("R6 MID__t3 MID 1.0", "R6 MID__t3 SPLIT 1.0"), "do not share a middle net"),
    (lambda text: text.replace("X1 IN__t1 MID__t1", "X1 IN__t1 ELSEWHERE"), "reaches 1 more units"),
    (lambda text: text.replace("X3 MID__t3 LEG__t1", "X3 LEG__n3 LEG__t1"), "do not share a middle net"),
])
def test_leg_wiring_refuses_a_broken_leg(edit, message):
    netlist = extraction.read_netlist(edit(CASE.read_text()))
    with pytest.raises(ValueError, match=message):
        ladder.leg_wiring(netlist, "LEG", 20e3)


def test_leg_wiring_refuses_an_unknown_port():
    netlist = extraction.read_netlist(CASE.read_text())
    with pytest.raises(ValueError, match="reaches 0 units"):
        ladder.leg_wiring(netlist, "LEG9", 20e3)
