* ----------------------------------------------------------------------------
* powerup.sp  supply ramp under 100 uA of light, DC loop closed
* ----------------------------------------------------------------------------
.include ../../spice/alron_fe.spice
.param rh=1 iavg=100u

* 1 us supply ramp, with both pins rising with it through the fixture's 1k
vsup  vdd 0 pwl(0 0 1u {vdd})
vrng  rng 0 pwl(0 0 1u {rh*vdd})
rrng  rng range_hi 1k
vloop lpin 0 pwl(0 0 1u {vdd})
rloop lpin dc_loop_on 1k

* photodiode with its cathode on its own supply, lit before the ramp
iph   pdk pd dc {iavg}
cpd   pd pdk 100f
rpd   pd pdk 10meg
vpdk  pdk 0 {vdd}
rser  pd iin 50
cpad  iin 0 100f

xfe   iin range_hi dc_loop_on outp outn vdd 0 alron_fe
cload_p outp 0 150f
cload_n outn 0 150f

.control
set num_threads=1
save v(outp) v(outn) v(iin)

* The loop settles over tens of microseconds, so the step is held to 100 ns.
tran 20n 400u 0 100n
let vdiff = v(outp) - v(outn)
wrdata powerup.txt vdiff v(iin)
.endc
.end
