* ----------------------------------------------------------------------------
* model.sp  Verilog-A model, Zt of both ranges and PRBS7 eye
* ----------------------------------------------------------------------------
.include model.inc
.include card.inc
.param rh=1 amp=20u

* small-signal source, and the pattern's 0/1 V stimulus scaled to amp
iph   pdk pd dc 0 ac 1
bph   pdk pd i = {amp} * v(stim)
rstim stim 0 1meg

nfe   iin range_hi outp outn vdd 0 alron_fe_fit

.control
pre_osdi alron_fe.osdi
set num_threads=1

* high range
op
ac dec 40 1e6 1e10
let zt = v(outp) - v(outn)
let zt_db = db(zt)
wrdata model_zt_high.txt zt
wrdata model_high.txt zt_db
tran 5p 282n
let vdiff = v(outp) - v(outn)
wrdata model_prbs_high.txt vdiff

* low range
alterparam rh=0
reset
op
ac dec 40 1e6 1e10
let zt = v(outp) - v(outn)
let zt_db = db(zt)
wrdata model_zt_low.txt zt
wrdata model_low.txt zt_db
.endc
.end
