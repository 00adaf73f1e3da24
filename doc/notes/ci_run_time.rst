CI over its 45 minutes
======================

Seen
----

The clean-clone CI run of revision fb3da33 took 3,922 s on 8 cores, against a bound of 45 minutes
(2,700 s): 2,569 s for the benches of signoff/lulring.toml and 1,282 s for its planted faults.

Cause
-----

The benches are bound by the machine's cores, not by one long run. Their wall times in that run
add up to about 17,900 s, so 8 cores could not finish them in less than about 2,240 s. The duty
bench took 4,706 s over its 30 samples, the three loop runs about 4,300 s and the six model runs
about 2,700 s.

signoff starts the runs in the order of the rows, the specification's rows first. The loop runs
are 13th to 15th, so they start only as the ring runs end, and the project's own benches, among
them ring_start (324 to 554 s a corner), start after all 30 duty samples.

Each planted fault is judged by a signoff run of its own, which gets the machine's cores divided
by the number of faults. lulring has three, so pump_bits_reversed reran the model bench at its six
conditions on two cores, in three rounds of one model run each.

ring_vco's sign-off ran after lulring's, and the ring decks at ss and 125 °C spend most of each
operating point failing gmin stepping before source stepping converges
(doc/notes/ring_bench_run_time.rst).

Fix
---

- The model bench's ring table runs the points of a tier in three ngspice runs side by side
  (model/fit.py, TIER_RUNS), and the jitter estimate runs its kicks, its stage noise and its line
  gains with the shared paths side by side. The Verilator model builds while the fit runs.
- The divider and pfdcp_hold decks solve with KLU.
- The duty bench's band readings stop one cycle earlier (doc/notes/duty_bench_run_time.rst).
- The project's rows start with search_start and divider_low_frequency, its longest benches.
- .ci/run runs ring_vco's sign-off beside lulring's.

.. list-table:: Checks of each change, ``signoff sim`` on a machine shared with other simulations
   :header-rows: 1

   * - Change
     - Run
     - Before
     - After
     - Figures
   * - ring table in three runs, jitter runs side by side
     - model, ss, 125 °C
     - 396 to 498 s a condition in the CI run of fb3da33
     - 224 s, of which the ring table 122 s (311 s of ngspice time)
     - bandwidth 1.2299 to 2.2351 MHz, jitter 3.672 ps, as in the CI run of fb3da33
   * - KLU
     - divider, tt
     - 325 s
     - 280 s
     - identical
   * - KLU
     - pfdcp_hold, tt
     - 99 s
     - 78 s
     - hold_drift_mv 7.1e-9 and 7.5e-9
   * - model built beside the fit
     - model, tt
     - about 17 s of build after the fit
     - the build inside the fit's time
     - identical

Result
------

The clean-clone CI run of revision 0e2e4f0, with an empty HOME on the same 8-core machine, passed
every row and caught every fault, but took 4,286 s, so CI is still over its bound. lulring's
benches took 3,168 s and its faults 1,074 s. ring_vco's sign-off ended 129 s after the run began.

.. list-table:: Bench wall times from the run folders, fb3da33 and 0e2e4f0
   :header-rows: 1

   * - Bench
     - fb3da33
     - 0e2e4f0
   * - loop, a corner (its ngspice time)
     - 1,396 to 1,473 s (1,234 to 1,316 s)
     - 2,111 to 2,146 s (1,727 to 1,825 s)
   * - model, a condition
     - 396 to 498 s
     - 331 to 528 s
   * - ring, a condition
     - 137 to 269 s, and 1,047 s at ss and 125 °C with the alter deck
     - 302 to 673 s
   * - duty, 30 samples
     - 4,706 s
     - 5,996 s
   * - pfdcp, 33 runs
     - 1,328 s
     - 1,613 s
   * - ring_start, a corner
     - 324 to 554 s
     - 534 to 788 s
   * - divider, a corner
     - 340 to 399 s
     - 440 to 514 s
   * - faults, pump_bits_reversed and band_leg_as_neighbour
     - 1,282 s for all three faults
     - 749 s and 1,066 s

