* ----------------------------------------------------------------------------
* alron_fe.spice  ALRON front end, top level
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Stages after the pair
* ----------------------------------------------------------------------------
.subckt alron_fe_back out_s out_d nb outp outn vdd vss

* reference filter, post-amplifier and buffers
xref   out_d ref vss alron_reflpf
xpost  ref out_s pa_p pa_n nb vdd vss alron_postamp
xbufp  pa_p outp nb vdd vss alron_outbuf
xbufn  pa_n outn nb vdd vss alron_outbuf

* estimated wire loads
Cw_out_s  out_s vss 12f
Cw_out_d  out_d vss 4f
Cw_ref    ref   vss 8f
Cw_pa_p   pa_p  vss 10f
Cw_pa_n   pa_n  vss 10f
.ends alron_fe_back

* ----------------------------------------------------------------------------
* DC loop: integrator and actuator, broken between vint_o and vint_i
* ----------------------------------------------------------------------------
.subckt alron_fe_loop in_s in_d outp outn dc_loop_on hi hi_b nb pb vint_o vint_i gf_s gc_s gf_d vdd vss

xint   in_s in_d outp outn dc_loop_on hi hi_b nb pb vhold vint_o on on_b vdd vss alron_dcint
xact   vint_i on on_b hi hi_b nb pb vhold gf_s gc_s gf_d vdd vss alron_dcact

* estimated wire loads
Cw_vint   vint_o vss 10f
Cw_vhold  vhold  vss 5f
Cw_on     on     vss 5f
Cw_on_b   on_b   vss 5f
Cw_gf_s   gf_s   vss 20f
Cw_gc_s   gc_s   vss 20f
Cw_gf_d   gf_d   vss 20f
Cw_in_s   in_s   vss 2f
Cw_in_d   in_d   vss 2f
.ends alron_fe_loop

* ----------------------------------------------------------------------------
* Signal chain with the range controls and the DC loop break as ports
* ----------------------------------------------------------------------------
.subckt alron_fe_chain iin g_s in_d g_d pk hi hi_b lo lo_b dc_loop_on vint_o vint_i outp outn vdd vss

xbias  vdd vss nb pb alron_bias
xpair  iin g_s in_d g_d pk hi hi_b lo lo_b nb pb gf_s gc_s gf_d out_s out_d vdd vss alron_tia_pair
xback  out_s out_d nb outp outn vdd vss alron_fe_back
xloop  iin in_d outp outn dc_loop_on hi hi_b nb pb vint_o vint_i gf_s gc_s gf_d vdd vss alron_fe_loop

* estimated wire loads
Cw_nb     nb    vss 50f
Cw_pb     pb    vss 20f
.ends alron_fe_chain

* ----------------------------------------------------------------------------
* Core with the TIA loops and the DC loop open at their ports
* ----------------------------------------------------------------------------
.subckt alron_fe_core iin g_s in_d g_d range_hi dc_loop_on vint_o vint_i outp outn vdd vss

xrng   range_hi hi hi_b lo lo_b pk vdd vss alron_rngdrv
xchain iin g_s in_d g_d pk hi hi_b lo lo_b dc_loop_on vint_o vint_i outp outn vdd vss alron_fe_chain

* estimated wire loads
Cw_hi     hi    vss 25f
Cw_hi_b   hi_b  vss 25f
Cw_lo     lo    vss 20f
Cw_lo_b   lo_b  vss 20f
Cw_pk     pk    vss 10f
.ends alron_fe_core

* ----------------------------------------------------------------------------
* Front end with every loop closed
* ----------------------------------------------------------------------------
.subckt alron_fe iin range_hi dc_loop_on outp outn vdd vss
xcore iin iin in_d in_d range_hi dc_loop_on vint vint outp outn vdd vss alron_fe_core
.ends alron_fe
