# Shared test fixtures

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest


def run_ngspice(folder, deck, limit):
    """Run one deck in batch mode on one thread in its own folder; return the output."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running ngspice in {folder}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=limit)
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    assert result.returncode == 0, output[-4000:]
    assert not re.search(r"^\s*error", output, re.I | re.M), output[-4000:]
    return result.stdout


@pytest.fixture(scope="session")
def ngspice():
    return run_ngspice


def run_signoff_extract(cell, limit):
    """Extract one cell with signoff extract; return the path of its netlist."""
    root = Path(__file__).resolve().parents[1]
    path = root / "build" / "extracted" / f"{cell}.spice"
    print(f"extracting {cell} with signoff extract")
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    result = subprocess.run([signoff, "extract", "signoff/vga6.toml", cell], cwd=root,
                            capture_output=True, text=True, timeout=limit)
    assert result.returncode == 0, result.stdout + result.stderr
    assert path.is_file(), f"signoff extract wrote no {path}"
    return path


@pytest.fixture(scope="session")
def signoff_extract():
    return run_signoff_extract
