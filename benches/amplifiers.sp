* Amplifiers and bias in the signal path at code 63
.param vx=0.6
.param vcm=0.9
.csparam supply={vdd}

* Resistor groups of 20 kOhm units: R as two groups of four in parallel in series, 2R as four
.subckt group_r A B VSS
xfirst1 A m VSS sky130_fd_pr__res_high_po_0p69 l=41.285
xfirst2 A m VSS sky130_fd_pr__res_high_po_0p69 l=41.285
xfirst3 A m VSS sky130_fd_pr__res_high_po_0p69 l=41.285
xfirst4 A m VSS sky130_fd_pr__res_high_po_0p69 l=41.285
xsecond1 m B VSS sky130_fd_pr__res_high_po_0p69 l=41.285
xsecond2 m B VSS sky130_fd_pr__res_high_po_0p69 l=41.285
xsecond3 m B VSS sky130_fd_pr__res_high_po_0p69 l=41.285
xsecond4 m B VSS sky130_fd_pr__res_high_po_0p69 l=41.285
.ends group_r
.subckt group_2r A B VSS
xfirst A m VSS group_r
xsecond m B VSS group_r
.ends group_2r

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

* S carries the switch bank's 3.4 pF, A1's input and A2's input; G the bank's other side
cbank_s s 0 3.4p
cbank_g g 0 3.4p

* A1, transimpedance stage with RF, CF and RC; CF of 2.5 pF holds the loop with 8.5 pF on S
xa1 vx a1_inn a1_out ib1 pd vdd_a1 0 opamp_a1
vprobe_a1 a1_inn s dc 0 ac 0
iprobe_a1 0 a1_inn dc 0 ac 0
vsense_a1 a1_out out 0
xrf out s 0 group_r
xcf out s sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
xrc s 0 0 group_2r

* A2, follower of S driving G
xa2 s a2_inn g ib2 pd vdd_a2 0 opamp_a2
vprobe_a2 a2_inn g dc 0 ac 0
iprobe_a2 0 a2_inn dc 0 ac 0

* Load
cload out vcm 5p
rload out vcm 10k

.control
set numdgt=6

* Offsets and supply current at VIN = VCM
op
let a0_vos_mv = 1000*(v(vx) - v(a0_inn))
let a1_vos_mv = 1000*(v(vx) - v(a1_inn))
let a2_vos_mv = 1000*(v(s) - v(a2_inn))
let cells_ua = 1e6*(i(vsupply_bias) + i(vsupply_a0) + i(vsupply_a1) + i(vsupply_a2))
let a1_dc_ua = 1e6*i(vsense_a1)
let idd_ua = cells_ua - a1_dc_ua
let vout_vcm_mv = 1000*(v(out) - v(vcm))
print a0_vos_mv a1_vos_mv a2_vos_mv idd_ua a1_dc_ua vout_vcm_mv

* Supply current in power-down
alter vpd dc = $&supply
op
let idd_pd_ua = 1e6*(i(vsupply_bias) + i(vsupply_a0) + i(vsupply_a1) + i(vsupply_a2))
print idd_pd_ua
alter vpd dc = 0

* A1's closed loop and the whole path, from VIN
ac dec 20 1 1g
let a1_loop_db = db(v(out)/v(vt))
meas ac a1_loop_low find a1_loop_db at=1
meas ac a1_loop_high max a1_loop_db
let a1_peaking_db = a1_loop_high - a1_loop_low
let path_db = db(v(out)/v(in))
meas ac path_low find path_db at=1
meas ac path_high max path_db
let path_peaking_db = path_high - path_low
let path_edge = path_low - 3
meas ac path_bw when path_db=path_edge fall=last
let path_bw_mhz = path_bw/1e6
print a1_peaking_db path_peaking_db path_bw_mhz
alter vin ac = 0

* Each amplifier by voltage, then current, injection at its inverting input. The gain is
* read while only its own probe drives, so that no other source feeds its output.
set outputs = ( vt a1_out g )
set positives = ( vx vx s )
set index = 1
foreach amplifier a0 a1 a2
  set output = $outputs[$index]
  set positive = $positives[$index]
  alter vprobe_$amplifier ac = 1
  ac dec 40 1 1g
  let gain_db = db(v($output)/(v($positive) - v({$amplifier}_inn)))
  meas ac {$amplifier}_gain_db find gain_db at=1
  meas ac {$amplifier}_at_1mhz find gain_db at=1e6
  let {$amplifier}_gbw_mhz = 10^({$amplifier}_at_1mhz/20)
  print {$amplifier}_gbw_mhz
  let voltage_loop = (1 - v({$amplifier}_inn))/v({$amplifier}_inn)
  set injected = $curplot
  alter vprobe_$amplifier ac = 0
  alter iprobe_$amplifier ac = 1
  ac dec 40 1 1g
  let current_loop = i(vprobe_$amplifier)/(1 - i(vprobe_$amplifier))
  let tv = {$injected}.voltage_loop
  let loop = (tv*current_loop - 1)/(tv + current_loop + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac {$amplifier}_crossing when loop_db=0
  meas ac {$amplifier}_loop_phase find loop_phase when loop_db=0
  let {$amplifier}_pm_deg = 180 + {$amplifier}_loop_phase
  let {$amplifier}_fc_mhz = {$amplifier}_crossing/1e6
  print {$amplifier}_pm_deg {$amplifier}_fc_mhz
  alter iprobe_$amplifier ac = 0
  let index = $index + 1
  set index = "$&index"
end
.endc
.end
