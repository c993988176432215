* ----------------------------------------------------------------------------
* dcloop.sp  DC loop integrator and actuator, each alone
* ----------------------------------------------------------------------------
.param rh=1 vd=0 vcm=0.70 vin=0.83 rout=200

vsup  vdd 0 {vdd}
xbias vdd 0 nb pb alron_bias
vrng  rng 0 {rh*vdd}
rrng  rng range_hi 1k
xrng  range_hi hi hi_b lo lo_b pk vdd 0 alron_rngdrv
vlp   lpin 0 {vdd}
rlp   lpin dc_loop_on 1k

* buffer outputs as the source, differential vd about vcm
vop   srcp 0 {vcm + vd/2}
von   srcn 0 {vcm - vd/2}
rop   srcp outp {rout}
ron   srcn outn {rout}
cload_p outp 0 150f
cload_n outn 0 150f

* TIA inputs at their level, so the guard stays idle
vins  srcs 0 {vin}
rins  srcs in_s 1k
rind  srcs in_d 1k

* integrator output held at the null through an ammeter; its few nA move
* vhold by well under 1 mV
xint  in_s in_d outp outn dc_loop_on hi hi_b nb pb vhold vint_o on on_b vdd 0 alron_dcint
vout  vint_o vhold 0

* actuator driven from a source, sinks as test devices at the TIA input level
vact  vint_i 0 1
xact  vint_i on on_b hi hi_b nb pb vhold gf_s gc_s gf_d vdd 0 alron_dcact
vdf   df 0 {vin}
vdc   dc 0 {vin}
vdd0  dd 0 {vin}
xmfs df gf_s 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmcs dc gc_s 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmfd dd gf_d 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* estimated wire loads, as in the top level
cw_vhold vhold 0 5f
cw_on    on    0 5f
cw_on_b  on_b  0 5f
cw_gf_s  gf_s  0 20f
cw_gc_s  gc_s  0 20f
cw_gf_d  gf_d  0 20f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Integrator transconductance, both ranges
* ----------------------------------------------------------------------------
alterparam vd=10m
reset
op
let i_pos = i(vout)
set i_pos = "$&i_pos"
alterparam vd=-10m
reset
op
let gm_high_us = 1e6 * ($i_pos - i(vout)) / 20m
print gm_high_us
set gm_high = "$&gm_high_us"

alterparam rh=0
alterparam vd=10m
reset
op
let i_pos = i(vout)
set i_pos = "$&i_pos"
alterparam vd=-10m
reset
op
let gm_low_us = 1e6 * ($i_pos - i(vout)) / 20m
print gm_low_us
let gm_ratio = gm_low_us / $gm_high
print gm_ratio

* ----------------------------------------------------------------------------
* Actuator: G at several sink currents, null current, vhold
* ----------------------------------------------------------------------------
alterparam rh=1
alterparam vd=0
reset
op
let vhold_v = v(vhold)
let i0_high_ua = -1e6 * i(vdd0)
print vhold_v i0_high_ua
set i0_high = "$&i0_high_ua"
dc vact 0.4 1.7 2m
let isink = -i(vdf) - i(vdc)
let g = deriv(isink)
meas dc v10 when isink=10u
meas dc v100 when isink=100u
meas dc v250 when isink=250u
meas dc v1000 when isink=1m
meas dc g10 find g at=v10
meas dc g100 find g at=v100
meas dc g250 find g at=v250
meas dc g1000 find g at=v1000
let g_ms = 1e3 * g10
print g_ms
let g_ms = 1e3 * g100
print g_ms
let g_ms = 1e3 * g250
print g_ms
let g_ms = 1e3 * g1000
print g_ms

alterparam rh=0
reset
op
let i0_low_ua = -1e6 * i(vdd0)
print i0_low_ua
let i0_ratio = i0_low_ua / $i0_high
print i0_ratio
.endc
.end
