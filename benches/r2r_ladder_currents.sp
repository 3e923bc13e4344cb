* R-2R ladder leg currents
* Run from a folder that holds models.spice (the kit's models at one corner)
* and r2r_ladder.spice (the extracted ladder).
.include models.spice
.include r2r_ladder.spice

.param vx=0.6
.param vstep=0.4
.temp 27

* Hold every leg end at VX and lift the input 0.4 V above it
xdut in leg0 leg1 leg2 leg3 leg4 leg5 term 0 r2r_ladder
vin in 0 {vx + vstep}
vleg0 leg0 0 {vx}
vleg1 leg1 0 {vx}
vleg2 leg2 0 {vx}
vleg3 leg3 0 {vx}
vleg4 leg4 0 {vx}
vleg5 leg5 0 {vx}
vterm term 0 {vx}

.control
set numdgt=10
op
let ileg0 = i(vleg0)
let ileg1 = i(vleg1)
let ileg2 = i(vleg2)
let ileg3 = i(vleg3)
let ileg4 = i(vleg4)
let ileg5 = i(vleg5)
let iterm = i(vterm)
let iin = -i(vin)
print ileg0
print ileg1
print ileg2
print ileg3
print ileg4
print ileg5
print iterm
print iin
.endc
.end
