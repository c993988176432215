<!-- ------------------------------------------------------------------------
     crossings.md  block testbenches at the corner crossings
     ------------------------------------------------------------------------ -->

# ALRON Blocks at the Corner Crossings

## 1. Description

Each leaf block of ALRON has a short testbench of its own in `benches/blocks/`, loaded by its real
next stage and fed through a real source impedance. These testbenches are run outside CI at the
crossings that the specification's ranges allow and the five locked corners do not reach: slow and
cold, fast and hot at the low supply, and the passives against the transistors. The configuration
is `benches/crossings.toml`, which lies outside `signoff/` so that CI does not run it. Its rows are
the blocks' own budgets, not locked rows.

The block testbenches run on the schematics of this revision (bias-fed M1, long-L bias core,
degenerated post-amplifier, Cf of 8.25 um and Cx of 2.5 um squares), with estimated wire loads and
no wire loads inside the pair. The offset of section 6 comes from
`signoff/alron.toml`, which names the pair's layout, so its pair is the extraction and the rest is
schematic. No figure comes from the model.

## 2. Cases

The cases below are run, with tt as the reference. ss_cold and ff_hot are locked corners, and the
four passive crossings are corners of `benches/crossings.toml` alone.

| Case | Process | Supply (V) | Temperature (C) | res and cap | Run as |
|---|---|---|---|---|---|
| tt | tt | 1.80 | 27 | nominal | `--corner tt` |
| ss_cold | ss | 1.62 | -40 | high | `--corner ss_cold` |
| ff_hot_1v62 | ff | 1.62 | 85 | low | `--corner ff_hot --at vdd=1.62` |
| ss_rclow_cold | ss | 1.62 | -40 | low | `--corner ss_rclow_cold` |
| ss_rclow_hot | ss | 1.62 | 85 | low | `--corner ss_rclow_hot` |
| ff_rchigh_cold | ff | 1.98 | -40 | high | `--corner ff_rchigh_cold` |
| ff_rchigh_hot | ff | 1.98 | 85 | high | `--corner ff_rchigh_hot` |

## 3. Testbenches

The testbenches and their loads are listed below. The pair is instantiated as `xpair` and read only
at its ports, so the same decks will take the extracted pair.

| Testbench | Block | Stimulus and load | Figures |
|---|---|---|---|
| `bias.sp` | `alron_bias` | every block that the bias feeds, connected as in the top level, with wire loads | current of a W 5 L 0.5 test device on `nb` and on `pb`, start time from a 1 us supply ramp and from the zero-current state |
| `rngdrv.sp` | `alron_rngdrv` | `range_hi` through 1 kOhm with 100 ps edges, the biased TIA pair as the gate load | make-before-break overlap at both edges, delay to the new gates |
| `tia_pair.sp` | `alron_tia_pair` | photodiode model, real bias and range driver, reference filter, post-amplifier and buffers as the load | Zt at 10 MHz and -3 dB frequency at `out_s`, phase margin of both loops by double injection, both ranges |
| `postamp.sp` | `alron_postamp` | `out_s` from 300 Ohm, the reference through `alron_reflpf` from 300 Ohm, both buffers with 150 fF and wire loads | gain at 10 MHz, -3 dB frequency, tail margin |
| `reflpf.sp` | `alron_reflpf` | dummy TIA output from 300 Ohm, post-amplifier input as the load | -3 dB corner |

The overlap of the range driver is the time that the old and the new range's switches conduct
together, taken as the old gate's crossing minus the new gate's. The switch sources sit near 0.8 V,
so a PMOS gate counts as on below 25 % of vdd and an NMOS gate above 75 %. A positive overlap is
make-before-break.

The post-amplifier and the reference filter are driven at the DC level of `out_s` that
`tia_pair.sp` prints in the same case, passed as `--at vin_dc=LEVEL`. Their decks default to 0.82 V
when run alone.

The chain's transimpedance in each case is estimated as the signal TIA's Zt plus the
post-amplifier's gain, both at 10 MHz. The estimate was checked once against `benches/ac.sp` at tt,
ff_hot_1v62 and the four passive crossings, and agreed within 0.01 dB in each. The window of 3.0 dB
for the low range is split into 2.3 dB for the TIA (55.7 to 58.0 dBOhm) and 0.7 dB for the
post-amplifier and buffers (-1.2 to -0.5 dB), which are meant to be a resistor ratio. These two
rows and `tia_zt_high` follow the present share of gain between the blocks and must be moved when
it changes. The chain rows of section 4 take the specification's own limits.

## 4. Results

