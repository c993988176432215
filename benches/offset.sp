* ----------------------------------------------------------------------------
* offset.sp  differential output offset at zero light
* ----------------------------------------------------------------------------
.include ../spice/alron_fe.spice
.include fixture.inc
.param rh=1

iph   pdk pd dc 0
xfe   iin range_hi dc_loop_on outp outn vdd 0 alron_fe

.control
* high range
op
let vos_mv = 1000 * (v(outp) - v(outn))
print vos_mv

* low range, printed for the datasheet
alterparam rh=0
reset
op
let vos_low_mv = 1000 * (v(outp) - v(outn))
print vos_low_mv
.endc
.end
