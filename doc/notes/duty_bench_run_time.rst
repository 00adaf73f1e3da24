Run time of the duty bench
==========================

Seen
----

The duty bench was the costliest bench in CI (4,706 s of CPU over 30 runs). A nominal run at tt
contains 26 transients (19,175 time points) and took 142 s. Every transient operating point needed
Newton, dynamic gmin stepping and then true gmin stepping, about 1,440 iterations and 1.1 to
1.5 s. In a copy of the tt deck, a search transient took about 2 ms a time point.

Cause
-----

Operating points take about 40% of a run and time points the rest, and most of the points are in
the duty runs at 125 steps a cycle. No operating-point option helped. With gminsteps=0, noopiter,
spice3 gmin stepping, gminfactor=2, itl1=400 or the sparse solver it took 0.9 to 2.1 s. A larger
gmin or rshunt converged faster, but moved the divider's floating nodes to another state (x0.delayed
at 0.63 V or 0.90 V in place of 1.17 V).

Each band reading runs at 50 steps of its guessed cycle. Its guess comes from the last band read,
so a reading's step depends on the order of the search. The frequency then moves by about 0.03%
for every 4 steps a cycle (band 3 at tt read 477.00, 477.15 and 477.42 MHz at 46, 50 and 55
steps of a 500 MHz guess). A search that reads the predicted band and its neighbours chose the
same bands at tt and ss, but it read band 4 at tt as 532.60 MHz against 531.67 MHz from the binary
search, which read it at 42 steps a cycle. The first duty run at 550 MHz then came within 1% of
the target (555.18 MHz), so the secant retry was skipped. duty_vtune_550 moved from 0.9951 to 1.0213 V
and the frequency from 550.86 to 555.16 MHz. At ss the same deck moved duty_vtune_500 by 2.6 mV.
Sharing one transient between the vdd/2 and top readings has the same hazard, because the
top reading would no longer run at 1.05 times the vdd/2 frequency.

Fix
---

The binary search, its guesses and the duty runs are kept as they are. Each band reading stops
after 7 cycles of its guess in place of 8. Its sixth rising edge comes before that unless the band
is about 30% slower than its guess, and the time step does not depend on the stop time, so
the readings are the same. Times are from ``signoff sim signoff/lulring.toml duty --corner C
--samples 0`` on one core each, on a machine shared with other simulations.

.. list-table:: Nominal runs, before and after
   :header-rows: 1

   * - Corner
     - Time points
     - CPU time
     - Figures
   * - tt
     - 19,175 and 18,358
     - 142 s and 122 s
     - identical
   * - ss
     - 16,089 and 15,085
     - 223 s and 180 s
     - identical
   * - ff
     - 21,253 and 20,352
     - 182 s and 142 s
     - identical

The time points fell by 4 to 6%, and the rest of the change in CPU time is load on the machine.
No mismatch sample was run, because signoff sim takes --samples 0 or 2 and more.

Source stepping at once saved about 40% of a sample at ss, where most operating points fail both
kinds of gmin stepping, and the deck later took it with a 1 pS shunt on every node
(doc/notes/ring_operating_points.rst).

Band formula in place of the search
-----------------------------------

After the change of options the band readings were still 15 to 19 of the 26 to 27 transients of a
sample. In a copy of the old deck that printed ngspice's analysis times (rusage), sample 1 at tt
spent 64 s on its 16 band readings (4.0 s each) and 72 s on its 10 duty runs (7.2 s each), and
about 1 s of each transient went to its operating point. Each sample now reads only two bands at
vdd/2: band 8, and the band that band 8 puts nearest 400 MHz when the frequency is taken as linear
in the code plus four steps of floor. These two readings fit the band formula of the sample, in
which the vdd/2 period of band b is a fixed delay plus a part inverse to the stage current,
``t0 + t1/(b + 4.2)``. With a floor of 4.2 band steps the formula came within 0.9% of every vdd/2
reading from 400 to 700 MHz that the binary search made in the first two samples at tt, ss and ff,
where a line through the same two bands was up to 4.4% off.

