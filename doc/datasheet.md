<!-- ------------------------------------------------------------------------
     datasheet.md  ALRON front end datasheet
     ------------------------------------------------------------------------ -->

# ALRON Two-Range Optical Receiver Front End

## 1. Description

ALRON converts photodiode current into a pseudo-differential voltage for a limiting amplifier in
a 500 Mb/s short-reach optical link. It is built on SKY130 from one 1.8 V supply (1.62 to 1.98 V)
for -40 to 85 C, with a transimpedance of 68.6 dBOhm in the high range and 56.1 dBOhm in the low
range at typical. A shunt-feedback TIA with a common-source input, an NMOS follower and a PMOS
follower sets the transimpedance with a tapped res_high_po feedback resistor. A peaking capacitor
between the two followers widens the high range's band. A matched dummy TIA with a 200 fF input
replica gives the reference level through an RC low-pass filter. A resistively loaded,
source-degenerated differential post-amplifier and two NMOS source-follower buffers drive the
outputs, and a beta-multiplier bias with start-up feeds every current source. An
offset-cancelling DC loop senses `outp - outn`, integrates it, and takes the average photocurrent
out of the signal TIA's input through a sink, so every stage stays at its zero-light operating
point under average light and `outp - outn` settles at 0 V. The range driver is a
transistor-level leaf (`alron_rngdrv`). The design holds no synthesised logic, so no logic
testbench, flow or logic fault applies.

Every figure in this document comes from ngspice with the SKY130 models, and each table names the
netlist it comes from. The TIA pair is drawn (`layout/alron_tia_pair.tcl`), and every testbench
that holds it simulates its Magic extraction with capacitance. The other blocks are schematics
with estimated wire loads and junction areas. Figures marked "model" come from the Verilog-A
model of section 7, whose parameters are fitted at each corner from simulations of the blocks.

## 2. Pins

The top cell `alron_fe` has the pins below.

| Pin | Direction | Function |
|---|---|---|
| `iin` | input | Photodiode anode. Photocurrent flows into the pin, which sits at 0.80 to 0.87 V. |
| `range_hi` | input | CMOS level. High selects the high range, low the low range. |
| `dc_loop_on` | input | CMOS level. High closes the DC loop, low holds it open at its null. |
| `outp`, `outn` | output | Each drives 150 fF. `outp - outn` follows the photocurrent about its average with the loop closed, and about 0 V at zero light with it open. |
| `vdd`, `vss` | supply | 1.62 to 1.98 V. |

## 3. Operating Conditions

The front end is specified under the conditions below. With the DC loop closed the average-light
limits are the ends of the light sweep of section 8.4, over which the loop holds `outp - outn`
within 10 mV of 0 V at every corner. With the loop held open they are the worst corner's of the
overload record of section 9.1.

| Condition | Value |
|---|---|
| Supply `vdd` | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Photodiode | 100 fF with 10 MOhm in parallel, 50 Ohm in series to a 100 fF pad at `iin` |
| Load on each output | 150 fF (a limiting-amplifier input) |
| Data rate | 500 Mb/s, NRZ |
| Signal, high range | 20 uA peak to peak |
| Signal, low range | 60 uA peak to peak |
| Average photocurrent, high range, DC loop closed | up to 250 uA |
| Average photocurrent, low range, DC loop closed | up to 1 mA |
| Average photocurrent, high range, DC loop held open | up to 45 uA (ss_cold; 82.5 uA at tt) |
| Average photocurrent, low range, DC loop held open | up to 150 uA (ss_cold; 300 uA at tt) |
| `range_hi` | 0 V or `vdd`, edges of 100 ps or slower |

## 4. Electrical Characteristics

The table gives every row of the specification at its worst corner and its spread over the
corners of section 10. The figures come from `signoff run -j 8 signoff/alron.toml` in `.ci/run` on
a fresh clone with an empty HOME, 2026-12-21, with the TIA pair extracted, the other blocks
schematic, and the DC loop closed. A second `.ci/run` on the final commit gave the same figures
and the verdict SIGNOFF OPEN, not SIGNOFF PASS, because the project row `offset_loop` is missed
(section 16). Noise is a `.noise` estimate, output noise from 1 MHz to 1 GHz over the midband
transimpedance at 10 MHz. A row judged at tt alone has no spread.

| Figure | Limit | Worst | Corner | Over the corners | Source |
|---|---|---|---|---|---|
| Zt, high range (dBOhm) | at least 66 | 67.48 | ff_cold | 67.48 to 69.60 | extraction |
| -3 dB frequency, high range (MHz) | at least 350 | 385.2 | ss_cold | 385.2 to 625.7 | extraction |
| -3 dB frequency, high range, stretch (MHz) | at least 450 | 385.2 (missed) | ss_cold | 385.2 to 625.7 | extraction |
| Zt, low range (dBOhm) | 54.5 to 57.5 | 55.10 | ff_hot | 55.10 to 56.77 | extraction |
| -3 dB frequency, low range (MHz) | at least 550 | 602.2 | ss_cold | 602.2 to 1235.2 | extraction |
| Overshoot, 10 uA step, high range (%) | at most 10 | 4.68 | tt | 3.07 to 4.68 | extraction |
| Overshoot, 30 uA step, low range (%) | at most 10 | 7.84 | ff_hot | 0.00 to 7.84 | extraction |
| Input-referred noise, high range (nA rms) | at most 160 | 143.1 | ff_hot | 94.1 to 143.1 | extraction |
| Output offset, 3 sigma of 40 samples (mV) | within 45 | -7.34 to 6.54 | tt | | extraction |
| Power (mW) | at most 16 at tt | 10.61 | tt | | extraction |
| PRBS7 eye, smaller of both ranges (%) | at least 50 at tt | 99.57 | tt | | extraction |
| PRBS7 bit errors, both ranges | 0 | 0 | every corner | 0 | extraction |
| Phase margin, high range (deg) | at least 45 | 68.7 | tt | 68.7 to 73.8 | extraction |
| Phase margin, low range (deg) | at least 45 | 60.4 | ss_cold | 60.4 to 65.4 | extraction |
| Bias start-up (us) | at most 10 | 4.59 | ss_hot | 2.29 to 4.59 | schematic (the bias) |
| Model against transistors, largest \|Zt\| error (dB) | at most 1 | 0.219 | ff_cold | | model and extraction |
| PRBS7 eye through the model, high range, stretch (%) | at least 70 | 99.93 | ss_hot | 99.93 to 100.0 | model |

