* ----------------------------------------------------------------------------
* dcloop.sp  DC loop gain, corner and residual over the light range
* ----------------------------------------------------------------------------
.include ../spice/alron_fe.spice
.include fixture.inc
.param rh=1 idc=0 vloop=0 iloop=1 closed=1 vforce=0

iph   pdk pd dc {idc} ac {iloop}
xcore iin iin in_d in_d range_hi dc_loop_on vint_o vint_i outp outn vdd 0 alron_fe_core

* The loop is broken at the actuator input, a gate, so a series voltage
* injects exactly; with vloop=0 it is closed. The phase is wrapped into
* (-360, 0], so a loop of the wrong sign reads about -90 deg. A loop gain
* that never falls through unity keeps the preset phase of +1 deg, which
* reads as -179 deg of margin. With closed=0 the actuator input is forced
* to vforce instead, for the correction range.
vinj  vint_x vint_o dc 0 ac {vloop}
bfrc  vint_i 0 v = closed * v(vint_x) + (1 - closed) * vforce

.control
set num_threads=1
save vint_o vint_x outp outn

foreach range 1 0
  if $range = 1
    set points = ( 0 5u 10u 15u 20u 25u 30u 45u 60u 90u 130u 180u 250u )
  else
    set points = ( 0 25u 50u 100u 150u 200u 300u 500u 700u 1m )
  end
  alterparam rh = $range
  foreach light $points
    alterparam idc = $light
    alterparam vloop = 0
    alterparam iloop = 1
    reset
    op
    let residual_mv = 1000 * (v(outp) - v(outn))
    print residual_mv
    let vd_closed = v(outp) - v(outn)
    set vd_closed = "$&vd_closed"

    * correction range: the signal sink taken to its least current
    if $light = 0
      alterparam closed = 0
      reset
      op
      let corr_neg_mv = 1000 * (v(outp) - v(outn) - $vd_closed)
      print corr_neg_mv
      alterparam closed = 1
      reset
      op
    end

    * closed-loop Zt and its low corner
    ac dec 20 100 100e6
    let zt = db(v(outp) - v(outn))
    meas ac zt_mid find zt at=10e6
    let edge = zt_mid - 3
    meas ac fc when zt=edge rise=1
    let fc_khz = fc / 1e3
    print fc_khz

    * loop gain
    alterparam vloop = 1
    alterparam iloop = 0
    reset
    ac dec 20 10 100e6
    let t = -v(vint_o) / v(vint_x)
    let mag_t = mag(t)
    let ph_t = 180 / pi * ph(t)
    let fu = 0
    let ph_u = 1
    meas ac fu when mag_t=1 fall=1
    meas ac ph_u find ph_t at=fu
    let phase = ph_u
    if phase > 0
      let phase = phase - 360
    end
    let pm_deg = 180 + phase
    let fu_khz = fu / 1e3
    print pm_deg fu_khz
  end
end
.endc
.end
