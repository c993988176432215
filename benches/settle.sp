* ----------------------------------------------------------------------------
* settle.sp  DC loop settling after light steps and mode changes
* ----------------------------------------------------------------------------
.include ../spice/alron_fe.spice
.include fixture.inc
.param rh=1 i_from=0 i_to=250u

* light steps at 10 us with a 100 ps edge; each run starts from the
* operating point at its first light level
iph   pdk pd pulse({i_from} {i_to} 10u 100p 100p 1 2)
xfe   iin range_hi dc_loop_on outp outn vdd 0 alron_fe

* Settling ends at the later of two times: vint within 5 % of its step of
* its final value, and outp - outn within 10 mV of its final value. The
* final values are the averages of the last 10 us. Overshoot is vint's
* excursion past its final value in the direction of the step, over the
* step, and zero for a loop that never passes it. vint that never settles
* reads the whole run; outp - outn that never leaves its band reads zero.
.control
set num_threads=1
set vint = xfe.vint
set vhold = xfe.xcore.xchain.xloop.vhold

* ----------------------------------------------------------------------------
* Light steps, then the re-enable under light from the held state
* ----------------------------------------------------------------------------
foreach case 1 2 3 4 5 6 7 8 9
  alterparam lp = 1
  alterparam lp_to = 1
  alterparam t_lp = 1
  if $case = 1
    set name = up_high
    alterparam rh = 1
    alterparam i_from = 0
    alterparam i_to = 250u
  end
  if $case = 2
    set name = down_high
    alterparam rh = 1
    alterparam i_from = 250u
    alterparam i_to = 0
  end
  if $case = 3
    set name = partial_high
    alterparam rh = 1
    alterparam i_from = 250u
    alterparam i_to = 100u
  end
  if $case = 4
    set name = small_high
    alterparam rh = 1
    alterparam i_from = 0
    alterparam i_to = 20u
  end
  if $case = 5
    set name = up_low
    alterparam rh = 0
    alterparam i_from = 0
    alterparam i_to = 1m
  end
  if $case = 6
    set name = down_low
    alterparam rh = 0
    alterparam i_from = 1m
    alterparam i_to = 0
  end
  if $case = 7
    set name = partial_low
    alterparam rh = 0
    alterparam i_from = 1m
    alterparam i_to = 300u
  end
  if $case = 8
    set name = enable_high
    alterparam rh = 1
    alterparam i_from = 250u
    alterparam i_to = 250u
    alterparam lp = 0
    alterparam t_lp = 10u
  end
  if $case = 9
    set name = enable_low
    alterparam rh = 0
    alterparam i_from = 1m
    alterparam i_to = 1m
    alterparam lp = 0
    alterparam t_lp = 10u
  end
  reset
  save $vint $vhold outp outn
  tran 100n 260u 0 100n
  let vi = v($vint)
  let vd = v(outp) - v(outn)

  * held under light before the re-enable
  if $case > 7
    meas tran hold_err avg vi from=5u to=10u
    meas tran hold_ref avg v($vhold) from=5u to=10u
    let hold_err_mv = 1000 * (hold_err - hold_ref)
    print hold_err_mv
  end

  meas tran vint_start avg vi from=5u to=10u
  meas tran vint_end avg vi from=250u to=260u
  meas tran vd_end avg vd from=250u to=260u
  let step = vint_end - vint_start
  let err_vint = abs(vi - vint_end) - 0.05 * abs(step)
  let err_vd = abs(vd - vd_end) - 10m
  let t_vint = 260u
  let t_vd = 10u
  meas tran t_vint when err_vint=0 fall=last
  meas tran t_vd when err_vd=0 fall=last
  let t_settle_us = 1e6 * (max(t_vint, t_vd) - 10u)
  let excursion = (vi - vint_end) / step
  meas tran overshoot_frac max excursion from=10u to=260u
  if overshoot_frac < 0
    let overshoot_frac = 0
  end
  let overshoot_pct = 100 * overshoot_frac
  echo case $name
  print t_settle_us overshoot_pct
end

* ----------------------------------------------------------------------------
* Hold under light: the loop settled, then held at 10 us
* ----------------------------------------------------------------------------
foreach case 1 2
  if $case = 1
    set name = hold_high
    alterparam rh = 1
    alterparam i_from = 250u
    alterparam i_to = 250u
  else
    set name = hold_low
    alterparam rh = 0
    alterparam i_from = 1m
    alterparam i_to = 1m
  end
  alterparam lp = 1
  alterparam lp_to = 0
  alterparam t_lp = 10u
  reset
  save $vint $vhold
  tran 100n 60u 0 100n
  let hold_gap = v($vint) - v($vhold)
  meas tran hold_err avg hold_gap from=50u to=60u
  let hold_err_mv = 1000 * hold_err
  echo case $name
  print hold_err_mv
end
.endc
.end
