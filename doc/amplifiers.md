# Amplifiers and bias

The three amplifiers of the signal path are one two-stage Miller design in three sizes, `opamp_a0`, `opamp_a1` and `opamp_a2`. The size table and the netlist are in `luflad/amplifier.py`. `cells/opamp.py` writes the three schematics from it into `cells/`, and `luflad/layout/opamp.py` draws the three layouts from the same netlist. `bias` is written by `cells/bias.py` and is a schematic only until its layout is drawn. The figures at the 30 points, the offset study and the path study are in `doc/runs.md`.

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

The first stage is a pfet_01v8_lvt input pair folded into cascoded NMOS sinks, with a cascoded PMOS mirror at the top that sums the two sides. Each sink carries half the tail plus one bias unit, so the top branch carries one unit. The output branch of the fold carries a floating class-AB control (Monticelli), a pfet_01v8_lvt and an nfet_01v8_lvt in parallel between the gates of the two output devices. Two stacks of diode-connected replicas at half a unit set the control's gates. Each stack's output replica is narrower than an output finger, so each finger carries 2.9 to 4.3 uA at tt. Each output gate has its own cap_mim_m3_1 Miller capacitor to OUT through a nulling resistor of two 20 kOhm high_po units, whose zero lifts the least phase margin by 12 to 14 degrees. A0 had one unit until its layout was drawn. The drawn cell's fold nodes then lost it about 10 degrees, and the second unit brought its least margin back to 64 degrees (`doc/runs.md`, "Amplifiers drawn").

The supply sets the device choices. At 1.62 V and -40 C the two output gates' source-gate voltages and the floating control must fit under the supply, and at 125 C the PMOS output's source-gate voltage must still leave room for the top current source and its cascode. Both output devices and the floating control are therefore LVT. The output PMOS runs at a high current density (2/0.5 um a finger), and each PMOS of the control and its replica sits in its own well on its source. The top devices' drain voltage is set by a drop of six 20 kOhm units above a replica of their cascode, so that it follows the bias current and not a threshold.

Every NMOS current unit is an nfet_01v8 of 8/8 um, and each sink of A0 and A1 is four of them, so that the sinks add less to the input offset than the input pair does (see Offset). The kit scales a device's mismatch by 1/sqrt(mult) and ignores m=, so the schematics write mult= equal to m= on every device of several fingers.

| Size | Input devices, each | Well of the input pair | Tail | Sinks, each | Output fingers | Miller capacitors | Nulling resistor |
|---|---|---|---|---|---|---|---|
| `opamp_a0` | 8 x 60/2 um, 960 um2 | VDD | 15 uA | 10 uA | 8 | two of 15 x 15 um | 40 kOhm |
| `opamp_a1` | 8 x 60/2 um, 960 um2 | VDD | 15 uA | 10 uA | 13 | two of 15.5 x 15.5 um | 40 kOhm |
| `opamp_a2` | 8 x 15/2 um, 240 um2 | the common source | 5 uA | 5 uA | 4 | two of 15.5 x 15.5 um | 40 kOhm |

`bias` is a beta-multiplier reference in weak inversion with one high_po unit of 27.4 kOhm, NMOS cascodes on its core, three cascoded LVT PMOS outputs, a start-up that kicks both gate lines and is held off by a sense device once the core runs, and clamps for PD. Its current follows n Ut ln(8)/R, so it rises with temperature.

## Layout

Each amplifier is drawn in four rows, with the channels that join them between the rows.

| Row, from the bottom | Devices |
|---|---|
| 1 | The NMOS bias lines, the class-AB control and its stack, the output NMOS, the PD clamps and the PD inverter |
| 2 | The PMOS tail, bias and cascodes, the top mirror, the output PMOS and the PD clamps in one well on VDD, then the three floating PMOS, each in its own well on its own source |
| 3 | The folding sinks with their NMOS cascodes, right under the input pair, so that the two fold nodes stay short |
| 4 | The input pair in its rings, and the resistor units with the two Miller capacitors over them |

