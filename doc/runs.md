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

A fourth run, of 872843c (the amplifiers, the bias and their 21 target rows), was made on all 8 cores of the machine, not on 2, as `env -u HOME CI=true /usr/bin/time -f "%e %U %S" bash .ci/run` in a fresh clone. It took 498 s and 2854 core-seconds, with 127 s of tests (516 passed, 3 listed misses) and 346 s of sign-off's spec stage, and ended `SIGNOFF OPEN`. Spread over 2 cores, that CPU time alone is 24 minutes, against the ceiling of 75.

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
| The bias and amplifier tests: four bias runs, the bench at tt, 27 C, 1.8 V with its cross-checks, and the known loops. One run, made on 2026-12-25 while other runs shared the machine | `OPENBLAS_NUM_THREADS=1 /usr/bin/time .venv/bin/python -m pytest -q tests/test_bias.py tests/test_amplifier_checks.py` | 26.4 s | 26.4 |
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

## Amplifiers and bias

### Figures at the 30 points

Each row is one `target_...` row of `signoff/vga6.toml`, as `signoff run` judged it on the schematic (its `ROW/schematic` item) on 2026-12-25, in a copy of the configuration that held only the amplifier bench and its rows. The bench is `benches/amplifiers.sp`, the three amplifiers, the bias and the ladder in the path at code 63, with 3.4 pF for the switch bank on S and on G.

| Row | Bound | Worst | At | Range over its points |
|---|---|---|---|---|
| target_a0_gbw_typical | at least 14 MHz, tt only | 16.67 MHz | tt, 27 C, 1.8 V | |
| target_a0_gbw | at least 13 MHz | 13.56 MHz | sf, -40 C, 1.62 V | 13.56 to 19.68 |
| target_a1_gbw_typical | at least 14 MHz, tt only | 17.41 MHz | tt, 27 C, 1.8 V | |
| target_a1_gbw | at least 13 MHz | 15.20 MHz | ff, -40 C, 1.62 V | 15.20 to 20.05 |
| target_a2_gbw | at least 5 MHz | 5.46 MHz | sf, -40 C, 1.62 V | 5.46 to 6.95 |
| target_a0_phase_margin | at least 55 deg | 67.3 deg | ss, 125 C, 1.62 V | 67.3 to 73.9 |
| target_a1_phase_margin | at least 55 deg | 64.2 deg | ss, 125 C, 1.62 V | 64.2 to 70.2 |
| target_a2_phase_margin | at least 55 deg | 58.2 deg | ss, 125 C, 1.62 V | 58.2 to 64.7 |
| target_a1_peaking | at most 1 dB | 0 dB | every point | 0 at all 30 |
| target_a0_dc_gain | at least 70 dB | 69.06 dB, missed | fs, 125 C, 1.62 V | 69.06 to 80.56 |
| target_a1_dc_gain | at least 70 dB | 77.80 dB | fs, 125 C, 1.62 V | 77.80 to 91.61 |
| target_a2_dc_gain | at least 70 dB | 69.13 dB, missed | fs, 125 C, 1.62 V | 69.13 to 84.02 |
| target_amplifier_supply_typical | at most 180 uA, tt only | 177.8 uA | tt, 27 C, 1.8 V | |
| target_amplifier_supply | at most 365 uA | 248.1 uA | fs, 125 C, 1.98 V | 129.1 to 248.1 |
| target_amplifier_power_down | at most 0.1 uA, tt only | 0.0021 uA | tt, 27 C, 1.8 V | |
| target_a0_offset_sigma | sigma at most 0.5 mV | 3.52 mV, missed | 40 samples at tt, 27 C, 1.8 V | |
| target_a1_offset_sigma | sigma at most 0.5 mV | 2.79 mV, missed | the same | |
| target_a2_offset_sigma | sigma at most 1 mV | 6.59 mV, missed | the same | |
| target_a0_offset | within 0.3 mV | -0.092 mV | ss, -40 C, 1.62 V | -0.092 to -0.024 |
| target_a1_offset | within 0.3 mV | -0.082 mV | ss, -40 C, 1.62 V | -0.082 to -0.016 |
| target_a2_offset | within 0.3 mV | -0.242 mV | fs, 125 C, 1.62 V | -0.242 to -0.062 |

