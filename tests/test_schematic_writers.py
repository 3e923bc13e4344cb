# Schematic writers

import importlib.util
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from luflad.layout.mosfet import Size

ROOT = Path(__file__).resolve().parents[1]
AMPLIFIERS = ["opamp_a0", "opamp_a1", "opamp_a2"]
SINGLE_FILE_WRITERS = ["bias", "switch_bank", "r2r_ladder", "mosfet_examples"]


def load(script):
    """A fresh copy of one writer script, so that a test may edit its tables."""
    spec = importlib.util.spec_from_file_location(script, ROOT / "cells" / f"{script}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def verdict(generator, name):
    """Render one amplifier; return 'written' or the refusal."""
    try:
        text = generator.render(name)
    except ValueError as error:
        return f"refused, {error}"
    assert f".ends {name}" in text
    return "written"


def check_cases(field, cases, name="opamp_a1"):
    """Render one amplifier with each value of one field; cases map a value to whether it is refused."""
    for value, refused in cases:
        generator = load("opamp")
        generator.SIZES[name] = replace(generator.SIZES[name], **{field: value})
        reading = verdict(generator, name)
        print(f"{name} {field} {value!r}: {reading}")
        assert reading.startswith("refused") == refused
        if refused:
            assert reading.startswith(f"refused, {name}: ")


def refusal_line(capsys, call):
    """Run a writer's main that must refuse its --out; return its one line on stderr."""
    with pytest.raises(SystemExit) as stop:
        call()
    error = capsys.readouterr().err
    print(f"exit {stop.value.code}: {error.strip()}")
    assert stop.value.code not in (0, None)
    assert len(error.strip().splitlines()) == 1
    return error


# Amplifier size table

def test_well_is_vdd_or_tail_exactly():
    check_cases("well", [("VDD", False), ("tail", False), ("vdd", True), ("Tail", True), ("VDD ", True),
                         ("", True), (None, True)])


def test_well_message_names_the_entry():
    generator = load("opamp")
    generator.SIZES["opamp_a1"] = replace(generator.SIZES["opamp_a1"], well="vdd")
    with pytest.raises(ValueError) as error:
        generator.render("opamp_a1")
    print(f"refused: {error.value}")
    assert str(error.value) == "opamp_a1: well 'vdd' must be 'VDD' or 'tail'"


def test_miller_side_within_the_kit_limits():
    check_cases("miller", [(2.0, False), (1.995, True), (30.0, False), (30.005, True), (15.5, False),
                           (15e-6, True), (-15.0, True), (0.0, True), (15.0001, True), (float("nan"), True),
                           ("15", True), (None, True), (True, True)])


def test_miller_message_names_the_rule():
    generator = load("opamp")
    generator.SIZES["opamp_a0"] = replace(generator.SIZES["opamp_a0"], miller=1.995)
    with pytest.raises(ValueError, match="wmin") as error:
        generator.render("opamp_a0")
    print(f"refused: {error.value}")


def test_nulling_at_least_one_unit():
    check_cases("nulling", [(1, False), (3, False), (0, True), (-1, True), (1.5, True), ("2", True),
                            (None, True), (True, True)])


def test_top_is_whole_and_even():
    check_cases("top", [(2, False), (4, False), (3, True), (1, True), (0, True), (-2, True), (2.0, True),
                        ("2", True)])


def test_counts_are_whole_and_positive():
    # Keep the sink at half the tail plus one unit, so that each count is refused for itself
    check_cases("output", [(1, False), (13, False), (0, True), (-4, True), (4.5, True), ("13", True), (None, True)])
    check_cases("tail", [(0, True), (-2, True), (6.0, True), ("6", True)], name="opamp_a0")
    for tail, sink in ((2, 2), (0, 1), (-2, 0)):
        generator = load("opamp")
        generator.SIZES["opamp_a0"] = replace(generator.SIZES["opamp_a0"], tail=tail, sink=sink)
        reading = verdict(generator, "opamp_a0")
        print(f"opamp_a0 tail {tail}, sink {sink}: {reading}")
        assert reading.startswith("refused") == (tail < 1)
    check_cases("sink", [(4, False), (4.0, True), ("4", True), (None, True)], name="opamp_a0")


def test_input_is_a_size_the_kit_allows():
    cases = [(Size("pfet_01v8_lvt", 60.0, 2.0, 8), False), (Size("pfet_01v8_lvt", 60.0, 0.3, 8), True),
             (Size("pfet_01v8_lvt", 60.0, 2.0, 0), True), (Size("pfet_lvt", 60.0, 2.0, 8), True),
             (Size("pfet_01v8_lvt", 60.001, 2.0, 8), True), (("pfet_01v8_lvt", 60.0, 2.0, 8), True), (None, True)]
    check_cases("input", cases)


def test_size_table_entries_are_amplifiers():
    generator = load("opamp")
    generator.SIZES["opamp_a1"] = ("pfet_01v8_lvt", "VDD", 6, 4, 2, 13, 15.5, 2)
    reading = verdict(generator, "opamp_a1")
    print(f"opamp_a1 as a tuple: {reading}")
    assert reading.startswith("refused, opamp_a1: ")


def test_shared_devices_are_sizes_the_kit_allows():
    cases = {"top": (("pfet_01v8", 16.0, 2.0), True),
             "unit_n": (Size("nfet_01v8", 8.0, -8.0), True),
             "output_n": (Size("nfet_01v8_lvt", 0.3, 0.5), True),
             "floating_p": (Size("pfet_01v8_lvt", 32.0, 1.0), False)}
    for key, (value, refused) in cases.items():
        generator = load("opamp")
        generator.SHARED[key] = value
        reading = verdict(generator, "opamp_a0")
        print(f"shared {key} {value!r}: {reading}")
        assert reading.startswith("refused") == refused
        if refused:
            assert key in reading


def test_missing_shared_device_fails():
    generator = load("opamp")
    del generator.SHARED["top"]
    with pytest.raises((KeyError, ValueError)) as error:
        generator.render("opamp_a0")
    print(f"without the shared top device: refused, {error.value!r}")


def test_refused_table_writes_nothing(tmp_path):
    generator = load("opamp")
    generator.SIZES["opamp_a2"] = replace(generator.SIZES["opamp_a2"], well="vdd")
    for folder in (tmp_path / "new", tmp_path):
        with pytest.raises(ValueError) as error:
            generator.main(["--out", str(folder)])
        written = sorted(path.name for path in tmp_path.rglob("*"))
        print(f"--out {folder.name}: refused, {error.value}; files there: {written}")
        assert not (tmp_path / "new").exists()
        assert written == []


# Command lines

def test_opamp_out_naming_a_file(tmp_path, capsys):
    path = tmp_path / "netlists.spice"
    path.write_text("kept\n")
    error = refusal_line(capsys, lambda: load("opamp").main(["--out", str(path)]))
    assert "folder" in error
    assert path.read_text() == "kept\n" and sorted(tmp_path.iterdir()) == [path]


@pytest.mark.parametrize("script", SINGLE_FILE_WRITERS)
def test_single_file_out_naming_a_folder(script, tmp_path, capsys):
    error = refusal_line(capsys, lambda: load(script).main(["--out", str(tmp_path)]))
    assert "file" in error
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("script", ["opamp"] + SINGLE_FILE_WRITERS)
def test_out_that_cannot_be_made(script, tmp_path, capsys):
    blocker = tmp_path / "blocker"
    blocker.write_text("kept\n")
    out = blocker / "netlists" if script == "opamp" else blocker / "netlists" / f"{script}.spice"
    refusal_line(capsys, lambda: load(script).main(["--out", str(out)]))
    assert blocker.read_text() == "kept\n" and sorted(tmp_path.iterdir()) == [blocker]


@pytest.mark.parametrize("script, out", [("opamp", "netlists.spice"), ("bias", ".")])
def test_refusal_from_the_command_line(script, out, tmp_path):
    (tmp_path / "netlists.spice").write_text("kept\n")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, str(ROOT / "cells" / f"{script}.py"), "--out", out], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=60)
    print(f"cells/{script}.py --out {out}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1 and "Traceback" not in result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["netlists.spice"]


def test_writers_make_new_folders(tmp_path):
    folder = tmp_path / "new" / "netlists"
    generator = load("opamp")
    generator.main(["--out", str(folder)])
    for name in AMPLIFIERS:
        assert (folder / f"{name}.spice").read_text() == generator.render(name)
    for script in SINGLE_FILE_WRITERS:
        writer = load(script)
        path = tmp_path / "single" / f"{script}.spice"
        writer.main(["--out", str(path)])
        assert path.read_text() == writer.render()
    print(f"written: {sorted(path.name for path in tmp_path.rglob('*.spice'))}")


# Committed schematics

@pytest.mark.parametrize("name", AMPLIFIERS + ["bias"])
def test_committed_schematic_matches_its_writer(name):
    if name == "bias":
        text = load("bias").render()
    else:
        text = load("opamp").render(name)
    print(f"cells/{name}.spice: {len(text.splitlines())} lines")
    assert (ROOT / "cells" / f"{name}.spice").read_text() == text
