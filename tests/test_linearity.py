# Linearity library on known data

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from luflad import ladder, linearity

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
EXAMPLE = CASES / "histogram_example.txt"
LEVELS = CASES / "levels_step_errors.txt"

# Tolerance of the synthetic cases
RECOVERY = 0.001


def example_counts():
    values, codes = linearity.read_columns(EXAMPLE.read_text(), "count")
    assert codes == [1, 2, 3, 4, 5, 6]
    return values


# Worked example
# Hand calculation: the hits 14, 18, 15, 17, 17, 15 sum to 96 over 8 - 2 = 6
# codes, so the ideal count is 16. DNL[i] = hits / 16 - 1 gives -2/16, +2/16,
# -1/16, +1/16, +1/16 and -1/16 LSB. The running sum gives INL[1] = -0.125,
# INL[2] = 0, INL[3] = -0.0625, INL[4] = 0, INL[5] = +0.0625 and INL[6] = 0.
def test_worked_example_ideal_count_and_dnl():
    result = linearity.from_histogram(example_counts(), 3)
    print(f"ideal count {result.lsb}, DNL {result.dnl}")
    assert result.bits == 3
    assert result.lsb == 16
    assert result.dnl[1] == -0.125
    assert result.dnl[1:7] == (-0.125, 0.125, -0.0625, 0.0625, 0.0625, -0.0625)
    assert result.dnl[0] == result.dnl[7] == 0


def test_worked_example_inl_by_running_sum():
    result = linearity.from_histogram(example_counts(), 3)
    print(f"INL {result.inl}")
    assert result.inl == (0.0, -0.125, 0.0, -0.0625, 0.0, 0.0625, 0.0, 0.0)
    assert result.inl[2] == 0


@pytest.mark.xfail(strict=True, reason="listed miss: the document prints INL[3] = 0.0625 LSB, "
                   "but its own running sum DNL[1] + DNL[2] + DNL[3] = -0.125 + 0.125 - 0.0625 "
                   "gives -0.0625 LSB (signoff/pending, luflad:linearity:histogram_example)")
def test_worked_example_inl_3_as_printed():
    result = linearity.from_histogram(example_counts(), 3)
    print(f"INL[3] = {result.inl[3]} LSB against the printed 0.0625 LSB")
    assert result.inl[3] == 0.0625


def test_worked_example_worst_figures():
    result = linearity.from_histogram(example_counts(), 3)
    assert result.worst_dnl == -0.125
    assert result.worst_inl == -0.125
    assert result.missing == ()


# Synthetic 6-bit transfer
# The step errors sum to zero, so LSB_avg is the drawn step and DNL[n] is the
# step error itself. INL is 0 below code 16, -0.1 from 16 to 31, +0.13 from 32
# to 47 and +0.03 from 48. The offset is 3 mV over 6.25 mV = 0.48 LSB, and a
# step 1% long makes the span 63 x 0.01 = 0.63 LSB long.
STEP_ERRORS = {16: -0.1, 32: 0.23, 48: -0.1, 50: -0.03}
IDEAL_STEP = 0.00625


def synthetic_levels(step=IDEAL_STEP * 1.01, start=0.003):
    levels = [start]
    for code in range(1, 64):
        levels.append(levels[-1] + step * (1 + STEP_ERRORS.get(code, 0.0)))
    return levels


def expected_inl(code):
    return sum(error for step, error in STEP_ERRORS.items() if step <= code)


def test_synthetic_transfer_recovers_step_errors():
    result = linearity.from_levels(synthetic_levels(), 6, ideal_zero=0.0, ideal_step=IDEAL_STEP)
    print(f"worst DNL {result.worst_dnl:+.6f}, worst INL {result.worst_inl:+.6f}, "
          f"offset {result.offset_lsb:+.6f}, gain error {result.gain_error_lsb:+.6f} LSB")
    assert result.bits == 6
    for code in range(1, 64):
        assert result.dnl[code] == pytest.approx(STEP_ERRORS.get(code, 0.0), abs=RECOVERY)
        assert result.inl[code] == pytest.approx(expected_inl(code), abs=RECOVERY)
    assert result.worst_dnl == pytest.approx(0.23, abs=RECOVERY)
    assert result.worst_inl == pytest.approx(0.13, abs=RECOVERY)
    assert result.offset_lsb == pytest.approx(0.48, abs=RECOVERY)
    assert result.gain_error_lsb == pytest.approx(0.63, abs=RECOVERY)
    assert result.non_monotonic == ()


def test_falling_transfer_has_the_same_dnl():
    rising = linearity.from_levels(synthetic_levels(), 6)
    falling = linearity.from_levels([-level for level in synthetic_levels()], 6)
    assert falling.lsb == pytest.approx(-rising.lsb)
    assert falling.dnl == pytest.approx(rising.dnl, abs=1e-12)
    assert falling.inl == pytest.approx(rising.inl, abs=1e-12)
    assert falling.non_monotonic == ()


