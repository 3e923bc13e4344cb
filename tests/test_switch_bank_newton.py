# Switch bank: Newton at the cold corners

"""Until the drivers were redrawn, the switch ladder bench fell back to gmin
stepping at -40 C: at sf, -40 C, 1.98 V every one of its 133 solutions did.
Two properties of the drawn bank cure it (doc/runs.md, "Newton on the switch
bank"): every driver's drain faces its output, and no driver NMOS has the
least length. These tests hold both on the cell as signoff extracts it, and
run the bench at that point under signoff's own settings."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from luflad.switch_sizes import SIZES

ROOT = Path(__file__).resolve().parents[1]
DRIVERS = ["nand_n", "nand_p", "inverter_n", "inverter_p", "power_down_n", "power_down_p"]
LEAST_LENGTH = 0.15             # um, the kit's least for nfet_01v8
RUN_LIMIT = 600
COLD_POINT = ["--corner", "sf", "--at", "temp=-40", "--at", "vdd=1.98"]
FALLBACKS = ["gmin stepping", "source stepping", "Transient op"]

# Rank of a driver net: the rails, the NAND's inner node, then the outputs
RANKS = {"VDD": 0, "VSS": 0, "NAND": 1, "ENSB": 2, "ENS": 2, "PDB": 2}


def net_rank(node):
    """The rank of an extracted node by its net's name, or None for a node off the drivers."""
    net = node.split("__")[0].upper()
    match = re.fullmatch(r"(VDD|VSS|NAND|ENSB|ENS|PDB)\d*", net)
    return RANKS[match.group(1)] if match else None


def driver_devices(netlist):
    """The extracted devices whose drain and source are both driver nets."""
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        drain, source = net_rank(words[1]), net_rank(words[3])
        if drain is not None and source is not None:
            found.append((words[0], words[1], words[3], drain, source))
    return found


def test_driver_sizes_keep_off_the_least_length():
    for key in DRIVERS:
        size = SIZES[key]
        print(f"{key}: {size.kind} W = {size.width} um, L = {size.length} um, {size.fingers} finger")
        assert size.fingers == 1
        if size.kind == "nfet_01v8":
            assert size.length > LEAST_LENGTH


def test_driver_drains_face_their_outputs(signoff_extract):
    netlist = signoff_extract("switch_bank", RUN_LIMIT).read_text()
    devices = driver_devices(netlist)
    backward = [name for name, _, _, drain, source in devices if drain <= source]
    print(f"{len(devices)} driver devices, {len(backward)} with the drain on the rail side: {backward[:6]}")
    assert len(devices) == 38
    assert not backward


def test_rank_reads_extracted_node_names():
    assert net_rank("ensb5__a_12844_1926t0") == 2
    assert net_rank("VSS__label4xt280") == 0
    assert net_rank("nand3") == 1
    assert net_rank("LEG3__label11xt35") is None
    netlist = "X1 VSS__label4xt1 CODE0 nand0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25\n"
    assert driver_devices(netlist)[0][3:] == (0, 1)


def test_bench_settles_without_fallback_at_the_cold_point(tmp_path):
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    out = tmp_path / "sim"
    print("running switch_ladder at sf, -40 C, 1.98 V with signoff sim")
    result = subprocess.run([signoff, "sim", "signoff/vga6.toml", "switch_ladder", *COLD_POINT, "--samples", "0",
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=RUN_LIMIT)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    logs = list(out.glob("spec/switch_ladder/*/run.log"))
    assert len(logs) == 1, f"expected one run log under {out}, found {logs}"
    log = logs[0].read_text()
    sweeps = log.count("No. of Data Rows : 64")
    print(f"{logs[0].parent.name}: {sweeps} sweeps of 64 codes; "
          + ", ".join(f"{name}: {log.count(name)}" for name in FALLBACKS))
    assert sweeps == 2
    for name in FALLBACKS:
        assert name not in log
