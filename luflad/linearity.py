# Static linearity from levels and histograms

import argparse
import math
import numbers
import sys
from dataclasses import dataclass

from luflad.inputs import finite_number, finite_numbers, read_pairs


@dataclass(frozen=True)
class Linearity:
    """Static figures of one transfer, with arrays indexed by code.

    DNL and INL are in LSB_avg, and offset_lsb and gain_error_lsb in ideal
    steps. DNL[0] is 0 for levels and DNL[0] = DNL[full scale] = 0 for a
    histogram, because those codes have no step of their own. lsb is LSB_avg
    in the levels' unit, or for a histogram the mean count of the inner
    codes once the sine's density is divided out, which for a ramp is the
    ideal count. offset_lsb and gain_error_lsb are None when no ideal
    transfer was given, and always for a histogram, whose counts hold no
    input scale.
    """

    bits: int
    dnl: tuple
    inl: tuple
    lsb: float
    worst_dnl: float
    worst_inl: float
    offset_lsb: float | None
    gain_error_lsb: float | None
    non_monotonic: tuple
    missing: tuple


def worst(values):
    """The value of largest magnitude, with its sign, and the first of equal ones."""
    values = finite_numbers(values, "values", "value")
    return max(values, key=abs)


def _check_bits(bits):
    if isinstance(bits, bool) or not isinstance(bits, numbers.Integral) or bits < 2:
        raise ValueError(f"bits {bits!r} must be a whole number of 2 or more")
    return int(bits)


def _running_sum(dnl):
    """INL[i] = DNL[1] + ... + DNL[i], with INL[0] = INL[full scale] = 0."""
    inl = [0.0]
    for code in range(1, len(dnl) - 1):
        inl.append(inl[-1] + dnl[code])
    inl.append(0.0)
    return inl


def _finite(figures, what):
    if not all(math.isfinite(figure) for figure in figures):
        raise ValueError(f"the {what} are too large to reduce in floating point")


def from_levels(levels, bits, ideal_zero=None, ideal_step=None):
    """DNL, INL, offset and gain error of one level for each of the 2^bits codes.

    LSB_avg is the end-point step (level[full scale] - level[0]) / (2^bits - 1),
    and may be negative for a falling transfer. DNL[n] is the step from code
    n - 1 to n in LSB_avg, less 1, and INL is its running sum. With the ideal
    transfer ideal_zero + code x ideal_step, offset_lsb is level[0]'s error
    and gain_error_lsb the end-point span's error, both in ideal steps. An
    ideal step whose sign is opposite to LSB_avg's is refused, because the
    gain error would then count the span twice over. A step that runs
    against LSB_avg is listed in non_monotonic by its code.
    """
    bits = _check_bits(bits)
    levels = finite_numbers(levels, "levels", "level")
    full_scale = 2 ** bits - 1
    if len(levels) != full_scale + 1:
        raise ValueError(f"{bits} bits need {full_scale + 1} levels, of codes 0 to {full_scale}, "
                         f"got {len(levels)}")

    # Take the end-point step
    lsb = (levels[full_scale] - levels[0]) / full_scale
    if lsb == 0:
        raise ValueError("the end levels are equal, so there is no LSB")

    # Normalise the steps and sum them
    dnl = [0.0] + [(levels[code] - levels[code - 1]) / lsb - 1 for code in range(1, len(levels))]
    _finite([lsb, *dnl], "levels")
    inl = _running_sum(dnl)
    non_monotonic = tuple(code for code in range(1, len(levels)) if dnl[code] < -1)

    # Compare the end codes with the ideal line
    if (ideal_zero is None) != (ideal_step is None):
        raise ValueError("give both ideal_zero and ideal_step, or neither")
    offset = gain_error = None
    if ideal_step is not None:
        ideal_zero = finite_number(ideal_zero, "ideal_zero")
        ideal_step = finite_number(ideal_step, "ideal_step")
        if ideal_step == 0:
            raise ValueError("ideal_step must not be zero")
        if (ideal_step > 0) != (lsb > 0):
            ideal = "rises" if ideal_step > 0 else "falls"
            transfer = "rise" if lsb > 0 else "fall"
            raise ValueError(f"the ideal step {ideal_step:g} {ideal}, but the levels {transfer} from code 0 "
                             f"to {full_scale}, so the ideal step's sign is opposite to the transfer's")
        offset = (levels[0] - ideal_zero) / ideal_step
        gain_error = (levels[full_scale] - levels[0] - full_scale * ideal_step) / ideal_step
        _finite([offset, gain_error], "levels")

    return Linearity(bits, tuple(dnl), tuple(inl), lsb, worst(dnl[1:]), worst(inl),
                     offset, gain_error, non_monotonic, ())