The input pair, the folding sinks and the top mirror are each drawn as units in ABBA order with a dummy at each end, so that each side's centroid is the pair's. The input units have two fingers that share one drain, and the sink and top units one finger. The dummies are tied to the pair's body. The input pair sits in an n-tap ring on its well, VDD in A0 and A1 and the common source in A2, as the schematic ties that well, and in a substrate ring to VSS outside it. The top mirror has the same two rings on VDD, and the sinks a substrate ring. Two n-tap columns cross each input pair between its units, at the same distance from the middle. A0's and A1's fingers of 60 um with taps only above and below them would break the latch-up rule LU.3 (15 um). The generator adds the columns to any ringed group of fingers over 14 um, so A2's pair of 15 um has them too, although it would pass without. Every other part of a row has a substrate strip under it, and each PMOS well an n-tap strip under and over its devices. Each strip and ring reaches its track at least every 10 um, and the rings' sides and columns carry a met1 strap. A device whose finger would be taller than 16 um is drawn with its fingers split, so the three floating PMOS of 32/1 um are two fingers of 16/1 um each, which LVS merges.

The resistor units of a series chain are folded so that each inner node joins two neighbours on the same side. The two Miller capacitors sit over the middle of the resistor units on met3 and met4, the one of gate_p under the one of gate_n. Each capacitor's met4 top plate is on its output gate and its met3 bottom plate on its nulling resistor, so that the plate nearer the substrate hangs on the lower impedance. The spare resistor units are dummies, shorted on met1 and tied to the substrate strip under them.

Every net holds one met2 track in a channel. A source or gate reaches its track on a met1 stub, a drain or a capacitor plate on a met3 stub. A net that uses more than one channel, and every port, climbs a met3 spine in the column right of the rows. The ports leave on met3 at the top edge of the cell. The rows, units and channels come from the size table, so a new size is drawn by `make layout` without new coordinates. The router stops with an error that names the net when a stub finds no free place.

| Cell | Size | Area |
|---|---|---|
| `opamp_a0` | 120.34 x 151.30 um | 18,207 um2 |
| `opamp_a1` | 122.17 x 151.30 um | 18,484 um2 |
| `opamp_a2` | 108.67 x 132.07 um | 14,351 um2 |

The three cells take seven to nine times the plan's 45 x 45 um each. The 60 um input fingers, the one-row pattern and the free room beside the shorter rows take most of it, and a denser drawing is still to come.

## Offset

The three offset-sigma rows are missed, and each has an open row in `signoff/pending`. Over signoff's 40 samples at tt, 27 C, 1.8 V, the schematics of A0, A1 and A2 read 0.629, 0.571 and 1.435 mV against their targets of 0.5, 0.5 and 1 mV, and the drawn cells 0.598, 0.571 and 1.700 mV (`doc/runs.md`, "Amplifiers drawn"). The systematic offsets are met, within 0.13 mV at all 30 points.

The input-referred offset of A0 and A1 is the sum in quadrature of three groups of devices. Each share below uses the kit's own threshold coefficient from `models_global.spice`.

| Group | Coefficient | Share in A0 and A1 | Where the share comes from |
|---|---|---|---|
| Input pair, pfet_01v8_lvt, 960 um2 a device | 10.89 mV um, times a gate gain of 0.912 | 0.453 mV | The pair study measures the gate gain, and the kit's formula times that gain gives the share (`doc/runs.md`, "Pair mismatch") |
| Folding sinks, nfet_01v8, 4 units of 8/8 um | 3.356 mV um | 0.27 mV | The sensitivity run of `doc/runs.md` gave 0.31 mV with a coefficient of 3.9 mV um, scaled here to the kit's |
| Top mirror, pfet_01v8 | 5.856 mV um | 0.29 mV | The same run gave 0.25 mV with 5.0 mV um, scaled here to the kit's |
| All three | | 0.60 mV | Sum in quadrature, against 0.629 and 0.571 mV from the samples |

The gate gain is the gate shift of a diode-connected device per volt of its threshold. The kit's pfet_01v8_lvt bins have a negative mobility coefficient ua, so a higher threshold raises the mobility and gives back about 9% of the shift. The pair study's effective coefficient of 9.9 mV um is the kit's 10.89 times that gain. The sensitivity run's 11.6 mV um for pfet_01v8_lvt came from one scratch draw of 40 samples, and is not used here.

A2's input pair has a quarter of the area, and its gate gain of 0.911 gives it 0.905 mV. Its first stage has a third of A0's gm, so its sinks and top mirror weigh three times as much, 1.2 mV against A0's 0.40 mV. With the pair that makes 1.50 mV, against the samples' 1.435 mV.

