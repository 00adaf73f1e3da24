Tuning legs at half the current density
=======================================

Seen
----

On the extracted ring the tuning gain falls by half across the upper half of the window when hot.
At ss, 125 °C and 1.71 V, band 8 gains 93 MHz/V near 0.75 V and 44 MHz/V near 1.25 V, while the
V-to-I's own current rises by 11 to 12 µA every 0.1 V from 0.8 to 1.4 V (a dc sweep of the
schematic at the same condition). The flattening is therefore in the ring, not in the V-to-I.

Cause
-----

The three tuning units of a stage run from vnt at about 0.85 V of overdrive at the top of the
window, hot. With that overdrive the legs leave saturation early in every falling edge, and the
last part of the edge is no longer set by the tuning current. Scratch runs on the extracted
netlist, with the multiplicities of single devices edited, separated the two effects at ss,
125 °C, band 8:

.. list-table::
   :header-rows: 1

   * - Variant
     - Gain near 0.75 V (MHz/V)
     - Gain near 1.25 V (MHz/V)
   * - drawn ring
     - 93
     - 44
   * - legs doubled, mirror diodes kept (twice the current, same overdrive)
     - 113
     - 43
   * - legs and mirror diodes doubled (same current, 0.7 of the overdrive)
     - 108
     - 57
   * - degeneration resistor halved
     - 121
     - 34

Only a lower overdrive keeps the gain up at the top of the window. More tuning current at the same
density flattens sooner.

Attempt
-------

Six tuning units a stage in both legs, four V-to-I input devices, six mirror devices into vnt
and four vnt diodes, with the shift loop's capacitor doubled to 100 fF for the added gate load on
vpt. The ring was drawn and extracted (signoff run signoff/ring_vco.toml passed drc, lvs, pex,
ring_range_high at 777.8 MHz worst and the contact fault), and the extracted ring gave band 8 at
ss, 125 °C 56 MHz/V near 1.25 V against 44 MHz/V before.

Outcome
-------

Not kept. With the legs less compressed hot, a band's frequency at a fixed vtune rose by 8.2%
from −40 to 125 °C at tt against 6.5% before, and band_temperature_drift fell to −2.07% (signoff
sim ring_drift --corner tt): the band chosen cold could no longer come down to 700 MHz at the
bottom of the window hot. The tuning span of a band and its drift with temperature both grow with
the tuning legs' gain, so this change trades one row for the other. The ring stays as drawn
before, and the lock is kept inside the window by the band choice instead
(doc/notes/band_upper_half_hot.rst).
