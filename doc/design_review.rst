Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it and
reported only faults they could show. The plan was then fixed. A second review of the plan and the
specification added the cases S1 to S4, which were taken with the first closed loop. Each case
below names the test or run that covers it. Where that test belongs to a part not built yet, the
part is listed in signoff/pending and the case waits for it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The first filter (C1 20 pF, C2 0.7 pF, R1 22 kΩ, R3 20 kΩ, C3 0.35 pF) gave 60° at tt
       once C3 loaded C2, 53° at ss and 50° at 3.5 MHz, before any sampling delay.
     - high
     - Filter recomputed from its full impedance with the vtune load and a delay of T/2 + 1 ns:
       C1 28 pF, C2 0.4 pF, R1 16 kΩ, R3 6 kΩ, C3 0.06 pF. R1 and C2 later became 21 kΩ and
       0.31 pF (R12).
     - benches/filter_ac.sp against the formula at tt, ss and ff. The sweep of fc and margin over
       corners and N is the model bench's bandwidth and phase_margin rows, at every corner and
       temperature for N = 8 to 14.
   * - R2
     - A buffer on ref only was a static offset of 100 to 250 ps at the flip-flops.
     - high
     - Identical buffers with equal loads on ref and fb inside pfd.
     - benches/pfdcp.sp at tt, ss and ff, five window points, 10 mismatch samples.
   * - R3
     - A band unit from the beta multiplier scaled as 1/µR² while the span scaled as 1/R, so the
       overlap fell to 16 to 25% at ss and 125 °C.
     - high
     - Band unit and floor from a reference voltage across a res_high_po matched to the
       degeneration resistor.
     - benches/ring.sp overlap_pct at every corner and temperature, and the model bench's
       vtune_nN figures, the locked vtune for each N.
   * - R4
     - The band plan sat too high and too narrow for extraction at ss and for N = 8 at ff.
     - high
     - Band plan set at the corners on the schematic with junctions and wire loads.
     - benches/ring.sp at every corner, on the extracted ring since the ring was drawn, and
       ring_alone of signoff/ring_vco.toml for band 15 at ss, −40 °C and 1.71 V.
   * - R5
     - The 10 µA reference noise, common to all stages, gave L(1 MHz) near −83 dBc/Hz.
     - high
     - Band and floor mirror gate line filtered at 30 kHz or below, legs switched on the drain
       side, filter bypassed while en is low or hold is high.
     - The band-step transient in benches/ring.sp, and the jitter estimate's bias-path term
       (1.3 to 2.6 ps at the loop's own fc; 3.7 to 4.6 ps in scratch runs at fc = 1.2 MHz, over
       the 3 ps asked, doc/notes/tuning_path_flicker.rst).
   * - R6
     - The pump ran during hold and moved vtune by 0.25 V through the precharge divider.
     - high
     - Pump parked and pfd held in reset while hold is high, both released with hold.
     - benches/pfdcp_hold.sp, and the logic bench's case of vtune during hold (within 10 mV of
       vdd/2 during every count, N = 14, two bands off).
   * - R7
     - A preset frequency offset of 0.3% alone moved the compared response by 21%.
     - medium
     - The loop settles from the preset, holds 20 cycles, and only the 1 ns step that follows is
       compared.
     - The loop bench's model_error_pct at tt, ss and ff, whose presets start 2.3 to 5.3% off
       700 MHz with both signs. No separate run with a deliberate 0.3% offset was made.
   * - R8
     - Duty judged at every band at vdd/2 is set by bands that never reach the output.
     - medium
     - Duty measured at each output frequency, in the band and at the vtune that give it.
     - The duty bench (duty_cycle row) and the regulated duty bench (regulated_duty_cycle row),
       10 mismatch samples at tt, ss and ff.
   * - R9
     - One script fitting every block and running the whole transistor loop took 13 to 33 minutes
       a corner.
     - medium
     - A model mode and a loop mode, the loop bench with fixed lengths and its minutes set.
     - The loop bench records ngspice's own analysis time as loop_cpu_s.
   * - R10
     - Mode changes while locked changed band or pump code with hold low, and ICP accepted 0 and
       15 at N = 8.
     - medium
     - Such writes restart from the precharge. ICP accepted 0.6 N to 1.25 N, and since the pump
       step grew (D2 below) 0.8 to 1.25 times the controller's own code.
     - Logic bench cases (restarts while locked, refused ICP).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - At tt and N = 14 the loop locks at −40 °C and the chip heats to 125 °C with the band
       frozen. A band left 37 MHz off centre by the search allows only 5.4% of drift, and every row
       locks at one temperature.
     - high
     - The ring's band reference holds its unit current nearly flat over temperature (32.9 µA to
       32.1 µA from −40 °C to 125 °C at tt), so the ring drifts by +304 ppm/°C at a fixed band and
       vtune, and band 9 is chosen at both extremes.
     - benches/ring_drift.sp, the band chosen at each extreme checked at the other:
       drift_margin_pct of 6.2% at tt, held by the row band_temperature_drift.
   * - S2
     - The bias may take its whole 1 µs to start, and ending the filter bypass when vco_en rises
       leaves the 5 µs band line filter unsettled through the search.
     - high
     - ring_vco takes hold, and bypasses the filter while en is low or hold is high, so the lines
       settle during the precharge and stay settled through the search.
     - benches/ring_start.sp runs bias and ring from pd falling through the start of the first
       count, and holds the ring within 1% of its settled frequency (row search_start; −0.079%
       at ff is the largest of the corners, −0.091% at ss and −40 °C of the crossings). The loop bench starts with hold high and releases it on a reference
       edge.
   * - S3
     - The jitter estimate converts device noise to κ, which holds white noise only. A ring at the
       κ limit with a 1/f³ corner at 4 MHz adds at least 13 ps that no row would see.
     - high
     - The estimate carries the ring's flicker as its own 1/f³ term through the closed-loop
       integral, with its own budget line.
     - The jitter estimate's ring flicker term at every corner and temperature, and
       tests/test_jitter.py on a spectrum with a known 1/f³ corner.
   * - S4
     - With auto_icp clear, ICP = 15 accepted at N = 14 stays in use after NDIV = 8 (1.9 N,
       margin about 41° at ff), and ICP had no reset value.
     - medium
     - The stored ICP is checked against N again whenever NDIV or auto_icp changes, N is used and
       icp_error set when it is out of range, and ICP resets to 8.
     - Logic bench cases (the ICP check on a change of NDIV, the reset value).

