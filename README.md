<!-- ------------------------------------------------------------------------
     README.md  ALRON optical receiver front end
     ------------------------------------------------------------------------ -->

# ALRON

ALRON is a two-range optical receiver front end on SKY130 for a 500 Mb/s short-reach link. It
turns photodiode current into a pseudo-differential voltage at 66 dBOhm or more in the high range
and 56 dBOhm in the low range, selected by the pin `range_hi`, and drives two limiting-amplifier
inputs of 150 fF from one 1.8 V supply. A shunt-feedback TIA with a peaking capacitor between its
NMOS and PMOS source followers amplifies the photocurrent, and a matched dummy TIA gives the
reference level. A resistively loaded post-amplifier, two source-follower buffers and a
beta-multiplier bias complete the chain. An offset-cancelling DC loop, closed while the pin
`dc_loop_on` is high, takes the average photocurrent out of the signal TIA's input, so the chain
works under average light and `outp - outn` swings about 0 V. The datasheet is `doc/datasheet.md`.

```
            +------------------ alron_tia_pair ------------------+
 iin ---in_s|-g_s-> TIA (signal) ----------------------------out_s|---> postamp ---> outbuf ---> outp
            |  sinks (fine, coarse) at in_s                       |       ^   |
            | 200 fF replica -in_d-g_d-> TIA (dummy) --------out_d|-> reflpf    +---> outbuf ---> outn
            |  sinks at in_d, held at I0                          |
            +---------------------^-------------------------------+
                                  | gf_s, gc_s, gf_d
 dc_loop_on ---> dcint (integrates outp - outn) ---> dcact (V-to-I, 1:4 sink replicas, gate RCs)
 range_hi ---> rngdrv ---> hi, hi_b, lo, lo_b, pk      bias (beta multiplier, start-up) ---> nb, pb
```

## 1. Results

The table below comes from `.ci/run` in a fresh clone with an empty HOME on 2026-12-21, which ran
`signoff run -j 8 signoff/alron.toml` at the corners tt, ss_cold, ss_hot, ff_cold and ff_hot, on
the commit before the pending row of `offset_loop` was added. That run was stopped in its faults
stage, and `.ci/run` was then run again on the final commit. The TIA pair is drawn, with the DC
loop's sinks, and every testbench that holds it simulates its Magic extraction with capacitance.
The other blocks, the DC loop's integrator and actuator among them, are schematics with estimated
wire loads. "Worst" is the worst corner's figure, and every row is judged with the DC loop closed
unless it says otherwise. signoff marks each row "on the schematic" because every testbench also
holds blocks that are still schematics, and its closing note names them. The source of each figure
is therefore given here. The loop's rows cover the whole light sweep (13 points to 250 uA in the
high range, 10 points to 1 mA in the low range) and seven light steps with both mode changes.

