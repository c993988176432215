* ----------------------------------------------------------------------------
* model.sp  Verilog-A model, Zt of both ranges, PRBS7 eye and one level
* ----------------------------------------------------------------------------
.include model.inc
.include card.inc
.param rh=1 amp=20u

* small-signal source, and the pattern's 0/1 V stimulus scaled to amp
iph   pdk pd dc 0 ac 1
bph   pdk pd i = {amp} * v(stim)
rstim stim 0 1meg

nfe   iin range_hi dc_loop_on outp outn vdd 0 alron_fe_fit

.control
pre_osdi alron_fe.osdi
set num_threads=1

* high range, loop closed
op
ac dec 40 100 1e10
let zt = v(outp) - v(outn)
wrdata model_zt_high.txt zt
ac dec 40 1e6 1e10
let zt_db = db(v(outp) - v(outn))
wrdata model_high.txt zt_db
tran 5p 282n
let vdiff = v(outp) - v(outn)
wrdata model_prbs_high.txt vdiff

* high range, loop open, 200 uA pp PRBS7
alterparam lp=0
alterparam amp=200u
reset
tran 10p 282n
let vdiff = v(outp) - v(outn)
wrdata model_one_high.txt vdiff

* low range, loop closed
alterparam lp=1
alterparam amp=20u
alterparam rh=0
reset
op
ac dec 40 100 1e10
let zt = v(outp) - v(outn)
wrdata model_zt_low.txt zt
ac dec 40 1e6 1e10
let zt_db = db(v(outp) - v(outn))
wrdata model_low.txt zt_db
.endc
.end
