Output noise over its budget
============================

Seen
----

The regulator bench at tt prints about 90 nV/√Hz at 100 kHz, 9 nV/√Hz at 1 MHz and 6 nV/√Hz at
10 MHz at vreg (.noise of the schematic), against a budget of 5 nV/√Hz from 100 kHz to 10 MHz.

Cause
-----

At 100 kHz and 1 MHz the 600 kΩ filter resistors of the set and bias lines dominate. Above its
corner an RC filter leaves √(4kT/R)/(2πfC) of its resistor's noise, so a 25 kHz filter on 10 pF
gives about 26 nV/√Hz at 100 kHz, whatever the split between R and C. Meeting 5 nV/√Hz at 100 kHz
needs a corner near 1 kHz with hundreds of picofarads, or a resistance of gigaohms on a few
picofarads. The held lines of regulator_held_lines were that second way and failed on leakage.
At 10 MHz the devices dominate, in order the sink, the input device, the pass device's mirror
diode and the fine pair's tails, set by the 0.3 mW budget.

Fix
---

None within the power and area of this block. The bench prints the three figures at every corner
so that the jitter estimate can carry the regulator as its own term. Most of the 100 kHz noise lies
inside the loop's bandwidth, where the loop's high-pass takes it down by the square of the
frequency ratio.
