Charge shared from the legs sets the ring's speed
=================================================

Seen
----

The first ring had units of 0.8/0.5 µm (NMOS) and 3/0.5 µm (PMOS) at 10 µA, and a tuning companion
of about half a unit beside every band unit. In the ring bench at ss (1.71 V, 125 °C, schematic,
run by hand) the upper bands left gaps. The overlap of the 15 pairs fell from 46% at bands 0 and 1
to between −6% and −35% above band 7, and band 12 spanned only 951 to 996 MHz against a step of
57 MHz to band 13. At tt the same pairs overlapped by 31% to 56%.

Cause
-----

Three short runs located it.

* A dc sweep of vtune at ss gave a tuning current that rose linearly from 7.7 µA to 32 µA over the
  window, so the V-to-I and its level shifter had headroom.
* A scratch ring with one compact starving device a side, mirrored from an ideal current, ran at
  170, 342, 622 and 834 MHz for 50, 100, 200 and 300 µA at ss. With 10, 20 and 30 fF added from
  each source node to ground, the 50 µA point ran at 196, 240 and 730 MHz.
* An ac run of one stage of the first ring gave 29 fF on sn and 48 fF on sp at band 0, and 70 fF
  and 186 fF at band 15, against a node load of about 50 fF.

The legs hang below the inverter switches, so their channel and junction charge sits on the
inverter's source node. At every edge the output shares its charge with that node before the
starving current acts, and that part of the edge does not depend on the current. Each band unit
switched in adds to the shared charge, so a band step bought more frequency than the same current
from vtune, and the companions added charge that carried no current at low vtune. With enough
charge on the source nodes the ring runs in a fast state that the current hardly moves (see
ring_hot_swing.rst).

Fix
---

The charge on the source nodes is now small against the node load at every code:

* the units are 1.0/0.35 µm and 3.0/0.35 µm at the reference current of about 33 µA, so a leg
  carries three times the current of the first ring in about the same gate area,
* the drain switches are minimum length,
* the companions are gone, and the tuning leg is three units on the tuning lines,
* the inverter switches are twice as wide (12 and 24 µm), so the node load grows with the current.

The ring bench then gives an overlap of 57% to 70% at tt, 40% to 61% at ss and 64% to 75% at ff
(signoff sim of the ring bench at each corner, schematic).
