* ----------------------------------------------------------------------------
* prbs15.sp  Verilog-A model, PRBS15 eye in the high range
* ----------------------------------------------------------------------------
.include model15.inc
.include card.inc
.param rh=1 amp=20u

bph   pdk pd i = {amp} * v(stim)
rstim stim 0 1meg

nfe   iin range_hi dc_loop_on outp outn vdd 0 alron_fe_fit

.control
pre_osdi alron_fe.osdi
set num_threads=1
save v(outp) v(outn)

* The loop is held open. Closed, it would take out the pattern's average over
* the first tens of microseconds, which the eye of the whole pattern would see.
alterparam lp=0
reset

* 32767 bits of 2 ns after the 20 ns lead, and three bits of search
tran 20p 65562n 0 20p
let vdiff = v(outp) - v(outn)
wrdata model_prbs15_high.txt vdiff
.endc
.end