Figures from `make crossings` (`signoff sim benches/crossings.toml`), on the schematic, 2026-12-20.
A figure marked * misses its limit.

The post-amplifier and reference filter were driven at the out_s level that tia_pair printed in the
same case.

| Level | Unit | tt | ss_cold | ff_hot_1v62 | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot |
|---|---|---|---|---|---|---|---|---|
| out_s, high range | V | 0.8272 | 0.8498 | 0.7978 | 0.8750 | 0.8386 | 0.8313 | 0.7948 |

The rows of alron_bias are listed below.

| Row | Limit | Unit | tt | ss_cold | ff_hot_1v62 | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot | Worst | Where |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bias_nb | 10 to 35 | uA | 17.736 | 12.468 | 24.195 | 18.03 | 24.935 | 12.582 | 17.062 | 12.468 | ss_cold |
| bias_pb | 10 to 35 | uA | 21.248 | 13.541 | 28.22 | 19.24 | 27.382 | 17.094 | 22.557 | 13.541 | ss_cold |
| bias_start_ramp | at most 10 | us | 3.2261 | 3.6634 | 3.101 | 3.0558 | 3.041 | 3.5465 | 3.4956 | 3.6634 | ss_cold |
| bias_start_zero | at most 10 | us | 2.2387 | 2.6291 | 1.9791 | 2.0027 | 1.9194 | 2.7039 | 2.5615 | 2.7039 | ff_rchigh_cold |
| bias_start_level | 0.98 to 1.02 |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | tt |

The rows of alron_rngdrv are listed below.

| Row | Limit | Unit | tt | ss_cold | ff_hot_1v62 | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot | Worst | Where |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rngdrv_overlap_p_rise | at least 0 | ps | 500.76 | 487.85 | 835.88 | 489.93 | 846.73 | 472.9 | 499.36 | 472.9 | ff_rchigh_cold |
| rngdrv_overlap_p_fall | at least 0 | ps | 637.64 | 568.91 | 827.31 | 697.87 | 882.67 | 492.61 | 560.67 | 492.61 | ff_rchigh_cold |
| rngdrv_overlap_n_rise | at least 0 | ps | 99.727 | 79.374 | 100.98 | 90.622 | 214.39 | 23.594 | 67.844 | 23.594 | ff_rchigh_cold |
| rngdrv_overlap_n_fall | at least 0 | ps | 413.35 | 236.45 | 496.94 | 264.14 | 608.88 | 180.17 | 420.59 | 180.17 | ff_rchigh_cold |
| rngdrv_delay | at most 1000 | ps | 434.76 | 561.11 | 475.89 | 566.83 | 574.67 | 349.9 | 378.73 | 574.67 | ss_rclow_hot |

The rows of alron_tia_pair are listed below.

| Row | Limit | Unit | tt | ss_cold | ff_hot_1v62 | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot | Worst | Where |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tia_zt_high | at least 67.2 | dBOhm | 69.469 | 70.299 | 68.219 | 67.714 | 68.052 | 70.614 | 70.973 | 67.714 | ss_rclow_cold |
| tia_zt_low | 55.7 to 58 | dBOhm | 56.908 | 57.671 | 55.551 * | 55.091 * | 55.244 * | 58.252 * | 58.399 * | 55.091 | ss_rclow_cold |
| tia_bw_high | at least 350 | MHz | 594.59 | 448.55 | 586.06 | 521.83 | 531.86 | 587.53 | 528.92 | 448.55 | ss_cold |
| tia_bw_low | at least 550 | MHz | 993.06 | 559.72 | 982.15 | 670.12 | 818.6 | 900.39 | 849.79 | 559.72 | ss_cold |
| tia_pm_high | at least 45 | deg | 67.703 | 69.261 | 72.692 | 72.681 | 73.775 | 65.548 | 66.894 | 65.548 | ff_rchigh_cold |
| tia_pm_high_dummy | at least 45 | deg | 70.354 | 69.22 | 74.956 | 71.253 | 74.055 | 69.298 | 70.658 | 69.22 | ss_cold |
| tia_pm_low | at least 45 | deg | 72.342 | 72.226 | 75.777 | 69.854 | 71.762 | 76.011 | 75.646 | 69.854 | ss_rclow_cold |
| tia_pm_low_dummy | at least 45 | deg | 72.397 | 68.735 | 75.162 | 66.562 | 68.725 | 77.472 | 76.838 | 66.562 | ss_rclow_cold |

The rows of alron_postamp are listed below.

