* ----------------------------------------------------------------------------
* peaking.sp  high range with the peaking capacitor switched on and off
* ----------------------------------------------------------------------------
.include ../spice/alron_fe.spice
.include fixture.inc
.param rh=1 pkon=1 istep=10u

* pk from the bench, the range driver's own pk left on its wire load
vpk   pkset 0 {pkon*vdd}
rpk   pkset pk 1k
cw_pk pk 0 10f

iph   pdk pd dc 0 ac 1 pulse(0 {istep} 2n 100p 100p 30n 60n)

* the chain of alron_fe_core, driven here with pk brought out
xrng   range_hi hi hi_b lo lo_b pk_drv vdd 0 alron_rngdrv
xchain iin iin in_d in_d pk hi hi_b lo lo_b dc_loop_on vint vint outp outn vdd 0 alron_fe_chain
cw_hi     hi     0 20f
cw_hi_b   hi_b   0 20f
cw_lo     lo     0 20f
cw_lo_b   lo_b   0 20f
cw_pkdrv  pk_drv 0 10f

.control
save v(outp) v(outn)

* pk on
op
ac dec 40 1e6 1e10
let zt = db(v(outp) - v(outn))
meas ac zt_on find zt at=10e6
let edge = zt_on - 3
meas ac f_on when zt=edge fall=last
let bw_on_mhz = f_on / 1e6
print bw_on_mhz
set bw_on_value = "$&bw_on_mhz"
wrdata peaking_ac_on.txt zt
tran 2p 14n
let vo = v(outp) - v(outn)
meas tran base_on avg vo from=1n to=1.95n
meas tran final_on avg vo from=12n to=14n
meas tran peak_on max vo from=2n to=14n
let os_on_pct = 100 * (peak_on - final_on) / (final_on - base_on)
print os_on_pct
wrdata peaking_step_on.txt vo

* pk off
alterparam pkon=0
reset
save v(outp) v(outn)
op
ac dec 40 1e6 1e10
let zt = db(v(outp) - v(outn))
meas ac zt_off find zt at=10e6
let edge = zt_off - 3
meas ac f_off when zt=edge fall=last
let bw_off_mhz = f_off / 1e6
print bw_off_mhz
set bw_off_value = "$&bw_off_mhz"
wrdata peaking_ac_off.txt zt
tran 2p 14n
let vo = v(outp) - v(outn)
meas tran base_off avg vo from=1n to=1.95n
meas tran final_off avg vo from=12n to=14n
meas tran peak_off max vo from=2n to=14n
let os_off_pct = 100 * (peak_off - final_off) / (final_off - base_off)
print os_off_pct
wrdata peaking_step_off.txt vo

let bw_gain_pct = 100 * ($bw_on_value / $bw_off_value - 1)
print bw_gain_pct
.endc
.end
