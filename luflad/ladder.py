# R-2R ladder current reduction

import math
import re

BITS = 6
LEGS = [f"ileg{bit}" for bit in range(BITS)]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Take the figures named from lines 'name = value' of a run's output.

    A name that is missing, printed twice or not a finite number is an error.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        name, value = match[1], match[2]
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"{name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the output has no {', '.join(missing)}")
    return found


def _check(currents):
    currents = list(currents)
    if len(currents) != BITS:
        raise ValueError(f"need {BITS} leg currents, LSB first; got {len(currents)}")
    for bit, current in enumerate(currents):
        if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current):
            raise ValueError(f"leg {bit} current {current!r} is not a finite number")
        if current <= 0:
            raise ValueError(f"leg {bit} current {current} must be positive")
    return currents


def levels(currents):
    """Output current at each code: the sum of the legs whose bit is set."""
    currents = _check(currents)
    return [sum(current for bit, current in enumerate(currents) if code >> bit & 1)
            for code in range(2 ** BITS)]


def step_error_lsb(currents, code=2 ** (BITS - 1)):
    """Error of the step from code - 1 to code, in LSB.

    The LSB is the average step between the end codes, so an exactly binary
    ladder gives zero.
    """
    if not 1 <= code < 2 ** BITS:
        raise ValueError(f"code {code} has no step below it")
    level = levels(currents)
    lsb = (level[-1] - level[0]) / (2 ** BITS - 1)
    return (level[code] - level[code - 1]) / lsb - 1


def halving_ratios(currents):
    """Each leg's current over the next higher leg's, ideally 0.5."""
    currents = _check(currents)
    return [currents[bit] / currents[bit + 1] for bit in range(BITS - 1)]