| Row | Limit | Unit | tt | ss_cold | ff_hot_1v62 | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot | Worst | Where |
|---|---|---|---|---|---|---|---|---|---|---|---|
| postamp_gain | -1.2 to -0.5 | dB | -0.86201 | -1.0136 | -0.94063 | -0.99418 | -0.9539 | -0.60233 | -0.83663 | -0.60233 | ff_rchigh_cold |
| postamp_bw | at least 1500 | MHz | 1769 | 1705.2 | 1793 | 1873.8 | 1799.7 | 1806.6 | 1680.7 | 1680.7 | ff_rchigh_hot |
| postamp_tail_margin | at least 30 | mV | 102.82 | 105.26 | 79.279 | 100.87 | 52.227 | 150.51 | 119.8 | 52.227 | ss_rclow_hot |

The rows of alron_reflpf are listed below.

| Row | Limit | Unit | tt | ss_cold | ff_hot_1v62 | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot | Worst | Where |
|---|---|---|---|---|---|---|---|---|---|---|---|
| reflpf_corner | 50 to 1000 | kHz | 126.35 | 103.17 | 159.87 | 173.95 | 163.53 | 100.88 | 94.861 | 94.861 | ff_rchigh_hot |

The chain transimpedance is estimated as the sum of the signal TIA's figure and the post-amplifier
gain, held to the specification's rows.

| Row | Limit | Unit | tt | ss_cold | ff_hot_1v62 | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot | Worst | Where |
|---|---|---|---|---|---|---|---|---|---|---|---|
| zt_high | at least 66 | dBOhm | 68.61 | 69.29 | 67.28 | 66.72 | 67.10 | 70.01 | 70.14 | 66.72 | ss_rclow_cold |
| zt_low | 54.5 to 57.5 | dBOhm | 56.05 | 56.66 | 54.61 | 54.10 * | 54.29 * | 57.65 * | 57.56 * | 54.10 | ss_rclow_cold |

The verdict of each block in each case is given below.

| Block | tt | ss_cold | ff_hot_1v62 | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot |
|---|---|---|---|---|---|---|---|
| alron_bias | works | works | works | works | works | works | works |
| alron_rngdrv | works | works | works | works | works | works | works |
| alron_tia_pair | works | works | misses tia_zt_low | misses tia_zt_low | misses tia_zt_low | misses tia_zt_low | misses tia_zt_low |
| alron_postamp | works | works | works | works | works | works | works |
| alron_reflpf | works | works | works | works | works | works | works |

## 5. Findings

5.1 **Bias.** The bias works and starts in every case, within 3.7 us from the ramp and 2.7 us from
the zero-current state. The `nb` test current spans 12.5 to 24.9 uA. It hardly follows the supply:
the same deck at ff_hot gives 24.7 uA at 1.98 V against 24.2 uA at 1.62 V.

5.2 **Range driver.** Both halves of the switches make before they break in every case. The first
run of these tables found the NMOS halves breaking first at the edge to the low range in the cold
cases (by up to 43 ps at ff_rchigh_cold), because `lo` is driven one stage later than `hi`. MN5, the
weak pull-down of `hi`, is now 0.6 um long, and the NMOS overlap at that edge is at least 180 ps
(ff_rchigh_cold), and 24 ps at the edge to the high range. The PMOS halves overlap by at least
473 ps. Four project rows of `signoff/alron.toml` (`rngdrv_overlap_p_rise` to
`rngdrv_overlap_n_fall`) now hold every edge at the locked corners in CI.

5.3 **TIA pair.** Both loops keep at least 65 degrees of phase margin, the least being the signal
loop of the high range at ff_rchigh_cold. The bandwidth at `out_s` stays at least 449 MHz in the high
range and 560 MHz in the low range, both at ss_cold. The low-range Zt spans 55.09 to 58.40 dBOhm
across the cases. With a loop gain of 6.3 to 8.4 it follows the feedback resistor, which the `res`
corner moves by about 2.6 dB, while the process moves it by about 0.6 dB the other way (ff is
higher through its loop gain). The locked corners pair high resistors with ss and low ones with ff,
so the two partly cancel, and the passive crossings add them. The high range keeps at least 67.7
dBOhm at `out_s`.

5.4 **Post-amplifier.** The gain spans -1.01 to -0.60 dB, so the degenerated stage now holds its
resistor ratio within the 0.7 dB that it is given. The bandwidth stays above 1.68 GHz and the tail
margin at least 52 mV (ss_rclow_hot), which holds a one bit of about 20 mV.

5.5 **Reference filter.** The corner stays between 95 and 174 kHz and works in every case.

