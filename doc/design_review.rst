VGA6 design review
==================

VGA6 scales a signal around VCM by code/64 with a current-mode R-2R ladder whose switches all sit at VX = 0.6 V, between an inverting input stage (A0), a transimpedance output stage (A1) and a follower (A2) that holds the ladder's G node at S. This page is the project's record of every fault that a review of that plan found, what was done about it, and which test or run covers it. Where the covering test is not built yet, the row names the line of ``signoff/pending`` that holds it open.

Rows DR-1 to DR-10 come from the first review of the plan. Rows DR-11 to DR-15 come from a second review, which read the plan and the specification without simulating. Each of those was checked here by the shortest calculation or simulation that would show it, and all five held for the plan. Rows DR-16 to DR-18 come from a third review of the plan as changed by DR-11 to DR-15, made by one reviewer given only the requirements and the changed plan. DR-16 set R = 10 kOhm, and the ladder is now built at that value.

Where a row's covering test is not built yet, it names the open issue whose part will carry it, or says that no open issue builds that part yet. Row B-1 was found here, while the ladder was redrawn, and row B-2 while the amplifier writer was repaired. Neither is part of the plan's reviews. Rows S-1 to S-6 come from a review of the drawn switch bank by one reviewer given the cell's requirements, its sources and its extracted netlist, who simulated copies of the extracted cell at all 30 points. Rows M-1 to M-4 and R4-1 to R4-3 come from the fourth review of the plan, made after the ladder and the switch bank were drawn and measured. Rows R5-1 to R5-10 come from a review of the changed amplifier design at schematic level. Rows T4-1 to T4-7 correct the plan after the amplifiers were measured at schematic level, and T4-1 withdraws R4-1's ceiling of 75 minutes. Rows L-1 to L-9 come from a review of the drawn amplifiers, and L-10 was found while drawing them.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 25 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR-1
     - A voltage-mode ladder passes VIN and VCM (0.9 V) through its switches. At ss, -40 C, 1.62 V a 5/10 um transmission gate is about 200 kOhm at 0.9 V, so DNL fails.
     - high
     - Current-mode ladder with every switch at VX = 0.6 V.
     - ``target_switch_ron`` holds every gate of the drawn switch bank at VX to 50 ohm at all 30 points, and ``target_ladder_switch_dnl`` holds the extracted ladder and switch bank together to 0.05 LSB (figures in ``doc/runs.md``). Not built yet: gain_step_dnl at ss, -40 C, 1.62 V (``vga6:spec:gain_step_dnl``) and the switchbank primitive's bench (``primitives:spec:switchbank_ron_spread``).
   * - DR-2
     - Class-A output stages cannot source their peaks at -40 C (A0 42 uA, A1 76 uA with the 15 uA of DC in RF, A2 21 uA), so THD and the low-code DNL fail.
     - high
     - Class-AB output stages on A0, A1 and A2.
     - Not built yet: thd and gain_step_dnl at ss, sf and fs, -40 C, 1.62 V, both polarities, with the smallest output-device current printed (``vga6:spec:thd``, ``vga6:spec:gain_step_dnl``).
   * - DR-3
     - A1's feedback factor at code 63 is 0.357, not 0.4, so 8 MHz of gain-bandwidth gives under 2 MHz of bandwidth.
     - high
     - At least 12 MHz of gain-bandwidth for A0 and A1 at tt, 27 C, with peaking checked there.
     - Not built yet: ``vga6:spec:bandwidth``, ``vga6:spec:gain_peaking`` and the crossings (``luflad:corners:crossings``).
   * - DR-4
     - The offset budget left out the resistor ratios and used the wrong noise gain for A1, so 3 sigma comes to 9.2 mV, and a 10/10 um input pair alone gives 12 mV.
     - high
     - Ratio resistors as 2 x 2 series-parallel units, input devices of about 950 um2 (sized as 960 um2), systematic offset under 1 mV.
     - Not built yet: ``vga6:spec:output_offset``, ``vga6:spec:output_offset_corners``, ``luflad:mc:500_samples``.
   * - DR-5
     - Large input pairs put 1.1 to 3 pF on S and S0, a pole near 12 MHz that takes the phase margin.
     - high
     - CF across RF and CF0 across RF0, with CF x RF equal to the node's time constant.
     - Not built yet: ``vga6:spec:gain_peaking`` and a loop-gain run at codes 0, 31, 32 and 63.
   * - DR-6
     - Seven benches at 30 points with the mismatch and fault runs cost about 150 core-minutes, past 60 minutes on 2 cores, because every ngspice process loads the models for about 5 s.
     - high
     - Three benches per point, codes changed inside a run, mismatch rows sharing 80 static runs.
     - The model load time, the ladder's sign-off run and the tests are recorded in ``doc/runs.md``. The timed run of the whole block is not built yet (``luflad:block:vga6_layout``).
   * - DR-7
     - A constant-gm reference tracks mobility and 1/R^2, so class-A sizes push the hot corner past 400 uA.
     - high
     - Class-AB outputs, a typical total of about 200 uA, output stages biased from a flatter reference.
     - Not built yet: ``vga6:spec:supply_current`` and the crossing ff, 125 C, 1.98 V with passives low (``luflad:corners:crossings``). DR-11 tightens the cap.
   * - DR-8
     - The kit's tt, ss, ff, sf and fs sections keep resistors and capacitors nominal, so the 30 points never move them.
     - high
     - Crossing runs with res and cap moved, outside CI, before the corners count as closed.
     - Not run yet: ``luflad:corners:crossings``.
   * - DR-9
     - The step at code 31 to 32 collects switch resistance, the S-to-G offset and unit mismatch, 0.41 to 0.47 LSB worst over 500 samples.
     - medium
     - Wider NMOS switch halves and A2 driven from S.
     - The ladder alone is measured on its extracted netlist with wire resistance by ``tests/test_r2r_ladder_extracted.py`` (DNL and INL of the leg currents within 0.05 LSB, without mismatch or switches). The rest is not built yet: ``vga6:spec:gain_step_dnl_mismatch``, ``luflad:mc:500_samples``.
   * - DR-10
     - In power-down VOUT is not high impedance; it sees RF + RC = 60 kOhm to VSS.
     - low
     - The datasheet states the power-down output. DR-13 shows that this holds only at code 0.
     - Not built yet: the static bench's power-down output level (``luflad:views:datasheet``).
   * - DR-11
     - The typical current cap of 280 uA allows 280 x 1.7 = 476 uA at ss, 125 C, 1.98 V with the resistors low, past the 400 uA limit, and no crossing runs ss with passives low.
     - high
     - Hold the bias-derived typical total under 200 uA, so that with A1's 30 uA of DC into RF and RC (about 35 uA with the resistors low, DR-16) the worst case is 1.7 x 200 + 35 = 375 uA. Add ss, 125 C, 1.98 V with passives low to the crossings.
     - Held by the arithmetic above. The amplifiers and the bias hold it on the schematic, 173.4 uA at tt, 27 C, 1.8 V and at most 252.4 uA over the 30 points (``target_amplifier_supply_typical``, ``target_amplifier_supply``, ``doc/runs.md``). Not built yet: ``vga6:spec:supply_current`` and ``luflad:corners:crossings``, whose reasons carry the rule.
   * - DR-12
     - If vos_mv is printed as a magnitude, mean + 3 sigma is taken over a folded distribution. A zero-mean offset of 3.7 mV sigma (11.1 mV at 3 sigma) folds to a mean of 2.95 mV and a sigma of 2.23 mV, and passes at 9.6 mV.
     - high
     - vos_mv is the signed VOUT - VCM at the code where its magnitude is largest. Its reduction is tested with a negative worst value.
     - Held by the folded-normal arithmetic (mean sigma x 0.798, sigma x 0.603). Not built yet: ``vga6:spec:output_offset``.
   * - DR-13
     - With power-down set at code 63 the legs stay on S, so VIN reaches VOUT through RIN, RF0, the ladder and RF.
     - medium
     - Gate the switch drivers with pd so that every leg leaves S in power-down, keeping the latched code. Check VOUT in power-down at code 63 with VIN at both extremes.
     - Shown by ``make studies`` at R = 10 kOhm (``benches/studies/power_down_path.sp``: the extracted ladder with wire resistance, each R a parallel pair of kit units, switches as 0 V sources, amplifiers left out, tt, 27 C). VOUT open is 0.2855 x VIN, against the hand value 2/7 = 0.2857 (2/3 VIN behind 2R/3, then RF0 and the ladder, about 2R, onto RC = 2R). Into 10 kOhm to VCM it moves from 0.6589 V to 0.7316 V for VIN from 0.5 V to 1.3 V (73 mV, about 12 LSB), with 21.4 kOhm output resistance. The switch bank's drivers steer every leg to G while PD is high (``tests/test_switch_bank_logic.py``), and ``target_switch_pd_leakage`` holds the current into S with PD high at code 63 to 10 nA at all 30 points. Not built yet: the check of VOUT, ``luflad:block:vga6_layout``.
   * - DR-14
     - DNL and INL are normalised to the end-point LSB, which removes gain error. RF0 5% low makes VOUT 19.7 mV (3.2 LSB) low at code 63 and VIN = 1.3 V, and no row sees it.
     - medium
     - The static bench also prints the worst error from VCM + (VIN - VCM) x code/64 in fixed LSBs, held to a stated bound in the tests and used by startup.
     - Held by hand calculation (0.05 x 0.394 V at code 63). Not built yet: ``vga6:spec:endpoint_inl``.
   * - DR-15
     - SDO changes just after the rising edge of SCLK, on which the next block samples SDI. With SCLK 0.5 ns late at the second block and a fast flip-flop, the second block takes the new bit.
     - medium
     - Drive SDO from a latch that is transparent while SCLK is low, so that it changes after the falling edge. Test a two-block chain with SCLK delayed.
     - Held by the timing argument. Not built yet: ``vga6:spec:serial_load``.
   * - DR-16
     - With R = 20 kOhm the lead capacitors sized for full compensation put signal poles at 4.8 MHz at S (11.1 kOhm, 3 pF) and 4.0 MHz at S0 (13.3 kOhm), inside the bandwidth. The path gives 1.98 MHz at 125 C and 1.57 MHz at the resistor-high crossing.
     - high
     - R = 10 kOhm as a parallel pair of 20 kOhm units, which doubles both poles and halves the unit mismatch. Gain-bandwidth of at least 14 MHz for A0 and A1, CF the smallest that gives the phase margin, both signal poles in the bandwidth budget. A1's 30 uA of DC into RF and RC enters the supply budget, and the switches widen to about 160 um to keep Ron/R.
     - The ladder is built at R = 10 kOhm (38 units, wire resistance extracted) by this project's ladder part, and ``tests/test_r2r_ladder_extracted.py`` holds its leg currents to 0.05 LSB of DNL and INL. The switch bank holds its on-resistance to 50 ohm at all 30 points (``target_switch_ron``), and its capacitance at S is printed by ``target_switch_s_capacitance``, several times the plan's figure (row S-1). The amplifiers' gain-bandwidth and phase-margin rows hold on the schematic at all 30 points, and the schematic path study gave 4.73 MHz at tt, 27 C, 1.8 V and 5.28 MHz at ss, 125 C, 1.62 V (``doc/runs.md``). Not built yet: ``vga6:spec:bandwidth``, ``vga6:spec:gain_peaking`` and ``luflad:corners:crossings``.
   * - DR-17
     - A reset rebuilds the circuit, and the static bench needs about 67 of them. At 0.5 s each a static run takes 42 s and CI reaches 172 core-minutes. A reset of a 240-device deck with the kit's models was measured at 0.13 s.
     - high
     - Measure the reset on the first extracted signal path. If a static run passes its 14 s share, load the codes through the serial port in one transient for each polarity. Measure code 63 first and last in each run, so that a reset that changed the mismatch sample would show.
     - Not built yet: no open issue builds the static bench. Its run time goes into ``doc/runs.md`` when it is built, and its rows are those of the static bench in ``signoff/pending`` (``vga6:spec:gain_step_dnl`` and the others).
   * - DR-18
     - startup holds VOUT to the 2.5 LSB bound and reads SDO from the shift register, so a stale latch on bit 0 or 1 (1 or 2 LSB) passes serial_load.
     - medium
     - After each LOAD, startup reads the labelled latch nets code0 to code5 and pd at VDD/2 and counts any difference from the word. The words 21, 42, 63 and 0 write every bit both ways.
     - Not built yet: no open issue builds the control logic or the startup bench. ``vga6:spec:serial_load`` holds it open.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 25 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - B-1
     - The plan builds RIN, RF0 and RF (R) "from four units each" and RS and RC (2R) as two pairs in series, all of 20 kOhm units, so that their mismatch is half a unit's. No series-parallel network of four 20 kOhm units gives 10 kOhm (four in parallel give 5 kOhm, two pairs in series 20 kOhm). R = 10 kOhm needs 2, 5, 7 or 8 units. The ladder is not affected, because its R is a parallel pair by the plan's own table.
     - medium
     - Not decided here, as it belongs to the amplifiers' resistors. Two parallel quads in series give 10 kOhm from 8 units with a mismatch of 1/sqrt(8) of a unit's, which meets the offset budget's half, at 8 more units for A0 and 4 more for A1. A parallel pair keeps 2 units per R but has 1/sqrt(2) of a unit's mismatch, not half, which raises the RF-against-RC and RIN-against-RS terms of the offset budget.
     - Shown by enumerating every series-parallel network of 1 to 8 equal units. ``benches/amplifiers.sp`` and the path study build RF, RC, RF0, RIN and RS this way. Not built yet: the offset rows (``vga6:spec:output_offset``) carry the result.
   * - B-2
     - CF of 2.5 pF is written in ``benches/amplifier_path.spice`` and the path study as one sky130_fd_pr__cap_mim_m3_1 of 35.4 x 35.4 um, past the 30 um a side that the kit's device generator allows (``sky130_fd_pr__cap_mim_m3_1_defaults`` in the kit's Magic set-up). Found while the amplifier writer's Miller sizes were given their check.
     - low
     - When CF is drawn, it is split into capacitors of at most 30 um a side in parallel, and the benches take the same split.
     - ``tests/test_schematic_writers.py`` holds the amplifiers' own Miller capacitors to 2 to 30 um, and ``luflad.layout.mim`` refuses a side past 30 um. ``benches/amplifier_path.spice`` and the path study now write CF as two capacitors of 25 um a side, 0.1% more than the single one. Not built yet: CF itself is drawn with the block (``luflad:block:vga6_layout``).