Changes to the plan after review
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Test or run
   * - ring_vco has a hold port, placed before osc.
     - Case S2.
     - As S2.
   * - The precharge divider ties the top plate of C1 to vdd/2, switched at the rails, in place of
       transmission gates on vctrl and vtune.
     - With gates on vctrl and vtune, C1 charges through R1 and 4.6 R1 C1 alone is 2.1 µs, so the
       filter settled in 3.1 µs at tt and 4.0 µs at ss. A gate on the top plate at vdd/2 had too
       little drive at ss and −40 °C.
     - benches/filter_hold.sp, settle_us at every corner.

Review of the changes
---------------------

The two changes above were reviewed in the same way as the plan, by a reviewer who had no part in
them and read only the requirements, the plan and the changes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The 600 kΩ band line resistor adds its own thermal noise, 115 nV/√Hz at 125 °C, whole below
       the 27 kHz corner. At 0.9 f0 gm/I of line gain this puts 2.3 to 6.3 ps of closed-loop jitter
       on that path at fc = 1.2 to 2 MHz, against its share of 2 ps.
     - medium
     - Raise R C² rather than lower R, for example a larger line capacitor or a higher resistance,
       once the jitter estimate measures the term. The bypass settles the line, so a lower corner
       costs no lock time.
     - The jitter estimate carries the filter resistor as its own term, at most 3 ps at
       fc = 1.2 MHz at ss. The model bench gives 0.8 to 1.5 ps at the loop's own fc; scratch runs
       at fc = 1.2 MHz gave 2.1 ps at ss, −40 °C.
   * - C2
     - Precharge switches of equal width at 0.3 µm leave the C1 plate 166 to 344 mV below vdd/2,
       and balanced switches at minimum length leak 139 to 424 nA into it at ff, 125 °C, which is
       183 to 293 ps of static phase error at N = 8.
     - medium
     - Already handled: the switches are 20 µm and 4 µm wide at 0.5 µm.
     - benches/filter_hold.sp: settle_us (within 10 mV of the divider) and leak_pa at every corner
       and at the crossings, 30 pA at ff, 125 °C and 1.71 V. pfdcp at that crossing gives −28 to
       34 ps over 10 samples.

Review after the first loop
---------------------------

