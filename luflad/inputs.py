# Checked inputs of the reductions

import math
import numbers
import re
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


def check_wrdata(text, decimals=None):
    """Refuse text that does not hold whole rows as ngspice's wrdata writes them.

    wrdata ends every row with a line end, so text that does not end in one
    was cut. With decimals, every field must also be a number of exactly that
    many decimals, as wrdata writes it with numdgt set to decimals, so that a
    row cut inside a number is told from a whole one.
    """
    lines = text.splitlines()

    # Check the decimals of each field
    if decimals is not None:
        number = re.compile(rf"-?[0-9]\.[0-9]{{{decimals}}}e[+-][0-9]{{2,3}}")
        for line_number, line in enumerate(lines, start=1):
            fields = line.split("#", 1)[0].split()
            if fields and not all(number.fullmatch(field) for field in fields):
                raise ValueError(f"line {line_number}: {line.strip()!r} is not a complete row of two numbers "
                                 f"with {decimals} decimals, as wrdata writes them")

    # Check the last line end
    if text and not text.endswith("\n"):
        raise ValueError(f"line {len(lines)}: the file is cut, as its last line has no line end")


def read_wrdata(text, first, second, decimals=None):
    """(line number, first, second) of each row of a file that wrdata wrote, once check_wrdata passes."""
    check_wrdata(text, decimals)
    return read_pairs(text, first, second)
