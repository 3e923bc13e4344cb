# luflad VGA6

VGA6 is a programmable-gain line driver for SKY130 at 1.8 V. It scales a single-ended signal around a reference VCM by code/64 with a 6-bit current-mode R-2R ladder, and drives an on-chip ADC input (5 pF in parallel with 10 kOhm) from a class-AB output stage. The gain code and a power-down bit are loaded through a three-wire serial port. It runs from an unregulated 1.62 to 1.98 V supply at -40 to 125 C.

Every device is drawn by the project's own generators in `luflad/layout` with klayout.db. The specification is the locked table in `signoff/vga6.limits.toml` (the block) and `signoff/primitives.limits.toml` (the layout primitives).

The block is not assembled yet. Today the R-2R ladder, the switch bank, the three amplifiers and the examples of the MOSFET and MIM generators are drawn and signed off as cells. The bias, the amplifiers' resistor arrays, the control logic, the primitives' generators at three parameter sets and the block itself are still to come, and there is no datasheet yet.

## Block diagram

```
                                                 CF
                                         +-------||-------+
          RIN            RF0             |       RF       |
  VIN ---/\/\---+--------/\/\---+ VT     +------/\/\------+
                |               |        |                |
               S0 --|-\  A0     |       S --|-\   A1      +--- VOUT
                |   |  >--------+        |   |  >-----------+
             RS |  VX-|+/       |        |  VX-|+/
                v               |     RC |
               VSS              |        v
                                |       VSS
                      r2r_ladder (IN = VT), legs LEG0 to LEG5 and TERM
                                |
                      switch_bank: each leg to S (bit 1) or G (bit 0)
                                             G ---- A2 (follower of S)

  VCM ---/\/\--- VX ---/\/\--- VSS       (R and 2R, so VX = 2/3 VCM)
```

| Name | Meaning |
|---|---|
| R | 10 kOhm, the ladder's series arm; RIN, RF0 and RF are R, RS and RC are 2R |
| VX | 0.6 V, two thirds of VCM. Every switch and every amplifier input sits there, so the switches carry signal as current, never as voltage |
| A0 | Inverting input stage around VX. Its output VT = VX + VCM - VIN feeds the ladder |
| S0 | A0's inverting input |
| A1 | Transimpedance output stage. Its inverting input S is the ladder's virtual ground, and RC lifts VOUT to VCM |
| CF | 2.5 pF across RF, two sky130_fd_pr__cap_mim_m3_1 of 25 um a side in parallel. A1 needs it for its phase margin |
| A2 | Follower of S that drives G, so that the legs steered to G see the same potential as those on S |
| S, G | The switch bank's two buses: the legs whose code bit is 1 go to S, the others and the termination to G |

The transfer is VOUT = VCM + (VIN - VCM) x code/64.

## Status

The state below is that of the sign-off run of the last CI run recorded in `doc/runs.md` ("CI on 2 cores"), which ended `SIGNOFF OPEN`, as every check that failed is on the pending list.

| Cell | DRC | LVS | Extraction | Benches |
|---|---|---|---|---|
| `r2r_ladder` | pass | pass | wire resistance | `switch_ladder`, with the switch bank |
| `switch_bank` | pass | pass | wire resistance | `switch_ron`, `switch_ladder` |
| `mosfet_examples` | pass | pass | without wire resistance | none; `tests/test_mosfet.py` compares its extraction with the drawing |
| `mim_examples` | pass | pass | wire resistance | none; `tests/test_mim.py` compares its extracted capacitance with the kit's formula |
| `opamp_a0`, `opamp_a1`, `opamp_a2` | pass | pass | capacitance only | `amplifiers`, `amplifier_offsets`, and the studies `signal_path` and `a1_heavy_s` |
| `bias` | no layout yet | | schematic only | the same benches |
| Control, `vga6` | not built | | | |

