* ----------------------------------------------------------------------------
* step.sp  step overshoot, 10 uA high range and 30 uA low range
* ----------------------------------------------------------------------------
.include ../spice/alron_fe.spice
.include fixture.inc
.param rh=1 istep=10u

iph   pdk pd dc 0 pulse(0 {istep} 2n 100p 100p 30n 60n)
xfe   iin range_hi dc_loop_on outp outn vdd 0 alron_fe

.control
save v(outp) v(outn)

* high range, 10 uA
tran 2p 14n
let vo = v(outp) - v(outn)
meas tran base_high avg vo from=1n to=1.95n
meas tran final_high avg vo from=12n to=14n
meas tran peak_high max vo from=2n to=14n
let os_high_pct = 100 * (peak_high - final_high) / (final_high - base_high)
print os_high_pct
wrdata step_high.txt vo

* low range, 30 uA
alterparam rh=0
alterparam istep=30u
reset
tran 2p 14n
let vo = v(outp) - v(outn)
meas tran base_low avg vo from=1n to=1.95n
meas tran final_low avg vo from=12n to=14n
meas tran peak_low max vo from=2n to=14n
let os_low_pct = 100 * (peak_low - final_low) / (final_low - base_low)
print os_low_pct
wrdata step_low.txt vo
.endc
.end
