# Ladder current reduction

import pytest

from luflad import ladder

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
    ([], "need 6 leg currents"),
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