The landed loop (every block on transistors, locked at tt, ss and ff at N = 14) was read against
the rows still to come by a reviewer who read the netlists, the datasheet and the loop bench and
ran short scratch simulations.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - The ring, pfdcp and pfdcp_dc benches fed ibias from an ideal 10 µA source. At ss, −40 °C,
       1.71 V the bias block gives 6.9 µA, so the pump ran near 38 µA where the bench showed
       55 µA.
     - high
     - Every bench whose figure feeds a row or the model takes ibias from the bias cell, with the
       cell's other outputs loaded by diodes as in the chip.
     - benches/ring.sp, ring_drift.sp, pfdcp.sp, pfdcp_dc.sp and pfdcp_hold.sp, the model bench
       (benches/fit.py) and the loop bench, at every corner and both temperature ends.
   * - R12
     - With the real bias, fc at ss, −40 °C, 1.71 V, N = 14 was about 1.0 MHz, under the 1.2 MHz
       floor, and a drawn ring at 0.8 of the schematic lowers it further.
     - high
     - The pump's reference is a vgs across resistors of R1's geometry, so Icp·R1 no longer
       follows the beta multiplier, and the controller sets the pump code from the band step it
       measures, which tracks the oscillator gain (doc/notes/loop_gain_spread.rst).
     - The model bench's bandwidth and phase_margin rows at tt, ss and ff, each at −40 and 125 °C,
       for N = 8 to 14, with the model fitted from the extracted ring, where fc lies within
       1.22 to 3.11 MHz after the closer-band choice and the larger R1
       (doc/notes/loop_gain_drawn_ring.rst, doc/notes/bandwidth_half_step.rst).
   * - R13
     - The jitter budget counted the ring's thermal noise only. The shared tuning path's flicker
       put L(1 MHz) near −93 dBc/Hz with a 1/f³ corner above fc.
     - high
     - Flicker is its own term in the estimate. The shared tuning path (xnvtd, xpvtm, xpvt,
       xnbleed) is three times a unit's length, which took the estimate at tt, −40 °C and
       fc = 1.2 MHz from 12.2 to 9.8 ps in scratch runs.
     - The model bench's jitter row at every corner and temperature, tests/test_jitter.py on
       spectra of known κ and known 1/f³ corner, and doc/phase_noise.png.
   * - R14
     - A clean-clone CI run on a loaded machine ended SIGNOFF FAIL: the ff loop passed its
       25-minute time-out, against 913 s recorded on a quiet machine.
     - high
     - The loop starts at the vtune where the preset band gives 700 MHz, found by two secant
       runs of the ring, so it settles in 7 reference cycles in place of 60. It settles 50 cycles
       in place of 120. The fit for the comparison runs beside the transistor loop. The time-out
       is 60 minutes.
     - The clean-clone CI run, with its wall time and each loop run's analysis time in the README.
   * - R15
     - The loop ran at 36 points a cycle, and the tt and ss spurs lay at or under the numerical
       floor of a noiseless run.
     - medium
     - The whole loop run steps at 28 ps, 51 points a cycle at 700 MHz. The spur of a ring that
       nothing modulates, read over 20 reference cycles as the loop's spur is, is −67.8 dBc at
       28 ps and −57.3 dBc at 40 ps at tt. spur_dbc is printed as that bound where the measured
       spur lies under it.
     - ``python3 -m benches.loop --floor`` at tt at both steps, once, outside CI.

Review after the drawn ring
---------------------------