Switch bank review
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 25 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - S-1
     - The capacitance at S at code 63 is 2.9 to 3.4 pF at the 30 points, against the plan's 0.6 pF for the six S gates. The schematic alone gives 2.25 pF, so most of it is the on gates' own channel and overlap capacitance at 160 um each. G carries about as much at code 0, which is A2's load. The plan's figure is smaller than six gates of this width give. With about 6 pF on S, the plan's own bandwidth method puts the S signal pole near 4.7 MHz and the four-pole cascade at 2.0 MHz at the resistor-high, capacitor-high crossing, against the 2.0 MHz row.
     - high
     - The met4 landing of each gate's sources was moved off its drain plate. That did not lower the figure: at tt, 27 C, 1.8 V the reviewer's AC run of the extracted cell read 3.16 pF before, and the same kind of run here read 3.19 pF after, with the legs' met3 links now fed from the bottom edge. The gate width stays at 160 um, because halving it doubles the switches' share of the 0.05 LSB DNL budget. The bandwidth budget must be redone with the extracted capacitance at S and G, which belongs to the amplifiers' part.
     - ``target_switch_s_capacitance`` prints the extracted figure at all 30 points against 0.6 pF as a stretch row. The amplifier bench counts 3.4 pF on S and on G, and the path study runs the drawn bank (``doc/runs.md``). ``vga6:spec:bandwidth`` holds the block's row open.
   * - S-2
     - No leg, code or PD pin could be reached from the cell's edge. All sat in the band between the met5 buses, under a met4 rail, inside a 75 x 26 um cell.
     - medium
     - LEG0 to LEG5 and TERM leave at the bottom edge on met4, which feeds each leg's met3 link at its midpoint so that the S and G gates keep the same wiring. CODE0 to CODE5 and PD leave at the top edge on met3, away from the ladder's side. The PDB rail moved to the VDD row, and the cell's corner is at the origin.
     - ``tests/test_switch_bank_layout.py::test_leg_and_logic_pins_reach_their_edge`` and ``::test_cell_starts_at_the_origin``.
   * - S-3
     - The layout's rows and columns are fixed numbers laid out for one size table. A changed table built without an error but drew via2 cuts off their met2 (a 6 um finger) or merged driver diffusions (four inverter fingers).
     - medium
     - The layout refuses any size table other than the one its floorplan was laid out for, naming the sizes that differ. A generator that derives the floorplan from the sizes is the switchbank primitive, which is not built yet (``luflad:primitives:switchbank``).
     - ``tests/test_switch_bank_layout.py::test_size_table_the_floorplan_does_not_fit_is_refused``.
   * - S-4
     - The gates differ only by their place along the buses. Fed at the pins over the middle slice the spread is within 2%, but a G bus fed at its end gave 2.6% over the G gates at ff, -40 C, 1.98 V.
     - low
     - The README tells the user to connect S and G at their pins. The pins sit over the middle slice, and the gates are placed symmetric about them.
     - ``tests/test_switch_bank_layout.py::test_gates_sit_symmetric_about_their_bus_pin``. A run with the buses fed at their ends was made only by the reviewer and is not repeated by any test.
   * - S-5
     - The schematic had no drain and source areas, so on the schematic the power-down current into S at ss, 125 C, 1.62 V read 67 pA against 3.55 nA extracted, and the capacitance at S read low.
     - low
     - ``cells/switch_bank.py`` writes ad, as, pd and ps from the MOSFET generator's drawn geometry, shared among the fingers.
     - ``tests/test_mosfet.py::test_extracted_diffusion_matches_the_shares`` holds the shares to Magic's extracted areas within 1%.
   * - S-6
     - No test stepped the termination gate, so a termination gate wired off in both the schematic and the layout would have passed.
     - low
     - The steering test drives TERM too.
     - ``tests/test_switch_bank_logic.py::test_termination_always_goes_to_g``, with PD low and high at four codes.

