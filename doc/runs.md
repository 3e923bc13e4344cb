# Run records

These are the CPU costs that the CI budget is planned from, and the figures of the layouts they measured. A core-second is one second of CPU time, user plus system, of a command and all of its child processes, as `/usr/bin/time -f "%e %U %S"` reports it. Each figure is the median of three runs on an AMD EPYC machine with 8 cores, made on 2026-12-24 while nothing else of the project's was running.

## CPU cost

| Run | Command | Wall | Core-seconds |
|---|---|---|---|
| Sign-off of the ladder at R = 10 kOhm: lock, DRC (KLayout and Magic), LVS, extraction with wire resistance ("rc"), rebuilt views, the spacing fault | `make layout netlists`, then `/usr/bin/time signoff run signoff/vga6.toml` | 10.1 s | 14.8 |
| The extracted-ladder test: `signoff extract` of the ladder with "rc", one ngspice run at tt, 27 C, and the nodal solves | `/usr/bin/time .venv/bin/python -m pytest -q tests/test_r2r_ladder_extracted.py` | 7.7 s | 9.9 |
| The linearity and THD tests, with one ngspice run of a tone with known harmonics (no kit models) | `OPENBLAS_NUM_THREADS=1 /usr/bin/time .venv/bin/python -m pytest -q tests/test_linearity.py tests/test_spectrum.py` | 1.2 s | 1.2 |
| Every test, with numpy's BLAS on one thread as `make test` runs it | `OPENBLAS_NUM_THREADS=1 /usr/bin/time .venv/bin/python -m pytest -q` | 7.6 s | 7.5 |
| Making `.venv` from the pins, with pip's cache off | `/usr/bin/time make venv`, with `.venv` renamed so that it is made anew | 14.8 s | 14.3 |
| One ngspice process that only loads the kit's models (`.lib` of `libs.tech/combined/sky130.lib.spice`, section tt, one resistor, no analysis) | `/usr/bin/time ngspice -b benches/model_load.sp`, run in a folder that holds its `models.spice` and a `.spiceinit` with `set num_threads=1` | 3.5 s | 3.5 |

The sign-off run simulates nothing yet, because no bench exists, so its cost is the layout checks and the one fault. The model load is below the 5 to 6 s that the CI plan assumes for every ngspice process (an earlier record on the same kind of machine measured 5.2 s), so the plan's figure stays the budget. Together the sign-off and the tests take about 22 core-seconds against the plan's 100 core-minutes. Without the one-thread setting, numpy's idle BLAS threads tripled the core-seconds of the linearity and THD tests (3.6 against 1.2).

The `.venv` figure is one run, not a median, because it depends on the package registry's speed. The model load exits 1 on purpose, as its deck runs no analysis.

## Layout figures

| Cell | Figure | Value | Plan | Run |
|---|---|---|---|---|
| `r2r_ladder` | Size | 52.67 x 60.84 um, 3204.7 um2 | 70 x 60 um, 4200 um2 | `tests/test_r2r_ladder_layout.py::test_cell_size_against_the_plan`, and `r2r_ladder.area_um2` of the sign-off run above |
| `r2r_ladder` | Worst DNL and INL of the leg currents, extracted with "rc", tt, 27 C | -0.0083 LSB at code 32, +0.0042 LSB at code 31 | within 0.05 LSB | `tests/test_r2r_ladder_extracted.py::test_dnl_and_inl_of_the_leg_currents` |
| `r2r_ladder` | Largest wiring resistance of a 2R leg (TERM), with three unit heads | 35.54 ohm extracted, 32.97 ohm from the hand calculation | within 30% | `tests/test_r2r_ladder_extracted.py::test_largest_leg_wiring_matches_hand_calculation` |
| `r2r_ladder` | Spread of the seven legs' wiring | 1.12 ohm, 0.0056% of 2R | | the same test |
| `r2r_ladder` | Leg currents from ngspice against a nodal solve of the same extraction | equal within 1e-4 | within 1e-4 | `tests/test_r2r_ladder_extracted.py::test_currents_agree_with_nodal_analysis` |
| `r2r_ladder` | Leg currents against the schematic without wiring | -0.22% (LSB leg) to -0.29% (MSB leg), a listed miss | within 0.2% | `tests/test_r2r_ladder_extracted.py::test_currents_within_schematic_bound` |

The ladder is one row of 38 units and two dummies, 40 columns at a 1.25 um pitch, so it is about 25% smaller than the plan's estimate and close to square. The wiring figures include Magic's model of each unit's contact heads (mcons, li and the licon slot), which is the same on every unit. The hand calculation takes each head as the six mcons feeding the li strip (9.95 ohm), the metal as length over width times 0.125 ohm per square, and each via1 as 4.5 ohm.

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
| `tests/test_r2r_ladder_extracted.py::test_currents_within_schematic_bound` | every leg current within 0.2% of the schematic's | -0.29% on the MSB leg | The bound dates from the capacitance-only extraction, which had no wire resistance. With the resistance that the ladder's sign-off now extracts, Magic's contact heads alone, which are the same on every unit, put each leg 0.13 to 0.18% under the schematic, and the route adds 0.01 to 0.14%. The test prints that split. The shift is nearly common to all legs, so DNL and INL stay within 0.01 LSB. |

