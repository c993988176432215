* ----------------------------------------------------------------------------
* ac.sp  transimpedance and -3 dB frequency, both ranges
* ----------------------------------------------------------------------------
.include ../spice/alron_fe.spice
.include fixture.inc
.param rh=1

iph   pdk pd dc 0 ac 1
xfe   iin range_hi dc_loop_on outp outn vdd 0 alron_fe

.control
* high range
op
ac dec 40 1e6 1e10
let zt = db(v(outp) - v(outn))
meas ac zt_high_dbohm find zt at=10e6
let zt_tia = db(v(xfe.xcore.xchain.out_s))
meas ac zt_tia_high_dbohm find zt_tia at=10e6
let edge = zt_high_dbohm - 3
meas ac bw_high when zt=edge fall=last
let bw_high_mhz = bw_high / 1e6
print bw_high_mhz
wrdata ac_high.txt zt

* low range
alterparam rh=0
reset
op
ac dec 40 1e6 1e10
let zt = db(v(outp) - v(outn))
meas ac zt_low_dbohm find zt at=10e6
let zt_tia = db(v(xfe.xcore.xchain.out_s))
meas ac zt_tia_low_dbohm find zt_tia at=10e6
let edge = zt_low_dbohm - 3
meas ac bw_low when zt=edge fall=last
let bw_low_mhz = bw_low / 1e6
print bw_low_mhz
wrdata ac_low.txt zt
.endc
.end
