# Amplifiers drawn against their schematics

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ["a0_vos_mv", "a1_vos_mv", "a2_vos_mv"]
POINT = ["--corner", "tt", "--at", "temp=27", "--at", "vdd=1.8", "--samples", "0"]
RUN_LIMIT = 900

# A layout asymmetry of the input pair shows as a systematic offset the schematic lacks; hold
# the difference to a sixth of the 0.3 mV offset rows.
DIFFERENCE_LIMIT = 0.05         # mV


def offsets(folder, schematic):
    """Run the offset bench through signoff sim at tt, 27 C, 1.8 V; return its printed figures."""
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    command = [signoff, "sim", "signoff/vga6.toml", "amplifier_offsets", *POINT, "--out", str(folder)]
    if schematic:
        command.append("--schematic")
    print(f"running {' '.join(command[1:])}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=RUN_LIMIT)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return read_figures(result.stdout)


def read_figures(text):
    """The bench's 'name=value' figures from the first line signoff sim prints for a run."""
    lines = [line for line in text.splitlines() if line.startswith("amplifier_offsets ")]
    if len(lines) != 1:
        raise ValueError(f"expected one line of figures, found {len(lines)}")
    figures = {}
    for field in lines[0].split(":", 1)[1].split(","):
        name, _, value = field.strip().partition("=")
        figures[name] = float(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"no figure for {', '.join(missing)}")
    return figures


def test_figure_reader_on_printed_lines():
    line = "amplifier_offsets tt temp=27.0 vdd=1.8: a0_vos_mv=-0.025, a1_vos_mv=0.019, a2_vos_mv=-0.06, idd_ua=173"
    assert read_figures("note\n" + line)["a1_vos_mv"] == 0.019
    for text in ("", line.replace("a2_vos_mv=-0.06, ", ""), line + "\n" + line, line.replace("-0.025", "x")):
        with pytest.raises(ValueError):
            read_figures(text)
    print("the reader takes one line of figures and refuses a missing, doubled or garbled one")


def test_systematic_offset_drawn_against_schematic(tmp_path):
    schematic = offsets(tmp_path / "schematic", True)
    drawn = offsets(tmp_path / "drawn", False)
    print("| Amplifier | Schematic (mV) | Drawn (mV) | Difference (mV) |")
    for name in FIGURES:
        print(f"| {name[:2].upper()} | {schematic[name]:+.6f} | {drawn[name]:+.6f} | "
              f"{drawn[name] - schematic[name]:+.6f} |")
    for name in FIGURES:
        assert abs(drawn[name] - schematic[name]) <= DIFFERENCE_LIMIT, name
