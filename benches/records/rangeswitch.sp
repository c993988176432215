* ----------------------------------------------------------------------------
* rangeswitch.sp  range change under 100 uA of light with PRBS7, loop closed
* ----------------------------------------------------------------------------
.include ../../spice/alron_fe.spice
.include ../fixture.inc
.include ../../build/stim/prbs7_635.inc
.param rh=1 iavg=100u amp=60u

* PRBS7 of amp pp about the average iavg, faded in over the first nanosecond
* so that the operating point holds the average and the loop starts settled
bph   pdk pd i = {iavg} + {amp} * (v(stim) - 0.5) * min(time / 1n, 1)
rstim stim 0 1meg
xfe   iin range_hi dc_loop_on outp outn vdd 0 alron_fe

.control
set num_threads=1
save v(outp) v(outn) v(iin) v(range_hi)

* The fixture's range source becomes a pulse, so the pin sees a real 100 ps
* edge through the 1k to the other range at 80 ns.
let vtop   = @vsup[dc]
let vstart = @vrng[dc]
let vend   = vtop - vstart
alter @vrng[pulse] = [ $&vstart $&vend 80n 100p 100p 1 2 ]

* five PRBS7 periods and three bits of search: more than 1 us after the edge,
* then one settled period
tran 10p 1296n
let vdiff = v(outp) - v(outn)
wrdata rangeswitch.txt vdiff v(outp) v(outn) v(iin) v(range_hi)
.endc
.end
