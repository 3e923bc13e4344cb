# Amplifiers and bias

The three amplifiers of the signal path are one two-stage Miller design in three sizes, `opamp_a0`, `opamp_a1` and `opamp_a2`. `cells/opamp.py` writes all three from one size table into `cells/`, and `bias` is written by `cells/bias.py`. Both are schematics only until their layout is drawn. Their figures at the 30 points, the offset study and the path study are in `doc/runs.md`.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | Non-inverting and inverting inputs, used at VX = 0.6 V |
| OUT | output | Class-AB output, sources and sinks |
| IBIAS | input | Bias current into an nfet diode, 2.5 uA nominal from one output of `bias` |
| PD | input | High turns every branch off and clamps every gate line to its rail |
| VDD, VSS | supply | 1.62 to 1.98 V, and ground |

`bias` has the ports IB0, IB1 and IB2 (each sources 2.5 uA at tt, 27 C into an amplifier's IBIAS), PD, VDD and VSS.

## Design

The first stage is a pfet_01v8_lvt input pair folded into cascoded NMOS sinks, with a cascoded PMOS mirror at the top that sums the two sides. Each sink carries half the tail plus one bias unit, so the top branch carries one unit. The output branch of the fold carries a floating class-AB control (Monticelli), a pfet_01v8_lvt and an nfet_01v8_lvt in parallel between the gates of the two output devices. Two stacks of diode-connected replicas at half a unit set the control's gates. Each stack's output replica is narrower than an output finger, so each finger carries 2.9 to 4.3 uA at tt. Each output gate has its own cap_mim_m3_1 Miller capacitor to OUT through a nulling resistor of 20 kOhm high_po units. A1 and A2 have two units, whose zero lifts their least phase margin by 12 to 14 degrees.

The supply sets the device choices. At 1.62 V and -40 C the two output gates' source-gate voltages and the floating control must fit under the supply, and at 125 C the PMOS output's source-gate voltage must still leave room for the top current source and its cascode. Both output devices and the floating control are therefore LVT. The output PMOS runs at a high current density (2/0.5 um a finger), and each PMOS of the control and its replica sits in its own well on its source. The top devices' drain voltage is set by a drop of six 20 kOhm units above a replica of their cascode, so that it follows the bias current and not a threshold.

Every NMOS current unit is an nfet_01v8 of 8/8 um, and each sink of A0 and A1 is four of them, so that the sinks add about 0.3 mV of input offset to the input pair's 0.45 mV. The kit scales a device's mismatch by 1/sqrt(mult) and ignores m=, so the schematics write mult= equal to m= on every device of several fingers.

| Size | Input devices, each | Well of the input pair | Tail | Sinks, each | Output fingers | Miller capacitors | Nulling resistor |
|---|---|---|---|---|---|---|---|
| `opamp_a0` | 8 x 60/2 um, 960 um2 | VDD | 15 uA | 10 uA | 8 | two of 15 x 15 um | 20 kOhm |
| `opamp_a1` | 8 x 60/2 um, 960 um2 | VDD | 15 uA | 10 uA | 13 | two of 15.5 x 15.5 um | 40 kOhm |
| `opamp_a2` | 8 x 15/2 um, 240 um2 | the common source | 5 uA | 5 uA | 4 | two of 15.5 x 15.5 um | 40 kOhm |

`bias` is a beta multiplier in weak inversion with one high_po unit of 27.4 kOhm, NMOS cascodes on its core, three cascoded LVT PMOS outputs, a start-up that kicks both gate lines and is held off by a sense device once the core runs, and clamps for PD. Its current follows n Ut ln(8)/R, so it rises with temperature.

## Benches

| Bench | Contents | Figures |
|---|---|---|
| `benches/amplifiers.sp` | A0 with RIN, RS and RF0, the ladder at code 63, A1 with RF, CF of 2.5 pF and RC, A2 following S into G, the bias, 3.4 pF for the switch bank on S and on G, and the load | offsets, supply current active and with PD high, each amplifier's gain at 1 Hz and at 1 MHz, its phase margin and crossover, A1's peaking, the path's bandwidth and peaking |
| `benches/studies/signal_path.sp` | The same path with the drawn switch bank, run only by `signoff sim` | bandwidth, peaking, supply current, VOUT - VCM |
| `benches/studies/bias_reference.sp` | The bias alone, run outside signoff at each corner | IB0 over temperature and supply, the cell's current, start-up, PD |
| `benches/studies/pair_mismatch.py` | Writes a deck of 40 copies of each device pair at tt_mm, run by `make studies` | the pair sigma of an nfet written with m= and one instance a finger, and of the input pairs of A0, A1 and A2 |

RIN, RF0 and RF are eight 20 kOhm units each, two groups of four in parallel in series, and RS and RC sixteen. The loop gain of each amplifier is measured by a voltage and then a current injection at its inverting input, T = (Tv Ti - 1)/(Tv + Ti + 2), and the phase margin is 180 degrees plus the phase of T where |T| = 1. The open-loop gain is read during the same voltage injection, where nothing else drives the amplifier's output, and the gain-bandwidth is |A| at 1 MHz times 1 MHz.

To run the bench while designing, use `signoff sim signoff/vga6.toml amplifiers --schematic`, with `--corner` and `--at` as for the other benches.
