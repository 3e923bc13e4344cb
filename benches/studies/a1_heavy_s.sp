* A1's loop with S raised to 8.5 pF
.include benches/amplifier_path.spice

* Lumped capacitance on top of the devices at S, set in the control block so that S holds s_total
.param s_total=8.5p
.csparam s_total={s_total}
vsense_heavy_s s heavy_s 0
cheavy_s heavy_s 0 1p

.control
set numdgt=6

* Capacitance at S near A1's crossover, without the lumped part
ac lin 1 5e6 5e6
let devices = imag((i(vsense_bank_s) - i(vprobe_a1) + i(vsense_a2_s))/v(s))/(2*pi*real(frequency))
let s_devices_pf = 1e12*devices
print s_devices_pf
let extra = s_total - devices
alter cheavy_s capacitance = $&extra

* Capacitance at S with the lumped part
ac lin 1 5e6 5e6
let total = imag((i(vsense_bank_s) - i(vprobe_a1) + i(vsense_a2_s) + i(vsense_heavy_s))/v(s))
let s_total_pf = 1e12*total/(2*pi*5e6)
print s_total_pf

* A1's closed loop and the whole path, from VIN
ac dec 100 1 1g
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

* A1's loop gain by voltage, then current, injection at its inverting input
alter vprobe_a1 ac = 1
ac dec 40 1 1g
let voltage_loop = (1 - v(a1_inn))/v(a1_inn)
set injected = $curplot
alter vprobe_a1 ac = 0
alter iprobe_a1 ac = 1
ac dec 40 1 1g
let current_loop = i(vprobe_a1)/(1 - i(vprobe_a1))
let tv = {$injected}.voltage_loop
let loop = (tv*current_loop - 1)/(tv + current_loop + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac a1_crossing when loop_db=0
meas ac a1_loop_phase find loop_phase when loop_db=0
let a1_pm_deg = 180 + a1_loop_phase
let a1_fc_mhz = a1_crossing/1e6
print a1_pm_deg a1_fc_mhz
.endc
.end