Each target frequency takes the band whose vdd/2 frequency by the formula is nearest to it, which
is the band that the controller keeps (doc/notes/band_upper_half_hot.rst), and a vtune from the
rest of a band step at 3.5 steps a volt. The duty run (125 steps a cycle, settled after 3 cycles,
4 measured cycles) and the duty measure are unchanged. A run more than 1% off its target is
repeated with a step on vtune, first at the gain of its half of the window and then by secant
through the last two runs, four runs at most. A step out of the window goes on in the next band.
The last run of a target sets the ratio of its band to the formula, and the next target scales
the formula by the ratio of the nearest band that has one. A run at least 50 mV from vdd/2 that
no secant has paired sets the gain of its half of the window instead. A target still more than
1% off after four runs prints duty_pct = failed, and so does every target when a seed reading
fails or band 8 reads slower than the lower seed. No new failed measure is expected, so the
bench's may_fail list stays as it was.

The old and new decks ran side by side at each corner, samples 1 and 2 of the row, each as
``signoff sim CONFIG duty --corner C --samples 2 -j 1`` with CONFIG a copy of
signoff/lulring.toml that points at the deck of revision e8d2204 for the old runs. The times are
wall times of one run, from the run folder's file times, on the 8-core machine shared with other
simulations.

.. list-table:: Samples 1 and 2, old and new deck
   :header-rows: 1

   * - Corner
     - Transients a run
     - Duty runs a run
     - Wall time a run
   * - tt
     - 26 and 9
     - 10 to 11 and 7
     - 118 to 119 s and 49 s
   * - ss
     - 26 to 27 and 9
     - 7 to 8 and 7
     - 109 to 117 s and 63 to 64 s
   * - ff
     - 27 and 12
     - 12 and 9
     - 157 to 193 s and 75 to 88 s

.. list-table:: Figures of samples 1 and 2, old and new deck
   :header-rows: 1

   * - Corner
     - duty_pct
     - Bands
     - vtune
     - Worst offset of duty_frequency
   * - tt
     - 48.34 to 49.37% and 48.33 to 49.31%
     - 1 to 7 and 2 to 7
     - 0.972 to 1.071 V and 0.778 to 1.040 V
     - 0.93% and 0.60%
   * - ss
     - 47.87 to 49.52% and 47.84 to 49.27%
     - 2 to 11 and 3 to 11
     - 0.862 to 1.210 V and 0.710 to 0.976 V
     - 1.36% and 0.93%
   * - ff
     - 48.77 to 49.55% and 48.76 to 49.55%
     - 0 to 4 and 0 to 5
     - 0.956 to 1.191 V and 0.870 to 1.067 V
     - 0.86% and 0.81%

Where both decks used the same band (30 of the 42 points), duty_pct moved by at most 0.035
points. Where the nearest band is the upper neighbour of the old one, vtune lies in its lower half
and duty_pct moved by −0.49 to +0.12 points (400 MHz at tt, 400, 550 and 650 MHz at ss, 500,
650 and 700 MHz at ff). The old deck read sample 1 at ss at 394.5 MHz for 400 MHz, with vtune at
the window's top of 1.21 V, and vtune stopped there at 550 and 650 MHz as well. The new deck
keeps vtune between 0.71 and 0.98 V at ss.

At tt and ss every target was reached by its first duty run. At ff, where a band step is about
75 MHz, 400 and 500 MHz took a second run in both samples, and band 8 is read twice because it
runs more than 20% faster than its first guess. The gain of the window's halves differs with the
corner (about 3.5 steps a volt at tt, 2 to 2.8 above vdd/2 and 3 to 3.7 below it at ss, about 4
at ff), and the first run of each half takes 3.5.

The seven duty runs are now most of a run. At 7.2 s each they alone are 37% of the old run at tt,
and 43% with the two band readings, so the deck cannot fall to a third of its old time while the
duty run stays as it is.

The 30 runs of the CI row took 3,090 s before. The new runs took 48% of the old ones over the
three corners (194 s against 407 s for one sample of each), so the row should take about 1,500 s.
Samples 3 to 10 at each corner were not run, and neither was the CI job.
