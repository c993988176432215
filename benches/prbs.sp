* ----------------------------------------------------------------------------
* prbs.sp  PRBS7 at 500 Mb/s, dark and on average light
* ----------------------------------------------------------------------------
.include ../spice/alron_fe.spice
.include fixture.inc
.include ../build/stim/prbs7.inc
.param rh=1 amp=20u iavg=10u

* photocurrent about its average, 100 ps edges; each run starts from the
* operating point with the loop closed, since the loop settles over 100 us
bph   pdk pd i = {iavg} + {amp} * (v(stim) - 0.5)
rstim stim 0 1meg
xfe   iin range_hi dc_loop_on outp outn vdd 0 alron_fe

.control
set num_threads=1
save v(outp) v(outn)

* high range, 20 uA pp from zero light, then on 250 uA
tran 20p 282n
let vdiff = v(outp) - v(outn)
wrdata prbs_high.txt vdiff
alterparam iavg=250u
reset
tran 20p 282n
let vdiff = v(outp) - v(outn)
wrdata prbs_high_lit.txt vdiff

* low range, 60 uA pp from zero light, then on 1 mA
alterparam rh=0
alterparam amp=60u
alterparam iavg=30u
reset
tran 20p 282n
let vdiff = v(outp) - v(outn)
wrdata prbs_low.txt vdiff
alterparam iavg=1m
reset
tran 20p 282n
let vdiff = v(outp) - v(outn)
wrdata prbs_low_lit.txt vdiff
.endc
.end