With the loop closed the offset is the integrator's own input offset, -7.3 to 6.5 mV at tt. The
project row `offset_loop` holds it within 10 mV and is missed (section 16). The project adds the
rows below to the specification's. They come from the same run.

| Figure | Limit | Worst | Corner | Over the corners | Source |
|---|---|---|---|---|---|
| Zt, low range, at 1.62 and 1.98 V (dBOhm) | 54.5 to 57.5 | 54.55 | ff_hot 1.62 V | 54.55 to 57.35 | extraction |
| Zt, high range, at 1.62 and 1.98 V (dBOhm) | at least 66 | 67.10 | ff_cold 1.62 V | 67.10 to 70.04 | extraction |
| Band gained by Cp, high range (%) | at least 10 at tt | 17.8 | tt | | extraction |
| Range switch overlap, each half and edge (ps) | at least 0 | 132.3 | ss_cold, NMOS half, falling edge | 132.3 to 897.2 | extraction (the pair as the load) |
| Drive switch resistance (Ohm) | at most 150 | 137.4 | ss_cold | 30.8 to 137.4 | extraction |
| Least saturation margin (mV) | at least 30 | 79.8 | ss_hot | 79.8 to 333.7 | extraction |
| Bias current 10 us after 100 us and 1 ms supply ramps, at 1.62 and 1.98 V (%) | at least 90 | 100.0 | ss_cold 1.62 V | 100.0 to 100.2 | schematic (the bias) |
| Start-up device's current once the bias runs (nA) | at most 100 | 0.00 | ff_hot | 0.00 | schematic (the bias) |
| Power with the DC loop (mW) | at most 11.04 at tt | 10.61 | tt | | extraction |
| DC loop's low corner over the light sweep, both ranges (kHz) | 5 to 100 | 11.2 | ss_hot | 11.2 to 35.4 | extraction |
| Residual `outp - outn` over the light sweep (mV) | within 10 | -1.21 | ff_hot | -1.21 to 0.70 | extraction |
| DC loop's phase margin over the light sweep (deg) | at least 60 | 86.2 | ff_hot | 86.2 to 88.5 | extraction |
| DC loop's settling, light steps and re-enables (us) | at most 200 | 42.3 | ss_hot | 13.5 to 42.3 | extraction |
| DC loop's overshoot on those steps (%) | at most 10 | 0.01 | ff_cold | 0.00 to 0.01 | extraction |
| DC loop's correction range in the dark, both ranges (mV) | at least 15 | 15.33 | ss_hot | 15.33 to 19.54 | extraction |
| `vint - vhold` while held under 250 uA (high) and 1 mA (low) (mV) | within 20 | 0.010 | ff_hot | -0.0001 to 0.010 | extraction |
| Output offset, DC loop closed, 3 sigma of 40 samples (mV) | within 10 at tt, ss_cold and ff_hot | -16.08 (missed) | ss_cold | -16.08 to 14.77 | extraction |
| Input-referred noise with the sinks, high range (nA rms) | at most 146 | 143.1 | ff_hot | 94.1 to 143.1 | extraction |
| PRBS7 bit errors on 250 uA (high) and 1 mA (low) | 0 | 0 | every corner | 0 | extraction |
| Eye on that light over the dark swing (%) | at least 50 | 94.3 | ff_cold | 94.3 to 94.9 | extraction |
| PRBS7 bit errors, DC loop held open | 0 at tt | 0 | tt | | extraction |
| Output offset, DC loop held open, 3 sigma of 40 samples (mV) | within 45 | -10.52 to 12.00 | tt | | extraction |
| Fitted Q of the high range's pole pair | at least 0.7 | 0.766 | ff_hot | 0.766 to 0.828 | model fit (extraction) |
| Settled one level, model against transistors (%) | at most 20 | 2.69 | ff_hot | 0.33 to 2.69 | model and extraction |

The PRBS eye has no noise in it, because ngspice's devices are silent in a transient. signoff
prints "on the schematic" beside every row because every testbench also holds blocks that are still
schematics (its closing note names them), so the source column is the one to read. The low range's
Zt at ff_hot with 1.62 V lies 0.05 dB inside its window.

## 5. Operation

5.1 **Signal path.** M1 (nfet_01v8, 61 um, L 0.2 um) amplifies into its load RL (1.4 kOhm).
About half of M1's 1.2 mA comes from a PMOS source on `pb`, so M1's current follows the bias and
not the supply. L = 0.2 um keeps M1's output conductance off the loop gain at the fast corners.
SF1 (nfet_01v8_lvt) drives node B and SF2 (pfet_01v8_lvt, 3 uA/um, own n-well on its source) drives
node C, whose DC level equals the input's. The feedback resistor is tapped: Rf_L runs from the
input to tap M and Rf_X from M to tap F. Each tap has a drive switch from node C and a sense switch
to the output, both lvt transmission gates with the PMOS n-well on node C. The post-amplifier
reads the TIA at the tap, so the drive switch's resistance is divided by the loop gain, and
Zt = (A Rf - Rs - Rout) / (1 + A). Rf_L is one res_high_po unit 0.69 um wide with half its
resistance in its heads, which drift little with temperature.

5.2 **Ranges.** The high range drives tap F (Rf_H = Rf_L + Rf_X) and switches the peaking
capacitor Cp (0.55 pF MIM) onto node B through an NMOS switch. The low range drives tap M and
takes no Cp. A feedback capacitor Cf of about 0.15 pF across Rf_L damps it, and a small Cx
(17 fF) across Rf_X damps the high range alone. The unused part of the resistor always hangs from
a driven tap. `alron_rngdrv` makes the new range's switches before it breaks the old ones, on
both halves of the switches and at both edges (gate thresholds at 25 % and 75 % of vdd).