def test_falling_transfer_names_a_rising_step():
    levels = [-float(code) for code in range(64)]
    levels[40:] = [level + 1.5 for level in levels[40:]]
    result = linearity.from_levels(levels, 6)
    print(f"falling transfer with a rising step into code 40: non-monotonic codes {result.non_monotonic}")
    assert result.non_monotonic == (40,)


def test_no_ideal_gives_no_offset_or_gain():
    result = linearity.from_levels(synthetic_levels(), 6)
    assert result.offset_lsb is None and result.gain_error_lsb is None


# Ramp through a quantizer with known transitions
def known_transitions(bits=6, seed=11):
    """Transitions T[1] to T[2^n - 1] in LSB, each moved by up to 0.2 LSB."""
    generator = numpy.random.default_rng(seed)
    ideal = numpy.arange(1, 2 ** bits, dtype=float)
    return ideal + generator.uniform(-0.2, 0.2, ideal.size)


def quantize(values, transitions):
    """Code of each value: the number of transitions at or below it."""
    return numpy.searchsorted(transitions, values, side="right")


def test_ramp_through_known_quantizer():
    transitions = known_transitions()
    ramp = numpy.arange(-1.0, 65.0, 1 / 20000)
    hits = numpy.bincount(quantize(ramp, transitions), minlength=64)
    result = linearity.from_histogram(hits[1:63], 6)

    # Expected from the transitions
    widths = numpy.diff(transitions)
    average = (transitions[-1] - transitions[0]) / 62
    expected_dnl = widths / average - 1
    expected_inl = (transitions[1:] - transitions[0]) / average - numpy.arange(1, 63)
    errors = [abs(result.dnl[code] - expected_dnl[code - 1]) for code in range(1, 63)]
    inl_errors = [abs(result.inl[code] - expected_inl[code - 1]) for code in range(1, 63)]
    print(f"{len(ramp)} ramp samples: largest DNL error {max(errors):.2e} LSB, "
          f"largest INL error {max(inl_errors):.2e} LSB, worst DNL {result.worst_dnl:+.4f} LSB")
    assert max(errors) <= RECOVERY
    assert max(inl_errors) <= RECOVERY


# Sine through a quantizer
SINE_PEAK = 33.0


def sine_hits(transitions, samples=2 ** 20, periods=4099):
    """Hits of each code for a coherent sine centred on the mid-scale transition."""
    phase = 2 * numpy.pi * periods * numpy.arange(samples) / samples + 0.1234
    values = 32 + SINE_PEAK * numpy.sin(phase)
    return numpy.bincount(quantize(values, transitions), minlength=64)


def test_sine_through_ideal_quantizer_reads_flat():
    hits = sine_hits(numpy.arange(1, 64, dtype=float))
    flat = linearity.from_histogram(hits[1:63], 6, sine_amplitude=SINE_PEAK)
    ramp = linearity.from_histogram(hits[1:63], 6)
    print(f"sine shape: worst DNL {flat.worst_dnl:+.2e} LSB; read as a ramp: {ramp.worst_dnl:+.3f} LSB")
    assert abs(flat.worst_dnl) <= RECOVERY
    assert abs(flat.worst_inl) <= RECOVERY
    assert abs(ramp.worst_dnl) > 1


def test_sine_recovers_widths_near_mid_scale():
    transitions = numpy.arange(1, 64, dtype=float)
    transitions[30] += 0.1
    transitions[33] -= 0.15
    result = linearity.from_histogram(sine_hits(transitions)[1:63], 6, sine_amplitude=SINE_PEAK)
    print(f"DNL[30] {result.dnl[30]:+.5f}, DNL[31] {result.dnl[31]:+.5f}, "
          f"DNL[33] {result.dnl[33]:+.5f}, DNL[34] {result.dnl[34]:+.5f} LSB")
    assert result.dnl[30] == pytest.approx(0.1, abs=RECOVERY)
    assert result.dnl[31] == pytest.approx(-0.1, abs=RECOVERY)
    assert result.dnl[33] == pytest.approx(-0.15, abs=RECOVERY)
    assert result.dnl[34] == pytest.approx(0.15, abs=RECOVERY)
    assert result.inl[62] == pytest.approx(0, abs=1e-12)


# The sine shape is first order: near the ends the density is steep, so a
# moved transition reads as the density's share over the moved code rather
# than as the width change alone.
def test_sine_reads_outer_widths_to_first_order():
    transitions = numpy.arange(1, 64, dtype=float)
    transitions[1] += 0.1
    result = linearity.from_histogram(sine_hits(transitions)[1:63], 6, sine_amplitude=SINE_PEAK)

    # Expected share ratios from the arcsine
    def share(low, high):
        return math.asin(high / SINE_PEAK) - math.asin(low / SINE_PEAK)
    wider = share(-31, -29.9) / share(-31, -30) - 1
    narrower = share(-29.9, -29) / share(-30, -29) - 1
    print(f"transition 2 moved by +0.1 LSB: DNL[1] {result.dnl[1]:+.4f}, DNL[2] {result.dnl[2]:+.4f} LSB, "
          f"arcsine shares {wider:+.4f}, {narrower:+.4f}")
    assert result.dnl[1] == pytest.approx(wider, abs=RECOVERY)
    assert result.dnl[2] == pytest.approx(narrower, abs=RECOVERY)
    assert abs(result.dnl[1] - 0.1) > 0.005
    assert sum(result.dnl) == pytest.approx(0, abs=1e-12)
    assert result.inl[62] == pytest.approx(0, abs=1e-12) and result.inl[63] == 0


