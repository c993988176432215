.. ---------------------------------------------------------------------------
.. design_review.rst  review findings and the tests that cover them
.. ---------------------------------------------------------------------------

=====================
ALRON Design Review
=====================

1. Findings
===========

The plan was reviewed before design by reviewers who had no part in it, and the plan was fixed
as the table states. A second review of the plan added cases S1 and S2, and a review of the
first cut and of the plan to close the corners added T1 to T5, C1 and C2. The last column names
the testbench or run that covers each finding, where ``signoff run`` is the whole configuration
``signoff/alron.toml`` at all five corners, with the drawn pair extracted. Figures in the table
come from that run on 2026-12-20 unless the row names another. Runs that come with later work say
so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The plan's factors put Zt_low at 56.46 dBOhm, and with the resistor body's tc2 and heads
       Rf moves +17.6 % at ss_hot, so Zt_low reaches 57.3 to 57.7 dBOhm against 57.5.
     - blocks ``zt_low``
     - Rf_L is set by simulation so that Zt_low is centred on the midpoint of its extremes over
       the corners and the supply range (T1, T3).
     - ``zt_low`` at all five corners, and ``zt_low_supply`` at 1.62 and 1.98 V at each
   * - R2
     - With force and sense, Zt = (A Rf - Rs - Rout) / (1 + A). At ss_cold the NMOS halves of the
       drive switches are off, so a 20 um PMOS gives 520 Ohm and Zt_low falls to 54.4 dBOhm.
     - blocks ``zt_low``
     - Drive switches are 128 um lvt PMOS with n-wells on node C, giving 146 Ohm at ss_cold on the extraction.
     - ``zt_low``; ``drive_switch_rs`` from the pair testbench ``pair_op`` at every corner
   * - R3
     - Separate Rf_H and Rf_L branches hang about 95 fF of unused resistor and switches on the
       input, cutting bandwidth at ss_hot to about 352 MHz and adding about 27 nA of noise.
     - blocks ``bw_high`` margin
     - One tapped resistor (Rf_H = Rf_L + Rf_X) with force and sense switches at each tap.
     - ``bw_high`` (391 MHz at ss_hot, 381 MHz at ss_cold), ``noise_high`` (141 nA at ff_hot)
   * - R4
     - Cp at node B was sized as a resonance with SF1's inductive output, which lies ten times
       above the band. In band, Cp lengthens the loop's second time constant and raises its Q.
     - the distinguishing feature sized by a wrong rule
     - Cp is sized from its effect on the high range's band and overshoot (section 1.4 of the
       failure notes).
     - the peaking testbench, ``pk`` on and off; ``peaking_gain``, ``overshoot_high``, ``bw_high``
   * - R5
     - The low range rings with no Cp (Q about 1.1 at ff_cold, overshoot 14 to 15 %), and with a
       loop gain of about 4 the 45 deg phase margin never warns.
     - blocks ``overshoot_low``
     - No Cp in the low range, a feedback capacitor of about 0.1 pF across Rf_L.
     - ``overshoot_low`` (7.6 % at ff_hot on the extraction, section 1.9 of ``doc/failures.md``); the
       stab testbench
   * - R6
     - With unipolar light a zero bit sits within 0.2 mV of 0 V differential, so a slicer at zero
       decides zero bits on noise and offset.
     - blocks the function
     - Bits are decided at the midpoint of the settled one and zero levels of the same run. The
       datasheet states that the limiting amplifier must remove the average.
     - the prbs post script and its tests (an offset that fools a zero slicer); ``make overload``
       (version 1: 62.5 uA high and 220 uA low at ss_hot; version 2 at five corners, with the DC
       loop held open 45 uA and 150 uA at ss_cold, and closed 1.24 and 1.33 mA, datasheet section
       9.1)
   * - R7
     - At ss_cold a falling ``range_hi`` turns off the old range's PMOS first, so the loop opens
       for about 2 ns and 100 uA of light slews the input by 0.5 V.
     - blocks the range change under light
     - ``alron_rngdrv`` makes before it breaks.
     - the range driver's block testbench ``benches/blocks/rngdrv.sp`` (overlap at each edge, at
       the corners and crossings); ``make rangeswitch`` at ss_cold with 100 uA (version 1: back in 2.3 ns
       to the low range; version 2 with the DC loop closed: 236 ns to the low range and 282 ns to
       the high range, datasheet section 9.2)
   * - R8
     - M1 is biased by RL, so the DC table moves with the corner, and the tail sits near 0.18 V at
       both ss corners.
     - margin of the tail and SF1 sink
     - Sinks at 4 uA/um with L = 0.5 um. The model's Vdsat reads up to 136 mV at ss_hot, above the
       plan's 0.10 V, so the margin Vds - Vdsat is printed and is at least 53 mV.
     - ``sat_margin`` from ``pair_op`` at every corner; ``function_errors`` at every corner
   * - R9
     - The pair's offset sigma is about 5 mV, not 2.6, because of the kit's Vt mismatch at short
       L and the resistor heads.
     - margin of ``offset``
     - RL one 2.85 um unit; separate load instances in the post-amplifier.
     - ``offset``, 40 samples at tt; ``make offset-corners`` at ss_cold and ff_hot
       (``doc/crossings.md``)
   * - R10
     - The noise budget missed the loop's plateau, where the amplifier's noise reaches the output
       as en (1 + A) / Rf.
     - margin of ``noise_high``
     - Budget 112 nA at ff_hot.
     - ``noise_high`` at every corner (141 nA at ff_hot)
   * - R11
     - The filter's minimum RC gives corners of 318 and 425 kHz at the low corners, and the
       reference's settling after power-up was measured by no row.
     - margin of noise; start-up of the reference
     - RC of at least 1.1 us (about 120 kOhm and 10 pF).
     - the startup testbench prints the reference's settling time (9.5 us at tt, 7.2 to 12.2 us over
       the corners)
   * - S1
     - With the plan's loop gain of 4, tau1 of 1 ns and tau2 of 0.1 ns, Cp raising Q from 0.64 to
       0.75 widens the band at the outputs by only about 1 %, and no row would show it.
     - the distinguishing feature
     - Held for the plan's values. The second time constant was shortened (SF2 at 0.32 mA, sense
       switches of 500 Ohm), Cp was sized on the whole chain, and the project row
       ``peaking_gain`` fails unless the band with ``pk`` on exceeds that with ``pk`` off by 10 %
       at tt. It reads 17.6 % on the extraction, with Cx across Rf_X damping the high range.
     - the peaking testbench; ``peaking_gain``
   * - S2
     - Binding rows could pass on the schematic pair while the drawn pair's wiring raises Q, so
       that overshoot exceeds 10 % in silicon.
     - binding rows shown on the wrong netlist
     - The pair is drawn, and ``signoff/alron.toml`` gives it its layout, so every testbench that
       holds the pair simulates the netlist extracted with capacitance in the same run, and the
       run fails where the layout is missing.
     - every binding row of ``signoff run``, on the extraction
   * - T1
     - Zt_low of the TIA alone spans 2.83 dB over the corners, because RL and the supply set M1's
       current and M1's own output conductance cuts the loop gain at the fast corners. A flat
       post-amplifier gain would leave 0.09 dB to spare at best.
     - blocks ``zt_low``
     - M1 takes half its current from a PMOS source on ``pb`` and sits at L = 0.2 um. The bias
       core is at L = 8 um and the post-amplifier is degenerated, so its gain is a resistor
       ratio. Rf_L is 0.69 um wide with half its resistance in its heads. The attempts and their
       spans are in section 1.6 of ``doc/failures.md``.
     - ``zt_low`` at all five corners; ``zt_low_supply``
   * - T2
     - Magic's generators draw res_high_po only 0.35, 0.69, 1.41, 2.85 and 5.73 um wide, and
       each series unit adds its own heads in simulation while LVS sums the lengths.
     - blocks LVS and ``zt_low``
     - Every resistor of the pair is one unit of a drawable width (RL 2.85 um, Rf_L 0.69 um,
       Rf_X 1.41 um) with the kit's fixed-width models in the schematic.
     - LVS of ``signoff/alron_tia_pair.toml``; ``zt_low`` on the extraction
   * - T3
     - Zt_low follows the supply: 51.99 dBOhm at ff_hot with 1.62 V and 59.20 dBOhm at ss_cold
       with 1.98 V in the first cut.
     - blocks ``zt_low`` over the supply range
     - M1's current and the post-amplifier's gain made independent of the supply (T1).
     - the project rows ``zt_low_supply`` and ``zt_high_supply``
   * - T4
     - signoff renames a drawn cell's inner nets only where the deck instantiates the cell, so
       probes through ``alron_fe`` void the op run, and device parameters do not exist in the
       extraction.
     - blocks ``power`` once the pair is drawn
     - The op testbench reads ports and nets between blocks only. ``benches/pair_op.sp``
       instantiates the pair and derives Rs from the change of V(F) - V(C), or V(M) - V(C), for
       10 uA of DC photocurrent, and each sink's margin from V(B) and the Vdsat of a copy of the
       sink at the same gate and drain voltages.
     - ``power``, ``drive_switch_rs``, ``sat_margin`` on the extraction
   * - T5
     - Sizes moving while the pair is drawn fail LVS at any change over 1 %.
     - process
     - The sizes were settled on the schematics first, then drawn. The layout script reads W, L,
       nf and unit counts from one table.
     - LVS of the pair
   * - C1
     - The peaking testbench repeated the core's instances and wire loads, so the two could drift.
     - testbench drift
     - ``alron_fe_chain`` takes ``pk`` as a port. ``alron_fe_core`` drives it from the range
       driver and the peaking testbench drives it itself.
     - ``peaking_gain``
   * - C2
     - The block testbenches behind the failure notes were not kept.
     - traceability
     - One plain deck per leaf in ``benches/blocks/``, run at the crossings by ``make crossings``.
     - ``doc/crossings.md``


