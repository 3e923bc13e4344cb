VGA6 design review
==================

VGA6 scales a signal around VCM by code/64 with a current-mode R-2R ladder whose switches all sit at VX = 0.6 V, between an inverting input stage (A0), a transimpedance output stage (A1) and a follower (A2) that holds the ladder's G node at S. This page is the project's record of every fault that a review of that plan found, what was done about it, and which test or run covers it. Where the covering test is not built yet, the row names the line of ``signoff/pending`` that holds it open.

Rows DR-1 to DR-10 come from the first review of the plan. Rows DR-11 to DR-15 come from a second review, which read the plan and the specification without simulating. Each of those was checked here by the shortest calculation or simulation that would show it, and all five held for the plan.

The five rules of DR-11 to DR-15 change the plan for parts that are not designed yet (bias, static and startup benches, control logic, switch drivers). The changed plan has not had a design review of its own yet, and that review comes before those parts are designed.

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
     - Not built yet: gain_step_dnl at ss, -40 C, 1.62 V (``vga6:spec:gain_step_dnl``) and the switchbank bench (``primitives:spec:switchbank_ron_spread``).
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
     - Ratio resistors as 2 x 2 series-parallel units, input devices of about 950 um2, systematic offset under 1 mV.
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
     - The model load time and this issue's sign-off run are recorded in ``doc/runs.md``. The timed run of the whole block is not built yet (``luflad:block:vga6_layout``).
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
     - The ladder alone is measured on its extracted netlist by ``tests/test_r2r_ladder_extracted.py`` (step error at code 31 to 32, without mismatch or switches). The rest is not built yet: ``vga6:spec:gain_step_dnl_mismatch``, ``luflad:mc:500_samples``.
   * - DR-10
     - In power-down VOUT is not high impedance; it sees RF + RC = 60 kOhm to VSS.
     - low
     - The datasheet states the power-down output. DR-13 shows that this holds only at code 0.
     - Not built yet: the static bench's power-down output level (``luflad:views:datasheet``).
   * - DR-11
     - The typical current cap of 280 uA allows 280 x 1.7 = 476 uA at ss, 125 C, 1.98 V with the resistors low, past the 400 uA limit, and no crossing runs ss with passives low.
     - high
     - Hold the typical total to 235 uA (400/1.7) unless a flatter reference lowers the factor, and add ss, 125 C, 1.98 V with passives low to the crossings.
     - Held by the arithmetic above. Not built yet: ``vga6:spec:supply_current``, ``luflad:corners:crossings``, whose reasons carry the rule.
   * - DR-12
     - If vos_mv is printed as a magnitude, mean + 3 sigma is taken over a folded distribution. A zero-mean offset of 3.7 mV sigma (11.1 mV at 3 sigma) folds to a mean of 2.95 mV and a sigma of 2.23 mV, and passes at 9.6 mV.
     - high
     - vos_mv is the signed VOUT - VCM at the code where its magnitude is largest. Its reduction is tested with a negative worst value.
     - Held by the folded-normal arithmetic (mean sigma x 0.798, sigma x 0.603). Not built yet: ``vga6:spec:output_offset``.
   * - DR-13
     - With power-down set at code 63 the legs stay on S, so VIN reaches VOUT through RIN, RF0, the ladder and RF.
     - medium
     - Gate the switch drivers with pd so that every leg leaves S in power-down, keeping the latched code. Check VOUT in power-down at code 63 with VIN at both extremes.
     - Shown by ``make studies`` (``benches/studies/power_down_path.sp``: extracted ladder, kit resistors, switches as 0 V sources, amplifiers left out, tt, 27 C). VOUT open is 0.2857 x VIN, equal to the hand value 2/7 (2/3 VIN behind 2R/3, then RF0 and the ladder, about 2R, onto RC = 2R), and into 10 kOhm to VCM it moves from 0.7566 V to 0.7999 V for VIN from 0.5 V to 1.3 V (43 mV, about 7 LSB), with 42.8 kOhm output resistance. Not built yet: ``luflad:block:vga6_layout``.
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
