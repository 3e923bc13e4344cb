# SKY130 layers and rules

# Database unit and manufacturing grid (um)
DBU = 0.001
GRID = 0.005

# GDS layer numbers (layer, datatype)
LAYERS = {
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
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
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
VIA1 = 0.15
VIA1_ENCLOSURE = 0.085
MET_WIDTH = 0.32               # wires on met1 and met2 in the generators
MET_SPACING = 0.28
