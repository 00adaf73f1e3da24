Bandwidth at the half-step lock points at ss
============================================

Seen
----

With the closer-band choice, the model bench ran to the end at every condition, and two lock
points fell under the 1.2 MHz floor of the unity-gain frequency, both at ss (signoff sim model
--corner ss):

.. list-table::
   :header-rows: 1

   * - Condition
     - N
     - Band, vtune
     - Pump code
     - Unity-gain frequency
   * - ss, 125 °C
     - 14
     - 11, 1.08 V
     - 15
     - 0.97 MHz
   * - ss, −40 °C
     - 13
     - 12, 0.69 V
     - 14
     - 1.12 MHz

The loop bench at ss, 125 °C, which runs the same N = 14 lock on transistors, held 211 ps of
phase error against 150 ps.

Cause
-----

Both lock points lie near half a band step from vdd/2, one in the flat top of a band when hot and
one near the V-to-I's knee when cold. Their gain is 48 and 77 MHz/V, about half of the gain that
the band step stands for, and the pump code, set from the step, is already at or next to its top
of 15, so the controller has no code left to make up for it. Over the other conditions the
unity-gain frequency spread from 1.28 to 2.45 MHz, which left room above for a higher loop gain
against the 3.5 MHz ceiling.

Fix
---

R1 was raised from 16 to 21 kΩ (1.3 times) and C2 lowered from 0.40 to 0.31 pF, so the loop
gain rises by 1.3 at every condition while the pole of R1 and C2 stays where it was and the
zero moves down. The pump and its code are unchanged.

Result
------

.. list-table::
   :header-rows: 1

   * - Corner
     - Unity-gain frequency (MHz)
     - Phase margin (deg)
     - Transistor loop, phase error held (ps)
   * - tt
     - 1.83 to 2.87
     - 61.4 to 66.6
     - 60.7
   * - ss
     - 1.22 to 2.51
     - 62.6 to 68.9
     - 146.3
   * - ff
     - 1.77 to 3.11
     - 60.8 to 66.1
     - 22.1

Each corner's model runs at −40 and 125 °C for N = 8 to 14, and the loop at the corner's own
temperature (signoff sim model and loop, one corner at a time, extracted ring, other blocks
schematic). The two lock points of the table above now give 1.22 MHz (ss, 125 °C) and
1.41 MHz (ss, −40 °C).