The landed design, with the ring drawn and extracted back into the loop, was read by a reviewer
who read the netlists, the controller, the jitter estimate and the extraction, ran Netgen on the
merged extraction against the schematic, synthesised the controller in Yosys and timed it in
OpenSTA, and ran scratch simulations. The supply-regulated mode added to the plan was read by a
second reviewer, who ran scratch rings and regulators. The regulated variant's ring and regulator
are built with their benches, and so is its loop: pll_core_regulated, the controller at its own
pump-code scale, and the model and loop benches on it. Their rows that miss stand in
signoff/pending with their figures.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R16
     - Both flops of the Gray count's synchroniser sampled on the falling edge of ref_clk, so the
       decode, the subtraction and the compare got half a period. On ss_100C_1v60 with a 5%
       derate that path missed by 1.10 ns, and by 2.68 ns at ss_n40C_1v60.
     - high
     - The second flop samples on the rising edge, so the arithmetic gets a whole period, and the
       first still samples half a period from a locked loop's fb edges. fb_clk is constrained
       from the drawn ring's top at ff divided by 8, with 20% margin.
     - The flow bench's setup_slack, hold_slack, route_violations and flow_derate rows. The
       count's latency is unchanged (1.5 reference cycles), and the logic and model benches were
       run again on the new flop.
   * - R17
     - At ss the held phase error of 146 ps was mostly the tail of the 1.5 ns start after a fixed
       50 cycles of settling. The linear loop at fc = 1.22 MHz still held 96 ps of it in cycles 50
       to 69, so 5% less loop gain would fail the lock row.
     - medium
     - The loop bench settles for a length taken from the linear loop at the corner's fitted
       pump, filter and Kvco, until the modelled tail lies well under the detector's static
       error.
     - The loop bench at tt, ss and ff with settle_us and the held error printed, and one
       recorded run at ss with 5% less loop gain.
   * - R18
     - The drawn ring on a regulated rail gave 801 MHz at 1.71 V and 567 MHz at 1.50 V at ss,
       −40 °C, band 15. Its PMOS legs and tuning mirror need 1.1 to 1.4 V of source-gate
       voltage, which leaves a regulator about 60 mV of headroom at 1.2 mA.
     - high
     - The regulated mode gets its own core, a plain five-stage inverter ring on vreg.
     - benches/ring_regulated.sp at tt, ss and ff, each at −40 and 125 °C, in the
       regulated_range_low, regulated_range_high and regulated_band_overlap rows.
   * - R19
     - A plain ring moves by 1.9 to 4.4 GHz per volt of its supply. Tuned by vreg directly, even
       pump code 1 put fc at 3.6 to 7.8 MHz. A reference without a bandgap spreads by more than
       the tuning span, an NMOS follower leaves under 0.9 V at ss, −40 °C, and 20 nV/√Hz at vreg
       is worth 11 to 25 ps.
     - high
     - The band code sets vreg in DAC steps on a filtered reference, vtune adds a fine part with
       a gain of about 0.1, the pass device is a PMOS with an amplifier, and the regulator's noise
       allowance is 5 to 10 nV/√Hz near fc.
     - The supply bench (regulated_pushing and regulated_supply_jitter at tt, ss and ff) and the
       regulator bench's .noise. The model bench of the regulated variant (model_regulated)
       carries the regulator's noise through the measured S as its own term of the jitter estimate,
       at every corner and at −40 and 125 °C. Its rows miss at ss and 125 °C, where the regulator's
       term is 17.0 ps, and stand in signoff/pending
       (doc/notes/regulated_jitter_regulator_term.rst).
   * - R20
     - The pump code from the band step holds fc only while Kvco over the band step is flat. A
       ring tuned by switched capacitance or width would move fc by 1.75 over N at one corner and
       3.4 in all.
     - high
     - With DAC-step bands, Kvco over the band step is the fine gain over the DAC step at every
       band and corner.
     - The model bench of the regulated variant (model_regulated) at N = 8 to 14 at every
       condition and the three readings of the step, with the controller at ICP_SCALE 212, and the
       unit test of the code rule on a table whose gain rises with frequency
       (tests/test_control.py). The model bench shows the case as found: the regulator's fine
       gain is not flat over the tuning window and its ratio to the DAC step spreads by 8.5 over
       the corners, so the bandwidth and margin rows miss and stand in signoff/pending with three
       recorded attempts (doc/notes/regulated_fine_span_shape.rst,
       doc/notes/regulator_fine_gain_spread.rst).
   * - R21
     - An OR of the two rings' outputs relies on a stopped ring holding osc low, but the stopped
       bare ring holds osc high (1.800 V on the extracted ring at tt).
     - high
     - No selector. Switching rings at run time is not part of the specification, so each
       pll_core holds one ring.
     - None needed: each pll_core holds one ring (pll_core.spice and pll_core_regulated.spice),
       so there is no run-time mode to switch and no selector.

Review after the flow
---------------------

