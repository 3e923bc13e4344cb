# Pair mismatch study deck

import importlib.util
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "studies" / "pair_mismatch.py"
COPIES = 6                      # of the input pair, for a quick run
SIGMA_TOLERANCE = 1e-4          # relative, against Python's sample sigma


def load_study():
    spec = importlib.util.spec_from_file_location("pair_mismatch", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_deck_holds_every_copy_at_its_seed():
    deck = load_study().render(7)
    assert ".options seed=7" in deck
    for name, count in (("fold", 40), ("split", 40), ("input", 40), ("follower", 40)):
        copies = re.findall(rf"^x{name}\d+ .* pair_{name}$", deck, re.M)
        print(f"{name}: {len(copies)} copies")
        assert len(copies) == count


def test_fold_pair_is_written_with_m_alone_and_split_pair_as_instances():
    deck = load_study().render(1)
    fold = deck[deck.index(".subckt pair_fold"):deck.index(".ends pair_fold")]
    split = deck[deck.index(".subckt pair_split"):deck.index(".ends pair_split")]
    assert fold.count("m=16") == 2 and "mult" not in fold
    assert len(re.findall(r"^xa\d+ ", split, re.M)) == 16 and " m=" not in split


@pytest.mark.parametrize("seed", ["two", "1.5", ""])
def test_garbled_seed_is_refused(tmp_path, seed):
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "deck.sp"), "--seed", seed],
                            capture_output=True, text=True)
    assert result.returncode != 0 and not (tmp_path / "deck.sp").exists()


def test_missing_output_is_refused():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode != 0


def test_printed_sigma_against_the_copies(tmp_path, ngspice):
    # Print every copy's difference too, and take its sample sigma in Python
    deck = load_study().render(3, names=["input"], copies=COPIES)
    deck = deck.replace(".endc", "print input_mv\n.endc")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    (tmp_path / "models.spice").write_text(f".lib {kit} tt_mm\n")
    (tmp_path / "deck.sp").write_text(deck)
    output = ngspice(tmp_path, "deck.sp", 300)
    printed = float(re.search(r"^input_sigma_mv = (\S+)", output, re.M).group(1))
    rows = re.findall(r"^(\d+)\s+(\S+)\s*$", output, re.M)
    values = [float(value) for _, value in rows]
    assert len(values) == COPIES
    expected = statistics.stdev(values)
    print(f"input pair over {COPIES} copies: {printed:.6f} mV printed, {expected:.6f} mV from the copies")
    assert printed == pytest.approx(expected, rel=SIGMA_TOLERANCE)
