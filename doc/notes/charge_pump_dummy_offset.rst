Charge pump dummy offset under mismatch
=======================================

Observed
--------

The first complete pump met the static phase error at the nominal corners
within 21 ps, but under mismatch the pfdcp deck at tt gave -98.6 to 102.5 ps
over 10 samples (signoff sim, schematic), two thirds of the 150 ps limit at the
typical corner. A copy of the pump driven by ideal, equally wide UP and DOWN
pulses showed -40 to 54 ps on its own, so the pfd was not the cause. In the
worst sample the dummy node sat 46 mV below vctrl.

Cause
-----

The follower was two five-transistor amplifiers with 4 uA tails, an NMOS pair
and a PMOS pair of l 1 um. The PMOS pair needs about 1.06 V of gate drive at
tt, so it stopped conducting above vctrl of 0.6 V, while the NMOS pair needed
0.82 V. Across the middle of the window only one pair, or neither, was
working, and the follower's transconductance was only about 40 uS. The follower
carries the difference between UP and DOWN while both are steered to the dummy
node. Under mismatch that difference was up to 4% of 56 uA, which needs an
offset of tens of millivolts. Each millivolt between dummy and vctrl moves
charge between the switch nodes and vctrl at every pulse, worth about 1 ps of
phase error.

A second attempt with a PMOS pair of l 0.15 um closed the gap but had little
gain, and left a systematic offset of 20 mV at 0.5 V and -26 mV at 1.3 V at
tt.

Fix
---

- The cells use l 2 um with twice the width, four times the area at the same
  overdrive. Under mismatch the DC difference of UP and DOWN now stays within
  2.6% at every corner.
- The NMOS pair (w 24 um, l 0.5 um) runs near weak inversion from an 8 uA
  tail with 0.1 V of headroom, so it works over most of the window. Its PMOS
  loads have a low gate voltage, which keeps it saturated up to about
  vdd - 0.4 V.
- The PMOS pair (w 32 um, l 0.5 um, 8 uA tail) covers the bottom of the
  window.

The offset now stays within 11 mV over the window at every corner (pfdcp_dc).
Under mismatch pfdcp gives -29.8 to 41.9 ps at tt, ss and ff, and -41.8 to
34.0 ps at the crossings (signoff sim, 10 samples, schematic).
