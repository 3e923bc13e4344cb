# Run records

These are the CPU costs that the CI budget is planned from, and the figures of the layouts they measured. A core-second is one second of CPU time, user plus system, of a command and all of its child processes, as `/usr/bin/time -f "%e %U %S"` reports it. Each figure is the median of three runs on an AMD EPYC machine with 8 cores, made on 2026-12-24 while nothing else of the project's was running, unless its row says otherwise. The rows of 2026-12-25 were made while other runs of the project shared the machine, each held to its own cores by `taskset`, so their wall times are long.

## CI on 2 cores

Each row is one run of `.ci/run` in a fresh clone of the named commit, with a copy of `shared/` beside it, an empty HOME and CI=true, as `taskset -c N,M /usr/bin/time -f "%e %U %S" bash .ci/run`. The three ran on 2026-12-25 on the same machine, at the same time for most of their length, each on 2 cores of its own.

| Commit | Change | Wall | Core-seconds | Tests | Sign-off's spec stage |
|---|---|---|---|---|---|
| 325358e | As landed | 1848 s | 3625 | 23.7 s | 1797 s |
| d88785b | `[spice] init = ["set num_threads=1"]` in `signoff/vga6.toml` | 1837 s | 3610 | 23.9 s | 1783 s |
| 692a19e | The DC sweep in `benches/switch_ladder.sp`, the test of its two forms, and the repairs of the post scripts and generators | 1442 s | 2743 | 103.2 s | 1308 s |

The thread setting changed nothing that these runs can show, because the ngspice processes that signoff starts already ran one thread each. signoff gives ngspice its own `.spiceinit` through SPICE_USERINIT_DIR (`build/signoff/vga6/spice/.spiceinit`), whose first line is `set num_threads=1`, and `.ci/run` exports OMP_NUM_THREADS=1. Three ngspice processes, one of each CI run, were looked at in `/proc` while they ran, and each had one thread. The setting stays, so that the configuration does not rest on signoff's own default. The cost of idle threads shows only when ngspice is started directly in a copy of a run folder, without that environment, as in the next table.

The DC sweep took the spec stage from 1797 s to 1308 s. The tests grew by 80 s, nearly all of it `tests/test_switch_ladder_forms.py`. CI now takes 46 core-minutes, 24 minutes on 2 cores, against the plan's ceiling of 75 minutes.

## One switch_ladder run

Each row is three runs of `/usr/bin/time ngspice -b run.sp` in a copy of a sign-off run folder at tt, 27 C, 1.62 V, with `rusage totiter` added before `.endc`. The operating-point form is the folder of the first CI run above, and the DC sweep the folder of the third.

| Form | Threads | Newton iterations | Wall | Core-seconds | dnl_lsb |
|---|---|---|---|---|---|
| An operating point per code (`tests/cases/switch_ladder_operating_points.sp`) | ngspice's default, on 2 cores | 3217 | 20.0 s | 30.7 | -0.0291026 |
| The same | one (`.spiceinit`) | 3217 | 20.6 s | 20.6 | -0.0291026 |
| A DC sweep of the code index (`benches/switch_ladder.sp`) | one | 1834 | 8.2 s | 8.2 | -0.0290779 |
| The DC sweep, mismatch sample 1 | one | 1851 | 9.1 s | 9.1 | |
| The DC sweep, with signoff's own `.spiceinit` (`set ngbehavior=hsa` among its lines). One run, in a copy of the folder of `signoff sim` below | one | 3252 | 14.5 s | 14.5 | -0.0290989 |

In these copies, which run without signoff's compatibility mode (below), the two forms differ by 2.5e-5 LSB in dnl_lsb, not by less than the sixth digit. As signoff ran them, in the first and third CI runs, they differ by 3.6e-6 LSB at this point (-0.0291025 and -0.0290989 LSB) and give the same dnl_lsb at mismatch sample 1 (-0.112492 LSB). Both were run once more with reltol=1e-8 and abstol=1e-15 in place of the bench's reltol=1e-5, in scratch folders built as `tests/test_switch_ladder_forms.py` builds its own, and both then gave -0.0290778 LSB within 2e-7. The DC sweep, which starts each code from its neighbour's solution, is the closer of the two at the bench's tolerance. `tests/test_switch_ladder_forms.py` holds the two forms to 1e-4 LSB at every code, at the nominal point and at one mismatch sample, and printed at most 3.3e-5 LSB.