The loop deck did not change between the two runs, yet its ngspice time rose by about 40%, and
the duty, pfdcp, ring_start and divider benches took 20 to 40% longer, so the machine ran this
run's simulations more slowly than it ran fb3da33's. The model bench's three ngspice runs at a
time also crowd the first 900 s, while the ring runs and the start of the loop runs share the
machine with them, and the ring runs at ss and 125 °C were the longest (673 s), which delayed the
loop runs to 405 to 660 s. The model rerun of pump_bits_reversed fell from about 1,280 s to
749 s, and the faults' length is now set by the ring rerun of band_leg_as_neighbour, whose runs
at ss and 125 °C still spend most of their time in operating points.

No run separated the machine's speed from the crowding, so the share of each change in the
total is not known. What is left for the bound is the loop (three runs of over 1,700 s of
ngspice time each, on the critical path), the duty samples and the operating points of the ring
decks at ss and 125 °C, which need a start that converges without source stepping at every
mismatch sample (doc/notes/ring_bench_run_time.rst).

Second round
------------

The run of 0e2e4f0 showed that the benches are bound by the cores: from the ranges in the table
above, their wall times added up to roughly 23,000 to 24,000 s. The operating points of the ring decks were the largest share that could be
removed without a change of any figure's method. ring.sp, duty.sp and ring_drift.sp now go to
source stepping at once with a 1 pS shunt on every node, ring.sp sets band and vtune by alter in
place of reset, and divider.sp sets its clock by alter in place of reset
(doc/notes/ring_operating_points.rst).

Tried and not kept, each timed with ngspice on the decks that signoff wrote, on a machine running
other simulations:

- The loop deck at 40 ps and 56 ps a step in place of 28 ps took 25% and 40% less time over its
  first 600 ns. The 28 ps step is the fix of review finding R15, whose spur floor rises from
  −67.8 dBc to −57.3 dBc at 40 ps, so the step stays.
- vntol = 100 µV, abstol = 0.1 nA and both together left the loop's Newton iterations within 4%
  (51,900 to 54,000 over 300 ns, 4.7 a time point). trtol = 10 saved 2% of the iterations over
  600 ns, and its run took 22% less time, more than the iterations explain on a shared machine.
  Most of the loop's time (70%) is the devices' evaluation.
- ring_start at 60 ps and 80 ps a step in place of 40 ps took 16% and 21% less time, and moved
  count_error_pct at tt from 0.007% to 0.015% and −0.214%. Its first 1.01 µs, with the ring
  stopped, takes about 17% of its run, and ngspice keeps one largest step for the whole transient.
- .save of only the vectors that divider.sp reads left its run time unchanged.

.. list-table:: Bench wall times from the run folders, 0e2e4f0 and 1e2511d
   :header-rows: 1

   * - Bench
     - 0e2e4f0
     - 1e2511d
   * - loop, a corner (its ngspice time)
     - 2,111 to 2,146 s (1,727 to 1,825 s)
     - 1,743 to 1,861 s (1,370 to 1,506 s)
   * - model, a condition
     - 331 to 528 s
     - 342 to 489 s
   * - ring, a condition
     - 302 to 673 s
     - 271 to 327 s
   * - duty, 30 samples
     - 5,996 s
     - 3,492 s
   * - pfdcp, 33 runs
     - 1,613 s
     - 1,677 s
   * - ring_start, a corner
     - 534 to 788 s
     - 443 to 663 s
   * - divider, a corner
     - 440 to 514 s
     - 437 to 501 s
   * - all benches
     - 3,168 s
     - 2,562 s
   * - faults
     - 1,074 s (band_leg_as_neighbour 1,066 s)
     - 712 s (pump_bits_reversed 713 s, band_leg_as_neighbour 582 s)
   * - CI in all
     - 4,286 s
     - 3,313 s

The clean-clone CI run of 1e2511d, with an empty HOME, passed all 32 rows and caught every fault,
with the figures of the run of 0e2e4f0 within the noise of the time points (the README holds
them). It took 3,313 s, still over the 2,700 s bound. Its benches' wall times add up to 18,754 s,
about 2,340 s on 8 cores, and the three loop runs (5,400 s) are the largest part, then the duty
samples (3,492 s), the model (2,502 s) and ring_start (1,594 s). The loops started at 357 to
381 s and ended at 2,100 to 2,230 s. The faults, which follow the benches, are set by the model
rerun of pump_bits_reversed. No change to those benches was found that keeps their methods and
their figures.

Third round
-----------

