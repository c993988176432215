* ----------------------------------------------------------------------------
* overload.inc  one step of the average-light search
* ----------------------------------------------------------------------------
* The step deck written by scripts/records.py sets rh, amp and iavg and
* includes the corner's models and cells ahead of this file.
.include ../../spice/alron_fe.spice
.include ../fixture.inc
.include ../../build/stim/prbs7.inc

* photocurrent, PRBS7 of amp pp about the average iavg
bph   pdk pd i = {iavg} + {amp} * (v(stim) - 0.5)
rstim stim 0 1meg
xfe   iin range_hi outp outn vdd 0 alron_fe

.control
set num_threads=1
save v(outp) v(outn)

* one PRBS7 period as in the prbs testbench, at a 10 ps step
tran 10p 282n
let vdiff = v(outp) - v(outn)
wrdata overload.txt vdiff v(outp) v(outn)
.endc
