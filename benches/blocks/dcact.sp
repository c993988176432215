* ----------------------------------------------------------------------------
* dcact.sp  DC loop actuator alone, G over the sink current
* ----------------------------------------------------------------------------
.param rh=1 vin=0.83 vact=0.7

vsup  vdd 0 {vdd}
xbias vdd 0 nb pb alron_bias
vrng  rng 0 {rh*vdd}
rrng  rng range_hi 1k
xrng  range_hi hi hi_b lo lo_b pk vdd 0 alron_rngdrv

* loop closed
von   on   0 {vdd}
vonb  on_b 0 0

* actuator driven from a source, ac for the phase of G
vact  vint_i 0 dc {vact} ac 1
xact  vint_i on on_b hi hi_b nb pb vhold gf_s gc_s gf_d vdd 0 alron_dcact

* sinks as in alron_tia_pair, drains at the TIA input level
vdf   df 0 {vin}
vdc   dc 0 {vin}
vdd0  dd 0 {vin}
xmfs  df gf_s fs_s 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xrdas fs_s fm_s 0 sky130_fd_pr__res_high_po_0p35 L=4 mult=1 m=1
xrdbs fm_s 0 0 sky130_fd_pr__res_high_po_0p35 L=55 mult=1 m=1
xmdbs fm_s lo 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmcs  dc gc_s 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmfd  dd gf_d fs_d 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xrdad fs_d fm_d 0 sky130_fd_pr__res_high_po_0p35 L=4 mult=1 m=1
xrdbd fm_d 0 0 sky130_fd_pr__res_high_po_0p35 L=55 mult=1 m=1
xmdbd fm_d lo 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* estimated wire loads, as in the top level
cw_vhold vhold 0 5f
cw_gf_s  gf_s  0 20f
cw_gc_s  gc_s  0 20f
cw_gf_d  gf_d  0 20f

.control
set num_threads=1
save vhold i(vdf) i(vdc) i(vdd0)

foreach range 1 0
  if $range = 1
    set tag = high
    set span = 250u
    set points = ( 0 5u 10u 15u 20u 25u 30u 45u 60u 90u 130u 180u 250u )
  else
    set tag = low
    set span = 1m
    set points = ( 0 25u 50u 100u 150u 200u 300u 500u 700u 1m )
  end
  alterparam rh = $range
  alterparam vact = 0.7
  reset

  * ----------------------------------------------------------------------------
  * Null current and vhold, and the split at vhold
  * ----------------------------------------------------------------------------
  op
  let i0_{$tag}_ua = -1e6 * i(vdd0)
  let vhold_{$tag}_v = v(vhold)
  print i0_{$tag}_ua vhold_{$tag}_v
  let i0 = -i(vdd0)
  set i0_value = "$&i0"
  set vh_value = "$&v(vhold)"
  alterparam vact = $vh_value
  reset
  op
  let fine_{$tag}_ua = -1e6 * i(vdf)
  let coarse_{$tag}_na = -1e9 * i(vdc)
  print fine_{$tag}_ua coarse_{$tag}_na

  * ----------------------------------------------------------------------------
  * G from I0 to I0 plus the range's largest light
  * ----------------------------------------------------------------------------
  dc vact 0.3 1.8 0.5m
  let isink = -i(vdf) - i(vdc)
  let g = deriv(isink)
  let top = $i0_value + $span
  meas dc v_dark when isink=$i0_value
  meas dc v_top when isink=top
  meas dc g_dark find g at=v_dark
  meas dc g_min min g from=v_dark to=v_top
  meas dc g_max max g from=v_dark to=v_top
  let g_dark_{$tag}_ms = 1e3 * g_dark
  let g_ratio_min_{$tag} = g_min / g_dark
  let g_ratio_max_{$tag} = g_max / g_dark
  print g_dark_{$tag}_ms g_ratio_min_{$tag} g_ratio_max_{$tag}

  * vint at each light level of the chain's sweep
  set vpoints = ( )
  foreach light $points
    let target = $i0_value + $light
    meas dc vpoint when isink=target
    set vpoints = ( $vpoints "$&vpoint" )
  end

  * ----------------------------------------------------------------------------
  * Phase lag of G at 100 kHz at each light level
  * ----------------------------------------------------------------------------
  set lag_max = 0
  foreach vpoint $vpoints
    alter vact dc = $vpoint
    ac lin 1 100k 100k
    let lag = -180 / pi * ph(-i(vdf) - i(vdc))
    if lag > $lag_max
      set lag_max = "$&lag"
    end
  end
  let lag_{$tag}_deg = $lag_max
  print lag_{$tag}_deg
end
.endc
.end
