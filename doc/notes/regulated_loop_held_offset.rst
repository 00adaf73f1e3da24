Regulated loop leaves the searched band after the release
=========================================================

Seen
----

The first closed-loop run of pll_core_regulated at tt (schematic, N = 14) started from the band
and vtune that the loop bench read with hold high, as the band search reads the ring: band 7,
669.1 MHz at vdd/2, preset vtune 1.053 V. After hold fell, vtune climbed from 1.053 V to 1.60 V in
3 µs while the output frequency fell from 702.9 to 698.2 MHz, and the phase error grew from 0.81 ns
to 2.66 ns instead of settling. The band row of the same run flattened above 1.1 V: 669.10, 691.72,
704.98, 710.03, 711.28 and 711.79 MHz from 0.9 to 1.4 V.

Scratch runs of ring_vco_regulated with the bias cell, the divider and the buffer (schematic, tt,
60 ns, read from 20 ns) gave the ring with hold high and with hold low, where the regulator's lines
sit on their filters:

.. list-table::
   :header-rows: 1

   * - Band, vtune
     - Hold high
     - Hold low
   * - 7, 0.9 V
     - 669.10 MHz, vreg 1.1934 V
     - 642.13 MHz, vreg 1.1830 V
   * - 7, 1.2 V
     -
     - 682.17 MHz
   * - 7, 1.5 V
     -
     - 684.12 MHz
   * - 8, 0.9 V
     - 735.54 MHz, vreg 1.2184 V
     - 709.95 MHz, vreg 1.2089 V

With hold low, band 7 tops out at 684 MHz, so the band that the search keeps for 700 MHz cannot
reach it in lock. Band 8 reaches it just under vdd/2.

Cause
-----

While hold is high, a follower charges the regulator's set line, and its offset puts vreg about
10 mV high. Once hold falls the follower turns off and the offset drains through the 600 kΩ filter
resistor over several microseconds, which moves the ring down by about 27 MHz at tt, 0.4 of a band
step. The search counts the ring with the offset in place, so it keeps band 7 at 669 MHz where the
ring in lock gives 642 MHz.

The fine part cannot take this up. Its degenerated pair runs out of tail current about 0.25 V above
vdd/2, so the fine span above vdd/2 is about 42 MHz at tt, against the half band step of about
33 MHz plus the 27 MHz of the offset.

Fix
---

Not made in the regulator. The follower's offset must be cancelled, or the band search must count
the ring with its lines as they are in lock, or the fine pair must stay linear over the tuning
window with a span that covers the offset and half a band step.

The loop bench now reads the regulated ring as the loop sees it. The band is the one the search
keeps, read with hold high, and the preset vtune and the model's band row are read with hold low.
The loop deck ties the regulator's hold low, so that its dc point starts the lines settled as they
are long after the release, and the drain after the release is left to the lock-time rows. A
preset that misses the output frequency by more than 0.5% at its measured vtune stops the bench,
because two secant steps cannot see the fine part flatten. At tt and N = 14 the bench stops there
(band 7 gives 683.59 MHz at its preset vtune 1.344 V, −2.34%), so the regulated lock rows stay unmet.
