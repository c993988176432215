* ----------------------------------------------------------------------------
* chain.sp  transistor chain, Zt and out_s of both ranges
* ----------------------------------------------------------------------------
.include kit.inc
.include fixture.inc
.param rh=1

iph   pdk pd dc 0 ac 1
xfe   iin range_hi outp outn vdd 0 alron_fe

.control
set num_threads=1
save v(iin) v(outp) v(outn) v(xfe.xcore.xchain.out_s) v(xfe.xcore.xchain.out_d)

* high range
op
let vin = v(iin)
let vs_high = v(xfe.xcore.xchain.out_s)
let vd_high = v(xfe.xcore.xchain.out_d)
print vin vs_high vd_high > levels_chain.txt
ac dec 40 1e6 1e10
let zt = v(outp) - v(outn)
let out_s = v(xfe.xcore.xchain.out_s)
wrdata chain_high.txt zt out_s

* low range
alterparam rh=0
reset
op
let vs_low = v(xfe.xcore.xchain.out_s)
let vd_low = v(xfe.xcore.xchain.out_d)
print vs_low vd_low >> levels_chain.txt
ac dec 40 1e6 1e10
let zt = v(outp) - v(outn)
let out_s = v(xfe.xcore.xchain.out_s)
wrdata chain_low.txt zt out_s
.endc
.end