2. Version 2
============

Version 1 as built and the plan for version 2 were reviewed in the same way, and the plan was
changed as the table states. This revision builds the DC loop. The rows marked "open" belong to
the later work on margins (sampled Zt_low, headroom under data, supply rejection, both model sets)
and on the drawn blocks and the model's views, and name the test that will cover them. Figures
come from ``signoff run signoff/alron.toml`` with the drawn pair extracted, 2026-12-21, unless the
row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - Zt_low under mismatch at ff_hot: 30 samples give mean - 3 sigma of 54.00 dBOhm, because
       Rf_L is one 0.69 x 0.68 um unit whose heads mismatch by about 7.6 % sigma.
     - blocks ``zt_low`` under mismatch
     - Open: Rf_L of about ten times the area, in the margins work.
     - open: a sampled Zt_low row at ss_hot and ff_hot
   * - D2
     - With average light at ss_cold the high range's band falls to 294 MHz at 40 uA, and a
       20 uA pp PRBS7 gives 30 errors at 50 uA and 58 at the 62.5 uA that version 1's datasheet
       stated.
     - blocks the function under light
     - The DC loop removes the average at the TIA input. The overload record now runs at all five
       corners in both modes, and the datasheet's limits come from its worst corner.
     - ``light_errors`` and ``light_eye`` (250 uA high, 1 mA low) and ``dcloop_residual`` at
       every corner; ``make overload``
   * - D3
     - ``sat_margin`` is judged at zero light only, and a 20 uA one takes the SF1 sink's margin
       from 108.8 to 26.3 mV at ss_cold.
     - margin, a row that cannot see its case
     - Open: the row at the one levels with the loop held open, in the margins work.
     - open: ``sat_margin`` at the one levels
   * - D4
     - The reference filter removes the dummy's response to the supply above about 130 kHz, so the
       differential supply rejection is -23.8 dB from 1 to 10 MHz and -11.5 dB at 530 MHz.
     - margin, no testbench
     - Open: a supply-rejection testbench and rows, in the margins work.
     - open: a supply-rejection testbench
   * - D5
     - The start-up testbench's zero-current case held only two core nodes at zero, so the core
       ran from t = 0 and the case could not fail. Only a 1 us ramp was shown.
     - start-up not shown
     - Every node of the core and its mirrors starts in its zero-current state and the start-up
       node discharged, and the level to reach comes from the ramp's settled current. With the
       start-up device removed from a copy, the core stays off (``doc/failures.md`` 4.4).
       ``startup_ramps`` adds 100 us and 1 ms ramps at 1.62 and 1.98 V.
     - ``startup``, ``startup_ramps``, ``startup_release`` (the start-up device's final current)
   * - K1
     - The kit's two model sets give Rf_L 1036 and 846 Ohm at 0 V, so Zt_low reads 58.46 dBOhm at
       tt on the legacy set.
     - margin, the design rests on the heads
     - Open: a body-dominated Rf_L or wide short units, in the margins work.
     - open: ``make legacy-models``
   * - L1
     - The model is linear to 810 mV at 300 uA where the transistors peak near 207 mV and fold
       back, and it has no loop, noise, supply current or photodiode capacitance.
     - the model misleads an integrator
     - The model gains ``dc_loop_on``, the loop as a high-pass per range fitted from the
       transistors' corner, and a compression fitted from a DC sweep of light with the loop open.
       Noise, supply current and the photodiode capacitance are open, in the work on the model's
       views.
     - ``model_zt`` with the loop closed, ``model_one_level``; open: rows on the photodiode,
       noise and supply current
   * - V1
     - A sink driven straight from the integrator has a transconductance that follows its
       current, so the loop's corner moves by about 30 between the dark low range and the high
       range at 250 uA, and the actuator's noise reaches the input.
     - blocks the loop's targets and the noise row
     - A V-to-I converter with its standing current subtracted, mirrored into the sinks, an
       integrator whose gain the range switches, and an RC on every sink gate. Version 2.1 keeps
       G within a factor of two over each range's light (section 3, W1).
     - ``dcloop_corner`` over the light sweep of both ranges; ``noise_high`` and ``noise_sinks``
       with the loop closed
   * - V2
     - With a fixed I0 a range change steps both TIA outputs by 12.4 mV, the reference follows
       only through its filter, and with the loop off the integrator winds up to a rail.
     - margin, regression on the range change
     - I0 switches with the range (6.2 and 27.4 uA at tt in version 2.1), and the integrator is
       held at its null while the loop is off. Version 2 corrected only 13.4 and 10.9 mV at
       ss_cold (``doc/failures.md`` 7.17). Version 2.1 derives I0 from a res_high_po reference
       (section 3, X5) and corrects 15.3 to 19.5 mV at every corner.
     - ``make rangeswitch`` with the loop closed (version 2); ``offset`` (loop closed),
       ``offset_loop`` and ``offset_open``; ``dcloop_correction``
   * - V3
     - An lvt M1 lowers node C by 118 mV at ss_cold and takes node B to 0.07 V, below the SF1
       sink's saturation.
     - blocks ``sat_margin``
     - M1 stays a standard nfet_01v8.
     - ``sat_margin``; open: the row at the one levels
   * - V4
     - With S = 2.64 dB from the resistor corner and T = 0.91 dB from the transistors, no design
       fits both the crossings and the locked corners with 0.3 dB to spare.
     - process, target out of reach
     - The crossings stay listed in ``signoff/pending``.
     - ``make crossings``
   * - V5
     - A 300 us settling run at a 2 ns step takes about 10 minutes, and an eye inside it days.
     - process
     - Settling runs on steps of DC light with a maximum step of 100 ns, and every eye under light
       starts from the operating point with the loop closed.
     - ``dcloop_settle``, ``dcloop_overshoot``; CI time


3. Version 2.1: the DC loop over its light range
================================================

Version 2's loop, as built, was reviewed by sweeping the light and stepping it in both directions,
and the repair plan was reviewed in turn. The table keeps the findings. Figures come from
``signoff sim signoff/alron.toml dcloop settle --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` with
the drawn pair extracted, 2026-12-21, unless the row names another run. The sweep is 13 points in
the high range (0 to 250 uA) and 10 in the low range (0 to 1 mA), 115 points over the corners.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - At ss_cold in the high range the loop's phase margin fell to 37 deg at 15 to 30 uA, where
       the coarse sink took over and the actuator's G rose about four times. A step of 0 to 20 uA
       overshot by 15 %. With the new testbenches the old loop gave 33.7 deg on the schematic.
     - blocks the stability row between its tested points
     - The actuator's diode is a follower-closed PMOS that carries only the V-to-I's current above
       its standing current, mirrored into 1:4 replicas of the degenerated fine sink and of the
       coarse sink. The fine path's steal device takes its gate from the filtered coarse gate, so
       fine plus coarse is one smooth function of ``vint``. G stays within 0.84 to 1.39 of its
       dark value over each range (``benches/blocks/dcact.sp`` at tt, ss_cold and ff_cold, and
       the high range at ss_hot, schematic).
     - ``dcloop_pm`` (at least 86.2 deg) and ``dcloop_corner`` (11.2 to 35.4 kHz) at all 115
       points; the 0 to 20 uA step in ``settle`` (overshoot 0.00 %)
   * - W2
     - After 250 uA was removed, the guard carried ``vint`` 0.10 V past its null, and
       ``outp - outn`` recovered in 235 us at ss_cold.
     - blocks the 200 us settling aim
     - The guard's current is 1 nb unit in the high range and 4 in the low range, 2.3 to 3.2
       times the integrator's largest output, so it needs no stop.
     - ``dcloop_settle`` on steps down (at most 42.3 us) and ``dcloop_overshoot``
   * - W3
     - The closed-loop offset reached -18.8 mV at 3 sigma at ff_hot, set by the integrator's
       mirrors and a pump device leaking at Vgs near zero.
     - margin of ``offset``; the loop's aim
     - An input pair four times the area, NMOS division behind cascodes, a follower-driven PMOS
       mirror, and standard-Vt pump devices pulled hard off by source and gate switches.
     - ``offset_loop``, 40 samples at tt, ss_cold and ff_hot within 10 mV: met at tt (-7.3 to
       6.5 mV) and ff_hot, missed at ss_cold (-16.1 to 14.8 mV) and at ff_cold, outside the
       row's corners, where a power-up leaves some samples unregulated (``doc/failures.md``
       8.11, pending); the locked ``offset``
   * - W4
     - The fine sink added 41 nA rms in quadrature to the high range's input noise at ff_hot, and
       the actuator's cascode bias 21 nA.
     - margin of ``noise_high``
     - The fine sink is degenerated by 61 kOhm of res_high_po in the high range, switched to
       4.9 kOhm in the low range at its grounded end. The cascode and standing-source biases
       are filtered by res_high_po and MOS capacitors.
     - ``noise_sinks`` (at most 146 nA at every corner; 143.1 nA at ff_hot)
   * - W5
     - Held under 250 uA, the overload pump lifted ``vint`` to 0.99 V against a null of 0.70 V,
       and re-enabling swung ``outp - outn`` to -252 mV.
     - mode change, the hold is not a hold
     - The guard and pump have source switches driven by ``on``, and the integrator's inputs are
       shorted while it is held, so the hold switch carries only its offset current.
     - ``dcloop_hold`` (within 0.02 mV) and the re-enable cases of ``settle``
   * - X1
     - A standing current in the coarse mirror becomes a pedestal in the coarse sink: noise and
       lost correction range.
     - blocks W4 and X5's repairs
     - No standing current in the sink mirrors. The fine and coarse paths overlap through the
       filtered coarse gate instead.
     - ``noise_sinks``; ``dcloop_correction``
   * - X2
     - A fine sink degenerated for the high range's I0 cannot carry the low range's.
     - blocks the low range's null
     - The degeneration's larger part is shorted in the low range at its grounded end.
     - ``dcloop_correction`` in the low range; ``make rangeswitch`` (not rerun in this revision)
   * - X3
     - A drop from 250 to 100 uA carried ``vint`` past its target, with 63 % overshoot.
     - blocks the 10 % overshoot aim
     - As W2.
     - ``settle`` partial drops (250 to 100 uA high, 1 mA to 300 uA low)
   * - X4
     - A static clamp at the null cannot be built, and a reset through the hold switch pulls
       ``vhold`` down.
     - the planned stop cannot be built
     - No clamp; the small guard needs none.
     - as W2 and X3
   * - X5
     - An I0 that tracks Rf leaves the low range at about 14.5 mV of correction at the slow
       corners.
     - misses the 15 mV range
     - I0 comes from an amplifier that holds ``nb``'s voltage across two res_high_po units, so
       I0 Rf follows the resistor corner, and the low range's I0 Rf_L is set above the high
       range's.
     - ``dcloop_correction`` (15.3 to 19.5 mV)
   * - Y1
     - Datasheet section 9's records predate the loop's repair. Closed-loop eyes shut inside the
       stated light limits, and a dark power-up settles far beyond 200 us.
     - documents
     - Limits restated to the light sweep; records marked.
     - ``dcloop`` sweep; dark power-up untested
