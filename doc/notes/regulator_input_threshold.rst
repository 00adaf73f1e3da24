Long PMOS input device puts code 0 too high
===========================================

Seen
----

With a common-gate input device of l=0.35 and its cascode, code 0 gave vreg = 1.19 to 1.34 V over
the corners at a 0.38 mA load (scratch runs of the schematic), above the 0.92 V that the ring needs
for 400 MHz at ff and 125 °C.

Cause
-----

The kit's PMOS threshold rises with channel length, to about 1.0 V at l=0.35 and more. vreg is the
set line plus the input device's vsg, so a long device lifts every code.

Fix
---

The input device is l=0.25 (vsg near 0.95 V at tt at 40 µA). The string's lowest tap is three units
above ground, so code 0 with vtune at 0.5 V gives about 0.85 V at ff and 125 °C.
