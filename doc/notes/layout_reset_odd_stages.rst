LVS mismatch at the reset devices of odd stages
===============================================

Seen
----

An LVS run of the drawn ring (signoff extract) failed at the pmos reset devices of the odd stages.

Cause
-----

In ip/ring_vco.spice the odd stages take reset_p from vdd, so that their pmos reset is always off
and only the nmos reset pulls their output low, while the even stages take it from en. The layout
script had given every stage the same gate bus, with reset_p on en.

Fix
---

The pmos gate bus of each odd stage carries vdd in place of en at the reset device. The next LVS
run matched.
