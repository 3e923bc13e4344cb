# Switch bank steering

import os
import re
from pathlib import Path

import pytest

from luflad.switch_sizes import BITS

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "switch_bank.spice"
CODES = [0, 21, 42, 63]
VX, STEP = 0.6, 0.001
ON_LIMIT = 50.0
OFF_LIMIT = 1e6
RUN_LIMIT = 600

DECK = """\
* switch bank steering at every bit, both PD states
.lib {kit} tt
.include switch_bank.spice
.temp 27
.options reltol=1e-6 abstol=1e-15
vdd vdd 0 1.8
vs s 0 {vx}
vg g 0 {vx}
vterm term 0 {vx}
{legs}
{codes}
vpd pd 0 0
xdut leg0 leg1 leg2 leg3 leg4 leg5 term s g code0 code1 code2 code3 code4 code5 pd vdd 0 switch_bank
.control
{runs}
.endc
.end
"""


def deck():
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    legs = "\n".join(f"vleg{bit} leg{bit} 0 {VX}" for bit in range(BITS))
    codes = "\n".join(f"vcode{bit} code{bit} 0 0" for bit in range(BITS))
    runs = []
    for power_down in (0, 1):
        for code in CODES:
            runs.append(f"alter vpd dc = {1.8 * power_down}")
            runs += [f"alter vcode{bit} dc = {1.8 if code >> bit & 1 else 0}" for bit in range(BITS)]
            for bit, source in enumerate([f"vleg{bit}" for bit in range(BITS)] + ["vterm"]):
                runs += [f"alter {source} dc = {VX + STEP}", "op",
                         "let to_s = i(vs)", "let to_g = i(vg)",
                         f'echo "steer pd={power_down} code={code} bit={bit} s=$&to_s g=$&to_g"',
                         f"alter {source} dc = {VX}"]
    return DECK.format(kit=kit, vx=VX, legs=legs, codes=codes, runs="\n".join(runs))


@pytest.fixture(scope="module")
def steering(tmp_path_factory, ngspice):
    folder = tmp_path_factory.mktemp("switch_bank_steering")
    (folder / "switch_bank.spice").write_text(SCHEMATIC.read_text())
    (folder / "steering.sp").write_text(deck())
    output = ngspice(folder, "steering.sp", RUN_LIMIT)
    found = {}
    for match in re.finditer(r"^steer pd=(\d) code=(\d+) bit=(\d) s=(\S+) g=(\S+)$", output, re.M):
        power_down, code, bit = (int(text) for text in match.groups()[:3])
        found[(power_down, code, bit)] = (float(match[4]), float(match[5]))
    assert len(found) == 2 * len(CODES) * (BITS + 1), output[-2000:]
    return found


def resistance(current):
    return STEP / current if current > 0 else float("inf")


@pytest.mark.parametrize("power_down", [0, 1])
def test_each_leg_goes_to_s_only_when_its_bit_is_set_and_pd_is_low(steering, power_down):
    for code in CODES:
        for bit in range(BITS):
            to_s, to_g = (resistance(current) for current in steering[(power_down, code, bit)])
            on_s = bool(code >> bit & 1) and not power_down
            print(f"PD {power_down}, code {code:2d}, bit {bit}: {to_s:.3g} ohm to S, {to_g:.3g} ohm to G")
            on, off = (to_s, to_g) if on_s else (to_g, to_s)
            assert on < ON_LIMIT
            assert off > OFF_LIMIT


@pytest.mark.parametrize("power_down", [0, 1])
def test_termination_always_goes_to_g(steering, power_down):
    for code in CODES:
        to_s, to_g = (resistance(current) for current in steering[(power_down, code, BITS)])
        print(f"PD {power_down}, code {code:2d}, TERM: {to_s:.3g} ohm to S, {to_g:.3g} ohm to G")
        assert to_g < ON_LIMIT
        assert to_s > OFF_LIMIT
