Band reference rang once the bypass opened
==========================================

Seen
----

In a 3 µs run of the ring at tt, band 7 and a fixed vtune of 0.834 V, with hold low, the output
fell from 690 MHz to 617 MHz and was still falling. The filtered lines vnb and vpb drifted by 63 mV
and 75 mV. With hold high (bypass on) the same run held 697 MHz. Probing the line sources showed
vpr swinging from 0.33 V to 0.80 V at 25 MHz, from the first 100 ns on. The ring bench did not show
it, because its runs are far shorter than the 6 µs of the line filters.

Cause
-----

The loop that holds ref_a at the vgs of xnm1 has poles at ref_b, at vpr and at ref_a, where the
62 kΩ string and its substrate capacitance sit. With 50 fF at ref_b no pole dominated. While the
bypass is on, the line capacitors hang on vpr and vnr and slow that pole enough for the loop to be
stable, so the fault appears only once hold falls. The ring's average current then follows the
rectified swing through the 600 kΩ filters.

Fix
---

ref_b carries 2.5 pF (three nfet_01v8 of 10 µm by 10 µm as gate capacitors) in place of the
50 fF MIM capacitor. The same 1 µs run with hold low then holds 697.7 to 698.0 MHz, and vpr stays
within 1 µV. A capacitor of 0.84 pF on vpr alone was tried first and only slowed the ringing.
