Two-finger switch has no valid model at ff
==========================================

Seen
----

A ring inverter switch written as sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 stopped every ff run
with "u0 at current temperature is not positive" during BSIM4 parameter checking, at -40, 27 and
125 °C. The same device with nf=1, and w=3 with nf=1, runs at every corner.

Cause
-----

The kit picks the model bin from the finger width, and the bin reached by 3 um fingers at 0.15 um
has no valid ff parameters.

Fix
---

Every MOSFET of ring_vco is a single finger. The inverter switches (12 µm and 24 µm) carry the
junction areas of a single finger, which is pessimistic by 5 to 10 fF a node against a drawn
two-finger device.
