# Switch bank bench reduction

import argparse
import math
import os
import sys
from pathlib import Path

from luflad.inputs import check_wrdata, finite_numbers, read_pairs
from luflad.linearity import from_levels, read_columns, worst

GATES = 13
BITS = 6
CODES = 2 ** BITS
LEAKAGE_CASES = 4

# Decimals of every number the benches write, with numdgt=15
DECIMALS = 15

# Files that each bench writes: key, then file name, row count and what a row holds
FILES = {
    "ron": {"ron": ("ron.txt", GATES, "on-resistance")},
    "ladder": {"high": ("currents_high.txt", CODES, "current"),
               "low": ("currents_low.txt", CODES, "current"),
               "leakage": ("leakage.txt", LEAKAGE_CASES, "power-down current"),
               "admittance": ("admittance.txt", None, None)},
}


def indexed_values(text, count, what):
    """Values of rows 0 to count - 1 of a two-column file, in index order."""
    values, indices = read_columns(text, what)
    if indices != list(range(count)):
        raise ValueError(f"need {what}s of rows 0 to {count - 1} without a gap, got {len(indices)} rows "
                         f"from {indices[0]} to {indices[-1]}")
    return values


def on_resistance(ohms):
    """Largest on-resistance, and (largest - smallest) / mean in percent."""
    ohms = finite_numbers(ohms, "on-resistances", "on-resistance")
    if len(ohms) != GATES:
        raise ValueError(f"need {GATES} on-resistances, got {len(ohms)}")
    for gate, ohm in enumerate(ohms):
        if ohm <= 0:
            raise ValueError(f"gate {gate} has an on-resistance of {ohm:g} ohm")
    mean = sum(ohms) / len(ohms)
    return max(ohms), (max(ohms) - min(ohms)) / mean * 100


def polarities(high, low):
    """Linearity of the currents at VT above VX, which rise with code, and below, which fall."""
    results = []
    for currents, name, sense in ((high, "high", 1), (low, "low", -1)):
        currents = finite_numbers(currents, f"{name} currents", "current")
        if len(currents) != CODES:
            raise ValueError(f"need {CODES} {name} currents, got {len(currents)}")
        result = from_levels(currents, BITS)
        if result.lsb * sense <= 0:
            raise ValueError(f"the {name} currents {'fall' if sense > 0 else 'rise'} from code 0 to "
                             f"{CODES - 1}, against the side of VX they were taken at")
        results.append(result)
    return results


def step_linearity(high, low):
    """Signed worst DNL and worst INL over both polarities, in LSB."""
    results = polarities(high, low)
    return worst([result.worst_dnl for result in results]), worst([result.worst_inl for result in results])


def leakage_na(currents):
    """Largest magnitude of the power-down currents, in nA."""
    currents = finite_numbers(currents, "power-down currents", "power-down current")
    if len(currents) != LEAKAGE_CASES:
        raise ValueError(f"need {LEAKAGE_CASES} power-down currents, got {len(currents)}")
    return abs(worst(currents)) * 1e9


def capacitance_pf(frequency, susceptance):
    """Capacitance of a susceptance in siemens at a frequency in hertz, in pF."""
    frequency, susceptance = finite_numbers([frequency, susceptance], "admittance row", "admittance value")
    if frequency <= 0:
        raise ValueError(f"the frequency {frequency:g} Hz is not positive")
    if susceptance <= 0:
        raise ValueError(f"the susceptance at S, {susceptance:g} S, is not capacitive")
    return susceptance / (2 * math.pi * frequency) * 1e12


def read_admittance(text):
    rows = read_pairs(text, "frequency", "susceptance")
    if len(rows) != 1:
        raise ValueError(f"need one row of frequency and susceptance, got {len(rows)}")
    return rows[0][1:]


def reduce(folder, bench):
    """Figures of one run of bench ('ron' or 'ladder') from the files it wrote in folder."""
    if bench not in FILES:
        raise ValueError(f"unknown bench {bench!r}; known: {', '.join(FILES)}")

    # Read each file
    values = {}
    for key, (name, count, what) in FILES[bench].items():
        path = Path(folder) / name
        if not path.is_file():
            raise ValueError(f"{name} is missing")
        try:
            text = path.read_text()
            check_wrdata(text, DECIMALS)
            values[key] = read_admittance(text) if count is None else indexed_values(text, count, what)
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None

    # Reduce the values
    if bench == "ron":
        largest, spread = on_resistance(values["ron"])
        return {"ron_max_ohm": largest, "ron_spread_pct": spread}
    dnl, inl = step_linearity(values["high"], values["low"])
    return {"dnl_lsb": dnl, "inl_lsb": inl, "pd_leak_na": leakage_na(values["leakage"]),
            "cs_pf": capacitance_pf(*values["admittance"])}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m luflad.switch_bench",
                                     description="Print a switch bank bench's figures from its run folder.")
    parser.add_argument("bench", choices=sorted(FILES), help="the bench whose files to read")
    parser.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("switch_bench: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 1

    try:
        figures = reduce(folder, options.bench)
    except (OSError, ValueError) as error:
        print(f"switch_bench: {folder}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
