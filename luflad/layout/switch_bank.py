# Switch bank layout

"""Seven slices side by side. A bit's slice holds its G gate at the bottom,
its drivers in a band across the middle, and its S gate at the top, drawn
as the G gate mirrored about a horizontal line. The middle slice holds the
termination gate and the PD inverter. Every gate's sources reach the met5
bus of its side (S on top, G at the bottom) through via stacks along its
source bar and a met4 strip beside the gate. A leg's drains are joined by a
met3 link that is fed at its midpoint from the bottom edge on met4. Slices
and gates are identical, so the gates differ only by their place along the
buses."""

from dataclasses import dataclass

import klayout.db as kdb

from luflad.layout import mosfet, rules, tap, vias
from luflad.layout.geometry import Canvas, snap
from luflad.switch_sizes import PORTS, SIZES

NAME = "switch_bank"
GATE = "switch_gate"
SLICES = [0, 1, 2, "term", 3, 4, 5]
SLICE_PITCH = 10.65

# Gate cell: NMOS at the origin, PMOS to its right in its own n-well
PMOS_X = 9.41
SOURCE_MET3 = (-0.55, -0.05)
SOURCE_MET4 = (-1.45, -0.05)
LINK_X = (0.5, 2.0)
LINK_VIAS_Y = (6.3, 7.75)
CODE_X = (4.575, 4.975)
BUS_EDGE = 1.5

# Driver finger widths, and how far a driver's gate bar reaches past its diffusion
DRIVER_N_WIDTH = 1.0
DRIVER_P_WIDTH = 2.0
GATE_BAR = 0.435

# Slice rows, from the bottom
G_GATE_Y = BUS_EDGE
VSS_Y = G_GATE_Y + 8.86
N_ROW_Y = VSS_Y + 0.78
GATE_ZONE = 1.4
N_TOP_Y = N_ROW_Y + DRIVER_N_WIDTH + GATE_BAR
P_ROW_Y = N_TOP_Y + GATE_ZONE + DRIVER_P_WIDTH + GATE_BAR
VDD_Y = P_ROW_Y + 0.5
S_GATE_Y = P_ROW_Y + 9.35
TOP_TAP_Y = S_GATE_Y + 0.85
MIDDLE_Y = N_TOP_Y + GATE_ZONE / 2
CODE_Y = MIDDLE_Y + 0.465
NWELL_Y = N_ROW_Y + DRIVER_N_WIDTH + 0.4
LINK_MIDDLE_Y = (G_GATE_Y + S_GATE_Y) / 2
TOP = S_GATE_Y + BUS_EDGE

# Driver columns in a slice
INVERTER_X = 2.4
NAND_A_X = 4.2
NAND_B_X = 6.0
EDGE_X = 9.75
PDB_VIA_X = 7.7
TIE_X = 8.0


# Sizes that the rows and columns above were laid out for, as (W, L, fingers)
FLOORPLAN_SIZES = {
    "switch_n": (8.0, 0.15, 20),
    "switch_p": (4.0, 0.15, 1),
    "nand_n": (DRIVER_N_WIDTH, 0.25, 1),
    "nand_p": (DRIVER_P_WIDTH, 0.15, 1),
    "inverter_n": (DRIVER_N_WIDTH, 0.25, 1),
    "inverter_p": (DRIVER_P_WIDTH, 0.15, 1),
    "power_down_n": (DRIVER_N_WIDTH, 0.25, 1),
    "power_down_p": (DRIVER_P_WIDTH, 0.15, 1),
}


def check_sizes(sizes):
    """Refuse a size table that this floorplan was not laid out for."""
    drawn = {key: (size.width, size.length, size.fingers) for key, size in sizes.items()}
    if drawn != FLOORPLAN_SIZES:
        changed = sorted(set(drawn) ^ set(FLOORPLAN_SIZES)
                         | {key for key in drawn if drawn[key] != FLOORPLAN_SIZES.get(key)})
        raise ValueError(f"the switch bank floorplan is laid out for {FLOORPLAN_SIZES}; "
                         f"the size table differs at {', '.join(changed)}")


@dataclass
class Gate:
    """The transmission gate cell and its terminals in its own coordinates."""
    cell: object
    nmos: mosfet.Placed
    pmos: mosfet.Placed


