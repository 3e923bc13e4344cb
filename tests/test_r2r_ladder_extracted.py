# Extracted R-2R ladder in ngspice

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest
import scipy.linalg

from luflad import ladder
from luflad.layout import resistor

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "r2r_ladder_currents.sp"
SCHEMATIC = ROOT / "cells" / "r2r_ladder.spice"
EXTRACTED = ROOT / "build" / "extracted" / "r2r_ladder.spice"
NAMES = ladder.LEGS + ["iterm", "iin"]
VX, VSTEP, TEMPERATURE = 0.6, 0.4, 27.0
STEP_LIMIT = 0.05
RUN_LIMIT = 600


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    # Extract the ladder from its GDS
    print("extracting r2r_ladder with signoff extract")
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    result = subprocess.run([signoff, "extract", "signoff/vga6.toml", "r2r_ladder"], cwd=ROOT,
                            capture_output=True, text=True, timeout=RUN_LIMIT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert EXTRACTED.is_file(), f"signoff extract wrote no {EXTRACTED}"

    # Set up one run folder
    folder = tmp_path_factory.mktemp("r2r_ladder_currents")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    (folder / "models.spice").write_text(f".lib {kit} tt\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    shutil.copy(EXTRACTED, folder / "r2r_ladder.spice")
    shutil.copy(DECK, folder / DECK.name)

    # Run ngspice on one thread
    print(f"running ngspice in {folder}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=RUN_LIMIT)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert not re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M), result.stdout[-2000:]
    return ladder.read_figures(result.stdout, NAMES)


def nodal_currents():
    """Leg currents of the schematic ladder with the kit model's unit value, by nodal analysis."""
    fixed = {"IN": VX + VSTEP, "VSS": 0.0, "TERM": VX}
    fixed.update({f"LEG{bit}": VX for bit in range(ladder.BITS)})
    resistors = []
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and "res_high_po" in line:
            length = float(re.search(r"\bl=([\d.]+)", line)[1])
            resistors.append((words[1], words[2], resistor.resistance(length, TEMPERATURE)))
    assert len(resistors) == 21, f"schematic has {len(resistors)} units, expected 19 and 2 dummies"

    # Solve G v = i for the inner nodes
    inner = sorted({node for a, b, _ in resistors for node in (a, b)} - set(fixed))
    index = {node: position for position, node in enumerate(inner)}
    conductance = numpy.zeros((len(inner), len(inner)))
    source = numpy.zeros(len(inner))
    for a, b, value in resistors:
        for near, far in ((a, b), (b, a)):
            if near in index:
                conductance[index[near], index[near]] += 1 / value
                if far in index:
                    conductance[index[near], index[far]] -= 1 / value
                else:
                    source[index[near]] += fixed[far] / value
    voltage = dict(fixed)
    voltage.update(zip(inner, scipy.linalg.solve(conductance, source)))

    # Sum each fixed end's current out of the ladder
    flowing = {}
    for a, b, value in resistors:
        for near, far in ((a, b), (b, a)):
            if near in fixed and near != "VSS":
                flowing[near] = flowing.get(near, 0.0) + (voltage[far] - voltage[near]) / value
    return [flowing[f"LEG{bit}"] for bit in range(ladder.BITS)] + [flowing["TERM"]]


def test_leg_currents_halve(currents):
    legs = [currents[name] for name in ladder.LEGS]
    ratios = ladder.halving_ratios(legs)
    for bit, current in enumerate(legs):
        print(f"leg {bit}: {current * 1e6:.5f} uA")
    print("ratios: " + ", ".join(f"{ratio:.5f}" for ratio in ratios))
    assert ratios == pytest.approx([0.5] * 5, abs=0.005)
    assert currents["iterm"] == pytest.approx(legs[0], rel=0.01)


def test_step_error_at_code_32(currents):
    error = ladder.step_error_lsb([currents[name] for name in ladder.LEGS])
    print(f"step error at code 31 to 32 = {error:+.6f} LSB (limit {STEP_LIMIT})")
    assert abs(error) <= STEP_LIMIT


def test_currents_agree_with_nodal_analysis(currents):
    expected = nodal_currents()
    measured = [currents[name] for name in ladder.LEGS] + [currents["iterm"]]
    for name, value, reference in zip(ladder.LEGS + ["iterm"], measured, expected):
        print(f"{name}: extracted {value * 1e6:.5f} uA, nodal {reference * 1e6:.5f} uA")
    assert measured == pytest.approx(expected, rel=0.002)
    assert currents["iin"] == pytest.approx(sum(measured), rel=1e-6)