5.3 **Peaking.** Cp lengthens the loop's second time constant and raises the high range's Q,
which widens the band at the outputs while the step overshoot stays well under 10 %. Section 11
gives the measured effect, and the model's fit sees it as a Q of about 0.8 with Cp against 0.6
without.

5.4 **Bias and post-amplifier.** The beta multiplier's core runs at L = 8 um, so its current
moves by about 3 % over the supply range, and `nb` and `pb` come from their own L = 0.5 um
diodes, the length of the sinks and sources that mirror them. The post-amplifier's pair has a
resistor between its two sources, each with its own tail, so its gain is close to the ratio of
its load and degeneration resistors and does not follow the tail current.

5.5 **Reference and average light.** The dummy TIA sees no light. With the DC loop closed the
signal TIA's sink takes the average photocurrent up to the limits of section 3, so `outp - outn`
swings about 0 V and a slicer at 0 V decides the bits. With the loop held open a zero bit sits
near 0 V differential and a one bit at I Zt, the outputs carry the average photocurrent, and bits
must be decided at the midpoint of the settled one and zero levels (section 15). Section 8
describes the loop.

## 6. Typical Performance

The plots below come from `scripts/plot_response.py`, the plot step of `make plots`, on the outputs
of `signoff sim signoff/alron.toml BENCH --corner tt` for the ac, peaking, step, prbs, noise and
model testbenches, with the pair extracted and the DC loop closed, on 2026-12-21. The dashed
curves are the Verilog-A model of section 7, fitted at tt. The prbs run behind the eye plot used a
5 ps time step, where CI now uses 20 ps (`doc/failures.md` 4.5).

![Transimpedance of both ranges with the model, tt](zt_ranges.png)

![Step response of both ranges, tt](step.png)

![PRBS7 eye of both ranges on the transistors, and of the high range through the model, tt](eye.png)

![Input-referred noise density of the high range, tt](noise.png)

The noise plot is ngspice's input-referred density, the output noise over |Zt(f)|, so it rises
above the band. The noise row of section 4 divides the output noise by the midband Zt instead,
and the two are not expected to integrate to the same figure.

## 7. Behavioural Model

7.1 **Equations.** `model/alron_fe.va` is compiled by OpenVAF into `build/model/alron_fe.osdi`
(`make model`). Each range's TIA is modelled from the photocurrent to `out_s` as

    Zt(s) = Z0 (1 + s/wz) / ((1 + s/(Q wn) + s^2/wn^2) (1 + s/wl))

and the post-amplifier with its buffers as H(s) = A / (1 + s/(Qp wp) + s^2/wp^2), followed by
the buffers' output resistance into the external load. With `dc_loop_on` high the photocurrent
first passes the loop's high-pass L(s) = (s/wc) / (1 + s/wc), with one corner per range. The
linear output u = H(s) Zt(s) L(s) i(iin) then passes the compression

    C(u) = (u + b)/2 - sqrt(((u - b)/2)^2 + knee^2),  b = usat (1 + fold) - fold u

the smoothed lesser of the line u and a line of slope -fold through (usat, usat), so the output
peaks near usat and folds back beyond it. `outp - outn` is (C(u) - C(0)) / C'(0), added to the
output levels at zero light, so the small-signal Zt is unchanged, and `outp` carries the measured
share of it. The `range_hi` pin selects each range's parameters. The input is a virtual ground
at the TIA's input level, so the photodiode's capacitance takes no current and is already part of
the fitted poles. The zero lies in the right half-plane (negative fz): it is the photocurrent
that reaches the output through Rf before the loop answers. wl is the TIA's later pole, mostly
SF2 and the drive switch into node C.

7.2 **Fit.** The `model` testbench of `signoff/alron.toml` runs at every corner of CI
(`scripts/model_bench.py`). It simulates the chain in each range and takes the TIA's response at
`out_s`, where the post-amplifier is its real load. It then simulates the post-amplifier with its
buffers, wire loads and 150 fF loads alone, fed at the TIA's DC levels, for its gain, output levels
and output resistance. `scripts/model_fit.py` fits both responses from 1 MHz to 1.5 times the
chain's -3 dB frequency, taking out the pole that the buffer's output resistance makes with its
load, since the model makes that pole itself. The testbench then simulates the model at the same
corner and prints the largest |Zt| difference from the transistors' `outp - outn`, over the same
band, in each range. The fitted parameters below come from `signoff sim signoff/alron.toml model
--corner CORNER` on 2026-12-21 (pair extracted), with the zero-light operating point and the loop
held open for the fit.

| Corner | fn high (MHz) | Q high | fz high (MHz) | fl high (MHz) | fn low (MHz) | Q low | fz low (MHz) | fl low (MHz) | fp (MHz) | Qp | A |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 565.7 | 0.825 | -4613 | 632.1 | 1011.8 | 0.899 | -4008 | 1170.6 | 3833 | 0.583 | -0.906 |
| ss_cold | 465.3 | 0.815 | -2348 | 439.1 | 876.5 | 0.838 | -2847 | 572.5 | 3459 | 0.577 | -0.890 |
| ss_hot | 453.4 | 0.828 | -2594 | 446.8 | 846.6 | 0.905 | -2674 | 666.2 | 3362 | 0.567 | -0.887 |
| ff_cold | 689.7 | 0.781 | -9248 | 947.6 | 1191.8 | 0.866 | -6411 | 2087.5 | 4462 | 0.620 | -0.937 |
| ff_hot | 623.2 | 0.766 | -6941 | 875.1 | 1113.0 | 0.876 | -5198 | 1739.9 | 4287 | 0.592 | -0.918 |

7.3 **Agreement and eye.** The next table compares the model with the transistors at each corner,
from the same runs, with the loop closed in both. The PRBS7 eye (127 bits) is the CI figure.
`make model-prbs` runs a PRBS15 pattern through the model at the five corners with the loop held
open. It was run for version 1 (datasheet of 2026-12-20: 99.85 % or more, no error) and was not
run again for this revision.