# Hand calculation: a 2-bit sine of peak 1 LSB puts asin(0)/pi - asin(-1)/pi
# = 0.5 of its samples in code 1 and 0.5 in code 2.
def test_sine_probabilities_match_hand_calculation():
    assert linearity.sine_probabilities(2, 1.0) == pytest.approx([0.5, 0.5])
    half = math.asin(0.5) / math.pi
    assert linearity.sine_probabilities(2, 2.0) == pytest.approx([half, half])


@pytest.mark.parametrize("amplitude, accepted", [(31.0, True), (30.999, False)])
def test_sine_must_reach_the_outer_transitions(amplitude, accepted):
    if accepted:
        assert len(linearity.sine_probabilities(6, amplitude)) == 62
    else:
        with pytest.raises(ValueError, match="does not reach the outer transitions"):
            linearity.sine_probabilities(6, amplitude)


# Worst of unequal values in both orders
@pytest.mark.parametrize("first, second, expected", [
    (0.2, -0.3, -0.3),
    (-0.3, 0.2, -0.3),
    (-0.2, 0.3, 0.3),
    (0.3, -0.2, 0.3),
])
def test_worst_dnl_and_inl_in_both_orders(first, second, expected):
    errors = {10: first, 11: -first, 50: second, 51: -second}
    levels = [0.0]
    for code in range(1, 64):
        levels.append(levels[-1] + 1 + errors.get(code, 0.0))
    result = linearity.from_levels(levels, 6)
    print(f"errors {first:+}, {second:+}: worst DNL {result.worst_dnl:+.3f}, INL {result.worst_inl:+.3f}")
    assert result.worst_dnl == pytest.approx(expected)
    assert result.worst_inl == pytest.approx(expected)


# Steps of 1.3 at the end code and 0.9 at three others keep LSB_avg at 1, so
# DNL is +0.3 at the end code and -0.1 at the others.
@pytest.mark.parametrize("code", [1, 63])
def test_worst_dnl_at_an_end_step_of_levels(code):
    steps = [1.0] * 64
    steps[code] = 1.3
    for other in (20, 30, 40):
        steps[other] = 0.9
    levels = [sum(steps[1:level + 1]) for level in range(64)]
    result = linearity.from_levels(levels, 6)
    print(f"long step into code {code}: worst DNL {result.worst_dnl:+.4f} LSB")
    assert result.worst_dnl == pytest.approx(0.3)
    assert result.worst_dnl == result.dnl[code]


@pytest.mark.parametrize("code", [1, 62])
def test_worst_dnl_at_an_end_code_of_a_histogram(code):
    counts = [16] * 62
    counts[code - 1] = 10
    result = linearity.from_histogram(counts, 6)
    print(f"short code {code}: worst DNL {result.worst_dnl:+.4f} LSB")
    assert result.worst_dnl == result.dnl[code]
    assert result.worst_dnl < -0.3


# Hand calculation: every case sums to 96 hits, so the ideal count is 16.
# Hits 16, 10, 20, 18, 16, 16 give DNL 0, -0.375, +0.25, +0.125, 0, 0, and
# hits 20, 16, 4, 16, 24, 16 give INL +0.25, +0.25, -0.5, -0.5, 0, 0. The
# other cases swap the larger and smaller values or their signs.
@pytest.mark.parametrize("counts, figure, expected", [
    ([16, 10, 20, 18, 16, 16], "worst_dnl", -0.375),
    ([16, 20, 10, 18, 16, 16], "worst_dnl", -0.375),
    ([16, 22, 12, 14, 16, 16], "worst_dnl", 0.375),
    ([16, 12, 22, 14, 16, 16], "worst_dnl", 0.375),
    ([20, 16, 4, 16, 24, 16], "worst_inl", -0.5),
    ([8, 16, 28, 16, 12, 16], "worst_inl", -0.5),
    ([12, 16, 28, 16, 8, 16], "worst_inl", 0.5),
    ([24, 16, 4, 16, 20, 16], "worst_inl", 0.5),
])
def test_worst_of_a_histogram_in_both_orders(counts, figure, expected):
    result = linearity.from_histogram(counts, 3)
    print(f"hits {counts}: DNL {result.dnl[1:7]}, INL {result.inl[1:7]}")
    assert getattr(result, figure) == pytest.approx(expected)


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.2], -0.2),
    ([-0.2, 0.1], -0.2),
    ([0.3, -0.2], 0.3),
    ([-0.2, 0.3], 0.3),
    ([0.2, -0.2], 0.2),
    ([-0.2, 0.2], -0.2),
    ([0.0], 0.0),
])
def test_worst_keeps_the_sign_of_the_largest_magnitude(values, expected):
    assert linearity.worst(values) == expected