def place_cell(canvas, cell, x, y, mirror=False):
    transform = kdb.DCplxTrans(1.0, 0.0, mirror, x, y)
    canvas.cell.insert(kdb.DCellInstArray(cell.cell_index(), transform))


def moved(box, x, y, mirror=False):
    """A box of a cell placed at (x, y), mirrored about the x axis if asked."""
    x1, y1, x2, y2 = box
    if mirror:
        y1, y2 = -y2, -y1
    return (snap(x1 + x), snap(y1 + y), snap(x2 + x), snap(y2 + y))


def draw_gate(layout):
    """Draw the transmission gate cell once."""
    canvas = Canvas(layout, GATE)
    nmos = mosfet.place(canvas, mosfet.draw(layout, SIZES["switch_n"]), 0.0, 0.0)
    # Keep the PMOS at the gate end, near the band's n-well taps
    pmos_y = SIZES["switch_n"].width - SIZES["switch_p"].width
    pmos = mosfet.place(canvas, mosfet.draw(layout, SIZES["switch_p"]), PMOS_X, pmos_y)

    # Join sources and drains of the pair
    source = (nmos.source[0], nmos.source[1], pmos.source[2], nmos.source[3])
    canvas.box("met1", *source)
    canvas.box("met1", pmos.source[0], source[1], pmos.source[2], pmos.source[3])
    canvas.box("met2", nmos.drain[2], pmos.drain[1], pmos.drain[0], pmos.drain[3])

    # Stack the source bar up to met3, leaving gaps for the leg and code lines
    canvas.box("met2", *source)
    vias.array(canvas, source, "via1", rules.MET1_VIA1_END, rules.MET1_VIA1_END)
    gaps = [(LINK_X[0] - rules.MET3_SPACING, LINK_X[1] + rules.MET3_SPACING),
            (CODE_X[0] - rules.MET3_SPACING, CODE_X[1] + rules.MET3_SPACING)]
    edges = [gaps[0][1], gaps[1][0], gaps[1][1], source[2]]
    for left, right in zip(edges[0::2], edges[1::2]):
        piece = (left, SOURCE_MET3[0], right, SOURCE_MET3[1])
        canvas.box("met3", *piece)
        vias.array(canvas, (left, source[1], right, source[3]), "via2", rules.MET2_VIA2_END, 0.06)
        vias.array(canvas, piece, "via3", rules.MET3_VIA3_END, rules.MET3_VIA3_END)

    # Land the source on met4 beside the gate, off the drain plate, and on up to the met5 bus
    gap = (LINK_X[0] - rules.MET4_SPACING, LINK_X[1] + rules.MET4_SPACING)
    pad = (gap[1], SOURCE_MET4[0], source[2], SOURCE_MET4[1])
    canvas.box("met4", *pad)
    vias.array(canvas, pad, "via4", rules.MET4_VIA4_ENCLOSURE, rules.MET4_VIA4_ENCLOSURE)

    # Bring the drains up to the leg's met3 link
    link = (LINK_X[0], LINK_VIAS_Y[0], LINK_X[1], LINK_VIAS_Y[1])
    vias.array(canvas, link, "via2", rules.MET3_VIA2_ENCLOSURE, rules.MET2_VIA2_END)
    return Gate(canvas.cell, nmos, pmos)


def draw_driver(canvas, layout, key, x):
    """Place one driver column: NMOS on the N row, PMOS mirrored on the P row."""
    kind = {"inverter": ("inverter_n", "inverter_p"), "nand": ("nand_n", "nand_p"),
            "power_down": ("power_down_n", "power_down_p")}[key]
    n = mosfet.place(canvas, mosfet.draw(layout, SIZES[kind[0]]), x, N_ROW_Y)
    p = mosfet.place(canvas, mosfet.draw(layout, SIZES[kind[1]]), x, P_ROW_Y, mirror=True)

    # Join the two gates
    canvas.box("met1", n.gate[0], n.gate[1], n.gate[2], p.gate[3])
    return n, p


def via1(canvas, x, y):
    vias.stack(canvas, x, y, "met1", "met2")


