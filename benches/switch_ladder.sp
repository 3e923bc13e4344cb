* Switch bank with the R-2R ladder at the virtual ground

* Bench constants, also for the control section
.param vx=0.6
.param swing=0.4
.csparam supply={vdd}
.csparam vx={vx}
.csparam swing={swing}

* One LSB is 0.4 V / 10 kOhm / 64 = 0.625 uA. The default gmin of 1e-12 S
* moves DNL by about 1.4e-4 LSB, so it is kept, but it adds about 65 pA to
* the power-down current into S. KLU solves the extracted bank faster than
* the default solver.
.options klu reltol=1e-5
.save i(vs) i(vg)

* Start every point with the legs at VX, where they stay at every code.
* Under signoff's HSPICE mode each point of the sweep is solved afresh from
* the models' cold start, with these nodesets. From all nodes at zero, up to
* three in four points fell back to gmin stepping.
.nodeset v(leg0)={vx} v(leg1)={vx} v(leg2)={vx} v(leg3)={vx} v(leg4)={vx} v(leg5)={vx} v(term)={vx}

* Ladder into the bank, S and G held at VX
xladder vt leg0 leg1 leg2 leg3 leg4 leg5 term 0 r2r_ladder
xbank leg0 leg1 leg2 leg3 leg4 leg5 term s g code0 code1 code2 code3 code4 code5 pd vdd 0 switch_bank
vt vt 0 {vx + swing}
vs s 0 dc {vx} ac 1
vg g 0 {vx}

* Supply and power-down
vdd vdd 0 {vdd}
vpd pd 0 0

* Code bits from the swept index, each a current into 1 ohm, so that every
* code is one point of a DC sweep that starts from the last solution. B
* voltage sources that read the sweep made KLU fall into gmin stepping and
* fail.
vindex index 0 0
bcode0 0 code0 i=({vdd}) * (floor((v(index) + 0.5) / 1) - 2 * floor((v(index) + 0.5) / 2))
bcode1 0 code1 i=({vdd}) * (floor((v(index) + 0.5) / 2) - 2 * floor((v(index) + 0.5) / 4))
bcode2 0 code2 i=({vdd}) * (floor((v(index) + 0.5) / 4) - 2 * floor((v(index) + 0.5) / 8))
bcode3 0 code3 i=({vdd}) * (floor((v(index) + 0.5) / 8) - 2 * floor((v(index) + 0.5) / 16))
bcode4 0 code4 i=({vdd}) * (floor((v(index) + 0.5) / 16) - 2 * floor((v(index) + 0.5) / 32))
bcode5 0 code5 i=({vdd}) * (floor((v(index) + 0.5) / 32) - 2 * floor((v(index) + 0.5) / 64))
rcode0 code0 0 1
rcode1 code1 0 1
rcode2 code2 0 1
rcode3 code3 0 1
rcode4 code4 0 1
rcode5 code5 0 1

.control
* Each analysis makes a new plot, so each result is appended to its file;
* echo starts every file afresh.
set numdgt=15
set appendwrite
let rest = vx

* Current into S at every code, VT above and below VX
foreach sign 1 -1
  if $sign gt 0
    set side = high
  else
    set side = low
  end
  let top = vx + $sign * swing
  alter vt dc = $&top
  echo "# code, current into S (A) at VT = $&top V" > currents_{$side}.txt
  dc vindex 0 63 1
  let current = i(vs)
  wrdata currents_{$side}.txt current
  destroy $curplot
end

* Current into S in power-down at code 63, G at VX and then at VT
alter vindex dc = 63
alter vpd dc = $&supply
echo "# case, current into S (A): VT high and low with G at VX, then with G at VT" > leakage.txt
set case = 0
foreach follow 0 1
  foreach sign 1 -1
    let top = vx + $sign * swing
    let held = vx + $follow * $sign * swing
    alter vt dc = $&top
    alter vg dc = $&held
    op
    let current = i(vs)
    let case = $case
    setscale case
    wrdata leakage.txt current
    let next = $case + 1
    set case = "$&next"
    destroy $curplot
  end
end

* Admittance at S at code 63 and VT = VX. At 1 MHz it is within 1e-6 of
* its low-frequency value, as the on switches and the drivers' outputs only
* roll it off above 100 MHz.
alter vpd dc = 0
alter vt dc = $&rest
alter vg dc = $&rest
echo "# frequency (Hz), imaginary part of the admittance at S (S)" > admittance.txt
ac lin 1 1meg 1meg
let susceptance = imag(-i(vs))
let hertz = real(frequency)
setscale hertz
wrdata admittance.txt susceptance
.endc
.end
