* ----------------------------------------------------------------------------
* post.sp  post-amplifier with buffers and loads, fed at the TIA levels
* ----------------------------------------------------------------------------
.include kit.inc
.include levels.inc
.param lo=0 vac=1 iac=0

* bias with its wire loads
vsup  vdd 0 {vdd}
xbias vdd 0 nb pb alron_bias
cw_nb nb 0 40f
cw_pb pb 0 15f

* TIA outputs at their levels, through about SF2's 1/gm
vsig  sig 0 dc {vs_high + lo * (vs_low - vs_high)} ac {vac}
rsig  sig out_s 150
vdum  dum 0 dc {vd_high + lo * (vd_low - vd_high)}
rdum  dum out_d 150

xback out_s out_d nb outp outn vdd 0 alron_fe_back

* limiting-amplifier inputs and the output probe
cl_p  outp 0 150f
cl_n  outn 0 150f
iout  0 outp dc 0 ac {iac}

.control
set num_threads=1
save v(out_s) v(outp) v(outn)

* gain at the high range's levels
op
let vp_high = v(outp)
let vn_high = v(outn)
let load_f = @cl_p[capacitance]
print vp_high vn_high load_f > levels_post.txt
ac dec 40 1e6 1e10
let gain = (v(outp) - v(outn)) / v(out_s)
let share = v(outp) / v(out_s)
wrdata post.txt gain share

* buffer output resistance
alterparam vac=0
alterparam iac=1
reset
ac lin 1 10e6 10e6
let rout = mag(v(outp))
print rout >> levels_post.txt

* levels at the low range's input levels
alterparam iac=0
alterparam lo=1
reset
op
let vp_low = v(outp)
let vn_low = v(outn)
print vp_low vn_low >> levels_post.txt
.endc
.end