def draw_slice(canvas, layout, gate, x0, bit):
    """Draw one slice with its left edge at x0; bit is a number or 'term'."""
    middle = MIDDLE_Y
    terminals = {}

    # G gate, and the S gate for a bit
    place_cell(canvas, gate.cell, x0, G_GATE_Y)
    g_nmos_gate = moved(gate.nmos.gate, x0, G_GATE_Y)
    g_pmos_gate = moved(gate.pmos.gate, x0, G_GATE_Y)
    if bit != "term":
        place_cell(canvas, gate.cell, x0, S_GATE_Y, mirror=True)
        s_nmos_gate = moved(gate.nmos.gate, x0, S_GATE_Y, mirror=True)
        s_pmos_gate = moved(gate.pmos.gate, x0, S_GATE_Y, mirror=True)

    # Leg link on met3 between the drains, fed at its middle from the bottom edge on met4
    link_bottom = G_GATE_Y + LINK_VIAS_Y[0] - rules.MET3_VIA2_ENCLOSURE
    link_top = (S_GATE_Y - LINK_VIAS_Y[0] + rules.MET3_VIA2_ENCLOSURE if bit != "term"
                else LINK_MIDDLE_Y + 0.5)
    canvas.box("met3", x0 + LINK_X[0], link_bottom, x0 + LINK_X[1], link_top)
    canvas.box("met4", x0 + LINK_X[0], 0.0, x0 + LINK_X[1], LINK_MIDDLE_Y + 0.5)
    vias.array(canvas, (x0 + LINK_X[0], LINK_MIDDLE_Y - 0.5, x0 + LINK_X[1], LINK_MIDDLE_Y + 0.5), "via3",
               rules.MET3_VIA3_END, rules.MET3_VIA3_END)
    terminals["leg"] = (x0 + LINK_X[0], 0.0, x0 + LINK_X[1], 1.0)

    # Keep the taps short, since every contact adds a node to the extracted netlist
    tap.draw_horizontal(canvas, "p", VSS_Y, x0 + 2.4, x0 + 5.4)
    tap.draw_horizontal(canvas, "n", VDD_Y, x0 + 5.0, x0 + 10.0)
    tap.draw_horizontal(canvas, "p", TOP_TAP_Y, x0 + 3.0, x0 + 6.0)
    nwell_x = (x0 + PMOS_X - rules.NWELL_PDIFF_ENCLOSURE, x0 + PMOS_X + gate.pmos.diffusion[2] - PMOS_X
               + rules.NWELL_PDIFF_ENCLOSURE)
    canvas.box("nwell", x0, NWELL_Y, x0 + SLICE_PITCH, VDD_Y + 0.385)
    canvas.box("nwell", nwell_x[0], G_GATE_Y + gate.pmos.diffusion[1], nwell_x[1], NWELL_Y)
    if bit != "term":
        canvas.box("nwell", nwell_x[0], VDD_Y, nwell_x[1], S_GATE_Y - gate.pmos.diffusion[1])

    if bit == "term":
        return draw_term_band(canvas, layout, x0, g_nmos_gate, g_pmos_gate, terminals)

    # Drivers
    inverter_n, inverter_p = draw_driver(canvas, layout, "inverter", x0 + INVERTER_X)
    nand_a_n, nand_a_p = draw_driver(canvas, layout, "nand", x0 + NAND_A_X)
    nand_b_n, nand_b_p = draw_driver(canvas, layout, "nand", x0 + NAND_B_X)

    # Tie VSS sources down to the rail
    for item in (inverter_n, nand_a_n):
        canvas.box("met1", item.source[0], VSS_Y, item.source[2], item.source[3])

    # Join the inverter's drains (ens) and take them up to the S gate's NMOS
    plate = inverter_n.drain
    ens_x = (plate[0] + plate[2]) / 2
    canvas.box("met2", plate[0], plate[1], plate[2], inverter_p.drain[3])
    up = s_nmos_gate[1] + (s_nmos_gate[3] - s_nmos_gate[1]) / 2
    canvas.box("met2", plate[0], inverter_p.drain[3] - 0.1, plate[2], up)
    via1(canvas, ens_x, up)

    # Take ens across on met3 and down to the G gate's PMOS
    ens_y = N_ROW_Y + 0.5
    vias.stack(canvas, ens_x, ens_y, "met2", "met3")
    vias.stack(canvas, x0 + EDGE_X, ens_y, "met2", "met3")
    canvas.box("met3", ens_x - 0.25, ens_y - 0.25, x0 + EDGE_X + 0.25, ens_y + 0.25)
    down = g_pmos_gate[1] + (g_pmos_gate[3] - g_pmos_gate[1]) / 2
    canvas.box("met2", x0 + EDGE_X - 0.185, down, x0 + EDGE_X + 0.185, ens_y)
    via1(canvas, x0 + EDGE_X, down)

    # Join the NAND outputs (ensb)
    b_plate = nand_b_n.drain
    ensb_x = (b_plate[0] + b_plate[2]) / 2
    canvas.box("met2", b_plate[0], b_plate[1], b_plate[2], nand_b_p.drain[3])
    p_row = (nand_a_p.drain[1] + nand_a_p.drain[3]) / 2
    canvas.box("met2", nand_a_p.drain[0], p_row - 0.15, x0 + EDGE_X + 0.185, p_row + 0.15)

    # Take ensb up to the S gate's PMOS and down to the G gate's NMOS
    up = s_pmos_gate[1] + (s_pmos_gate[3] - s_pmos_gate[1]) / 2
    canvas.box("met2", x0 + EDGE_X - 0.185, p_row - 0.15, x0 + EDGE_X + 0.185, up)
    via1(canvas, x0 + EDGE_X, up)
    canvas.box("met2", b_plate[0], down, b_plate[2], b_plate[1])
    via1(canvas, ensb_x, down)

    # Feed ensb to the inverter's gates, landing clear of the ens plate
    landing = max(inverter_n.gate[2], plate[2]) + 0.465
    canvas.box("met1", inverter_n.gate[2] - 0.1, middle - 0.13, landing + 0.16, middle + 0.13)
    via1(canvas, landing, middle)
    canvas.box("met2", landing - 0.16, middle - 0.13, b_plate[2], middle + 0.13)

    # Join the NAND's series pair (nand_mid)
    a_plate = nand_a_n.drain
    mid_y = nand_b_n.source[1] + 0.16
    mid_x = nand_b_n.source[0] + 0.085
    canvas.box("met2", a_plate[0], mid_y - 0.13, a_plate[2], a_plate[3])
    canvas.box("met2", a_plate[0], mid_y - 0.13, mid_x + 0.16, mid_y + 0.13)
    via1(canvas, mid_x, mid_y)

    # Bring PDB down from the met4 rail
    canvas.box("met1", nand_b_n.gate[2] - 0.1, middle - 0.13, x0 + PDB_VIA_X + 0.25, middle + 0.13)
    vias.stack(canvas, x0 + PDB_VIA_X, middle, "met1", "met3")
    draw_power_down_drop(canvas, x0 + PDB_VIA_X, middle)

    # Take the code input up to the top edge
    terminals["code"] = draw_input(canvas, x0, (nand_a_n.gate[0] + nand_a_n.gate[2]) / 2)
    return terminals