The clean-clone CI run of 3acf1d0 took 2,834 s, and its benches' wall times added up to
16,320 s. Because CI is bound by the cores, the sum of the wall times of the runs, which signoff
starts eight at a time, is close to the core-seconds that the benches take, and the aim became
11,000 s for the benches and 2,000 s for the faults. The changes:

- The loop compares the model on the start transient, with the model started from the
  transistors' state, in place of a 1 ns step and 100 compared cycles
  (doc/notes/loop_start_comparison.rst). The transistor loop's gain fit then adds a 0.25 ns step
  of 20 to 34 cycles after the held cycles (doc/notes/transistor_bandwidth_ss.rst).
- The divider runs once at 1.25 times the ring's top at the corner, in place of the bisection of
  its top speed (doc/notes/divider_top_speed.rst).
- ring_start runs the stopped interval as its own transient at a 1 ns step
  (doc/notes/ring_start_seam.rst).
- The ring bench measures its band points over two cycles and ends each run at its last edge
  (doc/notes/ring_bench_run_time.rst).
- The duty samples reach their targets from a band formula fitted to two bands
  (doc/notes/duty_bench_run_time.rst).
- The band leg fault is caught by the band steps bench at vdd/2, and the pump bit fault by
  pfdcp_dc's pump_code_scale row, in place of the ring bench at six conditions and the model
  bench at six conditions.

A shorter pfdcp transient (101 ns in place of 105 ns, with steps of up to 200 ps between the
edges) took about 15% less time at tt, but moved four of the 55 phase errors of the tt samples by
3.8 to 4.3 ps, so it was not kept.

.. list-table:: Wall times from the run folders, clean-clone CI runs of 3acf1d0 and afa2a87
   :header-rows: 1

   * - Bench
     - Runs
     - 3acf1d0
     - afa2a87
   * - loop
     - 3
     - 4,600 s
     - 4,711 s (1,427 to 1,806 s a corner)
   * - model
     - 6
     - 2,188 s
     - 3,032 s (484 to 550 s a condition)
   * - pfdcp
     - 33
     - 1,484 s
     - 1,924 s
   * - duty
     - 30
     - 3,090 s
     - 1,889 s
   * - ring_start
     - 3
     - 1,349 s
     - 1,533 s (392 to 674 s)
   * - ring
     - 6
     - 1,710 s
     - 1,339 s (194 to 239 s)
   * - divider
     - 3
     - 1,068 s
     - 942 s (272 to 364 s)
   * - pfdcp_hold, logic, flow, band_steps, ring_drift, pfdcp_dc and the rest
     - 
     - 831 s, without band_steps and pfdcp_dc
     - 1,304 s (pfdcp_hold 328 s, logic 323 s, flow 302 s, band_steps 232 s, ring_drift 66 s,
       pfdcp_dc 42 s, the rest 11 s)
   * - all benches
     - 
     - 16,320 s
     - 16,674 s
   * - faults
     - 
     - 2,578 s
     - 559 s (band_search_wrong_way 307 s, band_leg_as_neighbour 211 s, pump_bits_reversed 41 s)
   * - CI in all
     - 
     - 2,834 s
     - 2,473 s

The run of afa2a87 passed all 37 rows and caught all three faults, and ended SIGNOFF PASS for
lulring and ring_vco, but it missed the 11,000 s for the benches and the 35 minutes for the whole
run. The wall times here are taken from each run folder, from the file that signoff writes as the
run starts to the last file written in it.

The pfdcp and model benches did not change their decks or their schedule between the two runs,
yet they took 30% and 39% longer, so this run's machine ran the same simulations more slowly or
more crowded than the run of 3acf1d0 did. No run separated the two. Scaled by that factor, the
benches would add up to about 12,000 to 13,000 s on the machine of 3acf1d0.

In a separate sign-off run of the working tree (not a clean clone) on the same machine, beside
three other simulations, the model bench spent about 570 s of ngspice time on the ring table and
273 s on the jitter estimate at tt and 125 °C, with a wall time of 446 s, because both run three
ngspice runs side by side inside the run folder. The model bench's core-seconds are therefore
about twice its wall times, and its 3,032 s of wall time stand for about 5,000 core-seconds. The
loop's three runs are each one ngspice run of 1,050 to 1,380 s of its own analysis time after
about 200 s of fit and preset runs. What is left for the aim is in these two benches: the ring
table's 208 points at every one of the six conditions, the jitter estimate's three runs, and the
loop's settling, which takes 77 to 143 reference cycles at a 28 ps step.

