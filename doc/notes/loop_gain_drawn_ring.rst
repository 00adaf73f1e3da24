Loop gain on the drawn ring at ss and at ff hot
===============================================

Seen
----

With the model fitted from the extracted ring (signoff sim model, one corner at a time), the
unity-gain frequency at ff and 125 °C fell to 1.11 MHz at N = 12, under the 1.2 MHz floor, with
band 2 locked where its gain is 111 MHz/V, while N = 8 in band 0 had 236 MHz/V. The transistor
loop at ss, 125 °C and 1.71 V (signoff sim loop --corner ss) measured a band step of 10 counts,
set the pump code to its top, 15, and left a phase error of 211 ps over the held cycles against
150 ps. At tt the loop held 63 ps.

Cause
-----

The controller sets the pump code from the band step that it counts, which follows the average
gain of a band. On the drawn ring the tuning curves bend more when hot: the gain at a lock point
in the upper half of a band is half the gain at the lower half of another, so a code set from the
band step leaves the bandwidth spread by about 2 over N. At ss and 125 °C the band step itself is
small, and the code, which would need about 16, stops at 15. The same bending leaves the upper
half of a band short of a band step (doc/notes/band_upper_half_hot.rst).

Fix
---

Three changes were tried, each run on the extracted ring.

1. Tuning legs at half the current density, for more gain in the upper half when hot
   (doc/notes/tuning_leg_density.rst). Not kept, because band_temperature_drift failed.
2. The closer of the searched band and its upper neighbour, so that no lock lies more than half
   a band step from vdd/2 (doc/notes/band_upper_half_hot.rst). At ff, 125 °C, N = 12 now locks
   in band 3 near vdd/2. Two lock points at ss stayed under 1.2 MHz.
3. R1 1.3 times larger and C2 1.3 times smaller, for 1.3 times the loop gain everywhere
   (doc/notes/bandwidth_half_step.rst).

With the second and third, the model bench met lock_time, bandwidth, phase_margin and jitter at
tt, ss and ff at both temperatures, and the transistor loop at ss held 146 ps against 150 ps
(signoff sim model and loop, one corner at a time). The margin at ss is small in both.
