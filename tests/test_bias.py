# Bias reference

import importlib.util
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "bias.spice"
NOMINAL = 2.5e-6
NOMINAL_TOLERANCE = 0.10
MATCH_LIMIT = 0.01
POWER_DOWN_LIMIT = 10e-9
STARTUP_TOLERANCE = 0.01        # of the steady current, 40 us into the transient
STOPPED = 1e-9
RUN_LIMIT = 120

LOADS = """\
vsense{name}{index} {name}{index} load_{name}{index} 0
xload{name}{index} load_{name}{index} load_{name}{index} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
"""

NOMINAL_DECK = """\
* bias at tt, 27 C, 1.8 V: outputs, power-down and start-up
.lib {kit} tt
.include bias.spice
.include bias_without_startup.spice
.temp 27
vdd vdd 0 1.8
vpd_high pd_high 0 1.8
vpd_released pd_released 0 pwl(0 1.8 5u 1.8 5.01u 0)
xrunning running0 running1 running2 0 vdd 0 bias
xoff off0 off1 off2 pd_high vdd_off 0 bias
vdd_off vdd_off 0 1.8
xreleased released0 released1 released2 pd_released vdd 0 bias
xbare bare0 bare1 bare2 pd_released vdd 0 bias_without_startup
{loads}
.control
op
let off_supply = -i(vdd_off)
{prints}
echo "off_supply = $&off_supply"
tran 50n 45u
meas tran released_end find i(vsensereleased0) at=40u
meas tran bare_end find i(vsensebare0) at=40u
meas tran running_end find i(vsenserunning0) at=40u
echo "released_end = $&released_end"
echo "bare_end = $&bare_end"
echo "running_end = $&running_end"
.endc
.end
"""

RAMP_DECK = """\
* bias at ss, -40 C, 1.62 V: start from a supply ramp
.lib {kit} ss
.include bias.spice
.temp -40
vramp ramp 0 pwl(0 0 10u 1.62)
vsteady steady 0 1.62
xramp ramp0 ramp1 ramp2 0 ramp 0 bias
xsteady steady0 steady1 steady2 0 steady 0 bias
{loads}
.control
tran 50n 45u
meas tran ramp_end find i(vsenseramp0) at=40u
meas tran steady_end find i(vsensesteady0) at=40u
let threshold = 0.9 * steady_end
meas tran ramp_time when i(vsenseramp0)=threshold rise=1
echo "ramp_end = $&ramp_end"
echo "steady_end = $&steady_end"
echo "ramp_time = $&ramp_time"
.endc
.end
"""


def kit():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def loads(*names):
    return "".join(LOADS.format(name=name, index=index) for name in names for index in range(3))


def without_startup(text):
    """The cell renamed, with every device on the start-up's own nets dropped."""
    kept = []
    for line in text.splitlines():
        nets = line.split()[1:5] if line.startswith("x") else []
        if line.startswith("xstartup_") or "kick" in nets:
            continue
        if line.startswith((".subckt", ".ends")):
            line = re.sub(r"\bbias\b", "bias_without_startup", line)
        kept.append(line)
    return "\n".join(kept) + "\n"


def figures(output):
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+)\s*=\s*(\S+)", output, re.M)}


def run(folder, deck, ngspice):
    (folder / "bias.spice").write_text(SCHEMATIC.read_text())
    (folder / "bias_without_startup.spice").write_text(without_startup(SCHEMATIC.read_text()))
    (folder / "bias.sp").write_text(deck)
    return figures(ngspice(folder, "bias.sp", RUN_LIMIT))


@pytest.fixture(scope="module")
def nominal(tmp_path_factory, ngspice):
    prints = "\n".join(f'let running{index} = i(vsenserunning{index})\necho "running{index} = $&running{index}"'
                       for index in range(3))
    deck = NOMINAL_DECK.format(kit=kit(), loads=loads("running", "off", "released", "bare"), prints=prints)
    return run(tmp_path_factory.mktemp("bias_nominal"), deck, ngspice)


