* Bias reference output currents over temperature and supply
* Run from a folder that holds models.spice (the kit's models at one corner)
* and bias.spice (cells/bias.spice).
.include models.spice
.include bias.spice

.param supply=1.8
.param pin=0.6

* Outputs into diode loads, as the amplifiers' IBIAS pins
xdiode diode0 diode1 diode2 0 vdd_diode 0 bias
vdd_diode vdd_diode 0 {supply}
vdiode0 diode0 load0 0
vdiode1 diode1 load1 0
vdiode2 diode2 load2 0
xload0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2

* Outputs held at a pin voltage
xheld held0 held1 held2 0 vdd_held 0 bias
vdd_held vdd_held 0 {supply}
vheld0 held0 0 {pin}
vheld1 held1 0 {pin}
vheld2 held2 0 {pin}

* Power-down, PD tied to VDD
xoff off0 off1 off2 vdd_off vdd_off 0 bias
vdd_off vdd_off 0 {supply}
voff0 off0 offload0 0
xoffload0 offload0 offload0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xoffload1 off1 off1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xoffload2 off2 off2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2

* Supply ramp over 10 us with PD low
xramp ramp0 ramp1 ramp2 0 vdd_ramp 0 bias
vdd_ramp vdd_ramp 0 pwl(0 0 10u {supply})
vramp0 ramp0 rampload0 0
xrampload0 rampload0 rampload0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xrampload1 ramp1 ramp1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xrampload2 ramp2 ramp2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2

* PD released at 5 us with the supply up
xrelease release0 release1 release2 pd_release vdd_release 0 bias
vdd_release vdd_release 0 {supply}
vpd_release pd_release 0 pwl(0 {supply} 5u {supply} 5.01u 0)
vrelease0 release0 releaseload0 0
xreleaseload0 releaseload0 releaseload0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xreleaseload1 release1 release1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xreleaseload2 release2 release2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2

.control
set numdgt=5
foreach temperature -40 27 125
  foreach level 1.62 1.8 1.98
    alterparam supply=$level
    reset
    option temp=$temperature
    echo "point: temp = $temperature vdd = $level"

    * Take the diode-loaded, held and powered-down cells' operating point
    op
    let ib0_ua = i(vdiode0) * 1e6
    let ib1_ua = i(vdiode1) * 1e6
    let ib2_ua = i(vdiode2) * 1e6
    let match_pct = 100 * (max(max(ib0_ua, ib1_ua), ib2_ua) - min(min(ib0_ua, ib1_ua), ib2_ua)) / ib0_ua
    let pin_v = v(diode0)
    let idd_ua = -i(vdd_diode) * 1e6 - ib0_ua - ib1_ua - ib2_ua
    let startup_ua = abs(@m.xdiode.xstartup_pull0.msky130_fd_pr__pfet_01v8[id]) * 1e6
    let core_id = @m.xdiode.xcore_diode.msky130_fd_pr__nfet_01v8[id]
    let core_gm_per_id = @m.xdiode.xcore_diode.msky130_fd_pr__nfet_01v8[gm] / core_id
    let core_drop_mv = v(xdiode.degenerated) * 1e3
    let ipd_na = -i(vdd_off) * 1e9
    let ipd_out_na = i(voff0) * 1e9
    print ib0_ua ib1_ua ib2_ua match_pct pin_v idd_ua startup_ua core_gm_per_id core_drop_mv ipd_na ipd_out_na
    set reference = "$&ib0_ua"

    * Sweep IB0's pin from 0.3 V to 0.9 V with IB1 and IB2 held
    dc vheld0 0.3 0.9 0.05
    let held_ua = i(vheld0) * 1e6
    let neighbour_ua = i(vheld1) * 1e6
    let compliance_pct = 100 * (vecmax(held_ua) - vecmin(held_ua)) / mean(held_ua)
    let neighbour_pct = 100 * (vecmax(neighbour_ua) - vecmin(neighbour_ua)) / mean(neighbour_ua)
    print compliance_pct neighbour_pct

    * Start from the supply ramp and from the PD release at 5 us
    tran 50n 45u
    let ramp_ua = i(vramp0) * 1e6
    let release_ua = i(vrelease0) * 1e6
    meas tran ramp_end find ramp_ua at=40u
    meas tran release_end find release_ua at=40u
    let threshold = 0.9 * $reference
    meas tran ramp_us when ramp_ua=threshold rise=1
    meas tran release_at when release_ua=threshold rise=1
    let ramp_ratio = ramp_end / $reference
    let release_ratio = release_end / $reference
    let release_us = (release_at - 5e-6) * 1e6
    let ramp_us = ramp_us * 1e6
    print ramp_ratio release_ratio ramp_us release_us
    destroy all
  end
end
.endc
.end
