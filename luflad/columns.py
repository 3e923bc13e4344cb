# Two-column text files

import math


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
