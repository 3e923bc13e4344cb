# Run records

These are the CPU costs that the CI budget is planned from, and the figures of the layouts they measured. A core-second is one second of CPU time, user plus system, of a command and all of its child processes, as `/usr/bin/time -f "%e %U %S"` reports it. Each figure is the median of three runs on an AMD EPYC machine with 8 cores, made on 2026-12-24 while nothing else of the project's was running, unless its row says otherwise. The rows of 2026-12-25 were made while other runs of the project shared the machine, each held to its own cores by `taskset`, so their wall times are long.

## CI on 2 cores

Each row is one run of `.ci/run` in a fresh clone of the named commit, with a copy of `shared/` beside it, an empty HOME and CI=true, as `taskset -c N,M /usr/bin/time -f "%e %U %S" bash .ci/run`. The three ran on 2026-12-25 on the same machine, at the same time for most of their length, each on 2 cores of its own.

| Commit | Change | Wall | Core-seconds | Tests | Sign-off's spec stage |
|---|---|---|---|---|---|
| 325358e | As landed | 1848 s | 3625 | 23.7 s | 1797 s |
| d88785b | `[spice] init = ["set num_threads=1"]` in `signoff/vga6.toml` | 1837 s | 3610 | 23.9 s | 1783 s |
| 692a19e | The DC sweep in `benches/switch_ladder.sp`, the test of its two forms, and the repairs of the post scripts and generators | 1442 s | 2743 | 103.2 s | 1308 s |
| 562782e | The amplifiers and the bias with their 21 target rows, the path swept at 100 points a decade, and the repairs of the amplifier review | 1659 s | 3109 | 163.9 s | 1465 s |
| d1cc60d | The switch bank's drivers drawn with one finger and NMOS of 0.25 um ("Newton on the switch bank") | 1015 s | 1831 | 154.3 s | 827 s |
| 1bc4e63 | The three amplifiers drawn and extracted with capacitance alone, the offsets on a bench of their own, and `mim_examples` | 934 s | 1651 | 170.0 s | 716 s |

The run of 562782e was made alone on cores 0 and 1, on 2026-12-25. A test run of 45 s and four ngspice runs of about 6 s each shared the machine on other cores while it ran. It ended `SIGNOFF OPEN`, with 652 tests passed and 2 listed misses. It took 52 core-minutes, 28 minutes on 2 cores, against the specification's 60 minutes. By their folders' file times the spec stage's runs took these shares.

| Bench | Runs | Seconds by file times | A run | Runs with gmin stepping | The plan's CI table |
|---|---|---|---|---|---|
| `switch_ladder` | 110 | 2293 | 20.8 s | 15 | 25 core-minutes |
| `amplifiers` | 71 | 446 | 6.3 s | 71, in every power-up operating point | 10 core-minutes, with the bias's and the resistor arrays' rows |
| `switch_ron` | 30 | 151 | 5.0 s | 19 | 3 core-minutes |

The run of d1cc60d was made the same way, alone on cores 0 and 1, on 2026-12-25, while only documents were edited on the machine. It ended `SIGNOFF OPEN`, with 658 tests passed and 3 listed misses. It took 31 core-minutes, 17 minutes on 2 cores. No switch bench run fell into gmin stepping.

| Bench | Runs | Seconds by file times | A run | Runs with gmin stepping | The plan's CI table |
|---|---|---|---|---|---|
| `switch_ladder` | 110 | 1106 | 10.1 s | 0 | 25 core-minutes |
| `amplifiers` | 71 | 451 | 6.4 s | 71, in every power-up operating point | 10 core-minutes, with the bias's and the resistor arrays' rows |
| `switch_ron` | 30 | 65 | 2.2 s | 0 | 3 core-minutes |

The run of 1bc4e63 was made the same way, alone on cores 0 and 1, on 2026-12-25, while scratch simulations and a reviewer's runs shared the machine on other cores. It ended `SIGNOFF OPEN`, with 726 tests passed and 3 listed misses. It took 28 core-minutes, 16 minutes on 2 cores. The amplifiers' two benches took 395 core-seconds, 6.6 core-minutes, within their 10 core-minutes.

| Bench | Runs | Seconds by file times | A run | Runs with gmin stepping | The plan's CI table |
|---|---|---|---|---|---|
| `switch_ladder` | 110 | 930 | 8.5 s | 0 | 25 core-minutes |
| `amplifiers` | 31 | 278 | 9.0 s | 31, in every power-up operating point | 10 core-minutes for both, with the bias's and the resistor arrays' rows |
| `amplifier_offsets` | 71 | 117 | 1.6 s | 71, in the operating point with PD low | |
| `switch_ron` | 30 | 59 | 2.0 s | 0 | 3 core-minutes |

The amplifier bench's sweep of the path at 100 points a decade, in place of 20, costs about 0.3 s a run. In a copy of its folder at ss, 125 C, 1.62 V, with signoff's `.spiceinit`, two runs each took 6.6 and 6.2 s with 100 points and 6.3 and 5.9 s with 20.

The thread setting changed nothing that these runs can show, because the ngspice processes that signoff starts already ran one thread each. signoff gives ngspice its own `.spiceinit` through SPICE_USERINIT_DIR (`build/signoff/vga6/spice/.spiceinit`), whose first line is `set num_threads=1`, and `.ci/run` exports OMP_NUM_THREADS=1. Three ngspice processes, one of each CI run, were looked at in `/proc` while they ran, and each had one thread. The setting stays, so that the configuration does not rest on signoff's own default. The cost of idle threads shows only when ngspice is started directly in a copy of a run folder, without that environment, as in the next table.

A fourth run, of 872843c (the amplifiers, the bias and their 21 target rows), was made on all 8 cores of the machine, not on 2, as `env -u HOME CI=true /usr/bin/time -f "%e %U %S" bash .ci/run` in a fresh clone. It took 498 s and 2854 core-seconds, with 127 s of tests (516 passed, 3 listed misses) and 346 s of sign-off's spec stage, and ended `SIGNOFF OPEN`. Spread over 2 cores, that CPU time alone is 24 minutes, against the specification's 60.