As signoff runs it, the bench costs about twice the figures above. `taskset -c 0,1 /usr/bin/time signoff sim signoff/vga6.toml switch_ladder --corner tt --at temp=27 --at vdd=1.62`, with nothing else of the project's running, took 418 s and 809 core-seconds for its 41 runs (the point and 40 mismatch samples), 19.7 core-seconds a run. In a copy of one of its folders the deck took 3252 iterations with signoff's `.spiceinit` and 1834 with a `.spiceinit` that only sets one thread. The line that makes the difference is `set ngbehavior=hsa`: with it and the thread line alone the run took 3252 iterations too. Under it the iterations do not follow the number of bits that change. A sweep in Gray-code order, one bit a step, took 3192, and a sweep of 41 points that all stay at code 0 (index 0 to 0.4) took 20 iterations a point, against 2.6 without the line. Scratch decks outside the project show the same on a small scale: a DC sweep of a resistor divider took 3 iterations a point under it and 2 without it. Raising reltol from 1e-5 to 1e-4 saved under 2% of the iterations. The plan's CI table gives `switch_ladder` 110 runs of 11 core-seconds, 20 core-minutes, and the third CI run spent about 41 core-minutes in them by their folders' file times, so the bench is over its share while CI as a whole is at 46 of its 150 core-minutes.

The sweep did not help where every point falls back to gmin stepping. At sf, -40 C, 1.98 V one DC-sweep run took 90 s and 23,890 iterations in a copy of its folder with signoff's `.spiceinit`, and every one of its 133 solutions went through dynamic gmin stepping. The operating-point form did the same there in the first CI run (133 of 133). In the third CI run, 15 of the 110 runs had some gmin stepping. Four of them (ff, sf and tt at -40 C, 1.98 V, and ff at -40 C, 1.62 V) had it at every solution and took 406 s of the 2452 s that the 110 runs took by their folders' file times, and seven more had it in about half. The same copy was also run, with signoff's `.spiceinit` or with one that only sets one thread, with itl2 of 15, 200 and 500, itl1 of 500, vntol of 1e-5, abstol of 1e-11, rshunt of 1e11 to 1e13 and without KLU. None of these removed the gmin stepping, and rshunt moved dnl_lsb by up to 5e-3 LSB. This is where the next saving of the switch bench lies.

## CPU cost

| Run | Command | Wall | Core-seconds |
|---|---|---|---|
| The extracted-ladder test: `signoff extract` of the ladder with "rc", one ngspice run at tt, 27 C, and the nodal solves | `/usr/bin/time .venv/bin/python -m pytest -q tests/test_r2r_ladder_extracted.py` | 7.7 s | 9.9 |
| The linearity and THD tests, with one ngspice run of a tone with known harmonics (no kit models) | `OPENBLAS_NUM_THREADS=1 /usr/bin/time .venv/bin/python -m pytest -q tests/test_linearity.py tests/test_spectrum.py` | 1.2 s | 1.2 |
| Every test, with numpy's BLAS on one thread as `make test` runs it. One run, made on 2026-12-25 | `OPENBLAS_NUM_THREADS=1 taskset -c 4-7 /usr/bin/time .venv/bin/python -m pytest -q` | 109.7 s | 109.3 |
| The switch bank's bench tests: the post script's cases, and one ngspice run of each bench on the schematics at tt, 27 C, 1.8 V. One run, made on 2026-12-25 | `OPENBLAS_NUM_THREADS=1 taskset -c 5 /usr/bin/time .venv/bin/python -m pytest -q tests/test_switch_bench.py` | 9.5 s | 9.4 |
| The test of the switch ladder bench's two forms: `signoff extract` of the ladder and the bank, and both forms at tt, 27 C, 1.62 V and at one mismatch sample. One run, made on 2026-12-25 | `OPENBLAS_NUM_THREADS=1 taskset -c 5 /usr/bin/time .venv/bin/python -m pytest -q tests/test_switch_ladder_forms.py` | 80.9 s | 80.5 |
| One `switch_ron` run: a bank alone, 13 operating points | `/usr/bin/time ngspice -b run.sp` in a copy of the sign-off run folder of tt, 27 C, 1.62 V, three runs sharing one core | | 4.3 |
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

The ladder is one row of 38 units and two dummies, 40 columns at a 1.25 um pitch, so it is about 25% smaller than the plan's estimate and close to square. The wiring figures include Magic's model of each unit's contact heads (mcons, li and the licon slot), which is the same on every unit. The hand calculation takes each head as the six mcons feeding the li strip (9.95 ohm), the metal as length over width times 0.125 ohm per square, and each via1 as 4.5 ohm.

