* ----------------------------------------------------------------------------
* prbs.sp  PRBS7 at 500 Mb/s, 20 uA pp high and 60 uA pp low
* ----------------------------------------------------------------------------
.include ../spice/alron_fe.spice
.include fixture.inc
.include ../build/stim/prbs7.inc
.param rh=1 amp=20u

* photocurrent follows the 0/1 V pattern, 100 ps edges
bph   pdk pd i = {amp} * v(stim)
rstim stim 0 1meg
xfe   iin range_hi dc_loop_on outp outn vdd 0 alron_fe

.control
save v(outp) v(outn)

* high range
tran 20p 282n
let vdiff = v(outp) - v(outn)
wrdata prbs_high.txt vdiff

* low range
alterparam rh=0
alterparam amp=60u
reset
tran 20p 282n
let vdiff = v(outp) - v(outn)
wrdata prbs_low.txt vdiff
.endc
.end