Tried and not kept: the model bench's ring table on a vtune grid of 0.2 V in place of 0.1 V, in a
copy of the tree at ss and 125 °C (``signoff sim signoff/lulring.toml model --corner ss --at
temp=125``). It measured 112 points in place of 208, in 196 s of ngspice time, but the grid's
points then fall between the window's ends (0.3 to 1.41 V in steps of 0.185 V), and the jitter
estimate stopped with "band 11 covers 673.5 to 698.3 MHz in the window, not 700 MHz". A coarser
table needs grid points on the window's ends, and a comparison of every bandwidth and phase margin
against the 0.1 V table, before it can serve.

Fourth round
------------

After the run of afa2a87 the model bench's ring table was the largest share that no review
finding fixes: 208 to 224 points at each of the six conditions, about 570 s of ngspice time a
condition on the CI machine. Three changes to its schedule were kept. Each changes the time points
of the table's runs and none changes a method.

- Each point reads its window from 1.5 cycles after its kick, in place of 2 (STARTUP_CYCLES).
- The two points nearest each divider target run 16 cycles, in place of 32 (DIVIDER_CYCLES).
- The table holds only the grid points over the tuning window, from the last point at or below
  0.5 V to the first at or above vdd − 0.5 V, which is 9 points a band at tt and ss and 10 at ff
  in place of 13 and 14. The probe still runs over the whole grid, so the points kept keep their
  estimates and time steps. The jitter estimate reads the table inside the window only, and the
  linear loop at the locked vtune, which the model's assertions hold inside the window. The
  model's ring holds the table's end value for a vtune outside it, which it can reach only before
  lock.

The loop bench's fit of the preset band uses the same schedule, so its six points take the first
two changes.

Each change was first checked on the table decks that earlier model runs wrote at ss, 125 °C and
ff, −40 °C, with 12 points each run again by ngspice outside signoff. A window from 1.5 cycles read
the frequencies −378 to +671 ppm from those of the window from 2 cycles, where a 1% change of the
time step alone moved them by −358 to +518 ppm. Cut to their first 16 cycles, the divider points of
the same runs gave mean divider delays within 0.4 ps of the 32-cycle runs. The model was then run
for N = 8 to 14 on the fit files of those two runs and of the tt and ff, −40 °C runs below, with
the points outside the window taken out, and it gave the same lock times, bands, band steps, codes,
locked vtunes, bandwidths and phase margins as on the whole table.

.. list-table:: Times, ``signoff sim signoff/lulring.toml BENCH --corner C [--at temp=T]`` on a machine shared with other simulations, schematic blocks with the extracted ring
   :header-rows: 1

   * - Run
     - Before
     - After
   * - model, tt, −40 °C, ring table
     - 208 points, 58,054 steps, 250 s of ngspice time
     - 144 points, 33,260 steps, 179 s
   * - model, tt, −40 °C, whole bench
     - 187 s
     - 174 s, with 100 s of analysis in the jitter estimate against 89 s before, so the machine
       was busier
   * - model, ss, −40 °C, ring table
     - 208 points, 58,209 steps, 268 s of ngspice time
     - 144 points, 33,334 steps, 153 s
   * - model, ss, −40 °C, whole bench
     - 206 s
     - 162 s
   * - model, ff, −40 °C, ring table
     - 224 points, 61,748 steps, 304 s of ngspice time
     - 160 points, 36,401 steps, 181 s
   * - model, ff, −40 °C, whole bench
     - 241 s
     - 174 s
   * - model, ss, 125 °C, ring table
     - 208 points, 56,964 steps, 240 s of ngspice time
     - 144 points, 32,617 steps, 138 s
   * - model, ss, 125 °C, whole bench
     - 176 s
     - 143 s
   * - loop, tt, fit of the preset band
     - 6 points in 30.4 s, fit 52.7 s
     - 6 points in 19.8 s, fit 41.3 s
   * - loop, tt, whole bench
     - 903 s, of which 750 s the closed loop
     - 887 s, of which 742 s the closed loop

The table's frequencies moved by 118 ppm rms (at most 443 ppm) at tt, −40 °C and by 223 ppm rms (at
most 754 ppm) at ff, −40 °C, and the true band steps at tt, −40 °C at the precharge vtune by at
most 0.06 counts. The bandwidths and margins at an unchanged code moved as follows.

