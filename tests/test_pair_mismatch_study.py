# Pair mismatch study deck

import importlib.util
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "studies" / "pair_mismatch.py"
RECORDED = ROOT / "tests" / "cases" / "pair_mismatch_seed1.txt"
COPIES = 6                      # of each pair, for a quick run
SIGMA_TOLERANCE = 1e-4          # relative, against Python's sample sigma
GAIN_TOLERANCE = 0.005          # absolute, against the gains below

# Gate shift per volt of threshold of each pair at its operating point, tt, 27 C.
# The lvt bins have a negative ua, so a higher threshold raises the mobility and
# the diode's gate gives back about 9% of the step.
GAINS = {"fold": 1.002, "split": 1.002, "input": 0.912, "follower": 0.911}


def load_study():
    spec = importlib.util.spec_from_file_location("pair_mismatch", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def gain_agrees(name, gain):
    return abs(gain - GAINS[name]) <= GAIN_TOLERANCE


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


def test_kit_figure_of_each_pair():
    study = load_study()
    # Take the kit's formula, with its nfet geometry factor at 4/8 um
    hand = {"fold": 3.356 / math.sqrt(32) * 1.02625 * 1.00075 * math.sqrt(2),
            "split": 3.356 / math.sqrt(32) * 1.02625 * 1.00075 * math.sqrt(2 / 16),
            "input": 10.89 / math.sqrt(120) * math.sqrt(2 / 8),
            "follower": 10.89 / math.sqrt(30) * math.sqrt(2 / 8)}
    for name, (_, devices, _, _) in study.PAIRS.items():
        figure = study.kit_sigma_mv(devices)
        print(f"{name}: {figure:.4f} mV from the kit")
        assert figure == pytest.approx(hand[name], rel=1e-6)


def test_deck_steps_each_probe_copy_apart():
    study = load_study()
    deck = study.render(1)
    for name, (_, devices, _, _) in study.PAIRS.items():
        steps = re.findall(rf"^alter @m\.x{name}_probe\.x([ab])\d+\.\S+\[delvto\] = (\S+)$", deck, re.M)
        print(f"{name}: {len(steps)} probe fingers stepped")
        assert sorted(steps) == sorted([("a", "0.5m"), ("b", "-0.5m")] * len(devices))
    assert deck.index("alter @m") < deck.index("\nop\n")


def test_gain_times_drawn_sigma_explains_each_pair(tmp_path, ngspice):
    study = load_study()
    # Print the follower's every finger too, at full precision
    fingers = len(study.PAIRS["follower"][1])
    model = study.PAIRS["follower"][1][0].split()[0]
    prints = [f"print @m.xfollower{copy}.x{side}{finger}.m{model}[delvto]"
              for copy in range(1, COPIES + 1) for side in "ab" for finger in range(1, fingers + 1)]
    deck = study.render(3, copies=COPIES).replace("set numdgt=6", "set numdgt=9")
    deck = deck.replace(".endc", "\n".join(prints) + "\n.endc")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    (tmp_path / "models.spice").write_text(f".lib {kit} tt_mm\n")
    (tmp_path / "deck.sp").write_text(deck)
    output = ngspice(tmp_path, "deck.sp", 300)

    # Read and explain every pair
    results = study.read_results(output)
    assert list(results) == list(study.PAIRS)
    assert study.report(results)
    for name, result in results.items():
        devices = study.PAIRS[name][1]
        assert result["kit_sigma_mv"] == pytest.approx(study.kit_sigma_mv(devices), rel=1e-5)
        assert gain_agrees(name, result["gain"])
        assert result["expected_sigma_mv"] == pytest.approx(result["gain"] * result["kit_sigma_mv"], rel=1e-6)

    # Check the follower's drawn sigma against its fingers
    shifts = [1000 * float(value) for value in re.findall(r"^@m\.xfollower\d+\.\S+\[delvto\] = (\S+)", output, re.M)]
    assert len(shifts) == 2 * fingers * COPIES
    sides = [statistics.mean(shifts[start:start + fingers]) for start in range(0, len(shifts), fingers)]
    drawn = statistics.stdev([a - b for a, b in zip(sides[0::2], sides[1::2])])
    printed = results["follower"]["drawn_sigma_mv"]
    print(f"follower drawn sigma: {printed:.6f} mV printed, {drawn:.6f} mV from the fingers")
    assert printed == pytest.approx(drawn, rel=SIGMA_TOLERANCE)


def test_recorded_run_is_explained():
    study = load_study()
    results = study.read_results(RECORDED.read_text())
    assert list(results) == list(study.PAIRS)
    assert study.report(results)
    for name, result in results.items():
        assert gain_agrees(name, result["gain"])


def test_gain_limit():
    cases = {"just inside above": 0.9159, "just inside below": 0.9061,
             "just past above": 0.9161, "just past below": 0.9059, "unity": 1.0}
    verdicts = {case: gain_agrees("follower", gain) for case, gain in cases.items()}
    print(", ".join(f"{case}: {'agrees' if verdict else 'refused'}" for case, verdict in verdicts.items()))
    assert verdicts == {case: case.startswith("just inside") for case in cases}


@pytest.mark.parametrize("margin", [0.049, 0.051, -0.049, -0.051])
def test_sigma_just_inside_or_past_tolerance(tmp_path, margin):
    study = load_study()
    assert study.EXPLAINED_TOLERANCE == 0.05
    text = RECORDED.read_text()
    result = study.read_results(text)["follower"]

    # Move the follower's sigma to the margin off gain times drawn
    sigma = result["gain"] * result["drawn_sigma_mv"] * (1 + margin)
    text = re.sub(r"^follower_sigma_mv = \S+", f"follower_sigma_mv = {sigma:.6e}", text, flags=re.M)
    (tmp_path / "run.txt").write_text(text)
    run = subprocess.run([sys.executable, str(SCRIPT), "--read", str(tmp_path / "run.txt")],
                         capture_output=True, text=True)
    print(run.stdout)
    assert run.returncode == (0 if abs(margin) < 0.05 else 1)


@pytest.mark.parametrize("change", ["missing", "garbled", "doubled", "zero", "empty"])
def test_missing_or_garbled_figure_is_refused(tmp_path, change):
    text = RECORDED.read_text()
    line = re.search(r"^input_gain = .*$", text, re.M).group(0)
    text = {"missing": text.replace(line + "\n", ""),
            "garbled": text.replace(line, "input_gain = 9.1l9192e-01"),
            "doubled": text + line + "\n",
            "zero": text.replace(line, "input_gain = 0.000000e+00"),
            "empty": ""}[change]
    (tmp_path / "run.txt").write_text(text)
    run = subprocess.run([sys.executable, str(SCRIPT), "--read", str(tmp_path / "run.txt")],
                         capture_output=True, text=True)
    print(f"{change}: {run.stderr.strip()}")
    assert run.returncode != 0 and "cannot read" in run.stderr


def test_read_of_absent_output_is_refused(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), "--read", str(tmp_path / "absent.txt")],
                         capture_output=True, text=True)
    print(run.stderr.strip())
    assert run.returncode != 0
