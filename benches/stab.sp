* ----------------------------------------------------------------------------
* stab.sp  TIA loop gain by Tian double injection, both loops and ranges
* ----------------------------------------------------------------------------
.include ../spice/alron_fe.spice
.include fixture.inc
.param rh=1 vsig=0 isig=0 vdum=0 idum=0

iph   pdk pd dc 0
xcore iin g_s in_d g_d range_hi dc_loop_on vint vint outp outn vdd 0 alron_fe_core

* probes between the input node (returning) and the M1 gate (sent)
vprs  g_s iin  dc 0 ac {vsig}
iprs  0   g_s  dc 0 ac {isig}
vprd  g_d in_d dc 0 ac {vdum}
iprd  0   g_d  dc 0 ac {idum}

.control
* high range: ac1 to ac4
alterparam vsig=1
reset
ac dec 40 1e6 1e11
alterparam vsig=0
alterparam isig=1
reset
ac dec 40 1e6 1e11
alterparam isig=0
alterparam vdum=1
reset
ac dec 40 1e6 1e11
alterparam vdum=0
alterparam idum=1
reset
ac dec 40 1e6 1e11
let t_sig = -1 / (1 - 1 / (2 * (ac1.i(vprs) * ac2.v(g_s) - ac1.v(g_s) * ac2.i(vprs)) + ac1.v(g_s) + ac2.i(vprs)))
let t_dum = -1 / (1 - 1 / (2 * (ac3.i(vprd) * ac4.v(g_d) - ac3.v(g_d) * ac4.i(vprd)) + ac3.v(g_d) + ac4.i(vprd)))
let mag_sig = mag(t_sig)
let mag_dum = mag(t_dum)
let ph_sig = 180 / pi * cph(t_sig)
let ph_dum = 180 / pi * cph(t_dum)
meas ac t0_high_sig find mag_sig at=1e6
meas ac fc_high_sig when mag_sig=1 fall=1
meas ac ph_high_sig find ph_sig at=fc_high_sig
meas ac fc_high_dum when mag_dum=1 fall=1
meas ac ph_high_dum find ph_dum at=fc_high_dum
let pm_high_sig_deg = 180 + ph_high_sig
let pm_high_dum_deg = 180 + ph_high_dum
let pm_high_deg = pm_high_sig_deg
print pm_high_deg
let pm_high_deg = pm_high_dum_deg
print pm_high_deg

* low range: ac5 to ac8
alterparam rh=0
alterparam idum=0
alterparam vsig=1
reset
ac dec 40 1e6 1e11
alterparam vsig=0
alterparam isig=1
reset
ac dec 40 1e6 1e11
alterparam isig=0
alterparam vdum=1
reset
ac dec 40 1e6 1e11
alterparam vdum=0
alterparam idum=1
reset
ac dec 40 1e6 1e11
let t_sig = -1 / (1 - 1 / (2 * (ac5.i(vprs) * ac6.v(g_s) - ac5.v(g_s) * ac6.i(vprs)) + ac5.v(g_s) + ac6.i(vprs)))
let t_dum = -1 / (1 - 1 / (2 * (ac7.i(vprd) * ac8.v(g_d) - ac7.v(g_d) * ac8.i(vprd)) + ac7.v(g_d) + ac8.i(vprd)))
let mag_sig = mag(t_sig)
let mag_dum = mag(t_dum)
let ph_sig = 180 / pi * cph(t_sig)
let ph_dum = 180 / pi * cph(t_dum)
meas ac t0_low_sig find mag_sig at=1e6
meas ac fc_low_sig when mag_sig=1 fall=1
meas ac ph_low_sig find ph_sig at=fc_low_sig
meas ac fc_low_dum when mag_dum=1 fall=1
meas ac ph_low_dum find ph_dum at=fc_low_dum
let pm_low_sig_deg = 180 + ph_low_sig
let pm_low_dum_deg = 180 + ph_low_dum
let pm_low_deg = pm_low_sig_deg
print pm_low_deg
let pm_low_deg = pm_low_dum_deg
print pm_low_deg
.endc
.end
