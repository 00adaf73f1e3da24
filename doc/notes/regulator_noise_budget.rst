Output noise over its budget
============================

Seen
----

The regulator bench at tt prints 83 nV/√Hz at 100 kHz, 15 nV/√Hz at 1 MHz and 11 nV/√Hz at
10 MHz at vreg (.noise of the schematic with the ring's stand-in load), against a budget of
5 nV/√Hz from 100 kHz to 10 MHz.

With the local reference of the later regulator the bench gives 68, 17.5 and 13.3 nV/√Hz at tt,
62, 29.9 and 26.1 nV/√Hz at ss (125 °C) and 106, 14.8 and 9.6 nV/√Hz at ff (−40 °C) at the same
three frequencies. Which devices lead at 100 kHz in the later regulator was not read.

Cause
-----

At 100 kHz the bias cell's reference devices (xnref, xpref), xnib and the 600 kΩ filter resistor of
the set line dominate. Above its corner an RC filter leaves √(4kT/R)/(2πfC) of its resistor's
noise, so a 25 kHz filter on 10 pF gives about 26 nV/√Hz at 100 kHz whatever the split between R
and C, and it passes a quarter of the bias current's noise there. Meeting 5 nV/√Hz at 100 kHz
needs a corner near 1 kHz with hundreds of picofarads, or gigaohms on a few picofarads. The held
lines of regulator_held_lines were that second way and failed on leakage.

At 1 and 10 MHz the devices of the error amplifier add up: the folding mirrors (xnfold,
xnfold_diode, xpfold, xpfold_diode), the sink and the input device each give 4 to 7 nV/√Hz at
1 MHz. Each carries about the input device's current, so each adds about its share of thermal and
flicker noise. The first amplifier, without the fold, gave 9 and 6 nV/√Hz, but its gate node
could not rise above vreg (regulator_gate_headroom).

Fix
---

None within the 0.3 mW budget. Lower noise needs more current in the input device and less gm in
the folding mirrors and the sink, which the headroom at 125 °C limits. The bench prints the three
figures so that the jitter estimate carries the regulator as its own term. Most of the 100 kHz
noise lies inside the loop's bandwidth, where the loop's high-pass takes it down by the square of
the frequency ratio.