| Corner | -3 dB high, transistors / model (MHz) | -3 dB low, transistors / model (MHz) | \|Zt\| error high (dB) | \|Zt\| error low (dB) | PRBS7 eye (%) |
|---|---|---|---|---|---|
| tt | 503.6 / 503.3 | 976.4 / 971.6 | 0.061 | 0.066 | 100.0 |
| ss_cold | 384.0 / 386.1 | 596.9 / 601.6 | 0.074 | 0.065 | 100.0 |
| ss_hot | 386.0 / 387.7 | 707.2 / 706.1 | 0.077 | 0.083 | 100.0 |
| ff_cold | 625.7 / 623.9 | 1237.2 / 1231.5 | 0.053 | 0.112 | 100.0 |
| ff_hot | 557.8 / 556.6 | 1137.5 / 1130.4 | 0.063 | 0.076 | 100.0 |

7.4 **Loop and compression.** The same testbench fits the loop's corner of each range from the
transistors' ac response with the loop closed at zero light (lower -3 dB point from 100 Hz), and
the compression from a DC sweep of light with the loop open (0 to 300 uA in the high range and 0
to 1 mA in the low range). It then compares the settled one level of a 200 uA pp PRBS7 in the high
range with the loop open, model against transistors, which the project row `model_one_level`
holds within 20 %. The figures below come from `signoff sim signoff/alron.toml model --corner
CORNER` with the pair extracted, 2026-12-21.

| Corner | fc high, transistors / model (kHz) | fc low, transistors / model (kHz) | usat high (mV) | fold high | knee high (mV) | Peak high (mV at uA) | usat low (mV) | fold low | Peak low (mV at uA) | Worst sweep error, high / low (mV) | One level, transistors / model (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27.8 / 27.9 | 35.8 / 35.9 | 222.1 | 0.063 | 24.0 | 217.2 at 105 | 192.0 | 0.302 | 184.5 at 330 | 3.1 / 2.5 | 200.4 / 204.9 |
| ss_cold | 21.5 / 21.6 | 29.6 / 29.7 | 142.9 | 0.107 | 7.5 | 140.9 at 55 | 101.0 | 0.354 | 106.2 at 170 | 1.8 / 12.3 | 95.3 / 95.9 |
| ss_hot | 21.2 / 21.2 | 28.0 / 28.0 | 213.0 | 0.075 | 18.1 | 208.9 at 85 | 172.9 | 0.368 | 167.8 at 270 | 2.6 / 3.2 | 181.0 / 185.1 |
| ff_cold | 37.4 / 37.5 | 46.6 / 46.7 | 223.5 | 0.046 | 30.6 | 219.5 at 125 | 208.8 | 0.244 | 197.9 at 410 | 2.7 / 3.2 | 209.7 / 216.0 |
| ff_hot | 34.4 / 34.5 | 41.0 / 41.1 | 278.4 | 0.052 | 43.0 | 271.9 at 160 | 261.8 | 0.292 | 242.6 at 510 | 2.2 / 2.7 | 263.4 / 271.1 |

The one level differs by at most 3.0 % (ff_cold). At ss_cold the low range's knee fits to its
least value and the sweep's worst error is 12.3 mV, where the transistors fold back more sharply
than the model's curve. The model is noiseless, draws no supply current, and does not show the
range change or mismatch, so those records run on the transistors. Its eye is that of a system
with no noise and settles fully within the bit, so it reads 100 %.

## 8. DC Loop

8.1 **Operation.** `alron_dcint` low-pass filters `outp` and `outn` into an lvt PMOS pair (W 64 um,
L 4 um each, 4.5 uA tail). NMOS diodes of 66 units (W 0.5 um, L 20 um) divide the pair's current,
two units per side feed the output behind cascodes, and seven more per side join in the low range,
so that |Zt| times the loop's gain stays nearly the same in both ranges (gm 1.03 uS high and
4.56 uS low at tt). A follower drives the 1:1 PMOS mirror of the output. The output current
charges a 30 pF MOS capacitor, and its voltage `vint` drives `alron_dcact`. There an NMOS V-to-I
converter (W 240 um, L 2 um, degenerated by res_high_po) carries a standing current that is
subtracted at its cascode, so only the current above it reaches a PMOS diode closed through a
follower. Copies of that current feed two 1:4 replicas: the fine diode is one finger of the
fine sink with four times its degeneration and its range switch, and the coarse diode is one
finger of the coarse sink. A steal device on the filtered coarse gate takes the coarse share out
of the fine path, so the fine and coarse sinks overlap and their sum is one smooth function of
`vint`. The sinks sit at each TIA input inside the pair: the fine sink an lvt W 2 um L 0.5 um of
four fingers on 61 kOhm of res_high_po in the high range and 4.9 kOhm in the low range, the coarse
sink W 5.4 um L 0.15 um of four fingers. Every sink gate is filtered, so the actuator's noise does
not reach the input. The dummy's fine sink carries the null current I0, which an amplifier in
`alron_dcact` sets by holding the voltage of `nb` across two res_high_po units, so that I0 Rf
follows the resistor corner (6.2 uA in the high range and 27.4 uA in the low range at tt, from
`signoff sim benches/crossings.toml dcact --corner tt`, schematic, 2026-12-21). Its coarse sink is
held off, so both inputs carry the same capacitance.

8.2 **Modes.** With `dc_loop_on` high the loop forces the average of `outp - outn` to the
integrator's own offset, so it cancels the average light and the offsets of the pair, the
post-amplifier and the buffers. With `dc_loop_on` low, `vint` is switched to `vhold`, the output
of a replica of the V-to-I converter at its null, the signal's fine sink takes the dummy's I0, and
the coarse sink is turned off. While held, the guard and pump currents are switched off at their
sources and the integrator's inputs are shorted, so the hold switch carries only the integrator's
own offset current and `vint` stays within 0.02 mV of `vhold` under 250 uA and 1 mA at every
corner. The chain then behaves as version 1 with the sinks added, and closing the loop again starts
at its null.

