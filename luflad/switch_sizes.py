# Switch bank size table

"""The one size table of the switch bank, read by its layout and by the
script that writes its schematic. Widths and lengths are in um."""

from luflad.layout.mosfet import Size

BITS = 6

SIZES = {
    # Transmission gates at VX: the NMOS conducts, the PMOS is kept small
    "switch_n": Size("nfet_01v8", 8.0, 0.15, 20),
    "switch_p": Size("pfet_01v8", 4.0, 0.15, 1),
    # NAND of CODEk and PDB; its NMOS pair is in series
    "nand_n": Size("nfet_01v8", 1.0, 0.15, 2),
    "nand_p": Size("pfet_01v8", 2.0, 0.15, 2),
    # Inverter after the NAND, driving the other polarity
    "inverter_n": Size("nfet_01v8", 1.0, 0.15, 2),
    "inverter_p": Size("pfet_01v8", 2.0, 0.15, 2),
    # PD inverter shared by all bits
    "power_down_n": Size("nfet_01v8", 1.0, 0.15, 2),
    "power_down_p": Size("pfet_01v8", 2.0, 0.15, 2),
}

PORTS = ([f"LEG{bit}" for bit in range(BITS)] + ["TERM", "S", "G"] + [f"CODE{bit}" for bit in range(BITS)]
         + ["PD", "VDD", "VSS"])
