Upper half of a band short of a band step when hot
==================================================

Seen
----

On the extracted ring the model bench at tt and 125 °C locked N = 11 in band 3 at vtune 1.42 V
and N = 12 at vtune above 1.3 V, outside the tuning window of 0.5 V to vdd − 0.5 V, and the
model's vtune_window assertion stopped the bench (signoff sim model --corner tt). At ss and
125 °C N = 11 and 13 locked at 1.23 and 1.26 V against the window's top of 1.21 V
(signoff sim model --corner ss). At −40 °C every N locked inside the window at both corners.

Cause
-----

The search keeps the highest band whose count at vdd/2 is at or below the target, so the lock
lies between vdd/2 and one band step above it (doc/notes/band_choice_knee.rst). That needs the
upper half of every band to reach its upper neighbour's vdd/2 frequency. In the fitted table at
tt and 125 °C it falls short at every band by 1 to 2%: band 3 reaches 542 MHz at 1.3 V against
band 4's 550 MHz at 0.9 V, band 5 641 against band 6's 651 MHz. The drawn ring's tuning curves
flatten in their upper half when hot, while the band step keeps its size, and a target that sits
just under a band's vdd/2 frequency counts one over it and falls to the band below. N = 11 at
550 MHz is such a target.

Fix
---

Two changes were tried on the extracted ring.

1. Tuning legs at half the current density, to keep the upper half's gain when hot
   (doc/notes/tuning_leg_density.rst). The upper half gained about a quarter more at ss and
   125 °C, short of the half that the gap needs, and band_temperature_drift failed, so the ring
   was left as it was.
2. The controller keeps the closer of the searched band and its upper neighbour, as the search was
   first planned. STEP is still counted between the two, so the pump code is unchanged. The lock
   then lies within half a band step of vdd/2, and each half of a band must cover half a step.
   On the fitted tables the smaller half covers 0.61 of a step (ss, 125 °C, upper half) and
   0.63 of a step (ss, −40 °C, lower half). The knee of doc/notes/band_choice_knee.rst has moved
   down on the extracted ring: at ss and −40 °C the half-step point below vdd/2 lies near 0.69 V,
   where the gain is still 77 MHz/V.

With the second change the model bench ran to the end at tt and ss at both temperatures, and every
N locked inside the window (signoff sim model, one corner at a time).
