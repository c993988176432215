* ----------------------------------------------------------------------------
* dcloop_stab.sp  DC loop gain, broken at the integrator output
* ----------------------------------------------------------------------------
.include ../spice/alron_fe.spice
.include fixture.inc
.param rh=1 idc=0

iph   pdk pd dc {idc}
xcore iin iin in_d in_d range_hi dc_loop_on vint_o vint_i outp outn vdd 0 alron_fe_core

* The actuator input is a gate, so a series voltage injects exactly. The
* phase is wrapped into (-360, 0], so a loop of the wrong sign reads about
* -90 deg while an operating point finds the same balance with either sign.
* A loop gain that never falls through unity keeps the preset phase of
* +1 deg, which reads as -179 deg of margin: such a loop has none to claim.
vinj  vint_i vint_o dc 0 ac 1

.control
set num_threads=1
save vint_o vint_i

* high range, dark
op
ac dec 20 10 100e6
let t = -v(vint_o) / v(vint_i)
let mag_t = mag(t)
let ph_t = 180 / pi * ph(t)
let fu_high_dark = 0
let ph_high_dark = 1
meas ac fu_high_dark when mag_t=1 fall=1
meas ac ph_high_dark find ph_t at=fu_high_dark
set ph_high_dark = "$&ph_high_dark"

* high range, 250 uA
alterparam idc=250u
reset
op
ac dec 20 10 100e6
let t = -v(vint_o) / v(vint_i)
let mag_t = mag(t)
let ph_t = 180 / pi * ph(t)
let fu_high_lit = 0
let ph_high_lit = 1
meas ac fu_high_lit when mag_t=1 fall=1
meas ac ph_high_lit find ph_t at=fu_high_lit
set ph_high_lit = "$&ph_high_lit"

* low range, dark
alterparam rh=0
alterparam idc=0
reset
op
ac dec 20 10 100e6
let t = -v(vint_o) / v(vint_i)
let mag_t = mag(t)
let ph_t = 180 / pi * ph(t)
let fu_low_dark = 0
let ph_low_dark = 1
meas ac fu_low_dark when mag_t=1 fall=1
meas ac ph_low_dark find ph_t at=fu_low_dark
set ph_low_dark = "$&ph_low_dark"

* low range, 1 mA
alterparam idc=1m
reset
op
ac dec 20 10 100e6
let t = -v(vint_o) / v(vint_i)
let mag_t = mag(t)
let ph_t = 180 / pi * ph(t)
let fu_low_lit = 0
let ph_low_lit = 1
meas ac fu_low_lit when mag_t=1 fall=1
meas ac ph_low_lit find ph_t at=fu_low_lit
set ph_low_lit = "$&ph_low_lit"

* margin from the phase wrapped into (-360, 0]
foreach case $ph_high_dark $ph_high_lit $ph_low_dark $ph_low_lit
  let phase = $case
  if phase > 0
    let phase = phase - 360
  end
  let pm_deg = 180 + phase
  print pm_deg
end
.endc
.end