The controller routed by the stock flow, the loop settling for a length taken from its own linear
loop, the cheaper benches and the plan for the supply-regulated variant were read by a reviewer
who read the controller, the loop bench and its fit, the changed decks, the flow's constraints and
the plan, recomputed the cases with the project's linear loop, and read a clean-clone CI run of
revision 3acf1d0 with its run folders. R23 and R26 belong to the supply-regulated variant. They
are covered by its regulator bench and its ring bench, run on the schematic of revision 80add3b.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R22
     - The pump code comes from the band step, the difference of two 128-cycle counts, and each
       count falls either side of the true ratio with the fb_clk phase. At ss, 125 °C, N = 14 the
       loop locks in band 11 with a step of 10 and code 15, at fc = 1.23 MHz in the model. A step
       read one count high gives code 13 and 1.07 MHz. The benches took the step as one reading.
     - high
     - The two counts of the band step run over 256 cycles (ICP_SCALE 168), which halves a
       count's share of the step, and the lock time rises by 5.1 µs. In the clean-clone CI run of
       revision afa2a87 the unity-gain frequency lies within 1.296 to 3.287 MHz and the phase
       margin within 59.9 to 68.8° over every condition, N and reading, and the lock time within
       21.86 to 22.51 µs (doc/notes/band_step_resolution.rst).
     - The model bench's bandwidth and phase_margin rows with the step read as measured, one
       count high and one count low, at every condition and N. The logic bench's
       step_resolution case. The flow bench on the wider timer.
   * - R23
     - The regulator as planned has no hold input, so its DAC filter cannot be bypassed during
       the search, and vreg would take about 28 µs to settle after en rises.
     - high
     - The regulator takes hold. While hold is high or en is low, a follower drives the set line
       to its tap and transmission gates bypass the middle and bias line filters. The follower
       is off in lock, and its offset leaves through the set line's filter after hold falls.
     - The regulator bench (``signoff sim signoff/lulring.toml regulator --corner C``,
       schematic). settle_us is 1.19, 1.64 and 0.91 µs at tt, ss and ff against the 2 µs row.
       The band step from 7 to 8 leaves 1.18, 2.99 and 0.47 mV of vreg after four reference
       cycles, 0.27, 0.67 and 0.12 of the bench's count (1/64 of the ring's frequency), or 0.49,
       0.92 and 0.26 of a count of the search's 64-cycle window (6.25 MHz) through the bench's
       S. When hold falls, vreg moves by −2.5, −3.2 and −2.0 mV with peaks of 6.0, 5.9 and 6.2 mV, from
       a follower offset of −9.8, −9.1 and −10.3 mV.
   * - R24
     - CI is bound by the cores: in the run of 3acf1d0 the benches' wall times add up to
       16,320 s and the faults' to 2,578 s, about 160 minutes on a 2-core machine, before the
       variant adds its benches.
     - high
     - Each bench spends only what its rows need. The divider's top speed is one run at 1.25
       times the ring's top at the corner, held as a row. ring_start's stopped interval is its own
       run. The loop's comparison is made on the start transient. The duty samples reach their
       targets without a full band search. The band leg fault is caught by the band steps bench
       at vdd/2, and the pump bit fault by the pump's dc bench. In the clean-clone CI run of
       revision afa2a87 the faults' wall times add up to 559 s, but the benches' add up to
       16,674 s against 11,000 s and the run took 2,473 s against 35 minutes, so this finding
       stays open in signoff/pending (doc/notes/ci_run_time.rst).
     - Each bench's wall time from the run folders of a clean-clone CI run, with their sum, in
       the README and doc/notes/ci_run_time.rst.
   * - R25
     - The bandwidth rows are judged on the model alone. A transistor loop with 0.7 times the
       model's gain still agrees within 20% on the step, and at ss its fc would be 0.87 MHz.
     - high
     - The loop bench fits the transistors' response with the loop gain as the one free
       parameter of its linear loop, and prints the transistor loop's unity-gain frequency and its
       ratio to the model's. The fit found the transistor loop 1.3% under the model at ss, under
       the floor, and the pump reference was raised by 5.4% (doc/notes/transistor_bandwidth_ss.rst).
       In the clean-clone CI run of revision afa2a87 the transistor loop's fc is 2.33, 1.255 and
       3.29 MHz at tt, ss and ff.
     - The project row transistor_bandwidth at tt, ss and ff, and a unit test that recovers gain
       factors of 0.7 and 1.3 from responses of the linear loop. For the regulated variant the
       row regulated_transistor_bandwidth of loop_regulated at tt, which is not measured because
       the bench stops at its preset (doc/notes/regulated_loop_held_offset.rst) and stands in
       signoff/pending.
   * - R26
     - The DAC of 16 steps of 32 mV spans 0.48 V, while the reference's own ±20% moves a target of
       1.2 V by ±0.24 V, and the ring needs about 0.9 to 1.37 V for 400 to 700 MHz.
     - high
     - The string is fed from a local copy of the bias cell's beta multiplier, and vreg stands one
       vsg of the PMOS input device above the selected tap, so the reference follows the PMOS
       corner and temperature as the ring's need does. The DAC has 16 codes of about 25 mV at
       tt, and the fine gain is near 0.11 at tt.
     - The regulator bench's vreg_low (code 0 at vtune 0.5 V) and vreg_high (code 15 at
       vdd − 0.5 V) give 0.977 to 1.407 V at tt, 0.830 to 1.356 V at ss and 1.064 to 1.426 V at
       ff, schematic. The bench does not print the span needed. The ring bench on the variant
       (``signoff sim signoff/lulring.toml ring_regulated --corner C``, schematic) stands in for
       it, with band 0 at 0.5 V at or under 188.7 MHz and band 15 at vdd − 0.5 V at or over
       1050.8 MHz at every corner at −40 and 125 °C. Both benches run without mismatch.

