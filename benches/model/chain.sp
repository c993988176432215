* ----------------------------------------------------------------------------
* chain.sp  transistor chain, responses and sweeps for the model fit
* ----------------------------------------------------------------------------
.include kit.inc
.include fixture.inc
.param rh=1 amp=0

* small-signal and swept source, and the pattern's 0/1 V stimulus scaled to amp
iph   pdk pd dc 0 ac 1
bph   pdk pd i = {amp} * v(stim)
rstim stim 0 1meg

xfe   iin range_hi dc_loop_on outp outn vdd 0 alron_fe

.control
set num_threads=1
save v(iin) v(outp) v(outn) v(xfe.xcore.xchain.out_s) v(xfe.xcore.xchain.out_d)

* high range, loop open
alterparam lp=0
reset
op
let vin = v(iin)
let vs_high = v(xfe.xcore.xchain.out_s)
let vd_high = v(xfe.xcore.xchain.out_d)
print vin vs_high vd_high > levels_chain.txt
ac dec 40 1e6 1e10
let zt = v(outp) - v(outn)
let out_s = v(xfe.xcore.xchain.out_s)
wrdata chain_high.txt zt out_s
dc iph 0 300u 5u
let vdiff = v(outp) - v(outn)
wrdata sweep_high.txt vdiff

* high range, loop open, 200 uA pp PRBS7
alterparam amp=200u
reset
tran 10p 282n
let vdiff = v(outp) - v(outn)
wrdata chain_one_high.txt vdiff

* high range, loop closed
alterparam amp=0
alterparam lp=1
reset
op
ac dec 40 100 1e10
let zt = v(outp) - v(outn)
let out_s = v(xfe.xcore.xchain.out_s)
wrdata closed_high.txt zt out_s

* low range, loop closed
alterparam rh=0
reset
op
ac dec 40 100 1e10
let zt = v(outp) - v(outn)
let out_s = v(xfe.xcore.xchain.out_s)
wrdata closed_low.txt zt out_s

* low range, loop open
alterparam lp=0
reset
op
let vs_low = v(xfe.xcore.xchain.out_s)
let vd_low = v(xfe.xcore.xchain.out_d)
print vs_low vd_low >> levels_chain.txt
ac dec 40 1e6 1e10
let zt = v(outp) - v(outn)
let out_s = v(xfe.xcore.xchain.out_s)
wrdata chain_low.txt zt out_s
dc iph 0 1m 10u
let vdiff = v(outp) - v(outn)
wrdata sweep_low.txt vdiff
.endc
.end