8.3 **Guard.** A sink larger than the light and what the TIA output can source collapses the
signal input to about 0.07 V, where the outputs read as light, and at ss_cold in the low range the
open-loop `outp - outn` folds back below zero above about 550 uA. Either state would latch the
loop. A comparator in `alron_dcint` watches `in_s` against `in_d`. On a collapse it pulls `vint`
down by one nb unit in the high range and four in the low range (0.39 and 1.54 uA at tt), which is
2.3 to 3.2 times the integrator's own largest output at every corner, so the guard needs no stop
and does not carry `vint` past its target. While the signal input sits well above the dummy's, a
pump raises `vint` by 0.72 uA (high range) or 2.08 uA (low range) at tt. The figures come from
`benches/blocks/dcint.sp`, schematic, 2026-12-21.

8.4 **Corner, stability and settling.** The next table gives the loop's figures at every corner,
from `signoff sim signoff/alron.toml dcloop settle --corner CORNER` with the pair extracted,
2026-12-21. The corner is the lower -3 dB point of the differential Zt with DC light, and the phase
margin comes from the loop gain broken at the actuator's input. Both are taken at every point of
the light sweep: 0, 5, 10, 15, 20, 25, 30, 45, 60, 90, 130, 180 and 250 uA in the high range, and
0, 25, 50, 100, 150, 200, 300, 500, 700 and 1000 uA in the low range. Settling covers seven steps
of DC light (0 to 250 uA, 250 uA to 0, 250 to 100 uA and 0 to 20 uA in the high range; 0 to 1 mA,
1 mA to 0 and 1 mA to 300 uA in the low range) and the re-enable of the loop under 250 uA and 1 mA,
each from the operating point at its first state with a maximum time step of 100 ns. It ends when
`vint` stays within 5 % of its step and `outp - outn` within 10 mV of their final values. The
residual is `outp - outn` at the operating point, over the sweep. The correction range is the rise
of `outp - outn` when the signal sink goes from its dark closed-loop current to its least.

| Corner | Loop corner over the sweep (kHz) | Phase margin, least (deg) | Settling, longest (us) | Overshoot, largest (%) | Residual (mV) | Correction range, high / low (mV) |
|---|---|---|---|---|---|---|
| tt | 19.0 to 25.0 | 86.6 | 29.2 | 0.00 | -0.75 to -0.01 | 17.3 / 18.4 |
| ss_cold | 14.6 to 20.7 | 86.8 | 40.9 | 0.00 | -0.32 to +0.35 | 17.4 / 18.0 |
| ss_hot | 11.2 to 18.4 | 86.5 | 42.3 | 0.00 | -0.85 to +0.70 | 15.3 / 17.3 |
| ff_cold | 23.5 to 35.4 | 86.2 | 19.6 | 0.01 | -0.54 to -0.17 | 18.2 / 19.5 |
| ff_hot | 24.2 to 30.2 | 86.2 | 25.7 | 0.00 | -1.21 to -0.42 | 17.2 / 18.8 |

The limits are 5 to 100 kHz for the corner, at least 60 deg of phase margin, at most 200 us and
10 % for settling and overshoot, 10 mV for the residual and at least 15 mV for the correction
range. A PRBS31 pattern's longest run of 31 bits (62 ns) droops by about 2 pi f_c t, at most 1.4 %
at 35.4 kHz.

8.5 **Eye on average light.** The `prbs` testbench also runs PRBS7 at 500 Mb/s on 250 uA of
average light in the high range (20 uA pp) and on 1 mA in the low range (60 uA pp), from the
operating point with the loop closed, and compares the eye's opening with the swing of the same
range in the dark. Every corner decides every bit correctly.

| Corner | Swing, high dark / 250 uA (mV) | Eye over dark swing, high (%) | Swing, low dark / 1 mA (mV) | Eye over dark swing, low (%) |
|---|---|---|---|---|
| tt | 53.7 / 51.0 | 94.6 | 38.1 / 36.6 | 95.6 |
| ss_cold | 57.9 / 55.2 | 94.7 | 40.7 / 39.4 | 95.8 |
| ss_hot | 60.6 / 57.8 | 94.9 | 41.7 / 40.2 | 95.8 |
| ff_cold | 47.2 / 44.7 | 94.3 | 34.3 / 32.8 | 95.3 |
| ff_hot | 48.2 / 45.8 | 94.6 | 34.2 / 32.7 | 95.2 |

The figures come from the `prbs` testbench of `.ci/run` in a fresh clone, 2026-12-21, with the pair
extracted.

## 9. Overload and Range Change

9.1 **Overload.** Average light beyond the loop's reach, or any average with the loop held open,
compresses the chain. `make overload` searches at the five corners for the largest average
photocurrent of each range with a PRBS7 of the prbs testbench's amplitude on top (20 uA peak to
peak in the high range, 60 uA in the low range), with the loop closed and held open, by bisection
with a fixed count of steps (`signoff sim benches/records.toml overload_high_closed
overload_low_closed overload_high_open overload_low_open --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`,
pair extracted, 2026-12-21, 77 min with five runs at a time). Each step starts from the operating
point at its average, so a closed loop starts settled. The eye counts as open when it holds at
least 50 % of its own swing and of the swing at the lowest average, where the zero bits carry no
light, with no bit decided wrongly. The second condition is needed because the swing shrinks as
the chain saturates while the eye keeps its share of it. Bits are decided at the midpoint of the
settled levels in both modes of the loop, not at the 0 V of section 5.5, so the closed-loop
figures are no limits for a slicer at 0 V. "At least" marks a search whose top step was still
open. The table was measured before the loop's integrator and actuator were replaced, and on this
revision the eye closes at its closed-loop entries for ss_hot in the high range (1302 uA) and tt
in the low range (1984 uA).