def _counts(counts):
    counts = finite_numbers(counts, "counts", "count")
    for count in counts:
        if count < 0:
            raise ValueError(f"count {count:g} is negative")
        if count != int(count):
            raise ValueError(f"count {count:g} is not a whole number")
    return counts


def sine_probabilities(bits, amplitude):
    """Ideal share of a centred sine's samples in each inner code 1 to 2^n - 2.

    Code k spans (k - 2^(n-1)) to (k + 1 - 2^(n-1)) LSB from mid-scale, and
    the sine's peak is amplitude LSB, so the share is the difference of the
    arcsines at the code's edges over pi. This is the lecture's P(n) with its
    one-based n = k + 1. The peak must reach the outer transitions at
    +/-(2^(n-1) - 1) LSB.
    """
    bits = _check_bits(bits)
    amplitude = finite_number(amplitude, "amplitude")
    reach = 2 ** (bits - 1) - 1
    if amplitude < reach:
        raise ValueError(f"a sine of {amplitude:g} LSB does not reach the outer transitions at "
                         f"+/-{reach} LSB")
    middle = 2 ** (bits - 1)
    return [(math.asin((code + 1 - middle) / amplitude) - math.asin((code - middle) / amplitude)) / math.pi
            for code in range(1, 2 ** bits - 1)]


def from_histogram(counts, bits, sine_amplitude=None):
    """DNL and INL from the hits of codes 1 to 2^bits - 2, by code density.

    Each count over its code's ideal share measures the code's width. For a
    ramp every share is equal, so DNL[i] is the count over the mean count,
    less 1. For a sine centred on mid-scale with a peak of sine_amplitude
    LSB, the shares follow the arcsine density, and the widths are taken
    over their own mean, so that DNL sums to zero as the end-point LSB
    requires. INL is the running sum of DNL. The sine shape reads an ideal
    quantizer as flat, a width error near mid-scale closely, and a width
    error near the ends only to first order, because the density is steep
    there.
    """
    bits = _check_bits(bits)
    counts = _counts(counts)
    if len(counts) != 2 ** bits - 2:
        raise ValueError(f"{bits} bits need {2 ** bits - 2} counts, of codes 1 to {2 ** bits - 2}, "
                         f"got {len(counts)}")
    total = sum(counts)
    if total == 0:
        raise ValueError("every count is zero")
    _finite([total], "counts")

    # Divide out each code's ideal share
    if sine_amplitude is None:
        widths = counts
    else:
        shares = sine_probabilities(bits, sine_amplitude)
        mean_share = sum(shares) / len(shares)
        widths = [count * mean_share / share for count, share in zip(counts, shares)]
    lsb = sum(widths) / len(widths)

    # Measure each code against the mean
    dnl = [0.0] + [width / lsb - 1 for width in widths] + [0.0]
    inl = _running_sum(dnl)
    missing = tuple(code for code, count in enumerate(counts, start=1) if count == 0)
    return Linearity(bits, tuple(dnl), tuple(inl), lsb, worst(dnl[1:-1]), worst(inl),
                     None, None, (), missing)


def read_columns(text, what):
    """Rows of (code, value) from a two-column file; '#' starts a comment.

    Codes must be whole numbers, each once. Rows are returned in code order.
    """
    rows = {}
    for number, code, value in read_pairs(text, "code", what):
        if code != int(code):
            raise ValueError(f"line {number}: code {code:g} is not a whole number")
        if code < 0:
            raise ValueError(f"line {number}: code {code:g} is negative")
        if int(code) in rows:
            raise ValueError(f"line {number}: code {int(code)} is given twice")
        rows[int(code)] = value
    if not rows:
        raise ValueError(f"the file holds no {what}s")
    return [rows[code] for code in sorted(rows)], sorted(rows)