@pytest.mark.parametrize("values, message", [
    ([], "values are empty"),
    ([0.1, float("nan")], "not a finite number"),
    ([0.1, "0.2"], "not a finite number"),
    ([True], "not a finite number"),
])
def test_worst_refuses_bad_values(values, message):
    with pytest.raises(ValueError, match=message):
        linearity.worst(values)


# Reported limits
@pytest.mark.parametrize("step, reported", [(-0.001, True), (0.0, False), (0.001, False)])
def test_step_just_past_flat_is_reported_non_monotonic(step, reported):
    levels = [float(code) for code in range(64)]
    levels[33:] = [level - 1 + step for level in levels[33:]]
    result = linearity.from_levels(levels, 6)
    print(f"step into code 33 of {step:+} V: non-monotonic codes {result.non_monotonic}")
    assert result.non_monotonic == ((33,) if reported else ())


@pytest.mark.parametrize("count, missing", [(0, (3,)), (1, ())])
def test_empty_code_is_reported_missing(count, missing):
    counts = [16, 16, count, 16, 16, 16]
    result = linearity.from_histogram(counts, 3)
    assert result.missing == missing
    if missing:
        assert result.dnl[3] == -1


# Bad inputs
@pytest.mark.parametrize("levels, message", [
    (None, "no levels given"),
    ([], "levels are empty"),
    ("0123", "not text"),
    (5.0, "must be a sequence"),
    ([0.0, 1.0, "2", 3.0], "not a finite number"),
    ([0.0, 1.0, float("nan"), 3.0], "not a finite number"),
    ([0.0, 1.0, 2.0, float("inf")], "not a finite number"),
    ([0.0, True, 2.0, 3.0], "not a finite number"),
    ([0.0, 1.0], "2 bits need 4 levels, of codes 0 to 3, got 2"),
    (list(range(8)), "2 bits need 4 levels, of codes 0 to 3, got 8"),
    (list(range(3)), "2 bits need 4 levels, of codes 0 to 3, got 3"),
    ([1.0, 2.0, 0.0, 1.0], "end levels are equal"),
    ({0: 0.5, 1: 1.5, 2: 2.75, 3: 3.5}, "must be a sequence"),
    ({0.5, 1.5, 2.75, 3.5}, "must be a sequence"),
    (numpy.zeros((2, 2)), "one-dimensional"),
    ([0.0, 10 ** 400, 0.0, 1.0], "not a finite number"),
    ([-1.7e308, 0.0, 1e308, 1.7e308], "too large to reduce"),
])
def test_bad_levels_are_refused(levels, message):
    with pytest.raises(ValueError, match=message):
        linearity.from_levels(levels, 2)


# Stated resolution
@pytest.mark.parametrize("count, accepted", [(63, False), (64, True), (65, False)])
def test_levels_must_match_six_bits(count, accepted):
    levels = [float(code) for code in range(count)]
    if accepted:
        result = linearity.from_levels(levels, 6)
        print(f"{count} levels of 6 bits: lsb {result.lsb}")
        assert result.bits == 6 and len(result.dnl) == 64
    else:
        with pytest.raises(ValueError, match=f"6 bits need 64 levels, of codes 0 to 63, got {count}$"):
            linearity.from_levels(levels, 6)


@pytest.mark.parametrize("count, accepted", [(61, False), (62, True), (63, False)])
def test_counts_must_match_six_bits(count, accepted):
    if accepted:
        result = linearity.from_histogram([16] * count, 6)
        print(f"{count} counts of 6 bits: lsb {result.lsb}")
        assert result.bits == 6 and len(result.dnl) == 64
    else:
        with pytest.raises(ValueError, match=f"6 bits need 62 counts, of codes 1 to 62, got {count}$"):
            linearity.from_histogram([16] * count, 6)


def test_half_a_transfer_is_not_read_as_fewer_bits():
    print("32 levels and 30 counts, each stated as 6 bits")
    levels = synthetic_levels()[:32]
    with pytest.raises(ValueError, match="6 bits need 64 levels, of codes 0 to 63, got 32"):
        linearity.from_levels(levels, 6)
    with pytest.raises(ValueError, match="6 bits need 62 counts, of codes 1 to 62, got 30"):
        linearity.from_histogram([16] * 30, 6)


def test_fewest_bits_and_integer_types_are_accepted():
    print("2 bits as int, 6 bits as numpy.int64")
    assert linearity.from_levels([0.0, 1.0, 2.0, 3.0], 2).bits == 2
    assert linearity.from_histogram([16, 16], 2).bits == 2
    assert linearity.from_levels(list(range(64)), numpy.int64(6)).bits == 6


