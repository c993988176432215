* ----------------------------------------------------------------------------
* noise.sp  input-referred noise, high range, 1 MHz to 1 GHz
* ----------------------------------------------------------------------------
.include ../spice/alron_fe.spice
.include fixture.inc
.param rh=1

iph   pdk pd dc 0 ac 1
xfe   iin range_hi dc_loop_on outp outn vdd 0 alron_fe

.control
* midband transimpedance
op
ac dec 10 1e6 1e8
let zt_mid = mag(v(outp) - v(outn))
meas ac zt_noise_ohm find zt_mid at=10e6
let zt_keep = zt_noise_ohm
set zt_value = "$&zt_keep"

* output noise integrated over 1 MHz to 1 GHz
noise v(outp,outn) iph dec 20 1e6 1e9 0
wrdata noise_high.txt noise1.inoise_spectrum
setplot noise2
let vn_out_uv = 1e6 * onoise_total
print vn_out_uv
let in_rms_na = 1e9 * onoise_total / $zt_value
print in_rms_na
.endc
.end
