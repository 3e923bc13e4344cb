# Harmonic distortion of a coherent record

import argparse
import math
import numbers
import sys

import numpy

from luflad.columns import read_pairs

HARMONICS = range(2, 6)

# Power in the bins between harmonics, relative to the fundamental, above
# which a record is refused. It refuses a 256-point record of a pure tone
# 0.0002 cycles off three periods. A tone just within it leaks about
# -80 dBc into the harmonic bins, well under the specification's -50 dBc.
REST_LIMIT_DBC = -70.0


def _record(samples):
    if samples is None:
        raise ValueError("no samples given")
    if isinstance(samples, (str, bytes)):
        raise ValueError("samples must be numbers, not text")
    try:
        samples = list(samples)
    except TypeError:
        raise ValueError("samples must be a sequence of numbers") from None
    if not samples:
        raise ValueError("the record is empty")
    for sample in samples:
        if isinstance(sample, bool) or not isinstance(sample, numbers.Real) or not math.isfinite(sample):
            raise ValueError(f"sample {sample!r} is not a finite number")
    return numpy.asarray(samples, dtype=float)


def harmonic_powers(samples, cycles):
    """One-sided power of the fundamental and harmonics 2 to 5, and between harmonics.

    The record must hold exactly cycles periods, so that harmonic h falls in
    bin h x cycles. Returns ({h: power}, between), where between is the power
    of the bins that are not a multiple of cycles. Every harmonic of a
    coherent record lands on a multiple, so those bins hold only leakage and
    noise. With one cycle there are no such bins, so at least two are needed.
    """
    record = _record(samples)
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 2:
        raise ValueError(f"cycles {cycles!r} must be a whole number of 2 or more")
    highest = max(HARMONICS) * cycles
    if 2 * highest >= len(record):
        raise ValueError(f"{len(record)} samples of {cycles} cycles put harmonic {max(HARMONICS)} "
                         f"at or past Nyquist")

    # One-sided power of each bin
    spectrum = numpy.fft.rfft(record) / len(record)
    power = 2 * numpy.abs(spectrum) ** 2
    if len(record) % 2 == 0:
        power[-1] /= 2

    # Harmonics and the bins between them
    powers = {harmonic: float(power[harmonic * cycles]) for harmonic in [1, *HARMONICS]}
    bins = numpy.arange(len(power))
    between = float(power[bins % cycles != 0].sum())
    return powers, between


def thd(samples, cycles):
    """THD from the 2nd to the 5th harmonic over the fundamental, in dBc.

    A record whose bins between harmonics hold more than REST_LIMIT_DBC of
    the fundamental's power is refused, because its fundamental's bin then
    holds less than a whole number of periods would put there.
    """
    powers, between = harmonic_powers(samples, cycles)
    fundamental = powers[1]
    if fundamental == 0:
        raise ValueError(f"the record has no power at {cycles} cycles")
    if between > 0 and 10 * math.log10(between / fundamental) > REST_LIMIT_DBC:
        raise ValueError(f"the record is not coherent: the bins between harmonics hold "
                         f"{10 * math.log10(between / fundamental):.1f} dBc, above {REST_LIMIT_DBC:g} dBc")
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

    # Check even spacing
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
