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
