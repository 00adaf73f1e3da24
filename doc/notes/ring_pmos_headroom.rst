PMOS diodes leave the V-to-I and the reference no headroom
==========================================================

Seen
----

The first V-to-I fed a PMOS diode directly, and the first reference was a self-biased loop with an
NMOS follower under a PMOS diode. In the operating point at tt the follower drain sat at 0.53 V and
the follower ran in triode, so the reference voltage stopped at 0.52 V instead of the Vgs of its
sensing device. At vtune = 1.3 V the degeneration node reached 0.55 V while the PMOS diode held the
V-to-I drain near 0.53 V.

Cause
-----

The long PMOS devices of the kit need a vsg of about 1.1 V at low density and 1.3 V at the unit
density of the legs. A node under a PMOS diode therefore sits near 0.4 V at 1.71 V supply.

Fix
---

The tuning line is made by a PMOS mirror whose drain (vt_top) is held a Vgs above its gate by the
level shifter xnshift, so the V-to-I drain sits near 1.3 to 1.5 V. The reference loop senses the
Vgs of xnm1 with a common-source stage (xnctl) that drives the PMOS diode, so ref_a is fed by a
PMOS mirror output and only needs the headroom of that output.
