# Checked inputs of the reductions

import math
import numbers
from collections.abc import Sequence


def finite_number(value, what):
    """value as a float, or an error naming what it is."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{what} {value!r} is not a finite number")
    try:
        number = float(value)
    except OverflowError:
        raise ValueError(f"{what} {value!r} is not a finite number") from None
    if not math.isfinite(number):
        raise ValueError(f"{what} {value!r} is not a finite number")
    return number


def finite_numbers(values, what, each):
    """A one-dimensional sequence of finite numbers as floats.

    what names the sequence and each one of its members, for the errors.
    """
    if values is None:
        raise ValueError(f"no {what} given")
    if isinstance(values, (str, bytes)):
        raise ValueError(f"{what} must be numbers, not text")

    # Take lists, tuples and one-dimensional arrays only, so that a mapping or a set is refused
    dimensions = getattr(values, "ndim", None)
    if dimensions is None and not isinstance(values, Sequence):
        raise ValueError(f"{what} must be a sequence of numbers")
    if dimensions is not None and dimensions != 1:
        raise ValueError(f"{what} must be a one-dimensional sequence, not {dimensions}-dimensional")
    values = list(values)
    if not values:
        raise ValueError(f"{what} are empty")
    return [finite_number(value, each) for value in values]


def read_pairs(text, first, second):
    """(line number, first, second) of each row of two finite numbers.

    Blank lines are skipped and '#' starts a comment. Any other line is an
    error that names its number.
    """
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"line {number}: need a {first} and a {second}, got {line.strip()!r}")
        try:
            pair = float(fields[0]), float(fields[1])
        except ValueError:
            raise ValueError(f"line {number}: {line.strip()!r} is not two numbers") from None
        if not all(math.isfinite(value) for value in pair):
            raise ValueError(f"line {number}: {line.strip()!r} is not two finite numbers")
        rows.append((number, *pair))
    return rows
