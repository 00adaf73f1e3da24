Regulated ring too slow at twice the minimum length
===================================================

Seen
----

In scratch transient decks of a plain five-stage ring on vreg (schematic, osc loaded by
clock_buffer, divider and 8 fF), a ring of l=0.3 (pfet w=4, nfet w=2) ran at 354 MHz at ss,
−40 °C and vreg = 1.4 V, and at 482 MHz at tt, 25 °C and 1.4 V. At 0.8 V and tt it hardly
oscillated. A ring of l=0.22 (pfet w=16, nfet w=8) needed about 1.38 V for 700 MHz at ss, −40 °C.
The regulator holds vreg up to about 1.5 V at 1.71 V.

Cause
-----

The pfet threshold rises in the cold, and at ss and −40 °C the stage pfets switch with only a few
hundred millivolts of overdrive at the vreg that the regulator can give. The pfet sets the rising
edge, and the delay grows faster than the length near threshold, so the ring cannot use twice the
minimum length.

Fix
---

Every device of the ring and its taps is l=0.2, the longest length that keeps 700 MHz at ss,
−40 °C near the top of the 1.3 to 1.35 V that the regulator's span allows. In the same decks the
ring now needs 1.325 V there, and l=0.18 would need about 1.28 V at a higher S. Its flicker is
therefore higher than a ring at l=0.3 would give. It has not been read from .noise.
