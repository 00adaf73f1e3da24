Model fit does not finish its ring table on the drawn ring
==========================================================

Seen
----

With the extracted ring in lulring.toml, the model bench at tt (both temperatures) and the loop
bench at tt stopped in model/fit.py with "a ring point failed 3 times" at tier 4 of the ring
table. At tt and −40 °C that tier ran band 0 alone at vtune 0.3 to 0.7 V, where the ring ran at
about 212 MHz (a 4.7 ns period on osc) with hardly any tuning, while the time step was set for an
estimate of about 160 MHz, too coarse for 50 steps a cycle of the frequency seen.

Cause
-----

Not found yet. The shrink factor that the fit applies to a point after a window with no whole
period stayed on the point after its frequency had been seen, which holds the estimate under the
frequency. Dropping that factor once a frequency is seen (model/fit.py, ring_table) did not clear
the failure in a second model run at tt, so some other point or another path of the estimate is
still wrong. A third run at tt that also took a lone band's frequency from osc after a window
with no whole period stopped in the same way at both temperatures, and that change was not kept.

Fix
---

Open. The rows that the model and loop benches read stand in signoff/pending until the fit finishes
on the extracted ring.
