* ----------------------------------------------------------------------------
* tia_pair.sp  signal TIA transimpedance, bandwidth and loop margin
* ----------------------------------------------------------------------------
.include ../../spice/alron_fe.spice
.include ../fixture.inc
.param rh=1 iac=1 vsig=0 isig=0 vdum=0 idum=0

iph   pdk pd dc 0 ac {iac}

* bias and range control
xbias vdd 0 nb pb alron_bias
xrng  range_hi hi hi_b lo lo_b pk vdd 0 alron_rngdrv

* the pair, both loops closed through the probes
xpair iin g_s in_d g_d pk hi hi_b lo lo_b nb pb gf_s gc_s gf_d out_s out_d vdd 0 alron_tia_pair

* the DC loop held open, so that the sinks carry I0
xloop iin in_d outp outn dc_loop_on hi hi_b nb pb vint vint gf_s gc_s gf_d vdd 0 alron_fe_loop
vprs  g_s iin  dc 0 ac {vsig}
iprs  0   g_s  dc 0 ac {isig}
vprd  g_d in_d dc 0 ac {vdum}
iprd  0   g_d  dc 0 ac {idum}

* reference filter, post-amplifier and buffers as the load
xref  out_d ref 0 alron_reflpf
xpost ref out_s pa_p pa_n nb vdd 0 alron_postamp
xbufp pa_p outp nb vdd 0 alron_outbuf
xbufn pa_n outn nb vdd 0 alron_outbuf

* estimated wire loads, as in the top level
cw_out_s out_s 0 12f
cw_out_d out_d 0 4f
cw_ref   ref   0 8f
cw_pa_p  pa_p  0 10f
cw_pa_n  pa_n  0 10f
cw_nb    nb    0 40f
cw_pb    pb    0 15f
cw_hi    hi    0 20f
cw_hb    hi_b  0 20f
cw_lo    lo    0 20f
cw_lb    lo_b  0 20f
cw_pk    pk    0 10f

.control
set num_threads=1
alterparam lp=0
reset
save v(iin) v(out_s) v(out_d) v(g_s) v(g_d) i(vprs) i(vprd)

* ----------------------------------------------------------------------------
* High range
* ----------------------------------------------------------------------------
op
let vout_s_v = v(out_s)
print vout_s_v
ac dec 40 1e6 1e10
let zt = db(v(out_s))
meas ac zt_high_dbohm find zt at=10e6
let edge = zt_high_dbohm - 3
meas ac bw_high when zt=edge fall=last
let bw_high_mhz = bw_high / 1e6
print bw_high_mhz

* loop gain: ac2 to ac5
alterparam iac=0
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
let t_sig = -1 / (1 - 1 / (2 * (ac2.i(vprs) * ac3.v(g_s) - ac2.v(g_s) * ac3.i(vprs)) + ac2.v(g_s) + ac3.i(vprs)))
let t_dum = -1 / (1 - 1 / (2 * (ac4.i(vprd) * ac5.v(g_d) - ac4.v(g_d) * ac5.i(vprd)) + ac4.v(g_d) + ac5.i(vprd)))
let mag_sig = mag(t_sig)
let mag_dum = mag(t_dum)
let ph_sig = 180 / pi * cph(t_sig)
let ph_dum = 180 / pi * cph(t_dum)
meas ac t0_high_sig find mag_sig at=1e6
meas ac fc_high_sig when mag_sig=1 fall=1
meas ac ph_high_sig find ph_sig at=fc_high_sig
meas ac fc_high_dum when mag_dum=1 fall=1
meas ac ph_high_dum find ph_dum at=fc_high_dum
let pm_high_deg = 180 + ph_high_sig
print pm_high_deg
let pm_high_dum_deg = 180 + ph_high_dum
print pm_high_dum_deg

* ----------------------------------------------------------------------------
* Low range
* ----------------------------------------------------------------------------
alterparam rh=0
alterparam idum=0
alterparam iac=1
reset
op
ac dec 40 1e6 1e10
let zt = db(v(out_s))
meas ac zt_low_dbohm find zt at=10e6
let edge = zt_low_dbohm - 3
meas ac bw_low when zt=edge fall=last
let bw_low_mhz = bw_low / 1e6
print bw_low_mhz

* loop gain: ac7 to ac10
alterparam iac=0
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
let t_sig = -1 / (1 - 1 / (2 * (ac7.i(vprs) * ac8.v(g_s) - ac7.v(g_s) * ac8.i(vprs)) + ac7.v(g_s) + ac8.i(vprs)))
let t_dum = -1 / (1 - 1 / (2 * (ac9.i(vprd) * ac10.v(g_d) - ac9.v(g_d) * ac10.i(vprd)) + ac9.v(g_d) + ac10.i(vprd)))
let mag_sig = mag(t_sig)
let mag_dum = mag(t_dum)
let ph_sig = 180 / pi * cph(t_sig)
let ph_dum = 180 / pi * cph(t_dum)
meas ac t0_low_sig find mag_sig at=1e6
meas ac fc_low_sig when mag_sig=1 fall=1
meas ac ph_low_sig find ph_sig at=fc_low_sig
meas ac fc_low_dum when mag_dum=1 fall=1
meas ac ph_low_dum find ph_dum at=fc_low_dum
let pm_low_deg = 180 + ph_low_sig
print pm_low_deg
let pm_low_dum_deg = 180 + ph_low_dum
print pm_low_dum_deg
.endc
.end
