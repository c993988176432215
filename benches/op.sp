* ----------------------------------------------------------------------------
* op.sp  power and DC levels at the ports
* ----------------------------------------------------------------------------
.include ../spice/alron_fe.spice
.include fixture.inc
.param rh=1

iph   pdk pd dc 0
xfe   iin range_hi dc_loop_on outp outn vdd 0 alron_fe

.control
* idle supply current from a transient, since a failed operating point would not show
tran 10p 40n
let psup = -1000 * i(vsup) * v(vdd)
meas tran power_mw avg psup from=30n to=40n

* levels at the ports and between the blocks, high range
op
let v_in = v(iin)
let v_out_s = v(xfe.xcore.xchain.out_s)
let v_ref = v(xfe.xcore.xchain.xback.ref)
let v_pa_p = v(xfe.xcore.xchain.xback.pa_p)
let v_outp = v(outp)
let v_outn = v(outn)
let v_nb = v(xfe.xcore.xchain.nb)
let v_pb = v(xfe.xcore.xchain.pb)
print v_in v_out_s v_ref v_pa_p v_outp v_outn v_nb v_pb
.endc
.end
