* ----------------------------------------------------------------------------
* bias.sp  bias currents and start-up under the real gate loads
* ----------------------------------------------------------------------------
.include ../../spice/alron_fe.spice
.param zs=0 vdrain_n=0.30 vdrain_p=0.82

* zs=0: 1 us supply ramp from zero; zs=1: supply up, core held at zero current
vsup  vdd 0 pwl(0 {zs*vdd} 1u {vdd})
vrng  rng 0 pwl(0 {zs*vdd} 1u {vdd})
rrng  rng range_hi 1k
rlp   rng dc_loop_on 1k

xbias vdd 0 nb pb alron_bias
* every node of the core and its mirrors in the zero-current state
.ic v(xbias.nbc)=0 v(xbias.ns)=0 v(xbias.nbm)=0 v(nb)=0 v(xbias.su)=0
+   v(xbias.pbc)={zs*vdd} v(xbias.pbm)={zs*vdd} v(pb)={zs*vdd}

* every block that the bias feeds, as in the top level
xrng  range_hi hi hi_b lo lo_b pk vdd 0 alron_rngdrv
xpair iin iin in_d in_d pk hi hi_b lo lo_b nb pb gf_s gc_s gf_d out_s out_d vdd 0 alron_tia_pair
xloop iin in_d outp outn dc_loop_on hi hi_b nb pb vint vint gf_s gc_s gf_d vdd 0 alron_fe_loop
xref  out_d ref 0 alron_reflpf
xpost ref out_s pa_p pa_n nb vdd 0 alron_postamp
xbufp pa_p outp nb vdd 0 alron_outbuf
xbufn pa_n outn nb vdd 0 alron_outbuf

* photodiode and pad on the input, limiting-amplifier inputs on the outputs
cpd   iin 0 100f
cpad  iin 0 100f
rpd   iin 0 10meg
cload_p outp 0 150f
cload_n outn 0 150f

* estimated wire loads
cw_out_s out_s 0 12f
cw_out_d out_d 0 4f
cw_ref   ref   0 8f
cw_pa_p  pa_p  0 10f
cw_pa_n  pa_n  0 10f
cw_nb    nb    0 40f
cw_pb    pb    0 15f
cw_hi    hi    0 20f
cw_hb    hi_b  0 20f
cw_lo    lo    0 20f
cw_lb    lo_b  0 20f
cw_pk    pk    0 10f

* test devices, each the size of the diode that sets its line
vtest_n test_n 0 dc {vdrain_n}
vtest_p test_p 0 dc {vdrain_p}
xtest_n test_n nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xtest_p test_p pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
save v(nb) v(pb) i(vtest_n) i(vtest_p)

* currents after the ramp
tran 2n 20u
let inb = -1e6 * i(vtest_n)
let ipb = 1e6 * i(vtest_p)
meas tran i_nb_ua avg inb from=19u to=20u
meas tran i_pb_ua avg ipb from=19u to=20u
meas tran v_nb avg v(nb) from=19u to=20u
meas tran v_pb avg v(pb) from=19u to=20u
let level = 0.9 * i_nb_ua
meas tran t_ramp when inb=level cross=last
let t_ramp_us = 1e6 * t_ramp
print t_ramp_us
set i_ramp_value = "$&i_nb_ua"

* from the zero-current state
alterparam zs=1
reset
save v(nb) i(vtest_n)
tran 2n 20u
let inb = -1e6 * i(vtest_n)
meas tran i_zero_end avg inb from=19u to=20u
meas tran i_zero_begin find inb at=10n
let level = 0.9 * i_zero_end
meas tran t_zero when inb=level cross=last
let t_zero_us = 1e6 * t_zero
print t_zero_us

* both starts must land on the same current
let start_ratio = i_zero_end / $i_ramp_value
print start_ratio
.endc
.end