Fourth review of the plan
-------------------------

Rows M-1 to M-4 came from measurements of the drawn ladder and switch bank, and rows R4-1 to R4-3 from one reviewer given the requirements, the locked tables, the plan and the earlier findings. M-1 settles row B-1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 25 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - M-1
     - No series-parallel network of four 20 kOhm units gives 10 kOhm, so the plan's RIN, RF0 and RF of four units could not be built (B-1).
     - medium
     - R is eight units, two groups of four in parallel, in series. 2R is sixteen, four such groups in series. A ratio of R to 2R then has 0.43 of a unit's mismatch.
     - RIN, RF0 and RF are eight units and RS and RC sixteen in ``benches/amplifiers.sp`` and the path study. Not built yet: the open issue of the bias and the resistor arrays draws them. The resistor arrays' rows (``primitives:spec:resarray_unit_error``, ``primitives:spec:resarray_unit_spread``) and ``vga6:spec:output_offset`` hold it open.
   * - M-2
     - The plan gave 0.6 pF at S for the six S gates. The drawn bank measures 2.96 to 3.43 pF over the 30 points, so S carries 7.5 to 8.5 pF with A1's and A2's inputs.
     - high
     - The bandwidth budget counts the measured capacitance, and CF and CF0 are sized for peaking and phase margin with the node pole inside the loop.
     - ``target_switch_s_capacitance`` prints the extracted figure at all 30 points (``doc/runs.md``). The path study with the drawn bank and the drawn amplifiers gives 5.01 MHz at tt, 27 C, 1.8 V and 5.27 MHz at ss, 125 C, 1.62 V without peaking, and the amplifier bench reads 5.28 to 5.41 pF on S at those points (``doc/runs.md``, "Amplifiers drawn"). Not built yet: the rows ``vga6:spec:bandwidth`` and ``vga6:spec:gain_peaking``.
   * - M-3
     - The CI table assumed 5 to 6 s of model loading a run, but the cost is Newton iterations on the RC-extracted netlist, and ngspice's default worker threads cost 1.76 times the core-seconds.
     - high
     - One thread in every configuration, codes stepped by a DC sweep from B current sources, and a CI table built from measured costs.
     - ``[spice] init`` in ``signoff/vga6.toml`` sets one thread. ``benches/switch_ladder.sp`` steps the 64 codes as one DC sweep, and ``tests/test_switch_ladder_forms.py`` holds it to an operating point per code (``tests/cases/switch_ladder_operating_points.sp``) at the nominal point and one mismatch sample. CI's time on 2 cores before and after both changes is in ``doc/runs.md``. The thread setting changed no measured time, because signoff already ran ngspice on one thread. The sweep took the spec stage from 1797 s to 1308 s, but ``switch_ladder`` still costs about twice the CI table's 11 core-seconds a run under signoff's ``ngbehavior=hsa``, and its cold points fall back to gmin stepping, so the bench is over its share of the table (``doc/runs.md``, "One switch_ladder run").
   * - M-4
     - A static bench that rebuilds the circuit for each code cannot fit the budget on the extracted block, and a top-level source cannot reach a latch net inside the block.
     - high
     - The latched bits are outputs. The static and thd benches hold LOAD low, drive them, and print the largest forcing current, held under 1 uA. startup proves the real port.
     - Not built yet: no open issue builds the control cell or the static bench. ``vga6:spec:serial_load`` and the static bench's rows in ``signoff/pending`` hold it open. The switch ladder bench drives the switch bank's code pins the same way, but those pins are gate inputs, so no forcing current arises there.
   * - R4-1
     - The CI table adds up to 146 core-minutes, past the plan's first ceiling of 60 minutes on 2 cores, and its 20 s for a static run on the extracted block is probably low.
     - high
     - Withdrawn by T4-1. As first written, the ceiling was raised to 75 minutes, which eased the specification's own limit of 60 minutes. The ceiling is 60 minutes on 2 cores. The first static run on the extracted block is still timed before any other block bench is written.
     - CI's recorded time in ``doc/runs.md``. Not built yet: the timed first static run (``vga6:spec:gain_step_dnl`` and the other static rows).
   * - R4-2
     - A2's input also sits on S, so S carries 7.5 to 8.5 pF, and a CF sized for 6 pF peaks by 1.35 to 1.7 dB.
     - medium
     - A2's input devices are a quarter of the others' area with their well tied to their source, and CF is sized for 8.5 pF.
     - ``target_a1_phase_margin`` and ``target_a1_peaking`` hold A1's loop with the bank's 3.4 pF and both amplifiers' inputs at S, now on the drawn amplifiers. ``tests/test_amplifier_checks.py`` measures A2's input at S at 5 MHz as 101.9 fF on the schematic, and the amplifier bench's ``a2_s_capacitance_pf`` reads 0.17 pF on the drawn A2, far less than the 1 to 2.5 pF estimated, because its well sits on its source. With S at 8.5 pF the drawn A1 keeps 56.4 degrees and peaks by at most 0.204 dB at the 30 points (``doc/runs.md``, "Amplifiers drawn"). Not built yet: ``vga6:spec:gain_peaking`` and ``vga6:spec:bandwidth``.
   * - R4-3
     - startup clears power-down once and never sets it through the port, so a power-down latch that cannot be written to 1 passes serial_load.
     - low
     - After the four words, startup loads code 0 with power-down set and checks PDL and VOUT.
     - Not built yet: no open issue builds the startup bench. ``vga6:spec:serial_load`` holds it open.

