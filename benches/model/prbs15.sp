* ----------------------------------------------------------------------------
* prbs15.sp  Verilog-A model, PRBS15 eye in the high range
* ----------------------------------------------------------------------------
.include model15.inc
.include card.inc
.param rh=1 amp=20u

bph   pdk pd i = {amp} * v(stim)
rstim stim 0 1meg

nfe   iin range_hi outp outn vdd 0 alron_fe_fit

.control
pre_osdi alron_fe.osdi
set num_threads=1
save v(outp) v(outn)

* 32767 bits of 2 ns after the 20 ns lead, and three bits of search
tran 20p 65562n 0 20p
let vdiff = v(outp) - v(outn)
wrdata model_prbs15_high.txt vdiff
.endc
.end