| Row | Limit | Worst | Where | Least to greatest | Status |
|---|---|---|---|---|---|
| zt_high | at least 66 dBOhm | 67.48 | ff_cold | 67.48 to 69.599 | met, extraction |
| bw_high | at least 350 MHz | 385.2 | ss_cold | 385.2 to 625.67 | met, extraction |
| bw_high_stretch | at least 450 MHz | 385.2 | ss_cold | 385.2 to 625.67 | missed (stretch), extraction |
| zt_low | at least 54.5, at most 57.5 dBOhm | 55.097 | ff_hot | 55.097 to 56.774 | met, extraction |
| bw_low | at least 550 MHz | 602.18 | ss_cold | 602.18 to 1235.2 | met, extraction |
| overshoot_high | at most 10 % | 4.6765 | tt | 3.071 to 4.6765 | met, extraction |
| overshoot_low | at most 10 % | 7.836 | ff_hot | 0.0044219 to 7.836 | met, extraction |
| noise_high | at most 160 nA rms | 143.1 | ff_hot | 94.096 to 143.1 | met (a .noise estimate), extraction |
| offset | at least -45, at most 45 mV | -7.3366 | tt, 3sigma of 40 samples | -7.3366 to 6.5371 | met, extraction |
| power | at most 16 mW | 10.605 | tt | 10.605 to 10.605 | met, extraction |
| function_eye | at least 50 % | 99.571 | tt | 99.571 to 99.571 | met, extraction |
| function_errors | at most 0 | 0 | tt | 0 to 0 | met, extraction |
| stability_high | at least 45 deg | 68.692 | tt | 68.692 to 73.758 | met, extraction |
| stability_low | at least 45 deg | 60.439 | ss_cold | 60.439 to 65.41 | met, extraction |
| startup | at most 10 us | 4.5923 | ss_hot | 2.2897 to 4.5923 | met, extraction |
| model_zt | Zt(model) - Zt(transistors)\ at most 1 | from 1 MHz to the -3 dB frequency, both ranges | 0.2191 | dB to ff_cold | 0.08, model against extraction |
| model_eye | at least 70 % | 99.926 | ss_hot | 99.926 to 100 | met (stretch), model against extraction |
| zt_low_supply (project) | at least 54.5, at most 57.5 dBOhm | 54.55 | ff_hot vdd=1.62 | 54.55 to 57.354 | met, extraction |
| zt_high_supply (project) | at least 66 dBOhm | 67.103 | ff_cold vdd=1.62 | 67.103 to 70.036 | met, extraction |
| peaking_gain (project) | at least 10 % | 17.789 | tt | 17.789 to 17.789 | met, extraction |
| rngdrv_overlap_p_rise (project) | at least 0 ps | 532.77 | ff_hot | 532.77 to 722.81 | met, extraction |
| rngdrv_overlap_p_fall (project) | at least 0 ps | 556.99 | ff_cold | 556.99 to 897.17 | met, extraction |
| rngdrv_overlap_n_rise (project) | at least 0 ps | 171.28 | ff_cold | 171.28 to 536.29 | met, extraction |
| rngdrv_overlap_n_fall (project) | at least 0 ps | 132.28 | ss_cold | 132.28 to 635.15 | met, extraction |
| drive_switch_rs (project) | at most 150 Ohm | 137.38 | ss_cold | 30.762 to 137.38 | met, extraction |
| sat_margin (project) | at least 30 mV | 79.795 | ss_hot | 79.795 to 333.69 | met, extraction |
| startup_ramps (project) | at least 90 % | 100 | ss_cold vdd=1.62 | 100 to 100.15 | met, extraction |
| startup_release (project) | at most 100 nA | 3.9858e-11 | ff_hot | 3.5014e-21 to 3.9858e-11 | met, extraction |
| power_v2 (project) | at most 11.04 mW | 10.605 | tt | 10.605 to 10.605 | met, extraction |
| dcloop_corner (project) | at least 5, at most 100 kHz | 11.185 | ss_hot | 11.185 to 35.392 | met, extraction |
| dcloop_residual (project) | at least -10, at most 10 mV | -1.2108 | ff_hot | -1.2108 to 0.70223 | met, extraction |
| dcloop_pm (project) | at least 60 deg | 86.211 | ff_hot | 86.211 to 88.471 | met, extraction |
| dcloop_settle (project) | at most 200 us | 42.305 | ss_hot | 13.502 to 42.305 | met, extraction |
| dcloop_overshoot (project) | at most 10 % | 0.0068314 | ff_cold | 0 to 0.0068314 | met, extraction |
| dcloop_correction (project) | at least 15 mV | 15.328 | ss_hot | 15.328 to 19.542 | met, extraction |
| dcloop_hold (project) | at least -20, at most 20 mV | 0.010137 | ff_hot | -0.00011874 to 0.010137 | met, extraction |
| offset_loop (project) | at least -10, at most 10 mV | -16.079 | ss_cold, 3sigma of 40 samples | -16.079 to 14.773 | missed, pending, extraction |
| noise_sinks (project) | at most 146 nA rms | 143.1 | ff_hot | 94.096 to 143.1 | met (a .noise estimate), extraction |
| light_errors (project) | at most 0 | 0 | tt | 0 to 0 | met, extraction |
| light_eye (project) | at least 50 % | 94.269 | ff_cold | 94.269 to 94.901 | met, extraction |
| open_errors (project) | at most 0 | 0 | tt | 0 to 0 | met, extraction |
| offset_open (project) | at least -45, at most 45 mV | 12.003 | tt, 3sigma of 40 samples | -10.517 to 12.003 | met, extraction |
| model_q_high (project) | at least 0.7 | 0.7656 | ff_hot | 0.7656 to 0.8281 | met, model fit from the extraction |
| model_one_level (project) | at most 20 % | 2.692 | ff_hot | 0.331 to 2.692 | met, model against extraction |