@pytest.mark.parametrize("bits", [1, 0, -6, True, False, 6.5, 6.0, "6", None, numpy.float64(6)],
                         ids=["1", "0", "-6", "True", "False", "6.5", "6.0", "text", "None", "float64"])
def test_bad_bits_are_refused(bits):
    print(f"bits {bits!r}")
    with pytest.raises(ValueError, match="bits .* must be a whole number of 2 or more"):
        linearity.from_levels(list(range(64)), bits)
    with pytest.raises(ValueError, match="bits .* must be a whole number of 2 or more"):
        linearity.from_histogram([16] * 62, bits)
    with pytest.raises(ValueError, match="bits .* must be a whole number of 2 or more"):
        linearity.sine_probabilities(bits, 33.0)


@pytest.mark.parametrize("ideal, message", [
    ({"ideal_zero": 0.0}, "give both"),
    ({"ideal_step": 1.0}, "give both"),
    ({"ideal_zero": 0.0, "ideal_step": 0.0}, "must not be zero"),
    ({"ideal_zero": "0", "ideal_step": 1.0}, "not a finite number"),
])
def test_bad_ideal_is_refused(ideal, message):
    with pytest.raises(ValueError, match=message):
        linearity.from_levels([0.0, 1.0, 2.0, 3.0], 2, **ideal)


# Ideal step against the transfer
# A falling transfer is the rising synthetic one negated, so both give an
# offset of 0.48 and a gain error of 0.63 ideal steps against an ideal step
# of their own sign. A step of 1e-9 against steps of 1 gives a span of 63e9
# ideal steps, and is refused only when its sign runs against the transfer.
@pytest.mark.parametrize("sense, ideal_step, refused", [
    (1, IDEAL_STEP, False),
    (-1, -IDEAL_STEP, False),
    (-1, IDEAL_STEP, True),
    (1, -IDEAL_STEP, True),
    (1, 1e-9, False),
    (1, -1e-9, True),
])
def test_ideal_step_against_the_transfer_is_refused(sense, ideal_step, refused):
    step = IDEAL_STEP * 1.01 if abs(ideal_step) == IDEAL_STEP else 1.0
    levels = [sense * level for level in synthetic_levels(step=step)]
    transfer = "rising" if sense > 0 else "falling"
    print(f"{transfer} transfer against an ideal step of {ideal_step:+g}, expecting "
          f"{'a refusal' if refused else 'figures'}")
    if refused:
        ideal, levels_sense = ("rises", "fall") if ideal_step > 0 else ("falls", "rise")
        with pytest.raises(ValueError, match=f"^the ideal step {ideal_step:g} {ideal}, but the levels "
                                             f"{levels_sense} from code 0 to 63, so the ideal step's sign "
                                             f"is opposite to the transfer's$"):
            linearity.from_levels(levels, 6, ideal_zero=0.0, ideal_step=ideal_step)
        return
    result = linearity.from_levels(levels, 6, ideal_zero=0.0, ideal_step=ideal_step)
    print(f"offset {result.offset_lsb:+.6f}, gain error {result.gain_error_lsb:+.6g} ideal steps")
    if abs(ideal_step) == IDEAL_STEP:
        assert result.offset_lsb == pytest.approx(0.48, abs=RECOVERY)
        assert result.gain_error_lsb == pytest.approx(0.63, abs=RECOVERY)
    else:
        assert result.gain_error_lsb == pytest.approx(63 / ideal_step - 63, rel=1e-9)


@pytest.mark.parametrize("counts, message", [
    (None, "no counts given"),
    ([], "counts are empty"),
    ([16, 16, "16", 16, 16, 16], "not a finite number"),
    ([16, 16, None, 16, 16, 16], "not a finite number"),
    ([16, 16, -1, 16, 16, 16], "count -1 is negative"),
    ([16, 16, 14.5, 16, 16, 16], "not a whole number"),
    ([0, 0, 0, 0, 0, 0], "every count is zero"),
    ([16, 16, 16, 16, 16], "3 bits need 6 counts, of codes 1 to 6, got 5"),
    ([16] * 7, "3 bits need 6 counts, of codes 1 to 6, got 7"),
    ([16] * 8, "3 bits need 6 counts, of codes 1 to 6, got 8"),
    ([1e308] * 6, "too large to reduce"),
    (numpy.array([True] * 6), "not a finite number"),
])
def test_bad_counts_are_refused(counts, message):
    with pytest.raises(ValueError, match=message):
        linearity.from_histogram(counts, 3)


@pytest.mark.parametrize("amplitude", [float("nan"), "33", 0.0, -33.0])
def test_bad_sine_amplitude_is_refused(amplitude):
    with pytest.raises(ValueError):
        linearity.from_histogram([16] * 62, 6, sine_amplitude=amplitude)


