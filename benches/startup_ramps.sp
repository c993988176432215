* ----------------------------------------------------------------------------
* startup_ramps.sp  bias start-up on slow supply ramps
* ----------------------------------------------------------------------------
.include ../spice/alron_fe.spice
.param tr=100u

vsup  vdd 0 pwl(0 0 {tr} {vdd})
vrng  range_hi 0 dc 0
vlp   dc_loop_on 0 pwl(0 0 {tr} {vdd})
cpd   iin 0 100f
rpd   iin 0 10meg
xfe   iin range_hi dc_loop_on outp outn vdd 0 alron_fe
cload_p outp 0 150f
cload_n outn 0 150f

.control
set num_threads=1

* The tail current 10 us after the end of 100 us and 1 ms ramps, in % of the
* current that a 1 us ramp settles at, so that a core still off after a slow
* ramp reads near zero.
alterparam tr=1u
reset
save @m.xfe.xcore.xchain.xback.xpost.xm3.msky130_fd_pr__nfet_01v8[id]
tran 20n 30u
meas tran i_running avg @m.xfe.xcore.xchain.xback.xpost.xm3.msky130_fd_pr__nfet_01v8[id] from=25u to=30u
set running = "$&i_running"
foreach ramp 100u 1m
  alterparam tr=$ramp
  reset
  save @m.xfe.xcore.xchain.xback.xpost.xm3.msky130_fd_pr__nfet_01v8[id]
  save @m.xfe.xcore.xchain.xbias.xms3.msky130_fd_pr__nfet_01v8[id]
  let t_end = $ramp
  let t_stop = t_end + 20e-6
  let t_max = t_end / 500
  let t_check = t_end + 10e-6
  let t_last = t_end + 15e-6
  set t_stop = "$&t_stop"
  set t_max = "$&t_max"
  set t_check = "$&t_check"
  set t_last = "$&t_last"
  tran $t_max $t_stop 0 $t_max
  let itail = @m.xfe.xcore.xchain.xback.xpost.xm3.msky130_fd_pr__nfet_01v8[id]
  meas tran i_check find itail at=$t_check
  let ramp_end_pct = 100 * i_check / $running
  print ramp_end_pct
  let i_start = @m.xfe.xcore.xchain.xbias.xms3.msky130_fd_pr__nfet_01v8[id]
  meas tran i_start_end avg i_start from=$t_last to=$t_stop
  let i_startup_na = 1e9 * i_start_end
  print i_startup_na
end
.endc
.end
