* ----------------------------------------------------------------------------
* fixture.inc  photodiode, supply, range pin and output loads
* ----------------------------------------------------------------------------

* supply and range pin
vsup  vdd 0 {vdd}
vrng  rng 0 {rh*vdd}
rrng  rng range_hi 1k

* DC loop pin, closed unless a testbench sets lp=0; lp_to and t_lp give
* a testbench one change of mode, with a 10 ns edge
.param lp=1 lp_to=1 t_lp=1
vloop lpin 0 pwl(0 {lp*vdd} {t_lp} {lp*vdd} {t_lp + 10n} {lp_to*vdd})
rloop lpin dc_loop_on 1k

* photodiode bench model, cathode held at vdd
cpd   pd pdk 100f
rpd   pd pdk 10meg
vpdk  pdk 0 {vdd}
rser  pd iin 50
cpad  iin 0 100f

* limiting-amplifier inputs
cload_p outp 0 150f
cload_n outn 0 150f
