Model fit does not finish its ring table on the drawn ring
==========================================================

Seen
----

With the extracted ring in lulring.toml, the model bench at tt (both temperatures) and the loop
bench at tt stopped in model/fit.py with "a ring point failed 3 times" at tier 4 of the ring
table. At tt and −40 °C that tier ran band 0 alone at vtune 0.3 to 0.7 V, where the ring ran at
about 212 MHz (a 4.7 ns period on osc) with hardly any tuning, while the time step was set for an
estimate of about 160 MHz, too coarse for 50 steps a cycle of the frequency seen.

Attempts
--------

1. Drop the shrink factor that the fit applies to a point after a window with no whole period once
   the point's frequency has been seen. The second model run at tt stopped in the same way.
2. Take a lone band's frequency from osc after a window with no whole period. The third run at tt
   stopped in the same way at both temperatures, and the change was not kept.
3. Replay the failed run's files through the fit with a trace of every window (tt, −40 °C). This
   found the cause below, and the fix below finished the table in one tier.

Cause
-----

The fit stepped down through the bands inside one transient per vtune, with guards of 0.25 ns and
0.16 ns for each unit a change turns on, which held on the schematic ring. On the drawn ring a
band change takes over 5 ns to settle. The select lines are driven by minimum gates in the ring's
logic strip and now carry their drawn wiring, so from band 8 to band 7 sel3 fell 6 ns after band3
while sel0 to sel2 rose within 2 ns, and for 4 ns the ring ran above both bands (696 MHz to a
peak of 825 MHz, settling at 650 MHz at vtune 0.9 V). Windows of 1.2 cycles after the guard timed
these passing periods, which put band 7 above band 8. The next tier's estimates, drawn as straight
lines through the two nearest measured bands, then rose as the band fell (band 0 at 1.8 GHz), and
every later tier missed.

Fix
---

Each point of the table runs alone from its own operating point with its band held, so no band
change is timed. The estimates are drawn between the nearest known bands, with the band 0 and 15
probes standing for the ends, so none leaves the probes' span. The time step and window allow the
frequency to be 1.3 times off its estimate (1.05 once seen), and the two points nearest each
divider target run 32 cycles, so that the divider's delay is still seen. At tt and −40 °C on the
extracted ring the table took one tier, 208 points, 71,651 steps and 284 s, with estimates off by
−0.6% to +11.3%.

The select lines' drivers are slow but harmless in the product, where the band search waits four
reference cycles (80 ns) after each band change before it counts; they are left as drawn.
