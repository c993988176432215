* ----------------------------------------------------------------------------
* settle.sp  DC loop settling after a step of DC light
* ----------------------------------------------------------------------------
.include ../spice/alron_fe.spice
.include fixture.inc
.param rh=1 istep=250u

* step at 10 us with a 100 ps edge, from the dark operating point
iph   pdk pd dc 0 pulse(0 {istep} 10u 100p 100p 1 2)
xfe   iin range_hi dc_loop_on outp outn vdd 0 alron_fe

* Settling ends at the later of two times: vint within 5 % of its step of its
* final value, and outp - outn within 10 mV of its final value. Overshoot is
* vint's excursion past its final value in the direction of the step, over
* the step, and zero for a loop that never passes its final value.
.control
set num_threads=1
save v(xfe.vint) v(outp) v(outn)

* high range, 250 uA
tran 100n 300u 0 100n
let vint = v(xfe.vint)
let vd = v(outp) - v(outn)
meas tran vint_start avg vint from=5u to=10u
meas tran vint_end avg vint from=290u to=300u
meas tran vd_end avg vd from=290u to=300u
let step = vint_end - vint_start
let err_vint = abs(vint - vint_end) - 0.05 * abs(step)
let err_vd = abs(vd - vd_end) - 10m
meas tran t_vint when err_vint=0 fall=last
meas tran t_vd when err_vd=0 fall=last
let t_settle_us = 1e6 * (max(t_vint, t_vd) - 10u)
let excursion = (vint - vint_end) / step
meas tran overshoot_frac max excursion from=10u to=300u
if overshoot_frac < 0
  let overshoot_frac = 0
end
let overshoot_pct = 100 * overshoot_frac
print t_settle_us overshoot_pct

* low range, 1 mA
alterparam rh=0
alterparam istep=1m
reset
save v(xfe.vint) v(outp) v(outn)
tran 100n 300u 0 100n
let vint = v(xfe.vint)
let vd = v(outp) - v(outn)
meas tran vint_start avg vint from=5u to=10u
meas tran vint_end avg vint from=290u to=300u
meas tran vd_end avg vd from=290u to=300u
let step = vint_end - vint_start
let err_vint = abs(vint - vint_end) - 0.05 * abs(step)
let err_vd = abs(vd - vd_end) - 10m
meas tran t_vint when err_vint=0 fall=last
meas tran t_vd when err_vd=0 fall=last
let t_settle_us = 1e6 * (max(t_vint, t_vd) - 10u)
let excursion = (vint - vint_end) / step
meas tran overshoot_frac max excursion from=10u to=300u
if overshoot_frac < 0
  let overshoot_frac = 0
end
let overshoot_pct = 100 * overshoot_frac
print t_settle_us overshoot_pct
.endc
.end
