Flicker of the shared tuning path
=================================

Seen
----

The first jitter estimates gave 12.2 ps at tt, −40 °C with the loop at fc = 1.2 MHz, over the
12 ps stretch row, and 11.4 ps at ff, 125 °C. The V-to-I term alone was 8.8 ps, most of it from
xnvtd0 and xnvtd1, each −96.6 dBc/Hz at 1 MHz on the free-running ring, then xnbleed at
−105.6 dBc/Hz.

Cause
-----

The tuning path's diode, mirror and level-shift devices were 0.35 µm long, the length of the
stage's own units, and their flicker is common to all five stages, so it reaches the ring's
frequency whole.

Fix
---

xnvtd, xpvtm and xpvt are 1.05 µm long and xnbleed 3 µm. Three times the length with three times
the width cut the ring's gain by 28% in a scratch run, because the short stage legs no longer
mirror the long diode one to one, so xnvtd is 2.2 µm wide instead of 3 µm, which keeps the gain
within a few percent. In scratch runs of the jitter estimate at fc = 1.2 MHz this took tt, −40 °C
from 12.2 to 9.8 ps and ff, 125 °C from 11.4 to 8.9 ps. The band and floor mirrors' reference
(xnnr, xpra, xnm1, xpnr) still gives 3.7 to 4.6 ps at fc = 1.2 MHz, over the 3 ps that the plan
allows that path there, and 1.3 to 2.6 ps at the loop's own fc of 1.7 to 3.0 MHz in the model bench.
