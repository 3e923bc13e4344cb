# Harmonic distortion of a coherent record

import argparse
import math
import numbers
import sys

import numpy

from luflad.inputs import finite_numbers, read_pairs

HARMONICS = range(2, 6)

# Spill of the fundamental into its two neighbouring bins, relative to its
# own bin, above which a record is refused. A 256-point record of a pure
# tone 0.0002 cycles off three periods spills -70.6 dBc at worst, and then
# leaks -79 dBc at most into the harmonic bins, well under a THD of -50 dBc.
SPILL_LIMIT_DBC = -70.0


def harmonic_powers(samples, cycles):
    """One-sided power of the fundamental and harmonics 2 to 5, and the spill.

    The record must hold exactly cycles periods, so that harmonic h falls in
    bin h x cycles. Returns ({h: power}, spill), where spill is the power of
    bins cycles - 1 and cycles + 1. A record off whole periods moves part of
    the fundamental out of its bin, mostly into those two. With two cycles or
    more neither is DC or a harmonic, so at least two are needed.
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

    # Pick the harmonics and the fundamental's neighbours
    powers = {harmonic: float(power[harmonic * cycles]) for harmonic in [1, *HARMONICS]}
    spill = float(power[cycles - 1] + power[cycles + 1])
    return powers, spill


def thd(samples, cycles):
    """THD from the 2nd to the 5th harmonic over the fundamental, in dBc.

    A record whose fundamental spills more than SPILL_LIMIT_DBC into its
    neighbouring bins is refused, because the fundamental's own bin then
    holds less than a whole number of periods would put there.
    """
    powers, spill = harmonic_powers(samples, cycles)
    fundamental = powers[1]
    if fundamental == 0:
        raise ValueError(f"the record has no power at {cycles} cycles")
    if spill > 0 and 10 * math.log10(spill / fundamental) > SPILL_LIMIT_DBC:
        raise ValueError(f"the record is not coherent: the fundamental spills "
                         f"{10 * math.log10(spill / fundamental):.1f} dBc into bins {cycles - 1} and "
                         f"{cycles + 1}, above {SPILL_LIMIT_DBC:g} dBc")
    distortion = sum(powers[harmonic] for harmonic in HARMONICS)
    if distortion == 0:
        raise ValueError("harmonics 2 to 5 are exactly zero, which no simulated waveform gives")
    return 10 * math.log10(distortion / fundamental)


def read_record(text):
    """Values of a (time, value) file as ngspice's wrdata writes it, evenly spaced."""
    rows = read_pairs(text, "time", "value")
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
        figure = thd(samples, options.cycles)
    except (OSError, ValueError) as error:
        print(f"spectrum: {options.file}: {error}", file=sys.stderr)
        return 1

    print(f"{options.name} = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
