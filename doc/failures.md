<!-- ------------------------------------------------------------------------
     failures.md  design failures met, with cause and fix
     ------------------------------------------------------------------------ -->

# ALRON Design Failures

Each entry names what failed, its cause and its fix. Figures are from ngspice with the SKY130
models at the corner named. Entries 1.1 to 1.3 and the first figure of 1.4 come from a TIA
prototype deck with ideal 20 uA bias sources and a stand-in post-amplifier, run before the
leaves existed. Sections 2 and 3 up to 3.2 come from block testbenches with a stand-in bias. None of these
decks is kept in the repository. The block testbenches now kept are in `benches/blocks/`. The Cp sweep of 1.4, and 1.5 and 1.6, come from
`signoff sim signoff/alron.toml BENCH --corner CORNER` on the schematics, 2026-12-20.

## 1. TIA

1.1 **TIA bandwidth of 310 MHz at ss_cold.** The first TIA reached 607 MHz at tt but only
310 MHz at ss_cold, measured at its output. The sense switches were 2 um PMOS devices. At
ss_cold their NMOS halves are off and the PMOS alone is about 10 kOhm, which with the
post-amplifier's gate makes a pole near 400 MHz inside the measured path. The sense switches
are now 20 um PMOS and 5 um NMOS, about 500 Ohm at ss_cold. The TIA then reached 536 MHz at
ss_cold.

1.2 **Slow second time constant.** With SF2 at 50 um and 0.16 mA, the amplifier from the M1
gate to node C had its pole at 333 MHz, set by 1/gm of SF2 (720 Ohm) against node C. Cp then
widened the band by only 6 % at tt. SF2 was doubled to 100 um at 0.32 mA (still 3 uA/um for
the headroom at node B), which moved that pole to 666 MHz.

1.3 **Drive switch resistance above 150 Ohm at ss_cold.** A 60 um PMOS drive switch gave
228 Ohm at tt and 291 Ohm at ss_cold, against the review's limit of 150 Ohm (R2). The drive
switches are now 128 um, giving 130 Ohm at ss_cold and 52 Ohm at tt. The extra capacitance on
node C cost about 12 % of the high-range bandwidth in the prototype, and the finished chain
still reaches 411 MHz at ss_hot.

1.4 **Peaking capacitor at the planned size.** With Cp of about 0.25 pF, as the plan sized it
for a Q of 0.75, the prototype's band grew by 6 to 8 % at tt. The plan's rule holds the
natural frequency fixed, but a larger Cp also lowers it, so the gain in band is small unless the
loop is well damped without Cp. The post-amplifier and buffer poles make the optimum larger.
A sweep of the whole chain at tt (peaking testbench) gave 8.4, 9.4, 10.2, 10.9 and 11.4 % for Cp of 13, 14, 15,
16 and 17 um squares. Cp is now 17 um (about 0.6 pF), with step overshoot of 5.2 % at tt and
5.8 % at ss_hot, the worst corner.

1.5 **Smaller Cf rings in the low range.** Halving Cf to about 50 fF raised the low range's
step overshoot to 9.6 % at ff_cold. Cf stays at about 0.1 pF (2.4 % at tt, 2.7 % at ff_cold).

1.6 **Low-range transimpedance out of its window over corners and supply.** The first cut
spanned 51.99 to 59.20 dBOhm over the five corners and both supply ends (15 points). Three
causes were found. The bias core of L = 0.5 um devices moved its current by 21.6 % from 1.62 to
1.98 V, so the post-amplifier's gain followed the supply. M1 took its whole current from RL, so
its current followed the supply too. M1's own output conductance at L = 0.15 um (1.65 mS at
ff_cold against 1.3 mS for RL) cut the loop gain at the fast corners, where Rf is already low,
so the loop factor A / (1 + A) ran from 0.65 (ff_hot) to 0.80 (ss_cold). The attempts are listed
below, each with its span over the 15 points from the ac testbench (`benches/ac.sp`) on the trial
netlist. Only the last netlist is kept.