The stretch row bw_high_stretch is missed and gates nothing. The project row `offset_loop` is
missed at ss_cold, where 2 of the 40 mismatch samples settle at +14.6 and -25.6 mV while the other
38 lie within 5 mV. Those two sit at a second operating point that a power-up also reaches, and the
row is missed at ff_cold too, a corner that it does not run (`doc/failures.md` 8.11). It stands in
`signoff/pending`, so the verdict of `signoff run signoff/alron.toml` is SIGNOFF OPEN, not SIGNOFF
PASS. Only SIGNOFF PASS is signed off. `signoff run signoff/alron_tia_pair.toml`, the drawn pair
alone with DRC, LVS and its extraction, ends SIGNOFF PASS. The second `.ci/run` returned 0 in 31
min 4 s on 8 cores (pytest 54 s, spec 1102 s, faults 676 s, 162 CPU minutes), above the aim of 25
minutes. `signoff/pending` also lists the low range's Zt at the crossings of passives against
transistors and the loop blocks' figures at the crossings, cases outside CI (`doc/crossings.md`).

## 2. Commands

The main job runs the ac, step and prbs testbenches at tt and prints their figures:

    make sim

The tests run the script tests, then the whole sign-off of both configurations, then print the
pending list. CI runs exactly this:

    make test

`make test` gives `signoff run` the machine's core count (`-j`, `JOBS` overrides it), since signoff
otherwise runs two simulations at a time.

`make netlist` builds the netlists from the xschem leaves, `make layout` draws the TIA pair into
`build/layout/`, and `make model` compiles the Verilog-A model. `make plots` and `make layout-png`
redraw the datasheet plots. These records run outside CI and write their tables to `build/`:

| Command | Record | Datasheet |
|---|---|---|
| `make model-prbs` | PRBS15 through the model at the five corners | section 7 |
| `make rangeswitch` | `range_hi` toggled under 100 uA of light at ss_cold, DC loop closed | section 9 |
| `make overload` | the largest average photocurrent of each range with the eye open, at the five corners with the DC loop closed and open | section 9 |
| `make powerup` | supply ramp under 100 uA of light at the five corners, the DC loop's settling | section 9 |
| `make crossings` | each block testbench at the crossings of the specification's ranges | `doc/crossings.md` |
| `make offset-corners` | the 40 mismatch samples at ss_cold and ff_hot | `doc/crossings.md` |

## 3. Tools

The project needs the SKY130 PDK in `$PDK_ROOT`, xschem, ngspice, OpenVAF, Magic, netgen, KLayout, GNU make,
Python 3 with numpy and pytest (and matplotlib for `make plots`), and `signoff`, the sign-off
command installed on the design machines. `signoff run` judges every row of `signoff/alron.toml`
against the locked limits in `signoff/alron.limits.toml`, and checks DRC, LVS and the extraction of
the drawn pair in `signoff/alron_tia_pair.toml`. Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failing item is on the pending list. `.ci/run` installs
the Python packages and calls `make test`.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | one leaf schematic and symbol per block, the DC loop's integrator (`alron_dcint`) and actuator (`alron_dcact`) among them |
| `spice/` | the top level, `alron_fe` and `alron_fe_core`, in hand-written SPICE |
| `benches/` | plain ngspice testbenches, one per figure group; `blocks/` one per leaf, with `crossings.toml`; `model/` the model's fit and check; `records/` the range change and overload, with `records.toml` |
| `layout/` | the Magic script that draws the TIA pair |
| `model/` | the Verilog-A model of the chain |
| `scripts/` | the PRBS stimulus and eye measurement, the model fit and its testbench, the records and crossings tables, and the plot script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the scripts, their cases, and the planted faults |
| `doc/` | datasheet, design review table, failure notes, crossings record and plots |