Review of the amplifier change
------------------------------

Rows R5-1 to R5-10 come from one reviewer given only the requirements of the amplifier part, the locked tables, the plan with its earlier findings, and a note of the change: the supply split of 13.4, 61.1, 65.0 and 33.9 uA for the bias, A0, A1 and A2 against the plan's 20, 55, 70 and 35 uA, one unit in the top branch, half-unit class-AB stacks with narrower replicas, 8/8 um NMOS units, PMOS output fingers of 2/0.5 um, the kit's mismatch against m=, and the offset figures. The reviewer checked some rows with small simulations of their own, named in each row. Every run named here without a test is in ``doc/runs.md`` (Amplifiers and bias).

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 25 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R5-1
     - The kit gives pfet_01v8_lvt 10.89 mV um, so a pair of 960 um2 devices alone has 0.497 mV of sigma and A2's pair 0.99 mV. The offset rows' limits leave nothing for the other devices, which add 0.3 to 0.9 mV. The reviewer's sum with the plan's gains puts 2.68 mV of sigma on VOUT at code 63, against 2.266 mV in the note. Checked by the reviewer from the model file and by calculation.
     - high
     - Not fixed: larger input pairs load S and S0, and larger current sources need more current in the fold's cascodes. The three offset-sigma rows stay listed with signoff's figures, 0.629, 0.571 and 1.435 mV. The NMOS units are 8/8 um, which took the sinks' share from 1.1 mV to 0.31 mV.
     - ``benches/studies/pair_mismatch.py`` measures the pairs alone. A diode-connected pfet_01v8_lvt moves its gate 0.91 V per volt of threshold, so the pairs come to 0.453 and 0.905 mV over many seeds, and the rest of A0 and A1 must stay under 0.21 mV (``doc/runs.md``, "Pair mismatch"). Attempt 6, with larger sinks and top devices, reached 0.51 and 0.54 mV but took A0's and A1's phase margin to 45 and 48 deg. ``target_a0_offset_sigma``, ``target_a1_offset_sigma`` and ``target_a2_offset_sigma`` print the amplifiers' figures, listed in ``signoff/pending``. The scratch samples put 2.60 mV on VOUT at code 63. Not built yet: ``vga6:spec:output_offset`` on the block.
   * - R5-2
     - The PMOS finger of 2/0.5 um has a lower source-gate voltage than 4/1 um at the same current, 0.300 against 0.368 V at fs, 125 C, so the top device and its cascode may not both saturate under the output PMOS gate. From the reviewer's run of the two devices.
     - high
     - Not changed: each 2/0.5 um finger carries more current than the old 4/1 um finger did. The top devices' drop is six units at half a unit of current. Output fingers of 2/1 and 3/1 um, tried with one nulling unit, took the gain-bandwidth ratio of A0 to 0.73 and A2's phase margin to 52.3 deg.
     - The headroom run at the 30 points: the output PMOS cascode of A0 and A2 keeps 17 mV over VDSAT at fs, 125 C, 1.62 V, and the DC gain row still reads 78.7 dB there (``target_a2_dc_gain``). The mirror branch's floating source runs in triode at ss, -40 C, 1.62 V; the systematic-offset rows (``target_a0_offset`` to ``target_a2_offset``) stay within 0.13 mV at every point.
   * - R5-3
     - The LVT output PMOS of L = 0.5 um leaks with its gate clamped to VDD: 12.9 uA with PD high at fs, 125 C, 1.98 V, against the block's stretch row of 1 uA (it was 4.0 uA with the 4/1 um fingers). The reviewer's run gave 10.5 uA for 25 such fingers.
     - medium
     - Not fixed. A pfet_01v8 header in each output source, off with PD, is the fix to weigh when the block's power-down is built. Fingers of L = 1 um gave 3.2 uA but cost the rows of R5-2.
     - ``target_amplifier_power_down`` holds 0.011 uA at tt, 27 C, and the bench prints the figure at every point. Not built yet: the block's stretch row ``supply_current_power_down``.
   * - R5-4
     - The bias current moves from 0.72 to 1.46 times typical over the 30 points, and the resistor's low corner adds 1.38 times, so the supply budget's factor is 2.0, not 1.7. From the kit's resistor corner, by calculation.
     - medium
     - Keep the typical bias-derived total near 180 uA (173.4 uA now) and run the crossings.
     - The crossing run: fs and ss with the passives low at 125 C, 1.98 V gave 290.3 and 279.0 uA in the cells and 33.2 and 33.8 uA into RF, under the 365 uA row and the block's 400 uA. Not built yet: ``luflad:corners:crossings`` and ``vga6:spec:supply_current`` on the block, and the bias cell's own spread rows (issue 17).
   * - R5-5
     - The least gain-bandwidth is at ff, -40 C, 1.62 V. With the passives high it would fall to about 11 MHz for A0 and A1 and 4 MHz for A2. By calculation.
     - medium
     - None for the rows, which the plan sets at the 30 points with nominal passives. The plan's slow crossing already takes the gain-bandwidth 21% lower.
     - The crossing run: ff with the passives high at -40 C, 1.62 V gave 12.47, 12.13 and 4.44 MHz, with 67 deg of phase margin or more and a path bandwidth of 3.52 MHz, above the block's 2 MHz. Not built yet: ``vga6:spec:bandwidth`` at the crossings (``luflad:corners:crossings``).
   * - R5-6
     - With one unit in the fold cascode, the fold node's pole is 24 to 61 MHz, and the schematic left A1 and A2 only 2.8 and 3.5 deg above 55 deg for layout. From the reviewer's AC run of a fold node.
     - medium
     - A1 and A2 take a second 20 kOhm nulling unit, whose left-half-plane zero lifts the margins without moving the gain-bandwidth. The least margins are now 61.7, 69.7 and 72.3 deg, and the path bandwidth fell from 5.80 to 4.96 MHz at tt.
     - ``target_a0_phase_margin``, ``target_a1_phase_margin`` and ``target_a2_phase_margin`` at the 30 points on the schematic, and ``tests/test_amplifier_checks.py::test_phase_margin_against_step_overshoot``. The schematics carry the drawn diffusion areas. Not built yet: the same rows on the extracted cells (issue 16).
   * - R5-7
     - The kit scales its mismatch by 1/sqrt(mult), and m= does not set mult, so every cell written with m= alone carries one finger's mismatch. The reviewer's run: 0.900 mV for m=16, 0.225 mV for m=16 mult=16.
     - medium
     - The amplifiers and the bias write mult= equal to m=. The switch bank and the MOSFET examples are left as signed off, written with m= alone, so their mismatch samples overstate the switches' mismatch; the rows met on them stay met. The RC extraction of the switch bank writes one device a finger without m=.
     - ``tests/test_amplifier_checks.py::test_fingers_carry_their_mismatch`` on the four cells and ``test_finger_reader`` on made-up lines. ``benches/studies/pair_mismatch.py`` shows the effect, 0.80 mV for m=16 against 0.22 mV for 16 instances. Not built yet: the switchbank generator (``luflad:primitives:switchbank``) writes mult=.
   * - R5-8
     - The quiescent current rests on narrow replicas and on a top branch that is the difference of two larger currents, so it moves with corner and mismatch. The reviewer's runs gave 0.81 to 1.39 of the width ratio for the replicas and 15 to 18% of sigma for one finger.
     - low
     - Not changed; the rows hold at the 30 points.
     - The quiescent run: the output NMOS current moves from 0.58 to 1.73 of its tt value over the 30 points, with 10 to 14.5% of sigma over 40 samples and no sample under 0.78 of tt. Not built yet: ``vga6:spec:thd``, whose runs are to print the least output-device current.
   * - R5-9
     - The 960 um2 input devices and 64 um2 NMOS units exceed the plan's cell estimate of 45 x 45 um. Reading only.
     - low
     - Re-estimate the cells' area when they are drawn.
     - Not built yet: issue 16 draws the amplifiers and prints their area.
   * - R5-10
     - A2's offset of 1.4 mV adds about 0.07 LSB of DNL sigma at code 31 to 32, more than the plan's 0.05 LSB. By calculation.
     - low
     - None; the reviewer's estimate keeps the DNL row within its limit.
     - Not built yet: ``vga6:spec:gain_step_dnl_mismatch`` on the block.