A fifth run, of 1660f19 (the amplifiers' new sizes, mult= on their fingers and the pair study), was made the same way on all 8 cores. It took 805 s and 4447 core-seconds, with 172 s of tests (536 passed, 2 listed misses) and 602 s of sign-off's spec stage, and ended `SIGNOFF OPEN`. By their folders' file times the 110 switch_ladder runs took 498 s of the spec stage and the 71 amplifier runs 85 s. Scratch simulations of the amplifiers shared the machine for about two minutes of it. Spread over 2 cores, the CPU time is 37 minutes, against the specification's 60. A run of 8fb4793, with the same design and nothing else of the project's running, took 718 s and 4166 core-seconds, with 178 s of tests and 506 s of spec stage, 413 s of it in the switch_ladder runs and 79 s in the amplifier runs: 35 minutes on 2 cores.

The DC sweep took the spec stage from 1797 s to 1308 s. The tests grew by 80 s, nearly all of it `tests/test_switch_ladder_forms.py`. CI now takes 46 core-minutes, 24 minutes on 2 cores, against the specification's 60 minutes. (These paragraphs first named a ceiling of 75 minutes, which row T4-1 of `doc/design_review.rst` withdraws.)

## One switch_ladder run

Each row is three runs of `/usr/bin/time ngspice -b run.sp` in a copy of a sign-off run folder at tt, 27 C, 1.62 V, with `rusage totiter` added before `.endc`. The operating-point form is the folder of the first CI run above, and the DC sweep the folder of the third.

| Form | Threads | Newton iterations | Wall | Core-seconds | dnl_lsb |
|---|---|---|---|---|---|
| An operating point per code (`tests/cases/switch_ladder_operating_points.sp`) | ngspice's default, on 2 cores | 3217 | 20.0 s | 30.7 | -0.0291026 |
| The same | one (`.spiceinit`) | 3217 | 20.6 s | 20.6 | -0.0291026 |
| A DC sweep of the code index (`benches/switch_ladder.sp`) | one | 1834 | 8.2 s | 8.2 | -0.0290779 |
| The DC sweep, mismatch sample 1 | one | 1851 | 9.1 s | 9.1 | |
| The DC sweep, with signoff's own `.spiceinit` (`set ngbehavior=hsa` among its lines). One run, in a copy of the folder of `signoff sim` below | one | 3252 | 14.5 s | 14.5 | -0.0290989 |

In these copies, which run without signoff's compatibility mode (below), the two forms differ by 2.5e-5 LSB in dnl_lsb, not by less than the sixth digit. As signoff ran them, in the first and third CI runs, they differ by 3.6e-6 LSB at this point (-0.0291025 and -0.0290989 LSB) and give the same dnl_lsb at mismatch sample 1 (-0.112492 LSB). Both were run once more with reltol=1e-8 and abstol=1e-15 in place of the bench's reltol=1e-5, in scratch folders built as `tests/test_switch_ladder_forms.py` builds its own, and both then gave -0.0290778 LSB within 2e-7. Without signoff's compatibility mode the DC sweep starts each code from its neighbour's solution and is the closer of the two at the bench's tolerance; under it, every point starts afresh ("Newton on the switch bank" below). `tests/test_switch_ladder_forms.py` holds the two forms to 1e-4 LSB at every code, at the nominal point and at one mismatch sample, and printed at most 3.3e-5 LSB.

As signoff runs it, the bench costs about twice the figures above. `taskset -c 0,1 /usr/bin/time signoff sim signoff/vga6.toml switch_ladder --corner tt --at temp=27 --at vdd=1.62`, with nothing else of the project's running, took 418 s and 809 core-seconds for its 41 runs (the point and 40 mismatch samples), 19.7 core-seconds a run. In a copy of one of its folders the deck took 3252 iterations with signoff's `.spiceinit` and 1834 with a `.spiceinit` that only sets one thread. The line that makes the difference is `set ngbehavior=hsa`: with it and the thread line alone the run took 3252 iterations too. Under it the iterations do not follow the number of bits that change. A sweep in Gray-code order, one bit a step, took 3192, and a sweep of 41 points that all stay at code 0 (index 0 to 0.4) took 20 iterations a point, against 2.6 without the line. Scratch decks outside the project show the same on a small scale: a DC sweep of a resistor divider took 3 iterations a point under it and 2 without it. Raising reltol from 1e-5 to 1e-4 saved under 2% of the iterations. The plan's CI table gives `switch_ladder` 110 runs of 11 core-seconds, 20 core-minutes, and the third CI run spent about 41 core-minutes in them by their folders' file times, so the bench is over its share while CI as a whole is at 46 of its 120 core-minutes (60 minutes on 2 cores).

The sweep did not help where every point falls back to gmin stepping. At sf, -40 C, 1.98 V one DC-sweep run took 90 s and 23,890 iterations in a copy of its folder with signoff's `.spiceinit`, and every one of its 133 solutions went through dynamic gmin stepping. The operating-point form did the same there in the first CI run (133 of 133). In the third CI run, 15 of the 110 runs had some gmin stepping. Four of them (ff, sf and tt at -40 C, 1.98 V, and ff at -40 C, 1.62 V) had it at every solution and took 406 s of the 2452 s that the 110 runs took by their folders' file times, and seven more had it in about half. The same copy was also run, with signoff's `.spiceinit` or with one that only sets one thread, with itl2 of 15, 200 and 500, itl1 of 500, vntol of 1e-5, abstol of 1e-11, rshunt of 1e11 to 1e13 and without KLU. None of these removed the gmin stepping, and rshunt moved dnl_lsb by up to 5e-3 LSB. The cause and the cure are in the next section.

## Newton on the switch bank

This is what you meet when a bench solves the extracted switch bank, as the block's static bench will. The runs were made on 2026-12-25 in copies of sign-off run folders, with signoff's own `.spiceinit`, unless a row says otherwise. "Old" is the bank of aefe2b1, "new" the bank of this change.

### How ngspice solves a sweep under signoff's settings

Under `set ngbehavior=hsa`, ngspice-45 solves every point of a DC sweep as a new operating point. A public copy of ngspice's source shows its DC transfer curve analysis calling the operating-point routine at each point when the HSPICE flag is set, in place of Newton from the previous point, and its BSIM4 load starting an operating point with every MOSFET at vds = 0.1 V and vgs = vth0 + 0.1 V, whatever the node voltages. The runs agree: a sweep whose code never changes took 20 iterations a point ("One switch_ladder run" above). A sweep costs as much as an `op` a point, and the order of the codes does not matter. If the first 100 iterations do not converge, dynamic gmin stepping takes over. ngspice uses at least 100 here: itl1 of 15, 20 and 30 left the iterations unchanged, and itl1 of 300 added 200 to a failing point.

### Which nodes, which points

The trouble is at the drivers: their outputs (ens, ensb, pdb) and the NAND's inner node. Each is held by one conducting device and loaded only by gates.

| Run | Result |
|---|---|
| One nfet_01v8, W = 1 um, gate at 1.98 V, drain held by nothing else, sf, -40 C | No convergence in 1000 iterations at L = 0.15 um. From a nodeset of -0.5 to 0.3 V on the drain it converges in 7 to 10; from 0.5 V and above it does not |
| The same at tt, ff and sf, W of 1, 2, 4 and 8 um | L = 0.15 um fails at 10 of the 12 pairs of W and corner, L = 0.18 um only at ff with W of 4 and 8 um, L = 0.25 and 0.5 um never. A pfet_01v8 of W = 1 um, L = 0.15 um, gate at 0 V, converges in 5 to 8 iterations at tt, ff, sf and fs |
| Old bank's schematic at code 21, sf, -40 C, 1.98 V, one `op` | Gmin stepping, 174 iterations. With nodesets at the solution on the six NAND inner nodes alone, 13 iterations; on every driver node, 8. No single nodeset value from 0 to 1.7 V on the NAND nodes converges, as they sit at 0 or at about 1.54 V with the code |
| Old bank, schematic, the 30 points | Gmin stepping at the same four points as the lasting ones of CI (ff, sf and tt at -40 C, 1.98 V; ff at -40 C, 1.62 V) |
| Old bank, extracted, the 30 points | 11 points with gmin stepping, 858 solutions |
| The same netlist with every driver at L = 0.25 um | 30 points with gmin stepping. With the NMOS alone at 0.25 um, at tt, 27 C, 1.62 V, the failures come at every code after the first with bit 5 set: a point's first iteration still sees the previous code's bits, which the B sources read from the last solution |
| Old extracted bank, driver drains turned to face their outputs, driver L = 0.15, 0.18 and 0.25 um | 4, 0 and 0 points with gmin stepping, and none of the 80 mismatch samples at 0.18 and 0.25 um |
| The same, each driver merged into one finger of twice the width, NMOS at L = 0.18 or 0.25 um | No point with gmin stepping; one of 80 samples at 0.18 um (1.98 V, seed 12), none at 0.25 um |

In these extractions Magic lists as drain the contact column on the right of each gate. A one-finger device of the MOSFET generator, whose drain column is on the right, comes out with its drawn drain first (`mosfet_examples`). The old drivers had two fingers sharing the output in the middle, so one finger of each had its drain on the output and the other on the rail or the NAND's inner node.

### What was tried and did not work

| Means | Figure |
|---|---|
| gminfactor of 100 | 20,478 iterations against 23,503 at ff, -40 C, 1.62 V, but 34,862 against 23,890 at sf, -40 C, 1.98 V |
| The NAND's inputs swapped, PDB at the bottom, schematic | Gmin stepping at 127 to 131 solutions at the four cold points |
| The codes stepped in a transient, schematic, sf, -40 C, 1.98 V | At best 25,232 iterations (Gear, trtol 100, 100 ns a code, 1 ns edges), against 22,643 with gmin stepping and about 1,500 for a run that converges. With codes held 1 s, 164,048 to 213,123, and two of six settings did not finish |
| Schematic drivers at L = 0.18 um, with the leg nodesets at 0.5 V in place of VX | The power-down case with G at VT = 0.2 V still fell into gmin stepping at ff, -40 C, 1.98 V |

### The cure

The drivers are drawn with one finger each, so that every drain faces its output, and their NMOS at L = 0.25 um. Finger widths stay at 1 um (NMOS) and 2 um (PMOS), so the rows, the buses and the cell's size are as before. The drivers have less drive, which slows the code's edges; the only row with a time limit that waits on them, `wake_up`, allows 20 us. DRC and LVS pass, and `tests/test_switch_bank_newton.py` holds the drain directions on the extracted cell and runs the bench at sf, -40 C, 1.98 V.

The drawn bank was run at all 110 points and samples with `signoff sim signoff/vga6.toml switch_ladder -j 7`. No run fell into gmin stepping, source stepping or the transient operating point. The 110 runs took 1,231 s by their folders' file times, 11.2 s a run, on 7 cores. The same held for `switch_ron`, whose figures moved by at most one in their fifth digit. With the old bank, five of the 30 `switch_ron` runs fell into gmin stepping in the same setting.

| Figure | New against old, at the 30 points and at mismatch sample 1 at both supplies | Old against itself with its netlist lines reordered, three orders |
|---|---|---|
| dnl_lsb | within 1.1e-5 LSB | up to 7.9e-5 LSB at ss, -40 C, 1.62 V, and 8.1e-5 LSB at sample 1 |
| inl_lsb | within 2.8e-5 LSB | up to 2.9e-5 LSB |
| cs_pf | within 0.006% | within 0.01% |
| pd_leak_na | -0.127% to -0.001%; beyond 0.1% at eight points at -40 C or 27 C, where it is about 64 pA | -0.065% to -0.244% |

At 64 pA the current into S takes values in steps of 5.4e-15 A, which points at the rounding of S's node carried into the branch current through the mesh's milliohm resistors, and reordering the same netlist moves it by up to 0.24%. The 0.1% bound cannot be read there; at 125 C, where it is nA, the change is at most 0.004%.

For the cells still to come: any gate output held by one conducting NMOS of 0.15 um may stall the same way at -40 C. The amplifier bench's operating point with PD high fell into gmin stepping in all 71 runs of the CI run of 562782e (above), and the amplifiers' PD inverter has an NMOS of 0.42 / 0.15 um (`cells/opamp.py`). That was not run here.

In a copy of a run folder at tt, 27 C, 1.62 V, mismatch sample 3, the bench at its reltol of 1e-5 read dnl_lsb 2.6e-5 LSB from a run at reltol 1e-8 (-0.102588 against -0.102562 LSB), and took 11.9 s against 44.2 s.

## CPU cost

| Run | Command | Wall | Core-seconds |
|---|---|---|---|
| The extracted-ladder test: `signoff extract` of the ladder with "rc", one ngspice run at tt, 27 C, and the nodal solves | `/usr/bin/time .venv/bin/python -m pytest -q tests/test_r2r_ladder_extracted.py` | 7.7 s | 9.9 |
| The linearity and THD tests, with one ngspice run of a tone with known harmonics (no kit models). One run of 562782e, made on 2026-12-25 | `OPENBLAS_NUM_THREADS=1 taskset -c 4 /usr/bin/time .venv/bin/python -m pytest -q tests/test_linearity.py tests/test_spectrum.py` | 1.6 s | 1.5 |
| Every test, with numpy's BLAS on one thread as `make test` runs it. One run, made on 2026-12-25 | `OPENBLAS_NUM_THREADS=1 taskset -c 4-7 /usr/bin/time .venv/bin/python -m pytest -q` | 109.7 s | 109.3 |
| The switch bank's bench tests: the post script's cases, and one ngspice run of each bench on the schematics at tt, 27 C, 1.8 V. One run, made on 2026-12-25 | `OPENBLAS_NUM_THREADS=1 taskset -c 5 /usr/bin/time .venv/bin/python -m pytest -q tests/test_switch_bench.py` | 9.5 s | 9.4 |
| The test of the switch ladder bench's two forms: `signoff extract` of the ladder and the bank, and both forms at tt, 27 C, 1.62 V and at one mismatch sample. One run, made on 2026-12-25 | `OPENBLAS_NUM_THREADS=1 taskset -c 5 /usr/bin/time .venv/bin/python -m pytest -q tests/test_switch_ladder_forms.py` | 80.9 s | 80.5 |
| One `switch_ron` run: a bank alone, 13 operating points | `/usr/bin/time ngspice -b run.sp` in a copy of the sign-off run folder of tt, 27 C, 1.62 V, three runs sharing one core | | 4.3 |
| The bias and amplifier tests: four bias runs, the bench at tt, 27 C, 1.8 V with its cross-checks, the known loops and the 12 known responses of the path lines, the finger and writer cases, and the pair study with one quick run of 6 copies. One run of 562782e, made on 2026-12-25 | `OPENBLAS_NUM_THREADS=1 taskset -c 4 /usr/bin/time .venv/bin/python -m pytest -q tests/test_bias.py tests/test_amplifier_checks.py tests/test_pair_mismatch_study.py tests/test_schematic_writers.py` | 45.2 s | 45.1 |
| Making `.venv` from the pins, with pip's cache off | `/usr/bin/time make venv`, with `.venv` renamed so that it is made anew | 14.8 s | 14.3 |
| One ngspice process that only loads the kit's models (`.lib` of `libs.tech/combined/sky130.lib.spice`, section tt, one resistor, no analysis) | `/usr/bin/time ngspice -b benches/model_load.sp`, run in a folder that holds its `models.spice` and a `.spiceinit` with `set num_threads=1` | 3.5 s | 3.5 |

Without the one-thread setting, numpy's idle BLAS threads tripled the core-seconds of the linearity and THD tests (3.6 against 1.2). The `.venv` figure is one run, not a median, because it depends on the package registry's speed. The model load exits 1 on purpose, as its deck runs no analysis.
## Layout figures

| Cell | Figure | Value | Plan | Run |
|---|---|---|---|---|
| `r2r_ladder` | Size | 52.67 x 60.84 um, 3204.7 um2 | 70 x 60 um, 4200 um2 | `tests/test_r2r_ladder_layout.py::test_cell_size_against_the_plan`, and `r2r_ladder.area_um2` of the sign-off run above |
| `r2r_ladder` | Worst DNL and INL of the leg currents, extracted with "rc", tt, 27 C | DNL -0.008326 LSB at code 32, INL -0.004163 LSB at code 32 | within 0.05 LSB | `tests/test_r2r_ladder_extracted.py::test_dnl_and_inl_of_the_leg_currents` |
| `r2r_ladder` | Largest wiring resistance of a 2R leg (TERM), with three unit heads | 35.54 ohm extracted, 32.97 ohm from the hand calculation | within 30% | `tests/test_r2r_ladder_extracted.py::test_largest_leg_wiring_matches_hand_calculation` |
| `r2r_ladder` | Spread of the seven legs' wiring | 1.12 ohm, 0.0056% of 2R | | the same test |
| `r2r_ladder` | Leg currents from ngspice against a nodal solve of the same extraction | equal within 1e-4 | within 1e-4 | `tests/test_r2r_ladder_extracted.py::test_currents_agree_with_nodal_analysis` |
| `r2r_ladder` | Leg currents against the schematic without wiring | -0.22% (LSB leg) to -0.29% (MSB leg), a listed miss | within 0.2% | `tests/test_r2r_ladder_extracted.py::test_currents_within_schematic_bound` |
| `tests/test_switch_ladder_forms.py::test_forms_agree_at_every_code[tt_mm]` | the DC sweep and the operating-point form within 1e-4 LSB at every code, at one mismatch sample | 2.0e-4 LSB in DNL and 2.1e-4 LSB in INL at one code | Since the drivers were redrawn, the operating-point form, which starts each code from the kit's cold start, stops that far from the solution at one code of sample 3 at the bench's reltol of 1e-5, in the test's ngspice without signoff's compatibility mode. At reltol 1e-8 both forms agree within 1e-7 LSB at every code, and the sweep at 1e-5 reads dnl_lsb within 2.2e-7 LSB of them. The nominal point still passes. |

The ladder is one row of 38 units and two dummies, 40 columns at a 1.25 um pitch, so it is about 25% smaller than the plan's estimate and close to square. The wiring figures include Magic's model of each unit's contact heads (mcons, li and the licon slot), which is the same on every unit. The hand calculation takes each head as the six mcons feeding the li strip (9.95 ohm), the metal as length over width times 0.125 ohm per square, and each via1 as 4.5 ohm.

## Switch bank figures

The figures below come from the sign-off run of commit d1cc60d in "CI on 2 cores", on the extracted ladder and switch bank, unless a row names another run.

| Figure | Value | Bound | Run |
|---|---|---|---|
| Size of `switch_bank` | 74.92 x 27.26 um, 2042.5 um2, against the plan's 60 x 25 um | | `switch_bank.area_um2` of the sign-off run, and `tests/test_switch_bank_layout.py::test_cell_size_against_the_plan` |
| On-resistance of the worst gate at VX | 8.43 to 26.27 ohm over the 30 points, the worst at ss, 125 C, 1.62 V | at most 50 ohm (`target_switch_ron`) | sign-off, `switch_ron` |
| Spread of the 13 gates, largest minus smallest over the mean | 0.30 to 0.93%, the worst at ff, -40 C, 1.98 V | at most 2% (`target_switch_ron_spread`) | sign-off, `switch_ron` |
| DNL of the current into S, both polarities | -0.0170 to -0.0391 LSB, the worst at ss, 125 C, 1.62 V | within 0.05 LSB (`target_ladder_switch_dnl`) | sign-off, `switch_ladder` |
| INL of the current into S, both polarities | 0.0085 to 0.0196 LSB, the worst at ss, 125 C, 1.62 V | within 0.05 LSB (`target_ladder_switch_inl`) | sign-off, `switch_ladder` |
| DNL over 40 mismatch samples at tt, 27 C, at 1.62 and 1.98 V | -0.2250 LSB (sample 27, 1.62 V) to +0.1601 LSB (sample 17, 1.98 V) | within 0.3 LSB (`target_ladder_switch_dnl_mismatch`) | sign-off, `switch_ladder` |
| Current into S with PD high at code 63 | 0.063 nA (ff, -40 C, 1.98 V) to 3.59 nA (sf, 125 C, 1.62 V) | at most 10 nA (`target_switch_pd_leakage`) | sign-off, `switch_ladder` |
| Capacitance at S at code 63 | 2.96 pF (sf, -40 C, 1.62 V) to 3.43 pF (fs, 125 C, 1.98 V), five to six times the plan's 0.6 pF | stretch row (`target_switch_s_capacitance`) | sign-off, `switch_ladder` |
| On-resistance of the S gate of LEG5 against 1 / (gds of the NMOS + gds of the PMOS) from its operating point, on the schematic at tt, 27 C, 1.8 V | 9.455 ohm measured, 8.674 ohm from gds; the channel holds 0.92 mV of the 1 mV, the rest drops across the diffusion | within 20% | `tests/test_switch_bench.py::test_on_resistance_against_device_conductance` |
| DNL at the step from code 31 to 32 from the post script against the hand value from the written currents, on the schematic at tt, 27 C, 1.8 V | -0.0091858 LSB (VT above VX) and -0.0094637 LSB (below), from the DC sweep, equal to the hand values | within 1e-6 LSB | `tests/test_switch_bench.py::test_step_31_to_32_against_hand_calculation` |

At the 30 points the power-down current into S is set by the default gmin of ngspice (about 65 pA) away from 125 C, and by the S diffusions' junction leakage at 125 C. The capacitance at S is mostly the on gates' own: the schematic gives 2.78 pF at tt, 27 C, 1.8 V (`tests/test_switch_bench.py::test_post_script_prints_finite_figures`). The design review's row S-1 carries what that means for the bandwidth.

## Linearity and THD checks

| Check | Figure | Bound | Run |
|---|---|---|---|
| Ramp of 1.32 million samples through a 6-bit quantizer whose transitions are moved by up to 0.2 LSB (seed 11) | largest DNL error 4.4e-5 LSB, largest INL error 2.9e-5 LSB | 0.001 LSB | `tests/test_linearity.py::test_ramp_through_known_quantizer` |
| Coherent sine of 33 LSB peak, 2^20 samples, through an ideal 6-bit quantizer | worst DNL 6.35e-5 LSB | 0.001 LSB | `tests/test_linearity.py::test_sine_through_ideal_quantizer_reads_flat` |
| The same sine with transitions near mid-scale moved by 0.1 and 0.15 LSB | within 1.3e-4 LSB of the width errors | 0.001 LSB | `tests/test_linearity.py::test_sine_recovers_widths_near_mid_scale` |
| 256-point tone with a 1% 3rd harmonic, 0.00015 and 0.0003 cycles off three periods | spill into bins 2 and 4 of -73.6 dBc (reduced, THD within 0.1 dB) and -67.5 dBc (refused) | refused above -70 dBc | `tests/test_spectrum.py::test_record_off_whole_periods_is_refused` |
| ngspice tone with a 0.5% 2nd, a 1% 3rd and a 2.5% 6th harmonic, 256 points over three periods | -39.031 dBc from `luflad.spectrum` and from ngspice's `fourier`, hand value -39.031 dBc | within 0.5 dB of `fourier`, 0.1 dB of the hand value | `tests/test_spectrum.py::test_thd_agrees_with_ngspice_fourier` |

The same ngspice record, reduced with the harmonics doubled or halved, with a power ratio taken as 20 log, with the orders shifted to 3 to 6, 2 to 6 or 1 to 4, with bins 2 to 5 read in place of the harmonic bins, or with the ratio inverted, lands at least 6 dB from `fourier`'s figure (`tests/test_spectrum.py::test_comparison_catches_a_factor_of_two_or_a_swapped_order`).

## Amplifiers and bias

### Figures at the 30 points

Each row is one `target_...` row of `signoff/vga6.toml`, as `signoff run` judged it on the schematic (its `ROW/schematic` item) on 2026-12-25, in a copy of the configuration that held only the amplifier bench and its rows. The CI run of 562782e on 2 cores printed the same figures. The bench is `benches/amplifiers.sp`, the three amplifiers, the bias and the ladder in the path at code 63, with 3.4 pF for the switch bank on S and on G.

| Row | Bound | Worst | At | Range over its points |
|---|---|---|---|---|
| target_a0_gbw_typical | at least 14 MHz, tt only | 18.61 MHz | tt, 27 C, 1.8 V | |
| target_a0_gbw | at least 13 MHz | 15.96 MHz | ff, -40 C, 1.62 V | 15.96 to 21.53 |
| target_a1_gbw_typical | at least 14 MHz, tt only | 17.88 MHz | tt, 27 C, 1.8 V | |
| target_a1_gbw | at least 13 MHz | 15.64 MHz | ff, -40 C, 1.62 V | 15.64 to 20.57 |
| target_a2_gbw | at least 5 MHz | 5.69 MHz | ff, -40 C, 1.62 V | 5.69 to 7.10 |
| target_a0_phase_margin | at least 55 deg | 61.7 deg | sf, 125 C, 1.62 V | 61.7 to 66.6 |
| target_a1_phase_margin | at least 55 deg | 69.7 deg | ff, -40 C, 1.62 V | 69.7 to 76.8 |
| target_a2_phase_margin | at least 55 deg | 72.3 deg | ff, -40 C, 1.62 V | 72.3 to 80.0 |
| target_a1_peaking | at most 1 dB | 0 dB | every point | 0 at all 30 |
| target_a0_dc_gain | at least 70 dB | 78.28 dB | sf, 125 C, 1.62 V | 78.28 to 88.64 |
| target_a1_dc_gain | at least 70 dB | 79.57 dB | sf, 125 C, 1.62 V | 79.57 to 93.46 |
| target_a2_dc_gain | at least 70 dB | 78.74 dB | fs, 125 C, 1.62 V | 78.74 to 91.13 |
| target_amplifier_supply_typical | at most 180 uA, tt only | 173.4 uA | tt, 27 C, 1.8 V | |
| target_amplifier_supply | at most 365 uA | 252.4 uA | fs, 125 C, 1.98 V | 124.1 to 252.4 |
| target_amplifier_power_down | at most 0.1 uA, tt only | 0.011 uA | tt, 27 C, 1.8 V | |
| target_a0_offset_sigma | sigma at most 0.5 mV | 0.629 mV, missed | 40 samples at tt, 27 C, 1.8 V | |
| target_a1_offset_sigma | sigma at most 0.5 mV | 0.571 mV, missed | the same | |
| target_a2_offset_sigma | sigma at most 1 mV | 1.435 mV, missed | the same | |
| target_a0_offset | within 0.3 mV | -0.072 mV | sf, 125 C, 1.62 V | -0.072 to -0.020 |
| target_a1_offset | within 0.3 mV | -0.053 mV | sf, 125 C, 1.62 V | -0.053 to -0.015 |
| target_a2_offset | within 0.3 mV | -0.123 mV | ff, 125 C, 1.62 V | -0.123 to -0.048 |

At tt, 27 C, 1.8 V the cells draw 13.4 uA in the bias, 61.1 uA in A0, 65.0 uA in A1 without its 30 uA into RF, and 33.9 uA in A2, against the plan's 20, 55, 70 and 35 uA. The supply current with PD high reaches 12.9 uA at fs, 125 C, 1.98 V, as the bench printed it at every point. That is the LVT output devices' leakage with their gates clamped to the rails. The run took 64 s and 449 core-seconds for its 71 runs (the 30 points, tt, 27 C, 1.8 V, and its 40 samples) on 8 cores, 6.3 core-seconds a run. `signoff sim signoff/vga6.toml amplifiers --schematic --corner tt --at temp=27 --at vdd=1.8`, run alone, took 16 s and 117 core-seconds for its 41 runs, 2.9 core-seconds a run. The amplifiers' share of CI is therefore 3.4 to 7.5 core-minutes, under the 10 core-minutes that the plan's CI table gives the own rows of the amplifiers, the bias and the resistor arrays.

### Offset over mismatch

Each attempt is one design of `cells/opamp.py`, run at 40 mismatch samples (`tt_mm`, seeds 1 to 40) at tt, 27 C, 1.8 V in scratch folders outside signoff, so its seeds differ from signoff's. The kit scales its mismatch by 1/sqrt(mult) and ignores m=. Attempts 1 to 4 wrote each multi-finger device with m= alone, so their figures carry one finger's mismatch on every such device and overstate the offset. Attempt 5 is the committed design, written with mult= equal to m=. Attempt 6 was run at 7 points and 40 samples only.

| Attempt | Change | A0 sigma | A1 sigma | A2 sigma | What else moved |
|---|---|---|---|---|---|
| 1 | The design of 872843c: 4/2 um NMOS units, two units of top current, PMOS output fingers of 4/1 um | 3.32 mV | 2.84 mV | 5.06 mV | every row but the DC gain of A0 and A2 at fs, 125 C, 1.62 V was met |
| 2 | Folding sinks 4 x 16 um from their own diode, top devices 32 x 8 um, one unit of top current | 1.16 mV | 1.53 mV | 2.56 mV | A1's phase margin fell to 48.8 deg and its peaking rose to 2.3 dB, the supply current reached 216.5 uA at tt, and the DC gain fell to 51 dB at sf, 125 C, 1.62 V |
| 3 | Attempt 2 with two units of top current | 1.16 mV | 1.55 mV | 2.62 mV | A1's phase margin fell to 44.0 deg, and the DC gain to 42 dB at sf, 125 C, 1.62 V |
| 4 | Attempt 3 with the top devices of attempt 1 | 1.26 mV | 1.63 mV | 3.11 mV | A1's phase margin fell to 51.3 deg, the DC gain to 42 dB at sf, 125 C, 1.62 V, and the systematic offset reached -2.1 mV there |
| 5 | mult= with m=; 8/8 um NMOS units; one unit of top current; stacks at half a unit with narrower replicas; PMOS output fingers of 2/0.5 um; the sizes of `doc/amplifiers.md` | 0.603 mV | 0.641 mV | 1.402 mV | every other row is met at every point (table above) |
| 6 | Attempt 5 with 16/16 um NMOS units and 16/4 um top devices | 0.507 mV | 0.538 mV | 1.102 mV | A0's and A1's least phase margin fell to 44.9 and 47.7 deg at ff, -40 C, 1.62 V |

With attempt 5's sizes and 4/2 um NMOS units, the 40 samples gave 2.75, 2.39 and 3.51 mV written with m= alone and 1.09, 1.08 and 2.20 mV written one instance a finger. Written one instance a finger, the 8/8 um units gave 0.613, 0.665 and 1.351 mV, and written with mult= they gave 0.602, 0.641 and 1.351 mV, the same within the samples' spread. Those runs cost 7.0 and 5.8 core-seconds a sample, so the cells use mult=.

The input pair alone takes 0.453 mV of A0's and A1's 0.5 mV, and 0.905 mV of A2's 1 mV, over many seeds ("Pair mismatch", below). The rest of A0 and A1 must then stay under 0.21 mV. A sensitivity run of attempt 5, written one instance a finger, shifted each device's gate by 1 mV, measured A1's offset, and scaled it by that device's threshold sigma (11.6 mV um for pfet_01v8_lvt from a 40-sample scratch run, 3.9 for nfet_01v8, 5.0 for pfet_01v8). It puts 0.52 mV on the input pair, 0.31 mV on the folding sinks and 0.25 mV on the top mirror, 0.66 mV in all, which the samples match. Its coefficients came from one scratch draw each, and `doc/amplifiers.md` (Offset) gives the same shares with the kit's own coefficients. A2's first stage has a third of A0's gm, so its sinks and top mirror weigh three times as much.

Attempt 6 made the NMOS units 16/16 um and the top devices 16/4 um, four and two times the area. Its 40 samples gave 0.507, 0.538 and 1.102 mV, and 2.19 mV on VOUT. The larger sinks and top devices load the fold and mirror nodes, whose cascode carries one unit, and A0's and A1's least phase margin fell to 44.9 and 47.7 deg at ff, -40 C, 1.62 V. With three nulling units on A1 and A2 and two on A0 they came back to 55.8 and 55.3 deg, with 1.02 dB of peaking on the path there. Larger current sources therefore need more current in the fold's cascodes, which the supply row does not leave. The offset rows stay listed with signoff's figures.

With attempt 5 the scratch samples (seeds 1 to 40) put 2.60 mV of sigma on VOUT - VCM at code 63, against the plan's output-offset budget of 2.2 mV. signoff's own 40 samples of the bench give less, as `doc/amplifiers.md` (Offset) records.

### Pair mismatch

`benches/studies/pair_mismatch.py` writes a deck that measures the kit's pair mismatch directly: 40 copies of each pair in one netlist, two diode-connected devices at their operating current, each copy drawing its own mismatch at one seed. `make studies` writes and runs it at seed 1. Each run took 142 to 155 s on one core. These are its figures at seeds 1 to 4, each run as `pair_mismatch.py --out pair_mismatch.sp --seed N` and `ngspice -b pair_mismatch.sp` in a folder whose `models.spice` loads tt_mm.

| Pair | Written as | Sigma of the gate-voltage difference, seeds 1 / 2 / 3 / 4 | Over the four runs | Per device |
|---|---|---|---|---|
| nfet_01v8 4/8 um, 16 fingers, 10 uA | m=16 | 0.765 / 0.867 / 0.756 / 0.805 mV | 0.80 mV | |
| the same | 16 instances | 0.186 / 0.208 / 0.252 / 0.245 mV | 0.22 mV | |
| pfet_01v8_lvt 60/2 um, 8 fingers, 7.5 uA (A0, A1) | 8 instances | 0.402 / 0.406 / 0.517 / 0.464 mV | 0.45 mV | 9.9 mV um |
| pfet_01v8_lvt 15/2 um, 8 fingers, 2.5 uA (A2) | 8 instances | 0.637 / 0.837 / 0.869 / 0.873 mV | 0.81 mV | 8.9 mV um |

The figure over the four runs is the root mean square of the four. A run of 40 samples spreads by about 11% of its sigma, as the table shows, and so do signoff's 40 samples of each offset row.

These figures fall below the kit's formula (10.89 mV um for pfet_01v8_lvt, so 0.497 mV for A0's pair and 0.994 mV for A2's) for two reasons. A diode-connected pfet_01v8_lvt moves its gate by only 0.911 V per volt of threshold at A2's operating point and 0.912 V at A0's, while the nfet_01v8 pair moves by 1.002 V. The kit's bins for these PMOS devices have a negative ua, so a higher threshold raises the mobility and gives back about 9% of the shift. In a scratch run that set ua to zero with `altermod`, the gain rose to 1.01. The rest of A2's shortfall at seeds 1 to 4 was chance: that pair's drawn threshold differences came to 0.886 of the kit's figure there, and to 1.057 of it (standard error 0.032) at seeds 1 to 12, in scratch decks that only drew and printed each instance's threshold. Those decks also found no correlation between the two sides of a pair or between neighbouring draws beyond their standard errors.

The study now steps a probe copy of each pair 1 mV apart and reads the threshold that every instance drew. Next to each measured sigma it prints the gain (`_gain`), the sigma of the drawn threshold differences (`_drawn_sigma_mv`), the kit's figure (`_kit_sigma_mv`) and the kit's figure times the gain (`_expected_sigma_mv`). `pair_mismatch.py --read OUTPUT` prints the comparison of a finished run and exits 1 when a sigma differs from the gain times the drawn sigma by more than 5%. The probe copies sit last in the netlist, so the other copies keep their draws, and seed 1 gives the figures of the table above.

| Seed | Core-seconds | A2's pair | A0's and A1's pair | Largest difference from gain times drawn sigma |
|---|---|---|---|---|
| 1 | 150 | 0.637 mV | 0.402 mV | 0.4% |
| 5 | 171 | 0.993 mV | 0.517 mV | 0.1% |
| 6 | 181 | 1.064 mV | 0.457 mV | 0.4% |

Each row is `pair_mismatch.py --out pair_mismatch.sp --seed N` and `ngspice -b pair_mismatch.sp` at 40 copies of each pair, seeds 5 and 6 two at a time. Over many seeds you should expect 0.905 mV for A2's input pair, 0.453 mV for A0's and A1's, and 0.216 mV for the nfet pair written as 16 instances, which are the kit's figures times the gains. `tests/test_pair_mismatch_study.py` runs the deck at 6 copies of each pair and checks the gains, the drawn sigma against each finger's draw, and the comparison.

### Cross-checks

`tests/test_amplifier_checks.py` runs at tt, 27 C, 1.8 V. It printed, on 2026-12-25, with the committed sizes:

| Check | Bench figure | Second figure | Held to | Result |
|---|---|---|---|---|
| A0 gain-bandwidth against gm/(2 pi Cc) | 18.61 MHz | 24.29 MHz (140.1 uS, 0.918 pF) | 25% | ratio 0.766 |
| A1 gain-bandwidth against gm/(2 pi Cc) | 17.88 MHz | 22.76 MHz (140.1 uS, 0.980 pF) | 25% | ratio 0.786 |
| A2 gain-bandwidth against gm/(2 pi Cc) | 6.37 MHz | 7.20 MHz (44.3 uS, 0.980 pF) | 25% | ratio 0.884 |
| A1 phase margin against a 2 mV step at the ladder input | 74.1 deg | 72.6 deg from 0.37% overshoot | 12 deg | pass |
| Capacitance of A2's input at S, 5 MHz | 101.9 fF from the AC current | 92.7 fF from the device's capacitances and A2's loop gain | 30% | pass |

Each gain-bandwidth falls short of gm/(2 pi Cc) mainly through the output stage's finite gain. In a scratch run of A0 at tt with the bench's voltage injection, at 1 MHz, the output moved 4.8 times the PMOS gate, so the gates' own swing takes about a sixth of the first stage's current through the Miller capacitors. The fold nodes delivered 0.95 of gm1 times the input to the gate nodes, the rest going into their own capacitance, because each cascode carries only one unit. In the design of 872843c, A0 had six output fingers of 4/1 um, and its ratio was 0.685.

A2's input adds about 0.1 pF at S at the loop's crossover, not the 1 to 2.5 pF of the plan. CF is sized for the plan's full 8.5 pF all the same. With 6.2 pF lumped on S in place of the bank's 3.4 pF, scratch runs of the design of 872843c at all 30 points gave A1 a phase margin of 50.0 to 54.7 deg and up to 1.19 dB of peaking with CF of 1.5 pF, 54.7 to 59.2 deg and 0.47 dB with 2.0 pF, and 58.6 to 63.1 deg and 0.08 dB with 2.5 pF, which the bench holds. Those runs were not repeated with attempt 5. The run of the committed design with S raised to 8.5 pF is below.

### Capacitance at S, and A1's loop with 8.5 pF

The bench holds the switch bank as 3.4 pF on S, and S also carries the inputs of A1 and A2. It prints what S holds as `s_capacitance_pf`: the current into the bank's capacitor, A1's input and A2's input over v(s), at 5 MHz near A1's crossover, from its own AC run from VIN. `target_a1_peaking` is therefore judged with about 5 pF on S, not with the plan's 8.5 pF, and its `about` says so. At tt, 27 C, 1.8 V the bench printed 5.05 pF (`signoff sim signoff/vga6.toml amplifiers --schematic --corner tt --at temp=27 --at vdd=1.8 --samples 0`). The same run, with a line for each part added in a copy of its folder, split it into 3.40 pF of the bank, 1.55 pF of A1's input and 0.10 pF of A2's input.

`benches/studies/a1_heavy_s.sp` holds the bench's netlist, reads the capacitance at S in the same way, and adds a capacitor to S so that S holds 8.5 pF in all. It then reads A1's peaking and the path's as the bench does, and A1's phase margin from the injection at its inverting input. It ran once at all 30 points on the schematic, outside CI, as `taskset -c 6,7 signoff sim signoff/vga6.toml a1_heavy_s --schematic --at temp=-40,27,125 --at vdd=1.62,1.98`, in 28 s and 55 core-seconds for its 30 runs.

| Figure | Least | At | Greatest | At |
|---|---|---|---|---|
| S without the added capacitor | 4.95 pF | fs, -40 C, 1.98 V | 5.19 pF | sf, 125 C, 1.62 V |
| S with it | 8.500 pF | | 8.500 pF | |
| A1's phase margin | 62.4 deg | ff, -40 C, 1.62 V | 71.4 deg | fs, 125 C, 1.98 V |
| A1's crossover | 4.84 MHz | ff, -40 C, 1.62 V | 6.36 MHz | ss, 125 C, 1.98 V |
| A1's peaking, VOUT/VT | 0 dB | several | 0.046 dB | fs, -40 C, 1.62 V |
| The path's peaking, VOUT/VIN | 0 dB | several | 0.10 dB | fs, -40 C, 1.62 V |
| The path's -3 dB bandwidth | 5.19 MHz | ff, 125 C, 1.98 V | 5.53 MHz | ss, 125 C, 1.62 V |

With 8.5 pF on S, A1's least phase margin falls from the bench's 69.7 deg to 62.4 deg, at the same point, and keeps 7.4 deg above the 55 deg target for the wiring of the block. The peaking stays under 0.05 dB against the 1 dB target.

### The path lines on a known loop

`tests/test_amplifier_checks.py::test_path_lines_on_a_known_loop` runs the path lines of `benches/amplifiers.sp`, `benches/studies/a1_heavy_s.sp` and `benches/studies/signal_path.sp` under a known circuit: VT a first-order pole at 9 MHz from VIN, VOUT a second-order response of VT with a gain of 0.98, and S holding 3.0, 1.5 and 0.25 pF through the bench's three sense sources. It sets the second-order peaking to 0, 0.99, 1.01 and 3 dB and puts the peak midway between two points of the deck's sweep, where the sweep reads it least. The peaking, the -3 dB frequency and the capacitance at S are compared with their formulas, within 0.005 dB, 0.5% and 0.1%, and a true peaking just past the 1 dB target must read past it.

With the bench's first sweep of 20 points a decade, the case of 1.01 dB read 0.9966 dB, inside the target, and the case of 0.99 dB read 0.9769 dB. The bench, the study and the path study now sweep the path at 100 points a decade, which reads a peak at most 0.0006 dB low. The test then passed in all 12 cases. `benches/studies/a1_heavy_s.sp` carries its own copies of A1's loop-gain lines and of the lines that read S and add the lumped part, so `test_heavy_s_loop_lines_on_the_known_loop` runs the first on the known loop of A1 (within 0.5 deg and 1% of the analytic margin and crossover), and `test_heavy_s_capacitance_lines_on_known_branches` runs the second on the three known branches at totals of 8.5 and 6 pF (within 0.1%). The finer sweep moved the bench's path bandwidth at tt, 27 C, 1.8 V from 5.0882 to 5.0908 MHz and left its run time near 3.5 s.

### Crossings, headroom and quiescent current

These scratch runs answer the review rows R5-2, R5-4, R5-5 and R5-8 of `doc/design_review.rst`. Each ran `benches/amplifiers.sp` with the committed cells outside signoff, one ngspice thread a run.

For the crossings, the models were the kit's own files for one FET corner with the resistor and capacitor parameter files of its low or high corner (`continuous/parameters_res_low.spice` and `parameters_cap_low.spice`, and `rescap/res_low__cap_low.spice`, or the high ones), in place of the nominal ones that every kit corner carries.

| Crossing | Cells' supply current | A1's DC into RF | Least gain-bandwidth, A0 / A1 / A2 | Least phase margin | Path bandwidth |
|---|---|---|---|---|---|
| fs, passives low, 125 C, 1.98 V | 290.3 uA | 33.2 uA | 27.99 / 26.87 / 9.11 MHz | 61.2 deg (A0) | 7.62 MHz |
| ss, passives low, 125 C, 1.98 V | 279.0 uA | 33.8 uA | 27.98 / 27.04 / 9.29 MHz | 59.4 deg (A0) | 8.04 MHz |
| ff, passives high, -40 C, 1.62 V | 109.3 uA | 26.7 uA | 12.47 / 12.13 / 4.44 MHz | 67.0 deg (A0) | 3.52 MHz |
| sf, passives high, -40 C, 1.62 V | 109.9 uA | 27.1 uA | 12.71 / 12.48 / 4.55 MHz | 66.6 deg (A0) | 3.56 MHz |
| ss, passives high, 125 C, 1.62 V | 194.7 uA | 25.3 uA | 16.17 / 15.39 / 5.46 MHz | 66.7 deg (A0) | 3.62 MHz |

Every crossing kept 0 dB of peaking, at least 82 dB of DC gain and a systematic offset within 0.11 mV. The gain-bandwidth falls about 22% with the passives high, as the plan's slow crossing assumes, because the bias follows 1/R and the Miller capacitors grow.

The headroom run read |VDS| - |VDSAT| of every amplifier device that is not diode-connected, at the 30 points. Five kinds of device came within 50 mV somewhere.

| Device | Least margin | At |
|---|---|---|
| `floating_mirror_n`, `floating_mirror_p`, the floating source of the mirror branch | below zero, 16 mV across it | ss, -40 C, 1.62 V |
| `cascode_n_mirror` | 8.7 mV | sf, 125 C, 1.62 V |
| `cascode_p_output`, A0 and A2 | 17 mV | fs, 125 C, 1.62 V |
| `cascode_n_output`, A1 | 36 mV | sf, 125 C, 1.62 V |
| `cascode_p_output`, A1 | 46 mV | fs, 125 C, 1.62 V |

The sinks kept at least 65 mV, the top devices 59 mV and the tails 171 mV.

The quiescent run read the output NMOS's current of each amplifier at the 30 points and over 40 mismatch samples at tt, 27 C, 1.8 V.

| Amplifier | At tt, 27 C, 1.8 V | Over the 30 points, as a share of tt | Sigma over 40 samples | Least sample, as a share of tt |
|---|---|---|---|---|
| A0 | 34.15 uA | 0.64 (sf, -40 C, 1.62 V) to 1.56 (fs, 125 C, 1.98 V) | 10.1% | 0.79 |
| A1 | 38.09 uA | 0.58 to 1.73, at the same points | 14.5% | 0.78 |
| A2 | 16.80 uA | 0.66 to 1.56, at the same points | 10.5% | 0.82 |

### Bias reference

`benches/studies/bias_reference.sp`, run once per corner outside signoff with IB0 into an nfet diode, printed these currents. The reference is a beta multiplier in weak inversion, so IB0 follows n Ut ln(8)/R.

| Condition | IB0 at -40 C | at 27 C | at 125 C |
|---|---|---|---|
| tt, 1.8 V | 2.104 uA | 2.505 uA | 3.075 uA |
| ss, ff, sf, fs at 1.8 V, least to greatest | 2.070 to 2.137 uA | 2.467 to 2.543 uA | 3.053 to 3.138 uA |
| hh (resistor high), 1.8 V | 1.835 uA | 2.190 uA | 2.690 uA |
| ll (resistor low), 1.8 V | 2.490 uA | 2.957 uA | 3.625 uA |

Against 27 C the current is 0.84 at -40 C and 1.23 at 125 C at every corner, and 1.62 V to 1.98 V moves it by at most 1.15%. It moves less than a plain constant-gm core in strong inversion, whose 1/R^2 gives 1.35 at the low resistor corner against the 1.18 here, but it is not flatter in temperature. The amplifiers' input pairs sit in moderate inversion, and with a current that follows temperature this far A0's and A1's gain-bandwidth stays within 15.64 to 21.53 MHz at the 30 points. The cell itself draws 5.85 uA at tt, 27 C, 1.8 V, and its start-up brought the core up at all 30 points from a 10 us supply ramp and after PD fell. The amplifier bench's runs at the crossings, with the resistors and capacitors at their corners, are above.

### The signal path at two points

`benches/studies/signal_path.sp` holds the whole path at code 63 with the switch bank in place of its capacitance. Its supply current counts A1's 30 uA into RF and RC and the switch bank. It was run at two points in two ways: with the drawn ladder and switch bank as signoff extracts them, wire resistance included, and the amplifiers and the bias as schematics, as `signoff sim signoff/vga6.toml signal_path --corner CORNER --at temp=T --at vdd=V --samples 0`, and with every cell's schematic, the same command with `--schematic`. Both were run on 2026-12-25 with the committed design and the sweep of 100 points a decade.

| Point | Cells | -3 dB bandwidth | Peaking | Gain at 1 Hz | Supply current | VOUT - VCM at VIN = VCM | Plan's macromodel |
|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | drawn ladder and bank, extracted | 5.04 MHz | 0 dB | 0.98094 | 203.4 uA | -0.033 mV | 5.7 MHz, at most 0.8 dB |
| tt, 27 C, 1.8 V | all schematics | 4.96 MHz | 0 dB | 0.98382 | 203.4 uA | -0.033 mV | |
| ss, 125 C, 1.62 V | drawn ladder and bank, extracted | 5.26 MHz | 0 dB | 0.98056 | 249.0 uA | +0.051 mV | 4.5 MHz at the slow crossing |
| ss, 125 C, 1.62 V | all schematics | 5.17 MHz | 0 dB | 0.98332 | 249.0 uA | +0.051 mV | |

A run with the extracted cells took 76 to 84 s and 75 to 84 core-seconds, nearly all of it the RC-extracted switch bank, and a run of the schematics about 2 s. The extracted cells give 1.7% more bandwidth and 0.3% less gain than the schematics. The gain is about what the ladder's extracted contact heads and wiring take from each leg (the listed miss of `tests/test_r2r_ladder_extracted.py` below). The kit's ss corner keeps the resistors and capacitors nominal, so the ss rows are not the plan's slow crossing, which was run only on the amplifier bench (above). Neither point is under 2.4 MHz or over 1 dB. An earlier record of this table, made with `--schematic` alone and a sweep of 20 points a decade, named the schematic figures as those of the drawn bank. With the design of 872843c the schematic runs gave 4.73 and 5.28 MHz. Before A1 and A2 took a second nulling unit, the committed sizes gave 5.80 and 6.13 MHz, so the extra phase margin of A1's loop costs about 0.9 MHz.

## Amplifiers drawn

The runs below were made on 2026-12-25 with the drawing of 1bc4e63, as `signoff sim signoff/vga6.toml BENCH` with `-j 4`, each run on one ngspice thread. The three amplifiers are extracted with capacitance alone and the bias is its schematic, so signoff prints every row "on the schematic". The switch bank and the ladder are extracted with wire resistance where a bench holds them.

### Figures at the 30 points

| Row | Limit | Least | Where | Greatest | Where |
|---|---|---|---|---|---|
| `target_a0_gbw` | at least 13 MHz | 14.943 MHz | ff, -40 C, 1.62 V | 20.272 MHz | fs, 125 C, 1.98 V |
| `target_a1_gbw` | at least 13 MHz | 14.612 MHz | ff, -40 C, 1.62 V | 19.28 MHz | ss, 125 C, 1.98 V |
| `target_a2_gbw` | at least 5 MHz | 5.3803 MHz | ff, -40 C, 1.62 V | 6.7299 MHz | ss, 125 C, 1.98 V |
| `target_a0_phase_margin` | at least 55 deg | 64.674 deg | sf, 125 C, 1.62 V | 70.828 deg | fs, 27 C, 1.98 V |
| `target_a1_phase_margin` | at least 55 deg | 62.496 deg | ff, -40 C, 1.62 V | 67.034 deg | fs, 125 C, 1.98 V |
| `target_a2_phase_margin` | at least 55 deg | 64.51 deg | ff, -40 C, 1.62 V | 70.284 deg | ss, 27 C, 1.98 V |
| `target_a1_peaking` | at most 1 dB | 0 dB | every point | 0 dB | every point |
| `target_a0_dc_gain` | at least 70 dB | 78.277 dB | sf, 125 C, 1.62 V | 88.638 dB | ss, 27 C, 1.98 V |
| `target_a1_dc_gain` | at least 70 dB | 79.569 dB | sf, 125 C, 1.62 V | 93.463 dB | ss, -40 C, 1.98 V |
| `target_a2_dc_gain` | at least 70 dB | 78.737 dB | fs, 125 C, 1.62 V | 91.13 dB | ss, 27 C, 1.98 V |
| `target_amplifier_supply` | at most 365 uA | 124.05 uA | ff, -40 C, 1.62 V | 252.42 uA | fs, 125 C, 1.98 V |
| `target_a0_offset` | within 0.3 mV | -0.071734 mV | sf, 125 C, 1.62 V | -0.019862 mV | ss, 27 C, 1.98 V |
| `target_a1_offset` | within 0.3 mV | -0.052561 mV | sf, 125 C, 1.62 V | -0.014837 mV | sf, -40 C, 1.98 V |
| `target_a2_offset` | within 0.3 mV | -0.12259 mV | ff, 125 C, 1.62 V | -0.04834 mV | ss, 27 C, 1.98 V |

At tt, 27 C, 1.8 V the gain-bandwidths read 17.486 and 16.741 MHz (rows of 14 MHz), the supply 173.37 uA (row of 180 uA) and the power-down current 0.010855 uA (row of 0.1 uA). Over the 40 samples the offset sigmas read 0.598, 0.571 and 1.700 mV against 0.5, 0.5 and 1 mV, and are missed. An earlier drawing without the rings of L-4, whose extracted netlist orders its devices differently and so draws other samples, gave 0.736, 0.684 and 1.276 mV, and the schematics 0.629, 0.571 and 1.435 mV. The spread between these draws is about what 40 samples give, but A2's 1.700 mV is above every draw so far.

### Phase margin of A0

The first drawing put the folding sinks in the bottom row, so each fold node ran through three channels and a spine, and each input unit had one finger and its own drain. The fold nodes then held 225 fF of wiring, and A0's phase margin read 49.3 to 54.8 degrees at the 30 points, against 61.7 to 66.6 degrees on the schematic. With the sinks and their cascodes moved right under the input pair, and input units of two fingers sharing a drain, the fold wiring fell to 140 fF and the margin rose to 54.0 to 59.0 degrees, still under 55 at three points. A second nulling unit, which A1 and A2 already had, brought it to 64.4 to 70.5 degrees, and the drawing of 1bc4e63 reads 64.7 to 70.8 degrees.

### The signal path with the drawn cells

`signal_path` holds the whole path at code 63 with the drawn ladder and switch bank, extracted with wire resistance, the drawn amplifiers and the bias schematic. A1's loop is read from the amplifier bench at the same point, which holds the bank as its 3.4 pF.

| Point | -3 dB bandwidth | Peaking | A1's phase margin | A1's crossover | Capacitance at S | A2's input at S | Plan |
|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 5.013 MHz | 0 dB | 65.5 deg | 6.37 MHz | 5.277 pF | 0.171 pF | 5.7 MHz, at most 0.8 dB |
| ss, 125 C, 1.62 V | 5.272 MHz | 0 dB | 63.8 deg | 7.23 MHz | 5.414 pF | 0.168 pF | 4.5 MHz at the slow crossing |

Neither point is under 2.4 MHz or over 1 dB, so CF and the sizes stay. A2's input adds 0.17 pF at S inside its own loop on the drawn cell, against 0.10 pF on the schematic, because the drawing adds 64 fF of wiring capacitance to A2's INP. S holds about 5.3 to 5.4 pF, not the plan's 7.5 to 8.5 pF. With S raised to 8.5 pF (`a1_heavy_s`, all 30 points) A1's phase margin reads 56.4 to 63.1 degrees, least at ff, -40 C, 1.62 V, its peaking at most 0.204 dB, and the path's bandwidth 5.26 to 5.69 MHz. The ss rows are at the kit's ss corner with the passives nominal, not the plan's slow crossing.

### Cross-checks

| Check | Result | Run |
|---|---|---|
| Systematic offset of each drawn cell against its schematic at tt, 27 C, 1.8 V | A0 -0.025415 against -0.025415 mV, A1 -0.019034 against -0.019034 mV, A2 -0.062293 against -0.062294 mV. With capacitance alone extracted the drawing cannot move a DC figure, so this check only shows that the drawn devices match the schematic's | `tests/test_opamp_extracted.py` |
| Extracted MIM capacitance against W x L times the kit's area coefficient plus its perimeter term | 30 x 30 um: 1899.2 fF against 1819.8 fF, +4.37%, within 5%. 5 x 12 um reads +4.98% and 2 x 2 um +6.84%, printed and not held, because Magic adds the met4 over the bottom plate, about 86 aF/um2 | `tests/test_mim.py` on `mim_examples` |

### Wire resistance

With `parasitics = "rc"` Magic gave the first drawing of A1 2,086 resistors and 1,122 capacitors, 933 of the resistors on VSS and 431 on VDD. Each device's body terminal is its own node, and extresist joins them and the tap contacts in a mesh of resistors from 0.09 ohm to 1.6e12 ohm. One run of the amplifier bench at tt, 27 C, 1.8 V then took 150 s of ngspice analysis time, against 9.3 s with capacitance alone, with the same 849 Newton iterations in its first operating point (12.1 s against 0.82 s). Moving the tap contacts 2 um apart took the count to 2,278. At 150 s a run, the amplifiers' 31 bench runs alone would take about 78 core-minutes, so the cells are extracted with capacitance alone, and row L-10 of `doc/design_review.rst` holds it open. In that rc run the offsets moved by +8.4, +8.4 and +23.6 uV and the supply current by -2.56 uA against capacitance alone.

Redrawing the taps does not close the gap. With one licon every 10 um, one pad a strip and no ring straps, a drawing that stays clean in DRC (LU.2 and LU.3 included) and LVS, the bench took 90 to 110 s against 160 to 175 s for the drawing of 1bc4e63, run in a copy of the tree. On the first drawing, removing the cells' capacitors from the extracted netlist took the first operating point from 10.8 to 3.0 s, and merging VSS and VDD into one node each to 3.7 s, so the coupling capacitors on the many pieces of each net carry most of the cost. ngspice's KLU solver (`.options klu`) took a run of the drawing of 1bc4e63 to 54.5 s. On the first drawing with wire resistance, at tt, 27 C, 1.8 V, its figures agreed with the default solver's within 1e-6 of their value (a0_gain_db 84.96148 against 84.96146 dB, a2_gain_db 98.09798 against 98.09789 dB), and with capacitance alone the figures signoff prints agreed in all five digits.

With wire resistance and KLU, the amplifier bench was run at all 30 points on the drawing of 1bc4e63, in a copy of the tree whose `signoff/vga6.toml` gave the three cells `parasitics = "rc"` and `[spice]` `options = "klu"`, with `-j 6`. Against capacitance alone, A0's and A1's gain-bandwidths read 0.24 to 0.44 MHz lower and A2's 0.03 MHz lower, the phase margins -0.97 to +0.35 degrees apart, and the DC gains 0.50 to 1.95 dB lower. Every row still held, with least figures of 14.596, 14.367 and 5.354 MHz, 64.73, 62.00 and 64.06 degrees, and 77.13, 78.28 and 78.18 dB. A run took 64 s, with six runs sharing the machine. The offset bench in the same copy is not usable with KLU. Source stepping failed in 14 of its 31 runs, a run at sf, -40 C, 1.98 V fell to a transient operating point with a singular matrix and was stopped after 3.5 minutes, and the power-down current read 52 uA at tt, 27 C, 1.8 V against 0.011 uA. So the configuration keeps ngspice's default solver.

### Newton in the amplifier benches

Every amplifier run falls into gmin stepping in each power-up operating point: the bench's first `op` and the one that each `ac` solves again, eight a run. The operating point with PD high converges directly. From the models' cold start, Newton settles with a fold cascode's top mirror near 0 V and the output above VDD. A reduced circuit, the folded cascode with ideal bias and its output looped to INP, still stalls, and converges once the NMOS cascodes are shorted or the top gates moved to the summing side. A PD inverter of 0.42/0.25 um changed nothing at the 31 points tried, longer or wider cascodes and top devices changed nothing in runs of one amplifier at tt, and neither did `.nodeset` on the fold, mirror and gate nodes of the drawn cells at tt. This is why the offsets, whose 40 samples need only the operating point, have a bench of their own (`benches/amplifier_offsets.sp`).

A second search, on schematics in a copy of the tree, found no change of the circuit that helps. Start-up pulls on mirror_high (an NMOS of 1/1 um from VDD or a PMOS to VSS, gated by bias_p) left all 31 runs of both benches stepping, with every row within 0.01% of the committed design. Resistors across the fold nodes, the top mirror or the output gates, a smaller input pair, and ideal stand-ins for the bias lines and the class-AB control did not help either. Only a 100 kOhm leak from every node converged, at a cost in DC gain far past the rows' margin. The last Newton iterates jump by tens of volts rather than settling in a false state. A textbook two-stage Miller amplifier of the kit's devices as a follower also steps at all 31 points, and converges in 3 to 4 iterations when ngspice's own BSIM4 replaces the kit's models, so the cause lies in the high-gain loops around weak-inversion devices under the kit's models, not in this amplifier. Newton converges only from within about 50 mV of the solution. Nodesets on 49 named nets (14 in each amplifier and 7 in the bias), taken from the schematic's own operating point at the same point and rounded to 10 mV, removed the stepping at all 31 points and in 40 mismatch samples at tt (6 to 13 iterations an operating point, the same figures). Rounded to 200 mV, or taken from another corner, they did not. A bench that seeds each point from a committed table of its own nodesets is the way open to a cheaper operating point, and to wire resistance in CI.

## Listed misses

These cases fail and stay in the tests as expected failures, so that CI prints them without failing.

| Case | Bound | Best figure | Reason |
|---|---|---|---|
| `tests/test_linearity.py::test_worked_example_inl_3_as_printed` | INL[3] = 0.0625 LSB, as "ADC - Static Parameters" prints it for the hits 14, 18, 15, 17, 17, 15 | -0.0625 LSB | The document defines INL as the running sum of DNL, and its own DNL values -0.125, +0.125 and -0.0625 LSB sum to -0.0625 LSB at code 3. The library follows the definition, and DNL[1] = -0.125 LSB and INL[2] = 0 match the document. The hand calculation is in the test and in the row `luflad:linearity:histogram_example` of `signoff/pending`. |
| `tests/test_r2r_ladder_extracted.py::test_currents_within_schematic_bound` | every leg current within 0.2% of the schematic's | -0.29% on the MSB leg | The bound dates from the capacitance-only extraction, which had no wire resistance. With the resistance that the ladder's sign-off now extracts, Magic's contact heads alone, which are the same on every unit, put each leg 0.13 to 0.21% under the schematic, and the route adds up to 0.14%. The test prints that split. The shift is nearly common to all legs, so DNL and INL stay within 0.01 LSB. |
