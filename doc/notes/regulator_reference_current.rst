Regulator reference current and the band drift
===============================================

Seen
----

With the regulator's local reference first sized as a copy of the bias cell's beta multiplier at
twice its current (8.8 kΩ, half of the bias cell's xrdeg), the drift bench on the regulated ring
missed its row (``signoff sim signoff/lulring.toml ring_drift_regulated --corner tt``, schematic).
Band 6, chosen at −40 °C, reached only 696.8 MHz at 125 °C at the top of its window, a margin of
−0.51%, and the ring at vdd/2 in that band moved by −1,337 ppm/°C.

Cause
-----

The reference ran at 12.3 µA a branch in place of 10 µA, because the local copy's devices do not
sit at the bias cell's operating point. The string's top rose from 0.62 V to 0.76 V at tt, so every
band's rail rose by about 40 mV. The rail of each band falls by about 0.2 V from −40 to 125 °C in
both cases (scratch operating points at band 7), but at the higher rails the ring's own
temperature inversion is weaker, so the ring slowed by 14.4% when hot in band 6 against 3.2% at
the rails of the ibias-fed string.

Fix
---

xrreference is 9.6 kΩ (l=19.8), which sets 10 µA a branch at tt. The drift bench then gives a
margin of 6.29% at −644 ppm/°C, with bands 8 and 9 chosen at −40 and 125 °C.

Tried and not kept, each a run of the same drift bench:

.. list-table::
   :header-rows: 1

   * - Change
     - drift_margin_pct
     - drift_ppm_per_c
   * - reference at 12.3 µA, as first sized
     - −0.51
     - −1,337
   * - error amplifier's input device at w=20, nf=2 in place of w=80, nf=8
     - −6.56
     - −1,773
   * - both the 9.6 kΩ reference and the narrower input device
     - 7.65
     - −892

The narrower input device lowers the amplifier's gm by about half, so it was not kept for a
margin that the reference alone gives.
