Reset delay spread of an inverter chain
=======================================

Observed
--------

The first reset path delayed the clear signal with three inverters and a NOR.
With 5 fF on each output, the reset pulse was 282 ps at tt, 382 ps at ss and
222 ps at ff, so ss was over the 350 ps limit. The ratio of 1.72 between ss
and ff left no room to centre the pulse in the 200 to 350 ps window. The
figures come from the schematic, in a pfd-only deck run by hand at the
corner's models.

Cause
-----

Every part of that delay was gate delay, which moves with the transistors,
the temperature and the supply together. Between ss at 125 C and 1.71 V and
ff at -40 C and 1.89 V that is a factor of about 1.7.

A poly RC alone does not solve it, because the ss corner also has its
resistors and capacitors high. res_high_po measures 36.0 kOhm at ss and 26.4
kOhm at ff for a 30.8 kOhm part at tt, and a MIM capacitor grows by another
37% from ff to ss. A first RC version, with a MIM capacitor and the NOR of the
old chain tripping near 0.6 vdd, gave a ratio of 1.9, because the ramp was
sensed where it is flat and the trip point moved with the corner.

Fix
---

The capacitor is now a PMOS gate in inversion, which varies by about 2%
between the corners, and the ramp is sensed near 0.4 vdd by a NOR with a wide
NMOS, where the ramp is steep. The pulse measures 263 ps at tt, 328 ps at ss
and 215 ps at ff on the pfdcp deck (schematic), a ratio of 1.52, and stays
between 206 and 331 ps under mismatch at those corners. The crossings give
303 ps (ss, -40 C) and 252 ps (ff, 125 C, 1.71 V).