Corrections after the amplifiers' schematic runs
-------------------------------------------------

Rows T4-1 to T4-7 correct the plan after the amplifiers and the bias were measured at schematic level, from a CI run on 2 cores, fresh-seed mismatch draws, independent decks and a new user's trial of the repository. None eases a requirement or a limit, and T4-1 withdraws R4-1's ceiling of 75 minutes, which did.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 25 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - T4-1
     - The specification gives CI 60 minutes, but R4-1 set 75 minutes on 2 cores as the plan's own ceiling, and the CI table then added up to 146 core-minutes.
     - high
     - 60 minutes on 2 cores: 120 core-minutes the ceiling and 110 the budget, every row at all its points and samples, none moved out of CI.
     - CI timed on 2 cores in ``doc/runs.md`` ("CI on 2 cores"), whose earlier paragraphs now name the 60 minutes. Each bench's share of a CI run on 2 cores against the plan's table is recorded by issue 24.
   * - T4-2
     - 15 of the 110 ``switch_ladder`` runs of a CI run fell into gmin stepping, and 11 of them took 1,114 of the bench's 2,589 core-seconds.
     - high
     - Find why Newton cannot settle at those points and bring every run out of gmin stepping without moving its figures.
     - The drivers' NMOS at the least length and their two-finger pairs, one finger of each extracted with its drain on the rail, stall Newton from the kit's cold start, which signoff's HSPICE mode applies at every point of a sweep. They are redrawn with one finger each and NMOS of 0.25 um (``doc/runs.md``, "Newton on the switch bank"). ``tests/test_switch_bank_newton.py`` holds the drain directions and runs the bench at sf, -40 C, 1.98 V without gmin stepping. The CI run on 2 cores of this change is in ``doc/runs.md`` ("CI on 2 cores").
   * - T4-3
     - A fault whose row runs at 30 points costs 30 runs, although one failing point proves the catch.
     - medium
     - Each bench fault fails an own row of the same figure and limit at one point: the MSB step's DNL at tt, 27 C, 1.8 V, and the bandwidth where its row reads least.
     - Not built yet: ``luflad:fault:msb_leg_short`` and ``luflad:fault:bias_mirror_quartered`` in ``signoff/pending``. Both need the static bench, which no open issue builds yet.
   * - T4-4
     - ``target_a1_peaking`` and the amplifier bench said that S carries 8.5 pF, but the bench holds the bank's 3.4 pF and the amplifiers' own inputs, so the row read 0 dB at a lighter load than it named.
     - medium
     - The row and the bench say what S holds, the bench prints it as ``s_capacitance_pf``, and A1's loop is run once at all 30 points with S raised to 8.5 pF.
     - ``s_capacitance_pf`` prints 5.05 pF at tt, 27 C, 1.8 V, and ``benches/studies/a1_heavy_s.sp`` at 8.5 pF gave at least 62.4 deg of phase margin and at most 0.046 dB of peaking at the 30 points (``doc/runs.md``, "Capacitance at S, and A1's loop with 8.5 pF"). ``tests/test_amplifier_checks.py::test_path_lines_on_a_known_loop`` holds the peaking, bandwidth and capacitance lines to their formulas. It found that the bench's sweep of 20 points a decade read a peaking of 1.01 dB as 0.9966 dB, and the bench now sweeps 100.
   * - T4-5
     - The path study "with the drawn switch bank" was run with ``signoff sim --schematic``, which simulates every cell's schematic, so the drawn bank was not in it.
     - medium
     - Run the study again without ``--schematic``, with the drawn ladder and bank extracted and the amplifiers as schematics, and record both.
     - ``doc/runs.md`` ("The signal path at two points"): 5.04 and 5.26 MHz with the extracted cells, 4.96 and 5.17 MHz with the schematics, at tt, 27 C, 1.8 V and ss, 125 C, 1.62 V, with no peaking.
   * - T4-6
     - The kit's pfet_01v8_lvt coefficient of 10.89 mV um gives a 960 um2 pair 0.50 mV of sigma alone, so the amplifiers' offset rows of 0.5 and 1 mV are out of reach with the other devices' share.
     - medium
     - None for the limits. The rows stay open with their best figures, and the block's samples and ``make mc`` decide the output offset row.
     - ``target_a0_offset_sigma`` to ``target_a2_offset_sigma`` and their open rows in ``signoff/pending``. ``doc/amplifiers.md`` gives each device group's share and the projected output offset. Not built yet: ``vga6:spec:output_offset`` on the block and ``luflad:mc:500_samples``.
   * - T4-7
     - The supply row is judged at VIN = VCM, but with VIN at the top of its range A1 sources its peak and the path draws more.
     - low
     - None for the row. The datasheet gives the supply current at both ends of the input range as well.
     - Not built yet: the static bench's supply figures at the input extremes and the datasheet (``vga6:spec:supply_current``, ``luflad:views:datasheet``). No open issue builds them yet.

