# SKY130 layers and rules

# Database unit and manufacturing grid (um)
DBU = 0.001
GRID = 0.005

# GDS layer numbers (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_resistor": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5_label": (72, 5),
    "met5_pin": (72, 16),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "lvtn": (125, 44),
}

# Precision poly resistor (sky130_fd_pr__res_high_po_0p69)
RESISTOR_WIDTH = 0.69
RESISTOR_TERMINAL = 2.08       # poly beyond the marker at each end, slot plus 0.08
RESISTOR_SLOT = (0.19, 2.0)    # licon slot, width and length
RESISTOR_MIN_LENGTH = 0.5

# Kit model of the high_po body and heads at 30 C (combined continuous model)
SHEET_RESISTANCE = 325.0       # ohm per square
WIDTH_OFFSET = -0.001          # rbody_dw at the typical corner
LENGTH_OFFSET = 0.247          # leff = l + 0.247
HEAD_SHEET = 345.8312          # rhead_ps, both heads together
HEAD_WIDTH_OFFSET = 0.1558
BODY_TC1 = 0.514e-3            # per K, body only
BODY_TC2 = 0.122e-5            # per K squared
MODEL_TNOM = 30.0

# Extraction values of the kit's Magic tech file (ohm per square, ohm per cut)
LI_SHEET = 12.8
MET1_SHEET = 0.125
MET2_SHEET = 0.125
MCON_RESISTANCE = 9.3
VIA1_RESISTANCE = 4.5

# Spacing rules used by the generators
POLY_SPACING = 0.21            # poly.2
RESISTOR_TO_DIFF = 0.48        # poly.9
RPM_ENCLOSURE = 0.2            # rpm.3
NPC_ENCLOSURE = 0.1
PSDM_ENCLOSURE = 0.2
PSDM_TAP_ENCLOSURE = 0.125     # psd.5b
LICON = 0.17
LICON_SPACING = 0.17
TAP_LICON_ENCLOSURE = 0.12
LI_ENCLOSURE = 0.08
MCON = 0.17
MCON_SPACING = 0.19
MET1_MCON_ENCLOSURE = 0.06
MET1_MCON_SIDE = 0.03            # m1.4, on every side
VIA1 = 0.15
VIA1_ENCLOSURE = 0.085
MET_WIDTH = 0.32               # wires on met1 and met2 in the generators
MET_SPACING = 0.28

# Transistor rules used by the MOSFET generator
DIFF_SPACING = 0.27            # difftap.3
TRANSISTOR_MIN_WIDTH = 0.42    # difftap.2
GATE_ENDCAP = 0.13             # poly.8
POLY_TO_DIFF = 0.075           # poly.4
DIFF_LICON_ENCLOSURE = 0.06    # licon.5c, taken on every side
LICON_TO_GATE = 0.055          # licon.11
POLY_LICON_TO_DIFF = 0.235     # licon.14 with psdm.5a, the larger for pdiff
POLY_LICON_ENCLOSURE = 0.08    # licon.8a, taken on every side
NPC_POLY_LICON_ENCLOSURE = 0.1 # licon.9
MET1_MIN_AREA = 0.083          # m1.6
LI_MIN_AREA = 0.0561           # li.6
IMPLANT_ENCLOSURE = 0.125      # nsd.5a and psd.5a
IMPLANT_WIDTH = 0.38           # nsd.1 and psd.1
NWELL_PDIFF_ENCLOSURE = 0.18   # difftap.8
NWELL_NTAP_ENCLOSURE = 0.18    # difftap.10
NWELL_TO_NDIFF = 0.34          # difftap.9
NWELL_TO_PTAP = 0.13           # difftap.11
NWELL_WIDTH = 0.84             # nwell.1
NWELL_SPACING = 1.27           # nwell.2a
LVTN_GATE_ENCLOSURE = 0.18     # lvtn.4b
MET1_VIA1_ENCLOSURE = 0.055    # via.4a
MET1_VIA1_END = 0.085          # via.5a, on two opposite sides
VIA1_SPACING = 0.17            # via.2
MET2_VIA1_ENCLOSURE = 0.055    # m2.4
MET2_VIA1_END = 0.085          # m2.5
MET2_MIN_AREA = 0.0676         # m2.6
VIA2 = 0.2
VIA2_SPACING = 0.2             # via2.2
MET2_VIA2_ENCLOSURE = 0.04     # via2.4
MET2_VIA2_END = 0.085          # via2.4a
MET3_VIA2_ENCLOSURE = 0.065    # m3.4
MET3_WIDTH = 0.3               # m3.1
MET3_SPACING = 0.3             # m3.2
VIA3 = 0.2
VIA3_SPACING = 0.2             # via3.2
MET3_VIA3_ENCLOSURE = 0.06     # via3.4
MET3_VIA3_END = 0.09           # via3.5
MET4_VIA3_ENCLOSURE = 0.065    # m4.3
MET4_WIDTH = 0.3               # m4.1
MET4_SPACING = 0.3             # m4.2
VIA4 = 0.8
VIA4_SPACING = 0.8             # via4.2
MET4_VIA4_ENCLOSURE = 0.19     # via4.4
MET5_VIA4_ENCLOSURE = 0.31     # m5.3
MET5_SPACING = 1.6             # m5.2
MET1_MIN_WIDTH = 0.14          # m1.1
MET1_MIN_SPACING = 0.14        # m1.2
MET2_MIN_WIDTH = 0.14          # m2.1
MET2_MIN_SPACING = 0.14        # m2.2
LI_WIDTH = 0.17                # li.1
LI_SPACING = 0.17              # li.3

# MIM capacitor rules (sky130_fd_pr__cap_mim_m3_1)
CAPM_WIDTH = 1.0               # capm.1
CAPM_SPACING = 0.84            # capm.2a
MIM_PLATE_SPACING = 1.2        # capm.2b, also met3 to a bottom plate in the KLayout deck
MET3_CAPM_ENCLOSURE = 0.14     # capm.3
CAPM_VIA3_ENCLOSURE = 0.14     # capm.4
CAPM_TO_VIA3 = 0.14            # capm.5
CAPM_TO_VIA2 = 0.14            # capm.8, 0.1 in Magic
CAPM_TO_MET3 = 0.5             # capm.11, met3 not over the capm
MET4_MIN_AREA = 0.24           # m4.4a

# The kit's cap_mim_m3_1 generator draws sides of 2 to 30 um (wmin and wmax in
# libs.tech/magic/sky130A.tcl), which is tighter than capm.1's least width of 1 um.
MIM_SIDES = (2.0, 30.0)        # um

# Least gate length of each device, from the kit's model bins
MIN_LENGTH = {
    "nfet_01v8": 0.15,
    "pfet_01v8": 0.15,
    "nfet_01v8_lvt": 0.15,
    "pfet_01v8_lvt": 0.35,
}