5.6 **Chain transimpedance.** The estimated low-range Zt misses the specification's 54.5 to 57.5
dBOhm at the four passive crossings: 54.10 dBOhm at ss_rclow_cold, 54.29 at ss_rclow_hot, 57.65 at
ff_rchigh_cold and 57.56 at ff_rchigh_hot. The plan expected these crossings to miss by up to 0.3
dB, and ss_rclow_cold misses by 0.40 dB. Fast and hot at 1.62 V holds with 0.11 dB to spare (54.61
dBOhm). The high range holds 66 dBOhm in every case, the least being 66.72 dBOhm at ss_rclow_cold.
These misses are listed here and are not mended in this revision.

5.7 **DC loop (version 2).** `benches/blocks/dcloop.sp` runs the integrator and the actuator
with fixed input voltages through a real source impedance, in both ranges. It was added to the
crossings and run once by `make crossings` on 2026-12-21, on the schematics of version 2 (the
pair's sinks included). The other tables of section 4 were not regenerated from that run, and the
chain's Zt_low estimate in it moved by at most 0.01 dB (54.09 to 57.64 dBOhm at the passive
crossings). The loop's rows are below.

| Row | Limit | Unit | tt | ss_cold | ff_hot_1v62 | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot |
|---|---|---|---|---|---|---|---|---|---|
| dcint_gm_high | 0.3 to 1.5 | uS | 1.031 | 0.748 | 1.139 | 0.873 | 0.929 | 1.185 | 1.054 |
| dcint_gm_ratio | 3.2 to 5.4 | | 4.57 | 4.84 | 4.37 | 4.83 | 4.71 | 4.44 | 4.38 |
| dcact_g | 2 to 8 | mS | 2.37 | 2.12 | 1.12 * | 10.01 * | 2.51 | 2.21 | 2.05 |
| dcact_i0_high | 4 to 11 | uA | 6.76 | 4.59 | 8.83 | 6.13 | 7.97 | 6.01 | 7.29 |
| dcact_i0_ratio | 3.4 to 4.4 | | 3.64 | 3.51 | 3.46 | 3.50 | 3.45 | 3.64 | 3.67 |

The integrator works in every case. The actuator's G, taken at 10 uA, 100 uA, 250 uA and 1 mA of
sink current with the worst of the four given for each case, leaves its 2 to 8 mS window at fast and hot with 1.62 V
(1.12 mS) and at ss with low resistors and capacitors, cold (10.0 mS). G scales the loop's corner,
which the locked corners hold at 21 to 62 kHz against 5 to 100 kHz, so these cases would move the
corner by about a factor of two down and four up. The chain's loop corner was not run at the
crossings. Both misses are listed in `signoff/pending` and are not mended in this revision.

## 6. Offset at the Extremes

The locked offset testbench with its 40 fixed-seed mismatch samples was run at the two extreme
corners and at tt. Status is signoff's verdict on the row `offset`.

Figures from `make offset-corners` (`signoff sim signoff/alron.toml offset --samples 40`), on the
schematic with alron_tia_pair extracted from its layout, 2026-12-20.

| Corner | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) | Limit (mV) | Status |
|---|---|---|---|---|
| tt | -10.52 | 10.77 | -45 to 45 | met |
| ss_cold | -10.22 | 10.46 | -45 to 45 | met |
| ff_hot | -10.94 | 11.17 | -45 to 45 | met |

The standard deviation is 3.55 mV at tt, 3.45 mV at ss_cold and 3.69 mV at ff_hot, so the mismatch
hardly moves with the corner and the offset holds with a wide margin.

## 7. Regeneration

The figures are regenerated from the current schematics by the commands below. Each writes its
tables, with the date and the command in the first line, to the file named, and prints them.
Section 4 is a copy of `build/crossings/tables.md` and the table of section 6 one of
`build/offset-corners/tables.md`. The findings of section 5 must be read again against new figures.

| Command | Runs | Writes | Time |
|---|---|---|---|
| `make crossings` | five block testbenches at the seven cases, 3 cores | `build/crossings/tables.md` | about 2 min |
| `make offset-corners` | `offset`, 40 samples, at tt, ss_cold and ff_hot, 3 cores | `build/offset-corners/tables.md` | about 0.5 min |

`signoff sim` exits non-zero on a missed row, which is a result here, so both targets go on. A row
that gives no figure in some case is printed as "not run" and makes the target fail.
`scripts/crossings.py` builds the tables from each run's `spec/table.md` and `spec/values.csv`.