At code 63 the bench's 40 samples put VOUT - VCM at a mean of +0.30 mV and a sigma of 1.94 mV (`signoff sim signoff/vga6.toml amplifiers --schematic --corner tt --at temp=27 --at vdd=1.8`, run on 2026-12-25, the figure read from each sample's `run.log`), so the mean plus three sigma is 6.1 mV against the specification's 10 mV row (`vga6:spec:output_offset`). The bench's VX is an ideal source, so the divider's 0.60 mV of the plan's budget is not in it. With it in quadrature the sigma is 2.03 mV and the mean plus three sigma 6.4 mV. The block's own 80 samples and `make mc` decide the row.

## Headroom

The headroom run of `doc/runs.md` read |VDS| - |VDSAT| of every amplifier device that is not diode-connected, at the 30 points. The floating source of the mirror branch (`floating_mirror_n` and `floating_mirror_p`) runs in triode at ss, -40 C, 1.62 V, with 16 mV across it. The mirror side's NMOS cascode (`cascode_n_mirror`) keeps 8.7 mV at sf, 125 C, 1.62 V, and the output side's PMOS cascode of A0 and A2 17 mV at fs, 125 C, 1.62 V. The rows still hold there: the DC gain reads at least 78.3 dB and the systematic offset stays within 0.13 mV.

## Benches

| Bench | Contents | Figures |
|---|---|---|
| `benches/amplifiers.sp` | A0 with RIN, RS and RF0, the ladder at code 63, A1 with RF, CF of 2.5 pF (two capacitors of 25 um a side) and RC, A2 following S into G, the bias, 3.4 pF for the switch bank on S and on G, and the load. Its netlist is `benches/amplifier_path.spice` | each amplifier's gain at 1 Hz and at 1 MHz, its phase margin and crossover, A1's peaking, the path's bandwidth and peaking, the capacitance at S (`s_capacitance_pf`) and A2's part of it (`a2_s_capacitance_pf`) |
| `benches/amplifier_offsets.sp` | The same netlist at its operating point alone, so that the 40 mismatch samples of the offset rows need no AC analysis | offsets, supply current active and with PD high |
| `benches/studies/a1_heavy_s.sp` | The same netlist with a capacitor added to S so that S holds 8.5 pF, the plan's full load, run only by `signoff sim` | A1's peaking, phase margin and crossover, the path's bandwidth and peaking |
| `benches/studies/signal_path.sp` | The same path with the switch bank in place of its capacitance, run only by `signoff sim`, with the drawn ladder and bank extracted unless you give `--schematic` | bandwidth, peaking, supply current, VOUT - VCM |
| `benches/studies/bias_reference.sp` | The bias alone, run outside signoff at each corner | IB0 over temperature and supply, the cell's current, start-up, PD |
| `benches/studies/pair_mismatch.py` | Writes a deck of 40 copies of each device pair at tt_mm, run by `make studies` | the pair sigma of an nfet written with m= and one instance a finger, and of the input pairs of A0, A1 and A2, each with its gate gain, its drawn threshold sigma and the kit's figure |

RIN, RF0 and RF are eight 20 kOhm units each, two groups of four in parallel in series, and RS and RC sixteen. The groups are written by `cells/resistor_groups.py` into `cells/resistor_groups.spice`, which the benches include, so the unit's length comes from the resistor generator. The loop gain of each amplifier is measured by a voltage and then a current injection at its inverting input, T = (Tv Ti - 1)/(Tv + Ti + 2), and the phase margin is 180 degrees plus the phase of T where |T| = 1. The open-loop gain is read during the same voltage injection, where nothing else drives the amplifier's output, and the gain-bandwidth is |A| at 1 MHz times 1 MHz.

S holds the bank's 3.4 pF and the inputs of A1 and A2, about 5 pF in all, so `target_a1_peaking` is judged at that load and not at the plan's 8.5 pF. The study `a1_heavy_s` shows the margin left at 8.5 pF (`doc/runs.md`, "Capacitance at S, and A1's loop with 8.5 pF"). The bench sweeps the path at 100 points a decade, because 20 points a decade read a peaking of 1.01 dB as 0.9966 dB (`doc/runs.md`, "The path lines on a known loop").

To run the bench while designing, build the layouts and netlists with `make layout netlists` and use `signoff sim signoff/vga6.toml amplifiers`, with `--corner` and `--at` as for the other benches. It then runs the drawn amplifiers as signoff extracts them, and `--schematic` runs their schematics. The studies run the same way at the points you name, for example `signoff sim signoff/vga6.toml a1_heavy_s --schematic --at temp=-40,27,125 --at vdd=1.62,1.98` for all 30 points.
