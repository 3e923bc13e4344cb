# Amplifier size table and netlist

import math
import numbers
from dataclasses import dataclass

from luflad.layout import mosfet
from luflad.layout.geometry import grid_um
from luflad.layout.mosfet import Size
from luflad.layout.resistor import unit_length
from luflad.layout.rules import MIM_SIDES as MILLER_SIDES

PORTS = ["INP", "INN", "OUT", "IBIAS", "PD", "VDD", "VSS"]
UNIT_CURRENT = 2.5e-6           # A, the current into IBIAS and of every bias unit
UNIT_RESISTANCE = 20e3          # ohm, one sky130_fd_pr__res_high_po_0p69 unit
RESISTOR = "sky130_fd_pr__res_high_po_0p69"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
WELLS = ("VDD", "tail")


@dataclass(frozen=True)
class Amplifier:
    """One size of the amplifier; currents are counted in bias units."""
    input: Size                 # each device of the input pair
    well: str                   # the input pair's body: VDD, or tail for the common source
    tail: int
    sink: int                   # each folding sink: half the tail plus one unit for the top branch
    top: int                    # fingers of each top device and of its cascode
    output: int                 # output fingers
    miller: float               # um, side of each of the two square MIM capacitors
    nulling: int                # resistor units in series with each MIM capacitor


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    size: Size


@dataclass(frozen=True)
class Resistor:
    """One resistor unit, its body on VSS."""
    name: str
    first: str
    last: str
    length: float


@dataclass(frozen=True)
class Capacitor:
    name: str
    top: str
    bottom: str
    side: float


# Devices shared by every size
SHARED = {
    # Long NMOS units, so that the folding sinks add little offset
    "unit_n": Size("nfet_01v8", 8.0, 8.0),
    "half_n": Size("nfet_01v8", 8.0, 16.0),
    "unit_p": Size("pfet_01v8", 8.0, 2.0),
    "half_p": Size("pfet_01v8", 8.0, 4.0),
    "cascode_n": Size("nfet_01v8", 8.0, 0.5),
    "cascode_gate_n": Size("nfet_01v8", 1.0, 10.0),
    "top": Size("pfet_01v8", 16.0, 2.0),
    "cascode_p": Size("pfet_01v8", 8.0, 0.5),
    "floating_p": Size("pfet_01v8_lvt", 32.0, 1.0),
    "floating_n": Size("nfet_01v8_lvt", 2.0, 1.0),
    "output_p": Size("pfet_01v8_lvt", 2.0, 0.5),
    "output_n": Size("nfet_01v8_lvt", 5.0, 0.5),
    # Narrower replicas of one output finger, so that each finger carries more than its stack
    "replica_p": Size("pfet_01v8_lvt", 0.7, 0.5),
    "replica_n": Size("nfet_01v8_lvt", 1.8, 0.5),
    "switch_n": Size("nfet_01v8", 0.42, 0.5),
    "switch_p": Size("pfet_01v8", 0.84, 0.5),
    "inverter_n": Size("nfet_01v8", 0.42, 0.15),
    "inverter_p": Size("pfet_01v8", 0.84, 0.15),
}
CASCODE_GATE_UNITS = 6          # resistor units that set the top devices' drain voltage

SIZES = {
    # Input devices of 960 um2 each, from the offset budget
    "opamp_a0": Amplifier(Size("pfet_01v8_lvt", 60.0, 2.0, 8), "VDD", tail=6, sink=4, top=2, output=8,
                          miller=15.0, nulling=2),
    "opamp_a1": Amplifier(Size("pfet_01v8_lvt", 60.0, 2.0, 8), "VDD", tail=6, sink=4, top=2, output=13,
                          miller=15.5, nulling=2),
    # A quarter of the area, the well on the common source so that less of it loads S
    "opamp_a2": Amplifier(Size("pfet_01v8_lvt", 15.0, 2.0, 8), "tail", tail=2, sink=2, top=2, output=4,
                          miller=15.5, nulling=2),
}


