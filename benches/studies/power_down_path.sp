* Power-down signal path through the resistors
* Study of the plan, not a sign-off bench: the amplifiers are left out (off),
* and the ladder's switches are 0 V sources on the legs' settled paths.
* R = 10 kOhm is a parallel pair of 20 kOhm units, 2R two pairs in series.
* Run from a folder that holds models.spice and the extracted r2r_ladder.spice.
.include models.spice
.include r2r_ladder.spice
.temp 27

.param l_unit=41.285
.param vcm=0.9

.subckt pair a b vss
x1 a b vss sky130_fd_pr__res_high_po_0p69 l={l_unit}
x2 a b vss sky130_fd_pr__res_high_po_0p69 l={l_unit}
.ends pair

vcm vcm 0 {vcm}
vin vin 0 1.3

* A0: RIN = R, RF0 = R, RS = 2R; output VT not driven
xrin vin s0 0 pair
xrf0 s0 vt 0 pair
xrs1 s0 rs 0 pair
xrs2 rs 0 0 pair

* Ladder at code 63: every leg to S, termination to G, G not driven
xladder vt leg0 leg1 leg2 leg3 leg4 leg5 term 0 r2r_ladder
vs0 leg0 s 0
vs1 leg1 s 0
vs2 leg2 s 0
vs3 leg3 s 0
vs4 leg4 s 0
vs5 leg5 s 0
vg term g 0
rgfloat g 0 1e12

* A1: RF = R from S to VOUT, RC = 2R from S to VSS; VOUT not driven
xrf s vout 0 pair
xrc1 s rc 0 pair
xrc2 rc 0 0 pair

* Bench load to VCM, switched in by rload's value
rload vout vcm 1e12

.control
set numdgt=6
foreach level 0.5 1.3
  alter vin dc = $level
  alter rload = 1e12
  op
  let unloaded = v(vout)
  set unloaded_value = "$&unloaded"
  alter rload = 10e3
  op
  let loaded = v(vout)
  let rout = 10e3 * ($unloaded_value - loaded) / (loaded - v(vcm))
  echo "vin = $level V: vout open = $unloaded_value V, into 10 kOhm = $&loaded V, output resistance = $&rout ohm"
end
.endc
.end
