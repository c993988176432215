* ----------------------------------------------------------------------------
* overload.inc  one step of the average-light search
* ----------------------------------------------------------------------------
* The step deck written by scripts/records.py includes the corner's models and
* cells ahead of this file, and sets rh, amp, iavg and lp after it.
.include ../../spice/alron_fe.spice
.include ../fixture.inc
.include ../../build/stim/prbs7.inc

* PRBS7 of amp pp about the average iavg. The pattern fades in over the first
* nanosecond, so the operating point holds the average and a closed loop
* starts settled.
bph   pdk pd i = {iavg} + {amp} * (v(stim) - 0.5) * min(time / 1n, 1)
rstim stim 0 1meg
xfe   iin range_hi dc_loop_on outp outn vdd 0 alron_fe

.control
set num_threads=1
save v(outp) v(outn)

* one PRBS7 period as in the prbs testbench, at a 10 ps step
tran 10p 282n
let vdiff = v(outp) - v(outn)
wrdata overload.txt vdiff v(outp) v(outn)
.endc