def check_device(label, size):
    if not isinstance(size, Size):
        raise ValueError(f"{label} {size!r} is not a Size")
    try:
        mosfet.check(size)
    except ValueError as error:
        raise ValueError(f"{label} {error}") from None


def check(name, size, shared):
    """Refuse an entry of the size table, or a shared device, that the amplifier or the kit cannot take."""
    for key, device in shared.items():
        check_device(f"shared device {key}:", device)

    # Entry, input pair and well
    if not isinstance(size, Amplifier):
        raise ValueError(f"{name}: {size!r} is not an Amplifier")
    check_device(f"{name}: input", size.input)
    if size.well not in WELLS:
        raise ValueError(f"{name}: well {size.well!r} must be 'VDD' or 'tail'")

    # Unit and finger counts
    for field, least in (("tail", 1), ("sink", 1), ("top", 2), ("output", 1), ("nulling", 1)):
        count = getattr(size, field)
        if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < least:
            raise ValueError(f"{name}: {field} {count!r} must be a whole number, at least {least}")
    if size.top % 2:
        raise ValueError(f"{name}: top {size.top} must be even, because each NMOS cascode has half its fingers")

    # The top branch carries one unit, half through each floating device, as the half-unit stacks assume
    if 2 * size.sink - size.tail != 2:
        raise ValueError(f"{name}: sink {size.sink} must be half the tail {size.tail} plus one unit")

    # Miller side
    miller = size.miller
    if isinstance(miller, bool) or not isinstance(miller, numbers.Real) or not math.isfinite(miller):
        raise ValueError(f"{name}: Miller side {miller!r} must be a number of um")
    least, most = MILLER_SIDES
    if not least <= miller <= most:
        raise ValueError(f"{name}: Miller side {miller:g} um is outside {least:g} to {most:g} um, the wmin and "
                         f"wmax of the kit's cap_mim_m3_1 (capm.1 alone allows 1 um)")
    grid_um(f"{name}: Miller side", miller)


def resistor_chain(name, first, last, units):
    """Units in series from first to last."""
    nodes = [first] + [f"{name}_{index}" for index in range(1, units)] + [last]
    length = unit_length(UNIT_RESISTANCE)
    return [Resistor(f"{name}{index}", nodes[index], nodes[index + 1], length) for index in range(units)]


