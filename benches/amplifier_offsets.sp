* Amplifier offsets and supply current in the signal path at code 63
.include benches/amplifier_path.spice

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
.endc
.end