.. list-table:: Model bench figures before and after, N = 8 to 14
   :header-rows: 1

   * - Condition
     - Bandwidth at the same code
     - Phase margin at the same code
     - Other figures
   * - tt, −40 °C
     - −0.47% to +0.25%
     - −0.04° to +0.09°
     - lock_us 21.865 µs and bands unchanged, jitter_ps 3.381 and 3.379 ps
   * - ss, −40 °C
     - −1.22% to +0.17%
     - −0.03° to +0.07°
     - lock_us 21.865 µs and bands unchanged, jitter_ps 3.044 and 3.046 ps
   * - ff, −40 °C
     - −0.60% to +0.65%
     - −0.08° to +0.08°
     - bands unchanged, lock_us 21.865 µs, or 22.505 µs at N = 9, 12 and 14 after, jitter_ps 4.187
       and 4.193 ps
   * - ss, 125 °C
     - −0.88% to +0.25%
     - −0.04° to +0.03°
     - lock_us 21.865 µs and bands unchanged, jitter_ps 3.540 and 3.562 ps

The largest move, −1.2% at ss, −40 °C and N = 13, is at 0.69 V, where the table bends most. Its
Kvco moved by −1.3%, and noise of 120 ppm rms on the table's points gives 0.2 to 1.9% rms on a
bandwidth, depending on the band's slope. The model's band step moved by one count at N = 9 and 12
at tt, at N = 9 at ss, −40 °C, at N = 11 at ss, 125 °C and at N = 8, 12, 13 and 14 at ff, because
the model counts with the fb_clk phase as the controller does, while the true steps at tt moved by
under 0.06 counts. The readings a count high and low span such a move. The judged ends over all
readings moved from 2.4842 to 3.0295 MHz to 2.4867 to 3.0257 MHz and from 60.44° to 60.46° at tt,
−40 °C, from 1.4829 to 2.6403 MHz to 1.4649 to 2.6378 MHz and from 61.70° to 61.72° at ss, −40 °C,
and from 2.4726 to 3.2872 MHz to 2.4747 to 3.2837 MHz and from 59.93° to 59.95° at ff, −40 °C, and from
1.2964 to 2.3545 MHz to 1.2850 to 2.3558 MHz and from 62.85° to 62.84° at ss, 125 °C. The lowest
bandwidth at ss, 125 °C (N = 14) stays 0.085 MHz over its 1.2 MHz floor.

At ff the model's lock indicator asserted one count window later at three ratios. The model run on
the earlier table with 150 ppm rms of seeded noise on its points did the same at one ratio in three
of five draws, and with the later divider delay alone it did not move, so this is the noise of the
points.

The loop at tt changed only in its model figures: bandwidth_mhz from 2.02678 to 2.02621,
loop_gain_ratio from 1.14417 to 1.14451 and model_error_pct from 13.47% to 13.73%, with
transistor_bandwidth_mhz at 2.30722 MHz in both.

The table's steps fell by 41 to 43% at the four conditions. Taken on the 570 s of ngspice time a
condition that the table spent in the run of afa2a87, this is about 170 to 250 s a condition, or
roughly 1,000 to 1,500 core-seconds over the six conditions, and about 10 to 30 s a corner from the
loop's fit. The aim of 2,500 core-seconds is therefore missed. No clean-clone run was made.

Tried and not kept:

- A 0.2 V grid with points on the window's ends. On the table of the tt, −40 °C run above, read at
  every other point (0.3, 0.5 to 1.3 and 1.5 V), all seven bandwidths at the locked band, vtune
  and code fell by 4.1 to 4.6% and the margins rose by 0.56 to 0.74°, against 0.2 to 0.4% rms from
  the time points. The tables of the earlier runs at ss, 125 °C and ff, −40 °C gave −7.1 to +1.0%.
  The coarser grid's slope misses the table's bend near the lock, so it cannot serve.
- A window from one cycle after the kick. It read −84 to −419 ppm at ss, 125 °C, slow at each of
  the six points tried.
- A time step for 1.15 times the estimate in place of 1.3. It saved 10% of the steps, but read the
  frequencies −90 to −1,002 ppm low, about 55 steps a cycle in place of 62.
- Source stepping in place of gmin stepping for the pump table's operating points
  (gminsteps=0). The table took 47.5 s against 11.3 s in a scratch run at tt, −40 °C, with
  currents within 0.002%.