def parts(name, size, shared):
    """The amplifier's devices in netlist order, with a comment string before each group."""
    check(name, size, shared)

    def unit(device, drain, gate, source, body, key, fingers=1):
        base = shared[key]
        return Transistor(device, drain, gate, source, body,
                          Size(base.kind, base.width, base.length, base.fingers * fingers))

    items = ["power-down inverter",
             unit("inverter_n", "pd_bar", "PD", "VSS", "VSS", "inverter_n"),
             unit("inverter_p", "pd_bar", "PD", "VDD", "VDD", "inverter_p"),
             "bias lines",
             unit("bias_n", "IBIAS", "IBIAS", "VSS", "VSS", "unit_n"),
             unit("bias_p_sink", "bias_p", "IBIAS", "VSS", "VSS", "unit_n"),
             unit("bias_p", "bias_p", "bias_p", "VDD", "VDD", "unit_p"),
             unit("cascode_n_source", "cascode_n", "bias_p", "VDD", "VDD", "half_p"),
             unit("cascode_n_diode", "cascode_n", "cascode_n", "VSS", "VSS", "cascode_gate_n"),
             "PMOS cascode gate, a resistor drop above a replica of the cascode",
             unit("cascode_p_sink", "cascode_p", "IBIAS", "VSS", "VSS", "half_n"),
             unit("cascode_p_diode", "cascode_p", "cascode_p", "cascode_p_drop", "VDD", "cascode_p")]
    items += resistor_chain("cascode_p_resistor", "VDD", "cascode_p_drop", CASCODE_GATE_UNITS)
    items += ["input pair",
              unit("tail", "tail", "bias_p", "VDD", "VDD", "unit_p", size.tail),
              Transistor("input_inn", "fold_inn", "INN", "tail", size.well, size.input),
              Transistor("input_inp", "fold_inp", "INP", "tail", size.well, size.input),
              "folding sinks and their cascodes",
              unit("sink_inn", "fold_inn", "IBIAS", "VSS", "VSS", "unit_n", size.sink),
              unit("sink_inp", "fold_inp", "IBIAS", "VSS", "VSS", "unit_n", size.sink),
              unit("cascode_n_mirror", "mirror_low", "cascode_n", "fold_inn", "VSS", "cascode_n", size.top // 2),
              unit("cascode_n_output", "gate_n", "cascode_n", "fold_inp", "VSS", "cascode_n", size.top // 2),
              "top mirror, the summing side",
              unit("top_mirror", "top_mirror", "mirror_high", "VDD", "VDD", "top", size.top),
              unit("top_output", "top_output", "mirror_high", "VDD", "VDD", "top", size.top),
              unit("cascode_p_mirror", "mirror_high", "cascode_p", "top_mirror", "VDD", "cascode_p", size.top),
              unit("cascode_p_output", "gate_p", "cascode_p", "top_output", "VDD", "cascode_p", size.top),
              "floating current source in the mirror branch, and the class-AB control; each PMOS in its own well",
              unit("floating_mirror_p", "mirror_low", "class_ab_p", "mirror_high", "mirror_high", "floating_p"),
              unit("floating_mirror_n", "mirror_high", "class_ab_n", "mirror_low", "VSS", "floating_n"),
              unit("class_ab_p", "gate_n", "class_ab_p", "gate_p", "gate_p", "floating_p"),
              unit("class_ab_n", "gate_p", "class_ab_n", "gate_n", "VSS", "floating_n"),
              "class-AB gate stacks at half a unit, each a narrower replica of an output finger over a floating device",
              unit("stack_p_output", "stack_p", "stack_p", "VDD", "VDD", "replica_p"),
              unit("stack_p_floating", "class_ab_p", "class_ab_p", "stack_p", "stack_p", "floating_p"),
              unit("stack_p_sink", "class_ab_p", "IBIAS", "VSS", "VSS", "half_n"),
              unit("stack_n_output", "stack_n", "stack_n", "VSS", "VSS", "replica_n"),
              unit("stack_n_floating", "class_ab_n", "class_ab_n", "stack_n", "VSS", "floating_n"),
              unit("stack_n_source", "class_ab_n", "bias_p", "VDD", "VDD", "half_p"),
              "output stage",
              unit("output_p", "OUT", "gate_p", "VDD", "VDD", "output_p", size.output),
              unit("output_n", "OUT", "gate_n", "VSS", "VSS", "output_n", size.output),
              "Miller capacitors, the top plate on the output gate and the bottom plate on the nulling resistor",
              Capacitor("miller_p", "gate_p", "miller_p", size.miller),
              Capacitor("miller_n", "gate_n", "miller_n", size.miller)]
    items += resistor_chain("nulling_p", "OUT", "miller_p", size.nulling)
    items += resistor_chain("nulling_n", "OUT", "miller_n", size.nulling)
    items += ["power-down clamps on every gate line",
              unit("clamp_bias_n", "IBIAS", "PD", "VSS", "VSS", "switch_n"),
              unit("clamp_cascode_n", "cascode_n", "PD", "VSS", "VSS", "switch_n"),
              unit("clamp_class_ab_n", "class_ab_n", "PD", "VSS", "VSS", "switch_n"),
              unit("clamp_gate_n", "gate_n", "PD", "VSS", "VSS", "switch_n"),
              unit("clamp_bias_p", "bias_p", "pd_bar", "VDD", "VDD", "switch_p"),
              unit("clamp_cascode_p", "cascode_p", "pd_bar", "VDD", "VDD", "switch_p"),
              unit("clamp_class_ab_p", "class_ab_p", "pd_bar", "VDD", "VDD", "switch_p"),
              unit("clamp_mirror", "mirror_high", "pd_bar", "VDD", "VDD", "switch_p"),
              unit("clamp_gate_p", "gate_p", "pd_bar", "VDD", "VDD", "switch_p")]
    return items
