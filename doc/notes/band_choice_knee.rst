Lock point at the knee of the V-to-I
====================================

Seen
----

After the shared tuning path was lengthened for flicker, the ring bench at ss, −40 °C chose band
14 for 700 MHz, because its vdd/2 frequency (718 MHz) was 1 MHz closer than band 13's (681 MHz).
700 MHz then lay at vtune = 0.61 V, where the gain was 55 MHz/V against 138 MHz/V in the upper
half of the same band, and the loop's unity-gain frequency would have fallen to about 0.7 MHz.

Cause
-----

The V-to-I is a source-degenerated NMOS whose threshold at ss and −40 °C sits near the bottom of
the window, so every band's tuning curve is convex: at ss, −40 °C the lower half of band 13 gains
27 MHz and the upper half 49 MHz. Choosing the closer of two bands at vdd/2 puts the lock point
in the lower half about as often as in the upper, and the band step that sets the pump code
measures neither half.

Fix
---

The search keeps the highest band whose count at vdd/2 is at or below the target, and no longer
compares it with its upper neighbour. The lock point then lies between vdd/2 and one band step
above it, in the upper half of the window, where the gain is high and tracks the band step. The
upper half of every band covers one band step with room to spare at every corner and temperature
(at ss, −40 °C band 13 reaches 730 MHz at vdd − 0.5 V against band 14's 718 MHz at vdd/2). The
two bands are still counted, over 128 cycles, to measure the step for the pump code.

On the extracted ring the closer-band choice is back (doc/notes/band_upper_half_hot.rst), because
the upper half of a band no longer covers a whole band step when hot. The knee now sits lower: at
ss and −40 °C the lowest lock point of the model bench, N = 13 in band 12, lies at 0.69 V, where
the fitted gain is 77 MHz/V against about 110 MHz/V at vdd/2.