Changes to the plan after the first loop
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Test or run
   * - The bias cell's ibias_cp is a voltage-over-resistor reference of three PMOS units, about
       16 µA at tt, in place of two units of the beta multiplier.
     - R12. Icp·R1 for a 10 µA reference lies within 0.165 to 0.197 V over the corners and
       temperatures, against a spread of 1.8 before.
     - benches/bias.sp and pfdcp_dc.sp at every corner and both temperature ends.
   * - The band search counts with the divider at 8, and the chosen band and its upper
       neighbour are counted over 128 cycles to measure the band step. The pump code is
       round(ICP_SCALE N / (8 STEP)), ICP_SCALE = 84. Since R22 the counts run over 256 cycles,
       and ICP_SCALE is 123 for the bare ring.
     - R12, and the review of the change below (D1).
     - The model bench at every condition, and the logic bench.
   * - The search ends by keeping the closer of the searched band and its upper neighbour, from
       the two counts that also give STEP.
     - The highest band under the target was kept for a while, because the closer band put the
       lock at the V-to-I's knee at ss, −40 °C (doc/notes/band_choice_knee.rst). On the extracted
       ring the upper half of a band falls short of a band step when hot, and the knee lies lower
       (doc/notes/band_upper_half_hot.rst).
     - The ring bench's band_700 and kvco_700 figures, and the model bench's band and vtune
       for each N.
   * - A manual ICP is accepted from 0.8 to 1.25 times the code the controller computes.
     - D2 below: one code is now 6 to 8 µA, and no fixed range in N holds the bandwidth.
     - Logic bench cases.
   * - The shared tuning path of ring_vco is three times a unit's length.
     - R13.
     - benches/ring.sp at every corner and temperature, and the jitter row.
   * - ring_vco tunes about ten band steps a volt, with seven tuning units a leg and its V-to-I
       referred to vdd/2; ICP_SCALE 123.
     - A held band missed its target once temperature or supply moved (band_hold_drift.rst).
     - benches/band_hold.py, tt, ss, ff.

Review of the changes after the first loop
------------------------------------------

The pump reference and the band-step code were reviewed in the same way as the plan, by a
reviewer who had no part in them, working cases through with scratch simulations.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Kvco over the band step spread by 2.3 over the conditions, and a band step of 6 to 11
       counts of 64 cycles can be off by one count. With a ring at 0.8 of the schematic at ss,
       125 °C, N = 12, a one-count error gave fc = 1.16 MHz.
     - high
     - The step is counted over 128 cycles, and ICP_SCALE is 84. R1 is 1.3 times and C2 1/1.3
       of the first plan, for the gain that the drawn ring lost
       (doc/notes/bandwidth_half_step.rst).
     - The model bench at every condition, which runs the controller's own counts, fitted to
       the extracted ring (doc/notes/loop_gain_drawn_ring.rst for the conditions it misses).
   * - D2
     - The manual ICP range of 0.6 N to 1.25 N was set for 4 µA a code. ICP = 10 at N = 8 gave
       fc = 6.25 MHz and 43° at ff, −40 °C, and the controller's own code was refused.
     - medium
     - A manual code is accepted from 0.8 to 1.25 times the auto code, or 0.4 N to 0.8 N before
       the first calibration, and the stored code is checked again at the end of every
       calibration.
     - Logic bench cases.
   * - D3
     - The bias cell takes 0.14 mW at tt, over the 0.1 mW share of bias and filter.
     - low
     - None. The loop's power stays near 2.8 mW against 9 mW, and the budget line is raised to
       0.15 mW.
     - The loop bench's power_mw.