## Switch bank figures

The figures below come from the sign-off run of commit 692a19e in "CI on 2 cores", on the extracted ladder and switch bank, unless a row names another run. The first two runs of that table gave the same figures to the digits shown.

| Figure | Value | Bound | Run |
|---|---|---|---|
| Size of `switch_bank` | 74.92 x 27.26 um, 2042.5 um2, against the plan's 60 x 25 um | | `switch_bank.area_um2` of the sign-off run, and `tests/test_switch_bank_layout.py::test_cell_size_against_the_plan` |
| On-resistance of the worst gate at VX | 8.43 to 26.27 ohm over the 30 points, the worst at ss, 125 C, 1.62 V | at most 50 ohm (`target_switch_ron`) | sign-off, `switch_ron` |
| Spread of the 13 gates, largest minus smallest over the mean | 0.30 to 0.93%, the worst at ff, -40 C, 1.98 V | at most 2% (`target_switch_ron_spread`) | sign-off, `switch_ron` |
| DNL of the current into S, both polarities | -0.0170 to -0.0391 LSB, the worst at ss, 125 C, 1.62 V | within 0.05 LSB (`target_ladder_switch_dnl`) | sign-off, `switch_ladder` |
| INL of the current into S, both polarities | 0.0085 to 0.0196 LSB, the worst at ss, 125 C, 1.62 V | within 0.05 LSB (`target_ladder_switch_inl`) | sign-off, `switch_ladder` |
| DNL over 40 mismatch samples at tt, 27 C, at 1.62 and 1.98 V | -0.2254 LSB (sample 27, 1.62 V) to +0.1601 LSB (sample 17, 1.98 V) | within 0.3 LSB (`target_ladder_switch_dnl_mismatch`) | sign-off, `switch_ladder` |
| Current into S with PD high at code 63 | 0.064 nA (ff, -40 C, 1.98 V) to 3.59 nA (sf, 125 C, 1.62 V) | at most 10 nA (`target_switch_pd_leakage`) | sign-off, `switch_ladder` |
| Capacitance at S at code 63 | 2.96 pF (sf, -40 C, 1.62 V) to 3.43 pF (fs, 125 C, 1.98 V), five to six times the plan's 0.6 pF | stretch row (`target_switch_s_capacitance`) | sign-off, `switch_ladder` |
| On-resistance of the S gate of LEG5 against 1 / (gds of the NMOS + gds of the PMOS) from its operating point, on the schematic at tt, 27 C, 1.8 V | 9.455 ohm measured, 8.674 ohm from gds; the channel holds 0.92 mV of the 1 mV, the rest drops across the diffusion | within 20% | `tests/test_switch_bench.py::test_on_resistance_against_device_conductance` |
| DNL at the step from code 31 to 32 from the post script against the hand value from the written currents, on the schematic at tt, 27 C, 1.8 V | -0.0091858 LSB (VT above VX) and -0.0094638 LSB (below), from the DC sweep, equal to the hand values | within 1e-6 LSB | `tests/test_switch_bench.py::test_step_31_to_32_against_hand_calculation` |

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

## Listed misses

These cases fail and stay in the tests as expected failures, so that CI prints them without failing.

| Case | Bound | Best figure | Reason |
|---|---|---|---|
| `tests/test_linearity.py::test_worked_example_inl_3_as_printed` | INL[3] = 0.0625 LSB, as "ADC - Static Parameters" prints it for the hits 14, 18, 15, 17, 17, 15 | -0.0625 LSB | The document defines INL as the running sum of DNL, and its own DNL values -0.125, +0.125 and -0.0625 LSB sum to -0.0625 LSB at code 3. The library follows the definition, and DNL[1] = -0.125 LSB and INL[2] = 0 match the document. The hand calculation is in the test and in the row `luflad:linearity:histogram_example` of `signoff/pending`. |
| `tests/test_r2r_ladder_extracted.py::test_currents_within_schematic_bound` | every leg current within 0.2% of the schematic's | -0.29% on the MSB leg | The bound dates from the capacitance-only extraction, which had no wire resistance. With the resistance that the ladder's sign-off now extracts, Magic's contact heads alone, which are the same on every unit, put each leg 0.13 to 0.21% under the schematic, and the route adds up to 0.14%. The test prints that split. The shift is nearly common to all legs, so DNL and INL stay within 0.01 LSB. |