| Corner | Range | DC loop | Largest average (uA) | Closed at (uA) | Eye (%) | Swing (mV) | Swing, lowest average (mV) |
|---|---|---|---|---|---|---|---|
| tt | high | closed | at least 1500 | | 99.9 | 47.0 | 53.8 |
| tt | low | closed | 1984 | 2015 | 99.5 | 25.3 | 37.9 |
| ss_cold | high | closed | 1244 | 1256 | 98.1 | 38.2 | 58.2 |
| ss_cold | low | closed | 1333 | 1364 | 99.6 | 30.6 | 40.7 |
| ss_hot | high | closed | 1302 | 1314 | 98.8 | 34.1 | 60.4 |
| ss_hot | low | closed | 1457 | 1488 | 98.6 | 26.7 | 41.4 |
| ff_cold | high | closed | at least 1500 | | 99.6 | 41.8 | 47.3 |
| ff_cold | low | closed | 2635 | 2666 | 99.4 | 19.4 | 34.3 |
| ff_hot | high | closed | at least 1500 | | 99.9 | 42.2 | 48.3 |
| ff_hot | low | closed | 2573 | 2604 | 99.2 | 18.7 | 34.0 |
| tt | high | open | 82.5 | 83.8 | 99.1 | 27.1 | 53.6 |
| tt | low | open | 300 | 305 | 98.7 | 19.3 | 38.0 |
| ss_cold | high | open | 45.0 | 46.2 | 95.8 | 35.9 | 57.8 |
| ss_cold | low | open | 150 | 155 | 97.6 | 22.1 | 40.7 |
| ss_hot | high | open | 67.5 | 68.8 | 94.9 | 33.3 | 60.5 |
| ss_hot | low | open | 235 | 240 | 97.8 | 22.9 | 41.7 |
| ff_cold | high | open | at least 90 | | 99.5 | 27.3 | 47.1 |
| ff_cold | low | open | at least 350 | | 99.2 | 20.0 | 34.3 |
| ff_hot | high | open | at least 90 | | 99.7 | 36.8 | 48.2 |
| ff_hot | low | open | at least 350 | | 99.4 | 27.2 | 34.1 |

The two low-range searches at the ff corners with the loop closed were stopped in that run by
signoff's limit of 30 minutes a run at their ninth step, because the steps at 3 to 4 mA, beyond
the sinks' reach, take minutes each. The closed-loop overload benches now allow 90 minutes, and
these two searches were run again alone (`signoff sim benches/records.toml overload_low_closed
--corner ff_cold` and `--corner ff_hot`, 2026-12-21, 15 min 51 s and 15 min 37 s). Their rows
above come from those runs, and `scripts/records.py overload-table` then gave the whole table.
With the loop held open ss_cold sets the limits, 45 uA and 150 uA, below version 1's figures at tt
and ss_hot because ss_cold had not been run (review finding D2).