| Rows | Met | Open in `signoff/pending` |
|---|---|---|
| Block rows of `signoff/vga6.limits.toml` (12 binding, 3 stretch) | none | all 12 binding rows, as the block and its `static`, `thd` and `startup` benches are not built |
| Primitive rows of `signoff/primitives.limits.toml` | none | all 5, as the generators at three parameter sets are not built |
| The project's own `target_...` rows of the amplifiers and the bias in `signoff/vga6.toml` (21) | 18 on the drawn amplifiers with the bias as a schematic | all 21, because signoff judges a row on its schematic item while a cell of its bench, here the bias, has no layout. The offset sigma of the three amplifiers (0.60, 0.57 and 1.70 mV on the drawn cells against 0.5, 0.5 and 1 mV) is missed, because the input pairs alone are near those limits, and each of the three has an open row of its own |
| The project's own `target_...` rows of the switch bank and ladder in `signoff/vga6.toml` | 6 of 7 | none. The seventh, `target_switch_s_capacitance`, is a stretch row that gates nothing, and reads five to six times the plan's 0.6 pF (row S-1 of `doc/design_review.rst`) |

The figures of each row, at all its points, and the run that made them are in `doc/runs.md`.

## Commands

| Command | What it does |
|---|---|
| `make signoff` | Builds every layout and netlist from source, then runs `signoff run signoff/vga6.toml` |
| `make test` | Builds the layouts and netlists, then runs the tests with the pytest of `.venv` |

