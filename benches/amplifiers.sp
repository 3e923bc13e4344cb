* Amplifier loops and the signal path at code 63
.include benches/amplifier_path.spice

.control
set numdgt=6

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

* Capacitance at S near A1's crossover: the bank, A1's input and A2's input
let s_current = i(vsense_bank_s) - i(vprobe_a1) + i(vsense_a2_s)
let s_capacitance = imag(s_current/v(s))/(2*pi*real(frequency))
meas ac s_capacitance_at find s_capacitance at=5e6
let s_capacitance_pf = 1e12*s_capacitance_at

* A2's input alone, which its own loop partly hides
let a2_s_capacitance = imag(i(vsense_a2_s)/v(s))/(2*pi*real(frequency))
meas ac a2_s_capacitance_at find a2_s_capacitance at=5e6
let a2_s_capacitance_pf = 1e12*a2_s_capacitance_at
print s_capacitance_pf a2_s_capacitance_pf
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
