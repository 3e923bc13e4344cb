# Switch bank size table

"""The one size table of the switch bank, read by its layout and by the
script that writes its schematic. Widths and lengths are in um."""

from luflad.layout.mosfet import Size

BITS = 6

SIZES = {
    # Transmission gates at VX: the NMOS conducts, the PMOS is kept small
    "switch_n": Size("nfet_01v8", 8.0, 0.15, 20),
    "switch_p": Size("pfet_01v8", 4.0, 0.15, 1),
    # Drivers: one finger each, so that every drain faces its output, and
    # NMOS longer than the least length; see "Newton on the switch bank" in
    # doc/runs.md
    # NAND of CODEk and PDB; its NMOS pair is in series
    "nand_n": Size("nfet_01v8", 1.0, 0.25, 1),
    "nand_p": Size("pfet_01v8", 2.0, 0.15, 1),
    # Inverter after the NAND, driving the other polarity
    "inverter_n": Size("nfet_01v8", 1.0, 0.25, 1),
    "inverter_p": Size("pfet_01v8", 2.0, 0.15, 1),
    # PD inverter shared by all bits
    "power_down_n": Size("nfet_01v8", 1.0, 0.25, 1),
    "power_down_p": Size("pfet_01v8", 2.0, 0.15, 1),
}

PORTS = ([f"LEG{bit}" for bit in range(BITS)] + ["TERM", "S", "G"] + [f"CODE{bit}" for bit in range(BITS)]
         + ["PD", "VDD", "VSS"])
