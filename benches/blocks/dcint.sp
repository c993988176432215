* ----------------------------------------------------------------------------
* dcint.sp  DC loop integrator alone: gain, guard, pump and leakage
* ----------------------------------------------------------------------------
.param rh=1 lp=1 vd=0 vcm=0.70 vin=0.83 vshift=0 vnull=0.70 rout=200

vsup  vdd 0 {vdd}
xbias vdd 0 nb pb alron_bias
vrng  rng 0 {rh*vdd}
rrng  rng range_hi 1k
xrng  range_hi hi hi_b lo lo_b pk vdd 0 alron_rngdrv
vlp   lpin 0 {lp*vdd}
rlp   lpin dc_loop_on 1k

* buffer outputs as the source, differential vd about vcm
vop   srcp 0 {vcm + vd/2}
von   srcn 0 {vcm - vd/2}
rop   srcp outp {rout}
ron   srcn outn {rout}
cload_p outp 0 150f
cload_n outn 0 150f

* TIA inputs, in_s moved by vshift from the level of in_d
vins  srcs 0 {vin + vshift}
vind  srcd 0 {vin}
rins  srcs in_s 1k
rind  srcd in_d 1k

* integrator output held at the null through an ammeter; a positive current
* flows from the block into vint
vhld  vhold 0 {vnull}
xint  in_s in_d outp outn dc_loop_on hi hi_b nb pb vhold vint_o on on_b vdd 0 alron_dcint
vout  vint_o vhold 0

* estimated wire loads, as in the top level
cw_vint  vint_o 0 10f
cw_on    on     0 5f
cw_on_b  on_b   0 5f

.control
set num_threads=1

foreach range 1 0
  alterparam rh = $range
  if $range = 1
    set tag = high
  else
    set tag = low
  end

* ----------------------------------------------------------------------------
* Transconductance and largest output current
* ----------------------------------------------------------------------------
  alterparam vshift = 0
  alterparam lp = 1
  alterparam vd = 10m
  reset
  op
  let i_pos = i(vout)
  set i_pos = "$&i_pos"
  alterparam vd = -10m
  reset
  op
  let gm_now = 1e6 * ($i_pos - i(vout)) / 20m
  let gm_{$tag}_us = gm_now
  print gm_{$tag}_us
  if $range = 1
    set gm_high = "$&gm_now"
  else
    set gm_low = "$&gm_now"
  end

  alterparam vd = 300m
  reset
  op
  let imax_{$tag}_ua = 1e6 * i(vout)
  print imax_{$tag}_ua

* ----------------------------------------------------------------------------
* Net current into vint with the guard and pump idle, loop closed and held
* ----------------------------------------------------------------------------
* Both figures hold the integrator's own offset current, gm times its
* systematic input offset, besides any leakage of the idle devices.
  alterparam vd = 0
  reset
  op
  let leak_idle_{$tag}_na = 1e9 * i(vout)
  print leak_idle_{$tag}_na

  alterparam lp = 0
  reset
  op
  let leak_held_{$tag}_na = 1e9 * i(vout)
  print leak_held_{$tag}_na

* ----------------------------------------------------------------------------
* Guard with in_s 150 mV under in_d, pump with in_s 150 mV above it
* ----------------------------------------------------------------------------
  alterparam lp = 1
  alterparam vshift = -150m
  reset
  op
  let guard_{$tag}_ua = -1e6 * i(vout)
  print guard_{$tag}_ua

  alterparam lp = 0
  reset
  op
  let guard_held_{$tag}_na = -1e9 * i(vout)
  print guard_held_{$tag}_na

  alterparam lp = 1
  alterparam vshift = 150m
  reset
  op
  let pump_{$tag}_ua = 1e6 * i(vout)
  print pump_{$tag}_ua

  alterparam lp = 0
  reset
  op
  let pump_held_{$tag}_na = 1e9 * i(vout)
  print pump_held_{$tag}_na
end

let gm_ratio = $gm_low / $gm_high
print gm_ratio
.endc
.end