The supply current with PD high reaches 4.0 uA at fs, 125 C, 1.98 V, as the bench printed it at every point. An earlier run of the same configuration with CF of 1.5 pF took 61 s and 401 core-seconds in its spec stage for the 70 runs (30 points and 40 samples) on 8 cores, 5.7 core-seconds a run, while another signoff run shared the machine. `signoff sim signoff/vga6.toml amplifiers --schematic --corner tt --at temp=27 --at vdd=1.8`, run alone, took 14 s and 97 core-seconds for its 41 runs, 2.4 core-seconds a run. The amplifiers' share of CI is therefore 3 to 7 core-minutes, under the 10 of the issue.

### Offset over mismatch

Each attempt is one design of `cells/opamp.py`, run at 40 mismatch samples (`tt_mm`, seeds 1 to 40) at tt, 27 C, 1.8 V in scratch folders outside signoff, so its seeds differ from signoff's. Attempt 1 is the committed design.

| Attempt | Change from attempt 1 | A0 sigma | A1 sigma | A2 sigma | What else moved |
|---|---|---|---|---|---|
| 1 | | 3.32 mV | 2.84 mV | 5.06 mV | every row but the DC gain of A0 and A2 at fs, 125 C, 1.62 V is met |
| 2 | Folding sinks 4 x 16 um from their own diode, top devices 32 x 8 um, one unit of top current | 1.16 mV | 1.53 mV | 2.56 mV | A1's phase margin fell to 48.8 deg and its peaking rose to 2.3 dB, the supply current reached 216.5 uA at tt, and the DC gain fell to 51 dB at sf, 125 C, 1.62 V |
| 3 | Attempt 2 with two units of top current | 1.16 mV | 1.55 mV | 2.62 mV | A1's phase margin fell to 44.0 deg, and the DC gain to 42 dB at sf, 125 C, 1.62 V |
| 4 | Attempt 3 with the top devices of attempt 1 | 1.26 mV | 1.63 mV | 3.11 mV | A1's phase margin fell to 51.3 deg, the DC gain to 42 dB at sf, 125 C, 1.62 V, and the systematic offset reached -2.1 mV there |