def draw_power_down_drop(canvas, x, y):
    """Run PDB on met3 from (x, y) up to the met4 rail over the VDD row."""
    canvas.box("met3", x - 0.25, y, x + 0.25, VDD_Y)
    vias.stack(canvas, x, VDD_Y, "met3", "met4")


def draw_input(canvas, x0, gate_x):
    """Run a gate's input on met3 from the band up to the top edge; return the pin box."""
    x = x0 + (CODE_X[0] + CODE_X[1]) / 2
    gate_x = snap(gate_x)
    canvas.box("met1", min(gate_x, x) - 0.16, CODE_Y - 0.13, max(gate_x, x) + 0.16, CODE_Y + 0.13)
    vias.stack(canvas, x, CODE_Y, "met1", "met3")
    canvas.box("met3", x0 + CODE_X[0], CODE_Y, x0 + CODE_X[1], TOP)
    return (x0 + CODE_X[0], TOP - 1.0, x0 + CODE_X[1], TOP)


def draw_term_band(canvas, layout, x0, g_nmos_gate, g_pmos_gate, terminals):
    """Draw the PD inverter and tie the termination gate on."""
    middle = MIDDLE_Y
    power_down_n, power_down_p = draw_driver(canvas, layout, "power_down", x0 + INVERTER_X)
    canvas.box("met1", power_down_n.source[0], VSS_Y, power_down_n.source[2], power_down_n.source[3])

    # Join the drains (PDB) and lift them to the met4 rail
    plate = power_down_n.drain
    canvas.box("met2", plate[0], plate[1], plate[2], power_down_p.drain[3])
    vias.stack(canvas, (plate[0] + plate[2]) / 2, middle, "met2", "met3")
    draw_power_down_drop(canvas, (plate[0] + plate[2]) / 2, middle)

    # Tie the NMOS gate to VDD and the PMOS gate to VSS
    down = g_nmos_gate[1] + (g_nmos_gate[3] - g_nmos_gate[1]) / 2
    canvas.box("met2", x0 + TIE_X - 0.16, down, x0 + TIE_X + 0.16, VDD_Y)
    via1(canvas, x0 + TIE_X, down)
    via1(canvas, x0 + TIE_X, VDD_Y)
    canvas.box("met1", g_pmos_gate[0], g_pmos_gate[1], g_pmos_gate[2], VSS_Y)

    terminals["code"] = draw_input(canvas, x0, (power_down_n.gate[0] + power_down_n.gate[2]) / 2)
    return terminals


