Supply-induced jitter through the loop's high-pass
==================================================

Seen
----

The architecture puts the bare ring's jitter from 1 mV rms of white vdd noise (10 kHz to 100 MHz)
at about 8 ps for a pushing of 0.48 GHz/V and fc = 2 MHz. The supply bench measured that pushing
at tt (480.4 MHz/V) and gave bare_supply_jitter_ps = 13.9 ps.

Cause
-----

The figure of about 8 ps is that of an ideal high-pass at fc, K² S_v (1/fc − 1/100 MHz), which gives
7.7 ps. The bench takes the high-pass |1 − T(f)|² from model/loop.py with the filter as filter_ac
measures it at the corner (R1, C1, C2, R3 and C3, with 0.1 pF on vtune) and the loop gain set for
fc = 1.2 MHz. That loop passes more than the ideal high-pass, because |1 − T| peaks near fc and
falls only as f² below it. With the tt filter at fc = 2 MHz (phase margin 67°, peaking 2.0 dB) the
same pushing gives 11.2 ps, and at 1.2 MHz (phase margin 68°, peaking 1.2 dB) 13.9 ps.

Fix
---

Nothing in the design changes. The bench keeps the loop's own high-pass at the 1.2 MHz floor, where
the jitter from a white frequency noise is largest over the bandwidth range. The pushing that the
supply_jitter row allows is therefore lower than the architecture's estimate suggests. The
regulated variant meets 1 ps only with K(f) under about 35 MHz/V across the band around fc.
