Band chosen hot, used cold
==========================

Seen
----

The clean-clone CI run gave band_temperature_drift = −0.02% at tt: band 8, chosen at 125 °C, leaves
700 MHz 0.02% above its window at −40 °C (margin_hot_to_cold_pct). From cold to hot the margin is
+2.6%. The row had been met at +6.2% with the closer-band search.

Cause
-----

The search now keeps the highest band whose vdd/2 frequency is at or below the target, so the
lock lies in the upper half of the band (doc/notes/band_choice_knee.rst). The ring slows by about
12% from 125 to −40 °C at tt, and a band locked in its upper half hot has less window left above it
for that than a band locked near vdd/2.

Fix
---

Not fixed yet. The row stands in signoff/pending with its figure. The drawn ring's band plan,
which must be set again in any case, is where the window above the lock point is to be widened.
With auto_recal set, a loop that loses lock restarts its calibration, which would choose band 9
cold; that path was not run for this case.

On the extracted ring, re-centred for its wiring, the row is met at tt: band 7 chosen hot and
band 8 chosen cold leave 700 MHz +0.54% inside the other temperature's window (signoff sim
ring_drift --corner tt), so the row has left signoff/pending. The margin is small, and the
upper-half shortfall that doc/notes/band_upper_half_hot.rst describes is the same bending.
