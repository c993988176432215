* ----------------------------------------------------------------------------
* pair_zt.sp  TIA pair alone, high-range transimpedance at out_s
* ----------------------------------------------------------------------------
.include fixture.inc
.param rh=1

* bias, range control and the pair with both loops closed
xbias  vdd 0 nb pb alron_bias
xrng   range_hi hi hi_b lo lo_b pk vdd 0 alron_rngdrv
xpair  iin iin in_d in_d pk hi hi_b lo lo_b nb pb gf_s 0 gf_d out_s out_d vdd 0 alron_tia_pair

* DC loop held: fine sinks at about 6 uA each from diodes degenerated as
* the sinks are in the high range, signal coarse sink off
xrda_s  ra_s rs_s 0 sky130_fd_pr__res_high_po_0p35 L=4
xrdb_s  0 ra_s 0 sky130_fd_pr__res_high_po_0p35 L=55
xrda_d  ra_d rs_d 0 sky130_fd_pr__res_high_po_0p35 L=4
xrdb_d  0 ra_d 0 sky130_fd_pr__res_high_po_0p35 L=55
xmgf_s  gf_s gf_s rs_s 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmgp_s  gf_s pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmgf_d  gf_d gf_d rs_d 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmgp_d  gf_d pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* next stages as the load
xref   out_d ref 0 alron_reflpf
xpost  ref out_s pa_p pa_n nb vdd 0 alron_postamp
xbufp  pa_p outp nb vdd 0 alron_outbuf
xbufn  pa_n outn nb vdd 0 alron_outbuf

* estimated wire loads between blocks
cw_out_s  out_s 0 12f
cw_out_d  out_d 0 4f
cw_ref    ref   0 8f
cw_pa_p   pa_p  0 10f
cw_pa_n   pa_n  0 10f
cw_nb     nb    0 40f
cw_pb     pb    0 15f
cw_hi     hi    0 20f
cw_hi_b   hi_b  0 20f
cw_lo     lo    0 20f
cw_lo_b   lo_b  0 20f
cw_pk     pk    0 10f
cw_gf_s   gf_s  0 20f
cw_gf_d   gf_d  0 20f

iph   pdk pd dc 0 ac 1

.control
set num_threads=1
op
ac dec 40 1e6 1e10
let zt = db(v(out_s))
meas ac zt_tia_high_dbohm find zt at=10e6
let edge = zt_tia_high_dbohm - 3
meas ac bw_tia_high when zt=edge fall=last
let bw_tia_high_mhz = bw_tia_high / 1e6
print bw_tia_high_mhz
.endc
.end