- Shorter ring runs for the loop's band search. In the loop's 60 ns runs at ss the ring still
  drifts by 20 to 80 ppm between the runs' halves, so a window of 20 to 40 ns reads +6 to +37 ppm
  over the 20 to 60 ns window. A preset read high by that much would move the start, so it was not
  run in the bench.

Fifth round, with the regulated variant
---------------------------------------

The clean-clone run of revision e49de19 (``bash .ci/run`` with an empty HOME, 8 cores) took
3,402 s and ended SIGNOFF PASS for lulring (46 of 46 rows, 4 of 4 faults) and for ring_vco. Its
benches' wall times, from their run folders, add up to 21,836 s, of which the bare variant's take
14,139 s and the regulated variant's 7,697 s, and the faults' to 1,368 s. So the 11,000 s of the
bare benches, the 4,000 s that the regulated benches may add, the 35- and 45-minute bounds and
the 30-minute aim are all missed. Only the faults' 2,000 s is met.

The bare benches fell from 16,674 s in the run of afa2a87 to 14,139 s. The loop fell from 4,711 to
3,949 s and the model bench from 3,032 to 2,197 s with the cut ring table of the fourth round, and
the duty bench from 1,889 to 1,600 s. Run to run, the loop's and pfdcp's times also follow how much
else shares the machine.

.. list-table:: Regulated benches in the run of e49de19
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time a run
     - Sum
   * - duty_regulated
     - 30
     - 84 to 349 s
     - 5,294 s
   * - ring_regulated
     - 6
     - 150 to 397 s
     - 1,610 s
   * - regulator
     - 3
     - 102 to 145 s
     - 365 s
   * - supply
     - 3
     - 81 to 140 s
     - 339 s
   * - ring_drift_regulated
     - 1
     - 89 s
     - 89 s

The regulated duty bench is two thirds of the variant's cost. Each of its runs waits 25 ns for the
regulator to take up the ring's current and for the restorer's coupling capacitor, about 60% of
a run's simulated time at 550 MHz, and every search run is a full duty run at 125 steps a cycle. At ff and
−40 °C its targets take up to eight runs (regulated_duty_search). Search runs read at 50 steps a
cycle with only the 15 ns that the frequency needs, followed by one duty run at the found vtune,
would by a count of time steps take about half of that. That change is to the shared duty body, which the bare bench runs
too, and was not made or run.

Sixth round, with the regulated loop
------------------------------------

The clean-clone CI run of revision eba7d18 (empty HOME, 8 cores) took 4,347 s and ended SIGNOFF OPEN
for lulring, with every failed row on the pending list, and SIGNOFF PASS for ring_vco. The benches'
wall times add up to 25,318 s and the faults' to 1,046 s. Against the run of e49de19 the regulated
loop added model_regulated (791 s, two of its six runs stopping early at the filter fit) and
loop_regulated (95 s, stopped at its preset), and the logic and flow benches now run at both
pump-code scales (555 s against 306 s, and 474 s against 276 s). The other benches took 5 to 15%
longer on a machine that ran more of them at once. No bench was made cheaper in this round, so the
run is over the 50-minute bound, and the regulated duty bench (5,829 s) remains the largest saving
in reach (Fifth round).

Seventh round, with the band hold bench
---------------------------------------

The clean-clone CI run of revision 19e2b13 (empty HOME, 8 cores) took 4,197 s. The benches' wall
times add up to 25,768 s and the faults' to 869 s. The band hold bench added 1,144 s over its three
corners, and ring_start took 2,029 s against 1,547 s, most of it in its settled run at ss, which
failed its operating point in that run (ring_start_extraction_order.rst). The duty bench took
2,400 s against 1,841 s on the ring with seven tuning units. The regulated duty bench took 5,135 s
against 5,829 s with no change to it, so the machine's load moves a bench by 10% or more between
runs, and the duty bench's rise was not split between the two. No bench was made cheaper in this
round, so the run is over the 50-minute bound.

The clean-clone CI run of revision 27e8e8f, with the start deck's hold and the regulated core's
pump cells of 6.9 µA, took 3,722 s and exited 0. Its benches' wall times add up to 22,999 s and
the faults' to 742 s, with ring_start at 1,800 s and model_regulated at 629 s, two of its runs
stopping at the filter fit again.