| Attempt | Change | Zt_low span (dBOhm) |
|---|---|---|
| 0 | first cut | 51.99 to 59.20 (7.20 dB) |
| 1 | bias core at L = 4 um, nb and pb from their own L = 0.5 um diodes | 52.00 to 57.76 (5.76 dB) |
| 2 | M1 at L = 0.2 um, 61 um, and a 0.4 mA PMOS source at node A | 53.50 to 58.05 (4.55 dB) |
| 3 | post-amplifier pair at L = 0.25 um, 1.0 mA of M1's current from the PMOS source | 55.24 to 58.48 (3.24 dB) |
| 4 | Rf_L 0.69 um wide with half its resistance in the heads, drawable widths | 55.57 to 58.58 (3.01 dB) |
| 5 | degenerated post-amplifier, bias core at L = 8 um | 54.59 to 57.33 (2.74 dB) |
| 6 | PMOS source 0.6 mA and RL 1.4 kOhm (loop gain back near 4), Cx across Rf_X | 54.61 to 57.38 (2.77 dB) |

Attempt 5 met the window but its loop gain of 6 to 7.8 gave 25 % step overshoot and 40 deg of
phase margin. Attempt 6 is the design. Tying the buffer follower's body to its source (a deep
n-well device) removed its supply term but reversed its process trend, and was dropped. The
remaining span has two parts. Between the ss and ff corners at their own supplies Zt_low moves by
about 1.75 dB, mostly Rf's process spread less the higher supply of the ff corners. Each corner
then moves by about 0.5 dB over 1.62 to 1.98 V (0.25 to 0.33 dB in the TIA, through RL's share of
M1's current, and 0.2 to 0.3 dB in the post-amplifier and buffers, mostly the buffers' body
effect). The supply rows put ff at 1.62 V and ss at 1.98 V, so both parts add. Zt_low is centred at
56.0 dBOhm, so the margin is about
0.1 dB at ff_hot with 1.62 V and at ss_hot with 1.98 V.

1.7 **High range ringing with the stronger loop.** After the changes of 1.6 the high range
rang (11 % step overshoot at ff_cold with Cp of 14 um squares) while peaking gained only 9 %,
because the loop without Cp was no longer overdamped (5.4 % overshoot). A feedback capacitor Cx of
3.5 um square across Rf_X damps the high range alone, since Rf_X hangs from the driven tap M in
the low range. Cp is now 16 um square. The peaking testbench gives +15.9 % of band at tt with
6.1 % overshoot, against 1.7 % with `pk` off.

1.8 **Stretch bandwidth of the high range (open).** The stretch row asks for 450 MHz at every
corner. The schematic reached 423 MHz at ss_cold before the pair was drawn, and the first
extraction gave 377.7 MHz there (1.9). Three attempts were made on the schematics with the ac and
step testbenches. Cx of 3 um square gave 431 MHz with 7.9 % overshoot at ff_cold. Rf_X of 9.2 um
gave 425 MHz but left Zt_high 0.7 dB above its limit at ff_cold with 1.62 V. The loop of attempt 5 of
1.6 reached 558 MHz with 25 % overshoot. A fourth attempt was made in the layout: the PMOS devices
on node C now share their n-well with tap strips instead of each having a guard ring, which took
node C from 150 to 131 fF and the band at ss_cold from 377.7 to 381.2 MHz (`signoff sim
signoff/alron.toml ac`, extraction). Metal on only half of each PMOS drain strip would have saved a
few fF more, but it adds series resistance that a capacitance-only extraction does not show, in
the drive switches whose Rs is held to 150 Ohm, so it was not kept. The row gates nothing and is
printed as missed.

