Band reference rang once the bypass opened
==========================================

Seen
----

In a 3 µs run of the first ring at tt, band 7 and a fixed vtune of 0.834 V, with hold low, the
output fell from 690 MHz to 617 MHz and was still falling. The filtered lines vnb and vpb drifted
by 63 mV and 75 mV. With hold high (bypass on) the same run held 697 MHz. Probing the line sources
showed vpr swinging from 0.33 V to 0.80 V at 25 MHz, from the first 100 ns on. The ring bench did
not show it, because its runs are far shorter than the 6 µs of the line filters.

The revised reference, with xnm1 at a higher density, rang in the same way with 50 fF at ref_b. In
an enable run at ss, −40 °C and 1.71 V, ref_a swung from 1.04 V to 1.20 V at about 35 MHz, growing,
once hold fell.

Cause
-----

The loop that holds ref_a at the vgs of xnm1 has poles at ref_b, at vpr and at ref_a, where the
resistor string and its substrate capacitance sit. With 50 fF at ref_b no pole dominated. While the
bypass is on, the line capacitors hang on vpr and vnr and slow that pole enough for the loop to be
stable, so the fault appears only once hold falls. The ring's average current then follows the
rectified swing through the 600 kΩ filters.

Fix
---

The first ring was mended with 2.5 pF of gate capacitance at ref_b. The revised reference has more
loop gain, so ref_b now carries a 4 pF MIM capacitor (xccomp, 40 µm by 50 µm). In enable runs at
tt, ss at 125 °C and at −40 °C, and ff at −40 °C (band 9, vdd/2, scratch runs of the schematic),
the frequency before and after hold falls differs by at most 0.15%, and ref_a stays within 0.1 mV.
The reference starts 240 to 320 ns after en rises.
