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

Not fixed. The rows stand in signoff/pending with their figures. The fix is the same as for the
band plan: a V-to-I whose gain holds over the window when hot, and a band step that leaves the
pump code room at ss, set on the extracted ring.
