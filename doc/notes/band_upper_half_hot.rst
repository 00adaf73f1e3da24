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

Not fixed. The rows that the model bench reads stand in signoff/pending. A search that keeps a
band counting one over the target would cover gaps up to 1.6%, which is not enough margin over the
1.5% seen here, and would move lock points into the lower half where the gain is lowest at ss and
−40 °C. The fix belongs to the band plan: more tuning per band against the band step (a larger
V-to-I gain or a smaller unit), set on the extracted ring at every corner, which also widens the
window that band_temperature_drift needs.