def test_outputs_are_nominal_and_match(nominal):
    outputs = [nominal[f"running{index}"] for index in range(3)]
    print("outputs at tt, 27 C, 1.8 V: " + ", ".join(f"IB{index} {value * 1e6:.4f} uA"
                                                     for index, value in enumerate(outputs)))
    spread = (max(outputs) - min(outputs)) / NOMINAL
    print(f"spread {spread * 100:.4f}% of {NOMINAL * 1e6} uA")
    for value in outputs:
        assert value == pytest.approx(NOMINAL, rel=NOMINAL_TOLERANCE)
    assert spread < MATCH_LIMIT


def test_power_down_draws_under_10_na(nominal):
    print(f"supply current with PD high: {nominal['off_supply'] * 1e9:.4f} nA")
    assert abs(nominal["off_supply"]) < POWER_DOWN_LIMIT


def test_supply_ramp_starts_at_ss_cold_low_supply(tmp_path, ngspice):
    found = run(tmp_path, RAMP_DECK.format(kit=kit(), loads=loads("ramp", "steady")), ngspice)
    print(f"ss, -40 C, 1.62 V: IB0 reaches 90% at {found['ramp_time'] * 1e6:.2f} us of the 10 us ramp, "
          f"{found['ramp_end'] * 1e6:.4f} uA at 40 us, steady supply {found['steady_end'] * 1e6:.4f} uA")
    assert found["steady_end"] > 0.5 * NOMINAL
    assert found["ramp_end"] == pytest.approx(found["steady_end"], rel=STARTUP_TOLERANCE)


def test_core_stays_off_without_its_startup(nominal):
    full, bare = (set(re.findall(r"^x(\w+)", text, re.M))
                  for text in (SCHEMATIC.read_text(), without_startup(SCHEMATIC.read_text())))
    print(f"dropped for the bare cell: {', '.join(sorted(full - bare))}")
    assert full - bare and all(name.startswith("startup_") or name == "clamp_kick" for name in full - bare)
    print(f"IB0 40 us after PD falls: {nominal['released_end'] * 1e6:.4f} uA with the start-up, "
          f"{nominal['bare_end'] * 1e9:.4f} nA without it, {nominal['running_end'] * 1e6:.4f} uA steady")
    assert nominal["released_end"] == pytest.approx(nominal["running_end"], rel=STARTUP_TOLERANCE)
    assert abs(nominal["bare_end"]) < STOPPED


# Writer

def load_writer():
    """A fresh copy of cells/bias.py, so that a test may change its output count."""
    spec = importlib.util.spec_from_file_location("bias_writer", ROOT / "cells" / "bias.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("outputs", [1, 2, 3, 4])
def test_ports_follow_the_output_count(outputs):
    writer = load_writer()
    writer.OUTPUTS = outputs
    lines = writer.render().splitlines()
    ports = next(line.split()[2:] for line in lines if line.startswith(".subckt"))
    nodes = {field for line in lines if line.startswith("x")
             for field in line.split()[1:] if "=" not in field and not field.startswith("sky130")}
    print(f"{outputs} outputs: ports {' '.join(ports)}; unconnected {sorted(set(ports) - nodes)}")
    assert ports == [f"IB{index}" for index in range(outputs)] + ["PD", "VDD", "VSS"]
    assert set(ports) <= nodes


@pytest.mark.parametrize("outputs", [0, -1, 2.5, "3", None, True])
def test_output_count_under_one_is_refused(outputs):
    writer = load_writer()
    writer.OUTPUTS = outputs
    with pytest.raises(ValueError) as error:
        writer.render()
    print(f"OUTPUTS = {outputs!r}: refused, {error.value}")


def test_title_names_a_beta_multiplier():
    title = load_writer().render().splitlines()[0]
    print(f"title: {title}")
    assert "beta-multiplier reference in weak inversion" in title