9.2 **Range change.** `make rangeswitch` runs the whole chain at ss_cold with 100 uA of average
photocurrent and a 60 uA peak-to-peak PRBS7 at 500 Mb/s on top (100 ps edges), with the loop
closed and settled at the operating point, and changes `range_hi` with a 100 ps edge through the
fixture's 1 kOhm, once each way (`signoff sim benches/records.toml rangeswitch --corner ss_cold
--at rh=0,1`, pair extracted, 2026-12-21, 10 min 49 s). Recovery runs from the pin's midpoint
crossing to the first bit from which the eye holds 90 % of its settled opening with no bit decided
wrongly. The settled figures come from the fifth PRBS7 period, about 950 ns after the edge. The
last V(iin) column gives how far the input leaves the band that it covers with data in the old
range and the new one, where an opened TIA loop would show as a slew.

| Change | Settled eye (%) | Swing (mV) | Recovery (ns) | V(iin) before / settled (V) | Largest excursion (mV) | Beyond both ranges (mV) | outp zero / one (V) | outn zero / one (V) |
|---|---|---|---|---|---|---|---|---|
| high to low | 99.4 | 40.3 | 236.0 | 0.842 / 0.846 | +14.3 | +0.0 | 0.509 / 0.531 | 0.532 / 0.514 |
| low to high | 99.9 | 164.9 | 282.2 | 0.845 / 0.854 | -48.7 | -20.3 | 0.489 / 0.582 | 0.543 / 0.472 |

The table was measured before the loop's integrator and actuator were replaced. Both changes
recover within 0.3 us at the midpoint of the new levels, inside the 1 us that review finding V2
asks for. The loop brings the data back about 0 V only over microseconds after the change, so with
a slicer at 0 V a change to the high range under average light decides bits wrongly until then.
With the loop taking the average, the change to the high range gives an open eye at 100 uA, where
version 1 saturated its TIA and gave none. The input leaves both ranges' bands by 20.3 mV during
the change to the high range, and the eye recovers all the same. The cause of that excursion was
not probed.

9.3 **Power-up.** `make powerup` ramps the supply and both pins from 0 V in 1 us with 100 uA of
DC photocurrent and the loop closed, and runs 400 us with a maximum time step of 100 ns (`signoff
sim benches/records.toml powerup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at rh=0,1`, pair
extracted). Settling runs from the start of the ramp until `outp - outn` stays within 10 mV of its
final value. The record has not been run on this revision, and no settling time after power-up is
given here. After a power-up in the dark, the high range's loop takes far longer than the 200 us
of section 8 to settle, and until then `outp - outn` sits off 0 V by about I0 times Zt, because
the integrator alone lifts `vint` from 0 V.

## 10. Corners

The corners are listed below. Every row holds at each of them unless section 4 says otherwise.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | nominal |
| ss_cold | ss | 1.62 | -40 | high |
| ss_hot | ss | 1.62 | 85 | high |
| ff_cold | ff | 1.98 | -40 | low |
| ff_hot | ff | 1.98 | 85 | low |

The next table compares the extracted pair with its schematic (no wire loads inside the pair) at
every corner for version 1, without the DC loop and its sinks. The extraction comes from version
1's sign-off run and the schematic from `signoff sim signoff/alron.toml ac step noise stab
--schematic`, both on 2026-12-20. It was not rerun for version 2, whose extracted figures are in
section 4.

| Corner | BW high (MHz) | BW low (MHz) | Overshoot high (%) | Overshoot low (%) | PM low (deg) | Noise (nA rms) |
|---|---|---|---|---|---|---|
| tt | 508.0 / 587.8 | 1007 / 950 | 4.46 / 8.13 | 6.19 / 2.46 | 62.5 / 72.3 | 117.8 / 120.3 |
| ss_cold | 381.2 / 444.2 | 589.0 / 545.5 | 2.83 / 5.59 | 0.00 / 0.00 | 59.4 / 72.2 | 92.5 / 94.0 |
| ss_hot | 391.3 / 452.4 | 724 / 659 | 3.91 / 7.01 | 2.82 / 0.29 | 60.8 / 72.9 | 113.4 / 115.4 |
| ff_cold | 628.9 / 730.4 | 1271 / 1226 | 4.31 / 8.30 | 7.44 / 3.85 | 63.6 / 72.8 | 115.4 / 118.0 |
| ff_hot | 559.6 / 651.4 | 1165 / 1128 | 4.09 / 7.58 | 7.57 / 3.63 | 64.0 / 73.0 | 140.5 / 143.5 |

Each cell gives the extraction first and the schematic second. The phase margin is the smaller of
the signal and dummy loops of the low range. The extraction costs 13 to 14 % of the high range's
band, mostly through node C (131 fF, much of it the n-well that the switches and SF2 share) and
node A (46 fF). It damps the high range and makes the low range ring more, which set
Cf and Cx (`doc/failures.md` section 1.9). The transimpedance moves by at most 0.03 dB.

## 11. Peaking

The peaking testbench runs `alron_fe_chain`, the same subcircuit that `alron_fe_core` uses, with
`pk` driven from the testbench, and compares the high range with Cp switched on and off. The
figures below come from `signoff sim signoff/alron.toml peaking --corner CORNER` on 2026-12-20,
with version 1's pair extracted. The run of section 4 gives 17.8 % at tt.

| Corner | -3 dB, pk on (MHz) | -3 dB, pk off (MHz) | Band gained (%) | Overshoot on (%) | Overshoot off (%) |
|---|---|---|---|---|---|
| tt | 508.0 | 431.9 | 17.6 | 4.46 | 0.87 |
| ff_cold | 628.9 | 545.3 | 15.3 | 4.30 | 1.20 |
| ss_hot | 391.3 | 329.0 | 18.9 | 3.91 | 0.72 |

The project's row `peaking_gain` holds the band gained at tt to at least 10 %. Without Cp the high
range would miss the 350 MHz row at ss_hot (329.0 MHz). The plot shows both states at tt.

![Peaking on and off, high range, tt](peaking.png)

## 12. Budgets Against Measured

The plan's budgets are compared below with the figures of section 4 (extracted pair). That run
prints each row's worst corner and its spread over the corners, so a budget at tt is compared with
the spread where tt is not the worst corner.

| Quantity | Budget | Measured |
|---|---|---|
| Power at tt (mW) | 11.3 | 10.61 |
| Zt, high range (dBOhm) | 68.5 at tt | 67.48 to 69.60 over the corners |
| Zt, low range (dBOhm) | 56.0 +/- 0.1 at tt | 55.10 to 56.77 over the corners |
| -3 dB, high range (MHz) | 500 at tt, 400 at ss_hot | 385.2 to 625.7 over the corners, least at ss_cold |
| -3 dB, low range (MHz) | 900 at tt | 602.2 to 1235.2 over the corners |
| Phase margin (deg) | 75 at tt, 66 at ff_cold | 68.7 (high range, tt); 60.4 to 65.4 (low range, least at ss_cold) |
| Input noise at ff_hot (nA rms) | 112 | 143.1 |
| Output offset, 3 sigma (mV) | 27 | 7.3 (loop closed, tt), 16.1 (loop closed, ss_cold), 12.0 (loop open, tt) |
| Start-up (us) | 5 | 4.59 (ss_hot) |
| DC loop's corner (kHz) | 5 to 100 | 11.2 to 35.4 |
| Power added by the DC loop at tt (mW) | at most 0.5 | about 0.07 (10.61 against version 1's 10.54) |

The noise at ff_hot is 143.1 nA, against 140.9 nA with the sinks removed, the basis of the project
row `noise_sinks`. The low range's Zt spans 54.55 to 57.35 dBOhm over the corners and both supply
ends, about 2.8 dB of the 3.0 dB window. About 1.7 dB of it lies between the ss and ff corners at
their own supplies, mostly Rf's process spread, and each corner moves by about 0.5 dB over the
supply range (`doc/failures.md` section 1.6).

## 13. Operating Point

The op testbench reads power and the levels at the ports and between the blocks. The pair
testbench `pair_op` instantiates the pair itself and reads its labelled inner nets, so it works on
the extraction. It derives each drive switch's Rs from the change of V(F) - V(C), or V(M) - V(C),
for 10 uA of DC photocurrent, which flows wholly through Rf and the switch. Each SF1 sink's margin
is V(B) less the Vdsat of a copy of the sink held at the same gate and drain voltages, and the
post-amplifier tail's margin is read from the schematic device. The DC loop is held open here, so
that the 10 uA flows through Rf. The figures come from the run of section 4.

| Corner | Least margin (mV) | Drive switch Rs (Ohm) |
|---|---|---|
| ss_cold | | 137.4 |
| ss_hot | 79.8 | |

The least margin falls at ss_hot and the largest Rs at ss_cold. Over the five corners the least
margin spans 79.8 to 333.7 mV and Rs 30.8 to 137.4 Ohm.

## 14. Testbenches and Layout

Each testbench is a plain ngspice deck in `benches/`. The photodiode model is 100 fF and 10 MOhm
in parallel with the current source, and 50 Ohm in series to a 100 fF pad at `iin`. Each output
carries 150 fF, and steps and PRBS edges are 100 ps.

| Testbench | Figures |
|---|---|
| op | power from an idle transient, DC levels at the ports and between the blocks |
| pair_op | drive switch resistance and saturation margins, on the pair's labelled nets |
| ac | Zt at 10 MHz and -3 dB frequency of both ranges, at the outputs and at the TIA |
| step | overshoot of a 10 uA step (high range) and a 30 uA step (low range) |
| noise | input-referred noise of the high range, 1 MHz to 1 GHz |
| offset | differential output offset at zero light, 40 mismatch samples |
| prbs | PRBS7 at 500 Mb/s, 20 uA pp high and 60 uA pp low, errors and eye in the dark and on 250 uA (high) and 1 mA (low) against the dark swing (`scripts/prbs.py`) |
| stab | loop gain by Tian double injection at the M1 gate, signal and dummy loops, both ranges |
| startup | bias start from a 1 us supply ramp and from the zero-current state of every core node, reference settling, start-up device's final current |
| startup_ramps | bias current 10 us after 100 us and 1 ms supply ramps, at 1.62 and 1.98 V |
| dcloop | over the light sweep of both ranges: the DC loop's low corner, its phase margin broken at the actuator's input and the residual `outp - outn`; the correction range in the dark |
| settle | settling and overshoot after seven steps of DC light and the re-enable under the largest average; `vint - vhold` while held under it |
| prbs_open | PRBS7 in both ranges with the DC loop held open |
| offset_open | differential output offset with the DC loop held open, 40 mismatch samples |
| peaking | high range with `pk` on and off, band and overshoot |
| rngdrv | make-before-break overlap of each switch half at each edge |
| model | block responses, the model's fit, its \|Zt\| error against the chain and its PRBS7 eye (`benches/model/`) |

Every testbench that holds the pair loads the netlist that signoff extracts from the layout in the
same run, because `signoff/alron.toml` gives the pair its layout. The block testbenches of
`benches/blocks/` run outside CI from `benches/crossings.toml` (`doc/crossings.md`), and the
records of sections 8 and 9 from `benches/records.toml`.

Three faults are planted in CI. `tests/faults/swap_outputs.patch` crosses the output buffers, and
the eye row catches it. `tests/faults/dcint_inputs_swapped.patch` swaps the integrator's inputs,
so the DC loop has the wrong sign. An operating point still finds a balance, and the phase margin
over the light sweep of `dcloop` catches it (the loop gain has no crossing in the dark, which reads
as -179 deg). `tests/faults/pk_in_low_range.patch` drives the peaking switch from the
wrong inverter, so Cp is on in the low range and off in the high one. The fitted Q of the high
range then falls to 0.60 to 0.62 and the row `model_q_high` catches it. The layout fault
`tests/faults/replica_on_signal.patch` draws the replica capacitor on the signal side, and LVS of
`signoff/alron_tia_pair.toml` catches it.

The TIA pair is drawn by `layout/alron_tia_pair.tcl` with the kit's Magic generators, in
15,524 um², the DC loop's sinks included. The fine and coarse sinks sit along the top of the
feedback resistor row, mirrored about the pair's axis with dummies on their outer sides, and rise
onto each input node by 2 um m3 stubs. An ac probe of each input node (1 A ac into the node with
the M1 gate held, C from the admittance at 10 MHz), run through `signoff sim` on the extraction of
this layout and of the layout without sinks, gives 7.9 fF added at tt and 8.2 fF at ss_cold, about
5 fF of it in the devices (2026-12-21). The probe deck and its configuration are not kept in the
repository. An interdigitated fine pair measured 9.2 and 9.7 fF, because the dummy's input track
then runs beside the signal's, so the mirrored placement was kept. `signoff run
signoff/alron_tia_pair.toml` finds no DRC error and an LVS match.

![Layout of the TIA pair](layout.png)

## 15. Application Notes

15.1 **Average light.** With `dc_loop_on` high the front end removes the average light itself, up
to the limits of section 3, and `outp - outn` carries the data about 0 V within the integrator's
offset (section 4). Above those limits the sinks may no longer take the whole average, and the data
then leaves 0 V. The loop's low corner of 11 to 35 kHz passes long runs of equal bits with little
droop (section 8.4). With `dc_loop_on` low the outputs are unipolar, `outp - outn` rises by I Zt
with the photocurrent, average included, and the limiting amplifier must remove the average and
decide bits at the midpoint of the one and zero levels.

15.2 **Range selection.** The range can be changed while light falls on the photodiode (section
9.2). The new levels' midpoint settles within 0.3 us, but with a slicer at 0 V a change to the high
range under average light decides bits wrongly until the loop has brought the data back about 0 V,
microseconds later. Above the high range's average-light limit of section 3 the low range must be
selected, and a system that picks the range from the average level should switch below that limit
with some hysteresis.

15.3 **The model in ngspice.** Compile the model with `make model`, load it in the deck's control
section before the circuit is parsed, and give it a card with the parameters fitted at the wanted
corner. After `make test`, `build/signoff/alron/spec/model/CORNER/card.inc` holds the card that
the model testbench fitted at that corner.

    .include card.inc
    nfe  iin range_hi dc_loop_on outp outn vdd 0 alron_fe_fit
    .control
    pre_osdi alron_fe.osdi
    .endc

The card's parameters are listed in section 7. The model draws no supply current. Its input is a
virtual ground, so a photodiode model at `iin` must be the one it was fitted with, and the Zt of
another photodiode capacitance must be fitted again. A long pattern through the model runs in
minutes where the transistors take hours (`make model-prbs`).

## 16. Open Items

The items below are not met, and stand in `signoff/pending` or in section 4.

| Item | State |
|---|---|
| Zt_low at the crossings of passives against transistors | 54.09 to 57.64 dBOhm, outside the window at all four (`doc/crossings.md`) |
| The DC loop blocks at the crossings | version 2's actuator read 1.12 to 10.0 mS against 2 to 8 mS; the repaired blocks' testbenches (`dcint`, `dcact`) have not yet been run at the crossings, nor the chain's loop corner (`doc/crossings.md` 5.7) |
| Stretch bandwidth of the high range | 385.2 MHz at ss_cold against 450 (stretch, gates nothing) |
| Loop-closed offset (`offset_loop`) | A power-up reaches a second operating point in some mismatch samples, where the pump's comparator offset keeps the pump on and the loop does not regulate. `offset_loop` is missed at ss_cold and ff_cold. Its 3 sigma reaches -16.1 to 14.8 mV at ss_cold (section 4), and 35.9 mV at ff_cold, a corner that the row does not run. It is met at tt (-7.3 to 6.5 mV) and ff_hot (`doc/failures.md` 8.11). |
| Later work of version 2 | sampled Zt_low, headroom at the one levels, supply rejection and the legacy model set (review rows D1, D3, D4, K1), and the drawn blocks with the model's other views (L1) are not part of this revision |
