* ----------------------------------------------------------------------------
* dcloop.sp  DC loop corner and residual offset under DC light
* ----------------------------------------------------------------------------
.include ../spice/alron_fe.spice
.include fixture.inc
.param rh=1 idc=0

iph   pdk pd dc {idc} ac 1
xfe   iin range_hi dc_loop_on outp outn vdd 0 alron_fe

.control
set num_threads=1
save outp outn

* high range, dark
op
ac dec 20 100 100e6
let zt = db(v(outp) - v(outn))
meas ac zt_high_dark find zt at=10e6
let edge = zt_high_dark - 3
meas ac fc_high_dark when zt=edge rise=1
set fc_high_dark = "$&fc_high_dark"

* high range, 250 uA
alterparam idc=250u
reset
op
let residual_mv = 1000 * (v(outp) - v(outn))
print residual_mv
ac dec 20 100 100e6
let zt = db(v(outp) - v(outn))
meas ac zt_high_lit find zt at=10e6
let edge = zt_high_lit - 3
meas ac fc_high_lit when zt=edge rise=1
set fc_high_lit = "$&fc_high_lit"

* low range, dark
alterparam rh=0
alterparam idc=0
reset
op
ac dec 20 100 100e6
let zt = db(v(outp) - v(outn))
meas ac zt_low_dark find zt at=10e6
let edge = zt_low_dark - 3
meas ac fc_low_dark when zt=edge rise=1
set fc_low_dark = "$&fc_low_dark"

* low range, 1 mA
alterparam idc=1m
reset
op
let residual_mv = 1000 * (v(outp) - v(outn))
print residual_mv
ac dec 20 100 100e6
let zt = db(v(outp) - v(outn))
meas ac zt_low_lit find zt at=10e6
let edge = zt_low_lit - 3
meas ac fc_low_lit when zt=edge rise=1
set fc_low_lit = "$&fc_low_lit"

* one name for the four corners
let fc_khz = $fc_high_dark / 1e3
print fc_khz
let fc_khz = $fc_high_lit / 1e3
print fc_khz
let fc_khz = $fc_low_dark / 1e3
print fc_khz
let fc_khz = $fc_low_lit / 1e3
print fc_khz
.endc
.end