Review of the drawn amplifiers
------------------------------

Rows L-1 to L-9 come from one reviewer who had no part in the drawing and was given the amplifier part's requirements, the size table and netlist (``luflad/amplifier.py``), the schematics, the layout generator with the generators it calls, and the extracted netlists of ``opamp_a0``, ``opamp_a1`` and ``opamp_a2``. The reviewer rebuilt the cells from a snapshot of the sources, ran ``signoff run --only drc,lvs`` on them (3 of 3 and 6 of 6 passed), and measured the loops of copies of the extracted cells by double injection at five points with a loop of its own: RF and RC, the ladder as 7.7 kOhm, 3.5 pF on S and CF of 1.1 pF, not the project's bench. Three findings were acted on before the drawing was committed: L-3 (more pads and met1 straps on the taps), L-4 (rings round the sinks and the top mirror) and L-6 (the Miller plates swapped). The reviewer's figures were taken before those changes, on the drawing with A0's second nulling unit. L-10 was found while drawing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 25 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L-1
     - Layout capacitance costs every amplifier 7 to 8.6 degrees of phase margin and 6 to 10% of crossover against its schematic. The fold nodes carry 140 and 136 fF of wiring, and their cascodes run at one unit. In the reviewer's loop with CF of 1.1 pF and S at 8.5 pF, A1 falls to 50.7 degrees at ss, 125 C, 1.62 V.
     - high
     - The sinks and their cascodes were moved right under the input pair and the input units share their drains, which took the fold wiring from 225 to 140 fF, and A0 took a second nulling unit. Not done: a second unit in the cascode branch, or fold tracks spaced apart, which the reviewer proposes.
     - ``target_a0_phase_margin``, ``target_a1_phase_margin`` and ``target_a2_phase_margin`` on the drawn cells at all 30 points, and the study ``a1_heavy_s`` with S at 8.5 pF and the bench's CF of 2.5 pF at all 30 points (``doc/runs.md``, "Amplifiers drawn"). Both are run with the bias as a schematic.
   * - L-2
     - A0 and A1 took 16,880 um2 each and A2 13,418 um2 when reviewed, 47,178 um2 together, against the plan's 45 x 45 um each and the block's stretch row of 30,000 um2 (``vga6:spec:area``). In the drawing of 1bc4e63 the A0 and A1 input pair alone, with its rings and columns, takes 64.73 x 65.08 um (4,212 um2, its element's outline in ``luflad.layout.opamp``), more than the plan's 45 x 45 um (2,025 um2) for a whole amplifier.
     - high
     - Not done: a drawing in two dimensions, with the resistors and capacitors beside the input pair and the sink and PMOS rows folded, aiming at about 6,000 um2 each. The rings of L-4 took the cells to 18,207, 18,484 and 14,351 um2.
     - The cells' ``area_um2`` figures of the sign-off run. The stretch row ``vga6:spec:area`` is judged on the block, which is not built.
   * - L-3
     - Each tap strip and ring reached metal through one mcon, so the farthest tap sat 3 to 5 kOhm of li from its rail.
     - medium
     - Each horizontal tap now has a pad to its track at least every 10 um, and the vertical sides and columns of both rings carry a met1 strap with mcons along it.
     - DRC and LVS of the three cells, and ``tests/test_opamp_layout.py``. Not built yet: a check of the resistance from each rail to every tap, which needs the extraction with wire resistance (row L-10).
   * - L-4
     - The sinks and the top mirror are common-centroid with dummies, but have no guard ring of their own.
     - medium
     - The sinks now sit in a substrate ring to VSS, and the top mirror in an n-tap ring on VDD inside its own well with a substrate ring outside, as the input pair does.
     - ``tests/test_opamp_layout.py::test_matched_groups_sit_in_closed_rings`` counts the closed rings round each group's units and dummies in all three cells. Not built yet: the guard ring primitive and its closed-and-tied check (``luflad:primitives:guardring``, ``luflad:primitives:guard_ring_check``).
   * - L-5
     - The two sides of each pair are not routed alike: INP to fold_inn 8.65 fF against INN to fold_inp 1.38 fF, INN to VDD 14.0 fF against INP to VDD 4.9 fF, top_mirror 17.6 fF against top_output 16.0 fF.
     - low
     - Not done: stubs and tracks of the fold nodes and of INN and INP mirrored about the pair's middle.
     - ``tests/test_opamp_extracted.py`` prints the systematic offset of each drawn cell against its schematic at tt, 27 C, 1.8 V. With capacitance alone extracted it can show no DC asymmetry (L-10).
   * - L-6
     - The Miller capacitors' met3 bottom plates sat on the output gates, about 3.1 fF each to the substrate on the highest-impedance nodes.
     - low
     - The met4 top plate is now on the output gate and the bottom plate on the nulling resistor, in the schematic and the layout.
     - LVS of the three cells, whose schematics write the output gate first on each capacitor.
   * - L-7
     - In each input pair the units beside a tap column are all B units (dABcBAABcBAd), where the A units at the ends have a dummy as their neighbour, so the two sides see different surroundings.
     - low
     - Not done. A dummy on each side of each column was drawn and passed DRC and LVS, but the runs between columns then held fewer units, LU.3 needed four columns, and A0 grew from 18,207 to 23,420 um2, so it was taken out again.
     - Not built yet.
   * - L-8
     - The reviewer found ``build/extracted`` mixed from two builds, while the generator was being changed.
     - low
     - None. Sign-off and ``make extract`` extract from the GDS they build, so the mixture was of the working tree, not of a sign-off run.
     - Every sign-off run extracts anew.
   * - L-9
     - All seven pins, VDD and VSS among them, are 0.34 um met3 stubs 0.8 um apart at the top right corner.
     - low
     - Not done: wider supply pins and signal pins spread along the edges, once the block's floorplan places the cells.
     - Not built yet: the block's layout (``luflad:block:vga6_layout``).
   * - L-10
     - The cells are extracted with capacitance only. With wire resistance (``parasitics = "rc"``) Magic gives each cell about 2,090 resistors, most in a mesh between the device body terminals on VSS and VDD, and one run of the amplifier bench took 150 s of ngspice time against 9 s, which would put the amplifiers' CI share near 90 core-minutes.
     - medium
     - Found while building. Capacitance only. A run of the bench with wire resistance at all 30 points kept every amplifier row, with the gain-bandwidth up to 0.44 MHz lower, the phase margin within 1 degree and the DC gain up to 1.95 dB lower, and the reviewer's rc run of A1 moved the systematic offset by 24 uV. Redrawn taps cut the run only to 90 to 110 s. Wire resistance in CI needs the amplifiers' operating points to converge without gmin stepping.
     - ``doc/runs.md``, "Amplifiers drawn". The issue that draws the amplifiers stays open for it.
