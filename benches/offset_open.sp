* ----------------------------------------------------------------------------
* offset_open.sp  differential output offset with the DC loop held open
* ----------------------------------------------------------------------------
.include ../spice/alron_fe.spice
.include fixture.inc
.param rh=1

iph   pdk pd dc 0
xfe   iin range_hi dc_loop_on outp outn vdd 0 alron_fe

.control
set num_threads=1
alterparam lp=0
reset

* high range
op
let vos_open_mv = 1000 * (v(outp) - v(outn))
print vos_open_mv

* low range, printed for the datasheet
alterparam rh=0
reset
op
let vos_open_low_mv = 1000 * (v(outp) - v(outn))
print vos_open_low_mv
.endc
.end
