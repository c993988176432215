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
`signoff run -j 8 signoff/alron.toml` at the corners tt, ss_cold, ss_hot, ff_cold and ff_hot. The
TIA pair is drawn, with the DC loop's sinks, and every testbench that holds it simulates its Magic
extraction with capacitance. The other blocks, the DC loop's integrator and actuator among them,
are schematics with estimated wire loads. "Worst" is the worst corner's figure and "tt" the typical
one, and every row is judged with the DC loop closed unless it says otherwise. signoff marks each
row "on the schematic" because every testbench also holds blocks that are still schematics, and
its closing note names them. The source of each figure is therefore given here.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| zt_high | at least 66 dBOhm | 68.60 | 67.48 | ff_cold | met, extraction |
| bw_high | at least 350 MHz | 503.7 | 384.2 | ss_cold | met, extraction |
| bw_high_stretch | at least 450 MHz | 503.7 | 384.2 | ss_cold | missed (stretch) |
| zt_low | 54.5 to 57.5 dBOhm | 56.02 | 55.09 / 56.78 | ff_hot / ss_hot | met, extraction |
| bw_low | at least 550 MHz | 976.8 | 596.9 | ss_cold | met, extraction |
| overshoot_high | at most 10 % | 4.73 | 4.73 | tt | met, extraction |
| overshoot_low | at most 10 % | 6.50 | 7.84 | ff_hot | met, extraction |
| noise_high | at most 160 nA rms | 124.2 | 149.2 | ff_hot | met (a .noise estimate), extraction |
| offset | within 45 mV, 3 sigma of 40 | -14.1 to 10.2 | | tt | met, extraction |
| power | at most 16 mW at tt | 10.55 | | tt | met, extraction |
| function_eye | at least 50 % at tt | 99.80 | | tt | met, extraction |
| function_errors | 0 | 0 | 0 | every corner | met, extraction |
| stability_high | at least 45 deg | 68.7 | 68.7 | tt | met, extraction |
| stability_low | at least 45 deg | 63.1 | 60.0 | ss_cold | met, extraction |
| startup | at most 10 us | 3.61 | 4.47 | ss_hot | met |
| model_zt | at most 1 dB | 0.066 | 0.112 | ff_cold | met, model against extraction |
| model_eye | at least 70 % | 100.0 | 100.0 | every corner | met (stretch), model |
| zt_low_supply (project) | 54.5 to 57.5 dBOhm at 1.62 and 1.98 V | | 54.54 / 57.35 | ff_hot 1.62 V / ss_hot 1.98 V | met, extraction |
| zt_high_supply (project) | at least 66 dBOhm at 1.62 and 1.98 V | | 67.10 | ff_cold 1.62 V | met, extraction |
| peaking_gain (project) | at least 10 % at tt | 17.4 | | tt | met, extraction |
| rngdrv_overlap_* (project, four rows) | at least 0 ps, each half and edge | 124.3 | 51.2 (NMOS, edge to high) | ff_cold | met, extraction |
| drive_switch_rs (project) | at most 150 Ohm | 55.1 | 139.7 | ss_cold | met, extraction |
| sat_margin (project) | at least 30 mV | 119.1 | 81.3 | ss_hot | met, extraction |
| startup_ramps (project) | at least 90 % | 100.0 | 100.0 | every corner and supply end | met |
| startup_release (project) | at most 100 nA | 0.00 | 0.00 | every corner | met |
| power_v2 (project) | at most 11.04 mW at tt | 10.55 | | tt | met, extraction |
| dcloop_corner (project) | 5 to 100 kHz | 27.9 to 50.2 | 21.2 / 62.1 | ss_hot / ff_cold | met, extraction |
| dcloop_residual (project) | within 10 mV | -2.2 / 0.0 | -7.3 | ff_hot | met, extraction |
| dcloop_pm (project) | at least 60 deg | 79.5 | 77.8 | ff_hot | met, extraction |
| dcloop_settle (project) | at most 200 us | 6.1 | 10.4 | ss_hot | met, extraction |
| dcloop_overshoot (project) | at most 10 % | 0.01 | 2.98 | ff_cold | met, extraction |
| light_errors (project) | 0 | 0 | 0 | every corner | met, extraction |
| light_eye (project) | at least 50 % of the dark swing | 95.0 | 94.3 | ss_cold | met, extraction |
| open_errors (project) | 0 at tt, loop held open | 0 | | tt | met, extraction |
| offset_open (project) | within 45 mV, 3 sigma of 40, loop held open | -10.9 to 11.4 | | tt | met, extraction |
| model_q_high (project) | at least 0.7 | 0.825 | 0.766 | ff_hot | met, model fit from the extraction |
| model_one_level (project) | at most 20 % | 2.2 | 3.0 | ff_cold | met, model against extraction |

The verdict of that run is SIGNOFF PASS, with all three planted faults caught (faults 3 of 3), and
`signoff run signoff/alron_tia_pair.toml`, the drawn pair alone with DRC, LVS and its extraction,
ends SIGNOFF PASS too. Only SIGNOFF PASS is signed off. The stretch row bw_high_stretch is missed
and gates nothing. With the loop closed the offset's 3 sigma reaches -14.1 mV, inside the
specification's 45 mV but above the loop's aim of 10 mV, because it is the integrator's own input
offset. The run took 31 min 13 s while a record outside CI ran five simulations beside it on the
same eight cores (pytest 48 s, spec 1263 s, faults 529 s). `signoff/pending` lists the low range's
Zt at the crossings of passives against transistors, a case outside CI that misses the window
(`doc/crossings.md`).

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
