* Schematic signal path at code 63
.param vx=0.6
.param vcm=0.9

.include cells/resistor_groups.spice

* Supplies, one sense source for each cell
vdd vdd 0 {vdd}
vsupply_bias vdd vdd_bias 0
vsupply_a0 vdd vdd_a0 0
vsupply_a1 vdd vdd_a1 0
vsupply_a2 vdd vdd_a2 0
vsupply_bank vdd vdd_bank 0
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
xa0 vx s0 vt ib0 pd vdd_a0 0 opamp_a0

* Ladder into the switch bank, every code bit high
xladder vt leg0 leg1 leg2 leg3 leg4 leg5 term 0 r2r_ladder
xbank leg0 leg1 leg2 leg3 leg4 leg5 term s g vdd vdd vdd vdd vdd vdd pd vdd_bank 0 switch_bank

* A1, transimpedance stage with RF, CF and RC
xa1 vx s a1_out ib1 pd vdd_a1 0 opamp_a1
vsense_a1 a1_out out 0
xrf out s 0 group_r
xcf1 out s sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf2 out s sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrc s 0 0 group_2r

* A2, follower of S driving G
xa2 s g g ib2 pd vdd_a2 0 opamp_a2

* Load
cload out vcm 5p
rload out vcm 10k

.control
set numdgt=6

* Supply current and output offset at VIN = VCM
op
let idd_ua = 1e6*(i(vsupply_bias) + i(vsupply_a0) + i(vsupply_a1) + i(vsupply_a2) + i(vsupply_bank))
let a1_dc_ua = 1e6*i(vsense_a1)
let vout_vcm_mv = 1000*(v(out) - v(vcm))
print idd_ua a1_dc_ua vout_vcm_mv

* Transfer from VIN
ac dec 100 1 1g
let path_gain = mag(v(out)/v(in))
let path_db = db(v(out)/v(in))
meas ac gain_at_1hz find path_gain at=1
meas ac path_low find path_db at=1
meas ac path_high max path_db
let gain_low = gain_at_1hz
let peaking_db = path_high - path_low
let path_edge = path_low - 3
meas ac path_bw when path_db=path_edge fall=last
let bw_mhz = path_bw/1e6
print gain_low bw_mhz peaking_db
.endc
.end
