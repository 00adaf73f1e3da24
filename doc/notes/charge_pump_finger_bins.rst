Charge pump currents skewed by model bins
=========================================

Observed
--------

The first pump gave 53.4 uA of UP and 51.9 uA of DOWN at icp = 14 and tt
instead of 56 uA, and the two differed by 1.8 to 3.5% over the window at every
corner.
The cells were single-finger devices of w 4 um (NMOS) and w 16 um (PMOS), the
NMOS reference was one device of w 10 um, and the PMOS reference one device of
w 32 um. The figures come from the schematic, in a pump-only dc deck run by
hand at tt, ss, ff and both crossings.

Cause
-----

The kit's models are binned on the width of each finger. At the same gate
voltage and l 1 um, an NMOS of w 10 um drew 6% more current per micron than
one of w 4 um, and 9% more than one of w 2 um. Each ratio of the mirror chain
that crossed a bin boundary took its own error. A device of w 10 um in five
fingers drew exactly what five devices of w 2 um drew.

Fix
---

Every current device is now built from fingers of one width, 2 um for NMOS and
4 um for PMOS. The NMOS reference for the 10 uA of ibias has ten such fingers
where a leg cell has four, and the PMOS reference is two whole PMOS cells. The
currents are now 56.0 uA at tt and stay within 0.8% of each other over the
window at every corner and code (pfdcp_dc).