1.9 **Low range ringing on the extracted pair.** The first extraction of the drawn pair gave
10.45 % step overshoot in the low range at ff_cold and 359 MHz in the high range at ss_cold, from
`signoff run signoff/alron.toml` with Cf of 7.5 um and Cx of 3.5 um squares. The drawn node C
carries about 150 fF (the switches' n-well on C is about 64 fF of it) and node A 47 fF, which slow
the loop's second time constant. The ac and step testbenches on the extracted netlist with only the
two capacitors changed gave 10.45, 7.7 and 5.0 % overshoot for Cf of 7.5, 8.25 and 9 um, with the
low range's band at ss_cold falling to 592 and 537 MHz for the last two. Cf is now 8.25 um and Cx
2.5 um, which gave 7.68 % at ff_hot, 590.5 MHz in the low range and 377.7 MHz in the high range at
ss_cold on that extraction (7.57 %, 589.0 and 381.2 MHz on the final layout).

## 2. Post-amplifier and buffers

2.1 **Buffer output below its window.** The first buffer, a follower at 4 uA/um with a common
drop of about 0.3 V above the loads, put its output at 0.417 V at ss_cold, below the 0.5 V
floor. The follower is now dense (20 um at about 30 uA/um), so its Vgs sets the level, and the
common drop is 28 mV.

2.2 **Buffer bandwidth short at ss_hot.** With a 15 um follower the post-amplifier and buffer
reached 2.86 GHz at ss_hot, under the 3 GHz target. A 20 um follower gives 3.27 GHz.

2.3 **Pair density against gate area.** At 0.5 mA per device, 3 uA/um needs 25 um^2 of gate
at L = 0.15 um. The pair runs at 4 uA/um with 18.9 um^2 per device, and loads the TIA output
with about 123 fF.

2.4 **Sink Vdsat above 0.10 V.** The model's Vdsat for nfet_01v8 at L = 0.5 um has a floor in
moderate inversion of about 0.11 V at 2 uA/um and 0.14 V at 4 uA/um at ss_hot. The post-amplifier
tail reads 136 mV at ss_hot, so the rule of the plan cannot be met as a Vdsat figure. The op
testbench prints the margin Vds - Vdsat instead, which is at least 53 mV (tail, ss_hot) and
126 mV (SF1 sinks, ss_cold).

2.5 **Post-amplifier gain following the supply.** With an ideal tail current the
post-amplifier's gain was flat over the supply range, so its 0.5 dB of supply dependence came from
the tail current. A resistor of 2.85 by 2 um between the two sources of the pair, each with its own
tail, makes the gain a resistor ratio to first order. Its supply term fell to about 0.3 dB, most of
which is the buffers' body effect.

## 3. Bias and range driver

3.1 **Start-up pull-up stopped the ss runs.** A pfet_01v8 of W = 0.42 um and L = 20 um falls in
a model bin with a negative Pclm at ss, which ngspice treats as fatal. The pull-up is now
L = 15 um.

3.2 **Bias too slow to start.** With about 100 kOhm in the nb and pb filters, the bias took
5.8 us to reach 90 % at tt after a supply ramp. The filter resistors are now about 50 kOhm,
and the slowest start is 3.8 us (ss_cold).

3.3 **Slow PMOS gate edges.** With a 1 um pull-up in the hi_b and lo_b inverters, the slow
edge took 8.9 ns at ss_cold. A 2 um pull-up gives 4.5 ns and keeps at least 0.78 ns of
make-before-break overlap.

3.4 **Bias current following the supply.** The beta multiplier's current moved by 21.6 %
from 1.62 to 1.98 V at tt, because MP4 and MN2 see the supply on their drains. At L = 8 um the
core moves by 2.7 %. The mirrors that feed the blocks keep L = 0.5 um, so nb and pb now come from
their own diodes at that length, fed from the core by L = 8 um copies. With MS2 of 1 um the
start-up device stayed on at ss_cold with 1.98 V and added its current to the core. MS2 is now
4 um.

3.5 **NMOS halves breaking before they make.** The range driver's block testbench
(`benches/blocks/rngdrv.sp`, `make crossings`) showed the NMOS halves of the switches breaking
26 ps before they made at the edge to the low range at ss_cold, 5 ps at ss devices with res and
cap low at -40 C, and 43 ps at ff devices with res and cap high at -40 C (gate thresholds at 75 %
of vdd). `lo` is driven one stage later than `hi`, and in the cold the new gate rose after the old
one had fallen. The PMOS halves kept at least 470 ps of overlap, so the loop was never open. MN5,
the weak pull-down of `hi`, is now 0.6 um long instead of 0.15 um. The NMOS overlap at that edge is
then at least 180 ps in every case, and four project rows (`rngdrv_overlap_p_rise` to
`rngdrv_overlap_n_fall`) hold both halves at both edges at every corner.

## 4. Testbenches

4.1 **Measures across analyses.** A vector made by a measure in one analysis is not reachable
by name after the next analysis, so a ratio of two runs failed. The testbenches keep such values
in a control variable (`set name = "$&vector"`).

4.2 **Saves after reset.** `reset` drops earlier `save` lines, so the second start-up run lost
the tail current. The save is repeated after each reset.

4.3 **Offset printed twice.** The offset row takes one value a sample, so the low range's
offset is printed under its own name (vos_low_mv).

4.4 **Start-up case that could not fail.** The zero-current case of the start-up testbench held
only `nbc` and `nb` at zero, so the operating point put the PMOS gates low and the core ran from
t = 0. Every node of the core and its mirrors is now held in its zero-current state (NMOS gates at
0 V, PMOS gates at `vdd`), and the start-up node starts discharged. With the start-up device MS3
removed from a copy of the bias netlist, the tail current then stays at 1e-11 A for 20 us and the
testbench finds no start (tt, schematic, 2026-12-21), while the 1 us ramp still starts without
MS3 at 1.42 us, so the ramp alone shows nothing about the start-up circuit. The level that the
zero-current case must reach is taken from the ramp's settled current, so that a core that never
starts cannot pass against itself.

4.5 **PRBS run time with the DC loop.** With the loop and the extracted pair, one corner of the
prbs, prbs_light and prbs_open testbenches took 464, 745 and 398 s (tt, seven runs in parallel),
because `tran 5p` caps ngspice's time step at 5 ps. With `tran 20p` the edges of 100 ps still get
five steps or more, the eye at tt moved from 99.77 to 99.80 % and the swing by 0.02 mV, and the
prbs testbench takes 115 s alone.

4.6 **Ramp deck without the corner's supply.** The first `startup_ramps.sp` ramped to its own
parameter of 1.62 or 1.98 V, and `signoff sim` refused the whole run because the deck never used
`{vdd}`. The ramp now ends at `{vdd}`, and the row `startup_ramps` sets both supply ends with
`at = {vdd = [1.62, 1.98]}`.

4.7 **Loop gain with no crossing.** With the planted fault of swapped integrator inputs, the loop
gain at ss_cold never fell through unity in one of the four cases, so the measure found nothing and
the whole run gave no value, which is no clear catch. `dcloop_stab.sp` now presets a phase that
reads as -179 deg of margin and lists those measures as may fail, so such a loop fails the row
with a figure (-179 to -33 deg at ss_cold on the schematic, 2026-12-21). The sweep testbench
`dcloop.sp`, which replaced it, keeps the preset.

4.8 **Braces in a B source's expression.** The first `dcloop.sp` forced the actuator's input with
`v = {closed} * v(vint_x) + {1 - closed} * {vforce}`. ngspice dropped the braces inside the
expression without evaluating them, so the source gave v(vint_x) + 1 V, every sink ran at full
current and the loop found no crossing at any corner (residual -221 mV at tt). The expression now
names the parameters in plain parentheses.

4.9 **String comparison in the control language.** A first `settle.sp` chose its cases with
`if $case = up_high`, which ngspice reads as a vector named up_high and never matches. The cases
are numbered and each sets its name for the log.

## 5. Model

5.1 **Biquad and zero alone.** The first fit gave each range's TIA response two poles and one
zero and the post-amplifier one pole. Over 1 MHz to 1.5 times the -3 dB frequency it left up to
1.10 dB of error in the low range at tt, and the fitted zero lay in the right half-plane at every
corner. The TIA has a third pole well inside that band (SF2 and the drive switch into node C), and
the zero took its phase. Each range now has its own later pole and the post-amplifier a pole pair,
and the largest error at the five corners fell to 0.10 dB. The zero stays in the right half-plane
(-2.3 to -10 GHz). It is the photocurrent that reaches the output through Rf before the loop
answers. Cp shows up as the high range's Q, about 0.8 with Cp and 0.6 without, which is what the
plan predicts, and not as a zero.

5.2 **Model states.** With a separate set of states for each range, eight internal nodes in all,
the model's AC response in ngspice rose to a flat 74 dBOhm above 1 GHz while each state alone was
correct. A two-stage test model with four states was correct. One set of TIA states whose
coefficients the range pin selects fixed it (five internal nodes). Written as `tn * ddt(V(x))`,
the same model stalled in a transient at 271 ns of a 282 ns PRBS7 run, with the step shrinking to
1e-13 s. It is now written with the charge form `ddt(tn * V(x))`, which runs the PRBS7 in 1.5 s.
Because tn follows the range pin, a range change kicks the states, so the model is not used for
the range change (section 3 of the datasheet gives that run on the transistors).

5.3 **Compression slope at zero light.** The first compression curve, the smoothed lesser of the
linear output and a line that folds back beyond `usat`, had a slope of 0.988 at zero light, which
cost 0.1 dB of model_zt. The curve is now divided by its slope at zero light, so the small-signal
Zt is unchanged.

5.4 **Loop state across a range change.** Written as `ddt(tc * a)` with tc of each range, the
loop's state would be scaled at every range change. The charge now uses the high range's tc and
the conductance carries the ratio of the two corners, so a range change leaves the state alone.

5.5 **PRBS15 through the model with the loop closed.** The model's loop removes the pattern's
average over its first tens of microseconds, which closes the eye of the whole pattern in the
record. `benches/model/prbs15.sp` holds the loop open.

5.6 **Parameter order in decks.** A lone `.param lp=0` ahead of the fixture's `.param lp=1` lost
to it. Testbenches that hold the loop open set `alterparam lp=0` in their control block, and the
model's step deck sets its parameters after the include.

## 6. Range change and overload

6.1 **High range at 100 uA.** In `make rangeswitch` at ss_cold (pair extracted) the change to the
high range under 100 uA of average light gives no eye. V(iin) settles at 1.096 V and swings 0.97
to 1.22 V with the data, so the TIA loop itself saturates, not only the post-amplifier, and the
outputs show an inverted residual swing of -18 mV. The likely cause, not probed inside the pair,
is node C at its lower limit, so that the sense tap follows C plus I Rs. The design is not changed.
100 uA lies above the high range's limit of 62.5 uA (ss_hot) from `make overload`, and the
datasheet states that the low range must be selected above that limit.

6.2 **Eye criterion under light.** The first overload search held the eye to 50 % of its own
swing only. At tt in the high range 90 uA passed with 63.7 % of a 5.1 mV swing, against 53.8 mV
without light, because the swing shrinks as the chain saturates. The search now also needs 50 %
of the swing at the lowest average, which sets every limit of the record.


6.3 **Overload searches stopped by the run limit.** In `make overload` of 2026-12-21 the
low-range searches with the loop closed at ff_cold and ff_hot stopped at their ninth step, because
signoff ends a run after 30 minutes and the steps at 3 to 4 mA, beyond the sinks' reach, take
minutes each. The table step then failed on them, as it must. The closed-loop overload benches
now allow 90 minutes, and the two searches run again alone took 15 min 51 s and 15 min 37 s.
## 7. DC loop

Entries 7.1 to 7.11 come from `signoff sim signoff/alron.toml BENCH --schematic` on the loop's
leaves while they were designed, and 7.12 to 7.16 from the pair's configuration and an ac probe
of each input on its extraction, 2026-12-21.

7.1 **Latch at full sink in the dark.** With `outp - outn` as the integrator's only input, the
operating point in the low range at tt put the sink above the light plus what the TIA output can
source (about 0.32 mA). The signal input then collapsed to about 0.07 V, the outputs read as light
and the integrator went to its rail. A guard in `alron_dcint` compares `in_s` with `in_d` and pulls
`vint` down by 20 uA while the signal input sits well below the dummy's.

7.2 **Fold-back at overload.** At ss_cold in the low range the open-loop `outp - outn` turns
negative above about 550 uA, so a step of 0 to 1 mA left the sink off for good. The same guard
raises `vint` by 0.4 uA (high range) or 1.2 uA (low range) while `in_s` sits well above `in_d`.

7.3 **Low G at the dark null.** G at the null was three to four times low, because the standing
source's output conductance competed with a diode that carried 0.4 uA. A pedestal current failed
too, since its mismatch was as large as I0/14. The standing source is now cascoded and the diode
carries only the difference current.

7.4 **Headroom of a PMOS V-to-I.** A spill device in series with a PMOS V-to-I left no headroom at
ss_cold, and the corner fell to 5.4 kHz. Fine and coarse currents now come from separate mirror
copies.

7.5 **Collapsed operating points under mismatch.** With a PMOS V-to-I, `vint` at 0 V meant a full
sink, and 3 of 40 mismatch samples found the collapsed state (offset -228 mV). The V-to-I is now
an NMOS, so `vint` at 0 V turns the sinks off.

7.6 **Logic in the hold path.** A NOR gate in the hold path stalled the operating point at mid
levels. The guards are now currents into `vint`.

7.7 **Slow fine-gate switch.** A standard-Vt switch on the fine gate, at about 0.8 V, put a pole
near 25 kHz at ss_cold (59 deg of phase margin). It is now an lvt switch of W 2 um.

7.8 **Overload pump overshoot.** A 2 uA overload pump overshot by 36 % at ff_hot. The pumps are now
0.4 and 1.2 uA, and the integrator capacitor 30 pF.

7.9 **Guard trips under mismatch.** The guard's comparator tripped in some mismatch samples. Its
mirrors are now long devices in strong inversion with cascoded sink units, and its pair is W 0.84
L 1.

7.10 **Hold replica.** The `vhold` replica was off by 76 uA of sink until its own sink was cascoded
like the main one.

7.11 **Mirror ratio after the sinks shrank.** When the pair's sinks became W 2 L 2 and W 6 L 0.15
(7.12), the actuator's mirror ratios and G no longer matched. Both diodes were resized to 1:14.

7.12 **Sinks add 31 fF to each input.** The first drawn sinks (fine W 8 L 4, coarse W 16 L 0.5)
added 30.7 fF to `in_s` and 31.0 fF to `in_d` at tt against a limit of 10 fF, 14.6 fF of it in the
devices and the rest in a separate sink row, its track and an m3 spine along the input. The coarse
sink is now W 6 L 0.15 (1.1 mA at Vgs 1.3 V at ss_cold, against 1.7 mA for the W 16 L 0.5 device)
and the fine sink W 2 L 2. Both sit along the top of the feedback resistor row with 2 um m3 stubs
onto the input, which adds 7.9 fF at tt and 8.2 fF at ss_cold. A sink row above the input channel
had given 12.9 fF, because the longer plate drops of Cf and Cx count at the input through Rf.

7.13 **Latch-up rule LU.2 in the sink row.** With taps only at the ends of the interleaved fine
group, its centre units lay about 16 um from a tap. A substrate tap was added in the middle.

7.14 **Sink gates shorted to the MIM bottom plates.** With the gate tracks above the MIM tracks in
the channel, the sinks' m3 gate stubs crossed the Cp bottom-plate drops, and LVS merged `gf_s`
with both `cpb` nets. The gate tracks now lie below the MIM tracks.

7.15 **Sinks on the axis.** A sink row across the pair's axis pushed the pb and vdd spines to the
left edge, adding full-width tracks. The sinks and their stubs stay out of the axis lane.

7.16 **Layout script.** Two gate stubs of the coarse sink 0.4 um apart left a 0.01 um notch in m3
(m3.2), so every stub of a device now uses the same x. A misplaced parenthesis dropped the PMOS
rows' vertical offset and gave nwell.1 errors.

7.17 **Correction range at the slow corners (mended in 7.25).** The loop corrects a negative offset only by
lowering the signal's sink from I0 to zero, that is by I0 times Zt. With I0 from the loop's block
testbench at each locked corner (`signoff sim benches/crossings.toml dcloop`) and Zt from the
sign-off run, this gives 18.2 and 15.6 mV (high and low range) at tt but 13.4 and 10.9 mV at
ss_cold and 14.5 mV in the low range at ss_hot, against the 15 mV that the range-change review
finding V2 asks for. I0 is a copy of the bias current, which falls by 32 % at ss_cold while Rf
rises by only about 11 %, as a constant-gm bias scales with 1/(mu R^2) rather than 1/R. A larger
I0, or an I0 taken from a reference that follows Rf, would restore the range at some cost in the
fine sink's noise (149.2 nA at ff_hot against 160). It was listed in `signoff/pending` until the
repair of 7.25.

## 8. DC loop over its light range

The loop of section 7 was judged at zero light and at each range's largest average. The sweep and
step testbenches (`benches/dcloop.sp`, `benches/settle.sp`) were first run on that design,
unchanged but for the testbenches, with `signoff sim signoff/alron.toml dcloop settle --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`, 2026-12-21. Entries 8.2 to 8.7 come from the
integrator's block testbench and its sampled runs on the chain, 8.8 onwards from the actuator's
and the pair's, with the same command forms.

8.1 **Failures between the tested points.** The old loop's phase margin at ss_cold fell to 33.7
deg at 15 uA in the high range and 50.4 deg at 25 uA in the low range, with its crossing at 159
kHz, because the actuator's G rose about four times while the coarse sink took over. A step of
0 to 20 uA overshot by 15.7 %. After 250 uA was removed, the collapse guard carried `vint` past
its null into the fine sink's dead zone, and `outp - outn` recovered in 234 us at ss_cold, 204 us
at ss_hot and 143 us at tt. A drop from 250 to 100 uA took `vint` 226 % of its step past its
final value. With the loop held under 250 uA and 1 mA, the overload pump lifted `vint` 285 and
315 mV above `vhold` at ss_cold, and the negative correction range was 14.5 and 11.0 mV.

8.2 **Long mirrors in strong inversion too slow.** The integrator's first repair put two L 20
units in series in each output mirror, with the low range's halves of the PMOS mirror on `p2`.
About 1,100 um^2 of gate then hung on `p2` at 65 nA, the integrator's phase at 30 kHz was -23 deg
against -8.8 deg before, and 0 to 20 uA overshot by 22.4 % at ss_cold. Single L 20 units and a
PMOS mirror driven by an lvt follower replaced them. The mirrors therefore run near the pair's
gm/Id (14.4 and 14.7 against 14.9 /V) rather than below it, and the offset still meets its aim.

8.3 **Small plain PMOS mirror.** A W 2 L 4 mirror gave an offset sigma of 2.72 mV, and W 4 L 5
gave 2.05 mV but cost up to 7 deg of margin at the ss_cold handover. The follower-driven W 2 L 16
mirror gives both.

8.4 **Division on the PMOS side.** A PMOS diode at full current with chained output units gave
-7 to -10 mV of systematic offset, because the PMOS and NMOS chains divide by ratios about 10 %
apart. The division is now in NMOS units on both sides.

8.5 **Output drains 0.57 V apart.** The follower lifts `p2` to about 1.27 V, so the two output
mirrors' drains sat 0.57 V apart and their output conductance gave -0.9 to -1.5 mV of offset.
Cascodes MC1 and MC2, whose gates sit at `vhold`, bring it to -0.15 to -0.32 mV.

8.6 **Source-switched units under the cascodes.** The low range's extra units, switched at their
sources, sat at Vds near zero with their channels formed, about 330 fF on the cascode node. The
phase at 100 kHz was -22.7 deg with 7 % peaking. They are now switched at their gates.

8.7 **Peaking of the mirror's own loop.** The follower and the PMOS mirror peaked by 1.24 at
5.6 MHz at ff_cold in the low range. A larger low-range follower bias and a 7.5 um MIM on `p2`
bring the peak to at most 1.0 at the five corners.

8.8 **Actuator mismatched to the degenerated sinks.** Once the fine sinks were degenerated for
noise, the actuator's undegenerated 1:14 diode no longer set their current: at tt the loop found
no crossing and the chain's midband Zt fell to 37.8 dB. The fine diode is now one finger of the
sink with four times each degeneration resistor and the range switch, a 1:4 replica, and the I0
diode is the same replica of the dummy's sink.

8.9 **Pair layout with the final sinks.** With the fine sinks at four fingers and the switch MDB
at W 4 nf 4, MDB's gate line came 0.29 um from the fine sink's (m3.2, 2 KLayout and 24 Magic
errors), and RDB at L 55 lying along the bottom of the resistor row stretched the pair to 20,821
um^2. MDB now steps outward until its gate line clears the metal already drawn, and RDB stands
upright beside the lower rows. The pair is 15,824 um^2 and the sinks add 7.3 fF to `in_s` and 7.4
fF to `in_d` at tt, 7.5 and 7.6 fF at ss_cold, from an ac probe of each input on the extraction
against the pair without sinks.

8.10 **Earlier drawings of the degenerated sinks.** A track for `fs` moved `vss` so that its vias
came 0.025 um from a gate (m1.2), so `fs` now runs in m1 over the sink. RDA and RDB first stood
0.6 um from diffusion and poly (rpm.3, rpm.7) and now stand 1.0 um off. `lo` spines in the axis
lane pushed the `vdd` spines to the edges, as in 7.15, and an `lo` spine beside `xsig_m` added
3.9 fF there and took the input to 10.3 fF; `lo` now runs inside `vss`.

8.11 **Second operating point after power-up (open).** In the CI run of 2026-12-21 the row
`offset_loop` gave 3 sigma of -16.08 to 14.77 mV at ss_cold against 10 mV, and met it at tt and
ff_hot. Samples 12 and 19 read +14.6 and -25.6 mV at ss_cold (+13.4 and -17.5 mV in the low range),
while the other 38 lie within -4.1 to 4.7 mV. Their decks gave -5.0 and +0.02 mV in plain ngspice
without the hsa compatibility mode that signoff sets, and the state was first taken for one that
the solver's path selects. It is the circuit's. A 1 us supply ramp from 0 V with no initial
condition at ss_cold in the high range settles samples 12 and 19 at +14.6 and -25.6 mV, steady from
0.5 to 1.5 ms and equal to the operating points, while sample 3 regulates at -0.3 mV. At ff_cold,
which is not a corner of the row, the 40 samples reached from the same power-up give 3 sigma of
35.9 mV, with one sample at -63.9 mV. For sample 19 at ff_cold the pump's comparator is high and
the pump runs while `in_s` sits 7 mV below `in_d`, because the comparator's mismatch offset
exceeds its margin, and the pump current holds the integrator off its null. A power-up therefore
reaches a second operating point in some mismatch samples, where the pump's comparator offset
keeps the pump on and the loop does not regulate. `offset_loop` is missed at ss_cold and ff_cold.
The specification's offset row of 45 mV holds at every corner. The power-up runs are plain ngspice
transients of `alron_fe`, 2026-12-21, whose decks are not kept in the repository. No fix has been
made in this revision, and the row stands in `signoff/pending`.

8.12 **Actuator attempts.** These come from the actuator's block testbench and the chain's sweep,
noise and op testbenches with `--schematic`, 2026-12-21.
- Narrow mirror diodes at L 0.15 carried 0.04 to 1.2 times the current per um of a 3 um finger
  over the corners. Every diode and the steal device are now single fingers of their sink.
- Without a cascode the steal device took 1.5 to 1.7 times its share in weak inversion, which
  emptied the fine path at the handover. The cascode MNXC holds its drain near the input level.
- The sink's Cgs bypasses its degeneration: at 36 kOhm an L 1 sink gave 19.4 nA and an L 4 sink
  29.0 nA of added noise, against 17.9 nA at L 0.5. The sink is lvt L 0.5 with more resistance.
- An lvt PMOS mirror at ff_hot gave 3.2 uA in a copy for 0.12 uA in its diode, which turned the
  coarse sink on in the dark. The mirror is standard-Vt, driven through a follower.
- A plain standard-Vt diode left under 0.4 V for the V-to-I at 1 mA at ss_cold, and G collapsed
  above about 0.9 mA. The standing current is folded into a cascode and the diode closed through
  a follower.
- A fine-sink floor of 1.75 uA at ss_hot, with no actuator current, cut the correction range to
  13.8 mV. A wider, lightly biased follower brings the floor to 0.4 to 0.6 uA.
- A two-pole gate filter lowered noise only by adding lag (11.8 deg at tt, 13.9 deg at ss_hot at
  100 kHz) and was dropped.
- A larger V-to-I degeneration took its drop to 0.8 V and broke the top of the low range (58 mV
  of residual at tt), and was reverted.
- Long standing-current units delivered 2.4 uA each, giving a dark G of 0.7 mS and a G spread of
  2.0 to 2.4. Twelve units with an RC-filtered gate replace them, and a resistor on that source,
  which collapsed its current and added 5.7 nA of noise, was removed.

8.13 **Records of datasheet section 9 after the loop's repair.** The overload, range-change and
power-up records were made with version 2's integrator and actuator and were not run again after
those were replaced, and the datasheet kept their figures and the closed-loop average-light limits
taken from them. The figures below come from the records' own decks and measures
(`benches/records/`) and from plain ngspice transients of `alron_fe`, with the specification's
photodiode model, 150 fF on each output and both pins driven through the fixture's 1 kOhm,
2026-12-21.
- The overload deck with the loop closed decides 89 of 119 bits wrongly at ss_hot in the high
  range at 1302 uA, and 58 at tt in the low range at 1984 uA. `outp - outn` sits 0.17 to 0.20 V
  above 0 V there, because the average lies beyond the loop's reach. An operating-point sweep in
  20 uA steps holds `outp - outn` within 10 mV up to 1.08 and 1.10 mA (high and low range) at
  ss_hot, 1.26 and 1.30 mA at ss_cold and 1.44 and 1.50 mA at tt.
- The overload search decides bits at the midpoint of the settled levels. At tt in the high range
  at 1.5 mA the eye is open but centred about 95 mV above 0 V, so a slicer at 0 V decides 110 of
  234 bits wrongly.
- The power-up deck settles in 91.1 us at ff_hot in the high range and 69.0 us at ss_cold in the
  low range, against the old table's 17.9 and 49.9 us. Without light the high range settles in
  658 us at tt and 780 us at ss_cold, and at ss_hot `outp - outn` is still 15 mV off its final
  value 800 us after the ramp. `vint` starts at 0 V, where the signal's sinks are off while the
  dummy's carries I0, so the output shows I0 Zt. In the dark the pump stays off, and the
  integrator alone lifts `vint` through the actuator's dead zone.
- The range-change deck gives 44.0 ns (high to low) and 276.2 ns (low to high) at ss_cold,
  measured at the midpoint of the levels. Under 100 uA with the loop settled, `outp - outn` sits
  at +39.7 mV (tt) and +53.6 mV (ss_cold) 1 us after a change to the high range, stays above
  27 mV for 3.5 and 7.2 us and above 10 mV for 10.8 and 16.2 us. The change to the low range
  stays within 15 mV of 0 V.

Section 3 of the datasheet now gives the light sweep's 250 uA and 1 mA as the closed-loop limits.
Sections 9.1 and 9.2 say that their tables predate the repair and what a slicer at 0 V sees, the
power-up table is withdrawn, and section 9.3 states the power-up in the dark. The records were not
run again, and no testbench powers up in the dark.
