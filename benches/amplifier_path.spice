* Amplifiers and bias in the signal path at code 63, with probes at each inverting input
.param vx=0.6
.param vcm=0.9
.csparam supply={vdd}
.include cells/resistor_groups.spice

* Supplies, each cell's own so that its current can be read
vdd vdd 0 {vdd}
vsupply_bias vdd vdd_bias 0
vsupply_a0 vdd vdd_a0 0
vsupply_a1 vdd vdd_a1 0
vsupply_a2 vdd vdd_a2 0
vpd pd 0 0
vvx vx 0 {vx}
vvcm vcm 0 {vcm}
vin in 0 {vcm} ac 1

* Bias
xbias ib0 ib1 ib2 pd vdd_bias 0 bias

* A0, inverting around VX: RIN, RS and RF0, the ladder's input on VT
xrin in s0 0 group_r
xrs s0 0 0 group_2r
xrf0 vt s0 0 group_r
xa0 vx a0_inn vt ib0 pd vdd_a0 0 opamp_a0
vprobe_a0 a0_inn s0 dc 0 ac 0
iprobe_a0 0 a0_inn dc 0 ac 0

* Ladder at code 63: every leg on S, the termination on G
xladder vt s s s s s s g 0 r2r_ladder

* The switch bank as its measured 3.4 pF on S and on G. S also carries the inputs of A1 and
* A2, about 5 pF in all, which the bench prints as s_capacitance_pf.
vsense_bank_s s bank_s 0
cbank_s bank_s 0 3.4p
cbank_g g 0 3.4p

* A1, transimpedance stage with RF, CF and RC. CF of 2.5 pF, sized for 8.5 pF on S, is two
* capacitors of 25 um a side, as the kit's generator draws at most 30 um.
xa1 vx a1_inn a1_out ib1 pd vdd_a1 0 opamp_a1
vprobe_a1 a1_inn s dc 0 ac 0
iprobe_a1 0 a1_inn dc 0 ac 0
vsense_a1 a1_out out 0
xrf out s 0 group_r
xcf1 out s sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf2 out s sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrc s 0 0 group_2r

* A2, follower of S driving G
vsense_a2_s s a2_inp 0
xa2 a2_inp a2_inn g ib2 pd vdd_a2 0 opamp_a2
vprobe_a2 a2_inn g dc 0 ac 0
iprobe_a2 0 a2_inn dc 0 ac 0

* Load
cload out vcm 5p
rload out vcm 10k
