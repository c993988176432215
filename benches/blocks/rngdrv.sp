* ----------------------------------------------------------------------------
* rngdrv.sp  range driver, make-before-break overlap at the switch gates
* ----------------------------------------------------------------------------
.include ../../spice/alron_fe.spice

* Overlap is the time that the old and the new range's switches conduct
* together, taken as the old gate crossing minus the new gate crossing. The
* switch sources sit near 0.8 V, so a PMOS gate is taken as on below 25 % of
* vdd and an NMOS gate as on above 75 % of vdd. A positive figure is
* make-before-break.

vsup  vdd 0 {vdd}

* range pin through 1 kOhm, low range until 2 ns, high range from 2 to 12 ns
vrng  rng 0 pulse(0 {vdd} 2n 100p 100p 10n 40n)
rrng  rng range_hi 1k

xrng  range_hi hi hi_b lo lo_b pk vdd 0 alron_rngdrv

* the real switch gates: the TIA pair, biased and with its loops closed, and
* the DC loop held open, whose range switches load hi and hi_b too
xbias vdd 0 nb pb alron_bias
xpair iin iin in_d in_d pk hi hi_b lo lo_b nb pb gf_s gc_s gf_d out_s out_d vdd 0 alron_tia_pair
vlp   dc_loop_on 0 dc 0
xloop iin in_d out_s out_s dc_loop_on hi hi_b nb pb vint vint gf_s gc_s gf_d vdd 0 alron_fe_loop
cpd   iin 0 100f
cpad  iin 0 100f
rpd   iin 0 10meg
cw_out_s out_s 0 12f
cw_out_d out_d 0 4f
cw_nb nb   0 40f
cw_pb pb   0 15f
cw_hi hi   0 20f
cw_hb hi_b 0 20f
cw_lo lo   0 20f
cw_lb lo_b 0 20f
cw_pk pk   0 10f

.control
save v(vdd) v(range_hi) v(hi) v(hi_b) v(lo) v(lo_b)
tran 1p 22n
meas tran vsupply avg v(vdd) from=0 to=1n
let vth_in = 0.5 * vsupply
let vth_p = 0.25 * vsupply
let vth_n = 0.75 * vsupply

* to the high range
meas tran t_in_rise when v(range_hi)=vth_in rise=1
meas tran t_hb_on when v(hi_b)=vth_p fall=1
meas tran t_lb_off when v(lo_b)=vth_p rise=1
meas tran t_h_on when v(hi)=vth_n rise=1
meas tran t_l_off when v(lo)=vth_n fall=1
let overlap_p_rise_ps = 1e12 * (t_lb_off - t_hb_on)
let overlap_n_rise_ps = 1e12 * (t_l_off - t_h_on)
print overlap_p_rise_ps overlap_n_rise_ps
let delay_ps = 1e12 * (t_hb_on - t_in_rise)
print delay_ps
let delay_ps = 1e12 * (t_h_on - t_in_rise)
print delay_ps

* to the low range
meas tran t_in_fall when v(range_hi)=vth_in fall=1
meas tran t_lb_on when v(lo_b)=vth_p fall=1
meas tran t_hb_off when v(hi_b)=vth_p rise=1
meas tran t_l_on when v(lo)=vth_n rise=1
meas tran t_h_off when v(hi)=vth_n fall=1
let overlap_p_fall_ps = 1e12 * (t_hb_off - t_lb_on)
let overlap_n_fall_ps = 1e12 * (t_h_off - t_l_on)
print overlap_p_fall_ps overlap_n_fall_ps
let delay_ps = 1e12 * (t_lb_on - t_in_fall)
print delay_ps
let delay_ps = 1e12 * (t_l_on - t_in_fall)
print delay_ps
.endc
.end
