Loop gain spread over process and temperature
=============================================

Seen
----

With the pump referenced to the beta multiplier and the code set to N, the unity-gain frequency
goes as Icp·R1·Kvco/N with Icp = N × 4 µA × ibias/10 µA. The bias current spreads from 6.9 µA
(ss, −40 °C, 1.71 V) to 15.3 µA over the corners and temperatures, R1 by ±15%, and the
oscillator gain near 700 MHz from 114 MHz/V (ss) to 323 MHz/V (ff). At ss, −40 °C and N = 14
that put fc near 1.0 MHz, under the 1.2 MHz floor, and a drawn ring at 0.8 of the schematic
lowers it further. The 4-bit code could add only 15/14.

Cause
-----

Nothing in the loop gain tracked anything else. The beta multiplier's current times R1 goes as
1/(µR) and spread by 1.8 over the nine corner and temperature points, and the oscillator gain
follows the ring's frequency per unit of current, which differs between corners and will change
again when the ring is drawn.

Fix
---

Two changes, each taking out one part of the spread.

The pump's reference (ibias_cp of the bias cell) is now the vgs of an NMOS across six units of the
loop filter's R1 geometry, held by a small loop, so Icp·R1 follows only that vgs. Over tt, ss and
ff at −40, 25 and 125 °C, Icp·R1 for a 10 µA reference lies within 0.165 to 0.197 V (scratch
operating points of the bias cell, schematic).

The controller sets the pump code from the band step it measures during the search. The band
step is the ring's frequency per unit of current times the band unit current, and the oscillator
gain is the same frequency per unit of current times the V-to-I's conductance, which is matched
to the band unit's resistor. So Kvco over the band step stays nearly constant, and
icp = round(5 N / STEP) holds Icp·R1·Kvco/N. The search counts with the divider at 8 so that the
step is resolved N/8 times better than at N.

Ring bench runs (``signoff sim signoff/lulring.toml ring --corner C --at temp=T``, schematic with
the bias cell) give these figures at the band nearest 700 MHz:

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Band
     - Kvco at 700 MHz (MHz/V)
     - Band step at vdd/2 (MHz)
     - Kvco over step (1/V)
   * - tt, −40 °C
     - 9
     - 217
     - 50.6
     - 4.28
   * - tt, 125 °C
     - 8
     - 190
     - 59.0
     - 3.22
   * - ss, −40 °C
     - 13
     - 155
     - 36.8
     - 4.22
   * - ss, 125 °C
     - 10
     - 117
     - 44.5
     - 2.62
   * - ff, −40 °C
     - 7
     - 322
     - 69.3
     - 4.65
   * - ff, 125 °C
     - 7
     - 267
     - 69.5
     - 3.85

The gain spreads by 2.8 and the ratio by 1.8. The hot cases have the lower ratio, while the new
reference raises Icp·R1 by about 16% from −40 to 125 °C, which takes part of that back.
