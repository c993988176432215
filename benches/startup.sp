* ----------------------------------------------------------------------------
* startup.sp  bias start-up and reference settling
* ----------------------------------------------------------------------------
.include ../spice/alron_fe.spice
.param zs=0

* zs=0: 1 us supply ramp from zero; zs=1: supply up, bias in its zero-current state
vsup  vdd 0 pwl(0 {zs*vdd} 1u {vdd})
vrng  range_hi 0 dc 0
vlp   dc_loop_on 0 pwl(0 {zs*vdd} 1u {vdd})
cpd   iin 0 100f
rpd   iin 0 10meg
xfe   iin range_hi dc_loop_on outp outn vdd 0 alron_fe
cload_p outp 0 150f
cload_n outn 0 150f

* Every node of the core and its output mirrors starts in the zero-current
* state, and the start-up node starts discharged, so only the start-up
* circuit can leave it.
.ic v(xfe.xcore.xchain.xbias.nbc)=0 v(xfe.xcore.xchain.xbias.ns)=0
+   v(xfe.xcore.xchain.xbias.nbm)=0 v(xfe.xcore.xchain.nb)=0
+   v(xfe.xcore.xchain.xbias.pbc)={zs*vdd} v(xfe.xcore.xchain.xbias.pbm)={zs*vdd}
+   v(xfe.xcore.xchain.pb)={zs*vdd} v(xfe.xcore.xchain.xbias.su)=0

.control
set num_threads=1
save @m.xfe.xcore.xchain.xback.xpost.xm3.msky130_fd_pr__nfet_01v8[id] v(xfe.xcore.xchain.xback.ref)
+    @m.xfe.xcore.xchain.xbias.xms3.msky130_fd_pr__nfet_01v8[id]

* 1 us ramp
tran 2n 20u
let itail = @m.xfe.xcore.xchain.xback.xpost.xm3.msky130_fd_pr__nfet_01v8[id]
meas tran itail_end avg itail from=19u to=20u
set itail_running = "$&itail_end"
let level = 0.9 * itail_end
meas tran t_ramp when itail=level cross=last
let t_start_us = 1e6 * t_ramp
print t_start_us
meas tran ref_end avg v(xfe.xcore.xchain.xback.ref) from=19.5u to=20u
let ref_error = abs(v(xfe.xcore.xchain.xback.ref) - ref_end)
meas tran t_ref when ref_error=1e-3 cross=last
let t_ref_settle_us = 1e6 * t_ref
print t_ref_settle_us

* from the zero-current state, against the current that the ramp reached,
* so that a core that stays off finds no crossing
alterparam zs=1
reset
save @m.xfe.xcore.xchain.xback.xpost.xm3.msky130_fd_pr__nfet_01v8[id]
+    @m.xfe.xcore.xchain.xbias.xms3.msky130_fd_pr__nfet_01v8[id]
tran 2n 20u
let itail = @m.xfe.xcore.xchain.xback.xpost.xm3.msky130_fd_pr__nfet_01v8[id]
meas tran itail_begin find itail at=2n
meas tran itail_end0 avg itail from=19u to=20u
let level = 0.9 * $itail_running
meas tran t_zero when itail=level cross=last
let t_start_us = 1e6 * t_zero
print t_start_us
let i_start = @m.xfe.xcore.xchain.xbias.xms3.msky130_fd_pr__nfet_01v8[id]
meas tran i_start_end avg i_start from=19u to=20u
let i_startup_na = 1e9 * i_start_end
print i_startup_na
.endc
.end