# Command line
def test_command_line_prints_figures(capsys):
    arguments = ["levels", str(LEVELS), "--bits", "2", "--ideal-zero", "0", "--ideal-step", "1"]
    assert linearity.main(arguments) == 0
    output = capsys.readouterr().out
    print(output)
    figures = ladder.read_figures(output, ["dnl_lsb", "inl_lsb", "lsb", "offset_lsb", "gain_error_lsb",
                                           "non_monotonic_steps", "missing_codes"])
    assert figures == {"dnl_lsb": 0.25, "inl_lsb": 0.25, "lsb": 1.0, "offset_lsb": 0.5,
                       "gain_error_lsb": 0.0, "non_monotonic_steps": 0, "missing_codes": 0}


def test_command_line_sorts_rows_by_code(tmp_path, capsys):
    source = tmp_path / "levels.txt"
    source.write_text("2 2.75\n0 0.5\n3 3.5\n1 1.5\n")
    assert linearity.main(["levels", str(source), "--bits", "2"]) == 0
    figures = ladder.read_figures(capsys.readouterr().out, ["dnl_lsb", "inl_lsb"])
    assert figures == {"dnl_lsb": 0.25, "inl_lsb": 0.25}


def test_command_line_reads_a_histogram():
    print("running python -m luflad.linearity histogram on the worked example")
    result = subprocess.run([sys.executable, "-m", "luflad.linearity", "histogram", str(EXAMPLE),
                             "--bits", "3"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = ladder.read_figures(result.stdout, ["dnl_lsb", "inl_lsb", "lsb", "missing_codes"])
    assert figures == {"dnl_lsb": -0.125, "inl_lsb": -0.125, "lsb": 16.0, "missing_codes": 0}


def test_command_line_names_a_non_monotonic_step(tmp_path, capsys):
    source = tmp_path / "levels.txt"
    source.write_text("0 0.0\n1 1.0\n2 0.9\n3 3.0\n")
    assert linearity.main(["levels", str(source), "--bits", "2"]) == 0
    captured = capsys.readouterr()
    assert "non_monotonic_steps = 1" in captured.out
    assert "step into code 2 runs against the transfer" in captured.err


@pytest.mark.parametrize("shape, text, message", [
    ("levels", "0 0.0\n1 1.0\n2 2.0\n", "2 bits need 4 levels, of codes 0 to 3, got 3"),
    ("levels", "0 0.0\n1 1.0\n2 two\n3 3.0\n", "line 3: .* is not two numbers"),
    ("levels", "0 0.0\n1 1.0 5\n2 2.0\n3 3.0\n", "line 2: need a code and a level"),
    ("levels", "0 0.0\n1 1.0\n1 2.0\n3 3.0\n", "line 3: code 1 is given twice"),
    ("levels", "0 0.0\n1.5 1.0\n2 2.0\n3 3.0\n", "code 1.5 is not a whole number"),
    ("levels", "0 0.0\n1 1.0\n3 3.0\n4 4.0\n", "the level codes have a gap, as code 2 is missing"),
    ("levels", "# nothing\n", "holds no levels"),
    ("levels", "-1 0.0\n0 1.0\n1 2.0\n2 3.0\n", "line 1: code -1 is negative"),
    ("levels", "0 0.0\n1 nan\n2 2.0\n3 3.0\n", "line 2: .* is not two finite numbers"),
    ("levels", "0 0.0\n1 1.0\n2 2.0\ninf 3.0\n", "line 4: .* is not two finite numbers"),
    ("histogram", "0 16\n1 16\n", "hits of 2 bits run from code 1 to 2, so code 0 is not a hit code"),
    ("histogram", "1 16\n2 -3\n", "count -3 is negative"),
])
def test_command_line_refuses_a_garbled_file(tmp_path, capsys, shape, text, message):
    source = tmp_path / "input.txt"
    source.write_text(text)
    assert linearity.main([shape, str(source), "--bits", "2"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.search(message, captured.err), captured.err


def write_columns(path, first, values):
    path.write_text("".join(f"{code} {value:.9g}\n" for code, value in enumerate(values, start=first)))


@pytest.mark.parametrize("rows, status", [(32, 1), (64, 0)])
def test_command_line_refuses_half_a_six_bit_file(tmp_path, capsys, rows, status):
    # Keep the first rows of a 64-level file
    source = tmp_path / "levels.txt"
    write_columns(source, 0, synthetic_levels())
    source.write_text("".join(source.read_text().splitlines(keepends=True)[:rows]))
    assert linearity.main(["levels", str(source), "--bits", "6"]) == status
    captured = capsys.readouterr()
    print(f"{rows} rows with --bits 6: exit {status}, {captured.err.strip()}")
    if status:
        assert captured.out == ""
        assert "6 bits need 64 levels, of codes 0 to 63, got 32" in captured.err
    else:
        assert "dnl_lsb = " in captured.out


@pytest.mark.parametrize("rows, status", [(30, 1), (62, 0)])
def test_command_line_refuses_a_short_six_bit_histogram(tmp_path, capsys, rows, status):
    source = tmp_path / "hits.txt"
    write_columns(source, 1, [16] * rows)
    assert linearity.main(["histogram", str(source), "--bits", "6"]) == status
    captured = capsys.readouterr()
    print(f"{rows} rows with --bits 6: exit {status}, {captured.err.strip()}")
    if status:
        assert captured.out == ""
        assert "6 bits need 62 counts, of codes 1 to 62, got 30" in captured.err
    else:
        assert "missing_codes = 0" in captured.out


@pytest.mark.parametrize("shape, source", [("levels", LEVELS), ("histogram", EXAMPLE)])
def test_command_line_needs_the_bits(capsys, shape, source):
    print(f"{shape} without --bits")
    with pytest.raises(SystemExit) as exit_status:
        linearity.main([shape, str(source)])
    assert exit_status.value.code == 2
    assert "--bits" in capsys.readouterr().err


@pytest.mark.parametrize("bits, status", [("1", 1), ("0", 1), ("6.5", 2), ("six", 2)])
def test_command_line_refuses_bad_bits(capsys, bits, status):
    print(f"--bits {bits}, expecting exit {status}")
    if status == 2:
        with pytest.raises(SystemExit) as exit_status:
            linearity.main(["levels", str(LEVELS), "--bits", bits])
        assert exit_status.value.code == 2
    else:
        assert linearity.main(["levels", str(LEVELS), "--bits", bits]) == 1
        assert "must be a whole number of 2 or more" in capsys.readouterr().err


def test_command_line_refuses_a_missing_file(tmp_path, capsys):
    assert linearity.main(["levels", str(tmp_path / "absent.txt"), "--bits", "6"]) == 1
    assert "No such file" in capsys.readouterr().err


# Negative numbers in exponent form
# A falling transfer of about -1 mV steps, 0.48 ideal steps off its ideal
# zero, gives an offset of 0.48 and a gain error of 0.63 ideal steps, as the
# rising synthetic transfer does.
def falling_file(path, zero, step=-1e-3):
    write_columns(path, 0, synthetic_levels(step=step * 1.01, start=zero + 0.48 * step))
    return path


def written(option, value):
    """option and value as one argument when value begins with '=', or as two."""
    return [option + value] if value.startswith("=") else [option, value]


@pytest.mark.parametrize("zero, step", [
    ("0.9", "-1e-3"),
    ("0.9", "=-1e-3"),
    ("-1e-1", "-1E-3"),
    ("=-1e-1", "=-1.0e-3"),
    ("-.1", "-0.001"),
])
def test_command_line_takes_negative_numbers_in_exponent_form(tmp_path, capsys, zero, step):
    source = falling_file(tmp_path / "levels.txt", float(zero.lstrip("=")))
    arguments = ["levels", str(source), "--bits", "6", *written("--ideal-zero", zero),
                 *written("--ideal-step", step)]
    print(f"running {' '.join(arguments[2:])}")
    assert linearity.main(arguments) == 0
    figures = ladder.read_figures(capsys.readouterr().out, ["offset_lsb", "gain_error_lsb", "lsb"])
    print(f"figures {figures}")
    assert figures["lsb"] == pytest.approx(-1.01e-3)
    assert figures["offset_lsb"] == pytest.approx(0.48, abs=RECOVERY)
    assert figures["gain_error_lsb"] == pytest.approx(0.63, abs=RECOVERY)


def test_command_line_of_a_falling_transfer_as_a_new_user_writes_it(tmp_path):
    source = falling_file(tmp_path / "levels.txt", 0.9)
    arguments = ["levels", str(source), "--bits", "6", "--ideal-zero", "0.9", "--ideal-step", "-1e-3"]
    print(f"running python -m luflad.linearity {' '.join(arguments)}")
    result = subprocess.run([sys.executable, "-m", "luflad.linearity", *arguments],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = ladder.read_figures(result.stdout, ["offset_lsb", "gain_error_lsb"])
    print(f"figures {figures}")
    assert figures["offset_lsb"] == pytest.approx(0.48, abs=RECOVERY)
    assert figures["gain_error_lsb"] == pytest.approx(0.63, abs=RECOVERY)


# The sine's peak is read, and then refused by the reduction rather than by argparse
@pytest.mark.parametrize("amplitude, status", [("-3.3e1", 1), ("=-3.3e1", 1), ("3.3e1", 0)])
def test_command_line_reads_a_sine_amplitude_in_exponent_form(tmp_path, capsys, amplitude, status):
    source = tmp_path / "hits.txt"
    write_columns(source, 1, sine_hits(numpy.arange(1, 64, dtype=float))[1:63])
    arguments = ["histogram", str(source), "--bits", "6", *written("--sine-amplitude", amplitude)]
    assert linearity.main(arguments) == status
    captured = capsys.readouterr()
    print(f"--sine-amplitude {amplitude}: exit {status}, {captured.err.strip()}")
    if status:
        assert captured.out == ""
        assert "a sine of -33 LSB does not reach the outer transitions" in captured.err
    else:
        assert abs(ladder.read_figures(captured.out, ["dnl_lsb"])["dnl_lsb"]) <= RECOVERY


# Garbled numbers, and abbreviated options, which are refused for any value
@pytest.mark.parametrize("arguments, message", [
    (["--bits", "-6e0"], "argument --bits: invalid int value: '-6e0'"),
    (["--bits", "6", "--ideal-zero", "0", "--ideal-step", "-1e-3x"], "--ideal-step: expected one argument"),
    (["--bits", "6", "--ideal-zero", "0", "--ideal-step=-1e-3x"], "invalid float value: '-1e-3x'"),
    (["--bits", "6", "--ideal-zero", "0", "--ideal-step"], "--ideal-step: expected one argument"),
    (["--bits", "6", "--ideal-zero", "-e-3", "--ideal-step", "1"], "--ideal-zero: expected one argument"),
    (["--bits", "6", "--ideal-zero", "0", "--ideal-st", "-1e-3"], "unrecognized arguments: --ideal-st -1e-3"),
    (["--bits", "6", "--ideal-zero", "0", "--ideal-st", "1e-3"], "unrecognized arguments: --ideal-st 1e-3"),
])
def test_command_line_refuses_a_garbled_number(capsys, arguments, message):
    print(f"levels FILE {' '.join(arguments)}")
    with pytest.raises(SystemExit) as exit_status:
        linearity.main(["levels", str(LEVELS), *arguments])
    assert exit_status.value.code == 2
    assert message in capsys.readouterr().err


# Ideal step against the transfer on the command line
@pytest.mark.parametrize("step, status", [("1e-3", 1), ("-1e-3", 0)])
def test_command_line_refuses_an_ideal_step_against_the_transfer(tmp_path, capsys, step, status):
    source = falling_file(tmp_path / "levels.txt", 0.9)
    arguments = ["levels", str(source), "--bits", "6", "--ideal-zero", "0.9", "--ideal-step", step]
    assert linearity.main(arguments) == status
    captured = capsys.readouterr()
    print(f"falling transfer, --ideal-step {step}: exit {status}, "
          f"{captured.out.strip()} {captured.err.strip()}")
    if status:
        assert captured.out == ""
        assert "the ideal step 0.001 rises, but the levels fall from code 0 to 63" in captured.err
    else:
        assert ladder.read_figures(captured.out, ["gain_error_lsb"])["gain_error_lsb"] == \
            pytest.approx(0.63, abs=RECOVERY)


# Codes of the file
def write_codes(path, codes, values):
    path.write_text("".join(f"{code} {values[code]:.9g}\n" for code in codes))
    return path


LEVEL_VALUES = dict(enumerate(synthetic_levels() + [0.5]))
HIT_VALUES = dict.fromkeys(range(64), 16)


@pytest.mark.parametrize("shape, codes, message", [
    ("histogram", range(0, 62), "hits of 6 bits run from code 1 to 62, so code 0 is not a hit code"),
    ("histogram", range(0, 64), "hits of 6 bits run from code 1 to 62, so code 0 is not a hit code"),
    ("histogram", range(1, 64), "hits of 6 bits run from code 1 to 62, so code 63 is not a hit code"),
    ("histogram", range(2, 63), "hits of 6 bits run from code 1 to 62, but the file's lowest code is 2, "
                                "so code 1 is missing"),
    ("levels", range(1, 65), "levels of 6 bits run from code 0 to 63, but the file's lowest code is 1, "
                             "so code 0 is missing"),
    ("levels", range(0, 65), "levels of 6 bits run from code 0 to 63, so code 64 is not a level code"),
    ("levels", [*range(0, 40), *range(41, 64)], "the level codes have a gap, as code 40 is missing"),
    ("levels", [*range(0, 40), *range(42, 64)], "the level codes have a gap, as code 40 is missing"),
    ("levels", [*range(0, 20), *range(21, 40), *range(41, 64)],
     "the level codes have a gap, as code 20 is missing"),
    ("levels", [*range(63, 40, -1), *range(39, 20, -1), *range(19, -1, -1)],
     "the level codes have a gap, as code 20 is missing"),
    ("histogram", [*range(1, 30), *range(31, 63)], "the hit codes have a gap, as code 30 is missing"),
    ("histogram", range(1, 63), None),
    ("levels", range(0, 64), None),
])
def test_command_line_names_what_is_wrong_with_the_codes(tmp_path, capsys, shape, codes, message):
    codes = list(codes)
    source = write_codes(tmp_path / "input.txt", codes, LEVEL_VALUES if shape == "levels" else HIT_VALUES)
    status = linearity.main([shape, str(source), "--bits", "6"])
    captured = capsys.readouterr()
    print(f"{shape} of codes {codes[0]} to {codes[-1]} in {len(codes)} rows: exit {status}, "
          f"{captured.err.strip()}")
    if message is None:
        assert status == 0
        assert "dnl_lsb = " in captured.out
    else:
        assert status == 1
        assert captured.out == ""
        assert f"{source}: {message}\n" in captured.err