def check_codes(codes, bits, shape):
    """Refuse sorted file codes outside the range of shape and bits, or with a gap.

    A file that stops short of the last code passes, so that the reduction
    can name the count needed and the count found.
    """
    full_scale = 2 ** bits - 1
    first, last, noun = (0, full_scale, "level") if shape == "levels" else (1, full_scale - 1, "hit")
    span = f"{noun}s of {bits} bits run from code {first} to {last}"

    # Check the lowest code
    if codes[0] < first:
        raise ValueError(f"{span}, so code {codes[0]} is not a {noun} code")
    if codes[0] > first:
        raise ValueError(f"{span}, but the file's lowest code is {codes[0]}, so code {first} is missing")

    # Find the first gap
    for code, following in zip(codes, codes[1:]):
        if following != code + 1:
            raise ValueError(f"the {noun} codes have a gap, as code {code + 1} is missing")

    # Check the highest code
    if codes[-1] > last:
        raise ValueError(f"{span}, so code {last + 1} is not a {noun} code")


# Options of the command line that take a number
NUMBER_OPTIONS = ("--bits", "--ideal-zero", "--ideal-step", "--sine-amplitude")


def reads_as_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def joined_numbers(arguments):
    """arguments with each number option and a negative number after it joined as option=number.

    argparse reads only the forms -1 and -.5 as negative numbers, and takes
    any other argument that begins with '-', such as -1e-3, for an option.
    It takes every value joined to its option with '='.
    """
    joined = []
    position = 0
    while position < len(arguments):
        argument = arguments[position]

        # Leave everything after '--' as it is
        if argument == "--":
            joined.extend(arguments[position:])
            break

        # Join an option to its negative number
        following = arguments[position + 1] if position + 1 < len(arguments) else ""
        if argument in NUMBER_OPTIONS and following.startswith("-") and reads_as_number(following):
            joined.append(f"{argument}={following}")
            position += 2
        else:
            joined.append(argument)
            position += 1
    return joined


def report(result):
    """Figures as 'name = value' lines for a bench's post script."""
    lines = [f"dnl_lsb = {result.worst_dnl:.6g}",
             f"inl_lsb = {result.worst_inl:.6g}",
             f"lsb = {result.lsb:.6g}"]
    if result.offset_lsb is not None:
        lines.append(f"offset_lsb = {result.offset_lsb:.6g}")
        lines.append(f"gain_error_lsb = {result.gain_error_lsb:.6g}")
    lines.append(f"non_monotonic_steps = {len(result.non_monotonic)}")
    lines.append(f"missing_codes = {len(result.missing)}")
    return "\n".join(lines)


def main(arguments=None):
    # Refuse abbreviated options, because joined_numbers knows each number option by its whole name only
    parser = argparse.ArgumentParser(prog="python -m luflad.linearity", allow_abbrev=False,
                                     description="Print DNL, INL and the end-point figures of a transfer.")
    shapes = parser.add_subparsers(dest="shape", required=True)
    levels = shapes.add_parser("levels", allow_abbrev=False,
                               help="a file of (code, level), codes 0 to 2^n - 1")
    levels.add_argument("file")
    levels.add_argument("--bits", type=int, required=True, help="resolution n of the transfer")
    levels.add_argument("--ideal-zero", type=float)
    levels.add_argument("--ideal-step", type=float)
    histogram = shapes.add_parser("histogram", allow_abbrev=False,
                                  help="a file of (code, hits), codes 1 to 2^n - 2")
    histogram.add_argument("file")
    histogram.add_argument("--bits", type=int, required=True, help="resolution n of the converter")
    histogram.add_argument("--sine-amplitude", type=float, help="peak of a centred sine, in LSB")
    options = parser.parse_args(joined_numbers(sys.argv[1:] if arguments is None else list(arguments)))

    try:
        bits = _check_bits(options.bits)
        with open(options.file) as source:
            text = source.read()

        # Reduce levels
        if options.shape == "levels":
            values, codes = read_columns(text, "level")
            check_codes(codes, bits, "levels")
            result = from_levels(values, bits, options.ideal_zero, options.ideal_step)

        # Reduce hits
        else:
            values, codes = read_columns(text, "count")
            check_codes(codes, bits, "histogram")
            result = from_histogram(values, bits, options.sine_amplitude)
    except (OSError, ValueError) as error:
        print(f"linearity: {options.file}: {error}", file=sys.stderr)
        return 1

    print(report(result))
    for code in result.non_monotonic:
        print(f"linearity: the step into code {code} runs against the transfer", file=sys.stderr)
    for code in result.missing:
        print(f"linearity: code {code} has no hits", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
