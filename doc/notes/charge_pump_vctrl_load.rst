Charge pump loading vctrl
=========================

Observed
--------

With follower input pairs of w 64 um and l 1 um, the pump presented 321 to
336 fF at vctrl with both currents in the dummy node, and 381 fF with UP
steered to vctrl, at tt (ac run of a pump-only deck, schematic). The loop
filter's C2 is 0.4 pF, so the pump nearly doubled it and moved C1/C2 from
about 70 towards 38.

Cause
-----

The gates of the follower's two input devices on vctrl were 64 um2 each.

Fix
---

The input pairs are now w 24 um, l 0.5 um (NMOS) and w 32 um, l 0.5 um (PMOS).
The pump presents 66 to 96 fF at vctrl at every corner with both currents in
the dummy node, and 179 to 201 fF with UP steered to vctrl at the top of the
window (pfdcp_dc). With the smaller pairs, pfdcp gives at most 41.9 ps under
10 samples at tt, ss and ff.