def build(layout, sizes=SIZES):
    check_sizes(sizes)
    canvas = Canvas(layout, NAME)
    gate = draw_gate(layout)
    width = SLICE_PITCH * len(SLICES)
    pins = {}
    for index, bit in enumerate(SLICES):
        x0 = snap(index * SLICE_PITCH)
        terminals = draw_slice(canvas, layout, gate, x0, bit)
        if bit == "term":
            pins["TERM"] = terminals["leg"]
            pins["PD"] = terminals["code"]
            term_x = x0
        else:
            pins[f"LEG{bit}"] = terminals["leg"]
            pins[f"CODE{bit}"] = terminals["code"]

    # Rails and buses across the slices
    rail = rules.MET_WIDTH / 2
    vss = canvas.box("met1", 0.0, VSS_Y - rail, snap(width + 0.25), VSS_Y + rail)

    # Tap the substrate above the S gates too, since the band's n-well cuts them off from its taps
    canvas.box("met1", 0.2, TOP_TAP_Y - rail, snap(width + 0.25), TOP_TAP_Y + rail)
    via1(canvas, snap(width + 0.09), VSS_Y)
    via1(canvas, snap(width + 0.09), TOP_TAP_Y)
    canvas.box("met2", snap(width - 0.07), VSS_Y, snap(width + 0.25), TOP_TAP_Y)
    vdd = canvas.box("met1", 0.0, VDD_Y - rail, snap(width - 0.34), VDD_Y + rail)
    canvas.box("met4", 0.0, VDD_Y - 0.25, snap(width - 0.34), VDD_Y + 0.25)

    # Run the S and G buses on met5, as wide as the cell allows, since their length sets the spread
    half_gap = rules.MET5_SPACING / 2
    g_bus = canvas.box("met5", 0.0, 0.0, snap(width - 0.34), MIDDLE_Y - half_gap)
    s_bus = canvas.box("met5", 0.0, MIDDLE_Y + half_gap, snap(width - 0.34), TOP)

    # Label the ports
    centre = snap(term_x + gate.cell.dbbox().center().x)
    canvas.pin("S", centre - 1.0, s_bus[3] - 4.0, centre + 1.0, s_bus[3] - 2.0, metal="met5")
    canvas.pin("G", centre - 1.0, g_bus[1] + 2.0, centre + 1.0, g_bus[1] + 4.0, metal="met5")
    canvas.pin("VSS", term_x + 4.0, vss[1], term_x + 5.0, vss[3])
    canvas.pin("VDD", term_x + 4.0, vdd[1], term_x + 5.0, vdd[3])
    for port in PORTS:
        if port in ("S", "G", "VDD", "VSS"):
            continue
        canvas.pin(port, *pins[port], metal="met4" if port.startswith(("LEG", "TERM")) else "met3")

    # Put the lower left corner at the origin
    box = canvas.cell.dbbox()
    canvas.cell.transform(kdb.DTrans(-box.left, -box.bottom))
    return canvas.cell
