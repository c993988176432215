* ----------------------------------------------------------------------------
* pair_op.sp  drive switch resistance and sink margins inside the pair
* ----------------------------------------------------------------------------
.include ../spice/alron_fe.spice
.include fixture.inc
.param rh=1 isig=0 idum=0

* the pair itself, so that its labelled inner nets can be read
xbias  vdd 0 nb pb alron_bias
xrng   range_hi hi hi_b lo lo_b pk vdd 0 alron_rngdrv
xpair  iin iin in_d in_d pk hi hi_b lo lo_b nb pb gf_s gc_s gf_d out_s out_d vdd 0 alron_tia_pair
xback  out_s out_d nb outp outn vdd 0 alron_fe_back
xloop  iin in_d outp outn dc_loop_on hi hi_b nb pb vint vint gf_s gc_s gf_d vdd 0 alron_fe_loop
cw_nb     nb    0 50f
cw_pb     pb    0 20f
cw_hi     hi    0 25f
cw_hi_b   hi_b  0 25f
cw_lo     lo    0 20f
cw_lo_b   lo_b  0 20f
cw_pk     pk    0 10f

* DC photocurrent into each TIA; with the DC loop held open all of it flows
* through Rf and the drive switch
iph   pdk pd dc {isig}
iinj  0 in_d dc {idum}

* SF1 sink copies at the sinks' own gate and drain voltages, for Vdsat
vsink_s  dsink_s 0 dc 0
vsink_d  dsink_d 0 dc 0
xsink_s  dsink_s nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=75 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xsink_d  dsink_d nb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=75 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.control
set num_threads=1
alterparam lp=0
reset

* zero light, high range: node B and the post-amplifier tail
op
let vb_sig = v(xpair.xsig.b)
let vb_dum = v(xpair.xdum.b)
let vfc0_sig = v(xpair.xsig.f) - v(xpair.xsig.c)
let vfc0_dum = v(xpair.xdum.f) - v(xpair.xdum.c)
let margin_tail = 1000 * (@m.xback.xpost.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xback.xpost.xm3.msky130_fd_pr__nfet_01v8[vdsat])
set vb_sig_value = "$&vb_sig"
set vb_dum_value = "$&vb_dum"
set vfc0_sig_value = "$&vfc0_sig"
set vfc0_dum_value = "$&vfc0_dum"
set margin_tail_value = "$&margin_tail"
alter vsink_s dc = $vb_sig_value
alter vsink_d dc = $vb_dum_value
op
let margin_tail_mv = $margin_tail_value
let margin_sink_sig_mv = 1000 * ($vb_sig_value - @m.xsink_s.msky130_fd_pr__nfet_01v8[vdsat])
let margin_sink_dum_mv = 1000 * ($vb_dum_value - @m.xsink_d.msky130_fd_pr__nfet_01v8[vdsat])
print margin_tail_mv margin_sink_sig_mv margin_sink_dum_mv
let margin_mv = margin_tail_mv
print margin_mv
let margin_mv = margin_sink_sig_mv
print margin_mv
let margin_mv = margin_sink_dum_mv
print margin_mv

* high range, S_F: 10 uA more through each TIA
alterparam isig=10u
alterparam idum=10u
reset
op
let rs_f_sig_ohm = (v(xpair.xsig.f) - v(xpair.xsig.c) - $vfc0_sig_value) / 10u
let rs_f_dum_ohm = (v(xpair.xdum.f) - v(xpair.xdum.c) - $vfc0_dum_value) / 10u
print rs_f_sig_ohm rs_f_dum_ohm
let rs_drive_ohm = rs_f_sig_ohm
print rs_drive_ohm
let rs_drive_ohm = rs_f_dum_ohm
print rs_drive_ohm

* low range, S_M
alterparam rh=0
alterparam isig=0
alterparam idum=0
reset
op
let vmc0_sig = v(xpair.xsig.m) - v(xpair.xsig.c)
let vmc0_dum = v(xpair.xdum.m) - v(xpair.xdum.c)
set vmc0_sig_value = "$&vmc0_sig"
set vmc0_dum_value = "$&vmc0_dum"
alterparam isig=10u
alterparam idum=10u
reset
op
let rs_m_sig_ohm = (v(xpair.xsig.m) - v(xpair.xsig.c) - $vmc0_sig_value) / 10u
let rs_m_dum_ohm = (v(xpair.xdum.m) - v(xpair.xdum.c) - $vmc0_dum_value) / 10u
print rs_m_sig_ohm rs_m_dum_ohm
let rs_drive_ohm = rs_m_sig_ohm
print rs_drive_ohm
let rs_drive_ohm = rs_m_dum_ohm
print rs_drive_ohm
.endc
.end
