* Switch bank on-resistance at VX
.param vx=0.6
.param step=1m
.csparam supply={vdd}
.csparam vx={vx}
.csparam step={step}

* Every leg, S and G held at VX by their own sources
xbank leg0 leg1 leg2 leg3 leg4 leg5 term s g code0 code1 code2 code3 code4 code5 pd vdd 0 switch_bank
vleg0 leg0 0 {vx}
vleg1 leg1 0 {vx}
vleg2 leg2 0 {vx}
vleg3 leg3 0 {vx}
vleg4 leg4 0 {vx}
vleg5 leg5 0 {vx}
vterm term 0 {vx}
vs s 0 {vx}
vg g 0 {vx}

* Supply, code and power-down
vdd vdd 0 {vdd}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vpd pd 0 0

* Solve with KLU, faster than the default solver on the extracted bank
.options klu
.save i(vleg0) i(vleg1) i(vleg2) i(vleg3) i(vleg4) i(vleg5) i(vterm)

.control
* Each op makes a new plot, so each result is appended to the file as a row
set numdgt=15
set appendwrite
let lifted = vx + step
let rest = vx
echo "# gate, ohm: S gates of LEG0 to LEG5, G gates of LEG0 to LEG5, termination" > ron.txt

* S gates at code 63, then G gates at code 0
foreach side 0 6
  if $side eq 0
    let level = supply
  else
    let level = 0
  end
  foreach bit 0 1 2 3 4 5
    alter vcode$bit dc = $&level
  end
  foreach bit 0 1 2 3 4 5
    alter vleg$bit dc = $&lifted
    op
    let ohm = step / -i(vleg$bit)
    let gate = $bit + $side
    setscale gate
    wrdata ron.txt ohm
    destroy $curplot
    alter vleg$bit dc = $&rest
  end
end

* Termination gate
alter vterm dc = $&lifted
op
let ohm = step / -i(vterm)
let gate = 12
setscale gate
wrdata ron.txt ohm
.endc
.end