On first use, and again after a change to `pyproject.toml`, each command makes the virtual environment `.venv` in the project and installs the pins into it, so a fresh clone needs nothing more. It builds `.venv` from the `python3` on your PATH, which must be Python 3.11 with its venv module (Debian's python3-venv), or from the interpreter you name with `make BASE_PYTHON=python3.11`.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`, which is the one list of what is not met yet.

Other targets: `make venv` makes `.venv` alone, `make layout` writes every GDS into `build/gds`, `make netlists` writes the schematics into `build/netlists`, `make schematics` rewrites the committed schematics in `cells/` from their scripts, and `make extract` writes Magic's extracted netlists into `build/extracted`. `make lock` copies the locked specification into the project while you work; CI never calls it.

## Working with the sign-off

CI must end within 60 minutes on a machine of 2 cores, the specification's limit. In the CI run of 1bc4e63 on 2 cores, CI took 16 minutes and sign-off's spec stage 12 minutes, most of it in the switch benches and the amplifier benches. That run's figures, the benches' shares and the earlier runs are in `doc/runs.md` ("CI on 2 cores"). A sign-off run empties and then fills `build/signoff/vga6/`.

| Path under `build/signoff/vga6/` | Contents |
|---|---|
| `report.json` | The verdict, every figure, and every check with its items |
| `spec/table.md`, `spec/values.csv` | Each row's figure at each point and sample |
| `spec/BENCH/POINT/` | One run: the deck as signoff wrote it (`run.sp`), ngspice's log (`run.log`), the files the deck wrote, and the post script's log (`post.log`) |

To run one bench alone while you work, build the layouts and netlists that signoff reads, then name the bench and, if you like, one point:

    make layout netlists
    signoff sim signoff/vga6.toml switch_ron --corner tt --at temp=27 --at vdd=1.8

It prints the bench's figures and each of its rows' verdicts, and leaves its runs in `build/signoff/vga6.sim.switch_ron/spec/`. Without `--corner` and `--at` it runs every point of the bench's rows, and a row with samples runs them too, unless you give `--samples 0`. A bench that no row uses, such as a study, runs at the points you give with `--corner` and `--at`, where `--at temp=-40,27,125` takes a list. `--schematic` swaps every drawn cell for its schematic in `cells/`, the ladder and the switch bank included, so to run the drawn cells give no `--schematic`. The cells that have no layout yet always run as schematics. Its last line says that it is not a sign-off.

`make test` ends with pytest's summary. Two kinds of miss are kept in view, and neither fails CI:

| Kind | Where | What it is |
|---|---|---|
| Listed miss | the test suite, printed as XFAIL with its reason | A test case that fails today and stays in the suite as an expected failure. Each one is in `doc/runs.md` ("Listed misses") with its best figure |
| Open row | `signoff/pending` | A row, cell or fault of the specification, or one of the project's own `target_...` rows, that is not met yet. Its reason gives the best figure where one exists |

A listed miss that concerns the specification also has an open row.

## Running the package's commands

The `python -m` lines of this README and the cells' writer scripts run with the Python of `.venv`, from the project's root with the root on PYTHONPATH, as the Makefile runs them:

    PYTHONPATH=. .venv/bin/python -m luflad.linearity levels FILE --bits 6
    PYTHONPATH=. .venv/bin/python cells/bias.py --out build/bias.spice

A writer in `cells/` writes the committed netlist beside itself when you give no `--out`, and `make schematics` runs them all that way. `cells/opamp.py` writes its three amplifiers into a folder, and the other writers write one file. A writer refuses, in one line with exit status 2 and without writing anything, an `--out` of the wrong kind (a file for `cells/opamp.py`, a folder for the others) or a place it cannot write. It stops with an error that names the entry when its size table holds a value that the design or the kit does not allow, such as a misspelt well, an odd top count, or a Miller side outside 2 to 30 um.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | The sign-off command: the kit's DRC and LVS, extraction, benches, faults |
| ngspice | Benches and the tests on extracted netlists |
| Magic, Netgen, KLayout | Called by `signoff` for DRC, extraction and LVS |
| The SKY130 kit under `$PDK_ROOT` (sky130A) | Device models and rule decks |
| Python 3.11 | Generators and tests, run from `.venv` with klayout 0.30.12, gdstk 1.0.3, numpy 2.4.6, scipy 1.17.1, jinja2 3.1.6 and pytest 9.2.0, as pinned in `pyproject.toml` |
| make, patch | Builds, and planting the faults of `tests/faults` |

Every pinned package is served by PyPI at the pinned version, so none is replaced.

## Cells

| Cell | Contents | State |
|---|---|---|
| `r2r_ladder` | The ladder at R = 10 kOhm: 38 sky130_fd_pr__res_high_po_0p69 units of 20 kOhm in one row with a dummy at each end, each R a parallel pair and each 2R two pairs in series, every group common-centroid about the row's centre, substrate taps on both sides | DRC, LVS and extraction with wire resistance pass |
| `switch_bank` | 13 transmission gates at VX (an S and a G gate for each bit, and the termination's always-on gate) with their drivers from CODE0 to CODE5 and PD | DRC, LVS and extraction with wire resistance pass |
| `mosfet_examples` | The MOSFET generator's smallest device of each kind and two multi-finger devices | DRC and LVS pass |
| `mim_examples` | The MIM generator's sky130_fd_pr__cap_mim_m3_1 of 2 x 2, 30 x 30 and 5 x 12 um, each plate on its own pin | DRC, LVS and extraction with wire resistance pass |
| `opamp_a0`, `opamp_a1`, `opamp_a2` | The two-stage amplifier in three sizes, drawn by `luflad/layout/opamp.py` from the netlist of `luflad/amplifier.py`, with the Miller capacitors over the resistor units (`doc/amplifiers.md`, Layout) | DRC, LVS and extraction of capacitance pass; wire resistance is not extracted yet (row L-10 of `doc/design_review.rst`) |
| `bias` | The bias reference (`doc/amplifiers.md`) | Schematic, signed off on the schematic only |

The ladder's ports are labelled on met1, and its signal pins sit within 2.5 um of the row's centre. The 2R legs' middle routes all have the same length and width. The routes from each leg's outer pair to its pin differ by up to 11 um of met2, because the pairs sit at different distances from the centre, and the seven legs' extracted wiring differs by 1.1 ohm (figures and runs in `doc/runs.md`).

| Port | Edge | Description |
|---|---|---|
| IN | bottom | Ladder input (VT) |
| LEG5, LEG3, LEG1 | bottom | Leg ends of bits 5, 3 and 1, to the switches |
| LEG4, LEG2, LEG0 | top | Leg ends of bits 4, 2 and 0, to the switches |
| TERM | top | End of the 2R termination, to the always-on gate |
| VSS | bottom | Substrate taps and dummies |

### MOSFET generator

`luflad.layout.mosfet` draws nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt devices from a kind, a finger width, a gate length and a finger count. You call `mosfet.draw(layout, Size(kind, width, length, fingers))` once for each size and place the cell it returns with `mosfet.place(canvas, device, x, y, rotation, mirror)`, where the origin is on the 5 nm grid and the rotation is a whole number of quarter turns from 0 to 3. In the device's own coordinates the fingers stand upright across the diffusion. The sources are joined by a met1 bar below, the drains by a met2 plate over the diffusion, and the gates by a contacted poly bar above with a met1 bar on it. The body is left to you: place taps, and an n-well tap for a PMOS.

A size that the rules or the kit's models do not allow is refused with a ValueError that names the input and the rule: a finger under 0.42 um (difftap.2), a length under 0.15 um (0.35 um for pfet_01v8_lvt), a width or length over 100 um, a value off the 5 nm grid, or a finger count outside 1 to 200. You can give any real number, numpy's included (but not a bool), and a float32 value within 10 pm of a grid point is taken as that point. `mosfet.place` refuses an origin off the grid and a rotation that is not a whole number of quarter turns from 0 to 3. The cell `mosfet_examples` holds the smallest device of each kind and two multi-finger devices, so that every sign-off run checks what the generator draws.

### MIM generator

`luflad.layout.mim` draws a sky130_fd_pr__cap_mim_m3_1 with `mim.draw(canvas, x, y, width, length)`, from the lower-left corner of the capm box and its sides in um (width along x), and returns the capm, met3 bottom plate, met4 top and outline boxes. A side outside 2 to 30 um, the range of the kit's own generator, or off the 5 nm grid is refused with a ValueError, and other met3, via3 and capm must be kept `mim.keepout()` (1.2 um, capm.2b) from the bottom plate. `mim.capacitance(width, length, corner)` gives the kit model's capacitance from the coefficients in `libs.tech/ngspice`, and Magic's extraction reads about 4% more, because it also counts the met4 over the bottom plate, which the capm shields in silicon.

### Amplifiers

`luflad.layout.opamp` draws `opamp_a0`, `opamp_a1` and `opamp_a2` from the netlist that `luflad.amplifier` builds from the size table, the same netlist that `cells/opamp.py` writes as the schematics, so a change of size is made in one place and `make layout schematics` carries it to both. The rows, matched groups, rings and routing are in `doc/amplifiers.md` (Layout). The generator stops with a ValueError that names the device or net when the floorplan leaves out a device of the netlist, a matched pair has an odd count of units, or a terminal finds no free place to its track.

### Switch bank

`switch_bank` steers each leg of the ladder to S or to G. It is drawn from the size table in `luflad/switch_sizes.py`, which `cells/switch_bank.py` also reads to write the schematic.

| Device | Size (W x fingers / L, um) | Role |
|---|---|---|
| Gate NMOS | 8 x 20 / 0.15 | Conducts at VX |
| Gate PMOS | 4 / 0.15 | Kept small for the capacitance at S |
| NAND of CODEk and PDB | n 1 / 0.25 in series, p 2 / 0.15 | Gives the G enable |
| Inverter | n 1 / 0.25, p 2 / 0.15 | Gives the S enable |
| PD inverter | the same as the inverter, once | Gives PDB |

A leg goes to S while its CODE bit is high and PD is low, and to G otherwise, so power-down steers every leg to G whatever the code. TERM goes to G through an always-on gate of the same size.

Keep each driver at one finger, with its drain column on the output, and its NMOS longer than 0.15 um. Sign-off solves every point of a sweep from the kit's cold start, and at -40 C two-finger drivers with an NMOS of 0.15 um made the switch benches fall into gmin stepping (`doc/runs.md`, "Newton on the switch bank").

The cell is seven slices side by side, one for each bit and the termination slice in the middle. A bit's G gate sits at the bottom of its slice and its S gate at the top, drawn as the same cell mirrored, with the drivers in a band between them. Every gate joins its bus through via stacks along its source bar and a met4 strip beside the gate. The S and G buses run on met5, as wide as the cell allows, with their pins over the middle slice. A leg's drains are joined by a met3 link from the G gate to the S gate, fed at its midpoint on met4 from the bottom edge, so the S and G gates of a leg see the same wiring. A substrate tap row runs along the top as well as through the band, because the band's n-well cuts the upper gates off from the band's taps.

Connect S and G at their pins. The gates differ only by their place along the buses, so a bus fed at one end would spread the gates' on-resistance past the pin-fed figure.

| Port | Metal | Description |
|---|---|---|
| LEG0 to LEG5, TERM | met4, bottom edge, one in each slice | To the ladder's legs |
| S | met5, top half, over the middle slice | The virtual ground of A1 |
| G | met5, bottom half, over the middle slice | Held at S by A2 |
| CODE0 to CODE5, PD | met3, top edge, one in each slice | Latched code bits and power-down, high to steer every leg to G |
| VDD, VSS | met1 rails through the band | Supply; VSS also ties the top tap row |

Two benches check the extracted cell at every point of the specification's grid, and `luflad.switch_bench` reduces what they write. Their rows are the project's own design targets, named `target_...` in `signoff/vga6.toml`, and their figures are recorded in `doc/runs.md`.

| Bench | Deck | What it does | Rows |
|---|---|---|---|
| `switch_ron` | `benches/switch_ron.sp` | Drives each leg pin of a bank alone 1 mV above VX, with S and G at VX, at code 63 for the S gates and code 0 for the others | `target_switch_ron` (worst gate), `target_switch_ron_spread` (largest minus smallest over the mean) |
| `switch_ladder` | `benches/switch_ladder.sp` | Feeds the extracted ladder from VT = VX + 0.4 V and VX - 0.4 V into the bank, with S and G held at VX, and takes the current into S at all 64 codes as one DC sweep of a code index, from which B sources set the six code bits. Then, with PD high at code 63, the current into S with G at VX and at VT. Then the admittance at S at 1 MHz | `target_ladder_switch_dnl` and `_inl` (worst of both polarities), `target_ladder_switch_dnl_mismatch` (40 samples at tt, 27 C, both supplies), `target_switch_pd_leakage`, and `target_switch_s_capacitance`, a stretch row against the plan's 0.6 pF |

The post script reduces the 64 currents of each polarity with `luflad.linearity.from_levels` as 6 bits. `python -m luflad.switch_bench ron|ladder [FOLDER]` prints the figures of a run folder (default `$SIGNOFF_DIR`). It exits 1 on a missing or garbled file, and on a file that does not hold its expected number of complete rows as `wrdata` writes them (15 decimals, a line end after the last), naming the file and the line.

The floorplan's rows and columns are laid out for the sizes in the table above, and the layout refuses any other size table with a ValueError. The switchbank generator of the primitives, at three parameter sets, is not built yet.

## Linearity and THD

Your benches reduce their levels and waveforms with two modules of the package, which a post script calls from the command line. Each prints its figures as `name = value` lines on standard output and its complaints on standard error. It exits with 1 on an input that it refuses, and argparse exits with 2 on a wrong command line.

`luflad.linearity` follows "ADC - Static Parameters" (sections "Differential Non-Linearity Error (DNL)", "Integral Non-Linearity Error (INL)" and "How to Test Static Parameters"). You state the resolution n of the transfer as `bits` (`--bits N` on the command line), a whole number of 2 or more. An n-bit transfer must give exactly 2^n levels or 2^n - 2 counts, so that a file cut short is refused rather than reduced as a coarser converter. The refusal gives the count needed and the count found.

- From one level for each code (`from_levels(levels, bits)`), LSB_avg is the end-point step, DNL[n] is the step into code n in LSB_avg less 1, and INL is the running sum of DNL with INL[0] = INL[full scale] = 0. A falling transfer gives a negative LSB_avg and the same DNL. For offset and gain error, give the ideal transfer `ideal_zero + code x ideal_step`. Both come out in ideal steps.
- From the hits of codes 1 to 2^n - 2 (`from_histogram(counts, bits)`), each count over its code's ideal share measures the code's width, and DNL is that width over the mean width, less 1. For a ramp the shares are equal, so DNL[i] is the count over the mean count, less 1. For a sine centred on mid-scale, give its peak in LSB, and the shares follow the arcsine density of the histogram-testing section of "Chapter 6: A/D and D/A Converters". The sine shape reads width errors near mid-scale closely, and near the ends, where the density is steep, only to first order. If you move the transition between codes 1 and 2 of a 6-bit quantizer by 0.1 LSB under a sine of 33 LSB peak, DNL reads +0.091 and -0.106 LSB (`tests/test_linearity.py::test_sine_reads_outer_widths_to_first_order`).

    python -m luflad.linearity levels FILE --bits N [--ideal-zero V --ideal-step V]
    python -m luflad.linearity histogram FILE --bits N [--sine-amplitude LSB]

FILE holds two columns, the code and its level or hits, with `#` comments. Levels run from code 0 to 2^n - 1 and hits from code 1 to 2^n - 2, without a gap, in any row order. When the codes do not fit the stated resolution, the refusal says what is wrong: a histogram code of 0 or 2^n - 1 is named as not a hit code, a levels file whose lowest code is not 0 is named as missing code 0, and a gap is named by its first missing code.

Every number option takes a negative value in exponent form, as `--ideal-step -1e-3` or `--ideal-step=-1e-3`. Write options in full, because an abbreviated option such as `--ideal-st` is refused with exit 2. The ideal step must have the sign of the transfer, so for a falling transfer you give a negative `--ideal-step`. A step of the opposite sign is refused with exit 1, in `from_levels` as on the command line, rather than read as a gain error of twice the span.

| Figure | Meaning |
|---|---|
| `dnl_lsb`, `inl_lsb` | Worst DNL and INL, each the signed value of largest magnitude (the first of equal ones) |
| `lsb` | LSB_avg in the levels' unit, or the mean count of a histogram's inner codes once the sine's density is divided out |
| `offset_lsb`, `gain_error_lsb` | Error of code 0's level and of the end-point span, printed only when you give the ideal |
| `non_monotonic_steps` | Steps that run against the end-point line (DNL below -1). Each one's code goes to standard error |
| `missing_codes` | Codes with no hits. Each one goes to standard error |

`luflad.spectrum` gives THD over harmonics 2 to 5, as in the THD section of "Chapter 6: A/D and D/A Converters". The record must hold a whole number of periods, at least two, and be long enough that the fifth harmonic lies below Nyquist. You give that number with `--cycles`, and the fundamental's bin must then hold more power than any other bin except DC. A record off whole periods moves part of the fundamental out of its bin, mostly into the two bins beside it. The record is refused when those two bins hold more than -70 dBc of the fundamental's power. A spur or noise elsewhere in the spectrum is not read as that spill.

The record's floor is what harmonics 2 to 5 would hold if each of their four bins held ten times the median power of the bins without signal, which are the bins other than DC, the fundamental, its two neighbours and harmonics 2 to 5. When the harmonics hold less than that, as in a pure tone, the printed figure is the floor. It is an upper bound of THD, so a maximum row can still use it, and a note on standard error says that the figure is the bound (`tests/test_spectrum.py::test_harmonics_just_past_the_floor`).

    python -m luflad.spectrum FILE --cycles 3 [--name thd_dbc]

FILE holds the evenly spaced (time, value) rows that ngspice's `wrdata` writes. The printed figure is `thd_dbc`, or the name you give. Because `wrdata` ends every row with a line end, a file whose last line has none is refused as cut, by the same reader that `luflad.switch_bench` uses.

| Record | Exit | Standard output | Standard error |
|---|---|---|---|
| Harmonics above the floor | 0 | THD in dBc | Nothing |
| Harmonics below the floor | 0 | The floor in dBc | `THD lies below the record's floor, so the printed thd_dbc is that floor, an upper bound` |
| Another bin holds the most power | 1 | Nothing | `the largest bin is 3, not the stated fundamental bin 9` |
| Neighbours above -70 dBc | 1 | Nothing | `the record is not coherent: the fundamental spills ... dBc into bins 2 and 4, above -70 dBc` |

## Repository

| Path | Contents |
|---|---|
| `luflad/layout` | Rules, the high_po unit, the resistor row, the MOSFET generator, taps, vias, track routing, cells |
| `luflad/switch_sizes.py`, `luflad/switch_bench.py` | The switch bank's size table, and the reduction of its benches |
| `luflad/linearity.py`, `luflad/spectrum.py` | Linearity and THD reduction |
| `luflad/ladder.py` | Reduction of the ladder's leg currents, and each leg's extracted wiring |
| `luflad/extraction.py` | Reading of extracted netlists, and nodal analysis of their wire resistors |
| `cells/` | SPICE schematics, the benches' feedback resistor groups (`resistor_groups.spice`), and the scripts that type them out, with their shared command line in `luflad/schematic.py` |
| `benches/` | ngspice decks |
| `signoff/` | Sign-off configuration, locked limits, pending list |
| `tests/` | pytest, with the project's own inputs in `tests/cases` and fault patches in `tests/faults` |
| `doc/` | Design review and run records |