A sensitivity run of attempt 1 (A1's offset for a 1 mV shift of each device's gate, times that device's threshold sigma from a 40-device scratch run) puts 0.28 mV on each input device, 0.87 mV on each folding sink and 0.41 mV on each top device, 1.4 mV in all. The 40 samples give twice that, so the current-factor mismatch of the sinks and the top mirror adds as much again. Each of those devices carries the input pair's current, and its relative mismatch reaches the input multiplied by I over gm1, about 50 mV here. The input pair alone gives the plan's 0.4 mV. Long sinks (attempt 2) removed most of the threshold part, but their drain voltage then no longer fits under the NMOS output gate at 125 C, and long top devices put a pole at the mirror node inside A1's loop. The offset rows stay listed with attempt 1's figures until a first stage is found whose current sources are large and slow enough without those costs.

### Cross-checks

`tests/test_amplifier_checks.py` runs at tt, 27 C, 1.8 V. It printed, on 2026-12-25, with the committed sizes:

| Check | Bench figure | Second figure | Held to | Result |
|---|---|---|---|---|
| A0 gain-bandwidth against gm/(2 pi Cc) | 16.65 MHz | 24.30 MHz (140.2 uS, 0.918 pF) | 25% | listed miss, ratio 0.685 |
| A1 gain-bandwidth against gm/(2 pi Cc) | 17.41 MHz | 22.77 MHz (140.1 uS, 0.980 pF) | 25% | ratio 0.765 |
| A2 gain-bandwidth against gm/(2 pi Cc) | 6.19 MHz | 7.20 MHz (44.3 uS, 0.980 pF) | 25% | ratio 0.860 |
| A1 phase margin against a 2 mV step at the ladder input | 67.7 deg | 70.6 deg from 1.14% overshoot | 12 deg | pass |
| Capacitance of A2's input at S, 5 MHz | 105.0 fF from the AC current | 96.3 fF from the device's capacitances and A2's loop gain | 30% | pass |

A2's input therefore adds about 0.1 pF at S at the loop's crossover, not the 1 to 2.5 pF of the plan, and S carries about 5.7 pF in the bench. CF is sized for the plan's full 8.5 pF all the same. With 6.2 pF lumped on S in place of the bank's 3.4 pF, which adds the plan's 2.8 pF for A2's input, scratch runs of the bench outside signoff at all 30 points gave A1 a phase margin of 50.0 to 54.7 deg and up to 1.19 dB of peaking with CF of 1.5 pF, 54.7 to 59.2 deg and 0.47 dB with 2.0 pF, and 58.6 to 63.1 deg and 0.08 dB with 2.5 pF, which the bench now holds.

A0 misses because its output stage of six fingers drives RF0 and the ladder's input, 5 kOhm, with a gain of only a few, so part of gm1 charges the gate nodes and not the Miller capacitors. A wider output stage would take A0 past its 55 uA share of the supply budget.

### Bias reference

`benches/studies/bias_reference.sp`, run once per corner outside signoff with IB0 into an nfet diode, printed these currents. The reference is a beta multiplier in weak inversion, so IB0 follows n Ut ln(8)/R.

| Condition | IB0 at -40 C | at 27 C | at 125 C |
|---|---|---|---|
| tt, 1.8 V | 2.104 uA | 2.505 uA | 3.075 uA |
| ss, ff, sf, fs at 1.8 V, least to greatest | 2.070 to 2.137 uA | 2.467 to 2.543 uA | 3.053 to 3.138 uA |
| hh (resistor high), 1.8 V | 1.835 uA | 2.190 uA | 2.690 uA |
| ll (resistor low), 1.8 V | 2.490 uA | 2.957 uA | 3.625 uA |

Against 27 C the current is 0.84 at -40 C and 1.23 at 125 C at every corner, and 1.62 V to 1.98 V moves it by at most 1.15%. It moves less than a plain constant-gm core in strong inversion, whose 1/R^2 gives 1.35 at the low resistor corner against the 1.18 here, but it is not flatter in temperature. The amplifiers' input pairs sit in moderate inversion, and with a current that follows temperature this far their gain-bandwidth stays within 13.5 to 20 MHz. The cell itself draws 5.85 uA at tt, 27 C, 1.8 V, and its start-up brought the core up at all 30 points from a 10 us supply ramp and after PD fell. The resistor corners and the crossings were not run through the amplifier bench.

### The signal path at two points

`benches/studies/signal_path.sp` holds the whole schematic path at code 63 with the drawn switch bank, run as `signoff sim signoff/vga6.toml signal_path --schematic --corner CORNER --at temp=T --at vdd=V --samples 0`. Its supply current counts A1's 30 uA into RF and RC and the switch bank.

| Point | -3 dB bandwidth | Peaking | Supply current | VOUT - VCM at VIN = VCM | Plan's macromodel |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 4.73 MHz | 0 dB | 207.8 uA | -0.047 mV | 5.7 MHz, at most 0.8 dB |
| ss, 125 C, 1.62 V | 5.28 MHz | 0 dB | 244.9 uA | +0.022 mV | 4.5 MHz at the slow crossing |

Each run took 2 to 3 s and 2.8 to 3.5 core-seconds. The kit's ss corner keeps the resistors and capacitors nominal, so the second row is not the plan's slow crossing, which was not run. Neither point is under 2.4 MHz or over 1 dB, so the design goes on to layout unchanged. With CF of 1.5 pF the same two runs gave 6.21 and 7.14 MHz with at most 0.012 dB of peaking. CF is 2.5 pF so that A1's loop holds with the full 8.5 pF on S, which costs 1.5 to 1.9 MHz of bandwidth (Cross-checks, above). The plan estimated 5.7 MHz.

## Listed misses

These cases fail and stay in the tests as expected failures, so that CI prints them without failing.

| Case | Bound | Best figure | Reason |
|---|---|---|---|
| `tests/test_linearity.py::test_worked_example_inl_3_as_printed` | INL[3] = 0.0625 LSB, as "ADC - Static Parameters" prints it for the hits 14, 18, 15, 17, 17, 15 | -0.0625 LSB | The document defines INL as the running sum of DNL, and its own DNL values -0.125, +0.125 and -0.0625 LSB sum to -0.0625 LSB at code 3. The library follows the definition, and DNL[1] = -0.125 LSB and INL[2] = 0 match the document. The hand calculation is in the test and in the row `luflad:linearity:histogram_example` of `signoff/pending`. |
| `tests/test_r2r_ladder_extracted.py::test_currents_within_schematic_bound` | every leg current within 0.2% of the schematic's | -0.29% on the MSB leg | The bound dates from the capacitance-only extraction, which had no wire resistance. With the resistance that the ladder's sign-off now extracts, Magic's contact heads alone, which are the same on every unit, put each leg 0.13 to 0.21% under the schematic, and the route adds up to 0.14%. The test prints that split. The shift is nearly common to all legs, so DNL and INL stay within 0.01 LSB. |
| `tests/test_amplifier_checks.py::test_gbw_against_gm_over_cc[a0]` | A0's gain-bandwidth within 25% of gm/(2 pi Cc) | ratio 0.685 | A0's output stage drives 5 kOhm with a low gain, so part of gm1 does not reach the Miller capacitors (Amplifiers and bias, above) |
