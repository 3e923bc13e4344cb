# Harmonic distortion of a coherent record

import argparse
import math
import numbers
import sys
from dataclasses import dataclass

import numpy

from luflad.inputs import finite_numbers, read_wrdata

HARMONICS = range(2, 6)

# Spill of the fundamental into its two neighbouring bins, relative to its
# own bin, above which a record is refused. A 256-point record of a pure
# tone 0.0002 cycles off three periods spills -70.6 dBc at worst, and then
# leaks -79 dBc at most into the harmonic bins, well under a THD of -50 dBc.
SPILL_LIMIT_DBC = -70.0

# The record's floor is what harmonics 2 to 5 would hold if each of their
# four bins held ten times the median power of the bins without signal. The
# median ignores a few spurs, and the factor of ten covers the scatter of
# noise power from bin to bin, so that noise alone stays below the floor.
FLOOR_MARGIN = 10.0


@dataclass(frozen=True)
class Distortion:
    """THD of one record against the record's floor, in dBc.

    figure_dbc is the power of harmonics 2 to 5 over the fundamental's, or
    floor_dbc when they hold less than the floor, and below_floor says which.
    Either way the figure is at least THD, as a maximum row needs. floor_dbc
    is minus infinity when most bins without signal hold exactly nothing.
    """

    figure_dbc: float
    floor_dbc: float
    below_floor: bool


def bin_powers(samples, cycles):
    """One-sided power of each bin of a record of cycles periods, DC first.

    The record must hold exactly cycles periods, so that harmonic h falls in
    bin h x cycles. With two cycles or more the fundamental's neighbours
    cycles - 1 and cycles + 1 are neither DC nor a harmonic, so at least two
    are needed.
    """
    record = numpy.asarray(finite_numbers(samples, "samples", "sample"))
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 2:
        raise ValueError(f"cycles {cycles!r} must be a whole number of 2 or more")
    highest = max(HARMONICS) * cycles
    if 2 * highest >= len(record):
        raise ValueError(f"{len(record)} samples of {cycles} cycles put harmonic {max(HARMONICS)} "
                         f"at or past Nyquist")

    # Take the one-sided power of each bin
    spectrum = numpy.fft.rfft(record) / len(record)
    with numpy.errstate(over="ignore", invalid="ignore"):
        power = 2 * numpy.abs(spectrum) ** 2
    if not numpy.all(numpy.isfinite(power)):
        raise ValueError("the samples are too large to reduce in floating point")
    if len(record) % 2 == 0:
        power[-1] /= 2
    return power


def harmonic_powers(samples, cycles):
    """One-sided power of the fundamental and harmonics 2 to 5, and the spill.

    Returns ({h: power}, spill), where spill is the power of bins cycles - 1
    and cycles + 1. A record off whole periods moves part of the fundamental
    out of its bin, mostly into those two.
    """
    power = bin_powers(samples, cycles)
    powers = {harmonic: float(power[harmonic * cycles]) for harmonic in [1, *HARMONICS]}
    spill = float(power[cycles - 1] + power[cycles + 1])
    return powers, spill


def noise_power(power, cycles):
    """Median power of the bins that are neither DC, the fundamental, its neighbours nor harmonics 2 to 5."""
    signal = {0, cycles - 1, cycles, cycles + 1, *(harmonic * cycles for harmonic in HARMONICS)}
    return float(numpy.median([power[index] for index in range(len(power)) if index not in signal]))


def distortion(samples, cycles):
    """THD from the 2nd to the 5th harmonic over the fundamental, against the record's floor.

    The fundamental's bin must hold more power than any other bin but DC, or
    the record is refused, because cycles then names the wrong bin. A record
    whose fundamental spills more than SPILL_LIMIT_DBC into its neighbouring
    bins is refused, because the fundamental's own bin then holds less than
    a whole number of periods would put there.
    """
    power = bin_powers(samples, cycles)
    fundamental = float(power[cycles])
    if fundamental == 0:
        raise ValueError(f"the record has no power at {cycles} cycles")

    # Check that the fundamental is the largest bin
    others = power.copy()
    others[[0, cycles]] = 0
    largest = int(numpy.argmax(others))
    if others[largest] >= fundamental:
        raise ValueError(f"the largest bin is {largest}, not the stated fundamental bin {cycles}")

    # Check the spill into the neighbours
    spill = float(power[cycles - 1] + power[cycles + 1]) / fundamental
    if spill > 0 and 10 * math.log10(spill) > SPILL_LIMIT_DBC:
        raise ValueError(f"the record is not coherent: the fundamental spills "
                         f"{10 * math.log10(spill):.1f} dBc into bins {cycles - 1} and "
                         f"{cycles + 1}, above {SPILL_LIMIT_DBC:g} dBc")

    # Compare the harmonics with the floor
    harmonics = sum(float(power[harmonic * cycles]) / fundamental for harmonic in HARMONICS)
    floor = FLOOR_MARGIN * len(HARMONICS) * (noise_power(power, cycles) / fundamental)
    if harmonics == 0 and floor == 0:
        raise ValueError("harmonics 2 to 5 and the record's floor are exactly zero, so THD has no bound")
    floor_dbc = 10 * math.log10(floor) if floor > 0 else -math.inf
    if harmonics < floor:
        return Distortion(floor_dbc, floor_dbc, True)
    return Distortion(10 * math.log10(harmonics), floor_dbc, False)


def thd(samples, cycles):
    """THD in dBc, or the record's floor when the harmonics lie below it."""
    return distortion(samples, cycles).figure_dbc


def read_record(text):
    """Values of a (time, value) file as ngspice's wrdata writes it, evenly spaced.

    A file whose last line has no line end is refused as cut.
    """
    rows = read_wrdata(text, "time", "value")
    times = [time for _, time, _ in rows]
    values = [value for _, _, value in rows]
    if len(times) < 2:
        raise ValueError("the file holds fewer than two samples")

    # Check the spacing
    steps = numpy.diff(times)
    step = (times[-1] - times[0]) / (len(times) - 1)
    if step <= 0 or numpy.max(numpy.abs(steps - step)) > 1e-6 * step:
        raise ValueError("the samples are not evenly spaced in time")
    return values


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m luflad.spectrum",
                                     description="Print the THD of a coherent record.")
    parser.add_argument("file", help="(time, value) rows, evenly spaced")
    parser.add_argument("--cycles", type=int, required=True, help="whole periods in the record")
    parser.add_argument("--name", default="thd_dbc", help="name of the printed figure")
    options = parser.parse_args(arguments)

    try:
        with open(options.file) as source:
            samples = read_record(source.read())
        result = distortion(samples, options.cycles)
    except (OSError, ValueError) as error:
        print(f"spectrum: {options.file}: {error}", file=sys.stderr)
        return 1

    print(f"{options.name} = {result.figure_dbc:.4f}")
    if result.below_floor:
        print(f"spectrum: {options.file}: THD lies below the record's floor, so the printed "
              f"{options.name} is that floor, an upper bound", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
